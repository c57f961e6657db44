"""dewmix_core layout: the I half is drawn once, and Q is its mirror image about the RF feed."""
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
import klayout.db as db  # noqa: E402

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them again, so two processes that import it at once collide: each gets its own folder.
_shared_tmp, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="sg13g2_pycell_")
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the PCell library SG13_dev)
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = _shared_tmp

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "dewmix_core.gds")
CELLS = ROOT / "cells"

# Layers and rules
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
M1, M2, M3, M4, M5, TM1, TM2 = range(1, 8)
NAME = {M1: "M1", M2: "M2", M3: "M3", M4: "M4", M5: "M5", TM1: "TM1", TM2: "TM2"}
# Cut above each metal level: layer, size, space, enclosure below and above. Via1-4 keep the
# array spacing (0.29 um) everywhere, so no array needs a second look.
CUT = {M1: ((19, 0), 0.19, 0.29, 0.05, 0.05), M2: ((29, 0), 0.19, 0.29, 0.05, 0.05),
       M3: ((49, 0), 0.19, 0.29, 0.05, 0.05), M4: ((66, 0), 0.19, 0.29, 0.05, 0.05),
       M5: ((125, 0), 0.42, 0.42, 0.1, 0.42), TM1: ((133, 0), 0.9, 1.06, 0.5, 0.5)}
VIA = {M1: "V1", M2: "V2", M3: "V3", M4: "V4", M5: "TV1", TM1: "TV2"}
LABEL_PURPOSE = 25

# Kit's wiring figures: ohm a square, and ohm a cut (typical, and Via1-4 at the maximum)
SHEET = {M1: 0.110, M2: 0.088, M3: 0.088, M4: 0.088, M5: 0.088, TM1: 0.018, TM2: 0.011}
CUT_OHM = {M1: 9.0, M2: 9.0, M3: 9.0, M4: 9.0, M5: 2.2, TM1: 1.1}
CUT_OHM_MAX = {M1: 20.0, M2: 20.0, M3: 20.0, M4: 20.0, M5: 2.2, TM1: 1.1}

# Series budget of each signal net, from its first terminal to each of the others (ohm, typical)
RF_BUDGET = 2.0
NET_BUDGET = 3.0

# ---------------------------------------------------------------------------------------------
# Placement, I half (x <= 0, the RF feed on x = 0)

# npn13G2 centres, every one the kit's fixed cell in R0 (the cell is symmetric about its own y
# axis, so the Q half's devices sit at the mirrored spots unflipped). Each quad emitter pair
# sits 8 um apart right above its cascode, so EP and EN are drawn alike, 16 um apart.
ROW_A, ROW_B, ROW_Q = 40.0, 50.0, 66.0
NPN = {
    "dewmix_gm": {"XQ1": (-40, ROW_A), "XQ2": (-24, ROW_A), "XQr1": (-80, ROW_A),
                  "XQ3": (-40, ROW_B), "XQ4": (-24, ROW_B), "XQr3": (-80, ROW_B)},
    "dewmix_quad": {"XQ5": (-44, ROW_Q), "XQ6": (-36, ROW_Q), "XQ7": (-28, ROW_Q), "XQ8": (-20, ROW_Q)},
}

# The npn13G2 cell's own metal: collector and base bars (Metal1), emitter (Metal1, Metal2)
C_BAR = (-0.925, 1.01, 0.925, 1.25)
B_BAR = (-0.975, -1.26, 0.975, -1.02)
E_M1 = (-0.35, -0.785, 0.35, 0.77)
E_M2 = (-0.925, -0.785, 0.925, 0.77)

# Resistors: lower-left corner of the body (PCell origin). The LO attenuators stand in two
# columns, P nearer the quad, each stacked VBQ | C | LO | A | B | B | VBQ from the bottom.
COLUMN = {"P": -58.0, "N": -72.0}
ATT_C, ATT_A, ATT_B = 52.05, 60.81, 64.83
RES = {
    "dewmix_gm": {"XR": (-37.0, 33.0), "XRE1": (-55.5, 35.8), "XRE2": (-18.5, 35.8), "XRr": (-89.0, 16.83)},
    "dewmix_quad": {"XRLP": (-37.0, 76.0), "XRLN": (-21.0, 76.0),
                    "XRCP": (COLUMN["P"], ATT_C), "XRAP": (COLUMN["P"], ATT_A), "XRBP": (COLUMN["P"], ATT_B),
                    "XRCN": (COLUMN["N"], ATT_C), "XRAN": (COLUMN["N"], ATT_A), "XRBN": (COLUMN["N"], ATT_B)},
}

