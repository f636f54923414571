"""The column evaluator: netlist parsing, the kit's matching coefficients, the reading of
ngspice's output (garbled results must raise), and one small run of ngspice on a stand-in
column (tests/cases/highsigma_column/, a test input) that fails loudly when ngspice is
missing."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from highsigma import GarbledResult  # noqa: E402
from highsigma import column as C  # noqa: E402

CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "highsigma_column" / "column_standin.sp"
GARBLED = CASES / "highsigma_garbled"


def test_kit_matching_coefficients():
    assert C.read_avt() == {"nmos": 0.0039, "pmos": 0.0022}


def test_standin_devices_and_sigmas():
    devs, used = C.Library([STANDIN]).devices(avt={"nmos": 0.0039, "pmos": 0.0022})
    assert len(devs) == 16 * 6 + 3 + 4 + 11
    assert used == ["column", "hs_cell", "hs_pre", "hs_wd", "hs_sa"]
    d = devs[0]
    assert (d.path, d.kind) == ("xcol.xc0.xpd0", "nmos")
    assert d.param == "@n.xcol.xc0.xpd0.nsg13_lv_nmos[delvto]"
    assert math.isclose(d.sigma, 0.0039 / math.sqrt(0.36 * 0.13))
    pu = devs[4]
    assert pu.param == "@n.xcol.xc0.xpu0.nsg13_lv_pmos[delvto]"
    assert math.isclose(pu.sigma, 0.0022 / math.sqrt(0.15 * 0.2))
    assert len({x.path for x in devs}) == len(devs)


def test_parser_hierarchy_parameters_and_m(tmp_path):
    f = tmp_path / "n.sp"
    f.write_text("\n".join([
        ".param wn=0.5u",
        ".subckt leaf a b w2=1u",
        "xm1 a b 0 0 sg13_lv_nmos w={w2} l = 0.13u m=2 $ inline comment",
        "xm2 a b 0 0 sg13_lv_pmos",
        "+ w='wn*2' l=0.2u",
        ".ends",
        ".subckt column a b",
        "* a comment",
        "x1 a b leaf w2=0.4u",
        "x2 a b leaf m=3",
        "xc a 0 cparasitic c=1f",
        ".ends column", ""]))
    lib = C.Library([f])
    devs, used = lib.devices(avt={"nmos": 1.0, "pmos": 1.0})
    got = [(d.path, d.kind, round(d.w_um, 6), round(d.l_um, 6), d.m) for d in devs]
    assert got == [("xcol.x1.xm1", "nmos", 0.4, 0.13, 2.0), ("xcol.x1.xm2", "pmos", 1.0, 0.2, 1.0),
                   ("xcol.x2.xm1", "nmos", 1.0, 0.13, 6.0), ("xcol.x2.xm2", "pmos", 1.0, 0.2, 3.0)]
    assert used == ["column", "leaf"]
    assert lib.unvaried == ["xcol.xc (cparasitic)"]


def test_missing_subcircuit_raises(tmp_path):
    f = tmp_path / "n.sp"
    f.write_text(".subckt column a\nx1 a nowhere_cell\n.ends\n")
    with pytest.raises(GarbledResult, match="nowhere_cell"):
        C.Library([f]).devices(avt={"nmos": 1.0, "pmos": 1.0})


def test_nominal_header_drops_mismatch_sections():
    h = (".lib /k/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/cornerRES.lib res_wcs_mismatch\n"
         ".lib /k/cornerCAP.lib cap_typ\n.param vdd=1.08\n")
    assert C.nominal_header(h) == (".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib "
                                   "res_wcs\n.lib /k/cornerCAP.lib cap_typ\n.param vdd=1.08\n")


# ---------------------------------------------------------------- ngspice output, garbled

P0 = "@n.xcol.xc0.xpd0.nsg13_lv_nmos[delvto]"
P1 = "@n.xcol.xsa.xin1.nsg13_lv_nmos[delvto]"
EXPECTED = [[(P0, 1.23456e-02), (P1, -4.5e-03)], [(P0, 0.0), (P1, 2.0e-03)]]
T_STOP = 1.04e-9


def block(k, rb=None, res=None):
    rb = EXPECTED[k] if rb is None else rb
    lines = [f"HSBEGIN {k}"] + [f"{p} = {v:.11e}" for p, v in rb]
    lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "No. of Data Rows : 300"]
    if res is None:       # end, WL and SAE rising, SO, SOB, WL falling, then the cell's q, qb
        res = (f"HSRES {k} 1.04E-09 5.71334E-10 9.71353E-10 0.00207783 1.07296 8.1E-10 "
               "0.00281 1.19972")
    return lines + [res]


def write_case(name, lines):
    GARBLED.mkdir(parents=True, exist_ok=True)
    path = GARBLED / name
    path.write_text("\n".join(["Circuit: * Jarrow high-sigma read (test case)"] + lines) + "\n")
    return path.read_text()


def test_good_output_parses():
    text = write_case("good.log", block(0) + block(1))
    res = C.parse_output(text, EXPECTED, T_STOP)
    assert [r.status for r in res] == ["ok", "ok"]
    assert res[0].v_so == 0.00207783 and res[0].v_sob == 1.07296
    assert (res[0].t_wlf, res[0].v_q, res[0].v_qb) == (8.1e-10, 0.00281, 1.19972)


GARBLED_CASES = {
    "missing_result.log": (block(0) + block(1)[:-1], "no result line"),
    "missing_sample.log": (block(0), "missing"),
    "garbled_margin.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 "
                                                   "1.07x 8.1E-10 0.0028 1.19"), "garbled"),
    "short_margin.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021"),
                         "garbled"),
    "nan_margin.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 nan 1.07 "
                                               "8.1E-10 0.0028 1.19"), "garbled"),
    # the flip check's figures: the WL fall and the accessed cell's q and qb
    "old_result_line.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 "
                                                    "1.07"), "garbled"),
    "missing_cell.log": (block(0) + ["Error: &hs_qb1: no such variable."] +
                         block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 1.07 8.1E-10 "
                                      "0.0028"), "garbled"),
    "garbled_cell.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 1.07 "
                                                 "8.1E-10 0.0028 1.1.9"), "garbled"),
    "nan_cell.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 1.07 "
                                             "8.1E-10 nan 1.19"), "garbled"),
    "inf_cell.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 1.07 "
                                             "8.1E-10 0.0028 -inf"), "garbled"),
    "extra_cell.log": (block(0) + block(1, res="HSRES 1 1.04E-09 5.7E-10 9.7E-10 0.0021 1.07 "
                                               "8.1E-10 0.0028 1.19 1.19"), "garbled"),
    "readback_differs.log": (block(0, rb=[(P0, 1.2e-02), EXPECTED[0][1]]) + block(1),
                             "read back"),
    "readback_missing.log": (block(0, rb=[EXPECTED[0][1]]) + block(1), "not read back"),
    "out_of_order.log": (block(1) + block(0), "out of order"),
    "extra_sample.log": (block(0) + block(1) + block(2, rb=EXPECTED[1]), "not asked"),
}


@pytest.mark.parametrize("name", sorted(GARBLED_CASES))
def test_garbled_output_raises(name):
    lines, match = GARBLED_CASES[name]
    text = write_case(name, lines)
    with pytest.raises(GarbledResult, match=match):
        C.parse_output(text, EXPECTED, T_STOP)


def test_aborted_transient_is_an_abort_not_a_margin():
    lines = block(0) + block(1, res="HSRES 1  ")
    lines.insert(-1, "tran simulation(s) aborted")
    text = write_case("aborted.log", lines)
    res = C.parse_output(text, EXPECTED, T_STOP)
    assert [r.status for r in res] == ["ok", "abort"]
    stopped = block(0) + block(1, res="HSRES 1 6.1E-10 5.7E-10  ")
    res = C.parse_output(write_case("stopped.log", stopped), EXPECTED, T_STOP)
    assert res[1].status == "abort"


def test_crash_marks_the_rest_aborted_and_a_clean_exit_does_not():
    text = write_case("crashed.log", block(0) + block(1)[:3])
    res = C.parse_output(text, EXPECTED, T_STOP, crashed=True)
    assert [r.status for r in res] == ["ok", "abort"]
    with pytest.raises(GarbledResult):
        C.parse_output(text, EXPECTED, T_STOP, crashed=False)


# ---------------------------------------------------------------- ngspice, stand-in column

def test_evaluator_on_standin_column(tmp_path):
    """Nominal read right, a read with a dead access device and a skewed SA wrong; a wrong
    instance path raises. Needs ngspice: a missing simulator is a failure, not a skip."""
    # WL to SAE 150 ps: the evaluator's wordline carries the drawn row's extracted wire (57 fF);
    # 100 ps was chosen for the first 7 fF estimate, when the wordline rose sooner
    ev = C.ColumnEvaluator(C.build_header("tt", 25, 1.2), [STANDIN], 1.2, tmp_path / "run",
                           timing=C.Timing(t_lim=150e-12, t_resolve=200e-12), workers=2)
    assert ev.dim == 114
    ev.calibrate()
    assert ev.nominal_margin > 0.3
    idx = {d.path: i for i, d in enumerate(ev.devices)}
    x = np.zeros((2, ev.dim))
    x[1, idx["xcol.xc0.xpg0"]] = 30.0     # the accessed cell's access device barely conducts
    x[1, idx["xcol.xsa.xin1"]] = 20.0     # and the SA input on BLB is weak: the SA reads 1
    m = ev(x)
    assert np.all(np.isfinite(m)) and m[0] > 0.3 and m[1] < 0
    assert abs(m[0] - ev.nominal_margin) < 1e-6
    assert ev.timing_error_max < ev.timing.tolerance and not ev.aborts
    # a path that does not exist is only warned about by ngspice: the read-back catches it
    d = ev.devices[0]
    ev.devices[0] = C.Device("xcol.xc99.xpd0", d.kind, d.w_um, d.l_um, d.m, d.avt)
    with pytest.raises(GarbledResult, match="not read back"):
        ev(np.zeros((1, ev.dim)))


def test_margin_is_the_smaller_of_the_sa_and_the_cell(tmp_path):
    """min(SA margin, cell margin), each in the stored value's sense; a flipped cell fails
    with a finite negative margin; a WL fall away from the nominal read's raises. No ngspice
    run: the results are written here."""
    for stored in (0, 1):
        ev = C.ColumnEvaluator(C.build_header("tt", 25, 1.2), [STANDIN], 1.2,
                               tmp_path / f"run{stored}", stored=stored, workers=1,
                               timing=C.Timing(t_lim=150e-12, t_resolve=200e-12))
        ev.t_wlf, ev.t_cell = 8.1e-10, 13.1e-10
        s = 1.0 if stored else -1.0        # SO - SOB and q - qb are positive for a stored 1

        def res(sa, cell, t_wlf=8.1e-10):
            return C.SampleResult("ok", 1.4e-9, 4.0e-10, 5.5e-10, 0.6 + s * sa / 2,
                                  0.6 - s * sa / 2, t_wlf, 0.6 + s * cell / 2, 0.6 - s * cell / 2)

        m = ev.margins([res(0.6, 1.19), res(0.6, -1.19), res(-0.2, 1.19), res(0.6, 0.05),
                        C.SampleResult("abort")])
        assert np.allclose(m[:4], [0.6, -1.19, -0.2, 0.05]) and m[4] == C.ABORT_MARGIN
        assert np.allclose(ev.last_cell[:4], [1.19, -1.19, 1.19, 0.05])
        assert ev.n_flips == 1
        with pytest.raises(GarbledResult, match="WL fell"):
            ev.margins([res(0.6, 1.19, t_wlf=9.0e-10)])
