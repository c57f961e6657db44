#!/usr/bin/env python3
"""EM check of the drawn coupler dewmix_hybrid against the cell's loop model (gds2palace, Palace)."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "dewmix_hybrid.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

F0 = 30.1e9
FREQS = (20e9, 26e9, 30.1e9, 35e9, 40e9, 45e9)
FIGURE_FREQS = (26e9, 30.1e9, 40e9)

# GDS layers (layer, datatype) of the kit
TM2 = (134, 0)
TM1 = (126, 0)
TOPVIA2 = (133, 0)
MIM = (36, 0)
VMIM = (129, 0)
PORT_LAYER0 = 201

STACKUP = "SG13G2_FEM_200um.xml"


# --- networks -----------------------------------------------------------------------------------

def s_to_y(s, z0):
    """Y matrices (nf, n, n) from S matrices normalised to the real port impedances z0 (n)."""
    z0 = np.asarray(z0, dtype=float)
    n = s.shape[-1]
    root = np.diag(np.sqrt(z0))
    inv_root = np.diag(1 / np.sqrt(z0))
    eye = np.eye(n)
    return np.array([inv_root @ np.linalg.solve(eye + sk, eye - sk) @ inv_root for sk in s])


def y_to_s(y, z0):
    """S matrices normalised to z0 (n) from Y matrices (nf, n, n)."""
    z0 = np.asarray(z0, dtype=float)
    n = y.shape[-1]
    root = np.diag(np.sqrt(z0))
    eye = np.eye(n)
    return np.array([np.linalg.solve(eye + root @ yk @ root, eye - root @ yk @ root) for yk in y])


def pair_branches(y, omega, a=(0, 1), b=(2, 3)):
    """Series branches of two coupled loops A (a[0] to a[1]) and B (b[0] to b[1]) from a nodal Y
    matrix, A's start over B's start. The terms used (A's ends, B's ends, and A's start with B's
    end and A's end with B's start) hold no capacitance of the model's pi form, so the inverse is
    the branch impedance matrix R + jwL with jwM off the diagonal."""
    gamma_ab = -(y[a[0], b[1]] + y[a[1], b[0]]) / 2
    gamma = np.array([[-y[a[0], a[1]], gamma_ab], [gamma_ab, -y[b[0], b[1]]]])
    z = np.linalg.inv(gamma)
    la, lb, m = z[0, 0].imag / omega, z[1, 1].imag / omega, z[0, 1].imag / omega
    return {"l_a": la, "r_a": z[0, 0].real, "q_a": z[0, 0].imag / z[0, 0].real,
            "l_b": lb, "r_b": z[1, 1].real, "q_b": z[1, 1].imag / z[1, 1].real,
            "m": m, "k": m / math.sqrt(la * lb)}


def series_branch(y, omega, i, j):
    """L, R and Q of the branch between nodes i and j of a pi network."""
    z = -1 / y[i, j]
    return {"l": z.imag / omega, "r": z.real, "q": z.imag / z.real}


def coupler_figures(s, rf=0, ti=1, tq=2, iso=3):
    """Quadrature (TQ against TI less 90 deg), balance, excess loss, S11 and isolation from one
    frequency's S matrix with RF and ISO in 50 ohm and TI and TQ in 100 ohm."""
    through, coupled = s[ti, rf], s[tq, rf]
    phase = math.degrees(np.angle(coupled / through)) - 90
    return {"phase_err_deg": (phase + 180) % 360 - 180,
            "balance_db": 20 * math.log10(abs(coupled / through)),
            "loss_db": -10 * math.log10(abs(through) ** 2 + abs(coupled) ** 2),
            "s11_db": 20 * math.log10(abs(s[rf, rf])),
            "iso_db": -20 * math.log10(abs(s[iso, rf]))}


def renormalise(s, z_from, z_to):
    return y_to_s(s_to_y(s, z_from), z_to)


# --- Palace result --------------------------------------------------------------------------------

def read_port_s(path, ports, freqs):
    """S matrices (nf, n, n) from Palace's port-S.csv, rows at the given frequencies. Every entry
    must be there and finite, every frequency found once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no result file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = [h.strip() for h in lines[0].split(",")]
    column = {}
    for index, name in enumerate(header):
        m = re.fullmatch(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)", name)
        if m:
            column.setdefault((int(m.group(1)), int(m.group(2))), [None, None])[0] = index
        m = re.fullmatch(r"arg\(S\[(\d+)\]\[(\d+)\]\) \(deg\.\)", name)
        if m:
            column.setdefault((int(m.group(1)), int(m.group(2))), [None, None])[1] = index
    if header[0] != "f (GHz)":
        raise ValueError(f"{path}: first column is {header[0]!r}, not the frequency")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} columns, header has {len(header)}")
        try:
            values = [float(c) for c in cells]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable entry in {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}:{number}: entry not finite")
        rows.setdefault(round(values[0] * 1e9), []).append(values)
    n = len(ports)
    s = np.zeros((len(freqs), n, n), dtype=complex)
    for k, f in enumerate(freqs):
        found = rows.get(round(f))
        if found is None or len(found) != 1:
            raise ValueError(f"{path}: {f / 1e9:g} GHz found {0 if found is None else len(found)} times")
        values = found[0]
        for i in range(n):
            for j in range(n):
                where = column.get((i + 1, j + 1))
                if where is None or None in where:
                    raise ValueError(f"{path}: no column for S[{i + 1}][{j + 1}]")
                db_value, deg = values[where[0]], values[where[1]]
                s[k, i, j] = 10 ** (db_value / 20) * np.exp(1j * math.radians(deg))
    return s


def write_port_s(path, freqs, s):
    """Palace's port-S.csv layout, for the tests' synthetic networks."""
    n = s.shape[-1]
    names = ["f (GHz)"]
    for j in range(n):
        for i in range(n):
            names += [f"|S[{i + 1}][{j + 1}]| (dB)", f"arg(S[{i + 1}][{j + 1}]) (deg.)"]
    lines = [",".join(f"{name:>24}" for name in names)]
    for k, f in enumerate(freqs):
        row = [f / 1e9]
        for j in range(n):
            for i in range(n):
                row += [20 * math.log10(abs(s[k, i, j])), math.degrees(np.angle(s[k, i, j]))]
        lines.append(",".join(f"{v:+.12e}" for v in row))
    Path(path).write_text("\n".join(lines) + "\n")


# --- Palace model ---------------------------------------------------------------------------------

class Port:
    """A lumped port: an in-plane sheet (box on the port's own GDS layer, in the plane of
    target's bottom face, across a gap along direction), or a vertical sheet from a lower metal
    to an upper one (box of zero width, direction z)."""

    def __init__(self, name, z0, box, target=None, lower=None, upper=None, direction="x"):
        self.name, self.z0, self.box = name, z0, box
        self.target, self.lower, self.upper, self.direction = target, lower, upper, direction


def build_model(run_dir, gds, ports, freqs, mesh_um, order=2, margin=50.0):
    """Mesh and config.json for Palace in run_dir from gds (which must already hold each port's
    box on layers 201 up, in port order)."""
    from gds2palace import simulation_setup, stackup_reader, gds_reader

    stack = Path(stackup_reader.__file__).parent / "stackups" / STACKUP
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = {
        "unit": 1e-6, "margin": margin, "air_around": margin,
        "fpoint": list(freqs), "adaptive_sweep": False,
        "refined_cellsize": mesh_um, "cells_per_wavelength": 10, "meshsize_max": 70,
        "adaptive_mesh_iterations": 0, "order": order,
        "boundary": ["ABC"] * 6, "no_gui": True, "no_preview": True,
        "conductor_model": "surface",
    }
    sim_ports = simulation_setup.all_simulation_ports()
    for number, port in enumerate(ports, 1):
        if port.target:
            sim_port = simulation_setup.simulation_port(
                portnumber=number, voltage=1.0, port_Z0=port.z0, source_layernum=PORT_LAYER0 + number - 1,
                target_layername=port.target, direction=port.direction)
        else:
            sim_port = simulation_setup.simulation_port(
                portnumber=number, voltage=1.0, port_Z0=port.z0, source_layernum=PORT_LAYER0 + number - 1,
                from_layername=port.lower, to_layername=port.upper, direction="z")
        sim_ports.add_port(sim_port)

    materials, dielectrics, metals = stackup_reader.read_substrate(str(stack), variable_overrides={})
    layers = metals.getlayernumbers()
    layers.extend(sim_ports.portlayers)
    polygons = gds_reader.read_gds(
        str(gds), layers, cellname="", purposelist=[0], metals_list=metals, preprocess=False,
        merge_polygon_size=0, gds_boundary_layers=dielectrics.get_boundary_layers(),
        mirror=False, offset_x=0, offset_y=0, layernumber_offset=0)
    settings.update({
        "simulation_ports": sim_ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": str(run_dir), "model_basename": "model"})
    config, _ = simulation_setup.create_palace(sim_ports.all_active_excitations(), settings)
    return Path(config)


def tune_config(config, estimator_tol):
    """Palace spends half a solve in its error estimate, which only mesh refinement uses; a loose
    flux-projection tolerance makes it cheap."""
    data = json.loads(Path(config).read_text())
    linear = data["Solver"]["Linear"]
    linear["EstimatorTol"] = estimator_tol
    linear["EstimatorMaxIts"] = 100
    Path(config).write_text(json.dumps(data, indent=2))


def tree_rss(root_pid):
    """Resident memory (bytes) of a process and all its descendants."""
    parent, rss = {}, {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            parent[int(entry.name)] = int(stat[stat.rindex(")") + 2:].split()[1])
            for line in (entry / "status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    rss[int(entry.name)] = int(line.split()[1]) * 1024
        except (OSError, ValueError, IndexError):
            continue
    total, todo = 0, [root_pid]
    while todo:
        pid = todo.pop()
        total += rss.get(pid, 0)
        todo += [child for child, up in parent.items() if up == pid]
    return total


def run_palace(config, ranks):
    """palace -np ranks config.json in config's folder; wall time, peak memory of all ranks, and
    the log. Fails on a non-zero exit or a linear solve that did not converge."""
    run_dir = Path(config).parent
    log = run_dir / "palace.log"
    start = time.monotonic()
    peak = 0
    with open(log, "w") as out:
        proc = subprocess.Popen(["palace", "-np", str(ranks), Path(config).name], cwd=run_dir,
                                stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        while proc.poll() is None:
            peak = max(peak, tree_rss(proc.pid))
            time.sleep(2)
    wall = time.monotonic() - start
    text = log.read_text()
    if proc.returncode != 0:
        raise RuntimeError(f"{log}: palace exited {proc.returncode}")
    if "did NOT converge" in text:
        raise RuntimeError(f"{log}: a linear solve did not converge")
    unknowns = re.search(r"ND \(p = \d\): (\d+)", text)
    if not unknowns:
        raise RuntimeError(f"{log}: no count of unknowns")
    return {"wall_s": wall, "peak_bytes": peak, "unknowns": int(unknowns.group(1)), "log": log}


# --- one loop on its own ----------------------------------------------------------------------------

def draw_loop(path, d_out, w, feed=20.0, port_gap=4.0, bar=10.0):
    """A square one-turn TopMetal2 loop, its gap (w wide) in the middle of the bottom side, two
    feeds down from the gap to a TopMetal2 ground bar, and the two in-plane ports across the last
    port_gap of each feed. Returns the ports (reference planes at the feeds' ends)."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("loop")
    tm2 = layout.layer(*TM2)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layer).insert(kdb.DBox(x0, y0, x1, y1))

    h = d_out / 2
    g = w / 2
    box(tm2, -h, h - w, h, h)
    box(tm2, -h, -h, -h + w, h)
    box(tm2, h - w, -h, h, h)
    box(tm2, -h, -h, -g, -h + w)
    box(tm2, g, -h, h, -h + w)
    y_end = -h - feed
    box(tm2, -g - w, y_end, -g, -h)
    box(tm2, g, y_end, g + w, -h)
    y_bar = y_end - port_gap
    box(tm2, -g - w - 20, y_bar - bar, g + w + 20, y_bar)
    ports = []
    for number, (x0, x1) in enumerate(((-g - w, -g), (g, g + w)), 1):
        port_box = (x0, y_bar, x1, y_end)
        box(layout.layer(PORT_LAYER0 + number - 1, 0), *port_box)
        ports.append(Port(f"P{number}", 50.0, port_box, target="TopMetal2", direction="y"))
    layout.write(str(path))
    return ports


# --- the cell's model in ngspice --------------------------------------------------------------------

def cell_block(text, name):
    """The .subckt name ... .ends block of a netlist, continuation lines joined."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no subcircuit {name} in the cell")
    lines = []
    for line in m.group(2).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return m.group(1).split(), lines


def model_variant(text, drop_models, extra_pins):
    """dewmix_hybrid as a subcircuit em_dut with the instances of drop_models left out (the EM
    model leaves the same parts out) and the internal nodes extra_pins brought out."""
    pins, body = cell_block(text, "dewmix_hybrid")
    kept, dropped = [], []
    for line in body:
        words = line.split()
        if words[0][0].upper() == "X" and any(w.lower() in drop_models for w in words[1:]):
            dropped.append(words[0])
            continue
        kept.append(line)
    nodes = {w.upper() for line in kept if line[0].upper() == "X" for w in line.split()[1:]}
    for pin in extra_pins:
        if pin.upper() not in nodes:
            raise ValueError(f"dewmix_hybrid has no node {pin}")
    for model in drop_models:
        if not any(model in line.lower() for line in body):
            raise ValueError(f"dewmix_hybrid holds no {model}")
    ground = pins[-1]
    return ".subckt em_dut " + " ".join(pins[:-1] + list(extra_pins) + [ground]) + "\n" + \
        "\n".join(kept) + "\n.ends em_dut\n", dropped


def model_y(dut, ports, freqs, work, temp=27):
    """Nodal Y matrices (nf, n, n) of the subcircuit em_dut (its pins the ports, then ground) from
    ngspice at typical: one copy a port, driven there, every other port held at 0 V."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    n = len(ports)
    lines = [f"dewmix_hybrid loop model, Y matrix at {len(ports)} ports",
             f".lib {PDK / 'cornerRES.lib'} res_typ",
             f".lib {PDK / 'cornerCAP.lib'} cap_typ",
             f".temp {temp}",
             f".include {CELL}",
             dut]
    vectors = []
    for j in range(n):
        pins = " ".join(f"p{j}_{i}" for i in range(n))
        lines.append(f"Xcopy{j} {pins} 0 em_dut")
        for i in range(n):
            lines.append(f"Vp{j}_{i} p{j}_{i} 0 dc 0 ac {1 if i == j else 0}")
            vectors.append(f"i(Vp{j}_{i})")
    out = work / "model_y.txt"
    if out.exists():
        out.unlink()
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
              "foreach f " + " ".join(f"{f:.6e}" for f in freqs),
              "  ac lin 1 $f $f",
              f"  wrdata {out} " + " ".join(vectors),
              "end", ".endc", ".end"]
    deck = work / "model_y.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    (work / "model_y.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*(Error|error)\b", run.stdout + run.stderr, re.M):
        raise RuntimeError(f"{deck}: ngspice failed, see model_y.log")
    if not out.is_file():
        raise RuntimeError(f"{deck}: ngspice wrote no data")
    rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
    if len(rows) != len(freqs) or any(len(r) != 1 + 2 * n * n for r in rows):
        raise RuntimeError(f"{out}: expected {len(freqs)} rows of {1 + 2 * n * n} numbers")
    y = np.zeros((len(freqs), n, n), dtype=complex)
    for k, row in enumerate(rows):
        values = [float(v) for v in row]
        if abs(values[0] - freqs[k]) > 1e-6 * freqs[k]:
            raise RuntimeError(f"{out}: row {k + 1} is at {values[0]:g} Hz, not {freqs[k]:g}")
        for j in range(n):
            for i in range(n):
                col = 1 + 2 * (j * n + i)
                # ngspice's source current flows into its + node, out of the network
                y[k, i, j] = -(values[col] + 1j * values[col + 1])
    return y
