VETRA datasheet
===============

VETRA carries one bit of a 16-bit die-to-die interface at 12 Gb/s over a 25 mm organic-package
trace, with a forwarded 6 GHz clock. In this version the codes of every lane come from the training
logic (RTL), which trains on the bit-by-bit model of the same corner. The datasheet gives the
transistor lane's results at every corner with those codes, the model taken from the block runs that
each bench makes for itself, with its bathtubs with and without the RC taps, 14 Gb/s run and wake,
the logic bench, and the block figures at all five corners. Every figure names the run that made it
and whether it comes from the model or the schematic (transistors, pre-layout, with estimated wire
loads of 0.15 fF a net). No layout exists, so nothing here is extracted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 0.70 V
     - 25 °C
     - nominal
   * - ss_hot, ss_cold
     - slow
     - 0.665 V
     - 125 °C, -40 °C
     - +15 %
   * - ff_hot, ff_cold
     - fast
     - 0.735 V
     - 125 °C, -40 °C
     - -15 %

Lane results
------------

The README's results table holds the figures of the CI run of commit 88e5cd3, with the data
slicer cell (``rx_dslicer``) and the error walk's second pass. In that run every lane row was met
at every corner: PRBS7 0 errors in 136 to 144 bits, eyes 131 and 199 mV at the slow corners (76 mV
at ff_hot), residual ISI 6.9 and 6.4 % at the slow corners, agreement within 13.5 % (ff_hot), 0.90
pJ/bit at tt, timing margin 0.11 UI or more (tt the least) and skew within 1.02 ps. The slicer's
sensitivity within the h1 budget is 4 mV at every corner but ff_cold (7.5 mV), against 8 to 16 mV
on the old slicer. The CI run of ffaf6ee, with the same circuits and the error walk in the slicer
step only, gave eyes within 5 mV of these, but its tt lane trained to phase 62 with 0.38 UI of
timing margin where this one trained to phase 78 with 0.11 UI, the training's scatter that the
pending list keeps. The ``signoff sim`` runs of the ``lane`` bench at each corner on commit
9e4062d, whose data slicer trim still returned into the input pair's source, gave eyes within
4 mV of these. The CI run of 30ef87d, before the data slicer cell, had given eyes of 127 and
194 mV at the slow corners and 78 mV at ff_hot. The tables of this section were not remade from
any of these runs.

The figures below come from the ``lane`` bench of the ``signoff run`` that ``.ci/run`` made on a
clean clone of commit 0a10b73 (schematic, pre-layout). That run ended in SIGNOFF OPEN with exit 0:
every row of the specification's table that it measured was met (the stretch row for 14 Gb/s was
missed at ff_hot and ff_cold, see the model), and what failed is on the pending list. The ``lane``
bench makes its own block runs, trains the RTL on the model and prints every model figure before its
lane. The victim sends PRBS7 and the aggressors PRBS9 and PRBS11, so neither aggressor is a shift of
the victim's sequence, and each alignment of the received bits searches only the few offsets that
the lane's latency allows (a sampling instant 2 to 5 UI after the bit's launch, the demux output
12.5 to 16 UI after the instant). The deck simulates 190.9 bit times and compares the demux words
from the later of 32 UI after the first bit, 32 UI after both slicer clocks run and two words after
the dividers leave reset, up to the seventeenth word after that.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - PRBS7 errors, bits compared
     - 0 of 144
     - 0 of 136
     - 0 of 144
     - 0 of 144
     - 0 of 136
   * - Summer-output eye height at the sampling instant
     - 152 mV
     - 126 mV
     - 199 mV
     - 96 mV
     - 142 mV
   * - Summer-output eye width
     - 0.71 UI
     - 0.79 UI
     - 0.81 UI
     - 0.93 UI
     - 0.74 UI
   * - Residual post-cursors 2 to 16, per cursor
     - 4.0 %
     - 6.8 %
     - 5.6 %
     - 4.7 %
     - 6.2 %
   * - Noise floor of that fit, samples for a floor of 3.3 %
     - 5.5 %, 395
     - 3.4 %, 151
     - 3.6 %, 173
     - 5.7 %, 417
     - 6.1 %, 483
   * - Energy per bit
     - 0.90 pJ
     - 0.82 pJ
     - 0.78 pJ
     - 1.05 pJ
     - 0.97 pJ
   * - Model against transistors, eye height
     - 1.8 %
     - 0.4 %
     - 0.1 %
     - 1.3 %
     - 5.2 %
   * - Receive clocks running from
     - 0.57 ns
     - 0.97 ns
     - 0.51 ns
     - 0.48 ns
     - 0.40 ns
   * - Sampling and demux latency
     - 3.25, 14.31 UI
     - 3.29, 14.36 UI
     - 3.23, 14.35 UI
     - 3.00, 14.27 UI
     - 3.16, 14.22 UI
   * - Lane deck CPU time
     - 1462 s
     - 1346 s
     - 1416 s
     - 1445 s
     - 1564 s

Below 0 °C the lane deck's operating point does not converge from zero. Its node sets are reached
in steps: the typical corner, then the corner's models and supply at 25 °C, then the corner itself
(see Design failures), and the deck starts from its own operating point.

.. figure:: figures/lane_eye_tt.png

   Summer-output eye of the transistor lane at tt (schematic), both phases, from the compare start
   on, drawn by ``python3 -m vetra.plots`` from the ``lane`` bench at tt of the CI run of commit
   8421c2f.

The front end is linear now. The S2D's gain is 1.2 to 1.6 and the summer's main pair is
degenerated, so the summer passes the tail that the channel leaves and the taps take it off (block
figures below). The eye is lower than the first lane's (232 mV at tt), which was the eye of a
partly limiting summer biased 32 % high. Both summers sit 11 to 19 mV below zero at their sampling
instants (the residual fit's offsets). The RTL calibrates the offsets on the model, which carries no
offset, so every trim code comes out at 0 (see the codes below) and the transistors' offsets stay.

The residual figure is fitted by least squares on the compared samples, with post-cursors 2 to 16
beside what is not the victim's ISI: both aggressors' bits (offsets -2 to +4 from their own cursor),
post-cursors 17 to 32 in four groups of four and an offset for each summer. Only post-cursors 2 to
16 are summed. The noise floor is the same fit on the run's own residuals shuffled in time, so it is
the figure that a lane with no post-cursors 2 to 16 and the same fit error would show; it is never
added to the figure. In these lanes the floor is above a third of the limit (3.3 %) at every corner.
At tt, ff_hot and ff_cold it is as large as the figure itself or larger, so there the figure can't
be told from that of a lane with no post-cursors 2 to 16 at all. At the slow corners it is only just
above (3.4 and 3.6 % against figures of 6.8 and 5.6 %), but the slow-corner residual figure is still
not evidence that the row is met, although signoff finds it within its limit. The fit error is 2.0
to 4.2 mV rms, in the waveform itself (about the 3 mV to which the 1 ps step is converged), and the
leaner fit, the other fits tried and the bits that a floor of 3.3 % would need are in Design
failures. The previous version's 288-bit slow lanes below brought the floor to 2.7 and 2.8 %, at two
to two and a half times the lane deck's present CPU budget.

Longer lanes at the slow corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Because the fit's floor was above a third of the limit at both slow corners, the slow lanes were
run again with 288 bits instead of 192 (312 simulated bit times). These runs were made on commit
52f81a9, whose circuits this version keeps unchanged, with that version's CI codes (tt ``ph`` 41,
ss_hot 46, ss_cold 20) and its PRBS7 aggressors. They were run by calling the lane stage of
``vetra.bench`` with that version's ``LANE_BITS`` set to 288, outside CI, one corner a process.
They were not repeated with this version's codes or patterns.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - ss_hot
     - ss_cold
   * - PRBS7 errors, bits compared
     - 0 of 254
     - 0 of 261
   * - Eye height, width
     - 121 mV, 0.76 UI
     - 200 mV, 0.79 UI
   * - Residual post-cursors 2 to 16, per cursor
     - 5.4 %
     - 5.4 %
   * - Noise floor of that fit, samples for a floor of 3.3 %
     - 2.7 %, 170
     - 2.8 %, 180
   * - CPU time, a simulated bit and in all
     - 6.1 s, 33 min
     - 7.8 s, 42 min

RC taps off
^^^^^^^^^^^

