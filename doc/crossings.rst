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
The ``powerdown`` bench runs at each crossing in the 1 Mohm range, and its rows hold the off
current, the header drop, ``pd`` while powered down, the wake-up and the reference after it.

Summary
-------

signoff reports every binding row as met at every crossing corner.

These stretch rows, which gate nothing, are missed:

- ss_cold_low_rc: ``row transimpedance_tight, missed: 118.066 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc``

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
ss_cold_low_rc      561                                 618                               325                               454
ff_hot_1v62         285                                 689                               488                               186
ff_cold_1v62        550                                 612                               490                               248
ss_hot_1v98_low_rc  174                                 885                               233                               609
tt_1v62             403                                 660                               409                               318
tt_1v98             274                                 854                               307                               543
fs_hot_1v98_low_rc  90                                  922                               485                               361
sf_hot_1v98_low_rc  252                                 848                               150                               657
tt                  334                                 755                               354                               427
ss_cold             548                                 624                               330                               460
ss_hot              278                                 702                               334                               391
ff_cold             408                                 811                               372                               464
ff_hot              167                                 886                               399                               415
==================  ==================================  ================================  ================================  ==================================

ss_cold_low_rc
--------------

::

    row transimpedance, met: 118.066 dBohm (at least 117.5, at most 122.5) at ss_cold_low_rc
    row bandwidth, met: 27.6485 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met: 84.10755 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met: 82.42932 dB (at least 75) at ss_cold_low_rc
    row output_dc, met: 0.632304 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.6323 to 0.64474
    row boost_n_phase_margin, met: 82.04327 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met: 82.95334 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed: 118.066 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured: 72.27567 dB (no limit) at ss_cold_low_rc
    row x_headroom, met: 0.1653563 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met: 0.1016901 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met: 0.2983099 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met: 0.1725907 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met: 0.8987356 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met: 0.1420602 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met: 0.2653563 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met: 0.5697777 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met: 0.3379796 V (at least 0) at ss_cold_low_rc
    row booster_window, met: 0.3249356 V (at least 0.05) at ss_cold_low_rc sample 1; 30 values from 0.32494 to 0.34837
    row boost_n_tail_headroom, met: 0.1175296 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met: 0.3840708 V (at least 0) at ss_cold_low_rc
    row off_current, met: 2.129508e-05 uA (at most 1) at ss_cold_low_rc
    row header_drop, met: 1.222823 mV (at most 10) at ss_cold_low_rc
    row pd_off, met: 0.05198395 V (at most 1.98) at ss_cold_low_rc
    row wake, met: 1.370866 ms (at most 3) at ss_cold_low_rc
    row wake_bias, met: 0.9968702 (at least 0.95, at most 1.05) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.648
    stability ss_cold_low_rc: tia_crossover=1.3539e+05, tia_phase_margin_deg=84.108, tia_crossover_mhz=0.13539, boost_n_crossover=2.4474e+06, boost_n_phase_margin_deg=82.043, boost_n_loop_gain_db=39.097, boost_n_crossover_mhz=2.4474, boost_p_crossover=2.0421e+06, boost_p_phase_margin_deg=82.953, boost_p_loop_gain_db=34.331, boost_p_crossover_mhz=2.0421, sink_reference_f90=5.5053e+06, sink_reference_m90=0.35349, sink_reference_f90_mhz=5.5053, sink_reference_phase_margin_deg=82.931, beta_multiplier_f90=2.0436e+06, beta_multiplier_m90=0.37181, beta_multiplier_f90_mhz=2.0436, beta_multiplier_phase_margin_deg=82.201
    openloop ss_cold_low_rc: in_v=0.55169, in_margin_low=0.10169, in_margin_high=0.29831, mn1_vds_margin=0.17259, mn2_vds_margin=0.89874, mp1_vsd_margin=0.14206, mp2_vsd_margin=0.26536, x_margin=0.16536, gcn_margin=0.56978, gcn_floor_margin=0.62657, gcp_margin=0.33798, gcp_ceiling_margin=0.47524, booster_margin=0.33798, boost_n_tail_margin=0.11753, boost_p_tail_margin=0.38407, core_ua=0.57143, gain_db=82.429, gain_unboosted_db=72.276
    outdc ss_cold_low_rc mismatch: out_v=0.63482..0.6434(sigma 0.00207), in_v=0.55099..0.55213(sigma 0.000266), isink_avg=4.0453e-07..4.1454e-07(sigma 2.48e-09), sink_na=404.53..414.54(sigma 2.48)
    openloop ss_cold_low_rc mismatch: in_v=0.55099..0.55213(sigma 0.000266), in_margin_low=0.10099..0.10213(sigma 0.000266), in_margin_high=0.29787..0.29901(sigma 0.000266), mn1_vds_margin=0.16406..0.18309(sigma 0.00439), mn2_vds_margin=0.88464..0.90783(sigma 0.00615), mp1_vsd_margin=0.12663..0.16176(sigma 0.00904), mp2_vsd_margin=0.24785..0.28288(sigma 0.00969), x_margin=0.14785..0.18288(sigma 0.00969), gcn_margin=0.5608..0.57892(sigma 0.004), gcn_floor_margin=0.61792..0.63917(sigma 0.00532), gcp_margin=0.32494..0.34837(sigma 0.00538), gcp_ceiling_margin=0.45409..0.50409(sigma 0.0141), booster_margin=0.32494..0.34837(sigma 0.00538), boost_n_tail_margin=0.10202..0.12621(sigma 0.00484), boost_p_tail_margin=0.37101..0.40036(sigma 0.00729), core_ua=0.56017..0.58105(sigma 0.00538), gain_db=81.67..83.56(sigma 0.416), gain_unboosted_db=71.587..72.973(sigma 0.402)
    powerdown ss_cold_low_rc: iref_on=4.8659e-07, iref_design=4.8551e-07, design_error_pct=0.22133, out_on=0.63878, off_current=-2.1295e-11, header_drop_mv=1.2228, off_current_ua=2.1295e-05, pd_off_v=0.051984, vdda_off_v=0.052016, wake_ms=1.3709, wake_inrush_ua=41.67, wake_bias=0.99687

ff_hot_1v62
-----------

::

    row transimpedance, met: 119.186 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met: 22.6801 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met: 77.002 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met: 83.08798 dB (at least 75) at ff_hot_1v62
    row output_dc, met: 0.590669 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59067 to 0.60047
    row boost_n_phase_margin, met: 85.67611 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met: 86.85925 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met: 119.186 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured: 68.89356 dB (no limit) at ff_hot_1v62
    row x_headroom, met: 0.2091803 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met: 0.1423783 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met: 0.2576217 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met: 0.1599808 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met: 0.5807303 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met: 0.1592896 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met: 0.3091803 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met: 0.2938839 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met: 0.4994873 V (at least 0) at ff_hot_1v62
    row booster_window, met: 0.1856062 V (at least 0.05) at ff_hot_1v62 sample 16; 30 values from 0.18561 to 0.23336
    row boost_n_tail_headroom, met: 0.2673097 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met: 0.3681658 V (at least 0) at ff_hot_1v62
    row off_current, met: 5.602357e-05 uA (at most 1) at ff_hot_1v62
    row header_drop, met: 2.050595 mV (at most 10) at ff_hot_1v62
    row pd_off, met: 0.07678721 V (at most 1.98) at ff_hot_1v62
    row wake, met: 1.42296 ms (at most 3) at ff_hot_1v62
    row wake_bias, met: 1.001806 (at least 0.95, at most 1.05) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.68
    stability ff_hot_1v62: tia_crossover=2.0137e+06, tia_phase_margin_deg=77.002, tia_crossover_mhz=2.0137, boost_n_crossover=2.657e+06, boost_n_phase_margin_deg=85.676, boost_n_loop_gain_db=37.16, boost_n_crossover_mhz=2.657, boost_p_crossover=2.1608e+06, boost_p_phase_margin_deg=86.859, boost_p_loop_gain_db=32.107, boost_p_crossover_mhz=2.1608, sink_reference_f90=3.379e+06, sink_reference_m90=0.39023, sink_reference_f90_mhz=3.379, sink_reference_phase_margin_deg=81.437, beta_multiplier_f90=1.9728e+06, beta_multiplier_m90=0.38924, beta_multiplier_f90_mhz=1.9728, beta_multiplier_phase_margin_deg=81.479
    openloop ff_hot_1v62: in_v=0.59238, in_margin_low=0.14238, in_margin_high=0.25762, mn1_vds_margin=0.15998, mn2_vds_margin=0.58073, mp1_vsd_margin=0.15929, mp2_vsd_margin=0.30918, x_margin=0.20918, gcn_margin=0.29388, gcn_floor_margin=0.69774, gcp_margin=0.49949, gcp_ceiling_margin=0.20565, booster_margin=0.20565, boost_n_tail_margin=0.26731, boost_p_tail_margin=0.36817, core_ua=18.099, gain_db=83.088, gain_unboosted_db=68.894
    outdc ff_hot_1v62 mismatch: out_v=0.59227..0.59913(sigma 0.00163), in_v=0.59166..0.59285(sigma 0.000278), isink_avg=3.0066e-07..3.0732e-07(sigma 1.69e-09), sink_na=300.66..307.32(sigma 1.69)
    openloop ff_hot_1v62 mismatch: in_v=0.59166..0.59285(sigma 0.000278), in_margin_low=0.14166..0.14285(sigma 0.000278), in_margin_high=0.25715..0.25834(sigma 0.000278), mn1_vds_margin=0.1511..0.17132(sigma 0.00459), mn2_vds_margin=0.56565..0.58939(sigma 0.0062), mp1_vsd_margin=0.14642..0.17451(sigma 0.00738), mp2_vsd_margin=0.29528..0.32513(sigma 0.00836), x_margin=0.19528..0.22513(sigma 0.00836), gcn_margin=0.28499..0.30286(sigma 0.00393), gcn_floor_margin=0.68914..0.7111(sigma 0.00544), gcp_margin=0.48848..0.50927(sigma 0.00457), gcp_ceiling_margin=0.18561..0.23336(sigma 0.0126), booster_margin=0.18561..0.23336(sigma 0.0126), boost_n_tail_margin=0.2526..0.27591(sigma 0.00471), boost_p_tail_margin=0.35788..0.38268(sigma 0.00617), core_ua=17.916..18.254(sigma 0.0839), gain_db=82.55..83.915(sigma 0.311), gain_unboosted_db=68.28..69.531(sigma 0.343)
    powerdown ff_hot_1v62: iref_on=6.3864e-07, iref_design=6.5558e-07, design_error_pct=-2.584, out_on=0.59576, off_current=-5.6024e-11, header_drop_mv=2.0506, off_current_ua=5.6024e-05, pd_off_v=0.076787, vdda_off_v=0.074912, wake_ms=1.423, wake_inrush_ua=65.256, wake_bias=1.0018

