* kontia output DC level and sink current
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u

* CHANNEL
* The leaves of netlist/kontia.sp, with an ammeter at the sink's in port: the drawn sink's devices
* are renumbered on extraction, so its current is taken at the port.
xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdda vss kontia_bias
vam_sink pd sink_in 0
xsink sink_in isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out nbias vdda vss kontia_follower
xfeedback out pd g vss kontia_feedback

.control
save v(out) v(pd) i(vam_sink)
tran 10u 20m
meas tran out_v avg v(out) from=18m to=20m
meas tran in_v avg v(pd) from=18m to=20m
let isink = i(vam_sink)
meas tran isink_avg avg isink from=18m to=20m
let sink_na = isink_avg * 1e9
print sink_na
.endc
.end
