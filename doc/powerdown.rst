Power-down
==========

With ``en`` low the channel draws only leakage from ``vdd``. The enable cell ``kontia_enable``
holds a pfet header that feeds every other cell's ``vdd`` pin from the switched rail ``vdda``, the
driver of the header's gate, and a pull-down that holds ``pd`` at vss while the sink is off. Only
the enable cell touches the always-on ``vdd``. The code pins, ``g`` and ``en`` reach gates only, so
they open no path to ``vdd`` while the cells are unpowered. The enable cell also drives ``hold``,
which keeps the sink's filtered gate line charged through the power-down, so a wake-up does not
recharge it.

Design
------

============  ================================  ====================================================
Device        Size                              Purpose
============  ================================  ====================================================
XMH           pfet_01v8, 12 x 10 um, L 0.25 um  header from ``vdd`` to ``vdda``
XMIP          pfet_01v8, 1 um, L 0.15 um        pulls the header's gate ``hg`` to ``vdd`` when ``en`` falls
XMIN1, XMIN2  nfet_01v8, 0.5 um, L 20 um each   weak series pull-down of ``hg`` when ``en`` rises
XCM           MIM, 22 x 22 um (about 1 pF)      from ``hg`` to ``vdda``, slews the header on
XMPD          nfet_01v8, 1 um, L 1.4 um         holds ``pd`` at vss while ``hg`` is high
XMHU          pfet_01v8, 1 um, L 0.15 um        raises ``hold`` from ``en`` as it falls
XMIQ          pfet_01v8, 1 um, L 0.15 um        in series with XMIP, gated by ``holdb``, so the header
                                                turns off only once ``hold`` is high
XMSP1..XMSN3  six-device Schmitt trigger        lowers ``hold`` once the delay node ``dl`` nears ``vdd``
XMR0..XMR15   pfet_01v8 units, 1/1 um           diode with XRD (200 um res_high_po), the delay's reference
XMDC0..XMDC15 the same units in series          charge ``dl`` at 1/256 of the reference current
XCD           pfet_01v8 gate, 9.5 x 9 um        delay capacitor from ``dl`` to ``vdd``
XMDD          nfet_01v8, 0.5 um, L 0.5 um       empties ``dl`` while ``hg`` is high
============  ================================  ====================================================

- The header is a regular-threshold device at L = 0.25 um. At L = 0.15 um a 40 um header leaked
  0.59 uA at ff_hot on the schematic, against 70 pA for the drawn one.
- Turn-off is fast, since XMIP is strong. On wake-up the two long nfets discharge ``hg`` against
  XCM, which sits between ``hg`` and ``vdda``, so ``vdda`` rises at about I(XMIN)/XCM. It takes
  about 1 us from 10 to 90 % at tt, and the peak current from ``vdd`` stays under twice the
  running current except at ff_cold (row ``wake_inrush``). On the first schematic, without XCM
  and with one L = 20 um pull-down, ``vdda`` rose in under 0.3 us.
- XMPD takes the whole photocurrent while the sink is off. Its W/L of 0.71 keeps ``pd`` under
  0.1 V with 10 uA at every corner, so the clamp's junctions and the follower's p-well never
  forward-bias into ``vdda``.
- A single W = 0.42, L = 20 um nfet in place of XMIN1 failed the operating point of every bench at
  ss_cold and ss_hot (gmin and source stepping both failed). W = 0.5 um does not, and we did not
  look for the cause in the model further.

Hold timing
-----------

``hold`` must be high before ``vdda`` falls, because the sink's bypass can drain the line while
the switch is still closed. XMHU pulls ``hold`` up straight from ``en``, and the long nfet XMHE in
series with the trigger's pull-down lets it win at once. Extracted, ``hold`` crosses vdd/2 while
``vdda`` has fallen by 1.8 to 6.7 mV (row ``hold_open``). The header's pull-up XMIP reaches
``hg`` through XMIQ, whose gate is the inverse of ``hold``, so the header turns off only after
``hold`` is up. With the direct pull-up alone ``vdda`` fell 72 to 167 mV first, because XMIP and
XMHU share their gate (``doc/failures/enable_hold_open_late.rst``).

On wake-up the delay reference runs from the end of the ``vdda`` ramp until ``hold`` falls, so it
draws nothing once settled. Its current is (vdd - Vsg)/R, and the sixteen series units mirror it at
1/256 into the pfet capacitor XCD. That capacitor stays inverted until ``dl`` is about one pfet
threshold below ``vdd``, which is also where the trigger trips, so the delay follows R and the gate
oxide rather than ``vdd`` and the mobility. It spreads 1.38:1 over the corners (row
``hold_delay``, 30.9 to 42.5 us), where a long pfet alone spread 2.9:1
(``doc/failures/enable_hold_delay_spread.rst``). The loop settles while the hold is still open,
so the delay and the settling overlap.

Rows
----

