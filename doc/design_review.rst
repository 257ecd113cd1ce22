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
     - The error slicer carries the signed 7-bit level DAC (``rx_slicer``, ``l0`` to ``l6``). The
       LMS logic and its bench are not built yet, so the finding is not covered yet.
   * - DR2
     - A CMOS clock used as a CML tail halves the current at the slow corners, and the h1 loop then
       needs 85 ps against an 83.3 ps UI at ss_cold.
     - high
     - Every clocked CML stage draws its tail from ``ib``; clock-to-output at most 30 ps at ss_cold
       for a 10 mV input.
     - The slicer block bench (clock-to-output and swing at all five corners, loaded by its next
       stages). The lane at ss_cold runs in CI but does not run to its end yet; its rows are open.
   * - DR3
     - Idle stopped the RX divider chain and the clock lane, so the logic lost its clock and wake
       could never be taken.
     - high
     - The divider chain is fed from the ungated ``cku`` and never stops; the clock driver,
       ``rx_ckrcv`` and ``bias`` stay on in idle.
     - ``rx_clkbuf`` has the ungated outputs and the RX slice feeds its dividers from them. The idle
       and wake logic, its bench case and the idle bench are not built yet (not covered yet).
   * - DR4
     - The LMS exit tests contradicted each other, so a tail beyond reach ended as "done".
     - high
     - "Pinned" is tested first; settled means a 64-update average within 1 LSB for four windows;
       the time-out is four times the longest settling seen in the model.
     - Not covered yet: the logic and its tail-beyond-reach case are not built.
   * - DR5
     - Slicer calibration with the summer in the path left 20 to 24 mV sigma against a 40 mV trim.
     - high
     - A signed 6-bit offset DAC on each summer's loads, calibrated after the slicers.
     - ``rx_summer`` carries the offset DAC (``o0`` to ``o5``). The offset bench with 30 seeds is not
       built yet (not covered yet).
   * - DR6
     - vref misses the data centre by the driver tails' mismatch, 8 to 11 mV sigma at the pad.
     - medium
     - A DC loop moves the S2D trim during LMS until +dLev and -dLev balance.
     - Not covered yet: the loop is part of the logic, which is not built.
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
     - The clock-buffer trim bench (delay against code at tt, ss_cold and ff_cold). The phase scan
       of the model at each corner and the end-of-range test come with the phase search logic (not
       covered yet).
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
     - Partly. The lane's CPU time is measured: about 10 to 11 CPU s a simulated bit at tt, ss_hot
       and ss_cold in CI (datasheet, run time), and the lane bench prints it. The CI wall time is in the
       README. The offset bench and the faults are not built yet.
   * - S1
     - The TX and RX dividers start independently, so the RX word can start at any of 16 bit
       positions, and PRBS7 (period 127) reads error-free at every one of them. Mission words would
       arrive split across two sent words.
     - high
     - After the phase is set, the TX sends a repeated word with a unique boundary and the RX slips
       bits until it matches, checked from all 16 starting offsets.
     - Not built yet: the word alignment is part of the logic. The lane's own compare aligns by
       search and says nothing about the word boundary.
   * - S2
     - The phase is fixed after training, while about 70 ps of unmatched clock path can drift by
       0.13 UI between the supply and temperature extremes.
     - high
     - A slow phase-tracking loop on the data and error signs in mission mode and early in wake; a
       model case that trains at one extreme and runs at the other.
     - Not built yet (logic and model case).
   * - S3
     - LMS runs before the phase search, when the slow-corner clock can sample outside the eye.
     - high
     - Sweep the phase with preset tap codes before LMS; add each corner's clock arrival with the
       8 ps skew to the model.
     - Partly: the model's block runs already measure the clock arrival at the corner (``rx_clkbuf``
       at three codes behind the real forwarded-clock path) and choose the phase before the taps.
       The training sequence is not built yet.
   * - S4
     - The plan did not say whether the dividers are fed before or after the phase trim. After it,
       a jump of the code from 63 back to 32 can shorten a half cycle to about 20 ps; before it, the
       data moves against the demux clock by up to 126 ps.
     - high
     - Feed the dividers from the trimmed clock, and move the trim one step at a time, also on the
       return to the centre; simulate a code sweep with the dividers running.
     - ``rx_clkbuf`` takes ``cku`` after the trim. The one-step rule belongs to the phase search
       logic, and the sweep with running dividers is not simulated yet (open).
