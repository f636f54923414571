#!/usr/bin/env python3
"""Post-processing of the macro bench (run by signoff after the deck, in its run folder): reads
macro.dat written by the deck and prints errors, t_access_ns and bl_split_mv. With the argument
read_toggle it reads read_toggle.dat and the read_toggle bench's sequence instead.

errors: bits read wrong, sampled 0.3 ns before the edge after each read.
t_access_ns: worst read, from CLK rising through 50% to each Q bit crossing 50% towards its new
  value (every bit toggles from one read to the next in these patterns).
bl_split_mv: smallest |BL - BLB| of the far column (15) at SAE rising through 50%, over reads.
A missing file, a missing column, or a read with no crossing is an error, never a pass.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(os.environ.get("ROOT", Path(__file__).resolve().parent.parent)) / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern as P  # noqa: E402


def load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise SystemExit(f"{path}: garbled or short data ({data.shape}, {len(names)} names)")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def crossing(t, v, level, t0, rising=None):
    """First time after t0 where v crosses level (in the given direction, or either)."""
    i0 = np.searchsorted(t, t0)
    a, b = v[i0:-1] - level, v[i0 + 1:] - level
    if rising is True:
        hit = np.nonzero((a < 0) & (b >= 0))[0]
    elif rising is False:
        hit = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        hit = np.nonzero(a * b <= 0)[0]
    if not len(hit):
        return None
    j = i0 + hit[0]
    return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def evaluate(d, reads, vdd):
    t = d["time"]
    half = vdd / 2
    errors, worst_access, worst_split, misses = 0, 0.0, np.inf, []
    prev = None
    for k, _, row, word in reads:
        t_edge_ns = P.edge_time(k)
        t_clk = crossing(t, d["v(clk)"], half, (t_edge_ns - 1.0) * 1e-9, rising=True)
        t_sample = (t_edge_ns + P.T_NS - 0.3) * 1e-9
        for b in range(P.BITS):
            q = np.interp(t_sample, t, d[f"v(q{b})"])
            want = (word >> b) & 1
            if (q > half) != bool(want):
                errors += 1
            if prev is not None and ((prev >> b) & 1) != want and t_clk is not None:
                tq = crossing(t, d[f"v(q{b})"], half, t_clk, rising=bool(want))
                if tq is None or tq > t_sample:
                    misses.append((k, b))
                else:
                    worst_access = max(worst_access, tq - t_clk)
        t_sae = crossing(t, d["v(xdut.sae)"], half, t_clk or t_edge_ns * 1e-9, rising=True)
        if t_sae is None or t_sae > t_sample:
            misses.append((k, "sae"))
        else:
            split = abs(np.interp(t_sae, t, d["v(xdut.xcol15.bl)"]) - np.interp(t_sae, t, d["v(xdut.xcol15.blb)"]))
            worst_split = min(worst_split, split)
        prev = word
    return errors, worst_access, worst_split, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bench = sys.argv[1] if len(sys.argv) > 1 else "macro"
    sequences = {"macro": P.macro_sequence, "read_toggle": P.toggle_sequence}
    if bench not in sequences:
        raise SystemExit(f"macro_post: unknown bench {bench!r}")
    d = load(folder / f"{bench}.dat")
    reads = [s for s in sequences[bench]() if s[1] == "R"]
    errors, access, split, misses = evaluate(d, reads, vdd)
    print(f"errors = {errors}")
    if misses:
        print(f"note: {len(misses)} reads with no Q or SAE crossing (first: {misses[:4]});"
              " t_access_ns and bl_split_mv are not printed")
        return 1
    print(f"t_access_ns = {access * 1e9:.4f}")
    print(f"bl_split_mv = {split * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
