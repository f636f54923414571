"""The design's read timing for make yield (highsigma.readtiming) and the evaluator's WL fall
placed to hold it. The short read's output is written here as a test input; the evaluator's
test runs ngspice on the stand-in column (tests/cases/highsigma_column/)."""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from highsigma import GarbledResult  # noqa: E402
from highsigma import column as C  # noqa: E402
from highsigma import readtiming as R  # noqa: E402

CASES = ROOT / "tests" / "cases" / "highsigma_timing"
STANDIN = ROOT / "tests" / "cases" / "highsigma_column" / "column_standin.sp"

GOOD = """Circuit: * read_short (test case)
tsae6               =  6.737786e-08
t_wl_sae_ns_6 = 3.028e-01
t_sae_wloff_ns_6 = 1.293e+00
split_mv_6 = 4.029e+02
t_wl_sae_ns_7 = 3.158e-01
t_sae_wloff_ns_7 = 1.355e+00
split_mv_7 = 4.108e+02
t_access_ns = 3.047e+00
bl_split_mv = 4.029e+02
errors = 0.000000e+00
i_read_ua = 2.072e+02
"""


def write(name, text):
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / name).write_text(text)
    return (CASES / name).read_text()


def test_figures_and_the_worse_read():
    figs = R.parse(write("good.log", GOOD))
    assert figs["errors"] == 0 and figs["t_wl_sae_ns_7"] == 0.3158
    rt = R.ReadTiming("slow", 1.08, figs, 1.0, CASES)
    assert rt.t_wl_sae == pytest.approx(0.3028e-9)       # the shorter WL-to-SAE
    assert rt.t_sae_wloff == pytest.approx(1.355e-9)     # the longer WL fall
    assert "read_short" in rt.source() and "slow" in rt.source()


@pytest.mark.parametrize("line", [
    "Error: measure  tsae6  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21",
    "run simulation(s) aborted"])
def test_a_failed_short_read_raises(line):
    with pytest.raises(GarbledResult):
        R.parse(write("failed.log", GOOD + line + "\n"))


def test_deck_has_the_corner_and_every_leaf_netlist():
    d = R.deck(R.corner("slow"))
    assert d.splitlines()[0].startswith("* read_short")
    assert "mos_ss" in d and "cap_wcs" in d and ".temp 125" in d and ".param vdd=1.08" in d
    files, _ = R.project_options()
    assert all(f".include {f}" in d for f in files)
    assert f".include {ROOT / 'netlist' / 'jarrow.sp'}" in d
    assert "\n.include netlist/" not in d
    with pytest.raises(ValueError):
        R.corner("nokit")


def test_old_record_is_rewritten_under_todays_columns(tmp_path):
    sys.argv = ["yield.py"]
    import importlib.util
    spec = importlib.util.spec_from_file_location("yield_script", ROOT / "scripts" / "yield.py")
    y = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(y)
    path = tmp_path / "y.csv"
    path.write_text("date,corner,pfail\n2026-01-01,slow,1e-9\n")
    y.write_record(path, {"date": "2026-01-02", "corner": "slow", "pfail": 2e-9,
                          "timing_source": "design"})
    rows = list(csv.DictReader(open(path)))
    assert list(rows[0]) == y.FIELDS
    assert rows[0]["pfail"] == "1e-9" and rows[1]["timing_source"] == "design"


def test_evaluator_places_the_wl_fall(tmp_path):
    """Needs ngspice: a missing simulator is a failure, not a skip."""
    # WL to SAE 150 ps: the evaluator's wordline carries the drawn row's extracted wire (57 fF);
    # 100 ps was chosen for the first 7 fF estimate, when the wordline rose sooner
    ev = C.ColumnEvaluator(C.build_header("tt", 25, 1.2), [STANDIN], 1.2, tmp_path / "run",
                           timing=C.Timing(t_lim=150e-12, t_resolve=200e-12,
                                           t_wl_off=400e-12), workers=1)
    ev.calibrate()
    assert abs(ev.wl_off_measured - 400e-12) < 0.5e-12
    assert ev.nominal_margin > 0.3
