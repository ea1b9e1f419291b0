kontia datasheet
================

kontia is a 1 Mohm photodiode transimpedance channel for PPG on SKY130, built as a gm-boosted
inverter-cascode TIA with an lvt follower, a res_high_po and cap_mim_m3_1 feedback network and a
5-bit DC photocurrent sink. It takes a 5 pF photodiode at ``pd`` and drives a 500 fF ADC input from
``out``, on 1.62 to 1.98 V from -40 to 85 C. A second range of 100 kohm is selected by pin ``g``,
and pin ``en`` powers the channel down to a few tens of pA through a supply header.

Sources and runs
----------------

Every figure below names its source and its run. The sources are:

- **extracted**: all eight leaf cells (core, both boosters, bias, sink, follower, feedback and
  enable) extracted from their layouts (``make layout``). This is the netlist that sign-off
  simulates.
- **extracted channel**: the whole channel drawn as one cell and extracted flat (run T).
- **model**: the Python model (``kontia/model.py``, ``doc/model.rst``), with every parameter taken
  from block simulations of the extracted netlist at the same corner.

The runs are:

==========  ======================================================================================
Run         Command
==========  ======================================================================================
S           ``signoff run signoff/kontia.toml``, the sign-off run of the channel (five corners,
            30 mismatch samples where a row asks for them)
B           ``signoff sim signoff/kontia.toml bias --corner CORNER``, a settled 20 ms transient
K           ``signoff sim signoff/kontia.toml sink --corner CORNER``
N           ``signoff sim signoff/kontia.toml noise_full --corner CORNER --at code=0,3,10,20,31``,
            and ``signoff sim signoff/kontia.toml noise --corner tt`` for the shares
C           ``signoff run signoff/CELL.toml`` for each of the eight drawn leaf cells
T           ``signoff run signoff/kontia_channel.toml``, the whole channel as one drawn cell
O           ``make overload`` (``doc/overload.rst``)
X           ``make crossings`` (``doc/crossings.rst``)
R           ``make ppg`` and ``make prbs31`` (``doc/records.rst``)
P           ``make plots``, which runs the ``ac``, ``noise`` and ``sink`` benches at the five corners
            and the ``prbs`` and ``model`` benches at tt
==========  ======================================================================================

Runs S, C and T were repeated with the hold switch and its timing drawn. Runs B, K, N, O, P, R and
X were made before the hold was added and were not repeated, but for run K's current at code 0,
quoted under Sink. In normal operation the hold switch is closed and carries no DC current, and it
adds 6.5 to 12.4 kohm to the 3.42 Mohm of the gate-line filter.

Unless a row says otherwise, the photocurrent is 0.3 uA DC, cancelled by code 3, ``g`` is low
(1 Mohm) and ``en`` is high. "tt" is 1.8 V and
27 C with nominal passives. The other four corners are ss at 1.62 V with high passives and ff at
1.98 V with low passives, each at -40 C (cold) and 85 C (hot).

Pins
----

========  =================  ============================================================
Pin       Kind               Function
========  =================  ============================================================
pd        analog in          photodiode anode, TIA input
out       analog out         0.65 V nominal at DC, drives 500 fF
d4..d0    static 1.8 V CMOS  DC cancellation code, 100 nA a step (code 3 is 0.3 uA)
g         static 1.8 V CMOS  gain range, low for 1 Mohm, high for 100 kohm
en        static 1.8 V CMOS  high runs the channel, low powers it down
vdd, vss  supply             1.62 to 1.98 V
========  =================  ============================================================

The photodiode cathode goes to a clean supply. Photocurrent flows into ``pd``, so light lowers
``out``. The code is meant to be chosen by a loop that reads ``out``, because the sink is not
trimmed. The residual difference between the photocurrent and the sink shows at ``out`` as
1 mV per nA in the 1 Mohm range and 0.1 mV per nA in the 100 kohm range. Each code pin drives a
Schmitt trigger inside the sink, so it accepts slow edges. The ``g`` pin drives the gate of the
range switch directly. The ``en`` pin drives the enable cell's driver, which runs from the
always-on ``vdd``, and every other cell runs from the header's output ``vdda``.

Bias
----

