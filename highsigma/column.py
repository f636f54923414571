"""The column evaluator: a read of one bitcell through the transistor column in ngspice, as a
limit state for the importance-sampling estimator.

Each sg13_lv_nmos / sg13_lv_pmos instance under the `column` subcircuit (found by parsing the
netlists, recursively) gets one standard-normal variable x_i and the threshold shift
x_i * Avt / sqrt(W L m), with Avt the kit's matching coefficient (sg13g2_lv_nmos_delvto_mm,
sg13g2_lv_pmos_delvto_mm in the kit's mismatch library, V um), W and L in um: the same sigma
as the kit's own mismatch sections. The shift is set with
`alter @n.xcol.<path>.nsg13_lv_nmos[delvto]` on the nominal (non-mismatch) models, and read
back with `print`; a value that does not come back raises (a wrong path only warns in ngspice).

The read: PRE_N, WL<row> and SAE come from PWL sources with real edges through kit gates on
the bench's own supply; WL then through a copy of the row's driver with a row's load, and SAE
through the control's x8 inverter with 16 sense amplifiers' load, so that their edges are the
macro's; SO and SOB each drive a kit inverter. WL falls after SAE, as in the macro, where
DONE fires SAE and ends WLEN: when Timing.t_wl_off is given (make yield takes it from the
design's short read at the same corner, highsigma.readtiming), the WL source is placed so that
SAE 50% to WL 50% falling is that time; otherwise WL falls wl_off_delay (0.1 ns, an estimate)
after the SAE source's edge. The accessed cell holds the value
opposite to the other 15 (.ic on xcol.xcN.q / qb). The time from WL 50% to SAE 50% is the
timing limit (the kit buffers' delays are measured in a nominal read and SAE placed to hold
it within 0.2 ps; each sample's own WL-to-SAE time is checked). The margin is the SA output
difference a fixed resolve time after SAE 50%, signed so that it is positive where the read
is right (stored 1: SO - SOB; stored 0: SOB - SO). The resolve time is a parameter; by
default it is the time the nominal read takes to split SO and SOB by VDD/2, so that the margin
is graded rather than saturated at the supply.

A read that flips the accessed cell fails too (design review R19): timing.t_settle (0.5 ns)
after the nominal read's WL 50% falling, the cell's node difference in the stored sense
(stored 1: q - qb; stored 0: qb - q) is the cell margin, about VDD when the cell held and
about -VDD when it flipped. The limit state is min(SA margin, cell margin), both in volts:
finite and signed, and failing where either fails. Where the cell holds, its margin (near
VDD) lies above the SA's (VDD/2 nominally), so the minimum is the SA margin and keeps its
grading for the estimator's search. The cell margin is graded only while a cell is still
resolving at the check (a flip is a switch), so a failure region made of flips alone is found
by the search only if its samples reach it. Each sample's WL fall is checked against the
nominal one, so that the check follows the read.

VVSS is not ideal: the column's VVSS sits behind one column's share of the rail's footer
(two stacked NMOS, footer_w = 1u each against the rail's 16u, gate at VDD) and the drawn
column's extracted VVSS wire; FOOTER_NOTE has the reasons and the VVSS rise measured against
the macro's. Failure is margin <= 0.

One ngspice process evaluates a batch of samples (a control block of alter/print/tran lines
written to a file); up to `workers` processes run at once, each in its own folder with one
thread. A transient that aborts is retried once with tighter options (gear, reltol 1e-4,
1 ps maximum step); one that aborts again counts as a read failure (margin ABORT_MARGIN) and
is recorded in `aborts`; more than `max_aborts` of them raise SimulatorAbort. A missing,
unparsable or miscounted result raises GarbledResult.
"""

from __future__ import annotations

import ast
import math
import operator
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .estimator import GarbledResult

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
MISMATCH_LIB = MODELS / "sg13g2_moslv_mismatch.lib"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ABORT_MARGIN = -1e-6      # V: a read whose transient aborted twice counts as failing
N_ROWS = 16
# The deck's comment on its footer: the reasons for its size, with the figures measured.
FOOTER_NOTE = [
    "* VVSS: the macro's array ground is VVSS behind the rail's footer (netlist/rail.sp: two",
    "* stacked 16u NMOS, gate AWAKE at VDD while awake), shared by the 16 columns that all read",
    "* at once, one cell each. This column gets its share: the same stack at 1/16 of the width",
    "* (1u each) carries one cell's current at the same drop, with no ideal resistor; the rail's",
    "* clamp (a PMOS diode, off at tens of mV) is left out. Measured at fast (1.32 V, 125 C, nominal,",
    "* WL-SAE 0.153 ns, WL fall 0.295 ns after SAE): the macro's short read (extracted column)",
    "* raised VVSS to 50.9 mV peak, 40.2 mV at SAE; this deck 67.6 and 51.3 mV, its WL at the",
    "* full 1.32 V where the macro's reaches 1.155 V (VDDL drooped by the header); with VDDL at",
    "* 1.155 V here, 53.3 and 39.2 mV. At slow: macro 28.7 / 27.7 mV (WL 0.954 V), here 30.6 /",
    "* 25.4 mV with VDDL at 0.954 V. Against a 0 V VVSS (fast) the split at SAE fell from 466 to",
    "* 435 mV and the accessed cell's low node rose from 145 to 190 mV peak",
    "* VVSS wire: the drawn column's extracted capacitance on VVSS (29.9 fF, to ground here)",
]


