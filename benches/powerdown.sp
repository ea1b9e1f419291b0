* kontia power-down and wake-up
.include ../netlist/kontia.sp
.include photodiode.sp

.param code=3 off_at=100u off_time=10m frame=10m
.param on_at={off_at + off_time}

* CHANNEL
* The photocurrent follows the code, 0.3 uA at code 3.
.include fixture_always_on.sp

* EN AND LIGHT
* en is low for 10 ms with 1 us edges. The photocurrent rises to 10 uA for 4 ms in the middle of the
* power-down, so the off current is read at the code's photocurrent once the 10 uA has gone.
ven ensrc 0 pwl(0 {vdd} {off_at} {vdd} {off_at + 1u} 0 {on_at} 0 {on_at + 1u} {vdd})
ren en ensrc 1k
iph vpd junction pwl(0 {code * 100n} {off_at + 3m} {code * 100n} {off_at + 3m + 1u} 10u
+ {off_at + 7m} 10u {off_at + 7m + 1u} {code * 100n})

.include reference.sp
bon onat 0 v = {on_at}
boff offat 0 v = {off_at}
bframe frame 0 v = {frame}

.save v(out) v(pd) v(vdd) v(en) v(xdut.vdda) v(xdut.hold) v(xdut.xsink.gl) v(onat) v(offat) v(frame)
+ v(thermal) i(vdd) i(vrb) i(vmb1)

.control
op
let iref_on = i(vmb1)
let iref_design = 1.306 * v(thermal) * ln(8) * abs(i(vrb))
let out_on = v(out)
let on_at = v(onat)
let off_at = v(offat)
let frame = v(frame)
let design_error_pct = 100 * (iref_on / iref_design - 1)
print iref_on iref_design design_error_pct out_on
let stop = on_at + 4m
tran 2u $&stop

* ON STATE BEFORE THE POWER-DOWN
let before = (time ge 20u) * (time le op1.off_at)
let header_drop_mv = 1e3 * vecmax(before * (v(vdd) - v(xdut.vdda)))
let off_from = op1.off_at
meas tran on_current avg i(vdd) from=20u to=$&off_from
let on_power_uw = -1e6 * v(vdd)[0] * on_current

* POWER-DOWN
* The last millisecond before en rises is settled, with the code's photocurrent present.
let settled_from = op1.on_at - 1m
let settled_to = op1.on_at
meas tran off_current avg i(vdd) from=$&settled_from to=$&settled_to
let off_current_ua = -1e6 * off_current
let off = (time ge op1.off_at + 500u) * (time le op1.on_at)
let pd_off_v = vecmax(off * v(pd))
let vdda_off_v = vecmax(off * v(xdut.vdda))
print header_drop_mv on_power_uw off_current_ua pd_off_v vdda_off_v

* HOLD
* gl is compared between the on state before en falls and 1 us before the hold closes again, when
* the units' drains are back and the line has seen the whole power-down.
let half = v(vdd)[0] / 2
meas tran en_fall when v(en)=$&half fall=1
meas tran hold_open when v(xdut.hold)=$&half rise=1
meas tran en_rise when v(en)=$&half rise=1
meas tran hold_close when v(xdut.hold)=$&half fall=1
meas tran vdda_at_open find v(xdut.vdda) when v(xdut.hold)=$&half rise=1
let hold_open_ns = 1e9 * (hold_open - en_fall)
let hold_open_vdda_drop_mv = 1e3 * (v(vdd)[0] - vdda_at_open)
let hold_delay_us = 1e6 * (hold_close - en_rise)
let gl_from = op1.off_at - 50u
meas tran gl_before avg v(xdut.xsink.gl) from=$&gl_from to=$&off_from
let gl_at = hold_close - 1u
meas tran gl_held find v(xdut.xsink.gl) at=$&gl_at
let hold_drift_mv = 1e3 * abs(gl_held - gl_before)
print hold_open_ns hold_open_vdda_drop_mv hold_delay_us gl_before gl_held hold_drift_mv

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
  * The copy's current rings from step to step about its mean, so it is averaged.
  let end_from = op1.stop - 100u
  let end_to = op1.stop
  meas tran iref_end avg i(vmb1) from=$&end_from to=$&end_to
  let wake_bias = iref_end / op1.iref_on

  * DUTY-CYCLED POWER
  * Derived: the on-state power for the wake-up plus 0.1 ms in each frame, the off current for the rest.
  let on_time = 1e-3 * wake_ms + 100u
  let duty_power_uw = (on_power_uw * on_time + off_current_ua * v(vdd)[0] * (op1.frame - on_time)) / op1.frame
  print wake_ms wake_inrush_ua wake_bias duty_power_uw
end
.endc
.end
