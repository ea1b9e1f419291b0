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
ss_cold_low_rc      574                                 610                               333                               440
ff_hot_1v62         300                                 680                               493                               174
ff_cold_1v62        565                                 604                               497                               235
ss_hot_1v98_low_rc  186                                 878                               236                               598
tt_1v62             418                                 652                               415                               306
tt_1v98             289                                 847                               311                               531
fs_hot_1v98_low_rc  104                                 914                               488                               348
sf_hot_1v98_low_rc  263                                 842                               153                               648
tt                  350                                 747                               360                               415
ss_cold             564                                 617                               337                               446
ss_hot              293                                 694                               339                               379
ff_cold             422                                 804                               377                               452
ff_hot              181                                 879                               402                               404
==================  ==================================  ================================  ================================  ==================================

ss_cold_low_rc
--------------

::

    row transimpedance, met on the schematic: 118.067 dBohm (at least 117.5, at most 122.5) at ss_cold_low_rc
    row bandwidth, met on the schematic: 27.7303 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met on the schematic: 84.29379 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met on the schematic: 108.9357 dB (at least 75) at ss_cold_low_rc
    row output_dc, met on the schematic: 0.6283021 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.6283 to 0.64987
    row boost_n_phase_margin, met on the schematic: 80.19373 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met on the schematic: 82.93831 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed on the schematic: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 74.75107 dB (no limit) at ss_cold_low_rc
    row x_headroom, met on the schematic: 0.1687242 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met on the schematic: 0.1021973 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met on the schematic: 0.2978027 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1734867 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met on the schematic: 0.8977611 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1398404 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2687242 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met on the schematic: 0.5829576 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met on the schematic: 0.3388117 V (at least 0) at ss_cold_low_rc
    row booster_window, met on the schematic: 0.3326326 V (at least 0.05) at ss_cold_low_rc sample 23; 30 values from 0.33263 to 0.34988
    row boost_n_tail_headroom, met on the schematic: 0.09745777 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.3858251 V (at least 0) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.73
    stability ss_cold_low_rc: tia_crossover=1.3809e+05, tia_phase_margin_deg=84.294, tia_crossover_mhz=0.13809, boost_n_crossover=3.5834e+06, boost_n_phase_margin_deg=80.194, boost_n_loop_gain_db=39.593, boost_n_crossover_mhz=3.5834, boost_p_crossover=2.0642e+06, boost_p_phase_margin_deg=82.938, boost_p_loop_gain_db=34.323, boost_p_crossover_mhz=2.0642
    openloop ss_cold_low_rc: in_v=0.5522, in_margin_low=0.1022, in_margin_high=0.2978, mn1_vds_margin=0.17349, mn2_vds_margin=0.89776, mp1_vsd_margin=0.13984, mp2_vsd_margin=0.26872, x_margin=0.16872, gcn_margin=0.58296, gcn_floor_margin=0.61949, gcp_margin=0.33881, gcp_ceiling_margin=0.472, booster_margin=0.33881, boost_n_tail_margin=0.097458, boost_p_tail_margin=0.38583, core_ua=0.58019, gain_db=108.94, gain_unboosted_db=74.751
    outdc ss_cold_low_rc mismatch: out_v=0.63048..0.64443(sigma 0.00359), in_v=0.55167..0.5527(sigma 0.000285), isink_avg=3.9765e-07..4.1526e-07(sigma 4.5e-09), sink_na=397.65..415.26(sigma 4.5)
    openloop ss_cold_low_rc mismatch: in_v=0.55167..0.5527(sigma 0.000285), in_margin_low=0.10167..0.1027(sigma 0.000285), in_margin_high=0.2973..0.29833(sigma 0.000285), mn1_vds_margin=0.16517..0.18463(sigma 0.00482), mn2_vds_margin=0.8823..0.91038(sigma 0.00753), mp1_vsd_margin=0.11773..0.14868(sigma 0.00793), mp2_vsd_margin=0.25967..0.29361(sigma 0.00969), x_margin=0.15967..0.19361(sigma 0.00969), gcn_margin=0.57445..0.5877(sigma 0.00357), gcn_floor_margin=0.60971..0.63344(sigma 0.00571), gcp_margin=0.33263..0.34988(sigma 0.00432), gcp_ceiling_margin=0.43968..0.48892(sigma 0.0124), booster_margin=0.33263..0.34988(sigma 0.00432), boost_n_tail_margin=0.089623..0.10854(sigma 0.00475), boost_p_tail_margin=0.36894..0.40179(sigma 0.00652), core_ua=0.56469..0.59567(sigma 0.00726), gain_db=107.47..109.53(sigma 0.491), gain_unboosted_db=73.26..75.371(sigma 0.498)

ff_hot_1v62
-----------

