Design review
=============

The plan was read against the specification before any circuit was drawn up. Each reading
worked concrete cases through the plan (headroom, range, stability and start-up at the worst
corner, the sequencer's orders of events, CPU time) and kept only faults that it could show
with a failing case. The plan was then fixed, and no limit of the specification was eased.
The table gives each case, its severity, the fix, and the row or run that now covers it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold at a 42 uA sum, x = +0.8. A sum diode on top of MA1 stacks two pfet_01v8 V_SG
       (0.93 V and 0.96 V) and leaves nothing for the attenuator output, which needs 0.25 V.
     - fatal
     - The sum diode is removed. A flipped voltage follower holds sa about 0.25 V below avdd,
       so only one V_SG stacks on the input side.
     - nonlinearity and sum_rejection rows at ss_cold
   * - R2
     - tt, x = +0.4, sums of 14 and 56 uA. Loop devices of W/L 20 sit in moderate inversion and
       the output moves about 1.06% FS with the sum.
     - fatal
     - Wide loop devices near weak inversion, and Ik equal to the input sum at 42 uA so that
       the residue cancels at the linearity point. One MA/MB pair is characterised first.
     - sum_rejection row at every corner; pair characterisation in the design notes
   * - R3
     - ff_hot with power_on low. The start-up injector and the vcasn generator both drive
       current into lines held at their off rails.
     - fatal
     - The injector is gated by power_on, and the vcasn generator has a series switch, so
       every branch is open in power-down.
     - powerdown_current row at every corner
   * - R4
     - tt, 30 mismatch samples at 42 uA. The planned device areas give a per-side error of
       1.1 to 1.3%, so the worst sample lands near the 0.8% FS limit.
     - serious
     - Loop devices of about 350 um2 and an attenuator output finger of about 140 um2 hold the
       per-side error near 0.75%. The 100:1 ratio is kept.
     - nonlinearity_mismatch row (30 samples)
   * - R5
     - wakeup with every input at 2 uA gives x = 0, where the output sits at ref whatever the
       bias does, so the row would time the amplifier alone.
     - serious
     - The wakeup bench also runs x = +0.5 and -0.5 with the low pair at 2 uA and reports the
       worst case.
     - wakeup row at every corner
   * - R6
     - sample and power_on falling on one clock edge. The output stage loses bias while the
       host's switch opens, and each ns of skew costs about 0.2% FS.
     - serious
     - power_on falls one clock after sample.
     - frame bench; sequencer_bench row, caught by the planted fault sample_with_power_off
   * - R7
     - The wake-up budget was tight, and larger loop devices slow the gate nodes.
     - minor
     - Budget redone with n of about 1.4 and 2 pF per gate node (3.5 us time constant at
       20 nA).
     - wakeup row, x = +0.5 and -0.5 cases
   * - R8
     - The beta multiplier's nfets share the substrate, so Iref = UT ln K / Rb without a
       factor n. Sizing Rb with n = 1.3 would leave the gain 9% off.
     - minor
     - Rb sized from UT ln K / Rb for 210 nA.
     - function_typical row; startup bench prints Iref
   * - R9
     - The fold mirrors' diode nodes move with their pair current, which bends the transfer by
       0.09 to 0.18% FS.
     - minor
     - Fold mirrors cascoded.
     - nonlinearity row
   * - R10
     - Rf Cf does not cancel Rf Cin, so the feedback factor at high frequency falls to about
       0.39 and adds 8 to 14 degrees of lag.
     - minor
     - The amplifier is compensated for the feedback factor Cf/(Cf + Cin) with the 2 pF load.
     - tia_phase_margin row at every corner
   * - R11
     - The attenuator area did not add up (101 fingers of 50 um2 are 5,050 um2 of gate).
     - minor
     - Area recomputed with the larger fingers of R16.
     - layout/demtra_mirror.tcl (26,206 um2 drawn, 7 x 15 array of 7/20 um fingers)
   * - R12
     - A frame_current bench that clocks the sequencer through a whole 2 ms frame would take
       20 to 40 CPU-minutes.
     - note
     - The bench runs one window with the clock and a powered-down stretch, and computes the
       2 ms average from them.
     - frame_current bench; CI wall time

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - wakeup at tt, x = +0.5. Each gate node's capacitance is mostly to sa or sb, so sb
       rising late on the tail drags the MB gates up by about 2 pC, and only 20 nA can pull
       them down again.
     - fatal
     - wake (high for the first 10 clocks of power_on) ties sb to sa and holds each gate node
       low through a 1 uA pull-down, so every gate node approaches from below through MA.
     - wakeup row at every corner; the bench saves the gate nodes, sa and sb
   * - R14
     - sum_scale at tt, x = +-0.4. W/L 300 at L = 1.08 um still moves the output 0.44 to 1.0%
       FS.
     - fatal
     - The pair characterisation sets the loop device size before the wake-up budget is
       frozen.
     - sum_rejection row at every corner
   * - R15
     - ss_cold at x = -0.8 (I34 = 378 nA). Stacked NMOS cascodes in the second fold mirror
       need more headroom than the PMOS diode above them leaves.
     - serious
     - Low-voltage cascodes in both NMOS fold mirrors, and a wide I34 PMOS mirror whose diode
       sits near 0.8 V.
     - nonlinearity row at ss_cold
   * - R16
     - With a 90 um2 attenuator finger the per-side error is 0.81%, which leaves little for
       the systematic part of the mismatch row.
     - minor
     - Attenuator output finger of 140 um2 (7 um by 20 um).
     - nonlinearity_mismatch row
   * - R17
     - en falling while sample is high dropped sample and power_on together, and the host
       kept a corrupted value.
     - minor
     - en low clears sample and power_on at once, without a clock, and a frame that en cuts
       short is void.
     - sequencer_bench row

Cases of a later reading of the plan
------------------------------------

These cases were found by reading the plan, without simulation. Each was checked against
the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A host capacitor left at the previous frame's opposite extreme pulls out by up to
       0.72 V when sample rises, 2 us before the hold. Every bench had the 2 pF fixed on out.
     - serious
     - The frame bench connects the host's 2 pF through a transmission gate of kit
       transistors driven by sample, precharged to the opposite extreme before each frame.
       Two sample clocks were enough (0.019% FS left at tt) until Rf was doubled, after
       which the extracted circuit left 0.117% FS at ss_cold, so SAMPLE_CYCLES is now 3.
     - host_kick row (at most 0.1% FS) at every corner; function rows
   * - P2
     - Every bench drove I1 = I2 and I3 = I4, so an output device on the wrong gate node of
       its pair passed every row.
     - serious
     - The frame bench drives the x = 0 frame with 19, 2, 5 and 16 uA, and the pairs bench
       compares that case with four equal inputs at an operating point.
     - pair_balance row (at most 0.1% FS) at every corner, caught by the planted fault
       wrong_gate (MB2 on MA1's node); function rows
   * - P3
     - Nothing generated the signal that ends the gate pull-downs and the tail short.
     - serious
     - The sequencer has a wake output, high for the first 10 clocks of power_on, which
       drives the normalizer through kit cells.
     - wakeup and frame benches
   * - P4
     - With en low and the clock stopped, power_on would wait for a clock edge that never
       comes, and the analog would stay powered.
     - serious
     - en low clears power_on, wake and sample asynchronously. A frame that en cuts short is
       void.
     - sequencer_bench and sequencer_reset rows

Review of the first landing
---------------------------

The landed schematic was read again with its bench results. These cases were run on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - sum_scale at ss_cold moved the output 0.52% FS against 0.5 (tt 0.39, ff_hot 0.32).
       The loop devices were still near moderate inversion at the 56 uA end.
     - serious
     - MA widened to 1400/0.5 with MB kept at 700/0.5, and the tail halved to 210 nA so MB
       runs at MA's density. sum_scale gives 0.389% FS at ss_cold on the schematic and
       0.363% FS with the extracted normalizer and attenuators (CI run of 2026-12-22).
     - sum_rejection row at every corner, on the extracted normalizer and attenuators
   * - R19
     - The sum term and wake-up trade through the gate capacitance of the 20 nA gate node.
       No equal MA and MB size keeps 20% margin on both rows.
     - serious
     - Sweep of MA and MB sizes recorded in the design notes. MA 1400/0.5 and MB 700/0.5
       give 0.389% FS and 40.4 us at the worst corners on the schematic. Extracted, wake-up
       is 43.2 us at ff_hot (CI run of 2026-12-22).
     - sum_rejection and wakeup rows at every corner, extracted
   * - R20
     - The sa follower had about 5 degrees of phase margin and rang at 10 MHz.
     - fatal
     - A 2 pF MIM Miller capacitor (two plates) with a 200 kohm res_high_po nulling
       resistor across the pass device. 77.9 to 78.6 degrees at the worst case of every
       corner with the extracted normalizer and attenuators (tia_loop, 2026-12-22).
     - sa_follower_phase_margin row at every corner, extracted
   * - R21
     - The loop devices' n-wells load sa and sb, and the schematic had no estimate of them.
     - serious
     - Well estimates of 1.02 pF on sa and 0.66 pF on itail were in the schematic for R19
       and R20. The drawn normalizer now carries its own extracted wells instead (576 fF
       of sa's 1.6 pF of wiring is to avss, mostly wells).
     - wakeup and sa_follower_phase_margin rows, extracted
   * - R22
     - The loop devices are pfet_01v8_hvt where the specification names pfet_01v8, which
       gives 1.07, 1.50 and 0.82% FS of sum change at the landed size.
     - note
     - Kept, with its reason, in the design notes. The hvt device is the same 1.8 V PMOS
       in its own n-well tied to its source.
     - sum_rejection row
   * - R23
     - The amplifier's margin was shown with the host's 2 pF connected only.
     - note
     - None needed. tia_loop reports both states (74.4 and 83.3 degrees at tt, extracted
       normalizer and attenuators), and the frame bench switches the host capacitor with
       sample.
     - tia_phase_margin row (worst of both states)

Review of the landing that met the specification
------------------------------------------------

The landed project was cloned alone, its CI run, and the extracted core run again with
private decks. These cases were found, and each is now covered as the last column says.
Figures are from the clean-clone CI run of 2026-12-23 at 06:21 UTC, with all four
analog blocks extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Every x bench held I1 = I2 and I3 = I4, so y was always 0 and the cross term from
       mismatch was never measured. On the grid I_i = S/4 (1 +- x +- y) at tt with 30
       seeds, x moved by up to 0.23% FS as y went from 0 to 0.4.
     - serious
     - The gaze_plane bench walks x and y from -0.4 to +0.4 in steps of 0.1 on the
       extracted core. Error after x's own line: 0.274% FS worst of 30 at tt,
       0.003 to 0.019% FS at the three corners without mismatch. The datasheet gives the
       five-point affine calibration that removes the cross term.
     - gaze_plane_mismatch (at most 0.8% FS) and gaze_plane (at most 0.4% FS) rows
   * - R30
     - With every input dark for a frame (a blink) the held sample reads the value of a
       straight-ahead gaze, so the host cannot tell a blink from a gaze at the centre.
     - serious
     - The datasheet states what out reads with every input dark (0.9008 V at tt,
       ``make blink``) and that the host must find blinks another way until a light flag
       exists. The frame after a blink reads as before it.
     - ``make blink`` (design record); a row once the light flag exists
   * - R31
     - The documents said the bias and the amplifier were simulated with estimated wire
       loads, but their schematics carried none. The only estimates were 100 fF on vcasn and
       30 fF on sum in demtra_core.
     - minor
     - Both blocks are drawn and every bench simulates them extracted. The two estimates in
       demtra_core stay, since they stand for the wiring between blocks, which no drawn
       block carries.
     - tia_phase_margin, wakeup and bias_startup rows on the extracted blocks
   * - R32
     - The quadratic figure behind side_balance, the pick of the slowest wake-up case, and
       the worst-of and crossover arithmetic of tia_loop had no test. A failed meas in
       tia_loop would have carried the last case's margin into the next.
     - minor
     - Moved into scripts/model_fit.tcl, scripts/loop.tcl and scripts/tia_loop.tcl with
       tcltest cases (known answers, unequal cases in both orders, missing and garbled
       input). The printed figures did not change.
     - tests/ (``make test``)
   * - R33
     - The powerdown bench held power_on low from the start, so it measured a circuit that
       had never run. After a frame the current falls for about a millisecond.
     - minor
     - The bench runs a frame's worth of power_on, powers down and averages the last 0.5 ms
       of the 2 ms frame: 0.109 / 0.090 / 0.160 nA at tt / ss_cold / ff_hot.
     - powerdown_current row

Review of the plan for the second axis
--------------------------------------

The plan for y on the shared denominator was read before the pairing switches were added.
These cases were found, and each is now covered as the last column says. Figures are from
the clean-clone CI run named in the README, with all four analog blocks extracted, unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - An axis-settle row at the wakeup bench's lowest currents times nothing, since at
       (2, 2, 2, 2) uA x = y = 0 and out never moves. The slowest case is the smallest pair
       current after the edge.
     - serious
     - The axis_settle bench times (2, 20, 20, 2), (20, 2, 2, 20) and (2, 20, 2, 2) uA.
       It first found 12.7 to 14.7 us on the schematic, so the MB drains were cascoded and
       Cf brought to 0.50 pF (design notes, Axis settle). AXIS_SETTLE is 11 clocks, from
       the worst case with 20% margin, and the model's axis lag is fitted on the slowest
       case.
     - axis_settle row (at most 10 us) at every corner; model_y_agreement row
   * - R25
     - One calibration for both axes fails under mismatch, because MB2 and MB4 change
       sides, so the x and y offsets differ.
     - serious
     - The host calibrates each axis on its own. The gaze_plane bench prints both offsets
       and their difference for each of the 30 seeds.
     - gaze_plane bench, figure offset_difference_pct_fs, 30 seeds at tt
   * - R26
     - A cross-axis sweep of x at y = 0 with I1 = I2 and I3 = I4 cannot fail, since in the
       y phase each pair sees equal gates. A swapped sign or a diagonal pairing also reads
       flat.
     - serious
     - linearity_y sweeps y with I1 = I4 and I2 = I3 and compares its gain with x's in
       the same deck, and the gaze_plane grid runs in both phases with 30 seeds. The
       planted fault mb4_y_switch (MB4's y switch on the wrong fold mirror) is caught by
       the gain row.
     - nonlinearity_y, y_gain_match, gaze_plane_y and gaze_plane_y_mismatch rows
   * - R27
     - Frames 1 and 3 of the frame bench have y = 0, so a y sample there proves nothing,
       and a two-axis third frame would end after the bench's stop.
     - minor
     - The unequal-pairs frame (19, 2, 5, 16 uA, x = 0, y = +0.667) is the two-axis
       frame, and the third tick waits for it. The function and host_kick rows take all
       four holds.
     - function, function_typical and host_kick rows; CI wall time in the README
   * - R28
     - The host holds x and y AXIS_SETTLE + 4 clocks apart, and has AXIS_SETTLE + 1 clocks
       between the x hold and the y sample to move x off a single sampling capacitor.
     - minor
     - The pin table states the window. The frame bench's host has one 2 pF capacitor per
       axis, steered by axis.
     - frame bench

Converter plan and the second-axis landing
------------------------------------------

The plan for the on-chip converter and the dark flag was read against the specification and
the kit before any converter circuit was drawn up (R34 to R38), and the landed second axis was
read again with its CI results (R39 to R46). The fixes were built with the converter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Only the 63 units of the MSB array sampled out while the LSB side sat at avss, so
       mid-scale converted to 1984 and code 4095 fell at 1.371 V.
     - serious
     - The LSB array and its terminating unit sample out as well. The LSB top node is reset
       to vr while the array is parked and floats while tracking, so 64 units' worth of
       charge is sampled while out sees about 64 units, not 127 (design notes, Converter
       array).
     - adc_linearity, adc_range_low, adc_range_high and code_error rows; adc_dnl
   * - R35
     - The MSB trial draws up to 1.25 pC from vr, which must be back within 55 uV some
       480 ns later. A decoupling capacitor cannot hold that passively and would take more
       current to settle actively than the budget has.
     - serious
     - vr has no decoupling capacitor. demtra_refbuf drives the array directly with at least
       5 uA at tt, and its loop is shown with the array as its load.
     - refbuf_phase_margin, refbuf_settle, refbuf_current and adc_vr_error rows;
       frame_current_converting
   * - R36
     - A converter bench of 33 levels and converting frames at today's tick spacing would take
       CI past 30 minutes, and the third tick of the frame bench would fall while busy.
     - serious
     - adc_linearity converts 12 levels placed about the major carries and near both ends.
       The frame bench was re-timed to ticks 99 us apart after the converting frame.
     - adc_linearity bench; CI wall time in the README
   * - R37
     - The y sample started on the clock that reads the last x bit, so the array still held
       the x code and kicked out by up to 2.5 pC.
     - minor
     - One parking clock on vr before the y sample (y sample at clocks 67 to 70).
     - host_kick row, which takes the converting frames and (2, 2, 2, 20) uA; logic bench
   * - R38
     - 64 units of 30 fF exceed 2 pF at ss_cold before switches, and two counts in the plan
       were off.
     - minor
     - The unit is 21.1 fF at tt and 25.0 fF at ss_cold (3.1 um square), so 64 units with
       their switches load out with 1.51 pF at tt and 1.76 pF at ss_cold (a deck of the
       array alone on its schematic, 2026-12-23, not in CI).
     - tia_phase_margin_array row; adc_weights rows
   * - R39
     - Without mismatch the y rows repeat the x rows, since the circuit is symmetric under the
       pairing, so they can only catch wiring slips.
     - serious
     - The nominal y rows say that they check the wiring. The y gain is compared with the x
       gain in each of the 30 gaze-plane samples at tt.
     - y_gain_match_mismatch row
   * - R40
     - pair_balance reads 0.0993% of Ik at ss_cold against 0.1.
     - serious
     - Left for the converter's corners work, with the normalizer as it is.
     - signoff/pending
   * - R41
     - The loop script never checked the phase at low frequency, so a loop probed with the
       wrong sign would read a margin of about 260 degrees and pass.
     - serious
     - scripts/loop.tcl refuses a table whose lowest-frequency phase is more than 45 degrees
       from 0.
     - tests loop-margin-5 and loop-margin-6
   * - R42
     - Two locked texts did not name every case that their figures take.
     - minor
     - The lock now names every case, and the project's copy was taken again.
     - ``signoff lock``
   * - R43
     - Several comments and pages no longer held: the amplifier's unit counts, the axis
       settle time in a deck comment, the normalizer's wiring table, the blink figures and
       a headroom table without its run.
     - minor
     - Each was restated with the run that made it.
     - reading
   * - R44
     - The settling search had no test of a record that leaves the band after entering it,
       and the sequencer bench took AXIS_SETTLE from the RTL, so a wrong value passed.
     - minor
     - A test with an overshoot of known last exit. The sequencer bench pins AXIS_SETTLE at
       11 clocks and fails on a difference with the RTL.
     - test fit-settle-overshoot; sequencer_bench row
   * - R45
     - The gaze-plane grid stopped at +-0.4 on each axis.
     - minor
     - The grid is the diamond abs(x) + abs(y) <= 0.8 in steps of 0.2 (41 points), so each
       axis reaches +-0.8 and no input is under 2.1 uA.
     - gaze_plane rows, x and y, nominal and 30 seeds
   * - R46
     - The largest step that the inputs allow, (2, 2, 2, 20) uA, was not an axis-settle case
       and settles 0.1 us later than the slowest case that was.
     - note
     - The axis_settle bench takes (2, 2, 2, 20) uA as its fourth case.
     - axis_settle row
   * - R47
     - The documents said that start-up calibration removes the gain's drift; the gain is
       proportional to absolute temperature, so a calibration holds only at its own
       temperature.
     - minor
     - The datasheet tells the host to calibrate again when the temperature moves.
     - reading
