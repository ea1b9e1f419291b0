DC photocurrent sink
====================

The sink removes the DC photocurrent at ``in`` in steps of 100 nA, set by the static code on
``d4..d0`` (code 3 is 0.3 uA, code 20 is 2 uA). Its current is a V/R reference in the bias cell,
copied into a degenerated replica in the sink cell and spread over five binary-weighted bits whose
gates share one filtered gate line. Every figure in this note comes from the schematic sink and
bias, extracted core and boosters, as ``signoff`` simulates them.

Design
------

The reference sets ``isink = Vgs(MC1)/RC``. MC1 is held at its bias current by the loop through the
follower MC2, and RC carries the reference current, which the lvt pfet mirror MC3 and MC4 copies to
the sink. The reference runs at 1.6 uA at tt.

- MC1 takes nine tenths of its bias from MC5, a second output of the MC3 mirror, and one tenth from
  MC0 on ``pbias``. The beta multiplier's flicker therefore reaches the sink at a tenth of its
  former weight. MC0 keeps the loop from resting at zero current. MC5 closes a positive loop with
  a gain of about nUt/Vgs(MC1), 0.07, which RC's length already allows for.
- XCC at ``vgd`` is 0.8 pF, because the larger MC1 gate on ``vg`` otherwise leaves the Vgs loop
  with too little margin (the bias cell note, section "Bias loops").
- The replica holds 16 units of the bit device (nfet_01v8, W = 3 um, L = 10 um) over R/16. The bit
  units see the same degeneration drop, about 0.3 V at tt.
- The gate line ``gl`` is fed from the replica through XRG (3.42 Mohm res_high_po) and carries
  144 pF of nfet gate, a 0.49 ms time constant (corner near 320 Hz). The diode pair MBP1, MBP2
  bypasses XRG while the line is far from the replica after power-up.
- Bit k holds 2^k units over R/2^k. Every unit's gate stays on ``gl``, and a drain switch steers
  the bit between ``in`` (nfet switch, bit high) and ``vdd`` (pfet switch, bit low), so a code step
  does not load the gate line. The pfet switches are 0.5 um long to keep the leakage of an off
  switch out of ``in`` at ff_hot.

The sink cell draws 4.7 uA at every code (1.6 uA in the replica and 3.1 uA in the bits, steered to
``in`` or ``vdd``), and its reference in the bias cell another 2.1 uA.

Transfer
--------

The ``sink`` bench steps the code from 0 to 31, 250 us a code, with the photocurrent equal to each
code's nominal value so that ``in`` stays at its operating level, and takes the current into the
sink's ``in`` port over the last 50 us of each code. The gain error is the end-point slope,
(I(31) - I(0)) / 31, against 100 nA a step. The headroom figures are taken at code 20 against
2 uA. ``x_margin`` is Vsd - Vsdsat of MP2 less 0.1 V, with Vsdsat from a bench copy of MP2, and
``sink_margin`` is Vds - Vdsat of a bit-4 unit, with Vdsat from a bench copy whose terminals follow
``db4``, ``gl`` and ``s4``. The bench instantiates the leaves itself, with ammeters at the sink's
``in`` and ``iref`` ports, because the drawn sink's devices are renumbered on extraction.

Command: ``signoff sim signoff/kontia.toml sink --corner CORNER -j 1``.

=======  =======  =======  ========  ========  ========  =========  =========  ==========  ========  ===========
Corner   Code 1   Code 3   Code 10   Code 20   Code 31   Min step   Max step   Gain error  x margin  Sink margin
         (nA)     (nA)     (nA)      (nA)      (nA)      (nA)       (nA)       (%)         (V)       (V)
=======  =======  =======  ========  ========  ========  =========  =========  ==========  ========  ===========
tt       100.3    300.7    1001      1998      3100      95.7       100.3      -0.01       0.310     0.283
ss_cold  100.8    302.4    1007      2009      3117      96.0       100.9      +0.53       0.257     0.170
ss_hot   84.1     252.3    840       1677      2601      80.5       84.2       -16.1       0.565     0.230
ff_cold  123.7    371.2    1235      2466      3825      117.9      123.7      +23.4       0.024     0.332
ff_hot   103.2    309.6    1031      2058      3192      98.7       103.2      +2.95       0.209     0.395
=======  =======  =======  ========  ========  ========  =========  =========  ==========  ========  ===========

