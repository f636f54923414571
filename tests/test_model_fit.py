"""The model's command bench (model/characterise.py): its fits, its parsing and its node names,
on inputs written here; the simulations themselves run in the bench (signoff bench model)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import characterise as ch  # noqa: E402


def test_fit_split_recovers_a_line_and_leaves_out_saturated_splits():
    t = np.array([0.13, 0.13, 0.28, 0.28, 0.48, 0.48, 0.9])
    g, t0 = 1700.0, 0.06
    split = g * (t - t0)
    split[-1] = 1050.0            # saturated, over 0.6 VDD at 1.08 V: left out
    g_fit, t0_fit = ch.fit_split(t, split, 1.08)
    assert g_fit == pytest.approx(g, rel=1e-9)
    assert t0_fit == pytest.approx(t0, rel=1e-9)


def test_fit_split_needs_two_linear_points():
    with pytest.raises(ch.BenchError):
        ch.fit_split(np.array([0.5, 0.9]), np.array([700.0, 1000.0]), 1.08)


def test_fit_split_rejects_a_split_that_does_not_grow():
    with pytest.raises(ch.BenchError):
        ch.fit_split(np.array([0.1, 0.3]), np.array([300.0, 100.0]), 1.2)


def test_fit_sa_recovers_the_log_law():
    split = np.array([100.0, 300.0, 700.0])
    t = 0.7 + 0.05 * np.log(1000.0 / split)
    a, tau = ch.fit_sa(split, t)
    assert a == pytest.approx(0.7, rel=1e-9)
    assert tau == pytest.approx(0.05, rel=1e-9)


def test_parse_reads_prints_and_measures_and_fails_on_an_error():
    text = "\n".join(["c_wl_ff = 3.68505", "vddl_out_v          =  8.966397e-01 from=  4.1e-08 to=  4.2e-08",
                      "vddl_min_v          =  8.191251e-01 at=  4.266073e-08", "Note: something"])
    f = ch.parse(text, "case")
    assert f == {"c_wl_ff": 3.68505, "vddl_out_v": 0.8966397, "vddl_min_v": 0.8191251}
    with pytest.raises(ch.BenchError):
        ch.parse("Error: measure  qe6  find(AT) : out of interval", "case")
    with pytest.raises(ch.BenchError):
        ch.parse("doAnalyses: TRAN:  Timestep too small; time = 3.2e-08", "case")


def test_cell_nodes_follow_the_column_view():
    deck = ".ic v(xcol.xc14_q)={vdd} v(xdut.xcol15.xc2.qb)={vdd}"
    assert ch.cell_nodes(deck, True) == ".ic v(xcol.xc14_q)={vdd} v(xdut.xcol15.xc2_qb)={vdd}"
    assert ch.cell_nodes(deck, False) == ".ic v(xcol.xc14.q)={vdd} v(xdut.xcol15.xc2.qb)={vdd}"


def test_read_short_body_takes_its_cells_from_the_netlist():
    body = ch.read_short_body()
    assert ".include netlist/column.sp" not in body
    assert f".include {ch.JARROW}" in body
    assert body.splitlines()[0].startswith("* read_short")