``make lane-rc-off`` runs the tt lane with the trained codes and the two RC gains at zero. The runs
below were made on earlier versions, whose model chose the codes again with the RC taps off: their
gains at zero, and h1, the phase and the error-slicer level fitted again (at tt the same phase and
h1 as with the taps). The run of ``python3 -m vetra.bench lane --rc-off --corner tt`` on commit
94da75c, whose circuits this version keeps but whose lane still had PRBS7 aggressors and 228 bit
times, gave the right-hand column, beside that version's CI tt lane:

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - RC taps trained
     - RC gains at zero
   * - PRBS7 errors, bits compared (schematic)
     - 0 of 165
     - 0 of 165
   * - Eye height, width (schematic)
     - 153 mV, 0.71 UI
     - 144 mV, 0.71 UI
   * - Eye height, model
     - 145 mV
     - 119 mV
   * - Model against transistors
     - 5.1 %
     - 17.9 %
   * - Residual post-cursors 2 to 16, per cursor (schematic)
     - 3.8 % (floor 5.4 %)
     - 31.4 % (floor 5.6 %)
   * - Cursor of the fit (schematic)
     - 86.9 mV
     - 94.9 mV

The same run at the two slow corners, ``python3 -m vetra.bench lane --rc-off --corner ss_hot``
and ``--corner ss_cold`` on commit 5da8a99, whose circuits and model are those of the CI run of 94da75c, outside CI (two such runs and one ``signoff
sim`` lane run shared eight cores), gave the figures below. With the RC taps off the model chose
phase code 47 at ss_hot and 60 at ss_cold (46 and 19 with the taps) and the same h1 as with them.

.. list-table::
   :header-rows: 1

   * - Figure, RC gains at zero
     - ss_hot
     - ss_cold
   * - PRBS7 errors, bits compared (schematic)
     - 0 of 158
     - 0 of 158
   * - Eye height, width (schematic)
     - 123 mV, 0.71 UI
     - 177 mV, 0.75 UI
   * - Eye height, model
     - 101 mV
     - 156 mV
   * - Model against transistors
     - 17.9 %
     - 11.9 %
   * - Residual post-cursors 2 to 16, per cursor (schematic)
     - 33.0 % (floor 4.7 %)
     - 35.1 % (floor 4.5 %)
   * - CPU time, a simulated bit and the bench in all
     - 6.2 s, 4422 s
     - 7.2 s, 6537 s

With the RC gains at zero the summer's cursor grows by about a tenth, because its gains fall as its
DAC currents rise (see Design failures). The model takes the front end's response with the DACs
near the trained codes, so it underestimates the eye without the taps by 12 to 18 % at tt, ss_hot
and ss_cold, within the 20 % of the agreement row but well above the 1.0 to 5.1 % with them. The plot below is from the previous version's pair of tt runs (codes ``ph`` 41, h1 7),
whose circuits this version keeps; it was not redrawn for this version.

.. figure:: figures/lane_tail_tt.png

   Post-cursors of the summer output fitted on the previous version's two tt lane runs (schematic),
   drawn by ``python3 -m vetra.plots tail`` from those runs. The shaded span is post-cursors 2 to 16.

The RC taps take the residual from 31 % down to 3.8 %. The eye gains little at tt,
because the lane runs PRBS7, whose runs are short (at most seven equal bits), so the tail stays
small against the cursor at the sampling instant, and because the cursor itself falls as the taps'
DAC currents rise.

The lane runs PRBS7 from the transmit slice's eight 1.5 GHz inputs through the serialiser, the
driver, 150 fF pads, the three-line coupled channel with both neighbours switching (PRBS9 and
PRBS11), the receive slice and its 1:4 demultiplexers. The stimuli are behavioural sources of the
same waveforms as before, so that they set no breakpoints, and the aggressors' edges lie on the TX
clock source's. A short transistor run proves no low error rate: the count of bits compared is
given with every error figure. ngspice's devices make no noise in a transient run.

