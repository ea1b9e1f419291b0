Crossing corners
================

The sign-off corners of kontia pair slow devices with high resistors and capacitors, and fast
devices with low ones. The ranges of the specification also allow the crossings below, so the
shortest benches of the channel are run once at each of them, outside CI. The fast corners at
1.62 V keep the low passives of the fast sign-off corners, and the typical corners use nominal
passives. The two skew corners, hot at 1.98 V with low passives, are where the booster output
windows are narrowest.

==================  =======  =======  ===============  =====================
Corner              Process  vdd (V)  Temperature (C)  Resistors, capacitors
==================  =======  =======  ===============  =====================
ss_cold_low_rc      ss       1.62     -40              low, low
ff_hot_1v62         ff       1.62     85               low, low
ff_cold_1v62        ff       1.62     -40              low, low
ss_hot_1v98_low_rc  ss       1.98     85               low, low
tt_1v62             tt       1.62     27               nominal
tt_1v98             tt       1.98     27               nominal
fs_hot_1v98_low_rc  fs       1.98     85               low, low
sf_hot_1v98_low_rc  sf       1.98     85               low, low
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

Booster output windows
----------------------

Each booster must hold its cascode gate inside its output range, or the cascode loses its boost
while the gain row can still pass. The table gives the distance of ``gcn`` and ``gcp`` from each
end of that range, as the worst of 30 mismatch samples. An end is the tail less Vdsat of the output
side pair device, or Vdsat of the mirror device. The row ``booster_window`` holds the smallest of the
four at 50 mV or more in every sample.

==================  ==================================  ================================  ================================  ==================================
Corner              gcn below the boost_n ceiling (mV)  gcn above the boost_n floor (mV)  gcp above the boost_p floor (mV)  gcp below the boost_p ceiling (mV)
==================  ==================================  ================================  ================================  ==================================
ss_cold_low_rc      575                                 607                               330                               440
ff_hot_1v62         300                                 679                               493                               175
ff_cold_1v62        566                                 602                               495                               235
ss_hot_1v98_low_rc  187                                 877                               236                               599
tt_1v62             419                                 650                               413                               306
tt_1v98             289                                 845                               310                               533
fs_hot_1v98_low_rc  105                                 913                               488                               351
sf_hot_1v98_low_rc  264                                 841                               153                               649
tt                  350                                 746                               358                               416
ss_cold             565                                 615                               334                               446
ss_hot              294                                 692                               338                               379
ff_cold             423                                 802                               375                               454
ff_hot              182                                 878                               402                               406
==================  ==================================  ================================  ================================  ==================================

ss_cold_low_rc
--------------

::

    row transimpedance, met on the schematic: 118.067 dBohm (at least 117.5, at most 122.5) at ss_cold_low_rc
    row bandwidth, met on the schematic: 27.7304 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met on the schematic: 84.29394 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met on the schematic: 108.8654 dB (at least 75) at ss_cold_low_rc
    row output_dc, met on the schematic: 0.635796 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.6358 to 0.64835
    row boost_n_phase_margin, met on the schematic: 80.19463 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met on the schematic: 82.94352 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed on the schematic: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 74.68387 dB (no limit) at ss_cold_low_rc
    row x_headroom, met on the schematic: 0.1649194 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met on the schematic: 0.1021973 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met on the schematic: 0.2978027 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1734871 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met on the schematic: 0.9015687 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1398359 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2649194 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met on the schematic: 0.5829977 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met on the schematic: 0.3385062 V (at least 0) at ss_cold_low_rc
    row booster_window, met on the schematic: 0.3296187 V (at least 0.05) at ss_cold_low_rc sample 22; 30 values from 0.32962 to 0.35275
    row boost_n_tail_headroom, met on the schematic: 0.09745763 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.3858261 V (at least 0) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.73
    stability ss_cold_low_rc: tia_crossover=1.3808e+05, tia_phase_margin_deg=84.294, tia_crossover_mhz=0.13808, boost_n_crossover=3.5834e+06, boost_n_phase_margin_deg=80.195, boost_n_loop_gain_db=39.593, boost_n_crossover_mhz=3.5834, boost_p_crossover=2.0629e+06, boost_p_phase_margin_deg=82.944, boost_p_loop_gain_db=34.317, boost_p_crossover_mhz=2.0629
    openloop ss_cold_low_rc: in_v=0.5522, in_margin_low=0.1022, in_margin_high=0.2978, mn1_vds_margin=0.17349, mn2_vds_margin=0.90157, mp1_vsd_margin=0.13984, mp2_vsd_margin=0.26492, x_margin=0.16492, gcn_margin=0.583, gcn_floor_margin=0.61945, gcp_margin=0.33851, gcp_ceiling_margin=0.4723, booster_margin=0.33851, boost_n_tail_margin=0.097458, boost_p_tail_margin=0.38583, core_ua=0.58019, gain_db=108.87, gain_unboosted_db=74.684
    outdc ss_cold_low_rc mismatch: out_v=0.63826..0.64716(sigma 0.00209), in_v=0.55166..0.55274(sigma 0.000288), isink_avg=4.0731e-07..4.1806e-07(sigma 2.53e-09), sink_na=407.31..418.06(sigma 2.53)
    openloop ss_cold_low_rc mismatch: in_v=0.55166..0.55274(sigma 0.000288), in_margin_low=0.10166..0.10274(sigma 0.000288), in_margin_high=0.29726..0.29834(sigma 0.000288), mn1_vds_margin=0.16328..0.185(sigma 0.00481), mn2_vds_margin=0.89024..0.91401(sigma 0.00587), mp1_vsd_margin=0.1161..0.15562(sigma 0.00957), mp2_vsd_margin=0.2482..0.29037(sigma 0.0101), x_margin=0.1482..0.19037(sigma 0.0101), gcn_margin=0.57547..0.58708(sigma 0.00316), gcn_floor_margin=0.60726..0.63355(sigma 0.00569), gcp_margin=0.32962..0.35275(sigma 0.00562), gcp_ceiling_margin=0.44006..0.5005(sigma 0.0147), booster_margin=0.32962..0.35275(sigma 0.00562), boost_n_tail_margin=0.089256..0.10909(sigma 0.00482), boost_p_tail_margin=0.37007..0.40158(sigma 0.0065), core_ua=0.57221..0.59111(sigma 0.00499), gain_db=107.26..109.61(sigma 0.585), gain_unboosted_db=73.052..75.47(sigma 0.595)

