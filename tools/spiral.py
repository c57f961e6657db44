#!/usr/bin/env python3
"""Inductance, resistance and capacitance of dewmix_hybrid's square loops from their geometry.

The cell carries the same equations as .param lines; this script evaluates them for a geometry
and checks them against a segment-by-segment partial-inductance sum (Greenhouse), with each
conductor's cross-section split into filaments, and against Grover's square-loop formula.

    python3 tools/spiral.py                  the hybrid's loops as drawn in cells/dewmix_hybrid.sp
    python3 tools/spiral.py --dout 140 --w 8 a loop of one's own (um)
"""
import argparse
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12

# Layer stack, from the kit's interconnect description (typical): thicknesses in um, and the
# oxide's relative permittivity. TopMetal1 sits 2.8 um under TopMetal2, and its bottom 6.43 um
# above the substrate; TopMetal2's bottom is 11.23 um up.
STACK = {
    "TopMetal2": {"t": 3.0, "rsh": 0.011, "z0": 11.23},
    "TopMetal1": {"t": 2.0, "rsh": 0.018, "z0": 6.43},
}
EPS_OX = 4.1

# Capacitances from the kit's Magic extraction rules (typical), aF/um2 and aF/um:
# area and edge fringe to substrate, TopMetal2 over TopMetal1.
CAP = {
    "TopMetal2": {"area": 3.233, "edge": 31.175},
    "TopMetal1": {"area": 5.649, "edge": 37.383},
    "tm2_tm1_area": 12.965,
}

# Metal resistivity temperature coefficient (Al and Cu alike), 1/K
TC_METAL = 0.004

# Current-sheet coefficients (Mohan et al., square)
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13


def mohan(n, d_out, w, s, c=(C1, C2, C3, C4)):
    """Current-sheet inductance (H) of a planar spiral; lengths in m."""
    d_in = d_out - 2 * n * w - 2 * (n - 1) * s
    d_avg = 0.5 * (d_out + d_in)
    rho = (d_out - d_in) / (d_out + d_in)
    c1, c2, c3, c4 = c
    return MU0 * n * n * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho)


def grover_loop(a, w, t):
    """Grover's square loop of side a (centre line) in a w x t strip, H."""
    return 2 * MU0 * a / math.pi * (math.log(a / (w + t)) + 0.2235 * (w + t) / a + 0.726)


def self_partial(length, w, t):
    """Greenhouse's partial self-inductance of a straight bar, H."""
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / (w + t)) + 0.50049 + (w + t) / (3 * length))


def mutual_filaments(a1, a2, b1, b2, d):
    """Mutual inductance of parallel filaments [a1, a2] and [b1, b2] at distance d, H. At d = 0
    (collinear, which must not overlap) the terms' logarithms of d cancel and the limit is taken."""
    def f(u):
        if d == 0:
            return abs(u) * math.log(abs(u)) - abs(u) if u else 0.0
        return u * math.asinh(u / d) - math.sqrt(u * u + d * d)
    return MU0 / (4 * math.pi) * (f(a2 - b1) - f(a2 - b2) - f(a1 - b1) + f(a1 - b2))


def ln_gmd_strips(b, h, x=0.0):
    """ln of the geometric mean distance between two thin strips of width b, one h above the
    other and x aside (m); the same closed form as the cell's .func."""
    def g(u):
        r2 = u * u + h * h
        return 0.5 * (u * u - h * h) * math.log(r2) - 1.5 * u * u + 2 * u * h * math.atan2(u, h)
    return (g(x + b) + g(x - b) - 2 * g(x)) / (2 * b * b)


def loop_segments(a, z, dx=0.0, dy=0.0):
    """The four sides of a square loop of side a centred at (dx, dy) in the plane z, in one
    sense of circulation: (axis, start, end, lateral position, z)."""
    h = a / 2
    return [
        ("x", dx - h, dx + h, dy - h, z),
        ("y", dy - h, dy + h, dx + h, z),
        ("x", dx + h, dx - h, dy + h, z),
        ("y", dy + h, dy - h, dx - h, z),
    ]


def segment_mutual(sa, sb, wa, ta, wb, tb, nf=6):
    """Mutual of two parallel sides, each split into nf x nf filaments, H (signed by sense)."""
    ax, a1, a2, pa, za = sa
    bx, b1, b2, pb, zb = sb
    if ax != bx:
        return 0.0
    sign = 1.0 if (a2 - a1) * (b2 - b1) > 0 else -1.0
    lo_a, hi_a = sorted((a1, a2))
    lo_b, hi_b = sorted((b1, b2))
    total = 0.0
    for i in range(nf):
        ya = pa - wa / 2 + (i + 0.5) * wa / nf
        for j in range(nf):
            zai = za - ta / 2 + (j + 0.5) * ta / nf
            for k in range(nf):
                yb = pb - wb / 2 + (k + 0.5) * wb / nf
                for m in range(nf):
                    zbm = zb - tb / 2 + (m + 0.5) * tb / nf
                    d = math.hypot(ya - yb, zai - zbm)
                    total += mutual_filaments(lo_a, hi_a, lo_b, hi_b, d)
    return sign * total / nf ** 4


