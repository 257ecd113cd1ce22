Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The lane was first closed
on behavioural stand-ins of every leaf block (``cells/behavioural/``), with the same ports, and the
blocks were then swapped for transistors one group at a time. The order of the swaps is kept below.

Lane bring-up on behavioural blocks
-----------------------------------

Code bits tied to a node named ``vdd`` read as zero
   The phase trim of the behavioural clock buffer stayed at code 0 in the lane, although the deck
   tied its code bits high. The nets were named ``vdd``, like the corner parameter ``vdd``, and
   ngspice's parameter substitution turned ``v(vdd)`` inside the behavioural expressions into
   ``v(0.7)``, a node that does not exist. Code bits and enables are now tied to a net called
   ``tiehi``.

RC tap gains fitted to zero
   The first model fit clipped both RC gains to zero, because the block run records the summer's
   response to a decision of 1, which falls, while the fit expected the amount the tap takes off.
   The model now turns the sign of the recorded response, and a test with a synthetic channel
   checks that a known tail gives back its gain code.

Demux words read in the wrong order
   The first compare found no alignment at all through the demux. A 1:2 stage takes ``q1`` half a
   clock before ``q0`` and shows both together, so within a word the bits leave the TX from the
   highest output index down, odd before even. The compare reads the outputs in that order.

Phase trim wrapped past a clock period
   The code-63 edges of a stand-in trim came more than one clock period after the code-0 edges, so
   the slope taken from the last edges of each code was wrong by a period. The transistor trim
   spans less than a period, and the model takes the span modulo the clock period.

Floating state nodes stopped the operating point
   The behavioural latches hold state on capacitors with no DC path, so the operating point was
   singular. Runs that use stand-ins add ``rshunt`` of 1 GΩ; transistor runs do not need it.

Stand-in bias stole the mirror current
   With the first transistor block in the lane (``tx_driver``), the driver's tail came out near
   2.5 mA. The behavioural bias loaded each output with 20 kOhm to ground, which took most of the
   20 uA from the block's diode. The stand-in's load is now 10 MOhm.

Order of the swaps
   Each step ran the typical-corner lane with the serial stream fed straight into the driver until
   the transmit slice was swapped in.

   #. ``tx_driver``: 0 errors, eye 152 mV (after the stand-in bias was mended).
   #. ``rx_term`` and ``bias``: 0 errors, eye 153 mV.
   #. ``rx_ckrcv``, ``rx_demux``, ``rx_c2c`` and ``clkdiv2``: 0 errors, eye 153 mV.
   #. ``rx_s2d``, ``rx_summer``, ``rx_rctap``, ``rx_slicer`` and ``cml_latch``: the operating point
      failed (next entry).
   #. The transmit slice (``tx_mux2``, ``tx_mux2hr`` and the dividers) and ``rx_clkbuf``, which
      completed the transistor netlist of the lane. That lane stopped at 1.04 ns until the solver
      was changed (see "The lane stopped at a clock corner").

Operating point of the mixed lane
   With the summers, slicers and RC taps as transistors but some stand-ins left, the operating point
   failed, and later the first time step failed on the bias reference nodes and on the dividers'
   reset nodes. The behavioural expressions switch hard at their thresholds, and the weak-inversion
   bias mirrors leave nodes with almost no conductance. Every lane and block deck now sets
   ``rshunt`` of 1 GOhm, as the transmit benches already did, and a start that fails is tried
   again with neighbouring shunt values. A 100 fF capacitor on the reference pins did not help and
   was taken out again, and a current reference with 100 kOhm of output resistance replaced the
   ideal one. The complete lane still stopped early, for another reason ("The lane stopped at a
   clock corner").

Lane run time
   The first complete transistor lane advanced about 0.5 ns of simulated time a minute with the
   default sparse solver. In a 1.2 ns trial on the same loaded machine, KLU reached the end in
   under 2.5 minutes where the sparse solver took about 5, so the lane and block decks were moved
   to KLU. That trial was too short to show what KLU does at the lane's source corners (see
   "The lane stopped at a clock corner" below), and the decks are back on the sparse solver.

Transmitter
-----------

Divider operating point at the cold corners
   The first divider (clocked inverters, reset by forcing nodes) gave NaN in its ss_cold operating
   point whenever ``rst`` was high. These OSDI models have no voltage limiting, so Newton steps at
   the cold corners were knife-edge. The divider now uses transmission-gate latches, with the reset
   through single devices and a NAND on the next-state input.

Chained dividers with a stopped clock
   Two chained dividers with a static clock and ``rst`` low failed the operating point at four
   corners, because the symmetric keepers gave the solver no clear start. The keepers are now
   skewed toward the reset state (two fins against one), and the operating point converges at all
   five corners in all eight input states.

Enable switch in series with ``ib``
   A series enable switch on ``ib`` dropped 79 mV, because it worked as a source follower at a
   gate-source voltage of about 0.36 V, and the mirror then gave only 19 uA. The replica device now
   takes ``en`` on its gate, and a pull-down holds the mirror gate low when the driver is off.

Bench deck and level with one name
   The transmit slice bench included itself and ngspice crashed, because the deck and the level
   netlist share the name ``tx_slice.sp``. The level is copied into the run folder under another
   name.

Edges measured on the wrong crossing
   Pad edge measurements came out negative or near 190 ps, because counting crossings paired
   different edges, and a short charge-sharing dip on a net feeding a retiming latch was taken for
   an edge. Each edge is now timed from 15 ps before its own 50 % crossing.

Package channel
---------------

Skin effect alone left too little tail
   A resistance rising like the square root of frequency all the way to 6 GHz met 7.25 dB of loss
   with only 12 to 17 % of tail, because the loss sat near Nyquist and spread into post-cursor 1 and
   the pre-cursor. The trace resistance now levels above 0.64 GHz, so below about 1.5 GHz the thin
   trace behaves as an RC line and leaves the slow tail (37.7 %).

Skin branches overshot the levelled resistance
   Fitting the skin branches at their corners overshot the levelled R by 11 % above 1 GHz and added
   0.6 dB at 6 GHz. The last fit point is now matched to the high-frequency level, which leaves the
   error between -4 and +1 %.

Dielectric fit gave a negative branch
   A least-squares fit of the dielectric branches over a wide band gave a negative element. The
   branches now match G exactly at 1, 5 and 25 GHz.

Uniform 1 mm sections read the cursor low
   Twenty-five uniform sections read the cursor 2.5 % low and S21 0.25 dB low at 12 GHz. The ladder
   now uses 0.5 mm LC sections with the loss lumped every 2.5 mm, which also cuts the element count.

Incomplete coupling set
   ngspice warned of incomplete K sets in the three-line ladder. The coupling between the two outer
   lines (k squared) was added, which is also the physically consistent value.

Summer and RC taps
------------------

RC tap tail starved
   A 2-fin enable switch between ``ib`` and the mirror diode lifted the ``ib`` pin to 0.56 V and
   gave 39 uA instead of 50. The switch is now 16 fins and the pin sits at 0.31 V.

RC tap pulse looked short
   Capacitor switches with about 40 ps of on-resistance times capacitance gave a 3 mV step at every
   turn of the drive, so the 1-UI pulse measured 47 ps wide. The switches are sized per range for
   about 10 ps, and the pulse measures 78 ps.

Open capacitors pulled back in at the hot corners
   An open bottom plate followed its output below ground and the off switch conducted in reverse.
   At ff_hot the slow tap at code 0 was no longer exponential (shape 0.76, τ 234 ps against 186).
   Pull-up resistors on the open plates, scaled to the switch leakage, hold them.

Operating point of the RC tap at ss_cold
   The floating plates had no DC path. The same pull-ups fixed it.

Summer common mode too low
   Plain resistor loads put the common mode 0.2 to 0.27 V below vdd. A PMOS bleed of about 42 uA a
   side holds it 129 mV below vdd at mid codes.

