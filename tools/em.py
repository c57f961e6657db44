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
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

F0 = 30.1e9
FREQS = (20e9, 26e9, 30.1e9, 40e9, 45e9)
FIGURE_FREQS = (26e9, 30.1e9, 40e9)
# the loops' inductance where their capacitance moves it by under 1 %, and their loss at F0
LOOP_FREQS = (5e9, F0)

# GDS layers (layer, datatype) of the kit, and the first of the ports' own layers
M1, M2, M3, M5 = (8, 0), (10, 0), (30, 0), (67, 0)
VIA1, VIA2 = (19, 0), (29, 0)
TM1, TM2 = (126, 0), (134, 0)
MIM, VMIM = (36, 0), (129, 0)
LABEL_PURPOSE = 25
PORT_LAYER0 = 201

STACKUP = "SG13G2_FEM_200um.xml"

# Via arrays (TopVia2 at 1.96 um pitch the widest) are merged into one block each, with their
# conductivity scaled by the fill factor: meshing thousands of single cuts takes gmsh hours.
VIA_MERGE = 2.0

# mesh at the metal edges, and Palace's error-estimate tolerance (the estimate only steers mesh
# refinement, which is off)
MESH_UM = 4.0
ESTIMATOR_TOL = 1e-2


# --- networks -----------------------------------------------------------------------------------

def s_to_y(s, z0):
    """Y matrices (nf, n, n) from S matrices normalised to the real port impedances z0 (n)."""
    z0 = np.asarray(z0, dtype=float)
    n = s.shape[-1]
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


def symmetric(values, n):
    m = np.zeros((n, n))
    m[np.triu_indices(n)] = values
    return m + np.triu(m, 1).T


def loops_lrc(z_low, z_high, omega_low, omega_high, iterations=60):
    """Coupled loops seen from floating ports across their gaps, at a low and a high frequency:
    Z = inv(inv(R + jwL) + jwC), with one L and one C matrix for both and R at each. Twelve real
    unknowns for two loops, as many equations, solved by Newton. The C matrix stands for the loops'
    own capacitance (between them and across each gap), which at 30 GHz moves the port's Z by tens
    of percent, so R and Q are only honest once it is taken out."""
    n = z_low.shape[0]
    size = n * (n + 1) // 2
    y_low, y_high = np.linalg.inv(z_low), np.linalg.inv(z_high)
    upper = np.triu_indices(n)

    def residual(x):
        l, c, r_low, r_high = (symmetric(x[i * size:(i + 1) * size], n) for i in range(4))
        out = []
        for y, omega, r in ((y_low, omega_low, r_low), (y_high, omega_high, r_high)):
            err = np.linalg.inv(r + 1j * omega * l) + 1j * omega * c - y
            scale = 1 / (omega * np.abs(np.diag(l)).mean())
            out += [err.real[upper] / scale, err.imag[upper] / scale]
        return np.concatenate(out)

    l0 = (z_low.imag / omega_low)[upper]
    x = np.concatenate([l0, np.zeros(size), z_low.real[upper], z_high.real[upper]])
    step = np.concatenate([np.full(size, 1e-15), np.full(size, 1e-19), np.full(2 * size, 1e-6)])
    for _ in range(iterations):
        f0 = residual(x)
        jacobian = np.column_stack([(residual(x + np.eye(len(x))[i] * step[i]) - f0) / step[i]
                                    for i in range(len(x))])
        delta = np.linalg.solve(jacobian, -f0)
        x = x + delta
        if np.all(np.abs(delta) <= 1e-9 * np.maximum(np.abs(x), step)):
            break
    else:
        raise RuntimeError("the loops' L, R and C did not converge")
    l, c, r_low, r_high = (symmetric(x[i * size:(i + 1) * size], n) for i in range(4))
    return l, c, r_low, r_high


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


# --- Palace model ---------------------------------------------------------------------------------

class Port:
    """A lumped port: an in-plane sheet (box on the port's own GDS layer, in the plane of
    target's bottom face, across a gap along direction), or a vertical sheet from a lower metal
    to an upper one (box of zero width, direction z)."""

    def __init__(self, name, z0, box, target=None, lower=None, upper=None, direction="x"):
        self.name, self.z0, self.box = name, z0, box
        self.target, self.lower, self.upper, self.direction = target, lower, upper, direction


