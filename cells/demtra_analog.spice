* BIAS TAP
* A copy of the bias cell's cascode-gate device and its series switch, so ibias sinks the
* bias cell's 210 nA while enable is high and nothing while it is low. Each block has a tap of
* its own, so the only load on vcasn is one gate of 9 um2 for each.
.subckt demtra_tap vcasn enable ibias avss
xcopy ibias vcasn source avss sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the bias cell's device, strong inversion
xswitch source enable avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series switch
.ends demtra_tap
