Training logic
==============

The logic calibrates the slice's offsets, finds the sampling phase and the word boundary, adapts the
three tap gains and the data level, and then holds every tap and trim code through mission data,
idle and wake. In mission a slow loop keeps the sampling phase where training put it while the die
warms or cools. It is synthesisable SystemVerilog in ``rtl/``: ``vetra_tx`` on the transmit side and
``vetra_rx`` on the receive side, with the constants shared through the package ``vetra_pkg``
(boundary word, presets, step encodings, time-outs). Both sides run on their own 1.5 GHz serialiser
clock ``clk_ser`` and the 750 MHz word clock ``clk_word`` from the same divider chain. Only the
serialiser and the first stage of the deserialiser sit on ``clk_ser``, and every flop is on a rising
edge.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Module
     - Contents
   * - ``vetra_tx``
     - PRBS7 generator, static level, boundary and mission words, idle gate, 16:8 serialiser
   * - ``vetra_rx``
     - Top of the receive side, word validity, one-hot step decode
   * - ``vetra_deserialiser``
     - 8:16 deserialiser of the decisions and of the error-slicer bits
   * - ``vetra_word_align``
     - Aligned word from the last 32 raw bits, and the boundary search on SLIP
   * - ``vetra_prbs_checker``
     - Self-synchronising PRBS7 checker, per-word flag and the ERRORS count
   * - ``vetra_calibration``, ``vetra_trim_walk``
     - Three offset walks shared by the slicer, summer and S2D steps
   * - ``vetra_phase_search``
     - Phase sweep, widest error-free run and the return to its highest cursor
   * - ``vetra_lms``, ``vetra_lms_code``, ``vetra_rc_estimate``
     - Sign-sign LMS with its windows, exit tests and DC loop, and the two RC state estimates
   * - ``vetra_phase_track``
     - Phase tracking in mission, its reference and the error slicer's level follower
   * - ``vetra_sequencer``
     - Step state machine, time-outs, sticky flags and the slice's enables
   * - ``vetra_registers``
     - Register file, port and the phase output's one-code-a-word slew
   * - ``vetra_reset_sync``
     - Reset release synchroniser, one for each clock on each side

Clocks and bit order
--------------------

A byte or word is LSB first. The deserialiser takes ``rx_data`` and ``rx_err`` at every
``clk_ser`` edge. The byte taken at the edge where ``clk_word`` also rises is the later byte (bits
8 to 15 of the raw word) and the byte taken at the ``clk_ser`` edge before it is the earlier one
(bits 0 to 7). Error bit ``i`` of a word belongs to decision ``2i``. The pair is moved into hold
registers at the ``clk_ser`` edge between two ``clk_word`` edges, and the word side registers it
as the raw word at the next ``clk_word`` edge. The transmitter does the same in reverse: the low
byte of a word leaves at the middle ``clk_ser`` edge and the high byte at the next one. Neither
side samples a register of the other clock at an edge where that register changes, so the result
is the same whether ``clk_word`` rises a delta after ``clk_ser`` (a divider flop) or in the same
delta. Which ``clk_ser`` edge is the middle one is found from a ``clk_word`` toggle flop.

The slice's three 1:4 demuxes give four bits of each path every 1.5 GHz period: ``e0`` to ``e3``
from the even slicer, ``o0`` to ``o3`` from the odd one and ``x0`` to ``x3`` from the error
slicer, which samples the even summer at the even slicer's instant. Within a period the bits left
the transmitter in the order ``o3``, ``e3``, ``o2``, ``e2``, ``o1``, ``e1``, ``o0``, ``e0``,
because each 1:2 stage takes ``q1`` half a clock before ``q0``. Error bit ``i`` must sit beside
the even decision ``2i``, so the byte has to start on an even decision:

.. list-table::
   :header-rows: 1

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - ``rx_data``
     - ``e0`` of the previous period
     - ``o3``
     - ``e3``
     - ``o2``
     - ``e2``
     - ``o1``
     - ``e1``
     - ``o0``
   * - ``rx_err``
     - ``x0`` of the previous period
     - ``x3``
     - ``x2``
     - ``x1``
     -
     -
     -
     -