::

    row transimpedance, met on the schematic: 119.188 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met on the schematic: 22.7686 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met on the schematic: 77.20992 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met on the schematic: 102.6969 dB (at least 75) at ff_hot_1v62
    row output_dc, met on the schematic: 0.5962224 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59622 to 0.6117
    row boost_n_phase_margin, met on the schematic: 85.21614 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met on the schematic: 86.85273 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met on the schematic: 119.188 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured on the schematic: 69.93251 dB (no limit) at ff_hot_1v62
    row x_headroom, met on the schematic: 0.2050731 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met on the schematic: 0.1432937 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met on the schematic: 0.2567063 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met on the schematic: 0.1600159 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met on the schematic: 0.5877904 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met on the schematic: 0.156487 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3050731 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met on the schematic: 0.30785 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met on the schematic: 0.4992997 V (at least 0) at ff_hot_1v62
    row booster_window, met on the schematic: 0.174374 V (at least 0.05) at ff_hot_1v62 sample 7; 30 values from 0.17437 to 0.21912
    row boost_n_tail_headroom, met on the schematic: 0.2470168 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met on the schematic: 0.3715808 V (at least 0) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.769
    stability ff_hot_1v62: tia_crossover=2.0645e+06, tia_phase_margin_deg=77.21, tia_crossover_mhz=2.0645, boost_n_crossover=3.5276e+06, boost_n_phase_margin_deg=85.216, boost_n_loop_gain_db=37.492, boost_n_crossover_mhz=3.5276, boost_p_crossover=2.1609e+06, boost_p_phase_margin_deg=86.853, boost_p_loop_gain_db=32.045, boost_p_crossover_mhz=2.1609
    openloop ff_hot_1v62: in_v=0.59329, in_margin_low=0.14329, in_margin_high=0.25671, mn1_vds_margin=0.16002, mn2_vds_margin=0.58779, mp1_vsd_margin=0.15649, mp2_vsd_margin=0.30507, x_margin=0.20507, gcn_margin=0.30785, gcn_floor_margin=0.69036, gcp_margin=0.4993, gcp_ceiling_margin=0.20422, booster_margin=0.20422, boost_n_tail_margin=0.24702, boost_p_tail_margin=0.37158, core_ua=18.337, gain_db=102.7, gain_unboosted_db=69.933
    outdc ff_hot_1v62 mismatch: out_v=0.59761..0.60841(sigma 0.00258), in_v=0.59271..0.59381(sigma 0.000305), isink_avg=3.0477e-07..3.1612e-07(sigma 2.83e-09), sink_na=304.77..316.12(sigma 2.83)
    openloop ff_hot_1v62 mismatch: in_v=0.59271..0.59381(sigma 0.000305), in_margin_low=0.14271..0.14381(sigma 0.000305), in_margin_high=0.25619..0.25729(sigma 0.000305), mn1_vds_margin=0.15108..0.17213(sigma 0.0051), mn2_vds_margin=0.57256..0.59947(sigma 0.007), mp1_vsd_margin=0.13698..0.16519(sigma 0.00697), mp2_vsd_margin=0.29789..0.32574(sigma 0.00837), x_margin=0.19789..0.22574(sigma 0.00837), gcn_margin=0.29961..0.31258(sigma 0.00356), gcn_floor_margin=0.6801..0.70499(sigma 0.00582), gcp_margin=0.49302..0.50851(sigma 0.00369), gcp_ceiling_margin=0.17437..0.21912(sigma 0.0118), booster_margin=0.17437..0.21912(sigma 0.0118), boost_n_tail_margin=0.2387..0.25804(sigma 0.00476), boost_p_tail_margin=0.35603..0.38424(sigma 0.0057), core_ua=18.09..18.584(sigma 0.113), gain_db=100.28..103.98(sigma 0.917), gain_unboosted_db=68.818..70.509(sigma 0.4)

ff_cold_1v62
------------

::

    row transimpedance, met on the schematic: 118.652 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met on the schematic: 25.1703 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met on the schematic: 85.83504 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met on the schematic: 109.7386 dB (at least 75) at ff_cold_1v62
    row output_dc, met on the schematic: 0.5889283 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.58893 to 0.60809
    row boost_n_phase_margin, met on the schematic: 82.8853 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met on the schematic: 84.45008 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met on the schematic: 118.652 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured on the schematic: 74.94956 dB (no limit) at ff_cold_1v62
    row x_headroom, met on the schematic: 0.2613777 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met on the schematic: 0.09490771 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met on the schematic: 0.3050923 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met on the schematic: 0.1785651 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met on the schematic: 0.7959259 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1351933 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3613777 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met on the schematic: 0.5740121 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met on the schematic: 0.5030945 V (at least 0) at ff_cold_1v62
    row booster_window, met on the schematic: 0.2353045 V (at least 0.05) at ff_cold_1v62 sample 20; 30 values from 0.2353 to 0.28261
    row boost_n_tail_headroom, met on the schematic: 0.1208894 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met on the schematic: 0.4329526 V (at least 0) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.17
    stability ff_cold_1v62: tia_crossover=2.58e+05, tia_phase_margin_deg=85.835, tia_crossover_mhz=0.258, boost_n_crossover=3.423e+06, boost_n_phase_margin_deg=82.885, boost_n_loop_gain_db=39.346, boost_n_crossover_mhz=3.423, boost_p_crossover=2.2219e+06, boost_p_phase_margin_deg=84.45, boost_p_loop_gain_db=34.435, boost_p_crossover_mhz=2.2219
    openloop ff_cold_1v62: in_v=0.54491, in_margin_low=0.094908, in_margin_high=0.30509, mn1_vds_margin=0.17857, mn2_vds_margin=0.79593, mp1_vsd_margin=0.13519, mp2_vsd_margin=0.36138, x_margin=0.26138, gcn_margin=0.57401, gcn_floor_margin=0.61367, gcp_margin=0.50309, gcp_ceiling_margin=0.26548, booster_margin=0.26548, boost_n_tail_margin=0.12089, boost_p_tail_margin=0.43295, core_ua=1.1116, gain_db=109.74, gain_unboosted_db=74.95
    outdc ff_cold_1v62 mismatch: out_v=0.59058..0.603(sigma 0.00319), in_v=0.54436..0.54541(sigma 0.00029), isink_avg=3.5327e-07..3.6827e-07(sigma 3.74e-09), sink_na=353.27..368.27(sigma 3.74)
    openloop ff_cold_1v62 mismatch: in_v=0.54436..0.54541(sigma 0.00029), in_margin_low=0.094362..0.095411(sigma 0.00029), in_margin_high=0.30459..0.30564(sigma 0.00029), mn1_vds_margin=0.17021..0.18985(sigma 0.00485), mn2_vds_margin=0.78095..0.80823(sigma 0.00732), mp1_vsd_margin=0.11471..0.14378(sigma 0.00725), mp2_vsd_margin=0.35253..0.38487(sigma 0.00887), x_margin=0.25253..0.28487(sigma 0.00887), gcn_margin=0.56544..0.57874(sigma 0.00362), gcn_floor_margin=0.60399..0.62763(sigma 0.00567), gcp_margin=0.49708..0.51365(sigma 0.00409), gcp_ceiling_margin=0.2353..0.28261(sigma 0.0119), booster_margin=0.2353..0.28261(sigma 0.0119), boost_n_tail_margin=0.11299..0.13206(sigma 0.00477), boost_p_tail_margin=0.41698..0.44836(sigma 0.00619), core_ua=1.0823..1.1408(sigma 0.0136), gain_db=107.65..110.53(sigma 0.708), gain_unboosted_db=73.431..75.527(sigma 0.507)

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.603 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met on the schematic: 24.2723 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met on the schematic: 66.82966 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.85347 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8246139 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.80772 to 0.82461
    row boost_n_phase_margin, met on the schematic: 85.48256 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.15028 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.603 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 63.6457 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1763782 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3137997 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.08620029 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1077321 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7355704 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1295317 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2763782 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.1939294 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.2426349 V (at least 0) at ss_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1859447 V (at least 0.05) at ss_hot_1v98_low_rc sample 12; 30 values from 0.18594 to 0.19875
    row boost_n_tail_headroom, met on the schematic: 0.5089075 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5402484 V (at least 0) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.272
    stability ss_hot_1v98_low_rc: tia_crossover=4.7415e+06, tia_phase_margin_deg=66.83, tia_crossover_mhz=4.7415, boost_n_crossover=3.9865e+06, boost_n_phase_margin_deg=85.483, boost_n_loop_gain_db=36.292, boost_n_crossover_mhz=3.9865, boost_p_crossover=2.1743e+06, boost_p_phase_margin_deg=87.15, boost_p_loop_gain_db=33.657, boost_p_crossover_mhz=2.1743
    openloop ss_hot_1v98_low_rc: in_v=0.7638, in_margin_low=0.3138, in_margin_high=0.0862, mn1_vds_margin=0.10773, mn2_vds_margin=0.73557, mp1_vsd_margin=0.12953, mp2_vsd_margin=0.27638, x_margin=0.17638, gcn_margin=0.19393, gcn_floor_margin=0.88793, gcp_margin=0.24263, gcp_ceiling_margin=0.62954, booster_margin=0.19393, boost_n_tail_margin=0.50891, boost_p_tail_margin=0.54025, core_ua=81.644, gain_db=97.853, gain_unboosted_db=63.646
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.80907..0.82036(sigma 0.00281), in_v=0.76314..0.76435(sigma 0.00034), isink_avg=3.5315e-07..3.6669e-07(sigma 3.3e-09), sink_na=353.15..366.69(sigma 3.3)
    openloop ss_hot_1v98_low_rc mismatch: in_v=0.76314..0.76435(sigma 0.00034), in_margin_low=0.31314..0.31435(sigma 0.00034), in_margin_high=0.085647..0.086861(sigma 0.00034), mn1_vds_margin=0.099018..0.11966(sigma 0.00497), mn2_vds_margin=0.72022..0.74699(sigma 0.00695), mp1_vsd_margin=0.10849..0.14105(sigma 0.00784), mp2_vsd_margin=0.26888..0.29964(sigma 0.00947), x_margin=0.16888..0.19964(sigma 0.00947), gcn_margin=0.18594..0.19875(sigma 0.00345), gcn_floor_margin=0.87803..0.9022(sigma 0.0057), gcp_margin=0.23645..0.25215(sigma 0.00383), gcp_ceiling_margin=0.59757..0.64543(sigma 0.0124), booster_margin=0.18594..0.19875(sigma 0.00345), boost_n_tail_margin=0.50077..0.51983(sigma 0.00463), boost_p_tail_margin=0.52339..0.55409(sigma 0.0062), core_ua=81.038..82.27(sigma 0.278), gain_db=96.444..98.804(sigma 0.544), gain_unboosted_db=62.233..64.518(sigma 0.528)

