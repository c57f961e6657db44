"""dewmix_core layout: the I half is drawn once, and Q is its mirror image about the RF feed."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the PCell library SG13_dev)

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "dewmix_core.gds")
CELLS = ROOT / "cells"

# Layers and rules
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
M1, M2, M3, M4, M5, TM1, TM2 = range(1, 8)
PAD = {M1: 0.3, M2: 0.4, M3: 0.4, M4: 0.4, M5: 0.4, TM1: 1.64, TM2: 2.0}
# Cut above each metal level: layer, size, space, enclosure below and above. Via1-4 keep the
# array spacing (0.29 um) everywhere, so no array needs a second look.
CUT = {M1: ((19, 0), 0.19, 0.29, 0.05, 0.05), M2: ((29, 0), 0.19, 0.29, 0.05, 0.05),
       M3: ((49, 0), 0.19, 0.29, 0.05, 0.05), M4: ((66, 0), 0.19, 0.29, 0.05, 0.05),
       M5: ((125, 0), 0.42, 0.42, 0.1, 0.42), TM1: ((133, 0), 0.9, 1.06, 0.5, 0.5)}
LABEL_PURPOSE = 25
TRACK = 0.8   # M3 channel tracks
STUB = 0.6    # M2 drops from a terminal to its track

# ---------------------------------------------------------------------------------------------
# Placement tables, I half (x <= 0, the RF feed on x = 0). Sizes come from the cells' netlists.

# npn13G2 centres. Every HBT is the kit's fixed cell, R0, in both halves (the cell is symmetric
# about its own y axis, so the Q half's devices sit at the mirrored spots unflipped).
NPN = {
    "dewmix_gm": {"XQr1": (-42, 44), "XQ1": (-34, 44), "XQ2": (-26, 44),
                  "XQr3": (-42, 60), "XQ3": (-34, 60), "XQ4": (-26, 60)},
    "dewmix_quad": {"XQ5": (-42, 78), "XQ6": (-34, 78), "XQ7": (-26, 78), "XQ8": (-18, 78)},
}

# Channel below and above each HBT row: the emitter and base drop into the lower one, the
# collector rises into the upper one.
ROWS = {44: ("ch0", "ch1"), 60: ("ch1", "ch2"), 78: ("ch2", "ch3")}

# M3 tracks: y of each net in each channel. Nets are the core's I-side names; the cells' inner
# nets keep their own names.
TRACKS = {
    "ch0": {"E1": 32.6, "E2": 32.6, "X": 34.2, "GND": 35.8, "ER": 37.4, "MR": 39.0},
    "ch1": {"MR": 50.0, "X": 51.6, "Y": 53.2, "IGMI": 54.8},
    "ch2": {"IGMI": 66.0, "EPI": 67.6, "ENI": 67.6, "LOIP": 69.2, "BP": 69.2, "LOIN": 70.8, "BN": 70.8},
    "ch3": {"OIP": 84.0, "OIN": 85.6},
}

# Fixed track ends. The emitter pairs share one y and get equal spans, 16 um apart like the
# quad's two halves, so EP and EN have exactly the same wire. Each LO pin's track ends at its
# attenuator, where the base track of that side begins on the same y.
EDGE_X = -121.5
SPANS = {
    ("ch0", "GND"): (EDGE_X, 0.0),
    ("ch2", "IGMI"): (EDGE_X, None),
    ("ch2", "LOIP"): (EDGE_X, None),
    ("ch2", "LOIN"): (EDGE_X, None),
    ("ch0", "E1"): (-38.0, -33.0),
    ("ch0", "E2"): (-26.0, -21.0),
    ("ch2", "EPI"): (-42.5, -31.5),
    ("ch2", "ENI"): (-26.5, -15.5),
}

# Resistors: lower-left corner of the body, then (net, hookup) of the bottom and top heads.
# A hookup is a channel and the x offset of its drop, or "stack" (M1 to M5 on the whole head).
RES = {
    "dewmix_gm": {
        "XR": (-19, 29, ("N1", "stack"), ("X", "ch0", 5.0)),
        "XRE1": (-42, 29, ("GND", "ch0", 2.0), ("E1", "ch0", 4.5)),
        "XRE2": (-31, 29, ("GND", "ch0", 2.0), ("E2", "ch0", 9.5)),
        "XRr": (-49, 18, ("GND", "ch0", 0.5), ("ER", "ch0", 1.5)),
    },
    "dewmix_quad": {
        "XRLP": (-37, 89, ("OIP", "ch3", 1.0), ("VCC", "stack")),
        "XRLN": (-21, 89, ("OIN", "ch3", 1.0), ("VCC", "stack")),
        "XRCN": (-118, 76, ("LOIN", "ch2", 5.0), ("VBQ", "stack")),
        "XRAN": (-106, 76, ("LOIN", "ch2", 2.0), ("BN", "ch2", 8.0)),
        "XRBN": (-94, 76, ("BN", "ch2", 5.0), ("VBQ", "stack")),
        "XRCP": (-82, 76, ("LOIP", "ch2", 5.0), ("VBQ", "stack")),
        "XRAP": (-70, 76, ("LOIP", "ch2", 2.0), ("BP", "ch2", 8.0)),
        "XRBP": (-58, 76, ("BP", "ch2", 5.0), ("VBQ", "stack")),
    },
}

# MIM capacitors: lower-left corner of the MIM. Top plate (TopMetal1) is the first node.
CAP = {
    "dewmix_gm": {"XCdc": (-31.2, 2.6), "XCib": (-87.1, 22.0)},
    "dewmix_quad": {"XCVBQ": (-87.1, 88.6)},
}

# Vertical M4 joins of one net's tracks in two channels
JOINS = [("X", -30.0, "ch0", "ch1"), ("MR", -46.0, "ch0", "ch1"), ("IGMI", -46.0, "ch1", "ch2")]

# VBQ line (TopMetal1) and VCC rail (Metal5) across the axis, and the top edge
VBQ_Y = 102.0
VCC_Y = 188.0
TOP_Y = 192.0

# Port labels (I-side net: level, x, y); Q's are mirrored, and nets on the axis appear once.
LABELS = {
    "RF": (TM2, 0.0, 1.0), "GND": (M3, 0.0, TRACKS["ch0"]["GND"]), "VBQ": (TM1, 0.0, VBQ_Y), "VCC": (M5, 0.0, VCC_Y),
    "IGMI": (M3, EDGE_X + 0.5, TRACKS["ch2"]["IGMI"]),
    "LOIP": (M3, EDGE_X + 0.5, TRACKS["ch2"]["LOIP"]), "LOIN": (M3, EDGE_X + 0.5, TRACKS["ch2"]["LOIN"]),
    "OIP": (M4, -39.0, TOP_Y - 0.5), "OIN": (M4, -17.0, TOP_Y - 0.5),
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


def read_design():
    """The core's two halves: for each I-side instance its cell, its devices, and its nets as
    I-side names (ports take the core's net, inner nets keep the cell's name)."""
    cells = {}
    for path in sorted(CELLS.glob("dewmix_*.sp")):
        cells.update(subcircuits(path))
    ports, _, instances = cells["dewmix_core"]
    halves, q_name = [], {}
    for name, (nodes, model, overrides) in instances.items():
        if model.lower() not in ("dewmix_gm", "dewmix_quad"):
            sys.exit(f"dewmix_core.py: no placement for {name} ({model}) in dewmix_core")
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
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.kit = db.Layout()
        self.kit.read(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.top = self.layout.create_cell("dewmix_core")
        self.half = self.layout.create_cell("dewmix_core_half")
        self.fixed, self.pcells = {}, {}
        self.taps, self.spans, self.heads = {}, {}, {}

    @staticmethod
    def nm(value):
        return int(round(value * 1000))

    def box(self, level, x1, y1, x2, y2, cell=None):
        layer = METAL[level] if isinstance(level, int) else level
        (cell or self.half).shapes(self.layout.layer(*layer)).insert(
            db.Box(self.nm(min(x1, x2)), self.nm(min(y1, y2)), self.nm(max(x1, x2)), self.nm(max(y1, y2))))

    def via(self, x, y, low, high, w=0.0, h=0.0):
        """A stack of pads from metal low to metal high, each cut level filled as far as it fits."""
        def pad(level):
            least = [PAD[level]] + [CUT[cut][1] + 2 * CUT[cut][3 + (cut != level)]
                                    for cut in (level - 1, level) if low <= cut < high]
            return max(w, *least), max(h, *least)

        for level in range(low, high + 1):
            pw, ph = pad(level)
            self.box(level, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)
        for level in range(low, high):
            layer, size, space, below, above = CUT[level]
            (lw, lh), (uw, uh) = pad(level), pad(level + 1)
            nx = max(1, int(min(lw - 2 * below, uw - 2 * above) / (size + space) + space / (size + space) + 1e-6))
            ny = max(1, int(min(lh - 2 * below, uh - 2 * above) / (size + space) + space / (size + space) + 1e-6))
            x0 = x - (nx * size + (nx - 1) * space) / 2
            y0 = y - (ny * size + (ny - 1) * space) / 2
            for i in range(nx):
                for j in range(ny):
                    cx, cy = round(x0 + i * (size + space), 3), round(y0 + j * (size + space), 3)
                    self.box(layer, cx, cy, cx + size, cy + size)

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

    # channel wiring

    def drop(self, x, y_from, channel, net, via1=None):
        """An M2 drop at x from y_from to the net's track, with the via onto the track."""
        if net not in TRACKS[channel]:
            sys.exit(f"dewmix_core.py: {channel} has no track for {net}")
        y = TRACKS[channel][net]
        if via1 is not None:
            self.via(x, via1, M1, M2, STUB, STUB)
        self.box(M2, x - STUB / 2, y_from, x + STUB / 2, y)
        self.via(x, y, M2, M3, STUB, TRACK)
        self.taps.setdefault((channel, net), []).append(x)

    def tap(self, x, channel, net, low, high, size=0.6):
        """A via stack on the net's track at x."""
        self.via(x, TRACKS[channel][net], low, high, size, max(size, TRACK))
        self.taps.setdefault((channel, net), []).append(x)

    def tracks(self):
        for (channel, net), xs in sorted(self.taps.items()):
            left, right = min(xs) - 0.4, max(xs) + 0.4
            fixed = SPANS.get((channel, net), (None, None))
            if fixed[0] is not None and fixed[1] is not None and not fixed[0] <= left < right <= fixed[1]:
                sys.exit(f"dewmix_core.py: taps of {net} in {channel} run past its fixed span")
            left = left if fixed[0] is None else min(left, fixed[0])
            right = right if fixed[1] is None else max(right, fixed[1])
            y = TRACKS[channel][net]
            self.box(M3, left, y - TRACK / 2, right, y + TRACK / 2)
            self.spans[(channel, net)] = (left, right)
        for channel, nets in TRACKS.items():
            shared = {}
            for net, y in nets.items():
                shared.setdefault(y, []).append(net)
            for y, nets_at in shared.items():
                spans = sorted(self.spans[(channel, net)] + (net,) for net in nets_at if (channel, net) in self.spans)
                for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
                    if left - right < 1.0:
                        sys.exit(f"dewmix_core.py: tracks {net} and {other} of {channel} touch")

    def npn(self, x, y, nets):
        """One HBT: C rises to the channel above, B and E drop to the channel below."""
        below, above = ROWS[y]
        self.place(self.kit_cell("npn13G2"), x, y, into=self.top)
        self.place(self.kit_cell("npn13G2"), -x, y, into=self.top)
        collector, base, emitter = nets[:3]
        self.box(M1, x - 0.6, y + 1.01, x + 0.6, y + 4.7)
        self.box(M1, x - 0.6, y + 4.1, x + 2.3, y + 4.7)
        self.drop(x + 2.0, y + 4.4, above, collector, via1=y + 4.4)
        self.box(M1, x - 0.975, y - 4.3, x - 0.4, y - 1.1)
        self.drop(x - 0.7, y - 4.0, below, base, via1=y - 4.0)
        self.drop(x + 0.45, y, below, emitter)

    def resistor(self, name, model, nodes, params, x0, y0, bottom, top):
        w, length = number(params["w"]), number(params["l"])
        if {bottom[0], top[0]} != set(nodes[:2]):
            sys.exit(f"dewmix_core.py: a resistor's heads are tabled as {bottom[0]}/{top[0]}, the cell has {nodes[:2]}")
        cell = self.pcell(model, {"w": f"{w:g}u", "l": f"{length:g}u", "b": params.get("b", "0")})
        self.place(cell, x0, y0)
        heads = [box for box in db.Region(cell.begin_shapes_rec(self.layout.layer(*METAL[M1]))).merged().each()]
        heads = sorted((box.bbox() for box in heads), key=lambda box: box.bottom)
        self.heads[name] = [(x0 + head.left / 1000, y0 + head.bottom / 1000, x0 + head.right / 1000, y0 + head.top / 1000)
                            for head in (heads[0], heads[-1])]
        for (net, *hookup), (hx1, hy1, hx2, hy2) in zip((bottom, top), self.heads[name]):
            if hookup[0] == "stack":
                self.via((hx1 + hx2) / 2, (hy1 + hy2) / 2, M1, M5, hx2 - hx1 - 0.5, hy2 - hy1)
            else:
                channel, offset = hookup
                self.drop(x0 + offset, (hy1 + hy2) / 2, channel, net, via1=(hy1 + hy2) / 2)

    def cap(self, params, x0, y0):
        w, length = number(params["w"]), number(params["l"])
        self.place(self.pcell("cmim", {"w": f"{w:g}u", "l": f"{length:g}u"}), x0, y0)
        return w, length


