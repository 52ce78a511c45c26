demtra_mirror
=============

The attenuator sinks one photodiode current (2 to 20 uA) through a cascoded NMOS mirror and
hands 1/100 of it to the normalizer. The ratio comes from finger count. The input device has
100 fingers and the output device one finger of the same size (nfet_01v8, 7 um by 20 um), so
both sides run at 20 to 200 nA per finger. Each cascode finger is 1 um by 1 um, 100 on the
input side and one on the output side. The cell is drawn once and placed four times in the
core.

.. image:: demtra_mirror.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - Description
   * - in
     - metal 3, top edge (left in spine)
     - photodiode current, pin at one V_GS
   * - out
     - metal 2, bottom edge, centre
     - copy sunk from the normalizer's input device
   * - vcasn
     - metal 2, bottom edge, left of centre
     - cascode gate, from demtra_bias
   * - avss
     - metal 1, substrate ring
     - ground and substrate

Layout
------

``make layout`` runs ``layout/demtra_mirror.tcl`` in Magic and writes
``build/layout/demtra_mirror.gds``. Every finger is a single-finger device from the PDK's
nfet_01v8 generator, on its own diffusion, so input, output and dummy fingers all see the same
surroundings. The wiring is painted.

- The main array has 7 rows of 15 fingers at a pitch of 20.9 um by 8.6 um, with a dummy
  finger at both ends of every row. The output finger is the centre of the 7 x 15 block and
  its four corners are dummies, so the 100 input fingers are symmetric about the output
  finger in both directions.
- The cascode row sits below the array: 101 fingers at 1.86 um pitch with a dummy at each
  end and the output cascode in the centre, under the output finger.
- Dummies have gate, drain and source tied to avss, so LVS drops them (36 in all).
- In each row, metal 2 carries the drain line (main) and the source line (avss) over the
  fingers, and a metal 1 line joins the gates. Metal 3 spines at both sides collect the rows.
  The copy node runs down the middle on metal 3 to the output cascode.
- A substrate tap runs between every pair of rows and a ring surrounds the cell, because the
  latch-up rule asks for a tap within 15 um of every n-diffusion.

The cell is 376.3 um by 69.7 um (26,206 um2), so the four attenuators take about
105,000 um2 against the 80,000 um2 of the area budget (Demtra architecture, Budgets). The 34
dummy fingers of the main array take about 6,100 um2 of each cell.

Extracted wiring capacitance (``signoff extract``, capacitance only):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - in
     - 1543
     - 1019 to avss, 506 to main (metal 2 lines over the gate poly)
   * - out
     - 0.9
     -
   * - copy
     - 15.7
     - 7.6 to avss, 5.8 to in
   * - main
     - 933
     -
   * - vcasn
     - 64
     -

The photodiode's 100 pF dominates the in node, so the 1.5 pF of wiring there adds about 1% to
the input time constant.

Verification
------------

``signoff run signoff/demtra_mirror.toml`` checks DRC (the KLayout deck and Magic's full
rules), LVS and one row on the extracted block. The bench (``benches/mirror_ratio.sp``) feeds
the block from the photodiode model, loads the output with one normalizer input device
(pfet_01v8_hvt, 700/0.5, source 0.25 V below avdd) and takes vcasn from a copy of the bias
block's vcasn diode at 210 nA. It sweeps the photocurrent from 2 to 20 uA and prints the
spread of the ratio of pin current to output current.

A spread that all four channels share bends the transfer. For a ratio that is linear in the
current, in its logarithm or in its square root, a spread of 1% costs at most 0.054% FS of
nonlinearity on the 42 uA sweep after the linear fit. We give the attenuators 0.05% FS, a
third of the margin in the typical nonlinearity budget, so the row allows 0.9%.

.. list-table:: mirror_ratio, extracted layout and schematic
   :header-rows: 1

   * - Corner
     - Spread, layout (%)
     - Spread, schematic (%)
     - Ratio at 2 / 20 uA, layout
     - Ratio at 2 / 20 uA, schematic
     - main at 20 uA (V)
   * - tt
     - 0.019
     - 0.102
     - 99.95 / 99.97
     - 100.64 / 100.54
     - 0.189
   * - ss_cold
     - 0.025
     - 0.346
     - 99.98 / 100.01
     - 102.02 / 101.66
     - 0.183
   * - ff_hot
     - 0.020
     - 0.091
     - 99.93 / 99.94
     - 99.44 / 99.53
     - 0.193

The schematic's single 100-finger device differs from its one-finger copy in the model, which
the layout avoids by drawing every finger alike. The difference is a gain error, which
calibration removes.

Outside CI we also ran the bench on the layout at the crossings of the ranges, and with 30
fixed-seed mismatch samples at tt:

- ss at 1.62 V and 50 C, ff at 1.62 V and 0 C, ff at 1.62 V and 50 C (passives high with
  ss, low with ff), and ss at 1.98 V and 0 C with passives low: spread 0.019 to 0.024%, and
  main at least 0.169 V at 20 uA (ff, 1.62 V, 0 C).
- Mismatch: sigma of the ratio 0.83% at 2 uA and 0.68% at 20 uA, in line with the 0.8% that
  the mismatch budget gives each attenuator. The worst spread of the 30 samples is 0.33%.

A planted fault (``tests/faults/copy_on_main.patch``) draws the centre row's drain line whole,
like the other rows, so the output finger's drain joins main. LVS refuses it.

The extracted netlist holds 238 transistors (36 of them dummies) where the schematic has four,
and the core contains four attenuators. With the extracted attenuators in place of the
schematic, the core's benches ran about 15 times slower at tt (linearity 130 s against 9 s,
wakeup 199 s against 12 s, one thread on a loaded machine) and gave the same figures within
0.006% FS and 0.1 us.
