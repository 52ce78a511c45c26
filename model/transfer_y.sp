Demtra model transfer over the normalized input in the y phase
.include ../benches/include/stimulus.spice

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von power_on 0 {vdd}
vaxis axis 0 {vdd}
xref ref 0 reference

* INPUTS
* I1 = I4 = S(1 + y)/4 and I2 = I3 = S(1 - y)/4, y given by vy
vy y 0 0
bhigh high 0 v={sum_ua*(1 + v(y))/4}
blow low 0 v={sum_ua*(1 - v(y))/4}
xpd1 in1 vpd high photodiode
xpd2 in2 vpd low photodiode
xpd3 in3 vpd low photodiode
xpd4 in4 vpd high photodiode

ncore avdd 0 power_on axis in1 in2 in3 in4 ref out core
.model core demtra_model gain={gain} offset={offset} a2={a2} a3={a3} tau={tau} v_off={v_off}
+ gain_y={gain_y} offset_y={offset_y} a2_y={a2_y} a3_y={a3_y} tau_axis={tau_axis}
cload out 0 2p

* SWEEP
.csparam sweep_from={y_from}
.csparam sweep_to={y_to}
.csparam sweep_step={y_step}

.control
pre_osdi $ROOT/build/demtra_model.osdi
set num_threads=1
dc vy $&sweep_from $&sweep_to $&sweep_step
wrdata model_transfer_y.dat v(out)
.endc
.end