h1 full scale short
   On the bled load, the h1 tap reached only about 74 mV at full code. A bias line of its own at
   2.13 uA a fin gives 80 to 87 mV.

Summer bench artefacts
   The quasi-static DAC sweep sampled before the 2 kOhm source settled, so two identical RC pairs
   read 8 % apart; edges now sit at slot boundaries with 50 ps slots. A mid-level rest state
   recharged open tap tails and showed 1.7 mV of h1 at code 0; the rest state is now the upper
   level. The offset sweep now waits 300 ps a code.

Slicers, latches and demux
--------------------------

Trim injected through the clock switches
   The offset DAC injected into the outputs through switches that turned off about 1 ps before the
   track switches, so trim +16 read 39 mV static but the slicer still decided 1 at 30 mV. The DAC
   now steers current between split tails and flows through the same track switches.

Level DAC out of headroom
   In that first DAC the level reached only 130 mV at code 63, because the sources lost saturation
   under two switches in series. The structure went with the previous fix.

Offset that remembered the last code
   Tail DACs with their gates driven from the bias line showed 10 to 20 mV of history-dependent
   offset at code 0, because the gate nodes were kicked through the gate-drain capacitance and
   recovered slowly. Every source gate now sits on the decoupled bias line, and bits are steered by
   switches at the drains.

Split-tail threshold sampled low
   The split-tail DAC sampled 35 to 50 % below its static threshold, because the current left in
   the degeneration resistor kept flowing while the input pair died out. 16 fF across the resistor
   brings the sampled threshold within 4 to 9 % of the static one. Switching the tails at their foot
   instead gave memory and 15 to 20 % compression and was reverted.

Slicer stuck on the previous decision
   Inputs up to ±5 mV were read as the previous decision, because the slave latch's input pair fed
   the held bit back into the slicer through its gate-drain capacitance as it opened. 0.18 fF
   neutralisation capacitors take it out (memory now at most ±1.24 mV).

Latch swing and slicer speed at ss_hot
   The latch swing was 0.232 V and the slicer's clock-to-output 32 ps at ss_hot, because the
   cross-coupled pairs were too weak for their loads. 48-fin and 64-fin pairs give 0.33 V and
   21.7 ps.

Threshold sweeps at ss_cold
   Static threshold sweeps did not converge at ss_cold because the steering nodes floated. The DAC
   bench alone uses ``rshunt`` of 100 GOhm.

Slicer trim walk stopped at the sign bit
   With 10 mV on every transistor the slicers' own offsets have a sigma of 45 to 49 mV at tt, and
   the logic walked each trim only from -16 to +16 (about ±40 mV), so 22 of the offset bench's 30
   seeds ended in ``cal_timeout``. Even calibrated seeds kept up to 40 mV, because the DAC's step
   from -1 to 0 swapped the 32-unit sign source for the 31 units of the other bits, each one
   undegenerated source, and was off by up to 24 LSB right where every walk starts. The walks now
   span the whole code (-32 to +31, about ±78 mV at tt and ±64 mV at ff_cold), and three 16-unit
   segments replace the sign bit and bit 4. In the rerun at tt 20 of 30 seeds calibrate, with at
   most 18.3 mV left. The rest is in the pending list: most of the slicer's offset comes from its
   regenerative pair (10 mV there moves the decision by 27.7 mV) and from the level DAC's sources,
   which the DAC's headroom (0.105 V at ss_cold) leaves no room to degenerate.

Clock buffer and phase trim
---------------------------

Transmission-gate trim switches engaged late
   At 0.7 V a transmission gate at mid-rail has about 0.1 V of overdrive, so the trim capacitors
   engaged only on slow edges and the trim was not linear. NMOS switches between each capacitor's
   bottom plate and ground replaced them.

Code-dependent steps
   With one fin a switch for 1 to 4 fF (on-resistance times capacitance about 7 ps), a capacitor's
   weight depended on the edge speed. The switches now have 10 fins a femtofarad.

Concave trim on four stages
   Four heavily loaded stages did not settle within half a period at 6 GHz, which made the trim
   15 % concave. Six stages of about 15 ps each keep it linear.

Carry steps of 1.27 to 1.70 ps
   A capacitor's weight changed with the stage it sat on, and the low and high bits sat on different
   stages. Each bit now has one capacitor on every stage of both legs (steps 1.395 to 1.490 ps at tt).

Duty error from the gate
   The stacked devices of the gate's NAND and NOR were as wide as the single ones, which gave 4 ps of
   duty error. The stacks are now 1.6 times wider.

Leg skew leaking into phase skew
   P and N imbalance in the first cross-coupled merge turned 6 ps of leg skew into about 1 ps of
   phase skew. The input stage and its cross pair are now P:N 4:3.

No operating point at -40 °C
   Clocked-inverter latches and the stacks left nodes between two off devices. Transmission-gate
   latches, keepers on the stack nodes and a 1 GOhm pull-down fixed it, with ``rshunt`` in the
   benches.

Output stage sized for the wrong load
   The output stage was sized for an estimated 56 fins a phase, but the real slicers, latches and
   taps present about 500 fins (about 25 fF). That gave 2.8 ps of crossing skew and 51.4 % duty.
   The output inverters are now 26 and 28 fins with a 12-fin cross pair.

Delay paired with the wrong clock edge
   The gate starts closed, so counting ``clk0`` edges from time zero paired the wrong input edge at
   the slow corners. The bench pairs edges through the ungated ``cku``.

Trim range at the fast corners
   The trim shrinks to 0.57 of its typical span at ff_cold, where it reaches only 22.2 ps above
   code 32 against the 24 ps the design review asks for. This is not fixed yet. In the lane at ff
   the model found no code from 4 to 59 that reaches its sampling point, so the ff lanes do not run.

The lane stopped at a clock corner
----------------------------------

The first complete transistor lane at tt, run by the ``lane`` bench of ``signoff run``, found no
operating point with 1 GOhm of shunt on every node, started with 100 MOhm, and then stopped at
1.04 ns of simulated time with "timestep too small" on the RX bias reference node ``iref_rx``.
The bias cell was the first suspect, but the circuit was not the cause. Plain ``.op`` converged
with KLU, while the transient's own operating point failed on the same netlist, and a full nodeset
taken from the converged ``.op`` still failed with KLU and converged in one pass with the sparse
solver. Every stop sat on a corner of the 6 GHz TX clock source, and the node that ngspice named
moved from run to run while ``iref_rx`` stayed flat. The aggressors' PWL corners, 20 ps ramps
centred on the bit grid and rounded to four digits, fell about 0.6 ps from the clock source's
corners (18.75 ps ramps on the same grid), which forced steps of 63 fs and 6 fs, after which
Newton failed at every smaller step. We think KLU keeps the pivot order of its first
factorisation, but that is not proven.

The lane and block decks now use the sparse solver. The aggressor ramps are their 20 ps 10-90 %
edges drawn as 25 ps straight ramps, so their corners lie 3.1 ps from the clock's, PWL times are
written in picoseconds to three decimals, and every lane and block deck is checked before it runs
for two source corners closer than 2 ps (a test holds the check to known decks). The same tt lane
then ran to its end with 0 errors in 159 compared bits, and the ss_hot and ss_cold lanes ran too.
Each lane deck costs about 9 to 11 CPU s a simulated bit, against the 1 to 2 s first budgeted, so
the whole lane bench takes close to an hour a corner.

First compared word wrong at ss_hot
   With the lane running, ss_hot showed 2 errors in 164 compared bits, both in the first compared
   word (odd bits ``o2`` and ``o0``), while every summer-output decision after the preamble was
   right. The receive clocks start late there: ``clk0`` first runs at 3.1 ns and ``clk180`` at
   3.6 ns, against 0.7 ns at tt, so the first word compared after the 40-bit preamble held
   decisions made within 0.7 ns of the clocks' start, before the DFE's feedback and the demux
   pipeline held valid state. The compare now starts 32 UI after both slicer clocks run, or at the
   preamble's end if that is later, and the same waveforms then give 0 errors in 140 bits. The late
   clock start itself comes from the clock receiver's start-up and is not fixed yet.

