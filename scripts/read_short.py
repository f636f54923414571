#!/usr/bin/env python3
"""Runs the short read bench (bench/read_short.sp, the whole macro: one write, two reads) at
one or more corners with nominal models and prints its figures, one line a corner.

    python3 scripts/read_short.py slow typ          (runs under build/read_short/CORNER)
    python3 scripts/read_short.py --plot OUT.png slow
        also plots the first read (edge 6) at the last corner named: WL, RWL, RBL, DONE, SAE,
        the far column's bitlines and its SA outputs (schematic, this run)
"""
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from highsigma.readtiming import READS, run  # noqa: E402

KEYS = ["t_access_ns", "bl_split_mv", "errors", "i_read_ua"] + [
    f"{k}_{r}" for r in READS for k in ("t_wl_sae_ns", "t_sae_wloff_ns", "split_mv",
                                        "t_wl_rbl_ns", "t_rbl_done_ns", "t_done_sae_ns")]


def plot(folder: Path, corner: str, out: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    path = folder / "read_short.dat"
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    d = np.loadtxt(path, skiprows=1)
    col = {n: d[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e9
    sel = (t >= 66.0) & (t <= 69.5)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for n, lab in (("v(xdut.wl0)", "WL0"), ("v(xdut.rwl)", "RWL"),
                   ("v(xdut.done)", "DONE"), ("v(xdut.sae)", "SAE")):
        ax[0].plot(t[sel], col[n][sel], label=lab)
    ax[1].plot(t[sel], col["v(xdut.rbl)"][sel], label="RBL (replica)")
    ax[1].plot(t[sel], col["v(xdut.xcol15.bl)"][sel], label="BL, column 15")
    ax[1].plot(t[sel], col["v(xdut.xcol15.blb)"][sel], label="BLB, column 15")
    ax[2].plot(t[sel], col["v(xdut.so15)"][sel], label="SO, column 15")
    ax[2].plot(t[sel], col["v(xdut.sob15)"][sel], label="SOB, column 15")
    for a in ax:
        a.set_ylabel("V")
        a.legend(loc="right", fontsize=7)
        a.grid(alpha=0.3)
    ax[2].set_xlabel("time, ns")
    ax[0].set_title(f"Jarrow read at edge 6, {corner} corner (schematic, short read bench)",
                    fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(out)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="*", default=["slow"])
    ap.add_argument("--plot", type=Path, default=None)
    ap.add_argument("--column", type=Path, default=None,
                    help="the drawn column's extracted netlist (else the schematic, no wire)")
    a = ap.parse_args(argv)
    for c in a.corners:
        t0 = time.time()
        r = run(c, ROOT / "build" / "read_short" / c, require_correct=False, column=a.column)
        figs = " ".join(f"{k}={r.figures[k]:.4g}" for k in KEYS if k in r.figures)
        print(f"{c}: {figs} wall_s={time.time() - t0:.0f}", flush=True)
    if a.plot:
        plot(ROOT / "build" / "read_short" / a.corners[-1], a.corners[-1], a.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
