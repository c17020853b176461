Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the plan.
Each case below held for the plan as written. The table keeps the failing case, its severity, what the
design does about it and the run or test that covers it. Cases 12 to 15 come from the second reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A divider of 0.4 pF and 0.1 pF bounds the pair's negative conductance near 15 mS, so the core does not
       start at the lowest tail code at ss and 85 C for any sensible pair width.
     - high
     - Stiff divider (Cs 1.15 pF, Cds 0.28 pF, pair 120 um). Start-up was then budgeted from the measured
       admittance instead of the plan's factor of 2.5, which the 700 mVpp target does not allow at a gm/I near
       13 /V (see the design notes).
     - startup_time row at ss, -40 and 85 C; per-node capacitance table in the design notes
   * - 2
     - A start-up kick set while enable is low has decayed before the tails conduct, so t90 came from solver
       round-off, and t90 against its own final value also passes when nothing oscillates.
     - high
     - The startup bench adds a seeded differential noise current sized from .noise for the whole run and a
       small imbalance as the tails turn on, and prints t90 only above 400 mVpp of final swing.
     - startup_time row; the noise-scaling run in the design notes
   * - 3
     - Amplitude read at band 0 or 7 but used at the chosen band, and a proportional swing law, send a part
       far from 700 mVpp.
     - high
     - The trim reads the buffer amplitude at codes 4 and 12 in the chosen band and fits an affine law.
     - trimmed_swing row; pytest known-answer case with an offset law
   * - 4
     - Band windows placed from mid-vtune readings leave negative margin at ss.
     - high
     - The trim reads both window ends at bands 0 and 7, fits 1/f^2 per end and maximises the smaller end
       distance.
     - trim_margin row; pytest known-answer cases
   * - 5
     - The small-signal frequency misses the transient by 0.4 to 0.8 %.
     - high
     - Not yet covered. The model is not built; its large-signal correction per corner is planned.
     - model_frequency row, listed as pending
   * - 6
     - A whole-macro transient costs about 2 ms a timepoint, which the CPU budget ignored.
     - high
     - Every reading starts from the DC point with a differential kick, and the budget was redone from a
       timed run.
     - the CPU budget in the README
   * - 7
     - The buffer's resistor-ratio gain of 1 is unbuildable, and with gates at vdd the pair leaves saturation
       at the signal peak.
     - medium
     - AC-coupled inputs on a lower common mode, gain about 0.6 taken from the buffer bench at tt and 27 C as
       the trim's nominal.
     - buffer_headroom row at every corner; osc_output and trimmed_swing rows
   * - 8
     - One nbias line charged from 50 uA settles 21 to 25 ns after enable at ss.
     - medium
     - Separate bias leg for the buffer, short-channel tail units, a self-stopping precharge of both gate
       lines, and a settling amplifier on the diode's drain during the start window.
     - tail_settling and buffer_bias_settling rows; startup_time row
   * - 9
     - The trim always picks the nearest band and code and never reports a miss.
     - medium
     - Unclamped positions, misses beyond half a step or under the acceptance margin, plausibility windows
       and clear errors for units, missing and swapped readings.
     - pytest, a case for each rule; misses printed by the trim bench
   * - 10
     - A planted band-bank fault aimed at band_step_max is never caught.
     - medium
     - The fault is aimed at band_step_min.
     - the bank_msb_two_units fault
   * - 11
     - With a temperature-flat tail the amplitude error budget reaches 20.5 % at ss and -40 C.
     - medium
     - An rsil under the mirror diode makes the tail current rise about 0.1 %/K. This is less than the
       inductor's 0.17 %/K.
     - trimmed_swing row at ss and ff
   * - 12
     - A part trimmed at 1.20 V with vtune up to 1.0 V loses its lower margin when run at 1.08 V.
     - high
     - The trim runs at the tester's 1.20 V and reads the upper window end at 0.88 V. The trim bench checks the
       window at the corner's supply and at 1.08 V, at -40, 27 and 85 C. Swing is checked at the corner's own
       supply only.
     - trim_margin row
   * - 13
     - The tester accepts 80 MHz of margin at 27 C, with nothing kept for drift with temperature and
       amplitude.
     - high
     - The acceptance margin at 27 C is 205 MHz, 80 MHz plus the planned drift and pulling.
     - pytest acceptance cases; trim bench
   * - 14
     - The path of iref with enable low is undefined, and the bench's ideal source charges its 0.2 pF to tens of
       volts, which then speeds start-up.
     - medium
     - Enable low cuts the iref path, and the pin may rise to vdd. Benches drive iref from a PMOS mirror that
       stops at vdd.
     - idle_current row (the idle bench also prints the iref pin voltage); startup_time row
   * - 15
     - The phase noise estimate leaves out the noise of the varactor bias resistors, which can equal the whole
       estimate.
     - medium
     - The model has an FM term for the four gate resistors, read at 1 MHz from .noise at the part's band,
       code and vtune, and the 1.5 kOhm rppd was chosen from that term and the tank's Q (design notes,
       phase-noise budget).
     - phase_noise row from the model bench at every corner