The boundary therefore needs a one-period register for ``e0`` and ``x0``, which neither
``rx_slice`` nor ``vetra_rx`` holds in this version. Wired in plain time order from ``o3``, the
even positions would carry the odd slicer's bits, and LMS and the even and error walks would pair
each error bit with the wrong decision.

Decisions reach the raw word one to two words after they are made, depending on the slice's own
latency. Every engine that judges decisions after changing a code waits ``DECISION_LATENCY``
(4) words first, which leaves a word to spare.

Ports
-----

.. list-table:: ``vetra_tx``
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``clk_ser``, ``clk_word``, ``rst_n``
     - in
     - 1
     - 1.5 GHz and 750 MHz clocks, asynchronous active-low reset
   * - ``mode``
     - in
     - 2
     - 0 PRBS7, 1 static level, 2 boundary word, 3 mission word
   * - ``level``
     - in
     - 1
     - Static level of mode 1 and of idle
   * - ``idle``
     - in
     - 1
     - Every bit of ``ser`` at ``level``
   * - ``data``
     - in
     - 16
     - Mission word, taken on ``clk_word``
   * - ``ser``
     - out
     - 8
     - Serialised bits, LSB first

The PRBS7 starts from an all-ones history, so its first bits are those of ``vetra.measure.prbs7``
(six zeros, then a one). ``mode``, ``level``, ``idle`` and ``data`` are taken into the next word
at each ``clk_word`` edge.

.. list-table:: ``vetra_rx``
   :header-rows: 1
   :widths: 30 8 8 54

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``clk_ser``, ``clk_word``, ``rst_n``
     - in
     - 1
     - As on the transmitter
   * - ``rx_data``, ``rx_err``
     - in
     - 8, 4
     - Decisions and error-slicer bits at 1.5 GHz
   * - ``addr``, ``wdata``, ``we``
     - in
     - 6, 16, 1
     - Register port, writes on ``clk_word``
   * - ``rdata``
     - out
     - 16
     - Register read data, combinational from ``addr``
   * - ``phase``
     - out
     - 7
     - Phase trim code, one code a word toward PHASE
   * - ``h1``, ``g1``, ``g2``
     - out
     - 6
     - Direct tap and RC gains for both summers, 0 while the step turns the taps off
   * - ``fast_pole``, ``slow_pole``
     - out
     - 4
     - RC pole codes
   * - ``level``
     - out
     - 7
     - Signed error-slicer level: 0 in calibration, ±dLev in LMS, the tracked level in TRAINED,
       IDLE and WAKE, +dLev otherwise
   * - ``s2d_trim``, ``summer_offset_even``, ``summer_offset_odd``
     - out
     - 6
     - Signed trims
   * - ``slicer_trim_even``, ``slicer_trim_error``, ``slicer_trim_odd``
     - out
     - 6
     - Signed slicer trims, walked within -32 to +31
   * - ``en``, ``summer_en``, ``s2d_en``, ``s2d_cal``, ``clk_en``
     - out
     - 1
     - Slice enables, set by the step. ``summer_en`` and ``s2d_en`` enable the two summers and the
       S2D alone and are 0 whenever ``en`` is 0
   * - ``tx_mode``, ``tx_idle``, ``tx_level``
     - out
     - 2, 1, 1
     - Requests to the far transmitter (``tx_level`` is 0 in this version)
   * - ``word``, ``word_valid``
     - out
     - 16, 1
     - Aligned word, and 1 once the slice's clocks have run for the last four words
   * - ``prbs_error``
     - out
     - 1
     - The word two words back held a checker error or seven zeros in a row
   * - ``trained`` and the five time-out flags
     - out
     - 1
     - Sticky until training restarts
   * - ``step``
     - out
     - 4
     - Sequencer step

The parameter ``LMS_TIMEOUT`` of ``vetra_rx`` sets the time-out of both LMS steps (default
32768 word clocks).

Registers
---------

``rdata`` is combinational from ``addr``, so a read one ``clk_word`` after setting ``addr`` gets
the register's value at that time. Unused bits read 0. The codes that the sequencer owns (PHASE,
H1, G1, G2, LEVEL, the trims, the offsets and SLIP) take port writes only in MANUAL. CTRL, ERRORS,
PHASE_RANGE, POLES, WAKE_WAIT and TRACK take writes at any time.

