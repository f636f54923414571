#!/usr/bin/env python3
"""Appends the figures of one `signoff sim` bench run (every mismatch sample) to a record in runs/.

    python3 scripts/record_sim.py BENCH CORNER SIM_FOLDER RECORD.csv

SIM_FOLDER is the run folder signoff sim left (build/signoff/jarrow.sim.BENCH/spec); each sample's
run.log holds the deck's printed figures as `name = number`. One row per sample, with the date,
the commit and the corner. A sample with no figures, or a folder with no samples, is an error:
nothing is written then.
"""
import csv
import datetime
import re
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


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    bench, corner, folder, record = argv[0], argv[1], Path(argv[2]), Path(argv[3])
    runs = sorted((folder / bench).glob(f"{corner}*"),
                  key=lambda p: int(p.name.rsplit("_", 1)[-1]) if p.name[-1].isdigit() else 0)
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
        if not figs:
            sys.exit(f"record_sim: {run}/run.log has no figures")
        rows.append({"date": date, "commit": commit, "bench": bench, "corner": corner,
                     "run": run.name, **figs})
    names = sorted({k for r in rows for k in r} - {"date", "commit", "bench", "corner", "run"})
    fields = ["date", "commit", "bench", "corner", "run", *names]
    new = not record.exists()
    with open(record, "a", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields)
        if new:
            w.writeheader()
        w.writerows(rows)
    for n in names:
        vals = [r[n] for r in rows if n in r]
        print(f"{n}: {min(vals):.6g} .. {max(vals):.6g} over {len(vals)} runs")


if __name__ == "__main__":
    main(sys.argv[1:])
