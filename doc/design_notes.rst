Design notes
============

Translinear loop devices
------------------------

The normalizer divides by the input sum only while its eight loop devices follow the
exponential law. In moderate inversion each V_SG carries a term that grows with the square
root of the inversion coefficient, and the loop cancels it only where MA_i and MB_i carry the
same current. Ik is 420 nA, equal to the input sum at 42 uA, so the term cancels at the
linearity point and shows up as a gain change when the sum moves from 14 to 56 uA.

We characterised the loop alone before sizing the block. ``make pair`` (design/pair.tcl)
runs the four-channel loop in the kit model at tt, ss_cold and ff_hot with ideal input
currents of I_i/100, sa held 0.25 V below avdd, the MB drains at 0.5 V and a fixed 420 nA
tail. The sum term is the largest spread of (I12 - I34)/Ik between sums of 14, 28, 42 and
56 uA at one x from -0.4 to +0.4, in % FS. The gate capacitance is that of one gate node at
20 nA and 100 kHz, and tau is C n UT / 20 nA. Wire and well capacitance are not included.

.. list-table:: Loop alone, kit model, ``make pair``
   :header-rows: 1

   * - Device
     - W/L (um)
     - Sum term tt / ss_cold / ff_hot (% FS)
     - Nonlinearity at 42 uA, tt (% FS)
     - Gate node (pF)
     - tau at 20 nA (us)
   * - pfet_01v8
     - 324/1.08
     - 1.91 / 2.48 / 1.51
     - 0.004
     - 1.6
     - 2.7 to 3.1
   * - pfet_01v8
     - 700/0.5
     - 1.03 / 1.46 / 0.78
     - 0.036
     - 1.7
     - 2.8 to 3.2
   * - pfet_01v8
     - 2800/0.5
     - 0.54 / 0.80 / 0.41
     - 0.041
     - 6.9
     - 10.5 to 12.5
   * - pfet_01v8_hvt
     - 324/1.08
     - 1.41 / 1.86 / 1.14
     - 0.007
     - 1.6
     - 2.7 to 3.0
   * - pfet_01v8_hvt
     - 700/0.5
     - 0.35 / 0.48 / 0.28
     - 0.023
     - 1.9
     - 3.2 to 3.9
   * - pfet_01v8_hvt
     - 1000/0.5
     - 0.30 / 0.40 / 0.24
     - 0.024
     - 2.6
     - 4.5 to 5.5
   * - pfet_01v8_hvt
     - 1400/0.35
     - 0.29 / 0.37 / 0.24
     - 0.058
     - 3.0
     - 5.0 to 6.0
   * - pfet_01v8_hvt
     - 1400/0.5
     - 0.25 / 0.34 / 0.20
     - 0.024
     - 3.7
     - 6.3 to 7.6
   * - pfet_01v8_hvt
     - 2800/0.5
     - 0.18 / 0.25 / 0.15
     - 0.025
     - 7.3
     - 12.3 to 15.1

What the table shows:

- The plan's starting point (W/L about 300, L about 1 um) is far worse than estimated. Long
  devices are worse than short ones of the same area in this kit model.
- No pfet_01v8 size meets 0.5% FS at ss_cold, even at 2800/0.5. The loop devices are
  therefore pfet_01v8_hvt, which is the same 1.8 V PMOS with a higher threshold. Each one
  still sits in its own n-well tied to its source. This is a change from the 0.35 um design
  and is recorded as such in the datasheet.
- The first cut used hvt 700/0.5 (350 um2, 14 fingers), the smallest size that meets the row
  at tt. The whole circuit adds about 0.04% FS to the loop-alone figure (the fold mirrors and
  the attenuators), so it misses at ss_cold on the schematic (0.520% FS, see below).
- 1400/0.5 keeps about 20% margin at every corner in the loop alone, at twice the gate
  capacitance. Its cost in wake-up time is weighed in the next section.

Loop device type
----------------

The specification names pfet_01v8 for the loop. We use pfet_01v8_hvt, the same 1.8 V PMOS
with a higher threshold, because pfet_01v8 cannot meet the sum term at any size we can
afford. With the first-cut circuit and pfet_01v8 at 700/0.5, the sum_scale bench gives
1.07, 1.50 and 0.82% FS (schematic, tt, ss_cold and ff_hot). At four times the width
(2800/0.5) it still gives 0.84% FS (sum_scale, schematic, ss_cold). Every hvt device sits
in its own n-well tied to its source, as the specification requires of the loop, so the
translinear law is unchanged. The datasheet must list this as a change from the
specification.

Sum term against wake-up
------------------------

The sum term comes from the moderate-inversion residue of the MA devices alone. At a fixed
ratio the MB currents are Ik I_i / S, which do not move as the sum is scaled, so MB only
adds a constant to the gain. Wake-up, on the other hand, is set by the 20 nA gate node
approaching from below through MA, with a time constant of C n UT / I, where C holds the
gates of both MA and MB. The well loads below were in place for every run in this section.

We swept the loop devices on the whole circuit. Each device keeps 50 um fingers. Only the
worst corner of each row was run in the sweep (sum_scale at ss_cold, wakeup at ff_hot),
which was the worst corner both in the first cut and in the final circuit. The linearity bench was run at tt.

.. list-table:: Loop device sweep, whole circuit, schematic
   :header-rows: 1

   * - MA W/L (um)
     - MB W/L (um)
     - sum_scale, ss_cold (% FS)
     - wakeup, ff_hot (us)
     - linearity, tt (% FS)
     - worst of 30 seeds, tt (% FS)
   * - 700/0.5
     - 700/0.5
     - 0.520
     - 28.7
     -
     -
   * - 1000/0.5
     - 1000/0.5
     - 0.447
     - 36.7
     -
     -
   * - 1200/0.5
     - 1200/0.5
     - 0.414
     - 42.1
     - 0.047
     - 0.259
   * - 1400/0.35
     - 1400/0.35
     - 0.418
     - 39.2
     -
     -
   * - 1400/0.5
     - 1400/0.5
     - 0.389
     - 47.5
     - 0.047
     - 0.245
   * - 1400/0.5
     - 1000/0.5
     - 0.390
     - 43.3
     -
     -
   * - 1400/0.5
     - 1000/0.35
     - 0.382
     - 41.7
     - 0.185
     -
   * - 1400/0.5
     - 840/0.35
     - 0.382
     - 40.3
     - 0.159
     -
   * - 1400/0.5
     - 700/0.5
     - 0.393
     - 40.3
     - 0.137
     - 0.431
   * - 1400/0.5
     - 600/0.5
     - 0.394
     - 39.3
     - 0.161
     - 0.425
   * - 1400/0.5
     - 500/0.5
     - 0.396
     - 38.1
     - 0.192
     - 0.474

Most of the wake-up figures were taken with an earlier follower compensation (a 3 pF Miller
capacitor without the resistor). Where both were run, the final compensation moved wake-up
by less than 0.3 us.

What the sweep shows:

- No equal pair of sizes keeps 20% margin on both rows. 1200/0.5 misses both targets by a
  little, and 1400/0.5 gives away almost all of the wake-up margin.
- A narrower MB shortens wake-up without touching the sum term, as expected. It costs
  linearity, because MA and MB no longer run at the same inversion level at 42 uA and the
  residue no longer cancels along x. Short MB devices (L of 0.35 um) cost more.
- The time after the wake pulse is almost all the final approach of the 20 nA gate node.
  The release disturbs sa for about 3 us, and starting that node closer to its final value
  would save little, because an approach from below is dominated by its last few time
  constants.

We chose MA 1400/0.5 (28 fingers) and MB 700/0.5 (14 fingers, as landed). Both rows then
keep about 20% margin at every corner. Against the first cut, the price is about 0.09% FS
of nonlinearity at tt and 0.12% FS on the worst mismatch seed, both well inside their
limits. The mismatch budget still holds, because the larger MA (700 um2) matches better than the 350 um2 the budget
assumed. MA and MB are no longer the same device, so the layout must place them as pairs
of unequal size around a common centroid.

Tail current at half the input sum
----------------------------------

