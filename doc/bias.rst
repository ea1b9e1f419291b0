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
- The noise benches split the bias cell's share between the sink reference and the rest by the
  nets each device touches (``vgd``, ``vg``, ``vcd``, ``isink``), since the extracted devices are
  numbered.

Bias loops
----------

The sink reference closes a negative loop through MC1, MC2 and RC, with its dominant pole at
``vgd`` and its second at ``vg``. A weak positive loop through MC2's drain, ``vcd`` and MC5 closes
at the same node. The beta multiplier closes a positive loop of gain near 0.3 through MB2, MB4,
MB3 and MB1. XCC is 0.8 pF, and it holds the sink reference above 45 deg at the five corners.

The drawn cell leaves no wire to break for a double-injection probe, so the ``stability`` bench
reads both loops closed:

1. A small AC current is injected at the loop's high-impedance node, ``vgd`` for the sink reference
   and ``pbias`` for the beta multiplier (MB4's diode, 195 kohm closed-loop at 1 kHz against
   128 kohm at ``nbias``, schematic at tt).
2. The response is read one stage round the loop (``vg`` and ``nbias``), where it follows
   T/(1 + T), and is normalised to its value at 1 kHz.
3. At the frequency where the response lags by 90 deg, a second-order response has a magnitude of
   1/(2 zeta). The margin is that of the two-pole loop with the same zeta,
   atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

Peaking and step overshoot would give zeta too, but they vanish above 65.5 and 76 deg, which is
where these loops sit. A measure that finds no -90 deg point fails the run, since the margins rest
on it.

The beta multiplier's loop gain never reaches 0 dB, so it has no phase margin in the usual sense.
Its row holds the equivalent margin of its closed-loop response, which would fall towards 45 deg
only if the two poles came close to instability.

In-place margins, extracted bias cell, ``signoff sim signoff/kontia.toml stability`` (deg):

=========  ==============  ===================  ===============  ===================
Corner     sink reference  -90 deg point (MHz)  beta multiplier  -90 deg point (MHz)
=========  ==============  ===================  ===============  ===================
tt         82.0            3.52                 81.4             1.82
ss_cold    82.6            3.85                 82.2             1.61
ss_hot     83.3            2.56                 81.4             1.62
ff_cold    80.0            5.05                 81.8             2.09
ff_hot     81.3            3.39                 81.4             2.09
=========  ==============  ===================  ===============  ===================

Comparison on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked the in-place reading against a double-injection probe in a temporary copy of the
schematic bias cell, with ``vgd`` split at MC2's gate and ``nbias`` split at MB2's gate. The probe
was run through ``signoff sim`` at the five corners and is not kept in the repository.

=========  ==================  ==============  =================  ===============
Corner     sink, double        sink, in place  beta, double       beta, in place
           injection (deg)     (deg)           injection, 1 kHz   (deg)
=========  ==================  ==============  =================  ===============
tt         74.0 at 1.31 MHz    81.0            -9.5 dB            82.9
ss_cold    76.3 at 1.31 MHz    82.0            -9.3 dB            83.6
ss_hot     76.7 at 0.88 MHz    82.7            -9.6 dB            82.9
ff_cold    70.5 at 2.05 MHz    78.5            -9.3 dB            83.3
ff_hot     72.5 at 1.35 MHz    80.1            -9.7 dB            82.9
=========  ==================  ==============  =================  ===============

The in-place reading of the sink reference runs 6 to 8 deg above double injection. We have not
separated the causes. The response at ``vg`` also carries the positive loop through MC5 and the
feed-forward of MC1's gate-drain capacitance, and neither fits a second-order model. If the offset
holds near the limit, the 45 deg row stands for about 37 deg of true margin. Double injection gives 70.5 deg or more at every
corner, well clear of that. The beta multiplier's loop gain is -9.3 to -9.7 dB at 1 kHz and only
falls from there, so it never crosses 0 dB.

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
