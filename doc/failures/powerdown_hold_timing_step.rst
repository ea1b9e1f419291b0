Hold timing read at the bench's 2 us step
=========================================

While the hold delay was being sized, two versions of the enable cell that differed only in the
pull-up of the ``hgb`` inverter gave ``hold_delay_us`` of 28.8 and 25.5 us at ff_hot on the
``powerdown`` bench (schematic). A scratch deck with a 0.05 us step gave 28.0 and 28.1 us for the
same two.

Cause
-----

The bench runs ``tran 2u`` over 14 ms, so the step can reach 2 us while ``dl`` ramps, and the
measured crossing of ``hold`` moves with where the solver happens to land near the trigger's edge.
The same holds, on a smaller scale, for the figures read at the falling edge of ``en``.

Fix
---

The bench keeps its 2 us step, because the row's margins (about 10 us at each end) are far wider
than this error and a finer step over 14 ms would slow every run. The final cell was checked on a scratch copy
of the bench with a 0.25 us step (extracted, code 3). The delay read 30.1 to 43.4 us there, against
30.9 to 42.5 us on the bench, and the ``vdda`` drop at the opening 0.9 to 5.1 mV against 1.8 to
6.7 mV. Differences of about 1 us in ``hold_delay_us`` between runs are within this error.
