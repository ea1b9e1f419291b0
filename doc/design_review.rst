Design review
=============

The plan was reviewed by hand analysis before any circuit was drawn, and the findings were fixed
in the plan. The table keeps each finding with the fix that went into the netlists and the run
that covers it. "Schematic" runs use the netlists with junction areas and estimated wire loads.
Figures in the rows up to R2-1 come from the schematic runs of their time, except those marked
extracted, which come from the drawn core and boosters.
A later review of the plan added R2-1, whose crossing runs are recorded in ``doc/crossings.rst``.
The review of the first schematic landing added DR13 to DR16. DR16 was fixed before the core and
boosters were drawn, and DR13 to DR15 with the sink repairs and the datasheet. Their runs use the
extracted core and boosters.
The review of the drawn core added DR17 to DR19, and the review of the plan for the modes and the
drawn channel added DR20 to DR24. DR17 to DR23 were fixed on the schematics before the last four
cells were drawn, and their runs use the channel with all seven leaves extracted. The review of the
power-down revision added DR25 to DR27. The power-down is built as that revision describes, and the
runs of DR24 to DR27 use the channel with all eight leaves extracted (``doc/powerdown.rst``).
The review of the fully drawn leaves added DR28 to DR32, and their runs use the channel with all
eight leaves extracted as they now stand. The review of the plan for a fast wake-up added DR33 to DR35. The
hold is built at the head of the gate-line filter rather than between the filter and the line, as
DR34 records, and the runs use the channel with all eight leaves extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With a regular pfet cascode, ``gcp`` must sit near 0.35 to 0.40 V, under the boost_p output
       floor of about 0.85 V, so the PMOS cascode would be unboosted.
     - blocker
     - MP2 is pfet_01v8_lvt, first 100 um / 0.5 um and 160 um / 0.35 um since DR16. The boost_p
       pair is nfet_01v8 (1 um / 4 um since DR16), with an lvt mirror load.
     - ``openloop`` at the five corners prints ``gcp_margin`` (0.34 to 0.40 V in the worst of 30
       samples, extracted) and the other headroom margins; ``stability`` at the five corners.
   * - DR2
     - A PTAT sink current adds to the trip-point drift and puts ``out`` outside 0.45 to 0.85 V.
     - blocker
     - The sink reference is Vgs/R from the bias cell (0.4 uA into a four-unit replica, 1.6 uA into
       a 16-unit replica since DR14).
       It falls with temperature and threshold, so the sink error partly offsets the trip point.
     - ``outdc`` with 30 mismatch samples at the five corners, sink current printed
       (``sink_na``).
   * - DR3
     - The core current spans 0.56 uA (ss_cold) to 98 uA (ff_hot). Cc and the booster loops sized
       at one corner fail at another.
     - major
     - Cc = 18.4 pF, sized at the corner of highest crossover. Each booster has a 0.29 pF output
       capacitor. The booster tails stay on the beta multiplier because the window stays open.
     - ``stability`` at the five corners: main margin 62 to 86 degrees, booster margins 83 to 89
       degrees.
   * - DR4
     - Fixed 0.25 V references put MN1 and MP1 in triode at ff_hot.
     - major
     - ``vrefn`` and ``vrefp`` come from 1/40 replicas of MN1 and MP1 gated by ``in``, feeding
       low-density followers (nfet_01v8_lvt for ``vrefn``).
     - ``openloop`` at the five corners prints Vds - Vdsat of MN1, MN2, MP1 and MP2 and
       ``gain_db`` (MN1 at least 0.10 V and MP1 at least 0.08 V above saturation, gain 99.8 to
       112.2 dB).
   * - DR5
     - A start-up bench that reads the "final" level after the ramp passes with a dead reference.
     - major
     - ``startup`` takes the on-state from a ``.nodeset`` operating point and stops unless its
       reference current is within 10 % of n Ut ln 8 / Rb. Ramps of 1 us, 1 ms and 100 ms.
     - ``startup`` at the five corners. The planted fault with MS3 removed is not caught: the
       multiplier starts without it in ngspice. It is listed in ``signoff/pending``.
   * - DR6
     - The replica noise on the sink gate line and its slow filter.
     - major
     - 3.42 Mohm and 144 pF of nfet gate since DR14 (first 5.3 Mohm and 85 pF, corner near
       320 Hz either way), with a diode-pair bypass across the filter resistor. The gate line
       settles to 1 mV in up to 3.1 ms after the 1 us ramp at ss_hot, over the 2 ms budget of the
       plan, while ``out`` settles within 1.8 ms.
     - ``startup`` prints ``gl_settle_ms``; ``noise`` prints the gate-line share (0.027 pA/rtHz at
       tt, extracted).
   * - DR7
     - Sink flicker noise was missing from the budget.
     - major
     - Sink units are 3 um / 10 um (30 um2).
     - ``noise`` prints the per-group and largest per-device shares at every corner.
   * - DR8
     - A 2 uA overload at code 0 drives ``in`` above ``vdd``.
     - minor
     - Clamp from ``in`` to ``vdd`` in the sink (drain junction of an off pfet, see the note on
       the kit diode in ``doc/failures``).
     - ``make overload`` at ss_hot, recorded in ``doc/overload.rst``.
   * - DR9
     - The 1.5 dB stretch band cannot hold with res_high_po alone.
     - minor
     - None needed by the schematic so far: the stretch row is met at the five corners (118.65 to
       121.10 dBohm), because the MIM moves the closed-loop corner in the same direction.
     - ``ac`` at the five corners, stretch row printed.
   * - DR10
     - The main crossover binds at ff_cold by hand analysis.
     - major
     - Cc sized where the crossover is highest. In the schematic that corner is ff_hot (5.3 MHz),
       with ff_cold at 4.5 MHz.
     - ``stability`` prints ``tia_crossover_mhz`` at the five corners.
   * - DR11
     - Switching sink gates loads the filtered gate line and steps ``out`` for tens of ms.
     - major
     - Every bit's gate stays on the gate line. The bit drains are steered between ``in`` and
       ``vdd`` (the plan's dump node held near ``in`` was not built, because ``vdd`` needs no
       extra circuit and the steered charge is small).
     - ``make overload`` at tt, code 15 to 16 and 3 to 4, recorded in ``doc/overload.rst``.
   * - DR12
     - Supply rejection of the self-biased core is only some 8 to 10 dB at 1 kHz.
     - minor
     - None in the blocks. The figure is reported.
     - ``psrr`` at the five corners: 6.8 to 7.4 dB.
   * - R2-1
     - The ``x`` ceiling binds at slow, -40 C, 1.62 V with low resistors, a crossing the five
       corners do not contain.
     - major
     - The follower is lvt, 120 um wide, with its body tied to ``out``, and MP2 is wide. The
       crossing runs first found -0.053 V at ss, 85 C, 1.98 V with low passives, which led to the
       body tie. ``x_margin`` is now at least 0.14 V at the crossings.
     - ``make crossings``, recorded in ``doc/crossings.rst``, and the project row ``x_headroom``
       in ``signoff/kontia.toml`` at the five corners (0.20 V at least).
   * - DR13
     - The sink's gain error is -14.0 % at ss_hot and +21.6 % at ff_cold. With the photocurrent
       equal to the code's nominal value, ``out`` is 0.279 V at code 20 at ss_hot and 1.077 V at
       ff_cold, where the ``x`` margin of MP2 falls to 0.035 V.
     - major
     - The code is chosen by a loop that reads ``out``, so the sink needs range, monotonic steps
       and headroom more than accuracy. The gain follows RC and was left to it. The sink reference
       now runs at 1.6 uA and biases itself from its own mirror for lower noise (DR14), which
       moved the gain error to -16.1 % (ss_hot) and +23.4 % (ff_cold) (``doc/sink.rst``).
     - ``sink`` bench at the five corners in ``signoff run signoff/kontia.toml``, with project
       rows: code 31 at least 2 uA (2.60 uA at ss_hot), every step at least 1 nA (80.5 nA at
       ss_hot), MP2's ``x`` headroom at code 20 against 2 uA at least 0 (0.024 V at ff_cold) and
       the bits' Vds - Vdsat at code 20 at least 0 (0.170 V at ss_cold). Gain error by corner in
       the datasheet.
   * - DR14
     - At code 20 against 2 uA the input noise is 0.524 pA/rtHz at tt and 0.623 pA/rtHz at ff_hot,
       mostly from the reference path, which is correlated across the bits.
     - major
     - A MOS pseudo-resistor in the gate line was tried and dropped, because its leakage pulled the
       line far from the replica and start-up did not settle. The reference current went from
       0.4 to 1.6 uA with a 16-unit replica, the gate line from 93 to 144 pF at the same time
       constant, MC1 grew to 128 um2 and takes most of its bias from the reference's own mirror,
       and the pfet drain switches are 0.5 um long. The bypass of DR6 is kept.
     - ``noise_full`` at code 20 against 2 uA at the five corners in ``signoff run``, as a stretch
       row at 0.45 pA/rtHz: 0.432 at tt, 0.502 at ff_hot (missed there), against a floor of
       0.414 from the bits and Rf at ff_hot. Noise against code 0 to 31 in ``doc/sink.rst`` and
       the datasheet.
   * - DR15
     - The self-biased core draws 0.56 uA at ss_cold and 98 uA at ff_hot. Power is 76 uW at tt and
       1.8 V but 249 uW at ff_hot, and supply rejection at 1 kHz is 6.8 dB.
     - minor for the rows, major for the product
     - None within the five blocks, whose core is self-biased. Power at every corner and supply
       rejection are in the datasheet with the ripple that the supply must keep out (about 60 uV).
     - ``power`` at the five corners as the reported row ``power_corners`` of ``signoff run``
       (27.9 uW at ss_cold to 256.2 uW at ff_hot, 81.5 uW at tt), branch currents from the
       ``bias`` bench at each corner, and ``supply_rejection`` at the five corners (6.4 to 7.4 dB).
   * - DR16
     - At fs, 85 C, 1.98 V and low passives ``gcn`` was 9.4 mV above the boost_n output ceiling in
       the worst of 30 samples, and at sf ``gcp`` 5.8 mV below the boost_p floor. The gain row
       still passed.
     - major, before drawing
     - MN2 is nfet_01v8_lvt, MP2 is pfet_01v8_lvt 160 um / 0.35 um and the boost_p pair is
       1 um / 4 um (``doc/failures/booster_window_skew.rst``).
     - ``make crossings`` with 30 samples of ``openloop`` at the skew corners, recorded in
       ``doc/crossings.rst`` with every leaf extracted: 89 mV for ``gcn`` at fs and 154 mV for
       ``gcp`` at sf. The project row ``booster_window`` in ``signoff/kontia.toml`` at the five
       corners (167 mV at least).
   * - DR17
     - The clamp XMCL held ``pd`` only one junction above ``vdd``. With 10 uA against code 31
       ``pd`` peaked at 2.52 V at tt and 2.80 V at ff_cold, and 2 uA at code 0 put it 207 mV above
       1.8 V at tt, beyond the gates' rating.
     - major
     - Two p+ to n-well junctions in series from ``in`` to ``out`` in the feedback cell (XDC1,
       XDC2, pfets with gate, source and drain on the anode, each in its own n-well). XMCL stays
       as a backstop to ``vdd``.
     - Project row ``overload_pd`` (``overload_pd`` bench, both cases, both ranges, five corners)
       in ``signoff run signoff/kontia.toml``: 1.456 V at tt and 1.937 V at ss_cold (10 uA against
       code 31, 1 Mohm), 0.995 V at most in the 100 kohm range. ``make overload`` in
       ``doc/overload.rst``.
   * - DR18
     - The sink reference's Vgs/R loop had 21.7 to 39.6 deg of margin with 200 fF at ``vgd``, and
       a 2 nA step into ``vgd`` rang at 9.5 MHz at ff_cold. No bench measured this loop or the
       beta multiplier's.
     - major
     - XCC is 0.8 pF. The ``stability`` bench reads both loops in place, without a broken wire:
       a current injected at ``vgd`` and at ``pbias``, with the margin of the second-order
       equivalent of the closed-loop response (``doc/bias.rst``).
     - Project rows ``sink_reference_phase_margin`` (80.0 deg at ff_cold at worst) and
       ``beta_multiplier_loop_gain`` (DR31, which replaced a margin row that could not fail), and
       ``startup_settle_full_code`` (code 20 against 2 uA after a 1 us ramp, 2.18 to 2.76 ms), all
       in ``signoff run``. Double injection on a schematic copy gives 70.5 to 76.7 deg for the sink
       reference (``doc/bias.rst``).
   * - DR19
     - Each bit's two switches shared their code pin, so a slow edge left both on and tied ``in``
       to ``vdd``: 9.6 mV at ``out`` for code 3 to 4 with 1 us edges against 2.4 mV with 10 ns.
     - minor
     - See DR20.
     - As DR20.
   * - DR20
     - A break-before-make gap from a local inverter pair follows the pin's slew, about 0.35 us
       for 1 us edges, and bit 2 then draws about 0.1 pC from ``in`` on reconnection (about 12 mV
       at ``out``).
     - major
     - A Schmitt trigger and an inverter in front of each bit's switches inside the sink, with
       70 mV of hysteresis centred on vdd/2 at tt, so both switches see a 1 ns edge and overlap
       only that long. No deliberate gap (``doc/failures/code_step_ramp.rst``,
       ``doc/failures/sink_drain_track_charge.rst``).
     - Project row ``code_step_glitch``, read since DR30 as the difference of two copies side by
       side at the five corners (see DR30).
   * - DR21
     - A stack of diode-connected MOS devices from ``in`` to ``out`` cannot pass 5.2 uA below
       1.9 V at ss_cold and leak under 1 nA at 0.45 V at ff_hot.
     - major
     - Junction diodes, as in DR17: 5.2 uA at 1.72 V across both at ss_cold and 0.5 nA at 0.45 V
       at ff_hot by a DC sweep of the pair alone on the schematic, which is not kept.
     - ``overload_pd`` as in DR17. The noise and output rows stay where they were: input noise
       0.189 pA/rtHz at tt and 0.216 at ff_hot, output level 0.536 to 0.771 V over 30 samples.
   * - DR22
     - With the follower's body on ``out`` the loop margin at ff_cold falls from about 65 to about
       55 deg by hand analysis, and the drawn deep n-well adds 100 to 200 fF at ``out``.
     - major for the plan's figures
     - The schematic already had the body on ``out``. The drawn follower sits in an isolated
       p-well inside a deep n-well, and the extraction gives 60 fF on ``out``.
     - The follower's locked row in ``signoff run signoff/kontia_follower.toml`` (63.4 deg at
       ff_hot at worst) and ``phase_margin`` in ``signoff run signoff/kontia.toml`` with every
       leaf extracted (62.9 deg at ff_hot).
   * - DR23
     - In the 100 kohm range the core's voltage noise grows as 1/R, 0.61 to 0.65 pA/rtHz by
       estimate, 0.75 to 0.82 in all against a 0.8 row.
     - major
     - The row is set at 0.9 pA/rtHz from the corrected budget.
     - Project row ``input_noise_100k`` in ``signoff run``: 0.487 pA/rtHz at tt and 0.569 at
       ff_hot. The core's share at tt is 0.230 pA/rtHz, lower than the estimate.
   * - DR24
     - Pulling ``st`` to vss in power-down would fight the start-up pull-up.
     - major
     - The power-down uses a supply header in its own leaf, which leaves no pulls inside the
       cells, so the case no longer arises. The start-up pull-up loses its supply with ``vdda``.
     - Project rows ``off_current_tt`` (at most 0.1 uA) and ``off_current`` (at most 1 uA) in
       ``signoff run``: 24.6 pA at tt and 70.0 pA at ff_hot at most.
   * - DR25
     - With the sink off in power-down the whole photocurrent goes into the ``pd`` pull-down. A
       long minimum device saturates near 6 uA at ss_cold, so 10 uA would lift ``pd`` until the
       clamp and the follower's p-well forward-bias into ``vdda``.
     - major
     - XMPD is 1 um by 1.4 um (W/L 0.71). With it removed, a schematic copy put ``pd`` at 1.13 V
       and ``vdda`` at 0.37 V at tt.
     - Project row ``pd_off`` (highest ``v(pd)`` with ``en`` low, 0.3 uA and 10 uA, at most
       1.98 V): 0.036 to 0.091 V, with ``vdda`` at 0.090 V at most.
   * - DR26
     - A 40 um header would drop 5.5 mV at the ff_hot current of about 137 uA, over a 5 mV budget.
     - minor
     - Budget 10 mV. The header is 120 um at L = 0.25 um, which also cuts its leakage at ff_hot
       from 0.59 uA (40 um at L = 0.15 um, schematic) to 70 pA.
     - Project row ``header_drop`` (at most 10 mV): 0.90 to 4.75 mV, the largest at ff_hot.
   * - DR27
     - A header driven hard would lift ``vdda`` in about 1 ns and draw some 150 times the running
       current.
     - minor
     - A weak pull-down of two L = 20 um nfets discharges the header's gate against 1 pF to
       ``vdda``, so ``vdda`` rises from 10 to 90 % in about 1 us at tt. Without the capacitor and
       with one L = 20 um pull-down it rose in under 0.3 us on the schematic.
     - Project rows ``wake`` (at most 3 ms, 1.42 to 1.81 ms) and ``wake_bias`` (0.95 to 1.05,
       0.993 to 1.003), and the reported peak ``wake_inrush`` (32 to 152 uA against 17 to
       127 uA of running current).
   * - DR28
     - The code-pin Schmitt triggers had 71.9 mV of hysteresis at tt and 0.12 mV at ff_hot, and
       their centre moved from +2.7 mV off vdd/2 at tt to +61.9 mV at ss_hot and -42.6 mV at
       ff_cold.
     - major
     - Stacks of 0.84/0.15 um on both sides and a feedback pair of 0.42/0.5 um, so each threshold
       is set by devices of one type against each other (``doc/sink.rst``,
       ``doc/failures/sink_trigger_feedback.rst``).
     - Project row ``code_hysteresis`` (``hysteresis`` bench on the extracted sink, at least
       50 mV): 105.0 to 329.0 mV in ``signoff run``. The reported ``code_threshold_centre`` is
       -29.4 to +31.1 mV. With the feedback pair removed in copies of the run folders the figure
       fell to -0.05 to 2.2 mV.
   * - DR29
     - With code 20 against 2 uA and the light lost for 1 ms, ``pd`` fell to 0.18 V, the bit units
       left saturation and kicked ``gl`` by 5 mV, and ``out`` came back within 10 mV only after
       0.36 ms at tt and 0.52 ms at ss_cold.
     - major
     - A cascode at each bit's drain cannot help, since the units may draw only what reaches
       ``in``. A keeper MK (nfet_01v8, W/L 64/1, gate on ``gl``) sources the shortfall from
       ``vdd`` once ``in`` falls some 0.25 V, so ``pd`` stays above 0.37 V and ``gl`` moves under
       0.9 mV (``doc/failures/sink_dark_gate_kick.rst``). The input noise, headroom, output and
       overload rows keep their figures.
     - Project row ``dark_recovery`` (``dark`` bench, at most 0.1 ms): 0.034 to 0.057 ms in
       ``signoff run``, with ``pd`` at 0.376 V at its lowest (``dark_pd_low``). The planted fault
       ``sink_keeper_removed`` fails it (0.38 ms at tt, 0.56 ms at ss_cold).
   * - DR30
     - The code-step figure was the peak after a 1 us edge less the peak after a 10 ns edge, each
       from its own level. It read the settled shift of the step at ss_hot, went negative at
       ff_hot, ran at tt only and skipped the step from 15 to 16.
     - major for the row
     - Two copies run side by side from the same photocurrent, with both copies' pin edges
       centred where it steps, and the figure is the peak of the difference of their outputs
       from 0.1 us after the slow edge ends. Inside the edge the difference mostly shows the
       some tens of ns by which the hysteresis delays the slow copy's switching, and it is printed
       apart (``doc/failures/code_step_edge_rate.rst``).
     - Project row ``code_step_glitch`` (3 to 4, at most 1 mV) and stretch row
       ``code_step_glitch_msb`` (15 to 16). The first misses at ss_hot, ff_cold and ff_hot
       (1.13, 1.22 and 1.05 mV) after three recorded sizings of the triggers, and both stand in
       ``signoff/pending`` (``doc/failures/code_step_trigger_centre.rst``). A 100 ns delay of one
       rising pin in a copy raised the figure from 0.31 to 4.6 mV.
   * - DR31
     - ``beta_multiplier_phase_margin`` returned 76 deg or more for any response with two real
       poles, so it could not fail.
     - major for the row
     - The ``stability`` bench reads the beta multiplier's positive loop gain in place, as the
       product of the two stage gains from a current into ``pbias`` and then into ``nbias``
       (``doc/bias.rst``).
     - Project row ``beta_multiplier_loop_gain`` (peak from 1 Hz, at most 0.5): 0.333 to 0.355 in
       ``signoff run``. Copies of the bias cell with K = 2 read 0.58 and with K = 3, a
       mirror ratio of 0.4 and RB at an eighth read 0.80.
   * - DR32
     - The boost_n tail (W = 8) mirrored two W = 2 units in another model bin and ran at 0.69 uA
       at tt, 0.45 to 0.95 uA over the corners.
     - minor
     - Four W = 2, L = 2 units, drawn and listed as such (``doc/failures/boost_n_tail_bin.rst``).
     - Reported row ``boost_n_tail`` (``bias`` bench): 0.98 uA at tt, 0.71 to 1.30 uA over the
       corners, and the booster rows in ``signoff run``.
   * - DR33
     - A hold switch of pfet_01v8, 0.42/4 um, with its n-well on the always-on ``vdd`` carries 0.6
       to 1.1 V of body bias and measured 13 to 530 Mohm closed against 3.42 Mohm for XRG. The
       first start-up through it had not settled in 8 ms at ss_cold.
     - blocking
     - MHS is a pfet_01v8_lvt of 2/0.5 um with its n-well on the held side. Closed, it measured
       6.5 to 12.4 kohm over the corners in a scratch deck at the line's level (``doc/sink.rst``).
     - Start-up rows with the switch in the path, at most 1.83 ms at ss_cold (``startup_settle``)
       and 2.78 ms at code 20 at ss_hot (``startup_settle_full_code``), and ``hold_drift`` at most 1 mV:
       0.337 to 0.427 mV in ``signoff run``. With the switch's gate tied to vss (fault
       ``hold_switch_gate_grounded``) the line is not held.
   * - DR34
     - Even the lvt switch slows the first start when it sits between XRG and ``gl``, because its
       gate is at 0 V and it passes the line's low levels at start-up in weak inversion.
     - major
     - Widening did not help (2.88 ms at 2/1 um, 2.82 ms at 16/0.5 um, against 2.75 ms shorted, code
       20 at ss_cold on the schematic), and neither did a second switched bypass pair (2.83 ms). MHS
       now sits between ``iref`` and the head of XRG, where it always passes the replica's level,
       and XRG and the bypass pair are on the held side
       (``doc/failures/sink_hold_switch_position.rst``).
     - Project row ``wake_cold`` (at most 3 ms at code 3 and at code 20 against 2 uA, with the
       line at 0 V): 1.45 to 2.80 ms. A copy with a 0.42/20 um switch read the whole 4 ms window
       at ss_cold and code 20.
   * - DR35
     - The plan gave the sink reference about 1 pF to charge on restart, where its mirror line
       ``vcd`` carries about 12 pF of gate.
     - minor (text)
     - The plan's text was corrected. Nothing in the netlists changed.
     - Project row ``wake_fast`` (at most 0.1 ms at code 3 and at code 20 against 2 uA, after
       10 ms with ``en`` low): 13.8 to 47.0 us. The hold closes 30.9 to 42.5 us after ``en`` rises
       (row ``hold_delay``, 20 to 60 us), and ``wake_bias`` reads 1.000 at every corner.
