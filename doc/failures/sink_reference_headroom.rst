Sink reference out of headroom at ss_cold
=========================================

At ss_cold the sink reference gave 0.26 uA instead of 0.4 uA, and ``out`` sat 110 mV below
``in``.

Cause
-----

The V/R loop stacks a pfet_01v8 diode (MC3) on the follower MC2 and on the Vgs of MC1. With the
pfet threshold at 1.17 V at ss_cold, 1.62 V leaves no room: MC2 sat at Vds = 0 and the loop
could not push Vgs(MC1) onto RC.

Fix
---

MC3 and MC4 are pfet_01v8_lvt. The reference now holds 0.40 uA at ss_cold, and ``outdc`` prints
the sink current at every corner.
