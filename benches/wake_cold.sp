* kontia wake-up with the sink's gate line discharged
.include ../netlist/kontia.sp
.include photodiode.sp

.param code=3 on_at=100u

* CHANNEL
.include fixture_always_on.sp
iph vpd junction dc {code * 100n}

* EN
* The first operating point takes en's dc value and gives the on state. The transient starts from
* en low, with gl held at 0 V in its own operating point, so the first wake-up charges the whole line.
ven ensrc 0 dc {vdd} pwl(0 0 {on_at} 0 {on_at + 1u} {vdd})
ren en ensrc 1k
.ic v(xdut.xsink.gl)=0

.include reference.sp
bon onat 0 v = {on_at}

.save v(out) v(xdut.xsink.gl) v(xdut.vdda) v(onat) v(thermal) i(vrb) i(vmb1)

.control
op
let iref_on = i(vmb1)
let iref_design = 1.306 * v(thermal) * ln(8) * abs(i(vrb))
let out_on = v(out)
let on_at = v(onat)
let design_error_pct = 100 * (iref_on / iref_design - 1)
print iref_on iref_design design_error_pct out_on
if abs(design_error_pct) > 10
  echo "wake_cold: the nodeset operating point is not the intended state, its reference current is outside 10 % of the design value"
else
  let stop = on_at + 4m
  tran 5u $&stop

  * WAKE-UP
  let start = op1.on_at
  meas tran gl_start find v(xdut.xsink.gl) at=$&start
  meas tran vdda_start find v(xdut.vdda) at=$&start
  let late = time ge op1.on_at
  let outside = (abs(v(out) - op1.out_on) gt 0.01) * late
  let wake_ms = 1e3 * (vecmax(outside * time) - op1.on_at) * (vecmax(outside * time) gt op1.on_at) + 0
  print gl_start vdda_start wake_ms
end
.endc
.end
