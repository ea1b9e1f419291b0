Input devices at the edge of saturation at ff_hot
=================================================

The first ``openloop`` run at the five corners gave a Vds - Vdsat margin of 7 mV for MN1 and
39 mV for MP1 at the fast corners, and the boost_n output stood 32 mV under its ceiling at ff_hot.

Cause
-----

``vrefn`` comes from a follower gated by ``in``. As a regular nfet_01v8 its Vgs left ``vrefn``
only 65 mV above Vdsat(MN1) at tt and 7 mV at ff_hot, where MN1 runs at 82 uA with a Vdsat of
0.28 V. On the other side the pfet follower was too narrow, which put ``vrefp`` too high. At
ff_hot the narrow cascode MN2 also needed a large Vgs, which pushed ``gcn`` up.

Fix
---

The ``vrefn`` follower is an nfet_01v8_lvt, the ``vrefp`` follower is 200 um wide, and MN2 is
40 um wide. The margins are now 0.10 V (MN1) and 0.12 V (MP1) at ff_hot. MN1 keeps at least 0.15 V at the
other corners and MP1 at least 0.09 V (ff_cold). The boost_n output has 60 mV of room at ff_hot.
