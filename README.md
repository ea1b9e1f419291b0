# kontia

kontia is the photodiode transimpedance channel of a wearable PPG chip on SKY130. It converts the
photocurrent of a 5 pF photodiode into a voltage for a 500 fF ADC input with 1 Mohm (120 dBohm) of
transimpedance and an 18 kHz bandwidth, on 1.62 to 1.98 V from -40 to 85 C.

The amplifier is an inverter cascode that biases itself through its feedback. Two five-transistor
boosters drive its cascode gates (gm-boosting), which multiplies the output resistance of both
cascodes and holds the open-loop gain near 100 dB at every corner. A low-threshold nfet follower
buffers the high-impedance node and drives the output and the feedback network, res_high_po in
parallel with cap_mim_m3_1. A binary-weighted nfet sink, set by a 5-bit code, removes the DC
photocurrent at the input, and a beta-multiplier reference biases the boosters, the follower and the
sink.

```
            vpd
             |
        photodiode                 +------ Rf 1 Mohm || Cf 8.7 pF ------+
             |                     |                                    |
  pd  -------+---------------------+-- in --[core]-- x --[follower]-----+---- out (500 fF ADC)
             |                          |   |    ^            ^
          [sink] <- d4..d0           sn |   | sp | gcn, gcp   | nbias
             ^                          v   v    |            |
             | isink               [boost_n] [boost_p]        |
             |                          ^  vrefn, vrefp       |
             +---------------------[bias: beta multiplier, start-up, references]
```

## Results

