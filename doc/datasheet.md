# Jarrow datasheet

Jarrow is a 16-word by 16-bit synchronous 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices)
for an automotive microcontroller's always-on domain: one read or write per CLK edge at up to
100 MHz, read access within 4 ns at 1.08 V, a supply of 1.08 to 1.32 V, -40 to 125 C, and a
data-retaining power-down mode with a defined wake-up. One supply, VDD; VSS is also the
substrate.

Sources of the figures. **CI-07034c7** is `.ci/run` on a clean clone of commit 07034c7
(2026-12-26, exit 0, both configurations SIGNOFF PASS); CI-9055b1e, the same on commit 9055b1e
(the same circuit and decks, only documents changed), gave every figure of signoff's table the
same, least and greatest included: `signoff run` of the whole
configuration, whose benches simulate the drawn column's extraction inside the macro (and the
drawn sense amplifier's own extraction in the offset row) with every other block as its
schematic ("extracted" in the tables). Against CI-0856e9b before it, the control's write delay
line takes DONE only on a write, the read current is also held for the read sequence that
changes every address and Q bit with D held (bench read_toggle), and the wake bench takes a largest time
step of 0.2 ns (design notes, notes 92 and 93). The macro bench integrates with the trapezoidal rule; on the
short read at slow the transistor access is about 1.2% longer than with tight settings (note
82). The model bench's figures are named model (the real-number SystemVerilog model in
Icarus), block (transistor runs of single blocks) or transistors (the whole macro's short
read, extracted column). Records made outside CI are named by their file in runs/ and their
commit; those made before commit 0856e9b were made on the earlier circuit, and none was made
again on the write delay's gate. Nothing here is measured on silicon.

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| CLK | in | clock; CE, WE, A and D are sampled on its rising edge, and PD in the sequencer's entry |
| CE | in | 1: an access at this edge, taken only if RDY was already 1 before the edge, except that with CE high the edge at which the wake reset is released can start an access with the wordlines parked (fails at sf_cold): Q then shows a word that was not read, and no cell changes |
| WE | in | 1: write D to A; 0: read A |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read; 0 while isolated (reset, power-down, up to the first wake edge); undefined from the first wake edge until the first read after wake-up |
| PD | in | 1: enter retention (sampled at E0, E1, E2); 0: wake. Its fall acts on the keeper at once, whatever CLK does (wake-up below); it must come from a glitch-free source, such as a flip-flop, and be held for the whole stay |
| RST_N | in | asynchronous reset, low active; the array's data survive it |
| RDY | out | 1: an access at the next edge will be taken |
| VDD, VSS | supply | one supply, 1.08 to 1.32 V; VSS is also the substrate |

## Operating range and modes

Supply 1.08 to 1.32 V; junction -40 to 125 C; clock up to 100 MHz (every bench runs a 10 ns
period; a shorter period is not characterised). Inputs are driven by kit buffers with about
0.1 ns edges and change 5 ns from the sampling edge in every bench; the input registers' setup
and hold are those of the kit's flip-flops behind the clock gate and are not characterised on
their own. Each Q is loaded in the benches by a kit inverter and 5 fF of wire.

