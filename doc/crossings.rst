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

- ss_cold_low_rc: ``row transimpedance_tight, missed: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc``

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
ss_cold_low_rc      561                                 616                               330                               440
ff_hot_1v62         285                                 687                               493                               175
ff_cold_1v62        551                                 610                               495                               234
ss_hot_1v98_low_rc  173                                 885                               237                               600
tt_1v62             403                                 658                               414                               306
tt_1v98             274                                 853                               311                               534
fs_hot_1v98_low_rc  89                                  922                               488                               353
sf_hot_1v98_low_rc  251                                 848                               154                               649
tt                  335                                 753                               359                               416
ss_cold             548                                 622                               335                               446
ss_hot              278                                 700                               339                               380
ff_cold             408                                 810                               376                               454
ff_hot              167                                 886                               402                               406
==================  ==================================  ================================  ================================  ==================================

ss_cold_low_rc
--------------

::

    row transimpedance, met: 118.067 dBohm (at least 117.5, at most 122.5) at ss_cold_low_rc
    row bandwidth, met: 27.6296 kHz (at least 12, at most 30) at ss_cold_low_rc
    row phase_margin, met: 84.1617 deg (at least 55) at ss_cold_low_rc
    row open_loop_gain, met: 108.9947 dB (at least 75) at ss_cold_low_rc
    row output_dc, met: 0.6323341 V (at least 0.45, at most 0.85) at ss_cold_low_rc, 3sigma of 30 samples; 2 values from 0.63233 to 0.64563
    row boost_n_phase_margin, met: 82.08661 deg (at least 45) at ss_cold_low_rc
    row boost_p_phase_margin, met: 83.00829 deg (at least 45) at ss_cold_low_rc
    row transimpedance_tight, missed: 118.067 dBohm (at least 118.5, at most 121.5) at ss_cold_low_rc
    row open_loop_gain_unboosted, measured: 74.85801 dB (no limit) at ss_cold_low_rc
    row x_headroom, met: 0.1659595 V (at least 0) at ss_cold_low_rc
    row in_headroom_low, met: 0.1022054 V (at least 0) at ss_cold_low_rc
    row in_headroom_high, met: 0.2977946 V (at least 0) at ss_cold_low_rc
    row mn1_vds_headroom, met: 0.1726523 V (at least 0) at ss_cold_low_rc
    row mn2_vds_headroom, met: 0.899158 V (at least 0) at ss_cold_low_rc
    row mp1_vsd_headroom, met: 0.142042 V (at least 0) at ss_cold_low_rc
    row mp2_vsd_headroom, met: 0.2659595 V (at least 0) at ss_cold_low_rc
    row gcn_headroom, met: 0.5693116 V (at least 0) at ss_cold_low_rc
    row gcp_headroom, met: 0.3376674 V (at least 0) at ss_cold_low_rc
    row booster_window, met: 0.3304721 V (at least 0.05) at ss_cold_low_rc sample 22; 30 values from 0.33047 to 0.3512
    row boost_n_tail_headroom, met: 0.1186202 V (at least 0) at ss_cold_low_rc
    row boost_p_tail_headroom, met: 0.3850372 V (at least 0) at ss_cold_low_rc
    
    ac ss_cold_low_rc: transimpedance_db=118.07, bandwidth_khz=27.63
    stability ss_cold_low_rc: tia_crossover=1.3745e+05, tia_phase_margin_deg=84.162, tia_crossover_mhz=0.13745, boost_n_crossover=2.4488e+06, boost_n_phase_margin_deg=82.087, boost_n_loop_gain_db=39.098, boost_n_crossover_mhz=2.4488, boost_p_crossover=2.0424e+06, boost_p_phase_margin_deg=83.008, boost_p_loop_gain_db=34.331, boost_p_crossover_mhz=2.0424, sink_reference_f90=5.5037e+06, sink_reference_m90=0.35612, sink_reference_f90_mhz=5.5037, sink_reference_phase_margin_deg=82.828, beta_multiplier_f90=2.0448e+06, beta_multiplier_m90=0.37234, beta_multiplier_f90_mhz=2.0448, beta_multiplier_phase_margin_deg=82.179
    openloop ss_cold_low_rc: in_v=0.55221, in_margin_low=0.10221, in_margin_high=0.29779, mn1_vds_margin=0.17265, mn2_vds_margin=0.89916, mp1_vsd_margin=0.14204, mp2_vsd_margin=0.26596, x_margin=0.16596, gcn_margin=0.56931, gcn_floor_margin=0.62716, gcp_margin=0.33767, gcp_ceiling_margin=0.47577, booster_margin=0.33767, boost_n_tail_margin=0.11862, boost_p_tail_margin=0.38504, core_ua=0.58023, gain_db=108.99, gain_unboosted_db=74.858
    outdc ss_cold_low_rc mismatch: out_v=0.63324..0.64287(sigma 0.00222), in_v=0.55168..0.55275(sigma 0.000287), isink_avg=4.0183e-07..4.1355e-07(sigma 2.57e-09), sink_na=401.83..413.55(sigma 2.57)
    openloop ss_cold_low_rc mismatch: in_v=0.55168..0.55275(sigma 0.000287), in_margin_low=0.10168..0.10275(sigma 0.000287), in_margin_high=0.29725..0.29832(sigma 0.000287), mn1_vds_margin=0.16399..0.18385(sigma 0.00469), mn2_vds_margin=0.88271..0.91318(sigma 0.00655), mp1_vsd_margin=0.12063..0.16302(sigma 0.00955), mp2_vsd_margin=0.24529..0.28919(sigma 0.0113), x_margin=0.14529..0.18919(sigma 0.0113), gcn_margin=0.56096..0.57609(sigma 0.00384), gcn_floor_margin=0.61555..0.6424(sigma 0.00581), gcp_margin=0.33047..0.3512(sigma 0.00464), gcp_ceiling_margin=0.43999..0.50306(sigma 0.0127), booster_margin=0.33047..0.3512(sigma 0.00464), boost_n_tail_margin=0.11017..0.12934(sigma 0.00538), boost_p_tail_margin=0.36272..0.39502(sigma 0.00819), core_ua=0.567..0.59313(sigma 0.00664), gain_db=107.55..109.92(sigma 0.497), gain_unboosted_db=73.425..75.84(sigma 0.518)

ff_hot_1v62
-----------

::

    row transimpedance, met: 119.187 dBohm (at least 117.5, at most 122.5) at ff_hot_1v62
    row bandwidth, met: 22.6791 kHz (at least 12, at most 30) at ff_hot_1v62
    row phase_margin, met: 76.74712 deg (at least 55) at ff_hot_1v62
    row open_loop_gain, met: 103.0108 dB (at least 75) at ff_hot_1v62
    row output_dc, met: 0.5913709 V (at least 0.45, at most 0.85) at ff_hot_1v62, 3sigma of 30 samples; 2 values from 0.59137 to 0.60163
    row boost_n_phase_margin, met: 85.68365 deg (at least 45) at ff_hot_1v62
    row boost_p_phase_margin, met: 86.84018 deg (at least 45) at ff_hot_1v62
    row transimpedance_tight, met: 119.187 dBohm (at least 118.5, at most 121.5) at ff_hot_1v62
    row open_loop_gain_unboosted, measured: 70.1573 dB (no limit) at ff_hot_1v62
    row x_headroom, met: 0.2096618 V (at least 0) at ff_hot_1v62
    row in_headroom_low, met: 0.1433039 V (at least 0) at ff_hot_1v62
    row in_headroom_high, met: 0.2566961 V (at least 0) at ff_hot_1v62
    row mn1_vds_headroom, met: 0.1596493 V (at least 0) at ff_hot_1v62
    row mn2_vds_headroom, met: 0.5810241 V (at least 0) at ff_hot_1v62
    row mp1_vsd_headroom, met: 0.1590948 V (at least 0) at ff_hot_1v62
    row mp2_vsd_headroom, met: 0.3096618 V (at least 0) at ff_hot_1v62
    row gcn_headroom, met: 0.2931413 V (at least 0) at ff_hot_1v62
    row gcp_headroom, met: 0.4988888 V (at least 0) at ff_hot_1v62
    row booster_window, met: 0.1746367 V (at least 0.05) at ff_hot_1v62 sample 7; 30 values from 0.17464 to 0.22855
    row boost_n_tail_headroom, met: 0.2690185 V (at least 0) at ff_hot_1v62
    row boost_p_tail_headroom, met: 0.3694576 V (at least 0) at ff_hot_1v62
    
    ac ff_hot_1v62: transimpedance_db=119.19, bandwidth_khz=22.679
    stability ff_hot_1v62: tia_crossover=2.0439e+06, tia_phase_margin_deg=76.747, tia_crossover_mhz=2.0439, boost_n_crossover=2.6584e+06, boost_n_phase_margin_deg=85.684, boost_n_loop_gain_db=37.156, boost_n_crossover_mhz=2.6584, boost_p_crossover=2.1619e+06, boost_p_phase_margin_deg=86.84, boost_p_loop_gain_db=32.154, boost_p_crossover_mhz=2.1619, sink_reference_f90=3.3792e+06, sink_reference_m90=0.39024, sink_reference_f90_mhz=3.3792, sink_reference_phase_margin_deg=81.436, beta_multiplier_f90=1.9749e+06, beta_multiplier_m90=0.38982, beta_multiplier_f90_mhz=1.9749, beta_multiplier_phase_margin_deg=81.454
    openloop ff_hot_1v62: in_v=0.5933, in_margin_low=0.1433, in_margin_high=0.2567, mn1_vds_margin=0.15965, mn2_vds_margin=0.58102, mp1_vsd_margin=0.15909, mp2_vsd_margin=0.30966, x_margin=0.20966, gcn_margin=0.29314, gcn_floor_margin=0.69881, gcp_margin=0.49889, gcp_ceiling_margin=0.20694, booster_margin=0.20694, boost_n_tail_margin=0.26902, boost_p_tail_margin=0.36946, core_ua=18.339, gain_db=103.01, gain_unboosted_db=70.157
    outdc ff_hot_1v62 mismatch: out_v=0.59233..0.59924(sigma 0.00171), in_v=0.59272..0.59385(sigma 0.000306), isink_avg=2.9952e-07..3.0668e-07(sigma 1.69e-09), sink_na=299.52..306.68(sigma 1.69)
    openloop ff_hot_1v62 mismatch: in_v=0.59272..0.59385(sigma 0.000306), in_margin_low=0.14272..0.14385(sigma 0.000306), in_margin_high=0.25615..0.25728(sigma 0.000306), mn1_vds_margin=0.15055..0.17202(sigma 0.00502), mn2_vds_margin=0.56469..0.59421(sigma 0.00655), mp1_vsd_margin=0.14094..0.17554(sigma 0.00799), mp2_vsd_margin=0.29313..0.33043(sigma 0.00999), x_margin=0.19313..0.23043(sigma 0.00999), gcn_margin=0.28511..0.2997(sigma 0.00374), gcn_floor_margin=0.68692..0.71492(sigma 0.00598), gcp_margin=0.49271..0.50934(sigma 0.00397), gcp_ceiling_margin=0.17464..0.22855(sigma 0.0113), booster_margin=0.17464..0.22855(sigma 0.0113), boost_n_tail_margin=0.25997..0.27912(sigma 0.00534), boost_p_tail_margin=0.3515..0.37909(sigma 0.00701), core_ua=18.123..18.528(sigma 0.103), gain_db=100.28..104.63(sigma 0.864), gain_unboosted_db=69.094..71.006(sigma 0.42)

