"""scripts/yield.py: its refusals, which need no simulation."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
YIELD = ROOT / "scripts" / "yield.py"


def run(*args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(YIELD), *args], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def test_unknown_corner_stops_with_a_message():
    r = run("--corner", "nokit", "--record", str(ROOT / "tests" / "cases" /
                                                 "highsigma_yield" / "never.csv"))
    assert r.returncode == 2
    assert "unknown corner 'nokit'" in r.stderr and "slow" in r.stderr
    assert "pfail" not in r.stdout
    assert not (ROOT / "tests" / "cases" / "highsigma_yield" / "never.csv").exists()


def test_supply_out_of_range_stops():
    r = run("--corner", "slow", "--vdd", "12")
    assert r.returncode == 2 and "outside" in r.stderr
