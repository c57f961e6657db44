"""dewmix_hybrid layout: the stacked pair, its two tails and their hairpins, placed as below dewmix_core_qrf."""
import math
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent / "tools")]
import dewmix_core as core  # noqa: E402
import dewmix_core_qrf as qrf  # noqa: E402
import spiral  # noqa: E402
from dewmix_core import M1, M2, M3, M4, M5, TM1, TM2, METAL, CUT, CUT_OHM, LABEL_PURPOSE, NAME, db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "dewmix_hybrid.sp"

# Wide TopMetal lines keep 5 um apart (TM1.bR, TM2.bR), and the loops' ends face each other across
# geo_gap. The RF landing is the pad's end of the RF feed.
SPACE = 5.0
LANDING = (-6.0, 0.0, 6.0, 12.0)

# I against Q, tail end to the core's pin
MAX_FF = 1.0
MAX_UM = 5.0

# What the model leaves out of each net's series resistance (the arrays, and the tracks off
# TopMetal2: the RF underpass, CPL's and ISO's TopMetal1), ohm at the kit's typical figures: 1 % of
# the 50 ohm ports
LEFT_OUT_BUDGET = 0.5

GEOMETRY = ("geo_pair_dout", "geo_pair_w", "geo_tail_dout", "geo_tail_w", "geo_pair_bottom", "geo_gap", "geo_tail_space",
            "geo_lead_rise", "geo_lead_w", "geo_feed_w", "geo_hairpin_space", "geo_pin_x", "geo_pin_rise")


def geometry():
    """The cell's geo_* parameters (um), its ports and its devices."""
    geo = spiral.read_cell_params(CELL)
    missing = [name for name in GEOMETRY if name not in geo]
    if missing:
        sys.exit(f"dewmix_hybrid.py: {CELL.name} gives no {', '.join(missing)}")
    if geo["geo_pin_x"] != -qrf.FEED_X:
        sys.exit(f"dewmix_hybrid.py: geo_pin_x is {geo['geo_pin_x']:g} um, but the qrf core's feeds are {-qrf.FEED_X:g} um off the axis")
    cells = core.subcircuits(CELL)
    if "dewmix_hybrid" not in cells:
        sys.exit(f"dewmix_hybrid.py: {CELL.name} holds no .subckt dewmix_hybrid")
    ports, _, devices = cells["dewmix_hybrid"]
    return geo, ports, devices


class Hybrid:
    """Every piece's place, from the cell's geometry, in um. The axis is x = 0 and the RF landing's
    lower edge y = 0; the I side is on the left."""

    def __init__(self, geo):
        self.geo = geo
        d, w = geo["geo_pair_dout"], geo["geo_pair_w"]
        tw, gap = geo["geo_tail_w"], geo["geo_gap"]
        self.lead, self.feed = geo["geo_lead_w"], geo["geo_feed_w"]
        self.bottom = geo["geo_pair_bottom"]
        self.top = self.bottom + d
        self.pair_box = (-d / 2, self.bottom, d / 2, self.top)
        self.pair_gap = (-gap / 2, gap / 2)
        self.pair_end = (-gap / 2 - w, -gap / 2)            # loop A's THRU end over loop B's ISO end
        right = -d / 2 - geo["geo_tail_space"]
        self.tail_box = (right - geo["geo_tail_dout"], self.top - geo["geo_tail_dout"], right, self.top)
        self.tail_gap = (right - tw - gap, right - tw)
        self.tail_end = (right - tw, right)                 # THRU's end of tail I, at its inner corner
        self.tail_out = (right - 2 * tw - gap, right - tw - gap)
        self.lead_y = self.top + geo["geo_lead_rise"]
        self.feed_y = self.lead_y + self.lead + geo["geo_hairpin_space"]
        self.pin_top = self.feed_y + self.feed / 2 + geo["geo_pin_rise"]
        self.pin_x = (-geo["geo_pin_x"] - self.feed / 2, -geo["geo_pin_x"] + self.feed / 2)
        # The qrf core's origin: its feeds start at its y = 2 um and TI and TQ end 2 um into them.
        self.core_offset = (0.0, self.pin_top - 4.0)
        self.gnd_bar = (self.core_offset[1] - 2.0, self.core_offset[1] + 2.0)

    @staticmethod
    def centred(span, width):
        middle = sum(span) / 2
        return middle - width / 2, middle + width / 2

    def lead_path(self):
        """THRU: the pair's end, up, out, down into the tail's corner."""
        x, tx, y = sum(self.pair_end) / 2, sum(self.tail_end) / 2, self.lead_y + self.lead / 2
        return [(x, self.top - self.geo["geo_pair_w"] / 2), (x, y), (tx, y), (tx, self.top - self.geo["geo_tail_w"] / 2)]

    def feed_path(self):
        """TI: the tail's other end, up, back to the pin, up to the core's edge."""
        x, y, px = sum(self.tail_out) / 2, self.feed_y + self.feed / 2, sum(self.pin_x) / 2
        return [(x, self.top - self.geo["geo_tail_w"] / 2), (x, y), (px, y), (px, self.pin_top)]


