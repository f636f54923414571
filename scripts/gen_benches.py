#!/usr/bin/env python3
"""Writes Jarrow's whole-macro bench decks (bench/macro.sp) from the access sequences in
scripts/pattern.py. The decks are plain ngspice; this generator only spells out their PWL tables.
Run: python3 scripts/gen_benches.py  (make benches)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern as P  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PINS_A = [f"A{b}" for b in range(4)]
PINS_D = [f"D{b}" for b in range(P.BITS)]
PINS_Q = [f"Q{b}" for b in range(P.BITS)]


def pwl(changes, t_end):
    """changes: [(t_ns, level 0/1)] with the first at t=0. Returns a PWL source body in {vdd} units."""
    pts, level = [], changes[0][1]
    pts.append(f"0 {{{level}*vdd}}")
    for t, new in changes[1:]:
        if new != level:
            pts.append(f"{t:.3f}n {{{level}*vdd}}")
            pts.append(f"{t + P.EDGE_NS:.3f}n {{{new}*vdd}}")
            level = new
    pts.append(f"{t_end:.3f}n {{{level}*vdd}}")
    body, line = [], "+ "
    for p in pts:
        if len(line) + len(p) > 95:
            body.append(line)
            line = "+ "
        line += p + " "
    body.append(line)
    return "pwl(\n" + "\n".join(body) + ")"


def drivers(seq, t_end, rst_release_ns, pd_changes=None, clock=True, pd_body=None):
    """PWL sources and kit buffers (on the bench supply vddb) for every input pin. pd_body, when
    given, is PD's source body in place of a table from pd_changes (a PWL whose times are
    parameter expressions)."""
    waves = {p: [(0.0, 0)] for p in ["CE", "WE", *PINS_A, *PINS_D]}
    for k, op, row, word in seq:
        t = k * P.T_NS
        waves["CE"].append((t, 1))
        waves["WE"].append((t, int(op == "W")))
        for b in range(4):
            waves[f"A{b}"].append((t, (row >> b) & 1))
        if op == "W":
            for b in range(P.BITS):
                waves[f"D{b}"].append((t, (word >> b) & 1))
        waves["CE"].append((t + P.T_NS, 0))  # dropped again at the next change unless re-set
    for p in waves:  # keep the last value set at each time
        merged = {}
        for t, v in waves[p]:
            merged[round(t, 6)] = v
        waves[p] = sorted(merged.items())
    waves["RST_N"] = [(0.0, 0), (rst_release_ns, 1)] if rst_release_ns else [(0.0, 1)]
    waves["PD"] = pd_changes or [(0.0, 0)]
    out = ["* inputs: PWL sources through kit buffers on the bench's own supply vddb (real edges,",
           "* real source impedance); the macro's VDD carries only the macro"]
    for p, ch in waves.items():
        body = pd_body if (p == "PD" and pd_body) else pwl(ch, t_end)
        out.append(f"v{p.lower()}s {p.lower()}s 0 {body}")
        out.append(f"xb{p.lower()} {p} {p.lower()}s vddb 0 sg13g2_buf_2")
    if clock:
        out.append(f"vclks clks 0 pulse(0 {{vdd}} {P.T_NS/2 - P.EDGE_NS/2}n {P.EDGE_NS}n {P.EDGE_NS}n "
                   f"{P.T_NS/2 - P.EDGE_NS}n {P.T_NS}n)")
    else:
        out.append("vclks clks 0 0")
    out.append("xbclk CLK clks vddb 0 sg13g2_buf_4")
    return out


def cell_state(words, dut="xdut"):
    """.ic lines giving every bitcell a defined start: an operating point leaves the symmetric
    cells metastable (all 512 nodes at mid-supply, 0.45 mA of crowbar current), and a nodeset
    is lost in gmin stepping. Only each cell's high node is set, to VDD, where its pull-up holds
    it anyway; the low node is left to the cell, so that in retention it sits at VVSS and the
    operating point is not pulled. words[row] is the row's 16-bit content. The column is drawn and
    benches simulate its flat extraction, where cell r's nodes are xcR_q and xcR_qb."""
    out = ["* a defined start for every bitcell: its high node at VDD"]
    for row, word in enumerate(words):
        line = ".ic"
        for b in range(P.BITS):
            node = "q" if (word >> b) & 1 else "qb"
            line += f" v({dut + '.' if dut else ''}xcol{b}.xc{row}_{node})={{vdd}}"
        out.append(line)
    return out


AWAKE_IC = [
    "* the logic domain's supply already up and VVSS at VSS (a transient ramp of VDDL from 0",
    "* through the header stalled the solver: design notes)",
    ".ic v(xdut.vddl)={vdd} v(xdut.vvss)=0",
]

RSHUNT = "1e15"
RETENTION_OPTIONS = [
    f"* a {RSHUNT} ohm shunt on every node: in retention the logic domain's nodes float on fA at",
    "* -40 C, and the operating point failed gmin stepping there without one (sf_cold; design",
    "* notes). It must not set VVSS (design review R13): the VVSS net (VVSS, 256 cells' low nodes,",
    "* the write drivers' middle nodes) has about 290 nodes, so at VVSS 0.4 V the shunts take",
    "* about 0.1 pA, under 0.1% of the clamp's current at sf_cold (about 0.5 nA); 1e12 took 116 pA,",
    "* a large share of it. The retention bench prints the share it estimates (shunt_pct)",
    f".options rshunt={RSHUNT}",
]


def retention_ic(dut="xdut"):
    return ["* the keeper's state latch set and its park latch set: the parked state",
            f".ic v({dut}.xkeep.s)={{vdd}} v({dut}.xkeep.sn)=0 v({dut}.xkeep.i)={{vdd}} v({dut}.xkeep.in)=0"]