def build_model(run_dir, gds, ports, freqs, mesh_um, order=2, margin=50.0, conductor="surface"):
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
        "conductor_model": conductor, "fill_factor_correction": True,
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
        merge_polygon_size=VIA_MERGE, gds_boundary_layers=dielectrics.get_boundary_layers(),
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
    # The error estimate's own solve is allowed to stop short (it steers no refinement here);
    # a field solve that does is a failure.
    previous = ""
    for line in text.splitlines():
        if "did NOT converge" in line and "error estimates" not in previous:
            raise RuntimeError(f"{log}: a linear solve did not converge ({line.strip()})")
        if line.strip():
            previous = line

    unknowns = re.search(r"ND \(p = \d\): (\d+)", text)
    if not unknowns:
        raise RuntimeError(f"{log}: no count of unknowns")
    return {"wall_s": wall, "peak_bytes": peak, "unknowns": int(unknowns.group(1)), "log": log}


# --- the drawn coupler -----------------------------------------------------------------------------

# the rppd termination's body, left out of both EM models
RESISTOR_LAYERS = ((5, 0), (128, 0))
# the MIM capacitors, left out of the loops' model
CAPACITOR_LAYERS = (MIM, VMIM)
NAMES = ("RF", "TI", "TQ", "ISO", "GND", "THRU", "CPL")

# The drawing has no ground at the RF pad, so the EM model adds one: a Metal1 spine on the axis
# from under the pad to the GND bar, where a via stack meets the bar's Metal3. It runs under the
# RF feed's gap side and through the pair's gap, so it closes no loop around the pair.
SPINE_HALF = 3.0
# the shield's strips and slots (um), for --shield
SHIELD_STRIP = 6.0
SHIELD_SLOT = 4.0


def read_layout(gds):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    return layout, tops[0]


def labels(layout, top):
    """Position (um) and layer of each port label on the top cell."""
    import klayout.db as kdb

    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_PURPOSE:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append(
                ((info.layer, 0), text.x * layout.dbu, text.y * layout.dbu))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"no label {', '.join(missing)} in the drawing")
    doubled = [name for name in NAMES if len(found[name]) > 1]
    if doubled:
        raise ValueError(f"labels {', '.join(doubled)} appear more than once")
    return {name: found[name][0] for name in NAMES}


def region(layout, top, layer):
    import klayout.db as kdb

    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def covers(layout, top, layer, box):
    """True if the layer's shapes cover every point of box (um)."""
    import klayout.db as kdb

    target = kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
    return (target - region(layout, top, layer)).is_empty()


def add_box(layout, top, layer, box):
    import klayout.db as kdb

    top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))


def write_gds(layout, path):
    """GDS without klayout's context cell, which gds2palace would take for the top cell."""
    import klayout.db as kdb

    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


def drop_layers(layout, top, layers):
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            raise ValueError(f"the drawing has no layer {layer[0]}/{layer[1]}")
        for cell in layout.each_cell():
            cell.shapes(index).clear()


def shield(layout, top, box, spine):
    """A Metal1 fishbone under box (um): strips across it, each tied to the ground spine only, so
    that no strip closes a loop for the loops' field."""
    x0, y0, x1, y1 = box
    strips = []
    y = y0
    while y + SHIELD_STRIP <= y1:
        strips.append((x0, y, x1, y + SHIELD_STRIP))
        add_box(layout, top, M1, strips[-1])
        y += SHIELD_STRIP + SHIELD_SLOT
    on_spine = region(layout, top, M1).interacting(region_of(layout, spine))
    if any(not (region_of(layout, strip) - on_spine).is_empty() for strip in strips):
        raise ValueError("the shield is not one piece with the spine")


