Demtra bias start-up from power_on and from supply ramps
.include ../cells/demtra_bias.spice

* Gear integration, because trapezoidal ringing on the load ammeters fakes 1% excursions
.option method=gear

* LOADS
.subckt bias_load avdd avss itail inorm itia vcasn
vtail avdd tail 0.25 $ normalizer tail node
vitail itail tail 0
vinorm inorm dnorm 0
xnorm dnorm dnorm avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vitia itia dtia 0
xtia dtia dtia avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas avss vcasn avss avss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 pF of cascode gates
.ends bias_load

* POWER_ON DRIVERS
.subckt bias_drive in avdd avss power_on power_on_b
rin in a 1k
xinv1 a avss avss avdd avdd power_on_b sky130_fd_sc_hd__inv_2
xinv2 power_on_b avss avss avdd avdd power_on sky130_fd_sc_hd__inv_2
.ends bias_drive

* CASE A: POWER_ON EDGE, SUPPLY STEADY
vdda vdda 0 {vdd}
vina ina 0 pulse(0 {vdd} 10u 10n 10n 2m 4m)
xdrva ina vdda 0 ona onba bias_drive
xbiasa vdda 0 ona onba taila norma tiaa casa demtra_bias
xloada vdda 0 taila norma tiaa casa bias_load

* CASE B: 10 US SUPPLY RAMP
vddb vddb 0 pwl(0 0 20u 0 30u {vdd})
xdrvb vddb vddb 0 onb onbb bias_drive
xbiasb vddb 0 onb onbb tailb normb tiab casb demtra_bias
xloadb vddb 0 tailb normb tiab casb bias_load

* CASE C: 1 MS SUPPLY RAMP
vddc vddc 0 pwl(0 0 50u 0 1050u {vdd})
xdrvc vddc vddc 0 onc onbc bias_drive
xbiasc vddc 0 onc onbc tailc normc tiac casc demtra_bias
xloadc vddc 0 tailc normc tiac casc bias_load

.control
set num_threads=1
save vdda vddb vddc casa i(v.xloada.vitail) i(v.xloada.vinorm) i(v.xloadb.vitail) i(v.xloadc.vitail)
tran 20n 1150u 0 200n

let n = length(time) - 1
let ia = i(v.xloada.vitail)
let ib = i(v.xloadb.vitail)
let ic = i(v.xloadc.vitail)
let ea = abs(ia/ia[n] - 1)
let eb = abs(ib/ib[n] - 1)
let ec = abs(ic/ic[n] - 1)
let vtop = vecmax(vdda)
let tstarta = 10u
let tstartb = 20u + 10u*1.62/vtop
let tstartc = 50u + 1000u*1.62/vtop

* SETTLING, LAST EXIT FROM THE 1% BAND
let t_edge = -1
let t_ramp10 = -1
let t_ramp1m = -1
meas tran t_edge when ea=0.01 fall=last
meas tran t_ramp10 when eb=0.01 fall=last
meas tran t_ramp1m when ec=0.01 fall=last
let lowest = min(min(ia[n], ib[n]), ic[n])
if lowest < 100n
  echo "startup: itail stuck below 100 nA in at least one case"
else
  if (t_edge < 0) or (t_ramp10 < 0) or (t_ramp1m < 0)
    echo "startup: itail never settled into the 1% band"
  else
    let sa = max((t_edge - tstarta)*1e6, 0)
    let sb = max((t_ramp10 - tstartb)*1e6, 0)
    let sc = max((t_ramp1m - tstartc)*1e6, 0)
    let worst = max(max(sa, sb), sc)
    echo "settle_edge_us = $&sa"
    echo "settle_ramp10_us = $&sb"
    echo "settle_ramp1m_us = $&sc"
    echo "settle_us = $&worst"
  end
end

* OPERATING POINT AT THE END OF CASE A
let iref_na = i(v.xloada.vinorm)[n]*1e9
let itail_na = ia[n]*1e9
let vcasn_v = casa[n]
echo "iref_na = $&iref_na"
echo "itail_na = $&itail_na"
echo "vcasn_v = $&vcasn_v"
.endc
.end
