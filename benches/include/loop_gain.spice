* LOOP GAIN FROM TWO PROBE RUNS
* Middlebrook's double injection. vforward is the node voltage on the amplifier side of the
* probe in the voltage run, iforward the current into that side in the current run.
.control
define loop_gain(vforward, iforward) (((1 - vforward)/vforward)*((1 - iforward)/iforward) - 1)/((1 - vforward)/vforward + (1 - iforward)/iforward + 2)
.endc
