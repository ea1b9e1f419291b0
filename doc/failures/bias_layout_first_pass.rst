First passes of the bias layout
===============================

The first passes of ``layout/kontia_bias.py`` failed LVS, then DRC, and the first extracted run
moved the reference current. Each was mended in the script or the netlist before the cell was
signed off.

Strips read twice (LVS)
-----------------------

``st`` came out shorted to ``vss``, MS3's gate sat on ``vss`` and one drain of MS2 floated. MS2 and
MC2 are drawn with the same parameters, and Magic gives both the same inner cell, which then holds
every shape twice once both are read into one layout. The script paired the doubled list of MS2's
strips with its nets and dropped two wires from the first strip. The script now keeps each strip
once.

Snake length (LVS)
------------------

RB, drawn as four segments of 35 um, extracted at 136.23 um against 140 um, 2.7 % short and outside
LVS's 1 %. RC (ten segments of 38.3 um) came out 0.8 % short. Each bend extracts shorter than the
generator's length, so the segments are now 35.94 and 38.6 um, which extract at 139.99 and
383.01 um.

Distance to taps (DRC)
----------------------

Magic's latch-up rules found pdiff more than 15 um from an n-tap in the mirror row (LU.3) and ndiff
more than 15 um from a p-tap in the tall nfets (LU.2). The substrate ring and the taps at the ends
of each row left the middle of the 21 um long MC units and the tops of the 8 to 10 um wide nfets
too far. Taps now stand between every two mirror units, between the groups of the nfet row and
between the start-up pull-ups.

Reference current off by 3 % (extracted)
----------------------------------------

With the beta multiplier drawn as W = 4 um finger pairs, ``startup`` at tt read 517 nA from its copy
of MB1, while RB carried 496 nA, and the design error rose from 0.01 % to 3.2 %. A W = 4 um finger
falls in another model bin than the W = 8 um device of the schematic and conducts 4 % more at the
same Vgs, so the extracted cell was no longer the simulated one. Each unit is now a single
W = 8 um finger. MB3 and MB4 keep their W = 2 um units for the interleave, and the netlist lists them
as those units. The extracted reference runs at 496 nA against 501 nA in the schematic at tt.