def draw():
    ports, halves, q_name = read_design()
    drawing = Drawing()
    placed = {}
    for model, devices, rename in halves:
        wanted = set(NPN[model]) | set(RES[model]) | set(CAP[model])
        if set(devices) != wanted:
            sys.exit(f"dewmix_core.py: {model} has devices {sorted(set(devices) - wanted)} with no place, "
                     f"and places {sorted(wanted - set(devices))} with no device")
        for name, (nodes, device, params) in devices.items():
            nets = [rename[node] for node in nodes]
            if params.get("m", "1") != "1":
                sys.exit(f"dewmix_core.py: {model}.{name} has m={params['m']}; matched copies are drawn as separate instances")
            if name in NPN[model]:
                if device != "npn13G2" or float(params.get("nx", "1")) != 1.0:
                    sys.exit(f"dewmix_core.py: {model}.{name} is no Nx=1 npn13G2, the only fixed cell drawn here")
                drawing.npn(*NPN[model][name], nets)
            elif name in RES[model]:
                x0, y0, bottom, top = RES[model][name]
                drawing.resistor(name, device, nets, params, x0, y0, bottom, top)
            else:
                placed[name] = drawing.cap(params, *CAP[model][name])
    links(drawing, placed)
    drawing.tracks()

    drawing.place(drawing.half, 0, 0, into=drawing.top)
    drawing.place(drawing.half, 0, 0, into=drawing.top, mirror=True)
    for net, (level, x, y) in LABELS.items():
        if net not in ports:
            sys.exit(f"dewmix_core.py: label {net} is no port of dewmix_core")
        drawing.label(level, x, y, net)
        if q_name.get(net, net) != net:
            drawing.label(level, -x, y, q_name[net])
    unlabelled = set(ports) - set(LABELS) - {q_name.get(net) for net in LABELS}
    if unlabelled:
        sys.exit(f"dewmix_core.py: ports {sorted(unlabelled)} have no label")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUT))


