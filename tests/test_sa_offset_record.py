"""The 200-sample offset record (scripts/sa_offset_record.py): its statistics and its refusal of
a run with a voided sample. Runs no simulation: each case writes sample folders with a run.log
as the sa_offset deck prints it into tests/cases/sa_offset_record/CASE/, removed when the case
passes (nothing to commit)."""

import csv
import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from scipy.stats import chi2

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sa_offset_record.py"
CASES = ROOT / "tests" / "cases" / "sa_offset_record"
sys.path.insert(0, str(ROOT / "scripts"))
import sa_offset_record as R  # noqa: E402


def write_case(name, values, corner="fast", extracted=True):
    base = CASES / name
    shutil.rmtree(base, ignore_errors=True)
    folder = base / "spec" / "sa_offset"
    for k, v in enumerate(values, 1):
        run = folder / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        text = "vinp = 1.3\nvinn = 1.3\n" + (f"offset_mv = {v:.6e}\n" if v is not None
                                              else "Error: SO falls at dv = +60 mV: the offset is outside the bracket\n")
        (run / "run.log").write_text(text)
        (run / "cells.spice").write_text("* sense_amp, extracted by Magic\n" if extracted else "* sense_amp\n")
    (base / "time").write_text("600.0 1150.5 9.5\n")
    return base


def done_with(base):
    shutil.rmtree(base, ignore_errors=True)
    if CASES.exists() and not any(CASES.iterdir()):
        CASES.rmdir()


def test_ucl_factor_matches_the_chi_square_table():
    # 50 samples: sqrt(49 / 33.930) = 1.2017; 200 samples: sqrt(199 / 167.361) = 1.0904
    assert math.isclose(R.sigma_ucl95(1.0, 50), 1.2017, abs_tol=1e-4)
    assert math.isclose(R.sigma_ucl95(1.0, 200), 1.0904, abs_tol=1e-4)


def test_row_statistics_and_append():
    values = [((k * 37) % 23 - 11) * 1.1 + 4.0 for k in range(200)]
    base = write_case("ok", values)
    record = base / "record.csv"
    for _ in range(2):
        done = subprocess.run([sys.executable, str(SCRIPT), str(base / "spec" / "sa_offset"), "fast",
                               str(base / "time"), str(record)], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 0, done.stderr
    rows = list(csv.DictReader(record.open()))
    assert len(rows) == 2 and list(rows[0]) == R.FIELDS
    r = rows[1]
    sigma = statistics.stdev(values)
    assert r["corner"] == "fast" and r["samples"] == "200" and r["sa_netlist"] == "extracted"
    assert math.isclose(float(r["mean_mv"]), statistics.fmean(values), abs_tol=1e-3)
    assert math.isclose(float(r["sigma_mv"]), sigma, abs_tol=1e-3)
    assert math.isclose(float(r["sigma_ucl95_mv"]), sigma * math.sqrt(199 / chi2.ppf(0.05, 199)), abs_tol=1e-3)
    assert r["wall_min"] == "10.0" and r["cpu_min"] == "19.3"
    done_with(base)


def test_voided_sample_writes_nothing():
    base = write_case("voided", [1.0, -2.0, None, 3.0])
    record = base / "record.csv"
    done = subprocess.run([sys.executable, str(SCRIPT), str(base / "spec" / "sa_offset"), "fast",
                           str(base / "time"), str(record)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "1 of 4 samples" in done.stderr
    assert not record.exists()
    done_with(base)
