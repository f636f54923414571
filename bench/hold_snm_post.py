#!/usr/bin/env python3
"""Post-processing of the hold_snm bench: reads hold_snm.dat (the two forced ramps of each test
cell) and prints snm_mv, the smallest hold SNM over the test cells.

Each cell gives two curves in the (q, qb) plane: A while q is forced (qb = f2(q)) and B while qb
is forced (q = f1(qb)). In axes rotated by 45 degrees, u = (q - qb)/sqrt2 and w = (q + qb)/sqrt2,
the largest square in a lobe has its diagonal along w at one u, so its side is the largest
w-distance between the curves in that lobe over sqrt2 (the rotated-axes method). The cell's SNM
is the smaller lobe's; a cell with no metastable crossing (a monostable cell) counts as 0.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_post import load  # noqa: E402


def snm(qa, qba, qb_b, q_b):
    """qa, qba: curve A points (q forced, qb answer); qb_b, q_b: curve B (qb forced, q answer).

    In rotated axes a bistable cell's curves meet at the two stable corners and cross once in
    between, at the metastable point, where w_B - w_A goes from negative (the lobe on the q-low
    side) to positive (the lobe on the q-high side). Each lobe's square has the side
    max|w_B - w_A| / sqrt2 over its side of that crossing; the cell's SNM is the smaller. With no
    such crossing (a monostable cell) the margin is 0.
    """
    s2 = np.sqrt(2.0)
    ua, wa = (qa - qba) / s2, (qa + qba) / s2
    ub, wb = (q_b - qb_b) / s2, (q_b + qb_b) / s2
    oa, ob = np.argsort(ua), np.argsort(ub)
    ua, wa, ub, wb = ua[oa], wa[oa], ub[ob], wb[ob]
    u = np.linspace(max(ua[0], ub[0]), min(ua[-1], ub[-1]), 4000)
    diff = np.interp(u, ub, wb) - np.interp(u, ua, wa)
    up = np.flatnonzero((diff[:-1] < 0) & (diff[1:] >= 0))
    if not len(up):
        return 0.0
    meta = up[np.argmin(np.abs(u[up]))]      # the crossing nearest the diagonal's middle
    low, high = (-diff[:meta + 1]).max(), diff[meta + 1:].max()
    return max(0.0, min(low, high)) / s2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    d = load(folder / "hold_snm.dat")
    forced_q = d["v(gq)"] > 0.005
    forced_qb = d["v(gq)"] < 1e-6
    cells, worst = 0, np.inf
    while f"v(xt{cells}.q)" in d:
        q, qb = d[f"v(xt{cells}.q)"], d[f"v(xt{cells}.qb)"]
        worst = min(worst, snm(q[forced_q], qb[forced_q], qb[forced_qb], q[forced_qb]))
        cells += 1
    if not cells:
        raise SystemExit("hold_snm.dat: no test cell columns")
    print(f"snm_mv = {worst * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