ff_cold_1v62
------------

::

    row transimpedance, met: 118.651 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met: 25.0852 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met: 85.67269 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met: 83.87608 dB (at least 75) at ff_cold_1v62
    row output_dc, met: 0.5934429 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.59344 to 0.60496
    row boost_n_phase_margin, met: 83.82171 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met: 84.447 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met: 118.651 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured: 72.82363 dB (no limit) at ff_cold_1v62
    row x_headroom, met: 0.2562344 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met: 0.09448424 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met: 0.3055158 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met: 0.1782233 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met: 0.7979531 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met: 0.1378505 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met: 0.3562344 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met: 0.5598638 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met: 0.5021649 V (at least 0) at ff_cold_1v62
    row booster_window, met: 0.2482972 V (at least 0.05) at ff_cold_1v62 sample 16; 30 values from 0.2483 to 0.29563
    row boost_n_tail_headroom, met: 0.140941 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met: 0.4299124 V (at least 0) at ff_cold_1v62
    row off_current, met: 2.125373e-05 uA (at most 1) at ff_cold_1v62
    row header_drop, met: 0.995054 mV (at most 10) at ff_cold_1v62
    row pd_off, met: 0.04413728 V (at most 1.98) at ff_cold_1v62
    row wake, met: 1.456395 ms (at most 3) at ff_cold_1v62
    row wake_bias, met: 1.002734 (at least 0.95, at most 1.05) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.085
    stability ff_cold_1v62: tia_crossover=2.5351e+05, tia_phase_margin_deg=85.673, tia_crossover_mhz=0.25351, boost_n_crossover=2.287e+06, boost_n_phase_margin_deg=83.822, boost_n_loop_gain_db=38.808, boost_n_crossover_mhz=2.287, boost_p_crossover=2.2249e+06, boost_p_phase_margin_deg=84.447, boost_p_loop_gain_db=34.481, boost_p_crossover_mhz=2.2249, sink_reference_f90=5.0264e+06, sink_reference_m90=0.41753, sink_reference_f90_mhz=5.0264, sink_reference_phase_margin_deg=80.251, beta_multiplier_f90=1.9756e+06, beta_multiplier_m90=0.36731, beta_multiplier_f90_mhz=1.9756, beta_multiplier_phase_margin_deg=82.383
    openloop ff_cold_1v62: in_v=0.54448, in_margin_low=0.094484, in_margin_high=0.30552, mn1_vds_margin=0.17822, mn2_vds_margin=0.79795, mp1_vsd_margin=0.13785, mp2_vsd_margin=0.35623, x_margin=0.25623, gcn_margin=0.55986, gcn_floor_margin=0.62034, gcp_margin=0.50216, gcp_ceiling_margin=0.26845, booster_margin=0.26845, boost_n_tail_margin=0.14094, boost_p_tail_margin=0.42991, core_ua=1.098, gain_db=83.876, gain_unboosted_db=72.824
    outdc ff_cold_1v62 mismatch: out_v=0.59561..0.6036(sigma 0.00192), in_v=0.54377..0.54493(sigma 0.00027), isink_avg=3.6048e-07..3.6899e-07(sigma 2.14e-09), sink_na=360.48..368.99(sigma 2.14)
    openloop ff_cold_1v62 mismatch: in_v=0.54377..0.54493(sigma 0.00027), in_margin_low=0.093772..0.094934(sigma 0.00027), in_margin_high=0.30507..0.30623(sigma 0.00027), mn1_vds_margin=0.16961..0.18887(sigma 0.00443), mn2_vds_margin=0.78387..0.80665(sigma 0.00616), mp1_vsd_margin=0.12404..0.1559(sigma 0.00825), mp2_vsd_margin=0.3401..0.37288(sigma 0.00901), x_margin=0.2401..0.27288(sigma 0.00901), gcn_margin=0.55047..0.56936(sigma 0.00414), gcn_floor_margin=0.61201..0.63292(sigma 0.00528), gcp_margin=0.49014..0.512(sigma 0.00498), gcp_ceiling_margin=0.2483..0.29563(sigma 0.0133), booster_margin=0.2483..0.29563(sigma 0.0133), boost_n_tail_margin=0.1254..0.14969(sigma 0.00486), boost_p_tail_margin=0.41695..0.445(sigma 0.0069), core_ua=1.0768..1.1163(sigma 0.0101), gain_db=83.082..85.034(sigma 0.432), gain_unboosted_db=72.133..73.577(sigma 0.417)
    powerdown ff_cold_1v62: iref_on=4.5645e-07, iref_design=4.5389e-07, design_error_pct=0.56515, out_on=0.59943, off_current=-2.1254e-11, header_drop_mv=0.99505, off_current_ua=2.1254e-05, pd_off_v=0.044137, vdda_off_v=0.056569, wake_ms=1.4564, wake_inrush_ua=57.46, wake_bias=1.0027

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.601 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met: 24.1684 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met: 66.45898 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met: 83.03994 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met: 0.8074407 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.79687 to 0.80744
    row boost_n_phase_margin, met: 85.89779 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met: 87.14505 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met: 118.601 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 63.40722 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met: 0.1862831 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met: 0.3116673 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met: 0.08833267 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.1073011 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.7244834 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1320899 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.2862831 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met: 0.1820727 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met: 0.2438731 V (at least 0) at ss_hot_1v98_low_rc
    row booster_window, met: 0.1738402 V (at least 0.05) at ss_hot_1v98_low_rc sample 9; 30 values from 0.17384 to 0.19073
    row boost_n_tail_headroom, met: 0.5272919 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.5373339 V (at least 0) at ss_hot_1v98_low_rc
    row off_current, met: 3.821089e-05 uA (at most 1) at ss_hot_1v98_low_rc
    row header_drop, met: 4.603472 mV (at most 10) at ss_hot_1v98_low_rc
    row pd_off, met: 0.07217375 V (at most 1.98) at ss_hot_1v98_low_rc
    row wake, met: 1.365414 ms (at most 3) at ss_hot_1v98_low_rc
    row wake_bias, met: 1.000007 (at least 0.95, at most 1.05) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.168
    stability ss_hot_1v98_low_rc: tia_crossover=4.5762e+06, tia_phase_margin_deg=66.459, tia_crossover_mhz=4.5762, boost_n_crossover=3.066e+06, boost_n_phase_margin_deg=85.898, boost_n_loop_gain_db=35.909, boost_n_crossover_mhz=3.066, boost_p_crossover=2.1553e+06, boost_p_phase_margin_deg=87.145, boost_p_loop_gain_db=33.707, boost_p_crossover_mhz=2.1553, sink_reference_f90=3.7085e+06, sink_reference_m90=0.38999, sink_reference_f90_mhz=3.7085, sink_reference_phase_margin_deg=81.447, beta_multiplier_f90=2.1322e+06, beta_multiplier_m90=0.39507, beta_multiplier_f90_mhz=2.1322, beta_multiplier_phase_margin_deg=81.231
    openloop ss_hot_1v98_low_rc: in_v=0.76167, in_margin_low=0.31167, in_margin_high=0.088333, mn1_vds_margin=0.1073, mn2_vds_margin=0.72448, mp1_vsd_margin=0.13209, mp2_vsd_margin=0.28628, x_margin=0.18628, gcn_margin=0.18207, gcn_floor_margin=0.89402, gcp_margin=0.24387, gcp_ceiling_margin=0.62949, booster_margin=0.18207, boost_n_tail_margin=0.52729, boost_p_tail_margin=0.53733, core_ua=80.299, gain_db=83.04, gain_unboosted_db=63.407
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.79867..0.80608(sigma 0.00176), in_v=0.76097..0.76215(sigma 0.000288), isink_avg=3.443e-07..3.5206e-07(sigma 1.95e-09), sink_na=344.3..352.06(sigma 1.95)
    openloop ss_hot_1v98_low_rc mismatch: in_v=0.76097..0.76215(sigma 0.000288), in_margin_low=0.31097..0.31215(sigma 0.000288), in_margin_high=0.087847..0.08903(sigma 0.000288), mn1_vds_margin=0.099049..0.11844(sigma 0.00448), mn2_vds_margin=0.70953..0.7329(sigma 0.00622), mp1_vsd_margin=0.11744..0.14803(sigma 0.00805), mp2_vsd_margin=0.27133..0.30383(sigma 0.00912), x_margin=0.17133..0.20383(sigma 0.00912), gcn_margin=0.17384..0.19073(sigma 0.00373), gcn_floor_margin=0.88475..0.90711(sigma 0.00536), gcp_margin=0.23273..0.25337(sigma 0.00467), gcp_ceiling_margin=0.60881..0.65757(sigma 0.0131), booster_margin=0.17384..0.19073(sigma 0.00373), boost_n_tail_margin=0.51322..0.5352(sigma 0.00456), boost_p_tail_margin=0.52767..0.55337(sigma 0.0066), core_ua=79.793..80.707(sigma 0.208), gain_db=82.589..83.763(sigma 0.27), gain_unboosted_db=62.518..64.262(sigma 0.472)
    powerdown ss_hot_1v98_low_rc: iref_on=7.0156e-07, iref_design=7.0126e-07, design_error_pct=0.042896, out_on=0.80236, off_current=-3.8211e-11, header_drop_mv=4.6035, off_current_ua=3.8211e-05, pd_off_v=0.072174, vdda_off_v=0.072162, wake_ms=1.3654, wake_inrush_ua=110.55, wake_bias=1

