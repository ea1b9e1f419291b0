* kontia sink transfer over codes 0 to 31, and headroom at code 20
.include photodiode.sp

vss vss 0 0
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* CHANNEL
* The leaves of netlist/kontia.sp, with ammeters at the sink's in and iref ports: the drawn sink's
* devices are renumbered on extraction, and so may the bias cell's be.
xenable en pd hold vdd vdda vss kontia_enable
xcore pd x gcn gcp sn sp vdda vss kontia_core
xboostn sn vrefn gcn pbias vdda vss kontia_boost_n
xboostp sp vrefp gcp nbias vdda vss kontia_boost_p
xbias pd pbias nbias vrefn vrefp isink vdda vss kontia_bias
vam_sink pd sink_in 0
vam_replica isink sink_ref 0
xsink sink_in sink_ref d0 d1 d2 d3 d4 hold vdda vss kontia_sink
xfollower x out nbias vdda vss kontia_follower
xfeedback out pd g vss kontia_feedback
rg g vss 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode

* CODE STAIRCASE
* Code k is held from 2 ms + k * 250 us, so bit b is a square wave of period 2^(b+1) * 250 us.
* Each bit of the photocurrent follows its code bit, so iph equals the code's nominal current.
.param first=2m dwell=250u edge=1u
vd0 dsrc0 0 pulse(0 {vdd} {first + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
vd1 dsrc1 0 pulse(0 {vdd} {first + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
vd2 dsrc2 0 pulse(0 {vdd} {first + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
vd3 dsrc3 0 pulse(0 {vdd} {first + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
vd4 dsrc4 0 pulse(0 {vdd} {first + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})
rd0 dsrc0 d0 1k
rd1 dsrc1 d1 1k
rd2 dsrc2 d2 1k
rd3 dsrc3 d3 1k
rd4 dsrc4 d4 1k
iph0 vpd junction pulse(0 0.1u {first + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
iph1 vpd junction pulse(0 0.2u {first + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
iph2 vpd junction pulse(0 0.4u {first + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
iph3 vpd junction pulse(0 0.8u {first + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
iph4 vpd junction pulse(0 1.6u {first + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})

* VDSAT REPLICAS
* The core and the sink are extracted and their devices renumbered, so Vsdsat of MP2 and Vdsat of a
* bit-4 unit come from bench copies whose terminals follow the drawn devices through unity-gain
* sources. db4, s4 and gl are labelled in the sink's layout.
emp2_d rmp2_d 0 x 0 1
emp2_g rmp2_g 0 gcp 0 1
emp2_s rmp2_s 0 sp 0 1
xrmp2 rmp2_d rmp2_g rmp2_s vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
emu4_d rmu4_d 0 xsink.db4 0 1
emu4_g rmu4_g 0 xsink.gl 0 1
emu4_s rmu4_s 0 xsink.s4 0 1
xrmu4 rmu4_d rmu4_g rmu4_s vss sky130_fd_pr__nfet_01v8 W=3 L=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
save v(out) v(pd) v(x) v(sp) i(vam_sink) i(vam_replica)
+ @m.xrmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrmu4.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xsink.db4) v(xsink.s4) v(sink_ref) v(xsink.gl)
tran 1u 10m 0 2u

* CURRENT AT EACH CODE
* Mean over the last 50 us of each code's 250 us. The current at in is that of the five drain
* switches together with the keeper MK and the leakage of the off switches and the clamp.
let isink = i(vam_sink)
let x_margin_all = v(sp) - v(x) - abs(@m.xrmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.1
let sink_margin_all = v(xsink.db4) - v(xsink.s4) - @m.xrmu4.msky130_fd_pr__nfet_01v8[vdsat]
let gl_offset_all = v(xsink.gl) - v(sink_ref)
let replica_all = i(vam_replica)
let current = vector(32)
let code = 0
while code < 32
  let window = (time gt 2m + (code + 0.8) * 250u) * (time le 2m + (code + 1) * 250u)
  let current[code] = mean(isink * window) / mean(window)
  if code = 16
    let replica = mean(replica_all * window) / mean(window)
  end
  if code = 20
    let x_margin = mean(x_margin_all * window) / mean(window)
    let sink_margin = mean(sink_margin_all * window) / mean(window)
    let out_code20_v = mean(v(out) * window) / mean(window)
    let gl_offset_mv = 1e3 * mean(gl_offset_all * window) / mean(window)
  end
  let code = code + 1
end
let current_na = current * 1e9

* TRANSFER
let sink_code0_na = current_na[0]
let sink_code1_na = current_na[1]
let sink_code3_na = current_na[3]
let sink_code10_na = current_na[10]
let sink_code20_na = current_na[20]
let sink_code31_na = current_na[31]
let steps = current_na[1,31] - current_na[0,30]
let step_min_na = vecmin(steps)
let step_max_na = vecmax(steps)
print sink_code0_na sink_code1_na sink_code3_na sink_code10_na sink_code20_na sink_code31_na
print step_min_na step_max_na

* Gain error is the end-point slope, (I(31) - I(0)) / 31, against 100 nA a code
let gain_error_pct = 100 * ((sink_code31_na - sink_code0_na) / 31 / 100 - 1)
print gain_error_pct

* GATE LINE AGAINST THE REPLICA
* Code 16 turns on as many units as the replica holds, over the same resistance, so it must carry the
* replica current. The filter resistor carries only leakage, so gl sits within a millivolt of iref.
let sink_vs_replica_pct = 100 * (current[16] / replica - 1)
print sink_vs_replica_pct gl_offset_mv

* HEADROOM AT CODE 20 AGAINST 2 UA
* x_margin is Vsd - Vsdsat of MP2 less 0.1 V of swing, as openloop prints it. sink_margin is
* Vds - Vdsat of a bit-4 unit, the bit with the largest degeneration current.
print x_margin sink_margin out_code20_v

* TRANSFER TABLE
* A fresh plot takes the first vector made in it as its scale, so code comes first.
set transient = $curplot
setplot new
let code = vector(32)
let current_na = {$transient}.current_na
set wr_singlescale
set wr_vecnames
wrdata sink.dat current_na
.endc
.end
