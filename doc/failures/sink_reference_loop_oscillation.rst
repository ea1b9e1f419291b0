Sink reference loop oscillation
===============================

With MC1 enlarged from W = 4 um, L = 8 um to W = 8 um, L = 16 um for less flicker, the ``sink``
bench at tt showed steps from 65 to 109 nA where they had been 96 to 101 nA. ``vgd`` jumped by up
to 1.1 V during the code staircase. The same run, which also had a wider MC3 and MC4, gave
0.528 pA/rtHz at code 20 against 0.524 before.

Cause
-----

The Vgs/R loop (MC1, the follower MC2 and RC) has its dominant pole at ``vgd``, set by the 50 fF
XCC, and its second pole at ``vg``. Four times the gate area of MC1 on ``vg`` moved the second pole
down far enough to leave the loop unstable, so it oscillated at low level after the first code
step.

Fix
---

XCC is 200 fF (10 x 10 um MIM). With the larger MC1 the steps are again even (95.7 to 100.3 nA at
tt, 80.5 to 84.2 nA at ss_hot) and the ``startup`` bench settles as before. A return of this
shows in the smallest and largest steps that the ``sink`` bench prints, because an oscillating
reference spreads the 31 steps. Only a step that falls under 1 nA fails a row.
