Hold switch between the filter and the line
===========================================

In the first cut of the hold, the switch MHS (pfet_01v8_lvt, well on ``gl``) sat between XRG and
``gl``, with XRG and the bypass pair on its driven side. The code-20 start-up against 2 uA at
ss_cold (``startup`` at ramp 1u, schematic cells) settled in 2.88 ms with a 2/1 um switch, against
2.75 ms with the switch shorted. Widening it helped little: 4/0.5 um gave 2.83 ms, 8/0.5 um
2.83 ms and 16/0.5 um 2.82 ms. The other corners moved alike by smaller amounts.

Cause
-----

The switch's gate is at 0 V when closed, so its overdrive is the level it passes. At start-up the
bypass pair lifts the driven side only to about a threshold below ``iref``, some 0.5 V at ss_cold,
and there the lvt pfet is still in weak inversion. For the first 200 us ``gl`` trailed the driven
side by 0.1 to 0.45 V, while with the switch shorted it followed the bypass at once. Width only
scales a subthreshold current, so it could not close the gap. Its closed resistance at the line's
settled level (13 to 24 kohm for 2/1 um) was never the limit.

Fix
---

The switch moved to the ``iref`` end of XRG, between ``iref`` and a new net ``gf`` that carries
XRG's head, the bypass pair and the switch's well. It now always passes the replica's level, about
1 V, and 2/0.5 um settles the same start-up in 2.76 ms at ss_cold, within 9 us of the shorted
switch at every corner. XRG and the bypass pair are now on the held side. Their four junctions
add about 1.1 pA of leakage at ff_hot, and the sink note's section on the hold switch gives the
whole budget.
