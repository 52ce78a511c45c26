Demtra transimpedance loop gain and sa follower loop gain, by double-injection probes
.include ../cells/demtra_core.spice
.include include/stimulus.spice
.include include/loop_gain.spice
.param va=0 ia=0 vf=0 if=0

* CORE WITH THE TWO LOOPS OPENED
* A probe between sum and inn, and one between the follower's drain and gate.
.subckt core_probed avdd avss power_on power_on_b wake wake_b in1 in2 in3 in4 ref out
xcore avdd avss power_on power_on_b wake wake_b in1 in2 in3 in4 ref out sum inn fdrain fgate demtra_core_loops
vprobe inn sum 0 ac {va}
iprobe avss sum 0 ac {ia}
vfprobe fgate fdrain 0 ac {vf}
ifprobe avss fdrain 0 ac {if}
.ends core_probed

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 {vdd}
vwake wake_source 0 0
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
xref ref 0 reference

* INPUTS AT THE 42 UA SUM, X = -0.8, 0 AND +0.8, AND AT 4 X 2 AND 4 X 20 UA
vlo low 0 2.1
vmid mid 0 10.5
vhi high 0 18.9
vleast least 0 2
vmost most 0 20

xpd1n n1 vpd low photodiode
xpd2n n2 vpd low photodiode
xpd3n n3 vpd high photodiode
xpd4n n4 vpd high photodiode
xdutn avdd 0 power_on power_on_b wake wake_b n1 n2 n3 n4 ref outn core_probed
cloadn outn 0 2p

xpd1z z1 vpd mid photodiode
xpd2z z2 vpd mid photodiode
xpd3z z3 vpd mid photodiode
xpd4z z4 vpd mid photodiode
xdutz avdd 0 power_on power_on_b wake wake_b z1 z2 z3 z4 ref outz core_probed
cloadz outz 0 2p

xpd1p p1 vpd high photodiode
xpd2p p2 vpd high photodiode
xpd3p p3 vpd low photodiode
xpd4p p4 vpd low photodiode
xdutp avdd 0 power_on power_on_b wake wake_b p1 p2 p3 p4 ref outp core_probed
cloadp outp 0 2p

xpd1l l1 vpd least photodiode
xpd2l l2 vpd least photodiode
xpd3l l3 vpd least photodiode
xpd4l l4 vpd least photodiode
xdutl avdd 0 power_on power_on_b wake wake_b l1 l2 l3 l4 ref outl core_probed
cloadl outl 0 2p

xpd1h h1 vpd most photodiode
xpd2h h2 vpd most photodiode
xpd3h h3 vpd most photodiode
xpd4h h4 vpd most photodiode
xduth avdd 0 power_on power_on_b wake wake_b h1 h2 h3 h4 ref outh core_probed
cloadh outh 0 2p

* HOST CAPACITOR RELEASED
* Between samples the host's switch is open and out sees only the switch and the wire.
xpd1nr nr1 vpd low photodiode
xpd2nr nr2 vpd low photodiode
xpd3nr nr3 vpd high photodiode
xpd4nr nr4 vpd high photodiode
xdutnr avdd 0 power_on power_on_b wake wake_b nr1 nr2 nr3 nr4 ref outnr core_probed
cloadnr outnr 0 0.2p

xpd1pr pr1 vpd high photodiode
xpd2pr pr2 vpd high photodiode
xpd3pr pr3 vpd low photodiode
xpd4pr pr4 vpd low photodiode
xdutpr avdd 0 power_on power_on_b wake wake_b pr1 pr2 pr3 pr4 ref outpr core_probed
cloadpr outpr 0 0.2p

.control
set num_threads=1
let worst_pm = 360
let worst_loaded_pm = 360
let worst_released_pm = 360
let worst_follower_pm = 360

* TRANSIMPEDANCE LOOP
alterparam va=1
alterparam ia=0
reset
ac dec 40 10 1g
alterparam va=0
alterparam ia=1
reset
ac dec 40 10 1g
* The first three copies carry the host's 2 pF, the last two are released.
let copy_index = 0
foreach copy n z p nr pr
  let copy_index = copy_index + 1
  let loop = loop_gain(ac1.v(xdut{$copy}.inn), -ac2.i(v.xdut{$copy}.vprobe))
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac crossover when gain_db=0
  meas ac phase_at_crossover find phase_deg at=crossover
  let pm = 180 + phase_at_crossover
  let dc_gain = gain_db[0]
  let ugf_mhz = crossover/1e6
  echo "loop_{$copy}: gain $&dc_gain dB, crossover $&ugf_mhz MHz, phase margin $&pm deg"
  if pm < worst_pm
    let worst_pm = pm
  end
  if copy_index > 3
    if pm < worst_released_pm
      let worst_released_pm = pm
    end
  else
    if pm < worst_loaded_pm
      let worst_loaded_pm = pm
    end
  end
end

* SA FOLLOWER LOOP
* The follower is judged at every sum, down to 4 x 2 uA where its sense device runs slowest.
alterparam va=0
alterparam ia=0
alterparam vf=1
alterparam if=0
reset
ac dec 40 10 1g
alterparam vf=0
alterparam if=1
reset
ac dec 40 10 1g
foreach copy n z p l h
  let loop = loop_gain(ac3.v(xdut{$copy}.fgate), -ac4.i(v.xdut{$copy}.vfprobe))
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac crossover when gain_db=0
  meas ac phase_at_crossover find phase_deg at=crossover
  let pm = 180 + phase_at_crossover
  let dc_gain = gain_db[0]
  let ugf_mhz = crossover/1e6
  echo "follower_{$copy}: gain $&dc_gain dB, crossover $&ugf_mhz MHz, phase margin $&pm deg"
  if pm < worst_follower_pm
    let worst_follower_pm = pm
  end
end

echo "phase_margin_deg = $&worst_pm"
echo "phase_margin_loaded_deg = $&worst_loaded_pm"
echo "phase_margin_released_deg = $&worst_released_pm"
echo "follower_phase_margin_deg = $&worst_follower_pm"
.endc
.end
