"""Quick checks of the sequencer: the committed netlist is a fresh generation, and the
Icarus bench passes on the RTL and on that netlist."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_netlist_is_fresh():
    r = subprocess.run([sys.executable, "scripts/gen_seq.py", "--check"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_icarus_rtl_and_netlist():
    r = subprocess.run(["sh", "tests/seq/run_icarus.sh"], cwd=ROOT, capture_output=True,
                       text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert out.count("PASS") == 3, out
    assert out.count("failures = 0") == 3, out
    assert out.count("reset_unknowns = 0") == 3, out