def coupler_model(gds, out, shield_box=None):
    """The drawing with the ground spine, rppd's body out, and the four ports: RF (spine to the pad,
    vertical), TI and TQ (GND bar's Metal5 to the feed end, vertical, under the labels), ISO (Metal1,
    across rppd's place from its lower head to its upper one)."""
    layout, top = read_layout(gds)
    names = labels(layout, top)
    _, rf_x, rf_y = names["RF"]
    _, gnd_x, gnd_y = names["GND"]
    spine = (rf_x - SPINE_HALF, rf_y, rf_x + SPINE_HALF, gnd_y + 2.0)
    if not covers(layout, top, M3, (spine[0], gnd_y - 2.0, spine[2], gnd_y + 2.0)):
        raise ValueError("the GND bar's Metal3 does not reach the spine")
    if not region(layout, top, M1).interacting(region_of(layout, spine)).is_empty():
        raise ValueError("the ground spine would touch the drawing's Metal1")
    add_box(layout, top, M1, spine)
    if shield_box:
        shield(layout, top, shield_box, spine)
    for layer in (VIA1, M2, VIA2):
        add_box(layout, top, layer, (spine[0], gnd_y - 2.0, spine[2], gnd_y + 2.0))

    ports = []
    port_y = rf_y
    if not covers(layout, top, TM2, (spine[0], port_y - 0.5, spine[2], port_y + 0.5)):
        raise ValueError("no TopMetal2 over the spine at the RF label")
    ports.append(Port("RF", 50.0, (spine[0], port_y, spine[2], port_y), lower="Metal1", upper="TopMetal2"))
    for name in ("TI", "TQ"):
        _, x, _ = names[name]
        feed = feed_width(layout, top, TM2, x, gnd_y)
        box = (feed[0], gnd_y, feed[1], gnd_y)
        if not covers(layout, top, M5, (feed[0], gnd_y - 0.5, feed[1], gnd_y + 0.5)):
            raise ValueError(f"no GND bar on Metal5 under {name}")
        ports.append(Port(name, 100.0, box, lower="Metal5", upper="TopMetal2"))
    ports.append(Port("ISO", 50.0, resistor_gap(layout, top), target="Metal1", direction="-y"))

    drop_layers(layout, top, RESISTOR_LAYERS)
    for number, port in enumerate(ports, 1):
        add_box(layout, top, (PORT_LAYER0 + number - 1, 0), port.box)
    write_gds(layout, out)
    return ports


def region_of(layout, box):
    import klayout.db as kdb

    return kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))


def feed_width(layout, top, layer, x, y):
    """x extent (um) of the layer's shape through the point (x, y)."""
    import klayout.db as kdb

    probe = region_of(layout, (x - 0.01, y - 0.01, x + 0.01, y + 0.01))
    hits = region(layout, top, layer).interacting(probe)
    if hits.count() != 1:
        raise ValueError(f"no single {layer[0]}/{layer[1]} shape at ({x}, {y})")
    # the feed's own width: the shape cut by a thin horizontal line through the point
    line = region_of(layout, (x - 50, y - 0.01, x + 50, y + 0.01)) & hits
    for polygon in line.each():
        box = polygon.bbox()
        if box.left * layout.dbu <= x <= box.right * layout.dbu:
            return box.left * layout.dbu, box.right * layout.dbu
    raise ValueError(f"no feed through ({x}, {y})")


def resistor_gap(layout, top):
    """The Metal1 gap between rppd's heads, where its body lies: the port's box (um)."""
    body = None
    for layer in RESISTOR_LAYERS:
        r = region(layout, top, layer)
        body = r if body is None else body + r
    if body.is_empty():
        raise ValueError("the drawing holds no rppd body")
    box = body.merged().bbox()
    metal = region(layout, top, M1)
    heads = metal.interacting(region_of(layout, (box.left * layout.dbu, box.bottom * layout.dbu,
                                                 box.right * layout.dbu, box.top * layout.dbu)))
    if heads.count() != 2:
        raise ValueError(f"rppd's body meets {heads.count()} Metal1 shapes, not its two heads")
    low, high = sorted((p.bbox() for p in heads.each()), key=lambda b: b.bottom)
    x0, x1 = max(low.left, high.left), min(low.right, high.right)
    return (x0 * layout.dbu, low.top * layout.dbu, x1 * layout.dbu, high.bottom * layout.dbu)


def loop_polygons(layout, top, sizes):
    """The drawn loops: one-turn rings on TopMetal2 or TopMetal1 whose outer side is
    a key of sizes (um; the value is the track width). Returns (layer, polygon, gap box in um, the port's direction) for each."""
    import klayout.db as kdb

    found = []
    for layer in (TM2, TM1):
        for shape in top.shapes(layout.layer(*layer)).each():
            if not shape.is_polygon() and not shape.is_simple_polygon():
                continue
            polygon = shape.polygon
            box = polygon.bbox()
            if box.width() != box.height():
                continue
            width = box.width() * layout.dbu
            size = min(sizes, key=lambda s: abs(s - width))
            if abs(size - width) > 1e-3:
                continue
            track = round(sizes[size] / layout.dbu)
            inside = kdb.Region(box.enlarged(-track, -track))
            gaps = [hole.bbox() for hole in (kdb.Region(box) - kdb.Region(polygon) - inside).each()]
            if len(gaps) != 1:
                raise ValueError(f"a loop on {layer[0]}/{layer[1]} at {box} has {len(gaps)} gaps")
            gap = gaps[0]
            across = "x" if gap.top == box.top or gap.bottom == box.bottom else "y"
            found.append((layer, polygon, tuple(v * layout.dbu for v in (gap.left, gap.bottom, gap.right, gap.top)),
                          across))
    return found