With MA twice as wide as MB, a 420 nA tail ran MB at twice MA's current density, and the
moderate-inversion residue no longer cancelled at the 42 uA sum. The pairs bench then gave
0.088 and 0.108% FS at tt and ff_hot against our own 0.1% FS row, and the crossing of ss
transistors with low passives gave 0.122% FS (schematic). We halved the tail to one bias
unit (210 nA), so MB again runs at MA's density at a 42 uA sum, and doubled Rf to
2.15 Mohm in eight segments with Cf halved to 0.18 pF, so the gain and the Rf Cf time
constant stay as they were.

.. list-table:: Tail of 210 nA, schematic, single runs with ``signoff sim``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pairs.balance_pct_fs (% FS)
     - 0.012
     - 0.014
     - 0.038
   * - linearity.inl_pct_fs (% FS)
     - 0.046
     - 0.012
     - 0.073
   * - sum_scale.change_pct_fs (% FS)
     - 0.296
     - 0.389
     - 0.241
   * - wakeup.settle_us (us)
     - 38.0
     - 34.3
     - 40.4
   * - tia_loop.phase_margin_deg (deg)
     - 79.0
     - 83.5
     - 74.4
   * - tia_loop.follower_phase_margin_deg (deg)
     - 78.0
     - 80.5
     - 75.2

At tt the worst of the 30 mismatch seeds is 0.340% FS, the frame bench gives 0.15% FS of
error and 0.038% FS of host kick, and the noise estimate rises from 784 to 989 uV rms,
because the larger Rf makes more noise at the output. The sum term is unchanged, since it
comes from MA alone.

sa follower compensation
------------------------

The follower (xpp, xps, xpvb and the sink xnfs) had two low poles, one at the drain of xps
and one at sa, and almost no margin. It is now compensated by a 2 pF MIM capacitor
(sky130_fd_pr__cap_mim_m3_1, drawn as two plates of 22.3 um because the PDK's generator stops
at 30 um) from the drain of xps to sa, which splits the
two poles across the pass device. A res_high_po resistor of about 200 kohm (l = 200 um) is
placed in series with it, because the pass device runs at only 5 to 13 uS and the
right-half-plane zero would otherwise sit near the crossover. The capacitor can be placed
over the loop devices.

.. list-table:: sa follower loop, tia_loop bench, schematic, final circuit
   :header-rows: 1

   * - Corner
     - Margin at 4 x 2 uA (deg)
     - Margin at 4 x 20 uA (deg)
     - Crossover (MHz)
     - DC loop gain (dB)
   * - tt
     - 67.0
     - 87.1
     - 0.60 to 1.65
     - 49.3 to 57.4
   * - ss_cold
     - 69.2
     - 88.4
     - 0.55 to 1.67
     - 49.0 to 57.4
   * - ff_hot
     - 64.6
     - 84.8
     - 0.67 to 1.65
     - 49.4 to 57.0

The three cases at a 42 uA sum give 77.5 to 85.1 degrees. The lowest sum is always the
worst case, because the pass device's gm falls with its current and pulls the second pole
down.

Well loads
----------

Each loop device's n-well is tied to its source, so its capacitance to the substrate loads
sa (four MA wells) and itail (four MB wells). Until the block is drawn, the schematic holds
these as wire estimates. We take the kit's n-well to substrate diode at zero bias
(0.0916 fF/um2 of area, 0.582 fF/um of perimeter). That is an upper bound at the 1.3 V or
more of reverse bias that the wells see, even with the ss multiplier. The well outline is
the diffusion of all fingers grown by 1 um on every side, enough for the tap ring and the
well's enclosure.

.. list-table:: Well estimates
   :header-rows: 1

   * - Device
     - Well outline (um)
     - Per well (fF)
     - Load
   * - MA, 1400/0.5, 28 fingers
     - 32.8 x 52.0
     - 255
     - 1.02 pF on sa
   * - MB, 700/0.5, 14 fingers
     - 17.7 x 52.0
     - 165
     - 0.66 pF on itail

Results with the 420 nA tail
----------------------------

.. list-table:: Whole circuit, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sum_scale.change_pct_fs (% FS)
     - 0.298
     - 0.393
     - 0.242
   * - wakeup.settle_us (us)
     - 37.8
     - 34.6
     - 40.3
   * - tia_loop.follower_phase_margin_deg (deg)
     - 67.0
     - 69.2
     - 64.6
   * - tia_loop.phase_margin_deg (deg)
     - 81.0
     - 86.0
     - 75.8
   * - linearity.inl_pct_fs (% FS)
     - 0.137
     - 0.128
     - 0.153

At tt the worst of the 30 mismatch seeds is 0.431% FS (linearity bench, schematic), the
frame bench gives 0.308% FS of error and 0.019% FS of host kick, and the startup bench gives
6.9 us. The powerdown bench gives 0.087 nA at ff_hot (schematic).

Crossings of the ranges
-----------------------

The corners judge ss only when cold at 1.62 V and ff only when hot at 1.98 V, with the
passives following the transistors. ``make crossings`` (design/crossings.tcl with
design/crossings.toml) runs each block's shortest bench at the crossings that the ranges
also allow. It is a design record and does not run in CI. The table is from its last run
on the final schematic (tail of 210 nA), with no mismatch samples. Every row was met.

.. list-table:: Crossings, schematic, ``make crossings``
   :header-rows: 1

   * - Crossing
     - startup (us)
     - pairs (% FS)
     - linearity (% FS)
     - sum_scale (% FS)
     - tia_loop, amplifier (deg)
     - tia_loop, follower (deg)
     - wakeup (us)
   * - ss, 1.62 V, 0 C (ss_cold)
     - 6.95
     - 0.014
     - 0.012
     - 0.389
     - 83.5
     - 80.5
     - 34.3
   * - ss, 1.62 V, 50 C
     - 5.98
     - 0.016
     - 0.053
     - 0.265
     - 80.7
     - 77.8
     - 41.1
   * - ff, 1.62 V, 0 C
     - 6.35
     - 0.004
     - 0.040
     - 0.347
     - 76.7
     - 78.6
     - 34.4
   * - ff, 1.62 V, 50 C
     - 5.99
     - 0.025
     - 0.063
     - 0.233
     - 77.4
     - 78.3
     - 40.5
   * - ss, 1.62 V, 0 C, low passives
     - 5.62
     - 0.020
     - 0.058
     - 0.390
     - 77.0
     - 74.9
     - 34.8
   * - ff, 1.98 V, 50 C, high passives
     - 6.83
     - 0.010
     - 0.043
     - 0.246
     - 80.9
     - 80.5
     - 40.8

The attenuator's own bench (mirror_ratio, extracted block) was also run at ss 1.62 V and
50 C, ff 1.62 V at 0 C and 50 C, and ss 1.98 V and 0 C with low passives. Its ratio spread
stayed between 0.019 and 0.024% against 0.9%.

Sequencer through the OpenROAD flow
-----------------------------------

The figures of this section are from the sequencer alone, before the converter logic. The flow
now takes demtra_logic, the sequencer with the converter's register (533 cells after place
and route on a 140 um die, setup slack 16.43 ns and hold slack 0.104 ns in a ``signoff sim``
run of this session). We take demtra_sequencer through the stock OpenROAD flow on sky130hd with ``make flow``,
and the flow bench of the sign-off runs the same script. Yosys reads the RTL through its
slang front end and maps it to 57 cells, 13 of them dfrtp_1. The core is about 50 um square, a
size set by the power straps rather than the cells. Timing is repaired and read at the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) kit views with a 5% derate, early and
late, and a hold margin of 0.1 ns. At 1.60 V the cold view is slower than the hot one (18.92
against 19.25 ns of slack on one layout), and no fast view goes above 1.95 V. The clock is
constrained at its own 1000 ns period. The outputs have 200 ns (max) and 0 ns (min) of
external delay from the mean clock arrival. en and tick are asynchronous, so each is held to
20 ns from its port with no hold or removal check, and that bound sets the worst setup
slack. Both corners read the flow's single OpenRCX extraction. OpenSTA does not time through
a register's clear by default, so the path from en through the clear to power_on is not
timed. The flow runs on two cores with the router's seed at 1, and one run took about two
minutes. Two runs gave the same layout, and the router left no violations.

.. list-table:: Final layout, ``signoff sim signoff/demtra.toml flow``, 5% derate
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 19.244
     - 0.601
   * - fast
     - 19.800
     - 0.107

