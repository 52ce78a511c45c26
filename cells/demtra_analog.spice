* BIAS TAP
* A copy of the bias cell's cascode-gate device and its series switch, so ibias sinks the
* bias cell's 210 nA while enable is high and nothing while it is low. Each block has a tap of
* its own, so the only load on vcasn is one gate of 9 um2 for each.
.subckt demtra_tap vcasn enable ibias avss
xcopy ibias vcasn source avss sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the bias cell's device, strong inversion
xswitch source enable avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series switch
.ends demtra_tap

* CONVERTER
* The array samples out on its bottom plates, the comparator compares its top plate with vr,
* and the reference buffer copies ref to vr. Each of the buffer and the comparator has a tap
* that runs only while adc_on is high.
.subckt demtra_converter avdd avss vcasn adc_on adc_on_b out ref track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13 decision decision_b vr
xtap_buffer vcasn adc_on ibias_buffer avss demtra_tap
* The buffer's feedback input (sense) comes out of its cell so that its loop can be opened
* in a bench, and is closed on vr here.
xbuffer avdd avss adc_on adc_on_b ibias_buffer ref vr vr demtra_refbuf
xtap_comparator vcasn adc_on ibias_comparator avss demtra_tap
xcomparator avdd avss adc_on adc_on_b ibias_comparator vr top latch decision decision_b demtra_comparator
xarray avdd avss out vr top track track_b top_track top_track_b
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13 demtra_cdac
.ends demtra_converter
