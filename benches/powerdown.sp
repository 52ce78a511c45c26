Demtra analog supply current with the analog powered down after a frame
.include ../cells/demtra_core.spice
.include ../cells/demtra_analog.spice
.include include/stimulus.spice

* SUPPLIES AND CONTROLS
* One converting two-axis frame's worth of power_on (84 us, wake for the first 10, adc_on for
* the last 44), then powered down for the rest of a 2 ms frame at 500 Hz.
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 pwl(0 0 10u 0 10.01u {vdd} 94u {vdd} 94.01u 0)
vadc adc_source 0 pwl(0 0 50u 0 50.01u {vdd} 94u {vdd} 94.01u 0)
xadc adc_source avdd 0 adc_on adc_on_b logic_input
vwake wake_source 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0)
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
vaxis axis_source 0 0
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUTS AT THE 42 UA SUM, X = 0
vlevel level 0 10.5
xpd1 in1 vpd level photodiode
xpd2 in2 vpd level photodiode
xpd3 in3 vpd level photodiode
xpd4 in4 vpd level photodiode

* The drivers share avdd in this bench, so the analog current is read in its own ammeter.
vsense avdd core 0
xdut core 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out vcasn demtra_front
cload out 0 2p

* DARK FLAG AND CONVERTER
* The array stays parked on vr and the latch low, as between frames.
xtap_dark vcasn power_on ibias_dark 0 demtra_tap
xdark core 0 power_on power_on_b ibias_dark in1 in2 in3 in4 dark_raw demtra_dark
vhigh high 0 {vdd}
vlow low 0 0
xconverter core 0 vcasn adc_on adc_on_b out ref low high low high low
+ high low low high low low high low low high low low high low low high low low
+ high low low high low low high low low high low low high low low high low low
+ high low low high low low decision decision_b vr demtra_converter

.control
set num_threads=1
save i(vsense) out
tran 1u 2010u

* SETTLED CURRENT
* The current left by a frame falls for about a millisecond after power-down, as charge
* leaves the wells and gates. The row reads the last 0.5 ms before the next frame would start,
* and the 0.5 ms before that shows how far it has settled.
let supply = -1
let earlier = -1
meas tran supply avg i(vsense) from=1510u to=2010u
meas tran earlier avg i(vsense) from=1010u to=1510u
if supply < 0 | earlier < 0
  echo "powerdown: supply current not measured"
else
  let supply_na = supply*1e9
  let earlier_na = earlier*1e9
  echo "earlier_na = $&earlier_na"
  echo "supply_na = $&supply_na"
end
.endc
.end