| Mode | Header, footer | ISO | RDY | Core clock |
|---|---|---|---|---|
| Reset, then wake count | on | 1 | 0 | gated |
| Ready | on | 0 | 1 | CLK when CE and RDY |
| Entry (edge E0: PD = 1 sampled) | on | 0, then 1 at E1 | 0 from E0 | gated |
| Park (E2) | off: keeper latched | 1 | 0 | stopped |
| Wake (PD = 0 clears the keeper) | on | 1, then 0 at the first wake edge | 0, then 1 at the second | gated, N = 2 edges, except at the edge at which the wake reset is released: not gated there (the clock gate's latch has no reset), so with CE high that edge can start an access |

## Timing diagrams

Read (edge k takes A; Q valid t_access later, at most 3.20 ns at slow):

```
CLK  ____/~~~~~~~~~\_________/~~~~~~~~~\____
CE   ==X 1 X=================================   sampled at the edge
A    ==X r X=================================
WL   _______/~~~~~\_______________________       CLK to WL: 0.7 to 1.8 ns (block runs)
SAE  ____________/~~~\____________________       WL to SAE (replica): 0.16 to 0.53 ns
Q    ==old=======X data of row r ==========      t_access from CLK 50% to Q 50%
```

Write: as a read, with WE = 1 and D sampled at the edge; the wordline stays on for DONE plus a
write delay (three kit delay cells, at least 3.2 times a cell's flip time at sf_cold,
runs/write_margin.csv), and Q keeps the last read value.

Power-down entry and wake-up (N = 2):

```
CLK    _/~\_/~\_/~\_/~\____ (may stop) ____/~\_/~\_/~\_/~\_/~\_/~\_
PD     __/~~~~~~~~~~~~~~~~~~ ... ~~~\______________________________
           E0  E1  E2                  (PD = 0: keeper clears at once, header and footer on)
RSTN*  ~~~~~~~~~~~~\_______ ... ___________/~~~~~~~~~~~~~~~~~~~~~~~  wake reset, rst after PD
                                              W1  W2  A             (W1, W2: wake count; A: first access)
ISO    _______/~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~\__________________  falls at W1
RDY    ~~~\__________________ ... __________________/~~~~~~~~~~~~~~  rises at W2
VDDL   ~~~~~~~~~~~\___(collapses)... __/~~~~~~~~~~~~~~~~~~~~~~~~~~
Q      =data==X 0 (isolated) ======= ... ====== 0 ==X undefined =X first read (edge A)
```
(* internal: the keeper's wake reset to the sequencer, the control and the output latches.)

Wake-up. PD acts on the keeper at once, whatever CLK does: its fall turns the header and the
footer on, and the keeper releases the wake reset rst after it (4.4 to 7.7 ns over the
corners), at whatever phase of CLK that falls. The sequencer then counts N = 2 edges from the
first edge after the reset (ISO falls at the first, RDY rises at the second), and the first
access is taken at the next edge. So the wake-up depends on PD's phase: a reset just after an
edge waits almost a whole period more than one just before it, and an edge that comes within
the flip-flops' recovery window after the reset (on a VDDL still rising) may not count. For any
PD phase, wake-up (PD falling to the first read's word complete on Q) is at most rst + 1.0 ns
(a bound on that window) + 3 T + the first access; at 100 MHz:

| | typ | slow | fast | sf_cold | fs_hot |
|---|---|---|---|---|---|
| wake-up, any PD phase, ns (at most 50) | 37.68 | 41.31 | 37.33 | 37.52 | 40.51 |
| wake reset after PD, ns | 5.07 | 7.63 | 5.22 | 4.41 | 7.42 |
| first access after wake-up, ns | 1.61 | 2.68 | 1.11 | 2.11 | 2.09 |
| VDDL at the earliest RDY of any phase, % of VDD | 98.7 | 97.8 | 98.6 | 98.6 | 97.7 |

(CI-07034c7, wake bench, extracted column: the bench prints the worst phase's figure from its
own run.) Runs at chosen phases (make wake-phase, runs/wake_phase.csv): at slow
the reset 0.34 ns before an edge (that edge not counted) 43.58 ns, 0.21 and 0.85 ns after an
edge 43.07 and 42.46 ns; at fast 0.15 ns after an edge 37.92 ns; each within its run's bound. PD must therefore come from a glitch-free source (a flip-flop, or a
synchronised power controller): a glitch low on PD starts a wake-up, and a PD withdrawn during
the entry is handled (runs/pd_short.csv). Q is undefined from the first wake edge until the first read. The
design target of 40 ns is missed at slow and fs_hot (margin table below).

## Every row of the specification at every corner (CI-07034c7 unless named)

Corners (locked): typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C, resistors and capacitors
wcs), fast (ff, 1.32 V, 125 C, bcs), sf_cold (sf, 1.08 V, -40 C), fs_hot (fs, 1.08 V, 125 C).
Margin: the worst corner's distance to the limit, and that as a share of the limit (the margin
step's aim is 20%).

| Row (limit) | typ | slow | fast | sf_cold | fs_hot | Worst margin | Source |
|---|---|---|---|---|---|---|---|
| function_typ, function: bits wrong (0) | 0 | 0 | 0 | 0 | 0 | met | extracted, macro bench |
| access_time, ns (at most 4) | 1.793 | 3.197 | 1.210 | 2.363 | 2.402 | 0.803 ns, 20.1% (slow) | extracted, macro bench |
| bitline_split at SAE, mV (at least 100) | 256.4 | 249.7 | 222.0 | 220.3 | 233.7 | 120.3 mV (sf_cold) | extracted, macro bench |
| sa_offset_sigma, mV, 50 samples (at most 15) | 8.23 | 8.23 | 10.03 | 7.55 | 8.93 | 4.97 mV, 33% (fast) | extracted sense amplifier, sa_offset bench |
| retention_hold_snm, worst of 30 samples, mV (at least 60) | 271.6 | 139.4 | 154.5 | 167.7 | 121.5 | 61.5 mV (fs_hot) | extracted, hold_snm bench |
| wake_up, any PD phase, ns (at most 50) | 37.68 | 41.31 | 37.33 | 37.52 | 40.51 | 8.69 ns, 17.4% (slow) | extracted, wake bench (worst phase from each run) |
| retention_data, bits lost (0) | 0 | 0 | 0 | 0 | 0 | met | extracted, wake bench |
| read_current, uA at 100 MHz (at most 250; typ), checkerboard read in address order, D held | 239.6 | | | | | 10.4 uA, 4.2% | extracted, macro bench |
| read_current_toggle, uA at 100 MHz (at most 250; typ), words 0 and 15 read alternately: every address and Q bit changes at every read, D held | 246.8 | | | | | 3.2 uA, 1.3% | extracted, read_toggle bench |
| retention_current, nA (at most 150; fast) | | | 117.9 | | | 32.1 nA, 21.4% | extracted, retention bench |
| model_access, % (at most 10) | 2.144 | 1.678 | 0.958 | 1.791 | 0.886 | 7.9 % (typ) | model bench: model against the transistors' short read (extracted) |
| seq_bench, seq_reset (0) | 0, 0 | | | | | met | Icarus: RTL, netlist, and around the model |
| seq_route (0); seq_slack_slow, seq_slack_fast (at least 0 ns) | 0; 0.293; 0.083 | | | | | 0.083 ns | the stock OpenROAD flow |
| read_fail_prob, stretch (at most 1e-6, slow) | | not run at this timing | | | | | runs/yield.csv |
| is_matches_mc, stretch (1) | | 1 (attempt 4, cv 0.03: 8.685e-3 in 7.09e-3 to 9.66e-3); 0 (attempt 3, cv 0.1: 9.674e-3) | | | | met in attempt 4 | schematic column, runs/yield_mc.json and its history |

With D changing at every read the read current fails the specification's 250 uA at typ.

The sense amplifier's mean offset over the same samples (a printed stretch row,
sa_offset_mean): 2.69 / 1.71 / 3.18 / 2.09 / 1.91 mV; 200 samples at fast (make
sa-offset-200, commit 03e8ca3): mean 4.47 mV, sigma 10.35 mV, one-sided 95% upper confidence
limit 11.29 mV (runs/sa_offset_200.csv).