def core_offset():
    """Where the qrf core's origin lies in this drawing's frame, for the level above."""
    return Hybrid(geometry()[0]).core_offset


def ring(box, width, gap):
    """A one-turn square loop as one polygon: its outer box, track width, and the gap (x1, x2) cut
    through its top side. Points in um, anticlockwise from the gap's right edge."""
    x1, y1, x2, y2 = box
    g1, g2 = gap
    return [(g2, y2), (x2, y2), (x2, y1), (x1, y1), (x1, y2), (g1, y2), (g1, y2 - width), (x1 + width, y2 - width),
            (x1 + width, y1 + width), (x2 - width, y1 + width), (x2 - width, y2 - width), (g2, y2 - width)]


def mirrored(points):
    return [(-x, y) for x, y in reversed(points)]


def flip(rect):
    x1, y1, x2, y2 = rect
    return -x2, y1, -x1, y2


def other_side(span):
    return -span[1], -span[0]


def path_length(points):
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


# ---------------------------------------------------------------------------------------------
# Drawing


def polygon(d, level, points):
    d.top.shapes(d.layout.layer(*METAL[level])).insert(db.Polygon([db.Point(d.nm(x), d.nm(y)) for x, y in points]))


def both(d, level, rect, run, ends, nodes):
    """A counted TI track and its mirror image on TQ."""
    d.wire("TI", level, rect, run, ends, nodes)
    d.wire("TQ", level, flip(rect), run, ends, nodes)


def draw_loops(d, h):
    """Loop A (TopMetal2, RF to THRU) over loop B (TopMetal1, CPL to ISO), and the two tails; each
    loop's ends and the rest of its track (its body), for the connectivity check."""
    g = h.geo
    pair = ring(h.pair_box, g["geo_pair_w"], h.pair_gap)
    tail = ring(h.tail_box, g["geo_tail_w"], h.tail_gap)
    for level, points in ((TM2, pair), (TM1, pair), (TM2, tail), (TM2, mirrored(tail))):
        polygon(d, level, points)
    w, tw, top = g["geo_pair_w"], g["geo_tail_w"], h.top
    spans = {
        ("XPAIR", 0): (TM2, other_side(h.pair_end)), ("XPAIR", 1): (TM2, h.pair_end),
        ("XPAIR", 2): (TM1, other_side(h.pair_end)), ("XPAIR", 3): (TM1, h.pair_end),
        ("XTAILI", 0): (TM2, h.tail_end), ("XTAILI", 1): (TM2, h.tail_out),
        ("XTAILQ", 0): (TM2, other_side(h.tail_end)), ("XTAILQ", 1): (TM2, other_side(h.tail_out)),
    }
    ends = {key: (level, (x1, top - (w if key[0] == "XPAIR" else tw), x2, top)) for key, (level, (x1, x2)) in spans.items()}
    bodies = {TM2: [pair, tail, mirrored(tail)], TM1: [pair]}
    return ends, bodies


