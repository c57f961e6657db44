"""Tests of the model benches' parameter extraction (model/bench.py, model/bench_qrf.py,
model/deck.py)."""
import cmath
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import bench_qrf  # noqa: E402
import deck  # noqa: E402

LISTED = {"dewmix_core", "dewmix_ifamp", "dewmix_buf", "dewmix_bias", "dewmix_sumloop"}
LISTED_QRF = {"dewmix_core_qrf", "dewmix_ifamp", "dewmix_buf", "dewmix_bias", "dewmix_sumloop"}


def runs_of(gain, levels=(-30.0, -16.0, -10.0), pin_q=1.0):
    """Compress runs at the bench's levels for a channel whose gain law is gain(pin), the Q
    channel's pin pin_q times the I channel's."""
    runs = []
    for level in levels:
        pin = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        runs.append({"pin_i": pin, "pin_q": pin_q * pin, "i": gain(pin), "q": gain(pin_q * pin)})
    return runs


def degrees(z):
    return math.degrees(cmath.phase(z))


def in_folder(tmp_path, case, name):
    shutil.copyfile(CASES / case, tmp_path / name)
    return tmp_path


# ---------------------------------------------------------------- cubic

def test_cubic_is_found_exactly():
    k = -2.0
    fit, ks, residual, spread = bench.fit_cubic(runs_of(lambda a: 4.7 * (1 + k * a * a)))
    assert fit == pytest.approx(k, rel=1e-6)
    assert all(value == pytest.approx(k, rel=1e-9) for value in ks)
    assert residual < 1e-6 and spread < 1e-4


@pytest.mark.parametrize("pin_q", [1.12, 0.89])
def test_cubic_is_per_volt_at_each_channels_pin(pin_q):
    # the qrf mode's TI and TQ differ; read against the wrong pin, Q's coefficient would be
    # pin_q^2 times too large or small and the spread 20 to 25 %
    k = -3.0
    runs = runs_of(lambda a: 4.7 * (1 + k * a * a), levels=(-30.0, -10.0), pin_q=pin_q)
    fit, ks, residual, spread = bench.fit_cubic(runs)
    assert fit == pytest.approx(k, rel=1e-6)
    assert len(ks) == 2 and spread < 1e-4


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


def test_shared_figures_name_each_level():
    model = {"iip3_dbm": 5.0, "cg_i_db": 12.0, "cg_q_db": 12.2, "iip3_expect_dbm": 5.1, "sim_agree_db": 0.0}
    conv = {"cg_i_db": 12.1, "cg_q_db": 12.0}
    fit = (-3.0, [-2.9, -3.1, -3.2, -3.05], 0.001, 10.0)
    figures = bench.shared_figures(model, conv, fit)
    assert figures["cubic_k_16"] == -3.1 and figures["cubic_k_10"] == -3.2
    assert figures["cg_err_db"] == pytest.approx(0.2)
    two = bench.shared_figures(model, dict(conv, cg_i_db=12.5), (-3.0, [-3.1, -2.9], 0.001, 6.0), (-30.0, -10.0))
    assert two["cubic_k_10"] == -3.1 and "cubic_k_16" not in two
    assert two["cg_err_db"] == pytest.approx(0.5)


# ---------------------------------------------------------------- IF chain

def test_chain_corners_and_gains(tmp_path):
    chain = bench.chain_figures(in_folder(tmp_path, "chain_first_order.dat", "chain.dat"))
    # a 15 MHz high-pass and a 6 GHz pole, 2.6 decades apart, move each other's -3 dB point by
    # under 1 %, and 40 points a decade interpolate to better than that
    assert chain["f_hp"] == pytest.approx(15e6, rel=1e-2)
    assert chain["f_p"] == pytest.approx(6e9, rel=1e-2)
    assert chain["zt"] == pytest.approx(1000.0, rel=1e-3)
    assert chain["g_buf"] == pytest.approx(0.9, rel=1e-9)


# ---------------------------------------------------------------- coupler

