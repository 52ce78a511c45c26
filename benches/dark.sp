Dark flag against the sum of four equal photocurrents
.include ../cells/demtra_core.spice
.include ../cells/demtra_analog.spice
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
* Every input carries level uA, so the sum is four times level.
vlevel level 0 2
xpd1 in1 vpd level photodiode
xpd2 in2 vpd level photodiode
xpd3 in3 vpd level photodiode
xpd4 in4 vpd level photodiode

* DEVICE UNDER TEST
xfront avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out vcasn demtra_front
xtap vcasn power_on ibias 0 demtra_tap
xdark avdd 0 power_on power_on_b ibias in1 in2 in3 in4 dark_raw demtra_dark
cload out 0 2p

.control
set num_threads=1
save level dark_raw xdark.sense avdd
* THRESHOLD
* The sweep runs down from 3 uA per input (12 uA of sum) to dark.
dc vlevel 3 0 -0.025
let half = v(avdd)[0]/2
let level_at = -1
meas dc level_at when v(dark_raw)=$&half rise=1
if level_at < 0
  echo "dark: dark_raw never rose in the sweep"
else
  let threshold = 4*level_at
  echo "threshold_ua = $&threshold"
end

* LOWEST LIT SUM AND EVERY INPUT DARK
* A flag is 1 when dark_raw is on the wrong side of mid-supply.
let lit = -1
let dark = -1
meas dc lit find v(dark_raw) at=2
let last = length(v(dark_raw)) - 1
if abs(v(level)[last]) < 1e-6
  let dark = v(dark_raw)[last]
end
if lit < 0 | dark < 0
  echo "dark: dark_raw not found at 4 x 2 uA or with every input dark"
else
  let lit_wrong = 0
  let dark_wrong = 0
  if lit > half
    let lit_wrong = 1
  end
  if dark < half
    let dark_wrong = 1
  end
  echo "lit_dark_v = $&lit"
  echo "dark_dark_v = $&dark"
  echo "lit_reads_dark = $&lit_wrong"
  echo "dark_reads_lit = $&dark_wrong"
end
.endc
.end
