#!/usr/bin/env python3
"""Post-processing of the wake bench (run by signoff after the deck, in its run folder): reads
wake.dat and prints errors and t_wake_ns.

errors: bits read wrong over the 16 reads after wake-up, sampled 0.3 ns before the next edge.
t_wake_ns: from PD falling through 50% to the moment the first correctly read word is complete
  on Q (the last of its bits to cross 50% towards its value). No correct word: not printed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern as P  # noqa: E402
from macro_post import crossing, load  # noqa: E402


def read_wake(d, t_pd, half):
    """errors and t_wake (seconds, or None) of the 16 reads after wake-up; also used by
    bench/wake_ramp_post.py."""
    t = d["time"]
    errors, t_wake = 0, None
    prev = 0  # Q before the first read: the output latches' reset value
    for k, _, row, word in P.wake_sequence(P.WAKE_FIRST_READ_EDGE):
        t_edge = P.edge_time(k) * 1e-9
        t_sample = t_edge + (P.T_NS - 0.3) * 1e-9
        got = sum(int(np.interp(t_sample, t, d[f"v(q{b})"]) > half) << b for b in range(P.BITS))
        wrong = bin(got ^ word).count("1")
        errors += wrong
        if t_wake is None and wrong == 0:
            done = t_edge
            for b in range(P.BITS):
                if ((prev ^ word) >> b) & 1:
                    tq = crossing(t, d[f"v(q{b})"], half, t_edge, rising=bool((word >> b) & 1))
                    if tq is None:
                        raise SystemExit(f"wake.dat: Q{b} does not cross after edge {k}")
                    done = max(done, tq)
            t_wake = done - t_pd
        prev = got
    return errors, t_wake


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2
    d = load(folder / "wake.dat")
    t = d["time"]
    t_pd = crossing(t, d["v(pd)"], half, 0.0, rising=False)
    if t_pd is None:
        raise SystemExit("wake.dat: PD never falls")
    errors, t_wake = read_wake(d, t_pd, half)
    print(f"errors = {errors}")
    if t_wake is None:
        print("note: no word was read correctly after wake-up; t_wake_ns is not printed")
        return 1
    print(f"t_wake_ns = {t_wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
