Bias cell
=========

The bias cell holds the beta multiplier that sets the 0.5 uA unit current, its start-up, the V/R
reference of the sink and the two cascode references. It is drawn by ``layout/kontia_bias.py``, and
every bench of ``signoff/kontia.toml`` simulates it as extracted from that layout.

Design
------

- The beta multiplier runs MB1 (W = 8 um) against MB2 (K = 8, W = 64 um) in weak inversion, with RB
  (res_high_po, 140 um) carrying n Ut ln 8 at 0.5 uA. MB3 and MB4 mirror the two branches.
- The start-up node ``st`` is pulled up by three long pfets in series (MS1A to MS1C) until MS2 pulls
  it low. While it is high, MS3 pulls ``pbias`` into ``nbias``.
- The sink reference sets ``isink = Vgs(MC1)/RC`` (RC 383 um, 1.6 uA at tt). MC2 follows ``vgd``
  onto ``vg``, and MC3, MC4 and MC5 mirror the reference to the sink and back to MC1.
- MR1 and MR2 are replicas of the core's input devices, and the followers MF1 and MF2 place
  ``vrefn`` and ``vrefp`` for the boosters. MF2 sits in its own n-well with its body on ``vrefp``.

Ports and labels
----------------

Every port is labelled on metal in the top cell. The inner nets that the benches probe carry labels
too, so that ``v(xdut.xbias.st)`` and ``xbias.vgd`` reach the extracted nets.

==========  ======  ===================================================
Net         Layer   Use
==========  ======  ===================================================
``in``      met3    gates of MR1, MF1, MR2, MF2 (the TIA input)
``pbias``   met3    pfet bias of the boosters and MC0
``nbias``   met3    nfet bias of the follower and boost_p
``vrefn``   met2    boost_n reference
``vrefp``   met3    boost_p reference
``isink``   met2    reference current to the sink
``vdd``     met3    supply
``vss``     met1    substrate ring
``st``      met3    start-up node, ``.nodeset`` in the ``startup`` bench
``vgd``     met3    high-impedance node of the sink reference, XCC's top plate
``vg``      met3    MC1's gate, read by the ``stability`` probe
``vcd``     met3    gate line of MC3, MC4 and MC5
``rb``      met2    top of RB, read by the ``bias`` bench
==========  ======  ===================================================

Layout
------

The transistors stand in three rows, each with its sources and drains dropped to a channel of met2
tracks below it and its gates raised to a channel above it. Met3 risers at the right of the rows join
a net's tracks across channels. MF2, RB, RC and XCC sit to the right of the risers.

- MB1 and the eight units of MB2 are nine equal W = 8 um fingers with MB1 in the middle and a dummy
  at each end, so a linear gradient moves both branches alike.
- MB3 and MB4 are two W = 2 um units each, placed ABBA. The netlist lists them as those units
  because W = 2 and W = 4 fall in different model bins.
- MC3 and MC4 are two W = 16 um units each, placed ABBA, with MC5 beside them. An n-tap stands
  between every two units, since each unit is 21 um long and pdiff must lie within 15 um of a tap.
- RB and RC are res_high_po snakes of 4 and 10 segments with their guard rings on ``vss``. They
  extract at 139.99 and 383.01 um.
- XCC is a 20 x 20 um MIM with its top plate on ``vgd``.

.. image:: layout_kontia_bias.png

``signoff run signoff/kontia_bias.toml`` passes DRC, LVS and extraction and ends SIGNOFF PASS. The
cell is 181.2 x 57.2 um (10,377 um2), 4.2 times the summed device area of the schematic (2,470 um2),
and the extraction adds 808 fF of wiring capacitance. In the same run the reference current returns to 0.9992 to 1.0005 of its ``.nodeset``
value after 1 us, 1 ms and 100 ms supply ramps at the five corners.

Benches that read the bias cell
-------------------------------

Extraction renumbers the devices, so no bench reads a bias device by name.

