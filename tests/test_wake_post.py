"""The wake bench's post-processing (bench/wake_post.py): the first read the macro takes, the
worst PD phase's figure, the bits counted. Runs no simulation: each case writes a synthetic
wake.dat (ideal edges on a 0.05 ns grid, the columns the deck writes) into
tests/cases/wake_post/CASE/ (waveforms, not committed) and runs the script on it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pattern as P  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wake_post"
VDD = 1.08
STEP = 0.05  # ns


def step_up(t, at, lo=0.0, hi=VDD, ramp=0.1):
    return lo + (hi - lo) * np.clip((t - at) / ramp, 0.0, 1.0)


def write_case(name, t_pd=21.15, t_rst=31.9, rdy_edge=4, acc=3.0, wrong_bit=None, early=0):
    """A wake.dat: PD falls at t_pd, RSTN_SEQ rises at t_rst, RDY rises 0.3 ns after edge
    rdy_edge; every read taken (edges after rdy_edge) puts its word on Q acc ns after its
    edge, bit wrong_bit of the first taken read inverted when given; Q = early from 2 ns before
    the first taken read's edge (output latches set during the wake)."""
    t = np.arange(0.0, 222.0 + STEP / 2, STEP)
    cols = {"time": t * 1e-9}
    clk = np.zeros_like(t)
    for k in range(23):
        e = P.edge_time(k)
        clk = np.where((t >= e - 0.05) & (t < e + P.T_NS / 2 - 0.05),
                       np.clip((t - (e - 0.05)) / 0.1, 0, 1) * VDD, clk)
    cols["v(clk)"] = clk
    cols["v(pd)"] = VDD - step_up(t, t_pd - 0.05)
    cols["v(rdy)"] = step_up(t, P.edge_time(rdy_edge) + 0.25)
    q = np.zeros((P.BITS, len(t)))
    taken = [s for s in P.wake_sequence() if s[0] > rdy_edge]
    prev = early
    for b in range(P.BITS):
        if (early >> b) & 1:
            q[b] = step_up(t, P.edge_time(taken[0][0]) - 2.0)
    for n, (k, _, _, word) in enumerate(taken):
        if n == 0 and wrong_bit is not None:
            word ^= 1 << wrong_bit
        t_q = P.edge_time(k) + acc
        for b in range(P.BITS):
            old, new = (prev >> b) & 1, (word >> b) & 1
            if old != new:
                q[b] = np.where(t >= t_q - 0.05, step_up(t, t_q - 0.05, old * VDD, new * VDD), q[b])
        prev = word
    for b in range(P.BITS):
        cols[f"v(q{b})"] = q[b]
    cols["v(xdut.xcore.vvss)"] = 0.5 - step_up(t, t_pd + 2, 0.0, 0.5, 3.0)
    cols["v(xdut.xcore.vddl)"] = step_up(t, t_pd + 1, 0.0, VDD, 15.0)
    cols["v(xdut.xcore.rstn_seq)"] = step_up(t, t_rst - 0.5 / VDD, 0.0, VDD, 1.0)  # 0.5 V at t_rst
    d = CASES / name
    d.mkdir(parents=True, exist_ok=True)
    names = list(cols)
    np.savetxt(d / "wake.dat", np.column_stack([cols[n] for n in names]), fmt="%.6e",
               header=" ".join(names), comments="")
    return d


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, str(ROOT / "bench" / "wake_post.py")], env=env,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k.strip()] = float(v)
    return r.returncode, figs, r.stdout + r.stderr


def test_worst_phase_formula_and_phase_figure():
    rc, f, out = run(write_case("bench_phase"))
    assert rc == 0, out
    assert f["first_edge"] == 5 and f["errors"] == 0 and f["q_early_bits"] == 0
    assert abs(f["rst_ns"] - (31.9 - 21.15)) < 0.05
    assert abs(f["t_first_access_ns"] - 3.0) < 0.1
    # this run's phase: edge 5's read, 3 ns after the edge
    assert abs(f["t_wake_phase_ns"] - (P.edge_time(5) + 3.0 - 21.15)) < 0.1
    # the worst phase: rst + the recovery bound + (N + 1) T + first access, never below this
    # run's phase
    assert abs(f["t_wake_ns"] - (f["rst_ns"] + P.WAKE_REC_NS + (P.WAKE_N + 1) * P.T_NS
                                 + f["t_first_access_ns"])) < 0.01
    assert f["t_wake_ns"] >= f["t_wake_phase_ns"]


def test_reads_refused_before_rdy_are_not_lost_bits():
    # RDY a whole edge late: the read at edge 5 is not taken; the 16 from edge 6 are read right
    rc, f, out = run(write_case("rdy_late", rdy_edge=5))
    assert rc == 0, out
    assert f["first_edge"] == 6 and f["errors"] == 0


def test_a_wrong_bit_counts():
    rc, f, out = run(write_case("wrong_bit", wrong_bit=3))
    assert rc == 1, out                      # the first taken read was wrong: no wake figure
    assert f["errors"] == 1
    assert "t_wake_ns" not in f


def test_too_few_reads_left_fails():
    # RDY so late that fewer than 16 taken reads remain in the bench: the bench fails
    rc, f, out = run(write_case("rdy_too_late", rdy_edge=8))
    assert rc != 0
    assert "reads in the bench" in out
    assert "errors" not in f


def test_q_set_before_the_first_read_is_counted_and_timed_on_the_changing_bits():
    # the output latches set to all ones during the wake: 16 early bits; the first read
    # (row 1, 0x5555, at edge 5) is timed on the 8 bits that fall
    rc, f, out = run(write_case("q_early", early=0xFFFF))
    assert rc == 0, out
    assert f["q_early_bits"] == 16 and f["errors"] == 0
    assert abs(f["t_first_access_ns"] - 3.0) < 0.1
