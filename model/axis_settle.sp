Demtra model axis change from the x to the y phase
.include ../benches/include/stimulus.spice
.param t_edge=2u

* SUPPLIES AND CONTROLS
* Powered from the operating point, then axis rises at t_edge through the same kit inverters
* as in the axis_settle bench.
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von power_on 0 {vdd}
vaxis axis_source 0 pwl(0 0 {t_edge} 0 {t_edge + 10n} {vdd})
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUTS IN UA
vlevel1 level1 0 {axis_level1}
vlevel2 level2 0 {axis_level2}
vlevel3 level3 0 {axis_level3}
vlevel4 level4 0 {axis_level4}
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

ncore avdd 0 power_on axis in1 in2 in3 in4 ref out core
.model core demtra_model gain={gain} offset={offset} a2={a2} a3={a3} tau={tau} v_off={v_off}
+ gain_y={gain_y} offset_y={offset_y} a2_y={a2_y} a3_y={a3_y} tau_axis={tau_axis}
cload out 0 2p

.control
pre_osdi $ROOT/build/demtra_model.osdi
set num_threads=1
tran 10n 43u 0 50n
wrdata model_axis.dat v(out) v(axis)
.endc
.end