The codes that each lane used were trained by the RTL on the model of the same corner (see Training
logic), and the lane ran with the codes that the RTL held when it reported "trained". The training
took 9722, 19 603, 10 821, 13 193 and 10 493 word clocks at tt, ss_hot, ss_cold, ff_hot and
ff_cold. By corner (``ph`` the clock cell's 6-bit phase code, which is the RTL's 7-bit code less
32, ``eh``/``oh`` h1, ``ea``/``oa`` and ``eb``/``ob`` the fast and slow RC gains, ``fc``/``sc``
their poles, ``xl`` the error-slicer level, ``st`` the S2D trim, ``eo``/``oo`` the summers'
offsets and ``et``/``xt``/``ot`` the even, error and odd slicers' trims), in the CI run. With the
6-bit clock cell, the cell takes PHASE − 32 clamped to 0 to 63, and PHASE_RANGE must be written to
32 to 95 (0x5F20) before training.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``ph``
     - 45
     - 45
     - 20
     - 62
     - 3
   * - ``eh``
     - 6
     - 6
     - 9
     - 4
     - 5
   * - ``oh``
     - 6
     - 6
     - 9
     - 4
     - 5
   * - ``ea``
     - 5
     - 10
     - 9
     - 3
     - 4
   * - ``oa``
     - 5
     - 10
     - 9
     - 3
     - 4
   * - ``eb``
     - 26
     - 32
     - 38
     - 19
     - 24
   * - ``ob``
     - 26
     - 32
     - 38
     - 19
     - 24
   * - ``fc``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``sc``
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``xl``
     - 34
     - 29
     - 46
     - 22
     - 34
   * - ``st``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eo``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``oo``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``et``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``xt``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``ot``
     - 0
     - 0
     - 0
     - 0
     - 0

The RTL's phase codes are 77, 77, 52, 94 and 35. At ff_hot and ff_cold the trained phase lies
within three codes of an end of the phase trim, as the least-squares phase did in the CI run of
8421c2f (62 and 0), because the trim's span shrinks at the fast corners. The pole codes stay at
their reset values (fast 0, slow 6) at every corner, and the trims at 0 because the model carries
no offsets.

The model
---------

The model runs the receiver bit by bit in Python with NumPy, with every parameter taken from
transistor block runs that the bench makes at the same corner. Bit n is launched at n T and
sampled at t_n = n T + t_s. The summer output at the sampling instant is the superposed front-end
response, the two aggressors' responses, noise, the h1 term and the two RC states:

   v_n = sum_k p(t_s + j_n + k T) s_(n-k) / 2 + crosstalk + noise - H (d_(n-3) + (d_(n-1) - d_(n-3)) r(T - t_cq)) - y_fast - y_slow

Here p is the response to one flipped bit, s and d are the sent symbols and the decisions, j_n is
the random jitter, r is the h1 pair's normalised step at the summer after the slicer's decision,
and t_cq is the slicer's clock-to-output delay at the previous bit's input. Each RC tap is a state
x driven by one decision for one UI, starting T plus a delay after that decision's sampling edge,
toward A d with its own tau, and the summer sees it through a second, short pole (y). Tau is kept
in seconds, so at 14 Gb/s the decay per UI changes and tau does not.

The block runs at each corner are made by each bench in its own run folder, three at a time:

.. list-table::
   :header-rows: 1

   * - Run
     - What the model takes from it
   * - Front end, twice
     - Two PRBS7 runs through the TX slice, channel, pads, termination, S2D and summer with both
       aggressors switching, the second with one victim bit of each phase and one bit of each
       aggressor inverted. Each stops after the last flipped bit's window (110 UI). The
       differences give the victim's response p (the mean of the two phases), each aggressor's
       response and the pad-to-summer gain for the noise. The summer drives its two slicers and
       holds its DACs at h1 8, RC 10 and 26.
   * - Clock
     - The TX clock through its driver, the clock pair and the clock receiver into three clock
       buffers at phase codes 0, 32 and 63, 3.2 ns long, giving the phase trim against its code.
       A buffer whose edge still moves by more than 0.4 ps over its last four edges fails it.
   * - Taps
     - Each RC tap at pole codes 0, 8 and 15 on a summer of its own, loaded by its data and error
       slicers, and on a second summer that it shares with the other tap at the same code, driven
       by one decision among zeros. Each record is fitted with tau, volts per gain code, the drive
       delay and the second pole (only their sum is measured), on the fifth of a UI before each
       sampling edge.
   * - Slicer
     - Clock-to-output delay against the input amplitude (4, 8, 16 and 64 mV, each sign held for
       two decisions, measured from the fourth edge on), the time the decision holds after the
       next edge, and the h1 pair's size and step when a real slicer drives it on a summer that
       carries its own data and error slicers.
   * - Wake, twice
     - Time from en until every block's supply current stays within 5 % of its final value, on
       ngspice's own step control with a 500 ps largest step. The first run holds the RTL's reset
       codes and gives the bias wake time of the power-up, on which the training starts. The
       second holds the trained codes and gives the bias wake time of the wake from idle.

The codes are those that the RTL finds when it trains on this model (see Training logic). The
least-squares choice of the earlier versions is kept only for the 14 Gb/s figure and as the logic
bench's yardstick: for every phase code and every pair of pole codes, h1 and the two RC gains are
fitted on post-cursors 1 to 16, and the codes that leave the widest opening, crosstalk counted, are
kept. The h1 loop is checked at each corner: the slicer's delay must leave the h1 pair time to reach
90 % of its step within one UI, and the decision must still be held at the next edge. The slicer's
sensitivity is the smallest input that it decides right within that budget.

Noise and jitter are 1 mV rms at the RX pad, carried to the summer by the pad-to-summer gain, and
1 ps rms between data and clock, both from fixed seeds. The bathtub runs 2^15 bits of PRBS15, with the
aggressors on the same sequence a third and two thirds of a period on, at 65 phases over one UI
around the trained one, with the taps held at the trained codes. At each phase the margin is the
summer output toward the sent bit less the slicer's sensitivity, and a straight line through the
lowest 1 % of the margins on the Q scale is extrapolated to 1e-12. The timing margin is the distance
from the trained phase to the nearer phase where that margin reaches zero. With the RC taps off, the
trained codes are kept and only the two RC gains are set to 0 (same phase and h1). At 14 Gb/s the
same blocks run 131 072 bits of PRBS15 with codes chosen for that rate by least squares, because the
RTL trains at 12 Gb/s only, and a bit counts as an error when its decision is wrong or its input is
below the smallest that the slicer resolves. The wake is the RTL's own idle and wake on the model. A
second training, on the model with the trained codes' bias wake time, must repeat the first one's
codes, and then runs 16 idle and wake cycles. The count runs over the word clocks from the write
that ends idle to the end of the last word that the PRBS7 checker flags or that is not valid. The
channel has carried a static level through idle, the slicers still hold their last decision, and
each RC state starts at either end of its range. The worst of those 16 cases is the figure.

.. list-table::
   :header-rows: 1

   * - Figure (model unless named)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Summer-output eye height, RC taps trained
     - 149 mV
     - 125 mV
     - 199 mV
     - 95 mV
     - 149 mV
   * - Transistor eye height with the same codes (schematic)
     - 152 mV
     - 126 mV
     - 199 mV
     - 96 mV
     - 142 mV
   * - Summer-output eye height, RC gains at zero
     - 122 mV
     - 102 mV
     - 162 mV
     - 83 mV
     - 127 mV
   * - PRBS15 eye height, RC taps trained
     - 143 mV
     - 115 mV
     - 182 mV
     - 92 mV
     - 141 mV
   * - PRBS15 eye height, RC gains at zero
     - 101 mV
     - 85 mV
     - 128 mV
     - 67 mV
     - 103 mV
   * - Timing margin at 1e-12, RC taps trained
     - 0.17 UI
     - 0.26 UI
     - 0.21 UI
     - 0.35 UI
     - 0.17 UI
   * - Timing margin at 1e-12, RC gains at zero
     - 0.10 UI
     - 0.16 UI
     - 0.14 UI
     - 0.14 UI
     - 0.11 UI
   * - Errors at 14 Gb/s, of 131 048 bits (least-squares codes)
     - 0
     - 0
     - 0
     - 1
     - 1
   * - Wake to error-free (RTL, worst of 16 held states)
     - 36 word clocks
     - 36 word clocks
     - 36 word clocks
     - 36 word clocks
     - 36 word clocks
   * - Bias wake time, power-up and wake from idle (schematic)
     - 26.7, 26.7 ns
     - 33.4, 33.5 ns
     - 36.2, 36.2 ns
     - 18.8, 18.8 ns
     - 21.7, 21.7 ns
   * - h1 loop budget for the slicer's delay
     - 70.4 ps
     - 72.2 ps
     - 67.7 ps
     - 73.7 ps
     - 13.9 ps
   * - Slicer sensitivity within that budget
     - 8 mV
     - 8 mV
     - 16 mV
     - 8 mV
     - 10 mV
   * - Pad-to-summer gain
     - 2.07
     - 1.54
     - 2.47
     - 1.50
     - 2.39

The model's eye follows the transistors' within 1.8 % at every corner but ff_cold, where it lies
5.2 % above them. The RC taps show their worth with PRBS15, whose runs of up to 15 equal bits let the
tail build: with the two RC gains set to 0 and every other trained code kept, the model's PRBS15
eye falls from 143 to 101 mV at tt and from 182 to 128 mV at ss_cold, and the timing margin from
0.17 to 0.10 UI at tt and from 0.21 to 0.14 UI at ss_cold, where with PRBS7 the eye falls only
from 149 to 122 mV at tt. In the CI run of 8421c2f the RC-off figures came from codes chosen again
without the taps, so the two runs' RC-off rows do not compare one to one.

The phase search of the RTL now sets the phase. It takes, within the widest run of error-free
codes, the code that samples the highest cursor. Against the least-squares codes of the CI run of
8421c2f, which were chosen for the widest opening at the sampling instant, the timing margin is
wider at ss_hot (0.26 against 0.22 UI), the same at ss_cold and ff_hot (0.21 and 0.35 UI) and
narrower at tt (0.17 against 0.18 UI) and ff_cold (0.17 against 0.20 UI). At tt and ff_cold the
margin is set by the bathtub's late wall, while the early side stays open over the half UI swept, so the phase of the highest cursor is not the bathtub's centre.
At 14 Gb/s the model makes one error in 131 048 bits at ff_hot and ff_cold and none at the other
corners, a stretch row.

Both wake runs are set at every corner by the slow RC tap's output common mode, which settles over
19 to 36 ns through its load resistors into the pole capacitors, while every other block's current
settles within 3 to 7 ns. The trained codes move the bias wake time by 0.12 ns at most from that of
the reset codes. The RTL's WAKE_WAIT of 32 word clocks (43 ns) covers the longest of them, and the
checker resumes four words after the clocks are ungated, so the wake is 36 word clocks at every
corner and held state, against 24, 20, 22, 24 and 26 word clocks at tt, ss_hot, ss_cold, ff_hot and
ff_cold counted by the Python model from the first ungated edge in the CI run of 8421c2f. In this
run's wake records the model's last wrong decision falls in word 33 after the write that ends idle,
at every corner and held state.

The h1 step now comes from a real slicer driving the h1 pair of a summer that carries its own data
and error slicers, so the h1 loop budget moves with the corner (70.4 ps at tt, 67.7 ps at
ss_cold, where both printed 75.8 ps before). At ff_cold it prints 13.9 ps. The measured step sits
at 0.16 to 0.18 of its final value before the decision and at 0.90 to 0.91 from 14 ps after it
until the next clock edge, where it reaches 1. At ff_cold that plateau lies just under the 90 %
that the budget reads, so the budget's 90 % point jumps to the next edge. The step's baseline and
plateau are listed as open. The slicer decides nothing below 8 mV (16 mV at ss_cold) with its trim
at code 0, because it holds an offset and a memory of a few millivolts, so the sensitivity in the
table is a floor before calibration.

The h1 pair's size is 2.07 mV a code at tt and ss_cold. The even and odd pulses differ by up to
5 % at tt (165 and 174 mV peak) and the model uses their mean. The RC taps are measured at pole
codes 0, 8 and 15, and tau lies within 0.6 % (tt) and 2 % (ss_cold) of a line through codes 0 and
15, so the model interpolates between the three.

.. figure:: figures/bathtub_tt.png

   Margin at 1e-12 against the sampling phase at tt with the RC taps trained and with their gains
   at zero (the other trained codes kept), PRBS15, from the ``lane`` bench's model stage of the CI
   run of commit 0a10b73 (model), drawn by ``python3 -m vetra.plots bathtub``.

.. figure:: figures/bathtub_ss_cold.png

   Margin at 1e-12 against the sampling phase at ss_cold with the RC taps trained and with their
   gains at zero (the other trained codes kept), PRBS15, from the ``lane`` bench's model stage of
   the CI run of commit 0a10b73 (model), drawn by ``python3 -m vetra.plots bathtub``.

Training logic
--------------

The codes of every lane in this datasheet come from the RTL (``rtl/``), which trains on the model
of the same corner through cocotb on Icarus (``doc/logic.rst`` describes the logic). The ``model``
and ``lane`` benches write the model's parameters from their own block runs, run the RTL from reset
until it reports "trained", and hand its codes to the transistor lane. The RTL calibrates the three
slicers, the two summers and the S2D by walking each trim toward half ones, with the summers, the
S2D and the taps turned off at the slice's own pins as each step needs, searches the phase with
the preset taps, aligns the word on the boundary word, adapts h1, the two RC gains and the data
level by sign-sign LMS with the DC loop on the S2D trim, searches the phase again, refines, and
then checks 1024 error-free words. The pole codes are not adapted: they stay at their reset values
(fast 0, slow 6), which the least-squares fit on the tt model chose.

The logic bench (``python3 -m vetra.training logic``) trains on three model parameter files in
``logic/corners/``, made from block runs of this version at tt, ss_hot and ss_cold by the functions
of ``vetra.corner_file`` in two passes (the block runs, then the wake run), which
``python3 -m vetra.corner_file CORNER FILE --wake-codes CODES.json`` makes in one. Their bias wake
times come from wake runs with the least-squares codes of tt, which are the RTL's reset codes
except for the phase (cell code 44 against 32), and each file names the codes it used. The model
takes the slice's enables through the pins that ``rx_slice`` wires to each block. The bench's 14
cases, run on the RTL and model of commit bda03a0 outside CI (``python3 -m vetra.training
logic``), gave the results below.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``training_tt``, ``training_ss_hot``, ``training_ss_cold``
     - Trained after 14 458, 14 413 and 11 850 word clocks, phase codes 77, 79 and 51 (each at
       least 4 codes from the ends of the cell's range 32 to 95), then 1024 error-free words.
       Model eye with the trained codes 147.8, 126.8 and 195.8 mV against 147.1, 128.3 and
       198.6 mV with least-squares codes (100.5, 98.8 and 98.6 %, at least 90 % asked).
   * - ``tracking_ss_hot_to_ss_cold``, ``tracking_ss_cold_to_ss_hot``
     - The clock arrival moved by -30.0 and +25.7 ps: the tracked phase went from 79 to 93 and
       from 51 to 39, the codes the drift asks, with no wrong decision and every word equal to the
       TX's.
   * - ``tracking_off_ss_cold_to_ss_hot``
     - The same move with tracking off: the phase held at 51, no move counted, and 256 wrong
       decisions from word 8064, as expected.
   * - ``tail_beyond_reach``
     - A tail 3.5 times the channel's, for which least squares asks g2 = 97: g2 pins at 63 and the
       step ends in ``lms_timeout``.
   * - ``offset_beyond_trim``
     - A 100 mV offset on the even slicer: its trim reaches -32 and the step ends in ``cal_timeout``.
   * - ``calibration_known_offsets``
     - Typed offsets on every stage (S2D 8 mV at the pad, summers -9 and 13 mV, slicers 21, -16 and
       -27 mV): each walk ends within one code of the known answer (et -8, xt 6, ot 11, eo 3,
       oo -5, st -3), and at most 2.04 mV is left at a slicer decision, against the 10 mV of the
       configuration's own row.
   * - ``vref_error``
     - vref 20 mV off the data centre: the DC loop moves the S2D trim by 7 steps against the 8 that
       20 mV asks (2.5 mV steps), and the lane trains.
   * - ``idle_wake``
     - Sixteen idle and wake cycles on the trained tt lane, the slicers' held decision, the static
       level and each RC state at either end of its range: every code, the bit slip and the word
       alignment are held, and the worst wake is 36 word clocks (32 of them the bias wait of
       ``WAKE_WAIT``), against 64.
   * - ``alignment_offsets``
     - From each of the 16 start offsets, with the preset codes, the bit slip locks and every
       checked word equals the TX's.
   * - ``registers``
     - 19 of 19 reset values and 68 of 68 read-backs.
   * - ``reset_unknowns``
     - No unknown bit on the 137 outputs of ``vetra_tx`` and ``vetra_rx`` over 4096 ``clk_ser``
       cycles from the third cycle after reset is released.

To save CPU, the ``vref_error`` and ``tail_beyond_reach`` cases search the phase only within 8
codes of the least-squares phase, and ``alignment_offsets`` within one code of it. The bench took
216 CPU s in that run.

The phase search takes, within the widest run of error-free codes, the code with the most
cursors above +dLev. Its first version took the run's centre instead, which at ff_cold, where the
6-bit trim cuts the run, left 0.05 UI of timing margin in the first CI run with the RTL's codes,
and at ss_hot a trained eye of 92 % of the least-squares eye (see Design failures). The trained
slow gain differs from least squares (38 against 29 at ss_cold), because sign-sign LMS settles
where the error's sign no longer correlates with its digital estimate of the slow RC state, not
at the least-squares point.

.. figure:: figures/training_tt.png

   The RTL's codes against word clocks while it trains on the tt model (``logic/corners/tt.json``),
   from ``make trace`` on commit 0a10b73. In each phase search the code steps down to the bottom of
   its range and then climbs through it one code at a time, and the grey lines mark the steps.

Mismatch run
^^^^^^^^^^^^

``make mismatch`` trains 200 lanes on the tt model (``logic/corners/tt.json``), each with its own
stage offsets drawn from fixed seeds with these sigmas: vref 10 mV, the S2D 14.1 mV, each summer
14.1 mV (its gain taken as 1), and each slicer 17 mV. These are assumed figures for 10 mV per
transistor, not taken from transistor runs, and the slicer's own offset on transistors with 10 mV
on every device is larger (see Offset bench). Every lane is calibrated and trained by
the RTL from reset. It was run on the circuits and RTL of commit 0a10b73, outside CI, in two
processes of 100 lanes (``--first 0`` and ``--first 100``) and summarised with ``--summary``.

With the assumed stage offsets, 159 of the 200 lanes (79.5 %) trained. Seven ended in
``cal_timeout``, each with one slicer offset of 41.6 to 49.3 mV, beyond the ±40 mV of its trim,
which is what the assumed 17 mV sigma gives (about 2 % a slicer). The other 34 ended in
``lms_timeout`` in their first LMS step, and these show a fault of the logic. The DC loop moves the
S2D trim in steps of 2.5 mV at the pad, 5.2 mV at the summer (pad gain 2.07 at tt), which is twice
the level DAC's 2.4 mV step. The data-centre error left after the loop (up to half a step) makes the
level that LMS finds in the +dLev windows differ from the one in the -dLev windows by up to 2 LSB.
In lane 2, for example, dLev sits at 33 to 34 in the + windows and 35 to 36 in the - windows while
the S2D trim toggles between -1 and 0. The 64-word block means of dLev then jump by more than 1 LSB
at every change of window, so dLev never counts as settled and the step times out after 32 768
words. Judging dLev over whole pairs of windows, or a finer step for the DC loop, would mend it.
Neither is done in this version, and the fault is listed as open.

The trained lanes' codes spread as below (cell phase code and the codes in the lane's form).

.. list-table::
   :header-rows: 1

   * - Code
     - Range
     - Mean
     - Standard deviation
   * - ``ph`` (cell)
     - 29 to 58
     - 38.9
     - 8.1
   * - ``eh`` (h1)
     - 3 to 10
     - 7.5
     - 2.0
   * - ``ea`` (fast RC gain)
     - 4 to 8
     - 6.4
     - 0.8
   * - ``eb`` (slow RC gain)
     - 23 to 34
     - 29.0
     - 2.4
   * - ``xl`` (dLev)
     - 30 to 36
     - 34.1
     - 1.0
   * - ``st`` (S2D trim)
     - -17 to 13
     - -0.9
     - 6.3
   * - ``eo``, ``oo`` (summer offsets)
     - -19 to 17, -18 to 13
     - 0.8, -0.4
     - 6.2, 5.8
   * - ``et``, ``xt``, ``ot`` (slicer trims)
     - -14 to 16, -15 to 16, -14 to 15
     - 0.2, -0.3, -0.1
     - 5.9, 6.5, 6.5

Offset bench
^^^^^^^^^^^^

The offset bench (``python3 -m vetra.offset``) draws a threshold shift (``delvtrand``) for every
transistor of the bias cell, the S2D, both summers, the three slicers and their latches, 10 mV
sigma from fixed seeds 1 to 30. The RTL then calibrates each seed through cocotb on Icarus, every
decision it sees coming from those transistors through the slice's own pins, and the bench measures
the offset that each slicer is left with in mission on a ramp of the pad against vref (schematic).
The bench is not yet in the sign-off configuration. Its run at tt on commit 60dace8, outside CI,
took 1984 CPU s (66 CPU s a seed on two workers, beside the CI run of ffaf6ee) and gave the
figures below. The data slicers there are the new ``rx_dslicer`` (see Data slicer), and the
logic walks the error slicer's trim a second time at the end of the summer step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Seeds whose calibration ends (step PHASE)
     - 24 of 30. The other 6 end in ``cal_timeout``: in seeds 4, 8, 14 and 17 the error slicer's
       trim and in seeds 3 and 13 the odd summer's offset DAC stops at the end of its range. No
       data slicer's trim reached a rail.
   * - Own offset of the data slicers, rms and worst
     - 17.5 mV (even 14.5, odd 20.1), -66.8 mV (odd)
   * - Own offset of the error slicer, rms and worst
     - 56.6 mV, -146.7 mV (seed 8)
   * - Own offset of the summers at their output, rms and worst
     - 24.8 mV (even 18.3, odd 29.5), -63.3 mV (seed 3, odd)
   * - Own offset of the S2D at the pad, rms and worst
     - 12.0 mV, +24.8 mV (seed 30)
   * - Least trim reach
     - slicer 50.4 mV (seed 9, even), summer 27.3 mV at its output (seed 13, odd), S2D 70.5 mV
   * - Offset at a slicer input before trim, worst
     - 132.3 mV (seed 8, error)
   * - Offset at a slicer input after trim, worst over the 24 calibrated seeds
     - even 8.5 mV (seed 24), odd 15.1 mV (seed 22), error 9.7 mV (seed 5), with 4 of their 72
       paths above 10 mV, all odd; 59.9 mV over all 30
   * - Largest trim DAC step
     - odd data slicer 2.01 LSB, summer 3.20 LSB, S2D 4.38 LSB, level 40.4 LSB (into code 0); the
       even data slicer's figure of 76.1 LSB (seed 30) comes from DC nulls near the ends of the
       code that the bench estimates linearly where the slicer's gain with its inputs at vdd is
       small, and was not looked into

The error slicer is now the bench's largest miss. It keeps the degenerated ``rx_slicer`` with the
level DAC, and its own offset is three times the data slicers'. It fails four seeds at its trim's
ends. The same cells with the error walk in the slicer step alone (commit 02039eb) calibrated 25
seeds, but the error path kept up to 29.9 mV on them, because the error slicer was trimmed with
its inputs at vdd and decides at the summer's common mode, and the summer step, which walks the
even summer on the even data slicer, handed the data slicer's calibration error to the error path
(see Design review, D1). With the second walk the error path keeps at most 9.7 mV, and seed 17,
whose error slicer needs more than code +31 at the mission common mode, now ends in
``cal_timeout`` instead of keeping its error. The odd path keeps up to 15.1 mV, which was not
looked into. The summer's offset DAC fails two seeds, as on the earlier cells.

The run on commit deb823c, before the data slicers had a cell of their own, gave 20 calibrated
seeds of 30 and a slicer own offset of 48.2 mV rms over all three slicers.

Three earlier changes brought the bench from 8 calibrated seeds (commit 08075c7) to 20.
The S2D lost its load bleed and its split tails (see Design failures), and ``make sensitivity
STAGE=s2d`` at tt now gives 14.5 mV root-sum-square at the pad, 14.1 mV of it the input pair,
against 41.9 mV before. The summers' split main tails became one tail, which takes their share
to the common mode, and the summers' own offset went from 30.9 to 24.5 mV rms in this bench. The
main pair leaves about 20 mV at the output at a main gain near 1.4. The slicer walks now span the
whole trim code, and the trim DAC's sign bit and bit 4 became three segments. In a run on commit
4949c67, with only the slicer changed, 20 of 30 seeds calibrated as well, and the 40.2 mV that a
calibrated seed had kept on commit 08075c7 fell to 1.9 mV, because its error slicer had walked
across the old DAC's step into code 0, which was off by 23.7 LSB. The seeds of runs with different
cells draw different values, because the draws are taken in netlist order.

The trimmed-offset row of 10 mV is not met and stays in the pending list. ``make sensitivity``
(``vetra.sensitivity``) shows where the slicer's offset comes from. It shifts one transistor at a
time by 10 mV and refers the change to the slicer's input, at DC with the slicer tracking and, for
chosen devices, as a sampled threshold. Its run at tt on commit 4949c67 gave these shares for the
even slicer, then still an ``rx_slicer`` as the error slicer is now (track gain 0.761).

.. list-table::
   :header-rows: 1

   * - Device
     - Share of 10 mV
     - How
   * - ``Nreg_p`` (regenerative pair)
     - -27.2 mV
     - sampled
   * - ``Nlsrc6`` (level sign source, 64 units)
     - -20.3 mV
     - DC
   * - ``Nlsrc5`` (level bit 5, 32 units)
     - +10.2 mV
     - DC
   * - ``Nin_p`` (input pair)
     - +10.0 mV DC, -10.1 mV sampled
     -
   * - ``Ntsrca``, ``Ntsrcb``, ``Ntsrcc`` (trim segments), ``Nlsrc4``
     - 5.1 mV each
     - DC
   * - ``Ntrack_a`` (track switch)
     - -2.1 mV
     - sampled
   * - All devices at DC, root sum of squares
     - 29.0 mV
     -

The regenerative pair's share is 2.7 times its own shift because the track gain is only 0.76 and
the pair's loop gain (gm times the 600 ohm load) is about 2 when it takes over the tail, so the
decision's threshold at the output is about twice the pair's own offset. The degeneration that
gives the error slicer its ±150 mV of level keeps the track gain near the ratio of swing to level
range, so the data slicers paid for a range that only the error slicer needs. The level DAC's
sources and the split tails carry their mismatch straight into the threshold, and at ss_cold the
DAC sources keep 0.105 V across them, which leaves no room for degeneration. The data slicers
therefore moved to a cell of their own without the level DAC and the degeneration (see Data
slicer), and the error slicer keeps all of this.

In a 6-seed run on commit cefe8c1 (the summer change alone), the latch measurement of seed 6
found no flip in 24 clocked tests and stopped the run. The cells of deb823c draw other values
there, and that run did not stop.

Channel
-------

The channel is the project's own RLGC model of a 25 mm stripline, not a standard's channel. It was
measured by the channel benches (``vetra.channel``) at tt. The trace does not move with the die's
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Insertion loss at 6 GHz between 50 Ω ends
     - 7.24 dB
     - 7.0 to 7.5 dB
   * - Post-cursors 2 to 16 of the pad-to-pad pulse, per cursor
     - 37.7 %
     - at least 30 %
   * - DC resistance, Z0 at 6 GHz, delay
     - 10.0 Ω, 50.8 Ω, 163 ps
     -

.. image:: figures/channel_loss.png
.. image:: figures/channel_pulse.png

Block figures
-------------

These come from the block benches in ``benches/blocks`` (schematic). The new and changed benches
(``summer_dc``, ``s2d_trim``, ``rx_front_s2d``, ``rctap_step``, ``power_up``, ``cml_latch``,
``rx_summer``, ``slicer_dac`` and ``clkbuf_trim``) were run at all five corners on this version's
cells through ``vetra.blockbench``, the runner behind ``make blocks``; the whole ``make blocks`` set
was not run again. The benches drive each block through a real source impedance with real edges
and load it with its next stage. After the summer's main tail was rebuilt (see Design failures),
``summer_dc`` and ``rx_summer`` were run again at all five corners on commit cefe8c1, and once
more on commit 02039eb, where the data slicers on the summers' outputs became ``rx_dslicer`` with
4.0 fF of input against 1.8 fF at ss_cold. The summer rows below come from that last run, which
moved the time constant up by 0.5 to 0.6 ps and the gains by at most 0.01.

Front end
^^^^^^^^^

``summer_dc`` sweeps the pad through a 50 Ω source, ``rx_term`` and a real ``rx_s2d`` into both
summers, each loaded by its real slicers, and drives the RC pairs from two real ``rx_rctap`` cells.
Linearity is the largest deviation of the DC transfer from its least-squares straight line, per the
fitted output at the end of the range. The main path is swept over 1.2 times the S2D's largest
output, with the tap codes at zero and at mid codes, and the RC pairs over the RC tap's whole output
range at gain codes 63, 16 and 4. The common-mode spread covers eleven sets of tap and offset codes.
The three S2D rows were measured again by ``rx_front_s2d`` at all five corners on the cells of
commit fc7f478, which gave the S2D one common tail and plain resistor loads. ``summer_dc`` was run
again on the same cells, and its summer figures stayed within 0.4 points of linearity and 1 % of
gain of the rows here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Target
   * - S2D gain, differential per single-ended input
     - 1.42
     - 1.24
     - 1.55
     - 1.21
     - 1.51
     - about 1.2 to 1.6
   * - S2D bandwidth (GHz)
     - 36.2
     - 37.0
     - 33.3
     - 41.4
     - 37.3
     - at least 7
   * - S2D largest output over the pad's swing (mV)
     - 97
     - 87
     - 106
     - 83
     - 102
     -
   * - Summer main gain, small signal, mid codes
     - 1.37
     - 1.11
     - 1.49
     - 1.17
     - 1.51
     - at least 1
   * - Main path deviation from a line, codes 0 and mid (%)
     - 1.7, 2.8
     - 1.6, 2.1
     - 2.1, 3.9
     - 1.7, 2.1
     - 2.2, 3.2
     - at most 5
   * - RC pair deviation at codes 63, 16, 4 (%)
     - 0.4, 1.4, 2.7
     - 0.4, 1.1, 1.9
     - 0.7, 2.3, 4.7
     - 0.2, 0.7, 1.2
     - 0.4, 1.7, 3.4
     - at most 5
   * - RC tap output range (mV)
     - ±31
     - ±35
     - ±35
     - ±28
     - ±27
     -
   * - Summer output common mode below vdd, min to max over codes (mV)
     - 166 to 174
     - 153 to 167
     - 160 to 165
     - 163 to 184
     - 165 to 182
     - spread within ±20
   * - Data slicer tail drain-source against saturation voltage (mV)
     - 175 / 83
     - 137 / 104
     - 121 / 74
     - 237 / 99
     - 213 / 67
     - above
   * - Summer output time constant, real loads (ps)
     - 6.6
     - 6.3
     - 7.3
     - 5.7
     - 6.3
     - at most 9
   * - Summer current (mA)
     - 1.78
     - 1.68
     - 1.56
     - 2.08
     - 1.89
     - 1.8 budget

The summer's own bench (``rx_summer``), which drives its gates through bare resistors, gives output
time constants of 10.5 to 13.5 ps, because the wider main and RC pairs load the output through
those resistors. With the real S2D, taps and slicers the figure is the one above. In that bench the
h1 DAC reaches 61 to 74 mV at full code (target about 80 mV) and the offset DAC steps 2.6 to 2.9 mV
(target 2.5 mV). The main gain at mid codes is 20 to 35 % below that at code 0, because the bleed's
conductance grows with its current.

S2D trim and calibration
^^^^^^^^^^^^^^^^^^^^^^^^

``s2d_trim`` runs every one of the 64 trim codes as an operating point in mission mode and in cal,
finds each code's input-referred null, and then walks all codes in one transient. The figures
below are from its run at all five corners on the cells of commit fc7f478.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Codes that failed (operating point or transient)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Step, mean (min to max) (mV)
     - 2.93 (2.93 to 2.94)
     - 3.34 (3.30 to 3.35)
     - 3.20 (3.15 to 3.23)
     - 2.64 (2.63 to 2.65)
     - 2.52 (2.52 to 2.52)
   * - Steps of the wrong sign
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Range (mV)
     - -94 to +91
     - -107 to +103
     - -102 to +99
     - -84 to +82
     - -81 to +78
   * - Cal offset error, worst code (mV)
     - 0.8
     - 1.2
     - 1.3
     - 0.04
     - 1.1

At ff_cold the trim reaches +78.0 mV, 2.0 mV short of the ±80 mV that 64 steps of 2.5 mV give,
because the step follows the resistor spread. The S2D's current with en low is 44 µA at ss_hot,
the leakage of its mirrors while its source nodes are parked at vdd.

Latch, RC tap and start-up
^^^^^^^^^^^^^^^^^^^^^^^^^^

``cml_latch`` drives a real ``cml_latch`` from a real ``rx_slicer`` with ±10 mV at its input,
clocked by complementary 6 GHz CMOS clocks, loaded by a real ``rx_c2c`` and two ``rx_rctap`` data
pairs. The RC tap's τ rows come from ``rctap_step`` at the five corners, run through
``vetra.blockbench`` on the pole capacitors of commit 354b3f9, which took 2 to 3 % off each range's
code 0 so that code 0 stays inside the plan's reach where the passives cross the process (see
Crossed corners). ``power_up`` ramps the supplies and the 20 µA reference over 1 ns from zero (no operating
point) and runs the bias, the clock receiver, the clock buffer at code 32 and the three dividers,
whose reset is released at 3.3 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Target
   * - Latch tail, transparent and hold (µA)
     - 397, 397
     - 347, 350
     - 355, 356
     - 450, 451
     - 427, 428
     - within 10 %
   * - Latch swing, transparent and hold (mV)
     - 308, 307
     - 303, 298
     - 319, 318
     - 287, 282
     - 284, 283
     - 300 ±15 %
   * - Latch clock to output after the slicer (ps)
     - 13.0
     - 15.3
     - 12.5
     - 13.9
     - 11.2
     -
   * - RC tap output swing (mV)
     - ±31
     - ±35
     - ±33
     - ±30
     - ±28
     -
   * - RC tap τ, fast range, codes 0 to 15 (ps)
     - 59 to 299
     - 72 to 393
     - 73 to 392
     - 45 to 219
     - 45 to 219
     -
   * - RC tap τ, slow range, codes 0 to 15 (ps)
     - 245 to 1977
     - 320 to 2616
     - 321 to 2614
     - 182 to 1430
     - 182 to 1430
     -
   * - Bias at 90 % after the ramp starts (ns)
     - 0.86
     - 0.83
     - 0.90
     - 0.79
     - 0.90
     -
   * - Receive clock runs from (ns)
     - 1.11
     - 1.11
     - 1.15
     - 1.00
     - 1.06
     - before the divider reset
   * - Divider edges wrong after reset
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0

