.subckt demtra_control dvdd dvss en tick clk both adc decision dark_raw power_on power_on_b wake
+ wake_b axis_drive axis_drive_b adc_on adc_on_b track track_b top_track top_track_b latch vr_sel0
+ vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3
+ gnd_sel3 vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7
+ vr_sel_b7 gnd_sel7 vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10
+ gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11 vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13
+ gnd_sel13 sample busy axis ready dark x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6
+ x_code7 x_code8 x_code9 x_code10 x_code11 y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6
+ y_code7 y_code8 y_code9 y_code10 y_code11 vlogic=1.8

* INPUT BUFFERS
xbuf_en en dvss dvss dvdd dvdd en_buf sky130_fd_sc_hd__buf_1
xbuf_tick tick dvss dvss dvdd dvdd tick_buf sky130_fd_sc_hd__buf_1
xbuf_clk clk dvss dvss dvdd dvdd clk_buf sky130_fd_sc_hd__buf_1
xbuf_both both dvss dvss dvdd dvdd both_buf sky130_fd_sc_hd__buf_1
xbuf_adc adc dvss dvss dvdd dvdd adc_buf sky130_fd_sc_hd__buf_1

* LOGIC
* Both bridge thresholds sit at mid-supply, so an input caught mid-edge never reads as unknown.
* d_cosim matches the Verilog ports by order and lists a vector from its left index down, so
* vr_sel[13:0] is vr_sel13 first and vr_sel0 last (seen in a run of a 4-bit port).
.model to_logic adc_bridge(in_low={vlogic/2} in_high={vlogic/2})
.model to_analog dac_bridge(out_low=0 out_high={vlogic})
.model converter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/demtra_logic.vvp"]
ain [clk_buf en_buf tick_buf both_buf adc_buf decision dark_raw] [clk_d en_d tick_d both_d adc_d
+ decision_d dark_raw_d] to_logic
alogic [clk_d en_d tick_d both_d adc_d decision_d dark_raw_d]
+ [power_on_d wake_d sample_d busy_d axis_d adc_on_d track_d top_track_d latch_en_d vr_sel13_d
+ vr_sel12_d vr_sel11_d vr_sel10_d vr_sel9_d vr_sel8_d vr_sel7_d vr_sel6_d vr_sel5_d vr_sel4_d
+ vr_sel3_d vr_sel2_d vr_sel1_d vr_sel0_d gnd_sel13_d gnd_sel12_d gnd_sel11_d gnd_sel10_d gnd_sel9_d
+ gnd_sel8_d gnd_sel7_d gnd_sel6_d gnd_sel5_d gnd_sel4_d gnd_sel3_d gnd_sel2_d gnd_sel1_d gnd_sel0_d
+ x_code11_d x_code10_d x_code9_d x_code8_d x_code7_d x_code6_d x_code5_d x_code4_d x_code3_d
+ x_code2_d x_code1_d x_code0_d y_code11_d y_code10_d y_code9_d y_code8_d y_code7_d y_code6_d
+ y_code5_d y_code4_d y_code3_d y_code2_d y_code1_d y_code0_d ready_d dark_d] converter_logic
aout [power_on_d wake_d sample_d busy_d axis_d adc_on_d track_d top_track_d latch_en_d vr_sel13_d
+ vr_sel12_d vr_sel11_d vr_sel10_d vr_sel9_d vr_sel8_d vr_sel7_d vr_sel6_d vr_sel5_d vr_sel4_d
+ vr_sel3_d vr_sel2_d vr_sel1_d vr_sel0_d gnd_sel13_d gnd_sel12_d gnd_sel11_d gnd_sel10_d gnd_sel9_d
+ gnd_sel8_d gnd_sel7_d gnd_sel6_d gnd_sel5_d gnd_sel4_d gnd_sel3_d gnd_sel2_d gnd_sel1_d gnd_sel0_d
+ x_code11_d x_code10_d x_code9_d x_code8_d x_code7_d x_code6_d x_code5_d x_code4_d x_code3_d
+ x_code2_d x_code1_d x_code0_d y_code11_d y_code10_d y_code9_d y_code8_d y_code7_d y_code6_d
+ y_code5_d y_code4_d y_code3_d y_code2_d y_code1_d y_code0_d ready_d dark_d]
+ [power_on_logic wake_logic sample_logic busy_logic axis_logic adc_on_logic track_logic
+ top_track_logic latch_en_logic vr_sel13_logic vr_sel12_logic vr_sel11_logic vr_sel10_logic
+ vr_sel9_logic vr_sel8_logic vr_sel7_logic vr_sel6_logic vr_sel5_logic vr_sel4_logic vr_sel3_logic
+ vr_sel2_logic vr_sel1_logic vr_sel0_logic gnd_sel13_logic gnd_sel12_logic gnd_sel11_logic
+ gnd_sel10_logic gnd_sel9_logic gnd_sel8_logic gnd_sel7_logic gnd_sel6_logic gnd_sel5_logic
+ gnd_sel4_logic gnd_sel3_logic gnd_sel2_logic gnd_sel1_logic gnd_sel0_logic x_code11_logic
+ x_code10_logic x_code9_logic x_code8_logic x_code7_logic x_code6_logic x_code5_logic x_code4_logic
+ x_code3_logic x_code2_logic x_code1_logic x_code0_logic y_code11_logic y_code10_logic
+ y_code9_logic y_code8_logic y_code7_logic y_code6_logic y_code5_logic y_code4_logic y_code3_logic
+ y_code2_logic y_code1_logic y_code0_logic ready_logic dark_logic] to_analog

