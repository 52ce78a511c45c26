Demtra model transfer over the normalized input
.include ../benches/include/stimulus.spice

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von power_on 0 {vdd}
vaxis axis 0 0
xref ref 0 reference

* INPUTS
* I1 = I2 = S(1 + x)/4 and I3 = I4 = S(1 - x)/4, x given by vx
vx x 0 0
bhigh high 0 v={sum_ua*(1 + v(x))/4}
blow low 0 v={sum_ua*(1 - v(x))/4}
xpd1 in1 vpd high photodiode
xpd2 in2 vpd high photodiode
xpd3 in3 vpd low photodiode
xpd4 in4 vpd low photodiode

ncore avdd 0 power_on axis in1 in2 in3 in4 ref out core
.model core demtra_model gain={gain} offset={offset} a2={a2} a3={a3} tau={tau} v_off={v_off}
cload out 0 2p

* SWEEP
.csparam sweep_from={x_from}
.csparam sweep_to={x_to}
.csparam sweep_step={x_step}

.control
pre_osdi $ROOT/build/demtra_model.osdi
set num_threads=1
dc vx $&sweep_from $&sweep_to $&sweep_step
wrdata model_transfer.dat v(out)
.endc
.end