Branch currents from the supply, averaged over the last 2 ms of a 20 ms transient (the ``bias``
bench of run S, extracted). Each block's supply pin has its own ammeter, fed from ``vdda`` downstream of the
header. The total is the current from the always-on ``vdd``.

=============================================  =======  =======  =======  =======  =======
Branch (uA)                                    tt       ss_cold  ss_hot   ff_cold  ff_hot
=============================================  =======  =======  =======  =======  =======
core, MN1 to MP1, self-biased                  23.24    0.57     12.63    39.88    97.39
follower                                       10.28    7.37     10.40    10.01    13.74
boost_n                                        0.98     0.71     1.00     0.94     1.30
boost_p                                        0.99     0.68     0.95     1.01     1.34
bias cell, all branches                        6.35     4.63     5.03     8.34     10.92
sink cell, bits steered to ``vdda``            2.81     2.83     2.36     3.48     3.02
total from ``vdd``                             44.65    16.79    32.37    63.67    127.80
=============================================  =======  =======  =======  =======  =======

Inside the bias cell, the beta multiplier carries 0.99 uA in its two branches at tt (0.72 to
1.31 uA over the corners), the sink reference sends 1.59 uA to the sink's replica (1.34 to
1.97 uA), and the MN1 and MP1 replicas that set ``vrefn`` and ``vrefp`` follow the core current
(1.45 uA at tt, 0.05 uA at ss_cold, 5.51 uA at ff_hot). The sink's bits draw 3.1 uA at every code
at tt, split between ``pd`` and ``vdda`` by the code. The rest of the total is the enable cell's
own draw while the channel runs, under 1 nA at four corners and 0.05 uA at ff_hot.

The boost_n tail is four W = 2 um units, the unit of MB4 that it mirrors, and runs at 0.98 uA at
tt against the 1 uA of its design (reported row ``boost_n_tail``). Drawn as one W = 8 um device it
fell in another model bin and ran at 0.69 uA.

The core biases itself through the feedback, so its current follows the process, the temperature
and the supply. It is the largest branch at every corner except ss_cold, where it falls to
0.57 uA and the follower and the bias cell take most of the 16.5 uA.

Performance
-----------

Run S, extracted. The limits are those of the specification. The worst value is over the five
corners, and over 30 mismatch samples for the output level.

===============================================  ======================  ================  =================  =================
Figure                                           Limit                   tt                Worst              At
===============================================  ======================  ================  =================  =================
Transimpedance at 1 kHz                          117.5 to 122.5 dBohm    119.99            118.65, 121.10     ff_cold, ss_hot
-3 dB bandwidth                                  12 to 30 kHz            18.32             14.43, 24.04       ss_hot, ff_cold
Phase margin, TIA loop                           at least 55 deg         72.8              63.4               ff_hot
Input noise, rms over 0.5 to 10 kHz              at most 0.25 pA/rtHz    0.189             0.216              ff_hot
Open-loop gain, boosted                          at least 75 dB          85.2              84.1               ss_hot
Open-loop gain, unboosted                        reported                69.3              62.4               ff_hot
Output DC level, mean and 3 sigma of 30 samples  0.45 to 0.85 V          0.645 to 0.654    0.535, 0.769       ss_hot, ff_cold
Power                                            at most 170 uW at tt    80.4 uW
1 kHz conversion in transient                    117.5 to 122.5 dBohm    119.99
THD, 0.1 uA peak at 1 kHz (stretch)              at most 1 %             0.00003 %         0.005 %            ss_hot
PRBS eye opening, 127 bits at 3 kbit/s           at least 90 %           100 %             100 %
Phase margin, boost_n loop                       at least 45 deg         85.8              83.1               ss_cold
Phase margin, boost_p loop                       at least 45 deg         87.1              84.9               ss_cold
Start-up settling after the supply ramp          at most 5 ms            1.64 ms           1.84 ms            ss_cold, 1 us
Reference current after start-up                 0.95 to 1.05            1.000             1.002              ss_cold, 1 us
Model against transistors at 1 kHz               at most 0.5 dB          0.0002 dB         0.0007 dB          ss_hot
===============================================  ======================  ================  =================  =================

