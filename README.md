# Demtra

Demtra is a duty-cycled, current-mode gaze-barycenter front end on SKY130 for the wireless
ASIC of an eye-tracking scleral contact lens. Four photodiode currents (2 to 20 uA each) are
divided by 100 in NMOS attenuators and normalized by a subthreshold PMOS translinear loop,
so the output does not depend on the total light:

    x   = ((I1 - I4) + (I2 - I3)) / (I1 + I2 + I3 + I4)
    out = 0.9 V + 0.45 V x        (0.45 to 1.35 V into the host's 2 pF)

A sequencer wakes the analog once per frame, counts the settling time, strobes the sample
and powers the analog down again. It runs from 1.62 to 1.98 V and 0 to 50 C.

```
 in1..in4 --> demtra_mirror x4 --> demtra_normalizer --> demtra_tia --> out
              (100:1, nfet_01v8)   (pfet_01v8_hvt loop)  (two-stage Miller, Rf)
                      ^                    ^                   ^
                      +----- demtra_bias (beta multiplier, start-up) ---+
 en, tick, clk --> demtra_sequencer --> power_on, wake --> all analog blocks
                                    --> sample, busy  --> host
```

## Results

The figures come from the clean-clone CI run of 2026-12-23 at 00:24 UTC (`signoff run` on
each configuration, 30 mismatch samples and the planted faults included), which ended in
SIGNOFF PASS on all three configurations. Two later clean-clone runs, at 01:18 and 02:38
UTC, gave the same figures to the last digit of values.csv. The attenuators (demtra_mirror) and the normalizer
(demtra_normalizer) are drawn, and every bench simulates them as extracted by Magic
(capacitance only). The bias, the amplifier and the kit cells around the sequencer are
simulated from their schematics, with estimated wire loads, so signoff's own table marks the
rows "on the schematic". The model rows come from the Verilog-A model fitted in the same
run. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors),
ff_hot (ff, 1.98 V, 50 C, low resistors and capacitors). doc/datasheet.rst has the same
figures with the schematic ones beside them, and the plots.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| nonlinearity, x = -0.8 to +0.8 at 42 uA | linearity | at most 0.4% FS | 0.051 | 0.027 | 0.069 | met |
| nonlinearity, worst of 30 mismatch samples | linearity | at most 0.8% FS | 0.266 | | | met |
| nonlinearity, stretch | linearity | at most 0.2% FS | 0.051 | | | met |
| output change, sum from 14 to 56 uA | sum_scale | at most 0.5% FS | 0.281 | 0.363 | 0.237 | met |
| wake-up to 0.1% | wakeup | at most 50 us | 40.2 | 35.8 | 43.2 | met |
| average supply current at 500 Hz | frame_current | at most 3 uA | 0.334 | | | met |
| power-down current | powerdown | at most 100 nA | 0.044 | 0.230 | 0.089 | met |
| amplifier phase margin, host's 2 pF | tia_loop | at least 55 deg | 74.4 | 78.7 | 69.9 | met |
| sa follower phase margin | tia_loop | at least 45 deg | 78.6 | 78.3 | 77.9 | met |
| bias start-up | startup | at most 25 us | 6.07 | 6.95 | 5.49 | met |
| whole IP over three frames, uncalibrated | frame | at most 10% FS (5 at tt) | 0.13 | 3.44 | 2.77 | met |
| host capacitor kick left at the hold (ours) | frame | at most 0.1% FS | 0.005 | 0.002 | 0.006 | met |
| x = 0 with unequal pairs, 19, 2, 5, 16 uA (ours) | pairs | at most 0.1% FS | 0.017 | 0.003 | 0.035 | met |
| model against transistors, nonlinearity | model | at most 0.1% FS | 0.0029 | 0.0021 | 0.0035 | met |
| side balance, model's square term (ours) | model | at most 0.1% FS | 0.0004 | 0.0009 | 0.0000 | met |
| sequencer bench, failed checks | sequencer | 0 | 0 | | | met |
| sequencer reset test, unknown outputs | sequencer | 0 | 0 | | | met |
| setup slack, slow and fast corners, 5% derate | flow | at least 0 ns | 19.254 | | | met |
| hold slack, same | flow | at least 0 ns | 0.108 | | | met |
| routing violations | flow | 0 | 0 | | | met |
| output noise to 1 MHz, estimate from .noise | noise | none | 999 uV | 908 uV | 1077 uV | estimate |

The amplifier keeps 80.0 to 86.4 degrees with the host's capacitor released. The
uncalibrated frame error at ss_cold and ff_hot is the gain's temperature drift (the gain
follows UT), which start-up calibration removes. ngspice has no periodic noise analysis, so
the noise figure is a `.noise` estimate of the powered circuit at x = 0. The sequencer and
flow rows have no corners: the sequencer bench runs the RTL around the model, and the flow
times its own slow and fast corners.