Review of the first cut
-----------------------

The landed first cut was read against its netlists, benches and sign-off logs, with short runs at one
corner each, and its phase noise was estimated by a second method. Each case below is from the schematic of
that cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Band 4, vtune 0.54 V, tt: code 1 gives 713 mVpp at 27 C and 1.20 V but 559 mVpp at 85 C and 1.08 V.
       The trim only picks codes 0 to 2.
     - high
     - The tail current rises about 0.19 %/K through an rsil degeneration under the diode against rppd
       degeneration under each tail unit, the code steps are one 19 uA unit on a base of 38, so the trim
       picks codes 5 to 9 at tt, ss and ff, and the trim aims at 735 mVpp, where the drift over the grid
       is centred. The benches' host reference was widened, since at 1.08 V it gave 8 % less current.
     - trimmed_swing row over the whole supply and temperature grid; ``make trim-mismatch``
   * - F2
     - The tail current moves 3.8 % per 100 mV of source-node voltage, and the tail bench held the node at
       0.45 V while the macro's sources span 0.53 to 0.92 V.
     - high
     - Every tail unit has 150 mV of rppd in its source and the diode the same drop in rsil, so the change
       over 0.50 to 0.95 V is about 2 % per 100 mV. The tail bench runs at the middle of the range and
       sweeps it.
     - tail_source_range row
   * - F3
     - The trim bench checks swing only at each corner's own supply and temperature, and the window never at
       1.32 V for tt and ss.
     - high
     - After the one trim at 27 C and 1.20 V, the bench checks window and swing at every pair of 1.08, 1.20,
       1.32 V and -40, 27, 85 C at the corner's process, and prints every value under the row's figure.
     - trim_margin and trimmed_swing rows
   * - F4
     - At the lowest code the swing settles at 309 mVpp at ss, 85 C in band 7, under the start-up bench's
       400 mVpp floor.
     - medium to high
     - The bank switches grew from 40 to 60 um. Sixteen boost units first joined each tail for the start
       window; they hid the swing that the part keeps (G2) and were replaced by a base of 40 units with three
       more in bands 6 and 7.
     - startup_time row at bands 0 and 7, -40 and 85 C
   * - F5
     - At ff, -40 C, 1.32 V and code 15 the tank swings 1615 mVpp, an off bank switch's drain reaches 1.60 V
       against its grounded gate, and a varactor sees 1.42 V.
     - medium
     - The off switch nodes hang from vbank, the buffer's common-mode level near 0.9 V, in place of vdd,
       which brings the switch to about 1.06 V. The varactor's gates sit on two filtered levels above
       ground, near 0.06 and 0.30 V there, which brings the varactor from 1.34 to 1.24 V. The pair's
       drain-to-bulk junction rides on vdd with the tank and is printed, not judged.
     - device_stress row at ff, -40 C, both window ends
   * - F6
     - The phase noise reaches about -101 dBc/Hz at ss, mostly from the tails' 1 MHz noise through the
       frequency's slope against tail current, then the varactor gate resistors.
     - high
     - A 2 MOhm, 4 pF filter on the tail gate line, bypassed during the start window, cuts the tails'
       noise from about 90 to 20 pA/rtHz per tail. The varactor has two groups a side on two gate levels,
       which about halves its steepest slope, with 1.5 kOhm gate resistors. The model's estimate for the
       part as trimmed is -104.2 dBc/Hz at tt and -103.4 at ff, the worst corner, where the white term
       sets it.
     - phase_noise row from the model bench at every corner; the model's table in the design notes

Review of the finished specification
------------------------------------

