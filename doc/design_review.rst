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
     - Loop bench (row slips, `make lock`), which starts through this restart. Divider bench (restart timing).
       The model's unit test of random ring phases at release (tests/test_model.py).
   * - DR2
     - A calibration that can't succeed walks trim to a rail, moves the balance outside near, loses lock and
       repeats the search for ever.
     - major
     - On cal_fail the trim code held at lock is restored and frozen, and lock is kept.
     - Logic bench cases cal_fail_bb_stuck_1 and cal_fail_bb_stuck_0 (row logic_bench).
   * - DR3
     - With every starving finger on vctrl, Kvco/f is 1.5 to 7 /V and beta leaves its range. Scaling the
       pump current with N is wrong because Kvco follows f.
     - major
     - The pump current is the same for every N. The pump has a 2-bit current code, set by the logic from a
       gain count at a second preset tap (psel).
     - Ring bench prints Kvco per band. The pump bench prints the current of every code. Rows bw_low and
       bw_high (model bench, gain count on the model fitted at each corner).
   * - DR4
     - A near window of 10 ps equals the static error before trim, so lock is never declared.
     - major
     - near is abs(e) < 30 ps, at least 20 ps at the fast corner.
     - PFD bench prints the near window. Logic bench case static_error_13ps (row logic_bench).
   * - DR5
     - Comparing raw errors makes a 2 ps offset read as a large model error.
     - major
     - Each run's mean over the 16 cycles before the step is taken off first.
     - Unit test of the comparison (tests/test_measure.py). Row model_agree is not built yet (the step runs
       in `make lock_step` only).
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
     - The loop bench's control section runs the logic's rule on the transistors' own bb in the same
       transient and prints the codes it visited (row inj, `make lock`).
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
     - Logic bench cases n_changed_in_lock and invalid_n_code (row logic_bench).
   * - DR10
     - The ring's jitter allowance was below the thermal floor of a 1 mW ring.
     - minor
     - The ring's share is 0.6 ps.
     - Model bench's jitter estimate by source at ss (row jitter): the ring gives 1.49 ps, 2.5 times the
       0.6 ps share, and the total of 1.51 ps meets the row.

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
     - PFD bench (enable case). The loop bench's settling run starts with the ring late at tt and ff and early
       at ss (a 50 ps first error), and the divider bench checks the first fb after the restart (row first_fb).
   * - R2
     - Row inj is signed off without the mismatch that causes the sampler offset and the mux skew.
     - major
     - The loop bench runs with a named mismatch seed on every device.
     - Loop bench (seed 21, 10 mV on every device, `make lock`). Mux and sampler bench over eight seeds at
       each corner (row mux_residual).
   * - R3
     - A late reference is not clamped: the ring stops and waits, and the window's close is timed from the
       injected edge. A model that clamps at +T/4 gives the wrong sign.
     - major
     - The divider is built that way (the window closes on the ring phase that the injected edge itself
       makes). The model must hold the ring until the reference arrives.
     - Model unit tests test_late_reference_holds_the_ring and test_early_reference_is_clamped_at_the_window_opening.
       The plus and minus 100 ps steps on the transistor ring and divider are not built yet.
   * - R4
     - A failed calibration can lose lock before trim reaches its rail, so cal_fail is never raised.
     - major
     - If near falls during calibration, the code held at lock is restored and frozen and cal_fail is raised
       before loss of lock is judged.
     - Logic bench cases cal_fail_bb_stuck_1, cal_fail_bb_stuck_0 and cal_fail_near_drop (row logic_bench),
       on the first-cut model parameters rather than the fast corner's.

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
     - Ring bench prints Kvco per band. Rows bw_low and bw_high (model bench): bw_high is not met at tt and ff.
   * - C2
     - Only the pull-down is starved, so the odd stages that feed all four outputs carry a duty error of about
       k (tf - tr)/T. The unstarved rise delay spreads about 1.5x over the corners, which estimates -3.1 % at
       ss and +2.5 % at ff before mismatch.
     - major
     - One output buffer for each p/n pair, switching at the pair's crossings (review of the first loop, L3).
     - Rows duty and duty_w2 (quadrature bench).
   * - C3
     - The select path (tap buffer, gate, mux select) may exceed T/8 at the slow corner, so the window opens
       only 5 to 17 ps before the replaced edge.
     - major
     - The window is taken from the stage 1 pair directly (review of the first loop, L2).
     - Divider bench prints both window edges at the ring node for N = 12, 14 and 16 at each corner (row
       window_margin).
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
     - Model unit tests of the late and early reference (as case R3).

Review of the first closed loop
-------------------------------

