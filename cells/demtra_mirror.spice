.subckt demtra_mirror in out vcasn avss

* RATIO SET BY FINGER COUNT
* 100 input fingers and one output finger of 7 x 20 um each, so both sides run at the same
* current density (20 to 200 nA per finger, weak to moderate inversion)
xmain main in avss avss sky130_fd_pr__nfet_01v8 w=700 l=20 nf=100 ad=203 as=203 pd=1458 ps=1458 $ 140 um2 per finger, 0.8% current mismatch at 20 nA
xcopy copy in avss avss sky130_fd_pr__nfet_01v8 w=7 l=20 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ placed at the centroid of the input fingers

* CASCODES
* Wide and short, so they stay in weak inversion and leave about 0.2 V across the main devices.
* Unit fingers of 1 um on both sides give the same V_GS, so the two drain voltages agree.
xcasin main vcasn in avss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=100 ad=29 as=29 pd=258 ps=258 $ input cascode, 100 unit fingers
xcasout out vcasn copy avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output cascode, one unit finger
.ends demtra_mirror
