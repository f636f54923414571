# Jarrow

Jarrow is a 16-word by 16-bit synchronous 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices)
for an automotive microcontroller's always-on domain: one read or write per CLK edge up to
100 MHz, 4 ns read access at 1.08 V, 1.08 to 1.32 V, -40 to 125 C, and a data-retaining
power-down mode with a defined wake-up. Its high-sigma read failure is estimated by importance
sampling on the transistor column (highsigma/).

```
 CLK CE WE A D                                  PD   RST_N
  |   |  |  | |                                  |     |
 +v---v--v--v-v---------------------------------v-----v--+  logic domain VDDL,
 | control: clock gate, input registers, access pulse     |  behind a PMOS
 | sequencer (kit cells, generated from the RTL)          |  header that is
 | row decoder and WL drivers, 16 sense amplifiers,       |  off in retention
 | write drivers, precharge drive, 16 output latches      |
 +--+-------------+--------------+-----------+------------+
    | WL, RWL      | BL/BLB x16   | DONE      | PARK, ISO, RDY, QN
 +--v-------------v--------------v--+   +----v-------------------+
 | array: 16 x 16 bitcells and a    |   | keeper (VDD, always on, |
 | replica column; ground VVSS,     |   | hand-written): state and|
 | bodies on VSS                    |   | park latches, header and|--> Q[15:0], RDY
 +----------------+-----------------+   | footer drive, WL and    |
                  | VVSS                | PRE_N parks, Q and RDY  |
 +----------------v-----------------+   | clamps, wake reset      |
 | retention rail: footer and diode |   +-------------------------+
 | clamp from VVSS to VSS           |
 +----------------------------------+
```

## Results

