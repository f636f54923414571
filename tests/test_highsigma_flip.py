"""The column evaluator's read failure beyond the sense amplifier (design review R19) and its
VVSS behind the footer's share: a planted weak cell that a read flips (a deliberate test bug,
tests/faults/standin_weak_cell_flips.patch, applied to a copy of the stand-in column written
into tests/cases/highsigma_flip/), and a weaker footer that lowers the margin. Each needs
ngspice and `patch`: a missing tool is a failure, not a skip. A few seconds of ngspice each."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from highsigma import column as C  # noqa: E402

CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "highsigma_column" / "column_standin.sp"
FLIP = CASES / "highsigma_flip"
PATCH = ROOT / "tests" / "faults" / "standin_weak_cell_flips.patch"

# WL to SAE 150 ps as in the stand-in's other tests; the wordline held 1 ns after SAE, so that
# the planted cell has the time to flip (with the 0.1 ns default it is lifted but holds)
TIMING = dict(t_lim=150e-12, t_resolve=200e-12, t_wl_off=1.0e-9)


def weak_cell_column() -> Path:
    """A copy of the stand-in with the test bug applied (never the stand-in itself)."""
    FLIP.mkdir(parents=True, exist_ok=True)
    copy = FLIP / "column_weak_cell.sp"
    shutil.copyfile(STANDIN, copy)
    r = subprocess.run(["patch", "--quiet", "--forward", "--no-backup-if-mismatch", str(copy),
                        str(PATCH)], capture_output=True, text=True)
    assert r.returncode == 0, f"the test bug did not apply: {r.stdout} {r.stderr}"
    assert "hs_cell_weak" in copy.read_text()
    return copy


def evaluator(netlist: Path, run: Path, **kw) -> C.ColumnEvaluator:
    ev = C.ColumnEvaluator(C.build_header("tt", 25, 1.2), [netlist], 1.2, run,
                           timing=C.Timing(**TIMING), workers=1, **kw)
    ev.calibrate()
    return ev


def test_the_deck_has_the_footer_and_no_ideal_vvss(tmp_path):
    ev = C.ColumnEvaluator(C.build_header("tt", 25, 1.2), [STANDIN], 1.2, tmp_path / "run",
                           timing=C.Timing(**TIMING), workers=1)
    d = ev.deck(np.zeros((1, ev.dim)), False, 0.6e-9, 0.9e-9, 1.9e-9, 2e-9)
    lines = [x for x in d.splitlines() if x and not x.startswith("*")]
    assert "xft0 vvss vdd vft 0 sg13_lv_nmos w=1e-06 l=0.13u" in lines
    assert "xft1 vft vdd 0 0 sg13_lv_nmos w=1e-06 l=0.13u" in lines
    assert not [x for x in lines if x.split()[0].startswith("v") and "vvss" in x.split()[1:3]]
    assert not [x for x in lines if x.split()[0].startswith("r")]
    # the flip check reads the accessed cell's both nodes at the check time
    assert "meas tran hs_q0 find v(xcol.xc0.q) at=1.900000e-09" in lines
    assert "meas tran hs_qb0 find v(xcol.xc0.qb) at=1.900000e-09" in lines


def test_planted_weak_cell_flips_and_only_the_flip_check_sees_it(tmp_path):
    good = evaluator(STANDIN, tmp_path / "good")
    assert good.dim == 114
    assert good.nominal_margin > 0.3 and good.nominal_cell > 1.0
    assert good.t_cell > good.t_wlf > good.t_read - good.timing.t_resolve
    weak = evaluator(weak_cell_column(), tmp_path / "weak")
    assert weak.dim == 114
    assert [d.path for d in weak.devices] == [d.path for d in good.devices]
    # the read flipped the cell: the margin fails although the SA read the stored 0 right
    assert weak.nominal_margin <= 0
    assert weak.nominal_cell < -0.5 * weak.vdd
    assert weak.nominal_sa > 0.1
    assert weak.nominal_margin == min(weak.nominal_sa, weak.nominal_cell)
    m = weak(np.zeros((2, weak.dim)))
    assert np.all(np.isfinite(m)) and np.all(m <= 0) and weak.n_flips == 2


def test_weaker_footer_lowers_the_margin(tmp_path):
    """The footer's width moves VVSS and the margin: at the kit's narrowest (0.15u) against
    one column's share (1u), VVSS rises higher and the SA margin falls."""
    share = evaluator(STANDIN, tmp_path / "share")
    weak = evaluator(STANDIN, tmp_path / "weak", footer_w=0.15e-6)
    assert weak.vvss_peak > share.vvss_peak + 0.02
    assert share.nominal_margin - weak.nominal_margin > 0.015
    assert weak.nominal_margin > 0       # slower, not wrong
