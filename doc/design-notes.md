# Design notes

Each design failure met while building Jarrow: what failed, its cause, its fix. Figures name
the run that made them; all are from the schematic unless marked otherwise.

## Issue 2: the first circuit

1. **Every bitcell started metastable.** The macro bench's first operating point put all 512
   cell nodes at 0.52 V (typical), 0.45 mA of crowbar current, and they stayed there through
   the transient. Cause: a symmetric latch has an exact metastable solution, and gmin stepping
   finds it; `.nodeset` hints are lost in gmin stepping (tried: still 0.518 V). Fix: `.ic` on
   each cell's high node only, at VDD, with `uic` in the awake benches and through the initial
   operating point in the retention benches; only the high node, so that a parked cell's low
   node stays free to sit at VVSS.
2. **The replica's DONE had the wrong polarity.** The detector was two inverters, so DONE was
   high with RBL precharged, and SAE stayed on. Fix: three stages.
3. **The transient stalled on VDDL ("timestep too small", trouble with node VDDL).** Cause
   found in steps (macro bench, typical): with `reltol=1e-3` the run stopped at 2.4 ns with the
   kit's MIM decap on VDDL (its 55 mOhm series resistance), at 3.6 ns with a MOS decap instead,
   and at 11 ns when VDDL had to ramp through the header; without any decap it ran. With
   `reltol=1e-4` (as the tool notes advise for SG13G2's MOS) every variant ran. Fix:
   `reltol=1e-4` for all runs, a MOS decap (the MIM left out), and VDDL started at VDD by `.ic`
   in the awake benches. Cost: the whole-macro transient is several times slower.
4. **The wake reset's edge was slow (about 1 ns through 40 reset pins).** First taken for the
   cause of failure 3, and sharpened with a 4u minimum-L driver; the retention run then showed
   that driver's off PMOS leaking about 48 nA at fast. Fix: 2u at L 0.5u, an edge of about
   0.5 ns, since the reset is released once a wake-up.
5. **The retention current is about three times the limit** (retention bench, fast: 540 nA with
   a 0.3u clamp, 486 nA with a 0.15u clamp; limit 150 nA). Cause: VVSS settles near 0.27 V at
   ff, 125 C, far below the 0.6 V planned, because the diode clamp conducts about 0.3 uA there
   (a minimum sg13_lv NMOS diode carries 0.46 uA at 0.3 V at that corner, and a longer one
   more), so the cells' pull-downs still leak; the cells' pull-up floor (0.24 nA a cell at L 1u)
   and the keeper's off devices add. Open: see signoff/pending.

### Sense amplifier and output latch (first cut, sa_offset bench)

6. **The output latch skewed the offset.** The first latch, driven straight from SO and SOB,
   loaded one side with an inverted NMOS channel: a 44 mV offset with nominal models. Fix: two
   identical NAND2 input gates, so SO and SOB see equal loads.
7. **The first sizing's offset was about 33 mV sigma.** With the input common mode at VDD the
   input pair drops into triode and the cross-coupled NMOS dominate (a shift on them counted 2.06
   times an input shift). Fix: NMOS gate capacitors on the internal nodes p and q, a moderate tail,
   larger cross-coupled NMOS, the PMOS at L 0.2u and the input pair at 0.6 um2. Cost: 53.7 fC a
   decision at typical against about 40 fC budgeted (R8), and 0.52 ns to 90% output separation at
   slow against 0.35 ns.
8. **The offset bench read too early.** Reading at 2.5 ns left 10 of 50 slow samples undecided
   near the trip point; the bench reads at 4 ns and voids a run whose outputs have not separated.
9. **`alter` with `$&` rounds to six digits** in ngspice's control language; the bench sets the
   input from a vector.

### Sequencer (tests/seq)

10. **Over its charge budget.** The first RTL had separate output registers (8 flip-flops,
    42 cells) and drew 156 fC a Ready cycle from VDDL against 0.1 pC. Fix: outputs taken from the
    state code, 5 flip-flops, 88.6 fC (one transistor-level run at typical).
11. **Yosys recoded the state one-hot** and dropped the way out of unused codes. Fix: `synth -nofsm`.
12. **Outputs reported undriven** because the kit flip-flops were unknown cells to Yosys. Fix:
    `read_liberty -lib` first.
13. **ngspice took `>` inside `let` as an output redirect** (a bench, not the design): use `gt`.

### Sequencer flow (flow/seq_flow.sh)

14. **`check_setup` returns 1 when clean.** The first script took 1 for a failure and failed a
    clean design; the test is inverted.
15. **The router's DRC report is empty when there are no violations**, so it cannot tell zero
    from "did not run"; the count is read from `detailedroute__route__drc_errors` in the route
    step's JSON, and a missing key stops the script.
16. **The kit's Liberty differs from the platform's copy** (footprint names and pin capacitance
    ranges); all three corners now come from the kit's libs.ref so that resizing matches cells.
17. **Extraction order:** `extract_parasitics` only fills the database; timing needs
    `write_spef`/`read_spef`, and the SDC is read after, so port budgets see the built tree.

### Importance sampling (highsigma/, make yield)

18. **The margin read 0.35 ns after SAE was saturated near VDD**, so the fitted direction pointed
    nowhere. Fix: the margin is read when the nominal outputs are VDD/2 apart.
19. **WL stayed on through the sense amplifier's decision**, so the split kept growing. Fix: WL
    falls after SAE in the evaluator's read (0.1 ns, an estimate that should come from the macro
    bench: open).
20. **The cv came from squared weights that underflowed** at pf about 1e-195 and read 0; only the
    ESS check stopped a false convergence. Fix: computed in scaled units, with a test.
21. **The paper's z-normalised score let prior draws into the top 50** and put a false stretch
    direction in the proposal. Fix: score = log p + log Phi(-g/sigma_g), not normalised.
22. **ngspice's 6-digit echo of the end time made finished transients look aborted.** Fix: a
    relative tolerance of 2e-5.

### Whole macro (CI run of commit 6ea4599)

