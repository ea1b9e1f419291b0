* kontia photodiode transimpedance channel
.subckt kontia pd out d4 d3 d2 d1 d0 g en vdd vss
xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdda vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out nbias vdda vss kontia_follower
xfeedback out pd g vss kontia_feedback
.ends kontia