.. list-table::
   :header-rows: 1
   :widths: 7 22 43 12 16

   * - Addr
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CTRL
     - [0] train, [1] idle, [2] mission, [3] track_off
     - 0x0001
     - rw
   * - 0x01
     - STATUS
     - [0] trained, [1] cal_timeout, [2] lms_timeout, [3] phase_timeout, [4] align_timeout,
       [5] check_timeout, [6] idle (IDLE or WAKE), [7] aligned, [11:8] step
     - 0x0000
     - ro
   * - 0x02
     - ERRORS
     - Saturating checker error count
     - 0
     - rw, a write clears
   * - 0x03
     - PHASE
     - [6:0] phase target
     - 64
     - rw (owned)
   * - 0x04
     - PHASE_RANGE
     - [6:0] low, [14:8] high. With the 6-bit clock cell, the cell takes PHASE − 32 clamped to 0
       to 63, and PHASE_RANGE must be written to 32 to 95 (0x5F20) before training.
     - 0x7F00
     - rw
   * - 0x05
     - H1
     - [5:0]
     - 6
     - rw (owned)
   * - 0x06
     - G1
     - [5:0]
     - 6
     - rw (owned)
   * - 0x07
     - G2
     - [5:0]
     - 28
     - rw (owned)
   * - 0x08
     - POLES
     - [3:0] fast, [7:4] slow
     - 0x0060
     - rw
   * - 0x09
     - LEVEL
     - [5:0] dLev
     - 34
     - rw (owned)
   * - 0x0A to 0x0F
     - S2D_TRIM, SUMMER_OFFSET_EVEN, SUMMER_OFFSET_ODD, SLICER_TRIM_EVEN, SLICER_TRIM_ERROR,
       SLICER_TRIM_ODD
     - [5:0] signed
     - 0
     - rw (owned)
   * - 0x10
     - SLIP
     - [3:0]
     - 0
     - rw (owned)
   * - 0x11
     - WAKE_WAIT
     - [7:0] word clocks from wake to ungating
     - 32
     - rw
   * - 0x12
     - TRACK
     - [7:0] phase moves of the tracking loop, saturating at 255, [13:8] tracked level,
       [14] at_end, [15] captured
     - 0x2200
     - ro, a write clears [7:0] and [14]

The presets are those of the channel model at tt and live in the package only. PHASE holds the
target, and the ``phase`` output follows it one code per word clock, so no write can jump the
cell's trim. A write of train = 0 stops the sequencer in MANUAL, where every output is held, so
taps stopped at code 0 in BIAS or a calibration step stay there. Only
a change of train from 0 to 1 restarts training from BIAS, so a write of CTRL that sets idle or
mission with train = 1 never restarts it. Training starts from the codes in the registers, which
are the presets after reset.

ERRORS counts the checker's bit errors (three for one flipped bit) in CHECK, MANUAL and TRAINED
without mission data, where the lane carries PRBS7 that is meant to be checked.

Training sequence
-----------------

Every step has its own time-out in word clocks. A time-out, or a failure that an engine reports,
sets the step's sticky flag and ends in FAILED, where the codes are held and the slice runs as in
TRAINED with PRBS7.

