Code-step charge from the sink's drain tracks
=============================================

The first drawn sink passed DRC and LVS, but the ``code_step`` bench at tt (core, boosters and
sink extracted) gave a peak of 5.11 mV at ``out`` with 1 us pin edges and 6.93 mV with 10 ns
edges, against 1.99 and 1.54 mV with every cell as a schematic
(``signoff sim signoff/kontia.toml code_step --corner tt``, with and without ``--schematic``).
The difference, -1.82 mV, is no longer a figure that the ``code_step_glitch`` row can judge,
since signoff refuses a negative value against a lone maximum.

Cause
-----

A bit's drain swings between ``vdd`` and the level of ``in`` when its switches change over, and
the charge of that node passes into ``in``. The units of every bit were spread over the whole
200 um unit column, with the logic at its foot, so each drain track ran most of the column's
length. The tracks sat 0.8 um apart, and at the step from code 3 to 4 bit 1 rises while bit 2
falls, so their coupling counted twice. The extraction gave ``db2`` 30 fF (11.3 fF to ``db3``,
9.3 fF to ``db1``), where the schematic's wire load was 6 fF. Adding the same loads to the
schematic sink reproduced the 5 mV peaks.

Fix
---

- The drain tracks are 2 um apart and 0.3 um wide.
- Bits 1 and 2 sit next to the centre of the column, beside bit 0, so they remain common-centroid
  and their tracks stay short. The replica and bits 3 and 4 are still spread over the column.
- The logic column faces the centre of the unit column in place of its foot.

``db2`` fell to 9.7 fF and ``db1`` to 5.8 fF. The same bench now gives 3.37 mV with 1 us edges and
2.99 mV with 10 ns edges, 0.38 mV apart, inside the 1 mV row. With the extracted wiring of every
sink net added to the schematic sink as loads to vss, the bench gives 2.89 and 2.82 mV, so most
of the remaining rise over the schematic is wiring capacitance to ground, and the coupling between
the sink's nets adds about 0.5 mV with slow edges.
