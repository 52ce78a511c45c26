Demtra transfer over the normalized input on both axes at a 42 uA sum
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
* I1 = S(1 + x + y)/4, I2 = S(1 + x - y)/4, I3 = S(1 - x - y)/4 and I4 = S(1 - x + y)/4.
* Only one of vx and vy is swept at a time, so the x sweep is the linearity bench's and the
* y sweep has I1 = I4 and I2 = I3.
vx x 0 0
vy y 0 0
blevel1 level1 0 v={sum_ua*(1 + v(x) + v(y))/4}
blevel2 level2 0 v={sum_ua*(1 + v(x) - v(y))/4}
blevel3 level3 0 v={sum_ua*(1 - v(x) - v(y))/4}
blevel4 level4 0 v={sum_ua*(1 - v(x) + v(y))/4}
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

xdut avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out demtra_core
cload out 0 2p

* Each sweep point starts from the last one, so it is held to a tighter tolerance, as in the
* linearity bench.
.option reltol=1e-5
.csparam axis_high={vdd}

.control
set num_threads=1

* X PHASE
dc vx -0.8 0.8 0.05
wrdata linearity_x.dat v(out)

* Y PHASE
alter vaxis dc = $&axis_high
dc vy -0.8 0.8 0.05
wrdata linearity_y.dat v(out)
.endc
.end
