Held-line drift set by the simulator's gmin
===========================================

When the hold switch moved to the ``iref`` end of XRG, the ``powerdown`` bench's ``hold_drift_mv``
rose from 0.0004 to 0.33 mV at tt and from 0.10 to 0.52 mV at ff_hot (code 20, schematic cells,
the same enable netlist for both). Read as leakage over 144 pF in 10 ms, that is 4.8 pA at tt,
where the junction models give well under 0.01 pA.

Cause
-----

ngspice puts gmin, 1e-12 S by default, across every junction of a MOSFET. Each reverse-biased
junction on the held side therefore leaks about 1 pA at the line's 0.85 to 1 V, whatever its size.
With the switch at the ``iref`` end the held side holds five such junctions (the four of the bypass
pair and the switch's p+ on ``iref`` against its well), against one in the first cut. With gmin at
1e-16 S the same runs drifted 0.028 mV at tt and 0.18 mV at ff_hot, against 0.069 and 0.038 mV for
the first cut.

Fix
---

No design change. The leakage of the hold switch is measured in a scratch deck with gmin at 1e-20 S
(the sink note, section "Hold switch"), and the bench figure is read as an upper bound: about
0.3 mV of the 0.33 to 0.44 mV that ``hold_drift`` reads at the five corners is gmin. Comparing two
hold designs on the bench alone favours the one with fewer junctions on the held side, not the
one that leaks less.
