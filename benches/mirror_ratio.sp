Attenuation ratio of one demtra_mirror over the photocurrent range
.include include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
vsa sa 0 {vdd - 0.25}

* CASCODE GATE
* A copy of the bias block's vcasn diode at the nominal reference current, so vcasn follows
* the corner as it does in the core.
icasn avdd vcasn 210n
xcasn vcasn vcasn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PHOTODIODE AND ATTENUATOR
vlevel level 0 2
xpd pd vpd level photodiode
vin_meter pd in 0
xdut in out vcasn 0 demtra_mirror

* NORMALIZER INPUT DEVICE
vout_meter load out 0
xload load load sa sa sky130_fd_pr__pfet_01v8_hvt w=700 l=0.5 nf=14 ad=203 as=203 pd=708.12 ps=809.28

* Each sweep point starts from the last one, so it is held to a tighter tolerance than
* a cold start would reach anyway.
.option reltol=1e-5

.control
set num_threads=1
save i(vin_meter) i(vout_meter) in out vcasn xdut.main
dc vlevel 2 20 0.25
let ratio = i(vin_meter) / i(vout_meter)
let last = length(ratio) - 1
let ratio_low = ratio[0]
let ratio_high = ratio[last]
let spread = 100 * (vecmax(ratio) - vecmin(ratio)) / mean(ratio)
let in_low = v(in)[0]
let in_high = v(in)[last]
let main_low = v(xdut.main)[0]
let main_high = v(xdut.main)[last]
let out_high = v(out)[last]
let vcasn_v = v(vcasn)[0]
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "spread_pct = $&spread"
echo "in_low_v = $&in_low"
echo "in_high_v = $&in_high"
echo "main_low_v = $&main_low"
echo "main_high_v = $&main_high"
echo "out_high_v = $&out_high"
echo "vcasn_v = $&vcasn_v"
.endc
.end
