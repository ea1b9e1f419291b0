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
    row bandwidth, met on the schematic: 27.6882 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met on the schematic: 84.45052 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met on the schematic: 111.0825 dB (at least 75) at ss_cold_low_rc
    row output_dc, met on the schematic: 0.6246765 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.62468 to 0.65045
    row boost_n_phase_margin, met on the schematic: 80.80286 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met on the schematic: 80.38191 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed on the schematic: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 77.42123 dB (no limit) at ss_cold_low_rc
    row x_headroom, met on the schematic: 0.1714705 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met on the schematic: 0.1009489 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met on the schematic: 0.2990511 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1808392 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met on the schematic: 0.8880872 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1383443 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2714705 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met on the schematic: 0.4714129 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met on the schematic: 0.2347417 V (at least 0) at ss_cold_low_rc
    row boost_n_tail_headroom, met on the schematic: 0.0839953 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.4200514 V (at least 0) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.688
    stability ss_cold_low_rc: tia_crossover=1.4208e+05, tia_phase_margin_deg=84.451, tia_crossover_mhz=0.14208, boost_n_crossover=2.8543e+06, boost_n_phase_margin_deg=80.803, boost_n_loop_gain_db=39.216, boost_n_crossover_mhz=2.8543, boost_p_crossover=3.6271e+06, boost_p_phase_margin_deg=80.382, boost_p_loop_gain_db=33.159, boost_p_crossover_mhz=3.6271
    openloop ss_cold_low_rc: in_v=0.55095, in_margin_low=0.10095, in_margin_high=0.29905, mn1_vds_margin=0.18084, mn2_vds_margin=0.88809, mp1_vsd_margin=0.13834, mp2_vsd_margin=0.27147, x_margin=0.17147, gcn_margin=0.47141, gcp_margin=0.23474, boost_n_tail_margin=0.083995, boost_p_tail_margin=0.42005, core_ua=0.55989, gain_db=111.08, gain_unboosted_db=77.421
    outdc ss_cold_low_rc mismatch: out_v=0.63021..0.64767(sigma 0.0043), in_v=0.5504..0.55162(sigma 0.000315), isink_avg=3.9971e-07..4.2168e-07(sigma 5.4e-09), sink_na=399.71..421.68(sigma 5.4)

ff_hot_1v62
-----------

::

    row transimpedance, met on the schematic: 119.188 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met on the schematic: 22.7682 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met on the schematic: 76.87406 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met on the schematic: 108.507 dB (at least 75) at ff_hot_1v62
    row output_dc, met on the schematic: 0.591915 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59191 to 0.61296
    row boost_n_phase_margin, met on the schematic: 85.94853 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met on the schematic: 85.93307 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met on the schematic: 119.188 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured on the schematic: 74.60035 dB (no limit) at ff_hot_1v62
    row x_headroom, met on the schematic: 0.1881706 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met on the schematic: 0.1418369 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met on the schematic: 0.2581631 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met on the schematic: 0.1724452 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met on the schematic: 0.572302 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1536571 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met on the schematic: 0.2881706 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met on the schematic: 0.1813931 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met on the schematic: 0.3360908 V (at least 0) at ff_hot_1v62
    row boost_n_tail_headroom, met on the schematic: 0.2264045 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4280045 V (at least 0) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.768
    stability ff_hot_1v62: tia_crossover=2.1539e+06, tia_phase_margin_deg=76.874, tia_crossover_mhz=2.1539, boost_n_crossover=2.939e+06, boost_n_phase_margin_deg=85.949, boost_n_loop_gain_db=35.546, boost_n_crossover_mhz=2.939, boost_p_crossover=3.7137e+06, boost_p_phase_margin_deg=85.933, boost_p_loop_gain_db=33.516, boost_p_crossover_mhz=3.7137
    openloop ff_hot_1v62: in_v=0.59184, in_margin_low=0.14184, in_margin_high=0.25816, mn1_vds_margin=0.17245, mn2_vds_margin=0.5723, mp1_vsd_margin=0.15366, mp2_vsd_margin=0.28817, x_margin=0.18817, gcn_margin=0.18139, gcp_margin=0.33609, boost_n_tail_margin=0.2264, boost_p_tail_margin=0.428, core_ua=17.983, gain_db=108.51, gain_unboosted_db=74.6
    outdc ff_hot_1v62 mismatch: out_v=0.5969..0.61259(sigma 0.00351), in_v=0.59128..0.59254(sigma 0.000329), isink_avg=3.0566e-07..3.235e-07(sigma 3.89e-09), sink_na=305.66..323.5(sigma 3.89)

ff_cold_1v62
------------