* ANALOG CONTROLS
xinv_on power_on_logic dvss dvss dvdd dvdd power_on_b sky130_fd_sc_hd__inv_1
xinv_on_b power_on_b dvss dvss dvdd dvdd power_on sky130_fd_sc_hd__inv_1
xinv_wake wake_logic dvss dvss dvdd dvdd wake_b sky130_fd_sc_hd__inv_1
xinv_wake_b wake_b dvss dvss dvdd dvdd wake sky130_fd_sc_hd__inv_1
xinv_axis axis_logic dvss dvss dvdd dvdd axis_drive_b sky130_fd_sc_hd__inv_1
xinv_axis_b axis_drive_b dvss dvss dvdd dvdd axis_drive sky130_fd_sc_hd__inv_1
xinv_adc adc_on_logic dvss dvss dvdd dvdd adc_on_b sky130_fd_sc_hd__inv_1
xinv_adc_b adc_on_b dvss dvss dvdd dvdd adc_on sky130_fd_sc_hd__inv_1

* TRACKING SWITCHES
* track passes a buf_1 more than top_track, so the top plate is released before the input
* switches open and its charge injection does not depend on the input (85 ps apart at tt).
xinv_top top_track_logic dvss dvss dvdd dvdd top_track_b sky130_fd_sc_hd__inv_2
xinv_top_b top_track_b dvss dvss dvdd dvdd top_track sky130_fd_sc_hd__inv_2
xdelay_track track_logic dvss dvss dvdd dvdd track_delayed sky130_fd_sc_hd__buf_1
xinv_track track_delayed dvss dvss dvdd dvdd track_b sky130_fd_sc_hd__inv_2
xinv_track_b track_b dvss dvss dvdd dvdd track sky130_fd_sc_hd__inv_2

* COMPARATOR LATCH
* latch_en moves just after a rising clock edge, while clk_b is already low, so latch only pulses
* on the falling edges inside the window.
xinv_clk clk_buf dvss dvss dvdd dvdd clk_b sky130_fd_sc_hd__inv_1
xand_latch clk_b latch_en_logic dvss dvss dvdd dvdd latch sky130_fd_sc_hd__and2_1

