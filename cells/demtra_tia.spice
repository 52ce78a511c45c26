.subckt demtra_tia avdd avss power_on power_on_b itia ref sum inn out

* BIAS
xmb itia itia avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit finger, small gate so itia charges it in well under 1 us
xmt tail itia avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units, 840 nA tail
xmk out itia avss avss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=30 ad=4.35 as=4.64 pd=38.7 ps=41.3 $ 30 units, 6.3 uA so out slews down 2 pF fast enough after a sample

* INPUT STAGE
xm1 mir inn tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ weak inversion for gm, about 60 fF on sum
xm2 first ref tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ matches xm1
xm3 mir mir avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short enough to keep the mirror pole above 30 MHz
xm4 first mir avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm3

* OUTPUT STAGE
xmo out first avdd avdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5 $ W/L 100 keeps it saturated at 1.35 V out from 1.62 V
xrz first zero avss sky130_fd_pr__res_high_po_0p35 l=60 $ 61 kohm, moves the Miller zero into the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, about 1.2 MHz loop crossover

* FEEDBACK
* Rf is 2.15 Mohm in eight equal segments, so the kit model spreads its poly
* capacitance along the resistor as the drawn block would.
xrf1 out f1 avss sky130_fd_pr__res_high_po_0p35 l=268.25 $ 268 kohm each
xrf2 f1 f2 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf3 f2 f3 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf4 f3 f4 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf5 f4 f5 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf6 f5 f6 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf7 f6 f7 avss sky130_fd_pr__res_high_po_0p35 l=268.25
xrf8 f7 sum avss sky130_fd_pr__res_high_po_0p35 l=268.25
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=9.26 l=9.26 $ 0.18 pF, Rf Cf 0.38 us

* POWER-DOWN CLAMPS
xpd1 itia power_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no DC load
xpd2 first power_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, no DC load
.ends demtra_tia