ff_hot_1v62
-----------

::

    row transimpedance, met on the schematic: 119.188 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met on the schematic: 22.7689 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met on the schematic: 77.20184 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met on the schematic: 102.7405 dB (at least 75) at ff_hot_1v62
    row output_dc, met on the schematic: 0.5951415 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59514 to 0.60453
    row boost_n_phase_margin, met on the schematic: 85.21574 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met on the schematic: 86.85215 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met on the schematic: 119.188 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured on the schematic: 69.98112 dB (no limit) at ff_hot_1v62
    row x_headroom, met on the schematic: 0.2089968 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met on the schematic: 0.1432938 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met on the schematic: 0.2567062 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met on the schematic: 0.1600155 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met on the schematic: 0.5839251 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1564945 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3089968 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met on the schematic: 0.3078096 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met on the schematic: 0.4996938 V (at least 0) at ff_hot_1v62
    row booster_window, met on the schematic: 0.1748475 V (at least 0.05) at ff_hot_1v62 sample 7; 30 values from 0.17485 to 0.22992
    row boost_n_tail_headroom, met on the schematic: 0.2470169 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met on the schematic: 0.3715786 V (at least 0) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.769
    stability ff_hot_1v62: tia_crossover=2.0642e+06, tia_phase_margin_deg=77.202, tia_crossover_mhz=2.0642, boost_n_crossover=3.5275e+06, boost_n_phase_margin_deg=85.216, boost_n_loop_gain_db=37.492, boost_n_crossover_mhz=3.5275, boost_p_crossover=2.1621e+06, boost_p_phase_margin_deg=86.852, boost_p_loop_gain_db=32.035, boost_p_crossover_mhz=2.1621
    openloop ff_hot_1v62: in_v=0.59329, in_margin_low=0.14329, in_margin_high=0.25671, mn1_vds_margin=0.16002, mn2_vds_margin=0.58393, mp1_vsd_margin=0.15649, mp2_vsd_margin=0.309, x_margin=0.209, gcn_margin=0.30781, gcn_floor_margin=0.6904, gcp_margin=0.49969, gcp_ceiling_margin=0.20383, booster_margin=0.20383, boost_n_tail_margin=0.24702, boost_p_tail_margin=0.37158, core_ua=18.337, gain_db=102.74, gain_unboosted_db=69.981
    outdc ff_hot_1v62 mismatch: out_v=0.59702..0.60363(sigma 0.00157), in_v=0.5927..0.59384(sigma 0.000308), isink_avg=3.04e-07..3.1088e-07(sigma 1.59e-09), sink_na=304..310.88(sigma 1.59)
    openloop ff_hot_1v62 mismatch: in_v=0.5927..0.59384(sigma 0.000308), in_margin_low=0.1427..0.14384(sigma 0.000308), in_margin_high=0.25616..0.2573(sigma 0.000308), mn1_vds_margin=0.14956..0.17242(sigma 0.00508), mn2_vds_margin=0.57124..0.5957(sigma 0.00585), mp1_vsd_margin=0.13577..0.17018(sigma 0.00807), mp2_vsd_margin=0.2954..0.33061(sigma 0.00875), x_margin=0.1954..0.23061(sigma 0.00875), gcn_margin=0.30039..0.31186(sigma 0.00319), gcn_floor_margin=0.67866..0.70499(sigma 0.0058), gcp_margin=0.49267..0.51131(sigma 0.00466), gcp_ceiling_margin=0.17485..0.22992(sigma 0.013), booster_margin=0.17485..0.22992(sigma 0.013), boost_n_tail_margin=0.23848..0.25847(sigma 0.00484), boost_p_tail_margin=0.35649..0.38529(sigma 0.0057), core_ua=18.218..18.509(sigma 0.0777), gain_db=99.942..104.36(sigma 1.04), gain_unboosted_db=68.789..70.712(sigma 0.461)

ff_cold_1v62
------------