23. **The replica fires late: the bitlines are almost fully split at SAE** (bl_split about 1.1 V
    at typical, 0.95 V at slow, far column; doc/read_slow.png). Cause: the detector, the control's
    AND gate and the 16-way SAE buffer add about 0.3 ns after RBL trips, while one cell discharges
    its bitline at about 3 V/ns at typical. The row (at least 100 mV) is met with a wide margin,
    but the extra swing costs bitline-restore charge and access time. Open: fire earlier (a
    faster detector path, or SAE taken from the replica without the control's gate) and check
    the split at every corner with mismatch.
24. **The read current is at its limit** (macro bench, typical: 248.5 uA against 250 uA). Causes:
    the full bitline swing (item 23), the sense amplifiers' 54 fC decisions with their p/q
    capacitors (item 7), and the clock tree of 22 registers. Open with item 23.
25. **Q rises slowly** (about 1.5 ns from 10% to 90% at slow): the Q driver's isolation PMOS is
    0.3u at L 0.5u to cut its retention leakage, in series with the data PMOS. The access time
    still meets its row (3.60 ns at slow); a stronger driver is traded against the keeper's share
    of the retention current.
26. **The hold-SNM post-processing returned 0 for healthy cells** (12 of 30 typical samples in
    the CI run of commit 6ea4599). Cause: it demanded three sign changes of the curves'
    distance, but the two stable crossings sit at the ends of the forced range, where the
    distance is zero and has no sign. Fix: split the lobes at the metastable crossing (the one
    where w_B - w_A turns positive) and take each lobe's largest distance on its side; the
    zero cells now read 370 to 390 mV, and fast and slow samples moved by up to 10 mV.
27. **The retention operating point failed at sf_cold** (gmin stepping, dynamic and true, then
    source stepping running over 10 minutes a sample, CI run of commit 6ea4599): at -40 C the
    parked logic domain's nodes float on fA. Fix: `.options rshunt=1e12` in the retention,
    wake and hold-SNM benches, under 2 nA of added current.

## Issue 6: corners and mismatch closed, CI that fits

### Solver options for the whole-macro benches (part 1; design review R15)

28. **Looser tolerances stop the whole-macro transient at node VDDL.** Measured on the landed
    macro deck, hand runs of the deck signoff writes, one thread each, 8-core machine shared
    with other runs, schematic (runs in a scratch folder, not kept):
    - typ, first 160 ns (16 cycles): gear, reltol 1e-4, trtol 15: 456 s (3,906 time points,
      26% rejected, 16,452 iterations); with KLU 424 s; reltol 2e-4: 326 s; 5e-4: 242 s;
      1e-3: 238 s; reltol 1e-4 with trtol 40: 314 s, with trtol 100: 266 s; reltol 5e-4 with
      trtol 40: 111 s; trapezoidal at reltol 1e-4: over 400 s.
    - whole runs: reltol 1e-3 stopped ("timestep too small, trouble with node xdut.vddl") at
      typ at 477 ns, at slow at 12.1 ns and at sf_cold at 11.5 ns; reltol 5e-4 at sf_cold at
      151 ns and at fs_hot at 81 ns; reltol 5e-4 with trtol 40 at typ at 67 ns; reltol 1e-4
      with trtol 100 and KLU at slow at 88 ns; reltol 1e-4 with trtol 40 and KLU at sf_cold at
      11.8 ns (and 11.6 ns when started from an operating point instead of `uic`).
    - what it is not: the run stops the same way with VDDL's 2 pF MOS decap removed, made a
      PMOS, shortened, cut to 0.5 pF, or put behind 33 ohm of the kit's rppd; with a 1 TOhm
      shunt on every node; with itl4 = 100; with the header as one finger, eight copies or at
      minimum L; with a stronger SLEEP driver or 20 fF on SLEEP. With the header's drain and
      source exchanged the run stops at the same time with "trouble with node xdut.sleep", so
      the header sits in it. A header with 2 pF and sixteen switching kit flip-flops and x8
      buffers alone ran 300 ns at reltol 1e-3 and trtol 40 without a stop, and the header's DC
      currents are smooth through Vds = 0 (20 uV steps). Removing the 16 output latches, the
      sequencer or the control block moves the slow run's 12 ns stop away; removing the sense
      amplifiers, the replica or the decoder does not.
    Cause: not found in the time this issue had; the stop comes with any step-size freedom
    beyond reltol 1e-4 and trtol 15 at one corner or another. Fix: none yet; see the next note
    for what the benches use.

### Read timing (part 3; short read bench `read_short`, schematic, nominal models)

29. **The replica fired late** (split at SAE 947 mV at slow, access 3.52 ns on the short read;
    950 mV and 3.605 ns on the whole macro). Cause, read from the replica's waveform at slow:
    RBL passes 50% only 0.12 ns after WL, but the three-stage detector switched only once RBL
    was a PMOS threshold below VDDL (about 0.35 V) and took 0.27 ns to DONE, the control's AND2
    and x8 buffer took 0.37 ns from DONE to SAE, and RWL went through all four row gates, so it
    had no lead on a row's WL: 0.64 ns of gates after RBL trips, about 0.8 V of bitline split.
    Fix: one high-threshold detector stage (2u PMOS against 0.15u NMOS) drives DONE; SAE through
    a NAND2 and an x8 inverter; K = 8; RWL from WLEN through the row driver's two gates only.
    Slow: 402 mV, 3.049 ns.
30. **The first fix was still late** (one-stage detector and two-gate SAE with K = 4 and the
    whole RWL path: 731 mV, WL to SAE 0.545 ns at slow). Cause: a static detector cannot switch
    before RBL is a PMOS threshold below VDDL. Fix: K = 8 and the RWL lead (note 29).
31. **The split stays near 400 mV at slow, over the 150 to 250 mV expected.** Cause: DONE now
    fires near WL 50%, before the bitline moves; what is left is the two SAE gates (0.12 to
    0.28 ns over the corners). A smaller split needs DONE before WL, which would no longer track
    the cells. Open, with the read current: the bitlines still swing fully because WL stays on
    0.56 to 1.36 ns after SAE (the END path: DONE, o21ai, AND2, the pulse flop, the WLEN AND and
    the decoder's four gates). Read current 242.0 uA at typ on the short read.
32. **The short read stopped on a too-small step at node VDDL**: at 11 to 12 ns at slow and
    typ while the data pins were high from time 0 (fixed: they are set at 50 ns, as in the macro
    bench), and at fast at the 14.95 ns clock edge with the new replica (the old replica passed;
    it passed with trtol 7 or with a 0.2 ns largest step). Fix: the short read's largest step is
    0.2 ns. Same family as note 28.
33. **The floating-bitline offset bench was slow** (21 to 24 s a sample at a 2 ps print step).
    Fix: 10 ps, which gave the same offsets within 0.04 mV (nominal and three samples at slow),
    5 to 7 s a sample.
34. **With kickback counted, the SA offset at fast rose** to 12.0 mV sigma (50 samples; the
    3 kOhm-source bench gave 11.0). Inside 15 mV with 3 mV of margin; no change made.
35. **One kit delay cell was too short a write delay** (write_margin bench at sf_cold, nominal:
    372 ps against a 155 ps flip, ratio 2.4 where the architecture asks for 3). Cause: the
    earlier DONE (note 29) left the delay cell alone to cover the flip. Fix: two delay cells in
    series, 753 ps; with 30 mismatch samples at sf_cold the worst flip is 181 ps and the ratio
    at least 4.23 (make write-margin, runs/write_margin.csv).

### The drawn column (part 5; signoff/column.toml, extracted)

36. **Vias were not drawn**: the kit's via procedures read the box in internal units, the
    script works in um. Fix: switch units around each call.
37. **Metal1 spacing and width in the bitcell**: wires overran their end points and the drain
    pads grew vertically. Fix: wires end at the centre of what they join; pads grow sideways.
38. **Tap areas and NWell enclosure**: single-contact ties were under the minimum Activ
    (0.122 um2) and pSD (0.25 um2) areas, and the well tie's NWell enclosure under 0.24 um.
    Fix: 1 um tie strips and a taller well margin.
39. **Ties too close to gates**: the precharge's well tie overlapped the PMOS pSD and gate, and
    the write driver's substrate tie was under 0.30 um from an NFET gate. Fix: moved.
40. **The kit's deck takes M1.e for lines wider than 0.15 um**, not the 0.3 um of its rule
    table: dummy-to-rail joins 0.21 um from the gate tracks over more than 1 um failed once the
    devices were widened. Fix: joins 0.12 um lower. The project's rule script keeps the rule
    table's 0.3 um (the issue's wording); the deck's stricter value is met too.
41. **The rule script found nothing at first**: the wide part was checked against the whole
    layer, itself included. Fix: against the rest of the metal, and wide parts against each other.
42. **The column bench's first writes failed at sf_cold** (all 16 cells written at once left
    cell 0 unwritten; sequential writes with no precharge between left the undriven bitline at
    0 V, which fought the next write: split -828 mV). A bench artefact, no circuit fault. Fix:
    one wordline at a time with a precharge between, as the macro does.
43. **The column row was first judged on the schematic**: the output latch, listed as a cell
    with no layout, made signoff fall back to the schematic. Fix: the deck includes the latch's
    schematic itself.
44. **On the extracted column the write took twice as long** (write_margin bench at sf_cold,
    nominal: flip 313 ps writing a 1 and 218 ps writing a 0, against 155 ps on the schematic
    column with 5 fF bitline estimates), so two delay cells (754 ps) gave a ratio of 2.4. Cause:
    the drawn column's wiring (166 fF in all, 9 fF on BL against the 5 fF estimated) and the
    cells' 2 um pull-ups (note 45). Fix: three kit delay cells; with 30 mismatch samples at
    sf_cold the worst flip is 352 ps and the ratio at least 3.23 (make write-margin, extracted,
    runs/write_margin.csv).
45. **A read right after a write of the same cell splits less with 2 um pull-ups** (column_read
    bench, extracted, slow: 555 mV on the far cell read 2.2 ns after its write, against 691 mV
    with 1 um pull-ups; the near cell, written long before, 700 against 703 mV). Cause: the
    weaker pull-up restores the written cell's high node slowly (0.81 V at the read's wordline
    against 1.23 V), so the read's pull-down is driven less. The row (at least 100 mV) keeps a
    wide margin; no change made, and the macro's patterns read a word 16 or more cycles after
    writing it, so this case is measured only by column_read.
46. **The benches' `.ic` failed on the drawn column** ("`.ic` syntax error" in the retention
    bench): the extraction is flat, so a cell's nodes are `xc3_q`, not `xc3.q`. Fix: the bench
    generator and the write-margin deck name them so.

### Retention (part 2; retention and hold_snm benches, schematic unless marked)

47. **Attempt 1: 289.1 nA at fast** (array 251.2 nA, VVSS 501 mV, bitlines 49 mV), with the
    precharge's source and n-well both on VDDL. Cause: the bitlines fell to the collapsed VDDL,
    so the access devices of cells storing 1 leaked into them, and the write drivers drained
    VVSS. Fix: the precharge's n-well on VDD (sources on VDDL): one column at fast, VVSS 0.6 V,
    DC: 7.5 nA with bitlines at 0.13 V, against 13.9 nA with the well on VDDL and 11.8 nA with
    everything on VDD (6.2 nA for the cells alone).
48. **Attempt 2: 144.3 nA** (PMOS diode clamp 0.15u x 16u): met with 5.7 nA of margin.
    **Attempt 3: 132.5 nA** with the clamp at L 32u (VVSS 727 mV at fast, 420 mV at sf_cold).
    Why a PMOS diode: NMOS diodes and their stacks weaken faster than the cells toward slow and
    sf_cold (three stacked minimum NMOS diodes: VVSS 0.68 V at fast, 0.74 V at slow, 0.81 V at
    sf_cold), so VVSS would be highest where the cells have least supply (R12); a PMOS diode is
    fast at sf, and its n-well on VDD weakens it more at 1.32 V than at 1.08 V, so VVSS is
    highest at fast, where the current is judged. It has no loop and is not self-biased.