def retention_state(dut="xdut"):
    """The settled retention state: .ic on every cell and the keeper's latches only; the
    transient's initial operating point then solves VVSS, VDDL and every other node at DC with
    those held (design review R5; second review, case 3)."""
    return cell_state([P.checker(r) for r in range(P.WORDS)], dut) + retention_ic(dut) + RETENTION_OPTIONS


def loads():
    out = ["* each Q and RDY loaded by a kit inverter and 5 fF of wire"]
    for q in PINS_Q + ["RDY"]:
        out.append(f"xl{q.lower()} l{q.lower()} {q} vddb 0 sg13g2_inv_1")
        out.append(f"xw{q.lower()} {q} 0 cparasitic c=5f")
    return out


# The solver of the two whole-macro benches in CI, macro and wake (design review R27): KLU, and
# trapezoidal integration slightly damped (xmu 0.4; plain trap, xmu 0.5, stopped the macro bench
# at node VDDL at fs_hot). The global options (signoff/jarrow.toml: gear, reltol 1e-4, trtol 15)
# come first in the deck signoff writes; these follow and override the method.
TRAP_OPTIONS = ".options klu method=trap xmu=0.4"

MACRO_HEAD = [
    "* macro: Jarrow's whole-macro bench at 100 MHz. GENERATED by scripts/gen_benches.py from",
    "* scripts/pattern.py; edit those, not this file.",
    "* Writes the checkerboard, reads it, writes the inverse, reads it twice (design review R11).",
    "* Prints errors (post-processing: bench/macro_post.py), t_access_ns (worst read, CLK 50% to",
    "* Q 50% into its load), bl_split_mv (far column 15 at SAE 50%, worst read: R1), i_read_ua",
    "* (the macro's VDD current averaged over the last 32 cycles, all reads).",
]

TOGGLE_HEAD = [
    "* read_toggle: the read current with every address and Q bit changing, 100 MHz. GENERATED by",
    "* scripts/gen_benches.py from scripts/pattern.py; edit those, not this file.",
    "* The macro bench's circuit, drive and loads; writes word 0 (0x5555) and word 15 (0xAAAA), then",
    f"* reads them alternately, {P.TOGGLE_SETTLE + P.TOGGLE_READS} reads, so that all four address bits and all 16 Q bits change at",
    "* every edge (the macro bench reads in address order: A3 changes at every eighth edge).",
    f"* Prints i_read_ua (the macro's VDD current averaged edge to edge over the last {P.TOGGLE_READS} reads,",
    f"* after {P.TOGGLE_SETTLE} settling reads), i_cycle_min_ua and i_cycle_max_ua (the same, cycle by cycle),",
    "* vddl_drift_mv (VDDL at the last measured edge less VDDL at the first: the header's decap",
    "* neither gives nor takes charge over the window when it is near 0) and, from the",
    "* post-processing (bench/macro_post.py read_toggle), errors, t_access_ns and bl_split_mv.",
]


def macro_lines(seq=None, name="macro", head=None, settle=0, per_cycle=False):
    """A whole-macro deck for an access sequence. The read current is averaged edge to edge over
    the last run of consecutive reads, less its first `settle` reads; per_cycle also prints it
    cycle by cycle and VDDL's drift over the same window."""
    seq = seq or P.macro_sequence()
    t_end = P.edge_time(seq[-1][0]) + P.T_NS + 1
    # the read current: averaged over the last run of consecutive reads (macro: the inverse
    # pattern read twice, 32 cycles), edge to edge
    run = [seq[-1]]
    for s in reversed(seq[:-1]):
        if s[1] != "R" or s[0] != run[-1][0] - 1:
            break
        run.append(s)
    run = run[:len(run) - settle]
    r0, r1 = P.edge_time(run[-1][0]), P.edge_time(run[0][0]) + P.T_NS
    cycles = []
    if per_cycle:
        # the same current cycle by cycle, and VDDL's drift over the window
        for i, k in enumerate(range(run[-1][0], run[0][0] + 1)):
            cycles.append(f"meas tran ic{i} avg i(vdd) from={P.edge_time(k):.1f}n to={P.edge_time(k) + P.T_NS:.1f}n")
        n = len(cycles)
        cycles += [f"let cyc = vector({n})"]
        cycles += [f"let cyc[{i}] = ic{i}" for i in range(n)]
        cycles += ["let i_cycle_min_ua = -vecmax(cyc)*1e6",
                   "let i_cycle_max_ua = -vecmin(cyc)*1e6",
                   "print i_cycle_min_ua i_cycle_max_ua",
                   f"meas tran vl0 find v(xdut.vddl) at={r0:.1f}n",
                   f"meas tran vl1 find v(xdut.vddl) at={r1:.1f}n",
                   "let vddl_drift_mv = (vl1 - vl0)*1e3",
                   "print vddl_drift_mv"]
    lines = [
        *(head or MACRO_HEAD),
        ".include netlist/column.sp",
        ".include netlist/jarrow.sp",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "* the macro as jarrow_core with its three supply branches on the one VDD, as the jarrow",
        "* wrapper ties them, so that probe paths read xdut.*",
        "xdut CLK CE WE " + " ".join(PINS_A + PINS_D) + " PD RST_N " + " ".join(PINS_Q) + " RDY vdd vdd vdd 0 jarrow_core",
        "* the sequencer needs a defined start: RST_N is low for the first edge",
        *drivers(seq, t_end, rst_release_ns=P.T_NS),
        *loads(),
        *cell_state([P.checker(r, inverse=True) for r in range(P.WORDS)]),
        *AWAKE_IC,
        "* KLU: the same figures as the default solver. Looser tolerances (reltol above 1e-4 or",
        "* trtol above 15) stopped this deck at node VDDL at one corner or another, or moved the",
        "* access time by about 60 ps (design notes). Trapezoidal integration (design review R27):",
        "* on the landed circuit the same errors, access within 0.4% and split within 11 mV of gear",
        "* at the five corners in about a fifth less time; plain trap stopped at node VDDL at fs_hot",
        "* (461 ns), so xmu = 0.4 damps it slightly (design notes)",
        TRAP_OPTIONS,
        "* largest step 0.2 ns: a 1 ns step let the short read bench stop at node VDDL at fast on a",
        "* clock edge after a quiet stretch; on this deck at fast the first 200 ns took the same time",
        "* with either (569 s against 566 s; design notes)",
        ".save v(clk) v(rdy) " + " ".join(f"v({q.lower()})" for q in PINS_Q)
        + " v(xdut.sae) v(xdut.xcol15.bl) v(xdut.xcol15.blb) i(vdd)" + (" v(xdut.vddl)" if per_cycle else ""),
        f".tran 25p {t_end:.1f}n 0 0.2n uic",
        ".control",
        "run",
        f"meas tran iavg avg i(vdd) from={r0:.1f}n to={r1:.1f}n",
        "let i_read_ua = -iavg*1e6",
        "print i_read_ua",
        *cycles,
        "linearize v(clk) v(rdy) " + " ".join(f"v({q.lower()})" for q in PINS_Q)
        + " v(xdut.sae) v(xdut.xcol15.bl) v(xdut.xcol15.blb)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=5",
        f"wrdata {name}.dat v(clk) v(rdy) " + " ".join(f"v({q.lower()})" for q in PINS_Q)
        + " v(xdut.sae) v(xdut.xcol15.bl) v(xdut.xcol15.blb)",
        ".endc",
        ".end",
    ]
    return lines