tt_1v62
-------

::

    row transimpedance, met: 119.986 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met: 18.4415 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met: 82.58371 deg (at least 55) at tt_1v62
    row open_loop_gain, met: 84.09036 dB (at least 75) at tt_1v62
    row output_dc, met: 0.5628094 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.56281 to 0.57384
    row boost_n_phase_margin, met: 85.43413 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met: 86.84086 deg (at least 45) at tt_1v62
    row transimpedance_tight, met: 119.986 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured: 72.07613 dB (no limit) at tt_1v62
    row x_headroom, met: 0.2526493 V (at least 0) at tt_1v62
    row in_headroom_low, met: 0.1222059 V (at least 0) at tt_1v62
    row in_headroom_high, met: 0.2777941 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met: 0.1765531 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met: 0.6842687 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met: 0.156768 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met: 0.3526493 V (at least 0) at tt_1v62
    row gcn_headroom, met: 0.4120493 V (at least 0) at tt_1v62
    row gcp_headroom, met: 0.4206138 V (at least 0) at tt_1v62
    row booster_window, met: 0.3182918 V (at least 0.05) at tt_1v62 sample 16; 30 values from 0.31829 to 0.36533
    row boost_n_tail_headroom, met: 0.2093712 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met: 0.3895598 V (at least 0) at tt_1v62
    row off_current, met: 2.134197e-05 uA (at most 1) at tt_1v62
    row header_drop, met: 1.279336 mV (at most 10) at tt_1v62
    row pd_off, met: 0.06628911 V (at most 1.98) at tt_1v62
    row wake, met: 1.633057 ms (at most 3) at tt_1v62
    row wake_bias, met: 1.005125 (at least 0.95, at most 1.05) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.442
    stability tt_1v62: tia_crossover=8.5521e+05, tia_phase_margin_deg=82.584, tia_crossover_mhz=0.85521, boost_n_crossover=2.0011e+06, boost_n_phase_margin_deg=85.434, boost_n_loop_gain_db=38.049, boost_n_crossover_mhz=2.0011, boost_p_crossover=1.7704e+06, boost_p_phase_margin_deg=86.841, boost_p_loop_gain_db=34.602, boost_p_crossover_mhz=1.7704, sink_reference_f90=3.5077e+06, sink_reference_m90=0.37565, sink_reference_f90_mhz=3.5077, sink_reference_phase_margin_deg=82.044, beta_multiplier_f90=1.7559e+06, beta_multiplier_m90=0.38277, beta_multiplier_f90_mhz=1.7559, beta_multiplier_phase_margin_deg=81.75
    openloop tt_1v62: in_v=0.57221, in_margin_low=0.12221, in_margin_high=0.27779, mn1_vds_margin=0.17655, mn2_vds_margin=0.68427, mp1_vsd_margin=0.15677, mp2_vsd_margin=0.35265, x_margin=0.25265, gcn_margin=0.41205, gcn_floor_margin=0.66857, gcp_margin=0.42061, gcp_ceiling_margin=0.33857, booster_margin=0.33857, boost_n_tail_margin=0.20937, boost_p_tail_margin=0.38956, core_ua=5.5359, gain_db=84.09, gain_unboosted_db=72.076
    outdc tt_1v62 mismatch: out_v=0.56487..0.57258(sigma 0.00184), in_v=0.57149..0.57267(sigma 0.000274), isink_avg=2.9338e-07..3.003e-07(sigma 1.74e-09), sink_na=293.38..300.3(sigma 1.74)
    openloop tt_1v62 mismatch: in_v=0.57149..0.57267(sigma 0.000274), in_margin_low=0.12149..0.12267(sigma 0.000274), in_margin_high=0.27733..0.27851(sigma 0.000274), mn1_vds_margin=0.16755..0.18779(sigma 0.00458), mn2_vds_margin=0.6697..0.69302(sigma 0.0062), mp1_vsd_margin=0.14333..0.17405(sigma 0.0081), mp2_vsd_margin=0.33722..0.36893(sigma 0.00888), x_margin=0.23722..0.26893(sigma 0.00888), gcn_margin=0.40265..0.42146(sigma 0.00412), gcn_floor_margin=0.66006..0.68182(sigma 0.00544), gcp_margin=0.4088..0.43058(sigma 0.00489), gcp_ceiling_margin=0.31829..0.36533(sigma 0.0131), booster_margin=0.31829..0.36533(sigma 0.0131), boost_n_tail_margin=0.1941..0.21826(sigma 0.00484), boost_p_tail_margin=0.37807..0.40447(sigma 0.00654), core_ua=5.4575..5.6035(sigma 0.0369), gain_db=83.463..85.045(sigma 0.349), gain_unboosted_db=71.455..72.729(sigma 0.356)
    powerdown tt_1v62: iref_on=4.8706e-07, iref_design=5.0082e-07, design_error_pct=-2.748, out_on=0.56855, off_current=-2.1342e-11, header_drop_mv=1.2793, off_current_ua=2.1342e-05, pd_off_v=0.066289, vdda_off_v=0.06631, wake_ms=1.6331, wake_inrush_ua=46.484, wake_bias=1.0051

tt_1v98
-------