Figures from `signoff run signoff/kontia.toml`, with the core and both boosters extracted from
their layouts (`make layout`) and the bias, sink, follower and feedback cells as schematics
(junction areas and estimated wire loads), at the five corners of the specification, with 0.3 uA
of photocurrent cancelled by code 3. The output level includes 30 mismatch samples at each corner.
The feedback network and the follower have been drawn since. With them extracted too, `make tt`
moves the TIA phase margin at tt from 73.02 to 72.72 deg and the power from 81.47 to 81.31 uW, and
every other row at tt by less than 0.1 %, apart from two figures near zero (THD near 0.00002 %
and the model's agreement near 0.000001 dB).

| figure | limit | tt | worst | at |
|---|---|---|---|---|
| transimpedance at 1 kHz | 117.5 to 122.5 dBohm | 119.99 | 118.65, 121.10 | ff_cold, ss_hot |
| -3 dB bandwidth | 12 to 30 kHz | 18.32 | 14.38 | ss_hot |
| phase margin of the TIA loop | at least 55 deg | 73.1 | 63.4 | ff_hot |
| input noise, 0.5 to 10 kHz | at most 0.25 pA/rtHz | 0.189 | 0.216 | ff_hot |
| open-loop gain, boosted | at least 75 dB | 105.6 | 98.2 | ff_hot |
| output DC level, mean and 3 sigma | 0.45 to 0.85 V | 0.649 to 0.660 | 0.539, 0.774 | ss_hot, ff_cold |
| power | at most 170 uW (tt) | 81.5 | | |
| 1 kHz conversion in transient | 117.5 to 122.5 dBohm (tt) | 119.99 | | |
| PRBS eye opening, 3 kbit/s | at least 90 % | 100 | 100 | |
| boost_n loop phase margin | at least 45 deg | 85.8 | 83.1 | ss_cold |
| boost_p loop phase margin | at least 45 deg | 87.1 | 84.9 | ss_cold |
| start-up settling | at most 5 ms | 1.63 | 1.83 | ss_cold, 1 us ramp |
| reference after start-up | 0.95 to 1.05 | 1.00 | 1.00 | |
| model against transistors, 1 kHz | at most 0.5 dB | 0.000001 | 0.00001 | ss_cold |
| model transimpedance (own row) | 117.5 to 122.5 dBohm | 119.99 | 118.65, 121.10 | ff_cold, ss_hot |
| `x` headroom, MP2 Vsd - Vsdsat - 0.1 V (own row) | at least 0 V | 0.307 | 0.241 | ss_hot |
| booster output windows, worst of 30 samples (own row) | at least 50 mV | 350 mV | 182 mV | ff_hot |
| sink current at code 31 (own row) | at least 2 uA | 3.10 | 2.60 | ss_hot |
| smallest sink step (own row) | at least 1 nA | 95.7 | 80.5 | ss_hot |
| `x` headroom at code 20 against 2 uA (own row) | at least 0 V | 0.310 | 0.024 | ff_cold |
| sink headroom at code 20 against 2 uA (own row) | at least 0 V | 0.283 | 0.170 | ss_cold |
| THD, 0.1 uA peak at 1 kHz (stretch) | at most 1 % | 0.00002 | 0.0004 | ss_cold |
| input noise at code 20 against 2 uA (own stretch row) | at most 0.45 pA/rtHz | 0.432 | 0.502 (missed) | ff_hot |
| open-loop gain, unboosted (reported) | | 70.1 | 62.5 | ff_hot |
| supply rejection at 1 kHz (reported) | | 6.8 | 6.4 | ff_hot |
| power at every corner (reported) | | 81.5 | 256.2 | ff_hot |

The Python model (`kontia/model.py`) takes its parameters from block simulations in the same run
and agrees with the transistors to within 0.00002 dB at 1 kHz, because the loop gain there is
46 dB or more at every corner and the model reads Rf and Cf from the feedback cell itself. It runs
the long PPG records and a PRBS31 segment outside CI (`make ppg`, `make prbs31`,
`doc/records.rst`). Over the five corners the PPG records give an SNR of 50.3 to
56.9 dB for a 2 % pulse and 23.7 to 30.7 dB for a 0.1 % pulse in 0.5 to 5 Hz, where the sink's
flicker noise dominates, and the PRBS31 segment opens its eye to 99.33 % or more.

Each drawn cell also has its own configuration (`signoff/kontia_core.toml`,
`signoff/kontia_boost_n.toml`, `signoff/kontia_boost_p.toml`, `signoff/kontia_feedback.toml`,
`signoff/kontia_follower.toml`), which runs DRC, LVS and extraction and holds that cell's row at the
five corners with the cell extracted and the rest as schematics: the transimpedance for the feedback
network and a loop's phase margin for the others. `signoff/pending` lists every figure not yet met
and every part not yet built. It holds two items: the planted start-up fault, which is missed
because the beta multiplier starts without its start-up device in ngspice, and the project's own aim
for the noise at code 20 against 2 uA, which is missed at ff_hot. The datasheet is
`doc/datasheet.rst`.

## Pins

| pin | kind | function |
|---|---|---|
| `pd` | analog in | photodiode anode, TIA input |
| `out` | analog out | 0.65 V nominal at DC, drives 500 fF |
| `d4..d0` | static 1.8 V CMOS | DC cancellation code, 100 nA per step (code 3 is 0.3 uA) |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Set-up

```
python3 -m pip install numpy scipy matplotlib pytest klayout
make test
```

`make layout` draws the core, both boosters, the feedback network and the follower into
`build/gds/`. `make` alone draws them and runs every bench at tt and prints its rows. `make test`
regenerates the gm/ID tables and the PRBS stimulus and compares them with the committed files, runs
the unit tests, draws the layouts, runs `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. `make overload` and `make crossings` are design runs outside CI that write
`doc/overload.rst` and `doc/crossings.rst`. `make ppg` and `make prbs31` run the long records
through the model and write `doc/records.rst`. `make plots` redraws the datasheet curves.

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
| `layout/` | one layout script a drawn cell, and the Magic device generation they share |
| `benches/` | ngspice testbenches, the photodiode model, the PRBS stimulus |
| `kontia/` | gm/ID table generator, measurement module, channel model, long records, plots, overload and crossing runs |
| `tables/` | gm/ID tables generated by `make gmid` |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, sink, bias and model notes, records, overload and crossing runs, design failure notes, curves and layout pictures |
