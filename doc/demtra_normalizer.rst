demtra_normalizer
=================

The normalizer divides the four attenuated photocurrents (20 to 200 nA) by their sum. Four
diode-connected input devices (MA1 to MA4) share the source node sa, which a flipped voltage
follower holds below avdd, and four output devices (MB1 to MB4) share sb (the itail port), fed by
the tail current. Each MB drains through a PMOS cascode (20/0.5, gate on avss) and then a
pairing switch. With axis low MB1 and MB2 drain into d12 and MB3 and MB4 into d34 (x), and
with axis high MB1 and MB4 drain into d12 and MB2 and MB3 into d34 (y). Two cascoded NMOS
fold mirrors and a cascoded PMOS mirror turn the two pair currents into I34 - I12 at the sum
port. The loop devices are pfet_01v8_hvt, each in its own n-well tied to its source. MA is
1400/0.5 (28 fingers) and MB 700/0.5 (14 fingers). The follower is compensated by 2 pF of MIM
from follower_drain to an internal node (zero), which a 200 um res_high_po_0p35 (about 200 kohm)
ties to sa.

.. image:: demtra_normalizer.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - Description
   * - g1 to g4
     - metal 2, gate tracks above the loop array
     - input nodes, sunk by the attenuators
   * - itail
     - metal 2, channel under the loop array
     - sb, tail current from demtra_bias
   * - inorm
     - metal 2, bottom channel
     - reference current from demtra_bias (210 nA)
   * - sum
     - metal 2, bottom channel
     - output current into the amplifier's summing node
   * - follower_drain
     - metal 2, bottom channel
     - drain of the follower's sense device and top plate of the MIM, joined to follower_gate
       in demtra_core
   * - follower_gate
     - metal 2, channel under the loop array
     - gate of the follower's pass device
   * - power_on_b
     - metal 2, bottom channel
     - header gate, low when powered
   * - power_on
     - metal 2, channel under the loop array
     - not used inside the block
   * - wake
     - metal 2, gate tracks
     - gate pull-downs
   * - wake_b
     - metal 2, channel under the loop array
     - sb to sa short during wake-up
   * - axis, axis_b
     - metal 2, top tracks of the channel under the loop array
     - pairing switch gates, high axis for the y pairing
   * - avdd
     - metal 2, channel under the loop array
     - supply
   * - avss
     - metal 2, bottom channel
     - ground and substrate

Each label sits at the left end of its track, 3.6 um inside the left edge of the cell, which
the nulling resistor sets.

Layout
------

``make layout`` runs ``layout/demtra_normalizer.tcl`` in Magic and writes
``build/layout/demtra_normalizer.gds``. Every device comes from the PDK's Magic generator with
its own guard ring, and the wiring is painted.

- The loop array is one row of 16 halves with fingers of 50 um by 0.5 um. An MA half has
  14 fingers and an MB half 7. Every pair is placed MA MB MB MA, with the right two halves
  mirrored, so MA_i and MB_i share one centroid. Each half has its own n-well and tap ring,
  tied to sa (MA) or itail (MB) on metal 2.
- Inside the array, four metal 2 buses (sa, itail, d12, d34) run across the fingers. MA ties
  its drain strips to the gate bar on metal 1, and each gate bar goes up on metal 1 to its
  gate track.
- The compensation capacitor is drawn as two 22.3 um plates side by side (nx = 2), over the
  middle of the array, where there is no metal 3. The PDK's generator stops at 30 um, so one
  31.6 um plate cannot be drawn, and the schematic has the two plates (2.023 pF in all
  against 2.021 pF for one 31.6 um plate). Metal 4 bars above and below the pair join the top plates
  (follower_drain) and the bottom plates (zero) and run out to the spine.
- The nulling resistor is one straight strip of 200 um along the bottom of the cell, with zero
  at its left end and sa at its right end, just beyond the spine.
- The pull-downs (xwp, xwn) sit above the gate tracks, each pair over its own loop pair.
- Under the array are a row of PMOS (header, follower, cascode biases and the I34 mirror) and
  a row of NMOS (reference, sinks, cascode bias and both fold mirrors). The I34 mirror and its
  cascodes are drawn as units of two 25 um fingers, interdigitated xq1 xq2 xq1 xq2 xq1 xq2.
  Each fold mirror device (nf = 2 in the schematic) is drawn as two single-finger units, of
  2/1 um for the cascodes and 4/4 um for the mirror devices, and each mirror is placed
  A B B A: xf1c xf2c xf2c xf1c, then xf1 xf2 xf2 xf1, and the same for xf3 and xf4. The
  mirror devices are 8/4 um rather than 4/2 um to lower their 1/f noise (design notes,
  demtra_tia).
