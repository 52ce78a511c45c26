Demtra analog supply current with the analog powered down
.include ../cells/demtra_core.spice
.include include/stimulus.spice

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 0
vwake wake_source 0 0
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
xref ref 0 reference

* INPUTS AT THE 42 UA SUM, X = 0
vlevel level 0 10.5
xpd1 in1 vpd level photodiode
xpd2 in2 vpd level photodiode
xpd3 in3 vpd level photodiode
xpd4 in4 vpd level photodiode

* The drivers share avdd in this bench, so the analog current is read in its own ammeter.
vsense avdd core 0
xdut core 0 power_on power_on_b wake wake_b in1 in2 in3 in4 ref out demtra_core
cload out 0 2p

.control
set num_threads=1
save i(vsense) out
tran 100n 150u
meas tran supply avg i(vsense) from=100u to=150u
let supply_na = supply*1e9
echo "supply_na = $&supply_na"
.endc
.end