.. list-table::
   :header-rows: 1
   :widths: 14 6 28 30 22

   * - Step
     - Code
     - Outputs
     - Exit test
     - Time-out, flag
   * - BIAS
     - 0
     - ``en``, clocks gated for 16 words, taps at code 0
     - 64 words
     - none
   * - SLICER_CAL
     - 1
     - ``summer_en`` = 0, taps at code 0, level 0
     - all three walks done
     - 4096, cal_timeout
   * - SUMMER_CAL
     - 2
     - ``s2d_en`` = 0, taps at code 0, level 0
     - both summer walks done, then the error walk again
     - 4096, cal_timeout
   * - S2D_CAL
     - 3
     - ``s2d_cal`` = 1, taps at code 0, TX static 0, level 0
     - walk done
     - 4096, cal_timeout
   * - PHASE
     - 4
     - TX PRBS7, taps at their codes
     - centre reached
     - 16384, phase_timeout
   * - ALIGN
     - 5
     - TX boundary word
     - 8 matching words in a row
     - 1024, align_timeout
   * - LMS
     - 6
     - TX PRBS7, level ±dLev
     - every code and the DC loop settled
     - LMS_TIMEOUT, lms_timeout
   * - PHASE2
     - 7
     - as PHASE
     - centre reached
     - 16384, phase_timeout
   * - REFINE
     - 8
     - as LMS
     - as LMS
     - LMS_TIMEOUT, lms_timeout
   * - CHECK
     - 9
     - TX PRBS7, tracking reference taken
     - 1024 valid words in a row without a checker error
     - 8192, check_timeout
   * - TRAINED
     - 10
     - TX PRBS7 or mission (CTRL.mission), phase tracking unless CTRL.track_off
     - CTRL.idle = 1 enters IDLE
     -
   * - IDLE
     - 11
     - ``en``, ``summer_en``, ``s2d_en`` and ``clk_en`` = 0, ``tx_idle`` = 1
     - CTRL.idle = 0 enters WAKE
     -
   * - WAKE
     - 12
     - ``en``, ``summer_en`` and ``s2d_en`` = 1, ``clk_en`` = 0
     - WAKE_WAIT words, then ``clk_en`` = 1 and TRAINED
     -
   * - MANUAL
     - 13
     - held
     - CTRL.train from 0 to 1 enters BIAS
     -
   * - FAILED
     - 14
     - codes held
     - as MANUAL
     -

Offset calibration
~~~~~~~~~~~~~~~~~~

Each step leaves one stage's offset in front of a slicer, using only the slice's own pins. In
SLICER_CAL the summers are off (``summer_en`` = 0), so both outputs of each summer rest at vdd
through its loads and every slicer sees zero input. In SUMMER_CAL the S2D is off (``s2d_en`` = 0),
so each summer sees equal inputs and its own offset reaches its data slicer, which is trimmed
already. In S2D_CAL the S2D's reference gate joins its input (``s2d_cal``) while the far
transmitter holds a static 0. The taps would feed decisions back through the h1 and RC pairs, so
``vetra_rx`` drives h1, g1 and g2 to 0 in BIAS and in the three calibration steps, while the
registers keep their codes. Note that a slicer is trimmed with its inputs at vdd, 0.15 to 0.18 V
above the summer's output common mode in mission, so what is left in mission is the offset
bench's figure, not the walk's. The data paths get this back in SUMMER_CAL, whose walks null each
summer against its own data slicer at the mission common mode. The error slicer shares the even
summer, so once both summer walks are done the error walk runs once more in SUMMER_CAL, from the
code that SLICER_CAL left, and the step ends when it is done too.

Each walk starts at its register's code (clamped to its range) and counts the ones among 256
decisions (32 words) after a settling wait of five words. More ones than half lower the code by
one, fewer raise it. The walk is done when the majority flips between two neighbouring codes,
keeping the code of the two whose count is nearer 128 (the later one on a tie), or when the count
is exactly 128. A walk at the end of its range that still pushes outward fails the step. The even
walk serves SLICER_TRIM_EVEN, SUMMER_OFFSET_EVEN and S2D_TRIM on the even bits, the odd walk the
odd slicer and summer on the odd bits, and the error walk SLICER_TRIM_ERROR on ``rx_err`` in both
SLICER_CAL and SUMMER_CAL. Every
walk spans the whole 6-bit code, -32 to +31. A walk of n codes takes about 38 n words.
The model that the logic bench runs takes the enables through the pins that ``rx_slice`` wires
to each block (``vetra.slice_pins`` reads them from the netlist), so it can cut nothing that the
slice can't. The case ``calibration_known_offsets`` puts typed offsets on every stage at tt and
expects each walk to end within one code of the known answer.

Phase search
~~~~~~~~~~~~

