* kontia code steps of one LSB, with and without the matching photocurrent step
.include ../netlist/kontia.sp
.include photodiode.sp

.param code_step=1m stop=5m
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}

* CHANNEL WITH ITS FIXTURE
* code through 1 kohm, photodiode model and ADC load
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

* CODE 15 TO 16
va0 a0 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
va1 a1 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
va2 a2 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
va3 a3 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
va4 a4 0 pwl(0 0 {code_step} 0 {code_step + 10n} {vdd})

* CODE 3 TO 4
vb0 b0 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
vb1 b1 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
vb2 b2 0 pwl(0 0 {code_step} 0 {code_step + 10n} {vdd})

* CHANNELS
* The tracking channels see the photocurrent step by 0.1 uA with the code edge, so their DC stays put.
itrack15 vpd jtrack15 pwl(0 1.5u {code_step} 1.5u {code_step + 10n} 1.6u)
xtrack15 out_track15 a0 a1 a2 a3 a4 vpd jtrack15 vdd vss channel
iheld15 vpd jheld15 1.5u
xheld15 out_held15 a0 a1 a2 a3 a4 vpd jheld15 vdd vss channel
itrack3 vpd jtrack3 pwl(0 0.3u {code_step} 0.3u {code_step + 10n} 0.4u)
xtrack3 out_track3 b0 b1 b2 vss vss vpd jtrack3 vdd vss channel
iheld3 vpd jheld3 0.3u
xheld3 out_held3 b0 b1 b2 vss vss vpd jheld3 vdd vss channel

* TIMES FOR THE CONTROL SECTION
vstep step 0 {code_step}
vstop stop 0 {stop}

.control
set wr_singlescale
set wr_vecnames
op
let stop = v(stop)
tran 0.1u $&stop 0 1u
let code_step = op1.v(step)
let stop = op1.v(stop)
wrdata steps.dat v(out_track15) v(out_held15) v(out_track3) v(out_held3)

* WINDOWS
* Settled means inside 1 mV for the last 1 ms and drifting less than 0.2 mV there.
let before = code_step - 0.2m
let window = stop - 1m
let after = time ge code_step
let settle_window_us = 1e6 * (stop - code_step)
print settle_window_us

* TRACKING 15 TO 16
meas tran track15_pre avg v(out_track15) from=$&before to=$&code_step
meas tran track15_final avg v(out_track15) from=$&window to=$&stop
meas tran track15_spread pp v(out_track15) from=$&window to=$&stop
let excursion = abs(v(out_track15) - track15_pre) * after
let track15_peak_mv = 1e3 * vecmax(excursion)
let track15_shift_mv = 1e3 * (track15_final - track15_pre)
let last_outside = vecmax((abs(v(out_track15) - track15_final) gt 1m) * after * time)
let track15_settle_us = 1e6 * (last_outside - code_step) * (last_outside gt code_step)
let track15_settled = (last_outside lt window) * (track15_spread lt 0.2m)
print track15_peak_mv track15_shift_mv track15_settle_us track15_settled

* HELD 15 TO 16
meas tran held15_pre avg v(out_held15) from=$&before to=$&code_step
meas tran held15_final avg v(out_held15) from=$&window to=$&stop
meas tran held15_spread pp v(out_held15) from=$&window to=$&stop
let excursion = abs(v(out_held15) - held15_pre) * after
let held15_peak_mv = 1e3 * vecmax(excursion)
let held15_shift_mv = 1e3 * (held15_final - held15_pre)
let last_outside = vecmax((abs(v(out_held15) - held15_final) gt 1m) * after * time)
let held15_settle_us = 1e6 * (last_outside - code_step) * (last_outside gt code_step)
let held15_settled = (last_outside lt window) * (held15_spread lt 0.2m)
print held15_peak_mv held15_shift_mv held15_settle_us held15_settled

* TRACKING 3 TO 4
meas tran track3_pre avg v(out_track3) from=$&before to=$&code_step
meas tran track3_final avg v(out_track3) from=$&window to=$&stop
meas tran track3_spread pp v(out_track3) from=$&window to=$&stop
let excursion = abs(v(out_track3) - track3_pre) * after
let track3_peak_mv = 1e3 * vecmax(excursion)
let track3_shift_mv = 1e3 * (track3_final - track3_pre)
let last_outside = vecmax((abs(v(out_track3) - track3_final) gt 1m) * after * time)
let track3_settle_us = 1e6 * (last_outside - code_step) * (last_outside gt code_step)
let track3_settled = (last_outside lt window) * (track3_spread lt 0.2m)
print track3_peak_mv track3_shift_mv track3_settle_us track3_settled

* HELD 3 TO 4
meas tran held3_pre avg v(out_held3) from=$&before to=$&code_step
meas tran held3_final avg v(out_held3) from=$&window to=$&stop
meas tran held3_spread pp v(out_held3) from=$&window to=$&stop
let excursion = abs(v(out_held3) - held3_pre) * after
let held3_peak_mv = 1e3 * vecmax(excursion)
let held3_shift_mv = 1e3 * (held3_final - held3_pre)
let last_outside = vecmax((abs(v(out_held3) - held3_final) gt 1m) * after * time)
let held3_settle_us = 1e6 * (last_outside - code_step) * (last_outside gt code_step)
let held3_settled = (last_outside lt window) * (held3_spread lt 0.2m)
print held3_peak_mv held3_shift_mv held3_settle_us held3_settled
.endc
.end
