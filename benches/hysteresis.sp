* kontia sink code-pin thresholds, each pin ramped up and down in turn
.param slot=220u ramp=100u rest=10u level=0.65

* SINK ALONE
* in is held near the core's trip point (0.65 V at tt). An ideal source feeds the replica its
* 1.6 uA, as the bias cell does.
vdd vdd 0 {vdd}
vss vss 0 0
vin hold 0 {level}
vam hold in 0
iref vdd iref 1.6u
xsink in iref d0 d1 d2 d3 d4 vss vdd vss kontia_sink

* PIN RAMPS
* Pin k rises over 100 us from k * slot + rest and falls back over the next 100 us, while the
* other pins stay low.
vp0 p0 0 pwl(0 0 {rest} 0 {rest + ramp} {vdd} {rest + 2 * ramp} 0)
vp1 p1 0 pwl(0 0 {slot + rest} 0 {slot + rest + ramp} {vdd} {slot + rest + 2 * ramp} 0)
vp2 p2 0 pwl(0 0 {2 * slot + rest} 0 {2 * slot + rest + ramp} {vdd} {2 * slot + rest + 2 * ramp} 0)
vp3 p3 0 pwl(0 0 {3 * slot + rest} 0 {3 * slot + rest + ramp} {vdd} {3 * slot + rest + 2 * ramp} 0)
vp4 p4 0 pwl(0 0 {4 * slot + rest} 0 {4 * slot + rest + ramp} {vdd} {4 * slot + rest + 2 * ramp} 0)
rd0 p0 d0 1k
rd1 p1 d1 1k
rd2 p2 d2 1k
rd3 p3 d3 1k
rd4 p4 d4 1k

vslot vslot 0 {slot}
vramp vramp 0 {ramp}
vrest vrest 0 {rest}
vhalf vhalf 0 {vdd / 2}

* The trapezoidal rule rings in the current through vam after each switch, and the ringing crosses
* the middle of the step, so the deck integrates with Gear.
.option method=gear

.control
save i(vam) v(d0) v(d1) v(d2) v(d3) v(d4) v(vslot) v(vramp) v(vrest) v(vhalf)
op
let stop = 5 * v(vslot)
tran 0.1u $&stop 0 0.1u
let slot = op1.v(vslot)
let ramp = op1.v(vramp)
let rest = op1.v(vrest)
let half = op1.v(vhalf)

* THRESHOLDS
* A threshold is the pin level where the current into in crosses the middle of its bit's step,
* with the low level taken before the ramp and the high one before its top. A failed meas keeps
* its old value, so each is preset out of range and checked.
let rising = vector(5)
let falling = vector(5)
let failed = 0
let bit = 0
while bit < 5
  let start = bit * slot
  let settled = start + rest / 2
  let before = start + rest
  let top = start + rest + ramp
  let near = top - rest / 2
  let end = top + ramp
  let low = 1
  let high = 1
  let up = 10
  let down = 10
  meas tran low avg i(vam) from=$&settled to=$&before
  meas tran high avg i(vam) from=$&near to=$&top
  let middle = (low + high) / 2
  meas tran up find v(d$&bit) when i(vam)=$&middle rise=1 from=$&before to=$&top
  meas tran down find v(d$&bit) when i(vam)=$&middle fall=1 from=$&top to=$&end
  let failed = failed + (low ge 1) + (high ge 1) + (up ge 10) + (down ge 10)
  let rising[bit] = up
  let falling[bit] = down
  let bit = bit + 1
end

* HYSTERESIS AND CENTRE
let width = 1e3 * (rising - falling)
let offset = 1e3 * ((rising + falling) / 2 - half)
let hysteresis_mv = vecmin(width)
let centre_mv = offset[0]
let bit = 1
while bit < 5
  if abs(offset[bit]) > abs(centre_mv)
    let centre_mv = offset[bit]
  end
  let bit = bit + 1
end

* THRESHOLDS OF EACH BIT
let d0_rising_v = rising[0]
let d0_falling_v = falling[0]
let d1_rising_v = rising[1]
let d1_falling_v = falling[1]
let d2_rising_v = rising[2]
let d2_falling_v = falling[2]
let d3_rising_v = rising[3]
let d3_falling_v = falling[3]
let d4_rising_v = rising[4]
let d4_falling_v = falling[4]

if failed > 0
  echo "hysteresis: a threshold was not found, no figures"
else
  print hysteresis_mv centre_mv
  print d0_rising_v d0_falling_v d1_rising_v d1_falling_v d2_rising_v d2_falling_v
  print d3_rising_v d3_falling_v d4_rising_v d4_falling_v
end
.endc
.end
