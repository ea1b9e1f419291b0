Crossing corners
================

The sign-off corners of kontia pair slow devices with high resistors and capacitors, and fast
devices with low ones. The ranges of the specification also allow the crossings below, so the
shortest benches of the channel are run once at each of them, outside CI. The fast corners at
1.62 V keep the low passives of the fast sign-off corners, and the typical corners use nominal
passives.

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

The case we watch most is slow and cold at 1.62 V with low resistors. The sink then takes more
than 0.3 uA, so ``out`` sits above ``in``, the follower's Vgs grows and node ``x`` rises towards
the pfet cascode MP2. The row ``x_headroom`` holds Vsd - Vsdsat of MP2, less 0.1 V kept for
swing, at zero or more. The other headroom rows hold each condition of the headroom table.

Summary
-------

signoff reports every binding row as met at every crossing corner.

These stretch rows, which gate nothing, are missed:

- ss_cold_low_rc: ``row transimpedance_tight, missed on the schematic: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc``

ss_cold_low_rc
--------------

::

    row transimpedance, met on the schematic: 118.067 dBohm (at least 117.5, at most 122.5) at ss_cold_low_rc
    row bandwidth, met on the schematic: 27.6964 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met on the schematic: 84.40135 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met on the schematic: 111.059 dB (at least 75) at ss_cold_low_rc
    row output_dc, met on the schematic: 0.6247099 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.62471 to 0.65048
    row boost_n_phase_margin, met on the schematic: 80.58861 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met on the schematic: 80.37767 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed on the schematic: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 77.38957 dB (no limit) at ss_cold_low_rc
    row x_headroom, met on the schematic: 0.1714403 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met on the schematic: 0.1009814 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met on the schematic: 0.2990186 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1721891 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met on the schematic: 0.8968166 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1383455 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2714403 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met on the schematic: 0.4733843 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met on the schematic: 0.234768 V (at least 0) at ss_cold_low_rc
    row boost_n_tail_headroom, met on the schematic: 0.09265999 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.4200538 V (at least 0) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.696
    stability ss_cold_low_rc: tia_crossover=1.4172e+05, tia_phase_margin_deg=84.401, tia_crossover_mhz=0.14172, boost_n_crossover=2.857e+06, boost_n_phase_margin_deg=80.589, boost_n_loop_gain_db=39.199, boost_n_crossover_mhz=2.857, boost_p_crossover=3.627e+06, boost_p_phase_margin_deg=80.378, boost_p_loop_gain_db=33.16, boost_p_crossover_mhz=3.627
    openloop ss_cold_low_rc: in_v=0.55098, in_margin_low=0.10098, in_margin_high=0.29902, mn1_vds_margin=0.17219, mn2_vds_margin=0.89682, mp1_vsd_margin=0.13835, mp2_vsd_margin=0.27144, x_margin=0.17144, gcn_margin=0.47338, gcp_margin=0.23477, boost_n_tail_margin=0.09266, boost_p_tail_margin=0.42005, core_ua=0.55949, gain_db=111.06, gain_unboosted_db=77.39
    outdc ss_cold_low_rc mismatch: out_v=0.63025..0.6477(sigma 0.0043), in_v=0.55043..0.55165(sigma 0.000314), isink_avg=3.9971e-07..4.2168e-07(sigma 5.4e-09), sink_na=399.71..421.68(sigma 5.4)

ff_hot_1v62
-----------

