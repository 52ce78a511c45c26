.subckt demtra_comparator avdd avss adc_on adc_on_b ibias inp inn latch decision decision_b

* BIAS
xpb ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at the 210 nA sink
xpc nbias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of 210 nA
xnt tail nbias avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units, 840 nA tail

* PREAMPLIFIER
* Each load is a diode with a cross-coupled device of half its width beside it, which doubles
* the gain and keeps the output common mode on the diodes. After the MSB trial one output sits
* near avdd, and it must slew back within the 500 ns before the next latch edge, so the
* outputs carry no capacitor of their own.
xm1 pre_n inp tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak inversion for gm and low flicker noise
xm2 pre_p inn tail avss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm3 pre_n pre_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ wide, so the outputs sit near 0.9 V at tt and the latch inputs stay on at ss_cold
xm4 pre_p pre_p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xm5 pre_n pre_p avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half the diode's width: twice the gain, and the slow pole of the positive feedback stays short
xm6 pre_p pre_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* DYNAMIC LATCH
xl0 ground latch avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1 fall_n pre_p ground avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 fall_p pre_n ground avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 out_n out_p fall_n avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 out_p out_n fall_p avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 out_n out_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 out_p out_n avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH RESET
xr1 out_n latch avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 out_p latch avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 fall_n latch avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 fall_p latch avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH OUTPUT BUFFERS
* Equal inverter loads on out_n and out_p. The SR gates loaded them unequally, by the state
* they held, which offset the dynamic latch by more than the preamplified half LSB.
xb1 set out_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2 set out_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 reset out_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4 reset out_p avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* set rises when inp is above inn. adc_on_b clears decision, so the latch never powers up
* half way with both outputs near mid-supply.
xs1 sr_a reset avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 sr_b decision_b sr_a avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 decision adc_on_b sr_b avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 decision reset avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 decision decision_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 decision adc_on_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 sr_c set avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs8 decision_b decision sr_c avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs9 decision_b set avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10 decision_b decision avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xd1 ibias adc_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 nbias adc_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends demtra_comparator