def loops_model(gds, out, geo):
    """The drawn loops alone (every other shape left out), a port across each loop's gap: loop A,
    loop B, tail I, tail Q."""
    import klayout.db as kdb

    layout, top = read_layout(gds)
    names = labels(layout, top)
    loops = loop_polygons(layout, top, {geo["geo_pair_dout"]: geo["geo_pair_w"], geo["geo_tail_dout"]: geo["geo_tail_w"]})
    pair = [item for item in loops if abs(item[1].bbox().width() * layout.dbu - geo["geo_pair_dout"]) < 1e-3]
    tails = [item for item in loops if abs(item[1].bbox().width() * layout.dbu - geo["geo_tail_dout"]) < 1e-3]
    by_layer = {layer: [item for item in pair if item[0] == layer] for layer in (TM2, TM1)}
    if len(by_layer[TM2]) != 1 or len(by_layer[TM1]) != 1 or len(tails) != 2:
        raise ValueError(f"found {len(by_layer[TM2])} loop A, {len(by_layer[TM1])} loop B and {len(tails)} tails")
    # tail I is on the THRU side
    thru_x = names["THRU"][1]
    tails.sort(key=lambda item: abs(item[1].bbox().center().x * layout.dbu - thru_x))

    model = kdb.Layout()
    model.dbu = layout.dbu
    cell = model.create_cell("loops")
    ports = []
    for number, (name, (layer, polygon, gap, direction)) in enumerate(
            (("A", by_layer[TM2][0]), ("B", by_layer[TM1][0]), ("TAILI", tails[0]), ("TAILQ", tails[1])), 1):
        cell.shapes(model.layer(*layer)).insert(polygon)
        target = "TopMetal2" if layer == TM2 else "TopMetal1"
        ports.append(Port(name, 50.0, gap, target=target, direction=direction))
        cell.shapes(model.layer(PORT_LAYER0 + number - 1, 0)).insert(kdb.DBox(*gap))
    write_gds(model, out)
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


def loops_variant(text):
    """The loops alone (XPAIR, XTAILI, XTAILQ) as em_dut, every one of their nodes a pin, and the
    floating ports across them: loop A, loop B (A's first node over B's first), tail I, tail Q."""
    pins, body = cell_block(text, "dewmix_hybrid")
    ground = pins[-1]
    found = {}
    for line in body:
        words = line.split()
        name = words[0].upper()
        if name == "XPAIR" and words[6].lower() == "dewmix_spiral_pair":
            found[name] = (line, words[1:5])
        elif name in ("XTAILI", "XTAILQ") and words[4].lower() == "dewmix_spiral":
            found[name] = (line, words[1:3])
    missing = {"XPAIR", "XTAILI", "XTAILQ"} - set(found)
    if missing:
        raise ValueError(f"dewmix_hybrid has no {', '.join(sorted(missing))} of the expected form")
    params = [line for line in body if line.lower().startswith(".param")]
    a1, a2, b1, b2 = found["XPAIR"][1]
    ports = [(a1, a2), (b1, b2), tuple(found["XTAILI"][1]), tuple(found["XTAILQ"][1])]
    nodes = list(dict.fromkeys(node for pair in ports for node in pair))
    dut = ".subckt em_dut " + " ".join(nodes + [ground]) + "\n" + "\n".join(
        params + [found[name][0] for name in ("XPAIR", "XTAILI", "XTAILQ")]) + "\n.ends em_dut\n"
    return dut, nodes + [ground], ports


