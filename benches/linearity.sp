Demtra transfer over the normalized input at a 42 uA sum
.include ../cells/demtra_core.spice
.include include/stimulus.spice
.param sum_ua=42

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 {vdd}
vwake wake_source 0 0
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
vaxis axis_source 0 0
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUTS
* I1 = I2 = S(1 + x)/4 and I3 = I4 = S(1 - x)/4, x given by vx
vx x 0 0
bhigh high 0 v={sum_ua*(1 + v(x))/4}
blow low 0 v={sum_ua*(1 - v(x))/4}
xpd1 in1 vpd high photodiode
xpd2 in2 vpd high photodiode
xpd3 in3 vpd low photodiode
xpd4 in4 vpd low photodiode

xdut avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out demtra_core
cload out 0 2p

* Each sweep point starts from the last one, so it is held to a tighter tolerance than
* a cold start would reach anyway.
.option reltol=1e-5

.control
set num_threads=1
dc vx -0.8 0.8 0.05
wrdata linearity.dat v(out)
let mid = v(out)[16]
let span = v(out)[32] - v(out)[0]
echo "out_mid_v = $&mid"
echo "out_span_v = $&span"
.endc
.end
