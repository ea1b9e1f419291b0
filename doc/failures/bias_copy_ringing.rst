Reference copy ringing in the transient
=======================================

The first ``wake_cold`` deck read the beta multiplier's current 4 ms after ``en`` rose as 1.066
times its on-state value at tt on the schematic, while ``out`` had settled to within 10 mV and
``nbias`` sat 16 uV from its operating point.

Cause
-----

The benches read the reference current from a bench copy of MB1 whose gate follows ``nbias``
through an ideal controlled source. In the transient, the current through that source alternates
between about 0.47 and 0.53 uA from one time step to the next (trapezoidal ringing of the copy's
gate capacitance), so its last sample is off by several percent either way. ``powerdown`` read
0.985 at tt with 2 us steps, and ``startup`` happened to land on a sample near the mean.

Fix
---

``powerdown`` and ``startup`` now average the copy's current over the last 100 us of the run. Both
read 1.000 at tt on the schematic (``startup`` at 1 us and 1 ms ramps, and at code 20).
``wake_cold`` no longer reads the reference, since the ``powerdown`` bench covers the bias after a
wake-up.
