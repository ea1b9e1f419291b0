Channel model
=============

The Python model (``kontia/model.py``) describes the channel as an inverting amplifier
with the feedback network from ``out`` to ``in`` and an admittance from ``in`` to AC
ground. The open-loop gain runs from ``in`` to ``out`` with the follower included:

.. math::

   A(s) = \frac{A_0}{(1 + s/\omega_{p1})(1 + s/\omega_{p2})}, \qquad
   Z_f = R_f \parallel \frac{1}{s C_f}, \qquad
   Y_{in} = g_{in} + s C_{in}

.. math::

   Z_t = \frac{-A Z_f}{1 + A + Z_f Y_{in}}

The sign is negative at DC because light pulls ``out`` down. ``transfer()`` returns the
same response as polynomials in s for time-domain work.

The input-referred noise density leaves out the photocurrent's own shot noise:

.. math::

   i_n^2 = \frac{4kT}{R_f} + e_n^2 \left| \frac{1}{Z_f} + Y_{in} \right|^2 + i_{sink}^2(\mathrm{code})

T is the corner's temperature. The sink power is fitted at every frequency as
a·code + b·code², where a stands for the bits' own uncorrelated noise and b for the
reference and gate line that all selected bits share. The two terms are solved from the
densities at codes 3 and 20.

The output level is ``trip_v - (iph - isink(code)) * rf``. The loop holds ``in`` at the
core's trip point, so the follower's shift is already inside ``trip_v``.

Parameters
----------

Every parameter comes from a transistor simulation at the corner in hand. The decks are
in ``benches/model/``, and the bench includes the corner's header and the netlist that
signoff gives it, so in ``signoff/kontia.toml`` every leaf cell is simulated as extracted
from its layout.

==================  ==========================================  ==========================================
Parameter           Block simulation                            Taken as
==================  ==========================================  ==========================================
``rf``, ``cf``      feedback network alone, ``out`` driven,     1/Re(Y) at 1 Hz, Im(Y)/w at 1 kHz
                    ``in`` held at the trip point
``cin``             core, boosters, bias, sink at code 3,       Im(Y)/w at 1 kHz, plus the feedback
                    follower and photodiode, ``in`` driven and  network's own capacitance at ``in``
                    ``x`` held at its open-loop level
``gin``             the same run                                Re(Y) at 1 Hz
``a0``, ``fp1``     core, boosters, bias and follower, loop     gain at 1 mHz and its -3 dB frequency
                    closed at DC by 1 TH and driven through
                    1 F, 500 fF on ``out`` and the feedback
                    network into the photodiode
``fp2``             the same run                                fits the phase at unity gain after the
                                                                dominant pole
``trip_v``          the same run, operating point               v(in)
``en``              the same run, .noise from 0.1 Hz to 1 MHz   input-referred density
``sink_codes``      bias and sink, ``in`` held at the trip      current out of ``in`` at each code
                    point, one operating point a code
``sink_noise``      the same run, .noise at codes 3 and 20      short-circuit current noise at ``in``
==================  ==========================================  ==========================================

The same run then simulates the whole channel on transistors as the ``ac`` testbench
does (code 3, 0.3 uA, photodiode model, 500 fF load) and compares the two at 1 kHz. The
bench stops with an error when ngspice fails, when a log shows an error or a transient
operating point, or when the sink draws less than one code step at code 31 (the bias
reference did not start). It writes the model to ``model.json`` in its run folder.

Results
-------

The figures below are those of the ``model`` bench in ``signoff run signoff/kontia.toml``,
which runs it at the five corners, from the landing in which the core and boosters were
extracted and the rest schematic. The datasheet gives the same figures with every leaf
extracted, in both ranges, and they differ from these by less than 0.5 % apart from the poles.

===============================  =======  =======  =======  =======  =======
Figure                           tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================  =======  =======  =======  =======  =======
Model transimpedance (dBohm)     119.99   120.57   121.10   118.65   119.19
Channel transimpedance (dBohm)   119.99   120.57   121.10   118.65   119.19
Error at 1 kHz (dB)              7.3e-7   1.1e-5   1.8e-6   4.9e-6   4.5e-7
Model bandwidth (kHz)            18.32    15.95    14.38    24.15    22.70
Channel bandwidth (kHz)          18.32    15.95    14.38    24.14    22.70
Model noise (pA/rtHz)            0.189    0.164    0.191    0.184    0.216
Model output level (V)           0.6542   0.5548   0.5448   0.7682   0.7682
rf (Mohm)                        1.000    1.070    1.138    0.857    0.912
cf (pF)                          8.70     9.76     9.76     7.70     7.70
cin (pF)                         7.54     7.31     7.44     7.59     7.41
gin (nS)                         3.67     4.40     3.29     4.46     3.53
a0 (dB)                          105.7    110.5    106.2    102.6    98.3
fp1 (Hz)                         26.4     0.63     12.5     69.9     141.7
fp2 (MHz)                        9.73     4.14     7.78     12.24    12.13
trip_v (V)                       0.6535   0.5522   0.5991   0.7072   0.7594
===============================  =======  =======  =======  =======  =======

