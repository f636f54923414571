#!/usr/bin/env python3
"""Per-bit read-failure probability of the schematic column by importance sampling.

    python3 scripts/yield.py --corner slow --vdd 1.08        (make yield VDD=1.08 CORNER=slow)

Run by signoff as the command bench `yield`, it takes the corner, supply, models and netlist
from SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST (with netlist/column.sp),
works in SIGNOFF_DIR and records there. Run by hand, it builds a nominal model header for the
named corner of signoff/jarrow.limits.toml and records in runs/yield.csv.

The read timing is the design's, taken in the same command: first the short read bench
(bench/read_short.sp, the whole macro doing one write and two reads, nominal models, this
corner and supply) gives WL 50% to SAE 50% at the far column (the shorter of its two reads)
and SAE 50% to WL 50% falling (the longer); the evaluator's SAE and WL sources are then placed
to hold both. The record names that source. --tlim replaces only the WL-to-SAE time (for a
relaxed check), and says so.

The limit state is the evaluator's: the sense amplifier's margin, or the accessed cell's
node difference after the read where the read flipped it (design review R19), with VVSS behind
one column's share of the footer (highsigma/column.py). The record counts the flipped reads
(`flips`) and VVSS's peak in the nominal read; its `note` column takes --note, or the
environment's YIELD_NOTE (make yield passes the environment), e.g. to say that the evaluator
run was not yet committed.

Prints `pfail = <number>`, `cv = <number>`, `sims = <number>`. Exit status: 0 converged;
3 not converged, or no failure seen (pfail is then a 95% upper bound: never a pass);
2 a bad corner or argument; 1 a garbled simulator result or too many aborted reads.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from highsigma import GarbledResult, estimate, readtiming  # noqa: E402
from highsigma.column import (ColumnEvaluator, SimulatorAbort, Timing,  # noqa: E402
                              build_header, netlists_from_env, nominal_header)

LIMITS = ROOT / "signoff" / "jarrow.limits.toml"
# The margin is read, unless given, when the nominal read has split SO and SOB by half the
# supply: there the margin is still graded. (Read at the StrongARM's whole resolve budget,
# 0.35 ns, it had saturated near the supply at slow, and the search found no direction toward
# failure.)


def corners() -> dict[str, dict]:
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f).get("corner", [])}


def git_commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "highsigma", "netlist",
                            "scripts/yield.py"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def fail(msg: str, code: int):
    print(f"yield: {msg}", file=sys.stderr)
    sys.exit(code)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "slow"))
    ap.add_argument("--vdd", type=float, default=None, help="V; default: the corner's")
    ap.add_argument("--tlim", type=float, default=None,
                    help="WL 50%% to SAE 50%%, ns (default: the design's, from the short read "
                         "bench at this corner, run first)")
    ap.add_argument("--resolve", type=float, default=None,
                    help="SAE 50%% to the margin read, ns (default: the nominal time to "
                         "split SO and SOB by VDD/2)")
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--max-sims", type=int, default=20000)
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--row", type=int, default=0)
    ap.add_argument("--stored", type=int, default=0, choices=(0, 1))
    ap.add_argument("--column", type=Path, default=None,
                    help="the drawn column's extracted netlist for the short read (make yield "
                         "gets one from signoff sim); without it the short read uses the "
                         "column's schematic, which has no wire")
    ap.add_argument("--record", default=None,
                    help="record file (.csv appends a row, .json writes one record)")
    ap.add_argument("--note", default=os.environ.get("YIELD_NOTE", ""),
                    help="a note for the record (default: the environment's YIELD_NOTE)")
    a = ap.parse_args(argv)

    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff:
        corner = os.environ.get("SIGNOFF_CORNER", a.corner)
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        header = nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        if a.vdd is not None:
            header += f".param vdd={vdd}\n"
        temp = os.environ.get("SIGNOFF_TEMP", "?")
        process = os.environ.get("SIGNOFF_PROCESS", "?")
        run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "yield" / corner))
        record = Path(a.record) if a.record else run_dir / "yield.json"
        seed_env = os.environ.get("SIGNOFF_SEED", "")
        seed = a.seed if a.seed is not None else (int(seed_env) if seed_env else 1)
    else:
        known = corners()
        if a.corner not in known:
            fail(f"unknown corner {a.corner!r}; the corners are "
                 f"{', '.join(known)} (signoff/jarrow.limits.toml)", 2)
        c = known[a.corner]
        corner, process, temp = a.corner, c["process"], c["temp"]
        vdd = a.vdd if a.vdd is not None else float(c["vdd"])
        header = build_header(process, temp, vdd, c.get("res", "typ"), c.get("cap", "typ"))
        run_dir = ROOT / "build" / "yield" / corner
        record = Path(a.record) if a.record else ROOT / "runs" / "yield.csv"
        seed = a.seed if a.seed is not None else 1
    if not 0.5 <= vdd <= 2.0:
        fail(f"supply {vdd} V is outside 0.5..2.0 V", 2)

    t0 = time.time()
    files, search_dir = netlists_from_env(ROOT)
    rec = {"date": datetime.datetime.now().isoformat(timespec="seconds"),
           "commit": git_commit(), "corner": corner, "process": process, "temp": temp,
           "vdd": vdd, "seed": seed, "tlim_ns": a.tlim, "resolve_ns": a.resolve,
           "row": a.row, "stored": a.stored, "workers": a.workers, "max_sims": a.max_sims,
           "note": a.note}
    try:
        # the design's read timing at this corner, in this command
        print(f"yield: the short read (bench/read_short.sp) at {corner}, {vdd} V for the "
              "design's timing", file=sys.stderr, flush=True)
        rt = readtiming.run(corner, run_dir / "read_short", vdd=vdd, column=a.column)
        rec.update({"design_wl_sae_ns": round(rt.t_wl_sae * 1e9, 4),
                    "wl_off_ns": round(rt.t_sae_wloff * 1e9, 4),
                    "design_split_mv": round(rt.figures["bl_split_mv"], 1),
                    "read_short_s": round(rt.wall_s, 1)})
        if a.tlim is None:
            a.tlim = round(rt.t_wl_sae * 1e9, 4)
            how = "the design's"
            rec["timing_source"] = "design: " + rt.source()
        else:
            how = "given by --tlim"
            rec["timing_source"] = (f"WL-SAE given by --tlim ({a.tlim} ns); WL fall from the "
                                    "design: " + rt.source())
        print(f"yield: timing from {rec['timing_source']}", file=sys.stderr, flush=True)
        ev = ColumnEvaluator(header, files, vdd, run_dir, search_dir=search_dir,
                             timing=Timing(t_resolve=None if a.resolve is None
                                           else a.resolve * 1e-9,
                                           t_lim=a.tlim * 1e-9, t_wl_off=rt.t_sae_wloff),
                             row=a.row, stored=a.stored, workers=a.workers)
        rec["tlim_ns"] = a.tlim
        ev.calibrate()
        a.resolve = round(ev.timing.t_resolve * 1e9, 4)
        rec["resolve_ns"] = a.resolve
        print(f"yield: {ev.dim} threshold variables; WL-SAE {a.tlim} ns ({how}); SAE to WL "
              f"fall {ev.wl_off_measured * 1e9:.4f} ns (the design's {rt.t_sae_wloff * 1e9:.4f}); "
              f"margin read {a.resolve} ns after SAE; nominal margin "
              f"{ev.nominal_margin:.4f} V at {corner}, {vdd} V (SA {ev.nominal_sa:.4f} V, cell "
              f"{ev.nominal_cell:.4f} V {ev.timing.t_settle * 1e9:.2f} ns after WL falls; VVSS "
              f"peak {ev.vvss_peak * 1e3:.1f} mV behind the footer's share)", file=sys.stderr,
              flush=True)

        def progress(h):
            if h["round"] == 0:
                for line in h["search"]:
                    print(f"yield: search: {line}", file=sys.stderr)
            else:
                print(f"yield: round {h['round']}: pf {h['pf']:.4g} cv {h['cv']:.3g} "
                      f"failures {h['n_fail']} ess {h['ess']:.1f} alpha {h['alpha']:.2f} "
                      f"hit {h['hit_rate']:.2f} rank {h['rank']} sims {h['sims']}",
                      file=sys.stderr, flush=True)

        r = estimate(ev, ev.dim, seed=seed, max_sims=a.max_sims, callback=progress)
    except (GarbledResult, SimulatorAbort) as exc:
        rec.update({"error": str(exc), "wall_s": round(time.time() - t0, 1)})
        write_record(record, rec)
        fail(f"{type(exc).__name__}: {exc}", 1)

    rec.update({"dim": ev.dim, "pfail": r.pf, "cv": r.cv, "sims": r.n_sims,
                "n_fail": r.n_fail, "ess": round(r.ess, 1), "converged": r.converged,
                "upper_bound": r.upper_bound, "tail_k": r.tail_k,
                "center_norm": round(r.center_norm, 4),
                "nominal_margin_v": ev.nominal_margin, "aborted": len(ev.aborts),
                "retried": ev.n_retried, "wall_s": round(time.time() - t0, 1),
                "flips": ev.n_flips, "vvss_peak_mv": round(ev.vvss_peak * 1e3, 1),
                "message": ("converged: " if r.converged else "not converged: ") + r.message})
    write_record(record, rec)
    if ev.aborts:
        (run_dir / "aborts.json").write_text(json.dumps(ev.aborts, indent=1))
    print(f"pfail = {r.pf:.6g}")
    print(f"cv = {r.cv:.6g}")
    print(f"sims = {r.n_sims}")
    print(f"yield: {r.summary()}", file=sys.stderr)
    if ev.aborts:
        print(f"yield: {len(ev.aborts)} reads aborted twice and were counted as failures "
              f"({run_dir / 'aborts.json'})", file=sys.stderr)
    if r.upper_bound:
        fail("no failing read was seen: pfail is only a 95% upper bound, not a pass", 3)
    if not r.converged:
        fail(f"not converged: {r.message}", 3)
    return 0


FIELDS = ["date", "commit", "corner", "process", "temp", "vdd", "seed", "tlim_ns",
          "wl_off_ns", "design_wl_sae_ns", "design_split_mv", "timing_source", "read_short_s",
          "resolve_ns", "row", "stored", "workers", "max_sims", "dim", "pfail", "cv", "sims",
          "n_fail", "ess", "converged", "upper_bound", "tail_k", "center_norm",
          "nominal_margin_v", "aborted", "retried", "wall_s", "message", "error", "flips",
          "vvss_peak_mv", "note"]


def write_record(path: Path, rec: dict):
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.suffix == ".json":           # strict JSON: inf and nan as strings
        clean = {k: (repr(v) if isinstance(v, float) and not math.isfinite(v) else v)
                 for k, v in rec.items()}
        path.write_text(json.dumps(clean, indent=1, allow_nan=False) + "\n")
        return
    rows = []
    if path.exists():
        with open(path, newline="") as f:
            r = csv.DictReader(f)
            if r.fieldnames != FIELDS:          # an older record: rewritten under today's
                rows = list(r)                  # columns, its own values kept
    if rows:
        unknown = sorted({k for row in rows for k in row} - set(FIELDS) - {None})
        if unknown:
            raise ValueError(f"{path}: columns {unknown} are not in today's record")
        with open(path, "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=FIELDS)
            w.writeheader()
            for row in rows:
                w.writerow({k: row.get(k) or "" for k in FIELDS})
    new = not path.exists()
    with open(path, "a", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        if new:
            w.writeheader()
        w.writerow({k: rec.get(k, "") for k in FIELDS})


if __name__ == "__main__":
    sys.exit(main())