With the second axis Yosys maps the sequencer to 77 cells, 18 of them dfrtp_1. both is held
to 20 ns from its port like en and tick, and axis has the outputs' budget. The flow bench of
the CI run of 2026-12-23 at 12:18 UTC gives 19.248 ns of setup slack and 0.109 ns of hold
slack, worst of both corners, and no routing violations.

Sequencer bench
---------------

The logic of the whole IP is its own subcircuit, demtra_control in cells/demtra_control.spice:
the kit input buffers, the XSPICE bridges, demtra_logic in Icarus through d_cosim and the kit
output and switch drivers. demtra places it beside demtra_core, so the frame benches and the sequencer
bench simulate the same logic netlist. The sequencer bench drives the Verilog-A model of the
core (gain 0.45 V, every other parameter at its default) and the host sampler of the frame
bench, with the same photodiode, reference and logic input stimulus. It is run with
``signoff sim signoff/demtra.toml sequencer``. It has no corners, because the logic is RTL
and the core is a behavioural model.

The run has eight ticks on the 1 MHz clock. en is low for the first microsecond, as the port
table requires.

.. list-table:: Stimulus of the sequencer bench
   :header-rows: 1

   * - Tick (us)
     - Case
     - x
   * - 10.3
     - full frame
     - -0.8
   * - 80.3
     - full frame, unequal pairs (19, 2, 5 and 16 uA)
     - 0
   * - 110.3
     - tick inside the frame from 80.3 us, to be ignored
     -
   * - 150.3
     - full frame
     - +0.8
   * - 220.3
     - clock stopped from 226.7 to 231.7 us, en low from 228.3 to 230.3 us while wake is high
     -
   * - 240.3
     - full frame after en returns
     - +0.4
   * - 310.3
     - clock stopped from 363.7 to 367.7 us, en low from 364.3 to 366.3 us while sample is high
     -
   * - 380.3
     - full frame after en returns
     - -0.4

The run goes on to 890 us with the second axis. both rises inside the x-only frame from
383 us, which must stay x only. Two-axis frames follow at (x, y) = (+0.5, -0.3) and
(-0.5, +0.3), one with a tick while axis is high, and both falls inside the second, so the
next frame is x only. en then falls while axis is high with the clock stopped, returns 2 ns
before a clock edge, and after an idle pulse 2 ns after one, and the tick that follows must
start a correct two-axis frame at (x, y) = (-0.2, +0.6). The checks read AXIS_SETTLE from
the RTL, judge each x hold against ref + 0.45 V x and each y hold against ref + 0.45 V y,
and count a case that the run cannot show as a failure of its own. The reset test checks
axis and the registers tick_sync, both_sync, count and two_axis once en is low.

The Tcl checks (scripts/sequencer.tcl) find every edge at half the supply and count clock
edges between them. A failure is counted for each of these that does not hold:

- In a full frame, each of power_on, wake, sample and busy has exactly one rise and one
  fall, each less than 100 ns after a clock edge. wake and busy rise with power_on, wake is
  high for 10 clocks, sample rises 50 clocks after power_on and is high for 3 clocks, and
  power_on and busy fall exactly one clock after sample.
- Each power_on rise comes 2 or 3 clocks after a tick, and each tick with the sequencer idle
  starts a frame. A tick inside a frame therefore cannot start a second frame, and one that
  restarted the count would move the edges of its frame.
- The held value on the host capacitor, 1 us after sample falls, is within 2 mV of
  ref + 0.45 V x, with x taken from the four input currents. The tolerance is about twice
  the largest charge injection of the host's switch in this bench.
- When en falls mid-frame with the clock stopped, every output that is high falls within
  100 ns, with no clock edge. Nothing rises again until the next tick, and that tick starts
  a frame.
- wake, sample and busy do not move while power_on is low.

A stimulus that leaves a case out (no ignored tick, no cut while wake or sample is high, a
clock that runs while en falls, fewer than three values of x), a missing edge, a missing or
garbled table and a failed ngspice run all stop the command with an error and no count.

The reset test (benches/sequencer_reset.sv) starts the sequencer in Icarus with every flop
and input unknown. It checks the four outputs once en has fallen, before any clock, after
each of five clock edges with en low (tick still unknown for the first three), after en
rises, through a whole frame, and once en falls in the middle of a second frame. Each
unknown output at a check counts once. Removing the clear of power_on gave 13 unknown
outputs, and a clear that waits for the clock gave 4.

.. list-table:: Sequencer bench, ``signoff sim signoff/demtra.toml sequencer``
   :header-rows: 1

   * - Figure
     - Value
   * - sequencer.failures
     - 0
   * - sequencer.unknown_outputs
     - 0
   * - held value against ref + 0.45 V x, x = -0.8 / 0 / +0.8 / +0.4 / -0.4 (mV)
     - -0.86 / -0.34 / +0.23 / -0.13 / -0.63
   * - wall time of the command (s)
     - 38 to 50

The planted fault sample_with_power_off (the frame ends on the clock edge that ends the
sample) gives 5 failures, one for each full frame, with power_on falling 0 clocks after
sample.

The command writes one flat deck in its run folder from the corner's header, the kit's
standard cells and benches/sequencer.sp with its includes in line. The header from signoff
carries neither the compiled model from [spice] osdi nor the kit's standard cells, so the
deck loads the model with pre_osdi and the command includes sky130_fd_sc_hd.spice from the
PDK itself. $ROOT is replaced by the project's root on the way.

Verilog-A model
---------------

model/demtra_model.va is the analog core as the host sees it. It reads the four pin
currents, forms x = ((I1 - I4) + (I2 - I3)) / (I1 + I2 + I3 + I4), and drives

    out = ref + offset + gain x + a2 x^2 + a3 x^3

through one first-order lag of time constant tau while power_on is high. While power_on is
low the lag relaxes to v_off and out is released, so the host capacitor holds its charge.
The lag is written with ddt alone, because OpenVAF compiles cross, timer and transition
but gets them wrong. The input pins sit at one V_GS (0.65 V through 1 kohm).

The model bench (benches/model.tcl, a command bench) fits the model at the corner it runs in:

- It runs the linearity and wakeup decks as they are, on the corner's netlist (extracted
  attenuators and normalizer), and takes gain, offset, a2 and a3 from a cubic least-squares
  fit of the 33 linearity points.
- The slowest wakeup case sets tau. v_off is that case's output at the power_on edge, and
  tau is chosen so that a first-order step from there enters the same 0.1% band at the same
  time: ``tau = t_settle / ln(|final - v_off| / (0.001 |final|))``.
- It writes the parameters, runs the compiled model over the same 33 points and through the
  same power_on edge, and prints the largest difference between the two residual curves,
  each from its own fitted line (model.inl_difference_pct_fs).

The model's square term is judged on its own. A gain difference between the 12 and 34
sides of the loop shows up as a2, and our row side_balance holds the residue of a2 x^2 from
its line to 0.1% FS, the budget line for fold mirrors and drain voltages. The planted fault
mb3_fingers gives MB3 12 fingers in place of 14 in the schematic and in the layout script
(the extracted cell still matches its schematic). With it, ``signoff sim signoff/demtra.toml
model --corner tt`` on a patched copy gave a2 = -16.3 mV, offset 17 mV and side_balance
0.757% FS, so the row catches it (the nonlinearity also rose to 0.83% FS). The CI run of
2026-12-23 caught it again at every corner.

.. list-table:: Model bench, CI run of 2026-12-23, extracted attenuators and normalizer
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - nonlinearity, transistors / model (% FS)
     - 0.0511 / 0.0488
     - 0.0273 / 0.0252
     - 0.0687 / 0.0674
   * - residuals against each other (% FS)
     - 0.0029
     - 0.0021
     - 0.0035
   * - side_balance (% FS)
     - 0.0004
     - 0.0009
     - 0.0000
   * - wake-up, transistors / model (us)
     - 40.24 / 40.24
     - 35.84 / 35.84
     - 43.25 / 43.25

The model is not better than its cubic: past x = +-0.8, where it was not fitted, the full
sweep in doc/records.rst shows twice the nonlinearity of the fitted range.

The long records use the compiled model (``make records``, after ``make signoff``): the
full sweep from x = -1 to +1 in 5 mV output steps at each corner, and the gaze-error budget.
Both are written to doc/records.rst, misses included.

Host capacitor kick
-------------------