# MIM capacitors: lower-left corner of the MIM. Top plate (TopMetal1) is the first node. The DC
# block ("by size") keeps its right edge near the axis, so that the RF tee stays short, and its
# top under r, where its Metal5 meets the stack on r's lower head. That landing is kept low
# (1.5 um, 63 cuts a level) because every fF on N1 costs input match.
N1_LANDING = 1.5
CDC_RIGHT, CDC_TOP = -13.0, RES["dewmix_gm"]["XR"][1] - 0.13 - N1_LANDING - 0.4
CAP = {
    "dewmix_gm": {"XCdc": "by size", "XCib": (-130.0, 8.0)},
    "dewmix_quad": {"XCVBQ": (-130.0, 52.0)},
}

# Rails and edges
GND_RAIL = (2.0, 4.0)      # Metal3 along the bottom
VBQ_LINE = (65.9, 68.0)    # TopMetal1 from the decoupling MIM to the axis
VCC_RAIL = (173.0, 176.0)  # Metal5 across the loads' upper heads
TOP_Y = 178.0
LO_WIDTH = 6.0             # TopMetal2 LO lines, each from its column to the top edge

# Port labels (I-side net: level, x, y); Q's are mirrored, and nets on the axis appear once.
# RF's goes on the tee, at the DC block's height, once the block is placed.
LABELS = {
    "RF": None, "GND": (M3, 0.0, sum(GND_RAIL) / 2), "VBQ": (TM1, 0.0, sum(VBQ_LINE) / 2),
    "VCC": (M5, 0.0, sum(VCC_RAIL) / 2),
    "IGMI": (M1, -96.0, 48.0),
    "LOIP": (TM2, COLUMN["P"] + 5.0, TOP_Y - 1.0), "LOIN": (TM2, COLUMN["N"] + 5.0, TOP_Y - 1.0),
    "OIP": (M1, -36.0, 72.75), "OIN": (M2, -28.0, 68.7),
}

# ---------------------------------------------------------------------------------------------
# Netlists


def number(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        sys.exit(f"dewmix_core.py: can't read the size {text!r}")
    return float(match[1]) * scale.get(match[2], 1e6)


def subcircuits(path):
    """{name: (ports, parameter defaults, {instance: (nodes, model, params)})}, wire loads left out."""
    found, inside = {}, None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0][0] in "*$":
            continue
        key = words[0].lower()
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        if key == ".subckt":
            inside = plain[0]
            found[inside] = (plain[1:], params, {})
        elif key == ".ends":
            inside = None
        elif inside and key[0] != "." and plain[-1].lower() != "cparasitic":
            found[inside][2][words[0]] = (plain[:-1], plain[-1], params)
    return found


def resolved(params, scope):
    """A device's sizes with the subcircuit's parameters ({RSL}) put in."""
    return {key: scope.get(value.strip("{}' "), value) if value.startswith(("{", "'")) else value
            for key, value in params.items()}


def read_design(core="dewmix_core"):
    """The core's two halves: for each I-side instance its cell, its devices, and its nets as
    I-side names (ports take the core's net, inner nets keep the cell's name)."""
    cells = {}
    for path in sorted(CELLS.glob("dewmix_*.sp")):
        cells.update(subcircuits(path))
    ports, _, instances = cells[core]
    halves, q_name = [], {}
    for name, (nodes, model, overrides) in instances.items():
        if model.lower() not in ("dewmix_gm", "dewmix_quad"):
            sys.exit(f"dewmix_core.py: no placement for {name} ({model}) in {core}")
        twin = name[:-1] + "Q" if name.endswith("I") else None
        if twin is None:
            continue
        twin_nodes = instances[twin][0]
        q_name.update(zip(nodes, twin_nodes))
        cell_ports, defaults, devices = cells[model]
        devices = {device: (nodes_, kind, resolved(params, defaults | overrides))
                   for device, (nodes_, kind, params) in devices.items()}
        inner = {node for nodes_, _, _ in devices.values() for node in nodes_} - set(cell_ports)
        rename = dict(zip(cell_ports, nodes)) | {net: net for net in inner}
        halves.append((model, devices, rename))
    inner_names = [net for model, _, rename in halves for net, core in rename.items() if net == core and net not in ports]
    if len(inner_names) != len(set(inner_names)):
        sys.exit("dewmix_core.py: the transconductor and the quad share an inner net name")
    return ports, halves, q_name


# ---------------------------------------------------------------------------------------------
# Drawing