ff_cold_1v62
------------

::

    row transimpedance, met: 118.651 dBohm (at least 117.5, at most 122.5) at ff_cold_1v62
    row bandwidth, met: 25.0734 kHz (at least 12, at most 30) at ff_cold_1v62
    row phase_margin, met: 85.67381 deg (at least 55) at ff_cold_1v62
    row open_loop_gain, met: 109.8496 dB (at least 75) at ff_cold_1v62
    row output_dc, met: 0.5935067 V (at least 0.45, at most 0.85) at ff_cold_1v62, 3sigma of 30 samples; 2 values from 0.59351 to 0.60564
    row boost_n_phase_margin, met: 83.83255 deg (at least 45) at ff_cold_1v62
    row boost_p_phase_margin, met: 84.4646 deg (at least 45) at ff_cold_1v62
    row transimpedance_tight, met: 118.651 dBohm (at least 118.5, at most 121.5) at ff_cold_1v62
    row open_loop_gain_unboosted, measured: 75.08055 dB (no limit) at ff_cold_1v62
    row x_headroom, met: 0.2567539 V (at least 0) at ff_cold_1v62
    row in_headroom_low, met: 0.094915 V (at least 0) at ff_cold_1v62
    row in_headroom_high, met: 0.305085 V (at least 0) at ff_cold_1v62
    row mn1_vds_headroom, met: 0.1782512 V (at least 0) at ff_cold_1v62
    row mn2_vds_headroom, met: 0.7982688 V (at least 0) at ff_cold_1v62
    row mp1_vsd_headroom, met: 0.1377784 V (at least 0) at ff_cold_1v62
    row mp2_vsd_headroom, met: 0.3567539 V (at least 0) at ff_cold_1v62
    row gcn_headroom, met: 0.5594657 V (at least 0) at ff_cold_1v62
    row gcp_headroom, met: 0.5018862 V (at least 0) at ff_cold_1v62
    row booster_window, met: 0.234318 V (at least 0.05) at ff_cold_1v62 sample 7; 30 values from 0.23432 to 0.29401
    row boost_n_tail_headroom, met: 0.1418211 V (at least 0) at ff_cold_1v62
    row boost_p_tail_headroom, met: 0.4307185 V (at least 0) at ff_cold_1v62
    
    ac ff_cold_1v62: transimpedance_db=118.65, bandwidth_khz=25.073
    stability ff_cold_1v62: tia_crossover=2.5679e+05, tia_phase_margin_deg=85.674, tia_crossover_mhz=0.25679, boost_n_crossover=2.288e+06, boost_n_phase_margin_deg=83.833, boost_n_loop_gain_db=38.808, boost_n_crossover_mhz=2.288, boost_p_crossover=2.225e+06, boost_p_phase_margin_deg=84.465, boost_p_loop_gain_db=34.488, boost_p_crossover_mhz=2.225, sink_reference_f90=5.0267e+06, sink_reference_m90=0.41755, sink_reference_f90_mhz=5.0267, sink_reference_phase_margin_deg=80.25, beta_multiplier_f90=1.9764e+06, beta_multiplier_m90=0.36775, beta_multiplier_f90_mhz=1.9764, beta_multiplier_phase_margin_deg=82.366
    openloop ff_cold_1v62: in_v=0.54492, in_margin_low=0.094915, in_margin_high=0.30508, mn1_vds_margin=0.17825, mn2_vds_margin=0.79827, mp1_vsd_margin=0.13778, mp2_vsd_margin=0.35675, x_margin=0.25675, gcn_margin=0.55947, gcn_floor_margin=0.62085, gcp_margin=0.50189, gcp_ceiling_margin=0.26889, booster_margin=0.26889, boost_n_tail_margin=0.14182, boost_p_tail_margin=0.43072, core_ua=1.1117, gain_db=109.85, gain_unboosted_db=75.081
    outdc ff_cold_1v62 mismatch: out_v=0.5944..0.60297(sigma 0.00202), in_v=0.54438..0.54546(sigma 0.000292), isink_avg=3.5837e-07..3.6812e-07(sigma 2.17e-09), sink_na=358.37..368.12(sigma 2.17)
    openloop ff_cold_1v62 mismatch: in_v=0.54438..0.54546(sigma 0.000292), in_margin_low=0.094375..0.095456(sigma 0.000292), in_margin_high=0.30454..0.30562(sigma 0.000292), mn1_vds_margin=0.16955..0.18964(sigma 0.00474), mn2_vds_margin=0.78197..0.8124(sigma 0.00656), mp1_vsd_margin=0.11742..0.15732(sigma 0.0089), mp2_vsd_margin=0.33741..0.37806(sigma 0.0107), x_margin=0.23741..0.27806(sigma 0.0107), gcn_margin=0.55091..0.56645(sigma 0.00399), gcn_floor_margin=0.60964..0.63594(sigma 0.00573), gcp_margin=0.4953..0.51495(sigma 0.00431), gcp_ceiling_margin=0.23432..0.29401(sigma 0.012), booster_margin=0.23432..0.29401(sigma 0.012), boost_n_tail_margin=0.13331..0.15253(sigma 0.00539), boost_p_tail_margin=0.40883..0.43966(sigma 0.0078), core_ua=1.0866..1.1357(sigma 0.0124), gain_db=107.61..111.2(sigma 0.725), gain_unboosted_db=73.584..76.134(sigma 0.543)

