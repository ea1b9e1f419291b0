* kontia open-loop gain inside the closed loop, and headroom
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u ac 1

xcore pd x gcn gcp sn sp vdd vss kontia_core
xboostn sn vrefn gcn pbias vdd vss kontia_boost_n
xboostp sp vrefp gcp nbias vdd vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdd vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 vdd vss kontia_sink
xfollower x out nbias vdd vss kontia_follower
xfeedback out pd vss kontia_feedback

* Open at DC, so the operating point is the same in both runs; 1 F holds the booster outputs
* at AC ground for the unboosted figure.
chold_n gcn vss 1e-18
chold_p gcp vss 1e-18

.control
op

* HEADROOM
let vdsat_mn1 = abs(@m.xcore.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_mn2 = abs(@m.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_mp1 = abs(@m.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp2 = abs(@m.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_bn = abs(@m.xboostn.xmb.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_bp = abs(@m.xboostp.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let in_v = v(pd)
let in_margin_low = v(pd) - 0.45
let in_margin_high = 0.85 - v(pd)
let mn1_vds_margin = v(sn) - vdsat_mn1
let mn2_vds_margin = v(x) - v(sn) - vdsat_mn2
let mp1_vsd_margin = v(vdd) - v(sp) - vdsat_mp1
let mp2_vsd_margin = v(sp) - v(x) - vdsat_mp2
let x_margin = mp2_vsd_margin - 0.1
let gcn_margin = v(xboostn.tail) - v(gcn) - vdsat_bn
let gcp_margin = v(gcp) - v(xboostp.tail) - vdsat_bp
let boost_n_tail_margin = v(vdd) - v(xboostn.tail) - 0.2
let boost_p_tail_margin = v(xboostp.tail) - 0.2
print in_v in_margin_low in_margin_high
print mn1_vds_margin mn2_vds_margin mp1_vsd_margin mp2_vsd_margin x_margin
print gcn_margin gcp_margin boost_n_tail_margin boost_p_tail_margin
let core_ua = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
print core_ua

* BOOSTED
ac lin 1 0.1 0.1
let gain_db = db(v(out)/v(pd))
print gain_db

* UNBOOSTED
alter chold_n capacitance=1
alter chold_p capacitance=1
ac lin 1 0.1 0.1
let gain_unboosted_db = db(v(out)/v(pd))
print gain_unboosted_db
.endc
.end
