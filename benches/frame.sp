Demtra with its sequencer and converter over three frames, the first into a switched host sampler
.include ../cells/demtra_core.spice
.include ../cells/demtra_analog.spice
.include ../cells/demtra_control.spice
.include ../cells/demtra.spice
.include include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvpd vpd 0 {vdd}
xref ref 0 reference

* DIGITAL INPUTS
* en is held low for the first microsecond, because the flops start unknown in Icarus and only
* the falling edge of en clears them. The first frame is analog only (adc low, x only) into the
* host's capacitor. The second converts x and then y (adc and both high) and the third converts
* x alone. Each tick comes 3 us after the frame before has powered down.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
vtick tick_source 0 pwl(0 0 3.3u 0 3.31u {vdd} 13.3u {vdd} 13.31u 0
+ 63.3u 0 63.31u {vdd} 73.3u {vdd} 73.31u 0 152.3u 0 152.31u {vdd} 162.3u {vdd} 162.31u 0)
vboth both_source 0 pwl(0 0 61u 0 61.01u {vdd} 150.5u {vdd} 150.51u 0)
vadc adc_source 0 pwl(0 0 61u 0 61.01u {vdd})
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
xboth both_source dvdd 0 both both_b logic_input
xadc adc_source dvdd 0 adc adc_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* PHOTOCURRENTS
* x = -0.8, then (2, 2, 2, 20) uA, x = -0.692 and y = +0.692, so the y sample follows an x code
* near the far end, then x = 0 with unequal pairs (19, 2, 5 and 16 uA), where a swapped gate
* within a pair would read x = 0.29. The levels move at 61 and 150.5 us, while the analog is
* powered down.
vlevel1 level1 0 pwl(0 2.1 61u 2.1 62u 2 150.5u 2 151.5u 19)
vlevel2 level2 0 pwl(0 2.1 61u 2.1 62u 2 150.5u 2 151.5u 2)
vlevel3 level3 0 pwl(0 18.9 61u 18.9 62u 2 150.5u 2 151.5u 5)
vlevel4 level4 0 pwl(0 18.9 61u 18.9 62u 20 150.5u 20 151.5u 16)
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

xdut avdd 0 dvdd 0 en tick clk both adc in1 in2 in3 in4 ref out sample busy axis ready dark
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
+ demtra vlogic={vdd}

* HOST SAMPLER
* A 2 pF capacitor behind a transmission gate of about 2 kohm, used in the first frame only
* (host high). The host precharges it to the far end of the range some 10 us before the sample
* and then lets it float, so out takes the full kick when sample rises, and the held value stays
* put after sample falls.
vhost host_source 0 pwl(0 {vdd} 61u {vdd} 61.01u 0)
xhost_in host_source dvdd 0 host host_b logic_input
xsample_host sample host 0 0 dvdd dvdd sample_host sky130_fd_sc_hd__and2_1
xsample_inv sample_host 0 0 dvdd dvdd sample_host_b sky130_fd_sc_hd__inv_1
xhost out sample_host sample_host_b hold_x precharge_x charge_x charge_x_b dvdd host_capacitor
vprecharge_x precharge_x 0 1.26
vcharge_x charge_x_source 0 pwl(0 0 13.3u 0 13.31u {vdd} 53.3u {vdd} 53.31u 0)
xcharge_x charge_x_source dvdd 0 charge_x charge_x_b logic_input

.subckt host_capacitor out sample sample_b hold precharge charge charge_b dvdd
xsample_n out sample hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xsample_p out sample_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcharge_n precharge charge hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcharge_p precharge charge_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
chost hold 0 2p
.ends host_capacitor

.control
set num_threads=1
save out hold_x sample axis ready dvdd xdut.power_on
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
tran 50n 225u 0 50n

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
* Four holds: x of the first frame on the host's capacitor, x and y of the second frame and x
* of the third, where the array is the sampler and out 20 ns before the falling edge of sample
* is what it holds, clear of the kick of its own switches opening. kick is what the sampler
* leaves on out at the end of the sample, against out just before sample rises. axis must be
* low at each x hold and high at the y hold.
let expected = vector(4)
let expected[0] = 0.9 - 0.45*0.8
let expected[1] = 0.9 - 0.45*18/26
let expected[2] = 0.9 + 0.45*18/26
let expected[3] = 0.9
let axis_expected = 0*vector(4)
let axis_expected[2] = 1
let held_values = 0*vector(4)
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
    if hold = 1
      meas tran held find v(hold_x) at=$&hold_time
    else
      meas tran held find v(out) at=$&closing_time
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
    let held_values[hold - 1] = held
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

* CODES
* Each converting frame ends with one ready pulse, and the codes are read 1 us after it falls,
* bit by bit against mid-supply: x and y after the second frame, x alone after the third. Each
* is judged against the ideal transfer of out at its hold, 4096 (v - 0.45 V)/0.9 V, in LSB.
compose code_hold values 2 3 4
compose code_frame values 1 1 2
compose code_is_y values 0 1 0
let worst_code = 0
let codes_found = 1
let index = 0
while index < 3
  let frame = code_frame[index]
  let ready_fall = -1
  meas tran ready_fall when v(ready)=$&half fall=$&frame
  if ready_fall < 0
    echo "frame: no ready pulse for converting frame $&frame"
    let codes_found = 0
  else
    let read_time = ready_fall + 1u
    let code = 0
    let bit = 0
    let weight = 1
    while bit <= 11
      let level = -1
      if code_is_y[index] = 1
        meas tran level find v(y_code$&bit) at=$&read_time
      else
        meas tran level find v(x_code$&bit) at=$&read_time
      end
      if level < 0
        let codes_found = 0
      end
      if level > half
        let code = code + weight
      end
      let weight = 2*weight
      let bit = bit + 1
    end
    let hold_number = code_hold[index]
    let position = hold_number - 1
    let ideal = 4096*(held_values[position] - 0.45)/0.9
    let code_error = abs(code - ideal)
    echo "code_hold$&hold_number = $&code"
    echo "ideal_hold$&hold_number = $&ideal"
    if code_error > worst_code
      let worst_code = code_error
    end
  end
  let index = index + 1
end
if codes_found = 1 & found = 1
  echo "code_error_lsb = $&worst_code"
else
  echo "frame: code_error_lsb not given, a code bit or a held value was not found"
end
.endc
.end