Receiver front end
------------------

S2D gain collapse and spread
   With the trim DAC steering current into the loads, the gain fell to 1.25 to 1.8, because the
   PMOS bleed the DAC needed loaded the outputs, and gm/ID falling when hot spread it over the
   corners. The trim now steers current between the degenerated tails, and source degeneration
   holds the gain at 1.63 to 2.24.

S2D bandwidth halved
   The reference gate followed the source node through the vref switch's resistance, which halved
   the bandwidth to 16 to 18 GHz. 20 fF on the reference gate restores 30 GHz and more.

Leakage onto the shared vref
   The off cal switch leaked 20 nA a slice at ff_hot. A smaller switch leaks 10 nA; stacked
   switches cut it further but failed the operating point at ss_hot.

S2D trim steps under mismatch, open
   A binary DAC gave steps of +8.5 and -4.7 LSB with 10 mV a device. A 3-bit segmented top cut that
   but gave NaN operating points at -40 °C for about a third of the trim codes, and that revision is
   the one in the repository. A 2-bit segmented top with 70 mV of degeneration (steps -3.0 to
   +2.6 LSB) converges at every corner but was finished after the last CI run and is not in yet.

Bench artefacts
   The bias bench rang point to point with trapezoidal integration (gear fixed it), ``>`` and ``<``
   in the control language wrote stray files (``gt`` and ``lt`` compare), the S2D's off state did
   not converge as an operating point (it is measured by a transient after ``en`` falls), the
   clock receiver's duty was read before its 5 ns self-bias settled, and a bench titled with the
   word "error" was flagged by the runner.

Second lane: bias, linearity and start-up
-----------------------------------------

Reference current 32 % high
   Every bias of the first lane and of the model's block runs was 26.4 µA instead of 20 µA. The
   outside reference was a 23 µA sink with 100 kΩ beside it to vss, and the bias cell's diode stack
   carries the sink's current plus the resistor's (0.34 V across 100 kΩ). The shunt now returns to
   0.35 V, near the pin's own voltage, with 1 MΩ, so the pin draws 20 µA within 0.6 % over the
   corners, and a test runs the bias cell's operating point at tt against 20 µA within 2 %. A tt
   lane run with the old cells and only the reference and the solver options changed gave 0.72
   instead of 0.90 pJ/bit and an eye of 163 instead of 232 mV.

Summer main pair limited
   The main pair ran 150 µA a side with no degeneration on the same 625 Ω loads that set the output
   common mode, so ±100 mV from the S2D steered most of the tail, and h1 and the later post-cursors
   shrank against the cursor (3.9 % and 7.8 % at the summer output against 11.1 % and 23.2 % at the
   S2D). The pair now has split 300 µA tails with 340 Ω between the sources, and a PMOS bleed carries
   the DC that the loads cannot. The S2D's gain was lowered at the same time (below).

RC pairs compressed
   The RC tap's ±100 mV output drove summer pairs near weak inversion, which are linear over only a
   few thermal voltages, so the decay that the summer subtracts changed shape with amplitude. The
   tap's tail was cut to 15 µA (±30 mV), with its common-mode resistor raised to keep its output
   level, and the summer's RC DACs were raised to 5.2 µA a step so the full-code reach holds.

Summer output common mode followed the codes
   Every DAC current flowed into the loads against a fixed bleed, so the common mode fell to
   vdd - 0.19 V at full codes and the slicer's tail went into triode at ss_cold. An amplifier now
   compares the resistor-sensed output level with a reference made from vdd and drives the bleed
   gates. The sensed level is scaled to 0.8 so the bleed can turn fully off at ff_hot, and the hold
   capacitor went from 200 to 40 fF because the loop was slew-limited with the larger one.

DAC nodes held only by off devices
   The idle half of the summer's offset DAC, every cleared unit of the tap DACs, the slicer's trim
   and level DACs with en low, and the S2D's source and DAC nodes with en low sat on nodes held only
   by off devices, which made the cold operating point singular. Cleared units are now steered to
   vdd through matching switches, and minimum PMOS switches park the slicer's and the S2D's
   steering nodes at vdd while en is low. The summer's DACs therefore draw their full current at
   every code.

S2D operating point failed at -40 °C
   The 3-bit segmented trim decoder drove seven segments through stacked NAND, NOR and AOI gates,
   whose inner nodes float when both devices are off, and a third of the codes gave NaN operating
   points at -40 °C. It was not proven that the floating nodes were the cause. The decoder is now
   two-bit segmented (three equal segments), built from transmission-gate multiplexers and
   inverters with no stacks, and all 64 codes converge at all five corners in mission mode and in
   cal. From a zero start with gmin stepping off, codes -31 and -3 still fail at tt, so the trim
   bench keeps gmin stepping.

S2D gain too high for a linear summer
   The whole 640 µA tail was the trim DAC, which tied the source resistor to the trim step (10 µA
   across 250 Ω), so the gain sat at 1.5 to 2.5. The tail is now split into fixed 320 µA halves plus
   a 4 µA-a-unit DAC, which allows a 750 Ω source resistor at about the same step. The gain is 1.22
   to 1.62 over the corners.

S2D trim measured with a moving common mode
   The trim bench found each code's null by moving vref alone by up to 100 mV, which moved the
   pair's common mode with the code and bent the end steps (-89 and +114 mV at ss_hot on an
   intermediate revision). The null is now found with both gates moved symmetrically about the data
   centre.

Latch tail stepped within each bit
   ``cml_latch``'s 16-fin input pair needed far more gate voltage than its 48-fin regenerative pair
   at 400 µA, so in the transparent phase the common source sat lower and the short-channel tail
   lost current (289 against 383 µA at ss_hot, the swing stepping from 0.25 to 0.33 V). Both pairs
   are now 32 fins, so the tail sees the same drain voltage in both phases, with the tail at 84 fins
   and the loads at 780 Ω.

Latch neutralisation over-corrected
   The wider input pair's gate-drain capacitance (about 0.6 fF) coupled the latch's held bit back
   into the slicer while it was still resolving. Full cancellation over-corrects at the slow corners,
   because the device capacitance rises at the fast corners while cap_scale falls there. The
   capacitors are 0.4 fF, which keeps the slicer's memory of the held bit within -3.5 to +1.5 mV
   (it was within ±1.2 mV before the pair was widened).

Latch off state
   After the pairs were widened, the latch chain bench's final operating point with en low stopped
   with "timestep too small", because the latch's tail and both common-source nodes floated. Minimum
   PMOS switches park them at vdd while en is low.

Aggressors were copies of the victim
   Every PRBS7 seed gives the same sequence shifted. The aggressor seeds of the first lane put them 8
   and 9 bits behind the victim, so their crosstalk added exactly to the victim's post-cursors 6 to
   13 and counted as ISI. The aggressors now run 50 and 100 bits behind, and the residual fit models
   each aggressor's own taps and refuses a pattern that makes them inseparable.

Residual figure mostly the fit's noise
   A sum of 15 absolute tap values fitted on about 160 samples with 9 mV of fit error reads about 8 %
   with no ISI at all. The fit now reports beside the figure its floor on the run's own residuals
   shuffled in time, and the sample count that would bring the floor to a third of the limit. It also
   takes the bits sent before the first compared sample as history, which the first fit dropped.

