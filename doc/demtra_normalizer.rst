demtra_normalizer
=================

The normalizer divides the four attenuated photocurrents (20 to 200 nA) by their sum. Four
diode-connected input devices (MA1 to MA4) share the source node sa, which a flipped voltage
follower holds below avdd, and four output devices (MB1 to MB4) share sb (the itail port), fed by
the tail current. MB1 and MB2 drain into d12 and MB3 and MB4 into d34, and two cascoded NMOS
fold mirrors and a cascoded PMOS mirror turn the two pair currents into I34 - I12 at the sum
port. The loop devices are pfet_01v8_hvt, each in its own n-well tied to its source.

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
     - drain of the follower's sense device, joined to follower_gate in demtra_core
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
   * - avdd
     - metal 2, channel under the loop array
     - supply
   * - avss
     - metal 2, bottom channel
     - ground and substrate

Each label sits at the left end of its track, at the left edge of the cell.

Layout
------

``make layout`` runs ``layout/demtra_normalizer.tcl`` in Magic and writes
``build/layout/demtra_normalizer.gds``. Every device comes from the PDK's Magic generator with
its own guard ring, and the wiring is painted.

- The loop array is one row of 16 halves, each of 7 fingers of 50 um by 0.5 um. Every pair is
  placed MA MB MB MA, with the right two halves mirrored, so MA_i and MB_i share one centroid.
  Each half has its own n-well and tap ring, tied to sa (MA) or itail (MB) on metal 2.
- Inside the array, four metal 2 buses (sa, itail, d12, d34) run across the fingers. MA ties
  its drain strips to the gate bar on metal 1, and each gate bar goes up on metal 1 to its
  gate track.
- The pull-downs (xwp, xwn) sit above the gate tracks, each pair over its own loop pair.
- Under the array are a row of PMOS (header, follower, cascode biases and the I34 mirror) and
  a row of NMOS (reference, sinks, cascode bias and both fold mirrors). The I34 mirror and its
  cascodes are drawn as units of two 25 um fingers, interdigitated xq1 xq2 xq1 xq2 xq1 xq2.
  The fold mirror devices are single fingers in the schematic, so they are placed side by side
  in mirror order (xf1c xf1 xf2 xf2c) rather than interdigitated.
- Each row takes its pins on metal 3 straight to its own channel of metal 2 tracks. Nets that
  reach more than one channel, or leave the array on a bus, join on a metal 3 spine at the
  right edge.

The cell is 150.9 um by 133.1 um (20,074 um2).

The loop device size and the follower capacitor are variables at the top of the script:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Meaning
   * - loop_width
     - 700
     - total W of each MA and MB device (um)
   * - loop_fingers
     - 14
     - fingers of each device, drawn as two halves, so it must be even
   * - loop_length
     - 0.5
     - L of the loop devices (um)
   * - follower_cap
     - 0
     - side of a square cap_mim_m3_1 (um), 0 for none
   * - follower_cap_nets
     - follower_drain vint
     - its top and bottom plate nets

A change of size must be made in the schematic too. The script was also checked at 1400/0.5
with 28 fingers, at 1400/0.35 with 28 fingers and with a 10 um by 10 um capacitor (on
follower_drain to vint and on sa to follower_gate): each passed DRC and LVS against a schematic
changed to match.

Extracted wiring capacitance (``signoff extract``, capacitance only, device capacitance not
included):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - sa
     - 870
     - 345 to avss, 115 to each of g1 to g4
   * - itail (sb)
     - 850
     - 335 to avss, 177 to d12, 172 to d34
   * - g1, g2, g3, g4
     - 178, 184, 190, 196
     - 115 to sa, 30 to itail, 26 to d12 or d34
   * - follower_drain
     - 60
     -

Most of the capacitance of sa and itail to avss is the eight n-wells on each node (3,000 um2
at 0.12 fF/um2).

The coupling from each gate node to sa comes from the 50 um metal 1 drain and source strips of
MA, which lie side by side.

Verification
------------

``signoff run signoff/demtra_normalizer.toml`` checks DRC (the KLayout deck and Magic's full
rules), LVS and one row on the extracted block. The bench (``benches/pair_balance.sp``) feeds
two copies of the block by DC operating point, one with 190, 20, 50 and 160 nA into g1 to g4 and
one with 105 nA into every input, so x = 0 in both. Each copy has a 420 nA tail and a 210 nA
reference from bench sources, and sum is held at 0.9 V as the amplifier would hold it. The row
is the difference of the two output currents over the tail current (the output at x = 1).

The row allows 0.1% FS, the share of the nonlinearity budget held by the loop law. An output
gate tied to the other input of its pair moves the figure far beyond it. On the schematic at tt,
MB1 on g2 gives 67% FS, MB2 on g1 gives 29% FS and MB3 on g4 gives 21% FS.

.. list-table:: pair_balance (% FS)
   :header-rows: 1

   * - Corner
     - Layout
     - Schematic
     - sa (V)
   * - tt
     - 0.0348
     - 0.0349
     - 1.507
   * - ss_cold
     - 0.0371
     - 0.0371
     - 1.349
   * - ff_hot
     - 0.0358
     - 0.0359
     - 1.674

Outside CI we also ran the bench on the layout at the crossings of the ranges: ss at 1.62 V and
50 C, ss at 1.98 V at 0 C and 50 C, ff at 1.62 V at 0 C and 50 C, and tt at 0 C and 50 C. The
figure stays between 0.027 and 0.041% FS. The block has no resistor, so the passives corner
changes only the wiring capacitance, which a DC operating point does not see.

The row is not run with mismatch. The two copies draw their own mismatch, so the difference
then holds the full output offset of each copy (sigma 2.7% FS over 30 samples at tt), which
calibration removes.

We also ran four benches of the models configuration at tt with the extracted normalizer in
place of its schematic (attenuators, bias and amplifier still schematic):

.. list-table:: models benches at tt, extracted normalizer against its schematic
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - sum_scale.change_pct_fs
     - 0.390
     - 0.393
   * - wakeup.settle_us
     - 29.6
     - 28.1
   * - linearity.inl_pct_fs, stretch row
     - 0.046
     - 0.046
   * - linearity.inl_pct_fs, worst of 30 mismatch samples
     - 0.416
     - 0.313
   * - tia_loop.phase_margin_deg
     - 77.7
     - (not recorded)
   * - tia_loop.follower_phase_margin_deg
     - 34.5
     - 2.5

The extracted block is simulated finger by finger, so its mismatch samples are other draws than
the schematic's, and the two worst cases are not a like-for-like comparison.

The follower's margin with the extracted block is 35.5 degrees at ss_cold and 33.6 degrees at
ff_hot, still under the 45 degrees of its row. Most of the rise comes from the 60 fF of wiring
on follower_drain, the follower's high-impedance node. On the schematic at tt, 60 fF to avss on
follower_drain alone gives 24.5 degrees, while 345 fF on sa and 335 fF on sb alone (the wells)
give -6.4 degrees.
