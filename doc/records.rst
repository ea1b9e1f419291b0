Long records through the channel model
======================================

The Python model of kontia (``kontia/model.py``) gives the transimpedance Zt(s) of the
channel from the feedback network, the input capacitance and conductance, and the two-pole
open-loop gain, and the input-referred noise density from the amplifier's voltage noise,
Rf and the sink. Its parameters come from block simulations at each corner, with the core
and both boosters extracted from their layouts and the other blocks as schematics. Two record
types run through it outside CI, because they are far too long for ngspice.

Every record is driven through the zero-order-hold equivalent of Zt(s), run in chunks that
carry the filter state, from the operating point of its DC photocurrent and code. Noise is a
Gaussian current added at the input. Its density is the model's input noise (an estimate
from .noise, held at its lowest value below the model's grid) plus the photocurrent's own
shot noise 2 q Iph, taken from the instantaneous photocurrent. The shaped part comes from a
linear-phase FIR whose response equals the density at every bin of its length. All noise is
drawn from numpy's default generator, seeded with the record's seed, the corner's index and
the case's index.

PPG records
-----------

Each PPG record is 30 s of photocurrent at a DC level with the code that cancels it (the nearest
code at 100 nA a step). The pulse lowers the photocurrent at every beat by the stated fraction
of the DC level, peak to peak, at a constant heart rate. Its shape is a sum of five harmonics of
the heart rate, with relative amplitudes 1, 0.43, 0.53, 0.26 and 0.085 and phases -1.92, -2.49,
2.37, 0.63 and -0.71 rad. This gives a systolic peak at 0.22 of the beat, a dicrotic notch at
0.38 and a second peak of 0.46 at 0.49. Lamp flicker adds sines at 100 Hz and 120 Hz, each with
a peak of 1 % of the DC level.

The SNR is the power of the noise-free output in the band from 0.5 to 5 Hz over the power of the
noisy output less the noise-free one in the same band. The band is an ideal filter applied in
the frequency domain over the whole record, so it holds the fundamental at every heart rate and
removes the flicker. Every record is 30 s long and holds a whole number of beats and flicker
periods. It is sampled at 192 kHz with a noise kernel of 2097152 taps (0.09 Hz a bin).

===============================  =======  ============  ===========  ============  ===========
DC, pulse, heart rate            tt (dB)  ss_cold (dB)  ss_hot (dB)  ff_cold (dB)  ff_hot (dB)
===============================  =======  ============  ===========  ============  ===========
0.3 uA (code 3), 0.1 %, 40/min   27.2     28.1          27.2         26.7          26.1
0.3 uA (code 3), 0.1 %, 180/min  25.0     26.1          26.1         24.3          23.7
0.3 uA (code 3), 2 %, 40/min     53.5     53.2          54.2         52.6          52.3
0.3 uA (code 3), 2 %, 180/min    50.6     51.6          51.2         50.4          50.3
2 uA (code 20), 0.1 %, 40/min    29.9     30.3          30.7         28.4          28.8
2 uA (code 20), 0.1 %, 180/min   28.1     28.9          28.3         27.3          26.7
2 uA (code 20), 2 %, 40/min      56.3     56.3          56.9         55.2          55.2
2 uA (code 20), 2 %, 180/min     54.6     55.2          54.2         53.5          52.0
1 uA (code 10), 0.5 %, 60/min    43.5     44.0          42.8         42.3          42.1
===============================  =======  ============  ===========  ============  ===========

At 180 per minute only the fundamental lies in the band, which puts the SNR 1.9 dB below that at
40 per minute for the same noise. The band holds 136 bins of the record, so the noise power of
one record scatters by about 9 % (0.4 dB) from one record to the next.

As a check of the noise, the table below gives the input-referred noise of the records in the
band against the model's density plus shot noise averaged over the band, in pA/rtHz, at the
lowest and highest DC level, and the share of the sink's noise in the model's power at both
levels. It also gives the sink current at code 20, whose error sets most of the spread of the
output range over every record (noise included), and the run time of the model bench and of the
records at each corner. Note that the model is linear, so the output range says nothing about
clipping.