class SimulatorAbort(RuntimeError):
    """Too many transients aborted even with the tighter options."""


# ----------------------------------------------------------------------------- netlists

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$")
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
        ast.UAdd: operator.pos}
_FUNCS = {"sqrt": math.sqrt, "min": min, "max": max, "abs": abs, "exp": math.exp,
          "log": math.log}


def spice_number(text: str) -> float | None:
    m = _NUM.match(text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def spice_value(text: str, env: dict[str, float]) -> float:
    """A plain SPICE number, or a {..} / '..' expression over known parameters."""
    text = text.strip()
    v = spice_number(text)
    if v is not None:
        return v
    expr = text.strip("{}'\"")
    v = spice_number(expr)
    if v is not None:
        return v
    # numbers with SPICE suffixes inside an expression
    expr = re.sub(r"(?<![a-z_\d.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[fpnumkgt])(?![a-z_\d])",
                  lambda m: repr(float(m.group(1) + (m.group(2) or "")) * _SUFFIX[m.group(3)]),
                  expr.lower())

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id in env:
                return env[node.id]
            raise ValueError(f"unknown parameter {node.id!r}")
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCS):
            return _FUNCS[node.func.id](*[ev(a) for a in node.args])
        raise ValueError(f"unsupported expression {ast.dump(node)}")

    try:
        return float(ev(ast.parse(expr.replace("^", "**"), mode="eval")))
    except (SyntaxError, ValueError, ZeroDivisionError) as exc:
        raise ValueError(f"cannot evaluate {text!r}: {exc}") from exc


def logical_lines(text: str) -> list[str]:
    """SPICE lines with continuations joined, comments dropped, lower case, and
    'a = b' written 'a=b'."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        for mark in (" $ ", " ;", "\t;", "\t$ "):
            i = s.find(mark)
            if i >= 0:
                s = s[:i].rstrip()
        if s.startswith("+"):
            if not out:
                raise GarbledResult(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [re.sub(r"\s*=\s*", "=", s.lower()) for s in out]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str]          # default parameters on the .subckt line
    body: list[str]                 # logical lines between .subckt and .ends
    source: str


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    words, params = [], {}
    for t in tokens:
        if t == "params:":
            continue
        if "=" in t:
            k, v = t.split("=", 1)
            params[k] = v
        else:
            words.append(t)
    return words, params


def parse_netlist(text: str, source: str = "?") -> tuple[dict[str, Subckt], list[str]]:
    """Subcircuits of a SPICE file, and its top-level .param lines."""
    subckts: dict[str, Subckt] = {}
    params: list[str] = []
    cur: Subckt | None = None
    for line in logical_lines(text):
        tok = line.split()
        head = tok[0]
        if head == ".subckt":
            if cur is not None:
                raise GarbledResult(f"{source}: nested .subckt {tok[1]} inside {cur.name}")
            words, p = _split_params(tok[2:])
            cur = Subckt(tok[1], words, p, [], source)
        elif head == ".ends":
            if cur is None:
                raise GarbledResult(f"{source}: .ends with no .subckt")
            subckts.setdefault(cur.name, cur)
            cur = None
        elif cur is not None:
            cur.body.append(line)
        elif head == ".param":
            params.append(line)
    if cur is not None:
        raise GarbledResult(f"{source}: .subckt {cur.name} has no .ends")
    return subckts, params


@dataclass(frozen=True)
class Device:
    path: str          # instance path, e.g. xcol.xc3.xpd0
    kind: str          # nmos or pmos
    w_um: float
    l_um: float
    m: float
    avt: float         # V um

    @property
    def sigma(self) -> float:
        """Threshold sigma in V: Avt / sqrt(W L m), as in the kit's mismatch sections."""
        return self.avt / math.sqrt(self.w_um * self.l_um * self.m)

    @property
    def param(self) -> str:
        return f"@n.{self.path}.nsg13_lv_{self.kind}[delvto]"


def read_avt(path: Path = MISMATCH_LIB) -> dict[str, float]:
    """The kit's threshold matching coefficients (V um) for sg13_lv nmos and pmos."""
    text = Path(path).read_text()
    out = {}
    for kind in ("nmos", "pmos"):
        m = re.search(rf"\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise GarbledResult(f"{path}: no sg13g2_lv_{kind}_delvto_mm")
        out[kind] = float(m.group(1))
    return out


def kit_device_names(models: Path = MODELS) -> set[str]:
    """Names of the kit's device subcircuits (resistors, capacitors, MOS, ...)."""
    names: set[str] = set()
    for f in Path(models).glob("*.lib"):
        for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read_text(errors="replace"),
                             flags=re.IGNORECASE | re.MULTILINE):
            names.add(m.group(1).lower())
    return names


