# CI budget

## As a ratio to the reference run (margin step, design review R27)

Machines of the project's kind differ twice in speed (the same figures took 47.7 minutes and
359 core-minutes on one, 97.8 minutes and 713 on another) against CI's landing limit of 120
minutes, so CI's cost is budgeted as a ratio to a reference run that CI times itself: bench/ref.sp,
the macro deck's first 20 ns at typ with fixed gear settings, run alone by `make ci-ref` before
sign-off. `.ci/run` prints on exit, failed or not, each bench's core-minutes (run-folder times,
scripts/ci_times.py) and CI's CPU time as a ratio to that run. The deck's circuit is the
project's, so the reference moves a little with the circuit (36.3 s on the landed circuit and
30.6 s on the margin step's, on one machine alone: design notes, note 89).

Shares written before adding: the reference run itself, one run of about 30 to 40 s, about 0.2%
of a CI run; the short read (read_short) and the 200-sample offset run are benches with no row,
not run by CI; the offset row's mean (sa_offset_mean) shares the sigma row's runs. The read current with every
address and Q bit changing (bench read_toggle, row read_current_toggle, the read-current issue): one run at typ, 236
ns of the whole macro; `signoff sim read_toggle --corner typ` took 7.9 minutes of one core with one
other run on the machine, about 3% of CI-0856e9b's 278.6 core-minutes, run beside the macro
bench's longer runs, so CI's wall time is not expected to grow. The wake bench's largest step, 1 ns to 0.2 ns (design notes,
note 93): hand runs of its five corners took 6.5 to 7.3 minutes each with eight runs sharing the
machine, against 5.7 minutes the longest in CI-dc1786a, so about 5 core-minutes more.

| Run | Wall, min | CPU core-minutes | Reference run, s | Ratio | macro | wake | hold_snm | model | sa_offset | column_read |
|---|---|---|---|---|---|---|---|---|---|---|
| CI-424e059 (landed circuit, gear) | 47.7 | 359.1 | (36.3 on this machine, alone) | about 594 | 215.2 | 47.4 | 39.8 | 28.7 | 24.7 | about 3 |
| CI-0856e9b (margin step, trap on macro and wake) | 40.6 | 278.6 | 30.6 | 546 | 154.3 | 33.3 | 32.3 | 30.5 | 25.2 | 13.8 |
| CI-07034c7 (read-current issue: read_toggle 5.7 core-minutes; wake with a 0.2 ns step) | 37.1 | 256.6 | 25.4 | 605 | 138.1 | 31.2 | 29.4 | 27.2 | 22.5 | 11.5 |
| CI-9055b1e (documents only: the circuit and decks of CI-07034c7; read_toggle 8.5) | 55.1 | 375.4 | 47.3 | 477 | 202.6 | 43.8 | 45.3 | 35.5 | 34.7 | 19.3 |

CI-07034c7 and CI-9055b1e ran the same decks on this machine, hours apart: the core-minutes
rose 1.46 times and the reference run 1.86 times, so the ratio fell by a fifth. A single
20 ns reference run does not follow the whole of CI's load closely enough to compare two
ratios that differ by less than that.

The margin step asked for a quarter off as a ratio; the trapezoidal rule took 28 to 30% off the
macro and wake benches and nothing elsewhere, 22.4% of the core-minutes in all (signoff/pending,
ci-budget). The next candidates: hold_snm's 150 runs (about 13 s each; where that time goes is not measured),
sa_offset's 250 runs, the model's block decks, and column_read, whose
five runs took up to 2.9 minutes at the design's WL-to-SAE time.

## Earlier budget in core-minutes

The budget of one `.ci/run`, per bench, corner and sample, written before parts are added (design
review R15). The limit now: a whole `.ci/run` in at most 60 minutes on 8 cores (CI's own limit is
120 minutes); the specification aims at 30 minutes. The 200 core-minutes once asked for (so that a
run would also fit a machine of 2 cores) are out of reach with the specification's macro bench on
one ngspice thread: three recorded attempts, below and on signoff/pending (ci-budget). `.ci/run`
prints its wall and CPU time on exit, failed or not; the measured figures of the last whole run
are in the README (section CI time), and they replace the estimates below when they differ.

Estimates come from single runs on this 8-core machine while other simulations shared it
(hand runs of the decks signoff writes, and `signoff sim`), named per line.