tt_1v62
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met on the schematic: 18.4359 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met on the schematic: 82.8591 deg (at least 55) at tt_1v62
    row open_loop_gain, met on the schematic: 108.9583 dB (at least 75) at tt_1v62
    row output_dc, met on the schematic: 0.5646227 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.56462 to 0.58278
    row boost_n_phase_margin, met on the schematic: 84.96186 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met on the schematic: 86.80384 deg (at least 45) at tt_1v62
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured on the schematic: 73.8076 dB (no limit) at tt_1v62
    row x_headroom, met on the schematic: 0.2511626 V (at least 0) at tt_1v62
    row in_headroom_low, met on the schematic: 0.1227652 V (at least 0) at tt_1v62
    row in_headroom_high, met on the schematic: 0.2772348 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met on the schematic: 0.1770942 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met on the schematic: 0.6882964 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met on the schematic: 0.1542701 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met on the schematic: 0.3511626 V (at least 0) at tt_1v62
    row gcn_headroom, met on the schematic: 0.4266058 V (at least 0) at tt_1v62
    row gcp_headroom, met on the schematic: 0.4209327 V (at least 0) at tt_1v62
    row booster_window, met on the schematic: 0.3059574 V (at least 0.05) at tt_1v62 sample 20; 30 values from 0.30596 to 0.3515
    row boost_n_tail_headroom, met on the schematic: 0.1884783 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met on the schematic: 0.3919367 V (at least 0) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.436
    stability tt_1v62: tia_crossover=8.7481e+05, tia_phase_margin_deg=82.859, tia_crossover_mhz=0.87481, boost_n_crossover=2.7897e+06, boost_n_phase_margin_deg=84.962, boost_n_loop_gain_db=38.493, boost_n_crossover_mhz=2.7897, boost_p_crossover=1.7789e+06, boost_p_phase_margin_deg=86.804, boost_p_loop_gain_db=34.573, boost_p_crossover_mhz=1.7789
    openloop tt_1v62: in_v=0.57277, in_margin_low=0.12277, in_margin_high=0.27723, mn1_vds_margin=0.17709, mn2_vds_margin=0.6883, mp1_vsd_margin=0.15427, mp2_vsd_margin=0.35116, x_margin=0.25116, gcn_margin=0.42661, gcn_floor_margin=0.66177, gcp_margin=0.42093, gcp_ceiling_margin=0.33609, booster_margin=0.33609, boost_n_tail_margin=0.18848, boost_p_tail_margin=0.39194, core_ua=5.6007, gain_db=108.96, gain_unboosted_db=73.808
    outdc tt_1v62 mismatch: out_v=0.56619..0.57792(sigma 0.00303), in_v=0.5722..0.57328(sigma 0.000297), isink_avg=2.9347e-07..3.0561e-07(sigma 3.03e-09), sink_na=293.47..305.61(sigma 3.03)
    openloop tt_1v62 mismatch: in_v=0.5722..0.57328(sigma 0.000297), in_margin_low=0.1222..0.12328(sigma 0.000297), in_margin_high=0.27672..0.2778(sigma 0.000297), mn1_vds_margin=0.1683..0.18899(sigma 0.00505), mn2_vds_margin=0.67337..0.70022(sigma 0.00725), mp1_vsd_margin=0.13357..0.16288(sigma 0.00736), mp2_vsd_margin=0.343..0.37326(sigma 0.00885), x_margin=0.243..0.27326(sigma 0.00885), gcn_margin=0.41813..0.43142(sigma 0.00364), gcn_floor_margin=0.65162..0.6763(sigma 0.00583), gcp_margin=0.41471..0.43106(sigma 0.00395), gcp_ceiling_margin=0.30596..0.3515(sigma 0.0118), booster_margin=0.30596..0.3515(sigma 0.0118), boost_n_tail_margin=0.18026..0.19962(sigma 0.00481), boost_p_tail_margin=0.37635..0.40591(sigma 0.0059), core_ua=5.4925..5.7082(sigma 0.0499), gain_db=107.4..109.69(sigma 0.546), gain_unboosted_db=72.573..74.381(sigma 0.425)