The model's noise is compared with the ``noise`` rows of the same sign-off run, and its output
level with ``signoff sim signoff/kontia.toml outdc --corner C --samples 0 -j 1``. Both are runs
with the core and boosters extracted and the rest schematic, and the output level is taken
without mismatch.

=======  =====================  =====================  =================  =================
Corner   Model noise (pA/rtHz)  .noise (pA/rtHz)       Model out (V)      outdc out_v (V)
=======  =====================  =====================  =================  =================
tt       0.1890                 0.1890                 0.6542             0.6541
ss_cold  0.1643                 0.1643                 0.5548             0.5547
ss_hot   0.1911                 0.1911                 0.5448             0.5447
ff_cold  0.1837                 0.1837                 0.7682             0.7681
ff_hot   0.2162                 0.2162                 0.7682             0.7680
=======  =====================  =====================  =================  =================

The model's ``a0`` agrees with ``gain_db`` of the ``openloop`` testbench in the same sign-off
run (105.6 dB at tt, 110.3 dB at ss_cold). At ss_cold that testbench reads its gain at
0.1 Hz, only a factor of 6 below the 0.6 Hz pole, so it reads about 0.1 dB low.

Since the enable cell was added, both the model's open-loop block and the ``openloop`` testbench
run from the supply header, whose resistance carries the follower's output current and moves the
core's trip point with ``vdda``. In the sign-off run with every leaf extracted this lowers ``a0``
to 87.4 to 89.2 dB and ``gain_db`` to 84.1 to 85.5 dB, and moves the dominant pole up to keep the
same gain-bandwidth product (178 Hz at tt). We have not traced the 3 to 4 dB between the two
figures. The transimpedance and its agreement with the channel are unchanged.

The bench takes about 6 s a corner on one core.

Limits of the model
-------------------

- The loop gain at 1 kHz is 46 dB at ss_cold, where the dominant pole falls to 0.6 Hz,
  and 68 to 81 dB at the other corners. The amplifier therefore moves the transimpedance
  at 1 kHz by at most 0.002 dB, and the agreement row mostly checks ``rf`` and ``cf``.
  The amplifier parameters show up in the bandwidth and in the noise above a few kHz.
- The two-pole fit gives the right phase at the open-loop unity-gain frequency only.
  The booster doublets and the follower's higher poles are not modelled, so the model
  is not meant for phase margin.
- ``cin`` is taken with ``x`` held, so the coupling from ``in`` to ``x`` (about 2 fF in
  the extracted core) is left out. It acts as a small addition to ``cf``.
- The sink noise at codes other than 3 and 20 comes from the a·code + b·code² fit.
- Mismatch is not modelled. The bench runs once for each corner at the nominal sample.

Planted fault
-------------

The fault ``feedback_resistor_half_length`` draws the feedback resistor at half its
length. The model and the channel move together, so ``model_agreement`` still holds,
and ``model_transimpedance`` fails at all five corners (112.6 to 115.1 dBohm in
``signoff run signoff/kontia.toml --only faults -j 2``).

100 kohm range
--------------

With ``g`` high only the feedback network changes, so the bench simulates the feedback block
a second time with ``g`` driven high and builds a second channel from it, with the same
amplifier, input and sink figures. Its ``rf`` is Rf in parallel with Rf2 and the closed
switch, and its ``cf`` holds the network's capacitance with the switch's share. The bench
then simulates the whole channel with ``g`` high as the ``ac`` testbench does, and prints the
100 kohm figures with the suffix ``_100k``. The row ``model_agreement_100k`` holds the
difference at 1 kHz at 0.5 dB; with every leaf extracted it is 0.0002 dB at most over the five
corners (``signoff run signoff/kontia.toml``). The model's bandwidth in this range falls 0.5 to
1.5 % short of the transistors', since the follower's pole and the second pole matter more at
190 kHz than at 18 kHz.