The finished specification was read against its netlists, benches, trim procedure and model and against
the logs of its clean-clone sign-off run, with short runs at one corner each on the extracted core; the
phase noise was estimated once more by impulse sensitivity. Each case below is from that revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - For 283 to 420 us after enable sixteen boost units joined each tail and the gate line bypassed its
       filter, while every bench but startup and tail read the state after that window and the trim gave no
       wait. At tt, band 3 and vtune 0.54 V the buffer read 391 and 481 mVpp at codes 4 and 12 after the
       window and 548 and 625 mVpp in it, so the trim missed where it should give code 9. In the first 30 us
       the gate levels read the frequencies 6 to 37 MHz low.
     - high
     - The boost units are gone, and the window only bypasses the filter and runs the settling amplifier,
       with the tails within 2.2 % of their final current. The tester waits 600 us after enable, 50 us after
       a band or amplitude code change and 300 us after a vtune change (datasheet, README and
       ``python3 -m trim --help``).
     - wait_tail and wait_levels rows (waits bench), start_window_end row
   * - G2
     - The startup bench read its final swing inside the window, where code 0 carried 54 units: at ss,
       1.08 V, 85 C and band 7 the tank kept only 343 mVpp after it, under the bench's 400 mVpp floor.
     - high
     - The base is 40 units, three band units join in bands 6 and 7, and the code switches the units'
       sources. The startup bench reads the swing that the part keeps from the enabled DC point and judges
       t90 and the floor against it; at that point the part keeps 426 mVpp and reaches 90 % of it in 17.7 ns.
     - startup_time row at ss, -40 and 85 C, bands 0 and 7
   * - G3
     - At ff, -40 C, 1.32 V, code 15 and band 0 the varactor saw 1.300 V in the window against 1.241 V after
       it, and the stress bench read only after it.
     - medium
     - The stress and buffer benches run in both states, the window held open by the timer node at 0 V, and
       judge the worse. The timer's edge swaps the line in a set order, so the tails do not jump at the
       window's end.
     - device_stress and buffer_headroom rows
   * - G4
     - The window's end rested on 4.9 nA, of which leakage took 2.2 nA at ff, 85 C and 1.32 V, and a window
       that never ends keeps the unfiltered tails.
     - medium
     - The timer charges an 8 pF MIM cap from a 1/2000 copy of the reference, about 25 nA, through a stacked
       reset that leaks 1.4 nA there. The window ends at 113 to 183 us at the corners, 106 to 115 us over
       three mismatch samples at ff and 226 us at ss and 85 C.
     - start_window_end row (80 to 300 us) at tt, ss and ff; crossings run, including ff at 1.32 V and 85 C
       with wcs passives
   * - G5
     - After the window a code step from 4 to 12 left the tail 3.5 % low at 0.5 us and within 0.1 % only
       after about 38 us, and nothing gave a wait.
     - medium
     - Every unit's gate stays on the line and the code cuts the units' sources, so a code step takes no
       charge from the filter cap: 0.35 % at 0.5 us and within 0.02 % at 50 us (ss). The tester waits 50 us.
     - wait_tail row after code steps 4 to 12 and 12 to 4
   * - G6
     - The settling amplifier is a feedback loop with no stability run.
     - medium
     - The loop_gain bench breaks the loop at the amplifier's output with the window held open: 51 to 59
       degrees of phase margin.
     - amplifier_phase_margin row at tt, ss and ff
   * - G7
     - trimmed_swing was checked at vtune = vdd/2, not at the vtune that holds the part at 10.0 GHz, and the
       tail bench's boost figure was read after the boost had faded.
     - low to medium
     - The trim bench checks each grid point's swing at the vtune that puts the trimmed part at 10.0 GHz
       there, interpolated from the point's two window-end readings (within 0.7 % of a reading there, tt).
       The boost figure is gone; the tail bench reads the window's current halfway through it.
     - trimmed_swing row; tail bench's window_pct figure
   * - G8
     - The phase-noise model had no term for nbias, which carried 29 to 41 nV/rtHz at 1 MHz from the PMOS
       diode of its leg and moves the frequency 100 to 156 MHz/V (-107.3 dBc/Hz at ss and 85 C), and no
       estimate at ss and 85 C, where impulse sensitivity found the worst case.
     - medium
     - nbias has a 2 MOhm, 4 pF filter after the window, which brings it to 3.4 to 4.7 nV/rtHz, and the
       model an nbias term from .noise and a current injected at nbias. The crossings run gives the model's
       estimate at ss and 85 C, and the datasheet takes its worst phase noise over tt, ss, ff and that
       crossing. The gate-resistor term stays a bound.
     - phase_noise row (model bench); crossings run; datasheet

Cases found later
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - After the window, en low for 30 ns to 1 us emptied the filter cap; the tails returned tens of
       microseconds later.
     - high
     - Filter caps held while en is low; the line settles before they rejoin.
     - restart_time row
   * - H2
     - The pushing bench held the tank at the nominal supply while stepping vdd; the released common mode moved
       the gate levels, reading 173 MHz/V.
     - medium
     - The tank starts about the supply being run: 41.2 MHz/V.
     - supply_pushing row