ss_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.602 dBohm (at least 117.5, at most 122.5) at ss_hot_1v98_low_rc
    row bandwidth, met: 24.168 kHz (at least 12, at most 30) at ss_hot_1v98_low_rc
    row phase_margin, met: 65.94136 deg (at least 55) at ss_hot_1v98_low_rc
    row open_loop_gain, met: 98.10425 dB (at least 75) at ss_hot_1v98_low_rc
    row output_dc, met: 0.8098505 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.79872 to 0.80985
    row boost_n_phase_margin, met: 85.90933 deg (at least 45) at ss_hot_1v98_low_rc
    row boost_p_phase_margin, met: 87.13821 deg (at least 45) at ss_hot_1v98_low_rc
    row transimpedance_tight, met: 118.602 dBohm (at least 118.5, at most 121.5) at ss_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 63.8899 dB (no limit) at ss_hot_1v98_low_rc
    row x_headroom, met: 0.1866605 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_low, met: 0.3138252 V (at least 0) at ss_hot_1v98_low_rc
    row in_headroom_high, met: 0.08617475 V (at least 0) at ss_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.1066827 V (at least 0) at ss_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.7245637 V (at least 0) at ss_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1317121 V (at least 0) at ss_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.2866605 V (at least 0) at ss_hot_1v98_low_rc
    row gcn_headroom, met: 0.1806399 V (at least 0) at ss_hot_1v98_low_rc
    row gcp_headroom, met: 0.2428888 V (at least 0) at ss_hot_1v98_low_rc
    row booster_window, met: 0.1730086 V (at least 0.05) at ss_hot_1v98_low_rc sample 27; 30 values from 0.17301 to 0.187
    row boost_n_tail_headroom, met: 0.5306823 V (at least 0) at ss_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.5398858 V (at least 0) at ss_hot_1v98_low_rc
    
    ac ss_hot_1v98_low_rc: transimpedance_db=118.6, bandwidth_khz=24.168
    stability ss_hot_1v98_low_rc: tia_crossover=4.6552e+06, tia_phase_margin_deg=65.941, tia_crossover_mhz=4.6552, boost_n_crossover=3.0683e+06, boost_n_phase_margin_deg=85.909, boost_n_loop_gain_db=35.872, boost_n_crossover_mhz=3.0683, boost_p_crossover=2.1571e+06, boost_p_phase_margin_deg=87.138, boost_p_loop_gain_db=33.698, boost_p_crossover_mhz=2.1571, sink_reference_f90=3.7088e+06, sink_reference_m90=0.39001, sink_reference_f90_mhz=3.7088, sink_reference_phase_margin_deg=81.446, beta_multiplier_f90=2.1362e+06, beta_multiplier_m90=0.39535, beta_multiplier_f90_mhz=2.1362, beta_multiplier_phase_margin_deg=81.219
    openloop ss_hot_1v98_low_rc: in_v=0.76383, in_margin_low=0.31383, in_margin_high=0.086175, mn1_vds_margin=0.10668, mn2_vds_margin=0.72456, mp1_vsd_margin=0.13171, mp2_vsd_margin=0.28666, x_margin=0.18666, gcn_margin=0.18064, gcn_floor_margin=0.89664, gcp_margin=0.24289, gcp_ceiling_margin=0.63239, booster_margin=0.18064, boost_n_tail_margin=0.53068, boost_p_tail_margin=0.53989, core_ua=81.648, gain_db=98.104, gain_unboosted_db=63.89
    outdc ss_hot_1v98_low_rc mismatch: out_v=0.79973..0.80725(sigma 0.00186), in_v=0.76318..0.76442(sigma 0.000342), isink_avg=3.4277e-07..3.5127e-07(sigma 1.96e-09), sink_na=342.77..351.27(sigma 1.96)
    openloop ss_hot_1v98_low_rc mismatch: in_v=0.76318..0.76442(sigma 0.000342), in_margin_low=0.31318..0.31442(sigma 0.000342), in_margin_high=0.085583..0.08682(sigma 0.000342), mn1_vds_margin=0.097657..0.11902(sigma 0.00497), mn2_vds_margin=0.70798..0.73645(sigma 0.0065), mp1_vsd_margin=0.11246..0.14846(sigma 0.00847), mp2_vsd_margin=0.26999..0.30939(sigma 0.0107), x_margin=0.16999..0.20939(sigma 0.0107), gcn_margin=0.17301..0.187(sigma 0.00355), gcn_floor_margin=0.88457..0.91276(sigma 0.00595), gcp_margin=0.23691..0.25346(sigma 0.00396), gcp_ceiling_margin=0.60012..0.6543(sigma 0.0117), booster_margin=0.17301..0.187(sigma 0.00355), boost_n_tail_margin=0.52168..0.53994(sigma 0.00524), boost_p_tail_margin=0.52257..0.55111(sigma 0.00739), core_ua=81.097..82.133(sigma 0.248), gain_db=96.798..99.173(sigma 0.522), gain_unboosted_db=62.589..64.98(sigma 0.545)

tt_1v62
-------

::

    row transimpedance, met: 119.987 dBohm (at least 117.5, at most 122.5) at tt_1v62
    row bandwidth, met: 18.4398 kHz (at least 12, at most 30) at tt_1v62
    row phase_margin, met: 82.47344 deg (at least 55) at tt_1v62
    row open_loop_gain, met: 109.1257 dB (at least 75) at tt_1v62
    row output_dc, met: 0.5630833 V (at least 0.45, at most 0.85) at tt_1v62, 3sigma of 30 samples; 2 values from 0.56308 to 0.5747
    row boost_n_phase_margin, met: 85.4404 deg (at least 45) at tt_1v62
    row boost_p_phase_margin, met: 86.8312 deg (at least 45) at tt_1v62
    row transimpedance_tight, met: 119.987 dBohm (at least 118.5, at most 121.5) at tt_1v62
    row open_loop_gain_unboosted, measured: 73.98631 dB (no limit) at tt_1v62
    row x_headroom, met: 0.2531278 V (at least 0) at tt_1v62
    row in_headroom_low, met: 0.1227733 V (at least 0) at tt_1v62
    row in_headroom_high, met: 0.2772267 V (at least 0) at tt_1v62
    row mn1_vds_headroom, met: 0.1764441 V (at least 0) at tt_1v62
    row mn2_vds_headroom, met: 0.6845847 V (at least 0) at tt_1v62
    row mp1_vsd_headroom, met: 0.1566678 V (at least 0) at tt_1v62
    row mp2_vsd_headroom, met: 0.3531278 V (at least 0) at tt_1v62
    row gcn_headroom, met: 0.4115426 V (at least 0) at tt_1v62
    row gcp_headroom, met: 0.4202207 V (at least 0) at tt_1v62
    row booster_window, met: 0.3057653 V (at least 0.05) at tt_1v62 sample 7; 30 values from 0.30577 to 0.36337
    row boost_n_tail_headroom, met: 0.2104868 V (at least 0) at tt_1v62
    row boost_p_tail_headroom, met: 0.3904634 V (at least 0) at tt_1v62
    
    ac tt_1v62: transimpedance_db=119.99, bandwidth_khz=18.44
    stability tt_1v62: tia_crossover=8.6634e+05, tia_phase_margin_deg=82.473, tia_crossover_mhz=0.86634, boost_n_crossover=2.0022e+06, boost_n_phase_margin_deg=85.44, boost_n_loop_gain_db=38.048, boost_n_crossover_mhz=2.0022, boost_p_crossover=1.7708e+06, boost_p_phase_margin_deg=86.831, boost_p_loop_gain_db=34.607, boost_p_crossover_mhz=1.7708, sink_reference_f90=3.5078e+06, sink_reference_m90=0.37566, sink_reference_f90_mhz=3.5078, sink_reference_phase_margin_deg=82.044, beta_multiplier_f90=1.7566e+06, beta_multiplier_m90=0.38342, beta_multiplier_f90_mhz=1.7566, beta_multiplier_phase_margin_deg=81.723
    openloop tt_1v62: in_v=0.57277, in_margin_low=0.12277, in_margin_high=0.27723, mn1_vds_margin=0.17644, mn2_vds_margin=0.68458, mp1_vsd_margin=0.15667, mp2_vsd_margin=0.35313, x_margin=0.25313, gcn_margin=0.41154, gcn_floor_margin=0.66923, gcp_margin=0.42022, gcp_ceiling_margin=0.3393, booster_margin=0.3393, boost_n_tail_margin=0.21049, boost_p_tail_margin=0.39046, core_ua=5.6011, gain_db=109.13, gain_unboosted_db=73.986
    outdc tt_1v62 mismatch: out_v=0.56396..0.57202(sigma 0.00194), in_v=0.57221..0.57331(sigma 0.000298), isink_avg=2.9173e-07..2.996e-07(sigma 1.78e-09), sink_na=291.73..299.6(sigma 1.78)
    openloop tt_1v62 mismatch: in_v=0.57221..0.57331(sigma 0.000298), in_margin_low=0.12221..0.12331(sigma 0.000298), in_margin_high=0.27669..0.27779(sigma 0.000298), mn1_vds_margin=0.16747..0.18854(sigma 0.00495), mn2_vds_margin=0.66804..0.69856(sigma 0.00661), mp1_vsd_margin=0.13693..0.17522(sigma 0.00868), mp2_vsd_margin=0.33466..0.375(sigma 0.0105), x_margin=0.23466..0.275(sigma 0.0105), gcn_margin=0.40312..0.41838(sigma 0.00395), gcn_floor_margin=0.65752..0.68513(sigma 0.00595), gcp_margin=0.41373..0.43212(sigma 0.00422), gcp_ceiling_margin=0.30577..0.36337(sigma 0.0118), booster_margin=0.30577..0.36337(sigma 0.0118), boost_n_tail_margin=0.20157..0.22107(sigma 0.00542), boost_p_tail_margin=0.37071..0.3999(sigma 0.00741), core_ua=5.5078..5.6866(sigma 0.0454), gain_db=107.52..110.21(sigma 0.552), gain_unboosted_db=72.8..74.892(sigma 0.451)

tt_1v98
-------

