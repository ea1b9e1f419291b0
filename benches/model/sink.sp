* kontia model block: sink and its reference

vdd vdd 0 {vdd}
vss vss 0 0

* in is held at the trip point. The sense source turns the current into in into a voltage for .noise.
vin in 0 dc {trip_v} ac 1
hsense sense 0 vin 1

xenable en in hold vdd vdda vss kontia_enable
xbias in pbias nbias vrefn vrefp isink vdda vss kontia_bias
xsink in isink d0 d1 d2 d3 d4 hold vdda vss kontia_sink

* CODE
* Each bit has 1 kohm to vdd and to vss, and the side that is off is raised to 1 Tohm.
rh0 d0 vdd 1k
rl0 d0 vss 1k
rh1 d1 vdd 1k
rl1 d1 vss 1k
rh2 d2 vdd 1k
rl2 d2 vss 1k
rh3 d3 vdd 1k
rl3 d3 vss 1k
rh4 d4 vdd 1k
rl4 d4 vss 1k
ren en vdd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CURRENT AT EVERY CODE
setplot const
let measured = vector(32)
let index = 0
while index < 32
  let rest = index
  let bit0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit4 = rest - 2 * floor(rest / 2)
  alter rh0 = 1k + (1 - bit0) * 1e12
  alter rl0 = 1k + bit0 * 1e12
  alter rh1 = 1k + (1 - bit1) * 1e12
  alter rl1 = 1k + bit1 * 1e12
  alter rh2 = 1k + (1 - bit2) * 1e12
  alter rl2 = 1k + bit2 * 1e12
  alter rh3 = 1k + (1 - bit3) * 1e12
  alter rl3 = 1k + bit3 * 1e12
  alter rh4 = 1k + (1 - bit4) * 1e12
  alter rl4 = 1k + bit4 * 1e12
  op
  let const.measured[index] = i(vin)
  let const.index = index + 1
end

* A new plot takes the code as its scale for wrdata.
setplot new
let code = vector(32)
let sink_current = const.measured
wrdata sink_codes.dat sink_current

* NOISE AT CODES 3 AND 20
alter rh0 = 1k
alter rl0 = 1e12
alter rh1 = 1k
alter rl1 = 1e12
alter rh2 = 1e12
alter rl2 = 1k
alter rh3 = 1e12
alter rl3 = 1k
alter rh4 = 1e12
alter rl4 = 1k
noise v(sense) vin dec 20 0.1 1meg
setplot previous
wrdata sink_noise_3.dat onoise_spectrum

alter rh0 = 1e12
alter rl0 = 1k
alter rh1 = 1e12
alter rl1 = 1k
alter rh2 = 1k
alter rl2 = 1e12
alter rh3 = 1e12
alter rl3 = 1k
alter rh4 = 1k
alter rl4 = 1e12
noise v(sense) vin dec 20 0.1 1meg
setplot previous
wrdata sink_noise_20.dat onoise_spectrum
.endc
.end
