Demtra analog supply charge over one sequenced window and the power-down that follows
.include ../cells/demtra_core.spice
.include ../cells/demtra_analog.spice
.include ../cells/demtra_control.spice
.include ../cells/demtra.spice
.include include/stimulus.spice
* two_axis = 1 sets both, so that the frame samples x and then y, and adc = 1 converts each sample.
.param two_axis=0
.param adc=0

* SUPPLIES
* avdd feeds the analog alone. The sequencer, the kit cells and the photocurrent have their own sources.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvpd vpd 0 {vdd}
xref ref 0 reference

* DIGITAL INPUTS
* en is held low for the first microsecond, because the sequencer's flops start unknown
* in Icarus and only the falling edge of en clears them.
ven en_source 0 pwl(0 0 1u 0 1.01u {vdd})
vtick tick_source 0 pwl(0 0 3.3u 0 3.31u {vdd} 13.3u {vdd} 13.31u 0)
vclk clk_source 0 pulse(0 {vdd} 0 10n 10n 490n 1u)
xen en_source dvdd 0 en en_b logic_input
xtick tick_source dvdd 0 tick tick_b logic_input
vboth both_source 0 {two_axis*vdd}
xboth both_source dvdd 0 both both_b logic_input
vadc adc_source 0 {adc*vdd}
xadc adc_source dvdd 0 adc adc_b logic_input
xclk clk_source dvdd 0 clk clk_b logic_input

* INPUTS AT THE 42 UA SUM, X = 0
vlevel level 0 10.5
xpd1 in1 vpd level photodiode
xpd2 in2 vpd level photodiode
xpd3 in3 vpd level photodiode
xpd4 in4 vpd level photodiode

xdut avdd 0 dvdd 0 en tick clk both adc in1 in2 in3 in4 ref out sample busy axis ready dark
+ x_code0 x_code1 x_code2 x_code3 x_code4 x_code5 x_code6 x_code7 x_code8 x_code9 x_code10 x_code11
+ y_code0 y_code1 y_code2 y_code3 y_code4 y_code5 y_code6 y_code7 y_code8 y_code9 y_code10 y_code11
+ demtra vlogic={vdd}
cload out 0 2p
.csparam stop_time={115u + 15u*two_axis + 15u*adc}

.control
set num_threads=1
save i(vavdd) tick dvdd xdut.power_on
tran 50n $&stop_time 0 50n

* WINDOW
* A value of 1 left in a charge or current measure means that it did not run. The power-down
* current is read 20 to 50 us after power_on falls. It is still falling then, so the rest of
* the 2 ms frame is taken at a current higher than the real one.
let half = v(dvdd)[0]/2
let tick_rise = -1
let power_on_fall = -1
let window_end = -1
let window_integral = 1
let idle_average = 1
meas tran tick_rise when v(tick)=$&half rise=1
meas tran power_on_fall when v(xdut.power_on)=$&half fall=1
if tick_rise > 0 & power_on_fall > 0
  let window_end = power_on_fall + 10u
  let idle_start = power_on_fall + 20u
  let idle_end = power_on_fall + 50u
  meas tran window_integral integ i(vavdd) from=$&tick_rise to=$&window_end
  meas tran idle_average avg i(vavdd) from=$&idle_start to=$&idle_end
end

* AVERAGE OVER A 2 MS FRAME
if window_end < 0
  echo "frame_current: tick or power_on edge not found, no average given"
end
if window_end > 0 & (window_integral = 1 | idle_average = 1)
  echo "frame_current: window charge or power-down current not measured, no average given"
end
if window_end > 0 & window_integral < 1 & idle_average < 1
  let window_s = window_end - tick_rise
  let window_pc = -window_integral*1e12
  let window_us = window_s*1e6
  let powerdown_na = -idle_average*1e9
  let average_ua = (-window_integral - idle_average*(2m - window_s))/2m*1e6
  echo "window_charge_pc = $&window_pc"
  echo "window_us = $&window_us"
  echo "powerdown_na = $&powerdown_na"
  echo "average_ua = $&average_ua"
end
.endc
.end
