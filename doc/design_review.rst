Design review
=============

The lane plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults they could show. Each finding is
kept here with its failing case, its fix and the test or run that covers it. "Not covered yet" means
exactly that: the part that would show the fault is not built.

A second reading of the plan found four more cases (S1 to S4). Nothing was simulated for them when
they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A unipolar error-slicer level reads every even 0 as "below", so dLev drifts to a rail and LMS
       times out at every corner.
     - high
     - Signed level (+dLev and -dLev in windows of 256 words); only bits whose decision matches the
       level's sign update.
     - The error slicer carries the signed 7-bit level DAC (``rx_slicer``, ``l0`` to ``l6``), and
       the RTL's LMS alternates +dLev and -dLev every 256 words and uses only matching even bits.
       The logic bench's cases ``training_tt``, ``training_ss_hot`` and ``training_ss_cold`` train
       on the model at those corners and must reach "trained".
   * - DR2
     - A CMOS clock used as a CML tail halves the current at the slow corners, and the h1 loop then
       needs 85 ps against an 83.3 ps UI at ss_cold.
     - high
     - Every clocked CML stage draws its tail from ``ib``; clock-to-output at most 30 ps at ss_cold
       for a 10 mV input.
     - The slicer block bench (clock-to-output and swing at all five corners, loaded by its next
       stages), and the lane at ss_cold, which runs error-free in CI.
   * - DR3
     - Idle stopped the RX divider chain and the clock lane, so the logic lost its clock and wake
       could never be taken.
     - high
     - The divider chain is fed from the ungated ``cku`` and never stops; the clock driver,
       ``rx_ckrcv`` and ``bias`` stay on in idle.
     - ``rx_clkbuf`` has the ungated outputs and the RX slice feeds its dividers from them. The
       logic bench's ``idle_wake`` case runs idle and wake on a trained lane, checks that every code
       and the word alignment are held, and counts the word clocks to error-free, which the model
       bench prints as ``wake_word_clocks``. The idle bench is not built yet.
   * - DR4
     - The LMS exit tests contradicted each other, so a tail beyond reach ended as "done".
     - high
     - "Pinned" is tested first; settled means a 64-update average within 1 LSB for four windows;
       the time-out is four times the longest settling seen in the model.
     - The logic bench's ``tail_beyond_reach`` case (g2 pins at 63 and the step ends in
       ``lms_timeout``) and its training cases at both slow corners. An update is one word of LMS,
       so a block of 64 updates is 64 word clocks (see Design failures).
   * - DR5
     - Slicer calibration with the summer in the path left 20 to 24 mV sigma against a 40 mV trim.
     - high
     - A signed 6-bit offset DAC on each summer's loads, calibrated after the slicers.
     - ``rx_summer`` carries the offset DAC (``o0`` to ``o5``), and the RTL calibrates the slicers,
       then the summers, then the S2D. The model's seeded mismatch run (``make mismatch``, 200 lanes
       at tt) trains 159 lanes; 7 end in ``cal_timeout`` with a slicer offset beyond its trim, and
       34 in ``lms_timeout`` (see DR6). The offset bench with 30 seeds is not built yet.
   * - DR6
     - vref misses the data centre by the driver tails' mismatch, 8 to 11 mV sigma at the pad.
     - medium
     - A DC loop moves the S2D trim during LMS until +dLev and -dLev balance.
     - The logic bench's ``vref_error`` case: with vref 20 mV off the data centre, the DC loop
       moves the S2D trim by about 8 steps and the lane trains. The mismatch run shows a fault that
       remains open: the loop's step is twice the level DAC's, so the dLev of the two windows can
       differ by 2 LSB, and 34 of 200 lanes end in ``lms_timeout``.
   * - DR7
     - RC taps that apply each bit for 2 UI cannot match a tail whose h2 is twice its h3.
     - medium
     - Each data pair's tail is clocked, so each decision drives R and C for exactly 1 UI.
     - The RC tap block bench (step response against its pole code, both ranges) and the lane's
       ``residual_isi`` row at the slow corners.
   * - DR8
     - A trim of 20 ps could not follow the clock path's drift (28 ps late at ss_cold, 16 ps early
       at ff).
     - medium
     - A 6-bit trim of at least 90 ps in steps of 1.5 ps or less, code 32 centred at tt.
     - The clock-buffer trim bench (delay against code at tt, ss_cold and ff_cold). The RTL's phase
       search runs on the model at every corner of the model and lane benches, and the logic
       bench's training cases fail when the trained code lies within 4 codes of either end of the
       cell's range (tt, ss_hot, ss_cold). At ff the 6-bit cell spans less than a UI, which the
       seventh bit of the trim must mend (open).
   * - DR9
     - Tying the pad node to the shared vref through a switch dropped 6 to 11 mV across the switch
       and could drag the neighbour lanes' vref.
     - medium
     - In ``cal`` the S2D's reference gate leaves vref and joins its own input, so no current flows
       into vref.
     - The S2D calibration bench, with the shared vref network of ``rx_ckrcv`` and a neighbour S2D
       in mission mode.
   * - DR10
     - CI time was not budgeted; 2 CPU s a bit would reach the 120-minute limit.
     - medium
     - One ramp a seed in the offset bench, faults only on short benches, and the lane's CPU time a
       bit measured on the first lane.
     - Partly. The lane's CPU time is measured: 6.8 to 7.8 CPU s a simulated bit at the five
       corners in CI (datasheet, run time), and the lane bench prints it. The CI wall time is in the
       README and the datasheet. ``.ci/run`` prints the CPU it spent. The front-end block runs
       were cut to 952 devices and 94 UI. The skew bench costs 135 to 203 CPU s a corner. The
       offset bench and the faults are not built yet.
   * - S1
     - The TX and RX dividers start independently, so the RX word can start at any of 16 bit
       positions, and PRBS7 (period 127) reads error-free at every one of them. Mission words would
       arrive split across two sent words.
     - high
     - After the phase is set, the TX sends a repeated word with a unique boundary and the RX slips
       bits until it matches, checked from all 16 starting offsets.
     - The TX sends the boundary word 0xF0CA, whose 16 rotations differ, and the RX raises its bit
       slip until eight words in a row match. The logic bench's ``alignment_offsets`` case finds
       it from each of the 16 start offsets. The lane's own compare still aligns by search.
   * - S2
     - The phase is fixed after training, while about 70 ps of unmatched clock path can drift by
       0.13 UI between the supply and temperature extremes.
     - high
     - A slow phase-tracking loop on the data and error signs in mission mode and early in wake; a
       model case that trains at one extreme and runs at the other.
     - ``vetra_phase_track`` follows the drift in mission: a sign-sign detector of the pre-cursor
       less the residual h1, held at its value over CHECK, moves the phase one code at a time
       inside PHASE_RANGE, and the loop's own error-slicer level follows the cursor. The logic
       bench's ``tracking_ss_hot_to_ss_cold`` and ``tracking_ss_cold_to_ss_hot`` move the
       model's clock arrival by -30.0 and +25.7 ps and stay error-free, and
       ``tracking_off_ss_cold_to_ss_hot`` shows the errors without the loop. The model's drift
       run (``make drift``) leaves 0.109, 0.291, 0.143 and 0.048 UI tracked against 0.139, 0, 0
       and 0.020 UI held (ss_hot to ss_cold, ss_cold to ss_hot, ff_hot to ff_cold, ff_cold to
       ff_hot). The last is limited by the 6-bit trim's range and stays open. Supply is not moved.
   * - S3
     - LMS runs before the phase search, when the slow-corner clock can sample outside the eye.
     - high
     - Sweep the phase with preset tap codes before LMS; add each corner's clock arrival with the
       8 ps skew to the model.
     - The model's block runs measure the clock arrival at the corner (``rx_clkbuf`` at three codes
       behind the real forwarded-clock path), and the RTL searches the phase with the preset taps
       before LMS and again after it. The training cases at tt, ss_hot and ss_cold cover it.
   * - S4
     - The plan did not say whether the dividers are fed before or after the phase trim. After it,
       a jump of the code from 63 back to 32 can shorten a half cycle to about 20 ps; before it, the
       data moves against the demux clock by up to 126 ps.
     - high
     - Feed the dividers from the trimmed clock, and move the trim one step at a time, also on the
       return to the centre; simulate a code sweep with the dividers running.
     - ``rx_clkbuf`` takes ``cku`` after the trim. The RTL's phase search moves the code one step a
       word at most, also on its way back to the centre, and every training case runs it. The
       transistor sweep with the dividers running is not simulated yet (open).