The table was taken with the schematic sink, from the currents of the five drain switches. The
current at code 0 was then below 1 fA at every corner. The current at the port also carries the
keeper MK, and at code 0 it is the one that the datasheet gives under Sink. The smallest
step is always the step from code 15 to 16, where bit 4's resistor is rounded to 188.1 um.

The gain error follows RC's process corner and temperature coefficient, since Vgs(MC1) moves by
only about -1.5 to +1 % over the corners. Before this work it was -14.0 % at ss_hot and +21.7 % at
ff_cold. The reference biased from its own mirror spreads it a little further (-16.1 % and
+23.4 %), and the MP2 headroom at ff_cold, code 20 against 2 uA, fell from 0.055 V to 0.024 V. We
accepted that for the noise below. It is held by a project row at 0 V. The sink's own headroom is
smallest at ss_cold (0.170 V).

At code 16 the sink carries the replica current to within 0.6 % at every corner (-0.3 % at tt),
and ``gl`` sits within 0.03 mV of the replica gate, so the filter leaves no offset
(``sink_vs_replica_pct`` and ``gl_offset_mv`` in the same bench).

Code pins
---------

Each code pin drives its bit's switches through a Schmitt trigger and an inverter, so a slow pin
edge reaches the switches as a 1 ns edge. The trigger has two stacks of 0.84/0.15 um devices
(XMTP1, XMTP2 and XMTN1, XMTN2) and a feedback pair of 0.42/0.5 um devices (XMTP3, XMTN3) from
the stacks' middle nodes to the opposite rails. The feedback is strong enough against the stacks
that the rising threshold is set by the nfets against each other and the falling one by the
pfets, not by the nfet to pfet strength ratio, which moves the trip point of a plain inverter by
about 120 mV over the corners. The first trigger had a feedback pair 1 and 3 um long, which lost
to the stacks at ff_hot and left no hysteresis there.

The ``hysteresis`` testbench simulates the extracted sink alone. It holds ``in`` at 0.65 V, feeds
``iref`` with 1.6 uA from an ideal source, and ramps each pin through 1 kohm from 0 to vdd and back
over 100 us each way, one pin after another. A threshold is the level at the pin where the current
into ``in`` crosses the middle of that bit's step. The row ``code_hysteresis`` holds the smallest
hysteresis of the five bits to at least 50 mV, and ``code_threshold_centre`` reports the centre
farthest from vdd/2.

Command: ``signoff sim signoff/kontia.toml hysteresis -j 2`` (the five corners, every leaf extracted).

=======  ==========  ==========  ==========  ==========  =============  =============
Corner   Rising      Falling     Hysteresis  Centre      Hysteresis     Centre
         (V)         (V)         (mV)        (mV)        before (mV)    before (mV)
=======  ==========  ==========  ==========  ==========  =============  =============
tt       0.998       0.808       189.3       +3.2        68.9           +3.4
ss_cold  0.969       0.638       327.8       -6.5        287.3          +19.3
ss_hot   0.931       0.749       180.8       +31.2       95.2           +62.9
ff_cold  1.062       0.860       202.7       -29.3       64.4           -43.1
ff_hot   1.023       0.918       105.3       -21.0       0.6            -19.3
=======  ==========  ==========  ==========  ==========  =============  =============

The thresholds are those of ``d0``, and the other bits agree with them within 1.6 mV. The figures
before this change come from the same deck with the former extracted sink put in its place by
hand. Mismatch was not simulated.

The centre still moves with temperature, from -29 mV at ff_cold to +31 mV at ss_hot. From ss_cold
to ss_hot the falling threshold rises by 111 mV while the rising one falls by only 37 mV. A trial
of sizings on the schematic trigger and inverter alone kept the centre within 20 mV at every corner
only with about 350 mV of hysteresis at tt, and hysteresis costs time on a code step. Each bit
switches h / (2 vdd) of the edge time after the middle of a slow pin edge, 53 ns at tt for
1 us edges. The rising and falling bits of one step are delayed alike, so only the centre skews
them (2 x centre / vdd of the edge time), but the ``code_step`` testbench steps the photocurrent
at the middle of the edge and reads the delay as 0.1 uA over 53 ns. In its former form the
``code_step_glitch`` figure at tt rose from 0.556 to 0.932 mV with this change alone.

