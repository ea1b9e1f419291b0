Main loop phase margin short at the fast corners
================================================

With Cc = 7.2 pF the main loop crossed at 7.5 MHz at ff_cold and 8.6 MHz at ff_hot, with 54.8 and
51.8 degrees of phase margin against the 55 degree limit.

Cause
-----

The self-biased core runs at 33 uA at ff_cold and 82 uA at ff_hot against 20 uA at tt, and the
crossover scales with its gm. The follower pole, at 10 to 14 uA, does not move as much.

Fix
---

Cc became 12.9 pF (80 um x 80 um MIM), which gave 73, 67 and 64 degrees at tt, ff_cold and ff_hot.
It rose to 18.4 pF later, when the follower and MN1 were widened (see the notes on the crossing
runs), and the crossover is now 2.7 MHz at tt, 4.5 MHz at ff_cold and 5.3 MHz at ff_hot. In this design the highest crossover is at ff_hot,
not at ff_cold as the hand analysis expected.