The slicer's figures moved little with the wider latch: clock to output for 10 mV is 17.4, 21.9,
15.1, 22.8 and 15.0 ps at the five corners (at most 22 ps at tt and 30 ps at ss_cold), and its
memory of the held bit is within -3.5 to +1.5 mV. These figures are from the slicer benches' runs
during the latch revision, not from the ``make blocks`` run above. A positive trim code lowers the
threshold, as the logic's walk and the model take it, and a positive level code raises it. In
``slicer_dac`` runs at tt and ff_cold on commit bda03a0, trim codes +16 and -16 move the sampled
threshold to -39.2 and +39.9 mV at tt and to -33.4 and +34.0 mV at ff_cold, and level codes +63
and -64 to +148.3 and -151.1 mV at tt and +128.2 and -129.4 mV at ff_cold. The trim DAC's sign bit and
bit 4 are now three segments of 16 units, and the logic walks the whole code. In ``slicer_dac``
runs at all five corners on commit 4949c67, codes +31 and -32 move the sampled threshold to -75.2
and +78.7 mV at tt, -76.4 and +80.0 mV at ss_hot, -74.5 and +77.7 mV at ss_cold, -74.7 and
+78.7 mV at ff_hot and -64.4 and +67.4 mV at ff_cold, with codes ±16 and the level where they were.