Light lost
----------

When the light goes while the sink is set, Rf can carry only (``out`` high - ``in``)/Rf, about
1.2 uA at tt, so ``in`` falls until the bits draw no more than that. Without help the bit units
then leave saturation, their sources fall with their current, and their gate charge moves ``gl``,
which settles with its own 0.49 ms time constant. The keeper MK (four nfet_01v8 fingers of
16/1 um, gate on ``gl``, from ``vdd`` into ``in``) sources the shortfall once ``in`` falls some
0.25 V below its level. Its threshold tracks the units' Vgs over the corners because it is their
device type on their gate line. In normal operation it passes a few nA at most (``out`` moves by
under 2 mV at code 20 when it is added), which adds nothing visible to the noise rows.

The ``dark`` testbench holds code 20 against 2 uA, removes the light for 1 ms with 1 us edges and
restores it. The row ``dark_recovery`` is the time from the light's return until ``out`` stays
within 10 mV of its level before, and the reported ``dark_pd_low`` is the lowest ``v(pd)``.

Command: ``signoff sim signoff/kontia.toml dark -j 5`` (the five corners, every leaf extracted).

=======  ==============  ==========  ==============  ==============
Corner   Recovery (ms)   Lowest pd   ``gl`` kick     Without MK
                         (V)         (mV)            (ms)
=======  ==============  ==========  ==============  ==============
tt       0.044           0.380       0.79            0.361
ss_cold  0.048           0.382       0.80            0.524
ss_hot   0.057           0.376       0.77            0.390
ff_cold  0.034           0.387       0.82            0.339
ff_hot   0.038           0.389       0.72            0.197
=======  ==============  ==========  ==============  ==============

The last column was run on the sink before the keeper with a 3 ms window, where ``pd`` fell to
0.15 to 0.22 V and ``gl`` moved by 3.6 to 6.8 mV. The planted fault ``sink_keeper_removed``
takes MK out of the netlist and the layout script together and fails the row.

Noise against code
------------------

Input-referred noise averaged over 0.5 to 10 kHz from .noise, photocurrent shot noise excluded,
with the photocurrent at each code's nominal value.

Command: ``signoff sim signoff/kontia.toml noise_full --corner CORNER -j 1 --at code=0,3,10,20,31``.
The ``noise_full`` bench runs at code 20 unless ``code`` is set.

=======  ======  ======  =======  =======  =======
Corner   Code 0  Code 3  Code 10  Code 20  Code 31
=======  ======  ======  =======  =======  =======
tt       0.131   0.189   0.297    0.432    0.572
ss_cold  0.116   0.164   0.256    0.370    0.488
ss_hot   0.134   0.191   0.296    0.423    0.554
ff_cold  0.126   0.184   0.296    0.439    0.591
ff_hot   0.151   0.216   0.342    0.502    0.669
=======  ======  ======  =======  =======  =======

All figures are in pA/rtHz. The specification's limit of 0.25 pA/rtHz holds at code 3. The project
stretch row at code 20 (0.45 pA/rtHz) is met at four corners and missed at ff_hot (0.502).

At code 20, tt, the bits' own thermal noise is 0.339 pA/rtHz and Rf gives 0.129, which sets a floor
of 0.364 (0.414 at ff_hot). The reference path now adds 0.146 from the sink reference, 0.181 from
the gate line (XRG alone 0.170) and 0.032 from the beta multiplier, against 0.259, 0.227 and
0.152 before.

What was tried
--------------

Each attempt was run at the five corners with ``signoff sim signoff/kontia.toml noise_full`` and
``sink`` (the code-20 figures below, in pA/rtHz). Each builds on the one above, except that
attempt 2 was undone before attempt 3.