=======  ======================  ====================  ==============  ====================  ==============  ===============  ===========
Corner   0.3 uA, record / model  2 uA, record / model  Sink share (%)  Sink at code 20 (uA)  out (V)         Model bench (s)  Records (s)
=======  ======================  ====================  ==============  ====================  ==============  ===============  ===========
tt       1.81 / 1.76             8.88 / 8.93           84 / 99         1.999                 0.600 to 0.720  6                29
ss_cold  1.63 / 1.66             8.44 / 8.28           80 / 98         2.009                 0.507 to 0.635  7                29
ss_hot   1.81 / 1.65             8.04 / 8.38           83 / 99         1.677                 0.173 to 0.557  6                27
ff_cold  1.91 / 1.93             10.52 / 9.75          85 / 99         2.466                 0.761 to 1.165  6                27
ff_hot   2.06 / 2.03             10.00 / 10.17         82 / 99         2.058                 0.761 to 0.874  6                27
=======  ======================  ====================  ==============  ====================  ==============  ===============  ===========

The figures were made by the first command below, which ran the benches listed after it before
the records:

- ``python3 -m kontia.records ppg``
- ``signoff sim signoff/kontia.toml model --corner tt -j 1 --out build/records/model_tt``
- ``signoff sim signoff/kontia.toml model --corner ss_cold -j 1 --out build/records/model_ss_cold``
- ``signoff sim signoff/kontia.toml model --corner ss_hot -j 1 --out build/records/model_ss_hot``
- ``signoff sim signoff/kontia.toml model --corner ff_cold -j 1 --out build/records/model_ff_cold``
- ``signoff sim signoff/kontia.toml model --corner ff_hot -j 1 --out build/records/model_ff_hot``

Every figure comes from the model, with parameters from block simulations with the core and
boosters extracted. The seed is 31, and the whole run took 169 s of wall clock on one core.

The model bench printed:

- tt: ``model tt: transimpedance_error_db=7.3446e-07, model_transimpedance_db=119.99, channel_transimpedance_db=119.99, model_bandwidth_khz=18.325, channel_bandwidth_khz=18.322, model_noise_pa=0.18896, model_out_v=0.6542, rf_mohm=0.99999, cf_pf=8.7014, cin_pf=7.5368, gin_ns=3.6654, a0_db=105.66, fp1_hz=26.366, fp2_khz=9728.2, trip_v=0.65345``
- ss_cold: ``model ss_cold: transimpedance_error_db=1.1182e-05, model_transimpedance_db=120.57, channel_transimpedance_db=120.57, model_bandwidth_khz=15.945, channel_bandwidth_khz=15.949, model_noise_pa=0.16427, model_out_v=0.55479, rf_mohm=1.0699, cf_pf=9.7581, cin_pf=7.3118, gin_ns=4.399, a0_db=110.52, fp1_hz=0.62552, fp2_khz=4141, trip_v=0.5522``
- ss_hot: ``model ss_hot: transimpedance_error_db=1.8102e-06, model_transimpedance_db=121.1, channel_transimpedance_db=121.1, model_bandwidth_khz=14.378, channel_bandwidth_khz=14.376, model_noise_pa=0.1911, model_out_v=0.54484, rf_mohm=1.1382, cf_pf=9.7581, cin_pf=7.4357, gin_ns=3.2944, a0_db=106.19, fp1_hz=12.524, fp2_khz=7783.9, trip_v=0.59911``
- ff_cold: ``model ff_cold: transimpedance_error_db=4.8595e-06, model_transimpedance_db=118.65, channel_transimpedance_db=118.65, model_bandwidth_khz=24.146, channel_bandwidth_khz=24.141, model_noise_pa=0.18366, model_out_v=0.76823, rf_mohm=0.85692, cf_pf=7.6997, cin_pf=7.5856, gin_ns=4.4555, a0_db=102.63, fp1_hz=69.904, fp2_khz=12236, trip_v=0.7072``
- ff_hot: ``model ff_hot: transimpedance_error_db=4.51e-07, model_transimpedance_db=119.19, channel_transimpedance_db=119.19, model_bandwidth_khz=22.7, channel_bandwidth_khz=22.696, model_noise_pa=0.21623, model_out_v=0.76816, rf_mohm=0.91162, cf_pf=7.6997, cin_pf=7.4104, gin_ns=3.5301, a0_db=98.304, fp1_hz=141.73, fp2_khz=12126, trip_v=0.75938``

