Code step against a ramped photocurrent
=======================================

With a Schmitt trigger and an inverter in front of each bit's switches, the first ``code_step``
bench gave 3.60 mV at ``out`` with 1 us pin edges against 2.33 mV with 10 ns edges at tt, a
difference of 1.27 mV against the 1 mV row. In that bench the 0.1 uA photocurrent step ramped
over the same 1 us as the pins.

Cause
-----

The sink changes its current in one step, where the pin crosses the trigger's threshold, so
it cannot follow a ramp. Before the step the ramp has already put 0.1 uA x T / 2 of charge
into ``in`` (about 1.4 mV across Cf at mid-edge), and the trigger switches 45 ns after mid-edge,
which adds 4.5 fC. Neither has anything to do with the switches, and both grow with the edge
time. The switches themselves, which overlapped for up to 0.35 us without the trigger, now
overlap for about 1 ns.

Fix
---

The bench steps the photocurrent in 10 ns at the middle of the pin edge, the instant at which a
logic input is timed, in both channels. The difference is then 0.35 mV at tt on the schematic.
The trigger's hysteresis is 70 mV and centred on vdd/2 at tt (feedback devices 1 um and 3 um
long), so the rising and falling bits of one code step switch within a few ns of each other.