Every figure below is from **CI-9055b1e**: `.ci/run` on a clean clone of commit 9055b1e with an
empty HOME, 8 cores, nothing else running, 2026-12-26 12:51 to 13:47, exit 0. Its circuit and
decks are those of CI-07034c7 (09:39 to 10:17 the same day), and every figure of signoff's
table, least and greatest included, came out the same; the sections below that name CI-07034c7
take figures from that run's logs. Both configurations ended
**SIGNOFF PASS**: signoff/column.toml (DRC, LVS, extraction, the drawn column's read at five
corners at the design's word-line-to-SAE time, its layout fault) and signoff/jarrow.toml (spec
17 of 17 rows met, faults 3 of 3 caught). Only a run whose last line is SIGNOFF PASS is signed
off. The stretch rows read_fail_prob and is_matches_mc are not measured in CI (design review
R16): their records are below. The project's open items, the margin step's targets still
missed among them, are on signoff/pending, which CI prints. The commits after 9055b1e change only
the docs, the pending list's ci-budget row and a comment in scripts/pattern.py. Source per row: **extracted** means the bench simulated the drawn column's extraction
(bitlines, wordline wires, devices; for sa_offset the drawn sense amplifier's own extraction)
with the other blocks as schematics, which signoff's table words as "met on the schematic"
because not every block is drawn; **schematic** means no drawn block is in the bench; **model**
is the real-number SystemVerilog model. Margin: the worst corner's distance to the limit; the
margin step's design targets are in the last column.

| Row (limit) | typ | slow | fast | sf_cold | fs_hot | Worst margin | Target (met?) | Source |
|---|---|---|---|---|---|---|---|---|
| function_typ / function: bits read wrong (0) | 0 | 0 | 0 | 0 | 0 | met | | extracted, macro |
| access_time, ns (at most 4) | 1.793 | 3.197 | 1.210 | 2.363 | 2.402 | 20.1% (slow) | 3.2 (yes, 3 ps under) | extracted, macro |
| bitline_split at SAE, far column, mV (at least 100) | 256.4 | 249.7 | 222.0 | 220.3 | 233.7 | 120.3 mV (sf_cold) | 150 to 250 at the worst corner (yes) | extracted, macro |
| read_current, uA (at most 250, typ), checkerboard read in address order, D held | 239.6 | | | | | 4.2% | 200 (no) | extracted, macro |
| read_current_toggle, uA (at most 250, typ), words 0 and 15 read alternately: every address and Q bit changes each read, D held | 246.8 | | | | | 1.3% | 200 (no) | extracted, read_toggle |
| sa_offset_sigma, mV, 50 samples (at most 15) | 8.23 | 8.23 | 10.03 | 7.55 | 8.93 | 33% (fast) | 12 (yes) | extracted sense amplifier, sa_offset |
| (sa_offset_mean, stretch, printed) mV | 2.69 | 1.71 | 3.18 | 2.09 | 1.91 | | | extracted sense amplifier |
| retention_hold_snm, worst of 30 samples, mV (at least 60) | 271.6 | 139.4 | 154.5 | 167.7 | 121.5 | 61.5 mV (fs_hot) | 72 (yes) | extracted (VVSS from the whole array's retention point), hold_snm |
| wake_up, any PD phase, ns (at most 50) | 37.68 | 41.31 | 37.33 | 37.52 | 40.51 | 17.4% (slow) | 40 (no at slow and fs_hot) | extracted, wake (rst + 1.0 ns + 3 T + first access, from each run) |
| retention_data, bits (0) | 0 | 0 | 0 | 0 | 0 | met | | extracted, wake |
| retention_current, nA (at most 150, fast) | | | 117.9 | | | 21.4% | 120 (yes) | extracted, retention |
| model_access, % (at most 10) | 2.144 | 1.678 | 0.958 | 1.791 | 0.886 | 7.9 points (typ) | | model against the whole macro's short read (extracted), model bench |
| (model bench) model / short-read access, ns | 1.816 / 1.778 | 3.100 / 3.153 | 1.221 / 1.209 | 2.376 / 2.335 | 2.359 / 2.380 | | | model / extracted |
| seq_bench, seq_reset (0) | 0, 0 | | | | | met | | Icarus: RTL, netlist, and around the model (seq) |
| seq_route, seq_slack_slow, seq_slack_fast | 0, 0.293 ns, 0.083 ns | | | | | 0.083 ns | | stock flow (seq_flow) |
| column: bitline_split, extracted column alone, at the design's WL to SAE, mV (at least 100) | 615.3 | 534.8 | 441.3 | 539.4 | 537.1 | 341 mV (fast) | | extracted, column_read (column.toml: DRC 0, LVS match) |
| read_fail_prob (stretch, at most 1e-6, slow) | | not run at this timing | | | | | | make yield, runs/yield.csv |
| is_matches_mc (stretch, 1) | | 1 (attempt 4, cv 0.03); 0 (attempt 3, cv 0.1) | | | | | | make yield-mc, runs/yield_mc.json and its history |

The read current holds for every sequence of reads with D held. With D changing at every read
it fails the specification's 250 uA (signoff/pending). The bench read_toggle (row
read_current_toggle, signoff/jarrow.toml) reads words 0 and 15, holding complementary words,
alternately, so that every address bit and every Q bit changes at every read (all the
address and Q bits that a read can change); the locked row read_current keeps the macro bench's checkerboard read in address
order. The control's write delay line takes DONE only on a write, so its three kit delay cells
no longer switch on every read (design notes, note 92). The wake bench takes a largest time
step of 0.2 ns, as the macro bench (note 93).

Wake-up is taken at its worst PD phase (design review R17): the wake bench prints rst + 1.0 ns
+ 3 T + the first access from each run (reset 5.07 / 7.63 / 5.22 / 4.41 / 7.42 ns after PD at
typ / slow / fast / sf_cold / fs_hot; first access 1.61 / 2.68 / 1.11 / 2.11 / 2.09 ns), with
q_early_bits 0 at every corner (R20).

Retention split at fast (CI-07034c7, retention bench): 117.9 nA = array 80.6 + keeper 14.0 +
header (logic domain) 23.3 nA; VVSS 829.2 mV. VVSS at the array's retention point per corner
(hold_snm, mean of 30 samples): typ 505, slow 605, fast 837, sf_cold 446, fs_hot 668 mV.

The read's timing spread (make read-short-mc, runs/read_short_mc.csv, commit 72bdf9a, 30
mismatch samples a corner, extracted column): WL to SAE sigma 23.3 ps at slow and 7.6 ps at
fast; the far column's split in a read right after a write mean 240 mV (sigma 48, smallest 159)
at slow and 198 mV (sigma 34, smallest 146) at fast; 0 bits wrong (design notes, note 86).

Solver: the macro and wake benches use trapezoidal integration (xmu 0.4) with KLU; on the short
read at slow, on the landed circuit, it gives 3.4506 ns against 3.4544 ns with the earlier gear
settings and 3.4113 ns with tight settings (design notes, note 82), so the transistor access
times lean pessimistic by about 1.2%.

Planted faults (CI-07034c7: 3 of 3 caught in jarrow.toml, 1 of 1 in column.toml): the retention
clamp's length (rail_clamp_length_slip, 96 um typed as 6 um) and the header at minimum length
(header_min_length, 13 um x 0.13 um, which also moves the model) caught by retention_current;
the sequencer's wake count off by one (seq_wake_count_off_by_one) caught by seq_bench; a
dropped via in the drawn column (wd_blb_via_dropped) caught by column.toml's LVS.

### CI's time