class Library:
    """Subcircuits by name from several files; the first definition of a name wins."""

    def __init__(self, files: list[Path], kit_cells: Path | None = STDCELL,
                 search_dir: Path | None = None):
        self.subckts: dict[str, Subckt] = {}
        self.params: list[str] = []
        self.kit: dict[str, Subckt] = {}
        self.search_dir = Path(search_dir) if search_dir else None
        for f in files:
            self._load(Path(f))
        if kit_cells is not None and Path(kit_cells).exists():
            self.kit, _ = parse_netlist(Path(kit_cells).read_text(), str(kit_cells))
        self.kit_devices = kit_device_names()
        self.unvaried: list[str] = []      # kit devices other than sg13_lv MOS, not varied

    def _load(self, f: Path):
        subs, params = parse_netlist(f.read_text(), str(f))
        for name, s in subs.items():
            self.subckts.setdefault(name, s)
        self.params += params

    def get(self, name: str) -> tuple[Subckt, bool]:
        if name in self.subckts:
            return self.subckts[name], False
        if (name not in self.kit and self.search_dir is not None
                and (self.search_dir / f"{name}.sp").exists()):
            self._load(self.search_dir / f"{name}.sp")      # one block a file
            if name in self.subckts:
                return self.subckts[name], False
        if name in self.kit:
            return self.kit[name], True
        raise GarbledResult(f"subcircuit {name!r} is defined in none of the netlists")

    def global_env(self) -> dict[str, float]:
        env: dict[str, float] = {}
        for line in self.params:
            for tok in line.split()[1:]:
                if "=" in tok:
                    k, v = tok.split("=", 1)
                    try:
                        env[k] = spice_value(v, env)
                    except ValueError:
                        pass
        return env

    def devices(self, top: str = "column", inst: str = "xcol",
                avt: dict[str, float] | None = None) -> tuple[list[Device], list[str]]:
        """Every sg13_lv MOS under `top`, depth first in netlist order, and the names of
        the project subcircuits used (top included)."""
        avt = avt or read_avt()
        used: list[str] = []
        devs: list[Device] = []

        def walk(name, path, env, mult, stack):
            if name in stack:
                raise GarbledResult(f"subcircuit {name} instantiates itself")
            sub, is_kit = self.get(name)
            if not is_kit and name not in used:
                used.append(name)
            local = dict(env)
            for k, v in sub.params.items():
                if k not in local:
                    local[k] = spice_value(v, local)
            for line in sub.body:
                tok = line.split()
                if not tok[0].startswith("x"):
                    continue
                words, p = _split_params(tok)
                model = words[-1]
                ipath = f"{path}.{tok[0]}"
                try:
                    vals = {k: spice_value(v, local) for k, v in p.items()}
                except ValueError as exc:
                    raise GarbledResult(f"{ipath}: {exc}") from exc
                m = vals.get("m", 1.0) * mult
                if model in MOS:
                    if "w" not in vals or "l" not in vals:
                        raise GarbledResult(f"{ipath}: {model} without w and l")
                    kind = MOS[model]
                    devs.append(Device(ipath, kind, vals["w"] * 1e6, vals["l"] * 1e6, m,
                                       avt[kind]))
                elif model in self.kit_devices:
                    self.unvaried.append(f"{ipath} ({model})")
                else:
                    child, _ = self.get(model)
                    cenv = {k: v for k, v in vals.items() if k != "m"}
                    walk(model, ipath, {**self.global_env(), **cenv}, m, stack + (name,))

        walk(top, inst, self.global_env(), 1.0, ())
        return devs, used

    def write(self, names: list[str]) -> str:
        """The named project subcircuits (and the files' .param lines) as one netlist."""
        out = [line for line in self.params]
        for n in names:
            s = self.subckts[n]
            head = " ".join([".subckt", s.name] + s.ports +
                            [f"{k}={v}" for k, v in s.params.items()])
            out += [f"* {s.name}, from {s.source}", head] + s.body + [f".ends {s.name}", ""]
        return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------- models

def nominal_header(text: str) -> str:
    """A header with every *_mismatch / *_stat library section replaced by its nominal
    section: the evaluator's shifts are the only mismatch."""
    return re.sub(r"^(\s*\.lib\s+\S+\s+\w+?)_(?:mismatch|stat)\b", r"\1", text,
                  flags=re.IGNORECASE | re.MULTILINE)


