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

Every figure below is from **CI-424e059**: `.ci/run` on a clean clone of commit 424e059 with an
empty HOME, 8 cores, nothing else running, 2026-12-25 15:13 to 16:00, exit 0. Both
configurations ended **SIGNOFF PASS**: signoff/column.toml (DRC, LVS, extraction, the drawn
column's read at five corners, its layout fault) and signoff/jarrow.toml (spec 16 of 16 rows
met, faults 3 of 3 caught). Only a run whose last line is SIGNOFF PASS is signed off. The
stretch rows read_fail_prob and is_matches_mc are not measured in CI (design review R16): their
records are below, and the project's own open items are on signoff/pending (CI's core-minutes,
the two stretch records, and design review R18, not built yet). The commits after 424e059 change
docs (this README, the datasheet, the review table), .ci/run's install line (it now also installs
`patch` where missing) and .gitignore (a test's generated copy is no longer committed). Source per
row: **extracted** means the bench simulated the drawn column's extraction (its bitlines,
wordline wires and devices) with the other blocks as schematics, which signoff's table words as
"met on the schematic" because not every block is drawn; **schematic** means no drawn block is
in the bench; **model** is the real-number SystemVerilog model.

| Row (limit) | typ | slow | fast | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| function_typ / function: bits read wrong (0) | 0 | 0 | 0 | 0 | 0 | extracted, macro |
| access_time, ns (at most 4) | 1.931 | 3.568 | 1.314 | 2.532 | 2.650 | extracted, macro |
| bitline_split at SAE, far column, mV (at least 100) | 401.1 | 379.9 | 349.0 | 329.5 | 374.3 | extracted, macro |
| read_current, uA (at most 250, typ) | 241.0 | | | | | extracted, macro |
| sa_offset_sigma, mV, 50 samples (at most 15) | 10.30 | 10.11 | 13.21 | 8.94 | 11.24 | schematic, sa_offset |
| retention_hold_snm, worst of 30 samples, mV (at least 60) | 291.6 | 185.2 | 195.9 | 190.9 | 143.4 | extracted (VVSS from the whole array's retention point), hold_snm |
| wake_up, any PD phase, ns (at most 50) | 39.42 | 44.09 | 39.05 | 39.85 | 42.95 | extracted, wake (worst phase: rst + 1.0 ns + 3 T + first access, from each run) |
| retention_data, bits (0) | 0 | 0 | 0 | 0 | 0 | extracted, wake |
| retention_current, nA (at most 150, fast) | | | 129.5 | | | extracted, retention |
| model_access, % (at most 10) | 0.989 | 3.578 | 0.111 | 0.460 | 2.636 | model against the whole macro's short read (extracted), model bench |
| (model bench) model access, ns | 1.915 | 3.331 | 1.295 | 2.494 | 2.519 | model |
| (model bench) short-read access, ns | 1.896 | 3.454 | 1.296 | 2.482 | 2.587 | extracted |
| seq_bench, seq_reset (0) | 0, 0 | | | | | Icarus: RTL, netlist, and around the model (seq) |
| seq_route, seq_slack_slow, seq_slack_fast | 0, 0.293 ns, 0.083 ns | | | | | stock flow (seq_flow) |
| column: bitline_split, extracted column alone, 0.4 ns WL to SAE, mV (at least 100) | 1089 | 555.4 | 1236 | 797.0 | 822.1 | extracted, column_read (column.toml: DRC 0, LVS match) |
| read_fail_prob (stretch, at most 1e-6, slow) | | not converged | | | | make yield, runs/yield.csv (below) |
| is_matches_mc (stretch, 1) | | 1 (attempt 4, cv 0.03); 0 (attempt 3, cv 0.1) | | | | make yield-mc, runs/yield_mc.json and its history (below) |

Wake-up is taken at its worst PD phase (design review R17): the keeper acts on PD at once,
whatever CLK does, and the sequencer counts N = 2 edges from the first edge after the wake
reset; the wake bench prints rst + 1.0 ns (a bound on the flip-flops' recovery window) + 3 T +
the first access from each run (reset 6.61 / 10.09 / 6.80 / 6.52 / 9.60 ns after PD at typ /
slow / fast / sf_cold / fs_hot; first access 1.81 / 3.01 / 1.25 / 2.34 / 2.35 ns), beside its own
phase's figure (35.77 to 36.98 ns). Runs at chosen phases are in runs/wake_phase.csv (make
wake-phase: at slow, a reset 0.34 ns before an edge that then did not count, 43.58 ns; the
datasheet has the rest).

The solver's share of these figures: on the short read at slow the project's settings (gear,
reltol 1e-4, trtol 15) give an access time 1.3% longer than reltol 1e-5 and trtol 7 (design
notes, note 67), so the transistor access times lean pessimistic by about that much.

Planted faults (CI-424e059: 3 of 3 caught in jarrow.toml, 1 of 1 in column.toml): the
retention clamp's length (rail_clamp_length_slip) and the header at minimum length
(header_min_length, which also moves the model: at slow its access 3.332 to 2.937 ns in
CI-636fd62's bench, before this issue) caught by retention_current; the sequencer's wake count
off by one (seq_wake_count_off_by_one; at N = 2 it makes RDY one edge late) caught by seq_bench;
a dropped via in the drawn column (wd_blb_via_dropped) caught by column.toml's LVS.

Retention split at fast (CI-424e059, retention bench, each branch on its own source): 129.5 nA
in all: array 94.5 nA, keeper 12.7 nA (15.0 before the reset path lost four gates), header
(logic domain) 22.3 nA; out of VVSS through the footer 56.7 nA and the clamp 32.0 nA; VVSS
726.5 mV, VDDL 3.9 mV; shunts 0.0007% of the clamp's current. VVSS at the array's retention
point per corner (hold_snm): typ 465, slow 531, fast 733, sf_cold 420, fs_hot 616 mV.

CI's time (CI-424e059): 47.7 minutes wall (2859 s) and 359.1 core-minutes (bash `times`:
357.7 user, 1.4 system), within 60 minutes on 8 cores and over the 200 core-minutes once asked
for (out of reach: signoff/pending, ci-budget). By bench, from the run folders' file times:
macro 5 runs, 215.2 core-minutes, the longest 45.4 min (it sets the wall time); wake 5 runs,
47.4, the longest 10.5 min; hold_snm 150 runs, 39.8; model 5 runs, 28.7, the longest 6.2 min;
sa_offset 250 runs, 24.7; retention 0.9; seq_flow 0.7; seq under a minute; the faults check
54 s; column.toml 3 minutes beside them. Earlier runs: CI-fac7b0d 45.3 minutes and 335.5
core-minutes; CI-804a8a0 47.4 and 350; CI-636fd62 63.8 and 373.

Records made outside CI (make targets, each naming its commit):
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
                 # typical; about 40 minutes of one core (one ngspice thread; the five whole-macro
                 # runs of CI-fac7b0d took 207 core-minutes, the longest 43.8 minutes)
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
decks), `make ci` (what `.ci/run` runs after `make test`).
`make yield-mc` (the estimator against 20,000 plain Monte Carlo reads at a relaxed timing limit,
runs/yield_mc.json; 40 to 60 minutes on 7 to 4 workers; CV= sets the estimator's cv target).

## Layout of the repository

- `netlist/`: one block a file, hand-written SPICE subcircuits on sg13_lv devices (seq.sp is
  generated from rtl/jarrow_seq.sv by scripts/gen_seq.py); `jarrow.sp` is the top,
  `column.sp` the drawn unit's schematic.
- `layout/column.tcl`: the column drawn by Magic in batch from the kit's device generators;
  `scripts/layout_rules.py` measures two of the kit's rules (LU.b, wide-line spacing) on it.
- `bench/`: plain ngspice decks (macro, wake, retention and hold_snm are generated by
  scripts/gen_benches.py from scripts/pattern.py) and their post-processing scripts.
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
