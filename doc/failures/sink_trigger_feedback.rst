Code-pin trigger without hysteresis at ff_hot
=============================================

The Schmitt trigger in front of each sink bit had 0.42/0.15 um nfet stacks, 0.84/0.15 um pfet
stacks and a feedback pair 0.42 um wide and 1 um (pfet) and 3 um (nfet) long. On the extracted
sink the ``hysteresis`` testbench gave 68.9 mV at tt but 0.6 mV at ff_hot and 64.4 mV at
ff_cold, with the centre of the two thresholds 62.9 mV above vdd/2 at ss_hot and 43.1 mV below it
at ff_cold (the same deck with the former sink put in a copy of its run folder by hand).

Cause
-----

The long feedback devices were weak against the stacks. Each threshold then sat close to the trip
point of the stacks as a plain inverter, which follows the nfet to pfet strength ratio and moves
by about 120 mV over the corners. At ff_hot the feedback no longer held the middle nodes, so the
two thresholds met.

Fix
---

The nfet stack is 0.84/0.15 um like the pfet stack, and both feedback devices are 0.42/0.5 um.
The feedback is then strong enough that each threshold is set by devices of one type against each
other. The extracted sink gives 105.3 to 327.8 mV of hysteresis with the centre between -29.3 and
+31.2 mV over the five corners.

What was tried
--------------

The sizings were first compared on the schematic trigger and inverter alone, outside the
repository, with the pin ramped over 100 us.

- Feedback devices about as strong as the stacks (0.15 to 0.3 um long) kept the centre within 14
  to 20 mV at every corner, but with 430 to 820 mV of hysteresis. Each bit would then switch 120
  to 210 ns after the middle of a 1 us pin edge, and the rising threshold would reach about 70 %
  of vdd. They were not taken.
- Longer stacks (0.5 and 1 um) with weaker feedback kept the hysteresis near 100 to 300 mV but
  moved the centre by up to 96 mV at ff_hot.
- A first search ran the nfet and pfet sides with different opposing stacks and added their
  offsets, on the grounds that each threshold depends on one side only. That holds within a few
  millivolts only while the opposing stack is the one it was run with. A pairing that the sum put
  at +8.5 mV at ff_hot measured +96 mV when simulated as a whole, so every candidate was then
  simulated complete.
