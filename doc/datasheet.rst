Demtra datasheet
================

Demtra is an analog front end on SKY130 for the wireless ASIC of an eye-tracking scleral
contact lens. Four photodiode currents of 2 to 20 uA each come in, and one voltage goes out
to the host's sampling capacitor:

    x   = ((I1 - I4) + (I2 - I3)) / (I1 + I2 + I3 + I4)
    out = 0.9 V + 0.45 V x

With the input both high, each frame gives y as well, from the same currents, on the same
output after x:

    y   = ((I1 - I2) + (I4 - I3)) / (I1 + I2 + I3 + I4)
    out = 0.9 V + 0.45 V y

The output depends on the ratio of the currents and not on their sum, so a change of
illumination or of lens placement does not move it. The host calibrates offset and gain at
start-up, so every error figure below is taken after a straight-line fit. The gain follows
UT, so it is proportional to absolute temperature, and a calibration holds at the
temperature at which it was taken. The host calibrates again when the temperature moves.

Demtra is duty-cycled. A sequencer wakes the analog once per frame tick, waits for it to
settle, strobes the sample and powers it down again, so at a 500 Hz frame rate the analog
draws about 0.35 uA on average (0.43 uA with both axes, extracted, Results below).

Block diagram
-------------

::

    in1..in4 --> demtra_mirror x4 --> demtra_normalizer --> demtra_tia --> out
                 100:1, nfet_01v8     pfet_01v8_hvt loop    two-stage Miller, Rf
                         ^                    ^                   ^
                         +------ demtra_bias (beta multiplier, start-up) ------+
    en, tick, clk, both --> demtra_sequencer --> power_on, wake, axis --> analog blocks
                                             --> sample, busy, axis  --> host

- demtra_mirror: a 100:1 cascode attenuator in nfet_01v8, the ratio set by finger count (100
  input fingers around one output finger at their centroid). The input pin sits at one V_GS.
- demtra_normalizer: a subthreshold translinear loop of four pfet_01v8_hvt input devices (MA)
  on a common source node held below avdd by a flipped voltage follower, and four output
  devices (MB) that share the tail current. Each loop device is in its own n-well tied to its
  source. Each MB drains through a PMOS cascode and a pairing switch, which sends MB2 and MB4
  to either fold mirror (x or y), and cascoded fold mirrors turn the pair currents into
  I34 - I12.
- demtra_tia: a two-stage Miller amplifier with a res_high_po feedback resistor (2.16 Mohm)
  and a 0.50 pF MIM capacitor across it, holding its summing node at ref. Rf Cf of about
  1.1 us limits the noise bandwidth well inside the settling window.
- demtra_bias: a weak-inversion beta multiplier (K = 8, res_high_po) with its start-up,
  giving the tail, the amplifier bias and the attenuators' cascode voltage. Rb and Rf are the
  same resistor type, so the gain follows UT and not the resistor corner.
- demtra_logic: the frame sequencer (demtra_sequencer) and the converter's successive
  approximation register (demtra_sar) in SystemVerilog on the 1 MHz clock, with kit standard
  cells (sky130_fd_sc_hd) between them and the analog. This page covers the analog-only frame
  (adc low); the converter and the dark flag are described in the README until their own
  section is written.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in1..in4
     - current input
     - photodiode anodes, 2 to 20 uA sunk to avss, pin at one V_GS (0.5 to 0.8 V)
   * - ref
     - input
     - 0.9 V mid-scale reference, gate load only
   * - out
     - output
     - 0.45 to 1.35 V into the host's 2 pF sampling capacitor
   * - en
     - input
     - enable, active high; low clears the sequencer and powers the analog down at once, with
       no clock. It must be low while the supplies come up.
   * - tick
     - input
     - frame start, rising edge, asynchronous to clk
   * - clk
     - input
     - 1 MHz clock
   * - sample
     - output
     - high for three clocks at the end of the settled window; the host holds on its falling
       edge
   * - busy
     - output
     - high from the synchronised tick until power-down
   * - both
     - input
     - high: each frame samples x, then y; low: x only. Read at the synchronised tick,
       asynchronous to clk
   * - axis
     - output
     - low while x is on out, high while y is; the host holds x on the first falling edge of
       sample and y on the second
   * - avdd, avss
     - supply
     - analog, 1.62 to 1.98 V
   * - dvdd, dvss
     - supply
     - sequencer and drivers, at the same voltage as avdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Range
   * - supply (avdd = dvdd)
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 50 C
   * - photocurrent, each input
     - 2 to 20 uA, with 100 pF and 200 Mohm of photodiode at the pin
   * - normalized input x
     - -0.8 to +0.8 for the nonlinearity figure, -1 to +1 in range
   * - clk
     - 1 MHz, 50% duty
   * - frame rate
     - one frame takes about 57 clocks (72 with both high), so up to about 17 kHz (14 kHz);
       the average current is given at 500 Hz
   * - load on out
     - 2 pF, switched by the host with sample

