Demtra output noise at x = 0, an estimate from .noise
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
vref refsource 0 0.9 ac 1
rref refsource ref 1k

* INPUTS AT THE 42 UA SUM, X = 0
vlevel level 0 10.5
xpd1 in1 vpd level photodiode
xpd2 in2 vpd level photodiode
xpd3 in3 vpd level photodiode
xpd4 in4 vpd level photodiode

xdut avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out demtra_core
cload out 0 2p

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used here
option sparse
noise v(out) vref dec 20 1 1meg
setplot noise2
let output_uvrms = onoise_total*1e6
echo "output_uvrms = $&output_uvrms"
.endc
.end