Review of the first lane
------------------------

The first transistor lane was reviewed once it ran, by reading its netlists, benches, decks and
waveforms and by running variants of its decks. The findings are kept below in the same form. The
figures that the covering benches give are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The reference lines delivered 26.4 µA instead of 20 µA, because the shunt beside the 23 µA
       sink returned to vss, so every tail, swing and energy figure was about 32 % high.
     - high
     - A 20 µA sink whose 1 MΩ shunt returns to 0.35 V, near the pin's own voltage.
     - A test runs the bias cell's operating point at tt from the lane's reference lines and holds
       the pin current at 20 µA within 2 %; a second test shows that the first lane's network fails
       it. Every block run, code and lane figure in this version was made with the new lines.
   * - L2
     - The summer's main pair limited, so it kept a third of the tail that the S2D passes and the RC
       taps looked useless to the model.
     - high
     - A degenerated main pair with split tails, and an S2D gain lowered to 1.2 to 1.6.
     - ``summer_dc`` (DC transfer from a real S2D over 1.2 times its largest output, within 5 % of
       a straight line at all five corners) and the tt lane with the RC gains at zero beside the
       trained one. The model now takes the front end's response at its operating point, as the
       difference of two PRBS7 block runs that differ in one bit, with the summer's DACs near the
       trained codes.
   * - L3
     - KLU stopped the lane at a clock corner.
     - high
     - The sparse solver in every lane and block deck, source corners at least 2 ps apart, gmin
       stepping skipped and reltol 2e-3 on the lane deck.
     - The deck tests check the corners of the lane and block decks; the lane bench prints its CPU
       seconds a bit.
   * - L4
     - At ff no phase code reaches the sampling point.
     - high
     - A trim of at least one UI plus 8 codes at ff_cold.
     - Not covered yet.
   * - L5
     - The summer's RC pairs compressed within the RC tap's output range.
     - medium
     - The RC tap's swing cut to about ±30 mV, with wider RC pairs and larger DAC steps.
     - ``summer_dc`` (RC pairs over the tap's whole output range at codes 63, 16 and 4, within 5 %
       at all five corners).
   * - L6
     - The summer's output common mode fell with the tap codes until the slicer's tail was in
       triode at ss_cold.
     - medium
     - Common-mode feedback on the bleed.
     - ``summer_dc`` (spread over tap and offset codes, and the slicers' tail drain-source voltage
       against its saturation voltage, at all five corners).
   * - L7
     - ``cml_latch``'s tail stepped by a third between transparent and hold at ss_hot.
     - medium
     - Equal 32-fin input and regenerative pairs.
     - ``cml_latch`` (tail current in both phases and swing, at all five corners).
   * - L8
     - Idle DAC halves were held only by off devices, and at power-up the clock receiver held both
       outputs high for a nanosecond while the dividers left reset before the clock ran.
     - medium
     - Real DC paths for every idle DAC node, a faster self-bias restore in ``rx_ckrcv``, a start
       capacitor on the bias cell's mirror gate, and the lane's divider reset released only after
       the clock runs.
     - ``power_up`` (supplies ramped, no operating point, at all five corners), ``slicer_dac``
       with en low, and the lane analysis, which fails when the receive clocks start after the
       divider reset is released.
   * - L9
     - The S2D gave NaN operating points at -40 °C for a third of its trim codes.
     - medium
     - A two-bit segmented trim decoder without stacked gates.
     - ``s2d_trim`` (every code in mission mode and in cal, at all five corners).
   * - L10
     - The slicer trim and the error-slicer level fall short at ff_cold.
     - medium
     - Wider DACs at ff_cold, or a proof that the calibrated offsets stay inside the reach.
     - Not covered yet (block targets on the pending list).
   * - L11
     - The model stage counted only Python's own CPU time.
     - low
     - Count the children's CPU time.
     - Both benches count ngspice's CPU time with their own (``model_cpu_s``, ``bench_cpu_s``,
       ``lane_cpu_s_per_bit``), and the datasheet gives the CI run's figures.
   * - L12
     - The residual post-cursor figure was mostly the fit's noise, and crosstalk counted as ISI.
     - low
     - Fit both aggressors, the long tail and each phase's offset beside the post-cursors, and give
       the fit's floor.
     - The residual estimator's tests (known answers with crosstalk, long taps and offsets, the
       floor on pure noise); the lane prints the floor and the sample count that would bring it to
       a third of the limit, and 288-bit lanes at both slow corners, run outside CI, bring the
       floor below it.
   * - L13
     - The channel's R(f) comes from no cross-section.
     - low
     - Derive it from a stated cross-section.
     - Not covered yet.
   * - L14
     - The real TX's pulse keeps 25 % of post-cursors against 37.7 % for the ideal source.
     - low
     - Report both.
     - Not covered yet.