CI-9055b1e: 55.1 minutes wall (3305 s) and 375.4 CPU core-minutes (373.6 user, 1.8 system);
its reference run took 47.3 s, so CI cost **477 reference runs** (503 by the run folders'
396.0 core-minutes). By bench: macro 202.6 core-minutes (the longest run 44.8 min), hold_snm
45.3, wake 43.8, model 35.5, sa_offset 34.7, column_read 19.3, read_toggle 8.5, faults 4.0. The
same circuit and decks as CI-07034c7 below cost 1.46 times its core-minutes while the
reference run took 1.86 times as long, so the ratio fell from 605 to 477: on this machine the
ratio moves by about a fifth between two runs of one circuit (signoff/pending, ci-budget).

CI-07034c7: 37.1 minutes wall (2228 s) and 256.6 CPU core-minutes (bash `times`: 255.2 user,
1.3 system). The reference run (bench/ref.sp: the macro deck's first 20 ns at typ with fixed
gear settings, run alone first) took 25.4 s, so CI cost **605 reference runs** (635 by the run
folders' 269.2 core-minutes). By bench, from the run folders (`.ci/run` prints this on exit):
macro 5 runs, 138.1 core-minutes, the longest 30.2 min (it sets the wall time); wake 31.2 (the
longest 7.0 min, with its 0.2 ns step); hold_snm 150 runs, 29.4; model 27.2; sa_offset 250 runs,
22.5; column.toml's column_read 11.5; read_toggle 5.7 (new); faults 2.0; seq_flow 0.7;
retention 0.4; seq under a minute. CI-0856e9b took 40.6 minutes and 278.6 core-minutes with a
30.6 s reference run (546 reference runs); the reference deck depends on the circuit (design
notes, note 89), so the two ratios do not compare as the core-minutes do (8% fewer here).
CI-424e059, before the margin step: 47.7 minutes and 359.1 core-minutes. The quarter off as a
ratio asked for by the margin step is not reached (signoff/pending, ci-budget).

Records made outside CI (make targets, each naming its commit):
- runs/read_short_mc.csv (make read-short-mc): the mismatch short read above.
- runs/sa_offset_200.csv (make sa-offset-200, commit 03e8ca3): 200 samples at fast on the drawn
  sense amplifier: mean 4.47 mV, sigma 10.35 mV, one-sided 95% upper confidence limit 11.29 mV.
- The records below were made on the earlier circuit and not run again on this issue's
  (signoff/pending, records-stale):
- runs/wake_phase.csv (make wake-phase): the wake bench with PD placed so that the reset lands
  just before or after a CLK edge at slow, fast, sf_cold and fs_hot; since the SAE fix every
  run's own-phase figure lies within rst + 1.0 ns + 3 T + first access from the same run (the
  recovery bound of note 73; rows recorded before the bound carry the figure without it, and
  the first four rows show the SAE fault of note 72).
- runs/read_stability.csv (make read-stability, 50 mismatch samples at fast and at fs_hot): 0
  flips in 200 reads at each; static read SNM worst 0 mV at fast (1 sample of 50; mean 28.3,
  sigma 13.0 mV), 37.7 mV at fs_hot (design notes, note 74).
- runs/yield.csv (make yield): at fast, 1.32 V, the design's timing, with the evaluator's flip
  check and footer: no failure in 3000 simulations, 95% upper bound 1.53e-3, not converged; at
  slow, 1.08 V (commit 76294b8, before the flip check): 1.0e-146 estimated, not converged
  (datasheet; signoff/pending, bench-yield).
- runs/yield_mc.json (make yield-mc, fourth attempt, commit 5b18015; schematic column, slow,
  1.08 V, WL-to-SAE relaxed to -0.045 ns by plain Monte Carlo pilots; the evaluator before its
  flip check): importance sampling 8.685e-3 (converged at cv 0.03, 8,231 simulations) inside the
  plain Monte Carlo's 95% interval (166 of 20,000 = 8.30e-3, 7.09e-3 to 9.66e-3):
  is_in_mc_interval = 1 (design notes, note 69; doc/is_vs_mc.png). The third attempt, at the
  estimator's default cv 0.1, gave 9.674e-3, just outside (0), and stays a listed miss; it and
  the first two (no limit found) are in runs/yield_mc_history.jsonl (notes 64, 66).
