* kontia overload by 2 uA with the sink off, and recovery on code 20
.include ../netlist/kontia.sp
.include photodiode.sp

.param overload_start=1m code_step=3m stop=8m grange=0
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}
iph vpd junction pwl(0 0.3u {overload_start} 0.3u {overload_start + 1u} 2u)
xpd pd vpd junction photodiode
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
egsel gsel 0 vdd 0 {grange}
rg g gsel 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74

* CODE DRIVE
* code 3, then 0 with the overload, then 20; 10 ns edges through 1 kohm
vc0 c0 0 pwl(0 {vdd} {overload_start} {vdd} {overload_start + 10n} 0)
vc1 c1 0 pwl(0 {vdd} {overload_start} {vdd} {overload_start + 10n} 0)
vc2 c2 0 pwl(0 0 {code_step} 0 {code_step + 10n} {vdd})
vc4 c4 0 pwl(0 0 {code_step} 0 {code_step + 10n} {vdd})
rd0 d0 c0 1k
rd1 d1 c1 1k
rd2 d2 c2 1k
rd3 d3 vss 1k
rd4 d4 c4 1k

* TIMES FOR THE CONTROL SECTION
vstart start 0 {overload_start}
vstep step 0 {code_step}
vstop stop 0 {stop}

.control
set wr_singlescale
set wr_vecnames
op
let stop = v(stop)
tran 0.1u $&stop 0 1u
let overload_start = op1.v(start)
let code_step = op1.v(step)
let stop = op1.v(stop)
let before = overload_start - 0.2m
let window = stop - 1m
wrdata overload.dat v(out) v(pd) v(d4)

* INPUT AGAINST THE SUPPLY
let pd_over = v(pd) - v(vdd)
meas tran pd_over_max max pd_over from=$&overload_start to=$&code_step
meas tran pd_max_v max v(pd) from=$&overload_start to=$&code_step
let pd_over_mv = 1e3 * pd_over_max
print pd_over_mv pd_max_v

* RECOVERY TO 10 MV
* Settled means inside the band for the last 1 ms and drifting less than 5 mV there.
meas tran out_before_v avg v(out) from=$&before to=$&overload_start
meas tran out_final_v avg v(out) from=$&window to=$&stop
meas tran out_spread pp v(out) from=$&window to=$&stop
let after = time ge code_step
let outside = (abs(v(out) - out_final_v) gt 10m) * after
let last_outside = vecmax(outside * time)
let recovery_ms = 1e3 * (last_outside - code_step) * (last_outside gt code_step)
let recovery_settled = (last_outside lt window) * (out_spread lt 5m)
let recovery_window_ms = 1e3 * (stop - code_step)
print recovery_ms recovery_settled recovery_window_ms
.endc
.end
