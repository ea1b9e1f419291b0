Hold delay from a long pfet
===========================

The first cut's close delay charged a 10 x 10 um nfet gate through one pfet of W = 1 um,
L = 20 um with its gate at ``hg``. It closed ``hold`` 3.1 us after ``en`` rose at tt (``powerdown``,
schematic), and the same circuit in a scratch deck with a lumped load spread from 1.92 us at ff_cold
to 5.50 us at ss_hot, 2.9:1, against the 3:1 that the 20 to 60 us window allows with no margin.

Cause
-----

The pfet's saturation current goes with its mobility and with (vdd - Vt)^2, while the trigger trips
at a fixed fraction of vdd. The slow end (ss_hot: 1.62 V, low mobility) and the fast end (ff_cold:
1.98 V, high mobility) then differ by the product of both. A longer or stacked pfet only moves the
whole range.

Fix
---

A reference sets the current instead: I = (vdd - Vsg)/R through 16 diode-connected units and a
200 um res_high_po, mirrored at 1/256 by 16 of the same units in series. The delay capacitor is a
pfet gate to ``vdd``, which stays inverted until ``dl`` is one pfet threshold below ``vdd``, and the
trigger trips near there, so the charge to the trip and the current both scale with vdd less a
threshold. What remains is the resistor's corners (1.33:1) and the trigger's threshold. Extracted,
``hold_delay_us`` reads 30.9 us at ff_hot to 42.5 us at ss_cold (``powerdown``), 1.38:1.
