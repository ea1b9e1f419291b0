Gate line offset with a pseudo-resistor filter
==============================================

With the 5.3 Mohm gate-line resistor removed, so that the start-up diode pair (MBP1, MBP2) alone
tied ``gl`` to the replica as a pseudo-resistor, the sink lost most of its current. At code 20
against 2 uA it gave 712 nA at tt and 214 nA at ss_cold, and the input noise at code 20 rose to
10.3 pA/rtHz at tt. In the ``startup`` bench ``out`` never came within 10 mV of its level in the
6 ms after the ramp at tt and ss_hot.

Cause
-----

At zero bias the diode pair is a resistance of many gigaohms. The leakage on ``gl`` (the drain and
source junctions of the bypass and of the capacitor devices) flows through it and pulls the line
well below the replica gate, and nothing else sets the line's DC level. Above a few tens of
millivolts the pair conducts exponentially, but the last part of the settling always runs at the
small-signal resistance at zero bias, so a filter resistance high enough to matter for noise is
also too slow for the start-up limit. This holds for any element without memory.

Fix
---

The res_high_po filter resistor stays, and the gate-line capacitance grew instead (144 pF with
3.42 Mohm, the same 0.49 ms time constant), which lowers the resistor's own noise at ``gl``. A lower
filter corner needs a bypass that is switched off by a timer after the supply and the reference
have settled, which was not built. The ``sink`` bench now prints ``gl_offset_mv`` and
``sink_vs_replica_pct`` (code 16 against the 16-unit replica) so that an offset shows.
