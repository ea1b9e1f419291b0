Hold delay raised the wake in-rush
==================================

With the reference-fed delay in place, ``wake_inrush_ua`` at ff_hot rose from 158.8 to 171.3 uA
(``powerdown``, schematic), and two later versions kept 2 to 12 uA of it at one corner or another.

Cause
-----

There were three sources, found from a scratch copy of the bench that wrote i(vdd) around the wake:

- The peak moved to the end of the delay. The trigger's feedback nfet XMSN3 (0.42/0.5) fed
  XMSN1 for several microseconds while ``dl`` ramped through the thresholds, tens of microamps.
- With the reference switched by ``en``, its 5 to 7 uA flowed during the ``vdda`` ramp and added to
  the peak.
- Starting it from ``hg`` through an inverter with a 0.42/8 pull-up added that inverter's own
  crowbar current while ``hg`` fell, 2.5 uA at ss_hot.

Fix
---

XMSN3 is 0.42/2 and XMSP3 0.42/1, the reference's switch XMRE is driven by ``hgb``, which rises only
once ``hg`` is low and the ramp is over, and the inverter's pull-up XMGP is 0.5/20. Extracted,
``wake_inrush_ua`` reads 26.7 to 156.8 uA at the five corners, against 38.7 to 159.1 uA for the
first cut on the schematic.
