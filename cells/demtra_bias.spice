.subckt demtra_bias avdd avss power_on power_on_b itail inorm itia vcasn

* BETA MULTIPLIER
xmn1a nx ng avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit, weak inversion at 210 nA
xmn1b ng ng nx avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ self-cascode at 8x the unit's W/L, holds nx near 0.1 V
xmn2a px ng rs avss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ K = 8 units
xmn2b pg ng px avss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ same ratio, so px tracks nx and the pair's DIBL cancels
xrb1 rs rb1 avss sky130_fd_pr__res_high_po_0p35 l=84.1 $ Rb, trimmed by simulation for 210 nA at tt
xrb2 rb1 rb2 avss sky130_fd_pr__res_high_po_0p35 l=84.1
xrb3 rb2 rb3 avss sky130_fd_pr__res_high_po_0p35 l=84.1
xrb4 rb3 avss avss sky130_fd_pr__res_high_po_0p35 l=84.1
xmp1a pgx pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16 $ mirror unit
xmp1b pg pg pgx avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=29 pd=101.16 ps=202.32 $ self-cascode, unit sits about 0.1 V below avdd
xmp2a ngx pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
xmp2b ng pg ngx avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=29 pd=101.16 ps=202.32

* OUTPUTS
xmt1a tx pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16 $ one unit, so MB runs at MA's current density at a 42 uA sum
xmt1b itail pg tx avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=29 pd=101.16 ps=202.32 $ keeps Ik flat down to 0.18 V of V_SD
xmo1a nox pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
xmo1b inorm pg nox avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=29 pd=101.16 ps=202.32
xmo2a tax pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
xmo2b itia pg tax avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=4 ad=14.5 as=29 pd=101.16 ps=202.32

* CASCODE GATE
xmc1 vcasn pg avdd avdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
xmc2 vcasn vcasn vcs avss sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion, 0.8 V at Iref
xmc3 vcs power_on avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch
xmc4 vcasn power_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
xms1 su1 power_on_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 su2 ng su1 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, throttled by ng once the loop runs
xms3 su3 ng su2 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms4 su4 ng su3 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms5 st ng su4 avdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms6 st ng avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit copy, outruns the pull-up once the loop runs
xms7 st power_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8 pg st avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ injector, a few uA

* POWER-DOWN
xmd1 pg power_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 ng power_on_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends demtra_bias
