* kontia power-down and wake-up
.include ../netlist/kontia.sp
.include photodiode.sp

.param off_at=100u off_time=10m
.param on_at={off_at + off_time}
vss vss 0 0
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* CHANNEL
* Code 3 and g low from the always-on supply, so the pins stay driven through the power-down.
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
xpd pd vpd junction photodiode
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
rd0 d0 vdd 1k
rd1 d1 vdd 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
rg g vss 1k

* EN AND LIGHT
* en is low for 10 ms with 1 us edges. The photocurrent is 0.3 uA, and 10 uA for 4 ms in the middle
* of the power-down, so the off current is read at 0.3 uA once the 10 uA has gone.
ven ensrc 0 pwl(0 {vdd} {off_at} {vdd} {off_at + 1u} 0 {on_at} 0 {on_at + 1u} {vdd})
ren en ensrc 1k
iph vpd junction pwl(0 0.3u {off_at + 3m} 0.3u {off_at + 3m + 1u} 10u {off_at + 7m} 10u {off_at + 7m + 1u} 0.3u)

.include reference.sp
bon onat 0 v = {on_at}
boff offat 0 v = {off_at}

.save v(out) v(pd) v(vdd) v(xdut.vdda) v(onat) v(offat) v(thermal) i(vdd) i(vrb) i(vmb1)

.control
op
let iref_on = i(vmb1)
let iref_design = 1.306 * v(thermal) * ln(8) * abs(i(vrb))
let out_on = v(out)
let on_at = v(onat)
let off_at = v(offat)
let design_error_pct = 100 * (iref_on / iref_design - 1)
print iref_on iref_design design_error_pct out_on
let stop = on_at + 4m
tran 5u $&stop

* ON STATE BEFORE THE POWER-DOWN
let before = (time ge 20u) * (time le op1.off_at)
let header_drop_mv = 1e3 * vecmax(before * (v(vdd) - v(xdut.vdda)))

* POWER-DOWN
* The last millisecond before en rises is settled, with 0.3 uA present.
let settled_from = op1.on_at - 1m
let settled_to = op1.on_at
meas tran off_current avg i(vdd) from=$&settled_from to=$&settled_to
let off_current_ua = -1e6 * off_current
let off = (time ge op1.off_at + 500u) * (time le op1.on_at)
let pd_off_v = vecmax(off * v(pd))
let vdda_off_v = vecmax(off * v(xdut.vdda))
print header_drop_mv off_current_ua pd_off_v vdda_off_v

* WAKE-UP
* Settling is judged against the operating point, so it is read only where that point is the intended one.
if abs(op1.design_error_pct) > 10
  echo "powerdown: the nodeset operating point is not the intended state, its reference current is outside 10 % of the design value"
else
  let late = time ge op1.on_at
  let outside = (abs(v(out) - op1.out_on) gt 0.01) * late
  let wake_ms = 1e3 * (vecmax(outside * time) - op1.on_at) * (vecmax(outside * time) gt op1.on_at) + 0
  let waking = (time ge op1.on_at) * (time le op1.on_at + 1m)
  let wake_inrush_ua = -1e6 * vecmin(waking * i(vdd))
  let iref = i(vmb1)
  let wake_bias = iref[length(iref) - 1] / op1.iref_on
  print wake_ms wake_inrush_ua wake_bias
end
.endc
.end
