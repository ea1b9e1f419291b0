Overload and code steps
=======================

The photodiode input of kontia is held at the TIA trip point while the sink cancels
the DC photocurrent. When the photocurrent exceeds the sink setting and what the feedback
resistor can carry, the output runs into the ground rail and ``pd`` rises until the two
junctions in series from ``in`` to ``out`` in the feedback cell conduct. The drain junction
of the off pfet in the sink (``XMCL``) stays as a backstop to ``vdd``. The code must then be
raised to cancel the new photocurrent, and the channel has to come back into its linear range.

We also look at a single code step of 100 nA. When the photocurrent steps by the same
amount at the same instant, ``out`` should not move, and what remains is the glitch of
the switching bits. With the photocurrent held, ``out`` moves by 0.1 uA x 1 Mohm.

Every figure below comes from the channel with every leaf cell extracted from its layout,
without mismatch, and was produced by ``python3 -m kontia.overload`` (``make overload``).

Overload at ss_hot
------------------

The corner is ss devices at 1.62 V and 85 C with high resistors and high capacitors. The photocurrent is 0.3 uA with code 3 until 1 ms. It then rises to 2 uA in 1 us while
the code drops to 0, and stays there for 2 ms. At 3 ms the code steps to 20 (``d4`` and
``d2`` high) with 10 ns edges through 1 kohm, and the 2 uA is kept. The run is made in each
range, with ``g`` low and high. In the 100 kohm range 2 uA moves ``out`` by only 0.2 V, so
the channel stays linear there.

============================================  =========  ==========
Figure                                        1 Mohm     100 kohm
============================================  =========  ==========
Highest v(pd) during the overload             1.045 V    0.607 V
Highest v(pd) above v(vdd)                    -575 mV    -1013 mV
Output before the overload (code 3, 0.3 uA)   0.541 V    0.593 V
Output at the end of the run (code 20, 2 uA)  0.218 V    0.560 V
Recovery from the code step to within 10 mV   0.0524 ms  0.00288 ms
============================================  =========  ==========

The recovery is measured from the code step until ``out`` stays within 10 mV of the
level it settles to. Note that this level differs from the one at code 3, because the
sink is not trimmed.

Code steps at tt
----------------

The corner is tt devices at 1.8 V and 27 C with nominal resistors and capacitors. Each step starts at 1 ms, with 10 ns edges on the code pins through 1 kohm. The peak is
the largest excursion of ``out`` from its level before the step, the shift is the final
level less that level, and the settling time runs from the step until ``out`` stays
within 1 mV of its final level.

========  =============  =========  ==========  =============
Code      Photocurrent   Peak (mV)  Shift (mV)  Settling (us)
========  =============  =========  ==========  =============
15 to 16  1.5 to 1.6 uA  11.9       -0.8        20
3 to 4    0.3 to 0.4 uA  3.1        -0.7        6
15 to 16  1.5 uA held    99.2       +99.2       41
3 to 4    0.3 uA held    99.3       +99.2       39
========  =============  =========  ==========  =============

The shift of a tracking step is the difference between the sink's own step and the
0.1 uA of photocurrent, so the held steps show the weight of the same code transition.

How the figures were made
-------------------------

The benches are ``benches/overload.sp`` and ``benches/overload_steps.sp``. The second
one holds four copies of the channel, each with its own photodiode model, code drive
and 500 fF load. They were run as follows, with the corners of ``benches/targets.toml``:

- ``signoff sim benches/targets.toml overload --corner ss_hot --samples 0 -j 1 --out build/signoff/targets.overload --at grange=0,1``
- ``signoff sim benches/targets.toml overload_steps --corner tt --samples 0 -j 1 --out build/signoff/targets.overload_steps``
