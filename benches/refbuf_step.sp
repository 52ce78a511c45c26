Demtra reference buffer settling after the MSB trial's charge, drawn and returned
.include ../cells/demtra_refbuf.spice
.include include/stimulus.spice

* SUPPLIES
* The logic has its own supply, so vsense reads the buffer alone.
vavdd avdd 0 {vdd}
vsense avdd supply 0
vdvdd dvdd 0 {vdd}

* ENABLE AND BIAS SINK
* Off for the first 5 us. The top level's sink is off while adc_on is low.
von_level on_level 0 dc 0 pwl(0 0 5u 0 5.01u 1)
bon on_source 0 v = {vdd}*v(on_level)
xon on_source dvdd 0 adc_on adc_on_b logic_input
gib ibias 0 on_level 0 210n
xref ref 0 reference

* ARRAY
* 45 bottom plates of 26 fF on vr with the top plate at AC ground, each behind a 2 kohm
* switch and lumped into one branch of the same time constant. With the 51 units that
* join at each step the load is the whole array's 2.5 pF, the most that vr ever drives.
rplates vr plates {2k/45}
cplates plates 0 {45*26f}

* CHARGE STEPS
* At 30 us, 1.33 pF precharged to 0 V joins vr through 3 kohm and draws 1.2 pC. At 40 us it
* leaves, and a second 1.33 pF precharged to 1.8 V joins and returns 1.2 pC.
.model charge_switch sw vt=0.5 vh=0.1 ron=3k roff=1e15
vdraw_hold draw_hold 0 pwl(0 1 29.99u 1 30u 0)
vdraw_join draw_join 0 pwl(0 0 30u 0 30.001u 1 39.99u 1 39.991u 0)
sdraw_hold draw 0 draw_hold 0 charge_switch
sdraw_join draw vr draw_join 0 charge_switch
cdraw draw 0 1.333p
vhigh high 0 1.8
vreturn_hold return_hold 0 pwl(0 1 39.99u 1 40u 0)
vreturn_join return_join 0 pwl(0 0 40u 0 40.001u 1)
sreturn_hold return high return_hold 0 charge_switch
sreturn_join return vr return_join 0 charge_switch
creturn return 0 1.333p

* DEVICE UNDER TEST
xdut supply 0 adc_on adc_on_b ibias ref vr vr demtra_refbuf

.control
set num_threads=1
save i(vsense) v(vr)
tran 1n 50u 0 2n

* SUPPLY CURRENT
let off = -1
let on = -1
meas tran off avg i(vsense) from=3u to=5u
meas tran on avg i(vsense) from=25u to=30u

* SETTLING
* Each step is judged against vr just before the next event, 10 us later. settle_ns is the
* last time vr is outside 55 uV of that value, error_uv is its distance 480 ns after the step.
compose steps values 30u 40u
let worst_settle = 0
let worst_error = 0
let failed = 0
let index = 0
while index < 2
  let start = steps[index]
  let final_time = start + 9.9u
  let check_time = start + 480n
  let final = -1
  let at_check = -1
  meas tran final find v(vr) at=$&final_time
  meas tran at_check find v(vr) at=$&check_time
  let error = abs(at_check - final)
  if final < 0 | at_check < 0
    let failed = failed + 1
  end
  if error > worst_error
    let worst_error = error
  end
  let outside = abs(v(vr) - final) - 55u
  let last_exit = -1
  meas tran last_exit when outside=0 cross=last from=$&start to=$&final_time
  if last_exit < 0
    let failed = failed + 1
  else
    let settle = last_exit - start
    if settle > worst_settle
      let worst_settle = settle
    end
  end
  let index = index + 1
end

if failed > 0 | off < 0 | on < 0
  echo "refbuf_step: a settling point or a supply current not measured"
else
  let settle_ns = worst_settle*1e9
  let error_uv = worst_error*1e6
  let supply_on_ua = on*1e6
  let supply_off_na = off*1e9
  echo "settle_ns = $&settle_ns"
  echo "error_uv = $&error_uv"
  echo "supply_on_ua = $&supply_on_ua"
  echo "supply_off_na = $&supply_off_na"
end
.endc
.end