Review of the second lane
-------------------------

The lane with the linear front end and the model at its operating point was reviewed by reading its
cells, levels, deck writer, block runs, model and measurements, by running the typical lane from a
clean clone, and by one DC deck of a real slicer behind a real latch at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The PRBS check could not tell the victim from an aggressor: all three patterns were PRBS7,
       and the alignment searched every offset, so an aggressor's bits locked with no error.
     - high
     - The aggressors send PRBS9 and PRBS11. Each alignment searches only the offsets that the
       lane's latency allows (a sampling instant 2 to 5 UI after the launch, the demux output 12.5
       to 16 UI after the instant).
     - ``align`` and lane-analysis tests that feed an aggressor's bits, the inverted victim and a
       lane eight bits late, each of which must report errors; the lane bench prints both
       latencies at every corner.
   * - M2
     - The ``model`` and ``lane`` benches shared one set of block runs through a cache.
     - high
     - Each bench makes its own block runs in its own run folder.
     - A test that two benches make two sets in their own folders, with no link between them.
   * - M3
     - CI spent about 440 CPU minutes, and would double without the cache.
     - high
     - Cheaper block runs and lane deck, a CPU budget for each bench, and CI's CPU minutes printed.
     - ``block_runs_cpu_s`` and ``lane_cpu_s`` from every bench, the CPU minutes that ``.ci/run``
       prints, and the table in the README. In the CI run of commit 8421c2f the block runs cost
       1096 to 1334 CPU s a corner against 300, the lane decks 915 to 1042 s against 1000 with 136
       to 144 bits compared, and CI 301 CPU minutes against 180. Not met yet, and listed as
       pending.
   * - M4
     - The slow-corner residual figure was below its own noise floor.
     - medium
     - A leaner fit (the long tail in groups), then more bits within the budget.
     - The lane bench's residual figure and floor at the slow corners. The long tail in groups of
       four lowered the floor from 4.40 to 4.07 % on one ss_cold lane, but the shorter lane raised
       it again, and it is still above a third of the limit, so the slow-corner figure is not
       evidence yet (see the datasheet and Design failures).
   * - M5
     - The wake figure held an old typical lane's codes and counted only after 27 bits through
       the taps.
     - medium
     - The bias wake run holds the corner's own codes, errors count from the first ungated edge,
       and each RC state starts at either end of its range.
     - ``wake_word_clocks`` at every corner, and model tests of the held state and of a charged
       RC state that costs a word.
   * - M6
     - ``direct_tap``, ``rc_taps``, ``without_kickback`` and ``h1_loop`` had no tests.
     - medium
     - Known-answer, both-orders and garbled-input tests.
     - The tests of the tap fits and of the h1 loop budget (``direct_tap`` is replaced by the
       slicer run's h1 step, which has its own).
   * - M7
     - The slicer DACs were benched at a common mode that the summer never gives.
     - medium
     - Bench both DACs at the summer's real output common mode.
     - Not covered yet; it belongs with the corners' work.
   * - M8
     - The summer's gains fall as its DAC codes rise.
     - medium
     - Hold the load current constant over the codes or cascode the bleed.
     - Not covered yet; it belongs with the corners' work.
   * - M9
     - The fast RC tap's range does not bracket the channel's fast tail, and the model chose
       among four pole codes only.
     - medium
     - Move the fast range down, and let the model choose among every code.
     - Not covered yet; it belongs with the corners' work. The tap run now measures codes 0, 8
       and 15 and the model interpolates between them.
   * - M10
     - ``rx_c2c`` has no enable and the first demux stage is clocked in idle.
     - low
     - A tail from ``ib`` with an enable, the stage parked in idle.
     - Not covered yet; it belongs with the idle bench.
   * - M11
     - The h1 step followed the tap run's ideal drive, so the h1 loop budget was the same at
       every corner.
     - medium
     - The h1 step from a real slicer's output driving the h1 pair of a loaded summer.
     - The slicer run at every corner (``h1_loop_budget_ps``: 70.4 ps at tt and 67.7 ps at
       ss_cold in the block runs), and a test that the step moves with the drive and the load.

The plan's repairs for these findings were reviewed in turn, with the budget recomputed.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A cap of 40 extra bits on the lane was below its own start-up (46 to 52 bits).
     - high
     - Cap the lane deck in CPU (1000 s with at least 127 bits compared) and keep the flush.
     - ``lane_cpu_s`` and ``bits_compared`` at every corner, and the README's table.
   * - Q2
     - Adding the floor to the residual figure counts the noise twice.
     - high
     - No sum; lower the floor, or say that the figure is below it.
     - The figure and its floor are printed apart, and the datasheet says where the figure is
       below its floor.
   * - Q3
     - The offset bench's budget could not hold a clocked search.
     - high
     - 12 minutes a corner, DC steps where the stage is linear.
     - Not covered yet: the offset bench is not built.
   * - Q4
     - The budget left benches out and exceeded its ceiling.
     - high
     - Every bench and fault in the budget, about 330 CPU minutes.
     - The CPU minutes that ``.ci/run`` prints and the README's table, with a row for each bench
       still to come.
   * - Q5
     - A 240-minute ceiling fitted 2 cores only with perfect packing.
     - medium
     - State that about 330 CPU minutes does not fit 2 cores; a cheaper lane comes first.
     - The printed CPU minutes. No timed run on 2 cores has been made.

Later findings
--------------

Faults found after these reviews by runs of the project's own benches.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Calibration relied on summer, S2D and tap cuts that ``rx_slice`` lacked.
     - high
     - Pins ``summer_en`` and ``s2d_en``, taps at code 0, slicer trim sense reversed.
     - ``calibration_known_offsets`` and its row, ``tests/test_dac_sense.py``.
   * - C2
     - With 10 mV on every transistor the slicers' own offsets (sigma 45 to 49 mV at tt) lie beyond
       a ±40 mV trim in 22 of 30 seeds, and the trim DAC's step into code 0 is off by up to 24 LSB.
     - high
     - Walks over the whole 6-bit code, segmented trim DAC, and the data slicers on a cell of their
       own with an undegenerated pair and a resistor trim (17.5 mV rms). Still open: the error
       slicer's regenerative pair share (27.7 mV for 10 mV) and its level DAC's sources.
     - Offset bench at tt (``make offset``), ``make sensitivity``.

Review of the data slicer
-------------------------

The data slicers' move to a cell of their own (``rx_dslicer``, commit 02039eb) changes the plan's
``rx_slicer`` row, so it was reviewed by a reviewer who had no part in it, reading the
specification, the plan, the cells, the logic's walks and the measured figures, with three
short runs of its own at ff_hot and ss_cold. It found no fault in the trim's decode (codes -32,
-1, 0, +1 and +31), in idle, or in the clock load, which is the same on both phases.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The trim is 1.3 to 1.7 times stronger with the inputs at vdd than at the summer's common
       mode. At ff_hot with +35 mV on one input device the walk lands on code -7, where the
       mission threshold is -9.5 mV. The summer step takes this up on the data paths and hands
       it to the error path, which shares the even summer.
     - high
     - The error slicer's trim is walked again at the end of the summer step, at the mission
       common mode (commit 60dace8). The data paths keep their share in the summer DACs, whose
       walks run at the mission common mode.
     - Offset bench (``make offset``) at tt: the error path's worst over the calibrated seeds fell
       from 29.9 to 9.7 mV. Not run at ff_hot, where the case was found.
   * - D2
     - The offset bench takes its calibration decisions from DC tracking outputs, while the trim
       acts only while tracking, so the sampled trim (1.33 times the static one at ff_hot in
       calibration) is not seen. In the case of D1 the bench reports -5.3 mV where the circuit
       keeps -9.5 mV.
     - medium
     - Take the slicer step's decisions from clocked runs at the walked codes. Not done.
     - Open in the pending list.
   * - D3
     - The data slicer's input (4.0 fF against 1.8 fF at ss_cold) adds to the summer's output
       time constant, whose row came from the old loads.
     - low
     - None needed: ``summer_dc`` on commit 02039eb gives 5.7 to 7.3 ps against 9.
     - ``summer_dc`` at the five corners.
   * - D4
     - The trim step in mission is 3.56 mV at ff_hot (6.3 to 6.7 mV in calibration near code ±8)
       against the plan's 2.5 mV.
     - low
     - None in this version. The step is set by the output level over a resistor and the pair's
       gm, so it follows the corner.
     - ``dslicer_dac`` at both common modes. Open in the pending list.
   * - D5
     - Both behavioural slicers gave a positive trim code a higher threshold, the opposite of the
       transistor cells, so a walk on them would run to a rail.
     - low
     - Sign turned in both stand-ins.
     - Not simulated; no signed-off bench uses the stand-ins.