The first whole loop on transistors pulled in and then settled into a limit cycle at the typical corner. The
review of that loop named the causes below from the circuits and from loop runs made outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The pump's up and down currents differ by -59 to +43 % under 10 mV draws (code 2, seeds 1 to 6 at tt),
       a charge error of -25 to +20 ps against a trim range of plus and minus 25 ps. Each device takes one
       draw whatever its fins, and the bias and sources sat in weak inversion behind three mirrors.
     - blocker
     - Current-defining devices repeated as several instances out of weak inversion, with few mirrors
       between the up and down sources.
     - Pump bench (cp) over eight named seeds at each corner: worst static error 3.5, 5.8 and 2.3 ps at vctrl 0.35 V (tt, ss, ff) against a trim range of plus and minus 24.7, 30.8 and 20.2 ps. The project's row pump_trim_room holds the range at three times the worst seed's error.
   * - L2
     - The select window opened only 25 to 40 ps before the replaced edge at the ring node, so the loop's
       balance point lay outside it, the injection was clamped and the loop limit-cycled (40 to 240 ps, 7
       slips).
     - blocker
     - The window is centred on the replaced edge at the live mux's input, with at least T/5 on either side
       at every corner for N = 12, 14 and 16.
     - Divider bench (divider) prints both window edges referred to the replaced edge at the ring node for N = 12, 14 and 16 at each corner, and the project's row window_margin holds T/5 on either side. Rows lock_typ and slips run in `make lock`, outside CI.
   * - L3
     - Only the pull-down is starved, so ck0 had 65 to 72 % duty at vctrl 0.15 V and 53 to 56 % at 0.55 V
       (case C2).
     - blocker
     - One output buffer for each p/n pair, with an input latch as strong as its input pair, so both output edges come from the pair's crossings.
     - Rows duty and duty_w2 (quadrature bench, seeds 1 to 8 and 32 at every corner, top-level loads): 1.67 to 1.90 %, with the ring's pull-ups and latch drawn in parts (design notes, Outputs). The fault outbuf_latch_missing must fail row duty_w2.
   * - L4
     - The bands barely move the frequency (band 0 spans 1.84 to 5.67 GHz at tt, Kvco about 18 GHz/V at
       4 GHz), so Kvco at the lock point follows N and corner more than one pump code can follow (case C1).
     - major
     - Open. The model shows it: bw_high is not met at tt and ff.
     - Ring bench prints Kvco per band. Rows bw_low and bw_high (model bench, band search and gain count on the model fitted at each corner).
   * - L5
     - A latch ratio of 1 and of 4 both started in every ring-bench deck at ss, but that bench starts only
       from ring_en after the supply, which may not be the case in which the ring latches.
     - major
     - The start-up bench starts three ways: from ring_en, from a supply ramp with ring_en high, and from the
       divider's forced window.
     - Start-up bench (ring_start) over every band, three seeds and the three ways, rows start and start_w2 at ss. The latch-ratio sweep (`make latch_sweep`) at every corner for ratios 1, 2 and 4.
   * - L6
     - bb was taken from the PFD's own inputs, so the calibration nulled the detector's view and left the
       paths' skew in the injected cycle (11.6 ps with the pump's draws removed, 32.6 ps with every draw).
     - blocker
     - bb samples the ring node and refp at the live mux's inputs.
     - Mux and sampler bench (mux) over eight seeds at each corner: mux skew, sampler offset and their sum, held by the project's row mux_residual (not met: 6.4 ps at tt). Row inj after the calibration's rule on the transistors' own bb runs in `make lock`, outside CI.

Review of the changes of the repaired loop
------------------------------------------

