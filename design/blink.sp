Demtra with its sequencer over a lit frame, a dark frame and a lit frame again
.include ../cells/demtra_core.spice
.include ../cells/demtra_analog.spice
.include ../cells/demtra_control.spice
.include ../cells/demtra.spice
.include ../benches/include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvpd vpd 0 {vdd}
xref ref 0 reference

* DIGITAL INPUTS
* en is held low for the first microsecond, because the sequencer's flops start unknown
* in Icarus and only the falling edge of en clears them.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
* Frames come 64 us apart, as in the frame bench.
vtick tick_source 0 pulse(0 {vdd} 5.3u 10n 10n 10u 64u)
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
vboth both_source 0 0
xboth both_source dvdd 0 both both_b logic_input
vadc adc 0 0
xclk clk_source dvdd 0 clk clk_b logic_input

* PHOTOCURRENTS
* x = +0.5 at a 42 uA sum, then every input dark (only the photodiode's shunt) for the second
* frame, then x = +0.5 again. The light goes at 64 us and comes back at 128 us, while the
* analog is powered down, 5 us before the third tick.
vlevel12 level12 0 pwl(0 15.75 64u 15.75 65u 0 128u 0 129u 15.75)
vlevel34 level34 0 pwl(0 5.25 64u 5.25 65u 0 128u 0 129u 5.25)
xpd1 in1 vpd level12 photodiode
xpd2 in2 vpd level12 photodiode
xpd3 in3 vpd level34 photodiode
xpd4 in4 vpd level34 photodiode

xdut avdd 0 dvdd 0 en tick clk both adc in1 in2 in3 in4 ref out sample busy axis ready dark
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
+ demtra vlogic={vdd}

* HOST SAMPLER
* As in the frame bench, precharged to the far end of the range before each sample.
vprecharge precharge 0 0.54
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
save out hold sample dvdd
tran 50n 192u 0 50n

* HELD SAMPLES
let half = v(dvdd)[0]/2
let held = vector(3)
let found = 1
let frame = 1
while frame <= 3
  let edge = -1
  meas tran edge when v(sample)=$&half fall=$&frame
  let value = -1
  if edge > 0
    let hold_time = edge + 1u
    meas tran value find v(hold) at=$&hold_time
  end
  if value < 0
    echo "blink: no held value for frame $&frame"
    let found = 0
  else
    let held[frame - 1] = value
  end
  let frame = frame + 1
end
if found = 1
  let lit_v = held[0]
  let dark_v = held[1]
  let after_v = held[2]
  let after_change_uv = abs(held[2] - held[0])*1e6
  echo "lit_v = $&lit_v"
  echo "dark_v = $&dark_v"
  echo "after_v = $&after_v"
  echo "after_change_uv = $&after_change_uv"
end
.endc
.end
