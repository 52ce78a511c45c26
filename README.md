# Demtra

Demtra is a duty-cycled, current-mode gaze-barycenter front end on SKY130 for the wireless
ASIC of an eye-tracking scleral contact lens. Four photodiode currents (2 to 20 uA each) are
divided by 100 in NMOS attenuators and normalized by a subthreshold PMOS translinear loop,
so the output does not depend on the total light:

    x   = ((I1 - I4) + (I2 - I3)) / (I1 + I2 + I3 + I4)
    y   = ((I1 - I2) + (I4 - I3)) / (I1 + I2 + I3 + I4)
    out = 0.9 V + 0.45 V x        (0.45 to 1.35 V into the host's 2 pF)

A sequencer wakes the analog once per frame, counts the settling time, strobes the sample
and powers the analog down again. With the input both high, each frame samples x and then
y: pairing switches on the normalizer's outputs swap two of the four currents between the
fold mirrors, and the output moves to 0.9 V + 0.45 V y. With the input adc high, an on-chip
12-bit successive-approximation converter samples out in place of the host's capacitor and
delivers x_code and y_code, with

    code = 4096 (out - 0.45 V) / 0.9 V      (offset binary, 0 to 4095)

A dark flag tells a blink (all four photocurrents summing to under about 4 uA) from a
straight-ahead gaze, which otherwise reads the same 0.9 V. It runs from 1.62 to 1.98 V and 0
to 50 C.

```
 in1..in4 --> demtra_mirror x4 --> demtra_normalizer --> demtra_tia --> out --+--> host
              (100:1, nfet_01v8)   (pfet_01v8_hvt loop)  (two-stage Miller, Rf)  |
                      ^                    ^                   ^                 v
                      +----- demtra_bias (beta multiplier, start-up) ---+   demtra_cdac
                                  | vcasn                                    | top
                                  v                                          v
 in1..in4 (gates) --> demtra_dark --> dark_raw      ref --> demtra_refbuf -> demtra_comparator
                                                             (vr)               | decision
 en, tick, clk, both, adc --> demtra_logic (demtra_sequencer, demtra_sar) <-----+
      --> power_on, wake, axis, adc_on, plate selects, latch --> analog blocks
      --> sample, busy, axis, ready, dark, x_code, y_code     --> host
```

The converter and the dark flag are schematic only: their blocks are not drawn yet, and
every row that simulates them is on the schematic. The datasheet's converter section, the
model's converter records and the full converter sweep are not built yet either
(signoff/pending lists each).

## Results

The figures come from the clean-clone CI run of 2026-12-23 at 18:59 UTC on commit 35c85bd
(`.ci/run`, which calls `signoff run` on each configuration, with the 30 mismatch samples
and the planted faults). It ended in SIGNOFF PASS on the four drawn cells' configurations
and SIGNOFF OPEN on the models configuration, whose only failing item, the converter's code
row at ss_cold, is on the pending list. All four analog blocks of the front end are drawn,
and every bench simulates them as extracted by Magic (capacitance only). The converter's
blocks (demtra_cdac, demtra_comparator, demtra_refbuf) and demtra_dark are not drawn, so every
row whose bench holds them is met "on the schematic" of those blocks. The kit cells of the
drivers, the logic's buffers, the stimulus and the frame bench's host are extracted by
signoff from the kit's own layout. The only wiring that is estimated is the two runs between
blocks in demtra_core (100 fF on vcasn and 30 fF on sum) and two straps in the array (12 fF
on its LSB top node and 25 fF on its top plate). The model rows come from the Verilog-A model
fitted in the same run. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors
and capacitors), ff_hot (ff, 1.98 V, 50 C, low resistors and capacitors). doc/datasheet.rst
has the front end's figures and the plots.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| nonlinearity, x = -0.8 to +0.8 at 42 uA | linearity | at most 0.4% FS | 0.057 | 0.039 | 0.072 | met |
| nonlinearity, worst of 30 mismatch samples | linearity | at most 0.8% FS | 0.384 | | | met |
| nonlinearity, stretch | linearity | at most 0.2% FS | 0.057 | | | met |
| output change, sum from 14 to 56 uA | sum_scale | at most 0.5% FS | 0.280 | 0.361 | 0.237 | met |
| wake-up to 0.1% | wakeup | at most 50 us | 41.2 | 37.4 | 44.0 | met |
| average supply current at 500 Hz | frame_current | at most 3 uA | 0.362 | | | met |
| power-down current after a converting frame | powerdown | at most 100 nA | 1.82 | 0.216 | 66.3 | met, schematic converter |
| amplifier phase margin, host's 2 pF and released | tia_loop | at least 55 deg | 80.8 | 86.3 | 75.9 | met |
| sa follower phase margin, worst of 4 x 2 uA, 4 x 20 uA and x = -0.8, 0, +0.8 at 42 uA | tia_loop | at least 45 deg | 78.0 | 77.5 | 75.6 | met |
| bias start-up | startup | at most 25 us | 8.84 | 10.86 | 7.56 | met |
| whole IP over three frames (x, converted x and y, converted x), uncalibrated | frame | at most 10% FS (5 at tt) | 0.33 | 2.99 | 3.21 | met, schematic converter |
| kick left on out at the hold, all four holds (ours) | frame | at most 0.1% FS | 0.040 | 0.034 | 0.026 | met, schematic converter |
| x = 0 with unequal pairs, 19, 2, 5, 16 uA (ours) | pairs | at most 0.1% FS | 0.042 | 0.025 | 0.059 | met |
| gaze plane, error after x's own line (ours) | gaze_plane | at most 0.4% FS | 0.054 | 0.037 | 0.069 | met |
| gaze plane, worst of 30 mismatch samples (ours) | gaze_plane | at most 0.8% FS | 0.497 | | | met |
| model against transistors, nonlinearity | model | at most 0.1% FS | 0.0030 | 0.0024 | 0.0034 | met |
| side balance, model's square term (ours) | model | at most 0.1% FS | 0.0003 | 0.0007 | 0.0001 | met |
| y nonlinearity, y = -0.8 to +0.8 at 42 uA, checks the wiring (ours) | linearity_y | at most 0.4% FS | 0.057 | 0.039 | 0.072 | met |
| y gain against x gain, checks the wiring (ours) | linearity_y | at most 1% | 0.000 | 0.000 | 0.000 | met |
| y gain against x gain, worst of 30 mismatch samples (ours) | gaze_plane | at most 1% | 0.014 | | | met |
| axis edge to 0.1% FS of y, worst of four cases (ours) | axis_settle | at most 10 us | 7.42 | 8.99 | 6.11 | met |
| gaze plane in the y phase, error after y's own line (ours) | gaze_plane | at most 0.4% FS | 0.054 | 0.037 | 0.069 | met |
| gaze plane in the y phase, worst of 30 mismatch samples (ours) | gaze_plane | at most 0.8% FS | 0.521 | | | met |
| average supply current at 500 Hz, x and y (ours) | frame_current | at most 3 uA | 0.443 | | | met |
| model against transistors, y nonlinearity (ours) | model | at most 0.1% FS | 0.0030 | 0.0024 | 0.0034 | met |
| sequencer bench, failed checks | sequencer | 0 | 0 | | | met |
| sequencer reset test, unknown outputs | sequencer | 0 | 0 | | | met |
| setup slack, slow and fast corners, 5% derate | flow | at least 0 ns | 16.429 | | | met |
| hold slack, same | flow | at least 0 ns | 0.104 | | | met |
| routing violations | flow | 0 | 0 | | | met |
| output noise to 1 MHz, estimate from .noise | noise | none | 635 uV | 570 uV | 698 uV | estimate |