Frame timing
------------

A rising tick is taken through a two-flop synchroniser, so power_on, wake and busy rise two
or three clocks after it. wake is high for the first 10 clocks. It shorts the tail node to
the follower's node and holds each loop gate node low through a current-limited pull-down,
so every gate node approaches its operating point from below. sample rises 50 clocks after
power_on and stays high for 3 clocks. power_on and busy fall one clock after sample, so the
amplifier is still powered when the host holds. Ticks that arrive while busy are ignored. A
frame that en cuts short is void.

both is taken through a two-flop synchroniser as well and read at the frame start, so it
must be steady from one clock before tick rises until the frame starts. A change inside a
frame acts from the next frame. With both high the frame continues after the x sample:

.. list-table:: Two-axis frame, clock edges from the rise of power_on
   :header-rows: 1

   * - Event
     - Clock
   * - power_on, wake and busy rise
     - 0
   * - wake falls
     - 10
   * - sample rises for x
     - 50
   * - sample falls, the host holds x
     - 53
   * - axis rises, out moves to y
     - 54
   * - sample rises for y (54 + AXIS_SETTLE)
     - 65
   * - sample falls, the host holds y
     - 68
   * - power_on, busy and axis fall
     - 69

AXIS_SETTLE is 11 clocks, the worst measured axis settle (8.86 us at ss_cold, extracted, CI
run named under Results) with 20% margin. A host with one sampling capacitor must move x
off it within the 12 clocks between the x hold and the rise of the y sample. en low clears
axis at once with everything else.

.. image:: sequencer.png

A two-axis frame of the sequencer bench (CI run named under Results): the sequencer in
Icarus through d_cosim and kit cells, driving the compiled model in place of the analog, and
the bench's host capacitor, which is precharged to the far end before each sample and holds
after it.

Results
-------

Every figure below names its run. The results come from the clean-clone CI run of
2026-12-23 at 12:18 UTC on commit 17a2f7b (``signoff run`` on each configuration in
signoff/, SIGNOFF PASS on all five). All four analog blocks are their Magic layouts,
extracted with capacitance only, and signoff extracts the kit cells of the drivers and the
stimulus from the kit's own layout. The two wire runs between blocks (100 fF on vcasn and
30 fF on sum, in demtra_core) are estimates, since the core's top level is not drawn. The
model figures come from the model bench of the same run. Corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 50 C, low
resistors and capacitors). Figures in % FS are taken after a straight-line fit, where FS is
twice the fitted gain (0.9 V nominal).

