Demtra sequencer through its logic subcircuit, driving the analog model and the host sampler
.include ../cells/demtra_control.spice
.include include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvpd vpd 0 {vdd}
xref ref 0 reference

* CLOCK
* The clock is stopped low three times, from 226.7 to 231.7 us, 363.7 to 367.7 us and 778.7 to
* 782.7 us, so that en falls while no clock edge can clear the flops.
vclk_free clk_free 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
vclk_gate clk_gate 0 pwl(0 1 226.7u 1 226.71u 0 231.7u 0 231.71u 1 363.7u 1 363.71u 0 367.7u 0 367.71u 1
+ 778.7u 1 778.71u 0 782.7u 0 782.71u 1)
bclk clk_source 0 v = v(clk_free)*v(clk_gate)

* ENABLE, TICKS AND MODE
* en is held low for the first microsecond, because the flops start unknown in Icarus, and
* rises with the clock edge at 1 us. It falls at 228.3 us while wake is high, at 364.3 us while
* sample is high and at 780.3 us while axis is high. It returns from the last cut with the
* clock running, crossing mid-supply 2 ns before the clock edge at 785 us, and once more after
* a short pulse while idle, 2 ns after the edge at 791 us. The release of the clear is not
* timed, so these show that it cannot start anything.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd} 228.3u {vdd} 228.31u 0 230.3u 0 230.31u {vdd}
+ 364.3u {vdd} 364.31u 0 366.3u 0 366.31u {vdd} 780.3u {vdd} 780.31u 0 784.998u 0 785.008u {vdd}
+ 788.3u {vdd} 788.31u 0 791.002u 0 791.012u {vdd})
.param tick_width = 5u
* The ticks at 110.3 and 508.3 us come inside frames, the second while axis is high.
vtick tick_source 0 pwl(0 0
+ 10.3u 0 10.31u {vdd} {10.3u + tick_width} {vdd} {10.31u + tick_width} 0
+ 80.3u 0 80.31u {vdd} {80.3u + tick_width} {vdd} {80.31u + tick_width} 0
+ 110.3u 0 110.31u {vdd} {110.3u + tick_width} {vdd} {110.31u + tick_width} 0
+ 150.3u 0 150.31u {vdd} {150.3u + tick_width} {vdd} {150.31u + tick_width} 0
+ 220.3u 0 220.31u {vdd} {220.3u + tick_width} {vdd} {220.31u + tick_width} 0
+ 240.3u 0 240.31u {vdd} {240.3u + tick_width} {vdd} {240.31u + tick_width} 0
+ 310.3u 0 310.31u {vdd} {310.3u + tick_width} {vdd} {310.31u + tick_width} 0
+ 380.3u 0 380.31u {vdd} {380.3u + tick_width} {vdd} {380.31u + tick_width} 0
+ 450.3u 0 450.31u {vdd} {450.3u + tick_width} {vdd} {450.31u + tick_width} 0
+ 508.3u 0 508.31u {vdd} {508.3u + tick_width} {vdd} {508.31u + tick_width} 0
+ 540.3u 0 540.31u {vdd} {540.3u + tick_width} {vdd} {540.31u + tick_width} 0
+ 630.3u 0 630.31u {vdd} {630.3u + tick_width} {vdd} {630.31u + tick_width} 0
+ 720.3u 0 720.31u {vdd} {720.3u + tick_width} {vdd} {720.31u + tick_width} 0
+ 800.3u 0 800.31u {vdd} {800.3u + tick_width} {vdd} {800.31u + tick_width} 0)
* both rises inside the x-only frame from 383 us, falls inside the two-axis frame from 543 us
* while axis is high, and rises again while idle at 700.3 us.
vboth both_source 0 pwl(0 0 400.3u 0 400.31u {vdd} 600.3u {vdd} 600.31u 0 700.3u 0 700.31u {vdd})
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
xboth both_source dvdd 0 both both_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* PHOTOCURRENTS
* Frames at x = -0.8, 0 with unequal pairs (19, 2, 5 and 16 uA), +0.8, then +0.4 and -0.4
* after the two cut frames, then two-axis frames at (x, y) = (+0.5, -0.3) and (-0.5, +0.3), an
* x-only frame at +0.2 and, after the third cut, (-0.2, +0.6). The sum is 42 uA throughout,
* and the levels move while the model is off.
vlevel1 level1 0 pwl(0 2.1 70u 2.1 71u 19 140u 19 141u 18.9 235u 18.9 236u 14.7 370u 14.7 371u 6.3
+ 440u 6.3 441u 12.6 530u 12.6 531u 8.4 620u 8.4 621u 12.6 790u 12.6 791u 14.7)
vlevel2 level2 0 pwl(0 2.1 70u 2.1 71u 2 140u 2 141u 18.9 235u 18.9 236u 14.7 370u 14.7 371u 6.3
+ 440u 6.3 441u 18.9 530u 18.9 531u 2.1 620u 2.1 621u 12.6 790u 12.6 791u 2.1)
vlevel3 level3 0 pwl(0 18.9 70u 18.9 71u 5 140u 5 141u 2.1 235u 2.1 236u 6.3 370u 6.3 371u 14.7
+ 440u 14.7 441u 8.4 530u 8.4 531u 12.6 620u 12.6 621u 8.4 790u 8.4 791u 6.3)
vlevel4 level4 0 pwl(0 18.9 70u 18.9 71u 16 140u 16 141u 2.1 235u 2.1 236u 6.3 370u 6.3 371u 14.7
+ 440u 14.7 441u 2.1 530u 2.1 531u 18.9 620u 18.9 621u 8.4 790u 8.4 791u 18.9)
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

