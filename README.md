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

Every figure below is from **CI-fac7b0d**: `.ci/run` on a clean clone of commit fac7b0d with an
empty HOME, 8 cores, nothing else running, 2026-12-25 10:40 to 11:26, exit 0. Both
configurations ended **SIGNOFF PASS**: signoff/column.toml (DRC, LVS, extraction, the drawn
column's read at five corners, its layout fault) and signoff/jarrow.toml (spec 16 of 16 rows
met, faults 3 of 3 caught). Only a run whose last line is SIGNOFF PASS is signed off. The
stretch rows read_fail_prob and is_matches_mc are not measured in CI (design review R16): their
records are below, and the project's own open items are on signoff/pending (CI's budget and the
two stretch records). The commit after fac7b0d changes only docs (this README, the
datasheet, the review table), the ci-budget row's wording on signoff/pending and two comments.
CI-804a8a0, the run before on the same circuits and benches, gave every figure the same, digit
for digit; the plots were drawn from its run folders. Source per row: **extracted** means the
bench simulated the drawn column's extraction (its bitlines, wordline wires and devices) with
the other blocks as schematics, which signoff's table words as "met on the schematic" because
not every block is drawn; **schematic** means no drawn block is in the bench; **model** is the
real-number SystemVerilog model.

| Row (limit) | typ | slow | fast | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| function_typ / function: bits read wrong (0) | 0 | 0 | 0 | 0 | 0 | extracted, macro |
| access_time, ns (at most 4) | 1.937 | 3.581 | 1.317 | 2.541 | 2.662 | extracted, macro |
| bitline_split at SAE, far column, mV (at least 100) | 402.3 | 381.0 | 352.1 | 333.1 | 375.6 | extracted, macro |
| read_current, uA (at most 250, typ) | 242.3 | | | | | extracted, macro |
| sa_offset_sigma, mV, 50 samples (at most 15) | 10.30 | 10.11 | 13.21 | 8.94 | 11.24 | schematic, sa_offset |
| retention_hold_snm, worst of 30 samples, mV (at least 60) | 291.6 | 185.2 | 195.9 | 190.9 | 143.4 | extracted (VVSS from the whole array's retention point), hold_snm |
| wake_up, ns (at most 50) | 45.77 | 46.97 | 45.22 | 46.30 | 46.31 | extracted, wake |
| retention_data, bits (0) | 0 | 0 | 0 | 0 | 0 | extracted, wake |
| retention_current, nA (at most 150, fast) | | | 131.8 | | | extracted, retention |
| model_access, % (at most 10) | 0.685 | 3.851 | 0.312 | 0.188 | 2.874 | model against the whole macro's short read (extracted), model bench |
| (model bench) model access, ns | 1.915 | 3.333 | 1.294 | 2.494 | 2.520 | model |
| (model bench) short-read access, ns | 1.902 | 3.467 | 1.298 | 2.489 | 2.595 | extracted |
| seq_bench, seq_reset (0) | 0, 0 | | | | | Icarus: RTL, netlist, and around the model (seq) |
| seq_route, seq_slack_slow, seq_slack_fast | 0, 0.352 ns, 0.104 ns | | | | | stock flow (seq_flow) |
| column: bitline_split, extracted column alone, 0.4 ns WL to SAE, mV (at least 100) | 1089 | 555.4 | 1236 | 797.0 | 822.1 | extracted, column_read (column.toml: DRC 0, LVS match) |
| read_fail_prob (stretch, at most 1e-6, slow) | | not converged | | | | make yield, runs/yield.csv (below) |
| is_matches_mc (stretch, 1) | | 1 (attempt 4, cv 0.03); 0 (attempt 3, cv 0.1) | | | | make yield-mc, runs/yield_mc.json and its history (below) |

The solver's share of these figures: on the short read at slow the project's settings (gear,
reltol 1e-4, trtol 15) give an access time 1.3% longer than reltol 1e-5 and trtol 7 (design
notes, note 67), so the transistor access times lean pessimistic by about that much.

Planted faults (CI-fac7b0d: 3 of 3 caught in jarrow.toml, 1 of 1 in column.toml): the
retention clamp's length (rail_clamp_length_slip) and the header at minimum length
(header_min_length, which also moves the model: at slow its access 3.332 to 2.937 ns) caught
by retention_current; the sequencer's wake count off by one (seq_wake_count_off_by_one)
caught by seq_bench; a dropped via in the drawn column (wd_blb_via_dropped) caught by
column.toml's LVS.

Retention split at fast (CI-fac7b0d, retention bench, each branch on its own source): 131.8 nA
in all: array 94.5 nA, keeper 15.0 nA, header (logic domain) 22.3 nA; out of VVSS through the
footer 56.7 nA and the clamp 32.0 nA; VVSS 726.5 mV, VDDL 3.8 mV; shunts 0.0007% of the clamp's
current. VVSS at the array's retention point per corner (hold_snm): typ 465, slow 531, fast
733, sf_cold 420, fs_hot 616 mV. At sf_cold the retention bench with 1e13 ohm shunts gave VVSS
463.8 mV (crossings table, -40 C, slow).

CI's time (CI-fac7b0d): 45.3 minutes wall and 335.5 core-minutes (bash `times`: 334.1 user,
1.5 system), over the budget of 40 minutes and 200 core-minutes (signoff/pending, ci-budget).
By bench, from the run folders' file times: macro 5 runs, 207.0 core-minutes, the longest 43.8
min (it sets the wall time); wake 5 runs, 43.0, the longest 9.5 min; hold_snm 150 runs, 34.5;
model 5 runs, 28.6, the longest 6.0 min (54.8 and 22.7 min in CI-636fd62, before KLU in its
decks: design notes, note 67); sa_offset 250 runs, 21.6; seq_flow 0.8; retention 0.6; seq 2 s;
the faults check 43 s; column.toml 3 minutes beside them. Earlier runs: CI-804a8a0 47.4
minutes and 350 core-minutes; CI-636fd62 63.8 and 373; CI-ae9894c 49.7 and 315 without the
model bench.