49. **The first keeper drew 70 nA at fast**: 17 nA in the Q and RDY drivers' isolation PMOS,
    10 nA in one 0.6u minimum-L PMOS, about 2 nA in each minimum NMOS. Fix: every device off in
    retention is two or three minimum NMOS in series or a long PMOS; the Q and RDY drivers, the
    ISO_SEQ and RDY_SEQ inverters and the wake reset's last stage sit on VDDL, clamped by the
    keeper. 15.0 nA.
50. **Wake at slow failed after the keeper rework** (56.9 ns, 8 bits wrong): the wake reset came
    15.9 ns after PD, after the first wake edge; its last stage was a 1u x 1u PMOS on VDD driving
    100 fF. Fix: that stage on VDDL with a 2u PMOS, and faster VOK and PD pull-up stages; the
    reset now comes 7.0 to 10.6 ns after PD.
51. **The old hold_snm was dynamic, not static**: in retention a cell answers in microseconds,
    so 60 ns ramps read 20 to 60 mV low at fs_hot (16 us and 64 us ramps agree within 1 mV).
    Fix: 20 us ramps in 40 steps. The hold-SNM figures of the first circuit were therefore low.
52. **hold_snm's post-processing was noise-sensitive** (one cell read 123.6 or 145.0 mV with
    reltol): the lobe split now gives the largest smaller lobe, and the points where the forcing
    switches over are dropped.
53. **hold_snm's operating point fell back to gmin stepping** in 25 of 60 samples at slow and
    sf_cold. Fix in the CI'd deck: nodesets on the test cells and write-driver nodes. A later
    fix (`noopiter`, every sample in about 70 iterations) is on the retention branch and was not
    in the CI run, so it is not merged.
54. **The benches' 1 TOhm shunts took a large share of the clamp's current at sf_cold** (R13):
    VVSS there with no shunt 420.25 mV, with 1e15 ohm 420.23 mV, with the old 1e12 ohm 397.07 mV
    (the shunts then carried 0.156 nA of the clamp's 0.396 nA). Fix: rshunt = 1e15 ohm; the
    retention bench prints the shunts' estimated share (shunt_pct, at most 0.03%).

### The extracted column inside the macro (part 5; short read bench on the extracted column)

Figures in this section come from the short read bench (`read_short`, one write and two reads)
run by hand with the extracted column (`signoff sim signoff/column.toml column_read --corner typ`
wrote the extraction) in place of the column's schematic, nominal models, unless marked.

55. **The far column split 14.9 mV at slow in the macro** (clean-clone CI of commit a35a11f;
    5 corners 14.9 to 86.8 mV): the replica fired before the wordline had risen (R1 again).
    Cause: the drawn column's extraction gives each wordline 3.54 fF a column (2.1 fF of it to
    the cells' qb nodes), 57 fF a row against the 7 fF estimate that the replica's RWL still
    carried; the row's WL got slower, RWL did not. Fix: RWL carries the extracted row's load
    (first a whole row, then half a row with a half-size driver, note 57), RBL the extracted
    bitline's 9.5 fF, and the macro's own 7 fF wordline estimates are gone (they counted the
    wire twice). Split at typ, slow, sf_cold: 472, 438, 399 mV with the whole-row copy.
56. **Read current 261.6 uA at typ, limit 250** (same CI run; 260.7 in the short read). The
    logic domain droops to 0.96 V during a read at typ (the header's 2 pF decap gives the
    charge, the header puts it back over the rest of the cycle), so the current's time profile
    says little; charge per read cycle, 2.57 pC, was split by estimate: sense amplifiers and
    output latches about 1.06 pC (16 x 66 fC), bitlines about 0.47 pC (each column's low
    bitline went all the way to 0.02 V, and the SA input pair's kickback dips the high one by
    0.3 V), SAE and PRE_N about 0.33 pC, WL and RWL about 0.17 pC, the clock with CE low
    0.17 pC. Two faults showed in the waveforms at typ: PRE_N fell 0.6 ns before the wordline,
    so every column's precharge fought its cell; and the wordline fell 0.68 ns after DONE
    (o21ai, the pulse flop's reset, AND2, and a decoder whose 0.6u driver NMOS was sized for
    10 fF, not 70).
57. **Attempts on the read current** (i_read at typ, short read bench, extracted column):
    whole-row replica 269.8 uA; wordline drivers 3u/1.2u 269.5; WLEN gated by ENDN and PRE_N
    falling a delay cell after P 257.5 (split 492/431/399 mV typ/slow/sf_cold); K = 12 replica
    cells 256.6 (no gain); WLEN at the row gates instead of the predecoder 257.1 (RWL lost its
    lead, split 680 mV); half-row replica with a half-size driver 252.9; then the row driver
    back to a 1.5u PMOS (the keeper's park devices hold a row against it during the VDDL ramp)
    with a 1.2u NMOS, and the SA's p and q capacitors at 0.6 um (offset sigma 13.2 mV at fast,
    limit 15; 0.5 um gave 13.7): **241.4 uA**, split 404/384/333 mV, access 1.90 ns at typ and
    3.47 ns at slow, no read errors. The importance-sampling record in runs/yield.csv was made
    at the earlier timing (WL fall 1.36 ns after SAE; now 0.42 ns) and was not run again.
58. **sa_offset: all 250 runs stopped in the CI run of commit a35a11f**: the bench still
    instantiated the precharge with its old four ports after the precharge gained its n-well
    port (VNW, on the array supply). Fix: the bench gives the precharge's source the logic
    supply and its n-well the array supply, as the column does; 9.49 mV at typ with the 1 um
    capacitors, as before (`signoff sim`, 50 samples).

### Second review, cases 2 and 4 (benches wake_ramp and pd_short, extracted column, outside CI)

Figures in this section come from `make wake-ramp` and `make pd-short` (`signoff sim` of the
bench at the named corner with the drawn column extracted), recorded in runs/wake_ramp.csv and
runs/pd_short.csv.

59. **With a slower VDDL ramp the wake reset came after the first wake edge** (wake_ramp at
    slow). With twice the VDDL decap (4 pF, all-1 power-up state) the wake reset RSTN_SEQ rose
    14.42 ns after PD, 0.59 ns after the first wake edge (edge 3); with four times (8 pF, all-0)
    19.97 ns, 6.13 ns after it. The sequencer then counted from edge 4, RDY rose at edge 6
    instead of 5, and the read planned at edge 6 was refused (RDY was 0 at that edge, as the
    protocol says): 8 bits wrong, all in the first word; the other 15 words read right (no data
    lost, no hang); wake-up 56.9 and 56.8 ns against the 50 ns limit. With the design's own
    2 pF (all-1) the reset rose 11.23 ns after PD, 2.60 ns before edge 3, and the run passed
    (46.98 ns): at slow the four-edge wake holds up to about 1.8 times the decap. Cause: the
    wake reset waits for the keeper's VDDL detector (VOK), as it must (the flip-flops may not
    leave reset on a half-risen VDDL), so it follows the ramp: VDDL reached 90% of VDD 16.6 ns
    after PD with 2 pF, 22.3 ns with 4 pF, 32.8 ns with 8 pF. Fix: none in the circuit in this
    change. The ramp is the header's strength against the domain's capacitance; a stronger
    header leaks more in retention (about 1.4 nA/um off at ff, 125 C; netlist/header.sp), where
    the budget is already unmet (README), and a fourth wake-count edge (N = 4) would put
    wake-up near 57 ns, over its 50 ns limit. So the bound stands as a design rule: VDDL's
    capacitance may not grow (nor the header shrink) by more than about 1.8 times at slow
    without running make wake-ramp again. At the design's 2 pF the runs with the other
    power-up state and at fast passed as well (all-0 at slow 46.98 ns, reset 2.84 ns before
    the first wake edge; fast all-1 and all-0 45.22 ns, 6.1 ns), so the case leaves
    signoff/pending with the bound recorded here and in the review table.
60. **Crossings: the retention and wake benches find no operating point at slow, -40 C**
    (make crossings, runs/crossings.csv, commits d2884a8 to 76294b8; schematic blocks with the
    extracted column). Every other job of the table met its row or gave an informative figure.
    At ss_cold the committed retention and wake benches, with their 1e15 ohm shunts, found no
    operating point: dynamic and true gmin stepping and source stepping failed, and the
    transient operating point ran 18 minutes of one core without converging. The cause is the
    solver, not the circuit: with every node's shunt at 1e13 ohm the same retention bench
    converged and gave 1.38 nA (array 1.22, keeper 0.16, clamp 0.04 nA), VVSS 463.8 mV, VDDL
    50.9 mV, the shunts carrying 0.33% of the clamp's current, under the 1% that design review
    R13 allows. The wake bench with the same shunts found its operating point but stopped with
    a too-small time step at node VDDL at 32.6 ns, while the header ramps VDDL up after the
    reset is released; its waveform up to there (reset, ISO, the VDDL ramp) looked like the
    runs at the other corners. Not fixed: the wake rows have no figure at ss_cold, and the
    crossing stays listed on signoff/pending. Also from the table, for information: read current
    at ff_cold (1.32 V, -40 C) is 276.1 uA and at ff with the worst-case resistor and capacitor
    corner 285.5 uA, over 250 uA; the read_current row is the specification's at typ only
    (241.4 uA there on the short read, note 57), so neither is a miss, but the datasheet gives both.