Data slicer
^^^^^^^^^^^

The even and odd data slicers are ``rx_dslicer``, and only the error slicer keeps ``rx_slicer``
with its level DAC. The data slicer has one 0.5 mA tail, an undegenerated 64-fin input pair, the
regenerative pair and 600 Ω loads, so its track gain at DC is about 2.2 at tt. Its trim is sign and
magnitude, in the summer's offset DAC's code, with binary resistors (40 kΩ down to 2.5 kΩ) from
the outputs to vss. Each resistor has its own switch on clkb right below it, so the trim stops
in hold, and its current is set by the output level and not by the input common mode. No trim
current flows at code 0, and the resistors carry no threshold mismatch.

The calibration runs with the summers' tails off, so the slicers' inputs sit at vdd, while in
mission they sit 0.15 to 0.18 V lower. ``dslicer_dac`` now measures the trim at both, with the
inputs at vdd and at vdd − 0.18 V. On the previous cell, whose trim returned into the input
pair's source, it gave about ±24 mV static at codes +31 and −32 at tt in calibration against ±93 mV in
mission, and this one's static trim at tt is ±91 mV against ±78 mV. ``slicer_clk2q`` and ``dslicer_dac`` were run at all five corners on commit 906fdbf
through ``vetra.spice``, outside ``make blocks``. Thresholds are at codes +31 and −32, and the
sampled step is the mean over codes −16 to +16.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Clock to output, 10 mV (ps)
     - 13.6
     - 17.9
     - 12.1
     - 16.8
     - 11.1
   * - Swing, even and odd (mV)
     - 312, 312
     - 315, 315
     - 326, 326
     - 286, 286
     - 293, 293
   * - Smallest input resolved (mV)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Clock-bar charge as capacitance (fF)
     - 6.97
     - 6.60
     - 6.49
     - 7.53
     - 7.36
   * - Static threshold, mission (mV)
     - -76.7, +79.0
     - -77.3, +79.3
     - -64.1, +65.9
     - -95.9, +99.1
     - -80.2, +83.1
   * - Static threshold, calibration (mV)
     - -89.3, +92.8
     - -95.8, +98.9
     - -66.9, +69.0
     - -133.4, +139.3
     - -87.0, +90.8
   * - Sampled threshold, mission (mV)
     - -86.7, +91.0
     - -79.0, +82.2
     - -68.3, +71.3
     - -114.2, +121.0
     - -112.6, +127.9
   * - Sampled threshold, calibration (mV)
     - -152.6, +162.4
     - -122.4, +127.7
     - -87.6, +91.5
     - -264.1, +282.8
     - -203.8, +225.4
   * - Static step, mission and calibration (mV)
     - 2.47, 2.89
     - 2.49, 3.09
     - 2.06, 2.16
     - 3.09, 4.33
     - 2.59, 2.82
   * - Sampled step, mission and calibration (mV)
     - 2.80, 3.40
     - 2.70, 3.47
     - 2.25, 2.41
     - 3.56, 5.88
     - 2.91, 3.17
   * - Static steps over all 64 codes, mission (LSB)
     - 0.94 to 1.15
     - 0.88 to 1.18
     - 0.90 to 1.17
     - 0.96 to 1.12
     - 0.96 to 1.09