def model_y(dut, ports, freqs, work, cell=CELL):
    """Nodal Y matrices (nf, n, n) of the subcircuit em_dut (its pins the ports, then ground) from
    ngspice at typical: one copy a port, driven there, every other port held at 0 V."""
    n = len(ports)
    copies, vectors = [], []
    for j in range(n):
        pins = " ".join(f"p{j}_{i}" for i in range(n))
        copies.append(f"Xcopy{j} {pins} 0 em_dut")
        for i in range(n):
            copies.append(f"Vp{j}_{i} p{j}_{i} 0 dc 0 ac {1 if i == j else 0}")
            vectors.append(f"i(Vp{j}_{i})")
    # ngspice's source current flows into its + node, out of the network
    return -run_matrix_deck(work, "model_y", f"Y matrix at {n} ports", dut, copies, vectors, freqs, n, cell)


def model_z(dut, pins, ports, freqs, work, cell=CELL):
    """Z matrices (nf, n, n) of em_dut (pins in order, ground last) between floating port pairs
    (plus, minus): one copy a port, 1 A into its plus pin and out of its minus pin, the others
    open. Every node leaks 1 Tohm to ground, as the EM model's loops float."""
    n = len(ports)
    for plus, minus in ports:
        if plus not in pins or minus not in pins:
            raise ValueError(f"em_dut has no pin {plus} or {minus}")
    copies, vectors = [], []
    for j in range(n):
        nodes = [f"c{j}_{pin}" for pin in pins]
        copies.append(f"Xcopy{j} {' '.join(nodes)} em_dut")
        copies += [f"Rleak{j}_{pin} c{j}_{pin} 0 1e12" for pin in pins]
        plus, minus = ports[j]
        copies.append(f"Ip{j} c{j}_{minus} c{j}_{plus} dc 0 ac 1")
        vectors += [f"v(c{j}_{p},c{j}_{m})" for p, m in ports]
    return run_matrix_deck(work, "model_z", f"Z matrix at {n} floating ports", dut, copies, vectors, freqs, n,
                           cell)


