Demtra amplifier alone, out against the current into sum over x = -0.8 to +0.8
.include include/stimulus.spice
.param tail_na=210

* SUPPLY AND CONTROLS
vavdd avdd 0 {vdd}
von on_source 0 {vdd}
von_b on_b_source 0 0
ron on_source power_on 1k
ron_b on_b_source power_on_b 1k
xref ref 0 reference

* BIAS
* One 210 nA unit sourced from avdd, as the bias block's cascoded PMOS output gives it.
iitia avdd itia 210n

* INPUT CURRENT
* The normalizer hands the amplifier -Ik x. Its output on sum, from an AC run of the
* extracted normalizer at x = 0 with sum held at 0.9 V, is 0.17 to 0.18 pF in parallel with
* about 3.6 Gohm over the three corners.
vx x 0 0
bsource 0 sum i={-tail_na*1e-9*v(x)}
csource sum 0 0.18p
rsource sum 0 3.6g

xdut avdd 0 power_on power_on_b itia ref sum sum out demtra_tia
cload out 0 2p

* Each sweep point starts from the last one, so it is held to a tighter tolerance than
* a cold start would reach anyway.
.option reltol=1e-5

.control
set num_threads=1
dc vx -0.8 0.8 0.05
wrdata tia_transfer.dat v(out)
let mid = v(out)[16]
let supply_ua = -i(vavdd)[16]*1e6
echo "out_mid_v = $&mid"
echo "supply_ua = $&supply_ua"
.endc
.end
