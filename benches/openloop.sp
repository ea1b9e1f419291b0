* kontia open-loop gain inside the closed loop, and headroom
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u ac 1

xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdda vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out nbias vdda vss kontia_follower
xfeedback out pd g vss kontia_feedback

* Open at DC, so the operating point is the same in both runs; 1 F holds the booster outputs
* at AC ground for the unboosted figure.
chold_n gcn vss 1e-18
chold_p gcp vss 1e-18

* VDSAT REPLICAS
* Extraction renumbers the drawn devices, so their Vdsat cannot be probed. Each margin takes it
* from a bench copy of the device whose terminals follow the drawn one's through unity-gain
* sources. The copy draws its own mismatch, which moves Vdsat by a few tenths of a millivolt. The
* pfet copies run from a copy of vdda, so their current stays out of the header.
ecopy vdda_copy 0 vdda 0 1
emn1_d rmn1_d 0 sn 0 1
emn1_g rmn1_g 0 pd 0 1
xrmn1 rmn1_d rmn1_g vss vss sky130_fd_pr__nfet_01v8 W=52 L=4 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58
emp1_d rmp1_d 0 sp 0 1
emp1_g rmp1_g 0 pd 0 1
xrmp1 rmp1_d rmp1_g vdda_copy vdda_copy sky130_fd_pr__pfet_01v8 W=60 L=1.6 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
emn2_d rmn2_d 0 x 0 1
emn2_g rmn2_g 0 gcn 0 1
emn2_s rmn2_s 0 sn 0 1
xrmn2 rmn2_d rmn2_g rmn2_s vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
emp2_d rmp2_d 0 x 0 1
emp2_g rmp2_g 0 gcp 0 1
emp2_s rmp2_s 0 sp 0 1
xrmp2 rmp2_d rmp2_g rmp2_s vdda_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
ebn_d rbn_d 0 gcn 0 1
ebn_g rbn_g 0 sn 0 1
ebn_s rbn_s 0 xboostn.tail 0 1
xrbn rbn_d rbn_g rbn_s rbn_s sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ebnl_g rbnl_g 0 xboostn.dref 0 1
xrbnl rbn_d rbnl_g vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ebp_d rbp_d 0 gcp 0 1
ebp_g rbp_g 0 sp 0 1
ebp_s rbp_s 0 xboostp.tail 0 1
xrbp rbp_d rbp_g rbp_s vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ebpl_g rbpl_g 0 xboostp.dref 0 1
xrbpl rbp_d rbpl_g vdda_copy vdda_copy sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op

* HEADROOM
let vdsat_mn1 = abs(@m.xrmn1.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_mn2 = abs(@m.xrmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_mp1 = abs(@m.xrmp1.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp2 = abs(@m.xrmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_bn = abs(@m.xrbn.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_bnl = abs(@m.xrbnl.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_bp = abs(@m.xrbp.msky130_fd_pr__nfet_01v8[vdsat])
let vdsat_bpl = abs(@m.xrbpl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let in_v = v(pd)
let in_margin_low = v(pd) - 0.45
let in_margin_high = 0.85 - v(pd)
let mn1_vds_margin = v(sn) - vdsat_mn1
let mn2_vds_margin = v(x) - v(sn) - vdsat_mn2
let mp1_vsd_margin = v(vdda) - v(sp) - vdsat_mp1
let mp2_vsd_margin = v(sp) - v(x) - vdsat_mp2
let x_margin = mp2_vsd_margin - 0.1
let gcn_margin = v(xboostn.tail) - v(gcn) - vdsat_bn
let gcn_floor_margin = v(gcn) - vdsat_bnl
let gcp_margin = v(gcp) - v(xboostp.tail) - vdsat_bp
let gcp_ceiling_margin = v(vdda) - v(gcp) - vdsat_bpl
let booster_margin = min(min(gcn_margin, gcn_floor_margin), min(gcp_margin, gcp_ceiling_margin))
let boost_n_tail_margin = v(vdda) - v(xboostn.tail) - 0.2
let boost_p_tail_margin = v(xboostp.tail) - 0.2
print in_v in_margin_low in_margin_high
print mn1_vds_margin mn2_vds_margin mp1_vsd_margin mp2_vsd_margin x_margin
print gcn_margin gcn_floor_margin gcp_margin gcp_ceiling_margin booster_margin
print boost_n_tail_margin boost_p_tail_margin
let core_ua = @m.xrmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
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