def run_matrix_deck(work, name, title, dut, copies, vectors, freqs, n, cell, temp=27):
    """ngspice at typical and temp on em_dut's copies, one AC point a frequency; the vectors,
    column by column, as n x n complex matrices."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{name}.txt"
    if out.exists():
        out.unlink()
    lines = [f"dewmix_hybrid loop model, {title}",
             f".lib {PDK / 'cornerRES.lib'} res_typ",
             f".lib {PDK / 'cornerCAP.lib'} cap_typ",
             f".temp {temp}",
             f".include {Path(cell).resolve()}",
             dut, *copies,
             ".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
             "foreach f " + " ".join(f"{f:.6e}" for f in freqs),
             "  ac lin 1 $f $f",
             f"  wrdata {out} " + " ".join(vectors),
             "end", ".endc", ".end"]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    return read_wrdata(out, freqs, n, run.returncode)


def read_wrdata(out, freqs, n, returncode):
    """n x n complex matrices a frequency from wrdata rows (column j's n entries, j by j)."""
    if returncode != 0 or not out.is_file():
        raise RuntimeError(f"{out.with_suffix('.sp')}: ngspice failed or wrote no data, see its log")
    rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
    if len(rows) != len(freqs) or any(len(r) != 1 + 2 * n * n for r in rows):
        raise RuntimeError(f"{out}: expected {len(freqs)} rows of {1 + 2 * n * n} numbers")
    matrix = np.zeros((len(freqs), n, n), dtype=complex)
    for k, row in enumerate(rows):
        values = [float(v) for v in row]
        if abs(values[0] - freqs[k]) > 1e-6 * freqs[k]:
            raise RuntimeError(f"{out}: row {k + 1} is at {values[0]:g} Hz, not {freqs[k]:g}")
        for j in range(n):
            for i in range(n):
                col = 1 + 2 * (j * n + i)
                matrix[k, i, j] = values[col] + 1j * values[col + 1]
    return matrix


# --- the comparison ---------------------------------------------------------------------------------

LOOPS = ("A", "B", "TAILI", "TAILQ")
COUPLER_PORTS = ("RF", "TI", "TQ", "ISO")
COUPLER_Z0 = (50.0, 100.0, 100.0, 50.0)


def loop_figures(z, freqs):
    """L (nH scale in H) of each loop and the pair's k from the low frequency, R and Q at F0, with
    the loops' capacitance taken out (loops_lrc, the pair together, each tail alone)."""
    low, high = freqs.index(LOOP_FREQS[0]), freqs.index(F0)
    omega_low, omega = 2 * math.pi * LOOP_FREQS[0], 2 * math.pi * F0
    out = {}
    l, c, _, r = loops_lrc(z[low][:2, :2], z[high][:2, :2], omega_low, omega)
    for i, name in enumerate(LOOPS[:2]):
        out[name] = {"l": l[i, i], "r": r[i, i], "q": omega * l[i, i] / r[i, i], "c": c[i, i]}
    out["k"] = l[0, 1] / math.sqrt(l[0, 0] * l[1, 1])
    for i, name in ((2, "TAILI"), (3, "TAILQ")):
        lt, ct, _, rt = loops_lrc(z[low][i:i + 1, i:i + 1], z[high][i:i + 1, i:i + 1], omega_low, omega)
        out[name] = {"l": lt[0, 0], "r": rt[0, 0], "q": omega * lt[0, 0] / rt[0, 0], "c": ct[0, 0]}
    # stray coupling of each tail to the pair, from the low frequency's Z
    zl = z[low].imag / omega_low
    out["k_tail"] = max(abs(zl[i, j]) / math.sqrt(zl[i, i] * zl[j, j]) for i in (0, 1) for j in (2, 3))
    return out


def figures_table(em_loops, model_loops, em_coupler, model_coupler):
    """Rows of (figure, EM, model, EM less model) for the report; a run left out (None) gives no
    rows, a figure that is not a number fails."""
    rows = []
    if em_loops is not None:
        for name, label in (("A", "loop A (TopMetal2)"), ("B", "loop B (TopMetal1)"),
                            ("TAILI", "tail I"), ("TAILQ", "tail Q")):
            rows.append((f"{label} L, pH", em_loops[name]["l"] * 1e12, model_loops[name]["l"] * 1e12))
            rows.append((f"{label} R at 30.1 GHz, ohm", em_loops[name]["r"], model_loops[name]["r"]))
            rows.append((f"{label} Q at 30.1 GHz", em_loops[name]["q"], model_loops[name]["q"]))
        rows.append(("pair k", em_loops["k"], model_loops["k"]))
        rows.append(("largest tail-to-pair k", em_loops["k_tail"], model_loops["k_tail"]))
    if em_coupler is not None:
        for f in FIGURE_FREQS:
            for key, label in (("phase_err_deg", "TQ against TI less 90 deg"), ("balance_db", "TQ over TI, dB"),
                               ("loss_db", "excess loss, dB"), ("s11_db", "S11, dB"), ("iso_db", "isolation, dB")):
                rows.append((f"{f / 1e9:g} GHz {label}", em_coupler[f][key], model_coupler[f][key]))
    if not rows:
        raise ValueError("no figures")
    for row in rows:
        if not all(math.isfinite(v) for v in row[1:]):
            raise ValueError(f"figure {row[0]} is missing")
    return [(label, a, b, a - b) for label, a, b in rows]


def solve(name, out, gds_builder, freqs, args):
    """One Palace run in out/name: the model GDS, mesh, solve; returns the ports, S and the run's
    record."""
    run_dir = (out / name).resolve()
    if run_dir.exists():
        import shutil
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds = run_dir / f"{name}.gds"
    ports = gds_builder(gds)
    start = time.monotonic()
    config = build_model(run_dir, gds, ports, freqs, mesh_um=args.mesh, order=args.order, conductor=args.conductor)
    tune_config(config, ESTIMATOR_TOL)
    built = time.monotonic() - start
    record = run_palace(config, args.np)
    record.update({"build_s": built, "command": f"palace -np {args.np} config.json", "folder": str(run_dir)})
    s = read_port_s(run_dir / "output" / "model" / "port-S.csv", ports, freqs)
    return ports, s, record


def write_touchstone(path, freqs, s, z0):
    """The EM result as a Touchstone file in 50 ohm, for benches that take the drawn coupler whole."""
    import skrf

    s50 = renormalise(s, z0, [50.0] * s.shape[-1])
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freqs), unit="Hz"), s=s50, z0=50.0)
    network.write_touchstone(str(Path(path).with_suffix("")), form="ri")
    return Path(path).with_suffix(f".s{s.shape[-1]}p")