- ``startup`` takes the reference current from a bench copy of MB1 whose gate and drain follow
  ``nbias`` through a unity-gain source. The copy is the drawn W = 8 um finger.
- ``bias`` reads MB1's current from the same copy, MB2's from a copy of RB that follows ``rb``, the
  sink current from an ammeter at the ``isink`` port, and the replica currents from copies of MR1
  and MR2. The pfet copy runs from its own copy of ``vdd``, so the supply ammeters are unchanged.
- ``stability`` reads the sink reference at ``vgd`` and ``vg``, and the beta multiplier at its ports
  ``pbias`` and ``nbias`` with no copy (see below).
- The noise benches split the bias cell's share between the sink reference and the rest by the
  nets each device touches (``vgd``, ``vg``, ``vcd``, ``isink``), since the extracted devices are
  numbered.

Bias loops
----------

The sink reference closes a negative loop through MC1, MC2 and RC, with its dominant pole at
``vgd`` and its second at ``vg``. A weak positive loop through MC2's drain, ``vcd`` and MC5 closes
at the same node. The beta multiplier closes a positive loop of gain near 0.34 through MB2, MB4,
MB3 and MB1. XCC is 0.8 pF, and it holds the sink reference above 45 deg at the five corners.

The drawn cell leaves no wire to break for a double-injection probe, so the ``stability`` bench
reads the sink reference closed:

1. A small AC current is injected at ``vgd``, the loop's high-impedance node.
2. The response is read one stage round the loop at ``vg``, where it follows T/(1 + T), and is
   normalised to its value at 1 kHz.
3. At the frequency where the response lags by 90 deg, a second-order response has a magnitude of
   1/(2 zeta). The margin is that of the two-pole loop with the same zeta,
   atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

Peaking and step overshoot would give zeta too, but they vanish above 65.5 and 76 deg, which is
where this loop sits. A measure that finds no -90 deg point fails the run, since the margin rests
on it.

In-place margins of the sink reference, extracted bias cell,
``signoff sim signoff/kontia.toml stability`` (deg):

=========  ==============  ===================
Corner     sink reference  -90 deg point (MHz)
=========  ==============  ===================
tt         82.0            3.52
ss_cold    82.6            3.85
ss_hot     83.3            2.56
ff_cold    80.0            5.05
ff_hot     81.3            3.39
=========  ==============  ===================

Comparison on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked the in-place reading against a double-injection probe in a temporary copy of the
schematic bias cell, with ``vgd`` split at MC2's gate and ``nbias`` split at MB2's gate. The probe
was run through ``signoff sim`` at the five corners and is not kept in the repository.

=========  ==================  ==============  =================
Corner     sink, double        sink, in place  beta, double
           injection (deg)     (deg)           injection, 1 kHz
=========  ==================  ==============  =================
tt         74.0 at 1.31 MHz    81.0            -9.5 dB
ss_cold    76.3 at 1.31 MHz    82.0            -9.3 dB
ss_hot     76.7 at 0.88 MHz    82.7            -9.6 dB
ff_cold    70.5 at 2.05 MHz    78.5            -9.3 dB
ff_hot     72.5 at 1.35 MHz    80.1            -9.7 dB
=========  ==================  ==============  =================

The in-place reading of the sink reference runs 6 to 8 deg above double injection. We have not
separated the causes. The response at ``vg`` also carries the positive loop through MC5 and the
feed-forward of MC1's gate-drain capacitance, and neither fits a second-order model. If the offset
holds near the limit, the 45 deg row stands for about 37 deg of true margin. Double injection gives 70.5 deg or more at every
corner, well clear of that. The beta multiplier's loop gain is -9.3 to -9.7 dB at 1 kHz and only
falls from there, so it never crosses 0 dB.

Beta multiplier loop gain
-------------------------