def draw_leads(d, h):
    """THRU and CPL from the pair's ends out to the tails, TI and TQ back from the tails to the pins."""
    g = h.geo
    w, top, lead, feed = g["geo_pair_w"], h.top, h.lead, h.feed
    lx1, lx2 = h.centred(h.pair_end, lead)
    tx1, tx2 = h.centred(h.tail_end, lead)
    fx1, fx2 = h.centred(h.tail_out, feed)
    px1, px2 = h.pin_x
    ly, fy = h.lead_y, h.feed_y
    mid = sum(h.pair_end) / 2
    turn = top + SPACE + lead

    # THRU on TopMetal2 from its end; CPL on TopMetal1 until it has cleared loop A's RF end
    d.wire("THRU", TM2, (lx1, top, lx2, ly + lead), "y", (top - w / 2, ly + lead / 2), ("A2", "thru_up"))
    d.wire("THRU", TM2, (tx1, ly, lx2, ly + lead), "x", (mid, sum(h.tail_end) / 2), ("thru_up", "thru_run"))
    d.wire("THRU", TM2, (tx1, top, tx2, ly + lead), "y", (ly + lead / 2, top - w / 2), ("thru_run", "TAILI.P1"))
    d.wire("CPL", TM1, (-lx2, top, -lx1, turn), "y", (top - w / 2, turn - lead / 2), ("B1", "cpl1"))
    d.stack("CPL", (-lx2, top + SPACE, -lx1, turn), TM1, TM2, ("cpl1", "cpl_up"))
    d.wire("CPL", TM2, (-lx2, top + SPACE, -lx1, ly + lead), "y", (turn - lead / 2, ly + lead / 2), ("cpl_up", "cpl_run"))
    d.wire("CPL", TM2, (-lx2, ly, -tx1, ly + lead), "x", (-mid, -sum(h.tail_end) / 2), ("cpl_run", "cpl_down"))
    d.wire("CPL", TM2, (-tx2, top, -tx1, ly + lead), "y", (ly + lead / 2, top - w / 2), ("cpl_down", "TAILQ.P1"))
    d.terminal("THRU", "A2", "TAILI.P1")
    d.terminal("CPL", "B1", "TAILQ.P1")
    d.paths["THRU"] = h.lead_path()

    # TI and TQ: up from the tails' other ends, back over the leads to the pins, up to the core
    both(d, TM2, (fx1, top, fx2, fy + feed), "y", (top - w / 2, fy + feed / 2), ("tail", "rise"))
    both(d, TM2, (fx1, fy, px2, fy + feed), "x", ((fx1 + fx2) / 2, (px1 + px2) / 2), ("rise", "run"))
    both(d, TM2, (px1, fy, px2, h.pin_top), "y", (fy + feed / 2, h.pin_top), ("run", "pin"))
    for net in ("TI", "TQ"):
        d.terminal(net, "pin", "tail")
    d.paths["TI"] = h.feed_path()
    d.paths["TQ"] = [(-x, y) for x, y in h.feed_path()]


def draw_rf(d, h):
    """RF: the landing on the axis, up on the right, under the pair's lower side on Metal5, and up
    the inside of the pair to loop A's RF end."""
    w = h.geo["geo_pair_w"]
    x1, x2 = other_side(h.pair_end)
    low = h.bottom - SPACE - w
    high = h.bottom + w + SPACE
    middle = sum(LANDING[1::2]) / 2
    d.box(TM2, *LANDING)
    d.wire("RF", TM2, (x1, middle, x2, low + w), "y", (middle, low + w / 2), ("pad", "under2"))
    d.stack("RF", (x1, low, x2, low + w), M5, TM2, ("under5", "under2"))
    d.wire("RF", M5, (x1, low, x2, high + w), "y", (low + w / 2, high + w / 2), ("under5", "inside5"))
    d.stack("RF", (x1, high, x2, high + w), M5, TM2, ("inside5", "inside"))
    d.wire("RF", TM2, (x1, high, x2, h.top - w), "y", (high + w / 2, h.top - w / 2), ("inside", "A1"))
    d.terminal("RF", "pad", "A1")
    d.paths["RF"] = [(0.0, middle), ((x1 + x2) / 2, middle), ((x1 + x2) / 2, h.top - w / 2)]