def main():
    sys.path.insert(0, str(ROOT / "tools"))
    import spiral

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "dewmix_hybrid.gds"))
    parser.add_argument("--out", default=str(ROOT / "build" / "em"))
    parser.add_argument("--cell", default=str(CELL), help="the cell whose model the drawing is held against")
    parser.add_argument("--np", type=int, default=4, help="MPI ranks for Palace (at most 8)")
    parser.add_argument("--mesh", type=float, default=MESH_UM, help="refined cell size at the metal edges, um")
    parser.add_argument("--order", type=int, default=2)
    parser.add_argument("--conductor", default="surface", choices=("surface", "solve_inside", "solve_inside_skin"),
                        help="gds2palace's conductor model")
    parser.add_argument("--only", choices=("coupler", "loops"), help="one of the two runs")
    parser.add_argument("--shield", action="store_true",
                        help="a Metal1 fishbone shield under the pair, tied to the ground spine, in the EM model")
    args = parser.parse_args()
    if not 1 <= args.np <= 8:
        parser.error("--np must be 1 to 8")
    gds, out = Path(args.gds), Path(args.out)
    if not gds.is_file():
        sys.exit(f"em.py: no drawing at {gds} (make layout)")
    out.mkdir(parents=True, exist_ok=True)
    cell = Path(args.cell)
    geo = spiral.read_cell_params(cell)
    text = cell.read_text()

    shield_box = None
    if args.shield:
        d, bottom = geo["geo_pair_dout"], geo.get("geo_pair_bottom")
        if bottom is None:
            parser.error("--shield needs the cell's geo_pair_bottom")
        shield_box = (-d / 2, bottom, d / 2, bottom + d)
    # both EM models' ports and loops are found before any solve, so that a drawing that does not
    # match the cell fails in seconds, not after the first run
    check = out / "check"
    check.mkdir(parents=True, exist_ok=True)
    coupler_model(gds, check / "coupler.gds", shield_box)
    loops_model(gds, check / "loops.gds", geo)

    records = {}
    em_loops = model_loops = em_coupler = model_coupler = None
    if args.only in (None, "coupler"):
        _, s_coupler, records["coupler"] = solve("coupler", out, lambda path: coupler_model(gds, path, shield_box),
                                                 FREQS, args)
        write_touchstone(out / "coupler" / "dewmix_hybrid", FREQS, s_coupler, COUPLER_Z0)
        dut, _ = model_variant(text, ("rppd",), ("ISO",))
        s_model = y_to_s(model_y(dut, COUPLER_PORTS, FREQS, out / "model", cell), COUPLER_Z0)
        em_coupler = {f: coupler_figures(s_coupler[FREQS.index(f)]) for f in FIGURE_FREQS}
        model_coupler = {f: coupler_figures(s_model[FREQS.index(f)]) for f in FIGURE_FREQS}
    if args.only in (None, "loops"):
        _, s_loops, records["loops"] = solve("loops", out, lambda path: loops_model(gds, path, geo), LOOP_FREQS, args)
        em_loops = loop_figures(np.linalg.inv(s_to_y(s_loops, [50.0] * len(LOOPS))), list(LOOP_FREQS))
        dut, pins, loop_ports = loops_variant(text)
        model_loops = loop_figures(model_z(dut, pins, loop_ports, LOOP_FREQS, out / "model", cell), list(LOOP_FREQS))
    rows = figures_table(em_loops, model_loops, em_coupler, model_coupler)

    lines = [f"dewmix_hybrid EM (Palace, {gds}) against the model of {cell} (ngspice, tt, 27 C)",
             f"EM conductors: {args.conductor}" + (", which reads Q 18-30 % high" if args.conductor == "surface" else ""),
             f"{'figure':52s} {'EM':>10s} {'model':>10s} {'EM-model':>10s}"]
    lines += [f"{label:52s} {a:10.4g} {b:10.4g} {d:+10.3g}" for label, a, b, d in rows]
    for name, record in records.items():
        lines.append(f"run {name}: {record['unknowns']} unknowns, order {args.order}, mesh {args.mesh:g} um,"
                     f" build {record['build_s']:.0f} s, solve {record['wall_s']:.0f} s wall,"
                     f" peak {record['peak_bytes'] / 2**30:.2f} GiB on {args.np} ranks ({record['folder']})")
    report = "\n".join(lines)
    print(report)
    (out / "em_report.txt").write_text(report + "\n")
    (out / "em_report.json").write_text(json.dumps(
        {"rows": rows, "runs": {k: {**v, "log": str(v["log"])} for k, v in records.items()}}, indent=1))


if __name__ == "__main__":
    main()
