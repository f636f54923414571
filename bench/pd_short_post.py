#!/usr/bin/env python3
"""Post-processing of the pd_short bench (run by signoff after the deck, in its run folder):
reads pd_short.dat and prints the figures of one withdraw edge (second review, case 4).

pd_edges: edges that sampled PD = 1, from PD's measured fall (1 E0, 2 E1, 3 E2, 5 Park).
entered: 1 if RDY fell after PD rose (the entry started at E0).
keeper_set: 1 if the keeper's state latch S rose above VDD/2 (header and footer turned off).
errors: bits read wrong over the 16 reads from scripts/pattern.py's PDS_FIRST_READ_EDGE, sampled
  0.3 ns before the next edge (as the wake bench).
t_pd_rdy_ns: PD falling through 50% to RDY rising through 50% after it. rdy_edge_w: the edge RDY
  rose at, counted from w, the first edge that sampled PD = 0 (N = 2 by the mode table; N - 1
  when the keeper's wake reset restarted the count before w).
rst_ns, rst_lead_ns: printed when the wake reset RSTN_SEQ fell during the stay: PD's fall to its
  rise through VDD/2, and that rise's lead on edge w (negative: released after w).
vddl_min_mv, vvss_max_mv: over the stay, PD's rise to 5 ns after its fall.
No RDY after PD's fall (a hang) prints rdy_rose = 0 and no t_pd_rdy_ns; the errors still count.
passed: 1 when the entry started, RDY rose again and no bit was read wrong; else 0.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern as P  # noqa: E402
from macro_post import crossing, load  # noqa: E402


def read_errors(d, first_edge, half):
    """Bits read wrong over the 16 reads of the whole array from first_edge."""
    t = d["time"]
    errors = 0
    for k, _, row, word in P.wake_sequence(first_edge, P.WORDS):
        t_sample = (P.edge_time(k) + P.T_NS - 0.3) * 1e-9
        got = sum(int(np.interp(t_sample, t, d[f"v(q{b})"]) > half) << b for b in range(P.BITS))
        errors += bin(got ^ word).count("1")
    return errors


def edge_of(t_s):
    """The index of the last CLK edge at or before time t_s (seconds)."""
    return int(np.floor((t_s * 1e9 - P.T_NS / 2) / P.T_NS + 1e-9))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2
    d = load(folder / "pd_short.dat")
    t = d["time"]
    t_rise = crossing(t, d["v(pd)"], half, 0.0, rising=True)
    if t_rise is None:
        raise SystemExit("pd_short.dat: PD never rises")
    t_fall = crossing(t, d["v(pd)"], half, t_rise, rising=False)
    if t_fall is None:
        raise SystemExit("pd_short.dat: PD never falls")
    pd_edges = edge_of(t_fall) - P.PDS_E0 + 1
    w = P.PDS_E0 + pd_edges
    print(f"pd_edges = {pd_edges}")
    print(f"pd_fall_ns = {t_fall * 1e9:.3f}")
    t_rdy_fall = crossing(t, d["v(rdy)"], half, t_rise, rising=False)
    entered = int(t_rdy_fall is not None and t_rdy_fall < t_fall)
    print(f"entered = {entered}")
    stay = (t >= t_rise) & (t <= t_fall + 5e-9)
    print(f"keeper_set = {int(d['v(xdut.xkeep.s)'][stay].max() > half)}")
    print(f"vddl_min_mv = {d['v(xdut.vddl)'][stay].min() * 1e3:.1f}")
    print(f"vvss_max_mv = {d['v(xdut.vvss)'][stay].max() * 1e3:.1f}")
    rst = d["v(xdut.rstn_seq)"]
    if rst[(t >= t_rise) & (t <= t_fall)].min() < half:
        t_rst = crossing(t, rst, half, t_fall, rising=True)
        if t_rst is None:
            print("note: the wake reset fell during the stay and never rose again")
        else:
            print(f"rst_ns = {(t_rst - t_fall) * 1e9:.3f}")
            print(f"rst_lead_ns = {P.edge_time(w) - t_rst * 1e9:.3f}")
    t_rdy = crossing(t, d["v(rdy)"], half, t_fall, rising=True)
    errors = read_errors(d, P.PDS_FIRST_READ_EDGE, half)
    print(f"rdy_rose = {int(t_rdy is not None)}")
    if t_rdy is not None:
        print(f"t_pd_rdy_ns = {(t_rdy - t_fall) * 1e9:.3f}")
        print(f"rdy_edge_w = {edge_of(t_rdy) - w}")
    else:
        print("note: RDY did not rise after PD was withdrawn (a hang)")
    print(f"errors = {errors}")
    print(f"passed = {int(entered and t_rdy is not None and errors == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
