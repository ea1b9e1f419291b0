First pass of the feedback layout
=================================

Extracted Cf above its value
----------------------------

The first layout drew Cf as six 26.775 um MIM units, which at tt give the 8.709 pF of the four
32.83 um units in the schematic. The extraction added 391 fF between ``in`` and ``out`` on top of
the six devices, from the fringe between each met4 top plate and the wider met3 bottom plate and
from the two straps. That is 4.5 % more Cf, and the extracted cell gave a corner of 17.52 kHz at tt
(``signoff sim signoff/kontia_feedback.toml ac --corner tt``).

The units are now 26.18 um (8.33 pF as devices), and the extraction brings them to 8.70 pF with
its 374 fF, so the extracted cell gives 119.99 dBohm and 18.32 kHz at tt. The schematic alone
now has the smaller Cf and a corner of 19.16 kHz at tt (the same bench with ``--schematic``).

Guard ring contacts on the wrong side
-------------------------------------

LVS first found ``out``, ``g`` and ``vss`` shorted. The script picked the side of a guard ring by
its extreme coordinate, and the bottom of the ring ties with its side there, so the vss contacts
went along the bottom of the Rf ring and the switch's ring, across the ``out`` riser of Rf and the
gate wire. The side is now chosen among the ring's pieces of the right orientation.

Met1 spacing at the range switch
--------------------------------

The met1 loop that joins the switch's two gate contacts ran 0.115 um from a source via1 pad,
under the 0.14 um rule (m1.2). The loop now keeps 0.2 um from the last strip.
