"""The crossings table's script (scripts/crossings.py): its crossings, its derived decks, how it
reads a run's figures and judges them against the locked rows. Runs no simulation; the runs'
logs are written here as test inputs (tests/cases/crossings/)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings as X  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"

READ_OK = """Circuit: * run at ss, 1.08 v, -40 c
tclk6               =  6.513900e-08
t_wl_sae_ns_6 = 4.9987000000e-01
t_sae_wloff_ns_6 = 6.9357000000e-01
split_mv_6 = 3.7393040000e+02
t_wl_sae_ns_7 = 5.0260000000e-01
t_sae_wloff_ns_7 = 6.9994000000e-01
split_mv_7 = 4.2946790000e+02
t_access_ns = 3.3424300000e+00
bl_split_mv = 3.7393040000e+02
errors = 0.0000000000e+00
i_read_ua = 2.1050850000e+02
"""


def run_folder(name, bench, corner, text, post=None):
    d = CASES / name / "spec" / bench / corner
    d.mkdir(parents=True, exist_ok=True)
    (d / "run.log").write_text(text)
    if post is not None:
        (d / "post.log").write_text(post)
    return CASES / name


def job(name, bench, corner, samples=0, rc=0):
    j = X.Job(corner, bench, samples, rc=rc, folder=CASES / name)
    X.collect(j)
    return j


def test_crossings_lie_in_the_range_and_are_new():
    locked, _ = X.limits()
    cross = X.crossings()
    assert not set(cross) & set(locked)
    for c in cross.values():
        assert 1.08 <= c["vdd"] <= 1.32 and -40 <= c["temp"] <= 125
        assert c.get("res", "typ") == c.get("cap", "typ")
    keys = {(c["process"], c["vdd"], c["temp"], c.get("res", "typ")) for c in cross.values()}
    assert len(keys) == len(cross)


def test_the_shunt_decks_change_one_line():
    X.shunt13_decks()
    for b in ("retention", "wake"):
        old = (ROOT / f"bench/{b}.sp").read_text().splitlines()
        new = (ROOT / X.BUILD / f"{b}_rshunt13.sp").read_text().splitlines()
        assert len(new) == len(old) + 1
        assert [a for a, c in zip(old, new[:1] + new[2:]) if a != c] == [".options rshunt=1e15"]
    shunt = (ROOT / X.BUILD / "wake_rshunt13.sp").read_text().splitlines()
    ab = (ROOT / X.BUILD / "wake_rshunt13_abstol.sp").read_text().splitlines()
    sp = (ROOT / X.BUILD / "wake_rshunt13_sparse.sp").read_text().splitlines()
    assert [x for x in ab if x not in shunt] == [ab[1], ".options abstol=1e-9"]
    klu = [x for x in shunt if x.startswith(".options klu")]
    assert len(klu) == 1
    assert [x for x in shunt if x not in sp] == [shunt[1], klu[0]]
    assert [x for x in sp if x not in shunt] == [sp[1], klu[0].replace("klu ", "")]
    assert ab[ab.index(".options rshunt=1e13") + 1] == ".options abstol=1e-9"


def test_a_good_read_is_met_with_its_worse_timings():
    locked, specs = X.limits()
    run_folder("read_ok", "read_short", "ss_cold", READ_OK)
    j = job("read_ok", "read_short", "ss_cold")
    assert j.figures["t_wl_sae_ns"] == 0.49987 and j.figures["t_sae_wloff_ns"] == 0.69994
    rows, verdict = X.judge(j, locked, specs)
    assert verdict == "met"
    text = "; ".join(rows)
    assert "access_time <= 4 ns: 3.342, met" in text
    assert "read_current" in text and "info" in text           # a row at typ only
    assert "function_typ" not in text


def test_a_slow_read_is_missed_and_a_dead_one_failed():
    locked, specs = X.limits()
    run_folder("read_slow", "read_short", "ss_cold",
               READ_OK.replace("t_access_ns = 3.34", "t_access_ns = 4.34"))
    assert X.judge(job("read_slow", "read_short", "ss_cold"), locked, specs)[1] == "MISSED"
    run_folder("read_dead", "read_short", "ss_cold",
               "Error: .ic syntax error.\nno simulations run!\n")
    j = job("read_dead", "read_short", "ss_cold", rc=1)
    rows, verdict = X.judge(j, locked, specs)
    assert verdict == "failed" and any("Error" in n for n in j.notes)


def test_an_unsettled_retention_run_fails():
    locked, specs = X.limits()
    run_folder("ret_unsettled", "retention", "ss_cold",
               "vvss_mv = 5.4e+02\nnote: VVSS or VDDL moved more than 2% from its DC value\n")
    j = job("ret_unsettled", "retention", "ss_cold")
    assert X.judge(j, locked, specs)[1] == "failed" and "note: VVSS" in " ".join(j.notes)


def test_offset_sigma_over_the_samples():
    locked, specs = X.limits()
    for k, v in enumerate([4.0, -2.0, 1.0, -3.0], start=1):
        run_folder("sa", "sa_offset", f"ff_cold_sample_{k}", f"offset_mv = {v}\n")
    run_folder("sa", "sa_offset", "ff_cold_sample_5", "Error: no clear decision\n")
    j = job("sa", "sa_offset", "ff_cold", samples=5)
    assert j.figures["samples_ok"] == 4 and j.figures["offset_worst_mv"] == 4.0
    assert abs(j.figures["offset_mv"] - 10 ** 0.5) < 1e-9     # ddof = 1: 30 / 3
    rows, verdict = X.judge(j, locked, specs)
    assert verdict == "met" and "of 4 samples (row: 50)" in rows[0]
    assert any("1 of 5 samples" in n for n in j.notes)


def test_only_selects_jobs():
    names = list(X.crossings())
    jobs = X.plan(["ss_cold:wake", ":hold_snm"], names)
    assert [(j.crossing, j.bench) for j in jobs][0] == ("ss_cold", "wake")
    assert sum(j.bench == "hold_snm" for j in jobs) == len(names)
    assert all(j.crossing in X.WAKE_AT for j in X.plan([":wake"], names))


def test_a_job_not_run_is_a_failed_line():
    locked, specs = X.limits()
    j = X.Job("ss_cold", "retention", 0)
    X.run_job(j, 0)                                # in NOT_RUN: no simulation
    line = X.line(j, X.crossings()["ss_cold"], locked, specs, "test")
    assert line["verdict"] == "failed" and line["run"] == "test, not run"
    assert line["note"].startswith("not run here")