def cap_at(d, params, x0, y0):
    size, length = core.number(params["w"]), core.number(params["l"])
    d.place(d.pcell("cmim", {"w": f"{size:g}u", "l": f"{length:g}u"}), x0, y0, into=d.top)
    return x0, y0, size, length


def draw_cross_caps(d, h, devices):
    """XCX1 (RF to CPL) and XCX2 (THRU to ISO) inside the pair, under its ends. The top plate's
    TopMetal1 tab meets the TopMetal2 net by TopVia2 below the cap; the bottom plate's Metal5 runs up
    under loop B's end and meets it by TopVia1."""
    w, top = h.geo["geo_pair_w"], h.top
    terminals = {}
    for name, ends, end_nodes in (("XCX1", other_side(h.pair_end), ("A1", "B1")), ("XCX2", h.pair_end, ("A2", "B2"))):
        params = devices[name][2]
        size = core.number(params["w"])
        ex1, ex2 = ends
        xc = (ex1 + ex2) / 2
        x0, y0 = xc - size / 2, top - w - 3.0 - size
        cap_at(d, params, x0, y0)
        nodes = devices[name][0]
        d.box(M5, min(x0 - 0.6, ex1), y0 + size, max(x0 + size + 0.6, ex2), top)
        d.stack(nodes[1], (ex1, top - w, ex2, top), M5, TM1, (f"{name}.bottom", end_nodes[1]))
        neck = min(size - 0.11, w) / 2
        d.box(TM1, xc - neck, y0 - 3.0, xc + neck, y0 + size - 0.055)
        tab = (ex1, y0 - 3.0 - w, ex2, y0 - 3.0)
        if nodes[0] == "RFE":
            d.stack("RF", tab, TM1, TM2, (f"{name}.top", "inside"))
        else:
            d.stack(nodes[0], tab, TM1, TM2, (f"{name}.top", "stub"))
            d.wire(nodes[0], TM2, (ex1, tab[1], ex2, top - w), "y", (tab[1] + w / 2, top - w / 2), ("stub", end_nodes[0]))
        terminals[name] = (x0 + size / 2, y0 + size / 2)
    return terminals


def draw_termination(d, h, devices):
    """ISO: loop B's end up to a TopMetal1 run over to XCISO's plate, and a stack down to rppd's lower
    head; rppd's upper head, XCISO's bottom plate and two ptaps on one Metal5 sheet."""
    w, top, lead = h.geo["geo_pair_w"], h.top, h.lead
    lx1, lx2 = h.centred(h.pair_end, lead)
    params = devices["XRISO"][2]
    rw, rl = core.number(params["w"]), core.number(params["l"])
    x0, y0 = -50.0, top + 16.0
    d.place(d.pcell("rppd", {"w": f"{rw:g}u", "l": f"{rl:g}u", "b": params.get("b", "0")}), x0, y0, into=d.top)
    lower, upper = y0 - 0.13, y0 + rl + 0.13
    run = (top + SPACE, top + SPACE + lead)
    cap = devices["XCISO"][2]
    cx0, cy0, cw, cl = cap_at(d, cap, x0 - 12.0, run[0] + (lead - core.number(cap["l"])) / 2)

    d.wire("ISO", TM1, (lx1, top, lx2, run[1]), "y", (top - w / 2, sum(run) / 2), ("B2", "iso_up"))
    d.wire("ISO", TM1, (cx0 + cw - 0.8, run[0], lx1, run[1]), "x", ((lx1 + lx2) / 2, x0 + rw / 2), ("iso_up", "iso_res"))
    d.stack("ISO", (x0 + 0.02, run[0], x0 + rw - 0.02, lower), M1, TM1, ("XRISO.1", "iso_res"),
            pads={TM1: (x0, run[0], x0 + rw, run[1])})
    d.terminal("ISO", "B2", "XRISO.1")

    sheet = (cx0 - 0.6, upper, x0 + rw, upper + 4.0)
    d.stack("GND", (x0 + 0.02, upper, x0 + rw - 0.02, sheet[3]), M1, M5, ("XRISO.2", "gnd5"))
    d.box(M5, *sheet)
    d.box(M5, cx0 - 0.6, cy0 + cl, cx0 + 3.0, sheet[1])
    for x in (cx0 + 5.0, cx0 + 7.0):
        d.place(d.kit_cell("ptap1"), x - 0.39, sheet[1] + 2.0 - 0.39, into=d.top)
        d.stack(None, (x - 0.3, sheet[1] + 1.7, x + 0.3, sheet[1] + 2.3), M1, M5)
    heads = {"lower": (x0 + rw / 2, lower - 0.15), "upper": (x0 + rw / 2, upper + 0.15)}
    return (x0 + 2.0, x0 + 8.0), sheet[3], (cx0 + cw / 2, cy0 + cl / 2), heads