# The reference run that CI times first, alone, so that CI's cost reads as a ratio to it on any
# machine (design review R27; machines of the project's kind differ twice in speed): the macro
# deck's first 20 ns at typ (parsing, the operating point, the sequencer's reset edge), with the
# solver settings of the landed macro bench before the margin step fixed here, so that a later
# change of the macro bench's own settings does not move it. It prints one figure, VDDL at 20 ns.
REF_TSTOP_NS = 20.0
REF_OPTIONS = ".options klu method=gear reltol=1e-4 trtol=15"


def ref_lines():
    lines = macro_lines()
    start = lines.index(".include netlist/column.sp")
    stop = next(i for i, ln in enumerate(lines) if ln.startswith("* KLU"))
    return [
        "* ref: CI's reference run. GENERATED by scripts/gen_benches.py: the macro bench's first",
        f"* {REF_TSTOP_NS:g} ns at typ with fixed solver settings; CI times it alone before sign-off and prints",
        "* its cost as a ratio to it (design review R27). No row of the specification uses it.",
        *lines[start:stop],
        "* fixed solver settings (the macro bench's own before the margin step), never changed",
        REF_OPTIONS,
        ".save v(xdut.vddl)",
        f".tran 25p {REF_TSTOP_NS:g}n 0 0.2n uic",
        ".control",
        "run",
        f"meas tran vddl_end find v(xdut.vddl) at={REF_TSTOP_NS - 0.5:g}n",
        "let ref_vddl_mv = vddl_end*1e3",
        "print ref_vddl_mv",
        ".endc",
        ".end",
    ]


# The macro's decks instantiate jarrow_core, the macro with one VDD port for each supply branch
# (array, keeper, header), each on the one VDD source as jarrow's wrapper ties them, so that probe
# paths stay xdut.*; the wake bench instantiates the wrapper jarrow itself.
CORE_PORTS = "xdut CLK CE WE " + " ".join(PINS_A + PINS_D) + " PD RST_N " + " ".join(PINS_Q) + " RDY"
HEADER = [
    ".include netlist/column.sp",
    ".include netlist/jarrow.sp",
    "vdd vdd 0 {vdd}",
    "vddb vddb 0 {vdd}",
    CORE_PORTS + " vdd vdd vdd 0 jarrow_core",
]
# the retention rail's devices, for the split of the array's current
SPLIT = ["@n.xdut.xrail.xf0.nsg13_lv_nmos[ids]", "@n.xdut.xrail.xcl.nsg13_lv_pmos[ids]"]
VVSS_NET_NODES = 1 + P.WORDS * P.BITS + 2 * P.BITS + 1   # VVSS, cells' low nodes, write drivers, footer