tt_1v98
-------

::

    row transimpedance, met on the schematic: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met on the schematic: 18.2964 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met on the schematic: 64.06916 deg (at least 55) at tt_1v98
    row open_loop_gain, met on the schematic: 100.9085 dB (at least 75) at tt_1v98
    row output_dc, met on the schematic: 0.7489433 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.73062 to 0.74894
    row boost_n_phase_margin, met on the schematic: 86.06055 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met on the schematic: 87.17971 deg (at least 45) at tt_1v98
    row transimpedance_tight, met on the schematic: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured on the schematic: 65.3319 dB (no limit) at tt_1v98
    row x_headroom, met on the schematic: 0.3357321 V (at least 0) at tt_1v98
    row in_headroom_low, met on the schematic: 0.2854952 V (at least 0) at tt_1v98
    row in_headroom_high, met on the schematic: 0.1145048 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met on the schematic: 0.128744 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met on the schematic: 0.7355044 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met on the schematic: 0.1132319 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met on the schematic: 0.4357321 V (at least 0) at tt_1v98
    row gcn_headroom, met on the schematic: 0.2969428 V (at least 0) at tt_1v98
    row gcp_headroom, met on the schematic: 0.3171944 V (at least 0) at tt_1v98
    row booster_window, met on the schematic: 0.2887378 V (at least 0.05) at tt_1v98 sample 12; 30 values from 0.28874 to 0.30168
    row boost_n_tail_headroom, met on the schematic: 0.4815931 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met on the schematic: 0.6209325 V (at least 0) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.296
    stability tt_1v98: tia_crossover=4.2946e+06, tia_phase_margin_deg=64.069, tia_crossover_mhz=4.2946, boost_n_crossover=3.0636e+06, boost_n_phase_margin_deg=86.061, boost_n_loop_gain_db=38.125, boost_n_crossover_mhz=3.0636, boost_p_crossover=1.9423e+06, boost_p_phase_margin_deg=87.18, boost_p_loop_gain_db=35.092, boost_p_crossover_mhz=1.9423
    openloop tt_1v98: in_v=0.7355, in_margin_low=0.2855, in_margin_high=0.1145, mn1_vds_margin=0.12874, mn2_vds_margin=0.7355, mp1_vsd_margin=0.11323, mp2_vsd_margin=0.43573, x_margin=0.33573, gcn_margin=0.29694, gcn_floor_margin=0.85645, gcp_margin=0.31719, gcp_ceiling_margin=0.56151, booster_margin=0.29694, boost_n_tail_margin=0.48159, boost_p_tail_margin=0.62093, core_ua=64.023, gain_db=100.91, gain_unboosted_db=65.332
    outdc tt_1v98 mismatch: out_v=0.73222..0.74404(sigma 0.00305), in_v=0.73487..0.73603(sigma 0.000322), isink_avg=2.9682e-07..3.0898e-07(sigma 3.05e-09), sink_na=296.82..308.98(sigma 3.05)
    openloop tt_1v98 mismatch: in_v=0.73487..0.73603(sigma 0.000322), in_margin_low=0.28487..0.28603(sigma 0.000322), in_margin_high=0.11397..0.11513(sigma 0.000322), mn1_vds_margin=0.12014..0.14063(sigma 0.00495), mn2_vds_margin=0.71976..0.747(sigma 0.00712), mp1_vsd_margin=0.093046..0.12382(sigma 0.00743), mp2_vsd_margin=0.42776..0.45857(sigma 0.0091), x_margin=0.32776..0.35857(sigma 0.0091), gcn_margin=0.28874..0.30168(sigma 0.00355), gcn_floor_margin=0.8468..0.87062(sigma 0.00562), gcp_margin=0.31126..0.32715(sigma 0.00384), gcp_ceiling_margin=0.53114..0.57602(sigma 0.0118), booster_margin=0.28874..0.30168(sigma 0.00355), boost_n_tail_margin=0.4735..0.49268(sigma 0.00467), boost_p_tail_margin=0.60512..0.63375(sigma 0.00584), core_ua=63.42..64.637(sigma 0.278), gain_db=99.05..101.96(sigma 0.684), gain_unboosted_db=63.538..66.321(sigma 0.656)

