# kontia

kontia is the photodiode transimpedance channel of a wearable PPG chip on SKY130. It converts the
photocurrent of a 5 pF photodiode into a voltage for a 500 fF ADC input with 1 Mohm (120 dBohm) of
transimpedance and an 18 kHz bandwidth, on 1.62 to 1.98 V from -40 to 85 C. A second range of
100 kohm, selected by pin `g`, serves bright light and large PPG signals, and pin `en` powers the
channel down to a few tens of pA.

The amplifier is an inverter cascode that biases itself through its feedback. Two five-transistor
boosters drive its cascode gates (gm-boosting), which multiplies the output resistance of both
cascodes. A low-threshold nfet follower buffers the high-impedance node and drives the output and
the feedback network, res_high_po in parallel with cap_mim_m3_1. A binary-weighted nfet sink, set
by a 5-bit code, removes the DC photocurrent at the input, and a beta-multiplier reference biases
the boosters, the follower and the sink. In the 100 kohm range a switch closes a second resistor
across Rf. Two junctions in series from the input to the output clamp the input when the
photocurrent exceeds what the sink and the range can carry, and a keeper holds the input up when
the light is lost with the sink set. The enable cell feeds every other block
from `vdda` through a pfet header, holds the input at vss while the channel is off, and holds the
sink's filtered gate line through the power-down, so the channel wakes in under 0.1 ms.

```
            vpd
             |
        photodiode                 +-- Rf 1 Mohm || Cf 8.7 pF || clamp -+
             |                     +-- Rf2 111 kohm -- switch <- g -----+
             |                     |                                    |
  pd  -------+---------------------+-- in --[core]-- x --[follower]-----+---- out (500 fF ADC)
             |                          |   |    ^            ^
          [sink] <- d4..d0           sn |   | sp | gcn, gcp   | nbias
             ^                          v   v    |            |
             | isink               [boost_n] [boost_p]        |
             |                          ^  vrefn, vrefp       |
             +---------------------[bias: beta multiplier, start-up, references]
             |
          [enable: in pull-down] <- en
  vdd ----[enable: header]---- vdda, the supply of every block above
```

## Results

Figures from `signoff run signoff/kontia.toml` with all eight leaf cells extracted from their
layouts (`make layout`), at the five corners of the specification, with 0.3 uA of photocurrent
cancelled by code 3, `g` low and `en` high. The output level includes 30 mismatch samples at each
corner.

| figure | limit | tt | worst | at |
|---|---|---|---|---|
| transimpedance at 1 kHz | 117.5 to 122.5 dBohm | 119.99 | 118.65, 121.10 | ff_cold, ss_hot |
| -3 dB bandwidth | 12 to 30 kHz | 18.32 | 14.43 | ss_hot |
| phase margin of the TIA loop | at least 55 deg | 72.8 | 63.4 | ff_hot |
| input noise, 0.5 to 10 kHz | at most 0.25 pA/rtHz | 0.189 | 0.216 | ff_hot |
| open-loop gain, boosted | at least 75 dB | 85.2 | 84.1 | ss_hot |
| output DC level, mean and 3 sigma | 0.45 to 0.85 V | 0.645 to 0.654 | 0.535, 0.769 | ss_hot, ff_cold |
| power | at most 170 uW (tt) | 80.4 | | |
| 1 kHz conversion in transient | 117.5 to 122.5 dBohm (tt) | 119.99 | | |
| PRBS eye opening, 3 kbit/s | at least 90 % | 100 | 100 | |
| boost_n loop phase margin | at least 45 deg | 86.3 | 84.3 | ss_cold |
| boost_p loop phase margin | at least 45 deg | 87.1 | 84.9 | ss_cold |
| start-up settling | at most 5 ms | 1.64 | 1.84 | ss_cold, 1 us ramp |
| reference after start-up | 0.95 to 1.05 | 1.00 | 1.002 | ss_cold |
| model against transistors, 1 kHz | at most 0.5 dB | 0.0002 | 0.0007 | ss_hot |
| THD, 0.1 uA peak at 1 kHz (stretch) | at most 1 % | 0.00003 | 0.005 | ss_hot |
| open-loop gain, unboosted (reported) | | 69.3 | 62.4 | ff_hot |
| supply rejection at 1 kHz (reported) | | 6.9 | 6.5 | ff_hot |

The boosted gain is 20 dB lower than before the power-down was added (105.8 dB at tt). The
follower's output current returns through the header's 40 ohm or so, and the core's trip point
follows `vdda`, so the gain measured from `in` to `out` at DC includes that path. With the header
shorted in a copy of the tt run the gain is 105.8 dB again. The transimpedance does not move, since
the loop gain at 1 kHz stays above 46 dB (`doc/powerdown.rst`).