The phase target moves one code at a time, and only once the output has reached it, so the cell
sees one ±1 change every three words at most. The search walks to PHASE_RANGE.low, then measures
every code up to PHASE_RANGE.high. At each code it waits until the output has reached the code,
then eight words (the decision latency, the checker's two words and two settling words), and then
takes 32 valid words (four PRBS7 periods) as error-free only if no word raised ``prbs_error``. The
widest run of error-free codes wins (the lower one on a tie). During the same 32 words the
search counts the even bits decided 1 whose error bit is also 1, that is the cursors above +dLev.
Within the winning run the target walks back to the code with the highest count (the first one on
a tie), which samples the highest cursor. When the counts in the run differ by less than
HEIGHT_SPREAD (8), for instance because the preset level lies above every cursor before LMS, it
walks to the run's centre instead, the lower middle code of an even run. With no error-free code,
or with low above high, the step fails with phase_timeout. A sweep of 64 codes takes about 3000
words.

We take the highest cursor rather than the run's centre because the centre can sit near a wall
that the 1e-12 bathtub sees: with the 6-bit cell at ff_cold the run is cut by the end of the trim,
and its centre left 0.05 UI of timing margin where the highest cursor leaves about 0.17 UI.

A lane that locks to all zeros satisfies the PRBS7 recurrence, so ``prbs_error`` also marks seven
zeros in a row, which never occur in PRBS7. Without this rule a phase outside the eye, where a
DFE can hold its decisions at zero, read as error-free. ERRORS counts only the recurrence's
errors.

Word alignment
~~~~~~~~~~~~~~

The aligned word is bits SLIP to SLIP + 15 of the last two raw words, the older word in the low
half. In ALIGN the aligned word is compared with BOUNDARY (0xF0CA) at each valid word. On a
mismatch SLIP rises by one (modulo 16) and the compare waits two words. Since the 16 rotations of
BOUNDARY differ, exactly one SLIP matches, and the search takes at most about 50 words after the
transmitter's boundary words arrive.

LMS
~~~

The level alternates +dLev for 256 words and -dLev for the next 256, following the step's own
word count. Only even bits are used, and only those whose decision equals the window's sign and
that lie outside the first ``LMS_SKIP_WORDS`` (6) words of each window. With e = +1 for an error
bit of 1 and d = ±1 for decisions 1 and 0, each used bit adds e d[k-1] to h1, e sign(F) to g1,
e sign(S) to g2, e d[k] to dLev and e to the DC sum. The first bit's d[k-1] is the last bit of the
previous word. A code's per-word sum goes into its accumulator. When the accumulator reaches +16
or -16 the code moves one step that way (unless at 0 or 63) and the accumulator clears.

F and S estimate the two RC states. Each is an IIR over every decision d[k-2], d[k-3] and so on,
with a decay per UI of 1 - 2^-shift. The shift comes from the pole code:

.. list-table::
   :header-rows: 1

   * - Estimate
     - Pole codes 0 to 3
     - 4 to 7
     - 8 to 11
     - 12 to 15
   * - F (fast)
     - 1
     - 1
     - 2
     - 2
   * - S (slow)
     - 2
     - 3
     - 4
     - 5

The state is a 12-bit signed number with 10 fraction bits, and each step is
x - (x >>> shift) ± 2^(10-shift). Sixteen such steps in series do not fit a word clock, so the
state at the end of each word comes from a look-ahead loop: the previous word's end state times
the decay over 16 bits (a constant in 1/256) plus a weighted sum of the word's bits. The values
inside the word are then recomputed from the previous end state by a chain of one step a stage.
The sign at every even bit comes out ``RC_LATENCY`` (19) words after the word, and the used bits
are delayed to meet it, so g1 and g2 adapt on sums that are 19 words older than those of h1 and
dLev. Against a floating-point IIR on random bits the estimate's sign differs in 0.1 % (shift 1)
to 1 % (shift 5) of the bits, all of them near zero. The LMS datapath runs only in LMS and REFINE,
so the estimates restart from a held state and the first 16 words of each step are not used.

The exit tests count word clocks of the step. A code is pinned when it has sat at 0 or 63 for 64
words in a row with at least two outward crossings among them, and a pinned code ends the step
with lms_timeout before any other test. A code is settled when its mean over each block of 64
words is within 1 LSB of the previous block's mean for four blocks in a row. When the step ends
settled, each code takes the rounded mean of its last block, which removes the dither of the last
moves. That write lands in the first words of the following step.

The DC loop reads its accumulator at the end of every pair of windows (512 words). Above +64 the
S2D trim goes down one code and below -64 up one, and the accumulator clears. The loop is settled
after two pairs in a row without a move, or after two moves in opposite directions. A move
blocked at the trim's end counts as a move, so a loop at its end never settles. The step ends when
h1, g1, g2, dLev and the DC loop are all settled, which takes at least 1024 words.

Phase tracking
--------------

The clock path is about 100 ps of CMOS longer than the data path, so the sampling edge moves against
the data as the die warms or cools (26 to 30 ps between ss_hot and ss_cold, as the datasheet shows
under "Phase across temperature"). ``vetra_phase_track`` follows that drift in TRAINED, in mission
and with PRBS7 alike. It uses only what the slice already gives: the data decisions and the error
slicer's bits on even bits, against the level +L that it keeps itself. The taps, the trims, the
poles and the LEVEL register stay as training left them, since the LMS datapath runs only in LMS and
REFINE.

The detector looks at even bits k decided 1 whose neighbours differ (d[k-1] ≠ d[k+1]). On such a
bit the summer output is v = h0 + (h(-1) - r1) d[k+1] plus the rest, where h(-1) is the pre-cursor
and r1 the post-cursor left over by h1. The error bit e (1 for v above +L) taken with d[k+1] gives
s = +1 when they agree and -1 when they differ, so the mean of s measures h(-1) - r1. A later
sampling point raises h(-1) and lowers r1, so s grows with the phase on both sides of the
trained point. The pre-cursor alone would be blind on the early side, where h(-1) stays near zero,
and the post-cursor is what gives the loop its grip there.

We do not steer s to zero. Over the first 512 valid words of CHECK (after a wait of 12 words, so
that the last LMS means have landed) the loop sums s over the qualifying bits into a reference
S_ref and counts the bits into N_ref, about 1000 with PRBS7. A reference of fewer than 256 bits
leaves the loop off, and TRACK.captured stays 0. In TRAINED each word adds
s_word N_ref - S_ref n_word to the phase accumulator, where s_word is the word's sum of s and n_word
its count of qualifying bits. That is N_ref times the sum of (s - S_ref/N_ref) over the bits, so
the loop holds the phase at which s averages what it did in training. When the accumulator
reaches +128 N_ref (sampling late) the PHASE target goes down one code, at -128 N_ref it goes up
one code, and the accumulator clears. A move waits until the phase output has reached the target,
never leaves PHASE_RANGE (the range the search used) and is counted in TRACK. A move blocked at
an end of the range sets TRACK.at_end instead. The loop skips the first 16 words of TRAINED, and
five words after every move, because the decisions still in the pipeline were made at the old
code.

The level follower keeps +L at the median of the summer output on even bits decided 1, which is what
dLev is after LMS. Each word adds the count of those bits above +L less the count below, and at ±256
the level moves one code. Without it the loop would go blind when the front end's gain drifts. The
gain from pad to summer in the corner files of ``logic/corners`` is 60 % higher at ss_cold than at
ss_hot, so ss_hot's level sits below nearly every cold cursor and nearly every error bit reads 1.
The level starts from dLev when the reference is taken, and TRACK shows it.

Two interactions are worth knowing. First, h1 stays fixed in mission. If h1 adapted too, it
would cancel the very post-cursor change that the detector uses, and the phase could wander with
it. The price is that when the front end's gain drifts, the residual h1 and the spread of the
summer output drift with it, and the loop reads part of that as a phase error. A lane trained at
ss_hot and cooled to ss_cold therefore settles later than that corner's own training would, and
one trained at ss_cold and warmed settles earlier (the datasheet gives the figures under "Phase
across temperature"). Second, the level windows of LMS do not continue in mission. The level
stays positive, so only bits decided 1 are used, as LMS uses them in its +dLev windows. The
detector needs data as busy as PRBS7, since it uses only bits whose neighbours differ. A word
stream without such bits leaves the phase still, and CTRL.track_off holds it for data that is not
scrambled.

The threshold sets the speed. At full pull, with s differing from S_ref/N_ref on every
qualifying bit, the loop moves one code in 128 qualifying bits, about 64 words. A temperature
swing across the whole range takes milliseconds at least, hundreds of thousands of word clocks
for about 13 codes, so the loop has ample speed in hand. The same threshold keeps a random walk
of s from moving the phase more than now and then near lock, and each move is a single code.

The logic bench checks the loop in three cases, each with random mission words from the bench
while the model's clock arrival moves, in 64 equal steps over 8192 word clocks, by the drift
between two corners at the trained code (``vetra.model.clock_drift``), and then stays there for
4096 word clocks. ``tracking_ss_hot_to_ss_cold`` and ``tracking_ss_cold_to_ss_hot`` run after the
training cases at ss_hot and ss_cold, with tracking on. Each asks for no wrong decision and every
word equal to the TX's through the move and after it, a final phase within 2 codes of the code
whose edge, moved by the drift, lands nearest the trained edge, the LMS codes and LEVEL unchanged,
and TRACK showing a reference and at least as many moves as the phase moved.
``tracking_off_ss_cold_to_ss_hot`` trains at ss_cold again and sets CTRL.track_off before the
same move. It expects the opposite: the phase held, no move counted, and wrong decisions once the
edge has moved far enough, which is what the loop is there to prevent. The ``idle_wake`` case
allows the tracked phase and level to move by up to 2 codes between its cycles and asks every
code to stay exactly as it was while the lane is idle.

Idle and wake
-------------

From TRAINED, CTRL.idle = 1 gates the slice's clocks, turns its tails off and sets ``tx_idle``, so
the far transmitter sends a static 0. The dividers and ``clk_word`` keep running, every code and
SLIP stay in their registers, and the checker and the tracking loop stop, since ``word_valid`` falls
with ``clk_en``. CTRL.idle = 0 enters WAKE one word later: ``en`` rises, the transmitter resumes,
and after WAKE_WAIT words ``clk_en`` rises on a word edge together with the return to TRAINED. The
checker resumes four words later, once the raw words hold decisions made with the clocks running,
and the tracking loop 16 words later with cleared accumulators. WAKE_WAIT resets to 32 words (43
ns), above the bias wake time of 19 to 36 ns.

Reset
-----

``rst_n`` clears every flop asynchronously. Each clock domain releases through its own two-flop
synchroniser, on the second rising edge of its clock after ``rst_n`` rises. Every output of
``vetra_tx`` and ``vetra_rx`` is 0 or 1 from the first rising edge of its clock with ``rst_n``
low (or from the fall of ``rst_n``) and stays so, provided the inputs are 0 or 1, so the reset
latency for known outputs is zero cycles after release. ``rdata`` shows the reset values at once.
Register writes take effect from the third rising ``clk_word`` edge after ``rst_n`` rises, and
BIAS starts at the same edge.

Synthesis and simulation
------------------------

Both sides read without warnings in Icarus 13 (``iverilog -g2012``) and in Yosys 0.69 with the
built-in slang front end. ``yosys -p "read_slang <package and modules>; synth -top vetra_rx;
check -assert; stat"`` finishes with no latch and no problem, and the same holds for
``vetra_tx``:

.. list-table::
   :header-rows: 1

   * - Top
     - Generic cells
     - Flops
     - Latches
   * - ``vetra_rx``
     - 16121
     - 2306
     - 0
   * - ``vetra_tx``
     - 149
     - 37
     - 0

The two RC estimates hold about half of the receiver, and the tracking loop about an eighth (its
two small multipliers and the 23-bit accumulator). As a rough check of the logic depth, and
not the sign-off flow, the receiver was mapped to the ASAP7 RVT slow library (Kogge-Stone adders
and the flow's ABC speed script), placed in OpenROAD at 40 % utilisation, buffered, repaired for
setup with placement parasitics and timed at 750 MHz and 1.5 GHz with a 5 % derate and ideal
clocks. It met both clocks, with the worst ``clk_word`` path at about 20 ps of slack and the
``clk_ser`` paths at about 260 ps, so the ``clk_word`` margin is small. That run had no clock
tree, no routing and no clock uncertainty, and it predates the tracking loop, which has not been
through it. The loop keeps its multipliers, its adder and its compare in separate word-clock
stages for that reason.

In Icarus the receiver alone costs about 0.3 ms of CPU a word outside the LMS steps and about
1 ms a word inside them, measured with random decisions.

Icarus 13 sizes an operator inside ``$countones`` from a cast around the call, so
``5'($countones(~a & b))`` can count ones that the 8-bit operands do not have, and the count
depends on what the simulator held before. The RTL therefore counts named vectors only
(``h1_agree = ~(taken_error ^ previous) & used``, then ``$countones(h1_agree)``). Yosys with slang
reads both forms alike, so the netlist is the same, but before this change the LMS sums in
simulation were wrong and a training result changed with unrelated edits elsewhere in the RTL.