The host precharges its 2 pF to the far end of the range, so when sample rises out takes a
charge of up to 1.4 pC and must settle again before the hold. With Rf doubled and Cf halved
the extracted circuit left 0.117% FS at ss_cold after two clocks (0.063% FS on the
schematic), against our own 0.1% FS. We give sample a third clock (SAMPLE_CYCLES = 3)
rather than change the amplifier, whose margin and noise rows are met as it is. The frame
is 1 us longer. In the CI run of 2026-12-23 the kick is 0.005 / 0.002 / 0.006% FS at tt /
ss_cold / ff_hot (extracted), and the average current at 500 Hz is 0.334 uA.

The noise trade (demtra_tia, below) slows out's recovery, because Cf grew from 0.18 to
0.77 pF. In the clean-clone CI run of 2026-12-23 at 06:21 UTC, with all four blocks
extracted, the kick is 0.062 / 0.049 / 0.045% FS at tt / ss_cold / ff_hot, still within our
0.1% FS but with less margin than before. The uncalibrated frame error at tt went from 0.13 to
0.36% FS in the same run, mostly from the gain, since Rf is 2.16 Mohm with the strip heads of
the drawn resistor.

Shorter whole-IP runs
---------------------

The frame and frame_current benches clock the sequencer with real 10 ns edges, so ngspice
takes about 60 time points a microsecond whether the analog is powered or not. At tt the
first 20 us of the frame bench, all powered down, cost 40 s and the next 56 us, powered,
91 s (private runs of the bench's own deck with ``rusage``, schematic bias and amplifier).
Dropping the 50 ns step limit changed neither the time nor a figure, so the powered-down
time itself had to shrink.

- frame: the ticks come 64 us apart instead of 100 us, so each frame starts 10 us after the
  last one powers down, and the first tick comes at 5.3 us. The levels, the precharge and
  the host strobe keep their place within each frame. The run ends at 192 us instead of
  285 us. At tt every printed value stayed the same to four digits (error 0.1297% FS, kick
  0.0047% FS), and the run took 6.5 min instead of 8.7 min on a loaded machine.
- frame_current: the tick comes at 3.3 us, and the power-down current is averaged 20 to
  50 us after power_on falls instead of 123 to 173 us. It is still falling there, so the
  rest of the 2 ms frame is taken at a higher current than the real one. The run ends at
  115 us instead of 240 us. At tt the average went from 0.334 to 0.336 uA (1.8 nA of
  power-down current against 0.25 nA), and the run took 4.1 min instead of about 8.

The wakeup bench still times the start from a long power-down, since a frame after a 10 us
gap finds its nodes nearer their working points than a frame at 500 Hz would.

Power-down after a frame
------------------------

The powerdown bench first held power_on low from the start, so it measured a circuit that had
never run. After a frame the analog current falls for about a millisecond as charge leaves
the wells and gates (from 5.7 nA 6 to 36 us after power-down to 0.07 nA after 0.8 ms at
tt). The bench now runs one frame's worth of power_on (54 us, wake for the first 10 us),
powers down, and averages the last 0.5 ms of the 2 ms frame, which is the state that the
next frame starts from at 500 Hz. With ``tran 1u`` the run takes under a minute. On the
schematic bias and amplifier with the extracted attenuators and normalizer
(``signoff sim``, 2026-12-23), the figure is 0.056 / 0.248 / 0.098 nA at tt / ss_cold /
ff_hot, against 0.044 / 0.230 / 0.089 nA from a cold start, and the 0.5 ms before it was
within 3% at ss_cold and 11% at tt.

With all four blocks extracted (clean-clone CI run of 2026-12-23 at 06:21 UTC) the figure is
0.109 / 0.090 / 0.160 nA at tt / ss_cold / ff_hot. ss_cold is lower than with the schematic
bias and amplifier (0.248 nA). We did not trace which of the two blocks, or the amplifier's
new sizes, makes the difference.

The same CI run took 20.1 minutes on 8 cores (make check 1206 s, the models configuration's
rows 823 s and its planted faults 366 s), with the configurations side by side. signoff runs
a configuration's benches in the order of its rows, the locked rows first, so the frame bench
starts about 6 minutes in, after the 30 mismatch samples of the linearity bench.

The clean-clone CI run of 2026-12-23 at 07:28 UTC on commit 9c2f717 (the same design, the
layout scripts sharing their routing helpers, every GDS unchanged) gave the same figures and
took 27.8 minutes on the machine that this project moved to (make check 1665 s, the models
configuration's rows 1171 s and its planted faults 472 s).
The run at 08:03 UTC on commit 52e15ed, after the transfer scripts and the least-squares
fits were merged, gave the same figures again in 25.7 minutes (make check 1544 s, models
rows 1129 s, planted faults 392 s).

With the second axis the CI run of 2026-12-23 at 10:41 UTC on commit c0a51dd took 30.1
minutes (rows 1225 s, planted faults 551 s), over our 30 minute aim. The planted faults
were the longer part because mb3_fingers runs the model bench, which now ran its linearity_y,
wakeup and axis_settle decks one after the other (350 s a corner). The model bench now runs
the three side by side, each in its own single-threaded ngspice, and the y rows sit before
the gaze-plane rows, so that signoff starts their benches before the 30 samples. The run at
12:18 UTC on commit 17a2f7b took 29.0 minutes (make check 1743 s, rows 1275 s, planted
faults 446 s). Its figures were not compared with those of the 10:41 run.

Second axis
-----------

y = ((I1 - I2) + (I4 - I3))/S pairs the same four MB outputs differently, MB1 + MB4 against
MB2 + MB3, so the normalizer gives y from the same attenuators, loop, fold mirrors and
amplifier. Pairing switches on the MB drains do the pairing, and the sequencer samples x and
then y in one frame when both is high. With both low the frame is the x-only frame of before.

Pairing switches
~~~~~~~~~~~~~~~~

MB2 and MB4 each drain through two nfet_01v8 switches of 1/0.15 um, one to d12 and one to
d34, driven by axis and axis_b from two kit inverters on dvdd. MB1 and MB3 drain through one
switch each with its gate on avdd, so every drain sees the same series device. The fold
mirror inputs sit near 0.5 V, so the on switch has at least 1.07 V of V_GS. We sized them on
the schematic with one MB at 160 nA (a scratch deck, not kept):

.. list-table:: Pairing switch, schematic
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - V_GS of the on switch (V)
     - 1.07
     - 1.29
     - 1.51
   * - drop at 160 nA (mV)
     - 0.57
     - 0.24
     - 0.16
   * - V_DS of the off switch (mV)
     - 65
     - 71
     - 76
   * - leakage of the off switch
     - 0.4 zA
     - 4 zA
     - 3.7 aA
   * - channel charge, gate capacitance times overdrive (fC)
     - 0.16
     - 0.44
     - 0.71

About half of the channel charge goes to each side, and xs1 and xs3 never switch. The
switches sit at the right end of the NMOS row, beyond the fold mirrors, so the loop array
and the mirrors are placed as before. Each MB drain has its own bus, and all four run the
same way to the spine (175 to 190 fF of wire each, extracted). axis and axis_b take the top
tracks of their channel, away from the drains.

Axis settle
~~~~~~~~~~~

The plan expected the y output to settle within 8 to 10 clocks of the axis edge. The
axis_settle bench holds the core in the x phase from its operating point, raises axis
through a logic input, and times out into 0.1% FS of its final y value at (2, 20, 20, 2),
(20, 2, 2, 20) and (2, 20, 2, 2) uA, which move out by 0.37, 0.37 and 0.62 V. On the circuit
as it stood it took 12.7 / 14.7 / 10.9 us at tt / ss_cold / ff_hot (schematic). The tail
had two parts:

- When the pairing changes, d12 and d34 move by about 56 mV, because the fold diode currents
  change. The MB drains moved with them and kicked the gate nodes, which carry 20 to 200 nA
  on about 8 pF, through MB's C_gd. That left a tail of 4 to 5 us.
- Rf Cf was 1.7 us, so a 0.6 V step needs about 6.5 time constants to reach the band.

We tried each cure alone and both together on the schematic (``signoff sim
signoff/demtra.toml axis_settle --schematic`` and ``noise --schematic`` on copies of the
cells in a scratch folder, 2026-12-23, not kept):

.. list-table:: Axis settle trials, schematic
   :header-rows: 1

   * - Circuit
     - settle tt / ss_cold / ff_hot (us)
     - noise, tt (uV rms)
   * - Cf 0.77 pF, no cascodes
     - 12.7 / 14.7 / 10.9
     - 542
   * - Cf 0.30 pF, no cascodes
     - 9.8 / - / -
     -
   * - Cf 0.45 pF, no cascodes
     - 10.4 / - / -
     -
   * - MB cascodes, Cf 0.77 pF
     - 10.9 / - / -
     -
   * - MB cascodes, Cf 0.57 pF
     - 7.9 / 9.6 / 6.2
     - 614
   * - MB cascodes, Cf 0.50 pF
     - 7.0 / 8.5 / -
     - 644

Neither cure is enough alone. We kept the cascodes with Cf of 0.50 pF (a 15.5 um plate),
since 0.57 pF left under 5% to the 10 us row at ss_cold before extraction.

Each MB now drains through a pfet_01v8_hvt cascode of 20/0.5 um (two fingers) with its gate
on avss and its body on itail, so the MB drain sits one cascode V_SG above avss and does not
follow d12 or d34. The headroom below is the DC operating point of the extracted core with
axis high, at the four input cases of axis_settle, taken from a scratch deck built on
``benches/axis_settle.sp`` (``signoff sim signoff/demtra.toml`` at each corner, 2026-12-23, not
kept). itail sits about 20 mV higher in the diagonal and far cases than in the other two.

.. list-table:: MB and cascode headroom, extracted
   :header-rows: 1

   * - Corner
     - itail (V)
     - MB drains (V)
     - least MB V_SD (V)
     - least cascode V_SD (V)
   * - tt
     - 1.51 to 1.53
     - 0.90 to 1.00
     - 0.53
     - 0.42
   * - ss_cold
     - 1.36 to 1.38
     - 0.94 to 1.03
     - 0.35
     - 0.42
   * - ff_hot
     - 1.66 to 1.68
     - 0.87 to 0.98
     - 0.70
     - 0.42

The cascodes cost pair balance. Before, the two drains of a pair shared one fold diode, so
unequal currents within a pair left both drains at one voltage. Now each drain follows its
own current, by about 70 mV over a 9.5 to 1 split, and MB's drain-induced barrier lowering
turns that into a current error. The normalizer's pair_balance row went from 0.035 to
0.085 / 0.099 / 0.080% of Ik at tt / ss_cold / ff_hot (``signoff run
signoff/demtra_normalizer.toml``, 2026-12-23, extracted), against our own 0.1. A cascode body
on its own source was slightly worse on the schematic (0.089 against 0.085% of Ik at tt).
The row is met with little margin at ss_cold, and a later change to MB or the cascodes must
run it first.

The smaller Cf raises the output noise at tt from 524 to 635 uV rms (extracted,
``signoff sim signoff/demtra.toml noise --corner tt``, 2026-12-23), about 20%, so the noise
comes down by 36% from the 999 uV of the first amplifier rather than by 48%. Wake-up at tt
moved from 42.1 to 41.2 us and the amplifier's margin stayed at 81 degrees.

AXIS_SETTLE
   Extracted, the y output settles in 7.42 / 8.86 / 6.11 us at tt / ss_cold / ff_hot
   (``signoff sim signoff/demtra.toml axis_settle``, 2026-12-23, and the same in the
   clean-clone CI run of 2026-12-23 at 12:18 UTC). 8.86 us with 20% margin
   is 10.6 us, so AXIS_SETTLE is 11 clocks. The x hold is at clock 53, axis rises at 54, the
   y sample runs from 65 to 67 and the y hold is at 68, and power_on and axis fall at 69.
   A two-axis frame is powered for 69 clocks against 54 for x alone.

Benches of the second axis
~~~~~~~~~~~~~~~~~~~~~~~~~~

- linearity_y sweeps x with axis low, then y with axis high and I1 = I4 = S(1 + y)/4,
  I2 = I3 = S(1 - y)/4, in one deck, so that both gains come from one corner. A swapped or
  diagonal pairing reads flat or halves the gain. The planted fault mb4_y_switch (MB4's y
  switch on d34) reads 49.9% of gain difference on the schematic at tt.
- gaze_plane walks its grid twice, once in each phase, and fits each axis against its own
  line. It prints the two offsets against ref and their difference in % FS, which is what
  one calibration for both axes would leave (review R25).
- frame runs its second frame with both high, with one host capacitor per axis steered by
  axis, and judges four holds.
- frame_current takes a parameter two_axis, and the row frame_current_two_axis runs it
  with both high.
- axis_settle starts from the operating point rather than from a frame, so it times the
  axis edge alone.

Design failures
---------------

Loop-gain formula in the tia_loop bench
   The first deck combined the two probe runs with a formula whose sign conventions did not
   match our probe, and it gave a loop gain of -6 dB at DC for both loops. We checked the
   combination on a resistive loop with a known return ratio (a gain of -100 into a divider,
   loaded on both sides) and took Middlebrook's form, T = (Tv Ti - 1)/(Tv + Ti + 2), with
   the voltage ratio from the voltage-injection run and the current ratio from the current
   run. The amplifier then reads 75 to 76 dB at DC with 76 to 86 degrees of margin.

False power_on edge in the wakeup bench
   The bench first took the half-supply level from power_on's own final value. With
   power_on held low that level was about 0 V, and the deck found an edge and printed a
   settling time. The level now comes from avdd, and a missing edge prints no figure.

Host precharge overwrote the held sample
   The frame bench first precharged the host capacitor whenever sample was low, so the
   precharge gate closed again as sample fell and the bench read back the precharge level
   (80% FS of error). The host now precharges on a strobe of its own, from 10 us to 50 us
   after the tick, and lets the capacitor float about 2.7 us before sample rises.

Sequencer state at power-up
   Icarus starts the sequencer's flops unknown, and en is their only reset. With en high
   from the start no frame ever began. The frame benches hold en low for the first
   microsecond, and the port table states that en must be low while the supplies come up.

sa follower without compensation
   The follower that holds sa below avdd had about 50 to 57 dB of loop gain, a crossover of
   9 to 14 MHz and 2 to 11 degrees of margin (tia_loop bench, schematic, all five input
   cases, every corner). With the well loads added it went below zero. A 5 pF capacitor
   from the drain of xps to vint still gave only 35 degrees at tt, so we took the Miller
   capacitor with its series resistor described above.

Sum term at ss_cold
   The sum_scale bench gave 0.520% FS at ss_cold against 0.5 (0.393 at tt, 0.319 at
   ff_hot, schematic) with hvt 700/0.5 loop devices. The gain rose by about 2.7% from 14 to
   56 uA. The wider MA devices described above bring it to 0.393% FS at ss_cold.

Pair balance at a crossing
   The first crossings run after MA was widened found the pairs bench at 0.122% FS with ss
   transistors and low passives, and 0.108% FS at ff_hot, against our own 0.1% FS row
   (schematic). MB ran at twice MA's current density. Halving the tail, described above,
   brought it to 0.004 to 0.038% FS at every corner and crossing.

Every DC sweep point started cold
   Each point of the linearity, sum_scale and mirror_ratio sweeps took about 1,000 Newton
   iterations with gmin stepping (7 s a point on the extracted circuit), even with a 1 nA
   step. No device was to blame. In ngspice's hsa compatibility mode, which the kit needs
   for its per-finger widths, a DC sweep solves every point as a fresh operating point and
   never starts from the previous one. The spe mode turns on the same width rule and keeps
   the warm start. With it and reltol 1e-5 in the sweep decks, the extracted linearity
   sweep went from 222 s to 27 s, and out moved by at most 0.16 uV. At tt on the schematic
   every bench printed the same figures in both modes (linearity within 0.00001% FS, the 30
   mismatch samples, sum_scale, frame at ss_cold, startup, pairs, powerdown, noise, tia_loop
   and wakeup).

vector() in the frame bench's control block
   The first two-axis frame bench marked the y hold with ``let axis_expected = vector(4)``
   and set one element to 1. ngspice's vector(4) holds 0, 1, 2 and 3, not zeros, so holds 2
   and 4 were read from the y capacitor and failed the axis check. The vector is now
   0*vector(4), and the expected held values are each set explicitly.

Axis settle against the plan's estimate
   The plan's estimate of 8 to 10 clocks counted the gate-node kick and the fold diode, but
   not Rf Cf, which had grown to 1.7 us with the noise trade. The first axis_settle runs gave
   12.7 to 14.7 us. The MB cascodes and the smaller Cf described above bring it to 6.1 to
   8.9 us (extracted).

demtra_bias
-----------

The bias is drawn in layout/demtra_bias.tcl and signed off extracted in its own analog
configuration. doc/demtra_bias.rst has the floorplan and the figures.

Matched units moved Iref
   We first drew xmn2a and xmn2b as eight copies of their partner's unit (two 5 um fingers
   and two 10 um fingers), so that all nine units of each row were equal. With those fingers
   in the schematic, Iref fell from 210.0 to 201.4 nA at tt (``signoff sim signoff/demtra.toml
   startup --corner tt``, schematic, 2026-12-23). The kit's model of a 5 um finger is not
   that of a 10 um one, and Rb was set on the 10 um fingers. We kept the schematic's finger
   widths, so each unit of xmn2a is one 10 um finger placed about the two 5 um fingers of
   xmn1a, and Iref is unchanged.

Off-grid via cuts
   The first drawing gave Magic's "Via1 width must be at least 0.26um" on the Rb risers,
   whose centres (half the strip length plus 0.9975 um) lie off the 5 nm grid, so each edge
   rounded on its own and gave 0.255 um cuts. The via procedures now round the centre before
   they size the cut.

Start-up after a fast ramp on the layout
   In the first drawing the 10 us ramp case went from 6.89 us on the schematic to 13.18 us
   extracted at ss_cold (``signoff run signoff/demtra_bias.toml``, 2026-12-23). The ramp
   coupled into ng of the dead loop through 49 fF to avdd and 40 fF to pg, so ng ended the
   ramp at 0.40 V instead of 0.34 V, xms6 held st down longer and the injector acted about
   5 us later. ngspice on a copy of the run's ss_cold deck, with either capacitor taken out
   of the extracted netlist, gave 10.5 or 11.0 us. We put avss between ng and pg in the small row's channel and on the
   spine, and gave avdd the track nearest each PMOS row, so that its risers cross no other
   track. ng to pg fell to 24 fF and ng to avdd to 41 fF, ng ends the ramp at 0.39 V, and
   the case now reads 10.86 us at ss_cold.

Gaze plane
----------

Every x bench holds I1 = I2 and I3 = I4, so y is 0 in all of them, and a y term that
mismatch adds to out had not been measured. The gaze_plane bench drives the whole analog
core, built as in the linearity bench, over both axes at a 42 uA sum::

    I1 = S(1 + x + y)/4    I2 = S(1 + x - y)/4    I3 = S(1 - x - y)/4    I4 = S(1 - x + y)/4

so that x = ((I1 - I4) + (I2 - I3))/S and y = ((I1 - I2) + (I4 - I3))/S. x and y run from
-0.4 to +0.4 in steps of 0.1 (81 points), which keeps abs(x) + abs(y) at most 0.8 and every
input at 2.1 uA or more. scripts/gaze_plane.tcl fits x's own least-squares line over all 81
points, which is the start-up calibration taken over every y, and a plane in x and y. Full
scale is twice the gain of x's line, as in the linearity bench. It prints:

.. list-table:: gaze_plane figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - x_line_pct_fs
     - largest residual from x's own line, the figure of both rows
   * - affine_pct_fs
     - largest residual from the plane fitted in x and y
   * - five_point_pct_fs
     - largest residual after the five-point map described below
   * - cross_pct_fs
     - shift of out along the plane as y goes from 0 to +0.4, signed

The gaze_plane row holds x_line_pct_fs to 0.4% FS at every corner without mismatch, and the
gaze_plane_mismatch row holds it to 0.8% FS on the worst of 30 fixed-seed mismatch samples
at tt, as the nonlinearity rows do.

The bench sweeps one source, t, and derives x and y from it, so that the walk goes row by
row and turns back at each row end. We tried a nested sweep first (vx inside vy). It starts
every row from a cold operating point with gmin stepping, and at 0.1 steps it took 47 s at tt
and 65 to 70 s a mismatch sample. At 0.2 steps (25 points) it took 26 to 30 s, and it read
up to 0.006% FS less than the 81 points on the nominal run and two mismatch samples, because
the largest residuals do not all sit on the coarse grid. The single walk took 17 s for all
81 points in its first run at tt, so we kept 0.1 steps. In the 30-sample run below, with
the machine shared, the 31 runs took 20 to 58 s each (13.0 minutes at one core).

Results
~~~~~~~

All figures are on the extracted mirrors and normalizer, with the bias and the amplifier
from their schematics (signoff marks the rows "on the schematic"), from ``signoff sim
signoff/demtra.toml gaze_plane --corner CORNER --samples 0`` on 2026-12-23 for the
nominal rows, and from ``signoff sim signoff/demtra.toml gaze_plane --corner tt -j 1`` on
the same day for the 30 samples.

.. list-table:: gaze_plane bench, % FS
   :header-rows: 1

   * - Run
     - x_line_pct_fs
     - affine_pct_fs
     - five_point_pct_fs
     - cross_pct_fs
   * - tt
     - 0.01204
     - 0.01204
     - 0.01347
     - 0
   * - ss_cold
     - 0.0028
     - 0.0028
     - 0.00261
     - 0
   * - ff_hot
     - 0.01889
     - 0.01889
     - 0.02239
     - 0
   * - tt, 30 mismatch samples
     - 0.04211 to 0.28895 (sample 27)
     - 0.03968 to 0.13898 (sample 29)
     - 0.04955 to 0.16974 (sample 29)
     - -0.22817 to +0.21033

Without mismatch out does not depend on y, and the plane takes nothing that x's line
leaves. With mismatch the cross term reaches 0.23% FS and makes most of the x_line figure,
and the plane leaves at most 0.139% FS, which is the bend of the transfer.

For the datasheet
~~~~~~~~~~~~~~~~~

Over the gaze plane (x and y from -0.4 to +0.4 at a 42 uA sum), out stays within 0.29% FS of
the straight line in x on the worst of 30 mismatch samples at tt, and within 0.019% FS at
every corner without mismatch (extracted mirrors and normalizer). Most of the mismatch figure
is a term in y, up to 0.23% FS as y goes from 0 to 0.4. A host calibration removes it with an
affine map taken at five gaze points, the centre and the two ends of each axis. With out
read at those points, the offset is out at the centre, the gain in x is the difference
between the x ends over their spacing in x, and the term in y is the difference between the
y ends over their spacing in y. Applied to the grid with the ends at x or y = +-0.4, this map
leaves at most 0.17% FS on the worst sample (0.14% FS for a least-squares plane). The host
needs y to apply the term in y, which the second axis on the shared denominator will give.

Measurement scripts
~~~~~~~~~~~~~~~~~~~

Two more measurements moved out of their benches into tested Tcl, with the same figures:

- The model bench's square-term figure (quadratic_pct_fs, the side_balance row) and its pick
  of the slowest wake-up case are procedures in scripts/model_fit.tcl. At tt the twelve
  figures of ``signoff sim signoff/demtra.toml model --corner tt`` came out the same before
  and after the move, on 2026-12-23 (quadratic_pct_fs 0.00044, model agreement 0.00289% FS).
- The tia_loop deck writes the loop gain of each case, and scripts/tia_loop.tcl (with
  scripts/loop.tcl) finds the crossover and the margin and takes the worst of each group,
  as described under the design failures below.

Design failures
~~~~~~~~~~~~~~~

A failed meas in the tia_loop deck
   The deck found each crossover with ``meas ... when gain_db=0``. A meas that fails keeps
   the value of the last case, so a loop that never crossed 0 dB would have printed the
   margin of the case before it. The deck now writes each case's gain and phase, and
   scripts/tia_loop.tcl finds the crossover and the phase there by the same linear
   interpolation in frequency, fails when there is no crossing or no table, and takes the
   worst of each group. At tt every figure, every crossover and every phase at crossover
   came out the same as before (``signoff sim signoff/demtra.toml tia_loop --corner tt``,
   values.csv identical). Only the informational line of follower_l moved in its last digit
   (80.3224 to 80.3223 deg). At ss_cold and ff_hot the script gave 78.6628 and 69.9169 deg
   for the amplifier and 78.3163 and 77.9235 deg for the follower, which round to the
   figures of the last CI run (same command, 2026-12-23).

Nested sweep restarted cold
   The first gaze-plane deck nested vx inside vy. Each new row began with gmin stepping,
   which took more than half of the run time. The single walk described above removed it.

demtra_tia
----------

Noise against wake-up
   The noise bench put about 1 mV rms at out (999, 908 and 1077 uV at tt, ss_cold and
   ff_hot, ``signoff sim signoff/demtra.toml noise``, 2026-12-23, extracted normalizer,
   amplifier schematic). A per-device breakdown of a copy of that deck at tt, with the
   normalizer's schematic (990 uV), gave 64% of the output noise power to the fold mirror
   devices xf1 to xf4 (45% thermal, 20% 1/f), 13% to the I34 mirror (xq1, xq2, thermal) and
   under 3% to any other device. Rf made 2% (its body and head resistors do appear in the
   breakdown), and each amplifier device under 1%. Rf Cf was 0.38 us, far shorter than the
   settling needs, so the white noise up to about 400 kHz reached out.

   We traded a larger Cf and larger fold mirror devices against wake-up, which is the row
   closest to its limit (43.2 us at ff_hot against 50). We held ourselves to wake-up at or
   under 45 us and both phase margins at or above 60 degrees at every corner. Cc and Rz were
   not changed, because the amplifier's margin rose with Cf (74.4 to 80.5 degrees at tt, with
   the loop crossover moving from 1.2 to 2.2 MHz). The follower's margin fell from 78.6 to
   74.3 degrees at tt with the larger fold mirror devices.

   The first table is from ngspice runs of copies of the noise and linearity decks that
   signoff wrote, with the normalizer's schematic in place of its extracted netlist (run
   folder build/explore, not kept), at tt with Cf at 0.70 pF. With the devices as they were
   (4/2) the noise was 645 uV, and 990 uV with the old Cf.

   .. list-table:: Fold mirror device size, tt, schematic normalizer, Cf 0.70 pF
      :header-rows: 1

      * - xf1 to xf4, W/L (um), 2 fingers
        - Noise (uV rms)
        - Linearity (% FS)
      * - 4/2 (as it was)
        - 645
        - 0.051
      * - 1/16
        - 496
        - 0.094
      * - 2/16
        - 520
        - 0.070
      * - 4/16
        - 523
        - 0.059
      * - 8/16
        - 510
        - 0.054
      * - 16/8
        - 505
        - 0.050
      * - 8/8
        - 525
        - 0.052
      * - 8/4
        - 547
        - 0.051

   Longer devices remove the 1/f part, but the thermal part barely moves, because a mirror
   device at 105 nA cannot leave weak inversion by much while xf1 keeps its 0.19 V of
   V_DS under the cascode. A narrow long device (W/L below 1) runs in moderate inversion,
   where its gm/I changes with the pair current. We take it that its mismatch then no
   longer scales the pair current by a constant and bends the transfer. With 1/16 the
   extracted circuit gave 0.094% FS of nonlinearity and 0.453% FS on the worst of 30
   mismatch samples at tt (against 0.051 and 0.266 before). Devices of W/L 1 and 2 kept the
   nonlinearity within 0.001% FS of where it was.

   Gate area on d12 and d34 slows the fold mirrors at the lowest pair current, and Cf slows
   out, so the candidates were run on the extracted circuit (``signoff sim
   signoff/demtra.toml wakeup`` and ``noise``, 2026-12-23, extracted normalizer; amplifier
   extracted where noted). The wake-up of the first row is from the CI run of 2026-12-23 at
   00:24 UTC.

   .. list-table:: Candidates on the extracted normalizer
      :header-rows: 1

      * - xf1 to xf4 (um)
        - Cf (pF)
        - wakeup, ff_hot (us)
        - noise, tt / ss_cold / ff_hot (uV rms)
      * - 4/2
        - 0.18
        - 43.25
        - 999 / 908 / 1077
      * - 1/16
        - 0.70
        - 43.33
        - 493 / 442 / 539
      * - 16/8
        - 0.70
        - 44.95
        - 504 / 450 / 557
      * - 8/8
        - 0.87
        - 45.01
        - 481 / 429 / 533
      * - 8/8
        - 0.70
        - 44.63
        -
      * - 8/4
        - 0.87
        - 44.77, 44.98 with the amplifier extracted
        - 507 / 455 / 558
      * - 8/4
        - 0.77
        - 44.73, amplifier extracted
        - 524 / 471 / 576, amplifier extracted

   We kept 8/4 (two fingers of 4/4, 32 um2 a device) and Cf of 0.77 pF. The noise comes down by
   48% at tt and ss_cold and by 47% at ff_hot, a little short of half, and wake-up keeps
   0.27 us to our 45 us at ff_hot. 8/8 with 0.87 pF reached 481 uV but missed 45 us by 7 ns.
   The price is 1.9, 2.7 and 1.5 us of wake-up at tt, ss_cold and ff_hot. The normalizer grew
   from 27,963 to 28,375 um2, and its pair_balance row and LVS match held.

