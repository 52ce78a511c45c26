Converter array bit weights from one bottom-plate step at a time
.include ../cells/demtra_cdac.spice
.param slot=750n

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvr vr 0 0.9
vvin vin 0 0.9

* TRACKING OFF, TOP PLATES RESET AT THE START OF EVERY SLOT
vtrack track 0 0
vtrackb track_b 0 {vdd}
vtop top_track 0 pulse({vdd} 0 250n 1n 1n 498n {slot})
vtopb top_track_b 0 pulse(0 {vdd} 250n 1n 1n 498n {slot})

* PLATE STEPS
* Plate k leaves avss in slot k, sits at vr for 376 ns and returns, with a 2 ns gap between
* the two switches each way. Every other plate stays at avss.
vgnd0 gnd_sel0 0 pulse({vdd} 0 {0*slot + 310n} 1n 1n 382n 1)
vvr0 vr_sel0 0 pulse(0 {vdd} {0*slot + 313n} 1n 1n 376n 1)
vvrb0 vr_sel_b0 0 pulse({vdd} 0 {0*slot + 313n} 1n 1n 376n 1)
vgnd1 gnd_sel1 0 pulse({vdd} 0 {1*slot + 310n} 1n 1n 382n 1)
vvr1 vr_sel1 0 pulse(0 {vdd} {1*slot + 313n} 1n 1n 376n 1)
vvrb1 vr_sel_b1 0 pulse({vdd} 0 {1*slot + 313n} 1n 1n 376n 1)
vgnd2 gnd_sel2 0 pulse({vdd} 0 {2*slot + 310n} 1n 1n 382n 1)
vvr2 vr_sel2 0 pulse(0 {vdd} {2*slot + 313n} 1n 1n 376n 1)
vvrb2 vr_sel_b2 0 pulse({vdd} 0 {2*slot + 313n} 1n 1n 376n 1)
vgnd3 gnd_sel3 0 pulse({vdd} 0 {3*slot + 310n} 1n 1n 382n 1)
vvr3 vr_sel3 0 pulse(0 {vdd} {3*slot + 313n} 1n 1n 376n 1)
vvrb3 vr_sel_b3 0 pulse({vdd} 0 {3*slot + 313n} 1n 1n 376n 1)
vgnd4 gnd_sel4 0 pulse({vdd} 0 {4*slot + 310n} 1n 1n 382n 1)
vvr4 vr_sel4 0 pulse(0 {vdd} {4*slot + 313n} 1n 1n 376n 1)
vvrb4 vr_sel_b4 0 pulse({vdd} 0 {4*slot + 313n} 1n 1n 376n 1)
vgnd5 gnd_sel5 0 pulse({vdd} 0 {5*slot + 310n} 1n 1n 382n 1)
vvr5 vr_sel5 0 pulse(0 {vdd} {5*slot + 313n} 1n 1n 376n 1)
vvrb5 vr_sel_b5 0 pulse({vdd} 0 {5*slot + 313n} 1n 1n 376n 1)
vgnd6 gnd_sel6 0 pulse({vdd} 0 {6*slot + 310n} 1n 1n 382n 1)
vvr6 vr_sel6 0 pulse(0 {vdd} {6*slot + 313n} 1n 1n 376n 1)
vvrb6 vr_sel_b6 0 pulse({vdd} 0 {6*slot + 313n} 1n 1n 376n 1)
vgnd7 gnd_sel7 0 pulse({vdd} 0 {7*slot + 310n} 1n 1n 382n 1)
vvr7 vr_sel7 0 pulse(0 {vdd} {7*slot + 313n} 1n 1n 376n 1)
vvrb7 vr_sel_b7 0 pulse({vdd} 0 {7*slot + 313n} 1n 1n 376n 1)
vgnd8 gnd_sel8 0 pulse({vdd} 0 {8*slot + 310n} 1n 1n 382n 1)
vvr8 vr_sel8 0 pulse(0 {vdd} {8*slot + 313n} 1n 1n 376n 1)
vvrb8 vr_sel_b8 0 pulse({vdd} 0 {8*slot + 313n} 1n 1n 376n 1)
vgnd9 gnd_sel9 0 pulse({vdd} 0 {9*slot + 310n} 1n 1n 382n 1)
vvr9 vr_sel9 0 pulse(0 {vdd} {9*slot + 313n} 1n 1n 376n 1)
vvrb9 vr_sel_b9 0 pulse({vdd} 0 {9*slot + 313n} 1n 1n 376n 1)
vgnd10 gnd_sel10 0 pulse({vdd} 0 {10*slot + 310n} 1n 1n 382n 1)
vvr10 vr_sel10 0 pulse(0 {vdd} {10*slot + 313n} 1n 1n 376n 1)
vvrb10 vr_sel_b10 0 pulse({vdd} 0 {10*slot + 313n} 1n 1n 376n 1)
vgnd11 gnd_sel11 0 pulse({vdd} 0 {11*slot + 310n} 1n 1n 382n 1)
vvr11 vr_sel11 0 pulse(0 {vdd} {11*slot + 313n} 1n 1n 376n 1)
vvrb11 vr_sel_b11 0 pulse({vdd} 0 {11*slot + 313n} 1n 1n 376n 1)
vgnd12 gnd_sel12 0 pulse({vdd} 0 {12*slot + 310n} 1n 1n 382n 1)
vvr12 vr_sel12 0 pulse(0 {vdd} {12*slot + 313n} 1n 1n 376n 1)
vvrb12 vr_sel_b12 0 pulse({vdd} 0 {12*slot + 313n} 1n 1n 376n 1)
vgnd13 gnd_sel13 0 pulse({vdd} 0 {13*slot + 310n} 1n 1n 382n 1)
vvr13 vr_sel13 0 pulse(0 {vdd} {13*slot + 313n} 1n 1n 376n 1)
vvrb13 vr_sel_b13 0 pulse({vdd} 0 {13*slot + 313n} 1n 1n 376n 1)