def draw_output_caps(d, h, devices):
    """XCTI and XCTQ beside the pins, over the feeds' runs; each plate's tab reaches under its pin for
    TopVia2, and each bottom plate rises to the GND bar. XCTQ, the larger, grows away from its pin."""
    px1, px2 = h.pin_x
    y0 = h.feed_y + h.feed + 2.4
    centres = {}
    for name, net, side in (("XCTI", "TI", -1), ("XCTQ", "TQ", 1)):
        params = devices[name][2]
        size = core.number(params["w"])
        inner = side * (-px1 + 4.0)
        x0 = inner if side > 0 else inner - size
        if y0 + size + 1.6 > h.gnd_bar[0]:
            sys.exit(f"dewmix_hybrid.py: {name} reaches the GND bar; geo_pin_rise must grow")
        cap_at(d, params, x0, y0)
        tab = tuple(sorted((inner + side * 0.8, side * -px2))) + (y0, y0 + 6.0)
        d.wire(net, TM1, (tab[0], tab[2], tab[1], tab[3]), "x", (inner, side * -sum(h.pin_x) / 2), (f"{name}.top", "run"))
        pin = tuple(sorted((side * -px1, side * -px2)))
        d.stack(net, (pin[0], y0, pin[1], y0 + 6.0), TM1, TM2, ("run", "run"))
        d.terminal(net, f"{name}.top")
        d.box(M5, x0 - 0.6, y0 + size, x0 + size + 0.6, h.gnd_bar[0])
        centres[name] = (x0 + size / 2, y0 + size / 2)
    return centres


def draw_ground(d, h, strap, sheet_top):
    """GND bar on Metal5 and Metal3 along the top edge, the termination's strap up to it, and the
    strap's mirror image under the Q side's hairpin so that TQ sees what TI sees."""
    g1, g2 = h.gnd_bar
    d.box(M5, -50.0, g1, 50.0, g2)
    d.box(M3, -50.0, g1, 50.0, g2)
    for x in (-36.0, 26.0):
        d.stack(None, (x, g1, x + 10.0, g2), M3, M5)
    for rect in ((strap[0], sheet_top - 4.0, strap[1], g1), flip((strap[0], sheet_top - 4.0, strap[1], g1))):
        d.box(M5, *rect)


def label(d, level, x, y, text):
    d.top.shapes(d.layout.layer(METAL[level][0], LABEL_PURPOSE)).insert(db.Text(text, db.Trans(d.nm(x), d.nm(y))))


