* LOOPS OPEN
* The amplifier's input (inn) and the follower's gate come out apart from the nodes that
* drive them, so the tia_loop bench can break both loops in this same netlist.
.subckt demtra_core_loops avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out sum inn follower_drain follower_gate vcasn
xbias avdd avss power_on power_on_b itail inorm itia vcasn demtra_bias

* ATTENUATORS
xatt1 in1 g1 vcasn avss demtra_mirror
xatt2 in2 g2 vcasn avss demtra_mirror
xatt3 in3 g3 vcasn avss demtra_mirror
xatt4 in4 g4 vcasn avss demtra_mirror

xnorm avdd avss power_on power_on_b wake wake_b axis axis_b g1 g2 g3 g4 itail inorm sum follower_drain follower_gate demtra_normalizer
xtia avdd avss power_on power_on_b itia ref sum inn out demtra_tia

* WIRING BETWEEN BLOCKS
* Estimates for the only long runs between the drawn blocks. Every block carries its own
* wiring in its extracted netlist, but the core's top level is not drawn.
cvcasn vcasn avss 100f $ vcasn runs past all four attenuators
csum sum avss 30f $ normalizer output to the amplifier, at 2 Mohm
.ends demtra_core_loops

* LOOPS CLOSED
.subckt demtra_core avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out
xloops avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out sum sum follower follower vcasn demtra_core_loops
.ends demtra_core

* LOOPS CLOSED, CASCODE GATE OUT
* The converter and the dark flag take their bias from vcasn.
.subckt demtra_front avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out vcasn
xloops avdd avss power_on power_on_b wake wake_b axis axis_b in1 in2 in3 in4 ref out sum sum follower follower vcasn demtra_core_loops
.ends demtra_front