::

    row transimpedance, met: 119.986 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met: 18.2983 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met: 63.90034 deg (at least 55) at tt_1v98
    row open_loop_gain, met: 85.46937 dB (at least 75) at tt_1v98
    row output_dc, met: 0.7382138 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.72709 to 0.73821
    row boost_n_phase_margin, met: 86.49966 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met: 87.18357 deg (at least 45) at tt_1v98
    row transimpedance_tight, met: 119.986 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured: 65.11997 dB (no limit) at tt_1v98
    row x_headroom, met: 0.3383408 V (at least 0) at tt_1v98
    row in_headroom_low, met: 0.2840105 V (at least 0) at tt_1v98
    row in_headroom_high, met: 0.1159895 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met: 0.1284233 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met: 0.7308149 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met: 0.1159438 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met: 0.4383408 V (at least 0) at tt_1v98
    row gcn_headroom, met: 0.2831786 V (at least 0) at tt_1v98
    row gcp_headroom, met: 0.3174112 V (at least 0) at tt_1v98
    row booster_window, met: 0.2740706 V (at least 0.05) at tt_1v98 sample 9; 30 values from 0.27407 to 0.29258
    row boost_n_tail_headroom, met: 0.5011699 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met: 0.6177611 V (at least 0) at tt_1v98
    row off_current, met: 3.069129e-05 uA (at most 1) at tt_1v98
    row header_drop, met: 3.271756 mV (at most 10) at tt_1v98
    row pd_off, met: 0.0533255 V (at most 1.98) at tt_1v98
    row wake, met: 1.635074 ms (at most 3) at tt_1v98
    row wake_bias, met: 1.001882 (at least 0.95, at most 1.05) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.298
    stability tt_1v98: tia_crossover=4.154e+06, tia_phase_margin_deg=63.9, tia_crossover_mhz=4.154, boost_n_crossover=2.1893e+06, boost_n_phase_margin_deg=86.5, boost_n_loop_gain_db=37.685, boost_n_crossover_mhz=2.1893, boost_p_crossover=1.9288e+06, boost_p_phase_margin_deg=87.184, boost_p_loop_gain_db=35.104, boost_p_crossover_mhz=1.9288, sink_reference_f90=3.5214e+06, sink_reference_m90=0.37922, sink_reference_f90_mhz=3.5214, sink_reference_phase_margin_deg=81.897, beta_multiplier_f90=1.8398e+06, beta_multiplier_m90=0.38881, beta_multiplier_f90_mhz=1.8398, beta_multiplier_phase_margin_deg=81.497
    openloop tt_1v98: in_v=0.73401, in_margin_low=0.28401, in_margin_high=0.11599, mn1_vds_margin=0.12842, mn2_vds_margin=0.73081, mp1_vsd_margin=0.11594, mp2_vsd_margin=0.43834, x_margin=0.33834, gcn_margin=0.28318, gcn_floor_margin=0.86214, gcp_margin=0.31741, gcp_ceiling_margin=0.5626, booster_margin=0.28318, boost_n_tail_margin=0.50117, boost_p_tail_margin=0.61776, core_ua=63.085, gain_db=85.469, gain_unboosted_db=65.12
    outdc tt_1v98 mismatch: out_v=0.72914..0.73697(sigma 0.00185), in_v=0.73332..0.73449(sigma 0.000281), isink_avg=2.959e-07..3.0288e-07(sigma 1.76e-09), sink_na=295.9..302.88(sigma 1.76)
    openloop tt_1v98 mismatch: in_v=0.73332..0.73449(sigma 0.000281), in_margin_low=0.28332..0.28449(sigma 0.000281), in_margin_high=0.11551..0.11668(sigma 0.000281), mn1_vds_margin=0.12011..0.13955(sigma 0.00448), mn2_vds_margin=0.71586..0.73911(sigma 0.00623), mp1_vsd_margin=0.10213..0.1311(sigma 0.00762), mp2_vsd_margin=0.42477..0.45478(sigma 0.00862), x_margin=0.32477..0.35478(sigma 0.00862), gcn_margin=0.27407..0.29258(sigma 0.00401), gcn_floor_margin=0.85352..0.87512(sigma 0.00528), gcp_margin=0.30673..0.32655(sigma 0.00453), gcp_ceiling_margin=0.54278..0.58944(sigma 0.0124), booster_margin=0.27407..0.29258(sigma 0.00401), boost_n_tail_margin=0.48665..0.50929(sigma 0.00468), boost_p_tail_margin=0.60809..0.63313(sigma 0.00631), core_ua=62.601..63.479(sigma 0.205), gain_db=84.912..86.323(sigma 0.328), gain_unboosted_db=64.021..66.206(sigma 0.59)
    powerdown tt_1v98: iref_on=5.0396e-07, iref_design=5.0082e-07, design_error_pct=0.62634, out_on=0.73289, off_current=-3.0691e-11, header_drop_mv=3.2718, off_current_ua=3.0691e-05, pd_off_v=0.053325, vdda_off_v=0.058607, wake_ms=1.6351, wake_inrush_ua=116.46, wake_bias=1.0019

fs_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.889 dBohm (at least 117.5, at most 122.5) at fs_hot_1v98_low_rc
    row bandwidth, met: 23.3741 kHz (at least 12, at most 30) at fs_hot_1v98_low_rc
    row phase_margin, met: 64.75695 deg (at least 55) at fs_hot_1v98_low_rc
    row open_loop_gain, met: 83.6358 dB (at least 75) at fs_hot_1v98_low_rc
    row output_dc, met: 0.836635 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.82639 to 0.83663
    row boost_n_phase_margin, met: 86.6324 deg (at least 45) at fs_hot_1v98_low_rc
    row boost_p_phase_margin, met: 86.43204 deg (at least 45) at fs_hot_1v98_low_rc
    row transimpedance_tight, met: 118.889 dBohm (at least 118.5, at most 121.5) at fs_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 61.60296 dB (no limit) at fs_hot_1v98_low_rc
    row x_headroom, met: 0.1186989 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_low, met: 0.3429932 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_high, met: 0.05700682 V (at least 0) at fs_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.1031348 V (at least 0) at fs_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.743096 V (at least 0) at fs_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1259063 V (at least 0) at fs_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.2186989 V (at least 0) at fs_hot_1v98_low_rc
    row gcn_headroom, met: 0.09811721 V (at least 0) at fs_hot_1v98_low_rc
    row gcp_headroom, met: 0.4948086 V (at least 0) at fs_hot_1v98_low_rc
    row booster_window, met: 0.08968272 V (at least 0.05) at fs_hot_1v98_low_rc sample 9; 30 values from 0.089683 to 0.10696
    row boost_n_tail_headroom, met: 0.5800987 V (at least 0) at fs_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.5239005 V (at least 0) at fs_hot_1v98_low_rc
    row off_current, met: 9.464185e-05 uA (at most 1) at fs_hot_1v98_low_rc
    row header_drop, met: 4.621227 mV (at most 10) at fs_hot_1v98_low_rc
    row pd_off, met: 0.06919468 V (at most 1.98) at fs_hot_1v98_low_rc
    row wake, met: 1.42994 ms (at most 3) at fs_hot_1v98_low_rc
    row wake_bias, met: 0.9999984 (at least 0.95, at most 1.05) at fs_hot_1v98_low_rc
    
    ac fs_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.374
    stability fs_hot_1v98_low_rc: tia_crossover=4.8546e+06, tia_phase_margin_deg=64.757, tia_crossover_mhz=4.8546, boost_n_crossover=2.8704e+06, boost_n_phase_margin_deg=86.632, boost_n_loop_gain_db=31.33, boost_n_crossover_mhz=2.8704, boost_p_crossover=2.1807e+06, boost_p_phase_margin_deg=86.432, boost_p_loop_gain_db=35.147, boost_p_crossover_mhz=2.1807, sink_reference_f90=3.7054e+06, sink_reference_m90=0.39291, sink_reference_f90_mhz=3.7054, sink_reference_phase_margin_deg=81.323, beta_multiplier_f90=2.081e+06, beta_multiplier_m90=0.39447, beta_multiplier_f90_mhz=2.081, beta_multiplier_phase_margin_deg=81.257
    openloop fs_hot_1v98_low_rc: in_v=0.79299, in_margin_low=0.34299, in_margin_high=0.057007, mn1_vds_margin=0.10313, mn2_vds_margin=0.7431, mp1_vsd_margin=0.12591, mp2_vsd_margin=0.2187, x_margin=0.1187, gcn_margin=0.098117, gcn_floor_margin=0.93082, gcp_margin=0.49481, gcp_ceiling_margin=0.38068, booster_margin=0.098117, boost_n_tail_margin=0.5801, boost_p_tail_margin=0.5239, core_ua=93.119, gain_db=83.636, gain_unboosted_db=61.603
    outdc fs_hot_1v98_low_rc mismatch: out_v=0.82798..0.83513(sigma 0.00171), in_v=0.79229..0.79348(sigma 0.00029), isink_avg=3.4057e-07..3.4777e-07(sigma 1.82e-09), sink_na=340.57..347.77(sigma 1.82)
    openloop fs_hot_1v98_low_rc mismatch: in_v=0.79229..0.79348(sigma 0.00029), in_margin_low=0.34229..0.34348(sigma 0.00029), in_margin_high=0.056522..0.057715(sigma 0.00029), mn1_vds_margin=0.094915..0.11424(sigma 0.00446), mn2_vds_margin=0.728..0.75154(sigma 0.00623), mp1_vsd_margin=0.11291..0.13953(sigma 0.00703), mp2_vsd_margin=0.2058..0.23544(sigma 0.00835), x_margin=0.1058..0.13544(sigma 0.00835), gcn_margin=0.089683..0.10696(sigma 0.00379), gcn_floor_margin=0.92174..0.9438(sigma 0.0053), gcp_margin=0.48455..0.5041(sigma 0.00433), gcp_ceiling_margin=0.36078..0.40891(sigma 0.0122), booster_margin=0.089683..0.10696(sigma 0.00379), boost_n_tail_margin=0.56606..0.58801(sigma 0.00456), boost_p_tail_margin=0.51473..0.53884(sigma 0.00612), core_ua=92.569..93.56(sigma 0.225), gain_db=83.215..84.332(sigma 0.273), gain_unboosted_db=60.801..62.371(sigma 0.431)
    powerdown fs_hot_1v98_low_rc: iref_on=6.8019e-07, iref_design=6.7842e-07, design_error_pct=0.26066, out_on=0.83169, off_current=-9.4642e-11, header_drop_mv=4.6212, off_current_ua=9.4642e-05, pd_off_v=0.069195, vdda_off_v=0.068069, wake_ms=1.4299, wake_inrush_ua=123.73, wake_bias=1