def greenhouse_loop(a, w, t):
    """Square loop by partial inductances: four self terms, the opposite sides' mutuals."""
    segs = loop_segments(a, 0.0)
    total = sum(self_partial(a, w, t) for _ in segs)
    for i, si in enumerate(segs):
        for j, sj in enumerate(segs):
            if i != j:
                total += segment_mutual(si, sj, w, t, w, t)
    return total


def gapped_loop_segments(a, z, gap, start=None):
    """A square loop of side a (centre line) in the plane z with a gap of width gap cut through its
    top side, centred at start along that side (default the middle), as segments from one end of
    the gap round to the other."""
    h = a / 2
    centre = 0.0 if start is None else start
    g1, g2 = centre - gap / 2, centre + gap / 2
    segments = [("x", g2, h, h, z), ("y", h, -h, h, z), ("x", h, -h, -h, z), ("y", -h, h, -h, z),
                ("x", -h, g1, h, z)]
    return [s for s in segments if abs(s[2] - s[1]) > 1e-12]


def partial_sum(segs_a, segs_b, wa, ta, wb, tb, same=False):
    """Sum of the partial inductances between two lists of segments (H); with same, one list's
    own inductance, self terms included."""
    total = 0.0
    for i, sa in enumerate(segs_a):
        for j, sb in enumerate(segs_b):
            if same and i == j:
                total += self_partial(abs(sa[2] - sa[1]), wa, ta)
            else:
                total += segment_mutual(sa, sb, wa, ta, wb, tb)
    return total


def gapped_loop(a, w, t, gap, start=None):
    """Inductance of a one-turn square loop with its port gap, by the segment sum, H."""
    segs = gapped_loop_segments(a, 0.0, gap, start)
    return partial_sum(segs, segs, w, t, w, t, same=True)


def gapped_pair(a, w, ta, tb, h, gap):
    """Two stacked gapped loops (gaps over each other in the middle of the top side): L of each
    and their mutual, by the segment sums, H."""
    sa, sb = gapped_loop_segments(a, 0.0, gap), gapped_loop_segments(a, -h, gap)
    return (partial_sum(sa, sa, w, ta, w, ta, same=True), partial_sum(sb, sb, w, tb, w, tb, same=True),
            partial_sum(sa, sb, w, ta, w, tb))


def greenhouse_pair(a, w, ta, tb, h, dx=0.0, dy=0.0):
    """Mutual of two square loops of side a, the second h below the first and (dx, dy) aside."""
    sa = loop_segments(a, 0.0)
    sb = loop_segments(a, -h, dx, dy)
    return sum(segment_mutual(p, q, w, ta, w, tb) for p in sa for q in sb)


def pair_closed_form(a, w, ta, tb, h, d_out):
    """The cell's closed form: L by the current sheet, k from the partial inductances of the
    sides (each loop's four self terms less its opposite sides' mutuals; between the loops the
    stacked sides at the strips' GMD less the opposite sides')."""
    def mpar(length, d):
        return MU0 / (2 * math.pi) * (length * math.asinh(length / d)
                                      - math.sqrt(length * length + d * d) + d)
    l_loop = mohan(1, d_out, w, 0.0)
    gmd = math.exp(ln_gmd_strips(w, h))
    la = 4 * self_partial(a, w, ta) - 4 * mpar(a, a)
    lb = 4 * self_partial(a, w, tb) - 4 * mpar(a, a)
    m = 4 * mpar(a, gmd) - 4 * mpar(a, math.hypot(a, h))
    return l_loop, m / math.sqrt(la * lb), gmd


def skin_resistance(length, w, rsh, t, f, dtemp=0.0):
    """Series resistance at f with the skin depth in the strip (one face carries the current,
    as in Yue and Wong's model); rho follows the metal's TC."""
    rho = rsh * t * (1 + TC_METAL * dtemp)
    delta = math.sqrt(rho / (math.pi * f * MU0))
    return rho * length / (w * delta * (1 - math.exp(-t / delta))), delta, rho