fs_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.89 dBohm (at least 117.5, at most 122.5) at fs_hot_1v98_low_rc
    row bandwidth, met on the schematic: 23.4697 kHz (at least 12, at most 30) at fs_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.14237 deg (at least 55) at fs_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 96.70012 dB (at least 75) at fs_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.8462746 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.83006 to 0.84627
    row boost_n_phase_margin, met on the schematic: 86.00776 deg (at least 45) at fs_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 86.42914 deg (at least 45) at fs_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.89 dBohm (at least 118.5, at most 121.5) at fs_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 61.6578 dB (no limit) at fs_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.1166767 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.3451508 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.0548492 V (at least 0) at fs_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.103702 V (at least 0) at fs_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.7468147 V (at least 0) at fs_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.1228082 V (at least 0) at fs_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.2166767 V (at least 0) at fs_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.1121623 V (at least 0) at fs_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.4944712 V (at least 0) at fs_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1042148 V (at least 0.05) at fs_hot_1v98_low_rc sample 12; 30 values from 0.10421 to 0.11693
    row boost_n_tail_headroom, met on the schematic: 0.5587668 V (at least 0) at fs_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5272129 V (at least 0) at fs_hot_1v98_low_rc
    
    ac fs_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.47
    stability fs_hot_1v98_low_rc: tia_crossover=5.0307e+06, tia_phase_margin_deg=65.142, tia_crossover_mhz=5.0307, boost_n_crossover=3.9024e+06, boost_n_phase_margin_deg=86.008, boost_n_loop_gain_db=32.52, boost_n_crossover_mhz=3.9024, boost_p_crossover=2.205e+06, boost_p_phase_margin_deg=86.429, boost_p_loop_gain_db=35.113, boost_p_crossover_mhz=2.205
    openloop fs_hot_1v98_low_rc: in_v=0.79515, in_margin_low=0.34515, in_margin_high=0.054849, mn1_vds_margin=0.1037, mn2_vds_margin=0.74681, mp1_vsd_margin=0.12281, mp2_vsd_margin=0.21668, x_margin=0.11668, gcn_margin=0.11216, gcn_floor_margin=0.92401, gcp_margin=0.49447, gcp_ceiling_margin=0.37906, booster_margin=0.11216, boost_n_tail_margin=0.55877, boost_p_tail_margin=0.52721, core_ua=94.578, gain_db=96.7, gain_unboosted_db=61.658
    outdc fs_hot_1v98_low_rc mismatch: out_v=0.8318..0.84308(sigma 0.0027), in_v=0.79448..0.79572(sigma 0.000346), isink_avg=3.4153e-07..3.5392e-07(sigma 3.05e-09), sink_na=341.53..353.92(sigma 3.05)
    openloop fs_hot_1v98_low_rc mismatch: in_v=0.79448..0.79572(sigma 0.000346), in_margin_low=0.34448..0.34572(sigma 0.000346), in_margin_high=0.054285..0.055523(sigma 0.000346), mn1_vds_margin=0.095021..0.11563(sigma 0.00496), mn2_vds_margin=0.73044..0.75879(sigma 0.00696), mp1_vsd_margin=0.10371..0.1326(sigma 0.00703), mp2_vsd_margin=0.21032..0.23808(sigma 0.00872), x_margin=0.11032..0.13808(sigma 0.00872), gcn_margin=0.10421..0.11693(sigma 0.00344), gcn_floor_margin=0.91416..0.93827(sigma 0.00566), gcp_margin=0.48835..0.50321(sigma 0.0036), gcp_ceiling_margin=0.34838..0.39391(sigma 0.0119), booster_margin=0.10421..0.11693(sigma 0.00344), boost_n_tail_margin=0.55063..0.56966(sigma 0.00461), boost_p_tail_margin=0.51104..0.54(sigma 0.00584), core_ua=93.926..95.255(sigma 0.298), gain_db=95.237..97.595(sigma 0.563), gain_unboosted_db=60.379..62.432(sigma 0.485)

sf_hot_1v98_low_rc
------------------

::

    row transimpedance, met on the schematic: 118.89 dBohm (at least 117.5, at most 122.5) at sf_hot_1v98_low_rc
    row bandwidth, met on the schematic: 23.4722 kHz (at least 12, at most 30) at sf_hot_1v98_low_rc
    row phase_margin, met on the schematic: 65.14376 deg (at least 55) at sf_hot_1v98_low_rc
    row open_loop_gain, met on the schematic: 97.06483 dB (at least 75) at sf_hot_1v98_low_rc
    row output_dc, met on the schematic: 0.7569374 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.73998 to 0.75694
    row boost_n_phase_margin, met on the schematic: 85.5103 deg (at least 45) at sf_hot_1v98_low_rc
    row boost_p_phase_margin, met on the schematic: 87.38837 deg (at least 45) at sf_hot_1v98_low_rc
    row transimpedance_tight, met on the schematic: 118.89 dBohm (at least 118.5, at most 121.5) at sf_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured on the schematic: 64.25231 dB (no limit) at sf_hot_1v98_low_rc
    row x_headroom, met on the schematic: 0.3105796 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_low, met on the schematic: 0.2779984 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_high, met on the schematic: 0.1220016 V (at least 0) at sf_hot_1v98_low_rc
    row mn1_vds_headroom, met on the schematic: 0.1083387 V (at least 0) at sf_hot_1v98_low_rc
    row mn2_vds_headroom, met on the schematic: 0.597263 V (at least 0) at sf_hot_1v98_low_rc
    row mp1_vsd_headroom, met on the schematic: 0.128549 V (at least 0) at sf_hot_1v98_low_rc
    row mp2_vsd_headroom, met on the schematic: 0.4105796 V (at least 0) at sf_hot_1v98_low_rc
    row gcn_headroom, met on the schematic: 0.271173 V (at least 0) at sf_hot_1v98_low_rc
    row gcp_headroom, met on the schematic: 0.1594674 V (at least 0) at sf_hot_1v98_low_rc
    row booster_window, met on the schematic: 0.1533787 V (at least 0.05) at sf_hot_1v98_low_rc sample 23; 30 values from 0.15338 to 0.16897
    row boost_n_tail_headroom, met on the schematic: 0.4756443 V (at least 0) at sf_hot_1v98_low_rc
    row boost_p_tail_headroom, met on the schematic: 0.5953431 V (at least 0) at sf_hot_1v98_low_rc
    
    ac sf_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.472
    stability sf_hot_1v98_low_rc: tia_crossover=4.8029e+06, tia_phase_margin_deg=65.144, tia_crossover_mhz=4.8029, boost_n_crossover=3.846e+06, boost_n_phase_margin_deg=85.51, boost_n_loop_gain_db=37.531, boost_n_crossover_mhz=3.846, boost_p_crossover=2.2992e+06, boost_p_phase_margin_deg=87.388, boost_p_loop_gain_db=31.902, boost_p_crossover_mhz=2.2992
    openloop sf_hot_1v98_low_rc: in_v=0.728, in_margin_low=0.278, in_margin_high=0.122, mn1_vds_margin=0.10834, mn2_vds_margin=0.59726, mp1_vsd_margin=0.12855, mp2_vsd_margin=0.41058, x_margin=0.31058, gcn_margin=0.27117, gcn_floor_margin=0.85233, gcp_margin=0.15947, gcp_ceiling_margin=0.67908, booster_margin=0.15947, boost_n_tail_margin=0.47564, boost_p_tail_margin=0.59534, core_ua=85.6, gain_db=97.065, gain_unboosted_db=64.252
    outdc sf_hot_1v98_low_rc mismatch: out_v=0.74129..0.7526(sigma 0.00283), in_v=0.72734..0.72855(sigma 0.000341), isink_avg=3.1516e-07..3.2832e-07(sigma 3.19e-09), sink_na=315.16..328.32(sigma 3.19)
    openloop sf_hot_1v98_low_rc mismatch: in_v=0.72734..0.72855(sigma 0.000341), in_margin_low=0.27734..0.27855(sigma 0.000341), in_margin_high=0.12145..0.12266(sigma 0.000341), mn1_vds_margin=0.099606..0.12036(sigma 0.005), mn2_vds_margin=0.58182..0.60871(sigma 0.007), mp1_vsd_margin=0.10742..0.14021(sigma 0.00789), mp2_vsd_margin=0.40303..0.43385(sigma 0.00945), x_margin=0.30303..0.33385(sigma 0.00945), gcn_margin=0.26316..0.27596(sigma 0.00347), gcn_floor_margin=0.8425..0.86662(sigma 0.00567), gcp_margin=0.15338..0.16897(sigma 0.0038), gcp_ceiling_margin=0.64757..0.69493(sigma 0.0123), booster_margin=0.15338..0.16897(sigma 0.0038), boost_n_tail_margin=0.46747..0.48664(sigma 0.00464), boost_p_tail_margin=0.57896..0.60892(sigma 0.00608), core_ua=84.977..86.244(sigma 0.286), gain_db=95.803..97.975(sigma 0.498), gain_unboosted_db=62.822..65.138(sigma 0.535)