=====================================================  =====  =======  ======  =======  ======
Change                                                 tt     ss_cold  ss_hot  ff_cold  ff_hot
=====================================================  =====  =======  ======  =======  ======
Design before this work                                0.524  0.449    0.497   0.560    0.623
1. MC0 and MC3, MC4 with four times the gate area      0.532  0.455    0.504   0.573    0.635
2. XRG removed, diode pair as pseudo-resistor          10.3   17.0     8.57    14.0     0.411
3. Reference at 0.8 uA, 8 replica units, MC0 4x area   0.501  0.427    0.478   0.531    0.598
4. 144 pF gate line with 3.42 Mohm, MC1 4x area,       0.471  0.404    0.453   0.496    0.553
   XCC 200 fF, pfet switches 0.5 um long, RC retuned
5. Reference at 1.6 uA, 16 replica units               0.462  0.394    0.445   0.484    0.544
6. MC1 biased mostly from MC5, RC retuned              0.432  0.370    0.423   0.439    0.502
=====================================================  =====  =======  ======  =======  ======

- Attempt 1 first enlarged MC1 too, which made the Vgs loop oscillate (see the failure note on the
  sink reference loop). Without it, the wider MC3 and MC4 were noisier, because their noise at
  0.4 uA is mostly channel thermal noise (0.151 of 0.161 pA/rtHz each at tt), which grows with
  gm/ID. MC0's larger gate did help (0.065 to 0.038) and was kept until attempt 6 made MC0 a
  small start-up leg. MC3 and MC4 went back to
  W = 8 um.
- Attempt 2 is the pseudo-resistor filter. Leakage on ``gl`` pulled the line far below the replica
  (712 nA at code 20 at tt) and ``startup`` did not settle in 6 ms at tt and ss_hot. It was dropped
  (see the failure note on the gate-line pseudo-resistor).
- Attempts 3 and 5 raise the reference current, which lowers the thermal noise of MC3, MC4, RC and
  the replica relative to the sink current. MC2, MC3 and MC4 are widened with the current, so
  their headroom at ss_cold is unchanged. The cost is 2.4 uA at tt.
- Attempt 4 keeps the gate-line time constant, which start-up settling sets, and lowers the
  resistor's own noise with more capacitance. XCC and MC1 are described in the failure note. RC
  was shortened by 4 % to put the code-3 current back at 302 nA at tt, so that the output DC level
  keeps its place.
- Attempt 6 is the present design.

A lower gate-line corner was not reached. A filter resistor large enough to matter for noise
settles far too slowly through its own small-signal resistance, whatever bypass works at large
errors, so it needs a bypass that a timer turns off once the supply and the reference have
settled. A timer that is safe with a 100 ms supply ramp at ss_cold was not designed here.

Start-up and other rows
-----------------------

With the 1 us ramp (``signoff sim signoff/kontia.toml startup --corner CORNER``), ``out`` settles
within 10 mV in 1.79 ms after the ramp at ss_hot (1.98 ms before) and 1.83 ms at ss_cold. The gate
line itself comes within 1 mV of its level 3.10 ms after the ramp at ss_hot (3.40 ms before), so
the 2 ms start-up budget holds for ``out`` at code 3 but not for the line to 1 mV. The output DC
level under mismatch (``signoff sim signoff/kontia.toml outdc --corner CORNER --samples 30``) spans
0.539 V (ss_hot) to 0.774 V (ff_cold) at 3 sigma. Power at tt is 81.5 uW against 78.2 uW before.

The whole configuration was run with ``make layout && signoff run signoff/kontia.toml``, first
before the model bench existed and again with it. Every row of the specification and every
project row held at the five corners. The verdict was SIGNOFF OPEN, on the start-up fault that is
listed as missed (and, in the first run, on the model agreement row, which had no bench yet), and
the code-20 noise stretch row was printed as missed at ff_hot. The transfer and noise tables
above agree with that run.

Area
----

The sink and its reference use 9.8 mm of 0.35 um res_high_po, against 13.4 mm before (XRG 3.42 mm,
bits 5.83 mm, replica 0.19 mm, RC 0.38 mm). The gate-line capacitors grew from 10000 to 16000 um2
of nfet gate, the replica from 120 to 480 um2, and MC3 and MC4 from 160 to 640 um2 each.

Layout
------

``layout/kontia_sink.py`` draws the cell, 191 x 227 um (43484 um2 by LVS), in five columns from
left to right: the logic, the unit array, the resistor bank, the gate-line filter XRG and the
gate capacitors.