class Drawing:
    def __init__(self, name="dewmix_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.kit = db.Layout()
        self.kit.read(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.top = self.layout.create_cell(name)
        self.half = self.layout.create_cell(f"{name}_half")
        self.fixed, self.pcells, self.heads, self.caps = {}, {}, {}, {}
        self.parts = {}       # net: [(kind, level, amount, node, node)], kind "wire" (squares) or "cut"
        self.terminals = {}   # net: [first terminal, others...]
        self.lo_length = {}
        self.drawn = {}       # net: [(level, rect)], the counted tracks and pads in the half
        self.paths = {}       # net: the track's middle from the pin to the far end, in the half

    @staticmethod
    def nm(value):
        return int(round(value * 1000))

    def box(self, level, x1, y1, x2, y2, cell=None):
        layer = METAL[level] if isinstance(level, int) else level
        (cell or self.half).shapes(self.layout.layer(*layer)).insert(
            db.Box(self.nm(min(x1, x2)), self.nm(min(y1, y2)), self.nm(max(x1, x2)), self.nm(max(y1, y2))))

    # wiring that is counted

    def wire(self, net, level, rect, run, ends, nodes):
        """A track drawn as rect; its squares are the run (axis "x" or "y") from ends[0] to ends[1]
        over the rect's width across it."""
        x1, y1, x2, y2 = rect
        self.box(level, *rect)
        self.drawn.setdefault(net, []).append((level, rect))
        across = abs(y2 - y1) if run == "x" else abs(x2 - x1)
        self.parts.setdefault(net, []).append(("wire", level, abs(ends[1] - ends[0]) / across, *nodes))

    def cuts(self, level, x1, y1, x2, y2):
        """Fills the rect (enclosures already taken off) with cuts above metal level; the count."""
        layer, size, space, _, _ = CUT[level]
        nx = int((x2 - x1 + space) / (size + space) + 1e-6)
        ny = int((y2 - y1 + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            sys.exit(f"dewmix_core.py: no {VIA[level]} cut fits in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        x0 = round(((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2) / 0.005) * 0.005
        y0 = round(((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2) / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                cx, cy = round(x0 + i * (size + space), 3), round(y0 + j * (size + space), 3)
                self.box(layer, cx, cy, cx + size, cy + size)
        return nx * ny

    def stack(self, net, rect, low, high, nodes=("", ""), pads=None):
        """Pads on every level from low to high (rect, or pads[level]) and each cut level filled
        where its two pads overlap; each array counted in series between nodes[0] and nodes[1]."""
        pads = pads or {}
        pad = {level: pads.get(level, rect) for level in range(low, high + 1)}
        for level in range(low, high + 1):
            self.box(level, *pad[level])
            if net:
                self.drawn.setdefault(net, []).append((level, pad[level]))
        node = nodes[0]
        for level in range(low, high):
            _, _, _, below, above = CUT[level]
            (a1, b1, a2, b2), (c1, d1, c2, d2) = pad[level], pad[level + 1]
            count = self.cuts(level, max(a1 + below, c1 + above), max(b1 + below, d1 + above),
                              min(a2 - below, c2 - above), min(b2 - below, d2 - above))
            upper = nodes[1] if level + 1 == high else f"{nodes[0]}>{NAME[level + 1]}"
            if net:
                self.parts.setdefault(net, []).append(("cut", level, count, node, upper))
            node = upper

    def terminal(self, net, *nodes):
        self.terminals.setdefault(net, [])
        self.terminals[net] += [node for node in nodes if node not in self.terminals[net]]

    # devices

    def kit_cell(self, name):
        if name not in self.fixed:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit.cell(name))
            self.fixed[name] = cell
        return self.fixed[name]

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.pcells[key] is None:
                sys.exit(f"dewmix_core.py: the kit has no PCell {name}")
        return self.pcells[key]

    def place(self, cell, x, y, into=None, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, self.nm(x), self.nm(y))
        (into or self.half).insert(db.CellInstArray(cell.cell_index(), trans))

    def label(self, level, x, y, text):
        self.top.shapes(self.layout.layer(METAL[level][0], LABEL_PURPOSE)).insert(
            db.Text(text, db.Trans(self.nm(x), self.nm(y))))

    def npn(self, x, y):
        self.place(self.kit_cell("npn13G2"), x, y, into=self.top)
        self.place(self.kit_cell("npn13G2"), -x, y, into=self.top)

    def resistor(self, name, model, params, x0, y0):
        w, length = number(params["w"]), number(params["l"])
        cell = self.pcell(model, {"w": f"{w:g}u", "l": f"{length:g}u", "b": params.get("b", "0")})
        self.place(cell, x0, y0)
        heads = [box.bbox() for box in db.Region(cell.begin_shapes_rec(self.layout.layer(*METAL[M1]))).merged().each()]
        heads = sorted(heads, key=lambda box: box.bottom)
        self.heads[name] = [(x0 + head.left / 1000, y0 + head.bottom / 1000, x0 + head.right / 1000, y0 + head.top / 1000)
                            for head in (heads[0], heads[-1])]

    def cap(self, params, corner):
        w, length = number(params["w"]), number(params["l"])
        x0, y0 = (CDC_RIGHT - w, CDC_TOP - length) if corner == "by size" else corner
        self.place(self.pcell("cmim", {"w": f"{w:g}u", "l": f"{length:g}u"}), x0, y0)
        return x0, y0, w, length

    # per-net figures

    def resistance(self, net, per_cut):
        """Worst series resistance from the net's first terminal to any other, by nodal analysis
        of its counted tracks and arrays."""
        nodes = sorted({node for part in self.parts[net] for node in part[3:]})
        index = {node: i for i, node in enumerate(nodes)}
        conductance = numpy.zeros((len(nodes), len(nodes)))
        for kind, level, amount, a, b in self.parts[net]:
            ohm = amount * SHEET[level] if kind == "wire" else per_cut[level] / amount
            i, j = index[a], index[b]
            conductance[[i, j], [i, j]] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
        source, *sinks = self.terminals[net]
        missing = [node for node in self.terminals[net] if node not in index]
        if missing:
            sys.exit(f"dewmix_core.py: {net} has terminals {missing} that no counted wire reaches")
        keep = [i for i in range(len(nodes)) if i != index[source]]
        reduced = conductance[numpy.ix_(keep, keep)]
        worst, far = 0.0, None
        for sink in sinks:
            current = numpy.zeros(len(keep))
            current[keep.index(index[sink])] = 1.0
            ohm = numpy.linalg.solve(reduced, current)[keep.index(index[sink])]
            if ohm > worst:
                worst, far = ohm, sink
        return worst, far


# ---------------------------------------------------------------------------------------------
# Wiring of the I half


def rf_tee(d):
    """RF: TopMetal2 from the pin on the axis to the DC block's plate, TopVia2 onto a TopMetal1 tab."""
    _, cdc_y, _, cdc_l = d.caps["XCdc"]
    rf_y = cdc_y + cdc_l / 2
    d.wire("RF", TM2, (-12.0, rf_y - 3.0, 0.0, rf_y + 3.0), "x", (0.0, -9.0), ("pin", "rf2"))
    rf_tab(d, "RF")


def rf_tab(d, net):
    """TopVia2 from the feed's end onto a TopMetal1 tab on the DC block's plate."""
    cdc_x, cdc_y, cdc_w, cdc_l = d.caps["XCdc"]
    rf_y = cdc_y + cdc_l / 2
    d.stack(net, (-12.0, rf_y - 3.0, -6.0, rf_y + 3.0), TM1, TM2, ("rf1", "rf2"))
    d.wire(net, TM1, (cdc_x + cdc_w - 0.8, rf_y - 3.0, -6.0, rf_y + 3.0), "x", (-9.0, cdc_x + cdc_w - 0.5),
           ("rf1", "Cdc.top"))
    d.terminal(net, "pin", "Cdc.top")


def gm_wiring(d, feed=rf_tee):
    """Transconductor: RF feed, DC block, series r, the micromixer and its bias replica."""
    q1, q2, qr1 = (NPN["dewmix_gm"][name][0] for name in ("XQ1", "XQ2", "XQr1"))
    ya, yb = ROW_A, ROW_B
    rx1, ry1, rx2, ry2 = d.heads["XR"][1]     # r's upper head (X)
    nx1, ny1, nx2, ny2 = d.heads["XR"][0]     # r's lower head (N1)
    cdc_x, cdc_y, cdc_w, cdc_l = d.caps["XCdc"]

    feed(d)

    # N1: the plate's Metal5 runs on to a Via1-4 stack on r's lower head
    d.stack("N1", (nx1, ny2 - N1_LANDING, nx2, ny2), M1, M5, ("r.N1", "n5"),
            pads={M5: (nx1 - 0.02, ny2 - N1_LANDING, nx2 + 0.02, ny2)})
    d.wire("N1", M5, (nx1 - 0.02, cdc_y + cdc_l + 0.6 - 0.5, nx2 + 0.02, cdc_y + cdc_l + 0.6), "y",
           (ny2 - 1.4, cdc_y + cdc_l), ("n5", "Cdc.bottom"))
    d.terminal("N1", "Cdc.bottom", "r.N1")

    # X: r's upper head and the bases of Q1 and Q2 on one Metal1 sheet; a Metal2 sheet over it
    # takes X up past Q1 to Q1's collector and on to Q3's emitter.
    link = (q1 - 0.975, ry1, q2 + 0.975, ya + B_BAR[3])
    centre = (rx1 + rx2) / 2
    d.wire("X", M1, link, "x", (centre, q1), ("r.X", "Q1.B"))
    d.wire("X", M1, link, "x", (centre, q2), ("r.X", "Q2.B"))
    block = (q1 + 1.2, ry1 + 0.04, rx2 + 0.02, ya + 1.3)
    d.stack("X", (block[0], ry1 + 0.04, block[2], ya + B_BAR[3]), M1, M2, ("r.X", "x2"),
            pads={M2: block})
    d.wire("X", M2, block, "y", (ry1 + 2.0, ya + 1.3), ("x2", "x2u"))
    upper = (q1 - 1.5, ya + 1.3, q1 + 3.5, yb + E_M2[3])
    d.wire("X", M2, upper, "y", (ya + 2.6, yb), ("x2u", "Q3.E"))
    d.stack("X", (q1 - 1.5, ya + C_BAR[1], q1 + 1.5, ya + 4.0), M1, M2, ("Q1.C", "x2u"),
            pads={M2: (q1 - 1.5, ya + 1.3, q1 + 1.5, ya + 4.0)})
    d.terminal("X", "r.X", "Q3.E", "Q1.C", "Q1.B", "Q2.B")

    # Y: Q2's collector to Q4's emitter
    d.stack("Y", (q2 - 1.5, ya + C_BAR[1], q2 + 1.5, ya + 4.0), M1, M2, ("Q2.C", "y2"),
            pads={M2: (q2 - 1.5, ya + 1.3, q2 + 1.5, ya + 4.0)})
    d.wire("Y", M2, (q2 - 1.5, ya + 1.3, q2 + 1.5, yb + E_M2[3]), "y", (ya + 2.6, yb), ("y2", "Q4.E"))
    d.terminal("Y", "Q2.C", "Q4.E")

    # E1, E2: each emitter on Metal2 to its RE's upper head
    for net, device, name, side in (("E1", q1, "XRE1", -1), ("E2", q2, "XRE2", 1)):
        hx1, hy1, hx2, hy2 = d.heads[name][1]
        pad = (hx1 - 0.02, hy1 + 0.15, hx2 + 0.02, ya + 1.5)
        inner = hx2 if side < 0 else hx1
        d.wire(net, M2, (min(device, inner), ya + E_M2[1], max(device, inner), ya + E_M2[3]), "x",
               (device + side * 0.925, inner), ("Q.E", "e2"))
        d.stack(net, (hx1, hy1, hx2, ya + 1.5), M1, M2, (f"{name}.top", "e2"), pads={M2: pad})
        d.terminal(net, "Q.E", f"{name}.top")

    # EP, EN: each cascode's collector on Metal2 straight up to its emitter pair
    quad = {x: name[1:] for name, (x, _) in NPN["dewmix_quad"].items()}
    q5, q6, q7, q8 = quad
    for net, cascode, pair in (("EPI", q1, (q5, q6)), ("ENI", q2, (q7, q8))):
        d.stack(net, (cascode - 1.5, yb + C_BAR[1], cascode + 1.5, yb + 4.0), M1, M2, ("casc.C", "f2"),
                pads={M2: (cascode - 2.5, yb + 1.3, cascode + 2.5, yb + 4.0)})
        d.wire(net, M2, (cascode - 2.5, yb + 1.3, cascode + 2.5, ROW_Q + E_M2[3]), "y", (yb + 2.6, ROW_Q), ("f2", "pair"))
        for x in pair:
            d.wire(net, M2, (min(x, cascode), ROW_Q + E_M2[1], max(x, cascode), ROW_Q + E_M2[3]), "x",
                   (cascode, x + (0.925 if x < cascode else -0.925)), ("pair", f"{quad[x]}.E"))
        d.terminal(net, "casc.C", *(f"{quad[x]}.E" for x in pair))

    # GND: RE1, RE2 and Rr lower heads drop on Metal3 straps to the rail
    for name in ("XRE1", "XRE2", "XRr"):
        hx1, hy1, hx2, hy2 = d.heads[name][0]
        d.stack(None, (hx1, hy2 - 2.2, hx2, hy2), M1, M3)
        d.box(M3, hx2 - 2.0, GND_RAIL[0], hx2, hy2)

    # bias replica: Qr3's collector and base on the IB line, Qr3's emitter on Qr1's collector,
    # Qr1's collector and base tied round its left side, Qr1's emitter to Rr
    ib = (-97.0, yb - 3.0, q2 + 0.975, yb + B_BAR[3])
    d.box(M1, *ib)
    for y in (ya, yb):
        d.box(M1, qr1 - 2.6, y - 2.5, qr1 - 1.2, y + 3.5)
        d.box(M1, qr1 - 2.6, y + C_BAR[1], qr1 + C_BAR[2], y + 3.5)
    d.box(M1, qr1 - 2.6, ya - 2.5, qr1 + B_BAR[2], ya + B_BAR[3])
    d.stack(None, (qr1 + E_M2[0], ya + 1.3, qr1 + 1.5, ya + 3.5), M1, M2)
    d.box(M2, qr1 + E_M2[0], ya + 1.3, qr1 + 1.5, yb + E_M2[3])
    hx1, hy1, hx2, hy2 = d.heads["XRr"][1]
    d.stack(None, (hx1, hy1, hx2, hy2 + 1.5), M1, M2)
    d.box(M2, hx1 - 0.02, ya + E_M2[1], qr1, ya + E_M2[3])
    d.box(M2, hx1 - 0.02, hy1, hx2 + 0.02, ya + E_M2[3])

    # IB decoupling: the line stacks up to a TopMetal1 tab on the MIM's top plate
    cib_x, cib_y, cib_w, cib_l = d.caps["XCib"]
    tab = (cib_x + cib_w - 3.5, cib_y + cib_l - 0.8, cib_x + cib_w - 0.8, ib[3])
    d.stack(None, (tab[0], ib[1], tab[2], ib[3]), M1, TM1, pads={TM1: tab})

    # GND: the MIMs' bottom plates down to the rail
    d.stack(None, (cib_x + 2.0, GND_RAIL[0], cib_x + cib_w - 2.0, cib_y - 0.6), M3, M5)
    d.box(M3, -131.0, GND_RAIL[0], 0.0, GND_RAIL[1])
    for x in (-6.0, -3.0):
        d.place(d.kit_cell("ptap1"), x - 0.39, sum(GND_RAIL) / 2 - 0.39)
        d.stack(None, (x - 0.3, sum(GND_RAIL) / 2 - 0.3, x + 0.3, sum(GND_RAIL) / 2 + 0.3), M1, M3)


def lo_landing(d, net, x, lo_band):
    """A column's LO heads on one landing, stacked to TopMetal2; the landing's middle and pad."""
    landing = (x + 0.02, lo_band[0], x + 9.98, lo_band[1])
    big = (x, lo_band[0] - 1.1, x + 10.0, lo_band[1] + 0.9)
    d.stack(net, landing, M1, TM2, ("att", "lo7"), pads={M5: big, TM1: big, TM2: big})
    d.terminal(net, "pin", "att")
    return (lo_band[0] + lo_band[1]) / 2, big


def lo_lines(d, lo_band):
    """LO: each column's landing on a TopMetal2 line up to the top edge."""
    for net, x in (("LOIP", COLUMN["P"]), ("LOIN", COLUMN["N"])):
        middle, big = lo_landing(d, net, x, lo_band)
        line = (x + 5.0 - LO_WIDTH / 2, big[1], x + 5.0 + LO_WIDTH / 2, TOP_Y)
        d.wire(net, TM2, line, "y", (middle, TOP_Y), ("lo7", "pin"))
        d.lo_length[net] = TOP_Y - middle


def quad_wiring(d, lo=lo_lines):
    """Quad: bases from the attenuators, collectors to the loads, LO feeds and VBQ."""
    q5, q6, q7, q8 = (NPN["dewmix_quad"][name][0] for name in ("XQ5", "XQ6", "XQ7", "XQ8"))
    yq = ROW_Q
    p, n = COLUMN["P"], COLUMN["N"]
    b_band = (ATT_A + 1.59, ATT_B - 0.13)        # between XRA's upper and XRB's lower head
    lo_band = (ATT_C + 5.63, ATT_A - 0.13)       # between XRC's upper and XRA's lower head

    # BP: Metal1 from the P column to Q5's base, on round below the quad to Q8's base
    d.box(M1, p + 0.02, b_band[0], p + 9.98, b_band[1])
    d.wire("BP", M1, (p + 9.98, b_band[0], q5 - 0.975, b_band[1]), "x", (p + 5.0, q5), ("att", "Q5.B"))
    d.box(M1, q5 - 0.975, yq - 7.0, q5 + 0.975, yq + B_BAR[3])
    loop = (q5 - 0.975, yq - 7.0, q8 + 0.975, yq - 4.4)
    d.wire("BP", M1, (q5 - 0.975, yq - 7.0, q5 + 0.975, yq + B_BAR[1]), "y", (yq - 1.1, yq - 5.7), ("Q5.B", "bp5"))
    d.wire("BP", M1, loop, "x", (q5, q8), ("bp5", "bp8"))
    d.wire("BP", M1, (q8 - 0.975, yq - 7.0, q8 + 0.975, yq + B_BAR[3]), "y", (yq - 5.7, yq - 1.1), ("bp8", "Q8.B"))
    d.terminal("BP", "att", "Q5.B", "Q8.B")

    # BN: one Metal1 sheet under Q6 and Q7, up to Metal3, and along it over the P column to
    # the N column
    sheet = (q6 - 0.975, yq - 3.9, q7 + 0.975, yq + B_BAR[3])
    d.wire("BN", M1, sheet, "x", ((q6 + q7) / 2, q6), ("bn1", "Q6.B"))
    d.wire("BN", M1, sheet, "x", ((q6 + q7) / 2, q7), ("bn1", "Q7.B"))
    d.stack("BN", (q6 - 0.5, yq - 3.9, q7 - 0.5, yq - 1.3), M1, M3, ("bn1", "bn3"),
            pads={M3: (q6 - 0.5, yq - 4.8, q7 - 0.5, yq - 0.6)})
    d.wire("BN", M3, (n, yq - 4.8, q7 - 0.5, yq - 0.6), "x", ((q6 + q7) / 2, n + 5.0), ("bn3", "bnc"))
    d.stack("BN", (n + 0.02, b_band[0], n + 9.98, b_band[1]), M1, M3, ("att", "bnc"))
    d.terminal("BN", "att", "Q6.B", "Q7.B")

    lo(d, lo_band)

    # VBQ: Metal1 bars over both columns' end heads, joined in the gap, stacked to TopMetal1
    d.box(M1, n + 0.02, ATT_C - 2.45, p + 9.98, ATT_C - 0.13)
    d.box(M1, n + 0.02, ATT_B + 1.015, p + 9.98, VBQ_LINE[1])
    d.box(M1, n + 10.8, ATT_C - 2.45, p - 0.8, VBQ_LINE[1])
    d.stack(None, (n + 0.02, ATT_B + 1.15, p + 9.98, VBQ_LINE[1]), M1, TM1,
            pads={TM1: (n, VBQ_LINE[0], p + 10.0, VBQ_LINE[1])})
    cv_x, cv_y, cv_w, _ = d.caps["XCVBQ"]
    d.box(TM1, cv_x + cv_w - 0.8, VBQ_LINE[0], 0.0, VBQ_LINE[1])
    _, cib_y, _, cib_l = d.caps["XCib"]
    d.box(M5, cv_x - 0.6, cib_y + cib_l, cv_x + 1.4, cv_y)

    # OP: Q5's and Q7's collectors on a Metal1 bracket, the load's head on its middle
    bracket = (q5 - 1.2, yq + 5.5, q7 + 1.2, yq + 8.0)
    lx1, ly1, lx2, ly2 = d.heads["XRLP"][0]
    middle = (lx1 + lx2) / 2
    d.wire("OIP", M1, (q5 - 1.2, yq + C_BAR[1], q5 + 1.2, yq + 8.0), "y", (yq + 1.1, yq + 6.75), ("Q5.C", "op5"))
    d.wire("OIP", M1, (q7 - 1.2, yq + C_BAR[1], q7 + 1.2, yq + 8.0), "y", (yq + 1.1, yq + 6.75), ("Q7.C", "op7"))
    d.wire("OIP", M1, bracket, "x", (q5, middle), ("op5", "op"))
    d.wire("OIP", M1, bracket, "x", (q7, middle), ("op7", "op"))
    d.wire("OIP", M1, (lx1, yq + 8.0, lx2, ly2), "y", (yq + 6.75, ly2), ("op", "RLP"))
    d.terminal("OIP", "RLP", "Q5.C", "Q7.C")

    # ON: Q6's and Q8's collectors on Metal2, the load right over Q8
    for name, x in (("Q6", q6), ("Q8", q8)):
        d.stack("OIN", (x - 1.5, yq + C_BAR[1], x + 1.5, yq + 4.0), M1, M2, (f"{name}.C", f"on{name}"),
                pads={M2: (x - 1.5, yq + 1.4, x + 1.5, yq + 4.0)})
    d.wire("OIN", M2, (q6 - 1.5, yq + 1.4, q8 + 1.5, yq + 4.0), "x", (q6, q8), ("onQ6", "onQ8"))
    lx1, ly1, lx2, ly2 = d.heads["XRLN"][0]
    d.wire("OIN", M1, (q8 - 1.5, yq + C_BAR[1], q8 + 1.5, ly2), "y", (yq + 2.7, ly2), ("Q8.C", "RLN"))
    d.terminal("OIN", "RLN", "Q6.C", "Q8.C")

    # VCC: the loads' upper heads stacked to the Metal5 rail
    for name in ("XRLP", "XRLN"):
        hx1, hy1, hx2, hy2 = d.heads[name][1]
        d.stack(None, (hx1, hy1, hx2, hy1 + 2.5), M1, M5)
    d.box(M5, -38.0, VCC_RAIL[0], 0.0, VCC_RAIL[1])


def build(core="dewmix_core", feed=rf_tee, lo=lo_lines):
    """Devices and wiring of the I half, and the half placed twice, Q as its mirror image."""
    ports, halves, q_name = read_design(core)
    drawing = Drawing(core)
    for model, devices, rename in halves:
        wanted = set(NPN[model]) | set(RES[model]) | set(CAP[model])
        if set(devices) != wanted:
            sys.exit(f"dewmix_core.py: {model} has devices {sorted(set(devices) - wanted)} with no place, "
                     f"and places {sorted(wanted - set(devices))} with no device")
        for name, (nodes, device, params) in devices.items():
            if params.get("m", "1") != "1":
                sys.exit(f"dewmix_core.py: {model}.{name} has m={params['m']}; matched copies are drawn as separate instances")
            if name in NPN[model]:
                if device != "npn13G2" or float(params.get("nx", "1")) != 1.0:
                    sys.exit(f"dewmix_core.py: {model}.{name} is no Nx=1 npn13G2, the only fixed cell drawn here")
                drawing.npn(*NPN[model][name])
            elif name in RES[model]:
                drawing.resistor(name, device, params, *RES[model][name])
            else:
                drawing.caps[name] = drawing.cap(params, CAP[model][name])
    gm_wiring(drawing, feed)
    quad_wiring(drawing, lo)

    drawing.place(drawing.half, 0, 0, into=drawing.top)
    drawing.place(drawing.half, 0, 0, into=drawing.top, mirror=True)
    return drawing, ports, q_name


def write(drawing, ports, q_name, labels, out):
    """Port labels (Q's mirrored from I's), a label for every port, and the GDS."""
    name = drawing.top.name
    for net, (level, x, y) in labels.items():
        if net not in ports:
            sys.exit(f"{name}: label {net} is no port of {name}")
        drawing.label(level, x, y, net)
        if q_name.get(net, net) != net:
            drawing.label(level, -x, y, q_name[net])
    unlabelled = set(ports) - set(labels) - {q_name.get(net) for net in labels}
    if unlabelled:
        sys.exit(f"{name}: ports {sorted(unlabelled)} have no label")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))


def draw():
    drawing, ports, q_name = build()
    _, cdc_y, _, cdc_l = drawing.caps["XCdc"]
    LABELS["RF"] = (TM2, 0.0, cdc_y + cdc_l / 2)
    write(drawing, ports, q_name, LABELS, OUT)
    report(drawing)


def report(d):
    """The per-net table, the LO lines, and the exit on any net over budget."""
    over = net_table(d, ("RF", "N1", "X", "E1", "E2", "Y", "EPI", "ENI", "OIP", "OIN", "LOIP", "LOIN", "BP", "BN"),
                     ("RF", "N1", "X"))
    print("LO lines (TopMetal2, pin to the attenuators' stack): "
          + ", ".join(f"{net} {length:.1f} um" for net, length in d.lo_length.items())
          + "; the Q half is the mirror image")
    if len({round(length, 3) for length in d.lo_length.values()}) != 1:
        over.append("LO lines of unequal length")
    if over:
        sys.exit("dewmix_core.py: over the wiring budget: " + ", ".join(over))


def net_table(d, nets, rf_path):
    """Each signal net's counted wiring and its worst series resistance at 9 and 20 ohm a cut; the
    nets over budget."""
    box = d.top.dbbox()
    print(f"{d.top.name}: {box.width():.1f} x {box.height():.1f} um")
    levels = [M1, M2, M3, M4, M5, TM1, TM2]
    print(f"{'net':6}" + "".join(f"{NAME[lv] + ' sq':>9}" for lv in levels)
          + "  cuts a level (arrays in series)".ljust(44) + f"{'9 ohm':>8}{'20 ohm':>8}  budget  to")
    over = []
    for net in nets:
        squares = {lv: sum(p[2] for p in d.parts[net] if p[0] == "wire" and p[1] == lv) for lv in levels}
        arrays = " ".join(f"{VIA[p[1]]}:{p[2]}" for p in d.parts[net] if p[0] == "cut")
        typical, far = d.resistance(net, CUT_OHM)
        worst, _ = d.resistance(net, CUT_OHM_MAX)
        budget = "rf" if net in rf_path else f"{NET_BUDGET:g}"
        print(f"{net:6}" + "".join(f"{squares[lv]:9.2f}" if squares[lv] else f"{'':9}" for lv in levels)
              + f"  {arrays:42}{typical:8.2f}{worst:8.2f}  {budget:6}  {far}")
        if net not in rf_path and typical > NET_BUDGET:
            over.append(f"{net} {typical:.2f} ohm")
    rf = sum(d.resistance(net, CUT_OHM)[0] for net in rf_path)
    rf_max = sum(d.resistance(net, CUT_OHM_MAX)[0] for net in rf_path)
    print(f"RF path, pin to the plate, the plate to r, r to Q3's emitter or Q1: {rf:.2f} ohm "
          f"({rf_max:.2f} at 20 ohm a cut), budget {RF_BUDGET:g} ohm")
    if rf > RF_BUDGET:
        over.append(f"RF path {rf:.2f} ohm")
    return over


if __name__ == "__main__":
    draw()