The project's own rows, from the same run:

| figure | limit | tt | worst | at |
|---|---|---|---|---|
| model transimpedance | 117.5 to 122.5 dBohm | 119.99 | 118.65, 121.10 | ff_cold, ss_hot |
| `x` headroom, MP2 Vsd - Vsdsat - 0.1 V | at least 0 V | 0.308 | 0.244 | ss_hot |
| booster output windows, worst of 30 samples | at least 50 mV | 354 mV | 181 mV | ff_hot |
| sink current at code 31 | at least 2 uA | 3.08 | 2.58 | ss_hot |
| smallest sink step | at least 1 nA | 99.2 | 83.2 | ss_hot |
| `x` headroom at code 20 against 2 uA | at least 0 V | 0.321 | 0.035 | ff_cold |
| sink headroom at code 20 against 2 uA | at least 0 V | 0.283 | 0.171 | ss_cold |
| highest `v(pd)`, 10 uA against code 31 and 2 uA at code 0, both ranges | at most 1.98 V | 1.456 | 1.939 | ss_cold |
| code step 3 to 4, 1 us against 10 ns pin edges side by side | at most 1 mV | 0.64 | 1.55 (missed) | ff_cold |
| code step 15 to 16, the same (stretch) | at most 1 mV | 0.67 | 6.37 (missed) | ff_cold |
| code-pin hysteresis, smallest of five pins | at least 50 mV | 188.0 | 105.0 | ff_hot |
| code-pin threshold centre less vdd/2 (reported) | | +3.3 mV | -28.8, +31.2 mV | ff_cold, ss_hot |
| sink reference loop phase margin | at least 45 deg | 82.0 | 80.0 | ff_cold |
| beta multiplier loop gain, peak from 1 Hz | at most 0.5 | 0.340 | 0.355 | ss_cold |
| boost_n tail current (reported) | | 0.98 uA | 0.71, 1.30 uA | ss_cold, ff_hot |
| start-up settling, code 20 against 2 uA | at most 5 ms | 2.52 | 2.78 | ss_hot |
| range change, `out` within 10 mV, code 3 and code 2 | at most 0.2 ms | 0.019 | 0.029 | ss_hot |
| recovery after 1 ms without light, code 20 against 2 uA | at most 0.1 ms | 0.044 | 0.057 | ss_hot |
| lowest `v(pd)` without light (reported) | | 0.380 V | 0.376 V | ss_hot |
| input noise at code 20 against 2 uA (stretch) | at most 0.45 pA/rtHz | 0.431 | 0.500 (missed) | ff_hot |
| power at every corner (reported) | | 80.4 | 253.0 | ff_hot |

The 100 kohm range, `g` high, from the same run:

| figure | limit | tt | worst | at |
|---|---|---|---|---|
| transimpedance at 1 kHz | 97.5 to 102.5 dBohm | 100.06 | 98.72, 101.18 | ff_cold, ss_hot |
| -3 dB bandwidth | 100 to 300 kHz | 188.2 | 128.2, 245.5 | ss_cold, ff_cold |
| phase margin of the TIA loop | at least 55 deg | 71.1 | 62.4 | ff_hot |
| input noise, 0.5 to 10 kHz | at most 0.9 pA/rtHz | 0.487 | 0.570 | ff_hot |
| output DC level, mean and 3 sigma | 0.45 to 0.85 V | 0.651 to 0.653 | 0.551, 0.759 | ss_cold, ff_hot |
| model against transistors, 1 kHz | at most 0.5 dB | 0.0017 | 0.0021 | ss_hot |
| THD, 1 uA peak at 1 kHz (stretch) | at most 1 % | 0.005 | 0.015 | ss_hot |

Power-down, `en` low for 10 ms with code 3, from the same run. The sink's gate line is held through
the power-down, and the cold wake-up starts with it discharged:

| figure | limit | tt | worst | at |
|---|---|---|---|---|
| current from `vdd` with `en` low | at most 0.1 uA (tt), 1 uA | 46.0 pA | 107.0 pA | ff_hot |
| header drop, running | at most 10 mV | 1.91 | 4.72 | ff_hot |
| highest `v(pd)` with `en` low, 0.3 uA and 10 uA | at most 1.98 V | 0.059 | 0.091 | ss_hot |
| wake-up with the line held, `out` within 10 mV, code 3 and code 20 | at most 0.1 ms | 0.032 | 0.047 | ss_hot, code 20 |
| drift of the held line over 10 ms | at most 1 mV | 0.338 | 0.427 | ss_hot |
| hold delay after `en` rises | 20 to 60 us | 34.3 | 30.9, 42.5 | ff_hot, ss_cold |
| wake-up with the line discharged, code 3 and code 20 | at most 3 ms | 1.66 | 2.80 | ss_cold, code 20 |
| reference after wake-up | 0.95 to 1.05 | 1.000 | 1.000 | |
| peak current from `vdd` on wake-up (reported) | | 95.2 uA | 156.8 uA | ff_cold |
| power at 1 % duty in a 10 ms frame (reported, derived) | | 1.06 uW | 3.48 uW | ff_hot |

