* kontia recovery after the light is lost for 1 ms at code 20 against 2 uA
.include ../netlist/kontia.sp
.include photodiode.sp

.param start=100u length=1m stop=2.4m
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}

* CHANNEL AT CODE 20
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rd0 d0 vss 1k
rd1 d1 vss 1k
rd2 d2 vdd 1k
rd3 d3 vss 1k
rd4 d4 vdd 1k
rg g vss 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode
iph vpd junction pwl(0 2u {start} 2u {start + 1u} 0 {start + length} 0 {start + length + 1u} 2u)

vstart tstart 0 {start}
vback tback 0 {start + length + 1u}
vstop tstop 0 {stop}

.control
op
let stop = v(tstop)
tran 0.2u $&stop 0 1u
let start = op1.v(tstart)
let back = op1.v(tback)
let stop = op1.v(tstop)

* LEVELS
* out is judged against its level before the light went. The last 100 us must lie within 5 mV of it,
* or the run was too short for the 10 mV band to mean anything.
let pre_end = start - 1u
let pre_begin = start - 50u
let end_begin = stop - 100u
meas tran pd_before avg v(pd) from=$&pre_begin to=$&pre_end
meas tran out_before avg v(out) from=$&pre_begin to=$&pre_end
meas tran out_final avg v(out) from=$&end_begin to=$&stop
meas tran pd_low_v min v(pd)
meas tran out_high_v max v(out)
meas tran gl_before avg v(xdut.xsink.gl) from=$&pre_begin to=$&pre_end
meas tran gl_low min v(xdut.xsink.gl) from=$&start to=$&stop
meas tran gl_high max v(xdut.xsink.gl) from=$&start to=$&stop
let gl_kick_mv = 1e3 * max(gl_high - gl_before, gl_before - gl_low)
let final_offset_mv = 1e3 * (out_final - out_before)
let settled = abs(final_offset_mv) lt 5

* LAST TIME OUTSIDE 10 MV AFTER THE LIGHT RETURNS
let after = time ge back
let last = vecmax((abs(v(out) - out_before) gt 10m) * after * time)
let dark_recovery_ms = 1e3 * (last - back) * (last gt back) + 0
print pd_before out_before out_high_v pd_low_v gl_kick_mv final_offset_mv settled
if settled = 0
  echo "dark: out is not back within 5 mV of its level by the end of the run"
else
  print dark_recovery_ms
end
.endc
.end
