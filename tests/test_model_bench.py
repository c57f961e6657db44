"""Tests of the model bench's parameter extraction (model/bench.py, model/deck.py)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import deck  # noqa: E402

LISTED = {"dewmix_core", "dewmix_ifamp", "dewmix_buf", "dewmix_bias"}


def runs_of(gain, levels=(-30.0, -16.0, -10.0)):
    """Compress runs at the bench's levels for a channel whose gain law is gain(pin)."""
    runs = []
    for level in levels:
        pin = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        runs.append({"pin": pin, "i": gain(pin), "q": gain(pin)})
    return runs


def test_cubic_is_found_exactly():
    k = -2.0
    fit, ks, residual, spread = bench.fit_cubic(runs_of(lambda a: 4.7 * (1 + k * a * a)))
    assert fit == pytest.approx(k, rel=1e-6)
    assert all(value == pytest.approx(k, rel=1e-9) for value in ks)
    assert residual < 1e-6 and spread < 1e-4


def test_limiter_is_not_a_cubic():
    # an ideal limiter at 30 mV of pin, between the -30 and -16 dBm levels: the describing
    # function of hard clipping
    def limiter(a, limit=0.03):
        if a <= limit:
            return 4.7
        u = limit / a
        return 4.7 * 2 / math.pi * (math.asin(u) + u * math.sqrt(1 - u * u))

    fit, ks, residual, spread = bench.fit_cubic(runs_of(limiter))
    assert fit < 0
    assert spread > 25          # the project row cubic_fit would fail


def test_collapsed_gain_is_not_a_cubic():
    fit, ks, residual, spread = bench.fit_cubic(runs_of(lambda a: 4.7 * max(1e-6, 1 - 200 * a * a)))
    assert spread > 25



def test_chain_corners_and_gains(tmp_path):
    (tmp_path / "chain.dat").write_text((CASES / "chain_first_order.dat").read_text())
    chain = bench.chain_figures(tmp_path)
    # a 15 MHz high-pass and a 6 GHz pole, 2.6 decades apart, move each other's -3 dB point by
    # under 1 %, and 40 points a decade interpolate to better than that
    assert chain["f_hp"] == pytest.approx(15e6, rel=1e-2)
    assert chain["f_p"] == pytest.approx(6e9, rel=1e-2)
    assert chain["zt"] == pytest.approx(1000.0, rel=1e-3)
    assert chain["g_buf"] == pytest.approx(0.9, rel=1e-9)


def test_hierarchy_leaves_the_listed_cells_to_signoff():
    text = deck.hierarchy("dewmix", LISTED).lower()
    assert ".subckt dewmix_ifch " in text and ".subckt dewmix " in text
    for cell in LISTED:
        assert f".subckt {cell} " not in text
    assert ".include" not in text


def test_prepare_needs_signoffs_files(tmp_path):
    with pytest.raises(deck.RunError):
        deck.prepare(tmp_path, LISTED)
