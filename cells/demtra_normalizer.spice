.subckt demtra_normalizer avdd avss power_on power_on_b wake wake_b axis axis_b g1 g2 g3 g4 itail inorm sum follower_drain follower_gate

* HEADER AND POWER-DOWN CLAMP
xhdr vint power_on_b avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=18.32 $ carries about 9 uA during wake with a few mV drop
xclp vint power_on_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE DIODE AND SINKS
xnd inorm inorm avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of 210 nA, long for matching of the copies
xnfs follower_drain inorm avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvb vb inorm avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvp vcp inorm avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SA FOLLOWER
xpvb vb vb vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ strong inversion, sets the drop of sa below avdd against xps
xps follower_drain vb sa sa sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp sa follower_gate vint vint sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLLOWER COMPENSATION
* Miller capacitor across the pass device, with a nulling resistor because its gm is only
* 5 to 13 uS and would otherwise put the right-half-plane zero near the crossover.
* Two plates of 22.3 um in place of one of 31.6 um, because the PDK's generator stops at 30 um.
xcc1 follower_drain zero sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 2 pF in all, over the loop array
xcc2 follower_drain zero sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xrz zero sa avss sky130_fd_pr__res_high_po_0p35 l=200 $ about 200 kohm

* INPUT DEVICES
xma1 g1 g1 sa sa sky130_fd_pr__pfet_01v8_hvt w=1400 l=0.5 nf=28 ad=406 as=406 pd=1416.24 ps=1517.4 $ twice the width of MB, since the sum term comes from MA alone
xma2 g2 g2 sa sa sky130_fd_pr__pfet_01v8_hvt w=1400 l=0.5 nf=28 ad=406 as=406 pd=1416.24 ps=1517.4
xma3 g3 g3 sa sa sky130_fd_pr__pfet_01v8_hvt w=1400 l=0.5 nf=28 ad=406 as=406 pd=1416.24 ps=1517.4
xma4 g4 g4 sa sa sky130_fd_pr__pfet_01v8_hvt w=1400 l=0.5 nf=28 ad=406 as=406 pd=1416.24 ps=1517.4

* OUTPUT DEVICES
xmb1 mbc1 g1 itail itail sky130_fd_pr__pfet_01v8_hvt w=700 l=0.5 nf=14 ad=203 as=203 pd=708.12 ps=809.28
xmb2 mbc2 g2 itail itail sky130_fd_pr__pfet_01v8_hvt w=700 l=0.5 nf=14 ad=203 as=203 pd=708.12 ps=809.28
xmb3 mbc3 g3 itail itail sky130_fd_pr__pfet_01v8_hvt w=700 l=0.5 nf=14 ad=203 as=203 pd=708.12 ps=809.28
xmb4 mbc4 g4 itail itail sky130_fd_pr__pfet_01v8_hvt w=700 l=0.5 nf=14 ad=203 as=203 pd=708.12 ps=809.28

* OUTPUT CASCODES
* With the gates at avss each MB drain sits 0.9 to 1.0 V above avss, which leaves MB at least
* 0.35 V of V_SD at ss_cold. Each MB drain follows its own current, by about 70 mV over a pair
* split 9.5 to 1, which costs pair_balance about 0.05% of Ik.
xmc1 mbd1 avss mbc1 itail sky130_fd_pr__pfet_01v8_hvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=42.32 $ holds the MB drain when the pairing changes, so the fold diode step no longer kicks the gate node through C_gd
xmc2 mbd2 avss mbc2 itail sky130_fd_pr__pfet_01v8_hvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=42.32
xmc3 mbd3 avss mbc3 itail sky130_fd_pr__pfet_01v8_hvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=42.32
xmc4 mbd4 avss mbc4 itail sky130_fd_pr__pfet_01v8_hvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=21.16 ps=42.32

* PAIRING SWITCHES
* axis low pairs MB1 + MB2 against MB3 + MB4 (x), axis high MB1 + MB4 against MB2 + MB3 (y).
* MB1 and MB3 pass an always-on switch of the same size, so all four drains see one series device.
xs1 mbd1 avdd d12 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at least 1 V of gate drive over the fold diode, so under 1 mV at 210 nA and under 0.5 fC to inject
xs2x mbd2 axis_b d12 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2y mbd2 axis d34 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 mbd3 avdd d34 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4x mbd4 axis_b d34 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4y mbd4 axis d12 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WAKE TAIL SHORT AND GATE PULL-DOWNS
xwsb itail wake_b sa vint sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties sb to sa while wake is high
xwp1 g1 wake wp1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp2 g2 wake wp2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp3 g3 wake wp3 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp4 g4 wake wp4 avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwn1 wp1 inorm avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=3.48 as=3.48 pd=15.48 ps=15.48 $ five units, about 1 uA
xwn2 wp2 inorm avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=3.48 as=3.48 pd=15.48 ps=15.48
xwn3 wp3 inorm avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=3.48 as=3.48 pd=15.48 ps=15.48
xwn4 wp4 inorm avss avss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=3.48 as=3.48 pd=15.48 ps=15.48

* CASCODE BIASES
xpcp vcp vcp vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcn vcn vcp vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncn vcn vcn avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FOLD MIRROR 12
xf1 f1 d12 avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 32 um2 against 1/f noise at W/L 2, so it stays in weak inversion and its mismatch stays linear in x
xf1c d12 vcn f1 avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xf2 f2 d12 avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xf2c sum vcn f2 avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16

* FOLD MIRROR 34
xf3 f3 d34 avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xf3c d34 vcn f3 avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xf4 f4 d34 avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xf4c p34 vcn f4 avss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16

* I34 SOURCE MIRROR
xq1 q1 p34 vint vint sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=43.5 as=43.5 pd=153.48 ps=204.64
xq1c p34 vcp q1 vint sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=43.5 as=43.5 pd=153.48 ps=204.64
xq2 q2 p34 vint vint sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=43.5 as=43.5 pd=153.48 ps=204.64
xq2c sum vcp q2 vint sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=6 ad=43.5 as=43.5 pd=153.48 ps=204.64

.ends demtra_normalizer