No static step falls at either common mode at any corner, and every clock-to-output decision was
right. Codes ±16 give ±41.6 mV static and -44.4 and +45.1 mV sampled in mission at tt, and ±43.8 mV
static and -54.9 and +53.9 mV sampled in calibration. Up to code ±16, where the trims of the
offset run below land, the static trim in calibration is within 6 % of the mission one at tt.
Beyond that the two part, because the trim current lowers the outputs' common mode by up to
90 mV, and with the inputs at vdd the input pair then leaves saturation. The slicer's gain at
the threshold falls, most at ff_hot, so both thresholds grow there, the sampled one most. In
mission the sampled trim is 1.07 to 1.15 times the static one at tt, against about 1.12 to 1.4
times on the previous cell. The trim switches
add about 1.2 fF to the clkb pin at tt (5.73 fF before), and clock to output at tt moved from
13.2 to 13.6 ps.

The offset bench ran on the first 10 seeds (``--seeds 10 --workers 1``) at tt on commit 906fdbf,
508 CPU s in all. Seven seeds calibrated, and seeds 3, 4 and 8 ended in ``cal_timeout``, none
on a data slicer. Seed 3 had the odd summer at code +31 for an own offset of -63.3 mV, and
seeds 4 and 8 had the error slicer at +31 and -32 for own offsets of +112.1 and -146.7 mV. Over
the 10 seeds the own offsets are 13.4 mV rms with a worst of -28.1 mV on the data slicers,
63.1 mV rms and -146.7 mV on the error slicer, 26.4 mV rms and -63.3 mV on the summers, and
12.5 mV rms and +24.1 mV on the S2D. Over the calibrated seeds the worst trimmed offset is
-5.6 mV on the even path, -11.4 mV on the odd path and -29.9 mV on the error path (seed 9), and
over all ten it is -21.8, -50.2 and -59.9 mV. The largest DAC steps are 2.01 LSB on an odd data
slicer's trim (seed 5), 2.91 LSB on a summer's offset DAC and 2.71 LSB on the S2D's trim. The
even data slicer's trim of seed 10 came out at 7.39 LSB with a sum error of 51.6 LSB, because its
DC nulls at codes -32 and +31 were +533 and -639 mV against about ±90 mV on the other seeds.
The bench estimates a null linearly from the slicer's output, and near the ends of the code the
slicer's gain with the inputs at vdd is small. Whether those two nulls are the cell's or the
estimate's was not looked into. The error path's trimmed offset was not looked into either. The
full 30-seed run was not made on this version.

