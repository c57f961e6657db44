"""dewmix_core_qrf layout: dewmix_core's drawing with RFI and RFQ apart, their feeds, and the LO split."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dewmix_core as core  # noqa: E402
from dewmix_core import M1, TM2, TOP_Y, COLUMN, GND_RAIL, LO_WIDTH, METAL, db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
EXTRACTION = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

# I against Q, pin to DC block and pin to the attenuators' LO heads
MAX_FF = 1.0
MAX_UM = 5.0

# RF feeds: TopMetal2 from the core's lower edge, where the coupler's TI and TQ land, to the DC blocks
FEED_X = -9.0
EDGE = GND_RAIL[0]

# LO split: LON's tee along the top edge, LOP's nested under it, 5 um apart (TM2.bR for lines over 5 um).
# LOP's pin is then enclosed by LON's tee on TopMetal2, so the level above must reach it on a lower metal.
LON_BAR = (TOP_Y - LO_WIDTH, TOP_Y)
LOP_BAR = (LON_BAR[0] - 5.0 - LO_WIDTH, LON_BAR[0] - 5.0)

LABELS = {"RFI": (TM2, FEED_X, EDGE + 1.0), "LOP": (TM2, 0.0, sum(LOP_BAR) / 2),
          "LON": (TM2, 0.0, sum(LON_BAR) / 2)}
NETS = ("RFI", "N1", "X", "E1", "E2", "Y", "EPI", "ENI", "OIP", "OIN", "LOP", "LON", "BP", "BN")
BRANCHES = ("RFI", "LOP", "LON")


def rf_feed(d):
    """RFI: straight up from the edge to the DC block's tab."""
    _, cdc_y, _, cdc_l = d.caps["XCdc"]
    rf_y = cdc_y + cdc_l / 2
    d.wire("RFI", TM2, (FEED_X - 3.0, EDGE, FEED_X + 3.0, rf_y + 3.0), "y", (EDGE, rf_y), ("pin", "rf2"))
    core.rf_tab(d, "RFI")
    d.paths["RFI"] = [(FEED_X, EDGE), (FEED_X, rf_y), (core.CDC_RIGHT, rf_y)]


def lo_split(d, lo_band):
    """LOP and LON: each column's landing up to its bar, and along the bar to the axis."""
    for net, x, bar in (("LOP", COLUMN["P"], LOP_BAR), ("LON", COLUMN["N"], LON_BAR)):
        middle, big = core.lo_landing(d, net, x, lo_band)
        centre, level = x + 5.0, sum(bar) / 2
        d.wire(net, TM2, (centre - LO_WIDTH / 2, big[1], centre + LO_WIDTH / 2, bar[1]), "y", (middle, level),
               ("lo7", "corner"))
        d.wire(net, TM2, (centre - LO_WIDTH / 2, bar[0], 0.0, bar[1]), "x", (centre, 0.0), ("corner", "pin"))
        d.paths[net] = [(0.0, level), (centre, level), (centre, middle)]


# ---------------------------------------------------------------------------------------------
# Capacitance of a branch, from the kit's Magic extraction rules (nominal figures, aF/um2 and aF/um)


def extraction_figures():
    """Area and fringe figures to substrate, and area figures to each metal below, by level."""
    text = EXTRACTION.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(text) if line.strip() == "variants ()")
    except StopIteration:
        sys.exit(f"dewmix_core_qrf.py: no nominal section in {EXTRACTION}")
    area, fringe, overlap = {}, {}, {}
    for line in text[start + 1:]:
        if line.strip().startswith("variants"):
            break
        words = line.split()
        if len(words) == 4 and words[1] == f"allm{words[2][5:]}" and words[2].startswith("metal"):
            level = int(words[2][5:])
            if words[0] == "defaultareacap":
                area[level] = float(words[3])
            elif words[0] == "defaultperimeter":
                fringe[level] = float(words[3])
        match = re.fullmatch(r"\s*defaultoverlap\s+allm(\d)\s+metal\d\s+allm(\d)\s+metal\d\s+([0-9.]+)", line)
        if match:
            overlap[int(match[1]), int(match[2])] = float(match[3])
    missing = [level for level in METAL if level not in area or level not in fringe]
    missing += [(upper, lower) for upper in METAL for lower in METAL if lower < upper and (upper, lower) not in overlap]
    if missing:
        sys.exit(f"dewmix_core_qrf.py: {EXTRACTION.name} gives no figure for {missing}")
    return area, fringe, overlap


def region(d, rects, trans):
    found = db.Region()
    for x1, y1, x2, y2 in rects:
        found.insert(db.Box(d.nm(x1), d.nm(y1), d.nm(x2), d.nm(y2)).transformed(trans))
    return found.merged()


def branch_capacitance(d, net, trans, figures):
    """fF from the branch's drawn shapes, placed by trans, to substrate and to the metal below them in
    the whole cell (its own net's shapes shield without adding)."""
    area, fringe, overlap = figures
    own = {level: region(d, [rect for lv, rect in d.drawn[net] if lv == level], trans) for level in METAL}
    below = {level: db.Region(d.top.begin_shapes_rec(d.layout.layer(*METAL[level]))).merged() for level in METAL}
    total = 0.0
    for level in METAL:
        shapes = own[level]
        if shapes.is_empty():
            continue
        total += shapes.perimeter() / 1000 * fringe[level]
        left = shapes
        for lower in range(level - 1, M1 - 1, -1):
            covered = left & below[lower]
            shielded = covered & own[lower]
            total += (covered - shielded).area() / 1e6 * overlap[level, lower]
            left = left - covered
        total += left.area() / 1e6 * area[level]
    return total / 1000


