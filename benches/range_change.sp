* kontia settling after the range pin steps both ways
.include ../netlist/kontia.sp
.include photodiode.sp

.param up=300u down=800u stop=1.3m
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vpd vpd 0 {vdd}
iph vpd junction dc 0.3u
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

* FIXTURE
* As fixture.sp, with g stepped high at up and low at down through 1 kohm with 10 ns edges.
vss vss 0 0
rd0 d0 vlogic 1k
rd1 d1 vlogic 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
vgsel gsel 0 pwl(0 0 {up} 0 {up + 10n} {vdd} {down} {vdd} {down + 10n} 0)
rg g gsel 1k
ren en vlogic 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
xpd pd vpd junction photodiode

vup tup 0 {up}
vdown tdown 0 {down}
vstop tstop 0 {stop}

.control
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
meas tran high_level avg v(out) from=$&up_end to=$&down
meas tran high_spread pp v(out) from=$&up_end to=$&down
meas tran low_level avg v(out) from=$&down_end to=$&stop
meas tran low_spread pp v(out) from=$&down_end to=$&stop
let settled = (high_spread lt 1m) * (low_spread lt 1m)

* LAST TIME OUTSIDE 10 MV
let in_high = (time ge up) * (time lt down)
let in_low = time ge down
let last_high = vecmax((abs(v(out) - high_level) gt 10m) * in_high * time)
let last_low = vecmax((abs(v(out) - low_level) gt 10m) * in_low * time)
let to_high_ms = 1e3 * (last_high - up) * (last_high gt up) + 0
let to_low_ms = 1e3 * (last_low - down) * (last_low gt down) + 0
let range_change_ms = max(to_high_ms, to_low_ms)
let to_high_peak_mv = 1e3 * vecmax(abs(v(out) - high_level) * in_high)
let to_low_peak_mv = 1e3 * vecmax(abs(v(out) - low_level) * in_low)
print settled to_high_ms to_low_ms to_high_peak_mv to_low_peak_mv
if settled = 0
  echo "range_change: out is not flat to 1 mV before the next step, so the window is too short"
else
  print range_change_ms
end
.endc
.end
