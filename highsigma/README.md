# highsigma

Importance sampling for Jarrow's high-sigma read failure (architecture, section Importance
sampling; design review R10).

- `estimator.py`: `highsigma.estimate(limit_state, dim, seed=..., **options)` returns a
  `Result` with `pf`, `cv`, `n_sims`, `n_fail`, `ess`, `converged`, `upper_bound`, `center`,
  `tail_k` and the per-round `history`. A sample fails where its margin is `<= 0`. The method
  and every option are described at the top of the file.
- `column.py`: `ColumnEvaluator`, the limit state of one read through the transistor column
  in ngspice, one standard-normal threshold variable per sg13_lv device under `column`. The
  margin is min(SA margin, cell margin) in volts: the SA's output difference at the timing
  limit, and the accessed cell's node difference in the stored sense 0.5 ns after WL has
  fallen, so that a read that flips its cell fails even where the SA read it right (design
  review R19). VVSS sits behind one column's share of the rail's footer (two stacked 1u NMOS,
  gate at VDD, against the rail's 16u) and the drawn column's VVSS wire, not a 0 V source; the
  deck's comment (`FOOTER_NOTE`) has its VVSS rise against the macro's.
- `readtiming.py`: the design's read timing at a corner, from one run of the short read bench
  (`bench/read_short.sp`, the whole macro doing one write and two reads, nominal models):
  WL 50% to SAE 50% and SAE 50% to WL 50% falling at the far column.
- `scripts/yield.py`: the command behind `make yield` and the sign-off bench `yield`. It runs
  the short read first, at the same corner and supply, and the evaluator holds its two times;
  the record (`runs/yield.csv`, column `timing_source`) names where the timing came from,
  counts the reads that flipped their cell (`flips`), gives VVSS's peak in the nominal read
  (`vvss_peak_mv`) and a `note` (--note, or the environment's YIELD_NOTE).

Run by hand:

    make yield VDD=1.08 CORNER=slow [WORKERS=2] [MAX_SIMS=2500]   # records in runs/yield.csv
    python3 scripts/yield.py --corner slow --tlim 0.064 --max-sims 8000 --seed 2
        (--tlim replaces the design's WL-to-SAE time, for a relaxed check; the WL fall
        stays the design's, and the record says so)

Exit status: 0 converged; 3 not converged or no failure seen (then `pfail` is a 95% upper
bound); 2 a bad corner or argument; 1 a garbled simulator result or too many aborted reads.

Tests: `tests/test_highsigma_estimator.py` (exact references: a linear state and quadratic
states in the column's dimension, zero failures, non-finite margins) and
`tests/test_highsigma_timing.py` (the short read's figures, its failures, the evaluator's WL
fall placed at the design's) and `tests/test_highsigma_column.py` (netlist parsing, garbled ngspice output, the
margin's minimum, and one ngspice run on the stand-in column in `tests/cases/highsigma_column/`,
a test input) and `tests/test_highsigma_flip.py` (a planted weak cell that a read flips, the
deliberate test bug `tests/faults/standin_weak_cell_flips.patch` applied to a copy in
`tests/cases/highsigma_flip/`: margin <= 0 with the SA still right, > 0 without it; and a
narrower footer that raises VVSS and lowers the margin).