Records made outside CI (make targets, each naming its commit):
- runs/yield_mc.json (make yield-mc, fourth attempt, commit 5b18015; schematic column, slow,
  1.08 V, WL-to-SAE relaxed to -0.045 ns by plain Monte Carlo pilots): importance sampling
  8.685e-3 (converged at cv 0.03, 8,231 simulations) inside the plain Monte Carlo's 95%
  interval (166 of 20,000 = 8.30e-3, 7.09e-3 to 9.66e-3): is_in_mc_interval = 1 (design notes,
  note 69; doc/is_vs_mc.png). The third attempt, at the estimator's default cv 0.1, gave
  9.674e-3, just outside (0), and stays a listed miss; it and the first two (no limit found)
  are in runs/yield_mc_history.jsonl (notes 64, 66).
- runs/yield.csv (importance sampling at slow, 1.08 V, at the design's timing from the short
  read with the extracted column): see the datasheet and signoff/pending (bench-yield).
- runs/crossings.csv (each block's shortest bench at seven crossings of the ranges; at
  ss_cold the wake rows from the wake bench with 1e13 ohm shunts and the sparse solver:
  47.02 ns, 0 bits lost; design notes, note 68); runs/pd_short.csv (PD withdrawn at each entry edge, slow and
  fast, 0 bits lost); runs/wake_ramp.csv (slower VDDL ramps and both power-up states; design
  notes, 59); runs/write_margin.csv (sf_cold, 30 mismatch samples: the write delay at least
  3.23 times the cell's flip time).

Datasheet: doc/datasheet.md (pins, timing diagrams, modes, every row with its margin and
source, the model, the estimator against Monte Carlo). Plots, made by
scripts/plot_datasheet.py from CI-804a8a0's run folders unless named: doc/access_corners.png
(access over the corners, the model beside the transistors), doc/read_slow.png (one read at
slow, the model bench's short read; from `signoff sim` of the model bench at slow, commit
d0c0ab5), doc/hold_butterfly.png, doc/retention_split.png,
doc/sa_offset_hist.png, doc/is_vs_mc.png (runs/yield_mc.json); doc/column_layout.png
(`make layout-png`); doc/read_short_slow.png (scripts/read_short.py --plot, commit b5a2cf4).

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