The converter and dark-flag rows are our own, all on the schematic of the new blocks:

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| code error after a line, 12 levels about codes 1024, 2048, 2752, 3072 and both ends | adc_linearity | at most 0.05% FS | 0.0120 | 0.0128 | 0.0137 | met |
| fitted level at code 0 against 0.45 V | adc_linearity | at most 1% FS | 0.003 | 0.096 | 0.045 | met |
| fitted level at code 4096 against 1.35 V | adc_linearity | at most 1% FS | 0.33 | 0.49 | 0.29 | met |
| vr before each latch edge | adc_linearity | at most 0.25 LSB | 0.004 | 0.064 | 0.003 | met |
| DNL from the bit weights | adc_weights | at most 0.5 LSB | 0.012 | 0.065 | 0.058 | met |
| INL from the bit weights, worst of 30 mismatch samples | adc_weights | at most 0.2% FS | 0.025 | | | met |
| DNL from the bit weights, worst of 30 mismatch samples | adc_weights | printed | 1.68 | | | measured |
| wrong decisions at +-0.5 LSB, also after 149 mV of the other sign | comparator | 0 | 0 | 0 | 0 | met |
| latch edge to decision | comparator | at most 400 ns | 1.3 | 16.8 | 0.63 | met |
| comparator offset (uV) and preamplifier noise estimate (uV rms, 1 kHz to 1 GHz) | comparator | printed | -8 / 350 | 6 / 328 | -17 / 369 | measured |
| reference buffer phase margin, array as load | refbuf_loop | at least 55 deg | 65.0 | 86.0 | 69.7 | met |
| vr 480 ns after a 1.2 pC step (uV) | refbuf_step | at most 55 uV | 7.1 | 15.9 | 2.1 | met |
| reference buffer current while converting | refbuf_step | at least 5 uA | 5.47 | | | met |
| amplifier phase margin with the array tracking and 2 pF | tia_loop | at least 55 deg | 71.9 | 80.7 | 67.8 | met |
| each code against out at its hold, uncalibrated | frame | at most 20 LSB | 13.4 | 22.4 | 9.9 | pending at ss_cold |
| average supply current at 500 Hz, converting x and y | frame_current | at most 1 uA | 0.680 | | | met |
| dark threshold, sum of four equal inputs | dark | 2.5 to 6 uA | 4.15 | 3.45 | 5.15 | met |
| dark flag wrong at 4 x 2 uA, or with every input dark | dark | 0 | 0 | 0 | 0 | met |
| logic testbench, failed checks | logic | 0 | 0 | | | met |

