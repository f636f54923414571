#!/usr/bin/env python3
"""Post-processing of the wake bench (run by signoff after the deck, in its run folder): reads
wake.dat and prints the wake-up figures at the run's own PD phase and at the worst phase.

The keeper acts on PD's level at once, whatever CLK does, and releases the wake reset RSTN_SEQ
rst_ns later; the sequencer counts N edges from the first edge after that, and the first access
is taken at the next edge (scripts/pattern.py; design review R17). So the wake-up depends on
where the reset lands in the clock period: a reset just after an edge waits almost a whole
period more than one just before it; and an edge that comes less than the flip-flops' recovery
window after the reset (on a VDDL still rising) may not count, so the worst phase is the reset
just less than that window before an edge.

Figures:
pd_ns: PD's fall through 50% (the bench's phase; signoff sim --at pd_ns=X moves it).
rst_ns: PD's fall to RSTN_SEQ's rise through 0.5 V. rst_phase_ns: that rise's place in the clock
  period, from the last CLK edge before it (CLK pin, 50%).
first_edge: the edge of the first read that the macro takes (RDY 1 just before that edge);
  t_first_access_ns: that edge (CLK pin, 50%) to the read's word complete on Q.
t_wake_phase_ns: PD's fall to the first taken read's word complete on Q, at this run's phase.
t_wake_ns: the worst phase: rst_ns + WAKE_REC_NS + (N + 1) T + t_first_access_ns (the row
  wake_up), WAKE_REC_NS (1.0 ns) bounding the recovery window that `make wake-phase` measured
  (scripts/pattern.py). It bounds t_wake_phase_ns at every phase; runs/wake_phase.csv shows it.
q_early_bits: Q bits at 1 at the first taken read's edge: 0 in the runs made so far, whose CE was
  low at the edge that releases the wake reset; with CE high at that edge an access can start and
  set the output latches, so Q is undefined from the first wake edge until the first read. The
  first access is timed on the bits that change at that read.
errors: bits read wrong over the 16 reads from the first taken one, each sampled 0.3 ns before
  the next edge (the row retention_data). A read the macro does not take because RDY is 0 is not
  a lost bit; fewer than 16 taken reads in the run is a failure of the bench (exit 1).
vddl_rdy_pct: VDDL at RDY's rise, in % of VDD; vddl_rdy_min_pct: VDDL at rst + (N - 1) T, the
  earliest RDY at any phase (the reset just before an edge), in % of VDD.
vvss_dc_mv, vddl_dc_mv: the rails at time 0 (the settled retention state); vvss_pd_mv,
  vddl_pd_mv: at PD's fall; vvss_first_mv: VVSS at the first taken read's edge (footer on again).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern as P  # noqa: E402
from macro_post import crossing, load  # noqa: E402

RST_LEVEL = 0.5   # V: RSTN_SEQ's release, as the earlier wake figures took it


def clk_edge(d, k, half):
    """Edge k at the CLK pin: its rise through half the supply (seconds)."""
    t_src = P.edge_time(k) * 1e-9
    t = crossing(d["time"], d["v(clk)"], half, t_src - 0.2e-9, rising=True)
    if t is None or t > t_src + 2e-9:
        raise SystemExit(f"wake.dat: CLK edge {k} not found")
    return t


def read_wake(d, half, seq=None):
    """The reads after wake-up: the first taken one (RDY 1 just before its edge) and the 16 from
    it. Returns dict(first_edge, t_edge (its CLK pin edge, s), t_done (its word complete on Q,
    s, or None when wrong), errors (bits wrong over the 16 reads)). Also used by
    bench/wake_ramp_post.py."""
    t = d["time"]
    seq = seq or P.wake_sequence()
    taken = [i for i, (k, _, _, _) in enumerate(seq)
             if np.interp(P.edge_time(k) * 1e-9 - 0.5e-9, t, d["v(rdy)"]) > half]
    if not taken:
        raise SystemExit("wake.dat: RDY is 0 before every read edge: no read was taken")
    i0 = taken[0]
    reads = seq[i0:i0 + P.WORDS]
    if len(reads) < P.WORDS:
        raise SystemExit(f"wake.dat: the first read is taken at edge {seq[i0][0]}, which leaves "
                         f"{len(reads)} reads in the bench, not {P.WORDS}")
    errors, first = 0, None
    # Q just before the first taken read (CLK pin edge): the output latches' reset value, 0, when
    # CE was low at the edge that releases the wake reset; counted in q_early_bits
    t_edge = clk_edge(d, reads[0][0], half)
    prev = sum(int(np.interp(t_edge, t, d[f"v(q{b})"]) > half) << b for b in range(P.BITS))
    q_early = bin(prev).count("1")
    for n, (k, _, _, word) in enumerate(reads):
        t_sample = (P.edge_time(k) + P.T_NS - 0.3) * 1e-9
        got = sum(int(np.interp(t_sample, t, d[f"v(q{b})"]) > half) << b for b in range(P.BITS))
        errors += bin(got ^ word).count("1")
        if n == 0:
            done = t_edge
            if got != word:
                done = None
            else:
                for b in range(P.BITS):
                    if ((prev ^ word) >> b) & 1:
                        tq = crossing(t, d[f"v(q{b})"], half, t_edge, rising=bool((word >> b) & 1))
                        if tq is None:
                            raise SystemExit(f"wake.dat: Q{b} does not cross after edge {k}")
                        done = max(done, tq)
            first = dict(first_edge=k, t_edge=t_edge, t_done=done)
        prev = got
    first["errors"] = errors
    first["q_early_bits"] = q_early
    return first


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2
    d = load(folder / "wake.dat")
    t = d["time"]
    vvss, vddl = d["v(xdut.xcore.vvss)"], d["v(xdut.xcore.vddl)"]
    t_pd = crossing(t, d["v(pd)"], half, 0.0, rising=False)
    if t_pd is None:
        raise SystemExit("wake.dat: PD never falls")
    t_rst = crossing(t, d["v(xdut.xcore.rstn_seq)"], RST_LEVEL, t_pd, rising=True)
    if t_rst is None:
        raise SystemExit("wake.dat: the wake reset RSTN_SEQ never rises after PD's fall")
    k_before = int(np.floor((t_rst * 1e9 - P.T_NS / 2) / P.T_NS))
    t_rdy = crossing(t, d["v(rdy)"], half, t_pd, rising=True)
    r = read_wake(d, half)
    print(f"pd_ns = {t_pd * 1e9:.3f}")
    print(f"rst_ns = {(t_rst - t_pd) * 1e9:.3f}")
    print(f"rst_phase_ns = {(t_rst - clk_edge(d, k_before, half)) * 1e9:.3f}")
    print(f"first_edge = {r['first_edge']}")
    print(f"vvss_dc_mv = {vvss[0] * 1e3:.1f}")
    print(f"vddl_dc_mv = {vddl[0] * 1e3:.1f}")
    print(f"vvss_pd_mv = {np.interp(t_pd, t, vvss) * 1e3:.1f}")
    print(f"vddl_pd_mv = {np.interp(t_pd, t, vddl) * 1e3:.1f}")
    print(f"vvss_first_mv = {np.interp(r['t_edge'], t, vvss) * 1e3:.1f}")
    if t_rdy is None:
        raise SystemExit("wake.dat: RDY never rises after PD's fall")
    print(f"vddl_rdy_pct = {100 * np.interp(t_rdy, t, vddl) / vdd:.1f}")
    t_early = t_rst + (P.WAKE_N - 1) * P.T_NS * 1e-9
    print(f"vddl_rdy_min_pct = {100 * np.interp(t_early, t, vddl) / vdd:.1f}")
    print(f"q_early_bits = {r['q_early_bits']}")
    print(f"errors = {r['errors']}")
    if r["t_done"] is None:
        print("note: the first taken read was wrong; t_wake_ns and t_wake_phase_ns are not printed")
        return 1
    t_acc = r["t_done"] - r["t_edge"]
    print(f"t_first_access_ns = {t_acc * 1e9:.3f}")
    print(f"t_wake_phase_ns = {(r['t_done'] - t_pd) * 1e9:.3f}")
    print(f"t_wake_ns = {(t_rst - t_pd + t_acc) * 1e9 + P.WAKE_REC_NS + P.WAKE_WORST_EDGES * P.T_NS:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
