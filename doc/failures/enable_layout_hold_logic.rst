First passes of the enable layout with the hold logic
=====================================================

The hold logic and the delay were drawn into the old 35 x 29.6 um outline, the delay under XCM and
the logic above the header. The first passes failed DRC and LVS, and one extracted figure misled.

Met3 near the capacitor (DRC)
-----------------------------

The ``hold`` line first ran on met3 0.95 um below XCM's bottom plate and failed capm.2b (1.2 um
from the bottom plate to other met3) and capm.11. It now runs at y = 5.65 um. The same rule keeps
the logic's met3 right of x = 25.56 um, so the risers for ``hold``, ``en``, ``hq`` and ``vss`` are
met4, which also lets them cross the logic's met3 tracks.

Generated devices with one gate contact (DRC, LVS)
--------------------------------------------------

With ``topc 0`` or ``botc 0`` Magic draws the device from a different origin, so the diffusion and
pads sit 0.3 um lower than in the two-contact cell. Routes written for the two-contact geometry
put via pads 0.05 um from a gate pad. The script now takes every coordinate from the placed
device's own boxes.

Series stack next to its tap (DRC)
----------------------------------

The stack of 16 gates on one diffusion had its n-tap row 0.15 um below the diffusion, like the
generated rows, whose diffusion starts 0.5 um above their origin. poly.5 and diff/tap.3 failed
along both rows. The stack's tap rows now sit 0.5 um below its diffusion.

Via pads on bridges (DRC)
-------------------------

Adjacent strips of one net were joined by a 0.24 um bridge, and a via pad on the bridge left a
0.05 um notch against the strip (m1.2). The bridges now fill the whole height between the strips.

Resistor length (LVS)
---------------------

XRD drawn as ten strips of 20 um extracted at 197.01 um, 1.5 % short. The strips are 20.3 um and
extract at 200.01 um.

Off current read from gmin (extracted)
--------------------------------------

``off_current_ua`` at tt rose from 26 pA with the enable cell's schematic to 46 pA with its
extraction, with every node voltage the same to 1 mV. Each reverse-biased junction carries
1.80 pA, which is gmin (1e-12 S) across 1.8 V, and the extraction has more of them: the header's
drain alone is six junctions on ``vdda`` instead of one. The figure is an upper bound, as for the
held line in ``sink_hold_drift_gmin.rst``, and the rows keep a margin of three orders.
