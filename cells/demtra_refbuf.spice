.subckt demtra_refbuf avdd avss adc_on adc_on_b ibias ref vr sense

* BIAS
xpb ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at the 210 nA sink
xpc nbias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of 210 nA
xnt tail nbias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units, 840 nA tail

* INPUT STAGE
xm1 gate_p ref tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak inversion for gm
xm2 mirror sense tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm3 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm4 gate_p mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ low threshold like xmp, so both mirror drains sit near the same voltage

* CLASS AB CONTROL
* The floating pair passes 420 nA from gate_p to gate_n. With the diode stacks it closes two
* translinear loops, which idle the output devices at 11 times the stack current and let
* either one run far above that while the other stays on. The PMOS devices of this path
* are low-threshold, because two standard PMOS gate drops in series do not fit under 1.62 V.
xsp gate_p ibias avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, 420 nA
xsn gate_n nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 units, 420 nA
xfp gate_n float_p gate_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn gate_p float_n gate_n avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIODE STACKS
xqp1 stack_p stack_p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ one eleventh of xmp
xqp2 float_p float_p stack_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xfp
xqp3 float_p nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn3 float_n ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn2 float_n float_n stack_n avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xfn
xqn1 stack_n stack_n avss avss sky130_fd_pr__nfet_01v8 w=0.76 l=0.5 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ one eleventh of xmn

* OUTPUT STAGE
xmp vr gate_p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=0.5 nf=6 ad=3.654 as=4.872 pd=26.94 ps=35.92 $ about 3 uA idle, tens of uA while the array draws charge
xmn vr gate_n avss avss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96

* COMPENSATION
* Each Miller capacitor has a nulling resistor that puts its zero under the output pole,
* which the 2.5 pF of the array brings down to a few MHz.
xcp gate_p zero_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF
xcn gate_n zero_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrp zero_p vr avss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kohm
xrn zero_n vr avss sky130_fd_pr__res_high_po_0p35 l=50

* POWER-DOWN CLAMPS
xd1 ibias adc_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 nbias adc_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 gate_p adc_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 gate_n adc_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 float_p adc_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 float_n adc_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends demtra_refbuf
