source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# In the whole IP a buf_1 or an adc_bridge drives every input, and every output drives one kit cell and its wire.
set outputs [get_ports {power_on wake sample busy axis adc_on track top_track latch_en vr_sel[*] gnd_sel[*] x_code[*] y_code[*] ready dark}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk en tick both adc decision dark_raw}]
set_load 0.01 $outputs

# OUTPUTS
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 200 $outputs
set_output_delay {*}$outside -min 0 $outputs

# ASYNCHRONOUS INPUTS
# en clears every register, tick, both and adc enter their synchronisers, and decision and dark_raw come
# from comparators, none in step with clk. Each is held to 20 ns from its port in place of a clocked
# budget, and has no hold or removal check.
set asynchronous [get_ports {en tick both adc decision dark_raw}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