The amplifier keeps 90.3 to 98.5 degrees with the host's capacitor released. The
uncalibrated frame error at ss_cold and ff_hot is the gain's temperature drift (the gain
follows UT), which a calibration at the operating temperature removes. The codes read low
near the top of the range by up to 22 LSB at ss_cold, since vr sits a few mV above ref,
which is a gain error of the same kind. ngspice has no periodic noise analysis, so the noise
figures are `.noise` estimates. The sequencer, logic and flow rows have no corners: the sequencer bench runs the
RTL around the model, the logic bench runs the RTL in Icarus, and the flow times its own slow
and fast corners. Without mismatch the y figures equal the x figures, since the circuit is
symmetric, so those rows check the wiring. The power-down current at ff_hot rose from 0.158
to 66 nA with the converter's blocks, mostly leakage of the reference buffer's low-threshold
output devices and the comparator's latch (design notes, Converter in the whole IP).

Each drawn cell is also signed off on its own in a configuration of kind analog, in the same
run, on its extracted layout:

| Cell | Area (um2) | DRC | LVS | Row on the block alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| demtra_mirror | 26,206 | clean | match | attenuation ratio spread, 2 to 20 uA, at most 0.9% | 0.019 | 0.025 | 0.020 |
| demtra_normalizer | 31,008 | clean | match | pair balance, at most 0.1% of Ik (0.05% FS) | 0.085 | 0.099 | 0.080 |
| demtra_normalizer | | | | pair balance in the y phase, at most 0.1% of Ik | 0.085 | 0.099 | 0.080 |
| demtra_tia | 5,366 | clean | match | transfer linearity, +-0.8 Ik into sum, at most 0.05% FS | 0.00012 | 0.00011 | 0.00015 |
| demtra_bias | 17,063 | clean | match | start-up of itail to 1%, at most 25 us | 8.84 | 10.86 | 7.56 |

