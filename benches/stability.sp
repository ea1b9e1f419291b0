* kontia loop gains by double injection
.include photodiode.sp
.include fixture.sp

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u

* CHANNEL WITH THREE PROBES
* Each probe is a zero-volt source from the driving output (f side) to its load (r side),
* with a current source into the load side. Both stay at zero except in their own runs.
xcore pd x gcn gcp sn sp vdd vss kontia_core
xboostn sn vrefn gcn_f pbias vdd vss kontia_boost_n
xboostp sp vrefp gcp_f nbias vdd vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdd vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 vdd vss kontia_sink
xfollower x out_f nbias vdd vss kontia_follower
xfeedback out pd g vss kontia_feedback
vzm out out_f dc 0 ac 0
izm 0 out dc 0 ac 0
vzn gcn gcn_f dc 0 ac 0
izn 0 gcn dc 0 ac 0
vzp gcp gcp_f dc 0 ac 0
izp 0 gcp dc 0 ac 0

.control
op

* MAIN LOOP AT THE FOLLOWER OUTPUT
alter vzm acmag=1
ac dec 40 1k 1g
alter vzm acmag=0
alter izm acmag=1
ac dec 40 1k 1g
alter izm acmag=0
let tv = -ac1.v(out_f)/ac1.v(out)
let ti = i(vzm)/(1 - i(vzm))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop)*180/pi
meas ac tia_crossover find frequency when loop_db=0
meas ac tia_phase_margin_deg find loop_deg when loop_db=0
let tia_crossover_mhz = tia_crossover/1e6
print tia_crossover_mhz

* BOOST_N LOOP AT ITS OUTPUT
alter vzn acmag=1
ac dec 40 1k 1g
alter vzn acmag=0
alter izn acmag=1
ac dec 40 1k 1g
alter izn acmag=0
let tv = -ac3.v(gcn_f)/ac3.v(gcn)
let ti = i(vzn)/(1 - i(vzn))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop)*180/pi
meas ac boost_n_crossover find frequency when loop_db=0
meas ac boost_n_phase_margin_deg find loop_deg when loop_db=0
meas ac boost_n_loop_gain_db find loop_db at=1k
let boost_n_crossover_mhz = boost_n_crossover/1e6
print boost_n_crossover_mhz

* BOOST_P LOOP AT ITS OUTPUT
alter vzp acmag=1
ac dec 40 1k 1g
alter vzp acmag=0
alter izp acmag=1
ac dec 40 1k 1g
alter izp acmag=0
let tv = -ac5.v(gcp_f)/ac5.v(gcp)
let ti = i(vzp)/(1 - i(vzp))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop)*180/pi
meas ac boost_p_crossover find frequency when loop_db=0
meas ac boost_p_phase_margin_deg find loop_deg when loop_db=0
meas ac boost_p_loop_gain_db find loop_db at=1k
let boost_p_crossover_mhz = boost_p_crossover/1e6
print boost_p_crossover_mhz
.endc
.end
