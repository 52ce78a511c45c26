Model records
=============

This file is written by ``make records`` (scripts/records.tcl) and committed as it comes out,
misses included.

- Written: 2026-12-23 12:59 UTC.
- From: the sign-off run of signoff/demtra.toml whose figures are dated 2026-12-23 12:39 UTC. Its
  model bench fitted the parameters at each corner on all four analog blocks extracted
  (bias, attenuators, normalizer and amplifier), and its sum_rejection,
  nonlinearity_mismatch and output_noise figures enter the budget.

Full sweep
----------

The compiled Verilog-A model, with the parameters of each corner, runs over x from -1 to +1
in steps of about 5 mV of output. The nonlinearity is judged against the specification's
0.4% FS over x from -0.8 to +0.8, and also given over the whole range, where the model's
cubic is used past the points that it was fitted on.

.. list-table:: Model sweep
   :header-rows: 1

   * - Corner
     - Points
     - Step (mV)
     - out at x = -1 (V)
     - out at x = +1 (V)
     - Nonlinearity, x = -0.8 to +0.8 (% FS)
     - Nonlinearity, x = -1 to +1 (% FS)
     - Against 0.4% FS
   * - tt
     - 182
     - 4.983
     - 0.447
     - 1.354
     - 0.0558
     - 0.1134
     - met
   * - ss_cold
     - 167
     - 4.996
     - 0.484
     - 1.316
     - 0.0386
     - 0.0767
     - met
   * - ff_hot
     - 194
     - 5.000
     - 0.414
     - 1.386
     - 0.0718
     - 0.1445
     - met

Gaze-error budget
-----------------

The geometry is that of "Smart Contact Lens Applied to Gaze Tracking" (Massin et al., IEEE
Sensors Journal, 2021), Sections II-A to II-C: eye radius 13.1 mm, a Lambertian source 13 mm
in front of the cornea apex, four photodiodes at 45 degrees on a circle of 8 mm diameter, and
gaze over +-16 degrees. Eq. (5) is taken with its angles in three dimensions. The start-up
calibration of Section II-E takes the offset at 0 and the gain from +-16 degrees. The
geometry's own bend is left out, because the paper removes it with a look-up table
(Section II-D).

- x over +-16 degrees: -0.424 to 0.424
- gaze error for 1% FS of output error: 0.755 degrees

.. list-table:: Gaze error over +-16 degrees
   :header-rows: 1

   * - Term
     - Source
     - Output error
     - Gaze error (degrees)
   * - transfer nonlinearity, calibrated
     - model sweep, worst of tt / ss_cold / ff_hot (0.0064 / 0.0043 / 0.0081)
     - after calibration
     - 0.0081
   * - sum term
     - sum_rejection, worst corner
     - 0.3614% FS
     - 0.2729
   * - mismatch, worst of 30 samples
     - nonlinearity_mismatch
     - 0.3839% FS
     - 0.2899
   * - noise, 3 sigma
     - output_noise, worst corner, .noise estimate (ngspice has no periodic noise analysis)
     - 698 uV rms
     - 0.1907
   * - total, worst cases added
     -
     -
     - 0.762
   * - total, root sum of squares
     -
     -
     - 0.442