sf_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.889 dBohm (at least 117.5, at most 122.5) at sf_hot_1v98_low_rc
    row bandwidth, met: 23.3749 kHz (at least 12, at most 30) at sf_hot_1v98_low_rc
    row phase_margin, met: 65.18317 deg (at least 55) at sf_hot_1v98_low_rc
    row open_loop_gain, met: 83.06593 dB (at least 75) at sf_hot_1v98_low_rc
    row output_dc, met: 0.7389801 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.72875 to 0.73898
    row boost_n_phase_margin, met: 85.87455 deg (at least 45) at sf_hot_1v98_low_rc
    row boost_p_phase_margin, met: 87.37864 deg (at least 45) at sf_hot_1v98_low_rc
    row transimpedance_tight, met: 118.889 dBohm (at least 118.5, at most 121.5) at sf_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 63.95891 dB (no limit) at sf_hot_1v98_low_rc
    row x_headroom, met: 0.3203402 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_low, met: 0.275803 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_high, met: 0.124197 V (at least 0) at sf_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.1085359 V (at least 0) at sf_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.5856324 V (at least 0) at sf_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1309841 V (at least 0) at sf_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.4203402 V (at least 0) at sf_hot_1v98_low_rc
    row gcn_headroom, met: 0.2604149 V (at least 0) at sf_hot_1v98_low_rc
    row gcp_headroom, met: 0.1606693 V (at least 0) at sf_hot_1v98_low_rc
    row booster_window, met: 0.1496606 V (at least 0.05) at sf_hot_1v98_low_rc sample 1; 30 values from 0.14966 to 0.16994
    row boost_n_tail_headroom, met: 0.4912959 V (at least 0) at sf_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.5911098 V (at least 0) at sf_hot_1v98_low_rc
    row off_current, met: 3.528758e-05 uA (at most 1) at sf_hot_1v98_low_rc
    row header_drop, met: 4.729405 mV (at most 10) at sf_hot_1v98_low_rc
    row pd_off, met: 0.06456793 V (at most 1.98) at sf_hot_1v98_low_rc
    row wake, met: 1.360038 ms (at most 3) at sf_hot_1v98_low_rc
    row wake_bias, met: 0.9985646 (at least 0.95, at most 1.05) at sf_hot_1v98_low_rc
    
    ac sf_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.375
    stability sf_hot_1v98_low_rc: tia_crossover=4.6514e+06, tia_phase_margin_deg=65.183, tia_crossover_mhz=4.6514, boost_n_crossover=3.0223e+06, boost_n_phase_margin_deg=85.875, boost_n_loop_gain_db=37.255, boost_n_crossover_mhz=3.0223, boost_p_crossover=2.2982e+06, boost_p_phase_margin_deg=87.379, boost_p_loop_gain_db=31.956, boost_p_crossover_mhz=2.2982, sink_reference_f90=3.3925e+06, sink_reference_m90=0.39014, sink_reference_f90_mhz=3.3925, sink_reference_phase_margin_deg=81.441, beta_multiplier_f90=2.1156e+06, beta_multiplier_m90=0.39035, beta_multiplier_f90_mhz=2.1156, beta_multiplier_phase_margin_deg=81.431
    openloop sf_hot_1v98_low_rc: in_v=0.7258, in_margin_low=0.2758, in_margin_high=0.1242, mn1_vds_margin=0.10854, mn2_vds_margin=0.58563, mp1_vsd_margin=0.13098, mp2_vsd_margin=0.42034, x_margin=0.32034, gcn_margin=0.26041, gcn_floor_margin=0.85735, gcp_margin=0.16067, gcp_ceiling_margin=0.67774, booster_margin=0.16067, boost_n_tail_margin=0.4913, boost_p_tail_margin=0.59111, core_ua=84.182, gain_db=83.066, gain_unboosted_db=63.959
    outdc sf_hot_1v98_low_rc mismatch: out_v=0.73057..0.73778(sigma 0.0017), in_v=0.72511..0.72629(sigma 0.000288), isink_avg=3.0627e-07..3.1349e-07(sigma 1.82e-09), sink_na=306.27..313.49(sigma 1.82)
    openloop sf_hot_1v98_low_rc mismatch: in_v=0.72511..0.72629(sigma 0.000288), in_margin_low=0.27511..0.27629(sigma 0.000288), in_margin_high=0.12371..0.12489(sigma 0.000288), mn1_vds_margin=0.10027..0.11975(sigma 0.0045), mn2_vds_margin=0.57073..0.5939(sigma 0.00622), mp1_vsd_margin=0.11623..0.14706(sigma 0.00812), mp2_vsd_margin=0.40552..0.43763(sigma 0.00908), x_margin=0.30552..0.33763(sigma 0.00908), gcn_margin=0.25208..0.26914(sigma 0.00376), gcn_floor_margin=0.8483..0.87043(sigma 0.00533), gcp_margin=0.14966..0.16994(sigma 0.00462), gcp_ceiling_margin=0.65732..0.70542(sigma 0.0131), booster_margin=0.14966..0.16994(sigma 0.00462), boost_n_tail_margin=0.47723..0.49918(sigma 0.00457), boost_p_tail_margin=0.58148..0.60703(sigma 0.00654), core_ua=83.66..84.603(sigma 0.214), gain_db=82.587..83.813(sigma 0.274), gain_unboosted_db=63.058..64.824(sigma 0.477)
    powerdown sf_hot_1v98_low_rc: iref_on=6.79e-07, iref_design=6.7842e-07, design_error_pct=0.085786, out_on=0.73409, off_current=-3.5288e-11, header_drop_mv=4.7294, off_current_ua=3.5288e-05, pd_off_v=0.064568, vdda_off_v=0.063965, wake_ms=1.36, wake_inrush_ua=117.74, wake_bias=0.99856

ss_cold_low_rc, 100 kohm
------------------------

::

    row transimpedance_100k, met: 98.1344 dBohm (at least 97.5, at most 102.5) at ss_cold_low_rc grange=1.0
    row bandwidth_100k, met: 188.418 kHz (at least 100, at most 300) at ss_cold_low_rc grange=1.0
    row phase_margin_100k, met: 69.68821 deg (at least 55) at ss_cold_low_rc grange=1.0
    row output_dc_100k, met: 0.5593054 V (at least 0.45, at most 0.85) at ss_cold_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.55931 to 0.56149
    
    ac ss_cold_low_rc grange=1.0: transimpedance_db=98.134, bandwidth_khz=188.42
    stability ss_cold_low_rc grange=1.0: tia_crossover=1.8411e+05, tia_phase_margin_deg=69.688, tia_crossover_mhz=0.18411, boost_n_crossover=2.446e+06, boost_n_phase_margin_deg=82.024, boost_n_loop_gain_db=39.095, boost_n_crossover_mhz=2.446, boost_p_crossover=2.0639e+06, boost_p_phase_margin_deg=82.852, boost_p_loop_gain_db=34.436, boost_p_crossover_mhz=2.0639, sink_reference_f90=5.5053e+06, sink_reference_m90=0.35351, sink_reference_f90_mhz=5.5053, sink_reference_phase_margin_deg=82.93, beta_multiplier_f90=2.0439e+06, beta_multiplier_m90=0.37175, beta_multiplier_f90_mhz=2.0439, beta_multiplier_phase_margin_deg=82.204
    outdc ss_cold_low_rc grange=1.0 mismatch: out_v=0.55952..0.56104(sigma 0.000364), in_v=0.55099..0.55213(sigma 0.000266), isink_avg=4.0453e-07..4.1455e-07(sigma 2.48e-09), sink_na=404.53..414.55(sigma 2.48)

ff_hot_1v62, 100 kohm
---------------------

::

    row transimpedance_100k, met: 99.2544 dBohm (at least 97.5, at most 102.5) at ff_hot_1v62 grange=1.0
    row bandwidth_100k, met: 237.421 kHz (at least 100, at most 300) at ff_hot_1v62 grange=1.0
    row phase_margin_100k, met: 74.2389 deg (at least 55) at ff_hot_1v62 grange=1.0
    row output_dc_100k, met: 0.5915924 V (at least 0.45, at most 0.85) at ff_hot_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.59159 to 0.59371
    
    ac ff_hot_1v62 grange=1.0: transimpedance_db=99.254, bandwidth_khz=237.42
    stability ff_hot_1v62 grange=1.0: tia_crossover=2.0065e+06, tia_phase_margin_deg=74.239, tia_crossover_mhz=2.0065, boost_n_crossover=2.6571e+06, boost_n_phase_margin_deg=85.652, boost_n_loop_gain_db=37.16, boost_n_crossover_mhz=2.6571, boost_p_crossover=2.1621e+06, boost_p_phase_margin_deg=86.845, boost_p_loop_gain_db=32.1, boost_p_crossover_mhz=2.1621, sink_reference_f90=3.379e+06, sink_reference_m90=0.39023, sink_reference_f90_mhz=3.379, sink_reference_phase_margin_deg=81.437, beta_multiplier_f90=1.9709e+06, beta_multiplier_m90=0.38971, beta_multiplier_f90_mhz=1.9709, beta_multiplier_phase_margin_deg=81.459
    outdc ff_hot_1v62 grange=1.0 mismatch: out_v=0.59181..0.59328(sigma 0.000352), in_v=0.59166..0.59285(sigma 0.000278), isink_avg=3.0066e-07..3.0732e-07(sigma 1.69e-09), sink_na=300.66..307.32(sigma 1.69)