| Bench (configuration) | Runs | Each | Core-minutes | Source of the estimate |
|---|---|---|---|---|
| macro (jarrow) | 5 corners | 40 to 57 min | 200 to 285 | landed deck at typ, first 160 ns: 456 s (reltol 1e-4, trtol 15), about 5% less with KLU; whole runs in CI-6ea4599 57 to 64 min with eight runs side by side |
| wake (jarrow) | 5 corners | 5 to 9 min | 25 to 45 | KLU, reltol 1e-4: 8.6 min at fast (tool notes); 4.8 min at fast with trtol 100 (hand run) |
| sa_offset (jarrow) | 5 corners x 50 samples | about 7 s | about 30 | floating-bitline bench at slow, 50 samples: 342 s on one core |
| hold_snm (jarrow) | 5 corners x 30 samples | a few s | under 15 | small deck: the array, the rail and the parked bitlines only |
| retention (jarrow) | fast | 45 s | 1 | `signoff sim` at fast |
| seq, seq_flow (jarrow) | 1 each | 2 s, about 1 min | 2 | CI-6ea4599 |
| model (jarrow), added with the model | 5 corners | 3 to 6 min | 15 to 25 | with KLU in its decks (note 67): `signoff sim` at fs_hot 5.6 min with other runs sharing the machine; before KLU 7 to 23 min a corner (CI-636fd62, 54.8 core-minutes) |
| faults (jarrow): rail_clamp_length_slip, header_min_length | retention at fast, each | 45 s | 2 | `signoff sim` at fast with each patch |
| faults (jarrow): seq_wake_count_off_by_one | seq | 2 s | 0 | Icarus |
| column (column.toml): DRC, LVS, extraction, column_read at 5 corners, the layout fault | 1 | 2 to 4 min | 5 | `signoff run signoff/column.toml` |
| make test (pytest, rule tests, layout build) | 1 | about 2 min | 2 | local runs |
| **total** | | | **about 300 to 410** | |

What this means: the whole-macro bench alone is over the 200 core-minutes. Its tolerance was tried
over whole runs at several corners (doc/design-notes.md, note 28): every setting looser than
gear at reltol 1e-4 and trtol 15 either stopped at node VDDL at some corner, or (trtol 40) moved
the access time by about 60 ps, more than the figure's resolution. So the macro keeps reltol
1e-4 and trtol 15, with KLU, and the budget is missed until the VDDL stop is understood; it is
listed on signoff/pending (ci-budget). Dispatch: signoff starts runs in row order, so the five
macro runs (rows function_typ, function) start first and the short benches fill the other
cores behind them; the wall time is set by the slowest macro run.

Measured since: CI-ae9894c (before the model bench) took 49.7 minutes and 315 core-minutes;
its benches by run-folder times: macro 228, wake 48, hold_snm 39.6, sa_offset 22.3 core-minutes.
CI-636fd62, with the model bench: 63.8 minutes and 373 core-minutes; macro 215, model 54.8 (its
char_read at fs_hot alone about 18 minutes of one core over two passes), wake 45.5, hold_snm
34.6, sa_offset 21.6 core-minutes (README).

Third attempt (design notes, note 67): KLU in the model's decks and the short read (fs_hot's
char_read 871 s to 83 s, the same figures); abstol, reltol and trtol tried again on whole macro
runs. The settings that run whole (reltol 2e-4, or trtol 40, each with abstol 1e-9) take 24 to
32% fewer time points but double the access time's solver error (short read at slow: +1.3% at
the project's settings, +3.1% at trtol 40, against reltol 1e-5 and trtol 7), and would still
leave CI near 300 core-minutes; the project keeps its settings and the budget stays missed.

Not in CI (make targets with records in runs/): `make yield` (importance sampling at the
design's timing, 80 to 200 core-minutes), `make yield-mc` (the 20,000-run Monte Carlo with its
pilots and importance sampling: 232 core-minutes in its third attempt, about 270 in its fourth;
runs/yield_mc.json), `make write-margin` (30 samples at sf_cold, about 6
core-minutes), `make pd-short` (the second review's case 4: 8 whole-macro runs of the pd_short
bench, PD withdrawn at four entry edges at slow and fast, 9.1 to 10.7 minutes each on one core of
this machine with its load at 10 to 14: about 80 core-minutes), `make wake-ramp` (case 2: 6
whole-macro runs of the wake_ramp bench, four at the design's decap at slow and fast and two with
more decap at slow, 7.9 to 11.5 minutes each: about 60 core-minutes), `make crossings` (the
crossings table, each block's shortest bench once at seven crossings, two workers: 28.8
core-minutes for the retention, hold_snm and sa_offset jobs, about 40 for the short reads and
wake runs before them). pd_short and wake_ramp have no row, so `signoff run` does not simulate them.

Issue 11 (wake-up at every PD phase, read stability, the estimator's flip check) adds no bench to
CI, written here before the runs: the wake bench keeps its length (222 ns; reads issued at every
edge from edge 4 in place of the 16 from edge 6) and prints the worst phase from its own run, so
its share stays about 45 core-minutes; the sequencer's bench is as long as before. Outside CI, with
records in runs/: `make wake-phase` (the wake bench at the worst and the early PD phase at slow and
fast: 4 runs of about 10 minutes, about 40 core-minutes; runs/wake_phase.csv), `make
read-stability` (the column's reads in mismatch at fast and fs_hot, 50 samples each: 20.6
core-minutes in its first run; runs/read_stability.csv), and `make yield VDD=1.32 CORNER=fast`
(3 workers, 3000 simulations: 790 s of wall time for the estimator, about 30 core-minutes
estimated from 0.53 s a read; runs/yield.csv).
Measured with this issue's circuits and benches: CI-424e059 took 47.7 minutes and 359.1
core-minutes; by run-folder times macro 215.2 (the longest 45.4 minutes), wake 47.4, hold_snm
39.8, model 28.7, sa_offset 24.7 core-minutes (README).
