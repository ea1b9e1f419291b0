* kontia photodiode transimpedance channel
.subckt kontia pd out d4 d3 d2 d1 d0 g vdd vss
xcore pd x gcn gcp sn sp vdd vss kontia_core
xboostn sn vrefn gcn pbias vdd vss kontia_boost_n
xboostp sp vrefp gcp nbias vdd vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdd vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 vdd vss kontia_sink
xfollower x out nbias vdd vss kontia_follower
xfeedback out pd g vss kontia_feedback
.ends kontia
