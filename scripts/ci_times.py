#!/usr/bin/env python3
"""CI's cost, read off the run folders that signoff leaves (design review R27).

Every simulation or command that signoff starts writes NAME.log.cmd as it starts and NAME.log
until it ends, so each run's wall time is the second file's time less the first's. Each run is
one ngspice thread (or one command), so on a machine with a core free for each run its wall time
is its core time; with more runs than cores it counts the waiting too. The figures are summed by
bench (spec/BENCH/...) and by any other folder signoff used (faults, cells, drc, lvs, ...).

The reference run (bench/ref.sp, `make ci-ref`, run alone before sign-off) gives the unit: CI's
CPU time divided by the reference run's time is CI's cost in reference runs, a figure that
machines of different speed share (the same figures took 47.7 and 97.8 minutes on two machines of
the project's kind).

    python3 scripts/ci_times.py [--ref build/ci/ref] [--times FILE] build/signoff/NAME ...

Prints one line a bench or folder: runs, core-minutes, the longest run in minutes; then the
reference run's seconds and, with --times (a file holding bash's `times` output), CI's CPU time
as a ratio to it. A folder with no
runs prints a line that says so; a missing reference prints that no ratio can be given.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder: Path):
    """(group, seconds) for each run folder under folder (a simulation with its post-processing,
    or a command): group is spec/BENCH's BENCH, or the first folder below the configuration's for
    anything else."""
    by_dir = defaultdict(float)
    for cmd in sorted(folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if log.exists():
            by_dir[cmd.parent] += max(0.0, log.stat().st_mtime - cmd.stat().st_mtime)
    out = []
    for d, sec in sorted(by_dir.items()):
        rel = d.relative_to(folder).parts
        group = rel[1] if len(rel) > 1 and rel[0] == "spec" else (rel[0] if rel else folder.name)
        out.append((group, sec))
    return out


def ref_seconds(ref: Path):
    """The reference run's ngspice time (its run.log less its run.log.cmd), or None."""
    got = runs(ref)
    sims = [s for g, s in got if g == "ref"]
    return sims[0] if sims else None


def report(folders, ref=None, cpu_seconds=None):
    lines = []
    total = 0.0
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            lines.append(f"{folder}: no such folder (this configuration did not run)")
            continue
        by = defaultdict(list)
        for group, sec in runs(folder):
            by[group].append(sec)
        if not by:
            lines.append(f"{folder}: no finished run found")
        for group in sorted(by, key=lambda g: -sum(by[g])):
            secs = by[group]
            total += sum(secs)
            lines.append(f"{folder.name} {group}: {len(secs)} runs, {sum(secs) / 60:.1f} core-minutes, "
                         f"longest {max(secs) / 60:.1f} min")
    lines.append(f"all runs: {total / 60:.1f} core-minutes (run-folder times)")
    rs = ref_seconds(Path(ref)) if ref else None
    if rs is None:
        lines.append("reference run: not found, so no ratio is given")
    else:
        lines.append(f"reference run (bench/ref.sp at typ, alone): {rs:.1f} s")
        lines.append(f"run-folder core time as a ratio to it: {total / rs:.0f}")
        if cpu_seconds is not None:
            lines.append(f"CI's CPU time {cpu_seconds / 60:.1f} core-minutes, as a ratio to it: "
                         f"{cpu_seconds / rs:.0f}")
    return lines


def times_seconds(text: str) -> float:
    """The children's user and system time from bash's `times` (its second line)."""
    rows = [r.split() for r in text.strip().splitlines()]
    if len(rows) < 2 or len(rows[1]) != 2:
        raise ValueError(f"unreadable output of times: {text!r}")
    total = 0.0
    for field in rows[1]:
        m, s = field.rstrip("s").split("m")
        total += 60 * float(m) + float(s)
    return total


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--ref", default="build/ci/ref")
    ap.add_argument("--times", help="a file holding the output of bash's times")
    a = ap.parse_args(argv)
    cpu = times_seconds(Path(a.times).read_text()) if a.times else None
    print("\n".join(report(a.folders, a.ref, cpu)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
