VETRA datasheet
===============

VETRA carries one bit of a 16-bit die-to-die interface at 12 Gb/s over a 25 mm organic-package
trace, with a forwarded 6 GHz clock. This first version gives the transistor lane's results at the
typical and slow corners, the block figures that the blocks were designed to, and the model's first
cut. Every figure names the
run that made it and whether it comes from the model or the schematic (transistors, pre-layout, with
estimated wire loads of 0.15 fF a net). No layout exists, so nothing here is extracted.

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

The transistor lane carries PRBS7 at tt, ss_hot and ss_cold with no error. The figures below come
from the ``lane`` bench of the ``signoff run`` that ``.ci/run`` made on a clean clone of this
version (schematic, pre-layout). Earlier runs of the same bench with ``signoff sim`` at each corner
gave the same figures, at ss_hot once its waveforms were analysed with the compare start below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - Limit
   * - PRBS7 errors, bits compared
     - 0 of 159
     - 0 of 140
     - 0 of 163
     - 0, at least 127 bits
   * - Summer-output eye height at the sampling instant
     - 232 mV
     - 170 mV
     - 267 mV
     - at least 40 mV at the slow corners
   * - Summer-output eye width
     - 0.75 UI
     - 0.61 UI
     - 0.69 UI
     - at least 0.3 UI at the slow corners
   * - Residual post-cursors 2 to 16, per cursor
     - 10.1 %
     - 9.6 %
     - 13.0 %
     - at most 10 % at the slow corners
   * - Energy per bit
     - 0.90 pJ
     - 0.78 pJ
     - 0.77 pJ
     - at most 2.4 pJ at tt
   * - Model against transistors, eye height
     - 10.0 %
     - 10.0 %
     - 10.9 %
     - within 20 %
   * - Slicer clocks running from
     - 0.72 ns
     - 3.60 ns
     - 1.06 ns
     -

.. figure:: figures/lane_eye_tt.png

   Summer-output eye of the transistor lane at tt (schematic), both phases, from the compare start
   on. It was drawn by ``python3 -m vetra.plots`` from the CI run's tt lane folder, and the same plot
   comes from the ``signoff sim`` run at tt.

The summer is not yet linear. Its main pair limits on the S2D's output, so the eye heights above are
those of a partly limiting stage, and the residual post-cursor figure is that of a compressed tail.
The residual is also fitted on only 140 to 163 samples, where the fit's own noise floor was
estimated at about 8 %, so neither the 9.6 % at ss_hot nor the 13.0 % at ss_cold says much yet.
The residual row stays on the pending list. At ff_hot and ff_cold the lane does not run, because no
phase code reaches the sampling point there (see below).

The lane's compare starts 40 bits after the first bit is sent, or 32 UI after both slicer clocks
run, whichever is later. At ss_hot the receive clocks start only at 3.6 ns, so the DFE's first
decisions and the demux pipeline's first word came before the clocks had run for the 32 UI in which
the RC taps and the channel's memory flush. Counted from the preamble's end alone, that run showed
two errors in its first word (bits o2 and o0, against every summer-output decision right). The late
start itself comes from the clock receiver's start-up and stays open.

The model's figures below come from the block runs of the same lane runs (transistor block runs at
each corner, then the first cut of the model). They assume no noise and no jitter, and model neither
the slicer's timing nor the h1 loop's delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model eye height, taps fitted
     - Model eye height, RC taps off
     - Sampling point after a bit's launch
   * - tt
     - 208 mV
     - 199 mV
     - 263 ps
   * - ss_hot
     - 187 mV
     - 165 mV
     - 271 ps
   * - ss_cold
     - 237 mV
     - 234 mV
     - 270 ps

At ff_hot and ff_cold the model found no phase code from 4 to 59 that reaches its sampling point,
because the clock buffer's trim shrinks to about 0.6 of its typical span there.

The lane runs PRBS7 from the transmit slice's eight 1.5 GHz inputs through the serialiser, the
driver, 150 fF pads, the three-line coupled channel with both neighbours switching on their own
seeds, the receive slice and its 1:4 demultiplexers. It simulates 228 bit times, and the bits
received after the compare start are compared with those sent. A short transistor run proves no low
error rate: the count of bits compared is given with every error figure. ngspice's devices make no
noise in a transient run.

The codes the lane used (phase, h1, RC gains and poles, error-slicer level) came from the first cut
of the model, fitted by least squares on block runs made at the same corner. The logic that will
train them is not built yet.

The codes the model chose, by corner (``ph`` phase, ``eh``/``oh`` h1, ``ea``/``oa`` and ``eb``/``ob`` the fast and slow RC gains, ``fc``/``sc`` their poles, ``xl`` the error-slicer level):

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
   * - ``ph``
     - 40
     - 48
     - 21
   * - ``eh``
     - 3
     - 6
     - 1
   * - ``oh``
     - 3
     - 6
     - 1
   * - ``ea``
     - 2
     - 9
     - 1
   * - ``oa``
     - 2
     - 9
     - 1
   * - ``eb``
     - 19
     - 14
     - 10
   * - ``ob``
     - 19
     - 14
     - 10
   * - ``fc``
     - 5
     - 5
     - 0
   * - ``sc``
     - 10
     - 5
     - 5
   * - ``xl``
     - 44
     - 40
     - 50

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

These come from the block benches in ``benches/blocks`` (schematic), run by ``make blocks`` on this
version at all five corners. The benches drive each block through a real source impedance with real
edges and load it with its next stage.

Front end
^^^^^^^^^

