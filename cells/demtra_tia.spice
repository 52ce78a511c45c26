.subckt demtra_tia avdd avss power_on power_on_b itia ref sum inn out

* BIAS
* The copies use 2 um fingers against the unit's 1 um, and the narrow unit runs at a lower
* current density, so the amplifier draws 7.94, 9.10 and 7.14 uA at tt, ss_cold and ff_hot
* (tia_transfer on the extracted block, 2026-12-23) against 7.35 uA by the ratios.
xmb itia itia avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit finger, small gate so itia charges it in well under 1 us
xmt tail itia avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ four times the unit's width, 840 nA tail by ratio
xmk out itia avss avss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 30 times the unit's width, 6.3 uA by ratio, so out slews down 2 pF fast enough after a sample

* INPUT STAGE
* Each device is two single-finger units, placed A B B A between dummies.
xm1 mir inn tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion for gm, about 60 fF on inn
xm2 first ref tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches xm1
xm3 mir mir avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ short enough to keep the mirror pole above 30 MHz
xm4 first mir avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matches xm3

* OUTPUT STAGE
xmo out first avdd avdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=8.7 as=7.25 pd=63.5 ps=52.9 $ W/L 100 keeps it saturated at 1.35 V out from 1.62 V
xrz first zero avss sky130_fd_pr__res_high_po_0p35 l=60 $ 61 kohm, moves the Miller zero into the left half plane
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF Miller capacitor, keeps the phase margin over 60 degrees with the host's 2 pF; bottom plate on out

* FEEDBACK
* Rf is 2.16 Mohm in 32 equal strips, as drawn, so the kit model spreads its poly
* capacitance along the resistor as the layout does.
xrf1 out f1 avss sky130_fd_pr__res_high_po_0p35 l=67.0625 $ 67 kohm each
xrf2 f1 f2 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf3 f2 f3 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf4 f3 f4 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf5 f4 f5 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf6 f5 f6 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf7 f6 f7 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf8 f7 f8 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf9 f8 f9 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf10 f9 f10 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf11 f10 f11 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf12 f11 f12 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf13 f12 f13 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf14 f13 f14 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf15 f14 f15 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf16 f15 f16 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf17 f16 f17 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf18 f17 f18 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf19 f18 f19 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf20 f19 f20 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf21 f20 f21 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf22 f21 f22 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf23 f22 f23 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf24 f23 f24 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf25 f24 f25 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf26 f25 f26 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf27 f26 f27 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf28 f27 f28 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf29 f28 f29 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf30 f29 f30 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf31 f30 f31 avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xrf32 f31 sum avss sky130_fd_pr__res_high_po_0p35 l=67.0625
xcf sum out sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ about 0.50 pF, Rf Cf 1.1 us so y settles within 10 us of the axis edge, for about 20% more noise than 0.77 pF, top plate on sum

* POWER-DOWN CLAMPS
xpd1 itia power_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, no DC load, long enough for a via on each side
xpd2 first power_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xpd1
.ends demtra_tia