The ``powerdown`` bench starts from the running operating point with code 3 and 0.3 uA (or code 20
and 2 uA), holds ``en`` low for 10 ms (1 us edges through 1 kohm) and raises it again. The
photocurrent steps to 10 uA for 4 ms in the middle of the power-down. The ``wake_cold`` bench
starts from the operating point with ``en`` low and the sink's gate line at 0 V. The figures below
are from ``signoff run signoff/kontia.toml`` with all eight leaves extracted.

===============================================  ================  =======  =======  =======  =======  =======
Figure                                           Row limit         tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================================  ================  =======  =======  =======  =======  =======
Current from ``vdd``, ``en`` low (pA)            0.1 uA at tt,     46.0     38.4     51.5     58.2     107.0
                                                 1 uA elsewhere
Header drop, running (mV)                        at most 10        1.91     0.91     1.76     2.15     4.72
Highest ``v(pd)``, ``en`` low (V)                at most 1.98      0.059    0.052    0.091    0.036    0.062
Wake-up, line held, code 3 (us)                  at most 100       31.9     17.8     41.0     24.0     37.7
Wake-up, line held, code 20 (us)                 at most 100       32.8     19.4     47.0     13.8     36.8
Drift of the held line (mV)                      at most 1         0.338    0.364    0.427    0.337    0.403
Hold delay (us)                                  20 to 60          34.3     42.5     39.6     32.5     30.9
Wake-up, line discharged, code 3 (ms)            at most 3         1.66     1.86     1.81     1.48     1.45
Wake-up, line discharged, code 20 (ms)           at most 3         2.52     2.80     2.78     2.23     2.21
Reference current after wake-up                  0.95 to 1.05      1.000    1.000    1.000    1.000    1.000
Peak current from ``vdd`` on wake-up (uA)        reported          95.2     26.7     58.7     156.8    153.9
Running power (uW)                                                 80.4     27.2     52.4     126.1    253.0
Power at 1 % duty in a 10 ms frame (uW)          reported          1.06     0.32     0.74     1.56     3.48
===============================================  ================  =======  =======  =======  =======  =======

The duty-cycled power is derived from the running power and the off current of the same run, for
``en`` high during the held wake-up plus 0.1 ms of each frame. It is not simulated as a duty cycle.

The off current was taken apart on schematic copies with ammeters before the hold timing was
added. The header's channel then carried 38 pA of the 70 pA at ff_hot, about 20 pA flowed from the
header's n-well into its drain at every corner, and the driver's off pull-down carried about 2 pA.
With the hold timing the off current rose by 17 to 37 pA over the corners. The redrawn cell's
schematic reads 26 pA at tt against 46 pA extracted, with the same node voltages, and ngspice's
gmin puts about 1.8 pA across every reverse-biased junction on ``vdd`` or ``vdda``, so most of the
rise is the simulator's. The split was not repeated with the new devices.

The crossing corners of ``make crossings`` (``doc/crossings.rst``) were not rerun with the hold,
so that note still gives the wake-up of a recharged gate line.

Effect on the open-loop gain
----------------------------

The header's on-resistance, about 40 ohm at tt, sits in the return path of the follower's output
current, and the core's trip point follows ``vdda`` at about 0.45 V/V. The ``openloop`` bench reads
the gain from ``in`` to ``out`` at 0.1 Hz inside the closed loop, so it sees that path: the boosted
gain fell from 105.8 dB at tt to 85.2 dB (84.1 dB at ss_hot), against the specification's 75 dB.
In copies of the tt run the gain was 105.8 dB again with the header shorted, and 105.9 dB with
only the follower's drain moved to the always-on ``vdd``, so the follower's current is the path.
The gain-bandwidth product does not change, and neither do the transimpedance, the bandwidth or
the phase margin. A separate header for the follower's drain would restore the gain, at the cost
of a second switched rail. We have not built it, because every row holds with margin.

Rows that can fail
------------------

Before the rows gated, each figure was moved on a copy of the tt or ff_hot run folder with the
schematic enable cell:

- A header of 12 um in place of 120 um: ``header_drop`` 43.5 mV at ff_hot.
- XMPD removed: ``pd_off`` 1.13 V at tt and 1.15 V at ss_cold, with ``vdda`` lifted to 0.37 V.
  With the clamps also removed it is 10.8 V.
- XCM replaced by 4 nF: ``vdda`` ramps over milliseconds, ``wake`` reads the whole 4 ms window and
  ``wake_bias`` 0.003.
- The planted fault ``header_gate_polarity`` drives the header's gate from ``en``. In a copy of the
  tree at tt it gave an off current of 41.3 uA and a header drop of 1750 mV, and the ``wake``
  figures were not printed because the operating point was not the intended one.

The rows of the hold were moved on copies of the tree at ss_cold with the schematic cells:

- A hold switch of 0.42/20 um in place of 2/0.5 um: ``wake_cold`` read the whole 4 ms window at
  code 20.
- XCD of twice the width: ``hold_delay`` 82.9 to 83.9 us.
- The planted fault ``hold_switch_gate_grounded`` ties the switch's gate to vss in the netlist and
  the layout script, so the line follows ``iref`` down in every power-down and ``wake_fast`` fails
  (the fault run of ``signoff run``: 1.43 to 2.75 ms over the corners and both codes).
