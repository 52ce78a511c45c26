Demtra model wake-up from the power_on edge
.include ../benches/include/stimulus.spice

* SUPPLIES AND CONTROLS
* Powered down for 20 us, then power_on rises through the same kit inverters as in the wakeup bench.
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 pwl(0 0 20u 0 20.01u {vdd})
xon on_source avdd 0 power_on power_on_b logic_input
vaxis axis 0 0
xref ref 0 reference

* INPUTS IN UA
vlevel1 level1 0 {level1}
vlevel2 level2 0 {level2}
vlevel3 level3 0 {level3}
vlevel4 level4 0 {level4}
xpd1 in1 vpd level1 photodiode
xpd2 in2 vpd level2 photodiode
xpd3 in3 vpd level3 photodiode
xpd4 in4 vpd level4 photodiode

ncore avdd 0 power_on axis in1 in2 in3 in4 ref out core
.model core demtra_model gain={gain} offset={offset} a2={a2} a3={a3} tau={tau} v_off={v_off}
cload out 0 2p

.control
pre_osdi $ROOT/build/demtra_model.osdi
set num_threads=1
tran 20n 225u 0 100n
wrdata model_wakeup.dat v(out) v(power_on)
.endc
.end