def read_cell_params(path=ROOT / "cells" / "dewmix_hybrid.sp"):
    """Geometry .params of the cell (the lines marked as the drawn geometry), in um."""
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"^\.param\s+(geo_\w+)\s*=\s*([-0-9.eE+]+)", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def report(d_out, w, f=30.1e9, label="loop"):
    um = 1e-6
    a = (d_out - w) * um
    w_m = w * um
    tm2, tm1 = STACK["TopMetal2"], STACK["TopMetal1"]
    h = (tm2["z0"] + tm2["t"] / 2 - tm1["z0"] - tm1["t"] / 2) * um
    l_mohan = mohan(1, d_out * um, w_m, 0.0)
    l_grover = grover_loop(a, w_m, tm2["t"] * um)
    l_gh = greenhouse_loop(a, w_m, tm2["t"] * um)
    print(f"{label}: d_out {d_out} um, w {w} um, side {a / um:.1f} um, length {4 * a / um:.0f} um")
    print(f"  L Mohan {l_mohan * 1e12:.1f} pH, Grover loop (t 3 um) {l_grover * 1e12:.1f} pH,"
          f" Greenhouse (TopMetal2) {l_gh * 1e12:.1f} pH")
    return a, h


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dout", type=float, help="outer side of the coupled loops, um")
    ap.add_argument("--w", type=float, help="their width, um")
    ap.add_argument("--tail-dout", type=float, help="outer side of the tail loops, um")
    ap.add_argument("--tail-w", type=float, help="their width, um")
    args = ap.parse_args()
    cell = ROOT / "cells" / "dewmix_hybrid.sp"
    geo = read_cell_params(cell) if cell.exists() else {}
    d_out = args.dout or geo["geo_pair_dout"]
    w = args.w or geo["geo_pair_w"]
    tail_d = args.tail_dout or geo["geo_tail_dout"]
    tail_w = args.tail_w or geo["geo_tail_w"]
    um = 1e-6
    f = 30.1e9

    a, h = report(d_out, w, f, "coupled loops")
    tm2, tm1 = STACK["TopMetal2"], STACK["TopMetal1"]
    l_cf, k_cf, gmd = pair_closed_form(a, w * um, tm2["t"] * um, tm1["t"] * um, h, d_out * um)
    m_gh = greenhouse_pair(a, w * um, tm2["t"] * um, tm1["t"] * um, h)
    l_gh_a = greenhouse_loop(a, w * um, tm2["t"] * um)
    l_gh_b = greenhouse_loop(a, w * um, tm1["t"] * um)
    print(f"  stacked {h / um:.2f} um apart (centre to centre), strips' GMD {gmd / um:.2f} um")
    print(f"  closed form (the cell's): L {l_cf * 1e12:.1f} pH, k {k_cf:.3f}, M {k_cf * l_cf * 1e12:.1f} pH")
    print(f"  Greenhouse: L {l_gh_a * 1e12:.1f} / {l_gh_b * 1e12:.1f} pH, M {m_gh * 1e12:.1f} pH,"
          f" k {m_gh / math.sqrt(l_gh_a * l_gh_b):.3f}")
    length = 4 * a
    for temp in (-40, 27, 85):
        ra, delta_a, rho_a = skin_resistance(length, w * um, tm2["rsh"], tm2["t"] * um, f, temp - 27)
        rb, delta_b, rho_b = skin_resistance(length, w * um, tm1["rsh"], tm1["t"] * um, f, temp - 27)
        print(f"  {temp:4d} C: R {ra:.2f} (TopMetal2) / {rb:.2f} (TopMetal1) ohm, Q"
              f" {2 * math.pi * f * l_cf / ra:.1f} / {2 * math.pi * f * l_cf / rb:.1f},"
              f" skin depth {delta_a / um:.2f} / {delta_b / um:.2f} um")
    c_ab = CAP["tm2_tm1_area"] * w * length / um * 1e-18
    c_b = (CAP["TopMetal1"]["area"] * w + 2 * CAP["TopMetal1"]["edge"]) * length / um * 1e-18
    c_a = 2 * CAP["TopMetal2"]["edge"] * length / um * 1e-18
    print(f"  C between loops {c_ab * 1e15:.1f} fF, TopMetal2 loop to substrate {c_a * 1e15:.1f} fF,"
          f" TopMetal1 loop {c_b * 1e15:.1f} fF")

    a_t, _ = report(tail_d, tail_w, f, "tail loops")
    lt = mohan(1, tail_d * um, tail_w * um, 0.0)
    for temp in (-40, 27, 85):
        rt, _, _ = skin_resistance(4 * a_t, tail_w * um, tm2["rsh"], tm2["t"] * um, f, temp - 27)
        print(f"  {temp:4d} C: R {rt:.2f} ohm, Q {2 * math.pi * f * lt / rt:.1f}")


if __name__ == "__main__":
    main()