::

    row transimpedance, met on the schematic: 118.652 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met on the schematic: 25.1703 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met on the schematic: 85.83657 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met on the schematic: 109.6644 dB (at least 75) at ff_cold_1v62
    row output_dc, met on the schematic: 0.5971578 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.59716 to 0.60851
    row boost_n_phase_margin, met on the schematic: 82.88567 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met on the schematic: 84.4528 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met on the schematic: 118.652 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured on the schematic: 74.87797 dB (no limit) at ff_cold_1v62
    row x_headroom, met on the schematic: 0.2563377 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met on the schematic: 0.09490769 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met on the schematic: 0.3050923 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met on the schematic: 0.1785656 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met on the schematic: 0.8009684 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1351879 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3563377 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met on the schematic: 0.5740695 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met on the schematic: 0.5027289 V (at least 0) at ff_cold_1v62
    row booster_window, met on the schematic: 0.2350781 V (at least 0.05) at ff_cold_1v62 sample 7; 30 values from 0.23508 to 0.29224
    row boost_n_tail_headroom, met on the schematic: 0.1208892 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met on the schematic: 0.432954 V (at least 0) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.17
    stability ff_cold_1v62: tia_crossover=2.5798e+05, tia_phase_margin_deg=85.837, tia_crossover_mhz=0.25798, boost_n_crossover=3.423e+06, boost_n_phase_margin_deg=82.886, boost_n_loop_gain_db=39.346, boost_n_crossover_mhz=3.423, boost_p_crossover=2.2206e+06, boost_p_phase_margin_deg=84.453, boost_p_loop_gain_db=34.435, boost_p_crossover_mhz=2.2206
    openloop ff_cold_1v62: in_v=0.54491, in_margin_low=0.094908, in_margin_high=0.30509, mn1_vds_margin=0.17857, mn2_vds_margin=0.80097, mp1_vsd_margin=0.13519, mp2_vsd_margin=0.35634, x_margin=0.25634, gcn_margin=0.57407, gcn_floor_margin=0.61361, gcp_margin=0.50273, gcp_ceiling_margin=0.26585, booster_margin=0.26585, boost_n_tail_margin=0.12089, boost_p_tail_margin=0.43295, core_ua=1.1116, gain_db=109.66, gain_unboosted_db=74.878
    outdc ff_cold_1v62 mismatch: out_v=0.59934..0.60744(sigma 0.00189), in_v=0.54436..0.54545(sigma 0.000293), isink_avg=3.6341e-07..3.7251e-07(sigma 2.11e-09), sink_na=363.41..372.51(sigma 2.11)
    openloop ff_cold_1v62 mismatch: in_v=0.54436..0.54545(sigma 0.000293), in_margin_low=0.094358..0.095449(sigma 0.000293), in_margin_high=0.30455..0.30564(sigma 0.000293), mn1_vds_margin=0.16835..0.19022(sigma 0.00484), mn2_vds_margin=0.78947..0.81338(sigma 0.00589), mp1_vsd_margin=0.11303..0.14939(sigma 0.00892), mp2_vsd_margin=0.34162..0.37986(sigma 0.00941), x_margin=0.24162..0.27986(sigma 0.00941), gcn_margin=0.56641..0.57825(sigma 0.00326), gcn_floor_margin=0.60159..0.62775(sigma 0.00563), gcp_margin=0.49461..0.51649(sigma 0.00532), gcp_ceiling_margin=0.23508..0.29224(sigma 0.0141), booster_margin=0.23508..0.29224(sigma 0.0141), boost_n_tail_margin=0.11264..0.1326(sigma 0.00484), boost_p_tail_margin=0.41819..0.44756(sigma 0.00614), core_ua=1.0968..1.1322(sigma 0.00939), gain_db=107.34..110.79(sigma 0.859), gain_unboosted_db=73.206..75.705(sigma 0.617)

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.603 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met on the schematic: 24.2723 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met on the schematic: 66.80955 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.95945 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8125378 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.80224 to 0.81254
    row boost_n_phase_margin, met on the schematic: 85.48225 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.1434 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.603 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 63.73178 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1852085 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3137998 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.08620018 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.107731 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7270605 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1295452 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2852085 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.1938514 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.2434781 V (at least 0) at ss_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1865815 V (at least 0.05) at ss_hot_1v98_low_rc sample 12; 30 values from 0.18658 to 0.19784
    row boost_n_tail_headroom, met on the schematic: 0.5089077 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5402458 V (at least 0) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.272
    stability ss_hot_1v98_low_rc: tia_crossover=4.7404e+06, tia_phase_margin_deg=66.81, tia_crossover_mhz=4.7404, boost_n_crossover=3.9862e+06, boost_n_phase_margin_deg=85.482, boost_n_loop_gain_db=36.29, boost_n_crossover_mhz=3.9862, boost_p_crossover=2.1769e+06, boost_p_phase_margin_deg=87.143, boost_p_loop_gain_db=33.676, boost_p_crossover_mhz=2.1769
    openloop ss_hot_1v98_low_rc: in_v=0.7638, in_margin_low=0.3138, in_margin_high=0.0862, mn1_vds_margin=0.10773, mn2_vds_margin=0.72706, mp1_vsd_margin=0.12955, mp2_vsd_margin=0.28521, x_margin=0.18521, gcn_margin=0.19385, gcn_floor_margin=0.88801, gcp_margin=0.24348, gcp_ceiling_margin=0.6287, booster_margin=0.19385, boost_n_tail_margin=0.50891, boost_p_tail_margin=0.54025, core_ua=81.644, gain_db=97.959, gain_unboosted_db=63.732
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.80435..0.81157(sigma 0.00172), in_v=0.76314..0.7644(sigma 0.000344), isink_avg=3.4752e-07..3.5551e-07(sigma 1.87e-09), sink_na=347.52..355.51(sigma 1.87)
    openloop ss_hot_1v98_low_rc mismatch: in_v=0.76314..0.7644(sigma 0.000344), in_margin_low=0.31314..0.3144(sigma 0.000344), in_margin_high=0.085604..0.086862(sigma 0.000344), mn1_vds_margin=0.097545..0.1197(sigma 0.00497), mn2_vds_margin=0.71454..0.73817(sigma 0.00568), mp1_vsd_margin=0.1075..0.14487(sigma 0.00864), mp2_vsd_margin=0.26946..0.30823(sigma 0.00958), x_margin=0.16946..0.20823(sigma 0.00958), gcn_margin=0.18658..0.19784(sigma 0.00304), gcn_floor_margin=0.87669..0.90192(sigma 0.00568), gcp_margin=0.23613..0.25516(sigma 0.00464), gcp_ceiling_margin=0.59936..0.65644(sigma 0.0132), booster_margin=0.18658..0.19784(sigma 0.00304), boost_n_tail_margin=0.50081..0.52005(sigma 0.00473), boost_p_tail_margin=0.52348..0.55536(sigma 0.00623), core_ua=81.345..82.067(sigma 0.183), gain_db=96.478..99.012(sigma 0.594), gain_unboosted_db=62.249..64.729(sigma 0.581)