::

    row transimpedance, met: 119.986 dBohm (at least 117.5, at most 122.5) at tt_1v98
    row bandwidth, met: 18.2981 kHz (at least 12, at most 30) at tt_1v98
    row phase_margin, met: 63.42989 deg (at least 55) at tt_1v98
    row open_loop_gain, met: 101.1316 dB (at least 75) at tt_1v98
    row output_dc, met: 0.7400487 V (at least 0.45, at most 0.85) at tt_1v98, 3sigma of 30 samples; 2 values from 0.72828 to 0.74005
    row boost_n_phase_margin, met: 86.5067 deg (at least 45) at tt_1v98
    row boost_p_phase_margin, met: 87.17713 deg (at least 45) at tt_1v98
    row transimpedance_tight, met: 119.986 dBohm (at least 118.5, at most 121.5) at tt_1v98
    row open_loop_gain_unboosted, measured: 65.57091 dB (no limit) at tt_1v98
    row x_headroom, met: 0.3387188 V (at least 0) at tt_1v98
    row in_headroom_low, met: 0.2855163 V (at least 0) at tt_1v98
    row in_headroom_high, met: 0.1144837 V (at least 0) at tt_1v98
    row mn1_vds_headroom, met: 0.1280049 V (at least 0) at tt_1v98
    row mn2_vds_headroom, met: 0.7309413 V (at least 0) at tt_1v98
    row mp1_vsd_headroom, met: 0.1156196 V (at least 0) at tt_1v98
    row mp2_vsd_headroom, met: 0.4387188 V (at least 0) at tt_1v98
    row gcn_headroom, met: 0.2821304 V (at least 0) at tt_1v98
    row gcp_headroom, met: 0.3166163 V (at least 0) at tt_1v98
    row booster_window, met: 0.2739239 V (at least 0.05) at tt_1v98 sample 27; 30 values from 0.27392 to 0.28899
    row boost_n_tail_headroom, met: 0.5036313 V (at least 0) at tt_1v98
    row boost_p_tail_headroom, met: 0.6196289 V (at least 0) at tt_1v98
    
    ac tt_1v98: transimpedance_db=119.99, bandwidth_khz=18.298
    stability tt_1v98: tia_crossover=4.2148e+06, tia_phase_margin_deg=63.43, tia_crossover_mhz=4.2148, boost_n_crossover=2.1906e+06, boost_n_phase_margin_deg=86.507, boost_n_loop_gain_db=37.679, boost_n_crossover_mhz=2.1906, boost_p_crossover=1.9302e+06, boost_p_phase_margin_deg=87.177, boost_p_loop_gain_db=35.104, boost_p_crossover_mhz=1.9302, sink_reference_f90=3.5216e+06, sink_reference_m90=0.37924, sink_reference_f90_mhz=3.5216, sink_reference_phase_margin_deg=81.896, beta_multiplier_f90=1.8426e+06, beta_multiplier_m90=0.38897, beta_multiplier_f90_mhz=1.8426, beta_multiplier_phase_margin_deg=81.49
    openloop tt_1v98: in_v=0.73552, in_margin_low=0.28552, in_margin_high=0.11448, mn1_vds_margin=0.128, mn2_vds_margin=0.73094, mp1_vsd_margin=0.11562, mp2_vsd_margin=0.43872, x_margin=0.33872, gcn_margin=0.28213, gcn_floor_margin=0.86398, gcp_margin=0.31662, gcp_ceiling_margin=0.56473, booster_margin=0.28213, boost_n_tail_margin=0.50363, boost_p_tail_margin=0.61963, core_ua=64.03, gain_db=101.13, gain_unboosted_db=65.571
    outdc tt_1v98 mismatch: out_v=0.72922..0.73734(sigma 0.00196), in_v=0.7349..0.73607(sigma 0.000324), isink_avg=2.9426e-07..3.0219e-07(sigma 1.79e-09), sink_na=294.26..302.19(sigma 1.79)
    openloop tt_1v98 mismatch: in_v=0.7349..0.73607(sigma 0.000324), in_margin_low=0.2849..0.28607(sigma 0.000324), in_margin_high=0.11393..0.1151(sigma 0.000324), mn1_vds_margin=0.11903..0.14033(sigma 0.00495), mn2_vds_margin=0.71429..0.74332(sigma 0.00654), mp1_vsd_margin=0.097266..0.13183(sigma 0.00812), mp2_vsd_margin=0.42277..0.46056(sigma 0.0103), x_margin=0.32277..0.36056(sigma 0.0103), gcn_margin=0.27392..0.28899(sigma 0.00387), gcn_floor_margin=0.85259..0.8797(sigma 0.00582), gcp_margin=0.31087..0.3272(sigma 0.00385), gcp_ceiling_margin=0.5336..0.58563(sigma 0.0111), booster_margin=0.27392..0.28899(sigma 0.00387), boost_n_tail_margin=0.49468..0.51319(sigma 0.0053), boost_p_tail_margin=0.60263..0.63005(sigma 0.00706), core_ua=63.487..64.5(sigma 0.25), gain_db=99.388..102.5(sigma 0.696), gain_unboosted_db=63.921..66.906(sigma 0.687)

fs_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.889 dBohm (at least 117.5, at most 122.5) at fs_hot_1v98_low_rc
    row bandwidth, met: 23.3738 kHz (at least 12, at most 30) at fs_hot_1v98_low_rc
    row phase_margin, met: 64.25167 deg (at least 55) at fs_hot_1v98_low_rc
    row open_loop_gain, met: 96.753 dB (at least 75) at fs_hot_1v98_low_rc
    row output_dc, met: 0.8389294 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.82836 to 0.83893
    row boost_n_phase_margin, met: 86.6651 deg (at least 45) at fs_hot_1v98_low_rc
    row boost_p_phase_margin, met: 86.42086 deg (at least 45) at fs_hot_1v98_low_rc
    row transimpedance_tight, met: 118.889 dBohm (at least 118.5, at most 121.5) at fs_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 61.88394 dB (no limit) at fs_hot_1v98_low_rc
    row x_headroom, met: 0.1188774 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_low, met: 0.3451853 V (at least 0) at fs_hot_1v98_low_rc
    row in_headroom_high, met: 0.05481475 V (at least 0) at fs_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.102544 V (at least 0) at fs_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.743158 V (at least 0) at fs_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1255656 V (at least 0) at fs_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.2188774 V (at least 0) at fs_hot_1v98_low_rc
    row gcn_headroom, met: 0.09671189 V (at least 0) at fs_hot_1v98_low_rc
    row gcp_headroom, met: 0.4937933 V (at least 0) at fs_hot_1v98_low_rc
    row booster_window, met: 0.08900083 V (at least 0.05) at fs_hot_1v98_low_rc sample 27; 30 values from 0.089001 to 0.10317
    row boost_n_tail_headroom, met: 0.5834472 V (at least 0) at fs_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.526436 V (at least 0) at fs_hot_1v98_low_rc
    
    ac fs_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.374
    stability fs_hot_1v98_low_rc: tia_crossover=4.9323e+06, tia_phase_margin_deg=64.252, tia_crossover_mhz=4.9323, boost_n_crossover=2.8717e+06, boost_n_phase_margin_deg=86.665, boost_n_loop_gain_db=31.187, boost_n_crossover_mhz=2.8717, boost_p_crossover=2.1826e+06, boost_p_phase_margin_deg=86.421, boost_p_loop_gain_db=35.168, boost_p_crossover_mhz=2.1826, sink_reference_f90=3.7056e+06, sink_reference_m90=0.39294, sink_reference_f90_mhz=3.7056, sink_reference_phase_margin_deg=81.322, beta_multiplier_f90=2.0845e+06, beta_multiplier_m90=0.39468, beta_multiplier_f90_mhz=2.0845, beta_multiplier_phase_margin_deg=81.247
    openloop fs_hot_1v98_low_rc: in_v=0.79519, in_margin_low=0.34519, in_margin_high=0.054815, mn1_vds_margin=0.10254, mn2_vds_margin=0.74316, mp1_vsd_margin=0.12557, mp2_vsd_margin=0.21888, x_margin=0.11888, gcn_margin=0.096712, gcn_floor_margin=0.93347, gcp_margin=0.49379, gcp_ceiling_margin=0.38366, booster_margin=0.096712, boost_n_tail_margin=0.58345, boost_p_tail_margin=0.52644, core_ua=94.585, gain_db=96.753, gain_unboosted_db=61.884
    outdc fs_hot_1v98_low_rc mismatch: out_v=0.82943..0.83646(sigma 0.00176), in_v=0.79453..0.79578(sigma 0.000348), isink_avg=3.395e-07..3.4703e-07(sigma 1.78e-09), sink_na=339.5..347.03(sigma 1.78)
    openloop fs_hot_1v98_low_rc mismatch: in_v=0.79453..0.79578(sigma 0.000348), in_margin_low=0.34453..0.34578(sigma 0.000348), in_margin_high=0.05422..0.055472(sigma 0.000348), mn1_vds_margin=0.093581..0.1149(sigma 0.00496), mn2_vds_margin=0.72662..0.75497(sigma 0.0065), mp1_vsd_margin=0.10819..0.1403(sigma 0.00762), mp2_vsd_margin=0.20327..0.23969(sigma 0.01), x_margin=0.10327..0.13969(sigma 0.01), gcn_margin=0.089001..0.10317(sigma 0.00361), gcn_floor_margin=0.92163..0.94949(sigma 0.00589), gcp_margin=0.48807..0.50392(sigma 0.00374), gcp_ceiling_margin=0.35252..0.40301(sigma 0.011), booster_margin=0.089001..0.10317(sigma 0.00361), boost_n_tail_margin=0.57443..0.59264(sigma 0.00524), boost_p_tail_margin=0.51002..0.53693(sigma 0.00692), core_ua=93.989..95.111(sigma 0.265), gain_db=95.371..97.778(sigma 0.523), gain_unboosted_db=60.688..62.858(sigma 0.493)

