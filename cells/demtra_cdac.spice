.subckt demtra_cdac avdd avss vin vr top track track_b top_track top_track_b
+ vr_sel0 vr_sel_b0 gnd_sel0 vr_sel1 vr_sel_b1 gnd_sel1 vr_sel2 vr_sel_b2 gnd_sel2 vr_sel3 vr_sel_b3 gnd_sel3
+ vr_sel4 vr_sel_b4 gnd_sel4 vr_sel5 vr_sel_b5 gnd_sel5 vr_sel6 vr_sel_b6 gnd_sel6 vr_sel7 vr_sel_b7 gnd_sel7
+ vr_sel8 vr_sel_b8 gnd_sel8 vr_sel9 vr_sel_b9 gnd_sel9 vr_sel10 vr_sel_b10 gnd_sel10 vr_sel11 vr_sel_b11 gnd_sel11
+ vr_sel12 vr_sel_b12 gnd_sel12 vr_sel13 vr_sel_b13 gnd_sel13
* Between the hold and the MSB trial the plates must float (every select low) or go straight to
* the MSB trial and never all to avss, because at full scale that takes top and lsb_top to within
* millivolts of avss, where any negative edge makes the NMOS switches on them conduct.

* MSB ARRAY
* Top plates (c0) face the comparator, bottom plates (c1) the switches. Every unit is an
* instance of its own, so that each one draws its own mismatch.
xunit11_1 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 11, 21.1 fF units at tt and 25.0 fF at ss_cold, so the 64 units that load out stay under 2 pF with the switches
xunit11_2 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_3 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_4 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_5 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_6 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_7 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_8 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_9 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_10 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_11 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_12 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_13 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_14 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_15 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_16 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_17 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_18 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_19 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_20 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_21 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_22 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_23 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_24 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_25 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_26 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_27 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_28 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_29 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_30 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_31 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit11_32 top plate11 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit10_1 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 10, 16 units
xunit10_2 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_3 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_4 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_5 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_6 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_7 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_8 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_9 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_10 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_11 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_12 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_13 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_14 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_15 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit10_16 top plate10 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit9_1 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 9, 8 units
xunit9_2 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_3 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_4 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_5 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_6 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_7 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit9_8 top plate9 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit8_1 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 8, 4 units
xunit8_2 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit8_3 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit8_4 top plate8 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit7_1 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 7, 2 units
xunit7_2 top plate7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit6_1 top plate6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 6, 1 unit

* OFFSET CAPACITOR
* At avss while tracking and at vr while converting, which moves the range by vr/2.
xunit13_1 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 32 units, the same matching as bit 11
xunit13_2 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_3 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_4 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_5 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_6 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_7 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_8 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_9 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_10 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_11 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_12 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_13 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_14 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_15 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_16 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_17 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_18 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_19 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_20 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_21 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_22 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_23 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_24 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_25 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_26 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_27 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_28 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_29 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_30 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_31 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit13_32 top plate13 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* LSB ARRAY
xunit5_1 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 5, 32 units
xunit5_2 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_3 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_4 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_5 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_6 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_7 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_8 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_9 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_10 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_11 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_12 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_13 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_14 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_15 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_16 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_17 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_18 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_19 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_20 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_21 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_22 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_23 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_24 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_25 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_26 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_27 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_28 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_29 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_30 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_31 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit5_32 lsb_top plate5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit4_1 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 4, 16 units
xunit4_2 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_3 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_4 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_5 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_6 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_7 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_8 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_9 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_10 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_11 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_12 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_13 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_14 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_15 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit4_16 lsb_top plate4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit3_1 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 3, 8 units
xunit3_2 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_3 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_4 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_5 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_6 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_7 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit3_8 lsb_top plate3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit2_1 lsb_top plate2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 2, 4 units
xunit2_2 lsb_top plate2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit2_3 lsb_top plate2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xunit2_4 lsb_top plate2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit1_1 lsb_top plate1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 1, 2 units
xunit1_2 lsb_top plate1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xunit0_1 lsb_top plate0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ bit 0, 1 unit

xunit12_1 lsb_top plate12 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ terminating unit, so the LSB side totals 64 units

* BRIDGE
* Sized as (64 units + parasitic of lsb_top)/63 at tt, so that the LSB side's full scale is one
* MSB unit. Its bottom plate is on top, where a substrate parasitic only scales the comparator input.
xbridge lsb_top top sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145 $ for 17 fF on lsb_top (12 fF wire, the rest reset switch)

