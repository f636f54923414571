#!/usr/bin/env python3
"""Post-processing of the read_stab bench: the static read SNM of its read-SNM cell (xrs: both
bitlines and WL at VDD) from the two DC sweeps it wrote, read_snm_a.dat (q forced, qb answers)
and read_snm_b.dat (qb forced, q answers). Prints read_snm_mv.

The largest square in the smaller lobe, by the rotated-axes method of the hold-SNM bench
(bench/hold_snm_post.py: load() and snm(), imported, not copied): 0 for a cell with one stable
state left, which a static read would flip.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hold_snm_post import load, snm  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    a = load(folder / "read_snm_a.dat")
    b = load(folder / "read_snm_b.dat")
    for name, d in (("read_snm_a.dat", a), ("read_snm_b.dat", b)):
        if "v(xrs.q)" not in d or "v(xrs.qb)" not in d:
            raise SystemExit(f"{name}: no v(xrs.q) and v(xrs.qb) columns")
    span_a = a["v(xrs.q)"].max() - a["v(xrs.q)"].min()
    span_b = b["v(xrs.qb)"].max() - b["v(xrs.qb)"].min()
    top = max(a["v(xrs.q)"].max(), b["v(xrs.qb)"].max())
    if min(span_a, span_b) < 0.9 * top:
        raise SystemExit(f"the forced node did not sweep the supply (spans {span_a:.3f} V and "
                         f"{span_b:.3f} V)")
    s = snm(a["v(xrs.q)"], a["v(xrs.qb)"], b["v(xrs.qb)"], b["v(xrs.q)"])
    print(f"read_snm_mv = {s * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
