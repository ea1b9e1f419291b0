Range change with the output held
=================================

The ``range_change`` bench stepped ``g`` high and then low with 0.3 uA at code 3, which the sink
cancels. At tt ``out`` then stays within 10 mV of its level in both ranges, and the row read 0 ms.
The settling that a range change needs in use, with a photocurrent the code does not cancel, was
never simulated.

Cause
-----

With the DC photocurrent cancelled, no current flows through Rf, and changing Rf moves ``out`` only
by the charge of the range switch and by what the sink leaves over at that corner.

Fix
---

The deck holds a second copy of the channel at code 2 against the same 0.3 uA, so 0.1 uA flows
through Rf and ``out`` moves by about 90 mV between the ranges. ``range_change_ms`` is the larger
of the two copies' settling times, each to within 10 mV of the level the copy reaches in the last
50 us before the next step. Both copies must be flat to 1 mV in those windows, or no figure is
printed.

``signoff sim signoff/kontia.toml range_change --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``,
every leaf extracted, gives these times in ms and the code-2 copy's shift (its level with ``g`` low
less its level with ``g`` high):

=======  ===========  ==========  ===========  ==========  ==========
Corner   Code 3 high  Code 3 low  Code 2 high  Code 2 low  Shift (mV)
=======  ===========  ==========  ===========  ==========  ==========
tt       0            0           0.0016       0.0192      -91.3
ss_cold  0            0           0.0032       0.0232      -96.5
ss_hot   0.0017       0.0181      0.0027       0.0286      -136.7
ff_cold  0.0007       0.0105      0.0007       0.0095      -42.4
ff_hot   0.00001      0.00001     0.0013       0.0146      -78.7
=======  ===========  ==========  ===========  ==========  ==========

The row is met with 0.029 ms at worst against 0.2 ms. On a scratch copy of the tt run, 100 pF
across Rf in the code-2 copy alone raised the figure to 0.228 ms, while the code-3 copy still read 0.