The beta multiplier's loop is positive, so it has no crossover and no phase margin. It is stable,
and its current is well defined, while its gain stays below 1 at every frequency. In weak
inversion the gain is 1/(1 + ln KM), with K = 8 the ratio of MB2 to MB1 and M = 1 the ratio of
MB3 to MB4, which gives 0.32. The drawn cell reads a little higher, because MB1 runs at eight times
the current density of an MB2 unit and so at a lower gm/ID. The project row
``beta_multiplier_loop_gain`` holds the peak magnitude at 0.5 or less at the five corners.

The probe
~~~~~~~~~

The loop runs through ``pbias`` and ``nbias``, both ports of the bias cell, and the ``stability``
bench reads it there on the extracted cell. A small AC current goes into ``pbias`` (``ibm``) and
then into ``nbias`` (``ibn``), and the loop gain is the product of the two stage gains:

    T = [v(nbias)/v(pbias), current into pbias] x [v(pbias)/v(nbias), current into nbias]

With no current into a node, its voltage is set by the other node alone, so each ratio is one
stage's gain with both nodes loaded as in the circuit. The product is Y12 Y21/(Y11 Y22) of the two
nodes, whose determinant is Y11 Y22 (1 - T), so the loop can only go unstable where T reaches 1.
The reading needs no wire broken and no copy of a device, and it follows any change to MB1 to MB4 or
RB. The sweep runs from 1 Hz to 1 GHz at 40 points a decade. ``beta_multiplier_loop_gain`` is the
peak magnitude of T over the sweep and ``beta_multiplier_loop_gain_dc`` its real part at 1 Hz.

``signoff sim signoff/kontia.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, all
leaves extracted:

=========  ==========  ===========
Corner     DC          peak
=========  ==========  ===========
tt         0.3405      0.3405
ss_cold    0.3553      0.3553
ss_hot     0.3395      0.3395
ff_cold    0.3465      0.3465
ff_hot     0.3332      0.3332
=========  ==========  ===========

The peak is the DC value at every corner. At tt the gain starts to fall near 100 kHz and is 0.28 at
1 MHz and 0.03 at 10 MHz. The schematic double injection above (-9.3 to -9.7 dB, 0.33 to 0.34)
agrees.

Other readings
~~~~~~~~~~~~~~

We compared three other readings in a scratch deck on the same extracted cells at the five corners.
Two use the current-injection ratio T = i2/(i2 - i) for the loop broken at MB2's drain, with i the
current into ``pbias`` and i2 taken either from a bench copy of RB (as in the ``bias`` bench) or
from a bench copy of MB2. The third breaks the loop in an edited copy of the extracted netlist:
MB2's drains are held at their operating point by a voltage source and a DC current replaces them at
``pbias``, and T is MB2's returned drain current per unit of test current.

At tt:

=========  ============  ============  ===========  ============
Frequency  two stages    RB copy       MB2 copy     broken loop
           (bench)
=========  ============  ============  ===========  ============
1 Hz       0.3405        0.3334        0.3334       0.3369
1 MHz      0.2789        0.2674        0.2939       0.2711
3.2 MHz    0.1229        0.1151        0.2097       0.1083
10 MHz     0.0320        0.0278        0.1805       0.0104
1 GHz      0.0140        0.0006        0.1985       0.0057
=========  ============  ============  ===========  ============

- Every reading is within 1.3 % of the broken loop from DC to 100 kHz at every corner. We did not
  separate the causes of the spread at DC.
- The RB copy stays within 5 % of the broken loop up to 1.0 to 3.5 MHz over the corners. Above that
  the currents of MB2's gate and of the capacitance at ``rb``, which RB's current leaves out, take a
  growing share, and it reads 2.7 times the broken loop at 10 MHz at tt.
- The MB2 copy reads MB2's drain current exactly, yet it departs above 0.3 to 0.5 MHz and levels out
  at 0.17 to 0.23. The drain's own capacitance then draws current straight from ``pbias``, and the
  ratio becomes a capacitive divider rather than a loop gain.