Amplifier with Cf of 0.77 pF
   .. list-table:: Final circuit, ``signoff sim signoff/demtra.toml``, 2026-12-23, extracted normalizer and amplifier
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - wakeup.settle_us (us)
        - 42.15
        - 38.51
        - 44.73
      * - noise.output_uvrms (uV rms)
        - 524
        - 471
        - 576
      * - tia_loop.phase_margin_deg (deg)
        - 80.5
        - 86.3
        - 75.3
      * - tia_loop.follower_phase_margin_deg (deg)
        - 74.3
        - 74.4
        - 74.1
      * - linearity.inl_pct_fs (% FS)
        - 0.050
        - 0.026
        - 0.068
      * - sum_scale.change_pct_fs (% FS)
        - 0.281
        - 0.363
        - 0.237
      * - pairs.balance_pct_fs (% FS)
        - 0.017
        - 0.003
        - 0.035

   At tt (same command and date) the model bench gives 0.0029% FS of model agreement and
   0.0003% FS of side balance. The worst of the 30 mismatch samples of the linearity bench is
   0.327% FS at tt, against 0.266% FS in the CI run before the change. The netlist now holds
   the amplifier's fingers as well, so the 30 samples are not the same draws as before, and
   earlier configurations in these notes gave 0.259 to 0.431% FS. The startup bench gives
   6.07 us at tt and the powerdown bench 0.111 nA at ff_hot (0.089 nA before). The frame
   benches (function, host kick and average current) were not run.

   At tt the normalizer now makes 83% of the output noise power (68% thermal, 15% 1/f), the
   attenuators 9%, the amplifier's transistors 6% and its resistors 2% (per-device breakdown
   of a copy of the final noise deck, 524 uV).