``summer_dc`` sweeps the pad through a 50 Ω source, ``rx_term`` and a real ``rx_s2d`` into both
summers, each loaded by its real slicers, and drives the RC pairs from two real ``rx_rctap`` cells.
Linearity is the largest deviation of the DC transfer from its least-squares straight line, per the
fitted output at the end of the range. The main path is swept over 1.2 times the S2D's largest
output, with the tap codes at zero and at mid codes, and the RC pairs over the RC tap's whole output
range at gain codes 63, 16 and 4. The common-mode spread covers eleven sets of tap and offset codes.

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
     - 1.47
     - 1.27
     - 1.62
     - 1.22
     - 1.56
     - about 1.2 to 1.6
   * - S2D bandwidth (GHz)
     - 14.6
     - 15.5
     - 12.9
     - 18.1
     - 15.1
     - at least 7
   * - S2D largest output over the pad's swing (mV)
     - 99
     - 88
     - 111
     - 83
     - 105
     -
   * - Summer main gain, small signal, mid codes
     - 1.35
     - 1.10
     - 1.48
     - 1.14
     - 1.48
     - at least 1
   * - Main path deviation from a line, codes 0 and mid (%)
     - 1.7, 2.8
     - 1.7, 2.2
     - 2.6, 4.3
     - 1.5, 1.9
     - 2.2, 3.2
     - at most 5
   * - RC pair deviation at codes 63, 16, 4 (%)
     - 0.4, 1.4, 2.7
     - 0.4, 1.1, 1.9
     - 0.7, 2.4, 4.8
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
     - 154 to 167
     - 160 to 165
     - 162 to 183
     - 163 to 182
     - spread within ±20
   * - Slicer tail drain-source against saturation voltage (mV)
     - 149 / 83
     - 124 / 104
     - 96 / 75
     - 217 / 99
     - 186 / 67
     - above
   * - Summer output time constant, real loads (ps)
     - 6.0
     - 5.8
     - 6.7
     - 5.2
     - 5.5
     - at most 9
   * - Summer current (mA)
     - 1.78
     - 1.70
     - 1.58
     - 2.07
     - 1.88
     - 1.8 budget

The summer's own bench (``rx_summer``), which drives its gates through bare resistors, gives output
time constants of 10.4 to 13.5 ps, because the wider main and RC pairs load the output through
those resistors. With the real S2D, taps and slicers the figure is the one above. In that bench the
h1 DAC reaches 60 to 75 mV at full code (target about 80 mV) and the offset DAC steps 2.6 to 2.9 mV
(target 2.5 mV). The main gain at mid codes is 20 to 35 % below that at code 0, because the bleed's
conductance grows with its current.

S2D trim and calibration
^^^^^^^^^^^^^^^^^^^^^^^^

``s2d_trim`` runs every one of the 64 trim codes as an operating point in mission mode and in cal,
finds each code's input-referred null, and then walks all codes in one transient.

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
     - 2.97 (2.97 to 2.98)
     - 3.29 (3.24 to 3.32)
     - 3.19 (3.12 to 3.23)
     - 2.69 (2.69 to 2.70)
     - 2.57 (2.57 to 2.57)
   * - Steps of the wrong sign
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Range (mV)
     - -95 to +92
     - -105 to +102
     - -102 to +99
     - -86 to +83
     - -82 to +80
   * - Cal offset error, worst code (mV)
     - 2.1
     - 1.3
     - 3.4
     - 0.6
     - 1.4

At ff_cold the trim reaches +79.6 mV, 0.4 mV short of the ±80 mV that 64 steps of 2.5 mV give,
because the step follows the resistor spread. The S2D's current with en low is 46 µA at ss_hot,
the leakage of its mirrors while its source nodes are parked at vdd.

Latch, RC tap and start-up
^^^^^^^^^^^^^^^^^^^^^^^^^^

``cml_latch`` drives a real ``cml_latch`` from a real ``rx_slicer`` with ±10 mV at its input,
clocked by complementary 6 GHz CMOS clocks, loaded by a real ``rx_c2c`` and two ``rx_rctap`` data
pairs. ``power_up`` ramps the supplies and the 20 µA reference over 1 ns from zero (no operating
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
     - 60 to 300
     - 74 to 395
     - 75 to 394
     - 46 to 220
     - 47 to 220
     -
   * - RC tap τ, slow range, codes 0 to 15 (ps)
     - 251 to 1983
     - 328 to 2624
     - 328 to 2622
     - 187 to 1435
     - 187 to 1434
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
memory of the held bit is within -3.5 to +1.5 mV. Its trim reaches +40/-39 mV at ±16 codes at tt
and +35/-33 mV at ff_cold, and the error-slicer level ±150 mV at tt and ±129 mV at ff_cold. These
slicer figures are from the slicer benches' runs during the latch revision, not from the
``make blocks`` run above.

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

The lane deck runs single-threaded with the sparse solver and a 1 ps step over 228 bit times. In
the CI run above the bench printed 10.9, 9.9 and 10.8 CPU s a simulated bit (``lane_cpu_s_per_bit``,
ngspice's own CPU time) at tt, ss_hot and ss_cold, while eight bench runs shared eight cores. Alone
on a machine with free cores, the same decks took 8.7 to 10.3 s a bit of wall time. A whole lane
bench, with its channel benches and block runs, takes close to an hour a corner, so the lane decides
the CI wall time (57 min 37 s on eight cores, 280 CPU minutes, for the whole ``.ci/run``).

What was not run
----------------

No mismatch run and no wire-load study (doubled ``wire_cap``) was run for this version, and the
transistor lane did not run at ff_hot and ff_cold. The offset, skew and idle benches, the logic and
its flow, the model's bathtub and wake figures are not built. Every such row stands in the pending
list that CI prints.
