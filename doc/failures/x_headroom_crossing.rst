No swing left at x at slow, hot and 1.98 V
==========================================

The crossing runs (``make crossings``) found ``x_margin`` at -0.053 V at ss, 85 C, 1.98 V with low
resistors and capacitors, and only 0.028 V at ss, -40 C, 1.62 V with low resistors. MP2 was still
saturated, but the 0.1 V kept for signal swing at ``x`` was gone.

Cause
-----

``x`` sits one follower Vgs above ``out``. With low resistors the sink takes more than 0.3 uA,
so ``out`` sits above ``in`` (0.84 V at the hot crossing), and the follower's body effect at that
source voltage added about 0.1 V to its Vgs. The five sign-off corners pair low resistors only
with the fast process, so they did not show it.

Fix
---

The follower is 120 um wide and its body is tied to ``out`` (an isolated p-well in a deep
n-well, to be drawn with the layout). ``x_margin`` is now at least 0.14 V at the crossings and
0.20 V at the five corners. The condition is a row of the project's own in
``signoff/kontia.toml`` (``x_headroom``) and in ``benches/targets.toml``, the configuration that
``make crossings`` runs.