sf_hot_1v98_low_rc
------------------

::

    row transimpedance, met: 118.889 dBohm (at least 117.5, at most 122.5) at sf_hot_1v98_low_rc
    row bandwidth, met: 23.3746 kHz (at least 12, at most 30) at sf_hot_1v98_low_rc
    row phase_margin, met: 64.65247 deg (at least 55) at sf_hot_1v98_low_rc
    row open_loop_gain, met: 97.29554 dB (at least 75) at sf_hot_1v98_low_rc
    row output_dc, met: 0.7416146 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc, 3sigma of 30 samples; 2 values from 0.73062 to 0.74161
    row boost_n_phase_margin, met: 85.88356 deg (at least 45) at sf_hot_1v98_low_rc
    row boost_p_phase_margin, met: 87.3755 deg (at least 45) at sf_hot_1v98_low_rc
    row transimpedance_tight, met: 118.889 dBohm (at least 118.5, at most 121.5) at sf_hot_1v98_low_rc
    row open_loop_gain_unboosted, measured: 64.46795 dB (no limit) at sf_hot_1v98_low_rc
    row x_headroom, met: 0.3208029 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_low, met: 0.2780169 V (at least 0) at sf_hot_1v98_low_rc
    row in_headroom_high, met: 0.1219831 V (at least 0) at sf_hot_1v98_low_rc
    row mn1_vds_headroom, met: 0.1079394 V (at least 0) at sf_hot_1v98_low_rc
    row mn2_vds_headroom, met: 0.5856838 V (at least 0) at sf_hot_1v98_low_rc
    row mp1_vsd_headroom, met: 0.1305873 V (at least 0) at sf_hot_1v98_low_rc
    row mp2_vsd_headroom, met: 0.4208029 V (at least 0) at sf_hot_1v98_low_rc
    row gcn_headroom, met: 0.2589547 V (at least 0) at sf_hot_1v98_low_rc
    row gcp_headroom, met: 0.1596898 V (at least 0) at sf_hot_1v98_low_rc
    row booster_window, met: 0.1538164 V (at least 0.05) at sf_hot_1v98_low_rc sample 4; 30 values from 0.15382 to 0.17012
    row boost_n_tail_headroom, met: 0.4947484 V (at least 0) at sf_hot_1v98_low_rc
    row boost_p_tail_headroom, met: 0.5937373 V (at least 0) at sf_hot_1v98_low_rc
    
    ac sf_hot_1v98_low_rc: transimpedance_db=118.89, bandwidth_khz=23.375
    stability sf_hot_1v98_low_rc: tia_crossover=4.7303e+06, tia_phase_margin_deg=64.652, tia_crossover_mhz=4.7303, boost_n_crossover=3.0247e+06, boost_n_phase_margin_deg=85.884, boost_n_loop_gain_db=37.241, boost_n_crossover_mhz=3.0247, boost_p_crossover=2.3e+06, boost_p_phase_margin_deg=87.376, boost_p_loop_gain_db=31.922, boost_p_crossover_mhz=2.3, sink_reference_f90=3.3927e+06, sink_reference_m90=0.39016, sink_reference_f90_mhz=3.3927, sink_reference_phase_margin_deg=81.439, beta_multiplier_f90=2.1195e+06, beta_multiplier_m90=0.39059, beta_multiplier_f90_mhz=2.1195, beta_multiplier_phase_margin_deg=81.422
    openloop sf_hot_1v98_low_rc: in_v=0.72802, in_margin_low=0.27802, in_margin_high=0.12198, mn1_vds_margin=0.10794, mn2_vds_margin=0.58568, mp1_vsd_margin=0.13059, mp2_vsd_margin=0.4208, x_margin=0.3208, gcn_margin=0.25895, gcn_floor_margin=0.86006, gcp_margin=0.15969, gcp_ceiling_margin=0.68069, booster_margin=0.15969, boost_n_tail_margin=0.49475, boost_p_tail_margin=0.59374, core_ua=85.607, gain_db=97.296, gain_unboosted_db=64.468
    outdc sf_hot_1v98_low_rc mismatch: out_v=0.73163..0.73909(sigma 0.00183), in_v=0.72737..0.72861(sigma 0.000343), isink_avg=3.0471e-07..3.1281e-07(sigma 1.87e-09), sink_na=304.71..312.81(sigma 1.87)
    openloop sf_hot_1v98_low_rc mismatch: in_v=0.72737..0.72861(sigma 0.000343), in_margin_low=0.27737..0.27861(sigma 0.000343), in_margin_high=0.12139..0.12263(sigma 0.000343), mn1_vds_margin=0.09891..0.12036(sigma 0.00499), mn2_vds_margin=0.56918..0.59773(sigma 0.00653), mp1_vsd_margin=0.11125..0.14747(sigma 0.00851), mp2_vsd_margin=0.40398..0.44355(sigma 0.0106), x_margin=0.30398..0.34355(sigma 0.0106), gcn_margin=0.25128..0.26537(sigma 0.00357), gcn_floor_margin=0.84825..0.87606(sigma 0.00591), gcp_margin=0.15382..0.17012(sigma 0.00388), gcp_ceiling_margin=0.64885..0.70256(sigma 0.0116), booster_margin=0.15382..0.17012(sigma 0.00388), boost_n_tail_margin=0.48571..0.50397(sigma 0.00525), boost_p_tail_margin=0.57665..0.60476(sigma 0.0073), core_ua=85.04..86.106(sigma 0.255), gain_db=96.167..98.283(sigma 0.473), gain_unboosted_db=63.149..65.591(sigma 0.555)

ss_cold_low_rc, 100 kohm
------------------------

::

    row transimpedance_100k, met: 98.1373 dBohm (at least 97.5, at most 102.5) at ss_cold_low_rc grange=1.0
    row bandwidth_100k, met: 189.881 kHz (at least 100, at most 300) at ss_cold_low_rc grange=1.0
    row phase_margin_100k, met: 69.66881 deg (at least 55) at ss_cold_low_rc grange=1.0
    row output_dc_100k, met: 0.5596655 V (at least 0.45, at most 0.85) at ss_cold_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.55967 to 0.56222
    
    ac ss_cold_low_rc grange=1.0: transimpedance_db=98.137, bandwidth_khz=189.88
    stability ss_cold_low_rc grange=1.0: tia_crossover=1.8624e+05, tia_phase_margin_deg=69.669, tia_crossover_mhz=0.18624, boost_n_crossover=2.4475e+06, boost_n_phase_margin_deg=82.067, boost_n_loop_gain_db=39.096, boost_n_crossover_mhz=2.4475, boost_p_crossover=2.0642e+06, boost_p_phase_margin_deg=82.907, boost_p_loop_gain_db=34.436, boost_p_crossover_mhz=2.0642, sink_reference_f90=5.5037e+06, sink_reference_m90=0.35612, sink_reference_f90_mhz=5.5037, sink_reference_phase_margin_deg=82.828, beta_multiplier_f90=2.0451e+06, beta_multiplier_m90=0.37227, beta_multiplier_f90_mhz=2.0451, beta_multiplier_phase_margin_deg=82.182
    outdc ss_cold_low_rc grange=1.0 mismatch: out_v=0.55999..0.56182(sigma 0.000425), in_v=0.55168..0.55275(sigma 0.000287), isink_avg=4.0183e-07..4.1355e-07(sigma 2.57e-09), sink_na=401.83..413.55(sigma 2.57)

ff_hot_1v62, 100 kohm
---------------------

::

    row transimpedance_100k, met: 99.2568 dBohm (at least 97.5, at most 102.5) at ff_hot_1v62 grange=1.0
    row bandwidth_100k, met: 237.274 kHz (at least 100, at most 300) at ff_hot_1v62 grange=1.0
    row phase_margin_100k, met: 74.02096 deg (at least 55) at ff_hot_1v62 grange=1.0
    row output_dc_100k, met: 0.592402 V (at least 0.45, at most 0.85) at ff_hot_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.5924 to 0.59484
    
    ac ff_hot_1v62 grange=1.0: transimpedance_db=99.257, bandwidth_khz=237.27
    stability ff_hot_1v62 grange=1.0: tia_crossover=2.0364e+06, tia_phase_margin_deg=74.021, tia_crossover_mhz=2.0364, boost_n_crossover=2.6585e+06, boost_n_phase_margin_deg=85.659, boost_n_loop_gain_db=37.155, boost_n_crossover_mhz=2.6585, boost_p_crossover=2.1632e+06, boost_p_phase_margin_deg=86.826, boost_p_loop_gain_db=32.147, boost_p_crossover_mhz=2.1632, sink_reference_f90=3.3792e+06, sink_reference_m90=0.39024, sink_reference_f90_mhz=3.3792, sink_reference_phase_margin_deg=81.436, beta_multiplier_f90=1.973e+06, beta_multiplier_m90=0.3903, beta_multiplier_f90_mhz=1.973, beta_multiplier_phase_margin_deg=81.434
    outdc ff_hot_1v62 grange=1.0 mismatch: out_v=0.5928..0.59439(sigma 0.000406), in_v=0.59272..0.59385(sigma 0.000306), isink_avg=2.9952e-07..3.0668e-07(sigma 1.69e-09), sink_na=299.52..306.68(sigma 1.69)

