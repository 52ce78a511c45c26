demtra_tia
==========

The amplifier turns the normalizer's output current (I34 - I12 = -Ik x) into
out = ref + Rf Ik x. It is a two-stage Miller amplifier with an NMOS input pair (xm1 on inn,
xm2 on ref), a PMOS mirror load and a PMOS common-source output stage, biased from one
210 nA unit of demtra_bias on itia. Rf is 2.16 Mohm of res_high_po_0p35 from out to sum, with
Cf of 0.50 pF across it, so Rf Cf is about 1.1 us. The second stage is compensated by Cc
(0.5 pF MIM) in series with Rz (61 kohm of res_high_po_0p35). sum and inn are separate
ports, joined in demtra_core, so the tia_loop bench can open the loop between them.

.. image:: demtra_tia.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
     - Description
   * - inn
     - metal 2, middle channel
     - gates of xm1, joined to sum in demtra_core
   * - sum
     - metal 2, bottom channel
     - summing node, Rf and Cf, from the normalizer's sum port
   * - ref
     - metal 2, middle channel
     - 0.9 V reference, gates of xm2
   * - out
     - metal 2, bottom channel (also on both other channels)
     - output, 0.45 to 1.35 V into the host's 2 pF
   * - itia
     - metal 2, middle channel
     - bias current from demtra_bias, 210 nA
   * - power_on
     - metal 2, top channel
     - gate of xpd2, which holds the output stage off while low
   * - power_on_b
     - metal 2, middle channel
     - gate of xpd1, which clamps itia while high
   * - avdd
     - metal 2, top channel
     - supply
   * - avss
     - metal 2, middle channel
     - ground and substrate

Each label sits at the left end of its track, 1 um left of the rows.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Reason
   * - xm1, xm2
     - nfet_01v8
     - 10/1, 2
     - input pair in weak inversion at 420 nA each, for gm with about 60 fF on inn
   * - xm3, xm4
     - pfet_01v8
     - 4/1, 2
     - mirror load, short enough to keep the mirror pole above 30 MHz
   * - xmo
     - pfet_01v8
     - 50/0.5, 10
     - output device, W/L of 100 keeps it saturated at 1.35 V out from 1.62 V
   * - xmb
     - nfet_01v8
     - 1/1, 1
     - bias diode, one unit, a small gate that itia charges in well under 1 us
   * - xmt
     - nfet_01v8
     - 4/1, 2
     - tail, four units (840 nA)
   * - xmk
     - nfet_01v8
     - 30/1, 15
     - output sink, 30 units (6.3 uA), so out slews down 2 pF fast enough after a sample
   * - xrf1 to xrf32
     - res_high_po_0p35
     - 0.35/67.06 each
     - Rf, 2.16 Mohm in 32 equal strips, as drawn
   * - xcf
     - cap_mim_m3_1
     - 15.5 x 15.5
     - Cf, 0.50 pF, sets the closed-loop bandwidth and with it the output noise
   * - xcc
     - cap_mim_m3_1
     - 15.7 x 15.7
     - Cc, 0.5 pF, about 2 MHz loop crossover
   * - xrz
     - res_high_po_0p35
     - 0.35/60
     - Rz, 61 kohm, moves the Miller zero into the left half plane
   * - xpd1, xpd2
     - nfet_01v8, pfet_01v8
     - 1/0.5, 1
     - power-down clamps, no DC load while powered

Both MIM capacitors have their bottom plate (metal 3) on out, which is driven, so the
bottom-plate capacitance stays off sum and zero.

Layout
------

``make layout`` runs ``layout/demtra_tia.tcl`` in Magic and writes
``build/layout/demtra_tia.gds``. Every transistor comes from the PDK's Magic generator with its
own guard ring, and the wiring is painted. The script follows the normalizer's: each row takes
its pins on metal 3 straight to its own channel of metal 2 tracks, and nets that reach more
than one channel join on a metal 3 spine at the right edge.

- The PMOS row is at the top. xm3 and xm4 are each drawn as two single-finger units of
  2 um, placed A B B A between two dummies tied to avdd, then xpd2 and xmo.
- The NMOS row sits under the two channels. xm1 and xm2 are each two units of 5 um, placed
  A B B A between two dummies tied to avss, then xmt, xmb, xpd1 and xmk.