ff_cold_1v62, 100 kohm
----------------------

::

    row transimpedance_100k, met: 98.7178 dBohm (at least 97.5, at most 102.5) at ff_cold_1v62 grange=1.0
    row bandwidth_100k, met: 235.615 kHz (at least 100, at most 300) at ff_cold_1v62 grange=1.0
    row phase_margin_100k, met: 71.18059 deg (at least 55) at ff_cold_1v62 grange=1.0
    row output_dc_100k, met: 0.5488699 V (at least 0.45, at most 0.85) at ff_cold_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.54887 to 0.55103
    
    ac ff_cold_1v62 grange=1.0: transimpedance_db=98.718, bandwidth_khz=235.62
    stability ff_cold_1v62 grange=1.0: tia_crossover=2.9645e+05, tia_phase_margin_deg=71.181, tia_crossover_mhz=0.29645, boost_n_crossover=2.2861e+06, boost_n_phase_margin_deg=83.802, boost_n_loop_gain_db=38.806, boost_n_crossover_mhz=2.2861, boost_p_crossover=2.2367e+06, boost_p_phase_margin_deg=84.406, boost_p_loop_gain_db=34.48, boost_p_crossover_mhz=2.2367, sink_reference_f90=5.0264e+06, sink_reference_m90=0.41753, sink_reference_f90_mhz=5.0264, sink_reference_phase_margin_deg=80.251, beta_multiplier_f90=1.9758e+06, beta_multiplier_m90=0.36723, beta_multiplier_f90_mhz=1.9758, beta_multiplier_phase_margin_deg=82.386
    outdc ff_cold_1v62 grange=1.0 mismatch: out_v=0.54909..0.55056(sigma 0.00036), in_v=0.54377..0.54494(sigma 0.00027), isink_avg=3.6048e-07..3.6899e-07(sigma 2.14e-09), sink_na=360.48..368.99(sigma 2.14)

ss_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.6696 dBohm (at least 97.5, at most 102.5) at ss_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 246.028 kHz (at least 100, at most 300) at ss_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 65.14546 deg (at least 55) at ss_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.7667831 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.7646 to 0.76678
    
    ac ss_hot_1v98_low_rc grange=1.0: transimpedance_db=98.67, bandwidth_khz=246.03
    stability ss_hot_1v98_low_rc grange=1.0: tia_crossover=4.5496e+06, tia_phase_margin_deg=65.145, tia_crossover_mhz=4.5496, boost_n_crossover=3.0662e+06, boost_n_phase_margin_deg=85.871, boost_n_loop_gain_db=35.899, boost_n_crossover_mhz=3.0662, boost_p_crossover=2.1656e+06, boost_p_phase_margin_deg=87.107, boost_p_loop_gain_db=33.783, boost_p_crossover_mhz=2.1656, sink_reference_f90=3.7085e+06, sink_reference_m90=0.38999, sink_reference_f90_mhz=3.7085, sink_reference_phase_margin_deg=81.447, beta_multiplier_f90=2.1317e+06, beta_multiplier_m90=0.39535, beta_multiplier_f90_mhz=2.1317, beta_multiplier_phase_margin_deg=81.219
    outdc ss_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.7648..0.76633(sigma 0.000364), in_v=0.76097..0.76215(sigma 0.000288), isink_avg=3.443e-07..3.5206e-07(sigma 1.95e-09), sink_na=344.3..352.06(sigma 1.95)

tt_1v62, 100 kohm
-----------------

::

    row transimpedance_100k, met: 100.058 dBohm (at least 97.5, at most 102.5) at tt_1v62 grange=1.0
    row bandwidth_100k, met: 199.545 kHz (at least 100, at most 300) at tt_1v62 grange=1.0
    row phase_margin_100k, met: 77.65545 deg (at least 55) at tt_1v62 grange=1.0
    row output_dc_100k, met: 0.5706719 V (at least 0.45, at most 0.85) at tt_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.57067 to 0.57286
    
    ac tt_1v62 grange=1.0: transimpedance_db=100.06, bandwidth_khz=199.54
    stability tt_1v62 grange=1.0: tia_crossover=8.6117e+05, tia_phase_margin_deg=77.655, tia_crossover_mhz=0.86117, boost_n_crossover=2.0012e+06, boost_n_phase_margin_deg=85.414, boost_n_loop_gain_db=38.049, boost_n_crossover_mhz=2.0012, boost_p_crossover=1.7699e+06, boost_p_phase_margin_deg=86.827, boost_p_loop_gain_db=34.599, boost_p_crossover_mhz=1.7699, sink_reference_f90=3.5076e+06, sink_reference_m90=0.37565, sink_reference_f90_mhz=3.5076, sink_reference_phase_margin_deg=82.044, beta_multiplier_f90=1.7552e+06, beta_multiplier_m90=0.38284, beta_multiplier_f90_mhz=1.7552, beta_multiplier_phase_margin_deg=81.747
    outdc tt_1v62 grange=1.0 mismatch: out_v=0.57092..0.5724(sigma 0.000365), in_v=0.57149..0.57267(sigma 0.000274), isink_avg=2.9338e-07..3.003e-07(sigma 1.74e-09), sink_na=293.38..300.3(sigma 1.74)

tt_1v98, 100 kohm
-----------------

::

    row transimpedance_100k, met: 100.057 dBohm (at least 97.5, at most 102.5) at tt_1v98 grange=1.0
    row bandwidth_100k, met: 185.191 kHz (at least 100, at most 300) at tt_1v98 grange=1.0
    row phase_margin_100k, met: 62.94943 deg (at least 55) at tt_1v98 grange=1.0
    row output_dc_100k, met: 0.734933 V (at least 0.45, at most 0.85) at tt_1v98 grange=1.0, 3sigma of 30 samples; 2 values from 0.73271 to 0.73493
    
    ac tt_1v98 grange=1.0: transimpedance_db=100.06, bandwidth_khz=185.19
    stability tt_1v98 grange=1.0: tia_crossover=4.134e+06, tia_phase_margin_deg=62.949, tia_crossover_mhz=4.134, boost_n_crossover=2.1899e+06, boost_n_phase_margin_deg=86.485, boost_n_loop_gain_db=37.685, boost_n_crossover_mhz=2.1899, boost_p_crossover=1.9289e+06, boost_p_phase_margin_deg=87.176, boost_p_loop_gain_db=35.103, boost_p_crossover_mhz=1.9289, sink_reference_f90=3.5214e+06, sink_reference_m90=0.37922, sink_reference_f90_mhz=3.5214, sink_reference_phase_margin_deg=81.897, beta_multiplier_f90=1.8395e+06, beta_multiplier_m90=0.38902, beta_multiplier_f90_mhz=1.8395, beta_multiplier_phase_margin_deg=81.488
    outdc tt_1v98 grange=1.0 mismatch: out_v=0.73293..0.73448(sigma 0.000371), in_v=0.73332..0.73449(sigma 0.000281), isink_avg=2.959e-07..3.0288e-07(sigma 1.76e-09), sink_na=295.9..302.88(sigma 1.76)

fs_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.9574 dBohm (at least 97.5, at most 102.5) at fs_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 237.234 kHz (at least 100, at most 300) at fs_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 63.55985 deg (at least 55) at fs_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.7979055 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.79573 to 0.79791
    
    ac fs_hot_1v98_low_rc grange=1.0: transimpedance_db=98.957, bandwidth_khz=237.23
    stability fs_hot_1v98_low_rc grange=1.0: tia_crossover=4.8266e+06, tia_phase_margin_deg=63.56, tia_crossover_mhz=4.8266, boost_n_crossover=2.8706e+06, boost_n_phase_margin_deg=86.612, boost_n_loop_gain_db=31.296, boost_n_crossover_mhz=2.8706, boost_p_crossover=2.1949e+06, boost_p_phase_margin_deg=86.388, boost_p_loop_gain_db=35.174, boost_p_crossover_mhz=2.1949, sink_reference_f90=3.7054e+06, sink_reference_m90=0.39291, sink_reference_f90_mhz=3.7054, sink_reference_phase_margin_deg=81.323, beta_multiplier_f90=2.0807e+06, beta_multiplier_m90=0.39471, beta_multiplier_f90_mhz=2.0807, beta_multiplier_phase_margin_deg=81.246
    outdc fs_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.79593..0.79747(sigma 0.000363), in_v=0.79229..0.79348(sigma 0.00029), isink_avg=3.4057e-07..3.4777e-07(sigma 1.82e-09), sink_na=340.57..347.77(sigma 1.82)

