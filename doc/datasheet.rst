VETRA datasheet
===============

VETRA carries one bit of a 16-bit die-to-die interface at 12 Gb/s over a 25 mm organic-package
trace, with a forwarded 6 GHz clock. This first version gives the block figures that the blocks were
designed to and the model's first cut; the transistor lane does not yet run to its end. Every figure names the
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

Lane results at the typical corner
----------------------------------

The transistor lane does not run to its end yet. In the ``lane`` bench of ``signoff run`` at tt,
its operating point needed 100 MOhm of shunt on every node, and the transient then stopped at
1.04 ns of simulated time ("timestep too small" on the RX bias reference node), before the first
bit reached the receiver. No lane row is met, and every one stands in the pending list.

The model's figures below come from the ``model`` bench of the same run (transistor block runs at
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
seeds, the receive slice and its 1:4 demultiplexers. The first 40 bits are a preamble, and the bits
after it are compared with those sent. A short transistor run proves no low error rate: the count of
bits compared is given with every error figure. ngspice's devices make no noise in a transient run.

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

In the ``signoff run`` of this version the model stage (channel benches and block runs at one
corner) took 15 to 16 minutes of wall time per corner while eight bench runs shared eight cores. The
lane's CPU seconds a bit and the CI wall time are not measured yet, because the lane does not run to
its end (the design review's DR10 stays open).

What was not run
----------------

No mismatch run and no wire-load study (doubled ``wire_cap``) was run for this version, and no
transistor lane ran to its end at any corner. The offset, skew and idle benches, the logic and its flow, the model's
bathtub and wake figures are not built. Every such row stands in the pending list that CI prints.
