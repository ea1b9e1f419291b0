Sink reference noise over the limit
===================================

The first noise run gave 0.42 pA/rtHz averaged over 0.5 to 10 kHz at tt. The largest shares were
the pfet mirror of the sink reference (MC3 and MC4, 0.21 pA/rtHz each) and MC1 (0.13 pA/rtHz).

Cause
-----

The gate-line filter was sized with a 1 kHz corner, but its resistor of 2.5 Mohm and the 11 pF on
the line gave 5.8 kHz, so the reference noise reached the active bits almost unfiltered. The
mirror devices were also small (16 um2), with a high flicker density.

Fix
---

The filter is 5.3 Mohm with 85 pF of nfet gate capacitance (corner near 320 Hz), and the mirror
and MC1 have 160 um2 and 32 um2 of gate. The total fell to 0.195 pA/rtHz at tt. The gate line
now settles in about 3 ms after the supply ramp, see the design review table (DR6).
