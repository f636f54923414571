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

All figures are from the **schematic** (transistor netlists with estimated wire loads); no
layout is drawn yet and there is no model. They come from two sources, named per row:
**CI-6ea4599**: `.ci/run` on a clean clone of commit 6ea4599 (2026-12-24, 05:40 to 06:53, stopped
by hand after the macro and sa_offset benches at every corner and hold_snm at typ, slow and fast,
when hold_snm at sf_cold stalled in its operating point; fixed since); **sim**: `signoff sim` of
the named bench on the submitted commit's netlists and benches. The CI run of the submitted
commit, which `signoff run` makes whole, is the one that signs; only SIGNOFF PASS is signed off.

| Row (limit) | typ | slow | fast | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| function_typ / function: bits read wrong (0) | 0 | 0 | 0 | 0 | 0 | CI-6ea4599 macro |
| access_time, ns (at most 4) | 2.106 | 3.605 | 1.548 | 2.638 | 2.879 | CI-6ea4599 macro |
| bitline_split at SAE, far column, mV (at least 100) | 1097 | 950 | 1123 | 948 | 991 | CI-6ea4599 macro |
| read_current, uA (at most 250, typ) | 248.5 | | | | | CI-6ea4599 macro |
| sa_offset_sigma, mV, 50 samples (at most 15) | 9.33 | 9.31 | 11.03 | 8.58 | 10.13 | CI-6ea4599 sa_offset (population sigma of the 50 offsets) |
| retention_hold_snm, worst mV (at least 60) | 329.2 | 219.8 | 316.0 | 191.9 (2 samples) | 290.3 (2 samples) | typ, slow, fast: CI-6ea4599 hold_snm data (30 samples) re-read with the fixed post-processing (design notes 26); sf_cold, fs_hot: sim hold_snm --samples 2 |
| wake_up, ns (at most 50) | 46.01 | 47.31 | 45.48 | 46.52 | 46.69 | sim wake |
| retention_data, bits (0) | 0 | 0 | 0 | 0 | 0 | sim wake |
| retention_current, nA (at most 150, fast) | | | 486.9 (unmet) | | | sim retention |
| model_access | not built | | | | | pending |
| seq_bench, seq_reset (0) | 0, 0 | | | | | sim seq (Icarus, RTL and netlist) |
| seq_route, seq_slack_slow, seq_slack_fast | 0, 0.352 ns, 0.104 ns | | | | | sim seq_flow |
| read_fail_prob (stretch, at most 1e-6, slow) | | 5.4e-42 at a 30 ps timing limit, converged | | | | make yield, runs/yield.csv |

Retention current split at fast (sim retention): 19.9 nA into the logic domain through the
header, 291.5 nA out of VVSS through the footer (19.9) and the clamp (271.6), 175.5 nA by other
paths (keeper and junctions); VVSS settles at 272 mV, VDDL at 7 mV.

Run times (signoff sim and CI-6ea4599, 8 cores): macro 50 to 54 min a corner, wake 10 to 41 min
(41 at fast), hold_snm 40 to 60 s a sample, sa_offset about 15 s a sample, retention 1.2 min,
seq 2 s, seq_flow about 1 min; a whole CI run is estimated at about 100 minutes on 8 cores,
over the 30-minute aim (R7, open).

Plots: doc/read_typ.png and doc/read_slow.png (one read, CI-6ea4599 macro runs; made by
scripts/plot_read.py).

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`); it is not part of
this repository. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (ngspice, Yosys, Icarus and
`signoff` are on the machine; the Python packages come from the registry):

    make typ     # the main job: writes and reads checkerboard and inverse through the whole macro at typical
    make test    # the tests (pytest: estimator, column evaluator, generated files, sequencer bench)

Other targets: `make corners` (the macro at every corner and the mismatch runs), `make seq` (the
sequencer's netlist from the RTL and its Icarus bench), `make yield VDD=1.08 CORNER=slow`
(importance sampling on the schematic column, recorded in runs/yield.csv), `make benches`
(regenerates the bench decks), `make ci` (what `.ci/run` runs), `make pd-short` and `make wake-ramp`
(the second review's cases 4 and 2 on the whole macro, outside CI, two runs at a time, recorded
in runs/pd_short.csv and runs/wake_ramp.csv). `make model`, `make column` and `make yield-mc`
are not built yet and say so.

## Layout of the repository

- `netlist/`: one block a file, hand-written SPICE subcircuits on sg13_lv devices (seq.sp is
  generated from rtl/jarrow_seq.sv by scripts/gen_seq.py); `jarrow.sp` is the top,
  `column.sp` the unit to be drawn.
- `bench/`: plain ngspice decks (macro, wake, retention and hold_snm are generated by
  scripts/gen_benches.py from scripts/pattern.py) and their post-processing scripts.
- `rtl/`: the sequencer. `highsigma/`: the importance-sampling estimator and column evaluator.
- `signoff/`: the configuration (`jarrow.toml`), the exact copy of the locked limits, and the
  pending list.
- `docs/`: design notes (each design failure), the review table; `doc/design_review.rst`: the
  second review's cases.
