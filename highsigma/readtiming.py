"""The design's read timing at a corner: one run of the short read bench (bench/read_short.sp,
the whole macro doing one write and two reads) with nominal models, and its printed figures.

The yield evaluator takes from it the WL-to-SAE time (WL 50% rising to SAE 50% rising) and the
WL fall after SAE (SAE 50% rising to WL 50% falling), the worse of the two reads: the shorter
WL-to-SAE time and the longer WL fall (the bitlines split longer with SAE already fired).

The deck is the bench as written, behind a header that signoff would give it at the corner
(the kit's corner libraries, the project's [spice] options, the kit's standard cells and the
leaf netlists of [library] cells in signoff/jarrow.toml), run by ngspice on one thread in its own
folder. A run that prints no figure, or an Error, raises GarbledResult.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .column import MODELS, STDCELL, ngspice_binary, spiceinit
from .estimator import GarbledResult

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "read_short.sp"
CONFIG = ROOT / "signoff" / "jarrow.toml"
LIMITS = ROOT / "signoff" / "jarrow.limits.toml"
READS = (6, 7)
# "name = value", and a measure's "name = value from= ... to= ..." or "... at= ..."
FIG = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s+(from|at)=.*)?$",
                 re.IGNORECASE)
# an ngspice error line, an aborted run or a too-small time step
ERR = re.compile(r"^\s*(error\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small",
                 re.IGNORECASE)


def corner(name: str) -> dict:
    with open(LIMITS, "rb") as f:
        for c in tomllib.load(f).get("corner", []):
            if c["name"] == name:
                return c
    raise ValueError(f"unknown corner {name!r}")


def project_options() -> tuple[list[str], str]:
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    cells = cfg["library"]["cells"]
    pattern = cfg["library"]["schematic"]
    files = [str(ROOT / pattern.format(cell=c)) for c in cells]
    return files, cfg.get("spice", {}).get("options", "method=gear reltol=1e-4")


def header(c: dict, vdd: float | None = None, column: Path | None = None) -> str:
    """Nominal corner header for the whole macro, as signoff writes one for a deck. With
    `column`, the drawn column's extracted netlist stands in for the column's schematic (which
    has no wire: its bitline and wordline wires come only from the extraction)."""
    files, options = project_options()
    if column is not None:
        files = [str(Path(column).resolve()) if Path(f).name == "column.sp" else f
                 for f in files]
    v = c["vdd"] if vdd is None else vdd
    return "\n".join([
        f"* nominal models, corner {c['name']}: process {c['process']}, {v} V, {c['temp']} C",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{c['process']}",
        f".lib {MODELS / 'cornerRES.lib'} res_{c.get('res', 'typ')}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{c.get('cap', 'typ')}",
        f".option {options}",
        f".temp {c['temp']}",
        f".param vdd={v}",
        f".include {STDCELL}",
        *[f".include {f}" for f in files],
        ""])


def cell_nodes(text: str, extracted: bool) -> str:
    """The decks name a bitcell's nodes as the extraction does (xcR_q, flat in the column), as
    signoff simulates them; the schematic column holds them as xcR.q."""
    if extracted:
        return re.sub(r"(xcol\d*)\.(xc\d+)\.(qb?)\b", r"\1.\2_\3", text)
    return re.sub(r"(xcol\d*)\.(xc\d+)_(qb?)\b", r"\1.\2.\3", text)


def deck(c: dict, vdd: float | None = None, bench: Path = BENCH,
         column: Path | None = None) -> str:
    lines = Path(bench).read_text().splitlines()
    body = []
    for s in lines[1:]:
        if column is not None and re.match(r"^\.include\s+netlist/column\.sp", s):
            continue                      # the extracted column comes in the header
        s = re.sub(r"^\.include\s+(netlist/\S+)", lambda m: f".include {ROOT / m.group(1)}", s)
        body.append(cell_nodes(s, column is not None))
    return "\n".join([lines[0], header(c, vdd, column), *body, ""])


@dataclass
class ReadTiming:
    corner: str
    vdd: float
    figures: dict[str, float]
    wall_s: float
    run_dir: Path
    column: Path | None = None

    @property
    def t_wl_sae(self) -> float:
        """s: the shorter WL-to-SAE time of the two reads."""
        return 1e-9 * min(self.figures[f"t_wl_sae_ns_{r}"] for r in READS)

    @property
    def t_sae_wloff(self) -> float:
        """s: the longer SAE-to-WL-fall time of the two reads."""
        return 1e-9 * max(self.figures[f"t_sae_wloff_ns_{r}"] for r in READS)

    def source(self) -> str:
        col = "extracted column" if self.column else "schematic column (no wire)"
        return (f"bench/read_short.sp at {self.corner}, {self.vdd} V, nominal models, {col}, "
                f"run in the same command as this record: WL-SAE {self.t_wl_sae * 1e9:.4f} ns, "
                f"SAE to WL fall {self.t_sae_wloff * 1e9:.4f} ns, split "
                f"{self.figures['bl_split_mv']:.1f} mV, errors {self.figures['errors']:.0f}")


def figures(text: str, what: str, error=GarbledResult) -> dict[str, float]:
    """The figures a run printed ("name = value"), lower-cased; an error line, an aborted run
    or a too-small time step raises `error` (the model's command bench passes its own)."""
    figs: dict[str, float] = {}
    for line in text.splitlines():
        if ERR.search(line):
            raise error(f"{what}: {line.strip()}")
        m = FIG.match(line.strip())
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def parse(text: str) -> dict[str, float]:
    return figures(text, "read_short")


NEEDED = [f"{k}_{r}" for r in READS for k in ("t_wl_sae_ns", "t_sae_wloff_ns", "split_mv")] + \
    ["t_access_ns", "bl_split_mv", "errors", "i_read_ua"]


def run(corner_name: str, run_dir: Path, vdd: float | None = None,
        bench: Path = BENCH, require_correct: bool = True,
        column: Path | None = None) -> ReadTiming:
    c = corner(corner_name)
    v = float(c["vdd"] if vdd is None else vdd)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit() + "set norefvalue\n")
    if column is not None and not Path(column).is_file():
        raise GarbledResult(f"read_short: no extracted column at {column}")
    (run_dir / "run.sp").write_text(deck(c, v, bench, column))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir), OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(run_dir / "run.log", "w") as out:
        proc = subprocess.run([ngspice_binary(), "-b", "run.sp"], cwd=run_dir, env=env,
                              stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.time() - t0
    text = (run_dir / "run.log").read_text(errors="replace")
    figs = parse(text)
    missing = [k for k in NEEDED if k not in figs or not math.isfinite(figs[k])]
    if proc.returncode != 0 or missing:
        raise GarbledResult(f"read_short at {corner_name}: ngspice exit {proc.returncode}, "
                            f"figures missing: {missing} (log {run_dir / 'run.log'})")
    if require_correct and figs["errors"] != 0:
        raise GarbledResult(f"read_short at {corner_name}: {figs['errors']:.0f} bits read "
                            "wrong: the design does not read, so it has no read timing")
    return ReadTiming(corner_name, v, figs, wall, run_dir, column)
