#!/usr/bin/env python3
"""Appends the figures of one `signoff sim` bench run (every mismatch sample) to a record in runs/.

    python3 scripts/record_sim.py BENCH CORNER SIM_FOLDER RECORD.csv [KEY=VALUE ...]

SIM_FOLDER is the run folder signoff sim left (build/signoff/jarrow.sim.BENCH/spec); each sample's
run.log holds the deck's printed figures as `name = number`, and post.log those of the bench's
post-processing script, if it has one. One row per sample, with the date,
the commit and the corner. A sample with no figures, or a folder with no samples, is an error:
nothing is written then.
KEY=VALUE pairs add columns with the same value on every row written (a run's label, wall time,
command); column=auto writes "extracted" when the run's cells.spice holds the column as Magic
extracted it, else "schematic". A record whose header lacks a new column is rewritten with it
(earlier rows left empty there); the record is locked while it is written.

    --stat NAME:STAT[,STAT...]   (repeatable) one summary row for the whole run in place of a row
per sample: samples (the number of samples) and NAME_STAT for each, STAT one of sum, min, max,
mean, sigma (the samples' standard deviation, n - 1). A sample that lacks NAME is an error.
"""
import csv
import datetime
import fcntl
import re
import statistics
import subprocess
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log: Path) -> dict:
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = LINE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def sample_number(run: Path):
    """Mismatch samples (CORNER_sample_N) in their order; other runs (CORNER_PARAM_VALUE) by name."""
    m = re.search(r"_sample_(\d+)$", run.name)
    return (int(m.group(1)) if m else 0, run.name)


def column_netlist(run: Path) -> str:
    cells = run / "cells.spice"
    text = cells.read_text(errors="replace") if cells.exists() else ""
    return "extracted" if "column, extracted by" in text else "schematic"


STATS = {"sum": sum, "min": min, "max": max, "mean": statistics.fmean,
         "sigma": statistics.stdev}


def summary(rows: list, fixed: dict, stats: list) -> dict:
    """One row for a multi-sample run: the fixed columns, samples, and NAME_STAT columns."""
    out = {**fixed, "samples": len(rows)}
    for spec in stats:
        name, _, which = spec.partition(":")
        for st in which.split(","):
            if st not in STATS:
                sys.exit(f"record_sim: unknown statistic {st!r} in --stat {spec}")
            vals = [r.get(name) for r in rows]
            if any(v is None for v in vals):
                sys.exit(f"record_sim: {name} is missing from a sample")
            if st == "sigma" and len(vals) < 2:
                sys.exit(f"record_sim: {name}_sigma needs two samples or more")
            out[f"{name}_{st}"] = f"{STATS[st](vals):.6g}"
    return out


def main(argv):
    stats = []
    while "--stat" in argv:
        i = argv.index("--stat")
        if i + 1 >= len(argv) or ":" not in argv[i + 1]:
            sys.exit(__doc__)
        stats.append(argv[i + 1])
        argv = argv[:i] + argv[i + 2:]
    if len(argv) < 4 or any("=" not in a for a in argv[4:]):
        sys.exit(__doc__)
    bench, corner, folder, record = argv[0], argv[1], Path(argv[2]), Path(argv[3])
    extras = dict(a.split("=", 1) for a in argv[4:])
    runs = sorted((folder / bench).glob(f"{corner}*"), key=sample_number)
    if not runs:
        sys.exit(f"record_sim: no run of {bench} at {corner} under {folder}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "netlist", "bench"], capture_output=True,
                      text=True).stdout.strip():
        commit += "-dirty"
    date = datetime.datetime.now().isoformat(timespec="seconds")
    rows = []
    for run in runs:
        figs = figures(run / "run.log")
        if (run / "post.log").exists():
            figs.update(figures(run / "post.log"))
        if not figs:
            sys.exit(f"record_sim: {run}/run.log and post.log have no figures")
        extra = {k: (column_netlist(run) if (k, v) == ("column", "auto") else v)
                 for k, v in extras.items()}
        rows.append({"date": date, "commit": commit, "bench": bench, "corner": corner,
                     "run": run.name, **extra, **figs})
    fixed = ["date", "commit", "bench", "corner", "run", *extras]
    names = sorted({k for r in rows for k in r} - set(fixed))
    per_sample = rows
    if stats:
        first = rows[0]
        rows = [summary(rows, {**{k: first[k] for k in fixed},
                               "run": f"{runs[0].name} .. {runs[-1].name}"}, stats)]
        fixed = fixed + ["samples"]
        names = sorted(set(rows[0]) - set(fixed))
    fields = fixed + names
    record.touch()
    with open(record, "r+", newline="") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        old = list(csv.DictReader(f))
        f.seek(0)
        header = next(csv.reader(f), None)
        if header:
            missing = [k for k in fields if k not in header]
            fields = header + missing
        w = csv.DictWriter(f, fieldnames=fields)
        if not header or missing:  # a new record, or new columns: write it whole
            f.seek(0)
            f.truncate()
            w.writeheader()
            w.writerows(old)
        else:
            f.seek(0, 2)
        w.writerows(rows)
    if stats:
        print(", ".join(f"{k}={rows[0][k]}" for k in ["samples", *names]))
        return
    for n in names:
        vals = [r[n] for r in per_sample if n in r]
        print(f"{n}: {min(vals):.6g} .. {max(vals):.6g} over {len(vals)} runs")


if __name__ == "__main__":
    main(sys.argv[1:])
