#!/usr/bin/env python3
"""Post-processing of the wake_ramp bench (run by signoff after the deck, in its run folder):
reads wake_ramp.dat and prints the figures of one ramp and power-up state (second review, case 2).

errors, t_wake_ns: as the wake bench's errors and t_wake_phase_ns (bench/wake_post.py): bits read
  wrong over the 16 reads from the first one the macro takes (RDY 1 before its edge), and PD's
  fall to that read's word complete on Q, at this bench's PD phase; first_edge: that read's edge.
ramp, pup: the bench's parameters, as signoff set them (SIGNOFF_RAMP, SIGNOFF_PUP).
rst_ns: PD falling through 50% to the wake reset RSTN_SEQ rising through 0.5 V (as the wake bench);
  rst_lead_ns: that rise's lead on the first wake edge, edge 3 (negative: after it).
vddl90_ns: PD's fall to VDDL's first rise through 90% of VDD.
rdy_edge: the edge RDY rose at (4 planned: the N-th wake edge, N = 2).
hold_seen: 1 if the address register's held node (xra0's slave) swings across VDD/2 during the
  reads, so the bench's power-up holds sit on the circuit's nodes, not on new floating ones.
A missing crossing leaves its figure out and says so in a note.
vddl_rdy_pct: VDDL at RDY's rise, in % of VDD; vddl_rdy_min_pct: VDDL at rst + (N - 1) T, the
  earliest RDY at any PD phase (the reset just before an edge that counts), in % of VDD.
passed: 1 when the wake reset rose before the first wake edge, RDY rose at edge 4 and no bit was
  read wrong; else 0.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern as P  # noqa: E402
from macro_post import crossing, load  # noqa: E402
from wake_post import read_wake  # noqa: E402

FIRST_WAKE_EDGE = 3   # the first edge after the planned wake reset (PD falls at 21 ns)
RDY_EDGE = FIRST_WAKE_EDGE + P.WAKE_N - 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2
    for name in ("ramp", "pup"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            print(f"{name} = {float(value):g}")
    d = load(folder / "wake_ramp.dat")
    t = d["time"]
    t_pd = crossing(t, d["v(pd)"], half, 0.0, rising=False)
    if t_pd is None:
        raise SystemExit("wake_ramp.dat: PD never falls")
    t_rst = crossing(t, d["v(xdut.xcore.rstn_seq)"], 0.5, t_pd, rising=True)
    if t_rst is None:
        print("note: the wake reset never rose")
    else:
        print(f"rst_ns = {(t_rst - t_pd) * 1e9:.3f}")
        print(f"rst_lead_ns = {P.edge_time(FIRST_WAKE_EDGE) - t_rst * 1e9:.3f}")
        t_early = t_rst + (P.WAKE_N - 1) * P.T_NS * 1e-9
        print(f"vddl_rdy_min_pct = {100 * np.interp(t_early, t, d['v(xdut.xcore.vddl)']) / vdd:.1f}")
    t_v90 = crossing(t, d["v(xdut.xcore.vddl)"], 0.9 * vdd, t_pd, rising=True)
    if t_v90 is None:
        print("note: VDDL never reached 90% of VDD")
    else:
        print(f"vddl90_ns = {(t_v90 - t_pd) * 1e9:.3f}")
    t_rdy = crossing(t, d["v(rdy)"], half, t_pd, rising=True)
    rdy_edge = None
    if t_rdy is None:
        print("note: RDY never rose")
    else:
        rdy_edge = int(np.floor((t_rdy * 1e9 - P.T_NS / 2) / P.T_NS + 1e-9))
        print(f"rdy_edge = {rdy_edge}")
        print(f"vddl_rdy_pct = {100 * np.interp(t_rdy, t, d['v(xdut.xcore.vddl)']) / vdd:.1f}")
    reads = t >= P.edge_time(RDY_EDGE + 1) * 1e-9
    ra0 = d["v(xdut.xcore.xctl.xra0.net5)"][reads]
    print(f"hold_seen = {int(ra0.max() > half and ra0.min() < half)}")
    r = read_wake(d, half, P.wake_sequence(P.WAKE_READ_FROM, P.WAKE_RAMP_READS))
    errors = r["errors"]
    print(f"first_edge = {r['first_edge']}")
    print(f"errors = {errors}")
    if r["t_done"] is None:
        print("note: the first taken read was wrong; t_wake_ns is not printed")
    else:
        print(f"t_wake_ns = {(r['t_done'] - t_pd) * 1e9:.3f}")
    reset_first = t_rst is not None and t_rst * 1e9 < P.edge_time(FIRST_WAKE_EDGE)
    print(f"passed = {int(reset_first and rdy_edge == RDY_EDGE and errors == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