The boosted gain is read from ``in`` to ``out`` at 0.1 Hz inside the closed loop, and it includes
the supply header. The follower's output current returns through the header's 40 ohm or so, and
the core's trip point follows ``vdda`` at about 0.45 V/V, so the DC gain falls from 105.8 dB (tt,
before the enable cell was added, and again with the header shorted in a copy of this run) to
84.1 to 85.5 dB. The gain-bandwidth product does not change, so neither does the loop gain at
1 kHz nor the transimpedance.

The project adds its own rows, held as firmly as the specification's once met (run S, extracted):

===============================================  ======================  ================  =================  =================
Figure                                           Limit                   tt                Worst              At
===============================================  ======================  ================  =================  =================
Model transimpedance at 1 kHz                    117.5 to 122.5 dBohm    119.99            118.65, 121.10     ff_cold, ss_hot
Headroom at ``x``, MP2 Vsd - Vsdsat - 0.1 V      at least 0 V            0.31 V            0.24 V             ss_hot
Booster output windows, worst of 30 samples      at least 50 mV          354 mV            181 mV             ff_hot
Sink current at code 31                          at least 2 uA           3.08 uA           2.58 uA            ss_hot
Smallest sink step                               at least 1 nA           99.2 nA           83.2 nA            ss_hot
``x`` headroom, code 20 against 2 uA             at least 0 V            0.32 V            0.035 V            ff_cold
Sink headroom, code 20 against 2 uA              at least 0 V            0.28 V            0.17 V             ss_cold
Input noise, code 20 against 2 uA (stretch)      0.45 pA/rtHz (aim)      0.431             0.500              ff_hot
Highest ``v(pd)`` in overload, both ranges       at most 1.98 V          1.456 V           1.939 V            ss_cold, 1 Mohm
Code step 3 to 4, 1 us against 10 ns edges       at most 1 mV            0.64 mV           1.55 mV (missed)   ff_cold
Code step 15 to 16, the same (stretch)           1 mV (aim)              0.67 mV           6.37 mV (missed)   ff_cold
Code-pin hysteresis, smallest of five pins       at least 50 mV          188.0 mV          105.0 mV           ff_hot
Code-pin threshold centre less vdd/2             reported                +3.3 mV           -28.8, +31.2 mV    ff_cold, ss_hot
Phase margin, sink reference loop                at least 45 deg         82.0              80.0               ff_cold
Beta multiplier loop gain, peak from 1 Hz        at most 0.5             0.340             0.355              ss_cold
boost_n tail current                             reported                0.98 uA           0.71, 1.30 uA      ss_cold, ff_hot
Start-up settling, code 20 against 2 uA          at most 5 ms            2.52 ms           2.78 ms            ss_hot, 1 us
Range change, ``g`` stepped both ways            at most 0.2 ms          0.019 ms          0.029 ms           ss_hot
Recovery after 1 ms without light, code 20       at most 0.1 ms          0.044 ms          0.057 ms           ss_hot
Lowest ``v(pd)`` without light, code 20          reported                0.380 V           0.376 V            ss_hot
===============================================  ======================  ================  =================  =================

The transimpedance stays inside the 1.5 dB stretch band at the five corners. The booster output
windows are the distances of ``gcn`` and ``gcp`` from the ends of their boosters' output ranges,
and ``doc/crossings.rst`` gives them at the crossing and skew corners too. The noise aim at code 20
is a project stretch row and is missed at ff_hot (see Noise). The overload row holds 10 uA against
code 31 and 2 uA at code 0 for 2 ms, and binds at ss_cold in the 1 Mohm range with 41 mV to spare.
The sink reference's margin and the beta multiplier's loop gain are read in place, closed, as
``doc/bias.rst`` describes.

The code-step rows run two copies of the channel side by side from the same photocurrent step, one
with 1 us pin edges and one with 10 ns edges centred on it, and take the largest difference of the
two outputs from 0.1 us after the slow edge. The step from 3 to 4 misses its 1 mV row at ss_hot
(1.24 mV) and ff_cold (1.55 mV), and stands in ``signoff/pending``. Before the hold switch was
drawn into the sink the same row read 1.13, 1.22 and 1.05 mV at ss_hot, ff_cold and ff_hot, and we
have not traced why the figures moved. Each trigger's
thresholds sit up to 31 mV off vdd/2, so with slow edges the bits that turn off and the bit that
turns on change over some 30 ns apart (``doc/failures/code_step_trigger_centre.rst``). With pin
edges of 10 ns or faster the skew falls in proportion. The code pins' thresholds are given under
Sink. The recovery row removes the light for 1 ms at code 20 against 2 uA and times ``out`` back
to within 10 mV of its level before.

