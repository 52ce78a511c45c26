Demtra normalizer output with unequal currents inside each pair against equal ones, both at x = 0

* SUPPLY AND CONTROLS
* Powered and out of wake: the header is on, the pull-downs and the tail short are off.
vavdd avdd 0 {vdd}
von on_source 0 {vdd}
von_b on_b_source 0 0
vwake wake_source 0 0
vwake_b wake_b_source 0 {vdd}
ron on_source power_on 1k
ron_b on_b_source power_on_b 1k
rwake wake_source wake 1k
rwake_b wake_b_source wake_b 1k

* UNEQUAL PAIRS
* 190 + 20 against 50 + 160 nA, so x = 0 with each pair split 9.5 to 1 and 1 to 3.2.
itaila avdd itaila 210n
inorma avdd inorma 210n
ig1a g1a 0 190n
ig2a g2a 0 20n
ig3a g3a 0 50n
ig4a g4a 0 160n
vsuma suma 0 0.9
xduta avdd 0 power_on power_on_b wake wake_b g1a g2a g3a g4a itaila inorma suma followera followera demtra_normalizer

* EQUAL INPUTS
itailb avdd itailb 210n
inormb avdd inormb 210n
ig1b g1b 0 105n
ig2b g2b 0 105n
ig3b g3b 0 105n
ig4b g4b 0 105n
vsumb sumb 0 0.9
xdutb avdd 0 power_on power_on_b wake wake_b g1b g2b g3b g4b itailb inormb sumb followerb followerb demtra_normalizer

.control
set num_threads=1
op
let output_a_na = i(vsuma) * 1e9
let output_b_na = i(vsumb) * 1e9
let imbalance_pct_ik = abs(i(vsuma) - i(vsumb)) / 210e-9 * 100
echo "output_a_na = $&output_a_na"
echo "output_b_na = $&output_b_na"
echo "sa_v = $&v(xduta.sa)"
echo "imbalance_pct_ik = $&imbalance_pct_ik"
.endc
.end
