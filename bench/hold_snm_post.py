#!/usr/bin/env python3
"""Post-processing of the hold_snm bench: reads hold_snm.dat (the two forced ramps of each test
cell) and prints snm_mv, the smallest hold SNM over the test cells.

Each cell gives two curves in the (q, qb) plane: A while q is forced (qb = f2(q)) and B while qb
is forced (q = f1(qb)). Only the points of each ramp proper are used: the first ramp runs while
the q conductance v(gq) is on, the second from 2 ns after it is off (the forcing switches over in
the first ns; those points belong to neither curve). In axes rotated by 45 degrees,
u = (q - qb)/sqrt2 and w = (q + qb)/sqrt2, the largest square in a lobe has its diagonal along w
at one u, so its side is the largest w-distance between the curves in that lobe over sqrt2 (the
rotated-axes method).

A bistable cell's curves meet at the two stable corners and cross once in between, at the
metastable point: w_B - w_A is negative in the lobe on the q-low side and positive in the lobe on
the q-high side. Where the two curves run together near the stable corners their distance is
zero to within the simulator's tolerance and changes sign at random, so the metastable crossing
is not found by its sign change: the split is the one that gives the largest smaller lobe,
max over k of min(max(-d[:k]), max(d[k:])), which is the metastable crossing for a bistable cell
whatever the noise at the ends, and 0 for a monostable cell (one lobe empty).
"""
import os
import sys
from pathlib import Path

import numpy as np

def load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 60:
        raise SystemExit(f"{path}: garbled or short data ({data.shape}, {len(names)} names)")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def snm(qa, qba, qb_b, q_b):
    """qa, qba: curve A points (q forced, qb answer); qb_b, q_b: curve B (qb forced, q answer)."""
    s2 = np.sqrt(2.0)
    ua, wa = (qa - qba) / s2, (qa + qba) / s2
    ub, wb = (q_b - qb_b) / s2, (q_b + qb_b) / s2
    oa, ob = np.argsort(ua), np.argsort(ub)
    ua, wa, ub, wb = ua[oa], wa[oa], ub[ob], wb[ob]
    u = np.linspace(max(ua[0], ub[0]), min(ua[-1], ub[-1]), 4000)
    diff = np.interp(u, ub, wb) - np.interp(u, ua, wa)
    low = np.maximum.accumulate(-diff)[:-1]              # best square left of each split
    high = np.maximum.accumulate(diff[::-1])[::-1][1:]   # best square right of it
    return max(0.0, np.minimum(low, high).max()) / s2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    d = load(folder / "hold_snm.dat")
    t = d["time"] * 1e9
    on = d["v(gq)"] > 0.005
    if on.all() or not on.any():
        raise SystemExit("hold_snm.dat: the forcing never switches over")
    t_sw = t[np.argmin(on)]                      # first point with the q conductance off
    ramp_a = on & (t < t_sw)
    ramp_b = ~on & (t > t_sw + 2.0)
    if ramp_a.sum() < 30 or ramp_b.sum() < 30:
        raise SystemExit("hold_snm.dat: too few points in a ramp")
    cells, worst = 0, np.inf
    while f"v(xt{cells}.q)" in d:
        q, qb = d[f"v(xt{cells}.q)"], d[f"v(xt{cells}.qb)"]
        worst = min(worst, snm(q[ramp_a], qb[ramp_a], qb[ramp_b], q[ramp_b]))
        cells += 1
    if not cells:
        raise SystemExit("hold_snm.dat: no test cell columns")
    print(f"snm_mv = {worst * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