- Each row takes its pins on metal 3 straight to its own channel of metal 2 tracks. Nets that
  reach more than one channel, leave the array on a bus or come from the capacitor join on a
  metal 3 spine at the right edge.

The pairing switches (nfet_01v8, 1/0.15 um) sit at the right end of the NMOS row, beyond
the fold mirrors, and the four cascodes at the right end of the PMOS row, each in its own
n-well on itail, so the loop array and the mirrors are placed as before. Each MB drain has
its own bus from the array, and the four run alike to the spine (175 to 190 fF each,
extracted). At minimum length the two strips of a row device are too close for stacked
vias, so each strip's via moves outward on metal 2.

The cell is 205.7 um by 150.7 um (31,008 um2).

The loop device size and the compensation are variables at the top of the script:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Meaning
   * - ma_width, ma_fingers
     - 1400, 28
     - total W (um) and fingers of each MA device
   * - mb_width, mb_fingers
     - 700, 14
     - total W (um) and fingers of each MB device
   * - loop_length
     - 0.5
     - L of the loop devices (um)
   * - follower_cap
     - 22.3
     - side of each of the two MIM plates (um)
   * - follower_res
     - 200
     - length of the nulling resistor (um)

Each device is drawn as two halves, so both finger counts must be even, and MA and MB must have
the same finger width. A change of size must be made in the schematic too.

Extracted wiring capacitance (capacitance only, device capacitance not included), from
``signoff extract signoff/demtra_normalizer.toml demtra_normalizer`` on the layout with the
MB cascodes and pairing switches, run on 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - sa
     - 1625
     - 578 to avss, 229 or 230 to each of g1 to g4, 36 to itail
   * - itail (sb)
     - 939
     - 367 to avss, 90 to 95 to each of mbc1 to mbc4, 36 to sa
   * - g1, g2, g3, g4
     - 297, 320, 328, 324
     - 229 or 230 to sa, 31 or 32 to itail, 27 or 28 to their own MB drain, up to 11 to zero
   * - mbc1 to mbc4 (MB drains)
     - 181, 183, 178, 175
     - 90 to 95 to itail, 27 or 28 to its own gate node, 16 or 17 to each neighbouring MB drain
   * - mbd1 to mbd4 (cascode drains)
     - 80, 84, 81, 79
     - 29 to each neighbouring cascode drain, 9 to 21 to avss
   * - d12, d34
     - 60, 65
     - 20 to avss, 20 or 28 to the nodes under the fold cascodes (f1 and f2, or f3 and f4)
   * - follower_drain
     - 185
     - 98 to zero, 26 to vb, 18 to sa, 16 to avss
   * - zero
     - 208
     - 98 to follower_drain, 25 to sa, 20 to avss, 18 to itail

Most of the capacitance of sa and itail to avss is the n-wells of the loop devices. The
coupling from each gate node to sa comes from the 50 um metal 1 drain and source strips of
MA, which lie side by side. The 98 fF from follower_drain to zero is the metal 4 bars over the
bottom plates, in parallel with the MIM.

Verification
------------

``signoff run signoff/demtra_normalizer.toml`` checks DRC (the KLayout deck and Magic's full
rules), LVS and one row on the extracted block. The bench (``benches/pair_balance.sp``) feeds
two copies of the block by DC operating point, one with 190, 20, 50 and 160 nA into g1 to g4 and
one with 105 nA into every input, so x = 0 in both. Each copy has a 210 nA tail and a 210 nA
reference from bench sources, and sum is held at 0.9 V as the amplifier would hold it. The row
is the difference of the two output currents over the tail current (the output at x = 1).

The row is given in % of Ik, which is half of full scale, so its 0.1% is 0.05% FS. That is the
share of the nonlinearity budget held by the loop law. An output gate tied to the other input
of its pair moves the figure far beyond it.

DRC is clean in both decks and LVS matches. The row is met at every corner:

.. list-table:: pair_balance (% of Ik), clean-clone CI run of 2026-12-23 at 08:03 UTC (extracted) and ``signoff sim --schematic`` of the analog configuration on the same commit
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
     - sa (V)
   * - tt
     - 0.035
     - 0.035
     - 1.507
   * - ss_cold
     - 0.035
     - 0.035
     - 1.349
   * - ff_hot
     - 0.038
     - 0.038
     - 1.674

MB is half the width of MA, so the tail (210 nA) is half the input sum at 42 uA and MB_i runs
at the current density of MA_i. With a 420 nA tail MB ran at twice that density, the division
rested on the exponential law alone, and the row read 0.159 to 0.243% of Ik on the layout and
the schematic alike.

The whole circuit with the extracted normalizer and attenuators is judged in the models
configuration, and its figures are in the README's results table.
