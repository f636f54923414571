#!/usr/bin/env python3
"""Synthesise the sequencer (rtl/jarrow_seq.sv) to IHP SG13G2 standard cells and
write its transistor-level subcircuit netlist/seq.sp.

    python3 scripts/gen_seq.py            write netlist/seq.sp
    python3 scripts/gen_seq.py --check    exit 1 if netlist/seq.sp differs from a fresh run

Yosys reads the RTL with read_slang, synthesises it flat, maps flip-flops and logic to
the kit's typical Liberty with an allow-list of ordinary cells (flip-flops with an
asynchronous reset, simple gates, tie cells: no scan, latch, clock-gate, tristate,
delay or filler cells), and writes JSON. This script then writes each cell as a
subcircuit call with the port order of the kit's SPICE library, every cell's VDD on
VDDL. The output depends only on the RTL, the kit and the Yosys version, so two runs
give the same file. Standard library only.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "jarrow_seq.sv"
OUT = ROOT / "netlist" / "seq.sp"
TOP = "jarrow_seq"
SUBCKT = "seq"
PORTS = ["CLK", "PD", "RSTN", "RDY", "ISO", "PARK"]  # then VDDL VSS

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE_LIB = STDCELL / "spice" / "sg13g2_stdcell.spice"

# Cells the mapper may use; every other Liberty cell is passed as -dont_use.
ALLOWED = {
    "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1",
    "sg13g2_inv_1", "sg13g2_buf_1",
    "sg13g2_nand2_1", "sg13g2_nand2b_1", "sg13g2_nand3_1", "sg13g2_nand3b_1",
    "sg13g2_nand4_1",
    "sg13g2_nor2_1", "sg13g2_nor2b_1", "sg13g2_nor3_1", "sg13g2_nor4_1",
    "sg13g2_and2_1", "sg13g2_and3_1", "sg13g2_and4_1",
    "sg13g2_or2_1", "sg13g2_or3_1", "sg13g2_or4_1",
    "sg13g2_a21o_1", "sg13g2_a21oi_1", "sg13g2_a22oi_1", "sg13g2_a221oi_1",
    "sg13g2_o21ai_1", "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
    "sg13g2_tiehi", "sg13g2_tielo",
}


def liberty_cells(path):
    text = path.read_text()
    return sorted(set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M)))


def spice_ports(path):
    ports = {}
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt":
            ports[f[1]] = f[2:]
    return ports


def yosys_version():
    out = subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=True).stdout
    return out.split("(")[0].strip()


def run_yosys(tmp):
    dont_use = " ".join(f"-dont_use {c}" for c in liberty_cells(LIBERTY) if c not in ALLOWED)
    js = tmp / "seq.json"
    # -nofsm keeps the RTL's state code: its bits are the outputs, and the
    # unused codes keep their way back to WAKE.
    script = f"""
