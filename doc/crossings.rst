Crossing corners
================

The sign-off corners of kontia pair slow devices with high resistors and capacitors,
and fast devices with low ones. The ranges of the specification also allow the
crossings below, so the shortest benches of the channel are run once at each of them,
outside CI. The fast corners at 1.62 V keep the low passives of the fast sign-off
corners, and the typical corners use nominal passives.

==================  =======  =======  ===============  =====================
Corner              Process  vdd (V)  Temperature (C)  Resistors, capacitors
==================  =======  =======  ===============  =====================
ss_cold_low_rc      ss       1.62     -40              low, low
ff_hot_1v62         ff       1.62     85               low, low
ff_cold_1v62        ff       1.62     -40              low, low
ss_hot_1v98_low_rc  ss       1.98     85               low, low
tt_1v62             tt       1.62     27               nominal
tt_1v98             tt       1.98     27               nominal
==================  =======  =======  ===============  =====================

The case we worry about most is slow and cold at 1.62 V with low resistors. The sink
then takes more than 0.3 uA, so ``out`` sits above ``in``, the follower's Vgs grows and
node ``x`` rises towards the pfet cascode MP2. ``x_margin`` is the Vsd - Vsdsat of MP2
less 0.1 V kept for swing, and must not be negative.

At ss_cold_low_rc the sink takes 408 nA, ``out`` sits 86 mV above ``in``, and ``x_margin`` is 0.165 V.

Summary
-------

Every figure meets its limit at every crossing corner.

ss_cold_low_rc
--------------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    111.1  at least 75     dB     pass
openloop.x_margin                   0.165  at least 0      V      pass
openloop.mp2_vsd_margin             0.265  at least 0      V      pass
openloop.mp1_vsd_margin             0.139  at least 0      V      pass
openloop.mn2_vds_margin             0.894  at least 0      V      pass
openloop.mn1_vds_margin             0.182  at least 0      V      pass
openloop.in_margin_low              0.108  at least 0      V      pass
openloop.in_margin_high             0.292  at least 0      V      pass
openloop.gcn_margin                 0.476  at least 0      V      pass
openloop.gcp_margin                 0.241  at least 0      V      pass
openloop.boost_n_tail_margin        0.082  at least 0      V      pass
openloop.boost_p_tail_margin        0.421  at least 0      V      pass
openloop.core_ua                    0.48   none            uA     reported
stability.tia_phase_margin_deg      84.8   at least 55     deg    pass
stability.boost_n_phase_margin_deg  81.0   at least 45     deg    pass
stability.boost_p_phase_margin_deg  79.3   at least 45     deg    pass
outdc.out_v                         0.644  0.45 to 0.85    V      pass
outdc.sink_na                       408    none            nA     reported
ac.transimpedance_db                118.1  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    27.6   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

ff_hot_1v62
-----------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    108.3  at least 75     dB     pass
openloop.x_margin                   0.184  at least 0      V      pass
openloop.mp2_vsd_margin             0.284  at least 0      V      pass
openloop.mp1_vsd_margin             0.156  at least 0      V      pass
openloop.mn2_vds_margin             0.586  at least 0      V      pass
openloop.mn1_vds_margin             0.167  at least 0      V      pass
openloop.in_margin_low              0.156  at least 0      V      pass
openloop.in_margin_high             0.244  at least 0      V      pass
openloop.gcn_margin                 0.190  at least 0      V      pass
openloop.gcp_margin                 0.349  at least 0      V      pass
openloop.boost_n_tail_margin        0.221  at least 0      V      pass
openloop.boost_p_tail_margin        0.433  at least 0      V      pass
openloop.core_ua                    15.16  none            uA     reported
stability.tia_phase_margin_deg      77.1   at least 55     deg    pass
stability.boost_n_phase_margin_deg  86.1   at least 45     deg    pass
stability.boost_p_phase_margin_deg  85.9   at least 45     deg    pass
outdc.out_v                         0.616  0.45 to 0.85    V      pass
outdc.sink_na                       311    none            nA     reported
ac.transimpedance_db                119.2  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    22.8   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

ff_cold_1v62
------------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    112.0  at least 75     dB     pass
openloop.x_margin                   0.257  at least 0      V      pass
openloop.mp2_vsd_margin             0.357  at least 0      V      pass
openloop.mp1_vsd_margin             0.134  at least 0      V      pass
openloop.mn2_vds_margin             0.793  at least 0      V      pass
openloop.mn1_vds_margin             0.185  at least 0      V      pass
openloop.in_margin_low              0.101  at least 0      V      pass
openloop.in_margin_high             0.299  at least 0      V      pass
openloop.gcn_margin                 0.456  at least 0      V      pass
openloop.gcp_margin                 0.368  at least 0      V      pass
openloop.boost_n_tail_margin        0.106  at least 0      V      pass
openloop.boost_p_tail_margin        0.466  at least 0      V      pass
openloop.core_ua                    0.91   none            uA     reported
stability.tia_phase_margin_deg      86.1   at least 55     deg    pass
stability.boost_n_phase_margin_deg  83.8   at least 45     deg    pass
stability.boost_p_phase_margin_deg  82.8   at least 45     deg    pass
outdc.out_v                         0.604  0.45 to 0.85    V      pass
outdc.sink_na                       362    none            nA     reported
ac.transimpedance_db                118.7  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    25.1   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

