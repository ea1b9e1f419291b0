Threshold testbench misread by trapezoidal ringing
==================================================

The first ``hysteresis`` deck read a threshold where the current through the ammeter at ``in``
crossed the middle of its bit's step. With the default trapezoidal integration and a 0.5 us
largest step, bits 2 and 4 had no falling threshold on the schematic sink at tt. With Gear at the
same step, the rising thresholds of bits whose triggers are identical still spread over 6 mV.

Cause
-----

``in`` is held by a voltage source, and the current into a capacitive node from an ideal source
rings from one time point to the next under the trapezoidal rule after each switch. The ringing
did not decay (+5.3 and -4.5 uA about a 0.4 uA level), so the first falling crossing after the top
of the ramp was one of its swings. Separately, ngspice's ``meas ... when`` placed the crossing up
to one time point early, which is up to 9 mV of pin ramp at a 0.5 us step.

Fix
---

The deck integrates with Gear (``.option method=gear``), which damps the ringing, and limits the
step to 0.1 us. On the schematic sink at tt a 0.02 us step puts the five bits within 0.5 mV of each
other, and the 0.1 us step moves a threshold by at most 1.3 mV from there. On the extracted sink
the five bits agree within 1.6 mV at every corner. Each measure is preset out of range
before it runs, and the deck prints no figure if any threshold is missing.