tt
--

::

    row open_loop_gain, met on the schematic: 105.6022 dB (at least 75) at tt
    row open_loop_gain_unboosted, measured on the schematic: 70.09329 dB (no limit) at tt
    row x_headroom, met on the schematic: 0.3058053 V (at least 0) at tt
    row in_headroom_low, met on the schematic: 0.2034545 V (at least 0) at tt
    row in_headroom_high, met on the schematic: 0.1965455 V (at least 0) at tt
    row mn1_vds_headroom, met on the schematic: 0.1544277 V (at least 0) at tt
    row mn2_vds_headroom, met on the schematic: 0.7216631 V (at least 0) at tt
    row mp1_vsd_headroom, met on the schematic: 0.1340465 V (at least 0) at tt
    row mp2_vsd_headroom, met on the schematic: 0.4058053 V (at least 0) at tt
    row gcn_headroom, met on the schematic: 0.3579992 V (at least 0) at tt
    row gcp_headroom, met on the schematic: 0.3656561 V (at least 0) at tt
    row booster_window, met on the schematic: 0.3496516 V (at least 0.05) at tt sample 12; 30 values from 0.34965 to 0.36278
    row boost_n_tail_headroom, met on the schematic: 0.3407227 V (at least 0) at tt
    row boost_p_tail_headroom, met on the schematic: 0.5130165 V (at least 0) at tt
    
    openloop tt: in_v=0.65345, in_margin_low=0.20345, in_margin_high=0.19655, mn1_vds_margin=0.15443, mn2_vds_margin=0.72166, mp1_vsd_margin=0.13405, mp2_vsd_margin=0.40581, x_margin=0.30581, gcn_margin=0.358, gcn_floor_margin=0.75714, gcp_margin=0.36566, gcp_ceiling_margin=0.4453, booster_margin=0.358, boost_n_tail_margin=0.34072, boost_p_tail_margin=0.51302, core_ua=23.602, gain_db=105.6, gain_unboosted_db=70.093
    openloop tt mismatch: in_v=0.65286..0.65396(sigma 0.000305), in_margin_low=0.20286..0.20396(sigma 0.000305), in_margin_high=0.19604..0.19714(sigma 0.000305), mn1_vds_margin=0.14569..0.16636(sigma 0.00501), mn2_vds_margin=0.70629..0.73317(sigma 0.00716), mp1_vsd_margin=0.11356..0.14373(sigma 0.00737), mp2_vsd_margin=0.39778..0.42794(sigma 0.00893), x_margin=0.29778..0.32794(sigma 0.00893), gcn_margin=0.34965..0.36278(sigma 0.00359), gcn_floor_margin=0.74722..0.77149(sigma 0.00572), gcp_margin=0.35955..0.37572(sigma 0.0039), gcp_ceiling_margin=0.41534..0.45993(sigma 0.0118), booster_margin=0.34965..0.36278(sigma 0.00359), boost_n_tail_margin=0.33255..0.35183(sigma 0.00474), boost_p_tail_margin=0.49731..0.52608(sigma 0.00584), core_ua=23.269..23.934(sigma 0.153), gain_db=103.87..106.49(sigma 0.616), gain_unboosted_db=68.505..70.891(sigma 0.56)

ss_cold
-------

