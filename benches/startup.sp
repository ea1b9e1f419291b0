* kontia start-up from a supply ramp
.include ../netlist/kontia.sp
.include photodiode.sp
.include fixture.sp

* The photocurrent follows the fixture's code, 0.3 uA at code 3, and the pins follow the ramp.
.param ramp=1m
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlogic vlogic 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vpd vpd 0 {vdd}
iph vpd junction dc {code * 100n}
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia

.include reference.sp
bramp rampend 0 v = {ramp}

.tran 2u {ramp + 6m} uic
.save v(out) v(xdut.xsink.gl) v(thermal) v(rampend) i(vrb) i(vmb1)

.control
op
let iref_on = i(vmb1)
let iref_design = 1.306 * v(thermal) * ln(8) * abs(i(vrb))
let out_on = v(out)
let gl_on = v(xdut.xsink.gl)
let rampend = v(rampend)
let design_error_pct = 100 * (iref_on / iref_design - 1)
print iref_on iref_design design_error_pct out_on
if abs(design_error_pct) > 10
  echo "startup: the nodeset operating point is not the intended state, its reference current is outside 10 % of the design value"
else
  run

  * SETTLING AFTER THE RAMP
  let late = time ge op1.rampend
  let outside = (abs(v(out) - op1.out_on) gt 0.01) * late
  let settle_ms = 1e3 * (vecmax(outside * time) - op1.rampend) * (vecmax(outside * time) gt op1.rampend) + 0
  let gl_outside = (abs(v(xdut.xsink.gl) - op1.gl_on) gt 0.001) * late
  let gl_settle_ms = 1e3 * (vecmax(gl_outside * time) - op1.rampend) * (vecmax(gl_outside * time) gt op1.rampend) + 0
  * The copy's current rings from step to step about its mean, so it is averaged.
  let end_to = time[length(time) - 1]
  let end_from = end_to - 100u
  meas tran iref_end avg i(vmb1) from=$&end_from to=$&end_to
  let bias_ratio = iref_end / op1.iref_on
  print settle_ms gl_settle_ms bias_ratio
end
.endc
.end
