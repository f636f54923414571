#!/usr/bin/env python3
"""The datasheet's plots (doc/datasheet.md), from the run folders that made their figures.

    python3 scripts/plot_datasheet.py --run RUN --label CI-xxxxxxx [--model DIR ...] [--mc F]

RUN is the folder of a `signoff run` of signoff/jarrow.toml (build/signoff/jarrow of the CI
clone): its spec/ holds each bench's run folders. --model takes the model bench's corner
folders (spec/model/CORNER, or the --out folders of `signoff sim ... model`); --mc the
yield-mc record (runs/yield_mc.json). Each plot names its source in its title. Writes, in doc/:

  access_corners.png   access time over the corners: the model and the whole macro's short read
                       (model bench), and the macro bench's figure
  hold_butterfly.png   the retention butterfly of the worst hold SNM's sample (hold_snm)
  retention_split.png  the retention current by supply branch at fast (retention)
  sa_offset_hist.png   the sense amplifier's offsets, 50 samples a corner (sa_offset)
  is_vs_mc.png         the estimator's rounds against the Monte Carlo's 95% interval
  read_slow.png        one read at slow: CLK, WL, BL/BLB, SAE, Q (model bench's short read)
"""

from __future__ import annotations

import argparse
import csv
import importlib.util
import json
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["typ", "slow", "fast", "sf_cold", "fs_hot"]
FIG = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def figures(path: Path) -> dict[str, float]:
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIG.match(line.strip())
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def load_dat(path: Path) -> tuple[list[str], np.ndarray]:
    with open(path) as f:
        names = f.readline().split()
    return names, np.loadtxt(path, skiprows=1)


def save(fig, name: str):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=90)
    plt.close(fig)
    print(f"wrote doc/{name}")