Transmitter and demux
^^^^^^^^^^^^^^^^^^^^^

These cells did not change in this version, and their benches were not run again; the figures are
from the previous version's block runs, which used the same 20 µA bench reference. The divider's
only change, a reset keeper, left ``tx_clkdiv2``'s figures identical at all five corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Bench
   * - ``tx_driver``
     - tail current
     - 6.02 mA ss_cold, 6.49 mA tt, 7.32 mA ff_hot
     - tx_slice
   * - ``tx_driver``
     - pad edges 10-90 %, worst
     - 13.1 ps ss_cold, 14.6 ps ss_hot
     - tx_slice
   * - ``tx_mux2hr``
     - duty error
     - -0.1 ps at every corner run
     - tx_slice
   * - ``clkdiv2``
     - clock to output
     - 11 to 16 ps over the corners; divides 10 GHz at ss_cold
     - tx_clkdiv2
   * - ``rx_demux``
     - clock to output
     - 9.4 to 19.1 ps over the corners
     - demux_3g

Run time
--------

Every CPU figure counts ngspice's own time (the bench's child processes, each reaped with its own
rusage) with the Python around it. Each of the ``model`` and ``lane`` benches makes its own block
runs at its corner, three at a time, in its own run folder (two wake runs among them). The RTL's two
trainings then cost 37 to 100 CPU s, and the rest of the model stage 66 to 99 s. The lane deck runs
single-threaded with the sparse solver and a 1 ps largest step over 190.9 bit times, with gmin
stepping skipped and a relative tolerance of 2e-3. Below 0 °C every start takes node sets reached in
steps from the typical corner. In the CI run of commit 0a10b73, with eight benches at a time sharing
eight cores:

.. list-table::
   :header-rows: 1

   * - CPU time
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Block runs, ``model`` bench
     - 1846 s
     - 1948 s
     - 1954 s
     - 1747 s
     - 1839 s
   * - Training, ``model`` bench
     - 45 s
     - 98 s
     - 53 s
     - 52 s
     - 37 s
   * - ``model`` bench in all
     - 1986 s
     - 2146 s
     - 2093 s
     - 1886 s
     - 1942 s
   * - Block runs, ``lane`` bench
     - 1842 s
     - 1956 s
     - 1953 s
     - 1818 s
     - 1973 s
   * - Training, ``lane`` bench
     - 41 s
     - 100 s
     - 50 s
     - 55 s
     - 45 s
   * - Lane deck
     - 1462 s
     - 1346 s
     - 1416 s
     - 1445 s
     - 1564 s
   * - Lane deck, a simulated bit
     - 7.66 s
     - 7.05 s
     - 7.42 s
     - 7.57 s
     - 8.19 s
   * - ``lane`` bench in all
     - 3446 s
     - 3499 s
     - 3507 s
     - 3417 s
     - 3672 s

The CPU seconds of one run grow with the machine's load: the same tt block runs cost 1146 CPU s with
two benches on the machine and 1253 s in the CI run of 8421c2f. In this CI run every ngspice run
cost more than the same deck in that of 8421c2f (a front-end run 575 to 615 s against 390 to 450 s,
and the lane deck 41 to 50 % more at each corner), although no circuit changed. No other simulation ran
beside the CI's block runs, and the same front-end runs made outside CI on this machine earlier that
day (five corners at once) also cost 585 to 613 s, so the machine was slower than in that run. In
the last 25 minutes of the run, while the lane decks ran, a mismatch run of three processes shared
the machine as well. One training costs 14 to 55 CPU s, within the plan's 2 minutes. The README gives the whole CI run's CPU
minutes against the plan's budget.

Clock phase skew
----------------

The ``skew`` bench measures how far the two latch clock phases sit from half a period apart when
the forwarded clock's legs arrive 6 ps apart. The deck holds the real clock lane. A 6 GHz clock from
outside the IP (two legs through 50 Ω, 15 ps edges) drives ``tx_driver``, whose pads feed the
25 mm clock pair model (``stripline2``). The late leg then has 6 ps more trace, modelled as a
lossless 50 Ω LC ladder of four sections, about 0.9 mm of the package line. Next come ``rx_ckrcv``,
loaded by the other 15 slices' clock buffer inputs (14 fF a leg, as in the lane deck), and
``rx_clkbuf`` at the middle phase code. The buffer's outputs carry the slice's real clock loads: the
three slicers, the three slave latches and both RC taps, connected as in ``rx_slice``, plus 27 times
``wire_cap`` (about 4 fF) of route on each phase. The three-divider chain runs on ``cku``/``cku_b``.
One ``bias`` cell from a 20 µA reference feeds every tail. The summer outputs are held at
vdd − 0.15 V, 20 mV apart, through the summer's 625 Ω load, so the slicers' decisions are static.

The bench makes three runs: the padn leg late by 6 ps, the padp leg late by 6 ps, and no leg skew
for reference. The phase error is taken from the rising edges at vdd/2. Every interval from a clk0
rise to the next clk180 rise, and from a clk180 rise to the next clk0 rise, is compared with half
of its local period, so a 6 ps longer clk0-to-clk180 interval is a 3 ps error.
``phase_skew_ps`` is the largest error of both skewed runs over the window from 1.4 ns to the
run's end at 2.3 ns. A run fails unless its phase error moves by less than 0.3 ps over that window
(it moved by 0.01 to 0.19 ps, the most at ss_hot),
and unless the leg skew measured at the receiver pads lies within 0.3 ps of the one it was given.
The receiver's self-biased inverters settle with a time constant of 0.6 ns. To keep that settling
short, both TX legs start at mid-supply and the first clock pulse lasts a quarter period. The
duty error (high time less half the period), the 20-80 % edges and the same phase measure on the
receiver's ``ck``/``ckb`` are printed beside it. The step is 1 ps. A 0.5 ps step moved the tt
phase error by 0.1 ps.

The row is met at every corner with a wide margin. The worst run is at ss_hot with the padn leg
late, where most of the error is already on the receiver's outputs.

=========  ========  =========  =========  ========  =========  =========  ========  ======  =======
corner     phase     padn late  padp late  no skew   duty       edges      ckrcv     legs    CPU
           skew ps   ps         ps         ps        error ps   rise/fall  skew ps   ps      s