61. **The model's block runs first missed the macro's read by 12%, and its split by 2x** (model
    command bench, slow, 1.08 V, 125 C, against the short read of the whole macro with the
    extracted column: access 3.467 ns, split 384 and 444 mV). Three causes, found by reading
    the macro's waveforms: (a) VDDL is not VDD during reads. The header gives about 0.99 V at
    the clock edge and droops to 0.88 V after SAE, when 16 sense amplifiers and the precharge
    draw their charge; block runs at 1.08 V gave 2.96 ns (-15%), and at the header's average
    output under the domain's mean current (0.93 V) 3.87 ns (+12%). Fix: char_hdr loads the
    header with the current waveform that the block runs draw from VDDL (front plus columns,
    aligned on SAE) for three cycles, and the front runs at VDDL from the edge to SAE (1.01 V)
    and the column and output path at VDDL from SAE to Q (0.89 V): 3.38 ns, -2.4%. (b) A kit
    buffer drove the wordline in 0.1 ns, where the decoder's driver into 16 columns takes
    0.45 ns from 10% to 90% at slow; (c) with VVSS an ideal 0 V the 16 cells' read current
    raised no footer drop (50 mV on VVSS cut the split by 18%, 100 mV by 34%, one column
    alone). Fix: char_read holds the 16 drawn columns on the row decoder and the rail's
    footer: model split 404 mV against the macro's 384 and 444, access 3.33 ns, -3.9%. The
    cost: char_read takes about two minutes at slow, the whole bench about 8 minutes of one
    core a corner.
62. **The model's first benches reported false failures in Icarus** (model/tb_access.sv,
    tests/seq/tb_model.sv). A task forked with `fork ... join_none` read its arguments only when
    the child started, after the caller had moved on, so the first read was checked against the
    second's value (16 false errors); `$isunknown` on a concatenation of wires returned 1 for
    known values (115 false reset unknowns); and `#(real)` delays rounded to the 1 ps precision
    (1.6820 against 1.6817 ns worked by hand). Fixes: delayed nonblocking assignments carrying
    a generation number and a separate checker process; each net tested on its own; the model
    at `timescale 1ns/1fs`.
63. **The column evaluator could not read at a relaxed timing limit** (make yield-mc's second
    pilot, slow, WL-SAE 0.129 ns): its calibration's first try let the WL source fall 0.1 ns
    after the SAE source, 0.23 ns after WL's own source rose, before the row's driver had
    raised WL to half the supply; the nominal read's WL crossing was then missing and the
    result line garbled. Fix: the first guess of that delay is the design's SAE-to-WL-fall time
    (from the short read), which the calibration then trims as before. Open, from note 61: the
    evaluator's column has an ideal VVSS (a 0 V source), where the macro's 16 cells raise the
    footer's node during a read; at slow 50 mV on VVSS cut one column's split by 18%, so the
    evaluator's failure probabilities at the design's timing are optimistic by that effect
    until the footer and the row's other cells are in its deck.
64. **make yield-mc found no timing limit near 1e-2 failure** (slow, 1.08 V, schematic column,
    the design's WL fall 0.721 ns after SAE from the short read; runs/yield_mc_history.jsonl
    and runs/yield_mc.json, both recorded as commit 8eb13f9, the second run with the
    bisection that the next commit holds). First attempt: importance-sampling pilots of at most
    300 reads at WL-to-SAE 0, -0.05 and -0.10 ns saw no failing read (and a trial of 40 plain
    reads at 8 ps none); at -0.15 ns the nominal read itself fails. Second attempt: bisection
    between -0.10 and -0.15 ns: the nominal read passes at -0.12763 ns and fails at -0.12768
    ns, and every pilot on the passing side saw no failure in 267 reads. Cause: the evaluator
    reads the margin at the time the nominal read has split SO and SOB by VDD/2, set anew at
    each limit, so the nominal margin stays 0.54 V up to the edge where the sense amplifier,
    fired well before the wordline, resolves on its own offset before the split arrives: a
    cliff, not a graded margin, which the estimator's linear search cannot follow. Not fixed:
    the comparison needs a relaxation whose margin is graded (a fixed margin-read time taken
    at the design's limit while WL-to-SAE shrinks, or a lower bitline swing), and plain Monte
    Carlo pilots near the cliff; the stretch row is_matches_mc stays on signoff/pending with
    these records. Corrected by note 66: the cause named here is wrong; the pilots ran out of
    simulations before sampling.
65. **The planted wake-count fault was not counted as caught in two CI runs** (CI-05f71aa,
    CI-636fd62; the spec rows all passed in both). First the sequencer's script stopped at the
    first bench that found failures (`set -e` and the benches' `$fatal`), so the seq command
    exited 1 before its figures; then, with the script going on, signoff still took the
    bench's `$fatal` line ("FATAL: ... FAIL: 29383 errors") as a crash: "1 of 1 runs gave no
    value". A planted fault must move its row from pass to fail, not void its run. Fix: the
    benches print their mismatch lines and a plain last line ("not passed: N mismatches") with
    no error keyword, and the script exits non-zero only when a bench does not compile or a run
    prints no figures. `signoff sim` of seq: with the fault seq_bench missed (29383 failures
    in the RTL run, 76 around the model), without it met.

## Issue 7, this session: the Monte Carlo check and the solver

66. **make yield-mc's first two attempts read their pilots wrong** (note 64; runs/yield_mc_history.jsonl).
    Every importance-sampling pilot ended with pf = 1.0 and upper_bound true after 267
    simulations: a budget of 300 is spent by the centre search alone (2 (D + 1) = 234 fit
    samples at D = 116, then its line search), so no pilot ever drew an importance sample, and
    the bisection took "no estimate" for "too few failures". The "cliff" was the calibration's
    message below -0.1276 ns, not a read failing at a margin. Hand runs of plain reads (not
    recorded; /tmp folders, seed 123, one worker) showed a graded failure fraction: 0 of 200
    at -0.03 ns, 5 of 200 at -0.06, 25 of 200 at -0.09, 19 of 60 at -0.12. Fix (commit
    9dfb1ef): pilots of 400 plain Monte Carlo reads, bisected between 0 and -0.12 ns. Attempt 3
    (runs/yield_mc.json, slow, 1.08 V, schematic column, WL fall 0.7210 ns after SAE from the
    short read with the extracted column in the same command): pilots -0.06 ns 13 of 400,
    -0.03 ns 1 of 400, -0.045 ns 5 of 400 (taken); importance sampling at -0.045 ns converged
    at 1,631 simulations (cv 0.087, 422 failing samples) to 9.674e-3; plain Monte Carlo 166 of
    20,000 = 8.30e-3, 95% interval 7.09e-3 to 9.66e-3 (Clopper-Pearson). The estimate lies
    0.2% above the interval: is_in_mc_interval = 0, a miss, kept as recorded. Its rounds
    read 8.49e-3, 8.64e-3 and 8.83e-3 (inside) before the last round's 9.67e-3; with a cv
    target of 0.1 the estimate's own 95% band is about +-17% (8.0e-3 to 11.3e-3), as wide as
    the Monte Carlo's, so a single comparison at this target is close to a coin toss. Not
    changed here: a tighter cv target for this check (about 0.03, some 10,000 simulations) is
    the next attempt. Cost: 58 minutes on 4 workers (the Monte Carlo 45.5 of them).
67. **The sparse solver's pivot order cost the model bench four fifths of its time at
    fs_hot** (CI-636fd62: fs_hot's char_read took about five times slow's for the same time
    points). Rerun by hand of CI-636fd62's char_read decks with `rusage`: slow 214 s, fs_hot
    871 s, with 5,302 and 5,251 iterations and 1,178 and 1,195 accepted time points: the same
    work, four times the cost per iteration. With `.options klu` fs_hot took 83 s, the same
    iterations and the same 64 figures to the last digit. Fix: KLU in the four char decks and
    the short read (commit 84a34bb); `signoff sim` of model at fs_hot: model_access 2.874%, as
    before, in 5.6 minutes with other runs sharing the machine (22.7 minutes in CI-636fd62).
    Also tried for the whole-macro bench (ci-budget, third attempt; hand runs of CI-636fd62's
    decks with only the options changed, up to 14 runs sharing 8 cores, not kept):
    - sf_cold at reltol 1e-4 and trtol 40 stopped at node VDDL at 11.7 ns (first 20 ns, 1,414
      iterations at the last time point, step 2.5e-22 s); abstol 1e-9, the sparse solver
      instead of KLU or chgtol 1e-16 each ran past it, vntol 1e-5, gmin 1e-10 and itl4 30 did
      not. typ at reltol 5e-4, trtol 40, abstol 1e-9 stopped at 11.4 ns; a 2 pF ideal
      capacitor in place of VDDL's MOS decap, a 50 ohm ideal resistor in place of the header
      (diagnostics only), or the decap as a PMOS, at L 1u or with 12 fingers each ran past it.
      The early stop moves with any change (as in note 28), so none of these names its cause.
    - reltol 5e-4, trtol 40, abstol 1e-9 stopped at node VDDL at typ (11.4 ns), fast (67.9 ns)
      and sf_cold (100.8 ns).
    - reltol 2e-4, trtol 15, abstol 1e-9 and reltol 1e-4, trtol 40, abstol 1e-9 ran whole at
      typ, fast and sf_cold, with 15,600 and 13,900 accepted time points against about
      20,500; trtol 40 moved the access time by +18 to +44 ps.
    - accuracy, measured on the short read at slow with the extracted column: reltol 1e-5 and
      trtol 7 gave 3.422 ns (3,522 time points), the project's reltol 1e-4 and trtol 15 3.467
      ns (+1.3%, 1,233 points), trtol 40 with abstol 1e-9 3.528 ns (+3.1%, 904 points). The
      error grows with the step freedom and makes the access time longer (pessimistic).
    Decision: the project keeps reltol 1e-4 and trtol 15 (its access figures carry about
    +1.3% of solver error at slow, on the pessimistic side); the looser settings save at most
    a third of the macro's time, which still leaves CI over 200 core-minutes, for twice the
    error. ci-budget stays on signoff/pending.
68. **The wake bench at ss_cold (ss, 1.08 V, -40 C) ran with the sparse solver** (crossings
    table, second attempt; note 60 was the first). With its 1e13 ohm shunts the wake bench had
    stopped on a too-small step at node VDDL at 32.6 ns, while the header ramps VDDL after the
    wake reset. Two solver variants of that deck, each one line from it (written by
    scripts/crossings.py, commit 66eea4a; runs/crossings.csv): with abstol 1e-9 it stopped
    the same way at 32.4 ns; with the sparse solver in place of KLU it ran whole: wake_up
    47.02 ns (limit 50), 0 bits lost, the wake reset 8.29 ns after PD, VVSS 481.3 mV and VDDL
    42.2 mV when PD falls, in 19 minutes of one core. So every row has a figure at ss_cold: the
    wake rows from this variant, the retention current from the 1e13 ohm variant (1.38 nA), the
    read, SA offset and hold SNM from the committed decks. The committed retention and wake
    decks themselves (1e15 ohm shunts, KLU) still find no operating point or stop there: a
    solver limit, kept in the table as failed lines. The crossing leaves signoff/pending.
69. **make yield-mc, fourth attempt: the estimator at a cv target of 0.03 lies inside the Monte
    Carlo's interval** (runs/yield_mc.json, commit 5b18015; attempt 3 is now the last line of
    runs/yield_mc_history.jsonl and stays a miss). The next step that note 66 named, run
    unchanged otherwise: the same pilots (13, 1 and 5 failures of 400 at -0.06, -0.03 and
    -0.045 ns; the same seeds give the same reads), importance sampling at -0.045 ns with
    --cv-target 0.03 converged after 37 rounds and 8,231 simulations to 8.685e-3 (cv 0.0298,
    4,261 failing samples, effective sample size 977); the plain Monte Carlo again 166 of
    20,000 (8.30e-3, interval 7.09e-3 to 9.66e-3). is_in_mc_interval = 1: the estimate is 4.6%
    above the Monte Carlo's point, well inside its interval. Its rounds (doc/is_vs_mc.png)
    passed 9.8e-3 near 1,800 simulations, above the interval, before settling: the cv-0.1 stop
    of attempt 3 fell in that excursion. Cost: 38.5 minutes on 7 workers (importance sampling
    10.1, Monte Carlo 24.2). The estimator's default cv target stays 0.1 for make yield, whose
    figure is a bound at 1e-6, not a comparison.

## Issue 11: wake-up at every PD phase, read stability, the estimator's flip check

Figures in this section come from `signoff sim` runs of one bench at one corner (extracted column,
other blocks schematic) on the commits named, from records in runs/, or from hand runs of a deck
that signoff wrote, said so where they are.

70. **Wake-up missed 50 ns at the worst PD phase** (design review R17: 52.69 ns at slow with PD
    0.3 ns after edge 2). Cause: the keeper acts on PD's level at once and releases the wake
    reset at any phase of CLK; the sequencer counted N = 3 edges from the first edge after it, so
    a reset just after an edge cost reset + (N + 1) T + first access, about 54 ns at slow. The
    bench's own phase (the reset 6 ns into a period) hid it. Fix, attempt 1: N = 2 (ISO falls at
    the first wake edge, RDY rises at the second; each of those edges changes one flip-flop, so
    a first edge on a VDDL still rising can delay the count but not corrupt it). The wake bench
    now issues reads at every edge, counts bits from the first read taken, and prints the worst
    phase's figure t_wake_ns = rst + (N + 1) T + first access from its own run beside its own
    phase's t_wake_phase_ns. With N = 2 and the old keeper (signoff sim wake, working tree of
    921d37e with N = 2; the formula before note 73's recovery bound): worst phase 43.78 ns at
    slow (reset 10.77 ns after PD), 38.94 ns at fast.
