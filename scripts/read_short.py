#!/usr/bin/env python3
"""Runs the short read bench (bench/read_short.sp, the whole macro: one write, two reads) at
one or more corners with nominal models and prints its figures, one line a corner.

    python3 scripts/read_short.py slow typ        (builds under build/read_short/CORNER)
"""
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from highsigma.readtiming import READS, run  # noqa: E402

KEYS = ["t_access_ns", "bl_split_mv", "errors", "i_read_ua"] + [
    f"{k}_{r}" for r in READS for k in ("t_wl_sae_ns", "t_sae_wloff_ns", "split_mv",
                                        "t_wl_rbl_ns", "t_rbl_done_ns", "t_done_sae_ns")]


def main(argv):
    corners = argv or ["slow"]
    for c in corners:
        t0 = time.time()
        r = run(c, ROOT / "build" / "read_short" / c, require_correct=False)
        figs = " ".join(f"{k}={r.figures[k]:.4g}" for k in KEYS if k in r.figures)
        print(f"{c}: {figs} wall_s={time.time() - t0:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
