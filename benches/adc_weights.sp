Converter array bit weights from one bottom-plate step at a time
.include ../cells/demtra_cdac.spice
.param slot=750n

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvr vr 0 0.9
vvin vin 0 0.9

* TRACKING OFF, TOP PLATE RESET AT THE START OF EVERY SLOT
vtrack track 0 0
vtrackb track_b 0 {vdd}
vtop top_track 0 pulse({vdd} 0 250n 1n 1n 498n {slot})
vtopb top_track_b 0 pulse(0 {vdd} 250n 1n 1n 498n {slot})

* PARK, THEN PLATE 12
* The bench starts parked, with lsb_top reset through plate 12's select. Plate 12 cannot step
* up to vr without closing that reset, so its weight is taken as a step down from vr in slot 0.
* The plate floats for 113 ns before the step and carries its switch's feedthrough, so the step is
* scaled by the plate's own swing.
vvr12 vr_sel12 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vvrb12 vr_sel_b12 0 pwl(0 0 200n 0 201n {vdd})
vgnd12 gnd_sel12 0 pwl(0 0 313n 0 314n {vdd})

* PLATE STEPS
* Every other plate leaves vr for avss at 760 ns while top is held, so lsb_top floats near avss
* as in the MSB trials. Plate k then steps to vr in slot k + 1 (the offset capacitor in slot 13),
* sits there for 376 ns and returns, with a 2 ns gap between the two switches each way.
vvr0 vr_sel0 0 pwl(0 {vdd} 760n {vdd} 761n 0 {1*slot + 313n} 0 {1*slot + 314n} {vdd} {1*slot + 690n} {vdd} {1*slot + 691n} 0)
vvrb0 vr_sel_b0 0 pwl(0 0 760n 0 761n {vdd} {1*slot + 313n} {vdd} {1*slot + 314n} 0 {1*slot + 690n} 0 {1*slot + 691n} {vdd})
vgnd0 gnd_sel0 0 pwl(0 0 763n 0 764n {vdd} {1*slot + 310n} {vdd} {1*slot + 311n} 0 {1*slot + 693n} 0 {1*slot + 694n} {vdd})
vvr1 vr_sel1 0 pwl(0 {vdd} 760n {vdd} 761n 0 {2*slot + 313n} 0 {2*slot + 314n} {vdd} {2*slot + 690n} {vdd} {2*slot + 691n} 0)
vvrb1 vr_sel_b1 0 pwl(0 0 760n 0 761n {vdd} {2*slot + 313n} {vdd} {2*slot + 314n} 0 {2*slot + 690n} 0 {2*slot + 691n} {vdd})
vgnd1 gnd_sel1 0 pwl(0 0 763n 0 764n {vdd} {2*slot + 310n} {vdd} {2*slot + 311n} 0 {2*slot + 693n} 0 {2*slot + 694n} {vdd})
vvr2 vr_sel2 0 pwl(0 {vdd} 760n {vdd} 761n 0 {3*slot + 313n} 0 {3*slot + 314n} {vdd} {3*slot + 690n} {vdd} {3*slot + 691n} 0)
vvrb2 vr_sel_b2 0 pwl(0 0 760n 0 761n {vdd} {3*slot + 313n} {vdd} {3*slot + 314n} 0 {3*slot + 690n} 0 {3*slot + 691n} {vdd})
vgnd2 gnd_sel2 0 pwl(0 0 763n 0 764n {vdd} {3*slot + 310n} {vdd} {3*slot + 311n} 0 {3*slot + 693n} 0 {3*slot + 694n} {vdd})
vvr3 vr_sel3 0 pwl(0 {vdd} 760n {vdd} 761n 0 {4*slot + 313n} 0 {4*slot + 314n} {vdd} {4*slot + 690n} {vdd} {4*slot + 691n} 0)
vvrb3 vr_sel_b3 0 pwl(0 0 760n 0 761n {vdd} {4*slot + 313n} {vdd} {4*slot + 314n} 0 {4*slot + 690n} 0 {4*slot + 691n} {vdd})
vgnd3 gnd_sel3 0 pwl(0 0 763n 0 764n {vdd} {4*slot + 310n} {vdd} {4*slot + 311n} 0 {4*slot + 693n} 0 {4*slot + 694n} {vdd})
vvr4 vr_sel4 0 pwl(0 {vdd} 760n {vdd} 761n 0 {5*slot + 313n} 0 {5*slot + 314n} {vdd} {5*slot + 690n} {vdd} {5*slot + 691n} 0)
vvrb4 vr_sel_b4 0 pwl(0 0 760n 0 761n {vdd} {5*slot + 313n} {vdd} {5*slot + 314n} 0 {5*slot + 690n} 0 {5*slot + 691n} {vdd})
vgnd4 gnd_sel4 0 pwl(0 0 763n 0 764n {vdd} {5*slot + 310n} {vdd} {5*slot + 311n} 0 {5*slot + 693n} 0 {5*slot + 694n} {vdd})
vvr5 vr_sel5 0 pwl(0 {vdd} 760n {vdd} 761n 0 {6*slot + 313n} 0 {6*slot + 314n} {vdd} {6*slot + 690n} {vdd} {6*slot + 691n} 0)
vvrb5 vr_sel_b5 0 pwl(0 0 760n 0 761n {vdd} {6*slot + 313n} {vdd} {6*slot + 314n} 0 {6*slot + 690n} 0 {6*slot + 691n} {vdd})
vgnd5 gnd_sel5 0 pwl(0 0 763n 0 764n {vdd} {6*slot + 310n} {vdd} {6*slot + 311n} 0 {6*slot + 693n} 0 {6*slot + 694n} {vdd})
vvr6 vr_sel6 0 pwl(0 {vdd} 760n {vdd} 761n 0 {7*slot + 313n} 0 {7*slot + 314n} {vdd} {7*slot + 690n} {vdd} {7*slot + 691n} 0)
vvrb6 vr_sel_b6 0 pwl(0 0 760n 0 761n {vdd} {7*slot + 313n} {vdd} {7*slot + 314n} 0 {7*slot + 690n} 0 {7*slot + 691n} {vdd})
vgnd6 gnd_sel6 0 pwl(0 0 763n 0 764n {vdd} {7*slot + 310n} {vdd} {7*slot + 311n} 0 {7*slot + 693n} 0 {7*slot + 694n} {vdd})
vvr7 vr_sel7 0 pwl(0 {vdd} 760n {vdd} 761n 0 {8*slot + 313n} 0 {8*slot + 314n} {vdd} {8*slot + 690n} {vdd} {8*slot + 691n} 0)
vvrb7 vr_sel_b7 0 pwl(0 0 760n 0 761n {vdd} {8*slot + 313n} {vdd} {8*slot + 314n} 0 {8*slot + 690n} 0 {8*slot + 691n} {vdd})
vgnd7 gnd_sel7 0 pwl(0 0 763n 0 764n {vdd} {8*slot + 310n} {vdd} {8*slot + 311n} 0 {8*slot + 693n} 0 {8*slot + 694n} {vdd})
vvr8 vr_sel8 0 pwl(0 {vdd} 760n {vdd} 761n 0 {9*slot + 313n} 0 {9*slot + 314n} {vdd} {9*slot + 690n} {vdd} {9*slot + 691n} 0)
vvrb8 vr_sel_b8 0 pwl(0 0 760n 0 761n {vdd} {9*slot + 313n} {vdd} {9*slot + 314n} 0 {9*slot + 690n} 0 {9*slot + 691n} {vdd})
vgnd8 gnd_sel8 0 pwl(0 0 763n 0 764n {vdd} {9*slot + 310n} {vdd} {9*slot + 311n} 0 {9*slot + 693n} 0 {9*slot + 694n} {vdd})
vvr9 vr_sel9 0 pwl(0 {vdd} 760n {vdd} 761n 0 {10*slot + 313n} 0 {10*slot + 314n} {vdd} {10*slot + 690n} {vdd} {10*slot + 691n} 0)
vvrb9 vr_sel_b9 0 pwl(0 0 760n 0 761n {vdd} {10*slot + 313n} {vdd} {10*slot + 314n} 0 {10*slot + 690n} 0 {10*slot + 691n} {vdd})
vgnd9 gnd_sel9 0 pwl(0 0 763n 0 764n {vdd} {10*slot + 310n} {vdd} {10*slot + 311n} 0 {10*slot + 693n} 0 {10*slot + 694n} {vdd})
vvr10 vr_sel10 0 pwl(0 {vdd} 760n {vdd} 761n 0 {11*slot + 313n} 0 {11*slot + 314n} {vdd} {11*slot + 690n} {vdd} {11*slot + 691n} 0)
vvrb10 vr_sel_b10 0 pwl(0 0 760n 0 761n {vdd} {11*slot + 313n} {vdd} {11*slot + 314n} 0 {11*slot + 690n} 0 {11*slot + 691n} {vdd})
vgnd10 gnd_sel10 0 pwl(0 0 763n 0 764n {vdd} {11*slot + 310n} {vdd} {11*slot + 311n} 0 {11*slot + 693n} 0 {11*slot + 694n} {vdd})
vvr11 vr_sel11 0 pwl(0 {vdd} 760n {vdd} 761n 0 {12*slot + 313n} 0 {12*slot + 314n} {vdd} {12*slot + 690n} {vdd} {12*slot + 691n} 0)
vvrb11 vr_sel_b11 0 pwl(0 0 760n 0 761n {vdd} {12*slot + 313n} {vdd} {12*slot + 314n} 0 {12*slot + 690n} 0 {12*slot + 691n} {vdd})
vgnd11 gnd_sel11 0 pwl(0 0 763n 0 764n {vdd} {12*slot + 310n} {vdd} {12*slot + 311n} 0 {12*slot + 693n} 0 {12*slot + 694n} {vdd})
vvr13 vr_sel13 0 pwl(0 {vdd} 760n {vdd} 761n 0 {13*slot + 313n} 0 {13*slot + 314n} {vdd} {13*slot + 690n} {vdd} {13*slot + 691n} 0)
vvrb13 vr_sel_b13 0 pwl(0 0 760n 0 761n {vdd} {13*slot + 313n} {vdd} {13*slot + 314n} 0 {13*slot + 690n} 0 {13*slot + 691n} {vdd})
vgnd13 gnd_sel13 0 pwl(0 0 763n 0 764n {vdd} {13*slot + 310n} {vdd} {13*slot + 311n} 0 {13*slot + 693n} 0 {13*slot + 694n} {vdd})

* DEVICE UNDER TEST
xdut avdd 0 vin vr top track track_b top_track top_track_b
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13
+ demtra_cdac

* The LSB steps are about 0.14 mV at the top plate, so the solution is held to microvolts.
.option reltol=1e-6 vntol=1e-9
.save v(top) v(vr) v(xdut.plate12)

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
  let position = k + 1
  let sign = 1
  if k = 12
    let position = 0
    let sign = -1
  end
  if k = 13
    let position = 13
  end
  let before = -99
  let after = -99
  let late = -99
  let time_before = position*slot + 300n
  let time_late = position*slot + 600n
  let time_after = position*slot + 685n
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
  let steps[k] = sign*(after - before)
  if k = 12
    let plate_before = -99
    let plate_after = -99
    meas tran plate_before find v(xdut.plate12) at=$&time_before
    meas tran plate_after find v(xdut.plate12) at=$&time_after
    if plate_after = -99
      let failed = 1
    end
    if plate_before - plate_after < 0.5
      let failed = 1
    else
      let steps[k] = steps[k]*0.9/(plate_before - plate_after)
    end
  end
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