tt_1v62
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met on the schematic: 18.4359 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met on the schematic: 82.85247 deg (at least 55) at tt_1v62
    row open_loop_gain, met on the schematic: 108.9744 dB (at least 75) at tt_1v62
    row output_dc, met on the schematic: 0.5665804 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.56658 to 0.57752
    row boost_n_phase_margin, met on the schematic: 84.9614 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met on the schematic: 86.80349 deg (at least 45) at tt_1v62
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured on the schematic: 73.82226 dB (no limit) at tt_1v62
    row x_headroom, met on the schematic: 0.2522893 V (at least 0) at tt_1v62
    row in_headroom_low, met on the schematic: 0.1227652 V (at least 0) at tt_1v62
    row in_headroom_high, met on the schematic: 0.2772348 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met on the schematic: 0.1770941 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met on the schematic: 0.6871721 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1542715 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3522893 V (at least 0) at tt_1v62
    row gcn_headroom, met on the schematic: 0.4265929 V (at least 0) at tt_1v62
    row gcp_headroom, met on the schematic: 0.4210271 V (at least 0) at tt_1v62
    row booster_window, met on the schematic: 0.3057743 V (at least 0.05) at tt_1v62 sample 7; 30 values from 0.30577 to 0.36253
    row boost_n_tail_headroom, met on the schematic: 0.1884784 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met on the schematic: 0.3919364 V (at least 0) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.436
    stability tt_1v62: tia_crossover=8.7477e+05, tia_phase_margin_deg=82.852, tia_crossover_mhz=0.87477, boost_n_crossover=2.7897e+06, boost_n_phase_margin_deg=84.961, boost_n_loop_gain_db=38.493, boost_n_crossover_mhz=2.7897, boost_p_crossover=1.7791e+06, boost_p_phase_margin_deg=86.803, boost_p_loop_gain_db=34.573, boost_p_crossover_mhz=1.7791
    openloop tt_1v62: in_v=0.57277, in_margin_low=0.12277, in_margin_high=0.27723, mn1_vds_margin=0.17709, mn2_vds_margin=0.68717, mp1_vsd_margin=0.15427, mp2_vsd_margin=0.35229, x_margin=0.25229, gcn_margin=0.42659, gcn_floor_margin=0.66178, gcp_margin=0.42103, gcp_ceiling_margin=0.336, booster_margin=0.336, boost_n_tail_margin=0.18848, boost_p_tail_margin=0.39194, core_ua=5.6007, gain_db=108.97, gain_unboosted_db=73.822
    outdc tt_1v62 mismatch: out_v=0.56876..0.57649(sigma 0.00182), in_v=0.5722..0.57331(sigma 0.000299), isink_avg=2.9592e-07..3.0334e-07(sigma 1.71e-09), sink_na=295.92..303.34(sigma 1.71)
    openloop tt_1v62 mismatch: in_v=0.5722..0.57331(sigma 0.000299), in_margin_low=0.1222..0.12331(sigma 0.000299), in_margin_high=0.27669..0.2778(sigma 0.000299), mn1_vds_margin=0.16667..0.18936(sigma 0.00503), mn2_vds_margin=0.67489..0.6994(sigma 0.00593), mp1_vsd_margin=0.13215..0.1689(sigma 0.00874), mp2_vsd_margin=0.33727..0.37565(sigma 0.0093), x_margin=0.23727..0.27565(sigma 0.0093), gcn_margin=0.41899..0.43075(sigma 0.00329), gcn_floor_margin=0.64981..0.67642(sigma 0.0058), gcp_margin=0.41321..0.43385(sigma 0.00506), gcp_ceiling_margin=0.30577..0.36253(sigma 0.0136), booster_margin=0.30577..0.36253(sigma 0.0136), boost_n_tail_margin=0.17993..0.20013(sigma 0.00489), boost_p_tail_margin=0.37713..0.40614(sigma 0.00591), core_ua=5.5472..5.6763(sigma 0.0344), gain_db=107.3..109.92(sigma 0.643), gain_unboosted_db=72.489..74.57(sigma 0.503)

tt_1v98
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met on the schematic: 18.2963 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met on the schematic: 64.06912 deg (at least 55) at tt_1v98
    row open_loop_gain, met on the schematic: 100.9279 dB (at least 75) at tt_1v98
    row output_dc, met on the schematic: 0.742934 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.73179 to 0.74293
    row boost_n_phase_margin, met on the schematic: 86.06021 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met on the schematic: 87.179 deg (at least 45) at tt_1v98
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured on the schematic: 65.34877 dB (no limit) at tt_1v98
    row x_headroom, met on the schematic: 0.3376889 V (at least 0) at tt_1v98
    row in_headroom_low, met on the schematic: 0.2854952 V (at least 0) at tt_1v98
    row in_headroom_high, met on the schematic: 0.1145048 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met on the schematic: 0.1287438 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met on the schematic: 0.733592 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met on the schematic: 0.1132342 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met on the schematic: 0.4376889 V (at least 0) at tt_1v98
    row gcn_headroom, met on the schematic: 0.2969247 V (at least 0) at tt_1v98
    row gcp_headroom, met on the schematic: 0.3173567 V (at least 0) at tt_1v98
    row booster_window, met on the schematic: 0.289399 V (at least 0.05) at tt_1v98 sample 12; 30 values from 0.2894 to 0.30084
    row boost_n_tail_headroom, met on the schematic: 0.4815932 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met on the schematic: 0.6209321 V (at least 0) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.296
    stability tt_1v98: tia_crossover=4.2943e+06, tia_phase_margin_deg=64.069, tia_crossover_mhz=4.2943, boost_n_crossover=3.0636e+06, boost_n_phase_margin_deg=86.06, boost_n_loop_gain_db=38.125, boost_n_crossover_mhz=3.0636, boost_p_crossover=1.9426e+06, boost_p_phase_margin_deg=87.179, boost_p_loop_gain_db=35.094, boost_p_crossover_mhz=1.9426
    openloop tt_1v98: in_v=0.7355, in_margin_low=0.2855, in_margin_high=0.1145, mn1_vds_margin=0.12874, mn2_vds_margin=0.73359, mp1_vsd_margin=0.11323, mp2_vsd_margin=0.43769, x_margin=0.33769, gcn_margin=0.29692, gcn_floor_margin=0.85647, gcp_margin=0.31736, gcp_ceiling_margin=0.56135, booster_margin=0.29692, boost_n_tail_margin=0.48159, boost_p_tail_margin=0.62093, core_ua=64.023, gain_db=100.93, gain_unboosted_db=65.349
    outdc tt_1v98 mismatch: out_v=0.73404..0.74189(sigma 0.00186), in_v=0.73486..0.73605(sigma 0.000326), isink_avg=2.9851e-07..3.0599e-07(sigma 1.73e-09), sink_na=298.51..305.99(sigma 1.73)
    openloop tt_1v98 mismatch: in_v=0.73486..0.73605(sigma 0.000326), in_margin_low=0.28486..0.28605(sigma 0.000326), in_margin_high=0.11395..0.11514(sigma 0.000326), mn1_vds_margin=0.11859..0.1407(sigma 0.00495), mn2_vds_margin=0.7213..0.74489(sigma 0.00573), mp1_vsd_margin=0.09201..0.12782(sigma 0.00828), mp2_vsd_margin=0.42272..0.45971(sigma 0.00913), x_margin=0.32272..0.35971(sigma 0.00913), gcn_margin=0.2894..0.30084(sigma 0.0032), gcn_floor_margin=0.8452..0.87037(sigma 0.00558), gcp_margin=0.30991..0.32901(sigma 0.00461), gcp_ceiling_margin=0.53314..0.58751(sigma 0.0126), booster_margin=0.2894..0.30084(sigma 0.0032), boost_n_tail_margin=0.47349..0.49293(sigma 0.00477), boost_p_tail_margin=0.60527..0.63513(sigma 0.00589), core_ua=63.73..64.434(sigma 0.184), gain_db=98.975..102.19(sigma 0.76), gain_unboosted_db=63.462..66.55(sigma 0.73)

