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
xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn_f pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp_f nbias vdda vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdda vss kontia_bias
xsink pd isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out_f nbias vdda vss kontia_follower
xfeedback out pd g vss kontia_feedback
vzm out out_f dc 0 ac 0
izm 0 out dc 0 ac 0
vzn gcn gcn_f dc 0 ac 0
izn 0 gcn dc 0 ac 0
vzp gcp gcp_f dc 0 ac 0
izp 0 gcp dc 0 ac 0

* BIAS LOOP PROBES
* The bias loops are read closed, since the drawn cell leaves no wire to break. A small current goes
* into the loop's high-impedance node and the response is read one stage round the loop, where it
* follows T/(1 + T). Peaking and overshoot vanish above 65.5 and 76 deg, so the second-order
* equivalent is read at the response's -90 deg point instead, where its magnitude is 1/(2 zeta) of
* the low-frequency value, and zeta gives the margin of a two-pole loop. On the schematic the sink
* reference reads 6 to 8 deg above a double-injection probe at the five corners.
isr 0 xbias.vgd dc 0 ac 0

* BETA MULTIPLIER PROBE
* The loop runs through pbias and nbias, both ports of the extracted bias cell, and is read with a
* small current into each in turn. Its gain is the product of the two stage gains, v(nbias)/v(pbias)
* with the current into pbias and v(pbias)/v(nbias) with the current into nbias. This is exact at
* every frequency and needs no broken wire and no copy of a device.
ibm 0 pbias dc 0 ac 0
ibn 0 nbias dc 0 ac 0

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

* SINK REFERENCE LOOP
* Injected at vgd (MC1's drain and XCC), read at vg (MC2's source, MC1's gate)
alter isr acmag=1
ac dec 40 1k 1g
alter isr acmag=0
let response = v(xbias.vg)/v(xbias.vg)[0]
let response_mag = mag(response)
let response_deg = cph(response)*180/pi
meas ac sink_reference_f90 when response_deg=-90
meas ac sink_reference_m90 find response_mag when response_deg=-90
let zeta = 1/(2*sink_reference_m90)
let sink_reference_phase_margin_deg = atan(2*zeta/sqrt(sqrt(1 + 4*zeta*zeta*zeta*zeta) - 2*zeta*zeta))*180/pi
let sink_reference_f90_mhz = sink_reference_f90/1e6
print sink_reference_f90_mhz sink_reference_phase_margin_deg

* BETA MULTIPLIER LOOP
* Positive, so it holds while its gain stays below 1 at every frequency. The sweep starts at 1 Hz
* for the DC value.
alter ibm acmag=1
ac dec 40 1 1g
alter ibm acmag=0
let beta_forward = v(nbias)/v(pbias)
set beta_plot = $curplot
alter ibn acmag=1
ac dec 40 1 1g
alter ibn acmag=0
let beta_loop = {$beta_plot}.beta_forward*v(pbias)/v(nbias)
let beta_multiplier_loop_gain = vecmax(mag(beta_loop))
let beta_multiplier_loop_gain_dc = real(beta_loop[0])
print beta_multiplier_loop_gain beta_multiplier_loop_gain_dc
.endc
.end