100 kohm range
--------------

With ``g`` high a second resistor of 111 kohm is switched in parallel with Rf at its ``out`` end,
and Cf stays, so the range is 100 kohm with a corner near 190 kHz. The rows are the project's own
and run the specification's benches with ``g`` driven high (run S, extracted).

===============================================  ======================  ================  =================  =================
Figure                                           Limit                   tt                Worst              At
===============================================  ======================  ================  =================  =================
Transimpedance at 1 kHz                          97.5 to 102.5 dBohm     100.06            98.72, 101.18      ff_cold, ss_hot
-3 dB bandwidth                                  100 to 300 kHz          188.2             128.2, 245.5       ss_cold, ff_cold
Phase margin, TIA loop                           at least 55 deg         71.1              62.4               ff_hot
Input noise, rms over 0.5 to 10 kHz              at most 0.9 pA/rtHz     0.487             0.570              ff_hot
Output DC level, mean and 3 sigma of 30 samples  0.45 to 0.85 V          0.651 to 0.653    0.551, 0.759       ss_cold, ff_hot
Model against transistors at 1 kHz               at most 0.5 dB          0.0017 dB         0.0021 dB          ss_hot
THD, 1 uA peak at 1 kHz (stretch)                at most 1 %             0.005 %           0.015 %            ss_hot
Highest ``v(pd)`` in overload                    at most 1.98 V          0.732 V           0.995 V            ss_cold
===============================================  ======================  ================  =================  =================

The noise is higher than in the 1 Mohm range because both the thermal noise of 100 kohm and the
core's voltage noise across the lower feedback impedance grow, 0.405 and 0.230 pA/rtHz of the
0.487 pA/rtHz at tt. The output level moves less with the sink's error, which the lower resistor
divides by ten. When ``g`` steps, ``out`` moves by 4 to 13 mV at tt, ss_cold and ff_hot. At ss_hot
and ff_cold the two ranges settle 51 and 52 mV apart because of the sink's gain error, so ``out``
moves by up to 59 mV there, and it is within 10 mV of its new level after 18 us at most (run S,
``range_change`` bench).

Power and supply
----------------

Power from ``vdd`` at every corner (row ``power_corners`` of run S, extracted). Only the tt figure
is limited by the specification.

==========  =======  =======  =======  =======  =======
            tt       ss_cold  ss_hot   ff_cold  ff_hot
==========  =======  =======  =======  =======  =======
Power (uW)  80.4     27.2     52.4     126.1    253.0
==========  =======  =======  =======  =======  =======

The core's current rises with the supply and falls with the threshold voltage, because the core is
self-biased. At ff_hot the channel draws 252 uW, 1.5 times the typical limit. A system that needs a
bound on power at every corner must take it from the supply or from a core current set by the
reference, which is later work.

The loop holds ``out`` at the trip point of the core inverter, which moves with ``vdd``. Supply
rejection at 1 kHz, referred to ``out`` (row ``supply_rejection`` of run S, extracted):

=======================================  =======  =======  =======  =======  =======
                                         tt       ss_cold  ss_hot   ff_cold  ff_hot
=======================================  =======  =======  =======  =======  =======
Supply rejection (dB)                    6.9      7.4      6.9      6.9      6.5
``out`` per mV of ripple (mV)            0.453    0.426    0.451    0.453    0.471
Largest in-band ripple on ``vdd`` (uV)   66       70       66       66       64
=======================================  =======  =======  =======  =======  =======

A 1 % pulse on 0.3 uA gives 3 mV at ``out``. The last line is the ``vdd`` ripple that stays below
1 % of such a pulse (30 uV at ``out``), so the supply must keep in-band ripple under about 60 uV.
1 mV of ripple looks like 0.45 nA of photocurrent at tt. The ripple reaches the channel through the
supply header, which passes it almost unchanged.

Power-down
----------