def build_header(process: str, temp: float, vdd: float, res: str = "typ",
                 cap: str = "typ", options: str = "method=gear reltol=1e-3") -> str:
    """Nominal model header for a corner, as signoff writes it for its benches."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process {process!r}")
    return "\n".join([
        f"* nominal models, process {process}, {temp} C, vdd {vdd} V",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}",
        f".option {options}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ""])


def spiceinit() -> str:
    return "\n".join(["set num_threads=1"] +
                     [f"osdi {OSDI / f}" for f in OSDI_FILES] + [""])


def ngspice_binary() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise FileNotFoundError("ngspice is not on PATH: the column evaluator cannot run")
    return exe


# ----------------------------------------------------------------------------- output

_RES = re.compile(r"^HSRES (\d+)(.*)$")
_BEGIN = re.compile(r"^HSBEGIN (\d+)$")
_RB = re.compile(r"^(@\S+\[delvto\])\s*=\s*(\S+)\s*$")


@dataclass
class SampleResult:
    status: str                  # "ok" or "abort"
    end: float = math.nan
    t_wl: float = math.nan
    t_sae: float = math.nan
    v_so: float = math.nan
    v_sob: float = math.nan
    t_wlf: float = math.nan      # WL 50% falling
    v_q: float = math.nan        # the accessed cell's q and qb at the flip check, after WL
    v_qb: float = math.nan       # has fallen and the cell has settled
    text: str = ""               # the sample's block of output, kept for aborts


RES_FIELDS = 8                   # end t_wl t_sae v_so v_sob t_wlf v_q v_qb


def _float(tok: str) -> float | None:
    try:
        v = float(tok)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def parse_output(text: str, expected: list[list[tuple[str, float]]], t_stop: float,
                 crashed: bool = False) -> list[SampleResult]:
    """Read one batch's ngspice standard output.

    expected[k] lists (parameter, value) set for sample k; each must be printed back equal to
    6 significant digits. A completed sample's result line holds RES_FIELDS finite numbers:
    the transient's end, WL and SAE 50% rising, SO and SOB at the margin read, WL 50% falling,
    and the accessed cell's q and qb at the flip check. A sample whose transient stopped short
    of t_stop is an abort; so is a missing one when the process crashed. Anything else missing
    or unparsable (a cell figure too) raises GarbledResult."""
    n = len(expected)
    blocks: dict[int, list[str]] = {}
    results: dict[int, SampleResult] = {}
    cur = None
    for line in text.splitlines():
        s = line.strip()
        m = _BEGIN.match(s)
        if m:
            cur = int(m.group(1))
            if cur != len(blocks):
                raise GarbledResult(f"sample {cur} out of order after {len(blocks)} samples")
            blocks[cur] = []
            continue
        m = _RES.match(s)
        if m:
            k = int(m.group(1))
            if k != cur or k in results:
                raise GarbledResult(f"result line for sample {k} out of order: {s!r}")
            toks = m.group(2).split()
            vals = [_float(t) for t in toks]
            block = "\n".join(blocks.get(k, []))
            if len(toks) >= 1 and vals[0] is not None and vals[0] >= t_stop * (1 - 2e-5):
                if len(toks) != RES_FIELDS or any(v is None for v in vals):
                    raise GarbledResult(f"sample {k}: transient completed but its result line "
                                        f"is garbled: {s!r}")
                results[k] = SampleResult("ok", *vals)
            elif len(toks) >= 1 and vals[0] is not None and vals[0] > 0:
                results[k] = SampleResult("abort", end=vals[0], text=block)
            elif ("aborted" in block.lower() or "timestep too small" in block.lower()
                  or not toks or vals[0] is None):
                results[k] = SampleResult("abort", text=block)
            else:
                raise GarbledResult(f"sample {k}: unreadable result line {s!r}")
            cur = None
            continue
        if cur is not None:
            blocks[cur].append(s)
    for k in range(n):
        if k not in blocks:
            if crashed:
                results[k] = SampleResult("abort", text="(ngspice stopped before this sample)")
                continue
            raise GarbledResult(f"sample {k} of {n} missing from the ngspice output")
        rb = {}
        for s in blocks[k]:
            m = _RB.match(s)
            if m:
                rb[m.group(1)] = m.group(2)
        for par, val in expected[k]:
            got = rb.get(par)
            if got is None:
                raise GarbledResult(f"sample {k}: {par} was not read back (wrong instance "
                                    "path?)")
            g = _float(got)
            if g is None or abs(g - val) > 1e-6 * abs(val) + 1e-12:
                raise GarbledResult(f"sample {k}: {par} read back {got}, set {val:.6e}")
        if k not in results:
            if crashed:
                results[k] = SampleResult("abort", text="\n".join(blocks[k]))
            else:
                raise GarbledResult(f"sample {k} of {n} has no result line")
    extra = set(results) - set(range(n))
    if extra:
        raise GarbledResult(f"results for samples that were not asked: {sorted(extra)}")
    return [results[k] for k in range(n)]


# ----------------------------------------------------------------------------- evaluator

@dataclass
class Timing:
    t_pre: float = 0.2e-9        # PRE_N input rises (precharge and equalise off)
    t_edge: float = 50e-12       # every bench edge, 0 to 100% at the source
    wl_after_pre: float = 0.15e-9
    t_lim: float = 0.40e-9       # WL 50% to SAE 50%
    t_resolve: float | None = None   # SAE 50% to the margin read; None: the time the
                                     # nominal read takes to split SO and SOB by VDD/2
    tolerance: float = 5e-12     # allowed error of each sample's WL-to-SAE time
    wl_off_at_sae: bool = True   # WL falls after SAE, as DONE fires SAE and ends WLEN
    t_wl_off: float | None = None  # SAE 50% rising to WL 50% falling, from the design's read
                                 # (highsigma.readtiming); calibrate() places the WL source's
                                 # fall to hold it. None: the source delay below, unchecked
    wl_off_delay: float = 0.1e-9 # SAE edge to WL fall at the sources: an estimate of the
                                 # WLEN path through the row NAND and WL driver (two gates)
    t_settle: float = 0.5e-9     # WL 50% falling (nominal read) to the flip check of the
                                 # accessed cell. At fast, nominal, the low node is back under
                                 # 20 mV 0.1 ns after WL falls; a cell near its trip point takes
                                 # longer, and one still resolving shows a small difference. The
                                 # transient runs to the check: about 0.53 s a read at fast
                                 # against 0.46 s with 0.2 ns (24 reads, one thread each)


@dataclass
class ColumnEvaluator:
    header: str                        # model header text (nominal sections)
    netlists: list[Path]               # files holding column and its blocks, first wins
    vdd: float
    run_dir: Path
    search_dir: Path | None = None     # where a block still missing is read from, as NAME.sp
    timing: Timing = field(default_factory=Timing)
    row: int = 0                       # accessed row
    stored: int = 0                    # value held by the accessed cell (others: opposite)
    workers: int = 8
    batch_max: int = 32
    max_aborts: int = 20
    stdcell: Path = STDCELL
    options: str = "method=gear"
    tight_options: str = "method=gear reltol=1e-4"
    tight_max_step: float = 1e-12
    footer_w: float = 1e-6             # m, each of the footer's two stacked NMOS: one column's
                                       # share of the rail's 16u (see FOOTER_NOTE)

    def __post_init__(self):
        if not 0 <= self.row < N_ROWS:
            raise ValueError("row must be 0..15")
        if self.stored not in (0, 1):
            raise ValueError("stored must be 0 or 1")
        if not self.timing.wl_off_at_sae:
            raise ValueError("the flip check reads the accessed cell after WL has fallen: "
                             "timing.wl_off_at_sae must be True")
        if not self.footer_w > 0:
            raise ValueError("the footer's width must be positive")
        self.run_dir = Path(self.run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.ngspice = ngspice_binary()
        lib = Library([Path(p) for p in self.netlists], self.stdcell, self.search_dir)
        self.devices, used = lib.devices()
        self.unvaried = lib.unvaried          # kit devices with no threshold variable
        self.blocks = used
        if not self.devices:
            raise GarbledResult("no sg13_lv MOS found under the column subcircuit")
        self.sigmas = np.array([d.sigma for d in self.devices])
        (self.run_dir / "header.spice").write_text(self.header)
        (self.run_dir / "cells.spice").write_text(lib.write(used))
        self._free: queue.Queue = queue.Queue()
        for i in range(max(1, self.workers)):
            wd = self.run_dir / f"w{i}"
            wd.mkdir(exist_ok=True)
            (wd / ".spiceinit").write_text(spiceinit())
            self._free.put(wd)
        self.n_sims = 0
        self.n_retried = 0
        self.aborts: list[dict] = []
        self.t_sae_in: float | None = None
        self.nominal_margin: float | None = None
        self.timing_error_max = 0.0
        self.t_cell: float | None = None      # the flip check's time (calibrate)
        self.t_wlf: float | None = None       # the nominal read's WL 50% falling (calibrate)
        self.n_flips = 0                      # samples whose accessed cell flipped
        self.vvss_peak: float | None = None   # VVSS's peak in the nominal read (calibrate)
        self.last_sa = np.empty(0)            # the last call's SA and cell margins, V
        self.last_cell = np.empty(0)

    @property
    def dim(self) -> int:
        return len(self.devices)

    # deck ------------------------------------------------------------------
    def _times(self):
        tm = self.timing
        t_wl_in = tm.t_pre + tm.t_edge + tm.wl_after_pre
        return t_wl_in

    def deck(self, shifts: np.ndarray, tight: bool, t_sae_in: float, t_read: float,
             t_cell: float, t_stop: float, probe_cell: bool = False) -> str:
        tm, vdd = self.timing, self.vdd
        t_wl_in = self._times()
        # WL falls wl_off_delay after the SAE edge (never before its own rise is done)
        t_wl_off = max(t_sae_in + tm.wl_off_delay, t_wl_in + tm.t_edge + 1e-12)
        nodes = " ".join([f"wl{i}" for i in range(N_ROWS)] +
                         ["pre_n", "wen", "dw", "dwb", "sae", "so", "sob", "vdd", "vddl",
                          "vvss", "0"])
        lines = [
            f"* Jarrow high-sigma read of row {self.row} (stored {self.stored}), "
            f"{len(shifts)} samples; written by highsigma.column",
            f".include {self.run_dir / 'header.spice'}",
            f".include {self.stdcell}",
            f".include {self.run_dir / 'cells.spice'}",
            "* the column's supplies; VVSS behind one column's share of the rail's footer",
            "vdd vdd 0 {vdd}",
            "vddl vddl 0 {vdd}",
            *FOOTER_NOTE,
            f"xft0 vvss vdd vft 0 sg13_lv_nmos w={self.footer_w:.4g} l=0.13u",
            f"xft1 vft vdd 0 0 sg13_lv_nmos w={self.footer_w:.4g} l=0.13u",
            "xvvw vvss 0 cparasitic c=30f",
            "* the bench's own drivers and loads on their own supply",
            "vbench vbench 0 {vdd}",
            f"vprein prein 0 pwl(0 0 {tm.t_pre:.6e} 0 {tm.t_pre + tm.t_edge:.6e} {{vdd}})",
            "xbpre pre_n prein vbench 0 sg13g2_buf_4",
            f"vwlin wlin 0 pwl(0 0 {t_wl_in:.6e} 0 {t_wl_in + tm.t_edge:.6e} {{vdd}}" + (
                f" {t_wl_off:.6e} {{vdd}} {t_wl_off + tm.t_edge:.6e} 0)" if tm.wl_off_at_sae
                else ")"),
            "* WL from the row's driver as the decoder has it (1.5u/1.2u inverter on the logic",
            "* supply, fed here by a kit inverter), loaded by the other 15 columns' access gates",
            "* and the drawn row's extracted wire (57 fF), so that its edges are a row's",
            f"xbwl wln wlin vbench 0 sg13g2_inv_2",
            f"xwdp wl{self.row} wln vddl vddl sg13_lv_pmos w=1.5u l=0.13u",
            f"xwdn wl{self.row} wln 0 0 sg13_lv_nmos w=1.2u l=0.13u",
            f"xwlg 0 wl{self.row} 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30",
            f"xwlw wl{self.row} 0 cparasitic c=57f",
            f"vsaein saein 0 pwl(0 0 {t_sae_in:.6e} 0 {t_sae_in + tm.t_edge:.6e} {{vdd}})",
            "* SAE from the control's x8 inverter (fed by a kit inverter, as by its NAND2), loaded by",
            "* the other 15 sense amplifiers' SAE gates (tail and reset devices) and the drawn",
            "* columns' extracted SAE wire (16 x 4.6 fF) with its stub from the control (2 fF)",
            "xbsae saen saein vbench 0 sg13g2_inv_2",
            "xdsae sae saen vddl 0 sg13g2_inv_8",
            "xsaen 0 sae 0 0 sg13_lv_nmos w=1u l=0.13u m=15",
            "xsaep vddl sae vddl vddl sg13_lv_pmos w=1.4u l=0.13u m=15",
            "xsaew sae 0 cparasitic c=76f",
            "* the column's schematic has no wire: the drawn bitlines' extracted wire (9.5 fF)",
            "xwbl xcol.bl 0 cparasitic c=9.5f",
            "xwblb xcol.blb 0 cparasitic c=9.5f",
        ]
        lines += [f"vwl{i} wl{i} 0 0" for i in range(N_ROWS) if i != self.row]
        lines += ["vwen wen 0 0", "vdw dw 0 0", "vdwb dwb 0 0",
                  f"xcol {nodes} column",
                  "xlso so_n so vbench 0 sg13g2_inv_1",
                  "xlsob sob_n sob vbench 0 sg13g2_inv_1"]
        for i in range(N_ROWS):
            q = self.stored if i == self.row else 1 - self.stored
            lines.append(f".ic v(xcol.xc{i}.q)={'{vdd}' if q else 0} "
                         f"v(xcol.xc{i}.qb)={0 if q else '{vdd}'}")
        half = f"{vdd / 2:.6g}"
        tran = (f"tran 1p {t_stop:.6e} 0 {self.tight_max_step:.3e}" if tight
                else f"tran 5p {t_stop:.6e}")
        q, qb = f"v(xcol.xc{self.row}.q)", f"v(xcol.xc{self.row}.qb)"
        lines += [".control", "set num_threads=1", "set numdgt=12",
                  f"option noinit {self.tight_options if tight else self.options}",
                  f"save v(wl{self.row}) v(sae) v(so) v(sob) {q} {qb}" +
                  (" v(vvss)" if probe_cell else "")]
        for k, sh in enumerate(shifts):
            lines.append(f"echo HSBEGIN {k}")
            lines += [f"alter {d.param}={v:.5e}" for d, v in zip(self.devices, sh)]
            lines += [f"print {d.param}" for d in self.devices]
            lines += [tran,
                      f"meas tran hs_twl{k} when v(wl{self.row})={half} rise=1",
                      f"meas tran hs_tsae{k} when v(sae)={half} rise=1",
                      f"meas tran hs_so{k} find v(so) at={t_read:.6e}",
                      f"meas tran hs_sob{k} find v(sob) at={t_read:.6e}",
                      f"meas tran hs_twlf{k} when v(wl{self.row})={half} fall=1",
                      f"meas tran hs_q{k} find {q} at={t_cell:.6e}",
                      f"meas tran hs_qb{k} find {qb} at={t_cell:.6e}"]
            if probe_cell:
                right = "v(so)-v(sob)" if self.stored else "v(sob)-v(so)"
                lines += [f"meas tran hs_q0_{k} find {q} at={tm.t_pre:.6e}",
                          f"let hs_md{k} = {right}",
                          f"meas tran hs_tres{k} when hs_md{k}={half} rise=1",
                          f"meas tran hs_vv{k} max v(vvss)",
                          f"echo HSCELL {k} $&hs_q0_{k} $&hs_tres{k} $&hs_vv{k}"]
            lines += [f"let hs_end{k} = time[length(time)-1]",
                      f"echo HSRES {k} $&hs_end{k} $&hs_twl{k} $&hs_tsae{k} $&hs_so{k} "
                      f"$&hs_sob{k} $&hs_twlf{k} $&hs_q{k} $&hs_qb{k}",
                      "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    # running ---------------------------------------------------------------
    def _run_batch(self, shifts: np.ndarray, tight: bool, t_sae_in, t_read, t_cell, t_stop,
                   probe_cell=False):
        wd = self._free.get()
        try:
            deck = self.deck(shifts, tight, t_sae_in, t_read, t_cell, t_stop, probe_cell)
            (wd / "batch.sp").write_text(deck)
            env = dict(os.environ, SPICE_USERINIT_DIR=str(wd), OMP_NUM_THREADS="1")
            with open(wd / "batch.log", "w") as out, open(wd / "batch.err", "w") as err:
                proc = subprocess.run([self.ngspice, "-b", "batch.sp"], cwd=wd, env=env,
                                      stdout=out, stderr=err, stdin=subprocess.DEVNULL)
            text = (wd / "batch.log").read_text(errors="replace")
            expected = [[(d.param, float(f"{v:.5e}")) for d, v in zip(self.devices, sh)]
                        for sh in shifts]
            res = parse_output(text, expected, t_stop, crashed=proc.returncode != 0)
            cells = {}
            if probe_cell:
                for line in text.splitlines():
                    m = re.match(r"^HSCELL (\d+) (\S+)(?: (\S+))?(?: (\S+))?$", line.strip())
                    if m:
                        cells[int(m.group(1))] = (_float(m.group(2)),
                                                  _float(m.group(3) or "nan"),
                                                  _float(m.group(4) or "nan"))
            return res, cells, proc.returncode
        finally:
            self._free.put(wd)

    def _run(self, shifts: np.ndarray, tight: bool, t_sae_in, t_read, t_cell, t_stop):
        n = len(shifts)
        size = max(1, min(self.batch_max, math.ceil(n / max(1, self.workers))))
        chunks = [np.arange(i, min(n, i + size)) for i in range(0, n, size)]
        out: list[SampleResult | None] = [None] * n
        with ThreadPoolExecutor(max_workers=max(1, self.workers)) as ex:
            futs = [(c, ex.submit(self._run_batch, shifts[c], tight, t_sae_in, t_read, t_cell,
                                  t_stop))
                    for c in chunks]
            for c, f in futs:
                res, _, _ = f.result()
                for i, r in zip(c, res):
                    out[i] = r
        return out

    def calibrate(self):
        """Place SAE so that WL 50% to SAE 50% is the timing limit (the kit buffers' delays
        are measured, not assumed), and, when timing.t_wl_off is given, the WL source's fall so
        that SAE 50% to WL 50% falling is that time; check that the accessed cell holds its .ic
        value; place the flip check timing.t_settle after the nominal read's WL 50% falling."""
        tm = self.timing
        t_wl_in = self._times()
        t_sae_in = t_wl_in + tm.t_lim
        zero = np.zeros((1, self.dim))
        if tm.t_wl_off is not None and tm.wl_off_delay < tm.t_wl_off:
            # first guess: the design's own SAE-to-WL-fall time. The 0.1 ns estimate let the
            # WL source fall 0.23 ns after it rose at a 0.13 ns timing limit (make yield-mc's
            # pilots), before the row's driver had raised WL to half the supply
            tm.wl_off_delay = tm.t_wl_off
        for _ in range(6):
            t_read = t_sae_in + tm.t_edge / 2 + (tm.t_resolve or 1.5e-9) + 100e-12
            t_stop = max(t_read, t_sae_in + tm.wl_off_delay + tm.t_edge + 0.5e-9
                         + tm.t_settle) + 20e-12
            res, cells, rc = self._run_batch(zero, False, t_sae_in, t_read, t_stop - 10e-12,
                                             t_stop, probe_cell=True)
            r = res[0]
            if r.status != "ok":
                raise SimulatorAbort(f"the nominal read aborted (ngspice exit {rc}): "
                                     f"{r.text[-2000:]}")
            q, t_half, vv_peak = cells.get(0, (None, None, None))
            t_wlf = r.t_wlf
            want = self.vdd if self.stored else 0.0
            if q is None or abs(q - want) > 0.1 * self.vdd:
                raise GarbledResult(f"the accessed cell xcol.xc{self.row}.q is {q} V before "
                                    f"the read, not {want} V: check its .ic node names")
            err = (r.t_sae - r.t_wl) - tm.t_lim
            err_off = 0.0
            if not t_wlf > r.t_sae:
                raise GarbledResult("the nominal read's WL never fell after SAE")
            if tm.t_wl_off is not None:
                err_off = (t_wlf - r.t_sae) - tm.t_wl_off
            if abs(err) < 0.2e-12 and abs(err_off) < 0.5e-12:
                break
            t_sae_in -= err
            tm.wl_off_delay -= err_off
        else:
            raise GarbledResult(f"SAE and the WL fall could not be placed at the design's timing "
                                f"(errors {err:.3g} s, {err_off:.3g} s)")
        self.t_sae_in = t_sae_in
        self.wl_off_measured = t_wlf - r.t_sae
        if vv_peak is None:
            raise GarbledResult("the nominal read printed no VVSS peak")
        self.vvss_peak = vv_peak              # V, VVSS's highest in the nominal read
        if tm.t_resolve is None:
            if t_half is None or not t_half > r.t_sae:
                raise GarbledResult("the nominal read never split SO and SOB by VDD/2 the "
                                    "right way within 1.5 ns of SAE")
            tm.t_resolve = round(t_half - r.t_sae, 13)
        self.t_read = r.t_sae + tm.t_resolve
        self.t_wlf = t_wlf
        self.t_cell = t_wlf + tm.t_settle
        self.t_stop = max(self.t_read, self.t_cell) + 20e-12
        self.nominal_margin = None
        self.nominal_margin = float(self(zero)[0])
        self.nominal_sa, self.nominal_cell = float(self.last_sa[0]), float(self.last_cell[0])
        self.n_sims -= 1                      # the nominal read is calibration, not a sample
        self.n_flips = 0

    def split_time(self, split: float) -> float:
        """Time from WL 50% until the nominal bitline split (falling line below the other,
        nets xcol.bl and xcol.blb) first reaches `split` volts, before the SA fires."""
        tm = self.timing
        t_wl_in = self._times()
        t_sae_in = t_wl_in + 1.8e-9
        # the result line holds the WL fall and the cell check: run past them
        t_stop = t_sae_in + tm.wl_off_delay + tm.t_edge + 0.5e-9
        deck = self.deck(np.zeros((1, self.dim)), False, t_sae_in, t_sae_in - 10e-12,
                         t_stop - 10e-12, t_stop)
        far, near = ("xcol.bl", "xcol.blb") if self.stored == 0 else ("xcol.blb", "xcol.bl")
        deck = deck.replace(f"save v(wl{self.row})", f"save v({far}) v({near}) v(wl{self.row})")
        deck = deck.replace(
            "let hs_end0", f"let hs_sp = v({near})-v({far})\n"
            f"meas tran hs_split when hs_sp={split:.6g} rise=1\n"
            "echo HSSPLIT $&hs_split\nlet hs_end0")
        wd = self._free.get()
        try:
            (wd / "split.sp").write_text(deck)
            env = dict(os.environ, SPICE_USERINIT_DIR=str(wd), OMP_NUM_THREADS="1")
            out = subprocess.run([self.ngspice, "-b", "split.sp"], cwd=wd, env=env, text=True,
                                 capture_output=True, stdin=subprocess.DEVNULL).stdout
        finally:
            self._free.put(wd)
        res = parse_output(out, [[(d.param, 0.0) for d in self.devices]], t_stop)[0]
        m = re.search(r"^HSSPLIT (\S+)\s*$", out, re.MULTILINE)
        t = _float(m.group(1)) if m else None
        if res.status != "ok" or t is None or not t < res.t_sae:
            raise GarbledResult(f"the bitline split never reached {split * 1e3:.0f} mV "
                                f"(nets {far}, {near}) within 1.8 ns of WL")
        return t - res.t_wl

    def margins(self, res: list[SampleResult]) -> np.ndarray:
        """min(SA margin, cell margin), V, each signed positive where the read is right: the
        SA margin is SO - SOB (stored 1) or SOB - SO (stored 0) at the margin read; the cell
        margin is the accessed cell's q - qb (stored 1) or qb - q (stored 0) at the flip check,
        timing.t_settle after WL has fallen, so a read that flipped the cell fails with a
        negative margin of about the supply. Nominally the cell margin is about VDD and the
        SA margin about VDD/2, so the minimum is the SA's and its grading near the SA's
        boundary is kept; near a flip the cell margin is graded only where the cell is still
        resolving at the check (a cell's flip is a switch, not a slope). An aborted read
        counts as failing (ABORT_MARGIN)."""
        sign = 1.0 if self.stored else -1.0
        m = np.empty(len(res))
        self.last_sa = np.full(len(res), np.nan)
        self.last_cell = np.full(len(res), np.nan)
        for i, r in enumerate(res):
            if r.status == "ok":
                terr = abs((r.t_sae - r.t_wl) - self.timing.t_lim)
                self.timing_error_max = max(self.timing_error_max, terr)
                if terr > self.timing.tolerance:
                    raise GarbledResult(f"sample {i}: WL to SAE was {r.t_sae - r.t_wl:.4e} s, "
                                        f"not the timing limit {self.timing.t_lim:.4e} s")
                if not (r.t_sae < r.t_wlf and abs(r.t_wlf - self.t_wlf) <= self.timing.tolerance):
                    raise GarbledResult(f"sample {i}: WL fell at {r.t_wlf:.4e} s, not at the "
                                        f"nominal read's {self.t_wlf:.4e} s: the flip check "
                                        f"at {self.t_cell:.4e} s would not follow the read")
                sa = sign * (r.v_so - r.v_sob)
                cell = sign * (r.v_q - r.v_qb)
                self.last_sa[i], self.last_cell[i] = sa, cell
                self.n_flips += int(cell <= 0)
                m[i] = min(sa, cell)
            else:
                m[i] = ABORT_MARGIN
        return m

    def __call__(self, x: np.ndarray) -> np.ndarray:
        x = np.atleast_2d(np.asarray(x, dtype=float))
        if x.shape[1] != self.dim:
            raise ValueError(f"samples have {x.shape[1]} variables, the column {self.dim}")
        if not np.all(np.isfinite(x)):
            raise ValueError("non-finite sample")
        if self.t_sae_in is None:
            self.calibrate()
        shifts = x * self.sigmas
        res = self._run(shifts, False, self.t_sae_in, self.t_read, self.t_cell, self.t_stop)
        bad = [i for i, r in enumerate(res) if r.status != "ok"]
        if bad:
            self.n_retried += len(bad)
            again = self._run(shifts[bad], True, self.t_sae_in, self.t_read, self.t_cell,
                              self.t_stop)
            for i, r in zip(bad, again):
                res[i] = r
                if r.status != "ok":
                    self.aborts.append({"sample": self.n_sims + i, "x": x[i].tolist(),
                                        "output": r.text[-2000:]})
            if len(self.aborts) > self.max_aborts:
                raise SimulatorAbort(f"{len(self.aborts)} reads aborted even with "
                                     f"'{self.tight_options}' (limit {self.max_aborts})")
        self.n_sims += len(x)
        return self.margins(res)


def netlists_from_env(root: Path) -> tuple[list[Path], Path]:
    """The column's sources and the folder of the project's blocks: signoff's cells
    ($SIGNOFF_NETLIST) first, then the project's netlist/column.sp (the levels above the
    leaves are included by the benches, not listed as cells); a block found in neither is
    read from netlist/NAME.sp."""
    files: list[Path] = []
    if os.environ.get("SIGNOFF_NETLIST"):
        files.append(Path(os.environ["SIGNOFF_NETLIST"]))
    nl = Path(root) / "netlist"
    if (nl / "column.sp").exists():
        files.append(nl / "column.sp")
    return files, nl