The normalizer's pair balance rose from 0.035 (CI run of 2026-12-23 at 08:03 UTC, extracted)
to 0.099% of Ik at ss_cold with the MB drain cascodes that the axis settle needs (design notes, Second axis), so it is met with little
margin there. The layouts are drawn by the Magic Tcl scripts in layout/ and pictured in
doc/CELL.png. The planted faults are caught in the same CI run (six in the models
configuration, the rest in the cells' own): wrong_gate (MB2 on MA1's node,
schematic and layout script) by the pair_balance row, mb3_fingers (MB3 with 12 fingers,
schematic and layout script) by the side_balance row on the model, mb4_y_switch (MB4's
y switch on the wrong fold mirror, schematic and layout script) by the y_gain_match row,
sample_with_power_off (power_on falling with the last sample) by the sequencer bench,
sar_keeps_bit6 (the successive approximation never clearing bit 6) by the logic bench,
bridge_as_unit (the array's bridge drawn as a plain unit) by the adc_dnl row,
copy_on_main (the attenuator's output drain joined to its input drains) by LVS, and
dummy_gate_on_inn (a dummy's gate of the amplifier's input pair on inn) by LVS.

With every input dark for a frame (a blink, only the photodiodes' shunt resistance), out
reads 0.9008 V at the hold at tt and ss_cold and 0.9007 V at ff_hot, which is the value of a
straight-ahead gaze, and the next lit frame reads the same as before the blink to within
21 uV (the three runs of `make blink`, extracted, on commit 2c90218, 2026-12-23, before the
second axis, the cascodes, the smaller Cf and the converter; not run again since). The dark
flag now tells such a frame apart: it rises when the four photocurrents sum to under 3.45 to
5.15 uA (dark bench over the three corners, schematic dark flag, CI run of 18:59 UTC), and is
latched at every x hold.

The long records on the model (`make records`, from the model parameters of the CI run of
2026-12-23 at 12:18 UTC, not made again since, and without the converter) are in doc/records.rst: the full sweep in 5 mV output steps stays within 0.072% FS over
x = -0.8 to +0.8 at every corner, and the gaze-error budget comes to 0.76 degrees with the
worst cases added (0.44 degrees root sum of squares) over +-16 degrees. `signoff/pending`,
which CI prints, lists whatever is not met or not built yet, with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in1..in4 | current input | photodiode anodes, 2 to 20 uA sunk to avss |
| ref | input | 0.9 V mid-scale reference, gate load only |
| out | output | 0.45 to 1.35 V into the host's 2 pF sampling capacitor, or into the converter's array while adc is high |
| en | input | enable, active high; low clears the sequencer and powers the analog down at once, with no clock |
| tick | input | frame start, rising edge, asynchronous to clk |
| clk | input | 1 MHz clock |
| sample | output | high for three clocks at the end of the settled window; the host holds on its falling edge (twice in a two-axis frame) |
| busy | output | high from the synchronised tick until power-down |
| both | input | high: each frame samples x, then y; low: x only; read at the synchronised tick, asynchronous to clk |
| axis | output | low while x is on out, high while y is; the host holds x on the first falling edge of sample and y on the second |
| adc | input | high: every sample is converted on chip; low: out only, as before; read at the synchronised tick like both |
| x_code[11:0] | output | x, offset binary, 0 at 0.45 V and 4095 at 1.35 V; updated at the end of every frame with adc high |
| y_code[11:0] | output | y, the same; updated in frames with both and adc high |
| ready | output | high for one clock when the frame's codes are in their registers |
| dark | output | high when the four photocurrents summed under the dark threshold at the x hold; updated in every frame |
| avdd, avss | supply | analog, 1.62 to 1.98 V |
| dvdd, dvss | supply | sequencer and drivers, same voltage as avdd |

en is the sequencer's only reset, so it must be held low while the supplies come up. A frame
that en cuts short (en falling before busy does) is void. In a two-axis frame axis rises one
clock after the x hold, and the y sample rises AXIS_SETTLE (11) clocks later, so a host with
one sampling capacitor has 12 clocks to move x off it. both must be steady from one clock
before tick rises until the frame starts; a change inside a frame acts from the next one.
adc follows the same rule.

With adc high the frame is longer. adc_on powers the reference buffer and the comparator from
clock 40, the x sample is at clocks 50 to 53 and its conversion at 54 to 65, the array is
parked on vr for clock 66, the y sample is at 67 to 70 and its conversion at 71 to 82, the
codes load together with ready at 83, and everything powers down at 84. With both low a
converting frame ends after the x conversion. With adc low the frame is exactly as before and
adc_on never rises.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus Verilog, OpenVAF,
Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with its OpenROAD and Yosys),
Tcl 8.6 with tcltest, GNU make, and the SKY130 PDK under `$PDK_ROOT`. The layout pictures also
need the KLayout Python module (`$PYTHON_EXE`), and the datasheet plots need gnuplot (Debian's
gnuplot-nox), neither of which CI uses. Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed
is on the pending list.

| Command | What it runs |
|---|---|
| `make sim` | the main bench (linearity) at the typical corner, with its mismatch samples |
| `make check` | everything CI runs: the build (sequencer, model and layouts), the Tcl tests and `signoff run` on every configuration in signoff/, the configurations side by side with each log printed whole at the end |
| `make model` | the Verilog-A model compiled by OpenVAF to build/demtra_model.osdi |
| `make records` | the long records on the model, from the last `make signoff`: the full sweep in 5 mV steps and the gaze-error budget, written to doc/records.rst (not in CI) |
| `make plots` | the datasheet plots from the last `make signoff`, written to doc/ by gnuplot (not in CI) |
| `make layout` | the Magic Tcl scripts, writing build/layout/CELL.gds |
| `make flow` | demtra_logic (sequencer and converter logic) through the OpenROAD flow on sky130hd into build/flow, printing the worst setup and hold slack and the routing violations |
| `make logic` | the Icarus images of demtra_logic that d_cosim runs: the full frame, and the short frame of the converter bench with its control netlist |
| `make test` | the tcltest cases alone |
| `make pair` | the translinear pair characterisation at three corners (a design record, not in CI) |
| `make crossings` | the short benches at the crossings of the supply, temperature and passive ranges (a design record, not in CI) |
| `make blink` | the whole IP over a lit, a dark and a lit frame at the three corners, into build/blink.log (a design record, not in CI, x only) |

A layout picture is made with `$PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds doc/CELL.png`.

`.ci/run` installs what is missing and then calls `make check`. On a clean clone with 8 cores
and an empty home, the CI run of 2026-12-23 at 18:59 UTC on commit 35c85bd took 45.1 minutes
(make check 2708 s: the models configuration's rows 1825 s and its planted faults 859 s) on
this project's development machine, against our budget of 30 minutes, which it misses (see
signoff/pending). The same machine took 27.4 minutes for the design before the converter.
The longest benches of that run were frame (19.4 minutes at tt, 18.5 at ff_hot, 16.9 at
ss_cold), adc_linearity (17.2 minutes at ss_cold, 16.4 at tt, 15.6 at ff_hot) and the
converting frame_current run (11.4 minutes). With the converter in the netlist a whole-IP
transient costs about 4 s of CPU per simulated microsecond, twice as much as before, and
adc_linearity runs with the tighter tolerances that its comparator needs (design notes,
Converter in the whole IP). The faults took longer too, because the model bench now runs its
axis deck after the other two to stay within the machine's memory. A wall time holds for the
machine that measured it. The whole-IP benches simulate a shorter power-down between frames
than a 500 Hz frame has (design notes, Shorter whole-IP runs), while the wakeup and powerdown
benches keep the long one.

A clean clone of aa31263 on an 8-core machine on 2026-12-24 from 06:37 UTC took 99.4 minutes
(make check 5965 s: the models configuration's rows 4656 s and its planted faults 1272 s),
with frame runs of 38 to 43 minutes and adc_linearity runs of 48 to 51. Whether that was
another machine or the same one under another load was not checked. So that such a machine
still finishes, the frame, adc_linearity and frame_current benches have 90 minutes a run
before signoff fails them as not finished.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; demtra_core (front end), demtra_analog (bias taps and the converter's level) and demtra (whole IP) are the levels above them, and demtra_control is the logic with its kit-cell drivers |
| rtl/ | demtra_sequencer, demtra_sar and their top demtra_logic in SystemVerilog |
| model/ | the Verilog-A model of the analog core and its two decks (transfer and wake-up) |
| flow/ | demtra_logic's OpenROAD flow: configuration, constraints, run script and final timing |
| benches/ | one ngspice deck per bench, with the shared stimulus in benches/include, and the sequencer bench's command and reset test |
| layout/ | one Magic Tcl script per drawn cell (all four analog blocks) |
| scripts/ | Tcl measurements that a deck cannot make itself (least-squares, cubic and plane fits, settling, loop crossover and margin, the model fit, the sequencer bench's checks, the gaze geometry), the records and plot scripts, and the layout picture script |
| design/ | design records outside CI (pair characterisation, crossings, blink) |
| tests/ | tcltest cases and planted faults |
| signoff/ | the sign-off configurations (models, and one per drawn cell), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, model records, a page for each drawn cell, and the plots |