The Python model (`kontia/model.py`) takes its parameters from block simulations in the same run
and agrees with the transistors to within 0.003 dB at 1 kHz in both ranges, because the loop gain
there is 46 dB or more at every corner and the model reads Rf, Rf2 and Cf from the feedback cell
itself. It runs the long PPG records and a PRBS31 segment outside CI (`make ppg`, `make prbs31`,
`doc/records.rst`).

## Drawn cells

Each leaf has its own configuration (`signoff/CELL.toml` for the eight leaves), which runs DRC, LVS
and extraction and holds one row at the five corners with the cell extracted and the rest as
schematics: loop stability for the core, the boosters and the follower, the transimpedance for the
feedback network, the output level for the sink, and the start-up for the bias cell and the enable
cell. Their areas add up to 77,801 um2 (the sink 43,484, the core 13,415, the bias cell 10,377, the
feedback network 7,320, the enable cell 1,036, the boost_p 859, the follower 663 and the boost_n
648 um2).

`layout/kontia.py` places the eight leaves into one cell `kontia` of 445.9 x 251.5 um
(`kontia.area_um2` 112,150 um2) and wires its pins, with the `in` net kept short between grounded
shields. `layout/abstract.py` writes its LEF abstract, `build/lef/kontia.lef`.
`signoff/kontia_channel.toml` runs DRC, LVS, extraction and the LEF check on it, and the bandwidth
row on the whole channel extracted flat (14.42 to 24.03 kHz). The eight leaf configurations and
`signoff/kontia_channel.toml` each end SIGNOFF PASS.

`signoff/kontia.toml` ends SIGNOFF OPEN. `signoff/pending` lists every figure not yet met: the
planted start-up fault, which is missed because the beta multiplier starts without its start-up
device in ngspice, the code step from 3 to 4 with 1 us pin edges, which misses its 1 mV row at
ss_hot and ff_cold because the code-pin triggers' thresholds move off vdd/2, and the stretch
aims for the step from 15 to 16 and for the noise at code 20 against 2 uA. The datasheet is `doc/datasheet.rst`.

## Pins

| pin | kind | function |
|---|---|---|
| `pd` | analog in | photodiode anode, TIA input |
| `out` | analog out | 0.65 V nominal at DC, drives 500 fF |
| `d4..d0` | static 1.8 V CMOS | DC cancellation code, 100 nA per step (code 3 is 0.3 uA) |
| `g` | static 1.8 V CMOS | gain range, low for 1 Mohm, high for 100 kohm |
| `en` | static 1.8 V CMOS | high runs the channel, low powers it down |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Set-up

```
python3 -m pip install numpy scipy matplotlib pytest klayout
make test
```

`make layout` draws the eight leaf cells and the whole channel into `build/gds/` and writes the
channel's LEF into `build/lef/`. `make` alone draws them and runs every
bench at tt in one `signoff sim` call with 8 jobs (`JOBS=N` sets fewer), printing the rows as they
come and keeping the log in `build/tt.log`. `make test` regenerates the gm/ID tables and the PRBS stimulus and
compares them with the committed files, runs the unit tests, draws the layouts, runs `signoff run`
on each configuration in `signoff/`, and prints `signoff/pending`. `make overload` and
`make crossings` are design runs outside CI that write `doc/overload.rst` and `doc/crossings.rst`.
`make ppg` and `make prbs31` run the long records through the model and write `doc/records.rst`.
`make plots` redraws the datasheet curves.

## Tools

- ngspice 45, with the SKY130 kit under `$PDK_ROOT` (`sky130A`, combined models).
- Magic 8.3 (its SKY130 device generators draw the devices) and Netgen, both used by `signoff`.
- Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module.
- GNU make, patch and rsync.
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`, and the design is not signed off while a row stands there.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a file, with the reasons for the sizes beside the devices |
| `layout/` | one layout script a drawn cell, the script that places them into the whole channel, its LEF writer, and the Magic device generation they share |
| `benches/` | ngspice testbenches, the photodiode model, the PRBS stimulus |
| `kontia/` | gm/ID table generator, measurement module, channel model, long records, plots, overload and crossing runs |
| `tables/` | gm/ID tables generated by `make gmid` |
| `signoff/` | sign-off configurations (the channel, each leaf and the whole drawn channel), locked limits, pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, sink, bias, power-down and model notes, records, overload and crossing runs, design failure notes, curves and layout pictures |