Clock receiver held both outputs high after power-up
   The 50 fF coupling capacitors of ``rx_ckrcv`` lifted both self-biased inverter inputs with the
   supply, above their trip point, and the 100 kΩ feedback (5 ns) took until about 2 ns to restore
   them, so the clock ran only from 2.0 to 2.2 ns after a 1 ns supply ramp. The coupling is now
   30 fF and the feedback 20 kΩ (0.6 ns), with a minimum transmission gate in each feedback path
   that opens while en is low, so the parking devices draw no current. The clock now runs from 1.0
   to 1.15 ns at all five corners.

Bias came up late after a supply ramp
   The bias cell's mirror gate node is coupled to vdd by the gates of all 2720 mirror fins and rose
   with the supply, and only the 20 µA reference pulled it back, so the bias reached 90 % at 2.2 ns.
   A 60 fF capacitor to vss keeps the node near its final value during the ramp, and 90 % is now
   reached by 0.9 ns. Settling after en rose by up to 1.3 ns (4.1 ns worst, against 20 ns).

Divider and trim nodes floated
   With rst high and qb low, ``clkdiv2``'s node dn sat between two off devices, against the cell's
   own rule, and each trim capacitor's foot in ``rx_clkbuf`` was held only by its capacitor and an
   off switch at unused codes. A minimum PMOS gated by the inverted reset holds dn at vdd in reset,
   and 10 MΩ across each trim capacitor gives its foot a DC level. The trim moves by less than
   0.1 %. With 1 MΩ the trim bench's operating point ran into NaN at ff_cold, and that bench's
   shunt had to go from 100 GΩ to 1 GΩ.

Dividers left reset before the clock ran
   The lane released the receive dividers' reset at 0.6 ns, before the receive clock ran at any
   corner, so their phases were arbitrary. The reset is now released at 2.0 ns, later than the
   clock start of the power-up bench at every corner, and the lane analysis fails when the clocks
   start after the release.

Cold operating point of the new front end
   With the revised front end, the ss_cold block run's operating point failed in gmin stepping,
   source stepping and ngspice's transient start alike, at every shunt from 100 MΩ to 10 GΩ, naming
   ``iref_1``. No single cell caused it: the old clock receiver with the new summer, S2D and clock
   buffer failed too, and each of several pairs of old cells passed. A transient start with the
   supplies held settled vref (10 ns) only a quarter of the way in 3 ns. The lane deck's operating
   point failed at ss_cold as well, and even with the slow models at 25 °C it did not converge in
   10 minutes, while at the typical corner both decks converge. From the typical operating point's
   node voltages as node sets, the -40 °C operating point converges in a few source steps, so a
   failed start is now tried again from those node sets.

Manual corner runs used the typical models
   Outside signoff, the bench script's ``--corner`` set only the supply, and every run folder took
   the typical models and temperature. signoff gives each bench its own header, so the signed-off
   figures were right, but hand runs at the slow corners were not. The bench now passes its corner
   to every run folder.

The model at its operating point
--------------------------------

Pulse taken from an all-zero baseline
   The model's front-end pulse was one bit of 1 among zeros, so the S2D and the summer sat at one
   end of their range for the whole run, and the model's eye at ss_hot came out 25 % above the
   transistor lane's. The pulse is now the difference of two PRBS7 runs that differ in one bit of
   each phase, and the same two runs give each aggressor's response to one of its bits, which the
   model now adds.

Summer unloaded in the block runs
   The summer in the front-end and tap runs drove only its wire load, while in the slice it drives
   the data and error slicers. With the two slicers in place the tt pulse peaks 5.5 ps later, and
   its first post-cursor grows from 13.5 to 16.9 mV at the lane's sampling phase. Every summer of
   the block runs now drives the two slicers, clocked from a buffer of their own so that the three
   measured clock buffers keep equal loads.

Summer gain falls with its DAC codes
   The summer's common-mode loop hands the DAC currents to the PMOS bleed, whose output
   resistance then lowers the load. The front-end run with every DAC at zero gave a cursor of
   80.2 mV at ss_hot, the same run with the trained codes 71.2 mV, and the lane's own fit 74.1 mV.
   The block runs now hold every summer's DACs at codes near the trained ones (h1 8, RC taps 10 and
   26) and measure each tap at its own code. The circuit itself is unchanged, so the summer's gain
   still moves by about a tenth over the codes that training can reach.

Slicer kickback in the tap runs
   Once the summers drove real slicers, each clock edge kicked their outputs by up to 20 mV for a
   few picoseconds, and a slicer whose input had changed sign kicked harder for about a third of a
   UI. A window fit over the whole record then missed the fast RC tap by 14 %. The record's own
   clock period before the decision is now taken off it, and only the fifth of a UI before each
   sampling edge is fitted, which fits every tap within 5 % and the fast one within 1 %.

Slicer delay timed at the zero crossing
   While its clock is low the slicer amplifies its input, so its output crossed zero at the input's
   own flip, and every amplitude gave about -41 ps at tt. The decision is now timed where the
   output passes halfway from its level at the clock crossing to the full swing.

Alternating input flattered the slicer
   With an input that alternates at every decision, the slave latch's kick at the same edge helps
   each decision, and small inputs alternated on their own. At ss_cold 0.25 and 0.5 mV looked right
   while 1 mV was wrong at every decision. The slicer run now holds each sign for two decisions,
   trusts no amplitude below a wrong one and takes medians over an even count of decisions.

Wake run too short for the slow RC tap
   The first 12 ns wake run never saw the slow RC tap's supply current settle, because its output
   common mode charges through about 10 kΩ into both sides' pole capacitors (about 8 ns at tt and
   10 ns at ss_cold). The run now lasts 80 ns and is repeated at 160 ns when a current still leaves
   its band in the second half.

Timestep too small at the reference pin
   With a 10 ps largest step, three of nine wake runs stopped on "timestep too small" at the
   reference pin, 1.3 to 2.8 ns after en, with nothing moving there. A 5 ps largest step ran every
   later run to its end, and a run that still stalls is repeated once with 100 MΩ shunts.

h1 measured with an ideal drive
   The tap run drives the h1 pair from a source through 200 Ω with a 0.3 V swing, and gave
   1.71 mV a code at tt. The tt lane with those codes over-cancelled the first post-cursor by
   2.5 mV (ss_hot 3.2 mV), about 0.35 mV a code. In the slicer run, where a real slicer drives
   the pair, the same code gives 2.05 mV. The model now takes the h1 pair's size from the slicer
   run and only its step's shape from the tap run.

Warm start failed with the loaded summer
   Once the summer drove its slicers, the plain operating point of the front-end deck at the
   typical corner failed, though the transient's own start converged there, so the ss_cold block
   runs had no node sets to start from. When the plain operating point fails, the node sets are
   now taken from the first point of a one-step transient.

Model benches stopped at their time-out in CI
   With the block runs of this version, a model stage costs about 3400 CPU seconds a corner, and
   both the model and the lane bench made it. In CI ten benches shared eight cores with three
   ngspice runs each, and the model benches at tt, ss_hot and ss_cold stopped at their 60-minute
   time-out. The two benches now share one set of block runs at each corner, made under a lock
   named by a digest of everything that the runs read, and their time-outs are 120 and 180
   minutes.