71. **The reset path, and the 40 ns design target.** A hand run of the wake deck's first 40 ns at
    slow (the deck signoff wrote, with the keeper's nodes saved) split the reset: PD to SLEEP
    1.45 ns; VDDL 50% 4.9 ns after PD, 60% 6.3 ns, then slow while the 2 pF NMOS decap's channel
    forms, 90% 15.4 ns; the detector's VB fell 6.5 ns after PD (VDDL about 0.6 V); then three
    detector stages and three reset stages, 4.4 ns, two of each only delay. Attempt 2: VOK from
    one inverter on VB and the NAND3 straight into the reset's last stage (on VDDL): the reset
    came 1.0 ns earlier in the same hand run, and the keeper lost four gates' off devices. Its
    0.5 V crossing now waits for VDDL itself (RSTN_SEQ swings to VDDL, about 0.65 V then), so
    attempt 3, a lower detector threshold (two NMOS in series in place of three), gained only
    0.5 ns in the hand run for a reset on a lower VDDL, and was not taken. Result (signoff sim
    wake at the five corners, commit 36bd7d2, PD 4 ns before edge 2; the worst phase with note
    73's recovery bound, from the same runs' waveforms): worst phase 39.42 / 44.09 / 39.05 /
    39.85 / 42.95 ns at typ / slow / fast / sf_cold / fs_hot (reset 6.61 / 10.09 / 6.80 / 6.52 /
    9.60 ns), within the 50 ns limit by 11.8% at slow; the 40 ns design target is missed at slow
    and fs_hot. What remains is VDDL's ramp, the header's strength against the
    domain's capacitance, and the first access (3.0 ns at slow): the header trades against
    retention (about 1.4 nA/um at fast), which the margin issue weighs.
72. **SAE fired under the wake reset and set the output latches** (make wake-phase, slow, PD at
    25.52 ns, commit d151e13: the first four rows of runs/wake_phase.csv). With the reset landing
    0.3 ns after edge 3, Q read 0xFFFF from ISO's release until the first read. Cause: while VDDL
    ramps, the replica's bitline lags VDDL behind its weak precharge, so DONE pulsed (5.5 to 7.8
    ns after PD at slow), and SAE = DONE and not a write was not gated by the reset; SAE fell
    0.6 ns before the reset's release and SOB, precharged again on a 0.7 V VDDL, was still low
    when the reset let the latch go. The bench also timed that first read 23.5 ns long, because
    it assumed Q = 0 before it. Fix: SAE = DONE and (not a write and the wake reset), the reset
    on the static input so that DONE's two gates to SAE stay as they were; the wake bench counts
    Q bits set before the first read (q_early_bits, 0 at every corner and phase since) and times
    that read on the bits it changes. Residual: DONE's ramp pulse ended 2.1 ns before the
    reset's release at slow; a reset before DONE's end would let SAE fire once after it.
