Demtra normalizer output with unequal currents inside each pair against equal ones, at x = 0 and at y = 0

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

* AXIS CONTROLS
* axis_x low for the x copies, axis_y high for the y copies.
vaxis_x axis_x_source 0 0
vaxis_x_b axis_x_b_source 0 {vdd}
vaxis_y axis_y_source 0 {vdd}
vaxis_y_b axis_y_b_source 0 0
raxis_x axis_x_source axis_x 1k
raxis_x_b axis_x_b_source axis_x_b 1k
raxis_y axis_y_source axis_y 1k
raxis_y_b axis_y_b_source axis_y_b 1k

* UNEQUAL PAIRS, X PHASE
* 190 + 20 against 50 + 160 nA, so x = 0 with each pair split 9.5 to 1 and 1 to 3.2.
itaila avdd itaila 210n
inorma avdd inorma 210n
ig1a g1a 0 190n
ig2a g2a 0 20n
ig3a g3a 0 50n
ig4a g4a 0 160n
vsuma suma 0 0.9
xduta avdd 0 power_on power_on_b wake wake_b axis_x axis_x_b g1a g2a g3a g4a itaila inorma suma followera followera demtra_normalizer

* EQUAL INPUTS, X PHASE
itailb avdd itailb 210n
inormb avdd inormb 210n
ig1b g1b 0 105n
ig2b g2b 0 105n
ig3b g3b 0 105n
ig4b g4b 0 105n
vsumb sumb 0 0.9
xdutb avdd 0 power_on power_on_b wake wake_b axis_x axis_x_b g1b g2b g3b g4b itailb inormb sumb followerb followerb demtra_normalizer

* UNEQUAL PAIRS, Y PHASE
* MB1 + MB4 against MB2 + MB3: 190 + 20 against 50 + 160 nA, so y = 0 with the same splits.
itailc avdd itailc 210n
inormc avdd inormc 210n
ig1c g1c 0 190n
ig2c g2c 0 50n
ig3c g3c 0 160n
ig4c g4c 0 20n
vsumc sumc 0 0.9
xdutc avdd 0 power_on power_on_b wake wake_b axis_y axis_y_b g1c g2c g3c g4c itailc inormc sumc followerc followerc demtra_normalizer

* EQUAL INPUTS, Y PHASE
itaild avdd itaild 210n
inormd avdd inormd 210n
ig1d g1d 0 105n
ig2d g2d 0 105n
ig3d g3d 0 105n
ig4d g4d 0 105n
vsumd sumd 0 0.9
xdutd avdd 0 power_on power_on_b wake wake_b axis_y axis_y_b g1d g2d g3d g4d itaild inormd sumd followerd followerd demtra_normalizer

.control
set num_threads=1
op
let output_a_na = i(vsuma) * 1e9
let output_b_na = i(vsumb) * 1e9
let output_c_na = i(vsumc) * 1e9
let output_d_na = i(vsumd) * 1e9
let imbalance_pct_ik = abs(i(vsuma) - i(vsumb)) / 210e-9 * 100
let imbalance_y_pct_ik = abs(i(vsumc) - i(vsumd)) / 210e-9 * 100
echo "output_a_na = $&output_a_na"
echo "output_b_na = $&output_b_na"
echo "output_c_na = $&output_c_na"
echo "output_d_na = $&output_d_na"
echo "sa_v = $&v(xduta.sa)"
echo "imbalance_pct_ik = $&imbalance_pct_ik"
echo "imbalance_y_pct_ik = $&imbalance_y_pct_ik"
.endc
.end
