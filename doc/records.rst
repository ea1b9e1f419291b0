Long records through the channel model
======================================

The Python model of kontia (``kontia/model.py``) gives the transimpedance Zt(s) of the
channel from the feedback network, the input capacitance and conductance, and the two-pole
open-loop gain, and the input-referred noise density from the amplifier's voltage noise,
Rf and the sink. Its parameters come from block simulations at each corner, with every leaf
cell extracted from its layout. Two record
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
0.3 uA (code 3), 0.1 %, 40/min   27.4     28.3          27.4         26.9          26.3
0.3 uA (code 3), 0.1 %, 180/min  25.3     26.3          26.4         24.5          24.0
0.3 uA (code 3), 2 %, 40/min     53.8     53.3          54.4         52.9          52.6
0.3 uA (code 3), 2 %, 180/min    50.9     51.7          51.4         50.6          50.5
2 uA (code 20), 0.1 %, 40/min    30.2     30.5          31.1         28.7          29.3
2 uA (code 20), 0.1 %, 180/min   28.5     29.2          28.6         27.7          27.2
2 uA (code 20), 2 %, 40/min      56.6     56.5          57.2         55.5          55.6
2 uA (code 20), 2 %, 180/min     55.0     55.4          54.6         53.9          52.4
1 uA (code 10), 0.5 %, 60/min    43.8     44.2          43.1         42.6          42.5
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
tt       1.77 / 1.72             8.53 / 8.58           83 / 99         1.985                 0.586 to 0.706  21               33
ss_cold  1.60 / 1.63             8.21 / 8.07           79 / 98         1.998                 0.495 to 0.623  20               31
ss_hot   1.77 / 1.61             7.73 / 8.04           82 / 98         1.665                 0.159 to 0.553  15               32
ff_cold  1.87 / 1.89             10.13 / 9.39          84 / 99         2.451                 0.758 to 1.151  17               31
ff_hot   2.00 / 1.97             9.52 / 9.69           80 / 99         2.041                 0.748 to 0.857  18               35
=======  ======================  ====================  ==============  ====================  ==============  ===============  ===========

The figures were made by the first command below, which ran the benches listed after it before
the records:

- ``python3 -m kontia.records ppg``
- ``signoff sim signoff/kontia.toml model --corner tt -j 1 --out build/records/model_tt``
- ``signoff sim signoff/kontia.toml model --corner ss_cold -j 1 --out build/records/model_ss_cold``
- ``signoff sim signoff/kontia.toml model --corner ss_hot -j 1 --out build/records/model_ss_hot``
- ``signoff sim signoff/kontia.toml model --corner ff_cold -j 1 --out build/records/model_ff_cold``
- ``signoff sim signoff/kontia.toml model --corner ff_hot -j 1 --out build/records/model_ff_hot``

Every figure comes from the model, with parameters from block simulations with every leaf cell
extracted. The seed is 31, and the whole run took 255 s of wall clock on one core.

The model bench printed:

