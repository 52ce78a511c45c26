* WHOLE IP
.subckt demtra avdd avss dvdd dvss en tick clk both adc in1 in2 in3 in4 ref out sample busy axis
+ ready dark x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9
+ x_code10 x_code11 y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8
+ y_code9 y_code10 y_code11 vlogic=1.8
xfront avdd avss power_on power_on_b wake wake_b axis_drive axis_drive_b in1 in2 in3 in4 ref out vcasn demtra_front

* DARK FLAG
xtap_dark vcasn power_on ibias_dark avss demtra_tap
xdark avdd avss power_on power_on_b ibias_dark in1 in2 in3 in4 dark_raw demtra_dark

* CONVERTER
xconverter avdd avss vcasn adc_on adc_on_b out ref track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13 decision decision_b vr demtra_converter

* LOGIC
xcontrol dvdd dvss en tick clk both adc decision dark_raw power_on power_on_b wake wake_b axis_drive
+ axis_drive_b adc_on adc_on_b track track_b top_track top_track_b latch
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13 sample busy axis ready dark
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
+ demtra_control vlogic={vlogic}
.ends demtra