With ``en`` low a pfet header in the enable cell cuts ``vdda``, the supply of every other cell, and
a pull-down holds ``pd`` at vss, so the photocurrent has a path while the sink is off. The sink's
filtered gate line is held through the power-down. The enable cell raises ``hold`` as ``en`` falls,
which opens a switch at the head of the line, and lowers it again 30 to 43 us after ``en`` rises,
once the reference runs. The rest of the channel restarts, and the loop settles while the hold is
still open.

The ``powerdown`` bench of run S (extracted) starts from the running state with code 3 and
0.3 uA, holds ``en`` low for 10 ms with 10 uA of photocurrent for 4 ms of it, and raises ``en``
again. The ``wake_cold`` bench of the same run starts from the operating point with ``en`` low and
the gate line at 0 V, as after power is first applied.

===============================================  =================  =======  =======  =======  =======  =======
Figure                                           Limit              tt       ss_cold  ss_hot   ff_cold  ff_hot
===============================================  =================  =======  =======  =======  =======  =======
Current from ``vdd`` with ``en`` low (pA)        0.1 uA at tt,      46.0     38.4     51.5     58.2     107.0
                                                 1 uA elsewhere
Header drop, running (mV)                        at most 10         1.91     0.91     1.76     2.15     4.72
Highest ``v(pd)`` with ``en`` low (V)            at most 1.98       0.059    0.052    0.091    0.036    0.062
Highest ``vdda`` with ``en`` low (V)             reported           0.059    0.052    0.091    0.036    0.062
Wake-up, line held, code 3 (us)                  at most 100        31.9     17.8     41.0     24.0     37.7
Wake-up, line held, code 20 and 2 uA (us)        at most 100        32.8     19.4     47.0     13.8     36.8
Drift of the held line over 10 ms (mV)           at most 1          0.338    0.364    0.427    0.337    0.403
Hold delay after ``en`` rises (us)               20 to 60           34.3     42.5     39.6     32.5     30.9
Fall of ``vdda`` when the hold opens (mV)        reported           1.85     5.95     2.02     6.69     6.04
Wake-up, line discharged, code 3 (ms)            at most 3          1.66     1.86     1.81     1.48     1.45
Wake-up, line discharged, code 20 and 2 uA (ms)  at most 3          2.52     2.80     2.78     2.23     2.21
Reference current after wake-up                  0.95 to 1.05       1.000    1.000    1.000    1.000    1.000
Peak current from ``vdd`` on wake-up (uA)        reported           95.2     26.7     58.7     156.8    153.9
Power, running (uW)                                                 80.4     27.2     52.4     126.1    253.0
Power at 1 % duty, 10 ms frame (uW, derived)     reported           1.06     0.32     0.74     1.56     3.48
===============================================  =================  =======  =======  =======  =======  =======

A wake-up is timed from ``en`` rising through vdd/2 until ``out`` stays within 10 mV of its running
level. The held line is compared between the running state and 1 us before the hold closes, so
the drift includes the charge moved while the units' drains were down. About 0.3 mV of it is the
simulator's gmin across the five junctions on the held side. The junction models give about
1.4 pA at ff_hot, or 0.1 mV in 10 ms (``doc/sink.rst``). The hold opens before ``vdda`` has
fallen by 7 mV at any corner.

The duty-cycled power is derived, not simulated as a duty cycle. It is the running power for the
held wake-up plus 0.1 ms in each 10 ms frame, plus the off current for the rest of the frame, both
from the same ``powerdown`` run at code 3. With ``en`` low the off current flows through the header
and the hold timing, which is all that touches ``vdd``.

The first wake-up after power is applied is a start-up through the hold switch, which sits at the
head of the gate line where it always passes the replica's level (``doc/sink.rst``). The
specification's start-up rows keep their figures with the switch in the path (run S, 1.83 ms at
ss_cold at worst). After a power-down of seconds the held line drifts further, and the wake-up is
then bounded by the discharged case. ``vdda`` rises in about 1 us, slewed by the header's driver.

Sink
----

The sink cancels the DC photocurrent in steps of 100 nA. Its current is a V/R reference, so its gain
follows the res_high_po corner and temperature. Run K, extracted, with the photocurrent equal to
each code's nominal value. The gain error is the end-point slope, (I(31) - I(0)) / 31, against
100 nA a step.