::

    row transimpedance, met on the schematic: 119.188 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met on the schematic: 22.7687 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met on the schematic: 76.82507 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met on the schematic: 108.4507 dB (at least 75) at ff_hot_1v62
    row output_dc, met on the schematic: 0.5919697 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59197 to 0.61302
    row boost_n_phase_margin, met on the schematic: 86.08201 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met on the schematic: 85.93255 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met on the schematic: 119.188 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured on the schematic: 74.52334 dB (no limit) at ff_hot_1v62
    row x_headroom, met on the schematic: 0.1881546 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met on the schematic: 0.1418904 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met on the schematic: 0.2581096 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met on the schematic: 0.1589949 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met on the schematic: 0.5859439 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1536665 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met on the schematic: 0.2881546 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met on the schematic: 0.1842336 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met on the schematic: 0.3361395 V (at least 0) at ff_hot_1v62
    row boost_n_tail_headroom, met on the schematic: 0.2398605 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4280242 V (at least 0) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.769
    stability ff_hot_1v62: tia_crossover=2.1476e+06, tia_phase_margin_deg=76.825, tia_crossover_mhz=2.1476, boost_n_crossover=2.9428e+06, boost_n_phase_margin_deg=86.082, boost_n_loop_gain_db=35.599, boost_n_crossover_mhz=2.9428, boost_p_crossover=3.7136e+06, boost_p_phase_margin_deg=85.933, boost_p_loop_gain_db=33.516, boost_p_crossover_mhz=3.7136
    openloop ff_hot_1v62: in_v=0.59189, in_margin_low=0.14189, in_margin_high=0.25811, mn1_vds_margin=0.15899, mn2_vds_margin=0.58594, mp1_vsd_margin=0.15367, mp2_vsd_margin=0.28815, x_margin=0.18815, gcn_margin=0.18423, gcp_margin=0.33614, boost_n_tail_margin=0.23986, boost_p_tail_margin=0.42802, core_ua=17.971, gain_db=108.45, gain_unboosted_db=74.523
    outdc ff_hot_1v62 mismatch: out_v=0.59695..0.61264(sigma 0.00351), in_v=0.59133..0.59259(sigma 0.000328), isink_avg=3.0566e-07..3.235e-07(sigma 3.89e-09), sink_na=305.66..323.5(sigma 3.89)

ff_cold_1v62
------------

