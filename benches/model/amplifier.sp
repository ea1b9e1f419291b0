* kontia model block: core, boosters, bias and follower in open loop

vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}

xenable en in hold vdd vdda vss kontia_enable
xcore in x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias in pbias nbias vrefn vrefp isink vdda vss kontia_bias
xfollower x out nbias vdda vss kontia_follower

* The sink reference output ends on a source near the level of the sink replica's gate.
visink isink vss 0.9

* LOADS
* The feedback network's far end sees the photodiode, as in the channel.
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xfeedback out fb g vss kontia_feedback
rg g vss 1k
ren en vdd 1k
xpd fb vpd fbj photodiode

* LOOP BREAK
* 1 TH closes the loop at DC only, so in sits at the trip point, and 1 F drives in from 1 mHz up.
lclose out in 1e12
cdrive in drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let trip_v = v(in)
let x_v = v(x)
wrdata amplifier_op.dat trip_v x_v

ac dec 20 1m 1g
let gain = v(out) / v(in)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata amplifier_ac.dat gain_re gain_im

noise v(out) vdrive dec 20 0.1 1meg
setplot previous
wrdata amplifier_noise.dat inoise_spectrum
.endc
.end