73. **A CLK edge just after the reset's release does not count, so the first worst-phase figure
    was short** (make wake-phase, runs/wake_phase.csv). The wake bench first printed the worst
    phase as rst + (N + 1) T + first access, taking the reset's 0.5 V crossing as the moment the
    count may start. The flip-flops leave reset on a VDDL of about 70% of VDD there, and an edge
    that comes within their recovery window after it does not count; the count then starts an
    edge later, and the wake-up is longer than that figure by up to the window. Runs (reset's
    distance before edge 3, counted or not): slow 0.34 ns not counted (43.58 ns against the old
    figure's 43.24, commit 0fe5ebf; also 0.3 ns in commit d151e13), 0.85 and 1.69 ns counted;
    sf_cold 0.36 ns not counted (39.19 against 38.82), 1.00 ns counted; fs_hot 0.14 ns not
    counted (42.29 against 42.15), 0.85 ns counted; fast 0.41 ns counted. Fix: the bench's worst phase adds WAKE_REC_NS = 1.0 ns, a bound
    on every window seen (scripts/pattern.py): rst + 1.0 ns + (N + 1) T + first access. Against
    it (commit 36bd7d2 and after): slow, reset 0.21 and 0.85 ns after edge 3: 43.07 and 42.46 ns
    within 44.27 and 44.31 ns; fast 0.15 ns after: 37.92 within 39.07 ns; the runs before an
    edge all lie within it too. Each count that slipped delayed RDY by one edge and lost no bit
    (errors 0, Q 0 before the first read in every run since note 72's fix).
74. **Read stability: no read flipped a cell, but the static read SNM reaches 0 at fast**
    (make read-stability, runs/read_stability.csv: bench/read_stab.sp, the drawn column's
    extraction, 50 mismatch samples at each corner, every cell its own draw, four reads a sample:
    a stored 0 and a stored 1 at the far cell, row 15, and at the near cell, row 0, with the
    other 12 columns' read current on VVSS and a wordline pulse of 0.99 ns at fast and 0.93 ns at
    fs_hot at the wordline, against the macro's 0.45 and 0.90 ns from the short read). Flips: 0
    of 200 reads at fast and at fs_hot. The stored-0 node rose to at most 209 mV at fast and 150
    mV at fs_hot. Static read SNM (both bitlines and WL held at VDD): fast worst 0 mV (1 sample of
    50; the next 2.4 mV), mean 28.3, sigma 13.0 mV; fs_hot worst 37.7, mean 66.3, sigma 11.9 mV.
    So the dynamic read holds because the low bitline falls during the read, as the review found,
    but the cell statically has lost read stability at fast at about 2.2 sigma: the cell is not
    mended here (no flip found), and its read disturb stays the estimator's business (notes 75
    and 76). Not checked: the 15 unread cells of each column.
75. **The estimator counted only the sense amplifier, on an ideal VVSS** (design notes 61 and 63;
    review R19). Fix: the column evaluator reads the accessed cell 0.5 ns after the nominal
    read's WL falls and takes min(SA margin, cell margin) in volts (the cell margin q - qb in the
    stored sense, near -VDD for a flipped cell), and its VVSS sits behind one column's share of
    the rail's footer (two stacked 1u NMOS, gate at VDD) with the drawn column's VVSS wire. At
    fast, nominal, this VVSS rose 53.3 mV peak with VDDL at the macro's 1.155 V, against 50.9 mV
    in the macro's short read (slow 30.6 against 28.7 mV); against a 0 V VVSS the split at SAE
    fell from 466 to 435 mV and the cell's low node rose from 145 to 190 mV. Tests: a planted weak
    cell (a deliberate test bug patched into a copy of the stand-in column) flips and gives a
    negative margin while the SA reads right; a narrower footer lowers the margin.
76. **make yield at fast found no failure** (runs/yield.csv, VDD 1.32 V, the design's timing from
    the short read, 3 workers, 3000 simulations, the evaluator of note 75 uncommitted on
    921d37e): no failing read, pfail a 95% upper bound of 1.53e-3, not converged. Cause: the
    search follows the SA margin's slope, whose failure plane lies near 61 sigma (beyond its 40
    sigma reach), while the cell margin is flat until a flip; hand runs (not recorded) flipped
    the accessed cell between 24 and 28 sigma along one direction of its four devices, nearer
    than the SA's failure. Open (signoff/pending, bench-yield): a graded cell margin (the
    smallest node difference while WL is high) and a flip estimate added to the SA's.
77. **The evaluator's VDDL is ideal** (open): its wordline reaches 1.32 V at fast and 1.08 V at
    slow where the macro's, behind the header's droop, reaches 1.155 and 0.954 V, so its SA
    margin is optimistic and its read disturb pessimistic. On signoff/pending with bench-yield.
78. **With N = 2, four times VDDL's decap leaves VDDL under 90% at the earliest RDY** (make
    wake-ramp again, runs/wake_ramp.csv, commit 0fe5ebf; VDDL at rst + T, the earliest RDY of
    any PD phase, computed from the runs' waveforms by wake_ramp_post.py's new vddl_rdy_min_pct):
    at the design's 2 pF, slow all-1 / all-0 96.1 / 96.9%, fast 98.6 / 98.6%, every run 0 bits
    wrong and RDY at edge 4; with 2x decap (all-1, slow) 92.6%, the reset 0.04 ns after the
    first wake edge, RDY an edge later (the bench's `passed` wants edge 4), 0 bits wrong, 46.87
    ns at its phase; with 4x (all-0, slow) 86.8%, the reset 5.04 ns after that edge, 0 bits
    wrong, 46.93 ns at its phase, but rst + 1.0 + 3 T + first access about 52.9 ns at the worst
    phase. Cause: N = 2 leaves one period between the reset and the earliest RDY, where N = 3
    left two. So the design rule of note 59 becomes: VDDL's capacitance may not grow (nor the
    header weaken) by more than 2 times at slow without make wake-ramp again.
79. **PD withdrawn at each entry edge with N = 2** (make pd-short, runs/pd_short.csv, commit
    0fe5ebf, slow and fast): 8 runs, 0 bits wrong, RDY back in each: after E0 and E1 at edge
    w + 2 (PD's withdrawal to RDY 24.6 ns at slow, 24.2 ns at fast), after E2 and in Park at
    w + 1 with the keeper's reset released 2.3 ns (slow) and 3.1 ns (fast) before w (14.6 and
    14.2 ns).
80. **The crossings' wake rows again with N = 2** (scripts/crossings.py --only
    ss_cold:wake_rshunt13_sparse --only ff_lowv_hot:wake, commit 424e059, runs/crossings.csv):
    at ss, 1.08 V, -40 C (the sparse-solver variant of note 68) any PD phase 41.58 ns, reset
    7.52 ns after PD, 0 bits lost, 17.8 minutes of one core; at ff, 1.08 V, 125 C 41.66 ns,
    reset 8.86 ns, 0 bits lost. Both within 50 ns.

## Issue 15: margin at every corner, first session

81. **CI's reference run** (design review R27): machines of the project's kind differ twice in
    speed, so CI's cost is read as a ratio to a fixed run that CI times itself. bench/ref.sp
    (generated with the macro bench) is the macro deck's first 20 ns at typ with the solver
    settings fixed in it (gear, reltol 1e-4, trtol 15, KLU: the macro bench's own before this
    issue); `make ci` runs it alone before sign-off (`make ci-ref`), and .ci/run prints, on
    exit, each bench's core-minutes from the run folders and CI's CPU time as a ratio to the
    reference run (scripts/ci_times.py). Its own share: one run of about 40 s, about 0.2% of a
    CI run.
82. **Trapezoidal integration on the whole-macro benches** (R27; `signoff sim` of macro, wake
    and model at the five corners on the landed circuit, commit 4aa4713, with
    `method=trap` in the decks, 15 runs sharing 8 cores with two other workers, so the times
    are loaded ones). Against CI-424e059 (gear), macro: access 1.9291 / 3.5546 / 1.3183 /
    2.5296 ns at typ / slow / fast / sf_cold (gear 1.931 / 3.568 / 1.314 / 2.532), split 399.8 /
    377.8 / 352.7 / 335.6 mV (401.1 / 379.9 / 349.0 / 329.5), read current at typ 240.78 uA
    (241.0), 0 bits wrong, 31 to 37 minutes a run (CI-424e059: 43 on average, 45.4 the longest);
    wake: every figure within 0.03 ns (44.076 ns at slow against 44.09), 0 bits lost, 6.8 to
    8.3 minutes a run (CI-424e059: 47.4 core-minutes for five). **Failed:** the macro bench at
    fs_hot stopped at 461 ns on a too-small step at node VDDL (the node that stops looser
    tolerances too, notes 28 and 67), during the inverse pattern's writes. Cause: the
    trapezoidal rule does not damp; VDDL (the header, the 2 pF MOS decap and the domain's
    current steps) rings numerically where gear damps. Fix: `xmu=0.4` (slight damping): the
    fs_hot run then completed, access 2.6451 ns (gear 2.650), split 385.1 mV (374.3), 0 bits
    wrong, 27.4 CPU minutes (hand run of the deck signoff wrote). The macro and wake benches
    now carry `.options klu method=trap xmu=0.4` (scripts/gen_benches.py); the model's decks,
    the short read and the benches outside CI keep gear. Solver error, short read at slow on
    the landed circuit: 3.4113 ns at gear, reltol 1e-5, trtol 7; 3.4544 ns at the project's
    gear settings (+1.26%); 3.4506 ns with trap (+1.15%): the trapezoidal figures lie within
    the solver error of the gear ones.
83. **The predecode lines' wire** (R18): PA0..PA3 and PB0..PB3 (about 30 um each along the 16
    row drivers) were modelled nowhere. They are now ports of row_decoder with 6 fF each at
    the level above (netlist/jarrow.sp, and the block decks char_front, char_read and
    write_margin), and the replica's RWL (28.5 fF), RBL and RBLB (9.5 fF) wires moved out of
    its leaf the same way, so that drawing the decoder and the replica replaces them. The
    wordline then rises later against RWL: the short read (extracted column, K = 8) split
    277 / 314 / 287 mV at sf_cold / slow / fast in its read right after a write (the lower of
    its two reads), access 3.461 ns at slow.