* LOGIC AND MODEL
* The converter is off throughout (adc, decision and dark_raw low), so every frame is analog-only.
xcontrol dvdd 0 en tick clk both 0 0 0 power_on power_on_b wake wake_b axis_drive axis_drive_b
+ adc_on adc_on_b track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3
+ vr_sel_b3 gnd_sel3 vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6
+ gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7 vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9
+ vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11 vr_sel12 vr_sel_b12 gnd_sel12
+ vr_sel13 vr_sel_b13 gnd_sel13
+ sample busy axis ready dark x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8
+ x_code9 x_code10 x_code11 y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8
+ y_code9 y_code10 y_code11 demtra_control vlogic={vdd}
ncore avdd 0 power_on axis_drive in1 in2 in3 in4 ref out core
.model core demtra_model gain=0.45 gain_y=0.45

* HOST SAMPLER
* 2 pF behind a transmission gate, precharged from 10 to 50 us after each tick of a full
* frame to the far end of the range from the coming value, then left floating. In a two-axis
* frame it is precharged again between the two samples, from 55.3 to 58.3 us after the tick.
* This schedule and the level steps hold for an AXIS_SETTLE from 5 to 18 clocks.
vprecharge precharge 0 pwl(0 1.26 145u 1.26 146u 0.54 370u 0.54 371u 1.26
+ 440u 1.26 441u 0.54 530u 0.54 531u 1.26 620u 1.26 621u 0.54 790u 0.54 791u 1.26)
vcharge charge_source 0 pwl(0 0
+ 20.3u 0 20.31u {vdd} 60.3u {vdd} 60.31u 0
+ 90.3u 0 90.31u {vdd} 130.3u {vdd} 130.31u 0
+ 160.3u 0 160.31u {vdd} 200.3u {vdd} 200.31u 0
+ 250.3u 0 250.31u {vdd} 290.3u {vdd} 290.31u 0
+ 390.3u 0 390.31u {vdd} 430.3u {vdd} 430.31u 0
+ 460.3u 0 460.31u {vdd} 500.3u {vdd} 500.31u 0 508.3u 0 508.31u {vdd} 511.3u {vdd} 511.31u 0
+ 550.3u 0 550.31u {vdd} 590.3u {vdd} 590.31u 0 598.3u 0 598.31u {vdd} 601.3u {vdd} 601.31u 0
+ 640.3u 0 640.31u {vdd} 680.3u {vdd} 680.31u 0
+ 810.3u 0 810.31u {vdd} 850.3u {vdd} 850.31u 0 858.3u 0 858.31u {vdd} 861.3u {vdd} 861.31u 0)
xcharge charge_source dvdd 0 charge charge_b logic_input
xsample_inv sample 0 0 dvdd dvdd sample_b sky130_fd_sc_hd__inv_1
xsample_n out sample hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xsample_p out sample_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcharge_n precharge charge hold 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcharge_p precharge charge_b hold dvdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
chost hold 0 2p

.control
pre_osdi $ROOT/build/demtra_model.osdi
set num_threads=1
save dvdd en tick both clk power_on wake sample busy axis out hold ref level1 level2 level3 level4
tran 50n 890u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sequencer.dat v(dvdd) v(en) v(tick) v(both) v(clk) v(power_on) v(wake) v(sample) v(busy) v(axis) v(out) v(hold) v(ref) v(level1) v(level2) v(level3) v(level4)
.endc
.end