::

    row transimpedance, met on the schematic: 118.652 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met on the schematic: 25.1561 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met on the schematic: 85.83339 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met on the schematic: 111.9862 dB (at least 75) at ff_cold_1v62
    row output_dc, met on the schematic: 0.5852686 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.58527 to 0.60891
    row boost_n_phase_margin, met on the schematic: 83.55345 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met on the schematic: 83.39662 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met on the schematic: 118.652 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured on the schematic: 77.29589 dB (no limit) at ff_cold_1v62
    row x_headroom, met on the schematic: 0.2638186 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met on the schematic: 0.09360318 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met on the schematic: 0.3063968 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met on the schematic: 0.1772226 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met on the schematic: 0.7949217 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met on the schematic: 0.133319 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3638186 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met on the schematic: 0.4523425 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met on the schematic: 0.3611325 V (at least 0) at ff_cold_1v62
    row boost_n_tail_headroom, met on the schematic: 0.1153834 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met on the schematic: 0.465957 V (at least 0) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.156
    stability ff_cold_1v62: tia_crossover=2.6307e+05, tia_phase_margin_deg=85.833, tia_crossover_mhz=0.26307, boost_n_crossover=2.6624e+06, boost_n_phase_margin_deg=83.553, boost_n_loop_gain_db=38.859, boost_n_crossover_mhz=2.6624, boost_p_crossover=3.4773e+06, boost_p_phase_margin_deg=83.397, boost_p_loop_gain_db=34.13, boost_p_crossover_mhz=3.4773
    openloop ff_cold_1v62: in_v=0.5436, in_margin_low=0.093603, in_margin_high=0.3064, mn1_vds_margin=0.17722, mn2_vds_margin=0.79492, mp1_vsd_margin=0.13332, mp2_vsd_margin=0.36382, x_margin=0.26382, gcn_margin=0.45234, gcp_margin=0.36113, boost_n_tail_margin=0.11538, boost_p_tail_margin=0.46596, core_ua=1.0704, gain_db=111.99, gain_unboosted_db=77.296
    outdc ff_cold_1v62 mismatch: out_v=0.59068..0.60714(sigma 0.00394), in_v=0.54306..0.54429(sigma 0.000319), isink_avg=3.5566e-07..3.7498e-07(sigma 4.64e-09), sink_na=355.66..374.98(sigma 4.64)

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.603 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met on the schematic: 24.2744 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.88171 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.24292 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8255783 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.80409 to 0.82558
    row boost_n_phase_margin, met on the schematic: 87.26757 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.30317 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.603 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 68.38946 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1390862 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3124874 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.08751259 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1060494 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7323443 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1261554 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2390862 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.07798751 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.09926069 V (at least 0) at ss_hot_1v98_low_rc
    row boost_n_tail_headroom, met on the schematic: 0.5022497 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.6052562 V (at least 0) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.274
    stability ss_hot_1v98_low_rc: tia_crossover=4.9702e+06, tia_phase_margin_deg=65.882, tia_crossover_mhz=4.9702, boost_n_crossover=3.3351e+06, boost_n_phase_margin_deg=87.268, boost_n_loop_gain_db=29.478, boost_n_crossover_mhz=3.3351, boost_p_crossover=4.1157e+06, boost_p_phase_margin_deg=87.303, boost_p_loop_gain_db=28.311, boost_p_crossover_mhz=4.1157
    openloop ss_hot_1v98_low_rc: in_v=0.76249, in_margin_low=0.31249, in_margin_high=0.087513, mn1_vds_margin=0.10605, mn2_vds_margin=0.73234, mp1_vsd_margin=0.12616, mp2_vsd_margin=0.23909, x_margin=0.13909, gcn_margin=0.077988, gcp_margin=0.099261, boost_n_tail_margin=0.50225, boost_p_tail_margin=0.60526, core_ua=80.798, gain_db=97.243, gain_unboosted_db=68.389
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.80915..0.82461(sigma 0.00358), in_v=0.76187..0.76319(sigma 0.000339), isink_avg=3.555e-07..3.7377e-07(sigma 4.24e-09), sink_na=355.5..373.77(sigma 4.24)

tt_1v62
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met on the schematic: 18.4333 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met on the schematic: 82.68915 deg (at least 55) at tt_1v62
    row open_loop_gain, met on the schematic: 111.1537 dB (at least 75) at tt_1v62
    row output_dc, met on the schematic: 0.5610403 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.56104 to 0.58354
    row boost_n_phase_margin, met on the schematic: 85.67042 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met on the schematic: 86.6937 deg (at least 45) at tt_1v62
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured on the schematic: 77.09088 dB (no limit) at tt_1v62
    row x_headroom, met on the schematic: 0.2484526 V (at least 0) at tt_1v62
    row in_headroom_low, met on the schematic: 0.1214556 V (at least 0) at tt_1v62
    row in_headroom_high, met on the schematic: 0.2785444 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met on the schematic: 0.1760078 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met on the schematic: 0.6866753 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1521361 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3484526 V (at least 0) at tt_1v62
    row gcn_headroom, met on the schematic: 0.3097854 V (at least 0) at tt_1v62
    row gcp_headroom, met on the schematic: 0.2807294 V (at least 0) at tt_1v62
    row boost_n_tail_headroom, met on the schematic: 0.1832547 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4371751 V (at least 0) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.433
    stability tt_1v62: tia_crossover=9.0485e+05, tia_phase_margin_deg=82.689, tia_crossover_mhz=0.90485, boost_n_crossover=2.2605e+06, boost_n_phase_margin_deg=85.67, boost_n_loop_gain_db=37.714, boost_n_crossover_mhz=2.2605, boost_p_crossover=2.9203e+06, boost_p_phase_margin_deg=86.694, boost_p_loop_gain_db=33.463, boost_p_crossover_mhz=2.9203
    openloop tt_1v62: in_v=0.57146, in_margin_low=0.12146, in_margin_high=0.27854, mn1_vds_margin=0.17601, mn2_vds_margin=0.68668, mp1_vsd_margin=0.15214, mp2_vsd_margin=0.34845, x_margin=0.24845, gcn_margin=0.30979, gcp_margin=0.28073, boost_n_tail_margin=0.18325, boost_p_tail_margin=0.43718, core_ua=5.4502, gain_db=111.15, gain_unboosted_db=77.091
    outdc tt_1v62 mismatch: out_v=0.56617..0.58204(sigma 0.00375), in_v=0.5709..0.57215(sigma 0.000324), isink_avg=2.9534e-07..3.1126e-07(sigma 3.79e-09), sink_na=295.34..311.26(sigma 3.79)

