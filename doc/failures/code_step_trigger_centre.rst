Code-step glitch set by the trigger thresholds
==============================================

Once the ``code_step`` testbench compared the two edge rates side by side at the five corners, the
step from code 3 to 4 missed its 1 mV row at the slow-hot and fast corners. With 1 us pin edges the
bits that turn off and the bit that turns on do not change over at the same instant.

Cause
-----

Each bit switches when its pin crosses its trigger's threshold, the upper one on a rising pin and
the lower one on a falling pin. Both lie some way from the middle of the edge, where the
photocurrent steps. With hysteresis h and the centre c off vdd/2, a rising bit switches
(h/2 + c)/vdd of the edge time after the middle and a falling bit (h/2 - c)/vdd after it. On the
step from 3 to 4 the sink draws 0.3 uA too much for the one and 0.4 uA too little for the other,
and the difference of the two charges stays on Cf for several us. The ``code_step`` run at ff_hot
showed bit 2 switching 12 ns after the middle and bits 0 and 1 at 43 ns, about 9 fC and 1.0 mV at
``out``. A centre that moves by some tens of mV over the corners is enough to miss the row.

Attempts
--------

All three were run with ``signoff sim signoff/kontia.toml code_step`` at the five corners on the
extracted channel. The figures are those of the step from 3 to 4.

- The first trigger (feedback pair 1 and 3 um long): 0.20 to 2.38 mV, missed at ss_hot, ff_cold and
  ff_hot. Its hysteresis vanished at ff_hot (``doc/failures/sink_trigger_feedback.rst``).
- Feedback pair 0.5 um long with 0.84 um nfet stacks, as built: 105 to 328 mV of hysteresis with the
  centre within 31 mV of vdd/2, and 0.07 to 1.22 mV, missed at ss_hot, ff_cold and ff_hot.
- Feedback pair 0.15 um long, drawn and extracted in a scratch copy: 332 to 440 mV of hysteresis
  with the centre between -41 and +11 mV, and 0.07 to 1.66 mV, missed at ss_hot (1.52 mV) and
  ff_cold (1.66 mV). The same change made only in the extracted netlist of the second attempt had
  read 0.03 to 0.81 mV, so the figure turns on a few ns of switching time either way.

A sweep of sizings on the schematic trigger alone found none that held the centre within 20 mV at
every corner without some 350 mV of hysteresis, whose own delay moves about as much charge
(``doc/sink.rst``).

Status
------

The row stays in ``signoff/pending`` with the second attempt's figures. A threshold set against a
reference at vdd/2 by a comparator, the same for every bit, or a strobe that lets all five bits
change over at one instant, would remove the skew. Neither is designed. The stretch row for the
step from 15 to 16, where 1.5 uA changes over, misses by more for the same reason.
