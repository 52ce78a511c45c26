.subckt demtra_dark avdd avss power_on power_on_b ibias in1 in2 in3 in4 dark_raw

* REFERENCE
* ibias carries 210 nA while power_on is high. Five units against one give about 42 nA,
* which puts the threshold near a 4.2 uA sum, since each copy is 1/100 of its input.
xhdr vint power_on_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, carries 250 nA with a few mV drop
xpd ibias ibias vint vint sky130_fd_pr__pfet_01v8 w=5 l=8 nf=5 ad=0.725 as=1.45 pd=6.45 ps=12.9 $ five units, weak inversion at 210 nA
xpr sense ibias vint vint sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, about 42 nA

* COPIES
* One attenuator finger each, gate on the attenuator's input node, so the four drains sum the
* photocurrents over 100. Nothing cascodes them, which costs a few percent of threshold only.
xc1 sense in1 avss avss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xc2 sense in2 avss avss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xc3 sense in3 avss avss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xc4 sense in4 avss avss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* POWER-DOWN
* sense would float with every input dark and the reference off, so it is held low, which
* also keeps the inverters out of their crossover.
xoff sense power_on_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INVERTERS
* Long devices in the first stage bound its crossover current while sense slews slowly.
xi1p sense_b sense avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starved, under 1 uA through crossover
xi1n sense_b sense avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p dark_raw sense_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n dark_raw sense_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends demtra_dark