84. **Read timing from the short read** (the short read bench at slow, sf_cold, fast and typ,
    extracted column, nominal; a probed copy at slow for the stages). At slow the read after a
    read spent CLK to GCLK 0.25 ns, GCLK to P 0.42, P through two buffers to WLEN 0.56, WLEN to
    WL 0.73 (predecoder 0.27, row NAND2 0.11, driver into the 70 fF row 0.35), WL to SAE 0.47
    (RBL 50% 0.03 ns before WL 50%, DONE 0.15 after RBL, SAE 0.34 after DONE), SAE to SOB 0.28,
    SOB to the latch's s 0.21, s to QN 0.14, QN to Q 0.36. Attempts:
    - one WLEN delay buffer (the address complement A1N settled 0.46 ns before WLEN; 0.38 ns
      after), an x2 pulse flop, WLEN's AND3_2 as a NAND3 and an x4 inverter, K = 10, the Q
      driver's series PMOS 0.6/1 um to 1.2/1.6 um: access 3.381 ns at slow; split 248 / 286 /
      254 mV at sf_cold / slow / fast.
    - **Failed:** an x16 SAE inverter (for the x8), with K = 12 and the output latch's input
      PMOS at 0.6 um (from 0.4): DONE to SAE went from 0.34 to 0.42 ns at slow, since the
      NAND2_2 before it could not drive the larger gate; access 3.409 ns. Fix: the x8 stays.
      In the same run the x2 pulse flop gave GCLK to P 0.42 ns as the x1 did, and the NAND3
      with x4 inverter took 0.35 ns from PD1 to WLEN against the AND3_2's 0.32: both went back.
      The output path gained: SOB to s 0.18 ns (0.21), QN to Q 0.25 ns (0.36).
    - x8 SAE inverter, x1 pulse flop, AND3_2, K = 12: access 3.302 ns at slow.
    - K = 14 and the detector's PMOS at 3 um (from 2 um; it trips at a higher RBL): access
      1.798 / 3.278 / 1.227 / 2.363 ns at typ / slow / fast / sf_cold; split (read after a
      write / read after a read) 237 / 314, 236 / 303, 197 / 276 and 208 / 271 mV; read
      current at typ 241.3 uA over the short read's read cycle; 0 bits wrong (commit 72bdf9a).
    So the worst read's split, a read right after a write at fast, is 197 mV, inside the
    design's 150 to 250 mV; the macro bench's figure (reads after reads and after a write to
    another row) lies near the short read's second read. The read current did not move with the
    timing: the bitline charge is a small part of it (note 56), and the sense amplifiers' is the
    largest.
85. **SAE kept from the wake ramp by logic** (design review R20). SAE was DONE and not a write
    and not in the wake reset; while VDDL ramps the replica's bitline lags and DONE pulses, and
    only the reset's release 2.1 ns after that pulse (slow) kept the sense amplifiers from
    firing. A faster VDDL ramp, the margin step's wake target, moves the release earlier. Fix:
    SAE's static input (an AND3 in the control) also takes the replica's PRE_NR, high only from
    the start of an access's own pulse until 0.4 ns after PRE_N falls, and low whenever the
    pulse flop is in reset (PRE_N low, parked low by the keeper from entry until late in the
    wake count). Short read at slow: access 3.274 ns, split 243 / 309 mV, 0 bits wrong; wake
    bench at slow: q_early_bits 0, 0 bits lost, wake-up at the worst phase 43.754 ns (reset
    10.057 ns after PD, first access 2.697 ns; `signoff sim`, extracted column, before the
    header's change).
86. **The mismatch short read** (design review R18; `make read-short-mc`, runs/read_short_mc.csv,
    commit 72bdf9a, before the drawn sense amplifier's change and the PRE_NR gate: 30 samples a
    corner, every device of the macro its own draw, the drawn column's extraction). WL to SAE
    (WL 50% to SAE 50%, far column): at slow mean 0.387 / 0.397 ns (read after a write / after
    a read), sigma 23.3 / 22.6 ps, earliest 0.354 ns; at fast mean 0.104 / 0.107 ns, sigma 7.6
    / 6.9 ps. The split at SAE over the same samples (it adds the column's own mismatch to the
    timing's): slow mean 240 / 291 mV, sigma 48 / 38 mV, smallest 159 / 228 mV; fast mean 198 /
    271 mV, sigma 34 / 29 mV, smallest 146 / 222 mV. 0 bits wrong in 120 reads, access at most
    3.355 ns at slow. So the design's WL to SAE less three sigma of its spread is 0.317 ns at
    slow and 0.081 ns at fast: the timing at which `make yield` is to run (not run yet:
    signoff/pending, bench-yield). 35 and 38 minutes of wall time on three cores a corner.
87. **The drawn sense amplifier's offset** (helper's runs, `signoff sim sa_offset`, 50 samples,
    the amplifier's own extraction once `sense_amp` got its layout key). **Failed:** the drawn
    amplifier had a systematic offset of -23 to -29 mV at every corner (sigma 11.66 / 11.62 /
    13.59 / 10.72 / 12.46 mV at typ / slow / fast / sf_cold / fs_hot), one sample at fast 0.2 mV
    inside the bench's +-60 mV bracket. Cause: one-sided wiring while the inputs float, found
    by removing each coupling from the extraction in turn (nominal, fast): SAE's Metal1 line
    0.34 um beside INP for 5 um (0.645 fF to INP, none to INN) -62 mV; SAE crossing p's
    vertical only +11 mV; p 0.5 fF more to VSS than q +11 mV; INP 0.2 fF more to the tail
    +8 mV. Fix (layout/column.tcl): SAE on a Metal3 line 1.0 um above INP fed by one Metal4
    vertical, crossing p's and q's verticals alike; the INN line mirrored on INP's; q's
    Metal3 mirrored on p's; the outer dummies moved out (SA_DGAP). Sigma over 12 mV: a linear
    budget at fast gave 12.1 mV, led by the input pair's 2 nm length term and the
    cross-coupled NMOS (weight 1.10); the input pair went from 3 x 0.2 um to 4.6 x 0.13 um (the
    same 0.6 um2; length term 0.08 mV, weight 0.96). Rejected: longer cross-coupled NMOS
    (weight up to 1.26 and 1.37), a 4 um one (1.1 mV less for 10 fC more a decision), a 0.7 um
    tail (65 ps slower at slow). A first reroute added 1.25 fF on SAE (+2.1 fC a decision); one
    vertical, the line 0.5 um from the tail's, and the p and q capacitors at 0.45 um (from
    0.6) took it back. Result (commit 03e8ca3): sigma 8.21 / 8.21 / 9.98 / 7.55 / 8.89 mV, mean
    +3.0 / +2.0 / +3.8 / +2.3 / +2.3 mV; `make sa-offset-200` at fast: mean 4.47 mV, sigma
    10.35 mV, one-sided 95% upper confidence limit 11.29 mV (runs/sa_offset_200.csv); a
    decision 47.36 fC from the amplifier's supply at typ against 48.41 before (bench/sa_charge.sp,
    not in CI). The column grew 1.30 um along the bitline (55.39 um), still 13.04 um wide;
    signoff/column.toml SIGNOFF PASS.
88. **Wake-up and retention** (helper's runs, `signoff sim` of wake, retention and hold_snm,
    extracted column, before the PRE_NR gate and the read-timing changes merged). Wake reset
    10.09 ns after PD at slow: a 3.3 ns chain after the detector (VOK's 0.15 x 1 um PMOS 1.3 ns,
    the NAND3 on VDD and a 2u PMOS on VDDL 2.0 ns), a header gate of 8 um2 on a weak SLEEP driver
    (10% at 2.43 ns), and a floor: the replica's DONE pulse on the ramp ends only at VDDL about
    0.72 V, and the reset had to follow it (note 72). Iterations (hand runs of the slow deck's
    first 45 ns): a NOR2 on VDDL from VB 9.53 ns; a stronger detector 9.67; feedback from
    RSTN_SEQ 9.72; VOK's inverter on VDDL 9.09; VOK on VDD with feedback and a 12u header 8.02;
    a 13u header 7.55 ns. Fix: the header 13u at L 0.35u (from 16u at 0.5u: its on-current at
    slow over its off-current at fast is nearly the same from L 0.3 to 0.5u, 20.0 to 20.9 uA
    per nA, with half the gate; stacked devices gained under 4%), SLEEP's pull-down two 1u
    NMOS, PD's PMOS in the state latch 0.6 x 0.35u, the VDDL detector a 1u PMOS against three
    0.3u NMOS with hysteresis (a feedback NMOS on VOK), the wake reset as a NAND3 and a 6u
    inverter on VDDL. The retention clamp's L 32u to 96u pays for them: at fast (old header and
    keeper for 32 to 64u) 129.5 / 123.7 / 120.0 nA at L 32 / 48 / 64u, 117.8 nA at 96u (array
    80.6, keeper 13.9, header 23.3 nA; VVSS 829 mV); hold SNM worst of 30 271.5 / 138.9 / 152.5
    / 167.9 / 124.4 mV. Wake-up at any PD phase 37.87 / 41.54 / 37.51 / 37.69 / 40.78 ns (reset
    5.07 / 7.55 / 5.27 / 4.36 / 7.44 ns), q_early_bits and errors 0; VDDL in a read at slow
    1.019 / 0.909 / 0.862 V (model bench). **Missed:** 40 ns at slow and fs_hot. A trade tried
    in a copy (17.5u header, 256u clamp, a 2u detector PMOS) gave 40.48 ns at slow and 118.8 nA,
    still over. With the PRE_NR gate (note 85) the DONE pulse no longer reaches SAE, so the reset
    no longer has to wait for it: the next lever, not tried yet. Faults re-aimed: header at
    minimum length now 13u x 0.13u (265.0 nA at fast), the clamp's dropped digit 96u as 6u
    (163.3 nA); both caught by retention_current.
