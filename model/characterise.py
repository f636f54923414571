"""The model's command bench (signoff bench `model`, row model_access).

At one corner, in $SIGNOFF_DIR, through the corner's $SIGNOFF_HEADER and the cells of
$SIGNOFF_NETLIST (the drawn column as extracted, the other blocks as schematics):

1. block runs that set the model's parameters, each a plain deck in model/ run by ngspice on
   one thread:
     char_loads  one column's capacitance on each shared line (wordline, PRE_N, WEN, SAE, DW)
     char_front  control, row decoder and replica: CLK to WL, and WL to SAE
     char_read   the 16 columns on the row decoder and the rail's footer: the far column's
                 split and its sense amplifier, output latch and Q driver, at three sense
                 times
     char_hdr    the header's VDDL through three read cycles of the logic domain's current
   char_front and char_read run first at VDD, for the current each draws from VDDL in a read
   cycle; char_hdr loads the header with char_front's plus char_read's (aligned on SAE) and gives VDDL from the CLK edge to SAE and from SAE to Q in the third
   cycle; then char_front runs again at the first and char_read at the second, and their
   figures set the model's parameters.
2. the fits that turn those figures into the model's parameters:
     split(t)  = g (t - t0)                  over the reads whose split is under 0.6 VDD
     t_sae_q   = a + tau ln(1000 mV / split) for Q rising and for Q falling
3. the model (model/jarrow.sv with rtl/jarrow_seq.sv) in Icarus, through model/tb_access.sv,
   which reads like the short read below and prints the model's access time;
4. the transistors: bench/read_short.sp, the whole macro doing one write and two reads, with
   the same header and cells, in the same command;
5. access_err_pct = 100 |model - transistors| / transistors.

Nothing is read from another bench's results or from a cache: every figure comes from a run
made here. Figure names say their source: model_* from the model, tr_* from the whole macro's
transistors, and the block runs' figures (c_*, t_*, split_*) from transistor runs of blocks.
Exits non-zero when a simulation fails or a figure is missing.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from highsigma.column import STDCELL, ngspice_binary, spiceinit  # noqa: E402
from highsigma.readtiming import cell_nodes, figures  # noqa: E402

MODEL = ROOT / "model"
READ_SHORT = ROOT / "bench" / "read_short.sp"
JARROW = ROOT / "netlist" / "jarrow.sp"
# char_read's sense times, WLEN's source edge to SAE's. The first pass reads at TWS_FIRST; the
# decoder and the wordline's rise (16 columns on it) take d = TWS_FIRST - t_ws_1 of it (about
# 0.6 ns at slow, less at fast). The second pass reads at d plus these shares of the front's
# WL-to-SAE time, so that its splits bracket the design's at every corner.
TWS_FIRST = 0.7e-9
TWS_SHARES = (0.4, 0.8, 1.3)
SPLIT_LINEAR = 0.6          # share of VDD under which a split is taken as linear in time


class BenchError(RuntimeError):
    pass


def parse(text: str, what: str) -> dict[str, float]:
    return figures(text, what, BenchError)


def column_is_extracted(netlist: Path) -> bool:
    return "* column, extracted by Magic" in netlist.read_text(errors="replace")


def run_deck(name: str, body: str, params: dict[str, float], work: Path, header: Path,
             netlist: Path, extracted: bool, needed: list[str]) -> dict[str, float]:
    d = work / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(spiceinit())
    lines = body.splitlines()
    out = [lines[0], f".include {header}", f".include {STDCELL}", f".include {netlist}"]
    if params:
        out.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    out += lines[1:]
    (d / "run.sp").write_text(cell_nodes("\n".join(out) + "\n", extracted))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(d), OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(d / "run.log", "w") as log:
        proc = subprocess.run([ngspice_binary(), "-b", "run.sp"], cwd=d, env=env, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    figs = parse((d / "run.log").read_text(errors="replace"), name)
    missing = [k for k in needed if k not in figs or not math.isfinite(figs[k])]
    if proc.returncode != 0 or missing:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}, figures missing {missing} "
                         f"(log {d / 'run.log'})")
    print(f"# {name}: {time.time() - t0:.0f} s", flush=True)
    return figs


def read_short_body() -> str:
    """bench/read_short.sp as written, its cells coming from $SIGNOFF_NETLIST: the column's
    own include is dropped, the top level (not a leaf cell) is included by its path."""
    body = []
    for s in READ_SHORT.read_text().splitlines():
        if re.match(r"^\.include\s+netlist/column\.sp", s):
            continue
        body.append(re.sub(r"^\.include\s+netlist/jarrow\.sp", f".include {JARROW}", s))
    return "\n".join(body)


def fit_split(tws: np.ndarray, split: np.ndarray, vdd: float) -> tuple[float, float]:
    """split = g (t - t0), least squares over the splits under SPLIT_LINEAR * VDD (at least
    two). Returns g in mV/ns and t0 in ns."""
    keep = split < SPLIT_LINEAR * vdd * 1e3
    if keep.sum() < 2:
        raise BenchError(f"char_read: fewer than two splits under {SPLIT_LINEAR} VDD: {split}")
    g, c = np.polyfit(tws[keep], split[keep], 1)
    if g <= 0:
        raise BenchError(f"char_read: the split does not grow with time: {tws} {split}")
    return float(g), float(-c / g)


def fit_sa(split: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """t_sae_q = a + tau ln(1000 / split): a and tau in ns."""
    x = np.log(1000.0 / split)
    tau, a = np.polyfit(x, t, 1)
    return float(a), float(tau)


T_CYCLE = 10e-9            # s: the clock period of the macro's read benches (100 MHz)


def run_path(work: Path, header: Path, netlist: Path, ext: bool, caps: dict[str, float],
             vddl_front: float, vddl_out: float, tag: str, tws: tuple[float, ...],
             nreads: int = 6) -> tuple[dict, dict]:
    front = run_deck(f"char_front{tag}", (MODEL / "char_front.sp").read_text(),
                     dict(caps, vddl=vddl_front), work, header, netlist, ext,
                     [f"{k}_{r}" for r in (1, 2)
                      for k in ("t_clk_wl_ns", "t_wl_sae_ns", "t_wl_fall_ns")] + ["q_vddl_fc", "t_edge_abs_ns_2", "t_sae_abs_ns_2"])
    rparams = dict(caps, vddl=vddl_out, vddl_wl=vddl_front, tws1=tws[0], tws2=tws[1],
                   tws3=tws[2], nreads=nreads)
    read = run_deck(f"char_read{tag}", (MODEL / "char_read.sp").read_text(), rparams, work,
                    header, netlist, ext, [f"{k}_{r}" for r in range(1, nreads + 1)
                                           for k in ("t_ws_ns", "split_mv", "t_sae_q_ns",
                                                     "q_ok")] + ["q_vddl_fc", "t_sae_abs_ns_1"])
    bad = [r for r in range(1, nreads + 1) if read[f"q_ok_{r}"] != 1]
    if bad:
        raise BenchError(f"char_read{tag}: reads {bad} ended on the wrong value")
    return front, read


def load_wave(path: Path) -> tuple[np.ndarray, np.ndarray]:
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[0] < 10 or not np.all(np.isfinite(d)):
        raise BenchError(f"{path}: no current waveform")
    return d[:, 0], d[:, 1]


def read_cycle_current(work: Path, front_dir: str, read_dir: str, front: dict, read: dict,
                       step: float = 10e-12) -> np.ndarray:
    """VDDL's current over one 10 ns read cycle from the CLK edge: char_front's (control,
    decoder, replica) plus char_read's (the 16 columns' precharge, sense amplifiers and output
    latches, and one Q driver), shifted so that char_read's SAE falls where char_front's does.
    Samples every `step`."""
    tf, i_f = load_wave(work / front_dir / "front_i.dat")
    tr, i_r = load_wave(work / read_dir / "read_i.dat")
    edge = front["t_edge_abs_ns_2"] * 1e-9
    sae_f = front["t_sae_abs_ns_2"] * 1e-9
    sae_r = read["t_sae_abs_ns_1"] * 1e-9
    tau = np.arange(int(round(T_CYCLE / step))) * step
    return (np.interp(edge + tau, tf, i_f)
            + np.interp(sae_r + tau - (sae_f - edge), tr, i_r))


def supply(work: Path, header: Path, netlist: Path, ext: bool, i_cycle: np.ndarray,
           t_front: float, t_out: float, step: float = 10e-12) -> dict[str, float]:
    """char_hdr: the header through three read cycles of i_cycle after 20 ns at rest."""
    d = work / "char_hdr"
    d.mkdir(parents=True, exist_ok=True)
    pts = ["0 0", f"{20e-9 - step:.6e} 0"]
    for c in range(3):
        for k, v in enumerate(i_cycle):
            pts.append(f"{20e-9 + c * T_CYCLE + k * step:.6e} {v:.6e}")
    lines = ["* the logic domain's VDDL current, three read cycles (model/characterise.py)",
             "iload vddl 0 pwl(" + pts[0]] + [f"+ {p}" for p in pts[1:]]
    lines[-1] += ")"
    (d / "iload.inc").write_text("\n".join(lines) + "\n")
    t_edge = 20e-9 + 2 * T_CYCLE
    return run_deck("char_hdr", (MODEL / "char_hdr.sp").read_text(),
                    {"t_edge": t_edge, "t_sae": t_edge + t_front,
                     "t_end": t_edge + t_front + t_out}, work, header, netlist, ext,
                    ["vddl_front_v", "vddl_out_v", "vddl_min_v"])


def characterise(work: Path, header: Path, netlist: Path, vdd: float, ext: bool):
    loads = run_deck("char_loads", (MODEL / "char_loads.sp").read_text(), {}, work, header,
                     netlist, ext, ["c_wl_ff", "c_pre_ff", "c_wen_ff", "c_sae_ff", "c_dw_ff"])
    caps = {k[:-3]: loads[k] * 1e-15 for k in ("c_wl_ff", "c_pre_ff", "c_wen_ff", "c_sae_ff",
                                               "c_dw_ff")}
    # pass 1 at VDD: the domain's current in a read cycle; the header's VDDL through a stream
    # of reads drawing it; pass 2 with the front at VDDL from the CLK edge to SAE and the
    # column, latch and Q driver at VDDL from SAE to Q
    front1, read1 = run_path(work, header, netlist, ext, caps, vdd, vdd, "_vdd",
                             (TWS_FIRST,) * 3, nreads=2)
    i_cycle = read_cycle_current(work, "char_front_vdd", "char_read_vdd", front1, read1)
    t_front = (front1["t_clk_wl_ns_2"] + front1["t_wl_sae_ns_2"]) * 1e-9
    t_out = 1e-9 * max(read1[f"t_sae_q_ns_{r}"] for r in (1, 2))
    hdr = supply(work, header, netlist, ext, i_cycle, t_front, t_out)
    v_front, v_out = hdr["vddl_front_v"], hdr["vddl_out_v"]
    for v in (v_front, v_out):
        if not 0.5 * vdd < v <= vdd:
            raise BenchError(f"char_hdr: VDDL {v} V is out of range")
    d = TWS_FIRST - read1["t_ws_ns_1"] * 1e-9
    t_ws = front1["t_wl_sae_ns_2"] * 1e-9
    tws = tuple(d + k * t_ws for k in TWS_SHARES)
    front, read = run_path(work, header, netlist, ext, caps, v_front, v_out, "", tws)
    tws = np.array([read[f"t_ws_ns_{r}"] for r in range(1, 7)])
    split = np.array([read[f"split_mv_{r}"] for r in range(1, 7)])
    tq = np.array([read[f"t_sae_q_ns_{r}"] for r in range(1, 7)])
    g, t0 = fit_split(tws, split, vdd)
    a_r, tau_r = fit_sa(split[0::2], tq[0::2])      # odd reads: Q rises
    a_f, tau_f = fit_sa(split[1::2], tq[1::2])      # even reads: Q falls
    p = {
        # the second read of char_front: a read after a read, as the macro bench's read 7
        "t_clk_wl_ns": front["t_clk_wl_ns_2"],
        "t_wl_sae_ns": front["t_wl_sae_ns_2"],
        "split_gain_mv_per_ns": g,
        "split_t0_ns": t0,
        "split_max_mv": vdd * 1e3,
        "sa_a_rise_ns": a_r, "sa_tau_rise_ns": tau_r,
        "sa_a_fall_ns": a_f, "sa_tau_fall_ns": tau_f,
    }
    figs = {f"c_{k}_ff": loads[f"c_{k}_ff"] for k in ("wl", "pre", "wen", "sae", "dw")}
    figs.update({"blk_i_vddl_ua": float(np.mean(i_cycle)) * 1e6, "blk_vddl_front_v": v_front,
                 "blk_vddl_out_v": v_out, "blk_vddl_min_v": hdr["vddl_min_v"]})
    figs.update({f"blk_{k}": v for k, v in p.items()})
    figs.update({f"blk_{k}": front[k] for k in front if k.startswith("t_")})
    for r in range(1, 7):
        for k in ("t_ws_ns", "split_mv", "t_sae_q_ns"):
            figs[f"blk_{k}_{r}"] = read[f"{k}_{r}"]
    return p, figs


# The model's retention and wake-up parameters: not characterised by this bench, which compares
# the read access time only (the wake bench measures wake-up on the transistors). These values
# let the model power up before the short read's first edge; they move no access figure.
WAKE_PARAMS = {"vddl_tau_off_ns": 200.0, "vddl_tau_on_ns": 3.0, "vok_delay_ns": 4.0,
               "vok_frac": 0.8}
# The split below which the model's sense amplifier gives X: the specification's least bitline
# split at sense enable (row bitline_split, 100 mV), a limit and not a characterised figure.
SPLIT_MIN_MV = 100.0
FIG_MODEL = ("model_t_access_ns", "model_t_access_rise_ns", "model_t_access_fall_ns",
             "model_split_mv", "model_errors")


def run_model(work: Path, params: dict[str, float]) -> dict[str, float]:
    """The model in Icarus through model/tb_access.sv, with the block runs' parameters."""
    d = work / "model_icarus"
    d.mkdir(parents=True, exist_ok=True)
    vvp = d / "tb_access.vvp"
    src = [ROOT / "rtl" / "jarrow_seq.sv", MODEL / "jarrow.sv", MODEL / "tb_access.sv"]
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, src)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"iverilog: {comp.stdout}{comp.stderr}")
    args = dict(params, split_min_mv=SPLIT_MIN_MV, **WAKE_PARAMS)
    plus = [f"+{k}={v:.9g}" for k, v in args.items()]
    (d / "plusargs").write_text("\n".join(plus) + "\n")
    run = subprocess.run(["vvp", "-n", str(vvp), *plus], capture_output=True, text=True, cwd=d)
    (d / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"model run failed (exit {run.returncode}): see {d / 'run.log'}")
    figs = parse(run.stdout, "model")
    missing = [k for k in FIG_MODEL if k not in figs]
    if missing:
        raise BenchError(f"model run printed no {missing}: see {d / 'run.log'}")
    return figs


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"model: {e.args[0]} is not set: run through signoff (bench model)")
        return 2
    try:
        ext = column_is_extracted(netlist)
        p, figs = characterise(work, header, netlist, vdd, ext)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
        model = run_model(work, p)
        for k in FIG_MODEL:
            print(f"{k} = {model[k]:.6g}")
        if model["model_errors"] != 0:
            raise BenchError(f"the model read {model['model_errors']:.0f} bits wrong")
        tr = run_deck("read_short", read_short_body(), {}, work, header, netlist, ext,
                      ["t_access_ns", "bl_split_mv", "errors", "i_read_ua"])
        if tr["errors"] != 0:
            raise BenchError(f"read_short: {tr['errors']:.0f} bits read wrong")
        for k in ("t_access_ns", "bl_split_mv", "i_read_ua", "t_wl_sae_ns_7"):
            print(f"tr_{k} = {tr[k]:.6g}")
        err = 100.0 * abs(model["model_t_access_ns"] - tr["t_access_ns"]) / tr["t_access_ns"]
        print(f"access_err_pct = {err:.4g}")
    except (BenchError, OSError) as e:
        print(f"model bench failed: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
