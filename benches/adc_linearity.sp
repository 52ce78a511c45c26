Demtra converter alone, converting held levels with its logic
.include ../cells/demtra_analog.spice
.include ../build/demtra_control_short.spice
.include include/stimulus.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
xref ref 0 reference

* DIGITAL INPUTS
* Six frames 52 us apart with adc and both high, each converting a level for x and one for y.
* The logic is the short-frame image, whose x sample starts 12 clocks after the frame starts.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
vtick tick_source 0 pulse(0 {vdd} 15.3u 10n 10n 10u 52u)
vboth both_source 0 {vdd}
vadc adc_source 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
xboth both_source dvdd 0 both both_b logic_input
xadc adc_source dvdd 0 adc adc_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* HELD LEVELS
* Codes 20.5 and 4075.5, 1023.3 and 1024.7, 2047.4 and 2048.6, 3071.2 and 3072.8, 2751.6 and
* 2752.4 (a 64-code boundary), 600.5 and 3500.5 on the ideal transfer, x then y in each frame.
* Each level moves 24 and 40 us after its frame's tick, while the array is not tracking.
vlevel level 0 pwl(0 0.4545044 39.3u 0.4545044 39.5u 1.3454956 55.3u 1.3454956
+ 55.5u 0.6748462 91.3u 0.6748462 91.5u 0.6751538 107.3u 0.6751538
+ 107.5u 0.8998682 143.3u 0.8998682 143.5u 0.9001318 159.3u 0.9001318
+ 159.5u 1.1248242 195.3u 1.1248242 195.5u 1.1251758 211.3u 1.1251758
+ 211.5u 1.0545996 247.3u 1.0545996 247.5u 1.0547754 263.3u 1.0547754
+ 263.5u 0.5819458 299.3u 0.5819458 299.5u 1.2191528)

* AMPLIFIER OUTPUT IMPEDANCE
* The closed-loop output impedance of demtra_tia at tt, from an ac run of the amplifier alone:
* 83 ohm up to 10 kHz, rising like 0.66 mH above it and levelling off near 7 kohm.
rdc level level_l 83
lout level_l out 0.66m
rout level_l out 7k

* BIAS
* The bias cell sets vcasn as in the whole IP, but runs throughout, since in a full frame it
* has been on for 40 clocks when adc_on rises. Its current outputs end in sources at
* mid-supply, and 3.5 pF stands for the attenuators' cascode gates on vcasn.
vbias_on bias_on 0 {vdd}
vbias_on_b bias_on_b 0 0
xbias avdd 0 bias_on bias_on_b itail inorm itia vcasn demtra_bias
vitail itail 0 0.9
vinorm inorm 0 0.9
vitia itia 0 0.9
cvcasn vcasn 0 3.5p

* DEVICE UNDER TEST
xconverter avdd 0 vcasn adc_on adc_on_b out ref track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13 decision decision_b vr demtra_converter
vdark dark_raw 0 0
xcontrol dvdd 0 en tick clk both adc decision dark_raw power_on power_on_b wake
+ wake_b axis_drive axis_drive_b adc_on adc_on_b track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13
+ sample busy axis ready dark
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
+ demtra_control vlogic={vdd}

.control
set num_threads=1
* With the default tolerances the comparator's latch regenerates within a step or two, and
* the step rather than an input of a fraction of an LSB picks its side, so the last bits
* scatter by a few codes. reltol=1e-5 gave the same codes at some 1.5 times the time.
option method=gear trtol=1 reltol=1e-4
save level vr latch sample ready
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
tran 20n 326u 0 50n
set wr_singlescale
option numdgt=9
wrdata adc_linearity.dat v(level) v(vr) v(latch) v(sample) v(ready)
+ v(x_code0) v(x_code1) v(x_code2) v(x_code3) v(x_code4) v(x_code5) v(x_code6) v(x_code7)
+ v(x_code8) v(x_code9) v(x_code10) v(x_code11)
+ v(y_code0) v(y_code1) v(y_code2) v(y_code3) v(y_code4) v(y_code5) v(y_code6) v(y_code7)
+ v(y_code8) v(y_code9) v(y_code10) v(y_code11)
.endc
.end