- The replica and the bits are one column of 49 units (W = 3 um, L = 10 um) with a dummy at each
  end. Bit 0 is the centre unit and every other group is mirrored about it, so each group's
  centroid is the column's centre. Bits 1 and 2 sit next to bit 0, and the replica and bits 3 and
  4 are spread over the rest of the column. The drain tracks run on met2 2 um apart on the left
  of the column, the source tracks on met3 on its right, and ``gl`` and the replica's gate line
  on met2 over it.
- Each degeneration resistor is a chain of identical four-strip res_high_po snakes, 47.925 um a
  strip, each extracted as 188.28 um: one for RR and RS4, two for RS3, four for RS2, eight for RS1
  and sixteen for RS0. The ratios are therefore exact as drawn, and RS0 is 3012 um against 3011 in
  the schematic.
- XRG is one snake of 16 strips of 213.75 um, extracted as 3417.8 um. MBP1 and MBP2 sit beside its
  terminals at the top of the cell.
- The eight gate capacitors are nfets of four 25 um by 20 um fingers, stacked with a substrate tap
  under each one.
- The logic column holds one slice a bit (Schmitt trigger, inverter, both drain switches), the
  clamp XMCL, with the keeper MK above them. The column faces the centre of the unit column, away
  from ``gl``, and only the keeper's gate reaches ``gl``, on met2 up to the top band. The code pins
  leave the slices on met2 to the cell's left edge and cross neither ``gl`` nor ``in``. ``in`` is a met3
  line along the slices.

Labels: every port, and ``gl``, ``db4`` and ``s4`` for the benches. The extracted wiring is 486 fF
on ``gl``, 126 fF on ``iref``, 10.8 fF on ``in``, and 4.2, 5.8, 9.7, 27.6 and 35.7 fF on ``db0`` to
``db4``.

With the sink extracted as well as the core and boosters (``make tt``), every row at tt is met. The
rows that moved most against the same benches with the schematic sink are below, and the others
moved by less than 0.3 %.

===============================  ================  ==============
Row                              schematic sink    drawn sink
===============================  ================  ==============
``sink_monotonic`` (nA)          95.73             99.60
``sink_range`` (nA)              3099.6            3095.5
``output_dc``, 3 sigma high (V)  0.6598            0.6585
``x_headroom`` (V)               0.3073            0.3085
``x_headroom_full_code`` (V)     0.3097            0.3112
===============================  ================  ==============

The smallest step grows because the drawn resistors keep the 16:1 ratio between RS0 and RS4
exactly, where the schematic rounds RS4. The noise benches still run, but the extracted sink's
devices carry no schematic names, so the noise shares put the whole sink into ``sink_other``.

``code_step`` at tt (``signoff sim signoff/kontia.toml code_step --corner tt``) gives peaks of
3.37 mV with 1 us edges and 2.99 mV with 10 ns edges, 0.38 mV apart, against 1.98, 1.53 and
0.45 mV with the schematic sink. The failure note on the sink's drain tracks explains the rise.

``signoff run signoff/kontia_sink.toml`` (the sink extracted, the other cells as schematics) ends
SIGNOFF PASS. The output DC level over 30 mismatch samples, mean and 3 sigma, is:

=======  ===============
Corner   out (V)
=======  ===============
tt       0.646 to 0.658
ss_cold  0.545 to 0.560
ss_hot   0.537 to 0.548
ff_cold  0.759 to 0.772
ff_hot   0.761 to 0.771
=======  ===============

Hold switch
-----------

Through a power-down the gate line keeps its charge, so that a wake-up does not recharge 144 pF
through XRG. The hold switch MHS, a pfet_01v8_lvt of W = 2 um and L = 0.5 um, joins ``iref`` to
``gf``, the net that carries the head of XRG, the bypass pair MBP1, MBP2 and the switch's own
n-well. The held side is ``gf``, XRG, the bypass pair and ``gl`` with its capacitors, the bit
units' gates and the keeper's gate. ``hold`` comes from the enable cell on the always-on supply.
It is low in normal operation (switch closed), high while ``en`` is low and for 20 to 60 us after
``en`` rises, and it may be high while the sink's own ``vdd`` is at 0 V.