ff_cold_1v62, 100 kohm
----------------------

::

    row transimpedance_100k, met: 98.7202 dBohm (at least 97.5, at most 102.5) at ff_cold_1v62 grange=1.0
    row bandwidth_100k, met: 236.551 kHz (at least 100, at most 300) at ff_cold_1v62 grange=1.0
    row phase_margin_100k, met: 71.22904 deg (at least 55) at ff_cold_1v62 grange=1.0
    row output_dc_100k, met: 0.5491692 V (at least 0.45, at most 0.85) at ff_cold_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.54917 to 0.55166
    
    ac ff_cold_1v62 grange=1.0: transimpedance_db=98.72, bandwidth_khz=236.55
    stability ff_cold_1v62 grange=1.0: tia_crossover=2.9945e+05, tia_phase_margin_deg=71.229, tia_crossover_mhz=0.29945, boost_n_crossover=2.2871e+06, boost_n_phase_margin_deg=83.813, boost_n_loop_gain_db=38.807, boost_n_crossover_mhz=2.2871, boost_p_crossover=2.2368e+06, boost_p_phase_margin_deg=84.423, boost_p_loop_gain_db=34.486, boost_p_crossover_mhz=2.2368, sink_reference_f90=5.0267e+06, sink_reference_m90=0.41755, sink_reference_f90_mhz=5.0267, sink_reference_phase_margin_deg=80.25, beta_multiplier_f90=1.9765e+06, beta_multiplier_m90=0.36767, beta_multiplier_f90_mhz=1.9765, beta_multiplier_phase_margin_deg=82.369
    outdc ff_cold_1v62 grange=1.0 mismatch: out_v=0.54951..0.55125(sigma 0.000416), in_v=0.54438..0.54546(sigma 0.000292), isink_avg=3.5837e-07..3.6812e-07(sigma 2.17e-09), sink_na=358.37..368.12(sigma 2.17)

ss_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.6719 dBohm (at least 97.5, at most 102.5) at ss_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 245.93 kHz (at least 100, at most 300) at ss_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 64.64736 deg (at least 55) at ss_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.7692291 V (at least 0.45, at most 0.85) at ss_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.76654 to 0.76923
    
    ac ss_hot_1v98_low_rc grange=1.0: transimpedance_db=98.672, bandwidth_khz=245.93
    stability ss_hot_1v98_low_rc grange=1.0: tia_crossover=4.6282e+06, tia_phase_margin_deg=64.647, tia_crossover_mhz=4.6282, boost_n_crossover=3.0685e+06, boost_n_phase_margin_deg=85.883, boost_n_loop_gain_db=35.862, boost_n_crossover_mhz=3.0685, boost_p_crossover=2.1674e+06, boost_p_phase_margin_deg=87.1, boost_p_loop_gain_db=33.775, boost_p_crossover_mhz=2.1674, sink_reference_f90=3.7088e+06, sink_reference_m90=0.39001, sink_reference_f90_mhz=3.7088, sink_reference_phase_margin_deg=81.446, beta_multiplier_f90=2.1358e+06, beta_multiplier_m90=0.39562, beta_multiplier_f90_mhz=2.1358, beta_multiplier_phase_margin_deg=81.208
    outdc ss_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.76705..0.76875(sigma 0.000447), in_v=0.76318..0.76442(sigma 0.000342), isink_avg=3.4277e-07..3.5127e-07(sigma 1.96e-09), sink_na=342.77..351.27(sigma 1.96)

tt_1v62, 100 kohm
-----------------

::

    row transimpedance_100k, met: 100.06 dBohm (at least 97.5, at most 102.5) at tt_1v62 grange=1.0
    row bandwidth_100k, met: 199.423 kHz (at least 100, at most 300) at tt_1v62 grange=1.0
    row phase_margin_100k, met: 77.6007 deg (at least 55) at tt_1v62 grange=1.0
    row output_dc_100k, met: 0.5711393 V (at least 0.45, at most 0.85) at tt_1v62 grange=1.0, 3sigma of 30 samples; 2 values from 0.57114 to 0.57362
    
    ac tt_1v62 grange=1.0: transimpedance_db=100.06, bandwidth_khz=199.42
    stability tt_1v62 grange=1.0: tia_crossover=8.7198e+05, tia_phase_margin_deg=77.601, tia_crossover_mhz=0.87198, boost_n_crossover=2.0022e+06, boost_n_phase_margin_deg=85.42, boost_n_loop_gain_db=38.048, boost_n_crossover_mhz=2.0022, boost_p_crossover=1.7703e+06, boost_p_phase_margin_deg=86.817, boost_p_loop_gain_db=34.605, boost_p_crossover_mhz=1.7703, sink_reference_f90=3.5078e+06, sink_reference_m90=0.37566, sink_reference_f90_mhz=3.5078, sink_reference_phase_margin_deg=82.044, beta_multiplier_f90=1.7558e+06, beta_multiplier_m90=0.3835, beta_multiplier_f90_mhz=1.7558, beta_multiplier_phase_margin_deg=81.719
    outdc tt_1v62 grange=1.0 mismatch: out_v=0.57149..0.57317(sigma 0.000413), in_v=0.57221..0.57331(sigma 0.000298), isink_avg=2.9173e-07..2.996e-07(sigma 1.78e-09), sink_na=291.73..299.6(sigma 1.78)

tt_1v98, 100 kohm
-----------------

::

    row transimpedance_100k, met: 100.059 dBohm (at least 97.5, at most 102.5) at tt_1v98 grange=1.0
    row bandwidth_100k, met: 185.141 kHz (at least 100, at most 300) at tt_1v98 grange=1.0
    row phase_margin_100k, met: 62.49344 deg (at least 55) at tt_1v98 grange=1.0
    row output_dc_100k, met: 0.7366799 V (at least 0.45, at most 0.85) at tt_1v98 grange=1.0, 3sigma of 30 samples; 2 values from 0.73406 to 0.73668
    
    ac tt_1v98 grange=1.0: transimpedance_db=100.06, bandwidth_khz=185.14
    stability tt_1v98 grange=1.0: tia_crossover=4.1946e+06, tia_phase_margin_deg=62.493, tia_crossover_mhz=4.1946, boost_n_crossover=2.1912e+06, boost_n_phase_margin_deg=86.493, boost_n_loop_gain_db=37.679, boost_n_crossover_mhz=2.1912, boost_p_crossover=1.9303e+06, boost_p_phase_margin_deg=87.169, boost_p_loop_gain_db=35.103, boost_p_crossover_mhz=1.9303, sink_reference_f90=3.5216e+06, sink_reference_m90=0.37924, sink_reference_f90_mhz=3.5216, sink_reference_phase_margin_deg=81.896, beta_multiplier_f90=1.8424e+06, beta_multiplier_m90=0.38917, beta_multiplier_f90_mhz=1.8424, beta_multiplier_phase_margin_deg=81.481
    outdc tt_1v98 grange=1.0 mismatch: out_v=0.73449..0.73619(sigma 0.000437), in_v=0.7349..0.73607(sigma 0.000324), isink_avg=2.9426e-07..3.0219e-07(sigma 1.79e-09), sink_na=294.26..302.19(sigma 1.79)

fs_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.9594 dBohm (at least 97.5, at most 102.5) at fs_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 237.156 kHz (at least 100, at most 300) at fs_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 63.07104 deg (at least 55) at fs_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.8003859 V (at least 0.45, at most 0.85) at fs_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.7977 to 0.80039
    
    ac fs_hot_1v98_low_rc grange=1.0: transimpedance_db=98.959, bandwidth_khz=237.16
    stability fs_hot_1v98_low_rc grange=1.0: tia_crossover=4.904e+06, tia_phase_margin_deg=63.071, tia_crossover_mhz=4.904, boost_n_crossover=2.8719e+06, boost_n_phase_margin_deg=86.646, boost_n_loop_gain_db=31.153, boost_n_crossover_mhz=2.8719, boost_p_crossover=2.1968e+06, boost_p_phase_margin_deg=86.377, boost_p_loop_gain_db=35.195, boost_p_crossover_mhz=2.1968, sink_reference_f90=3.7056e+06, sink_reference_m90=0.39294, sink_reference_f90_mhz=3.7056, sink_reference_phase_margin_deg=81.322, beta_multiplier_f90=2.0843e+06, beta_multiplier_m90=0.39492, beta_multiplier_f90_mhz=2.0843, beta_multiplier_phase_margin_deg=81.237
    outdc fs_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.79824..0.79989(sigma 0.000447), in_v=0.79453..0.79578(sigma 0.000348), isink_avg=3.395e-07..3.4703e-07(sigma 1.78e-09), sink_na=339.5..347.03(sigma 1.78)

sf_hot_1v98_low_rc, 100 kohm
----------------------------