.. list-table:: All four analog blocks extracted, CI run of 2026-12-23 at 12:18 UTC
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - nonlinearity, x = -0.8 to +0.8 at 42 uA (% FS)
     - at most 0.4
     - 0.057
     - 0.039
     - 0.072
     - linearity
   * - nonlinearity, worst of 30 mismatch samples (% FS)
     - at most 0.8
     - 0.384
     -
     -
     - linearity
   * - output change, sum from 14 to 56 uA, x = -0.4 to +0.4 (% FS)
     - at most 0.5
     - 0.280
     - 0.361
     - 0.237
     - sum_scale
   * - wake-up to 0.1%, lowest currents (us)
     - at most 50
     - 41.2
     - 37.4
     - 44.0
     - wakeup
   * - average analog current at 500 Hz (uA)
     - at most 3
     - 0.351
     -
     -
     - frame_current
   * - average analog current at 500 Hz, x and y (uA)
     - at most 3 (ours)
     - 0.430
     -
     -
     - frame_current
   * - power-down current after a frame (nA)
     - at most 100
     - 0.109
     - 0.090
     - 0.158
     - powerdown
   * - amplifier phase margin, host's 2 pF (deg)
     - at least 55
     - 81.0
     - 86.5
     - 76.1
     - tia_loop
   * - amplifier phase margin, host released (deg)
     - none
     - 94.3
     - 98.7
     - 90.6
     - tia_loop
   * - sa follower phase margin, worst of five input cases (deg)
     - at least 45
     - 78.0
     - 77.5
     - 75.6
     - tia_loop
   * - bias start-up to 1% (us)
     - at most 25
     - 8.84
     - 10.86
     - 7.56
     - startup
   * - whole IP over three frames (x, x and y, x), uncalibrated (% FS)
     - at most 10 (5 at tt)
     - 0.33
     - 2.99
     - 3.21
     - frame
   * - host capacitor kick left at the hold (% FS)
     - at most 0.1 (ours)
     - 0.041
     - 0.035
     - 0.026
     - frame
   * - x = 0 with unequal pairs, 19, 2, 5 and 16 uA (% FS)
     - at most 0.1 (ours)
     - 0.042
     - 0.025
     - 0.059
     - pairs
   * - output noise to 1 MHz, .noise estimate (uV rms)
     - none
     - 635
     - 570
     - 698
     - noise

The uncalibrated frame error at ss_cold and ff_hot is the gain's temperature drift (the gain
follows UT), which a calibration at the operating temperature removes. The power-down
current is the average over the last 0.5 ms of a 2 ms frame after one frame's worth of
power_on.

The drawn cells on their own (configurations of kind analog in the same CI run, DRC clean
in both decks and LVS matched):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Row on the block alone
     - tt
     - ss_cold
     - ff_hot
   * - demtra_mirror
     - 26,206
     - attenuation ratio spread, 2 to 20 uA, at most 0.9%
     - 0.019
     - 0.025
     - 0.020
   * - demtra_normalizer
     - 31,008
     - pair balance, at most 0.1% of Ik (0.05% FS), in the x and in the y phase
     - 0.085
     - 0.099
     - 0.080
   * - demtra_tia
     - 5,366
     - transfer linearity, -0.8 to +0.8 Ik into sum, at most 0.05% FS
     - 0.00012
     - 0.00011
     - 0.00015
   * - demtra_bias
     - 17,063
     - start-up of itail to 1%, at most 25 us
     - 8.84
     - 10.86
     - 7.56

The sequencer, in the same CI run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - self-checking bench around the model (failed checks)
     - 0
     - 0
   * - reset test in Icarus (unknown outputs)
     - 0
     - 0
   * - setup slack, worst of the slow and fast corners, 5% derate (ns)
     - at least 0
     - 19.248
   * - hold slack, same (ns)
     - at least 0
     - 0.109
   * - routing violations
     - 0
     - 0

.. image:: transfer.png

Transfer and residual from the fitted line at the three corners, extracted, CI run of
2026-12-23 at 12:18 UTC.

.. image:: sum.png

Output change against the input sum at fixed ratios, tt, extracted, same run. The largest
change over x = -0.4 to +0.4 is the sum_rejection figure.

.. image:: wakeup.png

Wake-up at tt, extracted, same run, with the 0.1% band of the x = +0.5 case on the right.
The first microseconds are the bias start-up and the wake pulse (sb tied to sa, gate nodes
held low).

Gaze plane
----------

The rows above take x with y = 0. Over the gaze plane, with I_i = S/4 (1 +- x +- y) at a
42 uA sum and x and y from -0.4 to +0.4 in steps of 0.1, the gaze_plane bench gives the
error of out after x's own straight line (the start-up calibration, taken over every y):

.. list-table:: gaze_plane bench, x phase, extracted, CI run of 2026-12-23 at 12:18 UTC
   :header-rows: 1

   * - Figure (% FS)
     - Limit (ours)
     - tt
     - ss_cold
     - ff_hot
   * - error after x's own line, no mismatch
     - at most 0.4
     - 0.022
     - 0.016
     - 0.028
   * - error after x's own line, worst of 30 mismatch samples
     - at most 0.8
     - 0.289
     -
     -
   * - error after a plane in x and y, worst of 30 samples
     - none
     - 0.158
     -
     -