- runs/pd_short.csv (PD withdrawn at each entry edge, slow and fast: with N = 2, 8 runs, 0 bits
  lost, commit 0fe5ebf; design notes, note 79); runs/wake_ramp.csv (slower VDDL ramps and both
  power-up states: with N = 2 every run 0 bits lost; VDDL at the earliest RDY 92.6% with twice
  the decap, 86.8% with four times, so the decap rule is now 2 times at slow: note 78);
  runs/crossings.csv (each block's shortest bench at seven crossings of the ranges; its wake rows
  again with N = 2, commit 424e059: any PD phase 41.58 ns at ss, 1.08 V, -40 C with the sparse
  solver and 41.66 ns at ff, 1.08 V, 125 C, 0 bits lost: design notes, notes 68 and 80); runs/write_margin.csv (sf_cold, 30 mismatch samples:
  the write delay at least 3.23 times the cell's flip time).

Datasheet: doc/datasheet.md (pins, timing diagrams, modes, wake-up for any PD phase, every row
with its margin and source, read stability, the model, the estimator). Plots, made by
scripts/plot_datasheet.py from CI-804a8a0's run folders unless named: doc/access_corners.png
(access over the corners, the model beside the transistors), doc/read_slow.png (one read at
slow, the model bench's short read; from `signoff sim` of the model bench at slow, commit
d0c0ab5), doc/hold_butterfly.png, doc/retention_split.png, doc/sa_offset_hist.png,
doc/is_vs_mc.png (runs/yield_mc.json); doc/column_layout.png (`make layout-png`);
doc/read_short_slow.png (scripts/read_short.py --plot, commit b5a2cf4).

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`); it is not part of
this repository. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints. The
pending list also holds the project's own open items (keys without a colon), which signoff
does not judge.

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (ngspice, Yosys, Icarus and
`signoff` are on the machine; the Python packages come from the registry):

    make typ     # the main job: writes and reads checkerboard and inverse through the whole macro at
                 # typical; about 30 minutes of one core (one ngspice thread; the five whole-macro
                 # runs of CI-07034c7 took 138 core-minutes, the longest 30.2 minutes)
    make test    # the tests (pytest: estimator, column evaluator, generated files, sequencer bench,
                 # layout rules, crossings, the model bench's fits)

Other targets: `make corners` (the macro at every corner and the mismatch runs), `make column`
(the drawn column: Magic, DRC, LVS and its extracted read, signoff/column.toml), `make layout`
and `make layout-png`, `make model CORNER=slow` (the real-number model held to the transistors,
row model_access), `make seq` (the sequencer's netlist from the RTL and its Icarus benches),
`make yield VDD=1.08 CORNER=slow` (importance sampling at the design's timing, runs/yield.csv),
`make write-margin`, `make crossings`, `make pd-short`, `make wake-ramp` (records in runs/,
outside CI), `make wake-phase` (the wake bench with the reset just after and just before a CLK
edge at slow and fast, runs/wake_phase.csv), `make read-stability` (the column's reads in
mismatch at fast and fs_hot, runs/read_stability.csv), `make benches` (regenerates the bench
decks), `make ci` (what `.ci/run` runs after `make test`), `make ci-ref` (CI's reference run),
`make read-short-mc` (the whole macro's short read with mismatch at slow and fast,
runs/read_short_mc.csv), `make sa-offset-200` (200 offset samples at the worst corner,
runs/sa_offset_200.csv).
`make yield-mc` (the estimator against 20,000 plain Monte Carlo reads at a relaxed timing limit,
runs/yield_mc.json; 40 to 60 minutes on 7 to 4 workers; CV= sets the estimator's cv target).

## Layout of the repository

- `netlist/`: one block a file, hand-written SPICE subcircuits on sg13_lv devices (seq.sp is
  generated from rtl/jarrow_seq.sv by scripts/gen_seq.py); `jarrow.sp` is the top,
  `column.sp` the drawn unit's schematic.
- `layout/column.tcl`: the column drawn by Magic in batch from the kit's device generators;
  `scripts/layout_rules.py` measures two of the kit's rules (LU.b, wide-line spacing) on it.
- `bench/`: plain ngspice decks (macro, wake, retention, hold_snm and CI's reference run ref
  are generated by scripts/gen_benches.py from scripts/pattern.py) and their post-processing
  scripts; `scripts/ci_times.py` reads CI's cost off the run folders.
- `model/`: the real-number SystemVerilog model (jarrow.sv), its access bench, its block decks
  and its command bench (characterise.py).
- `rtl/`: the sequencer; `flow/`: its OpenROAD flow script. `highsigma/`: the
  importance-sampling estimator and column evaluator.
- `signoff/`: the configurations (`jarrow.toml`, `column.toml`), the exact copy of the locked
  limits, and the pending list. `runs/`: records of the long runs.
- `doc/`: design notes (each design failure: doc/design-notes.md), the review table
  (doc/design_review.rst), CI's budget (doc/ci-budget.md), plots.
- `tests/`: pytest and the sequencer's benches; `tests/cases/` inputs written here,
  `tests/faults/` the planted faults' patches.