- tt: ``model tt: transimpedance_error_db=0.00016797, model_transimpedance_db=119.99, channel_transimpedance_db=119.99, model_bandwidth_khz=18.327, channel_bandwidth_khz=18.325, model_noise_pa=0.18864, model_out_v=0.65047, rf_mohm=0.99992, cf_pf=8.7013, cin_pf=7.6235, gin_ns=3.7073, a0_db=88.926, fp1_hz=178.05, fp2_khz=9337.8, trip_v=0.65266, transimpedance_error_100k_db=0.0016623, model_transimpedance_100k_db=100.06, channel_transimpedance_100k_db=100.06, model_bandwidth_100k_khz=187.32, channel_bandwidth_100k_khz=188.18, model_noise_100k_pa=0.48724, rf_100k_kohm=100.69, cf_100k_pf=8.6972``
- ss_cold: ``model ss_cold: transimpedance_error_db=0.00017472, model_transimpedance_db=120.57, channel_transimpedance_db=120.57, model_bandwidth_khz=16.02, channel_bandwidth_khz=16.024, model_noise_pa=0.16403, model_out_v=0.55164, rf_mohm=1.0698, cf_pf=9.7252, cin_pf=7.4186, gin_ns=4.3708, a0_db=88.722, fp1_hz=7.6111, fp2_khz=3880.3, trip_v=0.55189, transimpedance_error_100k_db=0.0018395, model_transimpedance_100k_db=100.65, channel_transimpedance_100k_db=100.65, model_bandwidth_100k_khz=126.34, channel_bandwidth_100k_khz=128.19, model_noise_100k_pa=0.47811, rf_100k_kohm=107.75, cf_100k_pf=9.721``
- ss_hot: ``model ss_hot: transimpedance_error_db=0.00073301, model_transimpedance_db=121.1, channel_transimpedance_db=121.1, model_bandwidth_khz=14.428, channel_bandwidth_khz=14.428, model_noise_pa=0.19081, model_out_v=0.54127, rf_mohm=1.1381, cf_pf=9.725, cin_pf=7.5303, gin_ns=3.3171, a0_db=87.84, fp1_hz=101.86, fp2_khz=7398.7, trip_v=0.59839, transimpedance_error_100k_db=0.0020695, model_transimpedance_100k_db=101.19, channel_transimpedance_100k_db=101.18, model_bandwidth_100k_khz=148.67, channel_bandwidth_100k_khz=149.69, model_noise_100k_pa=0.49171, rf_100k_kohm=114.62, cf_100k_pf=9.7209``
- ff_cold: ``model ff_cold: transimpedance_error_db=0.0001566, model_transimpedance_db=118.65, channel_transimpedance_db=118.65, model_bandwidth_khz=24.044, channel_bandwidth_khz=24.04, model_noise_pa=0.18331, model_out_v=0.76431, rf_mohm=0.85687, cf_pf=7.7326, cin_pf=7.6629, gin_ns=4.529, a0_db=89.157, fp1_hz=322.44, fp2_khz=11885, trip_v=0.70631, transimpedance_error_100k_db=0.0014921, model_transimpedance_100k_db=98.719, channel_transimpedance_100k_db=98.718, model_bandwidth_100k_khz=244.66, channel_bandwidth_100k_khz=245.5, model_noise_100k_pa=0.48283, rf_100k_kohm=86.291, cf_100k_pf=7.7284``
- ff_hot: ``model ff_hot: transimpedance_error_db=0.00012982, model_transimpedance_db=119.19, channel_transimpedance_db=119.19, model_bandwidth_khz=22.612, channel_bandwidth_khz=22.607, model_noise_pa=0.21585, model_out_v=0.76282, rf_mohm=0.91151, cf_pf=7.7325, cin_pf=7.4821, gin_ns=3.611, a0_db=87.351, fp1_hz=485.88, fp2_khz=11817, trip_v=0.75721, transimpedance_error_100k_db=0.0016493, model_transimpedance_100k_db=99.255, channel_transimpedance_100k_db=99.253, model_bandwidth_100k_khz=228.59, channel_bandwidth_100k_khz=229.12, model_noise_100k_pa=0.56961, rf_100k_kohm=91.785, cf_100k_pf=7.7283``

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
tt       99.42    100.000             100.0          66              65                 68                   63.6      0.34         16               69
ss_cold  99.43    100.000             107.0          71              78                 93                   63.5      0.45         16               67
ss_hot   99.47    100.000             113.8          68              67                 75                   64.5      0.95         17               71
ff_cold  99.36    100.000             85.7           64              63                 64                   62.6      0.55         15               68
ff_hot   99.33    100.000             91.1           69              68                 70                   62.5      0.99         16               77
=======  =======  ==================  =============  ==============  =================  ===================  ========  ===========  ===============  ==========

The sample rate leaves out most at ss_cold, where the whole grid gives 1.31 times the noise of
the record. If the eye closed in proportion, it would open to about 99.26 % there.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 127 bits of the segment are not the PRBS7 pattern of the transistor ``prbs`` bench, so
the comparison drives the noise-free model with the bench's own stimulus, the PWL list of
``benches/prbs7.inc``, at 3.072 MHz. The bench's ``eye.dat`` is interpolated onto the model's
time points over the 127 bits. The DC offset is the mean of the model less the transistors,
which is removed before the rms and the largest difference are taken. Both eye openings come
from the measurement module with the first 8 bits left out. The transistor bench simulates every
leaf cell extracted from its layout. Its run time is given for each corner.

=======  ===================  =============  ===========  ===================  =======================  =========
Corner   Transistors eye (%)  Model eye (%)  Offset (mV)  Rms difference (mV)  Largest difference (mV)  Bench (s)
=======  ===================  =============  ===========  ===================  =======================  =========
tt       100.000              100.000        +0.2         0.14                 1.77                     29
ss_cold  100.000              100.000        +0.2         0.13                 1.47                     33
ss_hot   100.000              100.000        +0.2         0.14                 1.62                     28
ff_cold  100.000              100.000        +0.2         0.14                 1.94                     29
ff_hot   100.000              100.000        +0.2         0.14                 1.96                     41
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

