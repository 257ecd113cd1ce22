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

These come from the block benches in ``benches/blocks`` (schematic), at the corners named. The
design review's benches are among them: the slicer's clock-to-output and swing at all five corners,
the RC tap's step response against its code, and the S2D calibration with the shared vref network.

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
     - 13 to 16 ps (tt to ss_cold); divides 10 GHz at ss_cold
     - tx_clkdiv2
   * - ``rx_summer``
     - main gain, τ
     - 1.30, 6.4 ps tt; 1.47, 7.1 ps ss_cold
     - rx_summer
   * - ``rx_summer``
     - h1 at full code
     - 84.2 mV tt (1.33 mV a code), 81.3 mV ss_cold
     - rx_summer
   * - ``rx_rctap``
     - τ, fast range, codes 0 to 15
     - 60 to 301 ps tt, 76 to 396 ps ss_cold, 44 to 219 ps ff_hot
     - rctap_step
   * - ``rx_rctap``
     - τ, slow range, codes 0 to 15
     - 252 to 1986 ps tt, 330 to 2629 ps ss_cold
     - rctap_step
   * - ``rx_rctap``
     - drive window
     - one UI, starting one UI after the sampling edge (78 ps at tt)
     - rctap_step
   * - ``rx_slicer``
     - clock to output, 10 mV
     - 16.8 ps tt, 14.9 ps ss_cold, 21.7 ps ss_hot, 21.0 ps ff_hot, 13.9 ps ff_cold
     - slicer_clk2q
   * - ``rx_slicer``
     - swing, single-ended
     - 288 to 328 mV over the five corners
     - slicer_clk2q
   * - ``rx_slicer``
     - trim step, reach at ±16
     - 2.45 mV and +40/-38 mV tt; 2.07 mV and ±33 mV ff_cold
     - slicer_dac
   * - ``rx_slicer``
     - level DAC reach
     - ±147 mV tt; ±127 mV ff_cold
     - slicer_dac
   * - ``rx_demux``
     - clock to output
     - 9.4 to 19.1 ps over the corners
     - demux_3g

Two block targets of the plan are missed at ff_cold: the slicer trim reaches only ±33 mV of its
±40 mV, and the error-slicer level ±127 mV of its ±150 mV. Neither is a row of the specification
yet, and both are kept on the pending list.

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
