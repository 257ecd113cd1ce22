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
      completed the transistor lane.

Operating point of the mixed lane
   With the summers, slicers and RC taps as transistors but some stand-ins left, the operating point
   failed, and later the first time step failed on the bias reference nodes and on the dividers'
   reset nodes. The behavioural expressions switch hard at their thresholds, and the weak-inversion
   bias mirrors leave nodes with almost no conductance. Every lane and block deck now sets
   ``rshunt`` of 1 GOhm, as the transmit benches already did, and the lane was closed on
   transistors alone, which started cleanly. A 100 fF capacitor on the reference pins did not help
   and was taken out again.

Lane run time
   The first complete transistor lane advanced about 0.5 ns of simulated time a minute with the
   default sparse solver. In a 1.2 ns trial on the same loaded machine, KLU reached the end in
   under 2.5 minutes where the sparse solver took about 5, so every lane and block deck uses it.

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
