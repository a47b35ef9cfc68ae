Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it and reported the faults below, each with the case that shows it. The plan was
changed to answer every one, and no requirement was eased. A second reading of the plan added the cases R1 to
R4. Each row names the test or run that covers it, or says plainly that it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - After the band search the loop closes at the divider's random phase. The reference can sit up to 2 ns
       from the window, the first pump pulses throw vctrl by up to 160 mV, and many starts leave the tuning
       range with output-cycle slips.
     - major
     - When inj_en rises the divider forces the window open over the low half of the reference, so the ring
       stops and waits, and restarts on the next reference edge. The counters restart from that edge. cp_en
       rises one reference cycle after inj_en.
     - Loop bench (row slips), which starts through this restart. Divider block bench (restart timing). The
       model's random-phase unit test is not built yet.
   * - DR2
     - A calibration that can't succeed walks trim to a rail, moves the balance outside near, loses lock and
       repeats the search for ever.
     - major
     - On cal_fail the trim code held at lock is restored and frozen, and lock is kept.
     - Not built yet (logic bench case "calibration can't succeed").
   * - DR3
     - With every starving finger on vctrl, Kvco/f is 1.5 to 7 /V and beta leaves its range. Scaling the
       pump current with N is wrong because Kvco follows f.
     - major
     - The pump current is the same for every N. The pump has a 2-bit current code, set by the logic from a
       gain count at a second preset tap (psel).
     - Ring bench prints Kvco per band. The pump's current code is in the pump block bench. The model rows
       bw_low and bw_high are not built yet.
   * - DR4
     - A near window of 10 ps equals the static error before trim, so lock is never declared.
     - major
     - near is abs(e) < 30 ps, at least 20 ps at the fast corner.
     - PFD block bench prints the near window at each corner. The logic case with a 13 ps static error is not
       built yet.
   * - DR5
     - Comparing raw errors makes a 2 ps offset read as a large model error.
     - major
     - Each run's mean over the 16 cycles before the step is taken off first.
     - Unit test of the comparison (tests/test_measure.py). Row model_agree is not built yet.
   * - DR6
     - Two ring phases 90 degrees apart bound a window of T/4 or 3T/4, never plus and minus T/4.
     - major
     - The window is opened by the phase 90 degrees before the replaced edge and closed by the phase 90 degrees
       after it. The retiming delay stays under T/8.
     - Divider block bench prints both window edges against the replaced edge.
   * - DR7
     - Measuring inj with the model's trim tests the model's offset, not the circuit's calibration.
     - major
     - The loop bench applies the calibration rule to the transistors' own bb decisions.
     - Not built yet. Until the calibration exists the loop runs with trim at zero, and row inj is pending.
   * - DR8
     - The plan's benches needed about 22 CPU-hours, past CI's limits.
     - blocker
     - A CPU budget per bench, a few mismatch seeds, a ring fit from few bands, and the two-run loop when the
       whole loop takes over 30 minutes a corner.
     - Measured CPU times in the design notes. Each bench prints how many simulations it ran (figure sims).
   * - DR9
     - A change of N in lock drives vctrl to 0 V and sets the sticky loss-of-lock flag.
     - minor
     - A write to N, band, icp or their overrides repeats the sequence from the search without the sticky
       flag. An invalid N code is refused at the register.
     - Not built yet (logic bench cases).
   * - DR10
     - The ring's jitter allowance was below the thermal floor of a 1 mW ring.
     - minor
     - The ring's share is 0.6 ps.
     - Not built yet (model jitter estimate by source).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The PFD has no reset. Earlier reference edges leave UP set, the first fb clears it, and from then on
       UP lasts from each reference edge to the next fb, so a ring that starts slightly fast is driven to the
       rail.
     - major
     - The PFD has an enable (cp_en). Both flip-flops are held reset until it rises, and it is taken in on the
       reference's falling edge.
     - PFD block bench (enable case). Loop bench starts from both signs of vctrl offset: not built yet.
   * - R2
     - Row inj is signed off without the mismatch that causes the sampler offset and the mux skew.
     - major
     - The loop bench runs with a named mismatch seed on every device.
     - Loop bench (seed 21, 10 mV on every device). The short mux and sampler bench over eight seeds is not
       built yet.
   * - R3
     - A late reference is not clamped: the ring stops and waits, and the window's close is timed from the
       injected edge. A model that clamps at +T/4 gives the wrong sign.
     - major
     - The divider is built that way (the window closes on the ring phase that the injected edge itself
       makes). The model must hold the ring until the reference arrives.
     - Not built yet (model, and plus and minus 100 ps steps on the transistor ring and divider).
   * - R4
     - A failed calibration can lose lock before trim reaches its rail, so cal_fail is never raised.
     - major
     - If near falls during calibration, the code held at lock is restored and frozen and cal_fail is raised
       before loss of lock is judged.
     - Not built yet (logic bench at the fast corner with both stuck values of bb).

Review of the changes
---------------------

The changes of the first closed loop (MIST-QUAD architecture as built) were reviewed by one reviewer who had
only the specification, the plan and the list of changes, and who ran no simulation. The figures are the
reviewer's hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The bands move the frequency by only 20 %, so the band search can't place each N near the middle of
       vctrl. With the floor finger carrying most of the current at the low end, the local Kvco/f at the lock
       point differs by about 2x between N = 12 and N = 16 at the fast corner, and one pump code can't hold
       Kvco Icp within 0.64 to 1.47 of nominal for every N.
     - major
     - Open. Give each band finger its own floor so the bands span about 2x again, or set icp per N from a gain
       count near each lock point.
     - Ring bench prints Kvco per band. Rows bw_low and bw_high (model) are not built yet.
   * - C2
     - Only the pull-down is starved, so the odd stages that feed all four outputs carry a duty error of about
       k (tf - tr)/T. The unstarved rise delay spreads about 1.5x over the corners, which estimates -3.1 % at
       ss and +2.5 % at ff before mismatch.
     - major
     - Open. An output stage switching at the crossings of the p and n nodes, or outputs from the even stages.
     - Row duty (quad bench), not built yet.
   * - C3
     - The select path (tap buffer, gate, mux select) may exceed T/8 at the slow corner, so the window opens
       only 5 to 17 ps before the replaced edge.
     - major
     - Open. Measure the retiming at ss. If it exceeds T/8, take the window from the s1 taps.
     - Divider block bench prints both window edges against the replaced edge (direct phases, not through the
       tap buffers). The retiming through the tap buffers is not measured yet.
   * - C4
     - The floor finger's gate is at vdd, so supply noise pushes the frequency (about 1.6 /V at ff, 3 GHz).
     - minor
     - Open. Bias the floor from a reference on vssr, or state the pushing in the datasheet.
     - Not built yet (datasheet).
   * - C5
     - A late reference now holds the window open, so the clamp is one-sided. A model with a clamp at both
       window edges gets cold start and relock wrong.
     - minor
     - The model must hold the ring until a late reference arrives (as case R3).
     - Not built yet (model).