- The switch sits at the ``iref`` end of XRG, so it always passes the replica's level of about
  1 V. Between XRG and ``gl``, as first planned, it had to pass the line's low levels at start-up
  with its gate at 0 V, where it is nearly off (failure note on the hold switch's position).
- Its n-well is on ``gf``. With the well on the always-on ``vdd`` the body effect lifts its
  threshold to about the line's level (DR33). On ``gf`` the well's junction to the substrate is
  reverse-biased, and the switch's p+ on ``iref`` forward-biases only while ``iref`` is above
  ``gf`` at start-up, which helps the charge.
- In normal operation the switch carries no DC current, and its thermal noise adds to that of
  XRG by a fraction of a percent.

The closed resistance was taken in a scratch deck with ``hold`` at 0 V, 1 mV across the switch,
and both ends at the level of ``gl`` from the ``startup`` bench's operating point at code 20. It
stays under 171 kohm (5 % of XRG) for any level above 0.65 V at ss_cold.

=======  ===========  ==========  ============
Corner   ``gl`` (V)   R (kohm)    Of XRG (%)
=======  ===========  ==========  ============
tt       0.923        9.3         0.27
ss_cold  1.018        9.1         0.23
ss_hot   0.875        12.4        0.32
ff_cold  0.985        6.5         0.22
ff_hot   0.845        9.5         0.32
=======  ===========  ==========  ============

While held, ``iref`` falls to 0 V and the held side stays at 0.85 to 1 V. Its leakage was taken in
the same deck with ``hold`` at vdd, ``iref`` at 0 V, the held side at the line's level and gmin at
1e-20 S. The well's junction to the substrate is not extracted, so it was added as the kit's
ps2nw diode with the drawn well (6.52 um2, 10.26 um). At ff_hot:

==============================================  ============
Path                                            Leakage (pA)
==============================================  ============
MHS channel                                     under 0.001
MHS p+ on ``iref`` to its well                  0.13
bypass pair, four junctions to the substrate    1.13
n-well to substrate                             0.15
total                                           1.41
==============================================  ============

The budget for everything on the line is 14 pA (1 mV in 10 ms over 144 pF). At tt and the cold
corners the total is under 0.003 pA. In the benches ngspice's gmin adds about 1 pA to each of the
five junctions, so the ``hold_drift`` figure is mostly gmin (failure note on the held-line drift).

With every leaf extracted except the enable cell, which was not yet redrawn (a copy of
``signoff/kontia.toml`` without its ``[[cell]]`` entry, ``signoff sim COPY startup powerdown
wake_cold --corner CORNER``):

=======  ==================  ==================  ==========  ============  ============
Corner   Start-up, code 20   Start-up, switch    Held drift  Held wake-up  Cold wake-up
         ramp 1u (ms)        shorted (ms)        (mV)        (us)          code 20 (ms)
=======  ==================  ==================  ==========  ============  ============
tt       2.519               2.479               0.332       32.6          2.522
ss_cold  2.772               2.754               0.358       18.6          2.801
ss_hot   2.775               2.734               0.436       47.1          2.780
ff_cold  2.229               2.194               0.337       11.9          2.232
ff_hot   2.192               2.177               0.399       36.0          2.215
=======  ==================  ==================  ==========  ============  ============

The shorted-switch column is a schematic run, and the same schematic run with the switch in place
is within 9 us of it at every corner. The held drift and wake-up are at code 20, and code 3 gives
the same drift within 0.01 mV. The cold wake-up starts with ``gl`` at 0 V and includes the enable
cell's hold delay of 31 to 43 us.

In the layout the switch sits above the resistor bank at (50, 220) and breaks the top line, whose
western part is ``iref`` and eastern part ``gf``. Its well (2.3 by 2.8 um) holds an n-tap strapped
to the switch's ``gf`` strip on met1. ``hold`` is a met2 pin at the logic column's edge, x = 0.3
to 19.46 um and y = 82.0 um (label at x = 0.6 um), below the code pins. It climbs beside the
logic column on met1 at x = 19.3 um and runs along the top to the gate. The extracted wiring is
503 fF on ``gl``, 10.5 fF on ``gf``, 110 fF on ``iref`` and 18 fF on ``hold``.
