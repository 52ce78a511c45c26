Demtra output against the input sum at fixed ratios
.include ../cells/demtra_core.spice
.include include/stimulus.spice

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
* One copy of the circuit for each sum, S = 28, 14 and 56 uA, all swept by vx
vx x 0 0
bhigh28 high28 0 v={28*(1 + v(x))/4}
blow28 low28 0 v={28*(1 - v(x))/4}
bhigh14 high14 0 v={14*(1 + v(x))/4}
blow14 low14 0 v={14*(1 - v(x))/4}
bhigh56 high56 0 v={56*(1 + v(x))/4}
blow56 low56 0 v={56*(1 - v(x))/4}

xpd1a a1 vpd high28 photodiode
xpd2a a2 vpd high28 photodiode
xpd3a a3 vpd low28 photodiode
xpd4a a4 vpd low28 photodiode
xduta avdd 0 power_on power_on_b wake wake_b axis axis_b a1 a2 a3 a4 ref out28 demtra_core
cloada out28 0 2p

xpd1b b1 vpd high14 photodiode
xpd2b b2 vpd high14 photodiode
xpd3b b3 vpd low14 photodiode
xpd4b b4 vpd low14 photodiode
xdutb avdd 0 power_on power_on_b wake wake_b axis axis_b b1 b2 b3 b4 ref out14 demtra_core
cloadb out14 0 2p

xpd1c c1 vpd high56 photodiode
xpd2c c2 vpd high56 photodiode
xpd3c c3 vpd low56 photodiode
xpd4c c4 vpd low56 photodiode
xdutc avdd 0 power_on power_on_b wake wake_b axis axis_b c1 c2 c3 c4 ref out56 demtra_core
cloadc out56 0 2p

* Each sweep point starts from the last one, so it is held to a tighter tolerance than
* a cold start would reach anyway.
.option reltol=1e-5

.control
set num_threads=1
dc vx -0.4 0.4 0.05
wrdata sum_scale.dat v(out28) v(out14) v(out56)
.endc
.end
