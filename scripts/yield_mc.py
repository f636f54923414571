#!/usr/bin/env python3
"""The estimator against plain Monte Carlo (make yield-mc; stretch row is_matches_mc).

    python3 scripts/yield_mc.py --corner slow --vdd 1.08 --column EXTRACTED.spice

At slow, 1.08 V, on the schematic column (the same evaluator as make yield), with the read
timing taken from the design at that corner as make yield takes it (the short read of the whole
macro in this command gives the WL fall after SAE), and the WL-to-SAE time relaxed until about
1e-2 of reads fail:

1. the relaxed limit: WL-to-SAE times at or below zero (SAE at or before the wordline's 50%
   point: the sense amplifier then resolves on the split that grows while it regenerates),
   bisected between --hi and --lo by plain Monte Carlo pilots of --pilot-n reads each (seed
   --seed + 1000 + k) until one's failing fraction lies in 3e-3 to 3e-2; a limit where the
   nominal read fails counts as too many failures; each pilot is recorded. (The first two
   attempts used importance-sampling pilots of 300 simulations: the centre search alone,
   2 (D + 1) = 234 fit samples and its line search, spent that budget, so every pilot ended
   with the useless upper bound 1 and no limit was found; design notes, note 64);
2. importance sampling at that limit (highsigma.estimate, seed --seed);
3. a plain Monte Carlo of --n reads (20,000) at that limit, seed --seed + 1, in chunks, every
   chunk's failures recorded as it ends, so a stopped run leaves its count;
4. the estimate against the Monte Carlo's 95% interval (Clopper-Pearson).

Records runs/yield_mc.json (one record: seeds, times, the pilots, the estimate, the Monte
Carlo's failures and interval, is_in_mc_interval); an earlier run's record is first appended
to runs/yield_mc_history.jsonl. Prints `is_in_mc_interval = 0|1`,
`pf_is = ...`, `pf_mc = ...`. Too long for CI (230 to 270 core-minutes in attempts 3 and 4; design review R16).
Exit status: 0 done (whatever the comparison says), 1 a garbled result or aborts, 2 bad input,
3 no relaxed limit found.
"""

from __future__ import annotations

import argparse
import datetime
import json
import sys
import time
from pathlib import Path

import numpy as np
from scipy.stats import beta

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import importlib.util  # noqa: E402

from highsigma import GarbledResult, estimate, readtiming  # noqa: E402
from highsigma.column import (ColumnEvaluator, SimulatorAbort, Timing,  # noqa: E402
                              build_header, netlists_from_env)

# make yield's helpers (scripts/yield.py; "yield" is a Python keyword, so loaded by path)
_spec = importlib.util.spec_from_file_location("jarrow_yield", ROOT / "scripts" / "yield.py")
_yield = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_yield)
corners, git_commit = _yield.corners, _yield.git_commit



def clopper_pearson(k: int, n: int, conf: float = 0.95) -> tuple[float, float]:
    a = 1.0 - conf
    lo = 0.0 if k == 0 else float(beta.ppf(a / 2, k, n - k + 1))
    hi = 1.0 if k == n else float(beta.ppf(1 - a / 2, k + 1, n - k))
    return lo, hi