Rf drawn in 32 strips
   Rf was eight segments of 268 um, which would have made the cell about 275 um long. It is
   now 32 strips of 67 um in one array, in the schematic as well, and the extra contact
   heads raise Rf by about 0.4%. The redrawn schematic (32 strips and the finger groups of
   the layout) took wake-up at ff_hot from 44.77 to 44.88 us with Cf at 0.87 pF, and the
   extracted amplifier another 0.1 us (34 fF of wiring from sum to out in parallel with Cf).
   That left too little margin, so Cf came down to 0.77 pF. For the second axis it came
   down again, to 0.50 pF (Second axis, above).

Power-down switches too short to take their vias
   xpd1 and xpd2 had L of 0.15 um. Their drain and source strips are then 0.44 um apart, and
   the via stacks of the layout script broke the first and third metal spacing rules. Both
   are now 1/0.5. Neither carries current while the circuit is powered.

Capacitor vias under the plates
   The first layout dropped each plate's connection to third metal 1 um below the plate,
   and KLayout and Magic both flagged it (capm.2b_a and capm.11, 1.2 and 1.34 um from the
   MIM to other third metal). The via3s are now 2 um below the plates.

Comparator and reference buffer
-------------------------------

SR latch loading the dynamic latch
   The first comparator fed out_n and out_p straight into the NAND gates of the SR latch.
   Each NAND's input capacitance depended on the state it held, so the dynamic latch saw a
   load difference that outweighed the 0.7 mV that the preamplifier makes of a half-LSB
   step, and two of the first three decisions at tt went the wrong way. Each output now
   drives an inverter of its own, and the SR latch is built of NOR gates behind them, so
   both outputs see the same load at every edge. adc_on_b clears decision, because a latch
   that powered up with both outputs near mid-supply drew some 35 uA.

