* kontia settling after the range pin steps both ways, at code 3 and code 2 against 0.3 uA
.include ../netlist/kontia.sp
.include photodiode.sp

.param up=300u down=800u stop=1.3m
vdd vdd 0 {vdd}
vss vss 0 0
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
vgsel gsel 0 pwl(0 0 {up} 0 {up + 10n} {vdd} {down} {vdd} {down + 10n} 0)

* CHANNEL WITH ITS FIXTURE
* As fixture.sp, with code 2 or 3 on d1 and d0 and g stepped from gsel through 1 kohm.
.subckt channel out c0 gsel vpd junction vlogic vdd vss
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rd0 d0 c0 1k
rd1 d1 vlogic 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
rg g gsel 1k
ren en vlogic 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode
.ends channel

* CODE 3, CANCELLED
iph3 vpd junction3 dc 0.3u
x3 out3 vlogic gsel vpd junction3 vlogic vdd vss channel

* CODE 2, 0.1 UA LEFT
* out moves by the 0.1 uA times the change of Rf, about 90 mV, at each step of g.
iph2 vpd junction2 dc 0.3u
x2 out2 vss gsel vpd junction2 vlogic vdd vss channel

vup tup 0 {up}
vdown tdown 0 {down}
vstop tstop 0 {stop}

.control
save out3 out2 tup tdown tstop
op
let stop = v(tstop)
tran 0.1u $&stop 0 0.5u
let up = op1.v(tup)
let down = op1.v(tdown)
let stop = op1.v(tstop)

* SETTLED LEVEL IN EACH RANGE
* The last 50 us before the next step; each must be flat to 1 mV, or the window was too short.
let up_end = down - 50u
let down_end = stop - 50u
meas tran code3_high_level avg v(out3) from=$&up_end to=$&down
meas tran code3_high_spread pp v(out3) from=$&up_end to=$&down
meas tran code3_low_level avg v(out3) from=$&down_end to=$&stop
meas tran code3_low_spread pp v(out3) from=$&down_end to=$&stop
meas tran code2_high_level avg v(out2) from=$&up_end to=$&down
meas tran code2_high_spread pp v(out2) from=$&up_end to=$&down
meas tran code2_low_level avg v(out2) from=$&down_end to=$&stop
meas tran code2_low_spread pp v(out2) from=$&down_end to=$&stop
let settled = (code3_high_spread lt 1m) * (code3_low_spread lt 1m) * (code2_high_spread lt 1m) * (code2_low_spread lt 1m)

* LAST TIME OUTSIDE 10 MV
let in_high = (time ge up) * (time lt down)
let in_low = time ge down
let last_high = vecmax((abs(v(out3) - code3_high_level) gt 10m) * in_high * time)
let last_low = vecmax((abs(v(out3) - code3_low_level) gt 10m) * in_low * time)
let code3_to_high_ms = 1e3 * (last_high - up) * (last_high gt up) + 0
let code3_to_low_ms = 1e3 * (last_low - down) * (last_low gt down) + 0
let code3_to_high_peak_mv = 1e3 * vecmax(abs(v(out3) - code3_high_level) * in_high)
let code3_to_low_peak_mv = 1e3 * vecmax(abs(v(out3) - code3_low_level) * in_low)
let last_high = vecmax((abs(v(out2) - code2_high_level) gt 10m) * in_high * time)
let last_low = vecmax((abs(v(out2) - code2_low_level) gt 10m) * in_low * time)
let code2_to_high_ms = 1e3 * (last_high - up) * (last_high gt up) + 0
let code2_to_low_ms = 1e3 * (last_low - down) * (last_low gt down) + 0
let code2_to_high_peak_mv = 1e3 * vecmax(abs(v(out2) - code2_high_level) * in_high)
let code2_to_low_peak_mv = 1e3 * vecmax(abs(v(out2) - code2_low_level) * in_low)
let code2_shift_mv = 1e3 * (code2_low_level - code2_high_level)
let range_change_ms = max(max(code3_to_high_ms, code3_to_low_ms), max(code2_to_high_ms, code2_to_low_ms))
print settled code2_shift_mv
print code3_to_high_ms code3_to_low_ms code3_to_high_peak_mv code3_to_low_peak_mv
print code2_to_high_ms code2_to_low_ms code2_to_high_peak_mv code2_to_low_peak_mv
if settled = 0
  echo "range_change: out is not flat to 1 mV before the next step, so the window is too short"
else
  print range_change_ms
end
.endc
.end