=======  ========  ========  =========  =========  =========  =========  =========  ==========
Corner   Code 1    Code 3    Code 10    Code 20    Code 31    Min step   Max step   Gain error
         (nA)      (nA)      (nA)       (nA)       (nA)       (nA)       (nA)       (%)
=======  ========  ========  =========  =========  =========  =========  =========  ==========
tt       99.3      297.8     993        1985       3077       99.0       99.5       -0.74
ss_cold  99.9      299.7     999        1998       3097       99.7       100.1      -0.09
ss_hot   83.3      249.8     833        1665       2581       83.0       83.5       -16.7
ff_cold  122.6     367.7     1225       2451       3799       122.4      122.7      +22.6
ff_hot   102.0     306.1     1020       2041       3163       102.0      102.1      +2.04
=======  ========  ========  =========  =========  =========  =========  =========  ==========

At code 0 the ammeter at the sink's ``in`` port, positive into the sink, reads -80 pA at tt,
-0.98 nA at ss_cold, -1.54 nA at ss_hot, +4.2 pA at ff_cold and +0.1 pA at ff_hot (run K repeated
with the hold drawn, extracted). Where it is negative the keeper MK sources that current into
``pd``. Every step is positive. With 2 uA of photocurrent a control loop
settles at code 24 at ss_hot and at code 16 at ff_cold. At code 20 against 2 uA, the case the
headroom rows hold, ``out`` sits at 0.22 V at ss_hot and 1.09 V at ff_cold, where MP2 keeps 35 mV
of headroom beyond its 0.1 V swing allowance. The drawn sink keeps its bit ratios through equal
resistor snakes and a common-centroid unit column, and its smallest step is within 0.7 % of its
largest at every corner. ``doc/sink.rst`` gives the design of the sink and its reference.

Each code pin passes a Schmitt trigger inside the sink. Its thresholds, read at the pin of the
extracted sink with a 100 us ramp each way through 1 kohm (``hysteresis`` bench of run S), are:

=======  =============  ==============  ===============  ====================
Corner   Rising (V)     Falling (V)     Hysteresis (mV)  Centre - vdd/2 (mV)
=======  =============  ==============  ===============  ====================
tt       0.997          0.808           188.7            +2.5
ss_cold  0.969          0.639           329.0            -6.6
ss_hot   0.932          0.749           180.8            +31.1
ff_cold  1.062          0.859           202.3            -29.4
ff_hot   1.023          0.917           105.0            -20.7
=======  =============  ==============  ===============  ====================

The thresholds are those of ``d0``, and the other four pins agree within 1.6 mV. When the light is
lost with the sink set, the keeper MK sources from ``vdd`` what Rf cannot carry once ``in`` falls
about 0.25 V, so the bit units stay near saturation and ``out`` is back within 10 mV 34 to 57 us
after the light returns (``dark`` bench of run S).

Noise
-----

At code 3 the input noise is dominated by the thermal noise of Rf and of the three active sink
bits. The ``noise`` bench at tt (run N, extracted) gives these shares of the 0.189 pA/rtHz (rms
over the band, added in quadrature). The extracted sink's devices carry no schematic names, so its
share is given whole. The bias cell's share is split by the nets its devices touch.

==================================  ============
Group                               pA/rtHz
==================================  ============
sink cell                           0.134
feedback resistor                   0.129
core                                0.026
sink reference in the bias cell     0.022
rest of the bias cell               0.005
boosters, follower, enable, other   under 0.005
==================================  ============

The sink's noise grows with the code. Run N, extracted, with the photocurrent at each code's
nominal value, in pA/rtHz over 0.5 to 10 kHz:

=======  ======  ======  =======  =======  =======
Corner   Code 0  Code 3  Code 10  Code 20  Code 31
=======  ======  ======  =======  =======  =======
tt       0.131   0.189   0.297    0.431    0.570
ss_cold  0.116   0.164   0.255    0.369    0.486
ss_hot   0.134   0.191   0.295    0.422    0.552
ff_cold  0.126   0.183   0.295    0.438    0.588
ff_hot   0.151   0.216   0.341    0.500    0.666
=======  ======  ======  =======  =======  =======

The shot noise of 2 uA of photocurrent is 0.80 pA/rtHz, so at code 20 the channel adds 29 % of
the noise power at tt and 39 % at ff_hot. The aim of 0.45 pA/rtHz is missed at ff_hot, and
``doc/sink.rst`` records what was tried and the floor that the bits and Rf set.

Model
-----

The model of ``doc/model.rst`` is built at every corner of run S from block simulations (the
``model`` bench) and compared with the channel's own transimpedance at 1 kHz in the same run, in
both ranges. For the 100 kohm range it takes the feedback network's values with ``g`` high and
keeps every other block's figures. The open-loop block runs from the supply header as the channel
does, so A0 carries the header's effect on the gain (see Performance).

========================================  =======  =======  =======  =======  =======
Figure (model unless stated)              tt       ss_cold  ss_hot   ff_cold  ff_hot
========================================  =======  =======  =======  =======  =======
Transimpedance at 1 kHz (dBohm)           119.99   120.57   121.10   118.65   119.19
Channel on transistors (dBohm)            119.99   120.57   121.10   118.65   119.19
Difference (dB)                           0.0002   0.0002   0.0007   0.0002   0.0001
-3 dB bandwidth (kHz)                     18.33    16.02    14.43    24.04    22.61
Input noise, 0.5 to 10 kHz (pA/rtHz)      0.189    0.164    0.191    0.183    0.216
Output level, code 3, 0.3 uA (V)          0.650    0.552    0.541    0.764    0.763
Rf (Mohm)                                 1.000    1.070    1.138    0.857    0.912
Cf (pF)                                   8.70     9.73     9.73     7.73     7.73
Open-loop gain A0 (dB)                    88.9     88.7     87.8     89.2     87.4
Dominant pole (Hz)                        178      7.6      102      322      486
Second pole (MHz)                         9.3      3.9      7.4      11.9     11.8
100 kohm range: transimpedance (dBohm)    100.06   100.65   101.19   98.72    99.26
100 kohm range: difference (dB)           0.0017   0.0018   0.0021   0.0015   0.0016
100 kohm range: bandwidth (kHz)           187.3    126.3    148.7    244.7    228.6
100 kohm range: noise (pA/rtHz)           0.487    0.478    0.492    0.483    0.570
Rf in parallel with Rf2 (kohm)            100.7    107.7    114.6    86.3     91.8
========================================  =======  =======  =======  =======  =======

Long records
------------

Run R, model, outside CI, with the model built at each corner from the block simulations of the
netlist with every leaf extracted. ``doc/records.rst`` gives every record with its length, seed
and run time.

- ``make ppg`` runs 30 s PPG records at each corner: 0.3 uA and 2 uA of DC photocurrent with the
  code that cancels it, pulses of 0.1 % and 2 % at 40 and 180 beats a minute, and 1 % lamp flicker
  at 100 Hz and at 120 Hz. The SNR of the pulse in 0.5 to 5 Hz is 24.0 to 31.1 dB for the 0.1 %
  pulses and 50.5 to 57.2 dB for the 2 % pulses over the five corners, and 42.5 to 44.2 dB for
  0.5 % on 1 uA at 60 a minute.
- ``make prbs31`` runs the first 2^20 bits of the 2^31-1 PRBS at 3 kbit/s (0.3 to 0.4 uA, code 3)
  with noise. The eye opens 99.33 to 99.47 % and the SNR at the sampling point is 62.5 to
  64.5 dB. Driven by the stimulus of the transistor ``prbs`` bench, the noise-free model follows
  the transistor waveform to 0.13 to 0.14 mV rms and 1.96 mV at most, after a 0.2 mV offset.

In the PPG band the input noise of the records is 1.6 to 2.0 pA/rtHz at code 3 and 7.7 to
10.1 pA/rtHz at code 20, of which the photocurrent's own shot noise is only 0.31 and
0.80 pA/rtHz. The model puts 79 to 99 % of it in the sink, whose flicker noise rises far above
its 0.5 to 10 kHz figure at a few hertz. The specification's noise row averages over 0.5 to
10 kHz and does not see it, so the PPG SNR of small pulses is set by the sink's flicker and not by
the channel's specified noise.

Overload and code steps
-----------------------

Run O, extracted, without mismatch. With 2 uA at code 0 at ss_hot in the 1 Mohm range, ``pd``
rises to 1.045 V before the junction clamp from ``in`` to ``out`` holds it, 575 mV below ``vdd``,
and ``out`` recovers to within 10 mV in 0.052 ms after the code steps to 20. In the 100 kohm range
the same case stays linear. At tt a code step of one LSB with the photocurrent following it moves
``out`` by at most 12 mV for about 20 us with 10 ns pin edges (``doc/overload.rst``). The
``code_step`` rows of run S hold the extra disturbance of 1 us pin edges (see Performance).

Area
----

Each leaf's area is the ``CELL.area_um2`` figure of run C, on the cell's own configuration, and the
whole channel's is ``kontia.area_um2`` of run T.

=================  ==========  ============================================================
Cell               um2         Source
=================  ==========  ============================================================
kontia_core        13,415      ``kontia_core.area_um2``, run C (124.9 x 107.5 um)
kontia_boost_n     648         ``kontia_boost_n.area_um2``, run C (44.2 x 14.7 um)
kontia_boost_p     859         ``kontia_boost_p.area_um2``, run C (59.1 x 14.6 um)
kontia_bias        10,377      ``kontia_bias.area_um2``, run C (181.2 x 57.2 um)
kontia_sink        43,484      ``kontia_sink.area_um2``, run C (191 x 227 um)
kontia_follower    663         ``kontia_follower.area_um2``, run C
kontia_feedback    7,320       ``kontia_feedback.area_um2``, run C (117.3 x 62.4 um)
kontia_enable      1,036       ``kontia_enable.area_um2``, run C (35.0 x 29.6 um)
sum of the eight   77,801
kontia             112,150     ``kontia.area_um2``, run T (445.9 x 251.5 um), the whole channel
=================  ==========  ============================================================

The channel's leaves take 0.078 mm2, and the whole channel 0.112 mm2 once they are placed and
wired with the ``in`` shields and the supply rails. The sink is the
largest, mostly its eight gate-line capacitors (16,000 um2 of nfet gate) and its resistor bank,
followed by the core with its 18.4 pF Cc and the bias cell, whose MIM and resistor snakes sit
beside three rows of transistors. The extraction adds 1,004 fF of wiring capacitance to the core
and 808 fF to the bias cell, and the feedback network's plate edges and straps add 374 fF between
``in`` and ``out``, which the Cf units allow for.

Views
-----

A chip team that places kontia gets these views, all built from the committed sources:

==============================  ==============================================================
View                            Where
==============================  ==============================================================
Schematic netlists              ``netlist/kontia.sp`` (top level) and one file a leaf cell
Layout, GDS                     ``build/gds/kontia.gds``, drawn by ``make layout``
                                (``layout/kontia.py`` over the eight leaf scripts)
LEF abstract                    ``build/lef/kontia.lef``, written by ``make layout``
                                (``layout/abstract.py``): CLASS BLOCK, a pin on each port's
                                metal, every other metal as obstruction
Extracted netlists              written by ``signoff run``: the whole channel as
                                ``build/signoff/kontia_channel/netlists/kontia.spice``, each
                                leaf as ``build/signoff/CELL/netlists/CELL.spice``
Behavioural model               ``kontia/model.py`` (``doc/model.rst``)
==============================  ==============================================================

In the LEF ``vss``, ``vdd``, ``en``, ``g`` and ``out`` reach the bottom edge, and ``d0`` to ``d4``
end on met2 at y = 251.0 um, 0.5 um below the top edge of the 251.5 um cell. ``pd`` is a met4 pin
inside the cell, on the short link that joins the sink, the feedback network and the enable cell, so
the photodiode is wired to it from above. The TIA input is the most sensitive node of the channel,
and the top-level script keeps it short and shields it with grounded metal from the sink's drain
tracks, the bias cell's risers and the code lines.

Curves
------

All curves are drawn by ``make plots`` (run P) with the extracted netlist, and the layouts from the
GDS that ``make layout`` builds.

.. image:: transimpedance.png

.. image:: noise.png

.. image:: sink.png

.. image:: eye.png

.. image:: layout_kontia_core.png

.. image:: layout_kontia_boost_n.png

.. image:: layout_kontia_boost_p.png

.. image:: layout_kontia_bias.png

.. image:: layout_kontia_sink.png

.. image:: layout_kontia_follower.png

.. image:: layout_kontia_feedback.png

.. image:: layout_kontia_enable.png

.. image:: layout_kontia.png