ss_hot_1v98_low_rc
------------------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    98.5   at least 75     dB     pass
openloop.x_margin                   0.137  at least 0      V      pass
openloop.mp2_vsd_margin             0.237  at least 0      V      pass
openloop.mp1_vsd_margin             0.131  at least 0      V      pass
openloop.mn2_vds_margin             0.738  at least 0      V      pass
openloop.mn1_vds_margin             0.115  at least 0      V      pass
openloop.in_margin_low              0.338  at least 0      V      pass
openloop.in_margin_high             0.062  at least 0      V      pass
openloop.gcn_margin                 0.086  at least 0      V      pass
openloop.gcp_margin                 0.119  at least 0      V      pass
openloop.boost_n_tail_margin        0.472  at least 0      V      pass
openloop.boost_p_tail_margin        0.619  at least 0      V      pass
openloop.core_ua                    67.47  none            uA     reported
stability.tia_phase_margin_deg      66.5   at least 55     deg    pass
stability.boost_n_phase_margin_deg  87.2   at least 45     deg    pass
stability.boost_p_phase_margin_deg  87.0   at least 45     deg    pass
outdc.out_v                         0.840  0.45 to 0.85    V      pass
outdc.sink_na                       361    none            nA     reported
ac.transimpedance_db                118.6  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    24.3   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

tt_1v62
-------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    111.2  at least 75     dB     pass
openloop.x_margin                   0.242  at least 0      V      pass
openloop.mp2_vsd_margin             0.342  at least 0      V      pass
openloop.mp1_vsd_margin             0.154  at least 0      V      pass
openloop.mn2_vds_margin             0.684  at least 0      V      pass
openloop.mn1_vds_margin             0.186  at least 0      V      pass
openloop.in_margin_low              0.131  at least 0      V      pass
openloop.in_margin_high             0.269  at least 0      V      pass
openloop.gcn_margin                 0.314  at least 0      V      pass
openloop.gcp_margin                 0.290  at least 0      V      pass
openloop.boost_n_tail_margin        0.169  at least 0      V      pass
openloop.boost_p_tail_margin        0.439  at least 0      V      pass
openloop.core_ua                    4.62   none            uA     reported
stability.tia_phase_margin_deg      82.9   at least 55     deg    pass
stability.boost_n_phase_margin_deg  85.7   at least 45     deg    pass
stability.boost_p_phase_margin_deg  86.6   at least 45     deg    pass
outdc.out_v                         0.582  0.45 to 0.85    V      pass
outdc.sink_na                       300    none            nA     reported
ac.transimpedance_db                120.0  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    18.4   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

tt_1v98
-------

==================================  =====  ==============  =====  ========
Figure                              Value  Limit           Unit   Result
==================================  =====  ==============  =====  ========
openloop.gain_db                    102.9  at least 75     dB     pass
openloop.x_margin                   0.302  at least 0      V      pass
openloop.mp2_vsd_margin             0.402  at least 0      V      pass
openloop.mp1_vsd_margin             0.114  at least 0      V      pass
openloop.mn2_vds_margin             0.735  at least 0      V      pass
openloop.mn1_vds_margin             0.136  at least 0      V      pass
openloop.in_margin_low              0.304  at least 0      V      pass
openloop.in_margin_high             0.096  at least 0      V      pass
openloop.gcn_margin                 0.181  at least 0      V      pass
openloop.gcp_margin                 0.173  at least 0      V      pass
openloop.boost_n_tail_margin        0.453  at least 0      V      pass
openloop.boost_p_tail_margin        0.679  at least 0      V      pass
openloop.core_ua                    52.92  none            uA     reported
stability.tia_phase_margin_deg      63.7   at least 55     deg    pass
stability.boost_n_phase_margin_deg  87.1   at least 45     deg    pass
stability.boost_p_phase_margin_deg  87.2   at least 45     deg    pass
outdc.out_v                         0.758  0.45 to 0.85    V      pass
outdc.sink_na                       304    none            nA     reported
ac.transimpedance_db                120.0  117.5 to 122.5  dBohm  pass
ac.bandwidth_khz                    18.3   12 to 30        kHz    pass
==================================  =====  ==============  =====  ========

How the figures were made
-------------------------

The figures come from the schematic netlists, without mismatch, and the benches are
those of CI (``benches/openloop.sp``, ``stability.sp``, ``outdc.sp`` and ``ac.sp``).
``python3 -m kontia.crossings`` ran them with the command below and took the limits
from the binding rows of ``signoff/kontia.limits.toml``. The headroom margins are those that
``benches/openloop.sp`` prints, and each must not be negative. No netlist was changed
for these runs.

::

    signoff sim benches/targets.toml openloop stability outdc ac --corner ss_cold_low_rc,ff_hot_1v62,ff_cold_1v62,ss_hot_1v98_low_rc,tt_1v62,tt_1v98 --samples 0 --schematic -j 6 --out build/signoff/targets.crossings