Cold lane did not start with the new codes
   With this version's ss_cold codes (``ph`` 19, h1 6) the lane deck's operating point failed from
   zero and from the typical corner's node sets at all five shunt values, naming ``iref_tx``, while
   the previous version's codes started the same deck from the same kind of node sets. Node sets
   from the ss_hot operating point and from the first point of a one-step transient at the typical
   corner failed as well (one shunt each). The jump from the typical models at 25 °C to the slow
   models at -40 °C was too far for Newton's method: from the typical node sets the same deck's
   operating point converged in about 4 s with the slow models at 25 °C, at -40 °C with the typical
   models, and at the typical supply or ss_cold's, and from the slow models' 25 °C point it
   converged at ss_cold in 4 s. The warm node sets are now reached in steps (typical corner, the
   target's models and supply at 25 °C, the target itself), and the deck starts from its own
   operating point. A copy of the failed run's ss_cold lane deck then started, and the ss_cold
   lane has run to its end in CI since (0 errors in 165 bits).

Block runs made twice under signoff
   The shared block runs are found by a digest of what they read. signoff heads each bench's
   netlist with a comment naming the bench, so the ``model`` and ``lane`` benches at the same
   corner got different digests, and in CI eight sets of block runs (24 ngspice runs) shared eight
   cores instead of five. The digest now leaves out whole-line SPICE comments.

The lane bench made affordable
------------------------------

Block runs shared between benches
   The ``model`` and ``lane`` benches at a corner read one set of block runs, made once under a
   lock in a folder named by a digest of their inputs. The sign-off rules forbid this: benches
   share no results and nothing writes a cache. Each bench now makes its own block runs in its own
   run folder, and the saving comes from cheaper block runs instead.

An aggressor could pass for the victim
   All three patterns were PRBS7, the aggressors 50 and 100 bits behind the victim, and the
   alignment took the best of every offset from 0 to 65. Fed an aggressor's bits as the received
   stream, it locked with no error, so a lane with its channel ports swapped would have passed. The
   aggressors now send PRBS9 and PRBS11, and each alignment searches only the few offsets that the
   lane's latency allows: a sampling instant 2 to 5 UI after the bit's launch, and the demux output
   12.5 to 16 UI after the instant (3.3 and 14.3 UI in a short tt lane).

Wake run stepped at 5 ps for 80 ns
   The bias wake run took 16016 time points at about 2.7 Newton iterations each, 349 CPU s at tt,
   and ngspice's step control never set the step. With a 1 ns largest step and the default
   tolerances it stopped 1.43 ns after ``en`` on "timestep too small" at the reference pin; a
   record saved just before showed the summer DACs' internal nodes 0.2 V away from the 10 ps run's
   values, and a tighter charge tolerance (``chgtol=1e-16``) alone let the same run finish, which
   points at nodes of tiny capacitance that the default tolerance does not watch. That alone left
   the slicers' settling 60 ps early, and a 250 ps step with the default tolerances left the fast
   blocks 50 to 100 ps early. The run now uses ``trtol=1 chgtol=1e-16`` with a 500 ps largest
   step: 296 to 607 time points and 9 to 35 CPU s over the five corners, with the wake time within
   15 to 131 ps of the 5 ps runs at ss_cold, tt and ff_hot. Gmin stepping for the ss_cold operating
   point cost 53 s alone and stays skipped.

Wake run held a typical lane's codes
   The wake run held one tt lane's codes at every corner. It now runs after the model has chosen
   the corner's codes and holds them, so the slow RC tap, whose output common mode settles last at
   every corner, is measured at its own pole and gain. With the codes of the CI run of commit
   94da75c the wake time is 26.7, 21.7, 24.3, 29.4 and 30.2 ns at tt, ss_hot, ss_cold, ff_hot and
   ff_cold (the typical codes gave 23.7, 32.4 and 16.7 ns at tt, ss_cold and ff_hot).

Warm steps ran without the deck's options
   The warm operating points dropped every line that began with ``.op``, and so the deck's
   ``.option`` line too. The steps then ran without the shunts, the sparse solver and the skipped
   gmin stepping. The typical-corner step of an ss_cold front-end run took 86 CPU s, and 7 s with
   the options kept (node sets within 14 mV). The steps now drop only the analysis, end and
   node-set lines, and a test checks that the options reach every step.

Front end fitted from one PRBS run
   In place of the pair of runs that differ in four bits, one 80-bit run was fitted by least
   squares at every sub-UI offset (437 CPU s at tt, 78 rows). It left 1.93 mV rms of fit error,
   crosstalk peaks of 8.1 and 8.5 mV against 4.9 and 4.1 mV, and a phase code of 28 against 45
   with a model eye 8 mV lower. Separate even and odd pulses brought the error to 1.2 mV, and the
   slicers' decisions as extra terms to 1.07 mV, but the chosen phase still moved by 14 codes. The
   front end departs from superposition by about 1 mV rms where the edges are steepest, and one
   run has too few rows for the unknowns. The pair was kept: its difference sees only the flipped
   bits. It now stops after the last flipped bit's window (110 UI instead of 140), and the three
   clock buffers that measure the clock's arrival moved to a short run of their own, which cut
   the front end from 1850 to 809 CPU s at tt and from 2020 to 1120 s at ss_cold with the same
   cursors, post-cursors, crosstalk, pad gain and code times within 0.1 ps.

One bias cell in the front-end runs
   With one bias cell instead of two, the ss_cold start failed even from the typical models
   (source stepping stopped at ``iref_1``). The second, idle cell stays.

Clock arrival run too short
   A 2.2 ns clock run left the code-32 edge still moving by 0.27 ps over its last four edges at
   ss_cold. The arrival rises by 0.3 ps until about 3 ns and falls back by 0.3 ps by 11.6 ns, so
   the run is 3.2 ns long and fails when an edge still moves by more than 0.4 ps. Its code times
   are within 0.08 ps of 11.6 ns runs.

Tap run with both taps on one pair of summers
   The fast and slow taps were put on one pair of summers, the slow tap swapped on the second, and
   separated by sum and difference (218 CPU s at tt). The fast tap's tau at code 0 came out 49 ps
   instead of 55 ps and the slow tap's at code 15 2320 ps instead of 2068 ps, with fit errors of 2
   to 3 %, because the two summers sit at opposite offsets and one tap leaks into the other. Each
   tap now drives a summer of its own, loaded by its data and error slicers, and shares a second
   summer with the other tap at the same code, so that every tap sees two summers' RC pairs as in
   the slice. Codes 0, 8 and 15 are run (tau lies within 0.6 % at tt and 2 % at ss_cold of a line
   through codes 0 and 15, but the volts per code bow by up to 3.2 %, so a middle code stays).
   The record keeps 24 UI after the decision: the slow tap's tau at code 15 read 1551, 1691, 1843
   and 2068 ps from 10, 12, 16 and 24 UI of record, so a shorter run would change it. The tap run
   went from 615 to 324 CPU s at tt.

Slicer run measured from its second edge
   A slicer run that measured from the second clock edge (94 CPU s at tt) decided 2 and 4 mV
   correctly, because each decision still leaned on the two before it. Its decisions repeat from
   the fourth edge on, so four decisions from there replace the nine, and four amplitudes (4, 8,
   16 and 64 mV) replace nine, interpolated in log amplitude within 0.2 ps. The run went from 320
   to 76 CPU s at tt.

h1 step taken from a running maximum
   Once the h1 step came from a real slicer on a loaded summer, the load slicers kicked the summer
   past 90 % of the step just after the clock fell at ss_cold, and a running maximum read the step
   as settled 80 ps before the decision. The step now takes, at each instant, the lowest share
   from that instant on.

Lane deck simulated bits that nothing compared
   The lane deck ran 228 bit times and compared 158 to 165 bits from 51.6 UI on. The preamble is
   now as long as the flush (32 UI), and the deck stops where its seventeenth compared word ends
   (190.9 UI, 136 to 144 bits compared). In a short tt lane the deck spent 81 % of its CPU in
   model evaluation at 3.3 Newton iterations a time point and 92.8 time points a UI, against
   83.3 for its 1 ps largest step, because each source corner cost about 3.4 extra points.
   Aggressor edges on the TX clock source's corners saved 1.9 % of the time points, and the
   stimuli written as behavioural sources of the same waveforms, which set no breakpoints,
   another 8.3 %, with samples within 0.4 mV and instants within 0.1 ps. Together the tt deck
   makes 83.5 points a UI, 23 % fewer Newton iterations than before. Full lanes then cost 998 to
   1230 CPU s at ss_hot, tt, ff_hot and ss_cold on a loaded machine (8 to 10 simulations on 8
   cores).

Behavioural stimulus sources ran on past their last point
   A behavioural source's PWL carries on along its last segment, so the first such TX data ramped
   away after its last point and moved the samples by 173 mV. Each ends on a flat point now. With
   the whole waveform in the behavioural source, the ss_cold warm start did not converge in
   8.5 minutes, because source stepping does not scale behavioural sources. Each stimulus now
   keeps its starting value in a plain DC source and adds only its change.

Leaner demux rejected
   A demux stage of static latches with weak keepers (32 devices instead of 42) raised clock to
   output from 11.4 and 14.1 ps to 17.4 and 18.1 ps at tt and the setup time from 5.7 to 9.8 ps,
   and at ss_hot clock to output reached 25.3 ps and one setup search found no answer. The cell
   was kept as it was.

Looser tolerances and a longer step rejected for the lane
   ``abstol=1e-9 vntol=1e-4`` cut the Newton iterations by 5.4 % but moved samples by up to
   14.8 mV (that run also started in the other of two start states, so its own share is not
   known). A 1.25 ps largest step cut iterations by 16 % but moved the sampling instants by 0.5 to
   0.6 ps. Neither was adopted.

Two start states of the typical lane
   The typical lane deck has two operating points that differ in the clock buffer's first edge
   (0.401 or 0.569 ns). After the 32 UI flush the samples of the two differ by up to 1.3 mV at the
   compare start and 0.2 mV after 8 ns, and the eye by 0.8 mV.

Residual floor above a third of the limit
   The residual fit's floor stayed above a third of the 10 % limit at the slow corners, and the
   shorter lane raises it further. On a 165-bit ss_cold lane with the new aggressor patterns
   (fit error 3.73 mV rms, floor 4.40 %), the tries were: post-cursors 17 to 32 in four groups of
   four instead of sixteen unknowns (floor 4.07 %, kept); the crosstalk window cut from offsets
   -2..+4 to -1..+2 (fit error 3.98 mV, floor 4.15 %, rejected); products of neighbouring symbols
   for a nonlinear summer (floor 4.02 %, rejected as too little for five more unknowns); taps of
   their own for the odd summer (no gain); and the samples taken from a quadratic fit over 2 to
   8 ps around each instant instead of linear interpolation (no change, so the fit error is in
   the waveform itself, about the 3 mV to which the 1 ps step is converged). More bits would need
   about 240 samples at ss_cold, some 100 bits and 700 CPU s beyond the lane deck's budget. The
   slow-corner residual figure is therefore below its own floor and is not evidence yet.

Clock run too short at ss_hot
   The first CI run with the separate clock run stopped both benches at ss_hot: the buffer at
   code 63 starts its edges only 1.5 ns after time zero there and still moved by 3.7 ps over its
   last four edges at 3.2 ns, against 0.4 ps allowed. Run to 9 ns, it settles by about 5.5 ns and
   then drifts by 0.1 ps a nanosecond. A clock run that has not settled is now made again to
   6.4 ns, which reads within 0.4 ps of the 9 ns run at ss_hot.

Block runs lost the wake run's import
   After the merge of the cheaper tap runs, the block runs no longer imported the wake run, and
   the first ``signoff sim`` model bench at ss_cold stopped with a NameError after 20 minutes of
   block runs. The import is back, and a test now runs the wake step with a stand-in wake run, so
   a missing name fails in ``make check``.

Training logic
--------------

LMS never settled on blocks of 64 code moves
   The first LMS counted one update each time a code's accumulator crossed its threshold, and
   called a code settled when the means of four blocks of 64 such updates in a row stayed within
   1 LSB. On the tt model each code moved only once every 44 (h1) to 66 (g2) word clocks, so one
   block took 2800 to 4200 words, and g2's block means wandered by 1.1 to 1.3 LSB. The refine step
   at tt and the first LMS step at ss_cold both ended in ``lms_timeout`` after 32768 words. An
   update is now one word of LMS, as the design review's fix for DR4 states (signs accumulated over
   a word), so a block is 64 word clocks, and each code takes the rounded mean of its last block
   when the step ends, which removes the dither of its last moves. Training then took 11 000 to
   16 000 word clocks at tt, ss_hot and ss_cold (9700 to 19 600 in the CI run of 0a10b73).

