* kontia code step 3 to 4 with slow and fast pin edges
.include ../netlist/kontia.sp
.include photodiode.sp

.param code_step=100u stop=300u
vdd vdd 0 {vdd}
vss vss 0 0
vpd vpd 0 {vdd}

* CHANNEL WITH ITS FIXTURE
.subckt channel out c0 c1 c2 vpd junction vdd vss
xpd pd vpd junction photodiode
xdut pd out d4 d3 d2 d1 d0 g en vdd vss kontia
rg g vss 1k
ren en vdd 1k
xload out vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74
rd0 d0 c0 1k
rd1 d1 c1 1k
rd2 d2 c2 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
.ends channel

* CODE 3 TO 4
* The photocurrent steps by 0.1 uA in 10 ns at the middle of the pin edge, where a logic input is
* timed, so only the way the sink follows its pins moves out.
vs0 s0 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 1u} 0)
vs2 s2 0 pwl(0 0 {code_step} 0 {code_step + 1u} {vdd})
islow vpd jslow pwl(0 0.3u {code_step + 0.5u - 5n} 0.3u {code_step + 0.5u + 5n} 0.4u)
xslow out_slow s0 s0 s2 vpd jslow vdd vss channel
vf0 f0 0 pwl(0 {vdd} {code_step} {vdd} {code_step + 10n} 0)
vf2 f2 0 pwl(0 0 {code_step} 0 {code_step + 10n} {vdd})
ifast vpd jfast pwl(0 0.3u {code_step} 0.3u {code_step + 10n} 0.4u)
xfast out_fast f0 f0 f2 vpd jfast vdd vss channel

vstep step 0 {code_step}
vstop stop 0 {stop}

.control
op
let stop = v(stop)
tran 20n $&stop 0 20n
let code_step = op1.v(step)
let before = code_step - 50u
let after = time ge code_step

* PEAK EXCURSION FROM THE LEVEL BEFORE THE STEP
meas tran slow_pre avg v(out_slow) from=$&before to=$&code_step
meas tran fast_pre avg v(out_fast) from=$&before to=$&code_step
let slow_peak_mv = 1e3 * vecmax(abs(v(out_slow) - slow_pre) * after)
let fast_peak_mv = 1e3 * vecmax(abs(v(out_fast) - fast_pre) * after)
let code_step_glitch_mv = slow_peak_mv - fast_peak_mv
print slow_peak_mv fast_peak_mv code_step_glitch_mv
.endc
.end
