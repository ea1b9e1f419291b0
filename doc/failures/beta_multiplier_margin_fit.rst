Beta multiplier margin that could not fail
==========================================

The row ``beta_multiplier_phase_margin`` read 81.2 to 82.4 deg in every recorded run, and no
change to the bias cell could have brought it under its 45 deg limit.

Cause
-----

The ``stability`` bench injected a current at ``pbias``, read the response at ``nbias`` and fitted
a second-order equivalent at the response's -90 deg point. The beta multiplier's loop is positive
with a gain of about 0.34, so it never crosses 0 dB and its closed-loop response has two real
poles. At its -90 deg point such a response has at most half its low-frequency magnitude, so the
fit always gave zeta of 1 or more and a margin of 76.3 deg or more, whatever the circuit did.

Fix
---

What decides this loop is its positive gain, which must stay below 1 at every frequency. The row is
now ``beta_multiplier_loop_gain``, the peak of that gain from 1 Hz to 1 GHz, at most 0.5 at the five
corners. The bench reads it as the product of the two stage gains, with a current into ``pbias``
and then into ``nbias``, and gets 0.333 to 0.355 on the extracted cells. Scratch copies of the bias
netlist with K cut to 2 (0.576) or with KM down to 1.2 (0.797) fail it (see ``doc/bias.rst``).

A reading we did not keep
-------------------------

The current-injection ratio i2/(i2 - i) at MB2's drain, with i2 read from a bench copy of MB2,
looked exact because it reads the very current of the break. It agrees at DC but levels out at 0.17
to 0.23 above 100 MHz, since MB2's drain capacitance draws current straight from ``pbias`` and the
ratio then reads a capacitive divider. The same ratio with i2 taken from a copy of RB follows a
broken loop within 5 % up to 1.0 to 3.5 MHz. Both copies also misread once the drawn device changes.
