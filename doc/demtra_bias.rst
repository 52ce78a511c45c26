demtra_bias
===========

The bias is a beta multiplier in weak inversion. The NMOS pair xmn1a and xmn2a has a ratio
K = 8 and shares the substrate, and Rb (xrb1 to xrb4) sits in the source of xmn2a, so
Iref = UT ln K / Rb. Each side has a self-cascode of the same ratio (xmn1b, xmn2b), so px
tracks nx and the DIBL of the pair cancels. A PMOS mirror on pg, with a self-cascode on every
unit, closes the loop and hands out 1:1 copies: itail to the normalizer's tail, inorm to its
reference diode, itia to the amplifier, and vcasn through a long NMOS diode for the
attenuators' cascodes. Iref is 210 nA at tt.

power_on low opens every branch. xmd1 and xmd2 pull pg to avdd and ng to avss, xmc3 opens the
vcasn diode and xmc4 pulls vcasn to avdd. The start-up injector (xms8) pulls pg down while
the loop is dead. Its gate st is raised through xms1 (gated by power_on_b) and four long
PMOS (xms2 to xms5) whose gates sit on ng, and xms6, a copy of the unit device, pulls st down
again once the loop carries current.

.. image:: demtra_bias.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - Description
   * - avdd
     - metal 2, top channel
     - supply, and the body of every PMOS
   * - avss
     - metal 2, channel under the NMOS row
     - ground and substrate
   * - power_on
     - metal 2, channel over the small row
     - vcasn switch and power-down pull-ups, high when powered
   * - power_on_b
     - metal 2, channel over the small row
     - start-up enable and power-down pull-downs, low when powered
   * - itail
     - metal 2, top channel
     - 210 nA sourced into the normalizer's tail (sb)
   * - inorm
     - metal 2, top channel
     - 210 nA sourced into the normalizer's reference diode
   * - itia
     - metal 2, top channel
     - 210 nA sourced into the amplifier's bias diode
   * - vcasn
     - metal 2, top channel
     - attenuator cascode gate, about 0.8 V

Each label sits at the left end of its track, on the left edge of the cell.

Devices
-------

The sizes are those of the schematic (cells/demtra_bias.spice), which meet the rows as they
were set. W is the total width and "fingers" the schematic's nf.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Drawn as
     - Reason
   * - xmn1a
     - 10/2, 2
     - one unit of two 5 um fingers, centre of its row
     - weak inversion at 210 nA
   * - xmn2a
     - 80/2, 8
     - eight single-finger units, four on each side of xmn1a
     - K = 8
   * - xmn1b
     - 20/0.5, 2
     - one unit of two 10 um fingers, centre of its row
     - self-cascode at 8 times the unit's W/L, holds nx near 0.1 V
   * - xmn2b
     - 160/0.5, 8
     - eight single-finger units, four on each side of xmn1b
     - same ratio as the pair
   * - xrb1 to xrb4
     - res_high_po_0p35, l = 84.1 each
     - four strips in series between two dummy strips
     - Rb, set by simulation for 210 nA at tt
   * - xmp1a, xmp2a, xmt1a, xmo1a, xmo2a, xmc1
     - 25/2, 2 each
     - single 12.5 um fingers in mirror order
     - 1:1 mirror units on pg
   * - xmp1b, xmp2b, xmt1b, xmo1b, xmo2b
     - 100/1, 4 each
     - two units of two 25 um fingers, drain inside
     - self-cascodes, the unit sits about 0.1 V below avdd and the copies stay flat down to
       0.18 V of V_SD
   * - xmc2
     - 0.5/18
     - single finger
     - vcasn diode in strong inversion, 0.8 V at Iref
   * - xmc3, xmc4
     - 2/0.5, 1/0.5
     - single fingers
     - series switch of the vcasn diode, and its pull-up in power-down
   * - xms1
     - 1/0.5
     - single finger
     - start-up enable
   * - xms2 to xms5
     - 0.5/20 each
     - single fingers
     - weak pull-up of st, throttled by ng
   * - xms6
     - 10/2, 2
     - two 5 um fingers
     - copy of the unit, outruns the pull-up once the loop runs
   * - xms7, xms8
     - 1/0.5, 0.5/4
     - single fingers
     - st clear in power-down, and the injector of a few uA
   * - xmd1, xmd2
     - 1/0.5 each
     - single fingers
     - pg to avdd and ng to avss in power-down

Drawing the cell changed only the junction areas of the schematic, to those of the fingers
as drawn (single fingers for xmn2a, xmn2b and the mirror units, drain inside for the
cascodes).

Layout
------

``make layout`` runs ``layout/demtra_bias.tcl`` in Magic and writes
``build/layout/demtra_bias.gds``. Every device comes from the PDK's Magic generator with its
own guard ring, and the wiring is painted, in the manner of demtra_normalizer.

- The top row holds the PMOS mirror. The six units on pg are split into single fingers and
  placed xmc1 xmo2a xmo1a xmt1a xmp2a xmp1a, then the same in reverse, so every unit has its
  centroid at the middle of the row and the loop pair sits in the centre. A dummy finger of
  the same size closes each end. The five cascodes follow in the same mirror order, as units
  of two fingers, between two dummy units.
- The second row holds the beta pair, xmn2a xmn2a xmn2a xmn2a xmn1a xmn2a xmn2a xmn2a xmn2a
  with a dummy at each end, and beside it the self-cascodes in the same pattern. The unit
  device lies at the centroid of its eight partners.
- The third row holds the start-up, power-down and vcasn devices, PMOS on the left and NMOS
  on the right.
