"""Tests of scripts/layout_rules.py: drawn cases that break and keep each rule, and the column.

Each case is a small GDS written here into tests/cases/layout_rules/run/ (not committed). The
last test runs the rules on the drawn column, building it with `make layout` when its GDS is
missing; it never skips.
"""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402

CASES = ROOT / "tests" / "cases" / "layout_rules" / "run"
COLUMN = ROOT / "build" / "layout" / "column.gds"


def write(name, shapes):
    """shapes: [((layer, datatype), (x1, y1, x2, y2) in um)] -> GDS path, top cell 'top'."""
    CASES.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, dt), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))
    path = CASES / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path):
    lines = []
    broken = layout_rules.check(str(path), "top", out=lines.append)
    figures = {}
    for line in lines:
        if " = " in line and not line.startswith(" "):
            key, value = line.split(" = ")
            figures[key] = float(value)
    return broken, figures, lines


ACT, PSD, NW = (1, 0), (14, 0), (31, 0)
M1, M2, TM2 = (8, 0), (10, 0), (134, 0)


# ---- LU.b: N+ outside an NWell within 20 um of a substrate tie ----
def lu_case(name, gap):
    """An N+ square of 1 um, and a tie (P+ under pSD) of 1 um beginning gap um to its right."""
    return write(name, [(ACT, (0, 0, 1, 1)),
                        (ACT, (1 + gap, 0, 2 + gap, 1)), (PSD, (0.9 + gap, -0.1, 2.1 + gap, 1.1))])


def test_lu_b_breaks_far_from_tie():
    broken, fig, lines = run(lu_case("lu_b_break", 24.0))
    assert broken == 1 and fig["lu_b_violations"] == 1
    assert fig["lu_b_worst_um"] == pytest.approx(25.0, abs=1e-3)   # the N+ square's far side
    assert any("LU.b" in line for line in lines)


def test_lu_b_keeps_near_tie():
    broken, fig, _ = run(lu_case("lu_b_keep", 14.0))
    assert broken == 0 and fig["lu_b_violations"] == 0
    assert fig["lu_b_worst_um"] == pytest.approx(15.0, abs=1e-3)


def test_lu_b_ignores_nplus_in_nwell_and_counts_a_missing_tie():
    path = write("lu_b_nwell", [(ACT, (0, 0, 1, 1)), (NW, (-1, -1, 2, 2))])
    broken, fig, _ = run(path)
    assert broken == 0 and fig["lu_b_nplus_shapes"] == 0
    broken, fig, _ = run(write("lu_b_no_tie", [(ACT, (0, 0, 1, 1))]))
    assert broken == 1


# ---- wide-metal space ----
def pair(name, layer, width, length, space, other=0.2):
    """A wide line and a narrow neighbour along it, space um apart over length um."""
    return write(name, [(layer, (0, 0, width, length)),
                        (layer, (width + space, 0, width + space + other, length))])


@pytest.mark.parametrize("name,layer,width,length,space,broken", [
    ("m1_e_break", M1, 0.5, 3.0, 0.20, 1),     # M1 wider than 0.3 over 3 um: 0.20 < 0.22
    ("m1_e_keep", M1, 0.5, 3.0, 0.22, 0),
    ("m1_e_narrow", M1, 0.3, 3.0, 0.20, 0),    # not wider than 0.3: only the plain 0.18 applies
    ("m1_e_short", M1, 0.5, 0.9, 0.20, 0),     # run not above 1 um
    ("m1_e_two_wide", M1, 0.5, 3.0, 0.20, 1),  # two wide lines side by side
    ("m2_e_break", M2, 0.4, 2.0, 0.22, 1),     # M2 wider than 0.39: 0.22 < 0.24
    ("m2_e_keep", M2, 0.4, 2.0, 0.24, 0),
    ("m1_f_break", M1, 11.0, 12.0, 0.50, 1),   # wider than 10 over a run above 10: 0.5 < 0.6
    ("m1_f_keep", M1, 11.0, 12.0, 0.60, 0),
    ("tm2_break", TM2, 6.0, 60.0, 4.0, 1),     # TopMetal2 wider than 5 over 60 um: 4 < 5
    ("tm2_keep", TM2, 6.0, 60.0, 5.0, 0),
])
def test_wide_space(name, layer, width, length, space, broken):
    other = 2.0 if layer == TM2 else 0.5 if "two_wide" in name else 0.2
    got, fig, lines = run(pair(name, layer, width, length, space, other=other))
    assert got == broken, "\n".join(lines)
    assert fig["wide_space_violations"] == broken


# ---- the drawn column ----
def test_drawn_column():
    if not COLUMN.exists():
        subprocess.run(["make", "layout"], cwd=ROOT, check=True)
    assert COLUMN.exists(), "make layout did not write build/layout/column.gds"
    broken, fig, lines = run_column()
    assert broken == 0, "\n".join(lines)
    assert fig["lu_b_nplus_shapes"] > 80          # 64 bitcell NMOS diffusions and the periphery
    assert fig["lu_b_ties"] >= 32                 # two substrate ties in every bitcell
    assert fig["lu_b_worst_um"] < 20.0
    assert fig["m1_e_wide_lines"] == 1            # the column has Metal1 wider than 0.3 um


def run_column():
    lines = []
    broken = layout_rules.check(str(COLUMN), "column", out=lines.append)
    figures = {}
    for line in lines:
        if " = " in line and not line.startswith(" "):
            key, value = line.split(" = ")
            figures[key] = float(value)
    return broken, figures, lines
