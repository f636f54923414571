#!/usr/bin/env python3
"""Datasheet plot: one read through the whole macro at a corner, from the macro bench's run
folder (macro.dat, written by bench/macro.sp). Writes doc/read_CORNER.png.
Usage: python3 scripts/plot_read.py RUN_FOLDER CORNER [EDGE]"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern as P  # noqa: E402


def main(folder, corner, edge=None):
    path = Path(folder) / "macro.dat"
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    d = np.loadtxt(path, skiprows=1)
    col = {n: d[:, i] for i, n in enumerate(names)}
    reads = [s for s in P.macro_sequence() if s[1] == "R"]
    k = int(edge) if edge else reads[-2][0]
    t0 = P.edge_time(k) - 1.0
    t = col["time"] * 1e9
    sel = (t >= t0) & (t <= t0 + 8.0)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].plot(t[sel], col["v(clk)"][sel], label="CLK")
    ax[0].plot(t[sel], col["v(xdut.sae)"][sel], label="SAE")
    ax[1].plot(t[sel], col["v(xdut.xcol15.bl)"][sel], label="BL, column 15")
    ax[1].plot(t[sel], col["v(xdut.xcol15.blb)"][sel], label="BLB, column 15")
    ax[2].plot(t[sel], col["v(q0)"][sel], label="Q0")
    ax[2].plot(t[sel], col["v(q1)"][sel], label="Q1")
    for a in ax:
        a.set_ylabel("V")
        a.legend(loc="right", fontsize=8)
        a.grid(alpha=0.3)
    ax[2].set_xlabel("time, ns")
    ax[0].set_title(f"Jarrow read at edge {k}, {corner} corner (schematic, macro bench)", fontsize=10)
    fig.tight_layout()
    out = Path(__file__).resolve().parent.parent / "doc" / f"read_{corner}.png"
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