* INPUT SWITCHES
* Transmission gates, because vin spans 0.45 to 1.35 V and at 1.62 V neither device alone
* conducts over the whole range. They have the whole sample to settle, so they are smaller
* than the vr switches, and every micron of them loads out.
xin11n plate11 track vin avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 32 units, 34 kohm at 0.9 V and ss_cold, tracks in 150 ns
xin11p plate11 track_b vin avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xin10n plate10 track vin avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 units
xin10p plate10 track_b vin avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin9n plate9 track vin avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units
xin9p plate9 track_b vin avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin8n plate8 track vin avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xin8p plate8 track_b vin avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin7n plate7 track vin avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
xin7p plate7 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin6n plate6 track vin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xin6p plate6 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin5n plate5 track vin avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 units on a floating node, 64 times less accuracy
xin5p plate5 track_b vin avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin4n plate4 track vin avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units
xin4p plate4 track_b vin avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3n plate3 track vin avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xin3p plate3 track_b vin avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2n plate2 track vin avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
xin2p plate2 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin1n plate1 track vin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xin1p plate1 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin0n plate0 track vin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xin0p plate0 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin12n plate12 track vin avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xin12p plate12 track_b vin avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VR SWITCHES
* Transmission gates as well. At ss_cold each device has only 0.72 V of drive at vr, so the
* gate is mostly subthreshold there and is sized from that corner.
* The LSB plates need 64 times less accuracy and lsb_top floats, so their switches are smaller.
xvr11n plate11 vr_sel11 vr avss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 32 units, 22 kohm at 0.9 V and ss_cold, trials settle to 0.25 LSB in 75 ns
xvr11p plate11 vr_sel_b11 vr avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xvr10n plate10 vr_sel10 vr avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 units
xvr10p plate10 vr_sel_b10 vr avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvr9n plate9 vr_sel9 vr avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 units
xvr9p plate9 vr_sel_b9 vr avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvr8n plate8 vr_sel8 vr avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 4 units
xvr8p plate8 vr_sel_b8 vr avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvr7n plate7 vr_sel7 vr avss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 2 units
xvr7p plate7 vr_sel_b7 vr avdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xvr6n plate6 vr_sel6 vr avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xvr6p plate6 vr_sel_b6 vr avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvr13n plate13 vr_sel13 vr avss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 32 units, as bit 11
xvr13p plate13 vr_sel_b13 vr avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xvr5n plate5 vr_sel5 vr avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 units, 69 kohm at ss_cold on about half the plate
xvr5p plate5 vr_sel_b5 vr avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvr4n plate4 vr_sel4 vr avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units
xvr4p plate4 vr_sel_b4 vr avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvr3n plate3 vr_sel3 vr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xvr3p plate3 vr_sel_b3 vr avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr2n plate2 vr_sel2 vr avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
xvr2p plate2 vr_sel_b2 vr avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvr1n plate1 vr_sel1 vr avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xvr1p plate1 vr_sel_b1 vr avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvr0n plate0 vr_sel0 vr avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xvr0p plate0 vr_sel_b0 vr avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvr12n plate12 vr_sel12 vr avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
xvr12p plate12 vr_sel_b12 vr avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AVSS SWITCHES
xgnd11 plate11 gnd_sel11 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full gate drive, 0.45 kohm at ss_cold
xgnd10 plate10 gnd_sel10 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
xgnd9 plate9 gnd_sel9 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units and under, 0.5 um is ample
xgnd8 plate8 gnd_sel8 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
xgnd7 plate7 gnd_sel7 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
xgnd6 plate6 gnd_sel6 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit
xgnd13 plate13 gnd_sel13 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 units
xgnd5 plate5 gnd_sel5 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 units
xgnd4 plate4 gnd_sel4 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
xgnd3 plate3 gnd_sel3 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units and under, 0.5 um is ample
xgnd2 plate2 gnd_sel2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
xgnd1 plate1 gnd_sel1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
xgnd0 plate0 gnd_sel0 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit
xgnd12 plate12 gnd_sel12 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit

* TOP-PLATE SWITCHES
xtopn top top_track vr avss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 90 kohm at 0.9 V and ss_cold, 0.2 us on top; kept small for its charge, since at 24 um the low codes read 10 to 15 LSB high
xtopp top top_track_b vr avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LSB TOP-NODE RESET
* Plate 12 is on vr only while the array is parked, so its select resets lsb_top then and lsb_top
* floats while tracking and converting. The LSB side then loads out as about one unit through the
* bridge, and lsb_top stays above avss in the MSB trials, so the reset can be a transmission gate.
* top floats in the park and leaves a code-dependent charge on lsb_top, which stays there until the
* conversion ends and cancels out of top (it moves lsb_top by up to about 10 mV).
xresetn lsb_top vr_sel12 vr avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 87 kohm at ss_cold, 140 ns on lsb_top
xresetp lsb_top vr_sel_b12 vr avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE ESTIMATES
clsb_wire lsb_top avss 12f $ strap over the 8 x 8 LSB units to the bridge and reset switch
ctop_wire top avss 25f $ strap over the MSB and offset units to the comparator
.ends demtra_cdac