read_liberty -lib {LIBERTY}
read_slang {RTL} --top {TOP}
hierarchy -check -top {TOP}
synth -flatten -nofsm -top {TOP}
dfflibmap -liberty {LIBERTY} {dont_use}
abc -liberty {LIBERTY} {dont_use}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit
tee -o {tmp / 'stat.txt'} stat -liberty {LIBERTY}
write_json {js}
"""
    (tmp / "seq.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    r = subprocess.run(["yosys", "-q", "-s", str(tmp / "seq.ys")], cwd=tmp, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        raise SystemExit("gen_seq: yosys failed")
    area = re.search(r"Chip area for .*?:\s*([0-9.]+)", (tmp / "stat.txt").read_text())
    return json.loads(js.read_text()), (float(area.group(1)) if area else None)


def build_netlist(design):
    mod = design["modules"][TOP]
    spice = spice_ports(SPICE_LIB)

    # Bit number -> net name: ports keep their names, named registers theirs
    # (state[1] -> state_1), the rest n1, n2, ... in a fixed order.
    name = {}
    for p in PORTS:
        bits = mod["ports"][p]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise SystemExit(f"gen_seq: port {p} is not a single net")
        name[bits[0]] = p
    for net in sorted(mod["netnames"]):
        info = mod["netnames"][net]
        if info.get("hide_name"):
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
        for i, b in enumerate(info["bits"]):
            if isinstance(b, int) and b not in name:
                name[b] = base if len(info["bits"]) == 1 else f"{base}_{i}"

    cells = []
    for cname, cell in mod["cells"].items():
        ctype = cell["type"]
        if ctype not in ALLOWED:
            raise SystemExit(f"gen_seq: cell {cname} of type {ctype} is not allowed")
        cells.append((ctype, cell["connections"]))

    # Flip-flops first, then by type, by named output, by connections.
    def order(item):
        ctype, conn = item
        outs = [name.get(b, "") for pin in ("Q", "X", "Y", "L_HI", "L_LO")
                for b in conn.get(pin, [])]
        return (not ctype.startswith("sg13g2_df"), ctype, outs,
                sorted((p, tuple(map(str, v))) for p, v in conn.items()))

    cells.sort(key=order)
    counter = 0
    for _, conn in cells:
        for pin in sorted(conn):
            for b in conn[pin]:
                if not isinstance(b, int):
                    raise SystemExit(f"gen_seq: constant {b!r} left on pin {pin}")
                if b not in name:
                    counter += 1
                    name[b] = f"n{counter}"

    lines, count, drivers = [], {}, {}
    for i, (ctype, conn) in enumerate(cells, 1):
        for pin in ("Q", "X", "Y"):
            for b in conn.get(pin, []):
                if name.get(b) in PORTS:
                    drivers[name[b]] = f"{ctype} x{i}"
        nets = []
        for port in spice[ctype]:
            if port == "VDD":
                nets.append("VDDL")
            elif port == "VSS":
                nets.append("VSS")
            elif port in conn:
                nets.append(name[conn[port][0]])
            elif port == "Q_N":
                nets.append(f"nc_{i}")  # unused inverted output, left open
            else:
                raise SystemExit(f"gen_seq: {ctype} pin {port} unconnected")
        lines.append(f"x{i} {' '.join(nets)} {ctype}")
        count[ctype] = count.get(ctype, 0) + 1
    return lines, count, drivers


def render(lines, count, drivers, version):
    kinds = [f"{sum(count.values())} cells:"]
    for c, n in sorted(count.items()):  # a line at most 90 characters, a kind never split
        item = f"{n} {c},"
        if len(kinds[-1]) + 1 + len(item) > 88:
            kinds.append("  " + item)
        else:
            kinds[-1] += " " + item
    kinds[-1] = kinds[-1][:-1] + "."
    head = [
        "* seq: power-down and wake-up sequencer of the Jarrow macro (logic domain, on VDDL).",
        "* GENERATED by scripts/gen_seq.py from rtl/jarrow_seq.sv; do not edit by hand.",
        "* Regenerate with: python3 scripts/gen_seq.py",
        f"* Synthesised with {version} to the kit's standard cells (typical Liberty,",
        "* 1.20 V, 25 C); SPICE port order from the kit's standard-cell SPICE library.",
        *("* " + k for k in kinds),
        "* Every cell's VDD is VDDL. No wire loads here: they sit in the level above.",
        "* Ports: CLK PD (sampled on CLK) RSTN (asynchronous, active low) in; RDY ISO PARK out.",
        "* Output drivers: " + ", ".join(f"{p} {drivers[p]}" for p in PORTS[3:]) + ".",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)} VDDL VSS",
    ]
    return "\n".join(head + lines + [f".ends {SUBCKT}", ""])


def generate():
    with tempfile.TemporaryDirectory(dir="/tmp") as d:
        design, area = run_yosys(Path(d))
    lines, count, drivers = build_netlist(design)
    return render(lines, count, drivers, yosys_version()), count, area


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true",
                    help="compare netlist/seq.sp with a fresh generation, write nothing")
    ap.add_argument("-o", "--output", type=Path, default=OUT)
    args = ap.parse_args()
    text, count, area = generate()
    if args.check:
        old = args.output.read_text() if args.output.exists() else ""
        if old != text:
            print(f"gen_seq: {args.output} differs from a fresh generation")
            return 1
        print(f"gen_seq: {args.output} is up to date")
        return 0
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"gen_seq: wrote {args.output}: {sum(count.values())} cells, "
          f"{area} um2 of cell area (Liberty)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