def draw():
    geo, ports, devices = geometry()
    placed = {"XFRF", "XPAIR", "XCX1", "XCX2", "XCISO", "XRISO", "XHPI", "XHPQ", "XTAILI", "XTAILQ", "XCTI", "XCTQ"}
    if set(devices) != placed:
        sys.exit(f"dewmix_hybrid.py: the cell has devices {sorted(set(devices) - placed)} with no place, "
                 f"and places {sorted(placed - set(devices))} with no device")
    h = Hybrid(geo)
    d = core.Drawing("dewmix_hybrid")
    d.layout.delete_cell(d.half.cell_index())
    d.half = d.top

    ends, bodies = draw_loops(d, h)
    draw_leads(d, h)
    draw_rf(d, h)
    cross = draw_cross_caps(d, h, devices)
    strap, sheet_top, iso_cap, heads = draw_termination(d, h, devices)
    outputs = draw_output_caps(d, h, devices)
    draw_ground(d, h, strap, sheet_top)

    labels = {
        "RF": (TM2, 0.0, sum(LANDING[1::2]) / 2), "TI": (TM2, sum(h.pin_x) / 2, h.pin_top - 1.0),
        "TQ": (TM2, -sum(h.pin_x) / 2, h.pin_top - 1.0), "GND": (M3, 0.0, sum(h.gnd_bar) / 2),
        "THRU": (TM2, sum(h.tail_end) / 2 + 20.0, h.lead_y + h.lead / 2),
        "CPL": (TM2, -sum(h.tail_end) / 2 - 20.0, h.lead_y + h.lead / 2),
        "ISO": (TM1, -30.0, h.top + SPACE + h.lead / 2),
    }
    for net, (level, x, y) in labels.items():
        label(d, level, x, y, net)
    if set(ports) - set(labels):
        sys.exit(f"dewmix_hybrid.py: ports {sorted(set(ports) - set(labels))} have no label")

    # device terminals: (level, point) in the order of the cell's nodes
    centre = {name: ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for name, (_, r) in ends.items()}
    probes = {
        "XPAIR": [(level, centre["XPAIR", n]) for n, level in enumerate((TM2, TM2, TM1, TM1))] + [None],
        "XTAILI": [(TM2, centre["XTAILI", 0]), (TM2, centre["XTAILI", 1]), None],
        "XTAILQ": [(TM2, centre["XTAILQ", 0]), (TM2, centre["XTAILQ", 1]), None],
        "XCX1": [(TM1, cross["XCX1"]), (M5, cross["XCX1"])], "XCX2": [(TM1, cross["XCX2"]), (M5, cross["XCX2"])],
        "XCISO": [(TM1, iso_cap), (M5, iso_cap)],
        "XCTI": [(TM1, outputs["XCTI"]), (M5, outputs["XCTI"])], "XCTQ": [(TM1, outputs["XCTQ"]), (M5, outputs["XCTQ"])],
        "XRISO": [(M1, heads["lower"]), (M1, heads["upper"]), None],
    }
    return d, h, devices, ends, bodies, probes


# ---------------------------------------------------------------------------------------------
# Connectivity, in place of LVS


LEVELS = [M1, M2, M3, M4, M5, TM1, TM2]


def nets_of(d, ends, bodies):
    """The drawing's nets with every loop's body taken out (its ends stay): a function giving the
    net under a point on a level, and {net: its labels}."""
    layout, top = d.layout, d.top
    pieces, index = {}, {}
    for level in LEVELS:
        region = db.Region(top.begin_shapes_rec(layout.layer(*METAL[level]))).merged()
        for points in bodies.get(level, []):
            body = db.Region(db.Polygon([db.Point(d.nm(x), d.nm(y)) for x, y in points]))
            for (_, _), (end_level, rect) in ends.items():
                if end_level == level:
                    body -= db.Region(db.Box(*(d.nm(v) for v in rect)))
            region -= body
        pieces[level] = list(region.each_merged())
        for n, piece in enumerate(pieces[level]):
            index[level, n] = (level, n)

    def find(key):
        while index[key] != key:
            index[key] = index[index[key]]
            key = index[key]
        return key

    for lower, upper in zip(LEVELS, LEVELS[1:]):
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*CUT[lower][0])))
        for a, low in enumerate(pieces[lower]):
            through = cuts.interacting(db.Region(low))
            if through.is_empty():
                continue
            for b, high in enumerate(pieces[upper]):
                if not (through & db.Region(high)).is_empty():
                    index[find((upper, b))] = find((lower, a))

    def at(level, point):
        spot = db.Point(d.nm(point[0]), d.nm(point[1]))
        found = [n for n, piece in enumerate(pieces[level]) if piece.inside(spot)]
        return find((level, found[0])) if found else None

    names = {}
    for level in LEVELS:
        for shape in top.shapes(layout.layer(METAL[level][0], LABEL_PURPOSE)).each(db.Shapes.STexts):
            key = at(level, (shape.text.x / 1000, shape.text.y / 1000))
            if key is None:
                sys.exit(f"dewmix_hybrid.py: the label {shape.text.string} lies on no {NAME[level]}")
            names.setdefault(key, set()).add(shape.text.string)
    return at, names


