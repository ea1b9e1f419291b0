kontia datasheet
================

kontia is a 1 Mohm photodiode transimpedance channel for PPG on SKY130, built as a gm-boosted
inverter-cascode TIA with an lvt follower, a res_high_po and cap_mim_m3_1 feedback network and a
5-bit DC photocurrent sink. Unless a section names another source, every figure here comes from
``signoff run signoff/kontia.toml`` with the core and both boosters extracted from their layouts
and the bias, sink, follower and feedback cells as schematic netlists (junction areas and estimated
wire loads).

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
``out``. The code must match the DC photocurrent. The residual difference shows at ``out`` as
1 mV per nA.

Bias
----

Branch currents at tt from the operating point of the schematic (1.8 V, 27 C, code 3). The total
is 42.3 uA from ``vdd``.

===============================================  ==========
Branch                                           Current
===============================================  ==========
core (MN1 to MP1, self-biased)                   23.1 uA
follower                                         10.5 uA
boost_n tail, boost_p tail                       0.80 uA, 1.05 uA
beta multiplier, both branches                   1.0 uA
sink reference (MC0, MC3, isink)                 1.3 uA
cascode references (MN1 and MP1 replicas)        1.5 uA
sink bits steered to vdd at code 3               2.8 uA
===============================================  ==========

The core current follows the process and the supply because the core biases itself. It is
0.56 uA at ss_cold and 98 uA at ff_hot.

Performance
-----------

Limits are those of the specification. "tt" is 1.8 V and 27 C with nominal passives. The
worst value is over the five corners (tt, ss and ff at -40 and 85 C with 1.62 V for ss and
1.98 V for ff, slow corners with high passives and fast ones with low), with 0.3 uA of
photocurrent cancelled by code 3.

===============================================  ====================  ==============  ===============  ==============
Figure                                           Limit                 tt              Worst            At
===============================================  ====================  ==============  ===============  ==============
Transimpedance at 1 kHz                          117.5 to 122.5 dBohm  119.99          118.65, 121.10   ff_cold, ss_hot
-3 dB bandwidth                                  12 to 30 kHz          18.32           14.38, 24.14     ss_hot, ff_cold
Phase margin, TIA loop                           at least 55 deg       73.1            63.4             ff_hot
Main loop crossover                              reported              2.5 MHz         5.1 MHz          ff_hot
Input noise, rms over 0.5 to 10 kHz              at most 0.25 pA/rtHz  0.194           0.225            ff_hot
Open-loop gain, boosted                          at least 75 dB        105.6           98.2             ff_hot
Open-loop gain, unboosted                        reported              70.1            62.4             ff_hot
Output DC level, mean and 3 sigma of 30 samples  0.45 to 0.85 V        0.647 to 0.665  0.540, 0.780     ss_cold, ff_hot
Power                                            at most 170 uW at tt  77.0 uW
1 kHz conversion in transient                    117.5 to 122.5 dBohm  119.99
THD, 0.1 uA peak at 1 kHz                        at most 1 % (stretch) 0.00002 %       0.0004 %         ss_cold
PRBS eye opening, 127 bits at 3 kbit/s           at least 90 %         100 %           100 %
Phase margin, boost_n loop                       at least 45 deg       85.8            83.1             ss_cold
Phase margin, boost_p loop                       at least 45 deg       87.1            84.9             ss_cold
Start-up settling after the supply ramp          at most 5 ms          1.79 ms         1.99 ms          ss_cold, 1 us
Reference current after start-up                 0.95 to 1.05          1.00            1.00
Supply rejection at 1 kHz, at out                reported              6.8 dB          6.8 dB           ff_cold
Headroom at x (MP2 Vsd - Vsdsat - 0.1 V)         at least 0 V          0.31 V          0.23 V           ss_hot
Booster output windows, worst of 30 samples      at least 50 mV        350 mV          181 mV           ff_hot
Model against transistors                        at most 0.5 dB        not built yet
===============================================  ====================  ==============  ===============  ==============

The main loop crossover is the ``tia_crossover_mhz`` that the ``stability`` bench prints in the
same run. The transimpedance stays inside the 1.5 dB stretch band at the five corners. The
booster output windows are the distances of ``gcn`` and ``gcp`` from the ends of their boosters'
output ranges, and ``doc/crossings.rst`` gives them at the crossing and skew corners too.

Supply ripple
-------------

The loop holds ``out`` at the trip point of the core inverter, which moves with ``vdd``. The
supply rejection of about 7 dB at 1 kHz means that 1 mV of ripple on ``vdd`` appears as 0.46 mV at
``out``, the same as 0.46 nA of photocurrent. A PPG pulse is of the order of 3 mV at ``out``, so
the supply must keep in-band ripple under 65 uV for the ripple to stay below 1 % of a pulse.

Noise
-----

The input noise is dominated by the thermal noise of Rf and of the three active sink bits, as
budgeted. At tt the ``noise`` bench of the same run gives these shares of the 0.194 pA/rtHz (rms over the band,
added in quadrature):

==================================  ============
Group                               pA/rtHz
==================================  ============
sink bits and their resistors       0.131
feedback resistor                   0.129
sink reference in the bias cell     0.039
sink gate line and replica          0.034
core                                0.026
rest of the bias cell               0.023
boosters, follower, other           under 0.005
==================================  ============

Overload and code steps
-----------------------

From ``make overload`` (``doc/overload.rst``). With 2 uA at code 0 at ss_hot, ``pd`` rises 478 mV
above ``vdd`` before the clamp holds it, and ``out`` recovers to within 10 mV in 0.077 ms after
the code steps to 20. At tt a code step of one LSB with the photocurrent following it moves
``out`` by at most 7.7 mV for about 11 us.

Area
----

The drawn cells' areas are the ``CELL.area_um2`` figures of ``signoff run`` on each cell's own
configuration. The cells that stay schematic are estimated from their summed device areas.

=================  ==========  ==================================================================
Cell               um2         Source
=================  ==========  ==================================================================
kontia_core        13,415      drawn, ``signoff run signoff/kontia_core.toml`` (124.9 x 107.5 um)
kontia_boost_n     648         drawn, ``signoff run signoff/kontia_boost_n.toml`` (44.2 x 14.7 um)
kontia_boost_p     859         drawn, ``signoff run signoff/kontia_boost_p.toml`` (59.1 x 14.6 um)
=================  ==========  ==================================================================

The 18.4 pF Cc array takes most of the core. The extraction adds 1,004 fF of wiring capacitance to
the core, 867 fF of it between ``x`` and ``vss`` from the MIM plates and straps, and 45 fF and
53 fF to the boosters.

For the whole channel, the schematic's summed device areas before the core and boosters were
drawn are 12,670 um2 of gate, 13,840 um2 of MIM capacitor and 14.5 mm of 0.35 um res_high_po
(5,100 um2 of resistor body). Most of the gate area (11,050 um2) is in the sink units and
the gate-line capacitors, and most of the resistor length (11.9 mm) is in the sink degeneration
and its filter.

Curves
------

.. image:: transimpedance.png

.. image:: noise.png

.. image:: eye.png

.. image:: layout_kontia_core.png

.. image:: layout_kontia_boost_n.png

.. image:: layout_kontia_boost_p.png

The curves are drawn by ``make plots`` from the tt runs of the ``ac``, ``noise`` and ``prbs``
benches with the extracted core and boosters, and the layouts from the GDS that ``make layout``
builds.