LMS arithmetic dominated the RTL simulation
   Icarus spent about 660 us a ``clk_ser`` cycle on the bench's top, 63 % of it in the LMS and its
   two RC-state estimates, which were evaluated on every raw word even outside LMS. A training cost
   86 to 145 CPU s. Their inputs are now held outside the LMS steps and the per-bit loops run once a
   word, and a training costs 17 to 36 CPU s with the bench.

Power-up training needs the bias wake time
   The model bench's first training on its own block runs stopped at once, because the RTL turns
   the tails on after reset and the stream model needs the bias wake time for that, while the wake
   run took the trained codes and so came after the training. The bench now makes two wake runs,
   one with the RTL's reset codes for the power-up and one with the trained codes for the wake from
   idle.

Wake run refused the calibration codes
   The wake run accepted only the codes that the least-squares choice gave, so the trained codes,
   which also hold the S2D, summer and slicer trims, made it stop after 11 minutes of block runs.
   It now takes the trims too, and a test checks that they reach its deck.

Phase at the centre of a clipped run
   The first CI run with the RTL's codes gave 0.05 UI of timing margin at ff_cold, against the
   0.1 UI row and 0.20 UI with the least-squares codes. The 6-bit trim spans only 52 ps there, so
   the widest run of error-free codes is cut by the trim's low end, and its centre (cell code 14)
   sat 4 ps from the bathtub's late wall. At ss_hot the same rule had left the trained eye at 92 %
   of the least-squares eye. The phase search now takes, within the widest run, the code with the
   most cursors above +dLev, falling back to the centre when the counts do not differ. The model
   then gives 0.17 UI at ff_cold, and the logic bench's trained eyes are 96 to 99 % of the
   least-squares eyes at tt, ss_hot and ss_cold.

LMS timed out on lanes with offsets
   In the seeded mismatch run, 34 of 200 lanes ended in ``lms_timeout``. The DC loop's step is
   5.2 mV at the summer and the level DAC's 2.4 mV, so after the loop the level that LMS finds in
   the +dLev windows can differ from that in the -dLev windows by 2 LSB, and the 64-word block
   means of dLev then never agree within 1 LSB. The fix (judging dLev over pairs of windows, or a
   finer DC step) is not made yet, and the fault is listed as open.

Second training drew other codes at ss_hot
   The model bench trains twice at each corner, the second time to run the idle and wake cycles,
   and checks that both give the same codes. In the first CI run with the RTL they differed at
   ss_hot, and both benches stopped there. Between the two trainings the wake run with the trained
   codes had replaced the power-up's bias wake time (33.4 ns with the reset codes) with its own,
   so the power-up drew a different number of random decisions and the noise that followed
   differed. The corner now carries the power-up's wake time apart from the wake time from idle,
   and the stream model takes the first for a rise of the tails before they were ever on.

CI stopped on the Icarus version line
   The first CI run with the logic bench stopped at once with exit 141. Under ``pipefail``,
   ``iverilog -V | head -1`` fails when head closes the pipe before Icarus has finished writing.
   The version line is now taken with ``sed -n 1p``, which reads to the end.

Corners, skew and drift
-----------------------