- Rb lies along the bottom as six strips of res_high_po_0p35 in one guard ring. The four inner
  strips are joined in series by first-metal jumpers at alternate ends, and the two outer
  strips are dummies with both ends on avss. The jumpers carry the labels rb1 to rb3, so the
  extracted netlist keeps the schematic's names for the series nodes.
- Every dummy transistor has gate, drain, source and body on its rail, so LVS drops it and the
  schematic has none.
- Each row takes its pins on metal 3 straight to its own channel of metal 2 tracks, and nets
  that reach more than one channel (avdd, avss, ng, pg, rs, vcasn) join on a metal 3 spine at
  the right edge.
- avdd takes the track nearest the row in the channels of the PMOS row and the small row, so
  its many risers cross no other track. In the small row's channel and on the spine, ng lies
  next to avss and away from pg and avdd. Both keep a fast supply ramp from coupling into ng
  (see Verification).

The cell is 166.2 um by 102.7 um (17,063 um2).

Extracted wiring capacitance (``signoff run signoff/demtra_bias.toml``, capacitance only,
device capacitance not included):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - pg
     - 312
     - 68 to avdd, 40 to px, 39 to avss, 28 to pgx, 24 to ng
   * - ng
     - 247
     - 86 to avss, 41 to avdd, 27 to px, 24 to pg, 17 to ngx
   * - px
     - 118
     - 40 to pg, 31 to avss, 27 to ng, 20 to rs
   * - rs
     - 79
     - 42 to avss, 20 to px, 10 to ng
   * - vcasn
     - 81
     - 19 to avss, 18 to avdd, 13 to ng, 11 to vcs
   * - itail, inorm, itia
     - 39, 36, 40
     - about 4 to avdd, 8 to 9 to each neighbouring track, 6 to pg

The gates on pg (about 800 um2) and on ng (about 330 um2) hold far more capacitance than the
wiring, but the couplings of ng to avdd and to pg matter at start-up (see Verification).

Verification
------------

``signoff run signoff/demtra_bias.toml`` checks DRC (the KLayout deck and Magic's full rules),
LVS and one row on the extracted block. DRC is clean in both decks and LVS matches uniquely.
The bench (``benches/startup.sp``) runs three copies of the block, with power_on driven
through kit inverters: a power_on edge at a steady supply, and 10 us and 1 ms supply ramps with
power_on high. Each copy sources itail into a 0.25 V drop from avdd, inorm and itia into NMOS
diodes, and vcasn into about 1 pF of cascode gates. The figure is the time from the power_on
edge, or from the moment the ramp reaches 1.62 V, to the last exit of itail from 1% of its
final value, worst of the three cases. The 1 ms ramp reads 0 because the
bias has settled before the supply reaches 1.62 V.

The run of 2026-12-23 ended in SIGNOFF PASS. The row allows 25 us.

.. list-table:: bias_startup (us), ``signoff run`` (extracted) and ``signoff sim --schematic`` of the analog configuration, 2026-12-23
   :header-rows: 1

   * - Corner
     - Edge, extracted
     - 10 us ramp, extracted
     - Worst, extracted
     - Worst, schematic
     - Iref, extracted (nA)
   * - tt
     - 6.67
     - 8.84
     - 8.84
     - 6.04
     - 210.0
   * - ss_cold
     - 7.86
     - 10.86
     - 10.86
     - 6.89
     - 177.2
   * - ff_hot
     - 5.65
     - 7.56
     - 7.56
     - 5.48
     - 252.1

Iref is the same on the layout and the schematic within 0.1%. The start-up after a fast ramp
is slower on the layout, because the ramp couples into ng of the dead loop (41 fF to avdd and
24 fF to pg). At the end of the 10 us ramp at ss_cold, ng sits at 0.39 V on the layout
against 0.34 V on the schematic, xms6 holds st down for longer, and the injector acts later.
The track order described above brought this case down from 13.18 us in the first drawing.

Outside CI, the same bench on the extracted block at the crossings of design/crossings.toml
(``signoff sim design/crossings.toml startup``, 2026-12-23) gave 9.1 to 10.1 us:

.. list-table:: bias_startup at the crossings (us), extracted
   :header-rows: 1

   * - Crossing
     - Worst
     - Iref (nA)
   * - ss, 1.62 V, 50 C
     - 10.12
     - 229.9
   * - ff, 1.62 V, 0 C
     - 10.11
     - 186.5
   * - ff, 1.62 V, 50 C
     - 9.18
     - 211.8
   * - ss, 1.62 V, 0 C, low passives
     - 9.30
     - 239.4
   * - ff, 1.98 V, 50 C, high passives
     - 9.05
     - 186.8

With the block's [[cell]] entry in the models configuration, every bench there simulates the
extracted bias. Single runs of ``signoff sim signoff/demtra.toml`` on 2026-12-23, with the
mirrors, the normalizer and the bias extracted and the amplifier from its schematic, gave:

.. list-table:: Whole core with the extracted bias
   :header-rows: 1

   * - Bench and corner
     - Extracted bias
     - Schematic bias (CI run of 2026-12-23)
   * - startup, tt (us)
     - 8.84
     - 6.07
   * - wakeup, tt (us)
     - 40.24
     - 40.2
   * - wakeup, ss_cold (us)
     - 36.18
     - 35.8
   * - wakeup, ff_hot (us)
     - 43.25
     - 43.2
   * - powerdown, tt (nA)
     - 0.077
     - 0.044
   * - powerdown, ss_cold (nA)
     - 0.060
     - 0.230
   * - powerdown, ff_hot (nA)
     - 0.127
     - 0.089

The power-down figures stay below 0.25 nA against 100 nA with either bias. We did not trace
where their small differences come from.
