Code-step bench blind to the edge rate
======================================

The ``code_step`` bench took the peak of each output from its level before the step, with 1 us
pin edges and with 10 ns edges, and subtracted the two peaks. At ss_hot both peaks were the settled
shift of the step itself (19.06 mV each), so no glitch from the slow edge could show, and at ff_hot
the figure was -1.67 mV. The row ran at tt only and on the step from code 3 to 4 only.

Cause
-----

Two peaks taken from one level each say nothing about when or why each copy moved. Wherever the
sink's own step differs from the 0.1 uA of photocurrent by more than the glitch, both peaks are
that shift.

The first rewrite took the peak of the difference of the two outputs, both copies running side by
side with the pins of both centred on the instant at which the photocurrent steps. Both copies
kick ``out`` by 3 mV (code 3 to 4) or 11 mV (code 15 to 16) within 50 ns as their bits change
over, and the slow copy's Schmitt triggers fire about 25 ns away from the fast copy's, because a
1 us edge needs 20 ns or more to cross half the hysteresis. Inside the slow edge the difference is
then mostly one kick seen against a copy that has not yet moved, 3.15 mV and 10.2 mV at tt, while the two copies' own peaks differ
by only 0.48 mV and 0.75 mV.

The difference after the edge is a few tenths of a mV, and at ngspice's default reltol of 1e-3 it
read 0.13 to 0.35 mV at tt between runs that differed only in their time grid or integration
method. With reltol 1e-4 or 1e-5, with and without gear and 5 ns steps, it reads 0.29 to 0.32 mV.

Fix
---

- One deck runs two copies of the channel, each with its own photodiode, from the same
  photocurrent step of 0.1 uA in 10 ns at ``code_step``. Both copies' pin edges are centred on that
  instant. Parameter ``code`` selects the step (3 to 4 by default, 15 to 16 for the stretch row).
- The figure is the peak of ``out_slow - out_fast`` from 0.1 us after the slow edge ends. The
  charge that the edge rate moves stays on ``out`` for several us (Rf Cf is about 8 us), while the
  offset in time does not. The difference inside the edge is printed as ``edge_difference_mv``.
- The deck sets reltol to 1e-4.
- No figure is printed unless both copies are flat before the step and their difference has fallen
  under 0.1 mV, or a tenth of its peak, by the end of the 50 us window.

We chose two runs of a two-copy deck over one deck of four copies. At tt and the default reltol the
four-copy deck took 60 s of ngspice time against 21 s for the two-copy deck at code 3, the two run
at the same moment.

Results
-------

The figures below come from ``signoff sim signoff/kontia.toml code_step --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`` with every leaf extracted and the sink as drawn before its
triggers are resized (DR28). Each step gives the figure and the peak of each copy from its own level before the step, in mV.

=======  ======  ======  ======  ========  ======  ======
Corner   3 to 4  Slow    Fast    15 to 16  Slow    Fast
=======  ======  ======  ======  ========  ======  ======
tt       0.31    3.44    2.96    0.49      12.15   11.40
ss_cold  0.20    2.27    2.39    1.32      7.46    8.97
ss_hot   2.38    18.92   18.89   9.14      19.19   19.00
ff_cold  2.02    19.30   19.30   10.11     19.24   19.23
ff_hot   1.02    4.29    3.74    4.97      11.13   14.57
=======  ======  ======  ======  ========  ======  ======

The peaks near 19 mV at ss_hot and ff_cold are the settled shift of the step, as before. The misses
at ss_hot, ff_cold and ff_hot (and at ss_cold for 15 to 16) follow the trigger centres and the
hysteresis of DR28: the rising and falling bits of one step
change over some tens of ns apart with 1 us edges, and the bits that change carry 0.3 uA (3 to 4)
or 1.5 uA (15 to 16) in that time.

To show that the figure moves, a scratch copy of the tt runs delayed the slow copy's rising pin by
100 ns against its falling pins. The figure rose from 0.31 to 4.60 mV at code 3 to 4 and from 0.49
to 16.1 mV at code 15 to 16.