sf_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.9558 dBohm (at least 97.5, at most 102.5) at sf_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 237.543 kHz (at least 100, at most 300) at sf_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 64.01514 deg (at least 55) at sf_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.7276522 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.72547 to 0.72765
    
    ac sf_hot_1v98_low_rc grange=1.0: transimpedance_db=98.956, bandwidth_khz=237.54
    stability sf_hot_1v98_low_rc grange=1.0: tia_crossover=4.6254e+06, tia_phase_margin_deg=64.015, tia_crossover_mhz=4.6254, boost_n_crossover=3.023e+06, boost_n_phase_margin_deg=85.848, boost_n_loop_gain_db=37.254, boost_n_crossover_mhz=3.023, boost_p_crossover=2.3003e+06, boost_p_phase_margin_deg=87.361, boost_p_loop_gain_db=31.985, boost_p_crossover_mhz=2.3003, sink_reference_f90=3.3925e+06, sink_reference_m90=0.39014, sink_reference_f90_mhz=3.3925, sink_reference_phase_margin_deg=81.441, beta_multiplier_f90=2.1152e+06, beta_multiplier_m90=0.39062, beta_multiplier_f90_mhz=2.1152, beta_multiplier_phase_margin_deg=81.42
    outdc sf_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.7257..0.7272(sigma 0.000364), in_v=0.72511..0.72629(sigma 0.000288), isink_avg=3.0627e-07..3.1349e-07(sigma 1.82e-09), sink_na=306.27..313.49(sigma 1.82)

tt
--

::

    row open_loop_gain, met: 85.19092 dB (at least 75) at tt
    row open_loop_gain_unboosted, measured: 69.27846 dB (no limit) at tt
    row x_headroom, met: 0.3078343 V (at least 0) at tt
    row in_headroom_low, met: 0.2026098 V (at least 0) at tt
    row in_headroom_high, met: 0.1973902 V (at least 0) at tt
    row mn1_vds_headroom, met: 0.1540147 V (at least 0) at tt
    row mn2_vds_headroom, met: 0.7172899 V (at least 0) at tt
    row mp1_vsd_headroom, met: 0.1366795 V (at least 0) at tt
    row mp2_vsd_headroom, met: 0.4078343 V (at least 0) at tt
    row gcn_headroom, met: 0.3437449 V (at least 0) at tt
    row gcp_headroom, met: 0.3655721 V (at least 0) at tt
    row booster_window, met: 0.3344956 V (at least 0.05) at tt sample 9; 30 values from 0.3345 to 0.35315
    row boost_n_tail_headroom, met: 0.3612107 V (at least 0) at tt
    row boost_p_tail_headroom, met: 0.510425 V (at least 0) at tt
    
    openloop tt: in_v=0.65261, in_margin_low=0.20261, in_margin_high=0.19739, mn1_vds_margin=0.15401, mn2_vds_margin=0.71729, mp1_vsd_margin=0.13668, mp2_vsd_margin=0.40783, x_margin=0.30783, gcn_margin=0.34374, gcn_floor_margin=0.76362, gcp_margin=0.36557, gcp_ceiling_margin=0.44732, booster_margin=0.34374, boost_n_tail_margin=0.36121, boost_p_tail_margin=0.51042, core_ua=23.306, gain_db=85.191, gain_unboosted_db=69.278
    openloop tt mismatch: in_v=0.6519..0.65308(sigma 0.000277), in_margin_low=0.2019..0.20308(sigma 0.000277), in_margin_high=0.19692..0.1981(sigma 0.000277), mn1_vds_margin=0.14534..0.16519(sigma 0.00453), mn2_vds_margin=0.70267..0.7258(sigma 0.00621), mp1_vsd_margin=0.12298..0.15287(sigma 0.00783), mp2_vsd_margin=0.39337..0.42381(sigma 0.00871), x_margin=0.29337..0.32381(sigma 0.00871), gcn_margin=0.3345..0.35315(sigma 0.00406), gcn_floor_margin=0.75519..0.77675(sigma 0.00536), gcp_margin=0.35433..0.37516(sigma 0.0047), gcp_ceiling_margin=0.42724..0.47414(sigma 0.0127), booster_margin=0.3345..0.35315(sigma 0.00406), boost_n_tail_margin=0.34629..0.36974(sigma 0.00476), boost_p_tail_margin=0.49985..0.52559(sigma 0.0064), core_ua=23.057..23.516(sigma 0.113), gain_db=84.595..86.102(sigma 0.337), gain_unboosted_db=68.386..70.195(sigma 0.489)

ss_cold
-------

::

    row open_loop_gain, met: 84.71266 dB (at least 75) at ss_cold
    row open_loop_gain_unboosted, measured: 73.90162 dB (no limit) at ss_cold
    row x_headroom, met: 0.265319 V (at least 0) at ss_cold
    row in_headroom_low, met: 0.1018257 V (at least 0) at ss_cold
    row in_headroom_high, met: 0.2981743 V (at least 0) at ss_cold
    row mn1_vds_headroom, met: 0.1724494 V (at least 0) at ss_cold
    row mn2_vds_headroom, met: 0.7994867 V (at least 0) at ss_cold
    row mp1_vsd_headroom, met: 0.1417946 V (at least 0) at ss_cold
    row mp2_vsd_headroom, met: 0.365319 V (at least 0) at ss_cold
    row gcn_headroom, met: 0.5574636 V (at least 0) at ss_cold
    row gcp_headroom, met: 0.3425741 V (at least 0) at ss_cold
    row booster_window, met: 0.3297664 V (at least 0.05) at ss_cold sample 1; 30 values from 0.32977 to 0.35261
    row boost_n_tail_headroom, met: 0.1329422 V (at least 0) at ss_cold
    row boost_p_tail_headroom, met: 0.4004345 V (at least 0) at ss_cold
    
    openloop ss_cold: in_v=0.55183, in_margin_low=0.10183, in_margin_high=0.29817, mn1_vds_margin=0.17245, mn2_vds_margin=0.79949, mp1_vsd_margin=0.14179, mp2_vsd_margin=0.36532, x_margin=0.26532, gcn_margin=0.55746, gcn_floor_margin=0.63288, gcp_margin=0.34257, gcp_ceiling_margin=0.48066, booster_margin=0.34257, boost_n_tail_margin=0.13294, boost_p_tail_margin=0.40043, core_ua=0.57372, gain_db=84.713, gain_unboosted_db=73.902
    openloop ss_cold mismatch: in_v=0.55113..0.55226(sigma 0.000265), in_margin_low=0.10113..0.10226(sigma 0.000265), in_margin_high=0.29774..0.29887(sigma 0.000265), mn1_vds_margin=0.1638..0.18312(sigma 0.00444), mn2_vds_margin=0.78517..0.80912(sigma 0.00627), mp1_vsd_margin=0.12649..0.16137(sigma 0.00898), mp2_vsd_margin=0.34841..0.38307(sigma 0.00966), x_margin=0.24841..0.28307(sigma 0.00966), gcn_margin=0.54769..0.56734(sigma 0.00428), gcn_floor_margin=0.62448..0.64553(sigma 0.0053), gcp_margin=0.32977..0.35261(sigma 0.00533), gcp_ceiling_margin=0.4601..0.50895(sigma 0.0137), booster_margin=0.32977..0.35261(sigma 0.00533), boost_n_tail_margin=0.11717..0.1418(sigma 0.00493), boost_p_tail_margin=0.38753..0.41617(sigma 0.00708), core_ua=0.56244..0.58341(sigma 0.00538), gain_db=83.879..85.906(sigma 0.447), gain_unboosted_db=73.2..74.623(sigma 0.407)

ss_hot
------

