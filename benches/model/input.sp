* kontia model block: admittance of the input node

vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}
vlogic vlogic 0 {vdd}

* Sources hold in at the trip point and x at its level in the open-loop run, so the core keeps its
* operating point and only what hangs on in is measured.
vin in 0 dc {trip_v} ac 1
vx x 0 dc {x_v}

xenable en in hold vdd vdda vss kontia_enable
xcore in x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias in pbias nbias vrefn vrefp isink vdda vss kontia_bias
xsink in isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out nbias vdda vss kontia_follower
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74

* CODE 3 AND PHOTODIODE
rd0 d0 vlogic 1k
rd1 d1 vlogic 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
ren en vlogic 1k
xpd in vpd junction photodiode
iph vpd junction dc 0.3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 1meg
let admittance = -i(vin)
let y_re = real(admittance)
let y_im = imag(admittance)
wrdata input.dat y_re y_im
.endc
.end