* PLATE SWITCHES
xinv_vr0 vr_sel0_logic dvss dvss dvdd dvdd vr_sel_b0 sky130_fd_sc_hd__inv_1
xinv_vr_b0 vr_sel_b0 dvss dvss dvdd dvdd vr_sel0 sky130_fd_sc_hd__inv_1
xbuf_gnd0 gnd_sel0_logic dvss dvss dvdd dvdd gnd_sel0 sky130_fd_sc_hd__buf_1
xinv_vr1 vr_sel1_logic dvss dvss dvdd dvdd vr_sel_b1 sky130_fd_sc_hd__inv_1
xinv_vr_b1 vr_sel_b1 dvss dvss dvdd dvdd vr_sel1 sky130_fd_sc_hd__inv_1
xbuf_gnd1 gnd_sel1_logic dvss dvss dvdd dvdd gnd_sel1 sky130_fd_sc_hd__buf_1
xinv_vr2 vr_sel2_logic dvss dvss dvdd dvdd vr_sel_b2 sky130_fd_sc_hd__inv_1
xinv_vr_b2 vr_sel_b2 dvss dvss dvdd dvdd vr_sel2 sky130_fd_sc_hd__inv_1
xbuf_gnd2 gnd_sel2_logic dvss dvss dvdd dvdd gnd_sel2 sky130_fd_sc_hd__buf_1
xinv_vr3 vr_sel3_logic dvss dvss dvdd dvdd vr_sel_b3 sky130_fd_sc_hd__inv_1
xinv_vr_b3 vr_sel_b3 dvss dvss dvdd dvdd vr_sel3 sky130_fd_sc_hd__inv_1
xbuf_gnd3 gnd_sel3_logic dvss dvss dvdd dvdd gnd_sel3 sky130_fd_sc_hd__buf_1
xinv_vr4 vr_sel4_logic dvss dvss dvdd dvdd vr_sel_b4 sky130_fd_sc_hd__inv_1
xinv_vr_b4 vr_sel_b4 dvss dvss dvdd dvdd vr_sel4 sky130_fd_sc_hd__inv_1
xbuf_gnd4 gnd_sel4_logic dvss dvss dvdd dvdd gnd_sel4 sky130_fd_sc_hd__buf_1
xinv_vr5 vr_sel5_logic dvss dvss dvdd dvdd vr_sel_b5 sky130_fd_sc_hd__inv_1
xinv_vr_b5 vr_sel_b5 dvss dvss dvdd dvdd vr_sel5 sky130_fd_sc_hd__inv_1
xbuf_gnd5 gnd_sel5_logic dvss dvss dvdd dvdd gnd_sel5 sky130_fd_sc_hd__buf_1
xinv_vr6 vr_sel6_logic dvss dvss dvdd dvdd vr_sel_b6 sky130_fd_sc_hd__inv_1
xinv_vr_b6 vr_sel_b6 dvss dvss dvdd dvdd vr_sel6 sky130_fd_sc_hd__inv_1
xbuf_gnd6 gnd_sel6_logic dvss dvss dvdd dvdd gnd_sel6 sky130_fd_sc_hd__buf_1
xinv_vr7 vr_sel7_logic dvss dvss dvdd dvdd vr_sel_b7 sky130_fd_sc_hd__inv_1
xinv_vr_b7 vr_sel_b7 dvss dvss dvdd dvdd vr_sel7 sky130_fd_sc_hd__inv_1
xbuf_gnd7 gnd_sel7_logic dvss dvss dvdd dvdd gnd_sel7 sky130_fd_sc_hd__buf_1
xinv_vr8 vr_sel8_logic dvss dvss dvdd dvdd vr_sel_b8 sky130_fd_sc_hd__inv_1
xinv_vr_b8 vr_sel_b8 dvss dvss dvdd dvdd vr_sel8 sky130_fd_sc_hd__inv_1
xbuf_gnd8 gnd_sel8_logic dvss dvss dvdd dvdd gnd_sel8 sky130_fd_sc_hd__buf_1
xinv_vr9 vr_sel9_logic dvss dvss dvdd dvdd vr_sel_b9 sky130_fd_sc_hd__inv_1
xinv_vr_b9 vr_sel_b9 dvss dvss dvdd dvdd vr_sel9 sky130_fd_sc_hd__inv_1
xbuf_gnd9 gnd_sel9_logic dvss dvss dvdd dvdd gnd_sel9 sky130_fd_sc_hd__buf_1
xinv_vr10 vr_sel10_logic dvss dvss dvdd dvdd vr_sel_b10 sky130_fd_sc_hd__inv_1
xinv_vr_b10 vr_sel_b10 dvss dvss dvdd dvdd vr_sel10 sky130_fd_sc_hd__inv_1
xbuf_gnd10 gnd_sel10_logic dvss dvss dvdd dvdd gnd_sel10 sky130_fd_sc_hd__buf_1
xinv_vr11 vr_sel11_logic dvss dvss dvdd dvdd vr_sel_b11 sky130_fd_sc_hd__inv_1
xinv_vr_b11 vr_sel_b11 dvss dvss dvdd dvdd vr_sel11 sky130_fd_sc_hd__inv_1
xbuf_gnd11 gnd_sel11_logic dvss dvss dvdd dvdd gnd_sel11 sky130_fd_sc_hd__buf_1
xinv_vr12 vr_sel12_logic dvss dvss dvdd dvdd vr_sel_b12 sky130_fd_sc_hd__inv_1
xinv_vr_b12 vr_sel_b12 dvss dvss dvdd dvdd vr_sel12 sky130_fd_sc_hd__inv_1
xbuf_gnd12 gnd_sel12_logic dvss dvss dvdd dvdd gnd_sel12 sky130_fd_sc_hd__buf_1
xinv_vr13 vr_sel13_logic dvss dvss dvdd dvdd vr_sel_b13 sky130_fd_sc_hd__inv_1
xinv_vr_b13 vr_sel_b13 dvss dvss dvdd dvdd vr_sel13 sky130_fd_sc_hd__inv_1
xbuf_gnd13 gnd_sel13_logic dvss dvss dvdd dvdd gnd_sel13 sky130_fd_sc_hd__buf_1