- Both copies must be kept in step with the drawn devices. With RB cut to a tenth in a scratch copy,
  the ``bias`` bench's ``multiplier_ua`` still read 5.8 uA, while the boost_n tail, which mirrors
  one branch twice over, read 10.2 uA.

The two-stage reading was kept because it needs no copy and is exact for its own definition at
every frequency. None of the readings has a peak above its DC value, so the row would pass or fail
alike on any of them.

Scratch copies that move it
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the row was made to gate, we ran the ``stability`` bench at tt on edited copies of the
extracted bias netlist: MB2 units deleted (K), MB3 units deleted or MB4 units repeated (M), or RB's
length scaled. Each copy replaced the drawn cell through a copy of ``signoff/kontia.toml`` whose
``[[cell]]`` entry for ``kontia_bias`` takes ``netlist = "<edited file>"``, run as
``signoff sim <copy>.toml stability bias --corner tt``. The copies lived under ``build/`` and are
not kept in the repository.

================================  ======  ==============  =================  ===========
Copy                              KM      1/(1 + ln KM)   loop gain (peak)   row
================================  ======  ==============  =================  ===========
extracted netlist, unchanged      8       0.325           0.340              pass
RB at a quarter                   8       0.325           0.362              pass
RB at a tenth                     8       0.325           0.395              pass
MB3 one unit (M = 0.5)            4       0.419           0.421              pass
K = 4                             4       0.419           0.425              pass
K = 2                             2       0.591           0.576              fail
K = 2, RB at a quarter            2       0.591           0.590              fail
K = 3, M = 0.5, RB at a quarter   1.5     0.712           0.687              fail
K = 2, M = 2/3, RB at a quarter   1.33    0.777           0.740              fail
K = 3, M = 0.4, RB at an eighth   1.2     0.846           0.797              fail
================================  ======  ==============  =================  ===========

With RB at its drawn length the reading follows the hand estimate within 6 %. Shortening RB raises
the current and moves the devices towards moderate inversion, which raises the gain slowly, and RB
was shortened in the low-KM copies only to keep the current above the start-up's threshold. Note
that raising MB3:MB4 lowers the gain. MB1's impedance at M times the current cancels the mirror's
gain M, and what is left is the degeneration of MB2, gm2 RB = ln KM, which grows with M.

At KM of 1.5 or less with RB at its drawn length, the current falls so far that MS2 no longer pulls
``st`` low, and MS3 stays on between ``pbias`` and ``nbias`` (``st`` at 0.98 to 1.01 V). The reading
is then the gain of the loop through MS3 rather than the beta multiplier, negative at DC, and the
row fails on its peak all the same:

====================  ======  ==========  ===========
Copy, RB as drawn     KM      peak        DC
====================  ======  ==========  ===========
K = 3, M = 0.5        1.5     0.548       -0.423
K = 2, M = 0.5        1       0.604       -0.460
K = 1                 1       0.945       -0.881
====================  ======  ==========  ===========

Start-up at full code
---------------------

The ``startup`` bench takes a ``code`` parameter (default 3, with the photocurrent at code x 100 nA),
and the project row ``startup_settle_full_code`` runs it at code 20 against 2 uA after a 1 us ramp,
with the bias cell extracted. ``signoff sim signoff/kontia.toml startup`` gives 2.48 ms at tt, 2.76 ms
at ss_cold, 2.73 ms at ss_hot, 2.19 ms at ff_cold and 2.17 ms at ff_hot, against a 5 ms limit. The
same run gives 1.84 ms or less for the specification's start-up rows at code 3 and a bias ratio of
0.99995 to 1.0009. With 0.8 pF at ``vgd`` the sink's gate line comes within 1 mV of its level
1.93 to 3.10 ms after the end of the 1 us and 1 ms ramps at the five corners (ss_hot, 1 us ramp,
at worst), and it has settled by the end of a 100 ms ramp.