Time step through the regeneration
   With ngspice's default tolerances the dynamic latch regenerates within one or two time
   steps of about 0.15 ns, and the first decision at tt followed the step, not the input.
   A run at 20 ps steps and one with method=gear, trtol=1 and reltol=1e-5 agree on every
   decision, and the comparator deck uses the latter (seconds in place of minutes).

Two PMOS gate drops under 1.62 V
   pfet_01v8 needs about 0.97 V of V_SG at 1 uA in W/L = 8 at tt and 1.04 V at ss_cold, so
   the reference buffer's class AB stack (an output replica under a floating-device replica)
   left its sink with no headroom: at tt it ran at 43 nA in place of 210 nA, and the output
   devices idled at 1.8 uA in place of 3 uA. The output PMOS, the floating PMOS, its stack
   and the input mirror are now pfet_01v8_lvt (0.41 and 0.55 V in the same test).

Ringing after the charge step
   Plain Miller capacitors of 0.3 pF gave 64 degrees with 2.5 pF but a crossover of only
   2.3 MHz, and vr rang for about 730 ns after a step with 3.8 pF on it. At 0.15 pF the
   crossover rose to 4.1 MHz and the margin fell to 49.5 degrees. Each Miller capacitor is
   now 0.17 pF with a 50 kohm nulling resistor (3.7 MHz and 61 degrees at tt), and the step
   deck keeps the load at the array's 2.5 pF (45 standing units and 51 that join). The
   worst settling is then 406 ns, at ss_cold.

