Output level over 0.85 V at slow, hot, 1.98 V with low resistors
================================================================

The crossing runs with 30 mismatch samples put ``out`` at 0.851 V (mean plus 3 sigma) at ss,
85 C, 1.98 V with low resistors and capacitors, against the 0.85 V maximum.

Cause
-----

Three effects add at that crossing. The trip point of the self-biased core rises with the supply
(0.788 V there), the sink reference takes 360 nA instead of 300 nA with low resistors, which lifts
``out`` 54 mV above ``in``, and mismatch adds 11 mV. The nominal trip point at tt was also 16 mV
above the 0.65 V centre.

Fix
---

MN1 is 52 um wide instead of 36 um, which moves the trip point down by 14 mV at tt and by 25 mV at
that crossing. ``out`` now reaches 0.825 V there and 0.536 V at the low end (ss_cold). The core
draws 23 uA at tt instead of 19.5 uA, and Cc went from 15.5 pF to 18.4 pF to keep the phase
margin above 62 degrees at ff_hot.
