Hold opened after vdda had fallen
=================================

The first cut of the hold timing took ``hold`` from the header's gate: XMDD emptied the delay node
once ``hg`` rose, and the Schmitt trigger then raised ``hold``. The ``powerdown`` bench (schematic,
tt) read ``hold`` crossing vdd/2 55 ns after ``en`` fell, when ``vdda`` had already dropped 471 mV.
At ff_cold the drop was 304 mV and the held line drifted 18.7 mV over 10 ms, against the 1 mV row.

Cause
-----

XMIP turns the header off within nanoseconds of ``en`` falling, and the channel then pulls
``vdda`` down faster than the chain from ``hg`` through the delay node and the trigger can raise
``hold``. While the switch is still closed, the sink's bypass drains ``gl``.

Two repairs that did not hold
-----------------------------

- A direct pull-up of ``hold`` from ``en`` (XMHU, 1/0.15) against a long series nfet in the
  trigger's pull-down brought the crossing ahead of the middle of the ``en`` edge, but ``vdda``
  still fell 72 mV at tt and 167 mV at ff_cold by then (schematic). XMHU and XMIP have the same
  gate and turn on together, so the header's turn-off cannot be beaten by sizing alone.
- With the header's pull-up held back by ``holdb`` but a weaker XMHU (L = 0.35 um) and a shorter
  XMHE (L = 4 um), ``hold`` rose slowly against the trigger's pull-down, ``holdb`` fell as soon as
  ``hold`` passed its inverter's threshold, below vdd/2, and ``vdda`` fell 270 to 405 mV before
  ``hold`` reached vdd/2.

Fix
---

XMHU pulls ``hold`` up from ``en`` directly, against the long XMHE (0.5/8) in the trigger's
pull-down. XMIQ, in series with XMIP and gated by ``holdb``, lets the header turn off only once
``holdb`` has fallen, and XMBN (0.42/2) is the weak side of that inverter, so ``holdb`` falls only
with ``hold`` near vdd. Extracted, ``hold_open_vdda_drop_mv`` reads 1.8 to 6.7 mV at the five
corners, most of it the header's own drop, and ``hold_drift`` 0.34 to 0.43 mV.