* HOST OUTPUTS
xbuf_sample sample_logic dvss dvss dvdd dvdd sample sky130_fd_sc_hd__buf_2
xbuf_busy busy_logic dvss dvss dvdd dvdd busy sky130_fd_sc_hd__buf_1
xbuf_axis axis_logic dvss dvss dvdd dvdd axis sky130_fd_sc_hd__buf_1
xbuf_ready ready_logic dvss dvss dvdd dvdd ready sky130_fd_sc_hd__buf_1
xbuf_dark dark_logic dvss dvss dvdd dvdd dark sky130_fd_sc_hd__buf_1
xbuf_x0 x_code0_logic dvss dvss dvdd dvdd x_code0 sky130_fd_sc_hd__buf_1
xbuf_x1 x_code1_logic dvss dvss dvdd dvdd x_code1 sky130_fd_sc_hd__buf_1
xbuf_x2 x_code2_logic dvss dvss dvdd dvdd x_code2 sky130_fd_sc_hd__buf_1
xbuf_x3 x_code3_logic dvss dvss dvdd dvdd x_code3 sky130_fd_sc_hd__buf_1
xbuf_x4 x_code4_logic dvss dvss dvdd dvdd x_code4 sky130_fd_sc_hd__buf_1
xbuf_x5 x_code5_logic dvss dvss dvdd dvdd x_code5 sky130_fd_sc_hd__buf_1
xbuf_x6 x_code6_logic dvss dvss dvdd dvdd x_code6 sky130_fd_sc_hd__buf_1
xbuf_x7 x_code7_logic dvss dvss dvdd dvdd x_code7 sky130_fd_sc_hd__buf_1
xbuf_x8 x_code8_logic dvss dvss dvdd dvdd x_code8 sky130_fd_sc_hd__buf_1
xbuf_x9 x_code9_logic dvss dvss dvdd dvdd x_code9 sky130_fd_sc_hd__buf_1
xbuf_x10 x_code10_logic dvss dvss dvdd dvdd x_code10 sky130_fd_sc_hd__buf_1
xbuf_x11 x_code11_logic dvss dvss dvdd dvdd x_code11 sky130_fd_sc_hd__buf_1
xbuf_y0 y_code0_logic dvss dvss dvdd dvdd y_code0 sky130_fd_sc_hd__buf_1
xbuf_y1 y_code1_logic dvss dvss dvdd dvdd y_code1 sky130_fd_sc_hd__buf_1
xbuf_y2 y_code2_logic dvss dvss dvdd dvdd y_code2 sky130_fd_sc_hd__buf_1
xbuf_y3 y_code3_logic dvss dvss dvdd dvdd y_code3 sky130_fd_sc_hd__buf_1
xbuf_y4 y_code4_logic dvss dvss dvdd dvdd y_code4 sky130_fd_sc_hd__buf_1
xbuf_y5 y_code5_logic dvss dvss dvdd dvdd y_code5 sky130_fd_sc_hd__buf_1
xbuf_y6 y_code6_logic dvss dvss dvdd dvdd y_code6 sky130_fd_sc_hd__buf_1
xbuf_y7 y_code7_logic dvss dvss dvdd dvdd y_code7 sky130_fd_sc_hd__buf_1
xbuf_y8 y_code8_logic dvss dvss dvdd dvdd y_code8 sky130_fd_sc_hd__buf_1
xbuf_y9 y_code9_logic dvss dvss dvdd dvdd y_code9 sky130_fd_sc_hd__buf_1
xbuf_y10 y_code10_logic dvss dvss dvdd dvdd y_code10 sky130_fd_sc_hd__buf_1
xbuf_y11 y_code11_logic dvss dvss dvdd dvdd y_code11 sky130_fd_sc_hd__buf_1
.ends demtra_control