def test_coupler_branches_and_their_turn(tmp_path):
    coupler = bench_qrf.coupler_figures(in_folder(tmp_path, "coupler_known.dat", "coupler.dat"))
    assert abs(coupler["t_in"]) == pytest.approx(0.98, rel=1e-9)
    assert degrees(coupler["t_in"]) == pytest.approx(-7.5, abs=1e-6)
    assert abs(coupler["ti"]) == pytest.approx(0.91, rel=1e-9)
    assert degrees(coupler["ti"]) == pytest.approx(-128.7, abs=1e-6)
    assert abs(coupler["tq"]) == pytest.approx(0.93, rel=1e-9)
    assert degrees(coupler["tq"]) == pytest.approx(-38.4, abs=1e-6)
    assert coupler["ti_turn_deg"] == pytest.approx(-0.05, abs=1e-6)
    assert coupler["tq_turn_deg"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("case, error, message", [
    ("coupler_low_band.dat", bench.BenchError, "outside the AC run"),
    ("coupler_magnitude.dat", bench.BenchError, "no imaginary part"),
    ("coupler_nan.dat", bench.X.MeasureError, "NaN"),
])
def test_coupler_run_that_cannot_serve(tmp_path, case, error, message):
    with pytest.raises(error, match=message):
        bench_qrf.coupler_figures(in_folder(tmp_path, case, "coupler.dat"))


def test_coupler_run_missing(tmp_path):
    with pytest.raises(bench.X.MeasureError, match="no such data file"):
        bench_qrf.coupler_figures(tmp_path)


# ---------------------------------------------------------------- qrf core

@pytest.fixture(scope="module")
def qrf_core():
    return bench.quad_figures(bench.X.load(CASES / "qrf_core.dat"), bench_qrf.PINS, (5e-9, 15e-9))


def test_qrf_core_per_volt_at_each_pin(qrf_core):
    for c, pin, deg, a1, eta in (("i", 9.1e-3, -128.7, 10e-3, 0.82), ("q", 9.3e-3, -38.4, 10.3e-3, 0.80)):
        assert qrf_core[f"pin_{c}"] == pytest.approx(pin, rel=1e-4)
        assert degrees(qrf_core[f"v_pin_{c}"]) == pytest.approx(deg, abs=0.01)
        assert qrf_core[f"a1_{c}"] == pytest.approx(a1, rel=1e-4)
        assert qrf_core[f"eta_{c}"] == pytest.approx(eta, rel=1e-4)


@pytest.mark.parametrize("z_q", [1.0, 0.99 * cmath.exp(1j * math.radians(0.1))])
def test_q_against_i_leaves_the_coupler_out(qrf_core, z_q):
    # IF Q leads I by 90.5 deg and TQ leads TI by 90.3 deg, so Q's own conversion leads by 0.2;
    # its size is 0.80 * 10.3 / (0.82 * 10) of I's. A chain of its own on Q adds to both.
    z_i = 900 * cmath.exp(-1j * math.radians(5))
    gq, phq = bench_qrf.q_against_i(qrf_core, {"z_i": z_i, "z_q": z_i * z_q})
    assert gq == pytest.approx(0.80 * 10.3 / (0.82 * 10) * abs(z_q), rel=1e-4)
    assert phq == pytest.approx(0.2 + degrees(z_q), abs=0.01)

    swapped = {f"{key[:-1]}{'q' if key[-1] == 'i' else 'i'}": value for key, value in qrf_core.items()}
    gq_back, phq_back = bench_qrf.q_against_i(swapped, {"z_i": z_i, "z_q": z_i * z_q})
    assert gq_back * gq == pytest.approx(abs(z_q) ** 2, rel=1e-9)
    assert phq_back + phq == pytest.approx(2 * degrees(z_q), abs=1e-9)


def test_qrf_core_without_a_pin_fails():
    data = bench.X.load(CASES / "qrf_core.dat")
    with pytest.raises(bench.X.MeasureError, match="no column 'v\\(rf\\)'"):
        bench.quad_figures(data, bench.PIN, (5e-9, 15e-9))


@pytest.mark.parametrize("first, second", [((-131.5, -131.5), (-42.5, -42.4)), ((10.0, 10.3), (-42.5, -42.5))])
def test_branch_turn_takes_the_larger(first, second):
    model = {"rf_i_deg_f1": first[0], "rf_i_deg_f2": first[1], "rf_q_deg_f1": second[0], "rf_q_deg_f2": second[1]}
    assert bench_qrf.branch_turn(model) == pytest.approx(0.1 if first[0] == first[1] else 0.3)


def test_branch_turn_round_the_circle():
    model = {"rf_i_deg_f1": 179.99, "rf_i_deg_f2": -179.99, "rf_q_deg_f1": 0.0, "rf_q_deg_f2": 0.0}
    assert bench_qrf.branch_turn(model) == pytest.approx(0.02)


# ---------------------------------------------------------------- parameters

def test_parameters_written_for_the_testbench(tmp_path):
    values = {name: 0.125 * (n + 1) for n, name in enumerate(bench.PARAMS)} | {"COUPLER": 1}
    bench.write_params(tmp_path / "p.svh", values, "tt", "model/bench_qrf.py")
    text = (tmp_path / "p.svh").read_text()
    assert "localparam int P_COUPLER = 1;" in text.splitlines()
    found = dict(re.findall(r"localparam real P_(\w+) = (\S+);", text))
    assert set(found) == set(bench.PARAMS)
    assert all(float(found[name]) == values[name] for name in bench.PARAMS)


def test_dewmix_parameters_keep_the_stage_off():
    assert bench.NO_COUPLER["COUPLER"] == 0


# ---------------------------------------------------------------- netlists

def test_hierarchy_leaves_the_listed_cells_to_signoff():
    text = deck.hierarchy("dewmix", LISTED).lower()
    assert ".subckt dewmix_ifch " in text and ".subckt dewmix " in text
    for cell in LISTED:
        assert f".subckt {cell} " not in text
    assert ".include" not in text


def test_qrf_hierarchy_with_the_coupler_from_its_cell():
    text = deck.hierarchy("dewmix_qrf", LISTED_QRF).lower()
    for cell in ("dewmix_qrf", "dewmix_hybrid", "dewmix_spiral", "dewmix_spiral_pair", "dewmix_ifch"):
        assert f".subckt {cell} " in text
    for cell in LISTED_QRF:
        assert f".subckt {cell} " not in text


def test_qrf_hierarchy_with_the_coupler_listed():
    # The coupler's cell goes, its loops stay: the LO match uses dewmix_spiral too.
    text = deck.hierarchy("dewmix_qrf", LISTED_QRF | {"dewmix_hybrid"}).lower()
    assert ".subckt dewmix_hybrid " not in text
    assert ".subckt dewmix_spiral " in text and ".subckt dewmix_qrf " in text
    assert text.count(".subckt") == text.count(".ends")


def test_supplied_cells_follow_includes():
    assert deck.supplied_cells(CASES / "netlist" / "cells.spice") == {
        "dewmix_core_qrf", "dewmix_ifamp", "dewmix_hybrid"}


def test_supplied_cells_missing_include():
    with pytest.raises(deck.RunError, match="not found"):
        deck.supplied_cells(CASES / "netlist_missing" / "cells.spice")


def test_prepare_writes_the_hierarchy(tmp_path):
    shutil.copyfile(CASES / "netlist" / "cells.spice", tmp_path / "cells.spice")
    shutil.copyfile(CASES / "netlist" / "hybrid.spice", tmp_path / "hybrid.spice")
    (tmp_path / "header.spice").write_text("* tt\n")
    listed = deck.prepare(tmp_path, "dewmix_qrf")
    assert "dewmix_hybrid" in listed
    text = (tmp_path / "hier.spice").read_text().lower()
    assert ".subckt dewmix_hybrid " not in text and ".subckt dewmix_qrf " in text


def test_prepare_needs_signoffs_files(tmp_path):
    with pytest.raises(deck.RunError, match="missing"):
        deck.prepare(tmp_path, "dewmix")
