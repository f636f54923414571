#!/usr/bin/env python3
"""Appends one summary row of a multi-sample sa_offset run to a record in runs/.

    python3 scripts/sa_offset_record.py RUN_FOLDER CORNER TIME_FILE RECORD.csv

RUN_FOLDER is the bench's folder that `signoff sim ... sa_offset --samples N --out OUT` left
(OUT/spec/sa_offset), one CORNER_sample_K folder a sample, whose run.log holds the deck's
`offset_mv = number`. TIME_FILE holds "wall user sys" seconds (/usr/bin/time -f "%e %U %S").
The row: date, commit (short hash of HEAD, "-dirty" when the sense amplifier's netlist, its
layout script, the bench or the configuration differ from it), corner, samples, the sense
amplifier's netlist as the runs simulated it (extracted or schematic, from cells.spice), the
mean and sigma (n - 1) of the offset, the 95% upper confidence limit of sigma,
sigma * sqrt((n - 1) / chi2.ppf(0.05, n - 1)), and wall and CPU minutes.
A sample without a figure (its deck printed an Error line: no clear decision, or an offset
outside the bracket) is an error and nothing is written: leaving out the samples that fell
outside the bracket would bias sigma low.
"""
import csv
import datetime
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from scipy.stats import chi2

FIGURE = re.compile(r"^\s*offset_mv\s*=\s*([-+0-9.eE]+)\s*$", re.M)
FIELDS = ["date", "commit", "corner", "samples", "sa_netlist", "mean_mv", "sigma_mv",
          "sigma_ucl95_mv", "wall_min", "cpu_min"]
WATCHED = ["netlist/sense_amp.sp", "layout/column.tcl", "bench/sa_offset.sp", "signoff/jarrow.toml"]


def offsets(folder: Path, corner: str) -> list:
    runs = sorted(folder.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"sa_offset_record: no sample of {corner} under {folder}")
    values, missing = [], []
    for run in runs:
        found = FIGURE.findall((run / "run.log").read_text(errors="replace")) if (run / "run.log").exists() else []
        (values.append(float(found[-1])) if found else missing.append(run.name))
    if missing:
        sys.exit(f"sa_offset_record: {len(missing)} of {len(runs)} samples printed no offset_mv "
                 f"(e.g. {missing[0]}); nothing written")
    return values


def sigma_ucl95(sigma: float, n: int) -> float:
    """One-sided 95% upper confidence limit of a normal population's sigma from n samples."""
    return sigma * math.sqrt((n - 1) / chi2.ppf(0.05, n - 1))


def netlist_kind(folder: Path, corner: str) -> str:
    cells = next(folder.glob(f"{corner}_sample_*/cells.spice"), None)
    text = cells.read_text(errors="replace") if cells else ""
    return "extracted" if "sense_amp, extracted by" in text else "schematic"


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", *WATCHED], capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + "-dirty" * bool(dirty)


def row(folder: Path, corner: str, times: Path) -> dict:
    values = offsets(folder, corner)
    n = len(values)
    if n < 2:
        sys.exit("sa_offset_record: sigma needs two samples or more")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    wall, user, system = (float(x) for x in times.read_text().split()[:3])
    return {"date": datetime.datetime.now().isoformat(timespec="seconds"), "commit": commit(),
            "corner": corner, "samples": n, "sa_netlist": netlist_kind(folder, corner),
            "mean_mv": f"{mean:.3f}", "sigma_mv": f"{sigma:.3f}",
            "sigma_ucl95_mv": f"{sigma_ucl95(sigma, n):.3f}",
            "wall_min": f"{wall / 60:.1f}", "cpu_min": f"{(user + system) / 60:.1f}"}


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    folder, corner, times, record = Path(argv[0]), argv[1], Path(argv[2]), Path(argv[3])
    out = row(folder, corner, times)
    new = not record.exists() or record.stat().st_size == 0
    with open(record, "a", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        if new:
            w.writeheader()
        w.writerow(out)
    print(", ".join(f"{k}={out[k]}" for k in FIELDS))


if __name__ == "__main__":
    main(sys.argv[1:])
