Gate-line kick when the light is lost
=====================================

With code 20 set against 2 uA and the light lost for 1 ms (1 us edges), ``pd`` fell to 0.18 V at
tt and 0.15 V at ss_cold. After the light returned, ``out`` stayed more than 10 mV off its level for
0.36 ms at tt, 0.39 ms at ss_hot and 0.52 ms at ss_cold (``dark`` bench, extracted channel, before
the fix). An under-cancelled overload recovers in about 50 us.

Cause
-----

The feedback resistor can carry only (``out`` high - ``in``)/Rf, about 1.2 uA at tt, so with the
light gone ``in`` falls until the sink's bits can draw no more than that. The bit units leave
saturation, their source nodes fall with their current, and their gate charge moves the filtered
gate line ``gl`` by 5 to 7 mV. The line then settles with its own 0.49 ms time constant, and
``out`` follows it. The input clamp does not help, since it acts only with ``in`` above ``out``.

A cascode at each bit's drain was considered first. It cannot keep the units saturated here,
because the current the units may draw is set by what reaches ``in``, not by their drain voltage.

Fix
---

A keeper, MK (nfet_01v8, W/L = 64/1, gate on ``gl``, from ``vdd`` into ``in``), sources the
shortfall once ``in`` falls some 0.25 V below its level. It holds ``pd`` above 0.37 V and the kick on
``gl`` under 0.9 mV, and ``out`` is back within 10 mV in 34 to 57 us at the five corners. The
``dark`` bench and the row ``dark_recovery`` hold it, and the planted fault ``sink_keeper_removed``
takes it out again.
