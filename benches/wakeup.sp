Demtra wake-up from the power_on edge to 0.1% of the final output at the lowest currents
.include ../cells/demtra_core.spice
.include include/stimulus.spice

* SUPPLIES AND CONTROLS
* Powered down for 20 us, then power_on rises with wake held high for the first 10 clocks.
vavdd avdd 0 {vdd}
vvpd vpd 0 {vdd}
von on_source 0 pwl(0 0 20u 0 20.01u {vdd})
vwake wake_source 0 pwl(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0)
xon on_source avdd 0 power_on power_on_b logic_input
xwake wake_source avdd 0 wake wake_b logic_input
vaxis axis_source 0 0
xaxis axis_source avdd 0 axis axis_b logic_input
xref ref 0 reference

* INPUT LEVELS IN UA
vlow low 0 2
vhigh high 0 6

* CASE A: ALL INPUTS AT 2 UA, X = 0
xpd1a a1 vpd low photodiode
xpd2a a2 vpd low photodiode
xpd3a a3 vpd low photodiode
xpd4a a4 vpd low photodiode
xduta avdd 0 power_on power_on_b wake wake_b axis axis_b a1 a2 a3 a4 ref out_x0 demtra_core
cloada out_x0 0 2p

* CASE B: X = +0.5
xpd1b b1 vpd high photodiode
xpd2b b2 vpd high photodiode
xpd3b b3 vpd low photodiode
xpd4b b4 vpd low photodiode
xdutb avdd 0 power_on power_on_b wake wake_b axis axis_b b1 b2 b3 b4 ref out_plus demtra_core
cloadb out_plus 0 2p

* CASE C: X = -0.5
xpd1c c1 vpd low photodiode
xpd2c c2 vpd low photodiode
xpd3c c3 vpd high photodiode
xpd4c c4 vpd high photodiode
xdutc avdd 0 power_on power_on_b wake wake_b axis axis_b c1 c2 c3 c4 ref out_minus demtra_core
cloadc out_minus 0 2p

.control
set num_threads=1
save avdd out_x0 out_plus out_minus power_on xdutb.xloops.g1 xdutb.xloops.g2 xdutb.xloops.g3 xdutb.xloops.g4 xdutb.xloops.xnorm.sa xdutb.xloops.itail
tran 20n 225u 0 100n
wrdata wakeup.dat out_x0 out_plus out_minus power_on

* POWER_ON EDGE
let n = length(time) - 1
let half = avdd[n]/2
let t_on = -1
meas tran t_on when power_on=$&half rise=1

if t_on < 0
  echo "wakeup: power_on never crossed half supply, no settling time"
else

* FINAL VALUES, 200 US AFTER THE EDGE
  let t_final = t_on + 200u
  set labels = ( out_x0_v out_plus_v out_minus_v g1_plus_v g2_plus_v g3_plus_v g4_plus_v sa_plus_v sb_plus_v )
  set nodes = ( out_x0 out_plus out_minus xdutb.xloops.g1 xdutb.xloops.g2 xdutb.xloops.g3 xdutb.xloops.g4 xdutb.xloops.xnorm.sa xdutb.xloops.itail )
  let missing = 0
  let k = 1
  foreach node $nodes
    set label = $labels[$&k]
    let final = -1000
    meas tran final find v($node) at=$&t_final
    if final < -999
      echo "wakeup: no value of $node at 200 us after the power_on edge"
      let missing = missing + 1
    else
      echo "$label = $&final"
    end
    let {$label} = final
    let k = k + 1
  end

* VALUES AT THE EDGE
* The model fit starts its first-order lag from these.
  foreach case x0 plus minus
    let start = -1000
    meas tran start find v(out_{$case}) at=$&t_on
    if start < -999
      echo "wakeup: no value of out_{$case} at the power_on edge"
    else
      echo "out_{$case}_start_v = $&start"
    end
  end

* SETTLING, LAST ENTRY INTO THE 0.1% BAND
* The search ends at the final point, where the error is zero by definition.
  if missing = 0
    let failed = 0
    let worst = 0
    foreach case x0 plus minus
      let error = abs(out_{$case}/out_{$case}_v - 1)
      let t_settled = -1
      meas tran t_settled when error=0.001 fall=last from=$&t_on to=$&t_final
      if t_settled < 0
        echo "wakeup: out_{$case} never crossed into the 0.1% band after the power_on edge"
        let failed = failed + 1
      else
        let settle = (t_settled - t_on)*1e6
        let settle_{$case}_us = settle
        if settle > worst
          let worst = settle
        end
      end
    end
    if failed = 0
      echo "settle_x0_us = $&settle_x0_us"
      echo "settle_plus_us = $&settle_plus_us"
      echo "settle_minus_us = $&settle_minus_us"
      echo "settle_us = $&worst"
    end
  end
end
.endc
.end
