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
- The first cut uses hvt 700/0.5 (350 um2, 14 fingers), the smallest size that meets the row
  at tt. The whole circuit adds about 0.04% FS to the loop-alone figure (the fold mirrors and
  the attenuators), so it misses at ss_cold on the schematic (0.520% FS, see below).
- 1400/0.5 keeps about 20% margin at every corner in the loop alone, at twice the gate
  capacitance. Its cost in wake-up time must be weighed before it is taken.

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

sa follower without compensation (open)
   The follower that holds sa below avdd has about 50 to 57 dB of loop gain, a crossover of
   9 to 14 MHz and 2 to 11 degrees of margin (tia_loop bench, all five input cases, every
   corner). sa carries the sources and wells of the four MA devices, so the loop has two
   low poles. It must be compensated before the block is drawn.

Sum term at ss_cold (open)
   The sum_scale bench gives 0.520% FS at ss_cold against 0.5 (0.393 at tt, 0.319 at
   ff_hot) with hvt 700/0.5 loop devices. The gain rises by about 2.7% from 14 to 56 uA.
   Wider devices fix it, as the table shows, but slow the lowest-current gate node.