- Rf is one generated array of 34 strips at a pitch of 0.83 um, turned so that the strips
  run along x under the NMOS row. The top and bottom strips are dummies, both ends tied to
  the array's guard ring in local interconnect. The 32 active strips are joined end to end
  on metal 1. out leaves from the left end of the top strip and sum from the left end of
  the bottom strip, next to the bottom channel.
- Cf and Cc lie side by side over the left half of the resistor array. Each plate drops on
  metal 4 to a via3 2 um below its plate, outside the MIM spacing rule, and reaches the
  bottom channel on metal 3. sum is thereby the Rf end, the Cf top plate and a short track.
- The bottom channel carries sum, out, zero and first, and Rz lies under it as one strip,
  zero at its left end and first at its right end.
- Dummies have every terminal on one supply, so LVS drops them (4 transistors and 2 resistor
  strips).

The cell is 78.8 um by 68.1 um (5,366 um2). The sizes of Rf, Cf, Cc and Rz are variables at the
top of the script:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Meaning
   * - rf_strips, rf_length
     - 32, 67.0625
     - number of active Rf strips and the length of each (um)
   * - cf_side
     - 15.5
     - side of the Cf plate (um)
   * - cc_side
     - 15.7
     - side of the Cc plate (um)
   * - rz_length
     - 60
     - length of Rz (um)

A change of size must be made in the schematic too. rf_strips must be even, so that both ends
of Rf leave on the left.

Extracted wiring capacitance (``signoff extract signoff/demtra_tia.toml demtra_tia``, 2026-12-23,
with the 15.5 um Cf plate, capacitance only, device capacitance not included):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - sum
     - 25
     - 23 to out, 2 to avss
   * - inn
     - 9
     - 3 to mir, 3 to avss, 2 to first
   * - out
     - 104
     - 29 to avss, 25 to zero, 23 to sum, 13 to first
   * - first
     - 54
     - 14 to avss, 13 to out, 9 to mir, 8 to avdd
   * - zero
     - 29
     - 25 to out, 2 to avss
   * - mir
     - 36
     - 9 to first, 8 to avss, 7 to avdd

Nearly all of the sum and zero capacitance is to out, between each capacitor's top plate on
metal 4 and its own bottom plate, which Magic extracts beside the MIM device. The 23 fF from
sum to out lies in parallel with Cf and raises it by about 5%.

Verification
------------

``signoff run signoff/demtra_tia.toml`` checks DRC (the KLayout deck and Magic's full rules),
LVS and one row on the extracted block. The bench (``benches/tia_transfer.sp``) sweeps the
current into sum from +0.8 to -0.8 of a 210 nA tail (x = -0.8 to +0.8 in 33 points) by DC
operating points. The current source has the normalizer's output impedance beside it, 0.18 pF
and 3.6 Gohm, taken from an AC run of the extracted normalizer at x = 0 with sum held at 0.9 V
(0.17 to 0.18 pF over the three corners). itia gets 210 nA from avdd, ref is 0.9 V through
1 kohm, power_on is high and out carries 2 pF. ``scripts/linearity.tcl``, the post script
of the whole IP's linearity bench given the table tia_transfer.dat, fits a least-squares
line to out against x and prints the largest residual in % of full scale
(twice the fitted gain). It refuses a table of the wrong length or range, and a transfer that
falls with x.

The row allows 0.05% FS, the share of the nonlinearity budget held by the amplifier and Rf.
DRC is clean in both decks and LVS matches. The row is met at every corner:

.. list-table:: transfer_linearity, ``signoff run signoff/demtra_tia.toml`` (extracted) and ``signoff sim signoff/demtra_tia.toml tia_transfer --schematic``, 2026-12-23
   :header-rows: 1

   * - Corner
     - Extracted (% FS)
     - Schematic (% FS)
     - Gain, extracted (V)
     - Supply at x = 0, extracted (uA)
   * - tt
     - 0.00012
     - 0.00012
     - 0.4548
     - 7.94
   * - ss_cold
     - 0.00011
     - 0.00011
     - 0.4945
     - 9.10
   * - ff_hot
     - 0.00015
     - 0.00016
     - 0.4061
     - 7.14

The gain follows the resistor corner with the fixed 210 nA of the bench. In the whole circuit
Ik follows the bias block as well.

The amplifier's loop and its part in wake-up and noise are judged in the models configuration,
with the block extracted.