def access_corners(run: Path, models: list[Path], label: str):
    macro = {}
    with open(run / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            if r["row"] == "access_time":
                macro[r["where"]] = float(r["value"])
    mod, tr = {}, {}
    for d in models:
        log = d / "command.log" if (d / "command.log").exists() else next(d.rglob("command.log"))
        f = figures(log)
        c = log.parent.name
        mod[c], tr[c] = f.get("model_t_access_ns"), f.get("tr_t_access_ns")
    fig, ax = plt.subplots(figsize=(6, 3.4))
    x = np.arange(len(CORNERS))
    ax.bar(x - 0.27, [macro.get(c, np.nan) for c in CORNERS], 0.27,
           label=f"macro bench, extracted column ({label})")
    ax.bar(x, [tr.get(c) or np.nan for c in CORNERS], 0.27,
           label="short read, extracted column (model bench)")
    ax.bar(x + 0.27, [mod.get(c) or np.nan for c in CORNERS], 0.27, label="model (Icarus)")
    ax.axhline(4.0, color="k", lw=0.8, ls="--")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("access time, CLK to Q, ns")
    ax.set_title("Read access over the corners (limit 4 ns)", fontsize=10)
    ax.legend(fontsize=7, loc="upper right")
    save(fig, "access_corners.png")


def hold_butterfly(run: Path, label: str):
    best = None
    with open(run / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            if r["row"] == "retention_hold_snm":
                v = float(r["value"])
                if best is None or v < best[0]:
                    best = (v, r["where"])
    snm, where = best
    corner, sample = where.split(" sample ")
    d = run / "spec" / "hold_snm" / f"{corner}_sample_{sample}"
    # the ramps and the SNM as the bench's post-processing takes them (bench/hold_snm_post.py)
    spec = importlib.util.spec_from_file_location("hold_post", ROOT / "bench" / "hold_snm_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    v = post.load(d / "hold_snm.dat")
    t = v["time"] * 1e9
    on = v["v(gq)"] > 0.005
    t_sw = t[np.argmin(on)]
    ra, rb = on & (t < t_sw), ~on & (t > t_sw + 2.0)
    cells = []
    k = 0
    while f"v(xt{k}.q)" in v:
        q, qb = v[f"v(xt{k}.q)"], v[f"v(xt{k}.qb)"]
        cells.append((post.snm(q[ra], qb[ra], qb[rb], q[rb]), k))
        k += 1
    cell_snm, k = min(cells)
    q, qb = v[f"v(xt{k}.q)"], v[f"v(xt{k}.qb)"]
    fig, ax = plt.subplots(figsize=(4.4, 4.4))
    pa = ra & (t > 1.0)             # the forcing takes hold in the first ns (left out here)
    ax.plot(q[pa], qb[pa], label="q forced")
    ax.plot(q[rb], qb[rb], label="qb forced")
    ax.set_xlabel("q, V")
    ax.set_ylabel("qb, V")
    ax.set_title(f"Retention butterfly, {corner} sample {sample}, cell {k}\nhold SNM "
                 f"{cell_snm * 1e3:.1f} mV, the run's worst ({label})", fontsize=9)
    ax.legend(fontsize=7)
    ax.set_aspect("equal")
    save(fig, "hold_butterfly.png")


def retention_split(run: Path, label: str):
    f = figures(run / "spec" / "retention" / "fast" / "run.log")
    parts = [("array", f["i_array_na"]), ("keeper", f["i_keeper_na"]),
             ("logic (header)", f["i_header_na"])]
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.bar([p[0] for p in parts], [p[1] for p in parts])
    for i, p in enumerate(parts):
        ax.text(i, p[1], f"{p[1]:.1f}", ha="center", va="bottom", fontsize=8)
    ax.set_ylabel("nA")
    ax.set_title(f"Retention current at fast by branch: {f['i_ret_na']:.1f} nA (limit 150)\n"
                 f"VVSS {f['vvss_mv']:.0f} mV ({label}, retention)", fontsize=9)
    save(fig, "retention_split.png")


def sa_offset_hist(run: Path, label: str):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    bins = np.linspace(-45, 45, 31)
    for c in CORNERS:
        vals = []
        for log in sorted((run / "spec" / "sa_offset").glob(f"{c}_sample_*/run.log")):
            v = figures(log).get("offset_mv")
            if v is not None:
                vals.append(v)
        if vals:
            ax.hist(vals, bins=bins, histtype="step",
                    label=f"{c}: sigma {np.std(vals, ddof=1):.1f} mV, n {len(vals)}")
    ax.set_xlabel("input offset, mV")
    ax.set_ylabel("samples")
    ax.set_title(f"Sense amplifier offset, no trim (limit: sigma 15 mV; {label})", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "sa_offset_hist.png")


def is_vs_mc(path: Path):
    rec = json.loads(path.read_text())
    rounds = rec.get("is_rounds", [])
    if not rounds or "mc_ci95" not in rec:
        print(f"{path}: no finished record; is_vs_mc.png not written")
        return
    sims = [r["sims"] for r in rounds]
    pf = np.array([r["pf"] for r in rounds])
    cv = np.array([r["cv"] for r in rounds])
    lo, hi = rec["mc_ci95"]
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.errorbar(sims, pf, yerr=1.96 * pf * cv, fmt="o-", ms=3, label="importance sampling")
    ax.axhspan(lo, hi, color="C1", alpha=0.3,
               label=f"Monte Carlo 95% ({rec['mc_failures']} of {rec['mc_done']})")
    ax.set_yscale("log")
    ax.set_xlabel("simulations")
    ax.set_ylabel("failure probability")
    ax.set_title(f"Estimator against Monte Carlo, slow, 1.08 V, WL-SAE {rec['tlim_ns']} ns\n"
                 f"(make yield-mc, commit {rec['commit'][:7]}, schematic column)", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "is_vs_mc.png")


def read_slow(models: list[Path], label: str):
    for d in models:
        dat = next(d.rglob("read_short.dat"), None)
        if dat is not None and "slow" in str(d):
            break
    else:
        print("no slow short read among --model: read_slow.png not written")
        return
    names, data = load_dat(dat)
    t = data[:, 0] * 1e9
    win = (t > 74.5) & (t < 80.5)
    fig, axs = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for n, lab in (("v(clk)", "CLK"), ("v(xdut.wl2)", "WL2"), ("v(xdut.sae)", "SAE")):
        axs[0].plot(t[win], data[win, names.index(n)], label=lab)
    for n, lab in (("v(xdut.xcol15.bl)", "BL col 15"), ("v(xdut.xcol15.blb)", "BLB col 15"),
                   ("v(xdut.vddl)", "VDDL")):
        axs[1].plot(t[win], data[win, names.index(n)], label=lab)
    for n, lab in (("v(q0)", "Q0"), ("v(q15)", "Q15")):
        axs[2].plot(t[win], data[win, names.index(n)], label=lab)
    for ax in axs:
        ax.set_ylabel("V")
        ax.legend(fontsize=7, loc="right")
    axs[2].set_xlabel("time, ns (edge 7: read row 2, every Q toggles)")
    axs[0].set_title(f"One read at slow (1.08 V, 125 C), whole macro, extracted column\n"
                     f"(model bench's short read at slow, {label})", fontsize=8)
    save(fig, "read_slow.png")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, required=True)
    ap.add_argument("--label", required=True)
    ap.add_argument("--model", type=Path, nargs="*", default=[])
    ap.add_argument("--mc", type=Path, default=None)
    a = ap.parse_args()
    if a.model:
        access_corners(a.run, a.model, a.label)
        read_slow(a.model, a.label)
    hold_butterfly(a.run, a.label)
    retention_split(a.run, a.label)
    sa_offset_hist(a.run, a.label)
    if a.mc:
        is_vs_mc(a.mc)


if __name__ == "__main__":
    main()