::

    row transimpedance, met on the schematic: 118.652 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met on the schematic: 25.1527 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met on the schematic: 85.87284 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met on the schematic: 112.0038 dB (at least 75) at ff_cold_1v62
    row output_dc, met on the schematic: 0.5852409 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.58524 to 0.60889
    row boost_n_phase_margin, met on the schematic: 83.77365 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met on the schematic: 83.39827 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met on the schematic: 118.652 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured on the schematic: 77.32223 dB (no limit) at ff_cold_1v62
    row x_headroom, met on the schematic: 0.263844 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met on the schematic: 0.09357632 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met on the schematic: 0.3064237 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met on the schematic: 0.1847976 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met on the schematic: 0.7872788 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1333154 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met on the schematic: 0.363844 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met on the schematic: 0.4506405 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met on the schematic: 0.3611087 V (at least 0) at ff_cold_1v62
    row boost_n_tail_headroom, met on the schematic: 0.1077938 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4659558 V (at least 0) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.153
    stability ff_cold_1v62: tia_crossover=2.6366e+05, tia_phase_margin_deg=85.873, tia_crossover_mhz=0.26366, boost_n_crossover=2.6566e+06, boost_n_phase_margin_deg=83.774, boost_n_loop_gain_db=38.873, boost_n_crossover_mhz=2.6566, boost_p_crossover=3.4774e+06, boost_p_phase_margin_deg=83.398, boost_p_loop_gain_db=34.13, boost_p_crossover_mhz=3.4774
    openloop ff_cold_1v62: in_v=0.54358, in_margin_low=0.093576, in_margin_high=0.30642, mn1_vds_margin=0.1848, mn2_vds_margin=0.78728, mp1_vsd_margin=0.13332, mp2_vsd_margin=0.36384, x_margin=0.26384, gcn_margin=0.45064, gcp_margin=0.36111, boost_n_tail_margin=0.10779, boost_p_tail_margin=0.46596, core_ua=1.071, gain_db=112, gain_unboosted_db=77.322
    outdc ff_cold_1v62 mismatch: out_v=0.59066..0.60711(sigma 0.00394), in_v=0.54303..0.54426(sigma 0.000319), isink_avg=3.5566e-07..3.7498e-07(sigma 4.64e-09), sink_na=355.66..374.98(sigma 4.64)

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.603 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met on the schematic: 24.2742 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.93958 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.34225 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8254315 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.80394 to 0.82543
    row boost_n_phase_margin, met on the schematic: 87.33174 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.30666 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.603 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 68.56068 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1390947 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3123404 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.08765956 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1219104 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7161404 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1261305 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2390947 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.07479847 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.09914809 V (at least 0) at ss_hot_1v98_low_rc
    row boost_n_tail_headroom, met on the schematic: 0.4864043 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.6051776 V (at least 0) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.274
    stability ss_hot_1v98_low_rc: tia_crossover=4.9907e+06, tia_phase_margin_deg=65.94, tia_crossover_mhz=4.9907, boost_n_crossover=3.339e+06, boost_n_phase_margin_deg=87.332, boost_n_loop_gain_db=29.078, boost_n_crossover_mhz=3.339, boost_p_crossover=4.1157e+06, boost_p_phase_margin_deg=87.307, boost_p_loop_gain_db=28.303, boost_p_crossover_mhz=4.1157
    openloop ss_hot_1v98_low_rc: in_v=0.76234, in_margin_low=0.31234, in_margin_high=0.08766, mn1_vds_margin=0.12191, mn2_vds_margin=0.71614, mp1_vsd_margin=0.12613, mp2_vsd_margin=0.23909, x_margin=0.13909, gcn_margin=0.074798, gcp_margin=0.099148, boost_n_tail_margin=0.4864, boost_p_tail_margin=0.60518, core_ua=80.879, gain_db=97.342, gain_unboosted_db=68.561
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.80901..0.82446(sigma 0.00358), in_v=0.76173..0.76304(sigma 0.00034), isink_avg=3.555e-07..3.7377e-07(sigma 4.24e-09), sink_na=355.5..373.77(sigma 4.24)

