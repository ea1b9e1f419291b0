* kontia code step from code to code + 1 with slow and fast pin edges side by side
.include ../netlist/kontia.sp
.include photodiode.sp

.param code=3 code_step=10u stop=60u
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}

* CHANNEL WITH ITS FIXTURE
.subckt channel out c0 c1 c2 c3 c4 vpd junction vdd vss
xpd pd vpd junction photodiode
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rg g vss 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
rd0 d0 c0 1k
rd1 d1 c1 1k
rd2 d2 c2 1k
rd3 d3 c3 1k
rd4 d4 c4 1k
.ends channel

* PIN LEVELS
.param next={code + 1}
.param was0={code - 2*floor(code/2)} is0={next - 2*floor(next/2)}
.param was1={floor(code/2) - 2*floor(code/4)} is1={floor(next/2) - 2*floor(next/4)}
.param was2={floor(code/4) - 2*floor(code/8)} is2={floor(next/4) - 2*floor(next/8)}
.param was3={floor(code/8) - 2*floor(code/16)} is3={floor(next/8) - 2*floor(next/16)}
.param was4={floor(code/16) - 2*floor(code/32)} is4={floor(next/16) - 2*floor(next/32)}

* PIN EDGES
* Both edge rates are centred on code_step, where the photocurrent of both copies steps in 10 ns, so
* the slow copy less the fast one leaves only what the edge rate does.
.param slow_start={code_step - 0.5u} slow_end={code_step + 0.5u}
.param fast_start={code_step - 5n} fast_end={code_step + 5n}
vslow0 slow0 0 pwl(0 {vdd*was0} {slow_start} {vdd*was0} {slow_end} {vdd*is0})
vslow1 slow1 0 pwl(0 {vdd*was1} {slow_start} {vdd*was1} {slow_end} {vdd*is1})
vslow2 slow2 0 pwl(0 {vdd*was2} {slow_start} {vdd*was2} {slow_end} {vdd*is2})
vslow3 slow3 0 pwl(0 {vdd*was3} {slow_start} {vdd*was3} {slow_end} {vdd*is3})
vslow4 slow4 0 pwl(0 {vdd*was4} {slow_start} {vdd*was4} {slow_end} {vdd*is4})
vfast0 fast0 0 pwl(0 {vdd*was0} {fast_start} {vdd*was0} {fast_end} {vdd*is0})
vfast1 fast1 0 pwl(0 {vdd*was1} {fast_start} {vdd*was1} {fast_end} {vdd*is1})
vfast2 fast2 0 pwl(0 {vdd*was2} {fast_start} {vdd*was2} {fast_end} {vdd*is2})
vfast3 fast3 0 pwl(0 {vdd*was3} {fast_start} {vdd*was3} {fast_end} {vdd*is3})
vfast4 fast4 0 pwl(0 {vdd*was4} {fast_start} {vdd*was4} {fast_end} {vdd*is4})

* TWO COPIES
islow vpd jslow pwl(0 {0.1u*code} {fast_start} {0.1u*code} {fast_end} {0.1u*next})
ifast vpd jfast pwl(0 {0.1u*code} {fast_start} {0.1u*code} {fast_end} {0.1u*next})
xslow out_slow slow0 slow1 slow2 slow3 slow4 vpd jslow vdd vss channel
xfast out_fast fast0 fast1 fast2 fast3 fast4 vpd jfast vdd vss channel

vstep step 0 {code_step}
vstop stop 0 {stop}

* At the default reltol of 1e-3 the charge that the switching bits move comes out up to 0.2 mV apart
* at out between two time grids, as large as the figure, so the deck tightens it.
.options reltol=1e-4

.control
save out_slow out_fast step stop
op
let stop = v(stop)
tran 20n $&stop 0 20n
let code_step = op1.v(step)
let edge = code_step - 0.5u
let edge_end = code_step + 0.5u
let before = edge - 5u
let during = time ge edge
let last = length(time) - 1

* LEVELS BEFORE THE STEP
meas tran slow_pre avg v(out_slow) from=$&before to=$&edge
meas tran fast_pre avg v(out_fast) from=$&before to=$&edge
meas tran slow_spread pp v(out_slow) from=$&before to=$&edge
meas tran fast_spread pp v(out_fast) from=$&before to=$&edge

* EACH COPY FROM ITS OWN LEVEL
let code_step_slow_peak_mv = 1e3 * vecmax(abs(v(out_slow) - slow_pre) * during)
let code_step_fast_peak_mv = 1e3 * vecmax(abs(v(out_fast) - fast_pre) * during)

* SLOW LESS FAST
* Both copies kick out by some mV within 50 ns as their bits switch, and the slow copy's triggers
* fire some tens of ns off the fast copy's, so inside the slow edge the difference mostly shows
* that offset in time. The figure starts 0.1 us after the slow edge ends: the charge that the edge
* rate moves stays on out for several us, while the offset and the pins' own coupling do not.
let difference = v(out_slow) - v(out_fast)
let after = time ge (edge_end + 0.1u)
let edge_difference_mv = 1e3 * vecmax(abs(difference) * during * (time lt edge_end))
let glitch_mv = 1e3 * vecmax(abs(difference) * after)
let end_difference_mv = 1e3 * abs(difference[last])
print slow_spread fast_spread end_difference_mv edge_difference_mv
print code_step_slow_peak_mv code_step_fast_peak_mv

* Both copies must be flat before the step, and at the end their difference must be under 0.1 mV or a
* tenth of its peak, or the window is wrong.
let closing = ((end_difference_mv lt 0.1) + (end_difference_mv lt glitch_mv / 10)) gt 0
let settled = (slow_spread lt 10u) * (fast_spread lt 10u) * closing
if settled = 0
  echo "code_step: a copy is not flat before the step, or the copies are still apart at the end"
else
  let code_step_glitch_mv = glitch_mv
  print code_step_glitch_mv
end
.endc
.end