::

    row open_loop_gain, met on the schematic: 110.3967 dB (at least 75) at ss_cold
    row open_loop_gain_unboosted, measured on the schematic: 76.20265 dB (no limit) at ss_cold
    row x_headroom, met on the schematic: 0.268656 V (at least 0) at ss_cold
    row in_headroom_low, met on the schematic: 0.1021972 V (at least 0) at ss_cold
    row in_headroom_high, met on the schematic: 0.2978028 V (at least 0) at ss_cold
    row mn1_vds_headroom, met on the schematic: 0.1733504 V (at least 0) at ss_cold
    row mn2_vds_headroom, met on the schematic: 0.7982588 V (at least 0) at ss_cold
    row mp1_vsd_headroom, met on the schematic: 0.1395721 V (at least 0) at ss_cold
    row mp2_vsd_headroom, met on the schematic: 0.368656 V (at least 0) at ss_cold
    row gcn_headroom, met on the schematic: 0.5723699 V (at least 0) at ss_cold
    row gcp_headroom, met on the schematic: 0.3434818 V (at least 0) at ss_cold
    row booster_window, met on the schematic: 0.3374582 V (at least 0.05) at ss_cold sample 23; 30 values from 0.33746 to 0.35475
    row boost_n_tail_headroom, met on the schematic: 0.1118859 V (at least 0) at ss_cold
    row boost_p_tail_headroom, met on the schematic: 0.4020326 V (at least 0) at ss_cold
    
    openloop ss_cold: in_v=0.5522, in_margin_low=0.1022, in_margin_high=0.2978, mn1_vds_margin=0.17335, mn2_vds_margin=0.79826, mp1_vsd_margin=0.13957, mp2_vsd_margin=0.36866, x_margin=0.26866, gcn_margin=0.57237, gcn_floor_margin=0.62668, gcp_margin=0.34348, gcp_ceiling_margin=0.47742, booster_margin=0.34348, boost_n_tail_margin=0.11189, boost_p_tail_margin=0.40203, core_ua=0.58017, gain_db=110.4, gain_unboosted_db=76.203
    openloop ss_cold mismatch: in_v=0.55167..0.5527(sigma 0.000285), in_margin_low=0.10167..0.1027(sigma 0.000285), in_margin_high=0.2973..0.29833(sigma 0.000285), mn1_vds_margin=0.16502..0.18461(sigma 0.00485), mn2_vds_margin=0.78212..0.81122(sigma 0.00782), mp1_vsd_margin=0.1176..0.14842(sigma 0.00789), mp2_vsd_margin=0.3591..0.39408(sigma 0.00986), x_margin=0.2591..0.29408(sigma 0.00986), gcn_margin=0.56368..0.57718(sigma 0.00369), gcn_floor_margin=0.61701..0.64068(sigma 0.00569), gcp_margin=0.33746..0.35475(sigma 0.00438), gcp_ceiling_margin=0.44579..0.4937(sigma 0.012), booster_margin=0.33746..0.35475(sigma 0.00438), boost_n_tail_margin=0.10397..0.1231(sigma 0.0048), boost_p_tail_margin=0.38619..0.41769(sigma 0.00624), core_ua=0.56467..0.59565(sigma 0.00726), gain_db=108.98..110.91(sigma 0.465), gain_unboosted_db=74.703..76.807(sigma 0.498)

ss_hot
------

::

    row open_loop_gain, met on the schematic: 106.8372 dB (at least 75) at ss_hot
    row open_loop_gain_unboosted, measured on the schematic: 72.003 dB (no limit) at ss_hot
    row x_headroom, met on the schematic: 0.2333339 V (at least 0) at ss_hot
    row in_headroom_low, met on the schematic: 0.1491103 V (at least 0) at ss_hot
    row in_headroom_high, met on the schematic: 0.2508897 V (at least 0) at ss_hot
    row mn1_vds_headroom, met on the schematic: 0.1654581 V (at least 0) at ss_hot
    row mn2_vds_headroom, met on the schematic: 0.5919995 V (at least 0) at ss_hot
    row mp1_vsd_headroom, met on the schematic: 0.1631614 V (at least 0) at ss_hot
    row mp2_vsd_headroom, met on the schematic: 0.3333339 V (at least 0) at ss_hot
    row gcn_headroom, met on the schematic: 0.3018159 V (at least 0) at ss_hot
    row gcp_headroom, met on the schematic: 0.3452744 V (at least 0) at ss_hot
    row booster_window, met on the schematic: 0.2934244 V (at least 0.05) at ss_hot sample 12; 30 values from 0.29342 to 0.30666
    row boost_n_tail_headroom, met on the schematic: 0.2439006 V (at least 0) at ss_hot
    row boost_p_tail_headroom, met on the schematic: 0.3499169 V (at least 0) at ss_hot
    
    openloop ss_hot: in_v=0.59911, in_margin_low=0.14911, in_margin_high=0.25089, mn1_vds_margin=0.16546, mn2_vds_margin=0.592, mp1_vsd_margin=0.16316, mp2_vsd_margin=0.33333, x_margin=0.23333, gcn_margin=0.30182, gcn_floor_margin=0.70412, gcp_margin=0.34527, gcp_ceiling_margin=0.41009, booster_margin=0.30182, boost_n_tail_margin=0.2439, boost_p_tail_margin=0.34992, core_ua=12.85, gain_db=106.84, gain_unboosted_db=72.003
    openloop ss_hot mismatch: in_v=0.59853..0.59963(sigma 0.000303), in_margin_low=0.14853..0.14963(sigma 0.000303), in_margin_high=0.25037..0.25147(sigma 0.000303), mn1_vds_margin=0.15648..0.17761(sigma 0.00513), mn2_vds_margin=0.57684..0.6036(sigma 0.00725), mp1_vsd_margin=0.14199..0.17322(sigma 0.00765), mp2_vsd_margin=0.32539..0.35583(sigma 0.00914), x_margin=0.22539..0.25583(sigma 0.00914), gcn_margin=0.29342..0.30666(sigma 0.00363), gcn_floor_margin=0.6938..0.71882(sigma 0.00587), gcp_margin=0.33895..0.35521(sigma 0.00395), gcp_ceiling_margin=0.37939..0.42477(sigma 0.012), booster_margin=0.29342..0.30666(sigma 0.00363), boost_n_tail_margin=0.23551..0.25499(sigma 0.00481), boost_p_tail_margin=0.3347..0.36309(sigma 0.00576), core_ua=12.661..13.037(sigma 0.0866), gain_db=105.53..107.56(sigma 0.471), gain_unboosted_db=70.857..72.619(sigma 0.407)

ff_cold
-------