### Margin table: the margin step's design targets

| Target (at the worst corner) | Before (CI-424e059) | Now (CI-07034c7) | Met | The trade that holds it |
|---|---|---|---|---|
| access at most 3.2 ns (slow) | 3.568 | 3.197 | yes, 3 ps under | read timing from the short read (design notes, note 84); with the write delay line quiet on reads (note 92) the access at slow fell by 31 ps and VDDL after SAE rose from 0.896 to 0.902 V (model block runs); the cause of the 31 ps was not separated |
| read current at most 200 uA (typ) | 241.0 | 239.6 in address order, 246.8 with every address and Q bit changing, both with D held | no | the write delay line quiet on reads (note 92); the sense amplifiers, the bitlines' swing and the SAE and PRE_N lines hold most of the rest |
| wake-up at most 40 ns, any PD phase | 44.09 | 41.31 (slow), 40.51 (fs_hot) | no at slow, fs_hot | header width against retention (note 88) |
| SA offset sigma at most 12 mV | 13.21 | 10.03 | yes | input pair 4.6 x 0.13 um, p and q capacitors 0.45 um (note 87) |
| retention at most 120 nA (fast) | 129.5 | 117.9 | yes | clamp L 96 um against hold SNM at fs_hot (note 88) |
| hold SNM at least 72 mV | 143.4 | 121.5 | yes | |
| split 150 to 250 mV | 329.5 | 220.3 (sf_cold) | yes | K = 14 and the detector; the short read's read right after a write is lower: 197 mV at fast nominal, 146 mV the smallest of 30 mismatch samples (note 86) |
| static read SNM at fast, mean at least 4 sigma | 28.3 / 13.0 mV | not run | no | not worked on this issue |

Each missed target has had one set of attempts on this issue, not three; they stay on
signoff/pending.