::

    row transimpedance_100k, met: 98.958 dBohm (at least 97.5, at most 102.5) at sf_hot_1v98_low_rc grange=1.0
    row bandwidth_100k, met: 237.456 kHz (at least 100, at most 300) at sf_hot_1v98_low_rc grange=1.0
    row phase_margin_100k, met: 63.50426 deg (at least 55) at sf_hot_1v98_low_rc grange=1.0
    row output_dc_100k, met: 0.7301563 V (at least 0.45, at most 0.85) at sf_hot_1v98_low_rc grange=1.0, 3sigma of 30 samples; 2 values from 0.72748 to 0.73016
    
    ac sf_hot_1v98_low_rc grange=1.0: transimpedance_db=98.958, bandwidth_khz=237.46
    stability sf_hot_1v98_low_rc grange=1.0: tia_crossover=4.704e+06, tia_phase_margin_deg=63.504, tia_crossover_mhz=4.704, boost_n_crossover=3.0254e+06, boost_n_phase_margin_deg=85.857, boost_n_loop_gain_db=37.24, boost_n_crossover_mhz=3.0254, boost_p_crossover=2.3021e+06, boost_p_phase_margin_deg=87.358, boost_p_loop_gain_db=31.952, boost_p_crossover_mhz=2.3021, sink_reference_f90=3.3927e+06, sink_reference_m90=0.39016, sink_reference_f90_mhz=3.3927, sink_reference_phase_margin_deg=81.439, beta_multiplier_f90=2.1192e+06, beta_multiplier_m90=0.39084, beta_multiplier_f90_mhz=2.1192, beta_multiplier_phase_margin_deg=81.411
    outdc sf_hot_1v98_low_rc grange=1.0 mismatch: out_v=0.72799..0.72967(sigma 0.000446), in_v=0.72737..0.72861(sigma 0.000343), isink_avg=3.0471e-07..3.1281e-07(sigma 1.87e-09), sink_na=304.71..312.81(sigma 1.87)

tt
--

::

    row open_loop_gain, met: 105.8065 dB (at least 75) at tt
    row open_loop_gain_unboosted, measured: 70.31087 dB (no limit) at tt
    row x_headroom, met: 0.3082784 V (at least 0) at tt
    row in_headroom_low, met: 0.2034666 V (at least 0) at tt
    row in_headroom_high, met: 0.1965334 V (at least 0) at tt
    row mn1_vds_headroom, met: 0.1537314 V (at least 0) at tt
    row mn2_vds_headroom, met: 0.717519 V (at least 0) at tt
    row mp1_vsd_headroom, met: 0.1364389 V (at least 0) at tt
    row mp2_vsd_headroom, met: 0.4082784 V (at least 0) at tt
    row gcn_headroom, met: 0.3430627 V (at least 0) at tt
    row gcp_headroom, met: 0.3650136 V (at least 0) at tt
    row booster_window, met: 0.3347541 V (at least 0.05) at tt sample 27; 30 values from 0.33475 to 0.34991
    row boost_n_tail_headroom, met: 0.3627572 V (at least 0) at tt
    row boost_p_tail_headroom, met: 0.5116292 V (at least 0) at tt
    
    openloop tt: in_v=0.65347, in_margin_low=0.20347, in_margin_high=0.19653, mn1_vds_margin=0.15373, mn2_vds_margin=0.71752, mp1_vsd_margin=0.13644, mp2_vsd_margin=0.40828, x_margin=0.30828, gcn_margin=0.34306, gcn_floor_margin=0.76464, gcp_margin=0.36501, gcp_ceiling_margin=0.44852, booster_margin=0.34306, boost_n_tail_margin=0.36276, boost_p_tail_margin=0.51163, core_ua=23.605, gain_db=105.81, gain_unboosted_db=70.311
    openloop tt mismatch: in_v=0.65288..0.65401(sigma 0.000307), in_margin_low=0.20288..0.20401(sigma 0.000307), in_margin_high=0.19599..0.19712(sigma 0.000307), mn1_vds_margin=0.14469..0.166(sigma 0.00497), mn2_vds_margin=0.70093..0.7306(sigma 0.00655), mp1_vsd_margin=0.11749..0.15379(sigma 0.00836), mp2_vsd_margin=0.39109..0.43015(sigma 0.0104), x_margin=0.29109..0.33015(sigma 0.0104), gcn_margin=0.33475..0.34991(sigma 0.00391), gcn_floor_margin=0.75309..0.78045(sigma 0.00588), gcp_margin=0.35889..0.37624(sigma 0.00403), gcp_ceiling_margin=0.41621..0.47098(sigma 0.0114), booster_margin=0.33475..0.34991(sigma 0.00391), boost_n_tail_margin=0.35382..0.37282(sigma 0.00536), boost_p_tail_margin=0.49326..0.52158(sigma 0.00722), core_ua=23.313..23.856(sigma 0.138), gain_db=104.12..107.06(sigma 0.634), gain_unboosted_db=68.817..71.49(sigma 0.596)

ss_cold
-------

::

    row open_loop_gain, met: 110.4243 dB (at least 75) at ss_cold
    row open_loop_gain_unboosted, measured: 76.3128 dB (no limit) at ss_cold
    row x_headroom, met: 0.2657802 V (at least 0) at ss_cold
    row in_headroom_low, met: 0.1022055 V (at least 0) at ss_cold
    row in_headroom_high, met: 0.2977945 V (at least 0) at ss_cold
    row mn1_vds_headroom, met: 0.1724945 V (at least 0) at ss_cold
    row mn2_vds_headroom, met: 0.7997816 V (at least 0) at ss_cold
    row mp1_vsd_headroom, met: 0.1417811 V (at least 0) at ss_cold
    row mp2_vsd_headroom, met: 0.3657802 V (at least 0) at ss_cold
    row gcn_headroom, met: 0.5571198 V (at least 0) at ss_cold
    row gcp_headroom, met: 0.3423447 V (at least 0) at ss_cold
    row booster_window, met: 0.335151 V (at least 0.05) at ss_cold sample 22; 30 values from 0.33515 to 0.3561
    row boost_n_tail_headroom, met: 0.1337463 V (at least 0) at ss_cold
    row boost_p_tail_headroom, met: 0.4011486 V (at least 0) at ss_cold
    
    openloop ss_cold: in_v=0.55221, in_margin_low=0.10221, in_margin_high=0.29779, mn1_vds_margin=0.17249, mn2_vds_margin=0.79978, mp1_vsd_margin=0.14178, mp2_vsd_margin=0.36578, x_margin=0.26578, gcn_margin=0.55712, gcn_floor_margin=0.63331, gcp_margin=0.34234, gcp_ceiling_margin=0.48106, booster_margin=0.34234, boost_n_tail_margin=0.13375, boost_p_tail_margin=0.40115, core_ua=0.58022, gain_db=110.42, gain_unboosted_db=76.313
    openloop ss_cold mismatch: in_v=0.55168..0.55275(sigma 0.000287), in_margin_low=0.10168..0.10275(sigma 0.000287), in_margin_high=0.29725..0.29832(sigma 0.000287), mn1_vds_margin=0.16383..0.18386(sigma 0.00473), mn2_vds_margin=0.78313..0.81453(sigma 0.0067), mp1_vsd_margin=0.1204..0.16275(sigma 0.00951), mp2_vsd_margin=0.34518..0.38915(sigma 0.0114), x_margin=0.24518..0.28915(sigma 0.0114), gcn_margin=0.54829..0.56435(sigma 0.00415), gcn_floor_margin=0.62209..0.64844(sigma 0.00575), gcp_margin=0.33515..0.3561(sigma 0.00457), gcp_ceiling_margin=0.44624..0.50797(sigma 0.0124), booster_margin=0.33515..0.3561(sigma 0.00457), boost_n_tail_margin=0.12523..0.14457(sigma 0.00543), boost_p_tail_margin=0.37949..0.4105(sigma 0.00793), core_ua=0.56699..0.59312(sigma 0.00664), gain_db=109.06..111.34(sigma 0.492), gain_unboosted_db=74.879..77.335(sigma 0.529)

ss_hot
------

