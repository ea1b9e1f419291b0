Power-down
==========

With ``en`` low the channel draws only leakage from ``vdd``. The enable cell ``kontia_enable``
holds a pfet header that feeds every other cell's ``vdd`` pin from the switched rail ``vdda``, the
driver of the header's gate, and a pull-down that holds ``pd`` at vss while the sink is off. Only
the enable cell touches the always-on ``vdd``. The code pins, ``g`` and ``en`` reach gates only, so
they open no path to ``vdd`` while the cells are unpowered.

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

Rows
----

The ``powerdown`` bench starts from the running operating point with code 3 and 0.3 uA, holds
``en`` low for 10 ms (1 us edges through 1 kohm) and raises it again. The photocurrent steps to
10 uA for 4 ms in the middle of the power-down. The figures below are from
``signoff sim signoff/kontia.toml powerdown`` with all eight leaves extracted.

===============================================  ================  =======  =======  =======  =======  =======
Figure                                           Row limit         tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================================  ================  =======  =======  =======  =======  =======
Current from ``vdd``, ``en`` low (pA)            0.1 uA at tt,     24.6     21.3     28.0     30.6     70.0
                                                 1 uA elsewhere
Header drop, running (mV)                        at most 10        1.90     0.90     1.75     2.14     4.75
Highest ``v(pd)``, ``en`` low (V)                at most 1.98      0.059    0.052    0.091    0.036    0.062
Highest ``vdda``, ``en`` low (V)                 reported          0.059    0.052    0.090    0.057    0.061
Wake-up to 10 mV at ``out`` (ms)                 at most 3         1.63     1.81     1.79     1.46     1.42
Reference current after wake-up                  0.95 to 1.05      0.993    1.003    1.003    0.995    0.996
Peak current from ``vdd`` on wake-up (uA)        reported          81.7     32.1     45.5     152.2    128.1
Running current from ``vdd`` (uA)                                  44.4     16.5     32.1     63.3     127.4
===============================================  ================  =======  =======  =======  =======  =======

The off current is carried by the header. On schematic copies with ammeters in the header's source
and the driver's pull-up, the header's channel carries 38 pA of the 70 pA at ff_hot and almost
nothing at tt and ss_cold. The rest, about 20 pA at every corner, flows from the header's n-well
into its drain, and the driver's off pull-down carries about 2 pA. These copies modelled the header
as twelve W = 10 um fingers, which reproduce the extracted off current. Modelled as one W = 120 um
device, the header leaks about 5 pA at tt.

At the eight crossing corners of ``make crossings`` (``doc/crossings.rst``) every power-down row
holds: the off current is 95 pA at most (fs, 85 C, 1.98 V), the header drop 4.73 mV at most and
the wake-up 1.64 ms at most.

Wake-up is a start-up from a supply ramp of about 1 us. The sink's filtered gate line recharges
from zero, and ``out`` settles with it, as in the ``startup`` rows. The project's aim of 0.5 ms
(row ``wake_fast``) is therefore missed at every corner. Holding the gate line through the
power-down is the planned cure.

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