The changes that repaired the first loop (MIST-QUAD architecture as built) were reviewed by one reviewer who
had only the specification, the plan and the list of changes, and who ran no simulation. The figures are the
reviewer's hand estimates. Where a finding rests on a reading of the list that the design does not bear out,
the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Every band spans about 1.8 to 5.7 GHz at tt, so the bands barely tune the ring. At ss, -40 C and
       0.665 V with doubled wires and the full loads, the top end may fall below 4.0 GHz in every band, and
       the lock points move to the ends of the tuning curve, where beta leaves its range.
     - blocker
     - Take the enable out of the current path, drive the floor finger from a band bit at 10 to 20 % of band
       0, weaken the pull-ups so that the fingers set the top end, re-derive the bands at 8 to 12 % steps,
       and run the gain count at the lock point.
     - Open. Rows range_cover and range_cover_w2 (ring bench with the top level's loads), bw_low and bw_high
       (model bench).
   * - V2
     - The sampler compares s4n alone with refp, while stage 1 switches on the pair. With the ring's
       asymmetric edges the seamless point lies between the two crossings, 5 to 15 ps from s4n.
     - major
     - Feed the arbiter from copies of the output buffer's cross-latched input stage on (s4p, s4n) and on
       (refp, refn), and shape refp and refn through a starved replica of the ring stage.
     - Open. Mux and sampler bench (row mux_residual) measures the stage's delay from both inputs.
   * - V3
     - Both window edges rest on the divider's absolute delay. At ss with doubled wires the early side may
       fall to 33 to 44 ps and the close may reach the ring's next edge, stalling stage 1 for up to 7 ps.
     - major
     - Close the window on the s2 pair's edge after injection, open it from an earlier phase gated by the
       count, and make both edges rows at every corner and N with single and doubled wires.
     - Divider bench at every corner (row window_margin, 1.1 ps at ss with N = 16). The doubled-wire run is
       not built yet.
   * - V4
     - The detector's ref and fb paths differ from the mux's view (a reference buffer stage against an output
       buffer and the window gate), so a correct calibration leaves the detector at a skew that, with the
       pump's offset, may exceed the trim range at ss or drop near at ff and trip cal_fail.
     - major
     - Derive the detector's ref through copies of the same buffer and gate, make that skew a row, size the
       trim range to 1.5 times the skew plus the pre-trim error, and judge R4 with the loss-of-lock rule.
     - ref now passes copies of the divider's tap buffer and fb gate in the reference buffer (section Review
       of the reference path change). The loop bench prints the residual of the two paths and the settling
       run's calibrated trim and its end at every corner. The skew as a row and the trim range are open.
   * - V5
     - The ring and quadrature benches left out the top level's dummy buffers and the divider's latch, and
       the latch on s1 loads it only in the last ring cycle of N.
     - major
     - Identical loads on all pairs in every free-running bench; clock the s1 latch every cycle.
     - Ring and quadrature benches now carry the top level's loads (`bench/ring_loads.sp`). The
       once-per-N load change is open.
   * - V6
     - A decision every two cycles is faster than the loop settles, so the walk overshoots, and eight
       decisions from cycle 12 may end before the trim reaches the offset.
     - major
     - Space decisions at 2/beta or more and count bb over at least 8 cycles; in the bench start from the
       model's trim and measure after two reversals.
     - The settling run calibrates from cycle 24, after the pump has settled, with 20 decisions; the loop bench
       prints the codes visited. Decisions still come every two cycles, and the search can end before the
       trim reaches the offset (ss, see the loop bench's log), so the case stays open.
   * - V7
     - The loop bench takes its ss and ff presets from the model fitted at tt.
     - major
     - Presets from the model fitted at the same corner.
     - The presets come from the model fitted at each corner (`bench/presets.json` from `make presets`), and
       the whole loop runs at tt only.
   * - V8
     - Row model_agree has no evidence in CI, and the whole loop's CPU time is over the limit.
     - major
     - The specification's two shorter runs, with the step in the settling run.
     - The loop bench runs the two shorter runs at every corner in CI, with the 20 ps step in the settling run
       and the model fitted to the same corner's block decks running the same step (row model_agree).
   * - V9
     - Seven pair buffers with latches may take the IP past 6 mW.
     - major
     - Input-stage-only dummies, a smaller pair buffer for the divider clocks, and power by block.
     - Row power (loop bench's transistor run, in CI at tt with single and doubled wires).
   * - V10
     - The pump's replica amplifier may have a common-mode gap near vctrl 0.3 to 0.36 V at ss, -40 C and
       0.665 V, where neither input pair conducts.
     - minor
     - Lower-threshold input devices or one pair with a level shift, and a sweep of vctrl at ss and ff.
     - Pump bench: up/down mismatch over vctrl 0.15 to 0.55 V at every corner (13.6 % worst at ss over eight
       seeds). The amplifier's phase margin is not measured yet. The settling run shows the pump driving vctrl
       up for about 16 cycles after cp_en whatever the error, which the amplifier's settling may explain; open.

Review of the corners
---------------------

The corners' landing was read again against the same requirements, with the CPU time of every bench in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The loop bench releases the pump 13 ns after a supply ramp run with uic, and vctrl drifts up by 1 to
       1.5 mV a cycle for 20 to 40 cycles whatever the error. It fails lock and model_agree at ss.
     - blocker
     - Every bias settles before cp_en, as in the logic's sequence. A pre-run with the ring held off hands the
       settled nodes to the run.
     - Pump bench: cp.settle_ns, 116 ns at tt and 192 ns at ss against 3368 ns of logic before cp_en (row
       pump_settle). The whole deck, and the reference buffer with the detector, runs to NaN above a step
       of a few ps, so the loop bench pre-runs the pump and filter alone for 300 ns at 20 ps with the loop
       open (they come first in the top level, so they draw as in the whole deck) and both runs start from
       their nodes. Row lock: 0.067, 0.246, 0.003 and 0.203 ps at tt, ss, ff and with doubled wires (runs
       me2_loop_*, design notes, Loop). Row model_agree is still open (23.7, 23.8 and 20.7 % at tt, ss
       and ff).
   * - K2
     - Quadrature is set by single-instance mismatch in the ring and the buffers' input stage.
     - blocker
     - The third attempt on main, then rows in the buffers' input stage.
     - Not built yet (rows quad, quad_w2, duty pending).
   * - K3
     - CI took 111 of its 120 minutes, which kept two repairs off main.
     - blocker
     - The model fitted from a few bands, decks as short as their figures allow, faults on short benches.
     - Model bench from four ring bands, ring bench with measured stop times, shorter divider staircase and
       mux search (design notes, CPU time). CI's wall time is in the design notes.
   * - K4
     - The injected-cycle measure is called with its anchor on the reference edge.
     - major
     - Anchor half an output period after the launched edge, found from the run's own edges.
     - In the transistor runs ck0 falls at the injection, so the anchor half a period after the first rise
       read the plain cycle after the injected one. The anchor now lies in the middle of the period that
       ends at the first rise after the reference edge (262 against 249.2 ps at tt, run me_loop_tt). Unit
       tests in tests/test_measure.py with the forced edge a rise or a fall, the old anchors reading a
       plain cycle, and swapped edges failing.
   * - K5
     - The gain count reads the tuning curve above the lock point and under-reads Kvco.
     - major
     - Bands that put each target in the middle half of a band, and taps that bracket the lock point.
     - Not built yet (row bw_high pending).
   * - K6
     - The transistor run starts at the fitted ring's vctrl, 3.7 % fast at tt.
     - major
     - Find the start vctrl on the whole deck's own free-running ring at the run's seed.
     - Three probes of the whole deck's first compared edge at the run's seed, side by side, and the
       parabola through their errors set the start for a -15 ps first error: -14.2 ps at tt (run
       exp/p3_tt). Two probes and a line gave -9.0, -13.3, -15.1 and -12.5 ps at tt, ss, ff and with
       doubled wires in the CI run of commit af87a23. No slip, and the correction's slope is positive at
       every corner there.
   * - K7
     - Ten transistor cycles can't hold a calibration nor the 16-cycle rows inj and power.
     - blocker
     - One transistor run: predicted trim, the calibration's rule until bb toggles, 16 held cycles.
     - Built: the run starts at the code where a short deck of the settling run's circuit, started at the
       lock vctrl, ends the calibration's rule (-6 at tt against the settling run's -4, -11 at ff as the
       settling run, runs exp/sc_tt and sc_ff), takes the rule on its own bb after its pull-in (two
       decisions at most), then holds 16 cycles, which settle to 1.1 to 2.3 ps peak to peak (CI run of
       commit af87a23). The two decisions read ring late at every corner and end without a toggle (open
       item transistor_run; rows inj and inj_w2 pending, 17.1 to 23.6 and 5.5 ps).
   * - K8
     - Splitting every multi-fin device grows the whole loop from about 1160 to 1860 devices.
     - major
     - Rows only where the measured share calls for them, with the device count and CPU time recorded.
     - Not changed this round (no rows added to the ring or buffers on main).
   * - K9
     - Benches killed at their own time limits inside a loaded CI.
     - blocker
     - Limits at twice the wall time inside CI, the simulations within the cores.
     - Time limits raised for quad, pump, mux and start-up. Every bench but the loop (two runs) and the
       start-up bench (three decks) and the model bench (three block decks, so that the faults after the rows run shorter) runs one deck at a time under the sign-off tool. CI's wall time is in the
       design notes.

Review of the reference path change
-----------------------------------

ref now leaves refp through a copy of fb's own path (the divider's tap buffer and fb gate) in the reference
buffer. The changed plan was reviewed by one reviewer who had only the specification and the plan with that
change, and who ran no simulation. The figures are the reviewer's hand estimates. The cases are numbered P1 to
P6 here, apart from the second reading's R1 to R4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The divider restarts on ref (request on its fall, armed on its rise), and ref now comes 10 to 35 ps
       later against the ring. That can use up the centring margin of the first window after a restart, or
       move the arm edge next to a ring clock edge, so that the count starts a ring cycle late.
     - major
     - Take the divider's ref from the tap buffer copy's output, which lags refp as the divider's clock lags
       the ring node, or show the restart margins at the ring node with the new ref.
     - Loop bench at every corner: the first fb after the restart, slips over the transistor run (runs
       rb_loop2_*). No restart bench with the reference buffer over N and phase is built yet.
   * - P2
     - The copy loads refp and refn, which can skew them at the mux where bb can't see it, and slows refp.
     - major
     - Equal loads on refp and refn, the slews kept near the ring node's.
     - The copy's input pair loads refp and refn alike (two fins of each type on each). Mux and sampler bench
       (row mux_residual): 4.43 ps at tt against 6.44 with the old buffer (run rb_mux_tt); ss and ff below.
   * - P3
     - That ref tracks fb is the change's whole point, and no figure shows it. The copy sees a fixed-slew
       edge, a static hold input and lighter output loads than the real path.
     - major
     - Print the residual (ref minus refp) minus (fb minus the ring node) at every corner.
     - The loop bench prints path_residual_ps over the transistor run's held cycles and
       settle_path_residual_ps over the settling run's, at every corner and with doubled wires. N = 12 and
       14 and the band ends are not run.
   * - P4
     - The copy's own mismatch adds a random static offset (sigma about 1 ps) to the error before trim.
     - minor
     - Add it to the error budget before trim and check it against near and the trim range.
     - Not built: the residual is read at seed 21 only.
   * - P5
     - The copy's noise reaches the detector through the loop's low-pass, and the reference allocation was
       set before the change.
     - minor
     - Add the copy and the fb path to the jitter estimate as detector-side sources.
     - Not built: the jitter estimate holds the ref branch at its clean voltages and counts the injection
       path alone.
   * - P6
     - The model, the settling run's behavioural divider and the decks that predict the start trim must
       follow the change.
     - minor
     - Fit the detector offset from the new path, and predict the start code from decks that hold the copy.
     - The settling run holds the transistor reference buffer with the copy, and the transistor run starts at
       the code where the settling run's calibration ended (same draws of the buffer, detector and pump).
       Row model_agree stays open.

