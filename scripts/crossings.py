#!/usr/bin/env python3
"""The crossings table: each block's shortest bench, once, at the crossings that the
specification's ranges allow and the five locked corners leave out; writes runs/crossings.csv.

    python3 scripts/crossings.py                      the whole table (make crossings)
    python3 scripts/crossings.py --only ss_cold:wake --only ff_cold
        some jobs (CROSSING, CROSSING:BENCH or :BENCH); their lines replace the same
        crossing's and bench's lines in runs/crossings.csv, the others stay

The crossings are the [[corner]] entries of scripts/crossings.toml, a configuration outside
signoff/ that includes signoff/jarrow.toml (and so the locked limits) unchanged and adds them.
Each job is one `signoff sim scripts/crossings.toml BENCH --corner CROSSING -j 1` (ngspice on one
thread, signoff's fixed seeds) in its own folder build/crossings/wN/CROSSING.BENCH under its
worker's folder wN; two workers at most. Benches (each block's shortest):
  read_short  the read path: the whole macro, one write and two reads (bench/read_short.sp, as
              signoff/jarrow.toml lists it)
  retention   the retention current and rails, nominal
  hold_snm    the hold SNM in retention, nominal (no mismatch)
  sa_offset   the sense amplifier's offset, SA_SAMPLES mismatch samples (sigma: sample standard
              deviation, as signoff prints it)
  wake        wake-up time and retained bits, at WAKE_AT only (5 to 9 minutes a run)
Figures are read from each run's log as the deck and its post-processing printed them. A spec row
of the locked limits applies at a crossing if it names no corners, or names every locked corner
(rows judged at every corner with mismatch samples: here with fewer samples, or nominal, as the
samples column says); a row restricted to some corners (read_current at typ, retention_current
at fast) is shown with its limit as information, not judged. A run that fails, or prints no
figure that a row needs, is a failed line, never a pass.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import fcntl
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("scripts/crossings.toml")
LIMITS = Path("signoff/jarrow.limits.toml")
BUILD = Path("build/crossings")
RECORD = Path("runs/crossings.csv")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
SA_SAMPLES = 20
WAKE_AT = ("ss_cold", "ff_lowv_hot")
# the retention and wake benches with 1e13 ohm shunts (scripts/crossings.toml), where the
# benches as committed find no operating point; they run there as well
SHUNT13_AT = ("ss_cold",)
# jobs that the table does not run, with the reason: each is a failed line, never a pass
NOT_RUN = {
    ("ss_cold", "retention"): (
        "not run here: in a trial run before this table (signoff sim, same commit's bench) "
        "the operating point was not found: dynamic and true gmin stepping and source stepping "
        "failed, and ngspice's transient operating point ran 18 min (1083 s of one core) "
        "without an answer until stopped by hand; the 1e13 ohm shunt variant is the next line"),
}
SHUNT13_NOTE = ("the committed bench with 1e13 ohm shunts for its 1e15 ohm ones, where the "
                "committed bench found no operating point (its own line)")
# the wake bench with 1e13 ohm shunts, with one solver setting changed more, where it stopped
# on a too-small step at node VDDL at ss_cold (design notes, notes 60 and 68): abstol 1e-9 (the
# current test of Newton's iterations at 1 nA, not 1 pA) and the sparse solver in place of KLU
# each ran the whole-macro bench past such a stop once (note 67)
SOLVER_VARIANTS = {
    "wake_rshunt13_abstol": ("abstol 1e-9 beside the 1e13 ohm shunts", ".options abstol=1e-9"),
    "wake_rshunt13_sparse": ("the sparse solver in place of KLU, beside the 1e13 ohm shunts",
                             None),
}
# longest first, so that the two workers end together
BENCHES = ("wake", "wake_rshunt13", "wake_rshunt13_abstol", "wake_rshunt13_sparse",
           "read_short", "retention", "retention_rshunt13", "sa_offset", "hold_snm")
# the figures kept in the table, per bench, in this order
KEEP = {
    "read_short": ["errors", "t_access_ns", "bl_split_mv", "i_read_ua", "t_wl_sae_ns",
                   "t_sae_wloff_ns"],
    "retention": ["i_ret_na", "i_array_na", "i_keeper_na", "i_header_na", "i_clamp_na",
                  "vvss_mv", "vddl_mv", "bl_mv", "shunt_pct"],
    "hold_snm": ["snm_mv", "vvss_mv", "bl_mv"],
    "sa_offset": ["offset_mv"],
    "wake": ["errors", "t_wake_ns", "rst_ns", "vvss_pd_mv", "vddl_pd_mv"],
}
# the figures without which a bench's line fails
MAIN = {"read_short": ["errors", "t_access_ns", "bl_split_mv", "i_read_ua"],
        "retention": ["i_ret_na"], "hold_snm": ["snm_mv"], "sa_offset": ["offset_mv"],
        "wake": ["errors", "t_wake_ns"]}
# a bench whose figures a spec row names under another bench's name
ALIAS = {"read_short": "macro", "retention_rshunt13": "retention", "wake_rshunt13": "wake"}
KEEP["retention_rshunt13"], KEEP["wake_rshunt13"] = KEEP["retention"], KEEP["wake"]
MAIN["retention_rshunt13"], MAIN["wake_rshunt13"] = MAIN["retention"], MAIN["wake"]
for _v in SOLVER_VARIANTS:
    ALIAS[_v], KEEP[_v], MAIN[_v] = "wake", KEEP["wake"], MAIN["wake"]
FIELDS = ["crossing", "process", "vdd", "temp_c", "res", "cap", "bench", "samples", "column",
          "figures", "rows", "verdict", "wall_s", "run", "note"]
_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
_BAD = re.compile(r"(^\s*error\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|timestep too small|"
                  r"no simulations run|stepping failed)", re.IGNORECASE)


@dataclass
class Job:
    crossing: str
    bench: str
    samples: int
    wall_s: float = 0.0
    rc: int | None = None
    folder: Path | None = None
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def crossings() -> dict[str, dict]:
    with open(ROOT / CONFIG, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def limits() -> tuple[list[str], list[dict]]:
    with open(ROOT / LIMITS, "rb") as f:
        lim = tomllib.load(f)
    return [c["name"] for c in lim["corner"]], lim["spec"]


def shunt13_decks() -> None:
    """bench/retention.sp and bench/wake.sp with .options rshunt=1e13 for 1e15."""
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    for bench in ("retention", "wake"):
        text = (ROOT / f"bench/{bench}.sp").read_text()
        new, n = re.subn(r"^\.options rshunt=1e15$", ".options rshunt=1e13", text,
                         flags=re.MULTILINE)
        if n != 1:
            raise SystemExit(f"crossings: bench/{bench}.sp has {n} lines "
                             "'.options rshunt=1e15', not one")
        lines = new.splitlines()
        lines.insert(1, f"* GENERATED by scripts/crossings.py from bench/{bench}.sp: 1e13 ohm "
                        "shunts for 1e15. Not committed.")
        (ROOT / BUILD / f"{bench}_rshunt13.sp").write_text("\n".join(lines) + "\n")
        if bench == "wake":
            solver_decks(lines)


def solver_decks(lines: list[str]) -> None:
    """The wake bench with 1e13 ohm shunts, with one solver setting changed more: its
    SOLVER_VARIANTS, written beside wake_rshunt13.sp."""
    for name, (what, option) in SOLVER_VARIANTS.items():
        if option is not None:
            out = []
            for s in lines:
                out.append(s)
                if s == ".options rshunt=1e13":
                    out.append(option)
        else:
            # the deck's KLU line loses "klu" and keeps its integration method
            out = [".options " + s[len(".options klu"):].strip() if s.startswith(".options klu ")
                   else s for s in lines if s != ".options klu"]
        if len(out) != len(lines) + (1 if option is not None else 0) or out == lines:
            raise SystemExit(f"crossings: {name}: the wake deck's .options lines are not as "
                             "expected")
        out[1] = f"* GENERATED by scripts/crossings.py from bench/wake.sp: {what}. Not committed."
        (ROOT / BUILD / f"{name}.sp").write_text("\n".join(out) + "\n")


def read_figures(folder: Path) -> tuple[dict[str, float], list[str]]:
    figs, bad = {}, []
    for name in ("run.log", "post.log"):
        p = folder / name
        if not p.exists():
            continue
        for line in p.read_text(errors="replace").splitlines():
            m = _FIG.match(line)
            if m:
                figs[m.group(1).lower()] = float(m.group(2))
            elif (_BAD.search(line) or line.startswith("note:")) and len(bad) < 3:
                bad.append(f"{name}: {line.strip()[:160]}")
    return figs, bad


def collect(job: Job) -> None:
    spec = job.folder / "spec" / job.bench
    if job.samples == 0:
        runs = [spec / job.crossing]
    else:
        runs = [spec / f"{job.crossing}_sample_{k}" for k in range(1, job.samples + 1)]
    per_run = []
    for r in runs:
        if not r.is_dir():
            job.notes.append(f"no run folder {r.relative_to(ROOT)}")
            continue
        figs, bad = read_figures(r)
        job.notes.extend(f"{r.name}: {b}" for b in bad)
        per_run.append(figs)
    if job.samples == 0:
        figs = per_run[0] if per_run else {}
        if job.bench == "read_short" and figs:
            for k, fn in (("t_wl_sae_ns", min), ("t_sae_wloff_ns", max)):
                v = [figs[f"{k}_{r}"] for r in (6, 7) if f"{k}_{r}" in figs]
                if len(v) == 2:
                    figs[k] = fn(v)
        job.figures = {k: figs[k] for k in KEEP[job.bench] if k in figs}
        return
    # mismatch samples: the offset's statistics over the samples that printed one
    vals = np.array([f["offset_mv"] for f in per_run if "offset_mv" in f])
    if len(vals) < job.samples:
        job.notes.append(f"{job.samples - len(vals)} of {job.samples} samples printed no "
                         "offset_mv")
    if len(vals) >= 2:
        job.figures = {"offset_mv": float(np.std(vals, ddof=1)),
                       "offset_mean_mv": float(np.mean(vals)),
                       "offset_worst_mv": float(np.max(np.abs(vals))),
                       "samples_ok": float(len(vals))}


def judge(job: Job, locked: list[str], specs: list[dict]) -> tuple[list[str], str]:
    """The rows that name this bench's figures: text per row, and the line's verdict."""
    bench = ALIAS.get(job.bench, job.bench)
    out, verdict = [], "info"
    # signoff sim's exit code alone does not fail a line (it may flag a row it judges itself);
    # a line fails when its run did not print one of the bench's main figures
    failed = any(k not in job.figures for k in MAIN[job.bench])
    for s in specs:
        b, _, fig = s["figure"].partition(".")
        if b != bench or s.get("stretch"):
            continue
        corners = s.get("corners")
        if corners and set(corners) != set(locked):
            applies = False
        else:
            applies = True
        if corners and not applies and s["name"] == "function_typ":
            continue                      # function, at every corner, says the same
        bound = (f"<= {s['max']:g}" if "max" in s else "") + \
                (f">= {s['min']:g}" if "min" in s else "")
        val = job.figures.get(fig)
        if val is None:
            txt = f"{s['name']} {bound} {s.get('unit', '')}: no figure"
            if applies:
                verdict = "failed"
        else:
            ok = ("max" not in s or val <= s["max"]) and ("min" not in s or val >= s["min"])
            if fig == "offset_mv":
                val_txt = f"sigma {val:.4g} of {int(job.figures['samples_ok'])} samples " \
                          f"(row: {s.get('samples', 0)})"
            elif s.get("samples") and job.samples == 0:
                val_txt = f"{val:.4g} nominal (row: worst of {s['samples']} samples)"
            else:
                val_txt = f"{val:.4g}"
            if applies:
                word = "met" if ok else "MISSED"
                if not ok and verdict != "failed":
                    verdict = "MISSED"
                elif ok and verdict == "info":
                    verdict = "met"
            else:
                word = f"info, row at {'/'.join(corners)} only" + ("" if ok else ", over")
            txt = f"{s['name']} {bound} {s.get('unit', '')}: {val_txt}, {word}"
        out.append(" ".join(txt.split()))
    if failed:
        verdict = "failed"
    return out, verdict


def column_of(job: Job) -> str:
    runs = sorted((job.folder / "spec" / job.bench).glob(f"{job.crossing}*/cells.spice")) \
        if job.folder else []
    if not runs:
        return "none: not run"
    text = runs[0].read_text(errors="replace")
    if ".subckt column " not in text:
        return "none (schematics of the blocks it holds)"
    if "extracted by Magic" in text:
        return "extracted column, other blocks schematic"
    return "schematic column"


def run_job(job: Job, worker: int) -> None:
    wdir = ROOT / BUILD / f"w{worker}"
    wdir.mkdir(parents=True, exist_ok=True)
    job.folder = wdir / f"{job.crossing}.{job.bench}"
    if (job.crossing, job.bench) in NOT_RUN:
        job.notes.append(NOT_RUN[(job.crossing, job.bench)])
        return
    if job.folder.exists():
        shutil.rmtree(job.folder)
    cmd = [SIGNOFF, "sim", str(CONFIG), job.bench, "--corner", job.crossing, "-j", "1",
           "--samples", str(job.samples), "--out", str(job.folder.relative_to(ROOT))]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(wdir / f"{job.crossing}.{job.bench}.log", "w") as log:
        log.write(" ".join(cmd) + "\n")
        log.flush()
        job.rc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    job.wall_s = time.time() - t0
    if job.rc != 0:
        tail = (wdir / f"{job.crossing}.{job.bench}.log").read_text(errors="replace")
        job.notes.append(f"signoff sim exit {job.rc}: " + " ".join(tail.split())[-300:])
    collect(job)


def line(job: Job, cross: dict, locked, specs, stamp: str) -> dict:
    rows, verdict = judge(job, locked, specs)
    return {
        "crossing": job.crossing, "process": cross["process"], "vdd": cross["vdd"],
        "temp_c": cross["temp"], "res": cross.get("res", "typ"), "cap": cross.get("cap", "typ"),
        "bench": job.bench,
        "samples": f"{job.samples} mismatch" if job.samples else "nominal",
        "column": column_of(job),
        "figures": " ".join(f"{k}={v:.5g}" for k, v in job.figures.items()),
        "rows": "; ".join(rows), "verdict": verdict, "wall_s": f"{job.wall_s:.0f}",
        "run": f"{stamp}, " + (str(job.folder.relative_to(ROOT))
                               if job.folder and job.folder.exists() else "not run"),
        "note": " | ".join(([SHUNT13_NOTE] if job.bench.endswith("_rshunt13") else [])
                           + ([f"the committed bench with {SOLVER_VARIANTS[job.bench][0]}"]
                              if job.bench in SOLVER_VARIANTS else [])
                           + job.notes)[:600],
    }


def plan(only: list[str], names: list[str]) -> list[Job]:
    jobs = []
    for bench in BENCHES:
        for c in names:
            if bench == "wake" and c not in WAKE_AT:
                continue
            if "_rshunt13" in bench and c not in SHUNT13_AT:
                continue
            if only and not any(sel_match(s, c, bench) for s in only):
                continue
            jobs.append(Job(c, bench, SA_SAMPLES if bench == "sa_offset" else 0))
    return jobs


def sel_match(sel: str, crossing: str, bench: str) -> bool:
    c, _, b = sel.partition(":")
    return (not c or c == crossing) and (not b or b == bench)


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "netlist", "bench", "scripts"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def main(argv) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", action="append", default=[],
                    help="CROSSING, CROSSING:BENCH or :BENCH (repeatable)")
    ap.add_argument("--workers", type=int, default=2, choices=(1, 2))
    ap.add_argument("--first-worker", type=int, default=0,
                    help="number of the first worker's folder (wN), for a second command "
                         "run beside a first one with --workers 1")
    a = ap.parse_args(argv)
    cross = crossings()
    locked, specs = limits()
    jobs = plan(a.only, list(cross))
    if not jobs:
        raise SystemExit(f"crossings: nothing matches {a.only}")
    shunt13_decks()
    stamp = (f"make crossings {datetime.datetime.now().isoformat(timespec='minutes')}, "
             f"commit {commit()}")
    print(f"crossings: {len(jobs)} jobs on {a.workers} workers ({stamp})", flush=True)
    q: queue.Queue = queue.Queue()
    for j in jobs:
        q.put(j)
    lock = threading.Lock()

    def worker(n):
        while True:
            try:
                j = q.get_nowait()
            except queue.Empty:
                return
            run_job(j, n)
            with lock:
                figs = " ".join(f"{k}={v:.4g}" for k, v in j.figures.items())
                print(f"  {j.crossing} {j.bench}: {figs or 'no figures'} "
                      f"(exit {j.rc}, {j.wall_s:.0f} s)", flush=True)

    threads = [threading.Thread(target=worker, args=(a.first_worker + n,))
               for n in range(a.workers)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()

    new = {(j.crossing, j.bench): line(j, cross[j.crossing], locked, specs, stamp)
           for j in jobs}
    (ROOT / RECORD).parent.mkdir(exist_ok=True)
    # two commands side by side each merge their lines into the record under a lock
    with open(ROOT / BUILD / "record.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        old = []
        if (ROOT / RECORD).exists() and a.only:
            with open(ROOT / RECORD, newline="") as f:
                old = [r for r in csv.DictReader(f) if (r["crossing"], r["bench"]) not in new]
        order = {c: i for i, c in enumerate(cross)}
        rows = sorted(old + list(new.values()),
                      key=lambda r: (order.get(r["crossing"], 99), BENCHES.index(r["bench"])
                                     if r["bench"] in BENCHES else 99))
        with open(ROOT / RECORD, "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=FIELDS)
            w.writeheader()
            w.writerows(rows)
    bad = [r for r in new.values() if r["verdict"] in ("failed", "MISSED")]
    core_min = sum(j.wall_s for j in jobs) / 60
    print(f"crossings: {RECORD} written; {len(jobs)} jobs, {core_min:.1f} core-minutes; "
          f"{len(bad)} failed or missed", flush=True)
    for r in bad:
        print(f"  {r['verdict']}: {r['crossing']} {r['bench']}: {r['rows']} {r['note'][:200]}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
