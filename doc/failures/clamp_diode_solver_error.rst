Input clamp diode breaks KCL at the input
=========================================

With the kit's ``sky130_fd_pr__diode_pd2nw_05v5`` as the clamp from ``in`` to ``vdd``, the
channel settled with ``out`` 80 to 300 mV away from ``in`` at tt, although the sink carried its
0.3 uA. The error changed when zero-volt probes were added in series with unrelated devices, and
the sink alone, driven by an ideal source at 0.666 V, drew 0.428 uA instead of 0.300 uA.

Cause
-----

The diode model carries an internal series resistance of 0.6 nohm (``rs_int``), which puts a
conductance near 1.7 GS on the input net. Next to it the currents of interest are below 1 uA on
a net whose impedance is set by 1 Mohm, and the solver then meets its voltage tolerances while
about 0.1 uA of KCL error stays on ``in``. The same diode driven from a voltage source alone
shows nothing, because the error hides in the source current there.

Fix
---

The clamp is now the drain junction of an off pfet (gate, source and body at ``vdd``, drain at
``in``), which is the same p+ to n-well junction modelled by BSIM4 without the series element.
The sink alone then draws 0.2995 uA at code 3, and ``out`` sits within 3 mV of ``in`` at tt.