def retention_lines():
    t_end = 300
    lines = [
        "* retention: Jarrow's retention current, clock stopped. GENERATED by scripts/gen_benches.py.",
        "* The macro parked (PD = 1, the keeper latched), inputs at the rails through the bench's",
        "* buffers on their own supply vddb, so only the macro's VDD is measured (R6).",
        "* Starts settled: .ic holds every cell and the keeper's latches, and the transient's initial",
        "* operating point solves VVSS and VDDL at DC (R5; second review, case 3). The currents are",
        "* averages over 200 ns to 300 ns; the bench checks that VVSS and VDDL stay within 2% of their",
        "* DC values and otherwise prints no current (a note says why).",
        "* The macro is jarrow_core with each supply branch on its own source at {vdd}, as the jarrow",
        "* wrapper ties them to its one VDD pin: vdda the array (bitcells, the rail clamp's well),",
        "* vddk the keeper, vddh the header (the whole logic domain VDDL: control, decoder, sense",
        "* amplifiers, precharge and bitlines, replica, output latches, sequencer, Q drivers).",
        "* Prints i_ret_na (the sum: the macro's VDD current), the split i_array_na, i_keeper_na,",
        "* i_header_na; i_rail_na (out of VVSS through footer and clamp) and i_clamp_na; vvss_mv,",
        "* vddl_mv and bl_mv (a bitline, column 0); shunt_pct, the estimated share of the clamp's",
        "* current taken by the rshunt option on the VVSS net (design review R13).",
        ".include netlist/column.sp",
        ".include netlist/jarrow.sp",
        "vdda vdda 0 {vdd}",
        "vddk vddk 0 {vdd}",
        "vddh vddh 0 {vdd}",
        "vddb vddb 0 {vdd}",
        CORE_PORTS + " vdda vddk vddh 0 jarrow_core",
        *drivers([], t_end, rst_release_ns=0, pd_changes=[(0.0, 1)], clock=False),
        *loads(),
        *retention_state(),
        ".save v(xdut.vvss) v(xdut.vddl) v(xdut.xcol0.bl) i(vdda) i(vddk) i(vddh) " + " ".join(SPLIT),
        f".tran 1n {t_end}n 0 5n",
        ".control",
        "run",
        "meas tran ia avg i(vdda) from=200n to=300n",
        "meas tran ik avg i(vddk) from=200n to=300n",
        "meas tran ih avg i(vddh) from=200n to=300n",
        "meas tran ifoot avg @n.xdut.xrail.xf0.nsg13_lv_nmos[ids] from=200n to=300n",
        "meas tran iclamp avg @n.xdut.xrail.xcl.nsg13_lv_pmos[ids] from=200n to=300n",
        "meas tran vv0 find v(xdut.vvss) at=0",
        "meas tran vv1 find v(xdut.vvss) at=299n",
        "meas tran vl0 find v(xdut.vddl) at=0",
        "meas tran vl1 find v(xdut.vddl) at=299n",
        "meas tran vb1 find v(xdut.xcol0.bl) at=299n",
        "let vvss_mv = vv1*1e3",
        "let vddl_mv = vl1*1e3",
        "let bl_mv = vb1*1e3",
        "let dvv = abs(vv1 - vv0)/vv0",
        "let dvl = abs(vl1 - vl0)/max(vl0, 0.05)",
        "print vvss_mv vddl_mv bl_mv",
        "if dvv gt 0.02 or dvl gt 0.02",
        "  echo note: VVSS or VDDL moved more than 2% from its DC value: not settled, no current printed",
        "  print dvv dvl",
        "else",
        "  let i_array_na = -ia*1e9",
        "  let i_keeper_na = -ik*1e9",
        "  let i_header_na = -ih*1e9",
        "  let i_ret_na = i_array_na + i_keeper_na + i_header_na",
        "  let i_rail_na = (abs(ifoot) + abs(iclamp))*1e9",
        "  let i_clamp_na = abs(iclamp)*1e9",
        f"  let shunt_pct = 100*{VVSS_NET_NODES}*vv1/{RSHUNT}/abs(iclamp)",
        "  print i_ret_na i_array_na i_keeper_na i_header_na i_rail_na i_clamp_na shunt_pct",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def wake_pd_body(t_end):
    """PD's source: 1 from time 0 (parked), falling at the parameter pd_ns (ns)."""
    return ("pwl(\n"
            "+ 0 {1*vdd} {pd_ns*1n} {1*vdd} "
            f"{{pd_ns*1n+{P.EDGE_NS:g}n}} {{0*vdd}} {t_end:.3f}n {{0*vdd}} )")


WAKE_PROBES = (["v(clk)", "v(pd)", "v(rdy)"] + [f"v({q.lower()})" for q in PINS_Q]
               + ["v(xdut.xcore.vvss)", "v(xdut.xcore.vddl)", "v(xdut.xcore.rstn_seq)"])


def wake():
    """From the settled retention state through wake-up to reading the whole array."""
    seq = P.wake_sequence()
    first, last = seq[0][0], seq[-1][0]
    t_end = (last + 1) * P.T_NS + 2
    pd_src = P.WAKE_PD_FALL_NS   # the source's fall starts here and takes EDGE_NS
    lines = [
        "* wake: Jarrow's wake-up bench. GENERATED by scripts/gen_benches.py from scripts/pattern.py.",
        "* Starts in the settled retention state (as the retention bench: .ic on the cells and the",
        "* keeper's latches, the initial operating point solving VVSS and VDDL at DC; R5 and the",
        "* second review's case 3), the array holding the checkerboard, PD = 1, CLK running.",
        f"* PD falls at pd_ns = {pd_src:g} ns (its source's {P.EDGE_NS:g} ns ramp starts there; the pin follows",
        f"* behind a kit buffer): {P.WAKE_PD_FALL_NS - P.T_NS * 2:g} ns after the input change at 20 ns, "
        f"{P.edge_time(2) - P.WAKE_PD_FALL_NS:g} ns before edge 2 (edges rise at",
        "* k T + T/2, T = 10 ns). PD acts on the keeper at once, whatever CLK does; the keeper turns",
        "* the header on and releases the wake reset rst_ns later, at some phase of CLK, and the",
        f"* sequencer counts N = {P.WAKE_N} edges from the first edge after it and raises RDY. The worst",
        "* phase is the reset just less than the flip-flops' recovery window before an edge, which",
        "* then does not count (design review R17): bench/wake_post.py prints t_wake_ns = rst_ns +",
        f"* {P.WAKE_REC_NS:g} ns (a bound on that window) + (N + 1) T + the first access from this same run, which",
        "* bounds every phase, and t_wake_phase_ns at this run's phase; `make wake-phase` runs this",
        "* deck with --at pd_ns=X so that the reset lands just before or after an edge (runs/wake_phase.csv).",
        f"* Reads are issued at every edge from edge {first} to {last}, row (k - {first}) mod 16 at edge",
        "* k; the macro takes none before RDY (R4), and the 16 from the first taken one read the",
        "* whole array. Q is undefined from the first wake edge until the first read: with CE high",
        "* at the edge that releases the wake reset an access can start and set the output latches",
        "* (here CE rises at 40 ns, after that edge at the default PD fall). Consecutive words are",
        "* complements, so a dropped read shows as errors.",
        "* Figures (bench/wake_post.py): t_wake_ns, t_wake_phase_ns, errors (bits read wrong over",
        "* the 16 taken reads), rst_ns, rst_phase_ns, first_edge, t_first_access_ns, vddl_rdy_pct",
        "* and vddl_rdy_min_pct (VDDL at RDY, and at the earliest RDY of any phase), the rails.",
        "* The macro is jarrow itself, the wrapper that ties the core's supply branches to one VDD.",
        ".include netlist/column.sp",
        ".include netlist/jarrow.sp",
        "* PD's fall (the source's, ns); signoff sim --at pd_ns=X sets it",
        f".param pd_ns={pd_src:g}",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        CORE_PORTS + " vdd 0 jarrow",
        *drivers(seq, t_end, rst_release_ns=0, pd_body=wake_pd_body(t_end)),
        *loads(),
        *retention_state("xdut.xcore"),
        "* KLU: the same figures as the default solver on this bench, and 4.7 times faster at fast",
        "* (tool notes); trapezoidal integration as the macro bench (design review R27: the same",
        "* figures as gear at the five corners, within 0.03 ns of wake-up, in about a fifth less time)",
        TRAP_OPTIONS,
        "* largest step 0.2 ns, as the macro bench: with 1 ns this deck stopped at sf_cold on a",
        "* too-small step at node VDDL (37.76 ns) once the control's write delay took its gate; with",
        "* 0.2 ns it ran through at the five corners within 0.04 ns of wake-up of the 1 ns runs that",
        "* passed, and at sf_cold within 0.03 ns of gear (design notes)",
        ".save " + " ".join(WAKE_PROBES),
        f".tran 25p {t_end:.1f}n 0 0.2n",
        ".control",
        "run",
        "linearize " + " ".join(WAKE_PROBES),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=5",
        "wrdata wake.dat " + " ".join(WAKE_PROBES),
        ".endc",
        ".end",
    ]
    return lines


def pd_short():
    """PD withdrawn at each edge of the power-down entry (second review, case 4): from the awake
    macro through E0, E1, E2 and Park, PD back to 0 after the edge that the parameter pd_edges
    names, then the wake count, RDY and the whole array read."""
    seq = P.wake_sequence(P.PDS_FIRST_READ_EDGE, P.WORDS)
    t_end = (seq[-1][0] + 1) * P.T_NS + 2
    t_rise = P.PDS_PD_RISE_NS
    # PD's fall as a parameter expression: 1 ns after the input change after the last edge that
    # sampled PD = 1 (scripts/pattern.py, pds_withdraw_ns)
    t_fall = f"(({P.PDS_E0}+pd_edges)*{P.T_NS:g}+1)*1n"
    pd_body = ("pwl(\n"
               f"+ 0 {{0*vdd}} {t_rise:.3f}n {{0*vdd}} {t_rise + P.EDGE_NS:.3f}n {{1*vdd}}\n"
               f"+ {{{t_fall}}} {{1*vdd}} {{{t_fall}+{P.EDGE_NS:g}n}} {{0*vdd}} {t_end:.3f}n {{0*vdd}} )")
    cases = ", ".join(f"{n} ({name})" for name, n in P.PDS_CASES.items())
    probes = ["v(clk)", "v(pd)", "v(rdy)", *[f"v({q.lower()})" for q in PINS_Q], "v(xdut.vddl)",
              "v(xdut.vvss)", "v(xdut.rstn_seq)", "v(xdut.xkeep.s)", "v(xdut.xkeep.i)"]
    lines = [
        "* pd_short: PD withdrawn during the power-down entry (second review, case 4). GENERATED by",
        "* scripts/gen_benches.py from scripts/pattern.py; edit those, not this file. No row of the",
        "* specification: make pd-short runs it at slow and fast for each withdraw edge and appends",
        "* one line a run to runs/pd_short.csv; CI does not run it.",
        "* The macro starts awake (as the macro bench: VDDL up, VVSS at VSS, the array holding the",
        f"* checkerboard, RST_N low for edge 0); the wake count takes edges 1 to {P.WAKE_N}, RDY is 1 from edge {P.WAKE_N}.",
        f"* PD rises at {t_rise:g} ns (ignored during the wake count), so edge {P.PDS_E0} is E0 (RDY falls), "
        f"edge {P.PDS_E0 + 1} E1 (ISO",
        f"* rises), edge {P.PDS_E0 + 2} E2 (PARK: the keeper latches, turns header and footer off, parks the "
        "wordlines and",
        f"* resets the sequencer) and edges {P.PDS_E0 + 3} and {P.PDS_E0 + 4} are in Park. The parameter "
        "pd_edges (signoff sim",
        "* --at pd_edges=N) is how many edges sample PD = 1 before it is withdrawn:",
        "* " + cases + ".",
        "* PD falls 1 ns after the next input change (as the wake bench drops it), 4 ns before the edge",
        f"* w = {P.PDS_E0} + pd_edges that samples PD = 0. The mode table gives RDY at edge w + {P.WAKE_N} (w + {P.WAKE_N - 1} "
        "when the",
        "* keeper's wake reset restarted the count before w); the 16 words are read from edge "
        f"{P.PDS_FIRST_READ_EDGE},",
        "* the first edge after the latest case's planned RDY, in every case. Consecutive words are",
        "* complements, so a dropped read shows as errors.",
        "* bench/pd_short_post.py prints errors (bits read wrong over the 16 words), t_pd_rdy_ns (PD",
        "* falling through 50% to RDY rising through 50%), rdy_edge_w (RDY's edge counted from w),",
        "* pd_edges (from PD's measured fall), entered (RDY fell after E0), keeper_set (the keeper's",
        "* state latch S rose), rst_ns and rst_lead_ns when the wake reset fell (PD's fall to RSTN_SEQ's",
        "* rise through 50%, and that rise's lead on edge w), vddl_min_mv and vvss_max_mv (over the",
        "* stay, PD's rise to 5 ns after its fall).",
        ".include netlist/column.sp",
        ".include netlist/jarrow.sp",
        "* the withdraw edge's default (after E2); signoff sim --at pd_edges=N sets it",
        ".param pd_edges=3",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "* the macro as jarrow_core with its three supply branches on the one VDD, as the jarrow",
        "* wrapper ties them, so that probe paths read xdut.*",
        CORE_PORTS + " vdd vdd vdd 0 jarrow_core",
        "* RST_N is low for the first edge: the sequencer's defined start",
        *drivers(seq, t_end, rst_release_ns=P.T_NS, pd_body=pd_body),
        *loads(),
        *cell_state([P.checker(r) for r in range(P.WORDS)]),
        *AWAKE_IC,
        "* the keeper awake (PD = 0 holds its state latch clear) with its park latch set, as at",
        "* power-on: the sequencer's first wake count clears it when ISO falls",
        ".ic v(xdut.xkeep.s)=0 v(xdut.xkeep.sn)={vdd} v(xdut.xkeep.i)={vdd} v(xdut.xkeep.in)=0",
        "* KLU and a largest step of 0.2 ns, as the macro bench (design notes 28 and 32)",
        ".options klu",
        ".save " + " ".join(probes),
        f".tran 25p {t_end:.1f}n 0 0.2n uic",
        ".control",
        "run",
        "linearize " + " ".join(probes),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=5",
        "wrdata pd_short.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return lines


# Power-up states for the wake_ramp bench: the state elements of the logic domain, each with the
# node that holds its stored 1 (a kit flip-flop's master and slave nodes net4 and net5, whose 1
# gives Q = 1; the clock gate's latch int_gate; the output latch's q, whose 1 gives Q = 1).
def seq_flops():
    """The sequencer's flip-flop instances, read from the generated netlist/seq.sp."""
    text = (ROOT / "netlist" / "seq.sp").read_text()
    flops = [ln.split()[0] for ln in text.splitlines()
             if ln.startswith("x") and ln.split()[-1].startswith("sg13g2_dfr")]
    if not flops:
        raise SystemExit("gen_benches: no flip-flop found in netlist/seq.sp")
    return flops


def powerup_nodes(core="xdut.xcore"):
    flops = [f"xseq.{x}" for x in seq_flops()]
    flops += [f"xctl.xra{b}" for b in range(4)] + ["xctl.xp", "xctl.xrwe"]
    flops += [f"xctl.xrd{b}" for b in range(P.BITS)]
    nodes = [f"{core}.{f}.{n}" for f in flops for n in ("net5", "net4")]
    nodes += [f"{core}.xctl.{g}.int_gate" for g in ("xicg", "xicgw")]
    nodes += [f"{core}.xol{b}.q" for b in range(P.BITS)]
    return nodes


RAMP_HOLD_NS = 34.0   # the power-up states are held until 1 ns before the first wake edge


def wake_ramp():
    """The wake bench with a slower VDDL ramp (kit MOS decap added on VDDL) and the logic domain's
    state elements starting from a chosen power-up state (second review, case 2)."""
    pd_fall = P.WAKE_PD_FALL_NS
    seq = P.wake_sequence(P.WAKE_READ_FROM, P.WAKE_RAMP_READS)
    first = seq[0][0]
    t_end = (seq[-1][0] + 1) * P.T_NS + 2
    nodes = powerup_nodes()
    probes = ["v(clk)", "v(pd)", "v(rdy)", *[f"v({q.lower()})" for q in PINS_Q],
              "v(xdut.xcore.vddl)", "v(xdut.xcore.vvss)", "v(xdut.xcore.rstn_seq)",
              "v(xdut.xcore.xkeep.i)", "v(xdut.xcore.xctl.xra0.net5)", "v(xdut.xcore.xol0.q)"]
    lines = [
        "* wake_ramp: the wake bench with VDDL ramps of different speeds and chosen power-up states",
        "* (second review, case 2). GENERATED by scripts/gen_benches.py from scripts/pattern.py. No",
        "* row of the specification: make wake-ramp runs it and appends one line a run to",
        "* runs/wake_ramp.csv; CI does not run it.",
        "* As the wake bench: from the settled retention state (the array holding the checkerboard),",
        f"* PD falls at {pd_fall:g} ns, the keeper turns the header on and releases the wake reset, the",
        f"* sequencer counts N = {P.WAKE_N} edges from edge 3 (planned) and raises RDY; reads are issued at",
        f"* every edge from edge {first} to {seq[-1][0]} as in the wake bench, so a late RDY still leaves 16 taken reads.",
        "* The ramp: the header (16u PMOS) charges VDDL's 2 pF MOS decap and the domain; the parameter",
        "* ramp (signoff sim --at ramp=N) sets the decap on VDDL to N times the header's own, the",
        "* extra (N - 1) times 2 pF being the same kit device (sg13_lv_nmos 10u x 2u, 12 each) on VDDL.",
        "* The power-up states: in retention the logic domain has collapsed (VDDL at a few mV), so",
        "* every node of it sits at VSS and an .ic of 1 there has no meaning (at the operating point a",
        "* node held at VDD pulls VDDL up through its PMOS; once released it empties into VDDL in",
        "* picoseconds). What a latch powers up in is decided while VDDL rises, by its imbalance.",
        "* So the parameter pup (0: all-0, 1: all-1) holds one node of every state element of the",
        "* logic domain at its power-up value (0: VSS; 1: VDDL, following the ramp) through a",
        f"* bench-only 1 uS conductance from time 0 to {RAMP_HOLD_NS:g} ns (1 ns before the first wake edge):",
        f"* the sequencer's {len(seq_flops())} flip-flops, the control's 22 (address, WE, data and the pulse flop;",
        "* master and slave), its two clock-gate latches and the 16 output latches, "
        f"{len(nodes)} nodes. 1 uS",
        "* wins over a device in subthreshold (VDDL under about 0.4 V) and takes about 1% of a swing",
        "* against a driven node, so the reset overrides it once VDDL is up, as it must.",
        "* Prints (bench/wake_ramp_post.py) errors and t_wake_ns as the wake bench; rst_ns (PD",
        "* falling through 50% to RSTN_SEQ rising through 0.5 V) and rst_lead_ns (that rise's lead on",
        "* the first wake edge, edge 3: must be positive); vddl90_ns (PD's fall to VDDL at 90% of",
        f"* VDD); rdy_edge (the edge RDY rose at, {2 + P.WAKE_N} planned); hold_seen (1 when the address register's",
        "* probed node toggles in the reads, so the held names are the circuit's nodes).",
        ".include netlist/column.sp",
        ".include netlist/jarrow.sp",
        "* defaults; signoff sim --at ramp=N,pup=M sets them",
        ".param ramp=2 pup=0",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        CORE_PORTS + " vdd 0 jarrow",
        *drivers(seq, t_end, rst_release_ns=0, pd_changes=[(0.0, 1), (pd_fall, 0)]),
        *loads(),
        *retention_state("xdut.xcore"),
        "* the extra decap on VDDL: (ramp - 1) times the header's 2 pF, the header's own device",
        ".if (ramp > 1)",
        "xdcx 0 xdut.xcore.vddl 0 0 sg13_lv_nmos w=10u l=2u m={12*(ramp-1)}",
        ".endif",
        "* the power-up states: the hold's window (1 until the hold ends) and one conductance a node",
        f"vpuw puw 0 pwl(0 1 {RAMP_HOLD_NS:g}n 1 {RAMP_HOLD_NS + 0.5:g}n 0)",
    ]
    for i, n in enumerate(nodes):
        lines.append(f"bpu{i} {n} 0 i = 1e-6*v(puw)*(v({n}) - {{pup}}*v(xdut.xcore.vddl))")
    lines += [
        "* KLU: the same figures as the default solver on the wake bench (tool notes)",
        ".options klu",
        ".save " + " ".join(probes),
        f".tran 25p {t_end:.1f}n 0 1n",
        ".control",
        "run",
        "linearize " + " ".join(probes),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=5",
        "wrdata wake_ramp.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return lines


SNM_CELLS = 8
SNM_RAMP_NS = 20000
SNM_POINTS = 40


def hold_snm():
    """Hold SNM of bitcells in retention, on the VVSS that the parked array sets at DC. Only what
    sets VVSS is simulated: the 16 columns (256 cells, precharge, write drivers, sense amplifiers:
    everything on VVSS or on the bitlines) and the rail, with the keeper's and the collapsed logic
    domain's outputs as kit buffers at their parked levels (design review R15)."""
    t1, t2 = SNM_RAMP_NS, 2 * SNM_RAMP_NS
    cols = []
    for b in range(P.BITS):
        cols.append(f"xcol{b} " + " ".join(["wlp"] * P.WORDS) + f" pren per per per per so{b} sob{b} vdd vddl vvss 0 column")
    lines = [
        "* hold_snm: hold static noise margin of bitcells in retention. GENERATED by",
        "* scripts/gen_benches.py. Only what sets VVSS in retention is here, not the whole macro:",
        "* - the 16 columns (netlist/column.sp): the 256 cells, each its own mismatch draw, holding the",
        "*   checkerboard, whose leakage into VVSS sets it; the precharge (on VDDL), write drivers",
        "*   (sources on VVSS) and sense amplifiers that hold the bitlines;",
        "* - the rail (footer off, clamp), which takes that leakage to VSS;",
        "* - the levels that the parked keeper and the collapsed logic domain hold, each from a kit",
        "*   buffer on the bench supply vddb with its input at 0 V: every wordline parked at VSS",
        "*   (wlp), PRE_N parked low (pren: precharge on, bitlines on VDDL), AWAKE low (footer off),",
        "*   WEN, DW, DWB and SAE at VSS (per: outputs of the collapsed logic domain), and VDDL itself",
        "*   collapsed (vddl: the whole macro's retention bench shows it a few mV up, held by the",
        "*   logic domain's leakage against the header's).",
        "* The keeper, control, decoder, replica, sequencer and header are left out: in retention they",
        "* touch VVSS and the bitlines only through those levels.",
        "* Starts settled: .ic sets each array cell's high node, and the transient's initial operating",
        "* point solves VVSS at DC (R5); nodesets near the retention levels (VVSS and the cells' low",
        "* nodes at 0.5 V, bitlines at 0.1 V, the write drivers' middle nodes at 0.3 V, the test cells",
        "* as forced at time 0) let it converge without gmin stepping, which took 10 s a sample at slow",
        "* (172 iterations of about 60 ms) when the test cells started at 0 V. No rshunt: every",
        "* node here has a leakage path (design review R13: a shunt on the VVSS net must not set VVSS).",
        "* Solver: KLU (same figures as the default solver here, 40% less analysis time).",
        f"* {SNM_CELLS} test bitcells, each its own mismatch draw, sit on VDD and on a copy of VVSS, their",
        "* wordline parked and their bitlines on a copy of column 0's (bench-only controlled sources),",
        "* so that the forcing current does not move the array's VVSS, whose DC impedance is hundreds",
        "* of kOhm. Butterfly: for the first ramp a 100 ohm conductance (a bench-only controlled source)",
        "* forces each test cell's q from VVSS to VDD while qb answers; for the second it forces qb",
        "* while q answers. The hold SNM is a DC figure: in retention the cells' devices run in deep",
        f"* subthreshold (nA into fF) and answer in microseconds, so each ramp takes {SNM_RAMP_NS // 1000} us in",
        f"* {SNM_POINTS} steps (ramps of 60 ns read 20 to 60 mV low at fs_hot; 16 us and 64 us agreed within",
        "* 1 mV). bench/hold_snm_post.py takes the largest square in each lobe (rotated-axes method) and",
        "* prints snm_mv, the worst over the cells; the deck prints vvss_mv and bl_mv.",
        ".include netlist/column.sp",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vz z 0 0",
        "xbwl wlp z vddb 0 sg13g2_buf_2",
        "xbpre pren z vddb 0 sg13g2_buf_2",
        "xbper per z vddb 0 sg13g2_buf_2",
        "xbaw awake z vddb 0 sg13g2_buf_2",
        "xbvl vddl z vddb 0 sg13g2_buf_2",
        *cols,
        "xrail vvss awake vdd 0 rail",
        *cell_state([P.checker(r) for r in range(P.WORDS)], dut=""),
        ".nodeset v(vvss)=0.5 v(tvss)=0.5",
        *[".nodeset " + " ".join(f"v(xcol{b}.xc{r}.{'qb' if (P.checker(r) >> b) & 1 else 'q'})=0.5"
                                 for b in range(P.BITS)) for r in range(P.WORDS)],
        ".nodeset " + " ".join(f"v(xcol{b}.bl)=0.1 v(xcol{b}.blb)=0.1" for b in range(P.BITS)),
        ".nodeset " + " ".join(f"v(xcol{b}.xwd.n0)=0.3 v(xcol{b}.xwd.n1)=0.3" for b in range(P.BITS)),
        ".nodeset " + " ".join(f"v(xt{c}.q)=0.5 v(xt{c}.qb)={{vdd}}" for c in range(SNM_CELLS)),
        ".options klu",
        "* the test cells' ground and bitlines: copies of the array's VVSS and of column 0's bitlines",
        "evv tvss 0 vvss 0 1",
        "ebl tbl 0 xcol0.bl 0 1",
        "eblb tblb 0 xcol0.blb 0 1",
        "* the forcing: a ramp from the cells' VVSS to VDD, and the conductances' time windows",
        "* (values in siemens); a forced node never goes below the cell's own ground",
        f"vrp rp 0 pwl(0 0 {t1}n 1 {t1 + 1}n 0 {t2}n 1)",
        "bfr fr 0 v = v(tvss) + v(rp) * ({vdd} - v(tvss))",
        f"vgq gq 0 pwl(0 0.01 {t1}n 0.01 {t1 + 0.5}n 0)",
        f"vgqb gqb 0 pwl(0 0 {t1}n 0 {t1 + 0.5}n 0.01)",
    ]
    for c in range(SNM_CELLS):
        lines += [
            f"xt{c} tbl tblb wlp vdd tvss 0 bitcell",
            f"bq{c} xt{c}.q 0 i = (v(xt{c}.q) - v(fr)) * v(gq)",
            f"bqb{c} xt{c}.qb 0 i = (v(xt{c}.qb) - v(fr)) * v(gqb)",
        ]
    vecs = " ".join(f"v(xt{c}.q) v(xt{c}.qb)" for c in range(SNM_CELLS))
    lines += [
        ".save v(vvss) v(xcol0.bl) v(gq) " + vecs,
        f".tran {t1 // SNM_POINTS}n {t2}n 0 {t1 // SNM_POINTS}n",
        ".control",
        "run",
        "meas tran vv find v(vvss) at=1n",
        "meas tran vb find v(xcol0.bl) at=1n",
        "let vvss_mv = vv*1e3",
        "let bl_mv = vb*1e3",
        "print vvss_mv bl_mv",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=6",
        "wrdata hold_snm.dat v(gq) " + vecs,
        ".endc",
        ".end",
    ]
    return lines


def read_toggle_lines():
    return macro_lines(P.toggle_sequence(), name="read_toggle", head=TOGGLE_HEAD, settle=P.TOGGLE_SETTLE,
                       per_cycle=True)


DECKS = {"macro": lambda: macro_lines(), "read_toggle": read_toggle_lines, "ref": ref_lines, "retention": lambda: retention_lines(), "wake": wake, "hold_snm": hold_snm,
         "pd_short": pd_short, "wake_ramp": wake_ramp}


def main(argv):
    stale = []
    for name, make in DECKS.items():
        path = ROOT / "bench" / f"{name}.sp"
        text = "\n".join(make()) + "\n"
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text)
    if stale:
        print("generated decks differ from scripts/gen_benches.py: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
