Demtra output at x = 0 with unequal currents within each pair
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

* UNEQUAL PAIRS
* 19, 2, 5 and 16 uA still give x = 0, but a gate wired to the other input of its pair does not.
vu1 u1level 0 19
vu2 u2level 0 2
vu3 u3level 0 5
vu4 u4level 0 16
xpdu1 u1 vpd u1level photodiode
xpdu2 u2 vpd u2level photodiode
xpdu3 u3 vpd u3level photodiode
xpdu4 u4 vpd u4level photodiode
xunequal avdd 0 power_on power_on_b wake wake_b axis axis_b u1 u2 u3 u4 ref outu demtra_core
cloadu outu 0 2p

* EQUAL INPUTS AT THE SAME SUM
veven evenlevel 0 10.5
xpde1 e1 vpd evenlevel photodiode
xpde2 e2 vpd evenlevel photodiode
xpde3 e3 vpd evenlevel photodiode
xpde4 e4 vpd evenlevel photodiode
xequal avdd 0 power_on power_on_b wake wake_b axis axis_b e1 e2 e3 e4 ref oute demtra_core
cloade oute 0 2p

.control
set num_threads=1
op
let balance = abs(v(outu) - v(oute))/0.9*100
print v(outu) v(oute)
echo "balance_pct_fs = $&balance"
.endc
.end