tt_1v62
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met on the schematic: 18.4327 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met on the schematic: 82.7272 deg (at least 55) at tt_1v62
    row open_loop_gain, met on the schematic: 111.1851 dB (at least 75) at tt_1v62
    row output_dc, met on the schematic: 0.5610018 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.561 to 0.5835
    row boost_n_phase_margin, met on the schematic: 85.69071 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met on the schematic: 86.69402 deg (at least 45) at tt_1v62
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured on the schematic: 77.14033 dB (no limit) at tt_1v62
    row x_headroom, met on the schematic: 0.2484762 V (at least 0) at tt_1v62
    row in_headroom_low, met on the schematic: 0.121418 V (at least 0) at tt_1v62
    row in_headroom_high, met on the schematic: 0.278582 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met on the schematic: 0.1874804 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met on the schematic: 0.6750801 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1521305 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3484762 V (at least 0) at tt_1v62
    row gcn_headroom, met on the schematic: 0.3072837 V (at least 0) at tt_1v62
    row gcp_headroom, met on the schematic: 0.2806941 V (at least 0) at tt_1v62
    row boost_n_tail_headroom, met on the schematic: 0.171767 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4371665 V (at least 0) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.433
    stability tt_1v62: tia_crossover=9.0736e+05, tia_phase_margin_deg=82.727, tia_crossover_mhz=0.90736, boost_n_crossover=2.248e+06, boost_n_phase_margin_deg=85.691, boost_n_loop_gain_db=37.719, boost_n_crossover_mhz=2.248, boost_p_crossover=2.9204e+06, boost_p_phase_margin_deg=86.694, boost_p_loop_gain_db=33.463, boost_p_crossover_mhz=2.9204
    openloop tt_1v62: in_v=0.57142, in_margin_low=0.12142, in_margin_high=0.27858, mn1_vds_margin=0.18748, mn2_vds_margin=0.67508, mp1_vsd_margin=0.15213, mp2_vsd_margin=0.34848, x_margin=0.24848, gcn_margin=0.30728, gcp_margin=0.28069, boost_n_tail_margin=0.17177, boost_p_tail_margin=0.43717, core_ua=5.4536, gain_db=111.19, gain_unboosted_db=77.14
    outdc tt_1v62 mismatch: out_v=0.56613..0.58201(sigma 0.00375), in_v=0.57087..0.57211(sigma 0.000324), isink_avg=2.9534e-07..3.1126e-07(sigma 3.79e-09), sink_na=295.34..311.26(sigma 3.79)

tt_1v98
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met on the schematic: 18.298 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met on the schematic: 63.19551 deg (at least 55) at tt_1v98
    row open_loop_gain, met on the schematic: 102.4069 dB (at least 75) at tt_1v98
    row output_dc, met on the schematic: 0.7495728 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.72686 to 0.74957
    row boost_n_phase_margin, met on the schematic: 86.99049 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met on the schematic: 87.28107 deg (at least 45) at tt_1v98
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured on the schematic: 70.12383 dB (no limit) at tt_1v98
    row x_headroom, met on the schematic: 0.3045102 V (at least 0) at tt_1v98
    row in_headroom_low, met on the schematic: 0.2840282 V (at least 0) at tt_1v98
    row in_headroom_high, met on the schematic: 0.1159718 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met on the schematic: 0.1407942 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met on the schematic: 0.7178803 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met on the schematic: 0.1101551 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met on the schematic: 0.4045102 V (at least 0) at tt_1v98
    row gcn_headroom, met on the schematic: 0.1717914 V (at least 0) at tt_1v98
    row gcp_headroom, met on the schematic: 0.1571026 V (at least 0) at tt_1v98
    row boost_n_tail_headroom, met on the schematic: 0.4635918 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met on the schematic: 0.6686997 V (at least 0) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.298
    stability tt_1v98: tia_crossover=4.4928e+06, tia_phase_margin_deg=63.196, tia_crossover_mhz=4.4928, boost_n_crossover=2.4585e+06, boost_n_phase_margin_deg=86.99, boost_n_loop_gain_db=35.94, boost_n_crossover_mhz=2.4585, boost_p_crossover=3.2455e+06, boost_p_phase_margin_deg=87.281, boost_p_loop_gain_db=31.716, boost_p_crossover_mhz=3.2455
    openloop tt_1v98: in_v=0.73403, in_margin_low=0.28403, in_margin_high=0.11597, mn1_vds_margin=0.14079, mn2_vds_margin=0.71788, mp1_vsd_margin=0.11016, mp2_vsd_margin=0.40451, x_margin=0.30451, gcn_margin=0.17179, gcp_margin=0.1571, boost_n_tail_margin=0.46359, boost_p_tail_margin=0.6687, core_ua=63.187, gain_db=102.41, gain_unboosted_db=70.124
    outdc tt_1v98 mismatch: out_v=0.732..0.74803(sigma 0.00379), in_v=0.73344..0.73471(sigma 0.000335), isink_avg=2.9868e-07..3.1471e-07(sigma 3.81e-09), sink_na=298.68..314.71(sigma 3.81)

How the figures were made
-------------------------

The figures come from the schematic netlists, and ``outdc`` runs its 30 mismatch samples. The
benches are those of CI, and the rows are those of the specification (included from the locked
limits) with the headroom rows of ``benches/targets.toml``. ``python3 -m kontia.crossings`` ran one command a
corner and copied what signoff printed, for example:

::

    signoff sim benches/targets.toml openloop stability outdc ac --corner ss_cold_low_rc --schematic -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc
