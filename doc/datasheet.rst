kontia datasheet
================

kontia is a 1 Mohm photodiode transimpedance channel for PPG on SKY130, built as a gm-boosted
inverter-cascode TIA with an lvt follower, a res_high_po and cap_mim_m3_1 feedback network and a
5-bit DC photocurrent sink. It takes a 5 pF photodiode at ``pd`` and drives a 500 fF ADC input from
``out``, on 1.62 to 1.98 V from -40 to 85 C.

Sources and runs
----------------

Every figure below names its source and its run. The sources are:

- **extracted**: the core and both boosters extracted from their layouts (``make layout``), with
  the bias, sink, follower and feedback cells as schematic netlists (junction areas and
  estimated wire loads). This is the netlist that sign-off simulates.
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
N           ``signoff sim signoff/kontia.toml noise_full --corner CORNER --at code=0,3,10,20,31``
C           ``signoff run signoff/kontia_core.toml`` (and ``kontia_boost_n``, ``kontia_boost_p``)
O           ``make overload`` (``doc/overload.rst``)
R           ``make ppg`` and ``make prbs31`` (``doc/records.rst``)
P           ``make plots``, which runs the ``ac``, ``noise`` and ``sink`` benches at the five corners
            and the ``prbs`` and ``model`` benches at tt
==========  ======================================================================================

Unless a row says otherwise, the photocurrent is 0.3 uA DC, cancelled by code 3. "tt" is 1.8 V and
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
vdd, vss  supply             1.62 to 1.98 V
========  =================  ============================================================

The photodiode cathode goes to a clean supply. Photocurrent flows into ``pd``, so light lowers
``out``. The code is meant to be chosen by a loop that reads ``out``, because the sink is not
trimmed. The residual difference between the photocurrent and the sink shows at ``out`` as
1 mV per nA.

Bias
----

Branch currents from the supply, averaged over the last 2 ms of a 20 ms transient (run B,
extracted). Each block's ``vdd`` pin has its own ammeter.

=============================================  =======  =======  =======  =======  =======
Branch (uA)                                    tt       ss_cold  ss_hot   ff_cold  ff_hot
=============================================  =======  =======  =======  =======  =======
core, MN1 to MP1, self-biased                  23.54    0.58     12.79    40.43    98.93
follower                                       10.48    7.66     10.73    10.07    13.83
boost_n                                        0.99     0.72     1.01     0.94     1.30
boost_p                                        1.00     0.70     0.97     1.01     1.34
bias cell, all branches                        6.43     4.69     5.10     8.44     11.07
sink cell, bits steered to ``vdd``             2.83     2.85     2.37     3.50     2.92
total from ``vdd``                             45.26    17.20    32.97    64.40    129.39
=============================================  =======  =======  =======  =======  =======

Inside the bias cell, the beta multiplier carries 1.00 uA in its two branches at tt (0.73 to
1.31 uA over the corners), the sink reference sends 1.60 uA to the sink's replica (1.35 to
1.98 uA), and the MN1 and MP1 replicas that set ``vrefn`` and ``vrefp`` follow the core current
(1.47 uA at tt, 0.05 uA at ss_cold, 5.59 uA at ff_hot). The sink's bits draw 3.1 uA at every code
at tt, split between ``pd`` and ``vdd`` by the code.

The core biases itself through the feedback, so its current follows the process, the temperature
and the supply. It is the largest branch at every corner except ss_cold, where it falls to
0.58 uA and the follower and the bias cell take most of the 17 uA.

Performance
-----------

Run S, extracted. The limits are those of the specification. The worst value is over the five
corners, and over 30 mismatch samples for the output level.

===============================================  ====================  ==============  ===============  ===============
Figure                                           Limit                 tt              Worst            At
===============================================  ====================  ==============  ===============  ===============
Transimpedance at 1 kHz                          117.5 to 122.5 dBohm  119.99          118.65, 121.10   ff_cold, ss_hot
-3 dB bandwidth                                  12 to 30 kHz          18.32           14.38, 24.14     ss_hot, ff_cold
Phase margin, TIA loop                           at least 55 deg       73.1            63.4             ff_hot
Input noise, rms over 0.5 to 10 kHz              at most 0.25 pA/rtHz  0.189           0.216            ff_hot
Open-loop gain, boosted                          at least 75 dB        105.6           98.2             ff_hot
Open-loop gain, unboosted                        reported              70.1            62.5             ff_hot
Output DC level, mean and 3 sigma of 30 samples  0.45 to 0.85 V        0.649 to 0.660  0.539, 0.774     ss_hot, ff_cold
Power                                            at most 170 uW at tt  81.5 uW
1 kHz conversion in transient                    117.5 to 122.5 dBohm  119.99
THD, 0.1 uA peak at 1 kHz (stretch)              at most 1 %           0.00002 %       0.0004 %         ss_cold
PRBS eye opening, 127 bits at 3 kbit/s           at least 90 %         100 %           100 %
Phase margin, boost_n loop                       at least 45 deg       85.8            83.1             ss_cold
Phase margin, boost_p loop                       at least 45 deg       87.1            84.9             ss_cold
Start-up settling after the supply ramp          at most 5 ms          1.63 ms         1.83 ms          ss_cold, 1 us
Reference current after start-up                 0.95 to 1.05          1.00            1.00
Model against transistors at 1 kHz               at most 0.5 dB        0.000001 dB     0.00001 dB       ss_cold
Model transimpedance at 1 kHz (own row)          117.5 to 122.5 dBohm  119.99          118.65, 121.10   ff_cold, ss_hot
Headroom at ``x``, MP2 Vsd - Vsdsat - 0.1 V      at least 0 V          0.31 V          0.24 V           ss_hot
Booster output windows, worst of 30 samples      at least 50 mV        350 mV          182 mV           ff_hot
Sink current at code 31 (own row)                at least 2 uA         3.10 uA         2.60 uA          ss_hot
Smallest sink step (own row)                     at least 1 nA         95.7 nA         80.5 nA          ss_hot
``x`` headroom, code 20 against 2 uA (own row)   at least 0 V          0.31 V          0.024 V          ff_cold
Sink headroom, code 20 against 2 uA (own row)    at least 0 V          0.28 V          0.17 V           ss_cold
Input noise, code 20 against 2 uA                0.45 pA/rtHz (aim)    0.432           0.502            ff_hot
===============================================  ====================  ==============  ===============  ===============

The transimpedance stays inside the 1.5 dB stretch band at the five corners. The booster output
windows are the distances of ``gcn`` and ``gcp`` from the ends of their boosters' output ranges,
and ``doc/crossings.rst`` gives them at the crossing and skew corners too. The noise aim at code 20
is a project stretch row and is missed at ff_hot (see Noise).

Power and supply
----------------

Power from ``vdd`` at every corner (row ``power_corners`` of run S, extracted). Only the tt figure
is limited by the specification.

==========  =======  =======  =======  =======  =======
            tt       ss_cold  ss_hot   ff_cold  ff_hot
==========  =======  =======  =======  =======  =======
Power (uW)  81.5     27.9     53.4     127.5    256.2
==========  =======  =======  =======  =======  =======

The core's current rises with the supply and falls with the threshold voltage, because the core is
self-biased. At ff_hot the channel draws 256 uW, 1.5 times the typical limit. A system that needs a
bound on power at every corner must take it from the supply or from a core current set by the
reference, which is later work.

The loop holds ``out`` at the trip point of the core inverter, which moves with ``vdd``. Supply
rejection at 1 kHz, referred to ``out`` (row ``supply_rejection`` of run S, extracted):

=======================================  =======  =======  =======  =======  =======
                                         tt       ss_cold  ss_hot   ff_cold  ff_hot
=======================================  =======  =======  =======  =======  =======
Supply rejection (dB)                    6.8      7.4      6.9      6.8      6.4
``out`` per mV of ripple (mV)            0.455    0.426    0.453    0.457    0.477
Largest in-band ripple on ``vdd`` (uV)   66       70       66       66       63
=======================================  =======  =======  =======  =======  =======

A 1 % pulse on 0.3 uA gives 3 mV at ``out``. The last line is the ``vdd`` ripple that stays below
1 % of such a pulse (30 uV at ``out``), so the supply must keep in-band ripple under about 60 uV.
1 mV of ripple looks like 0.46 nA of photocurrent at tt.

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
tt       100.3     300.7     1001       1998       3100       95.7       100.3      -0.01
ss_cold  100.8     302.4     1007       2009       3117       96.0       100.9      +0.53
ss_hot   84.1      252.3     840        1677       2601       80.5       84.2       -16.1
ff_cold  123.7     371.2     1235       2466       3825       117.9      123.7      +23.4
ff_hot   103.2     309.6     1031       2058       3192       98.7       103.2      +2.95
=======  ========  ========  =========  =========  =========  =========  =========  ==========

The current at code 0 is below 1 fA. Every step is positive, and the smallest is always the step
from code 15 to 16. With 2 uA of photocurrent a control loop settles at code 24 at ss_hot and at
code 16 at ff_cold. At code 20 against 2 uA, the case the headroom rows hold, ``out`` sits at
0.23 V at ss_hot and 1.11 V at ff_cold, where MP2 keeps 24 mV of headroom beyond its 0.1 V
swing allowance. ``doc/sink.rst`` gives the design of the sink and its reference.

Noise
-----

At code 3 the input noise is dominated by the thermal noise of Rf and of the three active sink
bits. The ``noise`` bench of run S gives these shares at tt of the 0.189 pA/rtHz (rms over the
band, added in quadrature):

==================================  ============
Group                               pA/rtHz
==================================  ============
sink bits and their resistors       0.131
feedback resistor                   0.129
sink reference in the bias cell     0.022
sink gate line and replica          0.027
core                                0.026
rest of the bias cell               0.006
boosters, follower, other           under 0.005
==================================  ============

The sink's noise grows with the code. Run N, extracted, with the photocurrent at each code's
nominal value, in pA/rtHz over 0.5 to 10 kHz:

=======  ======  ======  =======  =======  =======
Corner   Code 0  Code 3  Code 10  Code 20  Code 31
=======  ======  ======  =======  =======  =======
tt       0.131   0.189   0.297    0.432    0.572
ss_cold  0.116   0.164   0.256    0.370    0.488
ss_hot   0.134   0.191   0.296    0.423    0.554
ff_cold  0.126   0.184   0.296    0.439    0.591
ff_hot   0.151   0.216   0.342    0.502    0.669
=======  ======  ======  =======  =======  =======

At code 20 the bits' own thermal noise and Rf set a floor of 0.364 pA/rtHz at tt and 0.414 at
ff_hot. The shot noise of 2 uA of photocurrent is 0.80 pA/rtHz, so the channel adds 29 % of the
noise power at tt and 39 % at ff_hot. The aim of 0.45 pA/rtHz is missed at ff_hot, and
``doc/sink.rst`` records what was tried.

Model
-----

The model of ``doc/model.rst`` is built at every corner of run S from block simulations (the
``model`` bench) and compared with the channel's own transimpedance at 1 kHz in the same run.

======================================  =======  =======  =======  =======  =======
Figure (model unless stated)            tt       ss_cold  ss_hot   ff_cold  ff_hot
======================================  =======  =======  =======  =======  =======
Transimpedance at 1 kHz (dBohm)         119.99   120.57   121.10   118.65   119.19
Channel on transistors (dBohm)          119.99   120.57   121.10   118.65   119.19
Difference (dB)                         7e-7     1.1e-5   1.8e-6   4.9e-6   4.5e-7
-3 dB bandwidth (kHz)                   18.32    15.95    14.38    24.15    22.70
Input noise, 0.5 to 10 kHz (pA/rtHz)    0.189    0.164    0.191    0.184    0.216
Output level, code 3, 0.3 uA (V)        0.654    0.555    0.545    0.768    0.768
Rf (Mohm)                               1.000    1.070    1.138    0.857    0.912
Open-loop gain A0 (dB)                  105.7    110.5    106.2    102.6    98.3
Dominant pole (Hz)                      26.4     0.63     12.5     69.9     141.7
Second pole (MHz)                       9.7      4.1      7.8      12.2     12.1
======================================  =======  =======  =======  =======  =======

Long records
------------

Run R, model, outside CI, with the model built at each corner from the block simulations of the
extracted netlist. ``doc/records.rst`` gives every record with its length, seed and run time.

- ``make ppg`` runs 30 s PPG records at each corner: 0.3 uA and 2 uA of DC photocurrent with the
  code that cancels it, pulses of 0.1 % and 2 % at 40 and 180 beats a minute, and 1 % lamp flicker
  at 100 Hz and at 120 Hz. The SNR of the pulse in 0.5 to 5 Hz is 23.7 to 30.7 dB for the 0.1 %
  pulses and 50.3 to 56.9 dB for the 2 % pulses over the five corners, and 42.1 to 44.0 dB for
  0.5 % on 1 uA at 60 a minute.
- ``make prbs31`` runs the first 2^20 bits of the 2^31-1 PRBS at 3 kbit/s (0.3 to 0.4 uA, code 3)
  with noise. The eye opens 99.33 to 99.47 % and the SNR at the sampling point is 62.4 to
  64.5 dB. Driven by the stimulus of the transistor ``prbs`` bench, the noise-free model follows
  the transistor waveform to 0.13 to 0.14 mV rms and 1.97 mV at most, after a 0.1 mV offset.

In the PPG band the input noise of the records is 1.6 to 2.1 pA/rtHz at code 3 and 8.0 to
10.5 pA/rtHz at code 20, of which the photocurrent's own shot noise is only 0.31 and 0.80 pA/rtHz. The model puts 80
to 99 % of it in the sink, whose flicker noise rises far above its 0.5 to 10 kHz figure at a few
hertz. The specification's noise row averages over 0.5 to 10 kHz and does not see it, so the PPG
SNR of small pulses is set by the sink's flicker and not by the channel's specified noise.

Overload and code steps
-----------------------

Run O, extracted, without mismatch. With 2 uA at code 0 at ss_hot, ``pd`` rises 478 mV above
``vdd`` before the clamp holds it, and ``out`` recovers to within 10 mV in 0.078 ms after the code
steps to 20. At tt a code step of one LSB with the photocurrent following it moves ``out`` by at
most 7.4 mV for about 8 us.

Area
----

The drawn cells' areas are the ``CELL.area_um2`` figures of each cell's own configuration (run C for
the core and the boosters). The cells that stay schematic are estimated from their summed device
areas (gate, MIM and res_high_po body at 0.35 um width), as read from their netlists.

=================  ==========  ==================================================================
Cell               um2         Source
=================  ==========  ==================================================================
kontia_core        13,415      drawn, run C (124.9 x 107.5 um)
kontia_boost_n     648         drawn, run C (44.2 x 14.7 um)
kontia_boost_p     859         drawn, run C (59.1 x 14.6 um)
kontia_sink        20,700      summed device area (17,400 gate, 3,300 resistor body)
kontia_feedback    7,320       drawn, signoff run on kontia_feedback.toml (117.3 x 62.4 um)
kontia_bias        2,470       summed device area
kontia_follower    663         drawn, signoff run on kontia_follower.toml (30.2 x 22.0 um)
=================  ==========  ==================================================================

The drawn core is 1.4 times its summed device area, the small boosters 3.7 and 4.9 times, the
feedback network 1.6 times (4,500 um2 of MIM and resistor body) and the follower 3.0 times (220
um2). At 1.4 to 2 times their summed device areas, the sink and the bias cell, which stay schematic,
would take 32,000 to 46,000 um2, so the whole channel would be of the order of 0.055 to 0.07 mm2.
Most of it is the sink's gate-line capacitors (16,000 um2 of nfet gate) and the 18.4 pF Cc in the
core. The extraction adds 1,004 fF of wiring capacitance to the core, 867 fF of it between ``x`` and
``vss`` from the MIM plates and straps, and 45 fF and 53 fF to the boosters. In the feedback network
it adds 374 fF between ``in`` and ``out`` at the MIM plate edges and straps, for which the Cf units
are made smaller, and 86 fF from ``out`` to ``vss``. In the follower it adds 60 fF at ``out``, 36 fF
of it to ``vdd`` through the isolated p-well.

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