tt_1v98
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met on the schematic: 18.2981 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met on the schematic: 63.15743 deg (at least 55) at tt_1v98
    row open_loop_gain, met on the schematic: 102.3517 dB (at least 75) at tt_1v98
    row output_dc, met on the schematic: 0.7496572 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.72694 to 0.74966
    row boost_n_phase_margin, met on the schematic: 87.03492 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met on the schematic: 87.27969 deg (at least 45) at tt_1v98
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured on the schematic: 70.02486 dB (no limit) at tt_1v98
    row x_headroom, met on the schematic: 0.3045022 V (at least 0) at tt_1v98
    row in_headroom_low, met on the schematic: 0.2841128 V (at least 0) at tt_1v98
    row in_headroom_high, met on the schematic: 0.1158872 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met on the schematic: 0.1275967 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met on the schematic: 0.7312936 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met on the schematic: 0.1101714 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met on the schematic: 0.4045022 V (at least 0) at tt_1v98
    row gcn_headroom, met on the schematic: 0.1744883 V (at least 0) at tt_1v98
    row gcp_headroom, met on the schematic: 0.1571702 V (at least 0) at tt_1v98
    row boost_n_tail_headroom, met on the schematic: 0.4767744 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met on the schematic: 0.6687428 V (at least 0) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.298
    stability tt_1v98: tia_crossover=4.4785e+06, tia_phase_margin_deg=63.157, tia_crossover_mhz=4.4785, boost_n_crossover=2.454e+06, boost_n_phase_margin_deg=87.035, boost_n_loop_gain_db=35.997, boost_n_crossover_mhz=2.454, boost_p_crossover=3.2455e+06, boost_p_phase_margin_deg=87.28, boost_p_loop_gain_db=31.718, boost_p_crossover_mhz=3.2455
    openloop tt_1v98: in_v=0.73411, in_margin_low=0.28411, in_margin_high=0.11589, mn1_vds_margin=0.1276, mn2_vds_margin=0.73129, mp1_vsd_margin=0.11017, mp2_vsd_margin=0.4045, x_margin=0.3045, gcn_margin=0.17449, gcp_margin=0.15717, boost_n_tail_margin=0.47677, boost_p_tail_margin=0.66874, core_ua=63.142, gain_db=102.35, gain_unboosted_db=70.025
    outdc tt_1v98 mismatch: out_v=0.73209..0.74812(sigma 0.00379), in_v=0.73353..0.73479(sigma 0.000334), isink_avg=2.9868e-07..3.1471e-07(sigma 3.81e-09), sink_na=298.68..314.71(sigma 3.81)

How the figures were made
-------------------------

The figures come from the schematic netlists, and ``outdc`` runs its 30 mismatch samples. The
benches are those of CI, and the rows are those of the specification (included from the locked
limits) with the headroom rows of ``benches/targets.toml``. ``python3 -m kontia.crossings`` ran one command a
corner and copied what signoff printed, for example:

::

    signoff sim benches/targets.toml openloop stability outdc ac --corner ss_cold_low_rc --schematic -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc
