#!/usr/bin/env python3
"""Write benches/stack_probes.inc: the bias bench's measures of every HBT's VCB and VCE.

The rows headroom and headroom_hot take the least VCB of any transconductor, quad or cascode
HBT (the HBTs of dewmix_gm and dewmix_quad); the row vce_max the largest VCE of any HBT in the
whole circuit. This script walks the netlists in cells/ from the top cell `dewmix`, instance
XDUT in the benches, finds every npn13G2 and writes a control block that runs after the
bench's transient and takes, over every time point of it,

    vcb_min_v = min over devices of vecmin(v(c) - v(b))
    vce_max_v = max over devices of vecmax(v(c) - v(e))

reading each device's terminals by its node names, and echoes which device binds (named as in
the cells). A cell drawn in signoff/dewmix.toml (a layout key) runs extracted, and its netlist
is flat: below its instance the levels are joined with '_' (xdut.xcore.xgmi.x is
xdut.xcore.xgmi_x), while `signoff sim --schematic` keeps the '.'. So names below a drawn
instance's children are joined by the control variable named after the instance (xcore:
core_sep), which the bench sets to '_' or '.' from the names it finds before its transient.
The bench includes the file after its own control block, so that the transient has run.
The output is generated: run `python3 tools/stack_probes.py` after a cell or the drawn set
changes; `--check` fails when the committed file is not what they give now.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "stack_probes.inc"
TOP, INSTANCE = "dewmix", "xdut"
TOP_NODES = "vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn".split()
HEADROOM_CELLS = {"dewmix_gm", "dewmix_quad"}
CONFIG = ROOT / "signoff" / "dewmix.toml"


def drawn_cells(config_path=CONFIG):
    """Cells that the configuration simulates from their layout."""
    if not config_path.is_file():
        sys.exit(f"stack_probes: no {config_path}")
    config = tomllib.loads(config_path.read_text())
    library = config.get("library", {})
    drawn = {c["name"].lower() for c in config.get("cell", []) if "layout" in c}
    if "layout" in library:
        drawn |= {c.lower() for c in library.get("cells", [])}
    return drawn


def read_cells(folder=ROOT / "cells"):
    cells = {}
    for path in sorted(folder.glob("*.sp")):
        lines, current = [], None
        text = path.read_text().replace("\n+", " ")
        for raw in text.split("\n"):
            line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "inst": []}
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                cells[current]["inst"].append((head, nodes[:-1], nodes[-1]))
    return cells


def hbts(cells, drawn, cell, path, label, nodes, join="."):
    """(cell, name as in the cells, c, b, e) for every npn13G2 below `cell`; `path` spells the
    instance as the simulator names it, `label` as the cells do, and `join` joins the names
    inside `cell` (a separator variable below a drawn instance's children)."""
    ports = cells[cell]["ports"]
    if len(ports) != len(nodes):
        sys.exit(f"stack_probes: {cell} has {len(ports)} ports, instance {label} gives {len(nodes)}")
    where = dict(zip(ports, nodes))

    def node(name):
        if name in ("0", "gnd") and name not in where:
            return "0"
        return where.get(name, f"{path}{join}{name}")

    below = join
    if cell in drawn:
        if join != ".":
            sys.exit(f"stack_probes: drawn cell {cell} sits inside another drawn cell ({label})")
        below = "{$" + path.split(".")[-1].removeprefix("x") + "_sep}"
    found = []
    for inst, inodes, sub in cells[cell]["inst"]:
        if sub == "npn13g2":
            c, b, e = (node(n) for n in inodes[:3])
            found.append((cell, f"{label}.{inst}", c, b, e))
        elif sub in cells:
            found += hbts(cells, drawn, sub, f"{path}{join}{inst}", f"{label}.{inst}",
                          [node(n) for n in inodes], below)
    return found


def v(n):
    return "0" if n == "0" else f"v({n})"


def text(cells_folder=ROOT / "cells", config_path=CONFIG):
    cells = read_cells(cells_folder)
    if TOP not in cells:
        sys.exit(f"stack_probes: no subcircuit {TOP} in cells/")
    devices = hbts(cells, drawn_cells(config_path), TOP, INSTANCE, INSTANCE, TOP_NODES)
    missing = HEADROOM_CELLS - {d[0] for d in devices}
    if missing:
        sys.exit(f"stack_probes: no HBT found in {', '.join(sorted(missing))}")
    vcb = [d for d in devices if d[0] in HEADROOM_CELLS]
    vce = devices
    separators = sorted({m for d in devices for n in d[2:] for m in re.findall(r"\{\$(\w+)\}", n)})
    lines = ["* Generated by tools/stack_probes.py from cells/*.sp and the drawn cells of signoff/dewmix.toml:",
             "* do not edit; run it again after a cell changes."]
    if separators:
        lines.append(f"* The bench sets {', '.join(separators)} to '_' (extracted) or '.' (schematic) before its transient.")
    lines.append(f"* {len(vcb)} HBTs of dewmix_gm and dewmix_quad for VCB; {len(vce)} HBTs of the whole circuit for VCE:")
    lines += [f"*   {cell:14s} {name}" for cell, name, *_ in devices]
    lines.append(".control")
    lines += pick("vcb_min_v", "vecmin", "<", [(n, c, b) for cell, n, c, b, e in devices if cell in HEADROOM_CELLS])
    lines += pick("vce_max_v", "vecmax", ">", [(n, c, e) for _, n, c, b, e in devices])
    lines += ["print vcb_min_v vce_max_v", "echo binding: vcb $vcb_min_v_at, vce $vce_max_v_at", ".endc"]
    return "\n".join(lines) + "\n"


def pick(name, fn, worse, terms):
    """Control lines that leave in `name` the worst of fn(v(a) - v(b)) over the devices."""
    out = []
    for k, (device, a, b) in enumerate(terms):
        expr = f"{fn}({v(a)} - {v(b)})"
        if k == 0:
            out += [f"let {name} = {expr}", f"set {name}_at = {device}"]
        else:
            out += [f"let stack_t = {expr}", f"if stack_t {worse} {name}", f"  let {name} = stack_t",
                    f"  set {name}_at = {device}", "end"]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="fail when the committed file is stale")
    args = ap.parse_args()
    new = text()
    if args.check:
        if not OUT.is_file() or OUT.read_text() != new:
            sys.exit(f"stack_probes: {OUT.relative_to(ROOT)} is stale; run python3 tools/stack_probes.py")
        print(f"{OUT.relative_to(ROOT)} is up to date")
        return
    OUT.write_text(new)
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