The drawn cells are signed off on their own in configurations of kind analog, in the same run,
on their extracted layouts:

| Cell | Area (um2) | DRC | LVS | Row on the block alone | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| demtra_mirror | 26,206 | clean | match | attenuation ratio spread, 2 to 20 uA, at most 0.9% | 0.019 | 0.025 | 0.020 |
| demtra_normalizer | 27,963 | clean | match | pair balance, at most 0.1% of Ik (0.05% FS) | 0.035 | 0.036 | 0.038 |

The layouts are drawn by layout/demtra_mirror.tcl and layout/demtra_normalizer.tcl, and
pictured in doc/demtra_mirror.png and doc/demtra_normalizer.png. The four planted faults
are caught in the same run: wrong_gate (MB2 on MA1's node, schematic and layout script) by
the pair_balance row, mb3_fingers (MB3 with 12 fingers, schematic and layout script) by the
side_balance row on the model, sample_with_power_off (power_on falling with sample) by the
sequencer bench, and copy_on_main (the attenuator's output drain joined to its input
drains) by LVS.

The long records on the model (`make records`, from the model parameters of the same run)
are in doc/records.rst: the full sweep in
5 mV output steps stays within 0.068% FS over x = -0.8 to +0.8 at every corner, and the
gaze-error budget comes to 0.78 degrees with the worst cases added (0.45 degrees root sum of
squares) over +-16 degrees. `signoff/pending`, which CI prints, lists whatever is not met
or not built yet, with its reason. It is empty at this commit.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in1..in4 | current input | photodiode anodes, 2 to 20 uA sunk to avss |
| ref | input | 0.9 V mid-scale reference, gate load only |
| out | output | 0.45 to 1.35 V into the host's 2 pF sampling capacitor |
| en | input | enable, active high; low clears the sequencer and powers the analog down at once, with no clock |
| tick | input | frame start, rising edge, asynchronous to clk |
| clk | input | 1 MHz clock |
| sample | output | high for three clocks at the end of the settled window; the host holds on its falling edge |
| busy | output | high from the synchronised tick until power-down |
| avdd, avss | supply | analog, 1.62 to 1.98 V |
| dvdd, dvss | supply | sequencer and drivers, same voltage as avdd |

en is the sequencer's only reset, so it must be held low while the supplies come up. A frame
that en cuts short (en falling before busy does) is void.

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
| `make check` | everything CI runs: the build (sequencer, model and layouts), the Tcl tests and `signoff run` on every configuration in signoff/ |
| `make model` | the Verilog-A model compiled by OpenVAF to build/demtra_model.osdi |
| `make records` | the long records on the model, from the last `make signoff`: the full sweep in 5 mV steps and the gaze-error budget, written to doc/records.rst (not in CI) |
| `make plots` | the datasheet plots from the last `make signoff`, written to doc/ by gnuplot (not in CI) |
| `make layout` | the Magic Tcl scripts, writing build/layout/CELL.gds |
| `make flow` | the sequencer through the OpenROAD flow on sky130hd into build/flow, printing the worst setup and hold slack and the routing violations |
| `make test` | the tcltest cases alone |
| `make pair` | the translinear pair characterisation at three corners (a design record, not in CI) |
| `make crossings` | the short benches at the crossings of the supply, temperature and passive ranges (a design record, not in CI) |

A layout picture is made with `$PYTHON_EXE scripts/layout_png.py build/layout/CELL.gds doc/CELL.png`.

`.ci/run` installs what is missing and then calls `make check`. On a clean clone with 8 cores
the CI run of 2026-12-23 at 02:38 UTC took 31.9 minutes, 24 of them in the benches of
`signoff run signoff/demtra.toml` and 7 in its planted faults (39.3 minutes at 00:24, before
the longest benches were put first). That is longer than the 30 minutes we aim at. The transient benches of the whole IP (frame, 16 to 20 minutes a corner, and
frame_current, 15 minutes, with the extracted cells) set the length.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; demtra_core and demtra are the analog and whole-IP tops, and demtra_control (in demtra.spice) is the logic |
| rtl/ | demtra_sequencer in SystemVerilog |
| model/ | the Verilog-A model of the analog core and its two decks (transfer and wake-up) |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, run script and final timing |
| benches/ | one ngspice deck per bench, with the shared stimulus in benches/include, and the sequencer bench's command and reset test |
| layout/ | one Magic Tcl script per drawn cell |
| scripts/ | Tcl measurements that a deck cannot make itself (least-squares and cubic fits, settling, the sequencer bench's checks, the gaze geometry), the records and plot scripts, and the layout picture script |
| design/ | design records outside CI (pair characterisation, crossings) |
| tests/ | tcltest cases and planted faults |
| signoff/ | the sign-off configurations (models, and one per drawn cell), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, model records, a page for each drawn cell, and the plots |
