Range-change bench with en floating
===================================

When pin ``en`` was added, the ``range_change`` bench kept its own copy of the pin fixture, which
had no driver for ``en``. The node hung on the gates of the enable cell's driver alone, the
operating point failed at every corner, and ngspice's transient fallback found one in which the
channel happened to run. The row was met, with figures close to those of the earlier landing, and
signoff noted the fallback.

Cause
-----

Every other bench takes ``en`` from ``benches/fixture.sp`` or drives it itself. This one copies the
fixture's lines rather than including it, so the new line did not reach it.

Fix
---

The bench ties ``en`` high through 1 kohm as the fixture does. Its operating point now converges
without the fallback at the five corners, and ``range_change`` reads 0 to 0.018 ms as before.