89. **CI's reference run depends on the circuit it simulates**: bench/ref.sp takes the netlists
    as they are, so it is fixed in its deck and solver but not in its circuit: on this machine,
    alone, 36.3 s on the landed circuit (commit 4aa4713) and 30.4 s on this issue's (commit
    0856e9b: the keeper's and header's changes move the first 20 ns). The ratios in the README
    name which reference they use.
90. **The read current rose to 247.7 uA at typ** (CI-0856e9b macro bench, limit 250; 241.0 in
    CI-424e059): the margin target of 200 uA moved the wrong way. The read timing alone left it
    at 241.3 uA on the short read (note 84); the rise came with the merge of the drawn sense
    amplifier's change (input pair 4.6 x 0.13 um) and the wake path's (header 13u x 0.35u, less
    droop: VDDL before / after SAE at typ 1.148 / 0.997 V in the model's block runs, against
    1.146 / 1.006). Cause, separated on the short read at typ (read current over its read
    cycle, extracted column, one change taken back at a time from commit e854285): 246.7 uA as
    committed; 244.3 uA with the earlier header (16u at L 0.5u), 244.9 uA with the earlier sense
    amplifier (netlist and layout of commit bf3f3a3), against 241.3 uA before either (note 84).
    So the header's higher VDDL in a read costs about 2.4 uA, the new sense amplifier about 1.8
    uA, and the rest (the PRE_NR gate's AND3 and wire) about 1 uA: no single change to undo.
    Open on signoff/pending (margin-read_current), with the sense amplifier's p and q capacitors
    and the wordline's on-time after SAE (0.46 ns at typ) as the next levers.
91. **CI's cost** (CI-0856e9b, clean clone of 0856e9b, empty HOME, 8 cores): 40.6 minutes
    wall, 278.6 CPU core-minutes, reference run 30.6 s: 546 reference runs. By bench (run-folder
    times): macro 154.3 core-minutes (longest 33.1 min; CI-424e059 215.2 and 45.4), wake 33.3
    (47.4), hold_snm 32.3 (39.8), model 30.5 (28.7), sa_offset 25.2 (24.7), column_read 13.8
    (its five runs now 2.9 minutes at most), faults 3.7, retention 1.0, seq_flow 0.7. Against
    CI-424e059's 359.1 core-minutes: 22.4% fewer. As a ratio: CI-424e059 has no reference run;
    on this machine, alone, the reference deck takes 36.3 s on the landed circuit and 30.6 s on
    this one (note 89), so CI-424e059 was 594 reference runs by the first (assuming its machine
    as fast as this one: the retention bench took 54 s here and 0.9 core-minutes there) and 704
    by the second; 546 is 8% and 22% under them. The quarter asked for is not reached: the
    macro and wake benches gave 28 to 30% with trapezoidal integration, the other benches
    nothing (signoff/pending, ci-budget).

## Issue 21: the read current with every address and Q bit changing

92. **The read current missed 250 uA when every address and Q bit changes at every read**
    (bench read_toggle, row read_current_toggle, typ). The specification's read current names
    no read pattern, so it applies to every sequence of reads; the macro bench reads in address
    order (A3 changes at every eighth edge) and passed at 247.7 uA (CI-0856e9b). Reading word 0
    (0x5555) and word 15 (0xAAAA) alternately gave **254.9 uA** (`signoff sim read_toggle`,
    extracted column; 254.5 to 256.6 uA cycle by cycle, VDDL's drift over the window +0.3 mV).
    Cause, by block (a hand run of the same deck with each block of the macro on its own VDDL
    branch through a 0 V source, 14 measured reads): control 86.7 uA, columns 100.5 (sense
    amplifiers, bitlines and their precharge), output latches 25.3, decoder 14.2, replica 12.4,
    the keeper's Q drivers 9.8, sequencer 6.2. The charge that grows with the bits that change
    sits where a bit's change must switch a node: the four address registers (3.9 uA each when
    their input changes at every edge, against 1.5 uA for the WE register whose input holds),
    the decoder's predecode lines, and each Q bit's output path (output latches and Q drivers
    35.1 uA for 16 bits that all toggle, 2.2 uA a bit; the Q drivers' 9.8 uA, 0.6 a bit, charge
    the pin's 5 fF and inverter and their own drains). None of these could be cut without
    slowing the read, whose access at slow is already over its margin target. In the control (the same hand run with each of its cells on its own branch,
    schematic column): the three kit delay cells of the write delay switched on every read and
    drew **9.2 uA**, although ENDN uses their output only on a write (on a read WERN = 1 makes
    ENDN = not DONE). Fix (netlist/control.sp): the delay line takes DONE_W = DONE and WER
    through an AND2, so it is quiet on reads; the write delay gains the AND2's delay, and the
    write_margin bench's copy of it carries the same gate. Result (the hand run): **246.8 uA**,
    0 bits wrong, access 1.798 ns at typ (1.805 before); the short read at slow (`signoff sim
    read_short`): access 3.153 ns against 3.180 before, its read cycle's current 206.6 against
    212.7 uA. Also in the column's charge (the same hand run, per event in one read at typ): the
    bitlines' restore after the read 396 fC of 970 fC, the sense amplifiers' reset 340 fC and
    their decision 115 fC; the low bitline reaches about 0.09 V and the high one dips by
    0.33 V as the amplifier's input pair pulls both down once SAE fires. Attempts not kept:
    - WLEN from one gate after DONE (an A21OI_2 of DONE, WERN or DONE_D, and NAND2(P, PD1), in
      place of the O21AI and AND3_2 path): the wordline fell 0.22 ns sooner after SAE at slow
      (0.79 to 0.57 ns), but the A21OI's input on DONE delayed SAE (WL to SAE 0.387 to 0.415
      ns, split 246 to 272 mV) and the short read's access at slow rose from 3.153 to 3.177 ns,
      for 2.6 uA at typ (244.1 uA). The bitlines' swing is mostly the amplifier's pull after
      SAE, not the wordline's extra time, so the earlier wordline bought little.
    - The same with an A21OI_1 (less load on DONE, weaker WLEN): 246.4 uA at typ, access 3.276
      ns at slow.
    In CI-07034c7: read_current_toggle 246.8 uA, read_current (address order) 239.6 uA against
    247.7, access at slow 3.197 ns against 3.228, split at sf_cold 220.3 mV against 216.5,
    wake-up at slow 41.314 ns, every other row as before. The access's 31 ps at slow was not
    separated; the model bench's block runs give VDDL after SAE at slow 0.902 V against 0.896 V
    in CI-0856e9b.
    The margin step's 200 uA stays out of reach in the logic alone: the sense amplifiers (about
    4.5 uA a column), the bitlines' swing and SAE's and PRE_N's lines hold most of the rest,
    and they are drawn or set the read's timing (signoff/pending, margin-read_current).
93. **The wake bench stopped at sf_cold after the write delay's gate** (a `.ci/run` on a clean
    clone of commit dc1786a, 2026-12-26: every other row met; wake at sf_cold stopped at
    37.76 ns on a too-small time step at node VDDL, after warnings of a singular matrix at
    PRE_NR, so wake_up and retention_data had no value there and the run failed). Hand runs of
    the deck that CI wrote, one thread each: the circuit before the gate ran through (wake-up
    at any phase 37.541 ns); with the gate the same deck ran through with gear (37.539 ns, 0
    bits lost, q_early_bits 0), with trap at xmu 0.4 and a 0.2 ns largest step (37.517 ns),
    and with trap at xmu 0.3 (37.518 ns), but xmu 0.3 stopped the same way at fs_hot (29.2 ns).
    Fix: the wake bench keeps trap at xmu 0.4 and takes the macro bench's largest step, 0.2 ns
    (it had 1 ns). Checked at the other four corners before the next CI (hand runs of CI's
    decks): wake-up 37.677 / 41.314 / 37.331 / 40.511 ns at typ / slow / fast / fs_hot against
    37.681 / 41.307 / 37.313 / 40.473 ns with 1 ns in the failed run, 0 bits lost and
    q_early_bits 0 everywhere; 6.5 to 7.3 minutes a corner with eight runs sharing the
    machine. Failed attempt: trap at xmu 0.3 with the 1 ns step (stopped at fs_hot).

## Issue 25: the read current with D changing at every read

94. **The read current fails 250 uA at typ when D changes at every read** (a case reported on
    the issue: the read_toggle sequence with D switching between 0xFFFF and 0x0000 at every
    read; not run here, so no figure of the project's own). Cause: on a read the write clock
    gate holds DCLK low, so the 16 D registers' master latches are transparent and switch at
    every change of D. Fix: none yet; the read-current rows now name D held, and the failure
    stays open (signoff/pending, read_current-d-inputs).
