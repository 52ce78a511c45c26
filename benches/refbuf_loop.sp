Demtra reference buffer loop gain with the array as its load, by a double-injection probe
.include ../cells/demtra_refbuf.spice
.include ../cells/demtra_cdac.spice
.include include/stimulus.spice
.include include/loop_gain.spice

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
von on_source 0 {vdd}
xon on_source avdd 0 adc_on adc_on_b logic_input
iib ibias 0 210n
xref ref 0 reference

* ARRAY
* The converter's array with its switches held by sources: tracking (track and top_track high,
* every plate on vin, which is an AC ground) or parked (every plate on vr, the top plate left
* floating as between conversions).
vin vin 0 0.9
vtrack track 0 0
btrack_b track_b 0 v={vdd} - v(track)
vselect select 0 0
bselect_b select_b 0 v={vdd} - v(select)
vground ground 0 0
bground_offset ground_offset 0 v={vdd} - v(select)
xarray avdd 0 vin vr top track track_b track track_b
+ select select_b ground select select_b ground select select_b ground select select_b ground
+ select select_b ground select select_b ground select select_b ground select select_b ground
+ select select_b ground select select_b ground select select_b ground select select_b ground
+ select select_b ground select select_b ground_offset demtra_cdac
.csparam supply_level={vdd}

* BUFFER WITH ITS LOOP OPENED
vprobe sense vr 0 ac 0
iprobe 0 vr 0 ac 0
xdut avdd 0 adc_on adc_on_b ibias ref vr sense demtra_refbuf

.save v(sense) i(vprobe)

.control
set num_threads=1

* CASES
* none: no bottom plate on vr, the top plate on vr while tracking. every: every bottom
* plate on vr, parked.
* Every analysis opens a plot of its own, so the bookkeeping stays in the const plot.
compose tracking values 1 0
let index = 0
let worst = 1000
let failed = 0
foreach case none every
  setplot const
  let track_level = tracking[index]*supply_level
  let select_level = (1 - tracking[index])*supply_level
  alter vtrack = $&track_level
  alter vselect = $&select_level

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g
  set current_run = $curplot
  alter @iprobe[acmag] = 0
  let low_phase = 1000
  let loop = loop_gain({$voltage_run}.v(sense), -{$current_run}.i(vprobe))
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)

  * The phase must start near 0, or the probe sits the wrong way round and the margin
  * below means nothing.
  let low_gain_db = gain_db[0]
  let low_phase = abs(phase_deg[0])
  let crossover = -1
  let phase_at_crossover = 0
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg when gain_db=0 fall=1
  let bad = 0
  if crossover < 0
    let bad = 1
  end
  if low_phase > 45
    let bad = 1
  end
  if bad > 0
    echo "refbuf_loop: case $case has no crossover, or its phase starts at $&low_phase degrees"
    setplot const
    let failed = failed + 1
  else
    let margin = 180 + phase_at_crossover
    let crossover_mhz = crossover/1e6
    echo "phase_margin_{$case}_deg = $&margin"
    echo "unity_gain_{$case}_mhz = $&crossover_mhz"
    echo "low_frequency_gain_{$case}_db = $&low_gain_db"
    set case_margin = "$&margin"
    setplot const
    let case_margin = $case_margin
    if case_margin < worst
      let worst = case_margin
    end
  end
  let index = index + 1
end

setplot const
if failed = 0
  echo "phase_margin_deg = $&worst"
end
.endc
.end