=========  ========  =========  =========  ========  =========  =========  ========  ======  =======
tt         0.56      0.22       0.56       0.21      0.74       15.7/9.9   0.43      ±6.17   173
ss_hot     0.95      0.95       0.58       0.27      2.94       22.2/14.6  0.87      ±6.09   177
ss_cold    0.57      0.42       0.57       0.14      1.42       17.6/11.3  0.58      ±6.11   187
ff_hot     0.58      0.20       0.58       0.21      0.66       14.1/9.0   0.43      ±6.22   187
ff_cold    0.37      0.08       0.37       0.23      0.51       11.4/6.9   0.18      ±6.23   203
=========  ========  =========  =========  ========  =========  =========  ========  ======  =======

Runs: ``signoff sim signoff/vetra.toml skew --corner C``, working tree of 2026-12-21 at 77d1aed,
rx_clkbuf with six code bits at code 32. The duty error and the receiver skew are the worst of the
two skewed runs. The edges are the slowest of clk0 and clk180 over all three runs. "legs" is the
leg skew measured at the receiver pads in the two skewed runs. The CPU figure is
``bench_cpu_s``, taken while eight cores were fully loaded. The same bench on a lighter load cost
135 to 151 CPU s at tt, ss_hot, ss_cold and ff_hot (earlier runs of the same deck).

Phase across temperature
------------------------

The RX clock path has about 100 ps of CMOS that the data path lacks, so a lane trained at one
temperature samples elsewhere in its eye when the die heats or cools, unless the logic follows.
``make drift`` (``python3 -m vetra.drift``) measures this on the model at both slow and both fast
corners. The RTL trains on the model of the first corner of each pair. Held, every code it holds
then runs on the model of the second corner, and the phase code goes through that corner's clock
run, so the sampling edge moves by the clock path's drift. Tracked, the RTL keeps running with its
tracking loop on while the whole model moves from the first corner to the second in 64 steps over
8192 word clocks, and then stays at the second for 8192 more. The loop's last phase code is
judged there. In both cases each decision keeps the bit it decided in training. Errors are counted
on the stream model over 1 040 384 PRBS7 bits after 1016 settling bits, without and with 1 mV rms
at the pad and 1 ps rms jitter. The timing margin is the model bench's bathtub at 1e-12 (PRBS15,
2^15 bits) around the held or tracked phase. The table comes from ``python3 -m vetra.drift`` on the
working tree of 2026-12-21 at commit 7d0c43b, with the corner files of
``logic/corners/`` (model).

.. list-table::
   :header-rows: 1

   * - Trained at, run at
     - Edge moves
     - Timing margin held
     - Timing margin tracked
     - Tracked phase from the second corner's own
     - Timing margin, own training
   * - ss_hot, ss_cold
     - -30.0 ps
     - 0.139 UI
     - 0.109 UI (code at the range's top)
     - +10.4 ps
     - 0.240 UI
   * - ss_cold, ss_hot
     - +25.7 ps
     - closed (-20.7 mV)
     - 0.291 UI
     - -22.8 ps
     - 0.213 UI
   * - ff_hot, ff_cold
     - -16.9 ps
     - closed (-89.4 mV, 441 981 errors without noise)
     - 0.143 UI
     - -36.1 ps
     - 0.167 UI
   * - ff_cold, ff_hot
     - +13.7 ps
     - 0.020 UI
     - 0.048 UI (code at the range's bottom)
     - +54.9 ps
     - 0.096 UI

A held phase meets the specification's 0.1 UI at one pair of four, a tracked one at three. While
the model moved, the tracking runs made no wrong decision and every word equalled the TX's. Apart
from ff_hot to ff_cold held, no decision was wrong in 1 040 384 bits with or without noise. The
tracked phase does not land exactly on the second corner's own training. h1 stays fixed in
mission, so the front end's gain change (60 % between ss_hot and ss_cold) leaves a residual h1
that the loop reads as a phase error. Cooling moves it late and warming moves it early. At
ss_hot to ss_cold this makes the tracked margin smaller than the held one, and the loop ends at
the top of PHASE_RANGE. At ff_cold to ff_hot the loop ends at the bottom of the 6-bit cell's
range, which is the open ``block.clock_trim_ff``. The ff_hot training itself leaves only 0.096 UI
(see Training logic).

Crossed corners
---------------

The locked corners tie the passives and the supply to the process. ``make crossed``
(``python3 -m vetra.crossed``) runs each block's shortest block bench once at seven crossings that
the specification's ranges allow: slow transistors cold with fast passives (ss, 0.665 V, -40 °C,
0.85), fast transistors hot at the low supply (ff, 0.665 V, 125 °C, 0.85), slow transistors at the
high supply at both ends of temperature (ss, 0.735 V, 1.15), slow transistors hot with fast
passives (ss, 0.665 V, 125 °C, 0.85) and fast transistors with slow passives at both ends (ff,
0.735 V, 1.15). Each deck judges the targets of the plan's budget column and the design review.
The run below is three ``python3 -m vetra.crossed`` runs side by side, one for each group of
crossings, on the cells of commit 02039eb (91 ngspice runs, 3176 CPU s). A run on the cells of
f0b0bdf, before the data slicer cell and the RC tap's new pole capacitors, gave the same misses
apart from the RC tap's, which were mended (below).

.. list-table::
   :header-rows: 1

   * - Block (deck)
     - Result at the crossings
   * - bias, clkdiv2, tx_mux2, tx_mux2hr, tx_driver, rx_ckrcv, rx_rctap, rx_c2c, rx_demux
     - every target met at all seven
   * - rx_dslicer (slicer_clk2q), cml_latch (cml_latch)
     - the swing leaves 0.3 V within 15 % at five crossings (176 to 247 mV with fast passives on
       slow transistors, 346 to 375 mV with slow passives or the high supply), because the tails
       mirror a fixed reference while the loads follow the resistors; the data slicer's
       clock-to-output at 10 mV is 10.5 to 23.6 ps (ss_hot with fast passives the slowest), and no
       decision was wrong
   * - rx_slicer (slicer_dac, reported)
     - the error slicer's level reaches only ±102 to ±108 mV with fast passives on slow transistors
       and ±133 mV at ff_hot at 0.665 V, against ±150 mV; its trim reaches at least ±52 mV
   * - rx_s2d (rx_front_s2d)
     - the trim reaches -76.5 and +74.1 mV with fast passives at ss_cold against -80 and +77.5 mV;
       the gain is 1.106 at ss_hot with fast passives and 1.683 at ff_cold with slow passives,
       against 1.14 to 1.68
   * - rx_summer (summer_dc)
     - the RC pairs deviate by 5.1 and 6.1 % at gain code 4 (ss at 0.735 V cold, ff cold with slow
       passives) against 5 %; at ff_hot with slow passives the S2D's output reaches only 1.06
       times its largest when the pad is driven to twice its swing, and the bench stops on its
       range check of 1.2 times; the even data slicer's tail headroom was not read in this run,
       because the bench still looked for the old slicer's node, and ``summer_dc`` alone at the
       seven crossings on commit 3626e06 gives at least 35 mV above saturation (ss_hot with
       fast passives), with the same misses
   * - rx_clkbuf (clkbuf_trim)
     - the 6-bit trim is short of one UI plus 8 codes at the three fast crossings, as at the locked
       fast corners

Two misses of the earlier run were mended. The slow RC range's code 0 lay at 332 ps with slow
passives at both fast corners, against 330, and the fast range's at 79.1 ps against 79.2, so the
fixed pole capacitors lost 2 to 3 % (see Design failures). Two rows of the sign-off configuration
now run ``rctap_step`` at ff_hot and ff_cold with the passives turned to 1.15 (``python3 -m
vetra.crossed --bench rctap_step --passives crossed``), where code 0 gives 324 and 77 ps. The phase
trim deck failed its operating point at ff_cold with slow passives, and its shunt went from 1 GOhm
to 100 MOhm.

Every other miss stands in the pending list under ``crossed.``. The swings are the largest of
them. A bias whose current follows vdd over a resistor would hold them, but it would take up to
17 % of every tail's current away at the locked slow corners, so every CML stage would need its
checks again there, and it was not tried. No lane ran at a crossing, and the S2D's sweep and
calibration, the summer's tap DACs and the power-up were not run there.

What was not run
----------------

No wire-load study (doubled ``wire_cap``) was run for this version, and the mismatch run is in its
own section above. The transistor lane with the RC taps off was not run on this version: its
figures are from the previous versions named with them, and so are the longer slow lanes, the
post-cursor plot and the transistor eye plot. Of the block benches of ``make blocks``, only
``slicer_dac`` was run again (at tt and ff_cold), after the slicer's trim changed sense; at code 0,
where every other bench holds the trim, the cell draws the same currents on both sides as before.
No CI run was timed on 2 cores. The logic is built and its bench runs in CI. The skew bench is
built and in the sign-off configuration, and the offset bench is built but not yet in it. Only the
idle bench and the flow are not built. Every such row stands in the pending list that CI prints.
