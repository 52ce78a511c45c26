Model records
=============

This file is written by ``make records`` (scripts/records.tcl) and committed as it comes out,
misses included.

- Written: 2026-12-23 08:29 UTC.
- From: the sign-off run of signoff/demtra.toml whose figures are dated 2026-12-23 08:22 UTC. Its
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
     - 4.986
     - 0.447
     - 1.354
     - 0.0493
     - 0.1003
     - met
   * - ss_cold
     - 168
     - 4.973
     - 0.484
     - 1.316
     - 0.0258
     - 0.0510
     - met
   * - ff_hot
     - 195
     - 4.976
     - 0.414
     - 1.386
     - 0.0685
     - 0.1374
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
     - model sweep, worst of tt / ss_cold / ff_hot (0.0057 / 0.0029 / 0.0077)
     - after calibration
     - 0.0077
   * - sum term
     - sum_rejection, worst corner
     - 0.3631% FS
     - 0.2742
   * - mismatch, worst of 30 samples
     - nonlinearity_mismatch
     - 0.3553% FS
     - 0.2683
   * - noise, 3 sigma
     - output_noise, worst corner, .noise estimate (ngspice has no periodic noise analysis)
     - 575 uV rms
     - 0.1570
   * - total, worst cases added
     -
     -
     - 0.707
   * - total, root sum of squares
     -
     -
     - 0.415