Without mismatch out does not depend on y. With mismatch most of the error is a term in y,
which a host calibration removes with an affine map taken at five gaze points: the centre
and the two ends of each axis. The offset is out at the centre, the gain in x is the
difference between the x ends over their spacing in x, and the term in y is the difference
between the y ends over their spacing in y. Applied to the grid with its ends at x or
y = +-0.4, this map leaves at most 0.217% FS on the worst sample. The host needs y to apply the
term in y, which the second axis gives (below).

Second axis
-----------

With both high the frame samples x and then y (Frame timing, above). The pairing switches
send MB2 and MB4 to the other fold mirror, so y comes from the same attenuators, loop and
amplifier as x, with the same nominal gain. All figures are extracted, CI run of
2026-12-23 at 12:18 UTC.

.. list-table:: Second axis, extracted
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Row (ours)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - y nonlinearity, y = -0.8 to +0.8, I1 = I4, I2 = I3, 42 uA (% FS)
     - at most 0.4
     - 0.057
     - 0.039
     - 0.072
     - linearity_y
   * - y gain against x gain, same deck (%)
     - at most 1
     - 0.000
     - 0.000
     - 0.000
     - linearity_y
   * - y gain (V)
     - none
     - 0.4520
     - 0.4153
     - 0.4839
     - linearity_y
   * - axis edge to 0.1% FS of y, worst of three cases (us)
     - at most 10
     - 7.42
     - 8.86
     - 6.11
     - axis_settle
   * - gaze plane, y phase, error after y's own line (% FS)
     - at most 0.4
     - 0.022
     - 0.016
     - 0.028
     - gaze_plane
   * - gaze plane, y phase, worst of 30 mismatch samples (% FS)
     - at most 0.8
     - 0.274
     -
     -
     - gaze_plane
   * - held y of the two-axis frame, 19, 2, 5, 16 uA, uncalibrated (% FS)
     - as the function rows
     - 0.24
     - 2.49
     - 2.61
     - frame
   * - model against transistors, y nonlinearity (% FS)
     - at most 0.1
     - 0.0030
     - 0.0024
     - 0.0034
     - model

Without mismatch the y figures equal the x figures, since the circuit is symmetric. Under
mismatch the two axes differ in offset, because MB2 and MB4 change sides between the two
pairings. Over the 30 gaze-plane samples at tt the y offset differs from the x offset by
-1.07 to +0.57% FS (0.37% FS standard deviation), so the host must calibrate each axis on
its own: offset and gain from the centre and the two ends of that axis, and, for the cross
term, the five-point map of the gaze plane above, taken once in each phase. After that map
the worst sample leaves 0.217% FS on x and 0.217% FS on y, and a least-squares plane leaves
0.158 and 0.185% FS.

The held y is judged against 0.9 V + 0.45 V y with no calibration, so at ss_cold and ff_hot
it carries the gain's temperature drift, as x does.

Every input dark
----------------

With every input dark for a frame (an eyelid blink, only the photodiodes' 200 Mohm shunt
left), the held sample reads 0.9008 V at tt (0.9008 at ss_cold, 0.9007 at
ff_hot), which is the value of a straight-ahead gaze. The lit frame after it reads the same
as the lit frame before it to within 21 uV (the three runs of ``make blink``, whole IP with
its sequencer, extracted, on commit 2c90218, 2026-12-23). Those runs predate the second
axis, the MB cascodes and the smaller Cf, and were not repeated after them.

Model
-----

The Verilog-A model (model/demtra_model.va, compiled by OpenVAF) gives

    out = ref + offset + gain x + a2 x^2 + a3 x^3