::

    row open_loop_gain, met on the schematic: 101.9445 dB (at least 75) at ff_cold
    row open_loop_gain_unboosted, measured on the schematic: 65.76454 dB (no limit) at ff_cold
    row x_headroom, met on the schematic: 0.3854218 V (at least 0) at ff_cold
    row in_headroom_low, met on the schematic: 0.2572021 V (at least 0) at ff_cold
    row in_headroom_high, met on the schematic: 0.1427979 V (at least 0) at ff_cold
    row mn1_vds_headroom, met on the schematic: 0.1528651 V (at least 0) at ff_cold
    row mn2_vds_headroom, met on the schematic: 0.8715995 V (at least 0) at ff_cold
    row mp1_vsd_headroom, met on the schematic: 0.0903844 V (at least 0) at ff_cold
    row mp2_vsd_headroom, met on the schematic: 0.4854218 V (at least 0) at ff_cold
    row gcn_headroom, met on the schematic: 0.43047 V (at least 0) at ff_cold
    row gcp_headroom, met on the schematic: 0.3831811 V (at least 0) at ff_cold
    row booster_window, met on the schematic: 0.377373 V (at least 0.05) at ff_cold sample 23; 30 values from 0.37737 to 0.39377
    row boost_n_tail_headroom, met on the schematic: 0.4230725 V (at least 0) at ff_cold
    row boost_p_tail_headroom, met on the schematic: 0.6878546 V (at least 0) at ff_cold
    
    openloop ff_cold: in_v=0.7072, in_margin_low=0.2572, in_margin_high=0.1428, mn1_vds_margin=0.15287, mn2_vds_margin=0.8716, mp1_vsd_margin=0.090384, mp2_vsd_margin=0.48542, x_margin=0.38542, gcn_margin=0.43047, gcn_floor_margin=0.81318, gcp_margin=0.38318, gcp_ceiling_margin=0.48142, booster_margin=0.38318, boost_n_tail_margin=0.42307, boost_p_tail_margin=0.68785, core_ua=40.46, gain_db=101.94, gain_unboosted_db=65.765
    openloop ff_cold mismatch: in_v=0.7066..0.70772(sigma 0.000308), in_margin_low=0.2566..0.25772(sigma 0.000308), in_margin_high=0.14228..0.1434(sigma 0.000308), mn1_vds_margin=0.14457..0.16423(sigma 0.00479), mn2_vds_margin=0.85585..0.88327(sigma 0.00714), mp1_vsd_margin=0.070809..0.10027(sigma 0.00714), mp2_vsd_margin=0.47701..0.50812(sigma 0.00887), x_margin=0.37701..0.40812(sigma 0.00887), gcn_margin=0.42216..0.43528(sigma 0.00352), gcn_floor_margin=0.80395..0.82681(sigma 0.00546), gcp_margin=0.37737..0.39377(sigma 0.00399), gcp_ceiling_margin=0.45156..0.49591(sigma 0.0117), booster_margin=0.37737..0.39377(sigma 0.00399), boost_n_tail_margin=0.41525..0.43417(sigma 0.00464), boost_p_tail_margin=0.67179..0.70076(sigma 0.00588), core_ua=39.913..41.015(sigma 0.254), gain_db=99.298..103.27(sigma 0.95), gain_unboosted_db=63.236..67.022(sigma 0.907)

ff_hot
------

::

    row open_loop_gain, met on the schematic: 98.159 dB (at least 75) at ff_hot
    row open_loop_gain_unboosted, measured on the schematic: 62.44094 dB (no limit) at ff_hot
    row x_headroom, met on the schematic: 0.2516419 V (at least 0) at ff_hot
    row in_headroom_low, met on the schematic: 0.3093766 V (at least 0) at ff_hot
    row in_headroom_high, met on the schematic: 0.09062344 V (at least 0) at ff_hot
    row mn1_vds_headroom, met on the schematic: 0.1049025 V (at least 0) at ff_hot
    row mn2_vds_headroom, met on the schematic: 0.6099826 V (at least 0) at ff_hot
    row mp1_vsd_headroom, met on the schematic: 0.1224719 V (at least 0) at ff_hot
    row mp2_vsd_headroom, met on the schematic: 0.3516419 V (at least 0) at ff_hot
    row gcn_headroom, met on the schematic: 0.1891272 V (at least 0) at ff_hot
    row gcp_headroom, met on the schematic: 0.4084382 V (at least 0) at ff_hot
    row booster_window, met on the schematic: 0.181119 V (at least 0.05) at ff_hot sample 12; 30 values from 0.18112 to 0.19387
    row boost_n_tail_headroom, met on the schematic: 0.5253619 V (at least 0) at ff_hot
    row boost_p_tail_headroom, met on the schematic: 0.5816879 V (at least 0) at ff_hot
    
    openloop ff_hot: in_v=0.75938, in_margin_low=0.30938, in_margin_high=0.090623, mn1_vds_margin=0.1049, mn2_vds_margin=0.60998, mp1_vsd_margin=0.12247, mp2_vsd_margin=0.35164, x_margin=0.25164, gcn_margin=0.18913, gcn_floor_margin=0.88865, gcp_margin=0.40844, gcp_ceiling_margin=0.4344, booster_margin=0.18913, boost_n_tail_margin=0.52536, boost_p_tail_margin=0.58169, core_ua=98.96, gain_db=98.159, gain_unboosted_db=62.441
    openloop ff_hot mismatch: in_v=0.7587..0.75994(sigma 0.000347), in_margin_low=0.3087..0.30994(sigma 0.000347), in_margin_high=0.090056..0.0913(sigma 0.000347), mn1_vds_margin=0.096202..0.11693(sigma 0.00499), mn2_vds_margin=0.59398..0.62174(sigma 0.00694), mp1_vsd_margin=0.10312..0.13255(sigma 0.00714), mp2_vsd_margin=0.34481..0.37334(sigma 0.00874), x_margin=0.24481..0.27334(sigma 0.00874), gcn_margin=0.18112..0.19387(sigma 0.00348), gcn_floor_margin=0.87887..0.90294(sigma 0.00564), gcp_margin=0.40243..0.41738(sigma 0.00359), gcp_ceiling_margin=0.40394..0.44901(sigma 0.0118), booster_margin=0.18112..0.19387(sigma 0.00348), boost_n_tail_margin=0.51718..0.53634(sigma 0.00463), boost_p_tail_margin=0.56594..0.59429(sigma 0.00574), core_ua=98.291..99.655(sigma 0.306), gain_db=96.652..99.092(sigma 0.575), gain_unboosted_db=61.088..63.251(sigma 0.509)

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