* DEVICE UNDER TEST
xdut avdd 0 vin vr top track track_b top_track top_track_b
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13
+ demtra_cdac

* The LSB steps are about 0.14 mV at the top plate, so the solution is held to microvolts.
.option reltol=1e-6 vntol=1e-9
.save v(top) v(vr)

.control
set num_threads=1
tran 1n 10.5u

* STEP PER PLATE
* Taken against vr, which keeps more of meas's seven digits for the small steps.
let top_offset = v(top) - v(vr)
let slot = 750n
let steps = vector(14)
let drift = vector(14)
let failed = 0
let k = 0
while k < 14
  let before = -99
  let after = -99
  let late = -99
  let time_before = k*slot + 300n
  let time_late = k*slot + 600n
  let time_after = k*slot + 685n
  meas tran before find top_offset at=$&time_before
  meas tran late find top_offset at=$&time_late
  meas tran after find top_offset at=$&time_after
  if before = -99
    let failed = 1
  end
  if after = -99
    let failed = 1
  end
  if late = -99
    let failed = 1
  end
  let steps[k] = after - before
  let drift[k] = abs(after - late)
  let k = k + 1
end

* WEIGHTS
* Units of the 64 that sample, plates 0 to 12.
let sampled = mean(steps[0,12])*13
let unit = sampled/64
let offset_step = steps[13]
let lsb_side = mean(steps[0,5])*6 + steps[12]
let bridge_ratio = lsb_side/steps[6]
let worst_drift = vecmax(drift)*1e6
if failed = 0
  echo "sampled_step_v = $&sampled"
  echo "offset_step_v = $&offset_step"
  echo "bridge_ratio = $&bridge_ratio"
  echo "settle_drift_uv = $&worst_drift"
  let k = 0
  while k < 14
    let weight = steps[k]/unit
    echo "weight{$&k}_units = $&weight"
    let k = k + 1
  end
  set tran_plot = $curplot
  setplot new
  let plate = vector(14)
  let step_v = {$tran_plot}.steps
  setscale plate
  unset wr_vecnames
  set wr_singlescale
  wrdata adc_weights.dat step_v
else
  echo "adc_weights: a measurement of the top plate failed, no weights written"
end
.endc
.end