def plain_mc(ev: ColumnEvaluator, n: int, seed: int, chunk: int, on_chunk=None) -> tuple[int, int]:
    """Failures (margin <= 0) among n reads with x ~ N(0, I), drawn chunk by chunk from one
    generator seeded with `seed`."""
    rng = np.random.Generator(np.random.PCG64(seed))
    fails = done = 0
    while done < n:
        m = min(chunk, n - done)
        x = rng.standard_normal((m, ev.dim))
        fails += int(np.sum(ev(x) <= 0.0))
        done += m
        if on_chunk:
            on_chunk(done, fails)
    return fails, done


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="slow")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--column", type=Path, default=None,
                    help="the drawn column's extraction, for the short read's timing")
    ap.add_argument("--n", type=int, default=20000)
    ap.add_argument("--pilot-n", type=int, default=400,
                    help="plain Monte Carlo reads a pilot (about 4 failures at 1e-2)")
    ap.add_argument("--hi", type=float, default=0.0,
                    help="ns: WL-to-SAE time with too few failures (SAE at WL's 50%% point)")
    ap.add_argument("--lo", type=float, default=-0.12,
                    help="ns: WL-to-SAE time with too many (SAE 0.12 ns before WL's 50%% "
                         "point, just above the nominal read's own edge near -0.128 ns)")
    ap.add_argument("--chunk", type=int, default=1000)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--max-is-sims", type=int, default=5000)
    ap.add_argument("--cv-target", type=float, default=0.10,
                    help="the estimator's stop (its default 0.1 gives a 95%% band of about "
                         "+-20%%, as wide as the Monte Carlo's; attempt 4 used 0.03)")
    ap.add_argument("--record", type=Path, default=ROOT / "runs" / "yield_mc.json")
    a = ap.parse_args(argv)

    known = corners()
    if a.corner not in known:
        print(f"yield_mc: unknown corner {a.corner!r}", file=sys.stderr)
        return 2
    c = known[a.corner]
    vdd = a.vdd if a.vdd is not None else float(c["vdd"])
    header = build_header(c["process"], c["temp"], vdd, c.get("res", "typ"), c.get("cap", "typ"))
    run_dir = ROOT / "build" / "yield_mc" / a.corner
    t0 = time.time()
    rec = {"date": datetime.datetime.now().isoformat(timespec="seconds"),
           "commit": git_commit(), "corner": a.corner, "vdd": vdd, "n_mc": a.n,
           "seed_is": a.seed, "seed_mc": a.seed + 1, "pilot_n": a.pilot_n,
           "cv_target": a.cv_target, "max_is_sims": a.max_is_sims,
           "workers": a.workers, "column": "schematic (netlist/column.sp), as make yield"}

    history = a.record.with_name(a.record.stem + "_history.jsonl")
    if a.record.exists():                 # an earlier run's record is kept, failures too
        with open(history, "a") as f:
            f.write(json.dumps(json.loads(a.record.read_text())) + "\n")

    def save():
        rec["wall_s"] = round(time.time() - t0, 1)
        a.record.parent.mkdir(parents=True, exist_ok=True)
        a.record.write_text(json.dumps(rec, indent=1) + "\n")

    try:
        rt = readtiming.run(a.corner, run_dir / "read_short", vdd=vdd, column=a.column)
        rec["design_wl_sae_ns"] = round(rt.t_wl_sae * 1e9, 4)
        rec["timing_source"] = ("WL-SAE relaxed from the design's by the pilots below; WL fall "
                                "from the design: " + rt.source())
        files, search_dir = netlists_from_env(ROOT)

        def evaluator(tlim_ns: float, sub: str) -> ColumnEvaluator:
            ev = ColumnEvaluator(header, files, vdd, run_dir / sub, search_dir=search_dir,
                                 timing=Timing(t_lim=tlim_ns * 1e-9, t_wl_off=rt.t_sae_wloff),
                                 workers=a.workers)
            ev.calibrate()
            return ev

        # 1. the relaxed limit, by bisection between --hi (WL-to-SAE, ns, too few failures)
        # and --lo (too many): plain Monte Carlo pilots of --pilot-n reads each until one's
        # failing fraction lies in [3e-3, 3e-2]
        rec["pilots"] = []
        hi, lo = a.hi, a.lo
        for k in range(10):
            tlim = round((hi + lo) / 2, 5)
            try:
                ev = evaluator(tlim, f"pilot{k}")
            except GarbledResult as exc:          # the nominal read fails at this limit
                rec["pilots"].append({"tlim_ns": tlim, "nominal": f"fails: {exc}"})
                print(f"yield_mc: pilot {k}: WL-SAE {tlim:.5f} ns, the nominal read fails",
                      file=sys.stderr, flush=True)
                save()
                lo = tlim
                continue
            pf_fails, pn = plain_mc(ev, a.pilot_n, a.seed + 1000 + k, a.pilot_n)
            frac = pf_fails / pn
            rec["pilots"].append({"tlim_ns": tlim, "kind": "plain Monte Carlo",
                                  "failures": pf_fails, "reads": pn, "fraction": frac,
                                  "ci95": list(clopper_pearson(pf_fails, pn)),
                                  "seed": a.seed + 1000 + k,
                                  "resolve_ns": round(ev.timing.t_resolve * 1e9, 4),
                                  "nominal_margin_v": ev.nominal_margin})
            print(f"yield_mc: pilot {k}: WL-SAE {tlim:.5f} ns, {pf_fails} of {pn} reads "
                  f"failed", file=sys.stderr, flush=True)
            save()
            if frac < 3e-3:
                hi = tlim
            elif frac > 3e-2:
                lo = tlim
            else:
                break
        else:
            rec["error"] = "no WL-SAE time between the pilots' bounds estimated 3e-3 to 3e-2"
            save()
            print(f"yield_mc: {rec['error']}", file=sys.stderr)
            return 3
        rec["tlim_ns"] = tlim

        # 2. importance sampling at that limit
        ev = evaluator(tlim, "main")
        rec["resolve_ns"] = round(ev.timing.t_resolve * 1e9, 4)
        rec["dim"] = ev.dim
        t1 = time.time()
        rec["is_rounds"] = []

        def is_round(h):
            if h["round"] > 0:
                rec["is_rounds"].append({k: h[k] for k in ("round", "pf", "cv", "n_fail",
                                                              "sims")})
                save()

        r = estimate(ev, ev.dim, seed=a.seed, max_sims=a.max_is_sims, callback=is_round,
                     cv_target=a.cv_target)
        rec.update({"pf_is": r.pf, "cv_is": r.cv, "sims_is": r.n_sims, "fail_is": r.n_fail,
                    "converged_is": r.converged, "is_s": round(time.time() - t1, 1),
                    "is_message": r.message})
        save()
        print(f"yield_mc: importance sampling {r.summary()}", file=sys.stderr, flush=True)

        # 3. plain Monte Carlo
        t2 = time.time()

        def chunk_done(done, fails):
            rec.update({"mc_done": done, "mc_failures": fails,
                        "mc_s": round(time.time() - t2, 1)})
            save()
            print(f"yield_mc: Monte Carlo {done} reads, {fails} failed", file=sys.stderr,
                  flush=True)

        fails, n = plain_mc(ev, a.n, a.seed + 1, a.chunk, chunk_done)
        lo, hi = clopper_pearson(fails, n)
        inside = int(lo <= r.pf <= hi)
        rec.update({"pf_mc": fails / n, "mc_ci95": [lo, hi], "is_in_mc_interval": inside,
                    "aborted": len(ev.aborts), "retried": ev.n_retried})
        save()
    except (GarbledResult, SimulatorAbort) as exc:
        rec["error"] = f"{type(exc).__name__}: {exc}"
        save()
        print(f"yield_mc: {rec['error']}", file=sys.stderr)
        return 1
    print(f"pf_is = {r.pf:.6g}")
    print(f"pf_mc = {fails / n:.6g}")
    print(f"is_in_mc_interval = {inside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
