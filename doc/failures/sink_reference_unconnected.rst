Sink reference left unconnected
===============================

The first channel run at tt put ``out`` 0.38 V below ``in``. The sink drew no current, so the
whole 0.3 uA photocurrent flowed through Rf.

Cause
-----

The sink replica was drawn on an internal net (``gr``) while the port that receives the bias
current is ``iref``. The replica never saw its 0.4 uA, the gate line sat at 0 V and every bit was
off.

Fix
---

The replica's drain and gate are now the ``iref`` port itself. ``outdc`` prints the sink current
(``sink_na``) at every corner, so a dead sink shows up as a figure and not only as an output
offset.
