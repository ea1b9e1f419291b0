* kontia branch currents after a settled transient
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u

* SUPPLY AMMETERS
vam_core vdda vdd_core 0
vam_boostn vdda vdd_boostn 0
vam_boostp vdda vdd_boostp 0
vam_bias vdda vdd_bias 0
vam_sink vdda vdd_sink 0
vam_follower vdda vdd_follower 0

xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdd_core vss kontia_core
xboostn sn vrefn gcn pbias vdd_boostn vss kontia_boost_n
xboostp sp vrefp gcp nbias vdd_boostp vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink_bias vdd_bias vss kontia_bias
vam_isink isink_bias isink 0
xsink pd isink d0 d1 d2 d3 d4 hold vdd_sink vss kontia_sink
xfollower x out nbias vdd_follower vss kontia_follower
xfeedback out pd g vss kontia_feedback

* BENCH COPIES
* Extraction renumbers the bias cell's devices, so the branches inside it are read from copies whose
* terminals follow the drawn ones through unity-gain sources, with ammeters in series. RB's copy
* follows rb, so it carries MB2's current. The pfet copy runs from its own copy of vdda to keep its
* current out of i(vdd).
ecopy vdd_copy 0 vdda 0 1
emb1 mb1_g 0 nbias 0 1
vmb1 mb1_g mb1_d 0
xmb1 mb1_d mb1_g vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
erb rb_copy 0 xbias.rb 0 1
vrb rb_copy rb_end 0
xrb rb_end vss vss sky130_fd_pr__res_high_po w=0.35 l=140
emr1_g mr1_g 0 pd 0 1
emr1_d mr1_e 0 vrefn 0 1
vmr1 mr1_e mr1_d 0
xmr1 mr1_d mr1_g vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=4 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
emr2_g mr2_g 0 pd 0 1
emr2_d mr2_e 0 vrefp 0 1
vmr2 mr2_d mr2_e 0
xmr2 mr2_d mr2_g vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 W=1.5 L=1.6 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

.control
save v(vdd) i(vdd) i(vam_core) i(vam_boostn) i(vam_boostp) i(vam_bias) i(vam_sink) i(vam_follower)
+ i(vam_isink) i(vmb1) i(vrb) i(vmr1) i(vmr2)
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
meas tran i_unit1 avg i(vmb1) from=18m to=20m
meas tran i_unit2 avg i(vrb) from=18m to=20m
meas tran i_isink avg i(vam_isink) from=18m to=20m
meas tran i_replica_n avg i(vmr1) from=18m to=20m
meas tran i_replica_p avg i(vmr2) from=18m to=20m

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
