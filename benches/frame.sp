Demtra with its sequencer over three frames into a switched host sampler
.include ../cells/demtra_core.spice
.include ../cells/demtra_control.spice
.include ../cells/demtra.spice
.include include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvpd vpd 0 {vdd}
xref ref 0 reference

* DIGITAL INPUTS
* en is held low for the first microsecond, because the sequencer's flops start unknown
* in Icarus and only the falling edge of en clears them.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
* Ticks come 64 us apart, and 84 us after the two-axis frame, so that the third frame finds the
* analog powered down for AXIS_SETTLE up to 16 clocks. The wakeup bench times the start from a
* long power-down. both is high for the second frame alone.
vtick tick_source 0 pwl(0 0 5.3u 0 5.31u {vdd} 15.3u {vdd} 15.31u 0
+ 69.3u 0 69.31u {vdd} 79.3u {vdd} 79.31u 0 153.3u 0 153.31u {vdd} 163.3u {vdd} 163.31u 0)
vboth both_source 0 pwl(0 0 65u 0 65.01u {vdd} 148u {vdd} 148.01u 0)
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
xboth both_source dvdd 0 both both_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* PHOTOCURRENTS
* x = -0.8, then x = 0 and y = +0.667 with unequal pairs (19, 2, 5 and 16 uA), then x = +0.8.
* The unequal pairs make a swapped gate within a pair show, as x would read 0.29.
* The levels move at 64 and 148 us, while the analog is powered down.
vlevel1 level1 0 pwl(0 2.1 64u 2.1 65u 19 148u 19 149u 18.9)
vlevel2 level2 0 pwl(0 2.1 64u 2.1 65u 2 148u 2 149u 18.9)
vlevel3 level3 0 pwl(0 18.9 64u 18.9 65u 5 148u 5 149u 2.1)
vlevel4 level4 0 pwl(0 18.9 64u 18.9 65u 16 148u 16 149u 2.1)
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

xdut avdd 0 dvdd 0 en tick clk both in1 in2 in3 in4 ref out sample busy axis demtra vlogic={vdd}

* HOST SAMPLER
* One 2 pF capacitor per axis, each behind a transmission gate of about 2 kohm that axis steers.
* The host precharges each to the far end of the range some 10 us before its sample and then
* lets it float, so out takes the full kick when sample rises, and the held value stays put
* after sample falls.
xaxis_inv axis 0 0 dvdd dvdd axis_b sky130_fd_sc_hd__inv_1
xsample_x sample axis_b 0 0 dvdd dvdd sample_x sky130_fd_sc_hd__and2_1
xsample_y sample axis 0 0 dvdd dvdd sample_y sky130_fd_sc_hd__and2_1
xsample_x_inv sample_x 0 0 dvdd dvdd sample_x_b sky130_fd_sc_hd__inv_1
xsample_y_inv sample_y 0 0 dvdd dvdd sample_y_b sky130_fd_sc_hd__inv_1
xhost_x out sample_x sample_x_b hold_x precharge_x charge_x charge_x_b dvdd host_capacitor
xhost_y out sample_y sample_y_b hold_y precharge_y charge_y charge_y_b dvdd host_capacitor

vprecharge_x precharge_x 0 pwl(0 1.26 148u 1.26 149u 0.54)
vprecharge_y precharge_y 0 0.54
vcharge_x charge_x_source 0 pwl(0 0 15.3u 0 15.31u {vdd} 55.3u {vdd} 55.31u 0
+ 79.3u 0 79.31u {vdd} 119.3u {vdd} 119.31u 0 163.3u 0 163.31u {vdd} 203.3u {vdd} 203.31u 0)
vcharge_y charge_y_source 0 pwl(0 0 79.3u 0 79.31u {vdd} 131.3u {vdd} 131.31u 0)
xcharge_x charge_x_source dvdd 0 charge_x charge_x_b logic_input
xcharge_y charge_y_source dvdd 0 charge_y charge_y_b logic_input

.subckt host_capacitor out sample sample_b hold precharge charge charge_b dvdd
xsample_n out sample hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xsample_p out sample_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcharge_n precharge charge hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcharge_p precharge charge_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
chost hold 0 2p
.ends host_capacitor

.control
set num_threads=1
save out hold_x hold_y sample axis charge_x dvdd xdut.power_on
tran 50n 212u 0 50n

* SEQUENCER TIMING
let half = v(dvdd)[0]/2
let power_on_rise = -1
let sample_fall = -1
meas tran power_on_rise when v(xdut.power_on)=$&half rise=1
meas tran sample_fall when v(sample)=$&half fall=1
if power_on_rise < 0 | sample_fall < 0
  echo "frame: power_on or sample edge of the first frame not found"
else
  let window_us = (sample_fall - power_on_rise)*1e6
  echo "power_on_to_sample_fall_us = $&window_us"
end

* HELD SAMPLES
* Four holds: x of the first frame, x and then y of the two-axis frame, x of the third. kick is
* what the precharged capacitor leaves on out at the end of the sample, against out just
* before sample rises. axis must be low at each x hold and high at the y hold.
let expected = vector(4)
let expected[0] = 0.9 - 0.45*0.8
let expected[1] = 0.9
let expected[2] = 0.9 + 0.45*28/42
let expected[3] = 0.9 + 0.45*0.8
let axis_expected = 0*vector(4)
let axis_expected[2] = 1
let worst = 0
let worst_kick = 0
let found = 1
let hold = 1
while hold <= 4
  let edge = -1
  let opening = -1
  meas tran edge when v(sample)=$&half fall=$&hold
  meas tran opening when v(sample)=$&half rise=$&hold
  let held = -1
  let before = -1
  let closing = -1
  let axis_level = -1
  if edge > 0 & opening > 0
    let hold_time = edge + 1u
    let before_time = opening - 20n
    let closing_time = edge - 20n
    if axis_expected[hold - 1] = 1
      meas tran held find v(hold_y) at=$&hold_time
    else
      meas tran held find v(hold_x) at=$&hold_time
    end
    meas tran before find v(out) at=$&before_time
    meas tran closing find v(out) at=$&closing_time
    meas tran axis_level find v(axis) at=$&closing_time
  end
  if edge < 0 | opening < 0 | held < 0 | before < 0 | closing < 0 | axis_level < 0
    echo "frame: no sample edges, or no held value, for hold $&hold"
    let found = 0
  else
    if (axis_level > half) <> axis_expected[hold - 1]
      echo "frame: axis is not at its level for hold $&hold"
      let found = 0
    end
    let error = abs(held - expected[hold - 1])/0.9*100
    let kick = abs(closing - before)/0.9*100
    echo "held_v_hold$&hold = $&held"
    echo "error_pct_fs_hold$&hold = $&error"
    echo "kick_pct_fs_hold$&hold = $&kick"
    if error > worst
      let worst = error
    end
    if kick > worst_kick
      let worst_kick = kick
    end
  end
  let hold = hold + 1
end
if found = 1
  echo "error_pct_fs = $&worst"
  echo "kick_pct_fs = $&worst_kick"
else
  echo "frame: error_pct_fs not given, a sample or the axis level was wrong"
end
.endc
.end