def path_length(points, trans):
    placed = [trans * db.DPoint(x, y) for x, y in points]
    return sum(a.distance(b) for a, b in zip(placed, placed[1:]))


def differences(d):
    """Each branch's length and capacitance on the I and the Q half, as placed in the top cell."""
    figures = extraction_figures()
    i_side, q_side = (instance.trans for instance in d.top.each_inst() if instance.cell_index == d.half.cell_index())
    if i_side.is_mirror():
        i_side, q_side = q_side, i_side
    rows = []
    for net in BRANCHES:
        lengths = [path_length(d.paths[net], trans.to_dtype(d.layout.dbu)) for trans in (i_side, q_side)]
        farads = [branch_capacitance(d, net, trans, figures) for trans in (i_side, q_side)]
        rows.append((net, *lengths, *farads))
    return rows


# ---------------------------------------------------------------------------------------------
# Extracted netlist


def extracted(path):
    """Each branch net's capacitance in the extracted netlist: the RF feeds' nets whole, and the LO nets'
    coupling to I-side against Q-side nets (their capacitance to ground is one figure for both halves)."""
    caps = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            caps.append((words[1], words[2], core.number(words[3]) * 1e9))
    if not caps:
        sys.exit(f"dewmix_core_qrf.py: no capacitors in {path}")

    def side(net):
        name = net.lower()
        if name in ("rfi", "oip", "oin", "igmi", "epi", "eni") or name.startswith(("xgmi_", "xqdi_")):
            return "I"
        if name in ("rfq", "oqp", "oqn", "igmq", "epq", "enq") or name.startswith(("xgmq_", "xqdq_")):
            return "Q"
        match = re.fullmatch(r"net_(n?)[0-9_]+", name)
        return ("I" if match[1] else "Q") if match else None

    def on(net):
        return [(b if a.lower() == net.lower() else a, ff) for a, b, ff in caps if net.lower() in (a.lower(), b.lower())]

    print(f"extracted ({path}), fF:")
    rows = []
    rfi, rfq = sum(ff for _, ff in on("RFI")), sum(ff for _, ff in on("RFQ"))
    print(f"  RFI {rfi:.2f}, RFQ {rfq:.2f}, difference {rfi - rfq:+.2f} (every capacitor on the net)")
    rows.append(("RFI/RFQ", rfi - rfq))
    for net in ("LOP", "LON"):
        pieces = on(net)
        if not pieces:
            sys.exit(f"dewmix_core_qrf.py: no capacitor on {net} in {path}")
        coupled = {s: sum(ff for other, ff in pieces if side(other) == s) for s in ("I", "Q")}
        shared = sum(ff for other, ff in pieces if side(other) is None)
        print(f"  {net} {shared + coupled['I'] + coupled['Q']:.2f} in all: to I-side nets {coupled['I']:.2f}, "
              f"to Q-side nets {coupled['Q']:.2f}, difference {coupled['I'] - coupled['Q']:+.2f}; "
              f"to nets of both halves {shared:.2f}")
        rows.append((net, coupled["I"] - coupled["Q"]))
    over = [f"{net} {diff:+.2f} fF" for net, diff in rows if abs(diff) > MAX_FF]
    if over:
        sys.exit(f"dewmix_core_qrf.py: I and Q differ by more than {MAX_FF:g} fF: " + ", ".join(over))


# ---------------------------------------------------------------------------------------------


def draw(out):
    drawing, ports, q_name = core.build("dewmix_core_qrf", rf_feed, lo_split)
    labels = dict(core.LABELS, **LABELS)
    for net in ("RF", "LOIP", "LOIN"):
        del labels[net]
    core.write(drawing, ports, q_name, labels, out)
    report(drawing)


def report(d):
    over = core.net_table(d, NETS, ("RFI", "N1", "X"))
    rows = differences(d)
    print("I against Q, as placed (length along the track's middle; capacitance from the drawn shapes by the "
          f"kit's Magic extraction figures, nominal, {EXTRACTION.name}):")
    print(f"{'branch':28}{'I um':>9}{'Q um':>9}{'diff':>8}{'I fF':>9}{'Q fF':>9}{'diff':>8}")
    names = {"RFI": "RFI/RFQ pin to DC block", "LOP": "LOP pin to the I/Q heads", "LON": "LON pin to the I/Q heads"}
    for net, length_i, length_q, ff_i, ff_q in rows:
        print(f"{names[net]:28}{length_i:9.2f}{length_q:9.2f}{length_i - length_q:+8.2f}"
              f"{ff_i:9.2f}{ff_q:9.2f}{ff_i - ff_q:+8.2f}")
        if abs(length_i - length_q) > MAX_UM or abs(ff_i - ff_q) > MAX_FF:
            over.append(f"{net} I and Q differ by {length_i - length_q:+.2f} um, {ff_i - ff_q:+.2f} fF")
    lengths = {net: length for net, length, *_ in rows}
    print(f"within the LO pair: LON's branch {lengths['LON'] - lengths['LOP']:.1f} um longer than LOP's")
    if over:
        sys.exit("dewmix_core_qrf.py: " + ", ".join(over))


# after signoff extract: dewmix_core_qrf.py --extracted build/extracted/dewmix_core_qrf.spice
if __name__ == "__main__":
    if sys.argv[1:2] == ["--extracted"]:
        extracted(sys.argv[2])
    else:
        draw(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "dewmix_core_qrf.gds")