PRBS31 segment
--------------

The segment is the first 1048576 bits of the 2^31-1 PRBS (x^31 + x^28 + 1, every stage set at
the start) at 3 kbit/s, 349.5 s in all. The photocurrent moves between 0.3 and 0.4 uA with 1 us
edges from 2 ms on, and code 3 cancels the low level, as in the transistor ``prbs`` bench. The
record is sampled at 768 kHz (256 samples a bit) with a noise kernel of 65536 taps (11.7 Hz a
bin), so noise above 384 kHz is left out.

The eye opening is that of the measurement module (64 sampling phases, the first 8 bits left
out), built up chunk by chunk on the noisy output. The levels of 1 and 0 bits are the means at
the best phase. The SNR is their difference over the rms noise at that phase (the noisy output
less the noise-free one). The expected noise is the model's density with the shot noise of the
mean photocurrent, integrated through Zt up to half the sample rate, and the same integral over
the whole of the model's noise grid shows what the sample rate leaves out. The run times are
those of the model bench and of the record at each corner.

=======  =======  ==================  =============  ==============  =================  ===================  ========  ===========  ===============  ==========
Corner   Eye (%)  Noise-free eye (%)  1 less 0 (mV)  Noise (uV rms)  Expected (uV rms)  Whole grid (uV rms)  SNR (dB)  Phase (bit)  Model bench (s)  Record (s)
=======  =======  ==================  =============  ==============  =================  ===================  ========  ===========  ===============  ==========
tt       99.42    100.000             100.0          66              65                 68                   63.6      0.34         6                59
ss_cold  99.43    100.000             107.0          71              78                 95                   63.6      0.45         7                56
ss_hot   99.47    100.000             113.8          68              67                 75                   64.5      0.95         5                61
ff_cold  99.35    100.000             85.7           64              63                 65                   62.6      0.55         6                58
ff_hot   99.33    100.000             91.2           69              68                 70                   62.4      0.99         5                56
=======  =======  ==================  =============  ==============  =================  ===================  ========  ===========  ===============  ==========

The sample rate leaves out most at ss_cold, where the whole grid gives 1.34 times the noise of
the record. If the eye closed in proportion, it would open to about 99.24 % there.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 127 bits of the segment are not the PRBS7 pattern of the transistor ``prbs`` bench, so
the comparison drives the noise-free model with the bench's own stimulus, the PWL list of
``benches/prbs7.inc``, at 3.072 MHz. The bench's ``eye.dat`` is interpolated onto the model's
time points over the 127 bits. The DC offset is the mean of the model less the transistors,
which is removed before the rms and the largest difference are taken. Both eye openings come
from the measurement module with the first 8 bits left out. The transistor bench simulates the
core and both boosters extracted from their layouts and the bias, sink, follower and feedback
blocks as schematics. Its run time is given for each corner.

=======  ===================  =============  ===========  ===================  =======================  =========
Corner   Transistors eye (%)  Model eye (%)  Offset (mV)  Rms difference (mV)  Largest difference (mV)  Bench (s)
=======  ===================  =============  ===========  ===================  =======================  =========
tt       100.000              100.000        +0.1         0.14                 1.78                     10
ss_cold  100.000              100.000        +0.1         0.13                 1.44                     10
ss_hot   100.000              100.000        +0.1         0.14                 1.60                     10
ff_cold  100.000              100.000        +0.1         0.14                 1.95                     10
ff_hot   100.000              100.000        +0.1         0.14                 1.97                     10
=======  ===================  =============  ===========  ===================  =======================  =========

The figures were made by the first command below, which ran the benches listed after it before
the records:

- ``python3 -m kontia.records prbs31``
- ``signoff sim signoff/kontia.toml model --corner tt -j 1 --out build/records/model_tt``
- ``signoff sim signoff/kontia.toml model --corner ss_cold -j 1 --out build/records/model_ss_cold``
- ``signoff sim signoff/kontia.toml model --corner ss_hot -j 1 --out build/records/model_ss_hot``
- ``signoff sim signoff/kontia.toml model --corner ff_cold -j 1 --out build/records/model_ff_cold``
- ``signoff sim signoff/kontia.toml model --corner ff_hot -j 1 --out build/records/model_ff_hot``
- ``signoff sim signoff/kontia.toml prbs --corner tt -j 1 --out build/records/prbs_tt``
- ``signoff sim signoff/kontia.toml prbs --corner ss_cold -j 1 --out build/records/prbs_ss_cold``
- ``signoff sim signoff/kontia.toml prbs --corner ss_hot -j 1 --out build/records/prbs_ss_hot``
- ``signoff sim signoff/kontia.toml prbs --corner ff_cold -j 1 --out build/records/prbs_ff_cold``
- ``signoff sim signoff/kontia.toml prbs --corner ff_hot -j 1 --out build/records/prbs_ff_hot``

Every figure comes from the model, with parameters from block simulations with the core and
boosters extracted, except the transistor eye and waveform, which come from the extracted core
and boosters with the other blocks as schematics. The seed is 31, and the whole run took 369 s
of wall clock on one core.

The model bench printed:

- tt: ``model tt: transimpedance_error_db=7.3446e-07, model_transimpedance_db=119.99, channel_transimpedance_db=119.99, model_bandwidth_khz=18.325, channel_bandwidth_khz=18.322, model_noise_pa=0.18896, model_out_v=0.6542, rf_mohm=0.99999, cf_pf=8.7014, cin_pf=7.5368, gin_ns=3.6654, a0_db=105.66, fp1_hz=26.366, fp2_khz=9728.2, trip_v=0.65345``
- ss_cold: ``model ss_cold: transimpedance_error_db=1.1182e-05, model_transimpedance_db=120.57, channel_transimpedance_db=120.57, model_bandwidth_khz=15.945, channel_bandwidth_khz=15.949, model_noise_pa=0.16427, model_out_v=0.55479, rf_mohm=1.0699, cf_pf=9.7581, cin_pf=7.3118, gin_ns=4.399, a0_db=110.52, fp1_hz=0.62552, fp2_khz=4141, trip_v=0.5522``
- ss_hot: ``model ss_hot: transimpedance_error_db=1.8102e-06, model_transimpedance_db=121.1, channel_transimpedance_db=121.1, model_bandwidth_khz=14.378, channel_bandwidth_khz=14.376, model_noise_pa=0.1911, model_out_v=0.54484, rf_mohm=1.1382, cf_pf=9.7581, cin_pf=7.4357, gin_ns=3.2944, a0_db=106.19, fp1_hz=12.524, fp2_khz=7783.9, trip_v=0.59911``
- ff_cold: ``model ff_cold: transimpedance_error_db=4.8595e-06, model_transimpedance_db=118.65, channel_transimpedance_db=118.65, model_bandwidth_khz=24.146, channel_bandwidth_khz=24.141, model_noise_pa=0.18366, model_out_v=0.76823, rf_mohm=0.85692, cf_pf=7.6997, cin_pf=7.5856, gin_ns=4.4555, a0_db=102.63, fp1_hz=69.904, fp2_khz=12236, trip_v=0.7072``
- ff_hot: ``model ff_hot: transimpedance_error_db=4.51e-07, model_transimpedance_db=119.19, channel_transimpedance_db=119.19, model_bandwidth_khz=22.7, channel_bandwidth_khz=22.696, model_noise_pa=0.21623, model_out_v=0.76816, rf_mohm=0.91162, cf_pf=7.6997, cin_pf=7.4104, gin_ns=3.5301, a0_db=98.304, fp1_hz=141.73, fp2_khz=12126, trip_v=0.75938``