LMS sums counted wrongly in Icarus
   ``vetra_lms`` counted ``5'($countones(~(taken_error ^ previous) & used))``. Icarus 13 sizes the
   operator inside ``$countones`` from the cast around the call and counts ones that the 8-bit
   operands do not have, so the sums were wrong even with no bit used, and the LMS moved h1 and g1
   during its warm-up words. The extra ones depend on what the simulator held before, so a
   training changed with unrelated edits elsewhere in the RTL. Yosys with slang reads the
   expression as written, so the netlist was right and only the simulation was wrong. Each count
   now takes a named 8-bit vector, and a Yosys proof shows both forms equal. Every training on the
   model moved with the fix (ff_hot's committed corner file now trains to phase 62 instead of 94).

Held phase lost the eye over temperature
   The first drift run held every code trained at one end of the temperature range and ran the
   model of the other end. The clock edge moved by 14 to 30 ps, 1.3 to 2.7 times what the plan
   had assumed, and the timing margin closed at two pairs of four. The RTL now tracks the phase in
   mission (see Training logic).

Tracking went blind when the gain changed
   A first tracking loop kept the error slicer at the trained level. Between ss_hot and ss_cold
   the pad-to-summer gain changes by 1.6 times, so about 99 % of the error bits read 1 and the
   detector saw nothing, and in one direction it ran to the end of the range. The loop now keeps
   its own level at the cursor's median, while the LEVEL register and the LMS codes stay frozen.
   A detector on the pre-cursor alone was also tried and could not see an early drift.

Wake run stalled at the reference pin
   At ss_cold some trained codes (ph 20, eh 8, ea 8, eb 40, xl 46, and others that another
   training seed reaches) stopped the bias wake run with "timestep too small" at ``iref_1`` at
   6.4 ns, with both shunts. With a 100 ps largest step instead of 500 ps the same deck runs to
   the end (wake 36.4 ns), so the run now tries that step third. After the slicer's trim changed
   sense, the power-up run with the reset codes stalled the same way at ss_cold at 100 ps as well
   (6.5 ns, CI run of 3a54164) and ran to the end at 50 ps, which is now the fourth try.

Front-end runs carried the whole serialiser
   Each front-end block run simulated the TX slice's dividers and 1.5 and 3 GHz muxes and a
   second bias cell that fed nothing, 1240 devices over 110 UI. The last mux's inputs now come
   from sources timed and edged as the TX slice bench measures them, the spare bias cell is gone
   and the run stops after the last flipped bit (952 devices, 94 UI). At fixed codes the model's
   figures moved by at most 0.35 mV and 0.0005 UI at tt and ss_cold. Running the tap run's two
   taps on shared summers was tried as well and dropped, because the slow tap's fitted tau rose
   by 3 to 6 % and its fit error at code 0 from 0.3 to 3 %.

A clock started with a whole half period offset the receiver
   The first skew runs started the clock legs at the rails with a whole first half period. The
   net charge on the receiver's coupling capacitors showed as 15 mV between its inverter inputs,
   and the phase error started at 2.5 ps and decayed with a 0.6 ns time constant. The legs now
   sit at mid-supply for the operating point and the first pulse lasts a quarter period.

Leg skew at the pads read 6.5 ps for 6 ps
   The first measure averaged every padp-to-padn edge delay together. The driver's rising and
   falling pad edges differ in shape, so a window holding one more edge of one kind read 6.52 ps.
   Each kind is now averaged on its own before the two means are averaged (6.09 to 6.23 ps).

An edge cut by the end of the run failed the ff_cold skew bench
   A clk0 edge crossed vdd/2 just before the run's end but not 80 %, and the edge measure
   failed. Edges within a quarter period of the record's end are now left out, while a runt edge
   still fails.

Skew bench timed out in CI
   The skew bench ran within 2 to 4 minutes a corner on its own, and its configuration gave it
   10. In the CI run of commit 394dc01 it started beside about thirty other simulations on 8
   cores, and at tt, ss_hot and ff_hot it was stopped at its 10 minutes before any of its runs
   ended, so the row could not be judged there. The bench now has 60 minutes. The limit bounds a
   hung run only; the bench's own figures do not depend on it.

Offset calibration
------------------

Calibration steps cut what the slice could not cut
   The sequencer turned the summers off in SLICER_CAL, the S2D off in SUMMER_CAL and the taps
   off in all three steps, and the stream model obeyed each of these as an ideal cut. The receive
   slice had one ``en`` for every block, and no pin for the taps at all, so on the chip each slicer
   walk would have run on the summer output with PRBS7 and the taps' feedback on it, and stopped
   wherever the data put half ones. The model carried no offsets, so every trim came out at 0 and
   nothing showed it. The model now takes the enables through the pins that ``rx_slice`` wires to
   each block, and the case ``calibration_known_offsets`` types offsets into every stage. On the
   old slice it ended with the codes far from the known answer and 62.7 mV left on the error path.
   The slice now has ``summer_en`` and ``s2d_en`` of its own, the sequencer drops both with ``en``,
   and ``vetra_rx`` drives h1, g1 and g2 to 0 while the step turns the taps off. The case ends
   within a code of the answer at every stage, with at most 2.0 mV left.

Slicer trim ran against the logic's walk
   A positive trim code steered the slicer's units to ``tail_b`` and raised its threshold, while
   the logic's walk and the model take a positive code as a lower threshold. The lanes run with
   the trims at 0, so only the offset bench's first run at tt showed it, where every seed walked
   from its flip to a rail and ended in ``cal_timeout``. The trim's set units now go to
   ``tail_a`` and the zero-code unit to ``tail_b``, which leaves code 0 balanced as before, and a
   transistor test (``tests/test_dac_sense.py``) checks that a trim of +8 lowers the threshold and
   a level of +8 raises it, each by 8 steps within 40 %.

Offset bench stopped where the transmitter turned static
   The bench decided every byte of S2D_CAL at one static pad level and refused a byte with both
   levels. The transmitter reaches its static level a word or two into the step, so the first seed
   to reach S2D_CAL at all (seed 1, once the slicer walks ended) stopped the whole run. Each bit
   is now decided at its own pad level, inside the walk's settling wait, and such bytes are
   counted.

Offset bench's clocked run could not start at seed 5
   At tt the clocked run's own operating point failed ("Transient op failed") for seed 5, while
   every DC analysis of the bench already had its retries. The run's start now takes the same
   retries, and seed 5 starts at the second (gmin stepping).

S2D's own offset beyond its trim
   In the offset bench's run at tt on commit 08075c7 the S2D's own offset had a sigma of 43.2 mV,
   against a trim of about ±80 mV. With 10 mV on one of the S2D's transistors at a time in the
   offset bench's own front deck at tt (the method of ``make sensitivity``), its offsets added up
   to 41.9 mV root-sum-square at the pad. The load bleeds N21 and N22 (240 fins and about 270 µA
   each, with only 0.17 V across them and no degeneration) gave 26.4 mV each, the split fixed tails
   (70 mV of degeneration) 8.9 mV each and the input pair 10.0 mV each. The bleed is gone, the 375
   Ω loads carry the whole pair current, and the two fixed tails are now one tail under the
   midpoint of the degeneration (two 120 Ω halves), so its mismatch moves only the common mode. The
   trim units went from 4 to 12 µA to keep the step across the lower degeneration. The input pair
   went from 160 to 144 fins, because with the lower degeneration the larger pair's smaller gate
   voltage left it near triode at the top of the pad swing at ss_hot. ``make sensitivity
   STAGE=s2d`` now gives 14.5 mV (the input pair 10.0 mV each, the DAC's three segments 1.7 mV
   each, the tail below 0.1 mV). The S2D's block benches ran at all five corners on commit fc7f478
   and on b7d7919 before it. The gain is 1.21 to 1.55 (1.22 to 1.62 before), the trim step moved by
   at most 2 %, the output common mode by at most 13 mV, the bandwidth went from 13 to 18 GHz to 33
   to 41 GHz, and the supply current fell by the bleed's 40 µA reference to 0.89 mA at tt.

Summer's own offset came from its split main tails
   The offset bench's run at tt gave each summer an own offset of 30.8 mV sigma at its output,
   against an offset DAC of about ±80 mV. We then put 10 mV on one summer transistor at a time (tt,
   taps and offset at code 0, main inputs at vdd as in the summer step of the calibration, commit
   b7d7919). Each main tail gave 18.3 mV at the output, each main input device 14.2 mV and each
   bleed device 7.9 mV, and no other device more than 0.01 mV, so 34.7 mV root-sum-square (24.1 mV
   at the input). With two 300 µA tails and 340 Ω between the sources, a difference between the
   tail currents could not all cross the resistor, and the rest reached the loads. One 600 µA tail
   now feeds both sources through 160 Ω each, so its offset is common mode and the common-mode loop
   takes it up. The same run on commit cefe8c1 gives 23.7 mV at the output (16.2 mV at the input).
   The main pair's own 14.0 mV at the input, times the main gain of 1.46 at that point, is 20.4 mV
   of it, so the summer's own offset at its output can't go below about 20 mV without a lower main
   gain.

   The bleed's share grows with the tap codes, because its current does. At the lane's codes (h1 8,
   g1 10, g2 26, h1 averaged over both decisions, main inputs at the S2D's common mode), each bleed
   device gives 16.3 mV at the output, each g2 pair device 8.9 mV and each g1 pair device 4.4 mV,
   34.2 mV in all with the main pair. The calibration runs with the taps at code 0, so the offset
   DAC never sees this part. The bleed's drain sits only vdd/4 below vdd, which leaves little room
   for source resistors. With 100 Ω under each source the bleed gave a quarter less at those codes,
   but the main path's deviation at ss_cold and mid codes rose to 4.9 % against 5 %, so the bleed
   was left as it was.

Data slicers paid for the error slicer's level range
   ``make sensitivity`` on commit 4949c67 put 27.2 mV of the even slicer's offset on each
   regenerative device and 20.3 and 10.2 mV on two level DAC sources, because the degeneration
   that gives the error slicer ±150 mV of level held the track gain at 0.76, and the data slicers
   carried the level DAC at code 0. The data slicers became ``rx_dslicer``, with one tail, an
   undegenerated pair (track gain 2.23) and no level DAC. The regenerative device now gives
   7.75 mV sampled, and only the input pair shows at DC.

Data slicer's trim stayed on in hold
   The first ``rx_dslicer`` returned its trim resistors to vss. The current then flowed in hold as
   well, and in ``dslicer_dac`` at tt the sampled threshold at codes +31 and -32 was -114.6 and
   +118.2 mV against about ±74 mV static. The resistors now return into the input pair's source,
   so the track switch cuts them off, and the sampled trim at the ends of the code is about 1.4
   times the static one.

Data slicer's trim followed the input common mode
   With the trim returned into the input pair's source, its current is set by the outputs less
   the source, and the source follows the input. The slicer calibration runs with the summers'
   tails off, so the slicers' inputs sit at vdd and the trim is weaker there than in mission. In
   a 6-seed offset run at tt on commit f77d5c7, two seeds ended in ``cal_timeout`` with an odd
   slicer trim at +31 or -32 for an own offset of only +20.0 and -29.7 mV. With the trim bench
   run at both common modes, codes +31 and -32 gave about ±24 mV static with the inputs at vdd
   and about ±93 mV at vdd − 0.18 V. The resistors now return to vss, each through its own clkb
   switch, and on commit 906fdbf the static trim at tt is ±91 mV in calibration and ±78 mV in
   mission. In a 10-seed offset run at tt on that commit, no data slicer's trim reached a rail.

Data slicer's trim ran on into hold behind one return switch
   The first return to vss went through one shared switch on clkb, below the sign switches. When
   the switch opened, the trim current went on charging the large nodes of the bit and sign
   switches into hold, and the sampled trim at codes +31 and -32 at tt was about 1.9 times the
   static one with the inputs at vdd and 1.2 times at vdd − 0.18 V. Tried with an RVT input pair,
   a return switch with a higher threshold changed little, and a PMOS switch on clk above each
   side's resistors stopped the trim before the input pair, so that the sampled trim at the ends
   fell to a fifth of the static one or less.
   With one small clkb switch right below each resistor, the sampled trim in mission is 1.07 to
   1.15 times the static one at tt. Those switches left floating nodes where a bit is off, and
   the transient's operating point failed at negative codes until a 10 MΩ resistor was put
   beside each.

Data slicer's trim grows at the calibration common mode near the ends of its code
   The trim current lowers the outputs' common mode by up to 90 mV at codes +31 and -32, and
   with the inputs at vdd the input pair then leaves saturation and the slicer's gain falls. On
   commit 906fdbf the static trim at those codes is 1.17 times the mission one at tt and 1.40
   times at ff_hot, and the sampled trim 1.77 and 2.3 times. Up to code ±16 the static trim
   agrees within 6 % at tt. An RVT input pair kept them within 5 % at the ends, but the project
   uses LVT devices only, and its tail current fell by 12 % at the mission common mode. Not fixed.

RC tap's code 0 sat on the edge of its reach
   The plan gives each RC range a typical tau at code 0 (60 and 250 ps) that must stay reachable
   under the 32 % spread of R times C, so 79.2 and 330 ps at most. The pole capacitors had been
   sized to meet 60 and 250 ps at tt exactly, so with slow passives on fast transistors (``make
   crossed``, cells of f0b0bdf) the switches' own share pushed the slow range to 332.2 ps at
   ff_cold and 332.1 ps at ff_hot, and the fast range to 79.1 ps. The fixed capacitors of the fast
   range lost 0.8 fF and those of the slow range 2.2 fF, so code 0 now sits at 58.9 and 245.2 ps at
   tt, and at 77.0 and 324.3 ps at ff_cold with slow passives. Code 15 keeps 219 and 1430 ps at the
   fast corners against 204 and 1360. Two rows of the sign-off configuration now run the RC tap's
   bench at both fast corners with slow passives.

Phase trim deck lost its operating point with slow passives
   ``clkbuf_trim`` at ff_cold with slow passives failed its operating point from code 40 up,
   through gmin and source stepping, with the 1 GOhm shunt on every node that the cold models
   need. ``gminsteps=0`` did not help. With 100 MOhm every code starts, and at tt, ss_cold and
   ff_cold the delays moved by under 3 fs against 1 GOhm.

Error path kept the data slicers' calibration error
   The data slicer's trim is stronger with its inputs at vdd, where the slicer step walks it, than
   at the summer's common mode in mission. The summer step then walks each summer's offset DAC on
   its own data slicer at the mission common mode, which takes that error back on the data
   paths. The error slicer shares the even summer, so the even summer's correction moved the
   error path too, and on the cells of 02039eb the error path kept up to 29.9 mV over the
   calibrated seeds of the offset bench at tt. The error walk now runs once more at the end of the
   summer step, from the code that the slicer step left, and the error path keeps at most 9.7 mV
   (commit 60dace8). Seed 17, whose error slicer needs more than code +31 in mission, now ends in
   ``cal_timeout`` instead of keeping its error.

Summer bench read a node that the data slicer no longer has
   After the data slicers became ``rx_dslicer``, ``summer_dc`` still read the even slicer's
   headroom on ``tail_a`` and ``nbase_a``, which only ``rx_slicer`` has. The measure kept
   its default of -1e30, and every crossing reported the summer as failed. The bench
   now reads the single tail and stops with an error when that measure did not run, as it
   already did for the error slicer.

Data slicer's trim nets carry no wire load
   ``rx_dslicer`` went into the lane with a wire capacitor on its core nets only, so 32 nets of
   its trim (code inverters, sign select, the resistors' switch nodes) have none, and the cell test
   only looks for one ``wire_cap`` anywhere in a cell. With a capacitor on every one of them
   (commit cc09a66), ``slicer_clk2q`` at ss_hot gave 18.6 ps at 10 mV with every decision right,
   but in the CI run of that commit the wake block run at ff_hot stopped with "timestep too
   small" on the bias reference node at 3.28 ns, so the change was taken back. Not mended. The
   figures of this version were all made without those loads.