Converter array
---------------

LSB top node below avss
   In the MSB trials every LSB plate goes from vin to avss, so at vin = 1.35 V the LSB top
   node falls to -0.43 V (all three corners, schematic). The first cut reset it through a
   transmission gate, whose NMOS drain then forward-biased to the substrate and bled the
   node's charge while the top plate was meant to float (81 mV in 0.9 us at ff_hot). The
   reset switch became a PMOS alone, whose drain stays reverse biased there (12 uV in the same
   case), and the bridge was resized for its junction. Since lsb_top floats while tracking
   (below), it no longer goes below avss.

LSB top node floating while tracking
   With lsb_top held at vr while tracking, the LSB plates sampled against a fixed node, so out
   was loaded by all 127 units instead of 64 (3.69, 4.25 and 3.19 pF at tt, ss_cold and ff_hot,
   switches included). lsb_top is now reset only while the array is parked, by plate 12's vr
   select, and floats while tracking and converting. The LSB side then loads out as about one
   unit through the bridge. With a 3.1 um unit (21.1 fF at tt, 25.0 fF at ss_cold), input
   switches at two thirds of the vr switches' width and LSB-side switches sized for their looser
   accuracy, out sees 1.51, 1.76 and 1.29 pF. The MSB, bit-10 and bit-5 trials settle to 0.25
   LSB within 73 ns at ss_cold with an ideal vr. In the MSB trials lsb_top now sits 8 to 18 mV
   above avss, so the reset is a transmission gate again.

   top floats in the park, at up to 1.48 V after a low code, and leaves a charge on lsb_top.
   That charge stays on the floating node until the conversion ends and cancels out of top. A
   deck that parked top at 1.47 V and at 0.90 V gave the same top voltage in every trial to
   1 uV (0.007 LSB), with lsb_top 9 mV lower. In the bit-weight bench, plate 12 steps down
   from vr after the park, because stepping it up to vr would close the reset.

Converter in the whole IP
-------------------------

The converter's level (demtra_converter in cells/demtra_analog.spice) holds the array, the
comparator, the reference buffer and a bias tap for each of the two. A tap is a copy of the
bias cell's cascode-gate device and its series switch, with its gate on vcasn, so it sinks
the bias cell's 210 nA while its enable is high, and each block mirrors from there. The dark
flag has a tap of its own on power_on. The only load the taps add to the drawn blocks is one
9 um2 gate each on vcasn, and no drawn cell changed.

Comparator recovery after the MSB trial
   The first comparator loaded its preamplifier with diodes and cross-coupled devices of
   three quarters of their width, with 0.1 pF across the outputs. After the MSB trial, which
   puts some 140 mV on the top plate, one output sat near avdd and slewed back at about
   1 V/us, so the bit-10 trial of a level at code 1024.7 latched the old sign 500 ns later
   with the top plate 2 mV on the other side, and most codes came out 8 to 20 LSB off. The
   half-LSB trials of the comparator bench never came after a large step, so they passed.
   The cross-coupled devices are now half the diode's width and the capacitor is gone, and
   the bench puts half an LSB of the other sign after 149 mV in both directions. The old
   comparator fails those trials. The preamplifier's noise estimate rose from 96 to 350 uV
   rms (1 kHz to 1 GHz, .noise at tt), about 1.6 LSB at the input.

Latch decisions and the simulator's tolerances
   With ngspice's default tolerances the dynamic latch regenerates within a step or two and
   the step, not an input of a fraction of an LSB, picks its side. In the converter bench the
   last bits scattered by up to 3 codes and the codes were not monotonic (0.075% FS after the
   line at tt). The comparator bench needs method=gear, trtol=1 and reltol=1e-5 or 1e-4 for
   its half-LSB trials, and the converter bench runs at gear, trtol=1 and reltol=1e-4. At
   reltol=1e-5 the same bench gave 0.0128% FS and monotonic codes at tt, but took some
   25 minutes. The frame bench keeps the default tolerances, since its code row allows
   20 LSB.

Where vr and the held value are read
   The top-plate switch kicks vr as it opens, and the latch kicks both comparator inputs as
   it fires. Read at those instants, vr was 10 mV above its settled value at every hold and
   dipped by up to 6 LSB at each latch edge for a few nanoseconds. The converter bench
   therefore judges vr 5 ns before each latch edge against vr 200 ns before the hold, while
   the top plate still tracks it, and the frame bench takes the held value of a converting
   frame 20 ns before sample falls. At the falling edge itself out carried the kick of the
   array's own switches, which read as an offset of up to 25 mV.

Top-plate switch charge
   With a 24 um transmission gate on the top plate the low codes read 10 to 15 LSB high at
   tt. The gate is now 6 um, about 90 kohm at ss_cold, which still settles the 1.7 pF top
   plate many times over in the 3 us sample.

Frame bench timing
   The frame bench runs an analog-only x frame into the host's capacitor, a converting
   two-axis frame at (2, 2, 2, 20) uA, so that the y sample follows an x code near the far
   end, and a converting x-only frame with the unequal pairs. Each tick comes 3 us after the
   frame before has powered down, so the record is 225 us, against 212 us before the
   converter. The extracted core with the converter costs about 4 s of CPU per simulated
   microsecond at tt (15.6 minutes for this record), twice the cost without it.

Converter bench frame
   The converter bench runs the same logic with the settle count cut to 12 clocks and adc_on
   two clocks after power_on (build/demtra_logic_short.vvp), and the bias cell runs
   throughout, so each frame converts its two levels in 46 clocks in place of 84. In the full
   frame the bias cell has been on for 40 clocks when adc_on rises, and the reference buffer
   and comparator get the same 10 clocks before the sample in both.

Power-down with the new blocks
   With the comparator, the reference buffer, the array and the dark flag in, the power-down
   current at ff_hot rose from 0.158 to 66 nA (powerdown bench, schematic converter, this
   session), against the specification's 100 nA. Most of it is leakage in the buffer's
   low-threshold output devices and the comparator's short-channel latch, by the figures of
   their own benches (37 nA together at ff_hot).

Capacitor matching in the simulated models
   The kit's MIM model that signoff simulates (libs.tech/combined, continuous) gives each
   capacitor a mismatch of 0.47% over the square root of its area in um2
   (sw_mm_cmim = 4.7e-3), not the 2.8% that the plan assumed, and 2.0 fF/um2 with no
   perimeter term. The 30-sample bit-weight figures (INL 0.004 to 0.025% FS, DNL 0.23 to
   1.68 LSB at tt) are therefore about six times better than the plan's estimate of 4 LSB at
   mid-scale, and stand for this model only.