::

    row open_loop_gain, met: 84.09707 dB (at least 75) at ss_hot
    row open_loop_gain_unboosted, measured: 70.69355 dB (no limit) at ss_hot
    row x_headroom, met: 0.2417533 V (at least 0) at ss_hot
    row in_headroom_low, met: 0.1483356 V (at least 0) at ss_hot
    row in_headroom_high, met: 0.2516644 V (at least 0) at ss_hot
    row mn1_vds_headroom, met: 0.1647119 V (at least 0) at ss_hot
    row mn2_vds_headroom, met: 0.5816894 V (at least 0) at ss_hot
    row mp1_vsd_headroom, met: 0.1654864 V (at least 0) at ss_hot
    row mp2_vsd_headroom, met: 0.3417533 V (at least 0) at ss_hot
    row gcn_headroom, met: 0.2873539 V (at least 0) at ss_hot
    row gcp_headroom, met: 0.3457593 V (at least 0) at ss_hot
    row booster_window, met: 0.2780452 V (at least 0.05) at ss_hot sample 9; 30 values from 0.27805 to 0.2967
    row boost_n_tail_headroom, met: 0.2648755 V (at least 0) at ss_hot
    row boost_p_tail_headroom, met: 0.3481038 V (at least 0) at ss_hot
    
    openloop ss_hot: in_v=0.59834, in_margin_low=0.14834, in_margin_high=0.25166, mn1_vds_margin=0.16471, mn2_vds_margin=0.58169, mp1_vsd_margin=0.16549, mp2_vsd_margin=0.34175, x_margin=0.24175, gcn_margin=0.28735, gcn_floor_margin=0.71077, gcp_margin=0.34576, gcp_ceiling_margin=0.41183, booster_margin=0.28735, boost_n_tail_margin=0.26488, boost_p_tail_margin=0.3481, core_ua=12.695, gain_db=84.097, gain_unboosted_db=70.694
    openloop ss_hot mismatch: in_v=0.59762..0.59881(sigma 0.000277), in_margin_low=0.14762..0.14881(sigma 0.000277), in_margin_high=0.25119..0.25238(sigma 0.000277), mn1_vds_margin=0.15568..0.17611(sigma 0.00462), mn2_vds_margin=0.56682..0.59034(sigma 0.00625), mp1_vsd_margin=0.15127..0.18267(sigma 0.00824), mp2_vsd_margin=0.32642..0.35809(sigma 0.00907), x_margin=0.22642..0.25809(sigma 0.00907), gcn_margin=0.27805..0.2967(sigma 0.00408), gcn_floor_margin=0.7022..0.72421(sigma 0.00548), gcp_margin=0.33392..0.35579(sigma 0.00492), gcp_ceiling_margin=0.39127..0.43863(sigma 0.0132), booster_margin=0.27805..0.2967(sigma 0.00408), boost_n_tail_margin=0.24986..0.27368(sigma 0.0048), boost_p_tail_margin=0.33746..0.36311(sigma 0.0064), core_ua=12.556..12.813(sigma 0.0639), gain_db=83.553..84.933(sigma 0.304), gain_unboosted_db=70.068..71.335(sigma 0.346)

ff_cold
-------

::

    row open_loop_gain, met: 85.53284 dB (at least 75) at ff_cold
    row open_loop_gain_unboosted, measured: 65.53864 dB (no limit) at ff_cold
    row x_headroom, met: 0.3812369 V (at least 0) at ff_cold
    row in_headroom_low, met: 0.2562544 V (at least 0) at ff_cold
    row in_headroom_high, met: 0.1437456 V (at least 0) at ff_cold
    row mn1_vds_headroom, met: 0.1527098 V (at least 0) at ff_cold
    row mn2_vds_headroom, met: 0.873047 V (at least 0) at ff_cold
    row mp1_vsd_headroom, met: 0.09318137 V (at least 0) at ff_cold
    row mp2_vsd_headroom, met: 0.4812369 V (at least 0) at ff_cold
    row gcn_headroom, met: 0.4169416 V (at least 0) at ff_cold
    row gcp_headroom, met: 0.3826857 V (at least 0) at ff_cold
    row booster_window, met: 0.3722179 V (at least 0.05) at ff_cold sample 1; 30 values from 0.37222 to 0.39163
    row boost_n_tail_headroom, met: 0.4423718 V (at least 0) at ff_cold
    row boost_p_tail_headroom, met: 0.6845336 V (at least 0) at ff_cold
    
    openloop ff_cold: in_v=0.70625, in_margin_low=0.25625, in_margin_high=0.14375, mn1_vds_margin=0.15271, mn2_vds_margin=0.87305, mp1_vsd_margin=0.093181, mp2_vsd_margin=0.48124, x_margin=0.38124, gcn_margin=0.41694, gcn_floor_margin=0.81926, gcp_margin=0.38269, gcp_ceiling_margin=0.4834, booster_margin=0.38269, boost_n_tail_margin=0.44237, boost_p_tail_margin=0.68453, core_ua=39.911, gain_db=85.533, gain_unboosted_db=65.539
    openloop ff_cold mismatch: in_v=0.70557..0.70673(sigma 0.000277), in_margin_low=0.25557..0.25673(sigma 0.000277), in_margin_high=0.14327..0.14443(sigma 0.000277), mn1_vds_margin=0.14469..0.16322(sigma 0.00432), mn2_vds_margin=0.85827..0.88132(sigma 0.00614), mp1_vsd_margin=0.079971..0.10784(sigma 0.00733), mp2_vsd_margin=0.46842..0.49698(sigma 0.00835), x_margin=0.36842..0.39698(sigma 0.00835), gcn_margin=0.40793..0.42637(sigma 0.00401), gcn_floor_margin=0.81115..0.83155(sigma 0.00512), gcp_margin=0.37222..0.39163(sigma 0.00452), gcp_ceiling_margin=0.46373..0.51065(sigma 0.0122), booster_margin=0.37222..0.39163(sigma 0.00452), boost_n_tail_margin=0.42753..0.45044(sigma 0.00471), boost_p_tail_margin=0.6745..0.70018(sigma 0.00637), core_ua=39.479..40.262(sigma 0.186), gain_db=84.828..86.575(sigma 0.41), gain_unboosted_db=64.034..67.045(sigma 0.816)

ff_hot
------

::

    row open_loop_gain, met: 84.13499 dB (at least 75) at ff_hot
    row open_loop_gain_unboosted, measured: 62.36007 dB (no limit) at ff_hot
    row x_headroom, met: 0.25656 V (at least 0) at ff_hot
    row in_headroom_low, met: 0.3071544 V (at least 0) at ff_hot
    row in_headroom_high, met: 0.09284561 V (at least 0) at ff_hot
    row mn1_vds_headroom, met: 0.105038 V (at least 0) at ff_hot
    row mn2_vds_headroom, met: 0.6027758 V (at least 0) at ff_hot
    row mp1_vsd_headroom, met: 0.1254524 V (at least 0) at ff_hot
    row mp2_vsd_headroom, met: 0.35656 V (at least 0) at ff_hot
    row gcn_headroom, met: 0.1760779 V (at least 0) at ff_hot
    row gcp_headroom, met: 0.4090978 V (at least 0) at ff_hot
    row booster_window, met: 0.1674603 V (at least 0.05) at ff_hot sample 9; 30 values from 0.16746 to 0.18504
    row boost_n_tail_headroom, met: 0.5439789 V (at least 0) at ff_hot
    row boost_p_tail_headroom, met: 0.5771213 V (at least 0) at ff_hot
    
    openloop ff_hot: in_v=0.75715, in_margin_low=0.30715, in_margin_high=0.092846, mn1_vds_margin=0.10504, mn2_vds_margin=0.60278, mp1_vsd_margin=0.12545, mp2_vsd_margin=0.35656, x_margin=0.25656, gcn_margin=0.17608, gcn_floor_margin=0.89445, gcp_margin=0.4091, gcp_ceiling_margin=0.43423, booster_margin=0.17608, boost_n_tail_margin=0.54398, boost_p_tail_margin=0.57712, core_ua=97.426, gain_db=84.135, gain_unboosted_db=62.36
    openloop ff_hot mismatch: in_v=0.75645..0.75764(sigma 0.00029), in_margin_low=0.30645..0.30764(sigma 0.00029), in_margin_high=0.09236..0.093549(sigma 0.00029), mn1_vds_margin=0.09679..0.11629(sigma 0.0045), mn2_vds_margin=0.5876..0.61107(sigma 0.00625), mp1_vsd_margin=0.11226..0.1394(sigma 0.00717), mp2_vsd_margin=0.34364..0.37309(sigma 0.00834), x_margin=0.24364..0.27309(sigma 0.00834), gcn_margin=0.16746..0.18504(sigma 0.00384), gcn_floor_margin=0.88554..0.9075(sigma 0.00529), gcp_margin=0.39892..0.41814(sigma 0.0043), gcp_ceiling_margin=0.41455..0.46208(sigma 0.0122), booster_margin=0.16746..0.18504(sigma 0.00384), boost_n_tail_margin=0.52994..0.55187(sigma 0.00457), boost_p_tail_margin=0.56797..0.59199(sigma 0.00609), core_ua=96.859..97.88(sigma 0.231), gain_db=83.684..84.854(sigma 0.278), gain_unboosted_db=61.513..63.178(sigma 0.454)

How the figures were made
-------------------------

The figures come from the channel with every leaf cell extracted from its layout, after
``make layout``. ``outdc`` and ``openloop`` run 30 mismatch samples. Each crossing corner is
run again in the 100 kohm range (``g`` high), where only the rows of that range apply. The benches are those of CI,
and the rows are those of the specification (included from the locked limits) with the headroom
rows of ``benches/targets.toml``. ``python3 -m kontia.crossings`` ran one command a crossing corner, and
``openloop`` alone at each of the five sign-off corners, and copied what signoff printed, for example:

::

    signoff sim benches/targets.toml openloop stability outdc ac powerdown --corner ss_cold_low_rc -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc
    signoff sim benches/targets.toml stability outdc ac --corner ss_cold_low_rc --at grange=1 -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc_100k
    signoff sim benches/targets.toml openloop --corner tt -j 6 --out build/signoff/targets.crossings.tt