through a first-order lag of time constant tau after power_on rises. The model bench fits it
at each corner to the linearity and wakeup benches on the same netlists, and runs the
compiled model over the same points. With axis high the model gives the y transfer with its
own gain_y, offset_y, a2_y and a3_y, fitted to the y sweep of the linearity_y bench, and
moves from the x value to it through a lag of its own, tau_axis, fitted on the slowest
axis_settle case. Model bench of the CI run of 2026-12-23 at 12:18 UTC (the y parameters
equal the x ones to four digits, since the circuit has no mismatch in these runs):

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - gain (V)
     - 0.4509
     - 0.4147
     - 0.4825
   * - offset against ref (mV)
     - 0.24
     - 0.30
     - 0.19
   * - a2 (mV)
     - 0.007
     - 0.015
     - -0.003
   * - a3 (mV)
     - 2.60
     - 1.60
     - 3.55
   * - tau (us)
     - 6.24
     - 5.82
     - 6.52
   * - tau_axis (us)
     - 1.23
     - 1.36
     - 1.02
   * - nonlinearity, transistors / model (% FS)
     - 0.057 / 0.055
     - 0.039 / 0.036
     - 0.072 / 0.070
   * - model against transistors, x and y, at most 0.1 (% FS)
     - 0.0030
     - 0.0024
     - 0.0034
   * - wake-up, transistors / model (us)
     - 41.24 / 41.24
     - 37.35 / 37.35
     - 44.01 / 44.01
   * - axis settle, transistors / model (us)
     - 7.42 / 7.42
     - 8.86 / 8.87
     - 6.11 / 6.11

The full sweep in 5 mV output steps from x = -1 to +1 (``make records``, doc/records.rst)
gives at most 0.072% FS over x = -0.8 to +0.8 (ff_hot) and 0.14% FS over the whole range,
where the cubic is used past the points that it was fitted on.

Noise
-----

The output noise is an estimate from ``.noise`` of the powered circuit at x = 0, integrated
from 1 Hz to 1 MHz: 635 uV rms at tt (570 at ss_cold, 698 at ff_hot),
extracted, CI run of 2026-12-23 at 12:18 UTC. Most of it comes from the fold mirror
devices of the normalizer. Fold mirror devices of 8/4 um and a larger Cf took it down from
about 1 mV rms (design notes, demtra_tia). Cf is now 0.50 pF (Rf Cf about 1.1 us) rather
than the 0.77 pF of that trade, so that y settles within 10 us of the axis edge, and the
noise is about 20% higher than with 0.77 pF (design notes, Second axis). ngspice has no
periodic noise analysis and its devices are silent in transient,
so the noise of the sampled value is not simulated. The host's own sampling (kT/C of 2 pF is
about 45 uV rms) and any averaging it does are not included.

Gaze-error budget
-----------------

doc/records.rst turns the error figures into degrees of gaze over +-16 degrees, with the
geometry of "Smart Contact Lens Applied to Gaze Tracking" (Massin et al., IEEE Sensors
Journal, 2021, Sections II-A to II-C) and the calibration of its Section II-E. Over that
range x spans -0.42 to +0.42, so 1% FS of output error is about 0.76 degrees. The budget
assumes a calibration taken at the operating temperature.

.. list-table:: From the CI run of 2026-12-23 at 12:18 UTC and the model
   :header-rows: 1

   * - Term
     - Gaze error (degrees)
   * - transfer nonlinearity after calibration, worst corner (model)
     - 0.008
   * - sum term, 0.361% FS at ss_cold (extracted)
     - 0.273
   * - mismatch, worst of 30 samples, 0.384% FS (extracted)
     - 0.290
   * - noise, 3 sigma of the .noise estimate at ff_hot
     - 0.191
   * - total, worst cases added
     - 0.76
   * - total, root sum of squares
     - 0.44

Changes from the 0.35 um design
-------------------------------

