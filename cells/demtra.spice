* LOGIC
* Input buffers, the sequencer in Icarus through d_cosim, and the output drivers, all on dvdd.
.subckt demtra_control dvdd dvss en tick clk both power_on power_on_b wake wake_b axis_drive axis_drive_b sample busy axis vlogic=1.8

* INPUT BUFFERS
xbuf_en en dvss dvss dvdd dvdd en_buf sky130_fd_sc_hd__buf_1
xbuf_tick tick dvss dvss dvdd dvdd tick_buf sky130_fd_sc_hd__buf_1
xbuf_clk clk dvss dvss dvdd dvdd clk_buf sky130_fd_sc_hd__buf_1
xbuf_both both dvss dvss dvdd dvdd both_buf sky130_fd_sc_hd__buf_1

* SEQUENCER
* Both bridge thresholds sit at mid-supply, so an input caught mid-edge never reads as unknown.
* The Verilog ports are matched by order: inputs clk, en, tick, both, outputs power_on, wake, sample,
* busy, axis.
.model to_logic adc_bridge(in_low={vlogic/2} in_high={vlogic/2})
.model to_analog dac_bridge(out_low=0 out_high={vlogic})
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/demtra_sequencer.vvp"]
ain [clk_buf en_buf tick_buf both_buf] [clk_d en_d tick_d both_d] to_logic
aseq [clk_d en_d tick_d both_d] [power_on_d wake_d sample_d busy_d axis_d] sequencer
aout [power_on_d wake_d sample_d busy_d axis_d] [power_on_seq wake_seq sample_seq busy_seq axis_seq] to_analog

* OUTPUT DRIVERS
xinv_on power_on_seq dvss dvss dvdd dvdd power_on_b sky130_fd_sc_hd__inv_1
xinv_on_b power_on_b dvss dvss dvdd dvdd power_on sky130_fd_sc_hd__inv_1
xinv_wake wake_seq dvss dvss dvdd dvdd wake_b sky130_fd_sc_hd__inv_1
xinv_wake_b wake_b dvss dvss dvdd dvdd wake sky130_fd_sc_hd__inv_1
xbuf_sample sample_seq dvss dvss dvdd dvdd sample sky130_fd_sc_hd__buf_2
xinv_axis axis_seq dvss dvss dvdd dvdd axis_drive_b sky130_fd_sc_hd__inv_1
xinv_axis_b axis_drive_b dvss dvss dvdd dvdd axis_drive sky130_fd_sc_hd__inv_1
xbuf_busy busy_seq dvss dvss dvdd dvdd busy sky130_fd_sc_hd__buf_1
xbuf_axis axis_seq dvss dvss dvdd dvdd axis sky130_fd_sc_hd__buf_1
.ends demtra_control

* WHOLE IP
.subckt demtra avdd avss dvdd dvss en tick clk both in1 in2 in3 in4 ref out sample busy axis vlogic=1.8
xcore avdd avss power_on power_on_b wake wake_b axis_drive axis_drive_b in1 in2 in3 in4 ref out demtra_core
xcontrol dvdd dvss en tick clk both power_on power_on_b wake wake_b axis_drive axis_drive_b sample busy axis demtra_control vlogic={vlogic}
.ends demtra