def links(d, caps):
    """The hand-drawn wires: RF tee, plates, joins, rails and output risers."""
    cdc_w, cdc_l = caps["XCdc"]
    cdc_x, cdc_y = CAP["dewmix_gm"]["XCdc"]

    # RF tee on TopMetal2, onto the DC block's top plate beside the MIM
    d.box(TM2, -3.0, 0.0, 0.0, 16.0)
    d.box(TM2, -9.0, 10.0, 0.0, 16.0)
    d.box(TM1, cdc_x + cdc_w - 0.8, 10.5, -4.5, 15.5)
    d.via(-6.8, 13.0, TM1, TM2, 3.9, 3.9)

    # N1: the DC block's bottom plate (Metal5) up to the series r's lower head
    rx, ry = RES["dewmix_gm"]["XR"][:2]
    d.box(M5, rx + 0.2, cdc_y + cdc_l, rx + 9.8, ry - 0.1)

    # joins of one net across channels
    for net, x, low, high in JOINS:
        d.tap(x, low, net, M3, M4)
        d.tap(x, high, net, M3, M4)
        d.box(M4, x - 0.3, TRACKS[low][net], x + 0.3, TRACKS[high][net])

    # bias line decoupling: top plate to the IB track above it, bottom plate to the GND spine
    cib_w, cib_l = caps["XCib"]
    cib_x, cib_y = CAP["dewmix_gm"]["XCib"]
    ib_y = TRACKS["ch2"]["IGMI"]
    d.box(TM1, cib_x + cib_w - 5.0, cib_y + cib_l - 1.0, cib_x + cib_w - 1.0, ib_y + 1.2)
    d.tap(cib_x + cib_w - 3.0, "ch2", "IGMI", M3, TM1, size=1.8)
    d.box(M5, EDGE_X, cib_y + 8.0, cib_x, cib_y + 10.0)
    d.via(EDGE_X + 1.0, cib_y + 9.0, M4, M5, 2.0, 2.0)

    # VBQ: the attenuators' upper heads (stacked to Metal5) on one Metal5 sheet, through TopVia1
    # to the decoupling MIM's top plate, and on TopMetal1 to the axis, where Q's joins it
    cv_w = caps["XCVBQ"][0]
    cv_x, cv_y = CAP["dewmix_quad"]["XCVBQ"]
    heads = [d.heads[name][ends.index(("VBQ", "stack"))]
             for name, (_, _, *ends) in RES["dewmix_quad"].items() if ("VBQ", "stack") in ends]
    left, right = min(head[0] for head in heads) - 0.2, max(head[2] for head in heads) + 0.2
    low, high = min(head[1] for head in heads) - 0.2, max(head[3] for head in heads) + 2.6
    d.box(M5, left, low, right, high)
    d.via((left + right) / 2, high - 1.2, M5, TM1, right - left - 0.4, 2.0)
    d.box(TM1, left, high - 2.2, right, cv_y + 2.0)
    d.box(TM1, cv_x + cv_w - 4.0, VBQ_Y - 2.0, 0.0, VBQ_Y + 2.0)
    d.box(M5, EDGE_X, cv_y + 10.0, cv_x, cv_y + 12.0)
    d.via(EDGE_X + 1.0, cv_y + 11.0, M4, M5, 2.0, 2.0)

    # GND spine on Metal4 along the left edge, tied to the ch0 GND track
    d.tap(EDGE_X + 1.0, "ch0", "GND", M3, M4)
    d.box(M4, EDGE_X, cib_y + 8.0, EDGE_X + 2.0, cv_y + 12.0)

    # substrate ties on the GND track
    for x in (-12.0, -6.0):
        d.place(d.kit_cell("ptap1"), x - 0.39, TRACKS["ch0"]["GND"] - 0.39)
        d.tap(x, "ch0", "GND", M1, M3)

    # VCC rail on Metal5 across the loads' upper heads
    d.box(M5, -60.0, VCC_Y - 2.0, 0.0, VCC_Y + 2.0)

    # outputs rise on Metal4 beside the loads to the top edge
    for net, x in (("OIP", -39.0), ("OIN", -17.0)):
        d.tap(x, "ch3", net, M3, M4)
        d.box(M4, x - 0.3, TRACKS["ch3"][net], x + 0.3, TOP_Y)


if __name__ == "__main__":
    draw()