Every figure comes from the model, with parameters from block simulations with every leaf cell
extracted, except the transistor eye and waveform, which come from the channel with every leaf
cell extracted. The seed is 31, and the whole run took 593 s of wall clock on one core.

The model bench printed:

- tt: ``model tt: transimpedance_error_db=0.00016797, model_transimpedance_db=119.99, channel_transimpedance_db=119.99, model_bandwidth_khz=18.327, channel_bandwidth_khz=18.325, model_noise_pa=0.18864, model_out_v=0.65047, rf_mohm=0.99992, cf_pf=8.7013, cin_pf=7.6235, gin_ns=3.7073, a0_db=88.926, fp1_hz=178.05, fp2_khz=9337.8, trip_v=0.65266, transimpedance_error_100k_db=0.0016623, model_transimpedance_100k_db=100.06, channel_transimpedance_100k_db=100.06, model_bandwidth_100k_khz=187.32, channel_bandwidth_100k_khz=188.18, model_noise_100k_pa=0.48724, rf_100k_kohm=100.69, cf_100k_pf=8.6972``
- ss_cold: ``model ss_cold: transimpedance_error_db=0.00017472, model_transimpedance_db=120.57, channel_transimpedance_db=120.57, model_bandwidth_khz=16.02, channel_bandwidth_khz=16.024, model_noise_pa=0.16403, model_out_v=0.55164, rf_mohm=1.0698, cf_pf=9.7252, cin_pf=7.4186, gin_ns=4.3708, a0_db=88.722, fp1_hz=7.6111, fp2_khz=3880.3, trip_v=0.55189, transimpedance_error_100k_db=0.0018395, model_transimpedance_100k_db=100.65, channel_transimpedance_100k_db=100.65, model_bandwidth_100k_khz=126.34, channel_bandwidth_100k_khz=128.19, model_noise_100k_pa=0.47811, rf_100k_kohm=107.75, cf_100k_pf=9.721``
- ss_hot: ``model ss_hot: transimpedance_error_db=0.00073301, model_transimpedance_db=121.1, channel_transimpedance_db=121.1, model_bandwidth_khz=14.428, channel_bandwidth_khz=14.428, model_noise_pa=0.19081, model_out_v=0.54127, rf_mohm=1.1381, cf_pf=9.725, cin_pf=7.5303, gin_ns=3.3171, a0_db=87.84, fp1_hz=101.86, fp2_khz=7398.7, trip_v=0.59839, transimpedance_error_100k_db=0.0020695, model_transimpedance_100k_db=101.19, channel_transimpedance_100k_db=101.18, model_bandwidth_100k_khz=148.67, channel_bandwidth_100k_khz=149.69, model_noise_100k_pa=0.49171, rf_100k_kohm=114.62, cf_100k_pf=9.7209``
- ff_cold: ``model ff_cold: transimpedance_error_db=0.0001566, model_transimpedance_db=118.65, channel_transimpedance_db=118.65, model_bandwidth_khz=24.044, channel_bandwidth_khz=24.04, model_noise_pa=0.18331, model_out_v=0.76431, rf_mohm=0.85687, cf_pf=7.7326, cin_pf=7.6629, gin_ns=4.529, a0_db=89.157, fp1_hz=322.44, fp2_khz=11885, trip_v=0.70631, transimpedance_error_100k_db=0.0014921, model_transimpedance_100k_db=98.719, channel_transimpedance_100k_db=98.718, model_bandwidth_100k_khz=244.66, channel_bandwidth_100k_khz=245.5, model_noise_100k_pa=0.48283, rf_100k_kohm=86.291, cf_100k_pf=7.7284``
- ff_hot: ``model ff_hot: transimpedance_error_db=0.00012982, model_transimpedance_db=119.19, channel_transimpedance_db=119.19, model_bandwidth_khz=22.612, channel_bandwidth_khz=22.607, model_noise_pa=0.21585, model_out_v=0.76282, rf_mohm=0.91151, cf_pf=7.7325, cin_pf=7.4821, gin_ns=3.611, a0_db=87.351, fp1_hz=485.88, fp2_khz=11817, trip_v=0.75721, transimpedance_error_100k_db=0.0016493, model_transimpedance_100k_db=99.255, channel_transimpedance_100k_db=99.253, model_bandwidth_100k_khz=228.59, channel_bandwidth_100k_khz=229.12, model_noise_100k_pa=0.56961, rf_100k_kohm=91.785, cf_100k_pf=7.7283``
