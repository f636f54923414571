Design review table
===================

The project's own table of every finding of Jarrow's design review (R1 to R19, the document
"Design review of the plan" and its sections "Review of the revision after the first circuit"
and "Review of the margin step (after the specification was built)") and of the second
review's five cases. For each: the failing case, its severity, the fix or the
reason for none, the test or run that would show it if it came back, and its latest figure with
the run that made it. Severity: **high** breaks a binding row or the function, **medium** breaks
a budget or a check's honesty, **low** costs margin. "Schematic" figures come from the transistor
netlists in netlist/; "extracted" from the drawn column (layout/column.tcl) after extraction.
Runs named here: **CI-07034c7**, the `.ci/run` of commit 07034c7 on a clean clone (README,
section Results), which the row Read pattern cites; **CI-0856e9b**, the `.ci/run` of commit
0856e9b on a clean clone, which rows R1, R17, R18, R20 and R27 cite; **CI-424e059**, the one of commit
424e059 on the circuit before the margin step, which the other rows still cite (not updated
row by row on this issue); **sim**, `signoff sim` of the named bench on the submitted
netlists; **column**, `signoff run signoff/column.toml`.

.. list-table::
   :header-rows: 1
   :widths: 6 20 6 24 22 22

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Test or run that covers it
     - Latest figure (run)
   * - R1
     - Replica fires early: split at SAE under 100 mV at slow or sf_cold, far column
     - high
     - RWL carries a row's gate load and wire, RBL a real bitline's loads; K and the
       detector set by simulation (issue 6: K = 8, one high-threshold detector stage, SAE in
       two gates, so that the replica no longer fires late either). Relapsed once the drawn
       column entered the macro (14.9 mV at slow: the rows' extracted wire is 57 fF, the RWL
       estimate was 7 fF); RWL now carries half the extracted row with a half-size driver
       (design notes 55 to 57)
     - ``macro``: ``bl_split_mv`` at the far column at SAE, every corner (row bitline_split);
       ``column_read`` on the extracted column
     - bitline_split at SAE 255.3 / 245.1 / 223.0 / 216.5 / 232.2 mV at typ / slow / fast / sf_cold / fs_hot (CI-0856e9b macro; K = 14, design notes 84); before, 401.1 / 379.9 / 349.0 / 329.5 / 374.3 mV (CI-424e059); column_read 555 mV worst at slow (column with the
       2 um pull-ups, fixed 0.4 ns WL to SAE, extracted; 691 mV with the 1 um ones)
   * - R2
     - Writes ended by the read replica do not complete at sf_cold
     - high
     - Write pulse = DONE plus a write delay (kit delay cell); reads and writes end from one
       event
     - ``macro`` at sf_cold (row function: every write checked by the reads after it);
       ``write_margin`` (``make write-margin``, not in CI: the column's write at sf_cold with
       30 mismatch samples against the control's write delay; runs/write_margin.csv)
     - function at sf_cold: 0 bits (CI-424e059 macro); write margin: the write delay at least
       3.23 times the slowest sample's flip time (1122 ps against 245 ps; sim write_margin,
       extracted column, commit 0b0a451; 4.23 times on the schematic column, commit d368d0d)
   * - R3
     - Blocks on a virtual rail with their body on that rail
     - medium
     - Every block on VVSS has a body port tied to VSS; no kit cell on VVSS; the drawn column's
       substrate ties all on VSS
     - Read in the netlists; LVS of the drawn column (column), which compares every device's
       bulk
     - LVS match, 116 devices (column)
   * - R4
     - RDY, ISO and the clock gate one edge off at both ends of power-down
     - high
     - Access only where RDY was already 1; entry drops RDY at E0, ISO at E1, park at E2;
       latch-based clock gate
     - Sequencer's Icarus bench (``seq``: RTL and netlist, edge by edge); ``wake`` reads from
       the first edge after RDY
     - seq_bench 0, seq_reset 0 (CI-424e059); wake_up 44.09 ns worst (slow, any PD phase) and 0 bits lost at every corner (CI-424e059 wake)
   * - R5
     - Retention benches never reached retention
     - high
     - Retention, wake and hold-SNM benches start from the DC-solved retention state; the
       retention bench prints no current if VVSS or VDDL moves over 2% from DC
     - ``retention`` (its 2% check), ``wake`` (rails at PD against DC), ``hold_snm``
     - retention_current 129.5 nA at fast with VVSS 726.5 mV and VDDL 3.9 mV, settled (CI-424e059 retention); wake: VVSS 532.3 mV at PD's fall against 532.3 mV at DC at slow (CI-424e059 wake)
   * - R6
     - Retention budget ten times wrong
     - high
     - Three domains (array on VVSS, logic behind a header, hand-written keeper on VDD);
       issue 6: PMOS diode clamp, 2 um pull-ups, precharge and replica on VDDL, keeper's off
       devices stacked or long
     - ``retention`` at fast with the split by supply branch (row retention_current)
     - retention_current 129.5 nA at fast: array 94.5, keeper 12.7, header 22.3 nA (CI-424e059 retention)
   * - R7
     - CI over 30 minutes
     - medium
     - Benches budgeted per corner and sample (doc/ci-budget.md); hold_snm on a small deck;
       long sweeps are make targets
     - ``.ci/run`` prints its wall and CPU time on exit
     - CI-424e059: 47.7 min wall, 359.1 core-minutes (README, CI time)
   * - R8
     - Read charge half the real figure
     - medium
     - Budget 2.0 pC; D registers clocked on writes only; issue 6: the replica fires earlier,
       so the bitlines swing less
     - ``macro`` ``i_read_ua`` at typ (row read_current)
     - read_current 241.0 uA at typ (CI-424e059 macro)
   * - R9
     - SA offset budget could not be met as planned
     - high
     - Budget 11 mV; input pair 0.6 um2; p and q capacitors; issue 6: the offset bench feeds
       the SA from floating bitlines, so kickback counts
     - ``sa_offset``, 50 samples at every corner (row sa_offset_sigma)
     - sa_offset_sigma 10.30 / 10.11 / 13.21 / 8.94 / 11.24 mV (CI-424e059 sa_offset)
   * - R10
     - Estimator degenerates in the column's dimension; its error paths fail
     - high
     - Minimum-norm start from a fitted margin, SVD above the noise edge, at most three
       directions, 100 weighted failures and ESS 100 before the stop, upper bound on zero
       failures, garbled results raise
     - tests/test_highsigma_estimator.py, tests/test_highsigma_column.py (``make test``)
     - passed in CI-424e059's ``make test`` (94 tests)
   * - R11
     - A read that upsets its cell after sensing is never caught
     - high
     - ``macro`` reads the inverse pattern twice
     - ``macro`` errors (rows function_typ, function)
     - function 0 bits at every corner, the inverse read twice (CI-424e059 macro)
   * - R12
     - No clamp to VSS holds array retention near 90 nA at fast and the hold SNM at cold and
       slow
     - high
     - Cell pull-ups L 2 um; the clamp is a PMOS diode with its n-well on VDD, which tracks
       the cells over the corners (strong at sf, body effect larger at 1.32 V); the replica
       leaves the retained rail
     - ``retention`` (fast) with VVSS; ``hold_snm`` at every corner with VVSS
     - retention_current 129.5 nA at fast (VVSS 726.5 mV); hold SNM worst 291.6 / 185.2 / 195.9 / 190.9 / 143.4 mV (CI-424e059 retention, hold_snm)
   * - R13
     - The benches' 1 TOhm shunts would set VVSS at sf_cold
     - high
     - rshunt raised to 1e15 ohm; the retention bench prints the shunts' estimated share of
       the clamp current (``shunt_pct``)
     - ``retention`` prints ``shunt_pct``; VVSS at sf_cold with and without the shunts is in
       doc/design-notes.md
     - shunt_pct 0.0007% at fast (CI-424e059 retention); VVSS at sf_cold 420.25 mV without shunts, 420.23 mV with 1e15 ohm (design notes, note 54)
   * - R14
     - A series isolation device cannot both meet a 10 nA bitline share and keep the read
     - high
     - No series device: the precharge's source moves to VDDL (its n-well stays on VDD), so in
       retention the bitlines float near the collapsed VDDL and the SA gates no longer tunnel;
       nothing stands between a bitline and the SA, so the split is read where the SA sees it
     - ``retention`` (bitline voltage ``bl_mv`` and the header branch); ``macro`` read
     - bitline 129.5 mV in retention at fast with VDDL at 3.9 mV (column 0, floating), header branch 22.3 nA (CI-424e059 retention); the read: function 0 bits (CI-424e059 macro)
   * - R15
     - The CI-time levers named do not reach 40 minutes
     - high
     - hold_snm on a small deck; solver options tried on whole runs at every corner
       (doc/design-notes.md, notes 28 and 67); KLU on the wake bench, the model's decks and
       the short read
     - ``.ci/run``'s time on exit; doc/ci-budget.md
     - CI-fac7b0d: 45.3 min wall, 335.5 core-minutes (the macro 207.0); CI-804a8a0: 47.4 min
       wall, 350 core-minutes (the macro 217.5 of them, the model 31.0
       with KLU), over the budget (signoff/pending, ci-budget); CI-636fd62: 63.8 min, 373;
       CI-ae9894c without the model bench: 49.7 min, 315
   * - R16
     - The 20,000-run Monte Carlo would enter CI as a recorded figure
     - medium
     - ``make yield`` and ``make yield-mc`` are make targets with records in runs/; their
       stretch rows stay on signoff/pending and name the record
     - signoff/pending (bench-yield, bench-yield_check)
     - runs/yield.csv (design timing, not converged, commit 76294b8); runs/yield_mc.json
       (make yield-mc, fourth attempt, commit 5b18015: importance sampling 8.685e-3 at cv
       0.03, inside Monte Carlo's 166 of 20,000, interval 7.09e-3 to 9.66e-3; the third, at
       cv 0.1, 9.674e-3, just outside, in runs/yield_mc_history.jsonl)
   * - Case 1
     - The sequencer came back from power-down in no defined state
     - high
     - The keeper's wake reset (RST_N and VDDL valid and not parked) into the sequencer, the
       access-pulse flop and the output latches
     - ``wake`` (starts with VDDL collapsed); ``seq`` reset test
     - retention_data 0 bits at every corner, Q 0 before the first read (CI-424e059 wake); seq_reset 0 (CI-424e059 seq)
   * - Case 2
     - Wordline parks released with the drivers unpowered
     - high
     - A second keeper latch holds the parks and clamps until the sequencer drops ISO
     - ``wake_ramp`` (``make wake-ramp``, not in CI; runs/wake_ramp.csv): the wake bench with
       1, 2 and 4 times VDDL's 2 pF decap (the header's kit MOS decap added in the bench), the
       logic domain's state elements (sequencer and control flip-flops, clock-gate latches,
       output latches) held at all-0 or all-1 while VDDL rises; wake reset before the first
       wake edge, RDY at edge 5, the 16 words read
     - sim wake_ramp, extracted column, runs/wake_ramp.csv: at the design's 2 pF, all four runs
       passed (0 bits, RDY at edge 5): slow all-1 46.98 ns (reset 2.60 ns before the first wake
       edge; commit d63d291), slow all-0 46.98 ns (2.84 ns), fast all-1 and all-0 45.22 ns
       (6.12 and 6.14 ns; commit 76294b8). With 2x (all-1) and 4x (all-0) decap at slow the
       reset came 0.59 and 6.13 ns after the first wake edge, RDY at edge 6, the read planned
       at edge 6 refused as the protocol says (8 bits), no data lost, no hang, 56.9 and 56.8 ns:
       the four-edge wake holds up to about 1.8 times VDDL's capacitance at slow, a design rule
       (design notes, note 59). Again with N = 2 (commit 0fe5ebf): the four runs at 2 pF 0
       bits, RDY at edge 4, VDDL at the earliest RDY of any phase 96.1 to 98.6%; 2x decap 0
       bits, 92.6%; 4x 0 bits but 86.8%, and its worst phase about 52.9 ns: the rule is now 2
       times at slow (design notes, note 78)
   * - Case 3
     - A wake bench could pass without reaching retention
     - high
     - Benches start from the DC-solved retention state; rails printed at PD against DC
     - ``retention`` 2% check; ``wake`` prints ``vvss_pd_mv`` against ``vvss_dc_mv``
     - vvss_pd_mv against vvss_dc_mv: 532.3 against 532.3 mV at slow, 726.4 against 726.5 mV at fast (CI-424e059 wake)
   * - Case 4
     - PD withdrawn during entry could hang the macro
     - high
     - PD = 0 dominates the keeper's state latch; the sequencer returns to its wake count
     - Icarus bench withdraws PD at E0, E1, E2 and in park (``seq``); ``pd_short``
       (``make pd-short``, not in CI; runs/pd_short.csv): the whole macro from awake, PD
       withdrawn after E0, E1, E2 and two Park edges, at slow and fast, then RDY and the 16
       words read
     - seq_bench 0 (CI-424e059); sim pd_short, extracted column (commits d63d291 and, fast E1,
       76294b8), 8 runs: 0 bits
       wrong, RDY back in every run (N = 3 then). Again with N = 2 (commit 0fe5ebf, 8 runs): 0
       bits wrong, RDY back in every run; after E0 and E1 RDY at edge w + 2 (w the first edge
       that sampled PD = 0), 24.6 ns at slow and 24.2 ns at fast from PD's withdrawal; after E2
       and in Park the keeper's reset restarted the count, RDY at w + 1, 14.6 and 14.2 ns
       (design notes, note 79)
   * - Case 5
     - Bitline leakage left out of the retention budget
     - high
     - Issue 6: bitlines float near the collapsed VDDL in retention (see R14); write-driver
       sources on VVSS
     - ``retention`` header branch and ``bl_mv``
     - header branch 22.3 nA; bitline 129.5 mV in retention at fast, VDDL 3.9 mV (CI-424e059 retention)
   * - R17
     - Wake-up met only at the bench's PD phase: PD acts on the keeper at once, whatever CLK
       does, so the wake reset lands at any phase, and a reset just after an edge costs
       reset + (N + 1) T + first access (52.69 ns at slow with PD 0.3 ns after edge 2, N = 3)
     - high
     - The sequencer counts N = 2 edges (one flip-flop changes at each); the keeper's reset
       path lost two detector and two buffer stages; SAE is held low under the wake reset
       (DONE pulsed during VDDL's ramp and set the output latches); the datasheet says PD acts
       at once and must not glitch (design notes 70 to 73)
     - ``wake`` (rows wake_up and retention_data) prints the worst phase's figure, rst + (N + 1)
       T + first access from its own run, beside its own phase's; ``make wake-phase`` (not in
       CI; runs/wake_phase.csv) runs the bench with the reset just after and just before an
       edge at slow and fast; ``seq`` with its planted wake-count fault; ``make wake-ramp`` and
       ``make pd-short`` again with N = 2
     - wake_up at any PD phase 37.69 / 41.32 / 37.33 / 37.54 / 40.49 ns at typ / slow / fast /
       sf_cold / fs_hot, 0 bits lost (CI-0856e9b wake; 39.42 / 44.09 / 39.05 / 39.85 / 42.95 ns in
       CI-424e059); make wake-phase not run again on this circuit (signoff/pending, records-stale);
       on the earlier circuit runs at chosen phases within their
       bench's figure, e.g. slow with the reset 0.34 ns before an edge that did not count 43.58
       ns (runs/wake_phase.csv); seq_bench 0 and the planted wake-count fault caught
       (CI-424e059)
   * - R18
     - The split would be cut before the periphery that sets it is drawn; the spread of WL to
       SAE over the shared control, decoder and replica is measured nowhere
     - high
     - The predecode lines PA, PB (6 fF each) and the replica's RWL, RBL, RBLB wires estimated at
       the level above their leaves; the split set by K = 14 and the detector for 150 to 250 mV
       at the worst corner; the mismatch short read; column_read at the design's WL to SAE per
       corner (design notes 83, 84, 86). Open: ``make yield`` at the design's timing less three
       sigma of the spread (signoff/pending, review-R18)
     - ``macro`` bl_split_mv (row bitline_split); ``make read-short-mc`` (runs/read_short_mc.csv,
       not in CI); ``column_read`` in signoff/column.toml at each corner's tws
     - WL to SAE sigma 23.3 ps at slow, 7.6 ps at fast; split smallest of 30 samples 159 mV at
       slow, 146 mV at fast (read right after a write; make read-short-mc, commit 72bdf9a);
       macro split 216.5 mV at sf_cold, the worst corner (CI-0856e9b); column_read 441.3 mV
       at fast at the design's WL to SAE (CI-0856e9b column)
   * - R19
     - Read stability has no bench, and the estimator counts only the sense amplifier
     - high
     - ``read_stab`` bench: the drawn column's reads in mismatch, far and near cell, each value,
       with the static read SNM beside them; the column evaluator fails a read that flips the
       accessed cell and carries one column's share of the footer on VVSS (design notes 74 to
       77)
     - ``make read-stability`` (not in CI; runs/read_stability.csv); tests/test_highsigma_flip.py
       (a planted weak cell flips; a narrower footer moves the margin); ``make yield
       VDD=1.32 CORNER=fast`` (runs/yield.csv)
     - sim read_stab, extracted column, 50 samples a corner (commits 921d37e and d151e13, the
       column unchanged between them): 0 flips at fast and fs_hot; static read SNM worst 0 mV
       at fast (1 of 50; mean 28.3, sigma 13.0 mV) and 37.7 mV at fs_hot. make yield at fast,
       1.32 V: no failure in 3000 simulations, 95% upper bound 1.53e-3, not converged (the
       search does not reach the flips: design notes 76)
   * - R20
     - SAE is kept from the wake ramp by timing, not by logic
     - high
     - SAE's static input also takes the replica's PRE_NR, high only inside an access's own
       pulse and low whenever the pulse flop is in reset (design notes 85)
     - ``wake`` (q_early_bits at every corner, row retention_data's bench); ``make wake-phase``
       (not rerun on this circuit: signoff/pending)
     - q_early_bits 0 at all five corners (CI-0856e9b wake)
   * - R21
     - The cell's read disturb has no failure probability; the estimator cannot reach a flip
     - high
     - Not built yet: the graded cell margin and the evaluator's VDDL behind the header
       (design notes 76, 77); the cell's static read SNM at fast (mean over sigma at least 4)
     - signoff/pending (review-R21, bench-yield)
     - not run this issue; the last record: static read SNM at fast mean 28.3, sigma 13.0 mV
       (make read-stability, commit 921d37e)
   * - R22 to R26
     - The drawn core's plan: data pairs joined by abutment, the SAE path outside the core, the
       Q driver's place, no row seeing the drawn wiring, CI budgeted in core-minutes
     - high
     - The drawn core's issue (not started); R26's budget as wall time comes with it
     - signoff/pending (review-R22-R26)
     - not built
   * - R27
     - CI's time doubles on a slower machine of the same kind
     - high
     - A reference run that CI times alone first (bench/ref.sp, ``make ci-ref``), each bench's
       core-minutes and CI's CPU time as a ratio to it printed on exit (scripts/ci_times.py);
       trapezoidal integration (xmu 0.4) on the macro and wake benches (design notes 81, 82, 89)
     - ``.ci/run``'s closing lines; doc/ci-budget.md
     - CI-0856e9b: 40.6 minutes, 278.6 core-minutes, reference run 30.6 s (546 of them);
       macro 154.3 and wake 33.3 core-minutes against 215.2 and 47.4 (CI-424e059); a quarter
       off as a ratio not reached (signoff/pending, ci-budget)
   * - Read pattern
     - Reads alternating words 0 and 15 change every address and Q bit: 254.9 uA at typ
     - high
     - Write delay line quiet on reads (design notes 92)
     - ``read_toggle`` (row read_current_toggle)
     - 246.8 uA (CI-07034c7)
   * - D during reads
     - D changing at every read switches the D registers' master latches; reported above 250 uA
       at typ
     - high
     - None: not repaired
     - none: no bench drives D during reads
     - not run here; signoff/pending (read_current-d-inputs)
   * - Wake edge
     - CE high at the edge releasing the wake reset starts an access; Q shows an unread word
       (sf_cold)
     - medium
     - Datasheet: Q undefined from the first wake edge to the first read; CE's exception
     - none: words only
     - not run here
