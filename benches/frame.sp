Demtra with its sequencer over three frames into a switched host sampler
.include ../cells/demtra_core.spice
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
* Frames come 64 us apart, 10 us after the analog has powered down, to keep the run short.
* The wakeup bench times the start from a long power-down.
vtick tick_source 0 pulse(0 {vdd} 5.3u 10n 10n 10u 64u)
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* PHOTOCURRENTS
* x = -0.8, then x = 0 with unequal pairs (19, 2, 5 and 16 uA), then x = +0.8. The unequal
* pairs make a swapped gate within a pair show, as x would read 0.29.
* The levels move at 64 and 128 us, while the analog is powered down.
vlevel1 level1 0 pwl(0 2.1 64u 2.1 65u 19 128u 19 129u 18.9)
vlevel2 level2 0 pwl(0 2.1 64u 2.1 65u 2 128u 2 129u 18.9)
vlevel3 level3 0 pwl(0 18.9 64u 18.9 65u 5 128u 5 129u 2.1)
vlevel4 level4 0 pwl(0 18.9 64u 18.9 65u 16 128u 16 129u 2.1)
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

xdut avdd 0 dvdd 0 en tick clk in1 in2 in3 in4 ref out sample busy demtra vlogic={vdd}

* HOST SAMPLER
* 2 pF behind a transmission gate of about 2 kohm. The host precharges it to the far end of
* the range some 10 us before each sample and then lets it float, so out takes the full kick
* when sample rises, and the held value stays put after sample falls.
vprecharge precharge 0 pwl(0 1.26 128u 1.26 129u 0.54)
vcharge charge_source 0 pulse(0 {vdd} 15.3u 10n 10n 40u 64u)
xcharge charge_source dvdd 0 charge charge_b logic_input
xsample_inv sample 0 0 dvdd dvdd sample_b sky130_fd_sc_hd__inv_1
xsample_n out sample hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xsample_p out sample_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcharge_n precharge charge hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcharge_p precharge charge_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
chost hold 0 2p

.control
set num_threads=1
save out hold sample charge dvdd xdut.power_on
tran 50n 192u 0 50n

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
* kick is what the host's precharged capacitor leaves on out at the end of the sample,
* against out just before sample rises.
let expected = vector(3)
let expected[0] = 0.9 - 0.45*0.8
let expected[1] = 0.9
let expected[2] = 0.9 + 0.45*0.8
let worst = 0
let worst_kick = 0
let found = 1
let frame = 1
while frame <= 3
  let edge = -1
  let opening = -1
  meas tran edge when v(sample)=$&half fall=$&frame
  meas tran opening when v(sample)=$&half rise=$&frame
  let held = -1
  let before = -1
  let closing = -1
  if edge > 0 & opening > 0
    let hold_time = edge + 1u
    let before_time = opening - 20n
    let closing_time = edge - 20n
    meas tran held find v(hold) at=$&hold_time
    meas tran before find v(out) at=$&before_time
    meas tran closing find v(out) at=$&closing_time
  end
  if edge < 0 | opening < 0 | held < 0 | before < 0 | closing < 0
    echo "frame: no sample edges, or no held value, for frame $&frame"
    let found = 0
  else
    let error = abs(held - expected[frame - 1])/0.9*100
    let kick = abs(closing - before)/0.9*100
    echo "held_v_frame$&frame = $&held"
    echo "error_pct_fs_frame$&frame = $&error"
    echo "kick_pct_fs_frame$&frame = $&kick"
    if error > worst
      let worst = error
    end
    if kick > worst_kick
      let worst_kick = kick
    end
  end
  let frame = frame + 1
end
if found = 1
  echo "error_pct_fs = $&worst"
  echo "kick_pct_fs = $&worst_kick"
else
  echo "frame: error_pct_fs not given, a sample was missing"
end
.endc
.end
