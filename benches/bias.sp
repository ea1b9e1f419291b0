* kontia branch currents after a settled transient
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u

* SUPPLY AMMETERS
vam_core vdd vdd_core 0
vam_boostn vdd vdd_boostn 0
vam_boostp vdd vdd_boostp 0
vam_bias vdd vdd_bias 0
vam_sink vdd vdd_sink 0
vam_follower vdd vdd_follower 0

xcore pd x gcn gcp sn sp vdd_core vss kontia_core
xboostn sn vrefn gcn pbias vdd_boostn vss kontia_boost_n
xboostp sp vrefp gcp nbias vdd_boostp vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdd_bias vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 vdd_sink vss kontia_sink
xfollower x out nbias vdd_follower vss kontia_follower
xfeedback out pd g vss kontia_feedback

.control
save v(vdd) i(vdd) i(vam_core) i(vam_boostn) i(vam_boostp) i(vam_bias) i(vam_sink) i(vam_follower)
+ @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmb2.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmc4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmr1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmr2.msky130_fd_pr__pfet_01v8[id]
tran 10u 20m

* SETTLED LEVELS
meas tran i_total avg i(vdd) from=18m to=20m
meas tran vsupply avg v(vdd) from=18m to=20m
meas tran i_core avg i(vam_core) from=18m to=20m
meas tran i_boostn avg i(vam_boostn) from=18m to=20m
meas tran i_boostp avg i(vam_boostp) from=18m to=20m
meas tran i_bias avg i(vam_bias) from=18m to=20m
meas tran i_sink avg i(vam_sink) from=18m to=20m
meas tran i_follower avg i(vam_follower) from=18m to=20m
meas tran i_unit1 avg @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id] from=18m to=20m
meas tran i_unit2 avg @m.xbias.xmb2.msky130_fd_pr__nfet_01v8[id] from=18m to=20m
meas tran i_isink avg @m.xbias.xmc4.msky130_fd_pr__pfet_01v8_lvt[id] from=18m to=20m
meas tran i_replica_n avg @m.xbias.xmr1.msky130_fd_pr__nfet_01v8[id] from=18m to=20m
meas tran i_replica_p avg @m.xbias.xmr2.msky130_fd_pr__pfet_01v8[id] from=18m to=20m

* Supply currents flow out of the sources' plus nodes, so they read negative.
let total_ua = -i_total * 1e6
let core_ua = i_core * 1e6
let boost_n_ua = i_boostn * 1e6
let boost_p_ua = i_boostp * 1e6
let bias_ua = i_bias * 1e6
let sink_vdd_ua = i_sink * 1e6
let follower_ua = i_follower * 1e6
let multiplier_ua = (abs(i_unit1) + abs(i_unit2)) * 1e6
let isink_ua = abs(i_isink) * 1e6
let replicas_ua = (abs(i_replica_n) + abs(i_replica_p)) * 1e6
let power_uw = total_ua * vsupply
print total_ua core_ua boost_n_ua boost_p_ua bias_ua sink_vdd_ua follower_ua
print multiplier_ua isink_ua replicas_ua power_uw
.endc
.end