::

    row open_loop_gain, met: 107.0629 dB (at least 75) at ss_hot
    row open_loop_gain_unboosted, measured: 72.22923 dB (no limit) at ss_hot
    row x_headroom, met: 0.2422296 V (at least 0) at ss_hot
    row in_headroom_low, met: 0.1491206 V (at least 0) at ss_hot
    row in_headroom_high, met: 0.2508794 V (at least 0) at ss_hot
    row mn1_vds_headroom, met: 0.1644486 V (at least 0) at ss_hot
    row mn2_vds_headroom, met: 0.5820023 V (at least 0) at ss_hot
    row mp1_vsd_headroom, met: 0.1653529 V (at least 0) at ss_hot
    row mp2_vsd_headroom, met: 0.3422296 V (at least 0) at ss_hot
    row gcn_headroom, met: 0.2867026 V (at least 0) at ss_hot
    row gcp_headroom, met: 0.3452416 V (at least 0) at ss_hot
    row booster_window, met: 0.2783856 V (at least 0.05) at ss_hot sample 27; 30 values from 0.27839 to 0.29349
    row boost_n_tail_headroom, met: 0.2663673 V (at least 0) at ss_hot
    row boost_p_tail_headroom, met: 0.3492258 V (at least 0) at ss_hot
    
    openloop ss_hot: in_v=0.59912, in_margin_low=0.14912, in_margin_high=0.25088, mn1_vds_margin=0.16445, mn2_vds_margin=0.582, mp1_vsd_margin=0.16535, mp2_vsd_margin=0.34223, x_margin=0.24223, gcn_margin=0.2867, gcn_floor_margin=0.71167, gcp_margin=0.34524, gcp_ceiling_margin=0.41293, booster_margin=0.2867, boost_n_tail_margin=0.26637, boost_p_tail_margin=0.34923, core_ua=12.85, gain_db=107.06, gain_unboosted_db=72.229
    openloop ss_hot mismatch: in_v=0.59855..0.59967(sigma 0.000304), in_margin_low=0.14855..0.14967(sigma 0.000304), in_margin_high=0.25033..0.25145(sigma 0.000304), mn1_vds_margin=0.15534..0.17682(sigma 0.00503), mn2_vds_margin=0.56545..0.59583(sigma 0.00665), mp1_vsd_margin=0.14579..0.18359(sigma 0.00872), mp2_vsd_margin=0.32402..0.36485(sigma 0.0107), x_margin=0.22402..0.26485(sigma 0.0107), gcn_margin=0.27839..0.29349(sigma 0.0039), gcn_floor_margin=0.69971..0.72783(sigma 0.00602), gcp_margin=0.33879..0.35646(sigma 0.00422), gcp_ceiling_margin=0.37992..0.43676(sigma 0.0119), booster_margin=0.27839..0.29349(sigma 0.0039), boost_n_tail_margin=0.2573..0.27672(sigma 0.00539), boost_p_tail_margin=0.33095..0.35894(sigma 0.00718), core_ua=12.686..12.995(sigma 0.0785), gain_db=105.78..108.01(sigma 0.47), gain_unboosted_db=71.157..73.099(sigma 0.428)

ff_cold
-------

::

    row open_loop_gain, met: 102.2238 dB (at least 75) at ff_cold
    row open_loop_gain_unboosted, measured: 66.05876 dB (no limit) at ff_cold
    row x_headroom, met: 0.3815673 V (at least 0) at ff_cold
    row in_headroom_low, met: 0.2572223 V (at least 0) at ff_cold
    row in_headroom_high, met: 0.1427777 V (at least 0) at ff_cold
    row mn1_vds_headroom, met: 0.1524644 V (at least 0) at ff_cold
    row mn2_vds_headroom, met: 0.8732262 V (at least 0) at ff_cold
    row mp1_vsd_headroom, met: 0.09294601 V (at least 0) at ff_cold
    row mp2_vsd_headroom, met: 0.4815673 V (at least 0) at ff_cold
    row gcn_headroom, met: 0.4162078 V (at least 0) at ff_cold
    row gcp_headroom, met: 0.3820555 V (at least 0) at ff_cold
    row booster_window, met: 0.3764706 V (at least 0.05) at ff_cold sample 4; 30 values from 0.37647 to 0.39344
    row boost_n_tail_headroom, met: 0.4440356 V (at least 0) at ff_cold
    row boost_p_tail_headroom, met: 0.6857897 V (at least 0) at ff_cold
    
    openloop ff_cold: in_v=0.70722, in_margin_low=0.25722, in_margin_high=0.14278, mn1_vds_margin=0.15246, mn2_vds_margin=0.87323, mp1_vsd_margin=0.092946, mp2_vsd_margin=0.48157, x_margin=0.38157, gcn_margin=0.41621, gcn_floor_margin=0.82046, gcp_margin=0.38206, gcp_ceiling_margin=0.48486, booster_margin=0.38206, boost_n_tail_margin=0.44404, boost_p_tail_margin=0.68579, core_ua=40.469, gain_db=102.22, gain_unboosted_db=66.059
    openloop ff_cold mismatch: in_v=0.70662..0.70775(sigma 0.000311), in_margin_low=0.25662..0.25775(sigma 0.000311), in_margin_high=0.14225..0.14338(sigma 0.000311), mn1_vds_margin=0.1436..0.1642(sigma 0.00477), mn2_vds_margin=0.85687..0.88568(sigma 0.00643), mp1_vsd_margin=0.07508..0.1088(sigma 0.00789), mp2_vsd_margin=0.46608..0.50271(sigma 0.00996), x_margin=0.36608..0.40271(sigma 0.00996), gcn_margin=0.40791..0.42316(sigma 0.00389), gcn_floor_margin=0.80951..0.83539(sigma 0.0056), gcp_margin=0.37647..0.39344(sigma 0.00386), gcp_ceiling_margin=0.45387..0.50519(sigma 0.0109), booster_margin=0.37647..0.39344(sigma 0.00386), boost_n_tail_margin=0.43546..0.4538(sigma 0.00528), boost_p_tail_margin=0.66832..0.69614(sigma 0.0071), core_ua=39.978..40.891(sigma 0.23), gain_db=99.726..104.09(sigma 0.994), gain_unboosted_db=63.705..67.855(sigma 0.96)

ff_hot
------

::

    row open_loop_gain, met: 98.35 dB (at least 75) at ff_hot
    row open_loop_gain_unboosted, measured: 62.67261 dB (no limit) at ff_hot
    row x_headroom, met: 0.2568273 V (at least 0) at ff_hot
    row in_headroom_low, met: 0.3094023 V (at least 0) at ff_hot
    row in_headroom_high, met: 0.09059768 V (at least 0) at ff_hot
    row mn1_vds_headroom, met: 0.1044794 V (at least 0) at ff_hot
    row mn2_vds_headroom, met: 0.6028008 V (at least 0) at ff_hot
    row mp1_vsd_headroom, met: 0.1251007 V (at least 0) at ff_hot
    row mp2_vsd_headroom, met: 0.3568273 V (at least 0) at ff_hot
    row gcn_headroom, met: 0.1746372 V (at least 0) at ff_hot
    row gcp_headroom, met: 0.4080917 V (at least 0) at ff_hot
    row booster_window, met: 0.1668072 V (at least 0.05) at ff_hot sample 27; 30 values from 0.16681 to 0.1812
    row boost_n_tail_headroom, met: 0.5473899 V (at least 0) at ff_hot
    row boost_p_tail_headroom, met: 0.5797293 V (at least 0) at ff_hot
    
    openloop ff_hot: in_v=0.7594, in_margin_low=0.3094, in_margin_high=0.090598, mn1_vds_margin=0.10448, mn2_vds_margin=0.6028, mp1_vsd_margin=0.1251, mp2_vsd_margin=0.35683, x_margin=0.25683, gcn_margin=0.17464, gcn_floor_margin=0.8972, gcp_margin=0.40809, gcp_ceiling_margin=0.43725, booster_margin=0.17464, boost_n_tail_margin=0.54739, boost_p_tail_margin=0.57973, core_ua=98.972, gain_db=98.35, gain_unboosted_db=62.673
    openloop ff_hot mismatch: in_v=0.75874..0.76(sigma 0.000349), in_margin_low=0.30874..0.31(sigma 0.000349), in_margin_high=0.090004..0.091257(sigma 0.000349), mn1_vds_margin=0.0955..0.11694(sigma 0.005), mn2_vds_margin=0.58632..0.61483(sigma 0.00654), mp1_vsd_margin=0.10747..0.14012(sigma 0.00773), mp2_vsd_margin=0.34136..0.37778(sigma 0.01), x_margin=0.24136..0.27778(sigma 0.01), gcn_margin=0.16681..0.1812(sigma 0.00367), gcn_floor_margin=0.8856..0.91313(sigma 0.00587), gcp_margin=0.40247..0.41808(sigma 0.00367), gcp_ceiling_margin=0.40648..0.45675(sigma 0.011), booster_margin=0.16681..0.1812(sigma 0.00367), boost_n_tail_margin=0.53834..0.55656(sigma 0.00524), boost_p_tail_margin=0.56351..0.59004(sigma 0.00685), core_ua=98.359..99.512(sigma 0.273), gain_db=96.892..99.478(sigma 0.561), gain_unboosted_db=61.427..63.727(sigma 0.527)

How the figures were made
-------------------------

The figures come from the channel with every leaf cell extracted from its layout, after
``make layout``. ``outdc`` and ``openloop`` run 30 mismatch samples. Each crossing corner is
run again in the 100 kohm range (``g`` high), where only the rows of that range apply. The benches are those of CI,
and the rows are those of the specification (included from the locked limits) with the headroom
rows of ``benches/targets.toml``. ``python3 -m kontia.crossings`` ran one command a crossing corner, and
``openloop`` alone at each of the five sign-off corners, and copied what signoff printed, for example:

::

    signoff sim benches/targets.toml openloop stability outdc ac --corner ss_cold_low_rc -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc
    signoff sim benches/targets.toml stability outdc ac --corner ss_cold_low_rc --at grange=1 -j 6 --out build/signoff/targets.crossings.ss_cold_low_rc_100k
    signoff sim benches/targets.toml openloop --corner tt -j 6 --out build/signoff/targets.crossings.tt