fs_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.89 dBohm (at least 117.5, at most 122.5) at fs_hot_1v98_low_rc
    row bandwidth, met on the schematic: 23.4699 kHz (at least 12, at most 30) at fs_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.14694 deg (at least 55) at fs_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 96.70831 dB (at least 75) at fs_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8420742 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.83238 to 0.84207
    row boost_n_phase_margin, met on the schematic: 86.00763 deg (at least 45) at fs_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 86.42866 deg (at least 45) at fs_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.89 dBohm (at least 118.5, at most 121.5) at fs_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 61.66593 dB (no limit) at fs_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1173187 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3451508 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.05484919 V (at least 0) at fs_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1037018 V (at least 0) at fs_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7462067 V (at least 0) at fs_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1228091 V (at least 0) at fs_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2173187 V (at least 0) at fs_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.1121567 V (at least 0) at fs_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.4945392 V (at least 0) at fs_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1048943 V (at least 0.05) at fs_hot_1v98_low_rc sample 12; 30 values from 0.10489 to 0.1161
    row boost_n_tail_headroom, met on the schematic: 0.5587668 V (at least 0) at fs_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5272126 V (at least 0) at fs_hot_1v98_low_rc
    
    ac fs_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.47
    stability fs_hot_1v98_low_rc: tia_crossover=5.0306e+06, tia_phase_margin_deg=65.147, tia_crossover_mhz=5.0306, boost_n_crossover=3.9023e+06, boost_n_phase_margin_deg=86.008, boost_n_loop_gain_db=32.519, boost_n_crossover_mhz=3.9023, boost_p_crossover=2.2052e+06, boost_p_phase_margin_deg=86.429, boost_p_loop_gain_db=35.113, boost_p_crossover_mhz=2.2052
    openloop fs_hot_1v98_low_rc: in_v=0.79515, in_margin_low=0.34515, in_margin_high=0.054849, mn1_vds_margin=0.1037, mn2_vds_margin=0.74621, mp1_vsd_margin=0.12281, mp2_vsd_margin=0.21732, x_margin=0.11732, gcn_margin=0.11216, gcn_floor_margin=0.92402, gcp_margin=0.49454, gcp_ceiling_margin=0.37899, booster_margin=0.11216, boost_n_tail_margin=0.55877, boost_p_tail_margin=0.52721, core_ua=94.578, gain_db=96.708, gain_unboosted_db=61.666
    outdc fs_hot_1v98_low_rc mismatch: out_v=0.83435..0.84105(sigma 0.00162), in_v=0.79448..0.79575(sigma 0.00035), isink_avg=3.4443e-07..3.5157e-07(sigma 1.68e-09), sink_na=344.43..351.57(sigma 1.68)
    openloop fs_hot_1v98_low_rc mismatch: in_v=0.79448..0.79575(sigma 0.00035), in_margin_low=0.34448..0.34575(sigma 0.00035), in_margin_high=0.054249..0.055524(sigma 0.00035), mn1_vds_margin=0.093602..0.11565(sigma 0.00496), mn2_vds_margin=0.73369..0.75711(sigma 0.00567), mp1_vsd_margin=0.10275..0.13627(sigma 0.00778), mp2_vsd_margin=0.20361..0.23827(sigma 0.00887), x_margin=0.10361..0.13827(sigma 0.00887), gcn_margin=0.10489..0.1161(sigma 0.00306), gcn_floor_margin=0.91284..0.93788(sigma 0.00564), gcp_margin=0.48786..0.50577(sigma 0.00438), gcp_ceiling_margin=0.35094..0.40505(sigma 0.0126), booster_margin=0.10489..0.1161(sigma 0.00306), boost_n_tail_margin=0.55068..0.56987(sigma 0.00471), boost_p_tail_margin=0.51109..0.5412(sigma 0.00586), core_ua=94.254..95.037(sigma 0.196), gain_db=95.173..97.722(sigma 0.614), gain_unboosted_db=60.32..62.555(sigma 0.531)

sf_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.89 dBohm (at least 117.5, at most 122.5) at sf_hot_1v98_low_rc
    row bandwidth, met on the schematic: 23.4722 kHz (at least 12, at most 30) at sf_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.12011 deg (at least 55) at sf_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.1747 dB (at least 75) at sf_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.7441073 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.7339 to 0.74411
    row boost_n_phase_margin, met on the schematic: 85.50995 deg (at least 45) at sf_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.37963 deg (at least 45) at sf_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.89 dBohm (at least 118.5, at most 121.5) at sf_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 64.32282 dB (no limit) at sf_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.320053 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.2779985 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.1220015 V (at least 0) at sf_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1083377 V (at least 0) at sf_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.5880409 V (at least 0) at sf_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1285649 V (at least 0) at sf_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.420053 V (at least 0) at sf_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.2710845 V (at least 0) at sf_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.1602714 V (at least 0) at sf_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1529367 V (at least 0.05) at sf_hot_1v98_low_rc sample 22; 30 values from 0.15294 to 0.17167
    row boost_n_tail_headroom, met on the schematic: 0.4756445 V (at least 0) at sf_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5953407 V (at least 0) at sf_hot_1v98_low_rc
    
    ac sf_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.472
    stability sf_hot_1v98_low_rc: tia_crossover=4.8016e+06, tia_phase_margin_deg=65.12, tia_crossover_mhz=4.8016, boost_n_crossover=3.8456e+06, boost_n_phase_margin_deg=85.51, boost_n_loop_gain_db=37.53, boost_n_crossover_mhz=3.8456, boost_p_crossover=2.3013e+06, boost_p_phase_margin_deg=87.38, boost_p_loop_gain_db=31.938, boost_p_crossover_mhz=2.3013
    openloop sf_hot_1v98_low_rc: in_v=0.728, in_margin_low=0.278, in_margin_high=0.122, mn1_vds_margin=0.10834, mn2_vds_margin=0.58804, mp1_vsd_margin=0.12856, mp2_vsd_margin=0.42005, x_margin=0.32005, gcn_margin=0.27108, gcn_floor_margin=0.85242, gcp_margin=0.16027, gcp_ceiling_margin=0.67828, booster_margin=0.16027, boost_n_tail_margin=0.47564, boost_p_tail_margin=0.59534, core_ua=85.6, gain_db=97.175, gain_unboosted_db=64.323
    outdc sf_hot_1v98_low_rc mismatch: out_v=0.73601..0.74322(sigma 0.0017), in_v=0.72733..0.7286(sigma 0.000345), isink_avg=3.0904e-07..3.1678e-07(sigma 1.78e-09), sink_na=309.04..316.78(sigma 1.78)
    openloop sf_hot_1v98_low_rc mismatch: in_v=0.72733..0.7286(sigma 0.000345), in_margin_low=0.27733..0.2786(sigma 0.000345), in_margin_high=0.1214..0.12267(sigma 0.000345), mn1_vds_margin=0.098162..0.12038(sigma 0.00499), mn2_vds_margin=0.57541..0.59932(sigma 0.00574), mp1_vsd_margin=0.10644..0.14403(sigma 0.00868), mp2_vsd_margin=0.40435..0.44294(sigma 0.00952), x_margin=0.30435..0.34294(sigma 0.00952), gcn_margin=0.26377..0.27509(sigma 0.00308), gcn_floor_margin=0.84119..0.86635(sigma 0.00564), gcp_margin=0.15294..0.17167(sigma 0.00458), gcp_ceiling_margin=0.64937..0.70573(sigma 0.0131), booster_margin=0.15294..0.17167(sigma 0.00458), boost_n_tail_margin=0.46752..0.48685(sigma 0.00475), boost_p_tail_margin=0.57905..0.6102(sigma 0.00613), core_ua=85.29..86.033(sigma 0.188), gain_db=95.846..98.172(sigma 0.543), gain_unboosted_db=62.826..65.352(sigma 0.588)

