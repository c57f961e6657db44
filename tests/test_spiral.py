"""Known answers for tools/spiral.py, the loop equations that dewmix_hybrid carries."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spiral  # noqa: E402


def neumann(a1, a2, b1, b2, d, n=4000):
    """Mutual of two parallel filaments by direct integration of Neumann's formula."""
    da = (a2 - a1) / n
    total = 0.0
    for i in range(n):
        x = a1 + (i + 0.5) * da
        # inner integral of 1/r over [b1, b2] in closed form
        total += math.asinh((b2 - x) / d) - math.asinh((b1 - x) / d)
    return spiral.MU0 / (4 * math.pi) * total * da


@pytest.mark.parametrize("segs", [
    (0.0, 100e-6, 0.0, 100e-6, 5e-6),
    (0.0, 120e-6, 30e-6, 80e-6, 12e-6),
    (0.0, 50e-6, 60e-6, 90e-6, 3e-6),
])
def test_filament_mutual_matches_neumann(segs):
    assert spiral.mutual_filaments(*segs) == pytest.approx(neumann(*segs), rel=1e-4)


def test_strip_gmd_matches_double_integral():
    b, h, n = 8e-6, 5.3e-6, 400
    acc = 0.0
    for i in range(n):
        x = (i + 0.5) * b / n
        for j in range(n):
            y = (j + 0.5) * b / n
            acc += 0.5 * math.log((x - y) ** 2 + h * h)
    assert spiral.ln_gmd_strips(b, h) == pytest.approx(acc / n / n, abs=1e-4)


def test_far_strips_gmd_is_their_distance():
    assert math.exp(spiral.ln_gmd_strips(1e-6, 200e-6)) == pytest.approx(200e-6, rel=1e-4)


def test_segment_sum_agrees_with_grover_square_loop():
    a, w, t = 120e-6, 8e-6, 3e-6
    assert spiral.greenhouse_loop(a, w, t) == pytest.approx(spiral.grover_loop(a, w, t), rel=0.01)


def test_current_sheet_square_by_hand():
    # one turn, d_out 140 um, w 8 um: d_avg 132 um, rho 8/132
    rho = 8 / 132
    hand = 4e-7 * math.pi * 132e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)
    assert spiral.mohan(1, 140e-6, 8e-6, 0.0) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(373.1e-12, rel=1e-3)


def test_current_sheet_near_kit_estimate_for_its_default_octagon():
    # inductor2's default: one turn, w 2 um, inner diameter 15.48 um; lEstim 33.303 pH
    octagon = (1.07, 2.29, 0.0, 0.19)
    est = spiral.mohan(1, (15.48 + 4) * 1e-6, 2e-6, 0.0, octagon)
    assert est == pytest.approx(33.303e-12, rel=0.10)


def test_skin_depth_of_aluminium_at_30ghz():
    # rho 2.65e-8 ohm m: delta = sqrt(rho / (pi f mu0)) = 0.473 um
    _, delta, _ = spiral.skin_resistance(1e-3, 10e-6, 2.65e-8 / 3e-6, 3e-6, 30e9)
    assert delta == pytest.approx(0.4727e-6, rel=1e-3)


def test_cell_geometry_is_readable():
    geo = spiral.read_cell_params()
    assert set(geo) >= {"geo_pair_dout", "geo_pair_w", "geo_tail_dout", "geo_tail_w"}
    assert geo["geo_pair_dout"] > 2 * geo["geo_pair_w"]


def test_collinear_filaments_take_the_limit():
    # pieces of one line, 10 um apart: the d = 0 limit against Neumann's integral at a tiny d
    assert spiral.mutual_filaments(0.0, 50e-6, 60e-6, 90e-6, 0.0) == pytest.approx(
        neumann(0.0, 50e-6, 60e-6, 90e-6, 1e-12), rel=1e-3)


def test_gapped_loop_closes_to_the_segment_sum():
    a, w, t = 120.6e-6, 8e-6, 3e-6
    assert spiral.gapped_loop(a, w, t, 1e-9) == pytest.approx(spiral.greenhouse_loop(a, w, t), rel=2e-3)
    # an 8 um port gap takes about 3 % off this loop
    assert spiral.gapped_loop(a, w, t, 8e-6) == pytest.approx(0.971 * spiral.greenhouse_loop(a, w, t), rel=5e-3)


def test_gapped_pair_closes_to_the_stacked_pair():
    a, w, h = 120.6e-6, 8e-6, 5.3e-6
    _, _, m = spiral.gapped_pair(a, w, 3e-6, 2e-6, h, 1e-9)
    assert m == pytest.approx(spiral.greenhouse_pair(a, w, 3e-6, 2e-6, h), rel=2e-3)