def check_connections(d, devices, ends, bodies, probes):
    """Each device terminal on the net that the cell names, feeds and hairpins taken as wires; no
    two labels on one net, and each label's pieces one net."""
    at, names = nets_of(d, ends, bodies)
    wires = {"XFRF": [(0, 1)], "XHPI": [(0, 1), (2, 3)], "XHPQ": [(0, 1), (2, 3)]}
    labelled = {text for found in names.values() for text in found}
    same = {}
    for name, pairs in wires.items():
        nodes = devices[name][0]
        for a, b in pairs:
            kept = [node for node in (nodes[a], nodes[b]) if node in labelled]
            if len(kept) != 1:
                sys.exit(f"dewmix_hybrid.py: {name} joins {nodes[a]} and {nodes[b]}, and the drawing labels {len(kept)} of them")
            same[nodes[a]] = same[nodes[b]] = kept[0]
    trouble = []
    seen = {}
    for key, found in names.items():
        if len(found) > 1:
            trouble.append(f"the labels {' and '.join(sorted(found))} are on one net")
        for text in found:
            if seen.setdefault(text, key) != key:
                trouble.append(f"the label {text} is on two unconnected nets")
    for name, terminals in probes.items():
        nodes = devices[name][0]
        drawn = []
        for node, probe in zip(nodes, terminals):
            if probe is None:
                continue
            key = at(*probe)
            found = names.get(key, set()) if key else set()
            drawn.append((node, found))
        if name == "XRISO":
            # a resistor's two terminals may change places
            got = sorted(next(iter(found)) if len(found) == 1 else str(sorted(found)) for _, found in drawn)
            if got != sorted(same.get(node, node) for node, _ in drawn):
                trouble.append(f"{name}'s heads are on {got}, not {sorted(same.get(node, node) for node, _ in drawn)}")
            continue
        for node, found in drawn:
            if found != {same.get(node, node)}:
                trouble.append(f"{name}'s terminal {node} is on {sorted(found) or 'an unlabelled net'}, not {same.get(node, node)}")
    if trouble:
        sys.exit("dewmix_hybrid.py: the drawing does not connect as cells/dewmix_hybrid.sp says: " + "; ".join(trouble))
    count = sum(1 for terminals in probes.values() for probe in terminals if probe)
    print(f"connections: {count} terminals of {len(probes)} devices on the cell's nets (feeds and hairpins as wires), "
          f"{len(names)} labelled nets, no short, no open")


# ---------------------------------------------------------------------------------------------
# Report