tt
--

::

    row open_loop_gain, met on the schematic: 105.6209 dB (at least 75) at tt
    row open_loop_gain_unboosted, measured on the schematic: 70.10997 dB (no limit) at tt
    row x_headroom, met on the schematic: 0.3073398 V (at least 0) at tt
    row in_headroom_low, met on the schematic: 0.2034545 V (at least 0) at tt
    row in_headroom_high, met on the schematic: 0.1965455 V (at least 0) at tt
    row mn1_vds_headroom, met on the schematic: 0.1544275 V (at least 0) at tt
    row mn2_vds_headroom, met on the schematic: 0.7201452 V (at least 0) at tt
    row mp1_vsd_headroom, met on the schematic: 0.1340483 V (at least 0) at tt
    row mp2_vsd_headroom, met on the schematic: 0.4073398 V (at least 0) at tt
    row gcn_headroom, met on the schematic: 0.3579839 V (at least 0) at tt
    row gcp_headroom, met on the schematic: 0.3657858 V (at least 0) at tt
    row booster_window, met on the schematic: 0.350413 V (at least 0.05) at tt sample 12; 30 values from 0.35041 to 0.36199
    row boost_n_tail_headroom, met on the schematic: 0.3407227 V (at least 0) at tt
    row boost_p_tail_headroom, met on the schematic: 0.5130161 V (at least 0) at tt
    
    openloop tt: in_v=0.65345, in_margin_low=0.20345, in_margin_high=0.19655, mn1_vds_margin=0.15443, mn2_vds_margin=0.72015, mp1_vsd_margin=0.13405, mp2_vsd_margin=0.40734, x_margin=0.30734, gcn_margin=0.35798, gcn_floor_margin=0.75716, gcp_margin=0.36579, gcp_ceiling_margin=0.44518, booster_margin=0.35798, boost_n_tail_margin=0.34072, boost_p_tail_margin=0.51302, core_ua=23.602, gain_db=105.62, gain_unboosted_db=70.11
    openloop tt mismatch: in_v=0.65286..0.654(sigma 0.000308), in_margin_low=0.20286..0.204(sigma 0.000308), in_margin_high=0.196..0.19714(sigma 0.000308), mn1_vds_margin=0.14407..0.16659(sigma 0.005), mn2_vds_margin=0.70781..0.73186(sigma 0.0058), mp1_vsd_margin=0.11233..0.1487(sigma 0.00849), mp2_vsd_margin=0.39236..0.43002(sigma 0.00918), x_margin=0.29236..0.33002(sigma 0.00918), gcn_margin=0.35041..0.36199(sigma 0.00324), gcn_floor_margin=0.74553..0.77144(sigma 0.00569), gcp_margin=0.35815..0.37802(sigma 0.00483), gcp_ceiling_margin=0.41596..0.47154(sigma 0.0131), booster_margin=0.35041..0.36199(sigma 0.00318), boost_n_tail_margin=0.33238..0.35222(sigma 0.00483), boost_p_tail_margin=0.49777..0.52723(sigma 0.00587), core_ua=23.443..23.831(sigma 0.104), gain_db=103.78..106.74(sigma 0.708), gain_unboosted_db=68.419..71.126(sigma 0.646)

ss_cold
-------

::

    row open_loop_gain, met on the schematic: 110.3456 dB (at least 75) at ss_cold
    row open_loop_gain_unboosted, measured on the schematic: 76.15205 dB (no limit) at ss_cold
    row x_headroom, met on the schematic: 0.2646418 V (at least 0) at ss_cold
    row in_headroom_low, met on the schematic: 0.1021972 V (at least 0) at ss_cold
    row in_headroom_high, met on the schematic: 0.2978028 V (at least 0) at ss_cold
    row mn1_vds_headroom, met on the schematic: 0.1733508 V (at least 0) at ss_cold
    row mn2_vds_headroom, met on the schematic: 0.8022759 V (at least 0) at ss_cold
    row mp1_vsd_headroom, met on the schematic: 0.1395684 V (at least 0) at ss_cold
    row mp2_vsd_headroom, met on the schematic: 0.3646418 V (at least 0) at ss_cold
    row gcn_headroom, met on the schematic: 0.5724139 V (at least 0) at ss_cold
    row gcp_headroom, met on the schematic: 0.3432282 V (at least 0) at ss_cold
    row booster_window, met on the schematic: 0.3342196 V (at least 0.05) at ss_cold sample 22; 30 values from 0.33422 to 0.35759
    row boost_n_tail_headroom, met on the schematic: 0.1118857 V (at least 0) at ss_cold
    row boost_p_tail_headroom, met on the schematic: 0.4020335 V (at least 0) at ss_cold
    
    openloop ss_cold: in_v=0.5522, in_margin_low=0.1022, in_margin_high=0.2978, mn1_vds_margin=0.17335, mn2_vds_margin=0.80228, mp1_vsd_margin=0.13957, mp2_vsd_margin=0.36464, x_margin=0.26464, gcn_margin=0.57241, gcn_floor_margin=0.62664, gcp_margin=0.34323, gcp_ceiling_margin=0.47767, booster_margin=0.34323, boost_n_tail_margin=0.11189, boost_p_tail_margin=0.40203, core_ua=0.58017, gain_db=110.35, gain_unboosted_db=76.152
    openloop ss_cold mismatch: in_v=0.55166..0.55274(sigma 0.000288), in_margin_low=0.10166..0.10274(sigma 0.000288), in_margin_high=0.29726..0.29834(sigma 0.000288), mn1_vds_margin=0.16316..0.18499(sigma 0.00484), mn2_vds_margin=0.7909..0.81509(sigma 0.00603), mp1_vsd_margin=0.11597..0.15536(sigma 0.00953), mp2_vsd_margin=0.34762..0.38996(sigma 0.0101), x_margin=0.24762..0.28996(sigma 0.0101), gcn_margin=0.56464..0.57674(sigma 0.00335), gcn_floor_margin=0.61454..0.64081(sigma 0.00565), gcp_margin=0.33422..0.35759(sigma 0.00561), gcp_ceiling_margin=0.44619..0.50494(sigma 0.0142), booster_margin=0.33422..0.35759(sigma 0.00561), boost_n_tail_margin=0.1036..0.12365(sigma 0.00487), boost_p_tail_margin=0.38733..0.41703(sigma 0.00626), core_ua=0.5722..0.5911(sigma 0.00499), gain_db=108.79..111.05(sigma 0.562), gain_unboosted_db=74.508..76.972(sigma 0.6)

ss_hot
------

::

    row open_loop_gain, met on the schematic: 106.9357 dB (at least 75) at ss_hot
    row open_loop_gain_unboosted, measured on the schematic: 72.09059 dB (no limit) at ss_hot
    row x_headroom, met on the schematic: 0.2409381 V (at least 0) at ss_hot
    row in_headroom_low, met on the schematic: 0.1491103 V (at least 0) at ss_hot
    row in_headroom_high, met on the schematic: 0.2508897 V (at least 0) at ss_hot
    row mn1_vds_headroom, met on the schematic: 0.1654572 V (at least 0) at ss_hot
    row mn2_vds_headroom, met on the schematic: 0.5844519 V (at least 0) at ss_hot
    row mp1_vsd_headroom, met on the schematic: 0.1631714 V (at least 0) at ss_hot
    row mp2_vsd_headroom, met on the schematic: 0.3409381 V (at least 0) at ss_hot
    row gcn_headroom, met on the schematic: 0.3017352 V (at least 0) at ss_hot
    row gcp_headroom, met on the schematic: 0.3459484 V (at least 0) at ss_hot
    row booster_window, met on the schematic: 0.2941747 V (at least 0.05) at ss_hot sample 12; 30 values from 0.29417 to 0.30585
    row boost_n_tail_headroom, met on the schematic: 0.2439009 V (at least 0) at ss_hot
    row boost_p_tail_headroom, met on the schematic: 0.3499146 V (at least 0) at ss_hot
    
    openloop ss_hot: in_v=0.59911, in_margin_low=0.14911, in_margin_high=0.25089, mn1_vds_margin=0.16546, mn2_vds_margin=0.58445, mp1_vsd_margin=0.16317, mp2_vsd_margin=0.34094, x_margin=0.24094, gcn_margin=0.30174, gcn_floor_margin=0.7042, gcp_margin=0.34595, gcp_ceiling_margin=0.40943, booster_margin=0.30174, boost_n_tail_margin=0.2439, boost_p_tail_margin=0.34991, core_ua=12.85, gain_db=106.94, gain_unboosted_db=72.091
    openloop ss_hot mismatch: in_v=0.59853..0.59966(sigma 0.000305), in_margin_low=0.14853..0.14966(sigma 0.000305), in_margin_high=0.25034..0.25147(sigma 0.000305), mn1_vds_margin=0.15496..0.17794(sigma 0.00511), mn2_vds_margin=0.57178..0.59658(sigma 0.00596), mp1_vsd_margin=0.14074..0.17842(sigma 0.00882), mp2_vsd_margin=0.32533..0.36446(sigma 0.00947), x_margin=0.22533..0.26446(sigma 0.00947), gcn_margin=0.29417..0.30585(sigma 0.00329), gcn_floor_margin=0.69232..0.71894(sigma 0.00585), gcp_margin=0.33815..0.35824(sigma 0.00497), gcp_ceiling_margin=0.37946..0.43652(sigma 0.0135), booster_margin=0.29417..0.30585(sigma 0.00329), boost_n_tail_margin=0.23524..0.25547(sigma 0.00489), boost_p_tail_margin=0.33522..0.36398(sigma 0.00582), core_ua=12.758..12.981(sigma 0.0594), gain_db=105.55..107.8(sigma 0.541), gain_unboosted_db=70.866..72.839(sigma 0.47)

ff_cold
-------

::

    row open_loop_gain, met on the schematic: 101.893 dB (at least 75) at ff_cold
    row open_loop_gain_unboosted, measured on the schematic: 65.7179 dB (no limit) at ff_cold
    row x_headroom, met on the schematic: 0.3809356 V (at least 0) at ff_cold
    row in_headroom_low, met on the schematic: 0.2572021 V (at least 0) at ff_cold
    row in_headroom_high, met on the schematic: 0.1427979 V (at least 0) at ff_cold
    row mn1_vds_headroom, met on the schematic: 0.1528655 V (at least 0) at ff_cold
    row mn2_vds_headroom, met on the schematic: 0.8760265 V (at least 0) at ff_cold
    row mp1_vsd_headroom, met on the schematic: 0.09037995 V (at least 0) at ff_cold
    row mp2_vsd_headroom, met on the schematic: 0.4809356 V (at least 0) at ff_cold
    row gcn_headroom, met on the schematic: 0.4305138 V (at least 0) at ff_cold
    row gcp_headroom, met on the schematic: 0.3828355 V (at least 0) at ff_cold
    row booster_window, met on the schematic: 0.3751518 V (at least 0.05) at ff_cold sample 22; 30 values from 0.37515 to 0.39515
    row boost_n_tail_headroom, met on the schematic: 0.4230724 V (at least 0) at ff_cold
    row boost_p_tail_headroom, met on the schematic: 0.6878555 V (at least 0) at ff_cold
    
    openloop ff_cold: in_v=0.7072, in_margin_low=0.2572, in_margin_high=0.1428, mn1_vds_margin=0.15287, mn2_vds_margin=0.87603, mp1_vsd_margin=0.09038, mp2_vsd_margin=0.48094, x_margin=0.38094, gcn_margin=0.43051, gcn_floor_margin=0.81313, gcp_margin=0.38284, gcp_ceiling_margin=0.48176, booster_margin=0.38284, boost_n_tail_margin=0.42307, boost_p_tail_margin=0.68786, core_ua=40.46, gain_db=101.89, gain_unboosted_db=65.718
    openloop ff_cold mismatch: in_v=0.70659..0.70773(sigma 0.000312), in_margin_low=0.25659..0.25773(sigma 0.000312), in_margin_high=0.14227..0.14341(sigma 0.000312), mn1_vds_margin=0.14275..0.16436(sigma 0.00479), mn2_vds_margin=0.86448..0.88747(sigma 0.00564), mp1_vsd_margin=0.069736..0.10442(sigma 0.00804), mp2_vsd_margin=0.46655..0.50233(sigma 0.00884), x_margin=0.36655..0.40233(sigma 0.00884), gcn_margin=0.42294..0.43446(sigma 0.00316), gcn_floor_margin=0.80174..0.82659(sigma 0.00544), gcp_margin=0.37515..0.39515(sigma 0.00472), gcp_ceiling_margin=0.45391..0.50755(sigma 0.0125), booster_margin=0.37515..0.39515(sigma 0.00472), boost_n_tail_margin=0.41519..0.43448(sigma 0.00473), boost_p_tail_margin=0.67202..0.70225(sigma 0.00591), core_ua=40.196..40.825(sigma 0.168), gain_db=99.105..103.56(sigma 1.07), gain_unboosted_db=63.051..67.315(sigma 1.02)

ff_hot
------

::

    row open_loop_gain, met on the schematic: 98.19523 dB (at least 75) at ff_hot
    row open_loop_gain_unboosted, measured on the schematic: 62.47422 dB (no limit) at ff_hot
    row x_headroom, met on the schematic: 0.255984 V (at least 0) at ff_hot
    row in_headroom_low, met on the schematic: 0.3093766 V (at least 0) at ff_hot
    row in_headroom_high, met on the schematic: 0.09062339 V (at least 0) at ff_hot
    row mn1_vds_headroom, met on the schematic: 0.104902 V (at least 0) at ff_hot
    row mn2_vds_headroom, met on the schematic: 0.605814 V (at least 0) at ff_hot
    row mp1_vsd_headroom, met on the schematic: 0.1224773 V (at least 0) at ff_hot
    row mp2_vsd_headroom, met on the schematic: 0.355984 V (at least 0) at ff_hot
    row gcn_headroom, met on the schematic: 0.1890871 V (at least 0) at ff_hot
    row gcp_headroom, met on the schematic: 0.4088418 V (at least 0) at ff_hot
    row booster_window, met on the schematic: 0.181742 V (at least 0.05) at ff_hot sample 12; 30 values from 0.18174 to 0.19305
    row boost_n_tail_headroom, met on the schematic: 0.5253621 V (at least 0) at ff_hot
    row boost_p_tail_headroom, met on the schematic: 0.5816867 V (at least 0) at ff_hot
    
    openloop ff_hot: in_v=0.75938, in_margin_low=0.30938, in_margin_high=0.090623, mn1_vds_margin=0.1049, mn2_vds_margin=0.60581, mp1_vsd_margin=0.12248, mp2_vsd_margin=0.35598, x_margin=0.25598, gcn_margin=0.18909, gcn_floor_margin=0.88869, gcp_margin=0.40884, gcp_ceiling_margin=0.434, booster_margin=0.18909, boost_n_tail_margin=0.52536, boost_p_tail_margin=0.58169, core_ua=98.96, gain_db=98.195, gain_unboosted_db=62.474
    openloop ff_hot mismatch: in_v=0.7587..0.75998(sigma 0.000351), in_margin_low=0.3087..0.30998(sigma 0.000351), in_margin_high=0.090024..0.0913(sigma 0.000351), mn1_vds_margin=0.094795..0.11693(sigma 0.00499), mn2_vds_margin=0.59317..0.61691(sigma 0.00574), mp1_vsd_margin=0.10216..0.13624(sigma 0.00789), mp2_vsd_margin=0.34218..0.37694(sigma 0.00885), x_margin=0.24218..0.27694(sigma 0.00885), gcn_margin=0.18174..0.19305(sigma 0.00311), gcn_floor_margin=0.87758..0.90259(sigma 0.00561), gcp_margin=0.40212..0.41977(sigma 0.00433), gcp_ceiling_margin=0.4063..0.45989(sigma 0.0124), booster_margin=0.18174..0.19305(sigma 0.00311), boost_n_tail_margin=0.51725..0.53653(sigma 0.00473), boost_p_tail_margin=0.56599..0.59549(sigma 0.00577), core_ua=98.624..99.431(sigma 0.201), gain_db=96.615..99.292(sigma 0.63), gain_unboosted_db=61.054..63.441(sigma 0.56)

How the figures were made
-------------------------

The figures come from the extracted core and boosters with the other blocks as schematics, after
``make layout``. ``outdc`` and ``openloop`` run 30 mismatch samples. The benches are those of CI,
and the rows are those of the specification (included from the locked limits) with the headroom
rows of ``benches/targets.toml``. ``python3 -m kontia.crossings`` ran one command a crossing corner, and
``openloop`` alone at each of the five sign-off corners, and copied what signoff printed, for example:

::

    signoff sim benches/targets.toml openloop stability outdc ac --corner ss_cold_low_rc -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc
    signoff sim benches/targets.toml openloop --corner tt -j 6 --out build/signoff/targets.crossings.tt
