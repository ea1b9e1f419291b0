Start-up device left on
=======================

After the beta-multiplier nfets were widened to W/L = 8, the start-up node ``st`` stayed at
1.3 V at tt and ff_cold, so MS3 kept injecting current and the reference ran at 1.8 uA instead
of 0.5 uA. The nfet current mirrors were also left at the old ratio, so the follower ran at
2 uA.

Cause
-----

The lower Vgs of the wider MB1 left MS2 (W/L = 2) too weak against the pull-up MS1, a single
pfet_01v8 of W/L = 0.42/20 that passes about 1 uA at ff_cold.

Fix
---

MS2 is W/L = 16 and the pull-up is three such pfets in series. The mirrors from ``nbias`` were
rescaled to MB1 (follower sink W = 160 um, boost_p tail W = 16 um at L = 1 um). The ``startup``
bench compares the reference current of its ``.nodeset`` operating point with n Ut ln 8 / Rb and
stops when they differ by more than 10 %.