Demtra carries the barycenter circuit of "Smart Contact Lens Applied to Gaze Tracking"
(Massin et al., IEEE Sensors Journal, 2021, Section V) from a 0.35 um process to SKY130. The
changes and their reasons:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Item
     - 0.35 um design
     - Demtra
     - Reason
   * - process and supply
     - 0.35 um CMOS at 1.8 V
     - SKY130 at 1.62 to 1.98 V, 0 to 50 C
     - the lens ASIC moves to SKY130
   * - attenuators
     - 100:1 cascode current mirrors
     - 100:1 cascode mirrors in nfet_01v8, ratio by finger count, the output finger at the
       centroid of 100 input fingers with dummies, drawn in Magic
     - kept at 100:1 for the normalizer's current level (20 to 200 nA); finger count and
       common centroid hold the ratio against gradients and mismatch
   * - translinear loop
     - subthreshold MOS translinear multiplier and divider
     - PMOS loop, each device in its own n-well tied to its source, with sa held below avdd
       by a flipped voltage follower
     - SKY130 NMOS share the substrate, so body effect would break a loop built from them;
       one V_SG on the input side leaves the attenuators their headroom at 1.62 V
   * - loop device type
     - (one threshold)
     - pfet_01v8_hvt, 1400/0.5 (MA) and 700/0.5 (MB)
     - pfet_01v8 stays in moderate inversion at these currents and misses the sum term
       (0.84% FS at ss_cold even at 2800/0.5, sum_scale bench on the first-cut schematic,
       design notes, Loop device type); the hvt device is the same 1.8 V
       PMOS with a higher threshold and meets it
   * - output
     - output current with a 300 nA offset, a 1 Mohm poly resistor and a unity-gain buffer
     - two-stage Miller transimpedance amplifier with Rf of 2.16 Mohm res_high_po and Cf of
       0.50 pF MIM, summing node at ref
     - the output is a voltage centred at 0.9 V with no offset current, and the amplifier
       drives the host's 2 pF directly
   * - bias
     - beta multiplier above threshold, 450 nA
     - weak-inversion beta multiplier, 210 nA, with a start-up gated by power_on
     - Rb and Rf of one resistor type make the gain 2 (Rf/Rb) UT ln K, which tracks UT only
   * - operation
     - computing unit powered continuously
     - duty-cycled by a sequencer, analog on for about 57 us per frame
     - the average current at 500 Hz falls to 0.351 uA at tt, 0.430 uA with both axes
       (frame_current, extracted, CI run above); wake-up is designed to 50 us
   * - clock and ADC
     - on-chip oscillator and 12-bit SAR ADC
     - 1 MHz clock from the host, no ADC
     - the ADC is later work; the host samples out
   * - second axis
     - one circuit per axis
     - one normalizer and amplifier for both, with pairing switches on the MB drains and the
       two axes sampled one after the other in a frame
     - the same four currents give y by another pairing, so the denominator, the fold
       mirrors and the amplifier are shared and both axes have the same nominal gain

Layout
------

All four analog blocks are drawn by Magic Tcl scripts from the kit's device generators
(layout/), and every bench simulates them extracted.

- demtra_mirror is drawn once and placed four times. Its 100 input fingers and one output
  finger form a 7 by 15 array with the output finger at the centre and dummies at the ends,
  with a row of cascode fingers beside it.
- In demtra_normalizer each MA/MB pair is drawn MA MB MB MA from halves, each half in its own
  n-well and tap ring tied to its source, with the fold and I34 mirrors interdigitated and
  the follower's MIM over the array. The pairing switches and the MB cascodes sit at the
  right ends of the NMOS and PMOS rows, outside the array.
- In demtra_tia the input pair and its mirror load are each placed A B B A between dummies,
  Rf is 32 equal strips in one array with a dummy strip at each end, and Cf and Cc are MIM
  plates over the resistor array.
- In demtra_bias the K = 8 pair is a one-row common-centroid array with the unit at the
  centre, the PMOS mirror units on pg are single fingers in one row between dummies, and Rb
  is four strips between two dummy strips.

.. list-table:: Bounding boxes as the layout scripts print them and areas from signoff's
   extraction, CI run of 2026-12-23 at 12:18 UTC
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - demtra_mirror (four placed)
     - 376.3 x 69.7
     - 26,206
   * - demtra_normalizer
     - 205.7 x 150.7
     - 31,008
   * - demtra_tia
     - 78.8 x 68.1
     - 5,366
   * - demtra_bias
     - 166.2 x 102.7
     - 17,063

.. image:: demtra_mirror.png

.. image:: demtra_normalizer.png

.. image:: demtra_tia.png

.. image:: demtra_bias.png

Sign-off and open items
-----------------------

The project's sign-off is the ``signoff`` command. Only a last line of SIGNOFF PASS is a
sign-off. The clean-clone CI run of 2026-12-23 at 12:18 UTC ended in SIGNOFF PASS on
all five configurations (signoff/demtra.toml, and signoff/demtra_bias.toml,
demtra_mirror.toml, demtra_normalizer.toml and demtra_tia.toml for the drawn blocks), and
its six planted faults (wrong_gate, mb3_fingers, mb4_y_switch, sample_with_power_off,
copy_on_main and dummy_gate_on_inn) were caught. It took 29.0 minutes on 8 cores on this
project's development machine. signoff/pending
lists what is open.
