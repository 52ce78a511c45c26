Demtra transimpedance loop gain and sa follower loop gain, by double-injection probes
.include ../cells/demtra_core.spice
.include include/stimulus.spice
.include include/loop_gain.spice
.include ../cells/demtra_analog.spice

* CORE WITH THE TWO LOOPS OPENED
* A probe between sum and inn, and one between the follower's drain and gate.
.subckt core_probed avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out
xcore avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out sum inn fdrain fgate vcasn demtra_core_loops
vprobe inn sum 0 ac 0
iprobe avss sum 0 ac 0
vfprobe fgate fdrain 0 ac 0
ifprobe avss fdrain 0 ac 0
.ends core_probed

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

* ONE CORE, CASES IN TURN
* One extracted core takes about 0.9 GB, so the cases are run one after another on a single
* copy rather than side by side.
vlevel1 level1 0 10.5
vlevel2 level2 0 10.5
vlevel3 level3 0 10.5
vlevel4 level4 0 10.5
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode
xdut avdd 0 power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out core_probed
cload out 0 2p

* CONVERTER ARRAY
* Tracking out in the array cases (track and top_track high, the offset plate on avss), and
* parked on vr in the rest, where it loads out with its open input switches only.
vvr vr 0 0.9
vtrack track 0 0
btrack_b track_b 0 v={vdd} - v(track)
bparked parked 0 v={vdd} - v(track)
bparked_b parked_b 0 v=v(track)
xarray avdd 0 out vr top track track_b track track_b
+ parked parked_b 0 parked parked_b 0 parked parked_b 0 parked parked_b 0 parked parked_b 0
+ parked parked_b 0 parked parked_b 0 parked parked_b 0 parked parked_b 0 parked parked_b 0
+ parked parked_b 0 parked parked_b 0 parked parked_b 0 parked parked_b track demtra_cdac
.csparam supply_level={vdd}

.save v(xdut.inn) i(v.xdut.vprobe) v(xdut.fgate) i(v.xdut.vfprobe)

.control
set num_threads=1

* CASES
* n, z, p: the 42 uA sum at x = -0.8, 0 and +0.8 with the host's 2 pF. nr, pr: the same
* extremes with the host's switch open (0.2 pF of switch and wire). an, az, ap: the three of
* n, z and p with the converter's array tracking out as well as 2 pF of pin load. l, h:
* 4 x 2 and 4 x 20 uA, where the follower runs slowest and fastest. scripts/tia_loop.tcl
* reads the loop gain of each case and needs exactly these cases.
* Every analysis opens a plot of its own, so the bookkeeping stays in the const plot.
compose pair12 values 2.1 10.5 18.9 2.1 18.9 2.1 10.5 18.9 2 20
compose pair34 values 18.9 10.5 2.1 18.9 2.1 18.9 10.5 2.1 2 20
compose load values 2e-12 2e-12 2e-12 0.2e-12 0.2e-12 2e-12 2e-12 2e-12 2e-12 2e-12
compose tracking values 0 0 0 0 0 1 1 1 0 0
compose amplifier values 1 1 1 1 1 1 1 1 0 0
compose follower values 1 1 1 0 0 0 0 0 1 1
let index = 0
foreach case n z p nr pr an az ap l h
  setplot const
  let level12 = pair12[index]
  let level34 = pair34[index]
  let capacitance = load[index]
  let track_level = tracking[index]*supply_level
  let do_amplifier = amplifier[index]
  let do_follower = follower[index]
  alter vlevel1 = $&level12
  alter vlevel2 = $&level12
  alter vlevel3 = $&level34
  alter vlevel4 = $&level34
  alter cload = $&capacitance
  alter vtrack = $&track_level

  * TRANSIMPEDANCE LOOP
  if do_amplifier > 0
    alter @v.xdut.vprobe[acmag] = 1
    alter @i.xdut.iprobe[acmag] = 0
    ac dec 40 10 1g
    set voltage_run = $curplot
    alter @v.xdut.vprobe[acmag] = 0
    alter @i.xdut.iprobe[acmag] = 1
    ac dec 40 10 1g
    set current_run = $curplot
    alter @i.xdut.iprobe[acmag] = 0
    let loop = loop_gain({$voltage_run}.v(xdut.inn), -{$current_run}.i(v.xdut.vprobe))
    let gain_db = db(loop)
    let phase_deg = 180/pi*cph(loop)
    wrdata loop_{$case}.dat gain_db phase_deg
  end

  * SA FOLLOWER LOOP
  setplot const
  if do_follower > 0
    alter @v.xdut.vfprobe[acmag] = 1
    alter @i.xdut.ifprobe[acmag] = 0
    ac dec 40 10 1g
    set voltage_run = $curplot
    alter @v.xdut.vfprobe[acmag] = 0
    alter @i.xdut.ifprobe[acmag] = 1
    ac dec 40 10 1g
    set current_run = $curplot
    alter @i.xdut.ifprobe[acmag] = 0
    let loop = loop_gain({$voltage_run}.v(xdut.fgate), -{$current_run}.i(v.xdut.vfprobe))
    let gain_db = db(loop)
    let phase_deg = 180/pi*cph(loop)
    wrdata follower_{$case}.dat gain_db phase_deg
  end

  setplot const
  let index = index + 1
end
.endc
.end