def report(d, h):
    g = h.geo
    box = d.top.dbbox()
    print(f"dewmix_hybrid: {box.width():.1f} x {box.height():.1f} um, x {box.left:.1f} to {box.right:.1f}, "
          f"y {box.bottom:.1f} to {box.top:.1f}; the qrf core's origin at ({h.core_offset[0]:g}, {h.core_offset[1]:g})")

    print("loops, drawn against the model (centre line from end to end; the model's length has no gap):")
    for name, dout, width, gap in (("pair (A on TM2, B on TM1)", g["geo_pair_dout"], g["geo_pair_w"], g["geo_gap"]),
                                   ("tail I, tail Q (TM2)", g["geo_tail_dout"], g["geo_tail_w"], g["geo_gap"])):
        side = dout - width
        print(f"  {name:26} d_out {dout:g} um, width {width:g} um, gap {gap:g} um: drawn {4 * side - gap:.1f} um, "
              f"model {4 * side:.1f} um")

    um = 1e-6
    pair = spiral.loop_segments((g["geo_pair_dout"] - g["geo_pair_w"]) * um, 0.0)
    a_t = (g["geo_tail_dout"] - g["geo_tail_w"]) * um
    tx = (h.tail_box[0] + h.tail_box[2]) / 2 * um
    ty = ((h.tail_box[1] + h.tail_box[3]) / 2 - (h.pair_box[1] + h.pair_box[3]) / 2) * um + 1e-9
    tail = spiral.loop_segments(a_t, 0.0, tx, ty)
    w_p, w_t = g["geo_pair_w"] * um, g["geo_tail_w"] * um
    mutual = sum(spiral.segment_mutual(p, q, w_p, 3 * um, w_t, 3 * um, nf=3) for p in pair for q in tail)
    l_pair = spiral.greenhouse_loop(pair[0][2] - pair[0][1], w_p, 3 * um)
    l_tail = spiral.greenhouse_loop(a_t, w_t, 3 * um)
    print(f"  tail to loop A, {g['geo_tail_space']:g} um apart (segment sum, not in the model): M {mutual * 1e12:.2f} pH, "
          f"k {mutual / math.sqrt(l_pair * l_tail):+.4f}")

    figures = qrf.extraction_figures()
    flat = db.Trans()
    rows = [(*(path_length(d.paths[net]) for net in ("TI", "TQ")), *(qrf.branch_capacitance(d, net, flat, figures) for net in ("TI", "TQ")))]
    print("TI against TQ, tail end to the core's pin (length along the track's middle; capacitance from the drawn "
          f"shapes by the kit's Magic extraction figures, nominal, {qrf.EXTRACTION.name}):")
    over = []
    for length_i, length_q, ff_i, ff_q in rows:
        print(f"  TI {length_i:.2f} um {ff_i:.2f} fF, TQ {length_q:.2f} um {ff_q:.2f} fF, "
              f"difference {length_i - length_q:+.2f} um {ff_i - ff_q:+.2f} fF")
        if abs(length_i - length_q) > MAX_UM or abs(ff_i - ff_q) > MAX_FF:
            over.append(f"TI and TQ differ by {length_i - length_q:+.2f} um, {ff_i - ff_q:+.2f} fF")
    print(f"  RF feed {path_length(d.paths['RF']):.1f} um; THRU lead {path_length(d.paths['THRU']):.1f} um, {qrf.branch_capacitance(d, 'THRU', flat, figures):.2f} fF; "
          f"CPL's the same but for its first {SPACE + h.lead:g} um on TopMetal1, "
          f"{qrf.branch_capacitance(d, 'CPL', flat, figures):.2f} fF")

    print(f"series resistance, first terminal to the far one (ohm, typical; left out of the model: arrays, and "
          f"tracks off TopMetal2), budget {LEFT_OUT_BUDGET:g}:")
    for net in ("RF", "THRU", "CPL", "TI", "TQ", "ISO"):
        total, far = d.resistance(net, CUT_OHM)
        kept = [part for part in d.parts[net] if part[0] == "wire" and part[1] == TM2]
        saved = d.parts[net]
        d.parts[net] = [part for part in saved if part not in kept] + [("wire", TM2, 1e-9, *part[3:]) for part in kept]
        left_out, _ = d.resistance(net, CUT_OHM)
        d.parts[net] = saved
        print(f"  {net:5} {total:.3f} to {far}, of which {left_out:.3f} left out")
        if left_out > LEFT_OUT_BUDGET:
            over.append(f"{net} has {left_out:.3f} ohm that the model leaves out")
    if over:
        sys.exit("dewmix_hybrid.py: " + "; ".join(over))


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "dewmix_hybrid.gds"
    drawing, hybrid, devices, ends, bodies, probes = draw()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    report(drawing, hybrid)
    check_connections(drawing, devices, ends, bodies, probes)