Review of the transistor run and the model's agreement
------------------------------------------------------

The transistor run and the model's step response were read from the waveforms and step records of a clean-clone
CI run, each reference edge's two path lags taken from the saved ref, refp, fb and s4n. One fresh reviewer then
read the plan as changed, and B6 to B10 are that reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The detector's two paths match only while the mux is idle. With sel high refp drives stage 1's delay
       gates and slows, so ref lags refp by 48 to 51 ps at tt where fb lags s4n by 36 ps (ss: 58 to 60
       against 39). The 12.5 ps (18.6 ps at ss) residual sets most of the injected-cycle error and puts the
       transistors' own null far from the behavioural decks' code.
     - blocker
     - A copy of stage 1 with its mux inputs swapped (B10), so that refp and s4n each drive one stage input
       in both states, and the settling run's top loading refp with a stage held on it. On main, with the
       window's close placed for it (B10). At tt the transistor run's path residual falls from 12.6 to
       5.4 ps and the injected cycle from 20.1 to 6.9 ps (run lead/loop_tt), but the two lags still differ
       by 5.4 ps, against 2.
     - The loop bench prints ref - refp and fb - s4n separately over the held cycles of both runs
       (ref_lag_ps, fb_lag_ps, settle_ref_lag_ps, settle_fb_lag_ps, with least and greatest) beside the path
       residual, at every corner and with doubled wires. Row inj. The path lag bench finds the divider's tap
       latch waiting for s4p's starved fall, and the tapbuf with fb loaded like ref brings the block deck's
       residual within 0.9 ps at tt, ss and ff (runs path/fix_*, design notes, Why ref and fb lagged
       differently). In the loop bench the two lags then agree within 0.40, 1.59 and 0.14 ps at tt, ss and
       ff and 1.19 ps with doubled wires (runs tap_*, design notes, The transistor run at the settling run's
       code, and the ring node's rise). Row inj stays open on the sampler's offset and the rule's lag.
   * - B2
     - The model's gain per reference cycle is about 1.37 times the settling run's, so model_agree misses
       and the bandwidth rows read high.
     - blocker
     - Take each factor of the loop gain from a block deck at the corner.
     - Built: the model and loop benches run a gain deck (detector, pump and filter at a held vctrl, fb
       stepped -20 to +20 ps) and the model takes the pump's delivery from it, and the model bench takes
       Kvco from two plateaus around each lock point. Row model_agree in CI; rerun in Python on the loop
       runs with the tapbuf it reads 10.8, 10.6 and 15.9 % at tt, ss and ff (design notes, The pump's
       delivery, Kvco at the lock point and C from block decks).
   * - B3
     - CI took 115 of its 120 minutes with 13 to 18 simulations at once on eight cores.
     - blocker
     - Keep the simulations at once within the cores, with the decks that a bench starts counted against
       the cores that the tool leaves free, and cut CPU where the measured table shows it goes.
     - Partly met. Every ngspice run and the flow now hold one of the machine's core slots, under the tool
       too, and wait in one queue served by class (the loop bench first) and in the order asked, and the tool
       starts every point at once (bench/spice.py, core_slot; unit tests in tests/test_spice.py). The
       clean-clone CI of commit 7ad36fc held 7 or 8 simulations at once until the faults, never more, and took 99.5 minutes and
       721 ngspice CPU-minutes, inside 100 but not 75, and no point ended within 40 minutes (the loop's at 45
       to 53; design notes, Inside CI; open item ci_time). The start-up, PFD and mux decks were cut without moving
       a figure beyond its resolution; the ring bench's cuts and a coarser settling run moved figures and
       were not kept (design notes, Cuts that were tried and not kept). The pump's rows could not be cut.
   * - B4
     - Two repairs that met their rows were kept on branches and lost.
     - major
     - A repair lands on main in the issue that makes it.
     - The core slots and the trim drive landed on main in the issue that made them. The stage 1 copy did
       not land, because it fails a met row, and its netlist and figures are kept in the design notes. The
       third quadrature attempt and the replica reference buffer are still to be built again (rows quad and
       mux_residual).
   * - B5
     - The trim bits changed by `alter` on ideal DC sources, a zero-time step into the pump's switches.
     - minor
     - Each trim bit comes from a tanh edge through a kit buffer, placed by the control section 100 ps after
       its stop.
     - The loop deck (bench/loop_tb.sp) and its unit test of the trim drive; runs loopdeck/check/short_cal
       and short_cal_old (same codes, errors within 7 fs).
   * - B6
     - A decision every cycle lags the loop, so the first toggle lies several codes past the null.
     - blocker
     - The settling run decides on spans of at least 3/beta cycles and hands over the two codes it tracks
       between.
     - Not built: it costs about 12 cycles a step and 4 to 11 steps a walk, which CI can't hold yet. The
       overshoot shows in the runs of the design notes (The transistor run at the settling run's code, and
       the ring node's rise), and the review of the tapbuf repeats it (case S1).
   * - B7
     - The transistor run's walk costs 30 to 65 CPU-minutes a point.
     - major
     - Two short runs side by side at the settling run's two tracking codes, one of them then taking a
       15 ps step.
     - Built and run outside CI at tt and ss (`make loop_pair`; runs b7/loop_tt and loop_ss): the two runs
       at the short deck's toggle codes read ring late on every held cycle at both corners, so they do not
       bracket the transistors' null (case B1 puts it about 20 codes higher), and the preset's release moves
       the error by 6 to 7 ps after the start, so each run still needs seven cycles of lead. A second run
       costs 26 CPU-minutes a point, so CI runs one, at the toggle code, with the 15 ps step (design notes,
       Two transistor runs at the short deck's codes). The pump's rows could not be cut. The short deck is
       gone: CI's run and `make loop_pair`'s pair now take the settling run's tracking codes, handed over
       while it runs on. With the ring's rise on the behavioural ring node the run at ff read early in 2 of
       16 cycles and at tt before it in 4 of 16, near the transistors' null; elsewhere the held code reads
       one way (runs hand_* and rise_*; design notes, The transistor run at the settling run's code, and the
       ring node's rise). The pair has not been run with the tapbuf.
   * - B8
     - The settling run shares its ring and divider fits with the model, so model_agree can't show an error
       in them.
     - major
     - Beta on the whole deck from three compared errors after a step, printed beside the model's and the
       settling run's.
     - The loop bench prints transistor_beta, settle_beta and model_beta, each 1 - (e3 - e2)/(e2 - e1) from
       the second to fourth compared errors after the step (unit tests in tests/test_loop_analysis.py).
       At tt the settling run gives 0.194 and the model 0.371 (run b7/loop_tt); CI's figures are in the
       design notes.
   * - B9
     - The settling run's own beta at tt is 1.52 times the plan's centre, so mending the model alone leaves
       bw_high failing.
     - major
     - Re-centre the pump code on the measured beta through the gain count on bracketing taps.
     - Not built yet (the band plan, rows bw_low and bw_high).
   * - B10
     - A dummy load that does not track stage 1's input leaves an error that bb can't see; the ring node
       loses stage 1's load in the window and its replaced edge comes about 4 ps early.
     - major
     - The stage 1 copy X1c on the same vctrl, band fingers and enable, on main. With it the divider's
       window margin over T/5 fell to -13.8 ps at ss and -3.1 ps at ff, so the window's closing pull-up is
       now two 20 nm fins in place of one 80 nm fin, which gives 10.13, 9.30 and 10.35 ps at tt, ss and ff
       (runs stagecopy/divider_h_tt, _ss and _ff; design notes, The window's close placed for the stage 1
       copy).
     - `make mux_load` (ring mux load bench) at ss and ff. Without the copy the window moved refp's delay by
       +4.6 ps and the s4n period by -3.9 ps at ss and -4.9 ps at ff. With it refp moves by under 0.1 ps and
       the s4n period by +0.06 ps at ss and +0.95 ps at ff, above the 0.5 ps it asks for, so the bench still
       fails at ff (runs stagecopy/mux_load_ss and mux_load_ff; item mux_load). The divider bench's row
       window_margin in CI.

Review of the loop bench with one transistor run
------------------------------------------------

One fresh reviewer read the specification and the plan as changed by the loop bench's single transistor run
(the plan's loop-bench row) and nothing else. Its cases are R1 to R8 below, in its order. The reviewer's
estimate of beta (about 0.2) is its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The held code comes from a short deck whose ring, mux and divider are behavioural, so no transistor
       bb decision sets or confirms it, and row inj is not shown after a calibration on the transistors' own
       decisions.
     - blocker
     - Run the whole deck at the chosen code and its neighbour in CI, and move the pair until bb changes sign
       between them.
     - Open (item transistor_run). The pair at the short deck's two codes read ring late at tt and ss (runs
       b7/loop_tt and loop_ss), because of case B1, so moving the pair a code at a time would take about 20
       runs, and a second run costs 26 CPU-minutes a point.
   * - R2
     - A decision every cycle lags a loop that corrects about a fifth of its error a cycle, so the held code
       and its neighbour lie on the same side of the null.
     - major
     - Decide only once the loop has settled from the last code, in the logic and in the decks' rule, and
       state the injected-cycle error per trim step.
     - Open, as case B6. The logic already decides on spans of 32 cycles; the decks do not. The injected
       cycle moves by about 0.7 ps a code at tt (design notes, The transistor run's code from a short
       calibration deck).
   * - R3
     - CI judges row inj at one of the two codes between which a bang-bang calibration ends.
     - major
     - Run the pair in CI and judge the row at the worse code.
     - Open. `make loop_pair` runs it outside CI; the two codes read 20.1 and 19.6 ps at tt and 19.0 and
       17.6 ps at ss (runs b7/loop_tt and loop_ss), and CI can't hold the second run yet (item ci_time).
   * - R4
     - No corner is started from both signs of offset, and the transistor run's step has one sign.
     - major
     - Start the settling run from +50 and -50 ps at every corner, and follow the 15 ps step with an opposite
       one.
     - Open. The settling run starts late at tt and ff and early at ss (row lock_start at every corner).
   * - R5
     - The transistor run's count of ring cycles and the sign of its correction are not named figures, and
       only N = 16 runs.
     - major
     - Count ring edges in every cycle, print the correction's sign, and cover N = 12 and 14 outside CI.
     - The bench counts ck0 edges in every reference cycle of the run (figure slips, row slips) and prints
       the correction's slope (correction_mv_per_ps, positive when a late ring speeds up). N = 12 and 14 are
       not run on the whole deck.
   * - R6
     - The plan names no power measurement, and stimulus buffers on the IP's supply would inflate it.
     - major
     - Take row power from the typical transistor run's held cycles, with stimulus buffers on their own
       supply.
     - The row comes from the transistor run's 16 held cycles at 4 GHz with the output buffers and their
       loads. The six trim-bit buffers sit on the same supply but hold their levels in those cycles, so only
       their leakage counts; they are not yet on a supply of their own.
   * - R7
     - The plan gives no CPU time for the loop bench, whose chain runs in series.
     - major
     - Measure each deck's CPU time, state the critical path, and start each corner's transistor chain first.
     - Each deck's CPU time is recorded (bench/cpu_table.py) and the loop's table is in the design notes
       (Two transistor runs at the short deck's codes). The probes and the short deck run side by side, the
       settling run beside them, and the transistor run starts as soon as they end; it is the critical path
       (about 40 CPU-minutes in one deck).
   * - R8
     - Model agreement rests on one beta, while the settling run takes a 20 ps step, so a difference between
       the pump's up and down paths would not show.
     - minor
     - Drive the model from the transistor run's state, code and both steps, and compare cycle by cycle.
     - Open. Row model_agree compares the model with the settling run's 20 ps step cycle by cycle; the
       transistor run's beta is printed beside it (case B8).

Review of the stage 1 copy
--------------------------

One fresh reviewer read the specification and the plan as changed by the stage 1 copy and the re-placed
window close (the plan's ring and divider rows, and the ring and divider sections of the block notes) and
nothing else. Its cases are R9 to R15 below, in its order, each reasoned from the circuit and none shown in a
run yet. Note that X1c already takes the ring's `ratio` (R14).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - At the compared edge refp drives stage 1, whose outputs carry stage 2, a pair buffer, the divider's
       latch and a sampler inverter, while s4n drives the copy, whose outputs carry wire alone. The copy's
       Miller charge then comes during s4n's edge, so the two inputs see different dynamic loads.
     - major
     - Load the copy's outputs with a replica of stage 1's loads.
     - Open. The loop bench prints ref - refp and fb - s4n, 49.5 and 44.1 ps at tt with the copy (run
       lead/loop_tt); CI's figures are in the design notes.
   * - R10
     - In free run s4n and s4p each carry one off gate of the copy's mux that s1, s2 and s3 do not, so stage 4
       is the slowest stage and ck0 and ck180 move against ck90 and ck270.
     - minor
     - One off transmission gate on each node of the s1, s2 and s3 pairs.
     - Open. Rows quad and duty in CI (quadrature bench).
   * - R11
     - Out of lock (force, the ±100 ps steps, an early reference clamped at the opening) the copy ties s4n
       and s4p to refp and refn at opposite levels, and in the skew between sel and seln refp can meet s4n
       through both muxes, so ck and fb may take an extra edge.
     - major
     - Non-overlapping sel and seln of equal depth for both muxes.
     - Open. The divider bench's restarts count fb (row first_fb) and the loop bench counts slips; no bench
       steps the phase by ±100 ps on transistors.
   * - R12
     - One stage held on refp matches neither real state: in the window refp drives the loaded stage 1 and
       the copy's off gate, outside it the light copy and stage 1's off gate, so the short deck's toggle code
       can move.
     - major
     - Load the behavioural top's refp and s4n with the real stage 1 and copy, switched by the behavioural
       divider's sel.
     - Open (item transistor_run). The short deck's code against the transistors' own bb at each corner.
   * - R13
     - The close is an absolute pull-up delay, not a share of the period, and the new margins come from
       nominal devices at three corners, with the close's 20 nm fins tracking the ring's fingers differently
       from the old 80 nm device.
     - major
     - Take the close from a later ring tap, or publish the margins under mismatch.
     - Open. Row window_margin over N = 12, 14 and 16 at tt, ss and ff in CI, nominal devices.
   * - R14
     - The copy's off gates couple switching refp and refn onto s4n and s4p, and its rail pulls down beside
       the ring's when en rises, which the start-up row may or may not see.
     - minor
     - Drive refp and refn in the start-up bench from the reference buffer, and pass `ratio` to the copy.
     - Row start in CI (start-up bench, ss, every band, three seeds, three ways).
   * - R15
     - The copy's finger array on vctrl switches at the injected edge with stage 1, a kick once per reference
       cycle that shows as a spur the ISF estimate leaves out, and its current adds to the power row.
     - minor
     - Count the copy in power and jitter, and feed its finger gates through a small RC if the kick shows.
     - Row power in CI includes the copy (0.321 mW at tt, run lead/loop_tt); vctrl ripple at the reference
       rate is not measured.

Review of the tapbuf, the handed code, the ring node's rise and the gain deck
-----------------------------------------------------------------------------

One fresh reviewer read the specification and the plan as changed by four changes: the divider's tap and its
copy in the reference buffer as a tapbuf, the transistor run held at the code the settling run's rule hands
over, the behavioural ring node's rise taken from the ring, and the model's pump delivery from a gain deck.
Its cases are S1 to S10 below, in its order. Its estimate of beta (about 0.2) and of a code's worth (0.5 to
1 ps) are its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The rule steps the trim every cycle while the error follows a code at about beta a cycle, so the first
       toggle lies 4 to 6 codes past the null in the direction of the walk, and the held code carries that.
     - blocker
     - Decide on settled spans of about 3/beta cycles, or a fast walk to the first toggle and a settled walk
       back, and start the rule once the first error has decayed.
     - Open, as case B6. Seen in the runs of the design notes (The transistor run at the settling run's code,
       and the ring node's rise): the walks up at tt and with doubled wires end 4 to 6 codes past the
       transistors' bracketed null, and every walk down ends where the transistors read late.
   * - S2
     - CI runs one transistor run, so nothing shows that the handed code brackets the transistors' null.
     - major
     - Both tracking codes on transistors in CI, with opposite bb required.
     - Open (items transistor_run and ci_time). `make loop_pair` outside CI.
   * - S3
     - The tapbuf's delay still follows s4n's rise, which moves with vctrl, band, supply and temperature,
       where the copy sees refp's fixed edge.
     - major
     - Give the copy the ring's own edge through a replica stage, or size the trim for the residual left.
     - The loop bench prints both lags at tt, ss, ff and with doubled wires: within 1.6 ps in runs tap_*.
       Crossings, supply and temperature ends, N = 12 and 14 and other bands are not run (item
       review_changes_7).
   * - S4
     - Without the latch the s4 pair's Miller load differs from the other pairs', and the ring bench and
       the model's ring deck still load s4 with an outbuf.
     - major
     - A matched dummy latch in the tapbuf, and the tapbuf in every ring deck.
     - Quadrature bench at ss and ff with the tapbuf: 6.98 and 6.03 degrees, duty 1.29 and 1.51 % (runs
       quad_ss_tap and quad_ff_tap, schematic), against 6.78 and 5.84 degrees and 1.28 and 1.49 % before.
       The ring decks are open (item review_changes_7).
   * - S5
     - A matched 20 to 80 % time does not place the sampler's trip crossing: levels, shape and kickback
       differ, and the slew is read at the lock point only.
     - major
     - A transistor copy of stage 4 driving the settling run's ring node, or a table from the ring deck.
     - Open. The tanh edge is centred on the integrator's Nth edge, so its 50 % crossing does not move. No
       sampler-transfer deck compares the two nodes yet.
   * - S6
     - The gain deck gives one delivery at one code, vctrl and error sign.
     - major
     - Sweep the error, the code and vctrl, and fit delivery and offset against them.
     - Partly: the deck fits -20 to +20 ps of both signs, and the delivery read 0.819 at trim 0 and +3 at tt
       (design notes, The pump's delivery, Kvco at the lock point and C from block decks). vctrl and the code
       range are open.
   * - S7
     - ck now follows s4n alone, so its duty and the divider's enable margin move.
     - minor
     - Make fb depend on ck's rising edge only and re-time the enable.
     - Row window_margin and first_fb in CI (divider bench, tt, ss, ff; 9.16 ps at ss with the tapbuf, run
       path/divider_ss). Cold and hot ends are open.
   * - S8
     - The probes aim the first compared edge at 0 ps, not at the handed code's own balance.
     - minor
     - Hand the settling run's held mean over with the code, and aim the probes at it.
     - Open. The held means read +3.7 to +4.7 ps in runs tap_*.
   * - S9
     - A rule that ends on the rail still hands over a code.
     - minor
     - Hand over a flag and fail the row without a toggle.
     - Built: the handed file holds the toggle and rail flags, and the bench stops on a rail (unit tests of
       tracking_codes in tests/test_loop_analysis.py).
   * - S10
     - The transistor run and the gain deck now wait for the settling run's code.
     - minor
     - Start the probes before the hand-over, and the gain deck independent of it.
     - The probes already run beside the settling run. Each point's wall time is in the design notes (37 to
       46 minutes with four points side by side).