Unmet or open: read_fail_prob has no figure (no importance-sampling record at the design's
timing converged, and none was made at this issue's timing); is_matches_mc is 1 in make
yield-mc's fourth attempt and was 0 in its third, both with the evaluator before its flip check.
CI took 37.1 minutes and 256.6 core-minutes, 605 times its reference run (README;
signoff/pending, ci-budget).

Outside the locked corners (runs/crossings.csv, make crossings, each block's shortest bench):
read access 3.34 ns at slow and -40 C; read current 276.1 uA at ff, 1.32 V, -40 C and 285.5 uA
at ff with the wcs resistors and capacitors (the read-current row is specified at typ only);
retention 127.6 nA at ff, 1.08 V, 125 C; wake-up at any PD phase 41.66 ns and 0 bits lost at
ff, 1.08 V, 125 C (commit 424e059). At ss, 1.08 V, -40 C (ss_cold): wake-up at any PD phase
41.58 ns and 0 bits lost (commit 424e059), from the wake bench with 1e13 ohm shunts and the
sparse solver (the committed deck, with 1e15 ohm shunts and KLU, stops on a too-small time step
there; design notes, notes 68 and 80), retention 1.38 nA with 1e13 ohm shunts, hold SNM 171.0 mV (nominal), SA offset sigma
8.74 mV (20 samples, schematic); the others with the extracted column, other blocks schematic.

## Retention current by branch (fast, 1.32 V, 125 C; CI-07034c7, retention bench)

| Branch | nA |
|---|---|
| array (bitcells, the clamp's well) | 80.6 |
| keeper (always on) | 14.0 |
| logic domain through the header (off) | 23.3 |
| total | 117.9 |

VVSS 829.2 mV, VDDL 4.0 mV at fast. VVSS at the array's retention point (hold_snm bench, mean of
30 samples): typ 505, slow 605, fast 837, sf_cold 446, fs_hot 668 mV.

## The model

`model/jarrow.sv` (real-number SystemVerilog, with the sequencer's RTL inside) gives the
access time as t_access = t_CLK-WL + t_WL-SAE + a + tau ln(1000 mV / split), with
split = g (t_WL-SAE - t0). Its parameters come, at each corner, from transistor runs of the
blocks (model/char_*.sp: the column loads, the control with decoder and replica, the 16 columns
on the decoder and the rail's footer, the header under the domain's read current), and the
model bench compares the model's access with the whole macro's short read in the same command.
Model bench in CI-07034c7 (each corner: block runs, fits, the model in Icarus, the whole
macro's short read):

| Corner | model access, ns | transistors (short read), ns | error, % | model split, mV | transistors' split, mV | VDDL before / after SAE, V (block runs) |
|---|---|---|---|---|---|---|
| typ | 1.816 | 1.778 | 2.144 | 264 | 250 | 1.148 / 1.002 |
| slow | 3.100 | 3.153 | 1.678 | 236 | 246 | 1.020 / 0.902 |
| fast | 1.221 | 1.209 | 0.958 | 253 | 219 | 1.256 / 1.079 |
| sf_cold | 2.376 | 2.335 | 1.791 | 226 | 220 | 1.036 / 0.926 |
| fs_hot | 2.359 | 2.380 | 0.886 | 235 | 231 | 1.024 / 0.895 |

The model's access is within 2.2% of the transistors at every corner (within 4% in CI-424e059), and its split at SAE
within 16%: the split is a straight line in time fitted to the far column's reads, and the
access time depends on it only through the sense amplifier's weak log law (tau 2 to 20 ps), so
the model is a timing view, not a split estimator (the yield evaluator is that). The macro
bench's access (3.197 ns at slow) is longer than the short read's (3.153 ns): it reads 80
accesses and takes the worst.

The planted header fault (tests/faults/header_min_length.patch) moved the model at slow from
3.332 to 2.937 ns (VDDL during reads 1.011 to 1.051 V before SAE, 0.899 to 0.989 V after; the
model bench with the patch before this issue's changes, CI-636fd62's session).

## Read stability

A read must not flip the cell it reads (design review R19). `make read-stability`
(bench/read_stab.sp, runs/read_stability.csv; not in CI): the drawn column's extraction, every
cell its own mismatch draw, 50 samples at fast and at fs_hot, four reads a sample (a stored 0 and
a stored 1 at the far cell, row 15, and the near cell, row 0), the other columns' read current
on VVSS, and a wordline pulse at least the macro's (0.99 ns at fast and 0.93 ns at fs_hot at the
wordline, against the macro's 0.45 and 0.90 ns from its short read at each corner):

| Corner | reads | flips | stored-0 node's peak, mV | static read SNM worst / mean / sigma, mV |
|---|---|---|---|---|
| fast (1.32 V, 125 C) | 200 | 0 | 209 | 0 / 28.3 / 13.0 |
| fs_hot (1.08 V, 125 C) | 200 | 0 | 150 | 37.7 / 66.3 / 11.9 |

No read flipped its cell. The static read SNM (both bitlines and the wordline held at VDD) is
the cell's weak point at fast: one sample of 50 has none left, about 2.2 sigma below the mean;
the dynamic read holds because the low bitline falls during the read. The importance-sampling
evaluator counts a read that flips its cell as a failure (next section).

## Importance sampling at the design's timing (make yield, runs/yield.csv)

| Corner | record | result |
|---|---|---|
| slow, 1.08 V | commit 76294b8, before the flip check and the footer on VVSS | 1.0e-146 estimated, not converged (cv 0.245 at its 3000-simulation limit) |
| fast, 1.32 V | commit 921d37e with the evaluator's flip check and one column's share of the footer on VVSS (uncommitted then) | no failing read in 3000 simulations: a 95% upper bound of 1.53e-3, not converged |

Neither is a figure for the stretch row read_fail_prob (at most 1e-6 at slow). At fast the
search follows the sense amplifier's margin, whose failure plane lies near 61 sigma, while a
flip of the accessed cell was found by hand near 24 to 28 sigma; the cell margin is flat until
the cell flips, so the search does not reach it (design notes, notes 75 to 77; signoff/pending,
bench-yield). The evaluator's VDDL is still an ideal source (its wordline 13 to 14% above the
macro's).

## The estimator against Monte Carlo

make yield-mc (slow, 1.08 V, schematic column, the same evaluator as make yield; WL fall
0.7210 ns after SAE from the short read of the whole macro with the extracted column in the
same command). The WL-to-SAE limit was relaxed by plain Monte Carlo pilots of 400 reads: 13
failures at -0.06 ns, 1 at -0.03 ns, 5 at -0.045 ns (taken). At -0.045 ns:

| Run | failure probability | simulations | seed | in the Monte Carlo's 95% interval |
|---|---|---|---|---|
| plain Monte Carlo, 166 failures (both attempts) | 8.30e-3, interval 7.09e-3 to 9.66e-3 | 20,000 | 8 | |
| importance sampling, attempt 4 (cv target 0.03; runs/yield_mc.json, commit 5b18015) | 8.685e-3, cv 0.030 | 8,231 | 7 | yes (1) |
| importance sampling, attempt 3 (cv target 0.1; runs/yield_mc_history.jsonl, commit 9dfb1ef) | 9.674e-3, cv 0.087 | 1,631 | 7 | no (0), 0.2% above |

At the estimator's default cv target of 0.1 its own 95% band (about +-17%) is as wide as the
Monte Carlo's, and the third attempt stopped while the running estimate passed above the
interval; run to cv 0.03 it settled 4.6% above the Monte Carlo's point (doc/is_vs_mc.png;
design notes, notes 66 and 69). Cost: 38.5 minutes on 7 workers (attempt 4), 58 on 4
(attempt 3). The first two attempts found no limit: their importance-sampling pilots spent
their 300 simulations in the centre search.

## Plots (doc/, made by scripts/plot_datasheet.py unless named)

- `read_slow.png`: one read at slow: CLK, WL, SAE, BL/BLB of the far column, VDDL, Q (model
  bench's short read, extracted column; `signoff sim` of the model bench at slow, commit
  d0c0ab5, drawn by scripts/plot_datasheet.py's read_slow).
- `access_corners.png`: access time over the corners, the model beside the transistors.
- `hold_butterfly.png`: the retention butterfly of the worst hold SNM (fs_hot sample 11,
  CI-804a8a0).
- `retention_split.png`: the retention current by branch at fast (CI-804a8a0).
- `sa_offset_hist.png`: the SA offsets, 50 samples a corner (CI-804a8a0).
- `is_vs_mc.png` (scripts/plot_datasheet.py --mc runs/yield_mc.json): the estimator's
  rounds with their 95% bars against the Monte Carlo's interval (make yield-mc, attempt 4,
  commit 5b18015).
- `column_layout.png`: the drawn column (make layout-png).
