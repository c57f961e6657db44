"""Tests of the dewmix_model testbench and its runner (model/sim.py) on tests/cases/model/."""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import sim  # noqa: E402

F_IF = 100e6
P_TWO = -35.0                              # the bench's two-tone level, dBm a tone
SIDES = ((100e6, 90e6), (110e6, 120e6))   # (fundamental, its IM3 product)


def params(name):
    text = (CASES / name).read_text()
    values = re.findall(r"localparam\s+(?:real|int)\s+P_(\w+)\s*=\s*([^;]+);", text)
    return {key: float(value) for key, value in values}


def amplitude(p_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def available_dbm(volts):
    return 10 * math.log10(volts ** 2 / (2 * 50 * 1e-3))


def h_hp(p, f):
    return (f / p["F_HP"]) / math.hypot(1, f / p["F_HP"])


def h_p(p, f):
    return 1 / math.hypot(1, f / p["F_P"])


def branch(p, c):
    """Volts at channel c's transconductor per volt of incident wave, and their phase (deg)."""
    if not p["COUPLER"]:
        return p["T_IN"], 0.0
    if c == "i":
        return p["G_TI"], p["PH_TI_DEG"]
    return p["G_TQ"], p["PH_TQ_DEG"] + p["PHQ_DEG"]


def expected_gain_db(p, c="i"):
    g = branch(p, c)[0]
    pin = g * amplitude(-30)
    gain = (g / p["T_IN"] * p["A1"] * p["ETA"] * 2 / math.pi * p["ZT"] * p["G_BUF"]
            * h_hp(p, F_IF) * h_p(p, F_IF) * (1 + 0.75 * p["A3"] / p["A1"] * pin ** 2))
    return 20 * math.log10(abs(gain * (p["GQ"] if c == "q" else 1)))


def expected_q_minus_i(p):
    if not p["COUPLER"]:
        return 90 + p["PHQ_DEG"]
    return branch(p, "q")[1] - branch(p, "i")[1]


def extrapolated_iip3_dbm(p):
    g = max(branch(p, c)[0] for c in "iq")
    return available_dbm(math.sqrt(4 / 3 * abs(p["A1"] / p["A3"])) / g)


def two_tone_iip3_dbm(p, channels="iq"):
    # At the stated level a tone, each fundamental is compressed by (9/4) A3 a^2 and the products sit
    # 10 MHz away from their fundamentals on the filters' skirts.
    sides = []
    for c in channels:
        a = branch(p, c)[0] * amplitude(P_TWO)
        fundamental = abs(p["A1"] + 9 / 4 * p["A3"] * a ** 2)
        product = 3 / 4 * abs(p["A3"]) * a ** 2
        for f_fund, f_im3 in SIDES:
            ratio = (fundamental * h_hp(p, f_fund) * h_p(p, f_fund)
                     / (product * h_hp(p, f_im3) * h_p(p, f_im3)))
            sides.append(P_TWO + 10 * math.log10(ratio))
    return min(sides)


def wrapped(deg):
    return math.remainder(deg, 360.0)


def assert_branches(figures, p):
    # Both tones turn by the branch's own phase: the quadrature companion turns every tone alike,
    # where a delay of that phase at 30.1 GHz would turn the 30.11 GHz tone 0.03 deg further at 90.
    for c in "iq":
        gain, degrees = branch(p, c)
        assert figures[f"rf_{c}_gain_db"] == pytest.approx(20 * math.log10(gain), abs=2e-4)
        for tone in ("f1", "f2"):
            assert wrapped(figures[f"rf_{c}_deg_{tone}"] - degrees) == pytest.approx(0, abs=2e-4)


def lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL:")]


# ---------------------------------------------------------------- passing sets

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    out = tmp_path_factory.mktemp("typical")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "sim.py"),
                           "--params", str(CASES / "typical.svh"), "--out", str(out)],
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return figures, out


def test_typical_prints_every_figure_once(typical):
    figures, _ = typical
    assert set(figures) == set(sim.FIGURES) | {"sim_agree_db"}
    assert figures["sim_agree_db"] <= 0.01


def test_typical_both_simulators_pass(typical):
    _, out = typical
    for simulator in ("verilator", "icarus"):
        log = (out / simulator / "run.log").read_text()
        assert "tb_dewmix_model: PASS" in log
        assert not lines(log)


def test_typical_figures_follow_the_equations(typical):
    figures, _ = typical
    p = params("typical.svh")
    assert figures["cg_expect_db"] == pytest.approx(expected_gain_db(p), abs=2e-4)
    assert figures["cg_i_db"] == pytest.approx(expected_gain_db(p), abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(expected_gain_db(p), abs=0.01)
    assert figures["iip3_expect_dbm"] == pytest.approx(extrapolated_iip3_dbm(p), abs=2e-4)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_iip3_dbm(p), abs=0.01)
    assert figures["q_minus_i_deg"] == pytest.approx(90.0, abs=0.01)
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(0.0, abs=0.005)
    assert_branches(figures, p)


def test_skewed_q_branch_through_the_function(tmp_path):
    # A phase error well under the 5.6 deg of one sample shows the switch's sub-sample timing.
    p = params("skew.svh")
    figures = sim.run(CASES / "skew.svh", tmp_path)
    assert figures["sim_agree_db"] <= 0.01
    assert figures["cg_i_db"] == pytest.approx(expected_gain_db(p), abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(20 * math.log10(p["GQ"]), abs=0.005)
    assert figures["q_minus_i_deg"] == pytest.approx(90.0 + p["PHQ_DEG"], abs=0.01)
    assert figures["phase_err_deg"] == pytest.approx(abs(p["PHQ_DEG"]), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_iip3_dbm(p), abs=0.01)
    assert figures["iip3_expect_dbm"] == pytest.approx(extrapolated_iip3_dbm(p), abs=2e-4)
    # the coupler's branches are set, but the stage is off: both transconductors on the pin
    assert_branches(figures, p)
    assert figures["rf_i_gain_db"] == pytest.approx(20 * math.log10(p["T_IN"]), abs=2e-4)


# ---------------------------------------------------------------- the coupler stage

@pytest.mark.parametrize("name, weaker", [("coupler.svh", "q"), ("coupler_ti_strong.svh", "i")])
def test_coupler_stage_follows_its_equations(tmp_path, name, weaker):
    # The branch with more volts at its transconductor compresses first and sets IIP3: Q in
    # coupler.svh, I in coupler_ti_strong.svh.
    p = params(name)
    assert p["COUPLER"] == 1
    figures = sim.run(CASES / name, tmp_path)
    assert figures["sim_agree_db"] <= 0.01
    assert_branches(figures, p)
    for c in "iq":
        assert figures[f"cg_{c}_db"] == pytest.approx(expected_gain_db(p, c), abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(expected_gain_db(p, "q") - expected_gain_db(p, "i"),
                                                  abs=0.005)
    assert wrapped(figures["q_minus_i_deg"] - expected_q_minus_i(p)) == pytest.approx(0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_iip3_dbm(p), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_iip3_dbm(p, weaker), abs=0.01)
    other = "i" if weaker == "q" else "q"
    assert two_tone_iip3_dbm(p, other) > figures["iip3_dbm"] + 0.3
    assert figures["iip3_expect_dbm"] == pytest.approx(extrapolated_iip3_dbm(p), abs=2e-4)


def test_low_coupling_corner_settles(tmp_path):
    # 1 MHz: twelve time constants are 1909.9 ns of settling, where the fixed 150 ns failed the floor check
    p = params("low_coupling_1mhz.svh")
    result = sim.simulate(CASES / "low_coupling_1mhz.svh", tmp_path)
    for run in result.runs.values():
        assert "settled for 1909.9 ns" in run.output.splitlines(), run.simulator
        assert not lines(run.output), run.simulator
    figures = result.figures
    assert result.agree <= 0.01
    assert figures["cg_i_db"] == pytest.approx(expected_gain_db(p), abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(expected_gain_db(p), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(two_tone_iip3_dbm(p), abs=0.01)
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=0.01)


def test_settling_follows_the_coupling_corner(typical):
    # 15 MHz: twelve time constants (127.3 ns), not the 100 ns least
    _, out = typical
    for simulator in ("verilator", "icarus"):
        assert "settled for 127.3 ns" in (out / simulator / "run.log").read_text().splitlines()


# ---------------------------------------------------------------- failing sets

def failed_runs(name, out, plusargs=()):
    with pytest.raises(sim.SimError) as caught:
        sim.simulate(CASES / name, out, plusargs)
    runs = caught.value.runs
    assert set(runs) == {"verilator", "icarus"}
    for run in runs.values():
        assert run.returncode not in (0, None), run.simulator   # $fatal really exits non-zero
        assert "tb_dewmix_model: PASS" not in run.output
    return caught.value, runs


def test_nan_pole_fails_in_both(tmp_path):
    error, runs = failed_runs("nan_pole.svh", tmp_path)
    for run in runs.values():
        assert any("not finite at sample 0" in line for line in lines(run.output)), run.simulator
    assert "not finite" in str(error)


def test_unsettled_coupling_is_caught_by_the_floor_check(tmp_path):
    # the 2 MHz corner held to a fixed 150 ns (two time constants)
    _, runs = failed_runs("slow_coupling.svh", tmp_path, ["+settle_ns=150"])
    for run in runs.values():
        assert "settled for 150.0 ns" in run.output.splitlines(), run.simulator
        assert any(line.startswith("FAIL: IM3 only") for line in lines(run.output)), run.simulator


def test_nan_coupler_gain_fails_in_both(tmp_path):
    error, runs = failed_runs("coupler_nan.svh", tmp_path)
    for run in runs.values():
        assert any("rf_i (one tone) is not finite at sample 0" in line for line in lines(run.output)), \
            run.simulator
    assert "not finite" in str(error)


def test_missing_coupler_parameter_fails_to_build(tmp_path):
    error, runs = failed_runs("coupler_no_tq.svh", tmp_path)
    for run in runs.values():
        assert any("build failed" in problem for problem in run.problems), run.simulator
    assert "P_G_TQ" in str(error)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(sim.SimError, match="not found"):
        sim.simulate(CASES / "no_such_set.svh", tmp_path)


# ---------------------------------------------------------------- the runner's reading

GOOD = "\n".join(f"{name} = 1.2500" for name in sim.FIGURES) + "\ntb_dewmix_model: PASS\n"


def read(output, returncode=0):
    return sim.parse(sim.Run("test", returncode=returncode, output=output))


def test_parse_accepts_a_full_report():
    run = read(GOOD)
    assert not run.problems
    assert run.figures == {name: 1.25 for name in sim.FIGURES}


@pytest.mark.parametrize("output, returncode, problem", [
    (GOOD.replace("cg_q_db = 1.2500\n", ""), 0, "figure cg_q_db missing"),
    (GOOD.replace("iq_gain_db = 1.2500\n", "").replace("cg_q_db = 1.2500\n", ""), 0,
     "figures cg_q_db, iq_gain_db missing"),
    (GOOD.replace("iip3_dbm = 1.2500", "iip3_dbm = nan"), 0, "not a finite number"),
    (GOOD.replace("iip3_dbm = 1.2500", "iip3_dbm = 1.2.3"), 0, "not a finite number"),
    (GOOD + "cg_i_db = 1.2500\n", 0, "printed twice"),
    (GOOD.replace("tb_dewmix_model: PASS", ""), 0, "no 'tb_dewmix_model: PASS' line"),
    ("FAIL: cg_i_db off\n" + GOOD, 0, "FAIL: cg_i_db off"),
    (GOOD, 1, "exited with status 1"),
])
def test_parse_finds_what_is_wrong(output, returncode, problem):
    assert any(problem in line for line in read(output, returncode).problems)


def test_compare_flags_figures_apart():
    first = {name: 1.0 for name in sim.FIGURES}
    second = dict(first, iip3_dbm=1.02)
    agree, apart = sim.compare(first, second)
    assert agree == pytest.approx(0.02)
    assert apart and apart[0].startswith("iip3_dbm")
    assert sim.compare(first, dict(first, cg_i_db=1.005)) == (pytest.approx(0.005), [])


def test_compare_takes_phases_round_the_circle():
    first = {name: 1.0 for name in sim.FIGURES}
    agree, apart = sim.compare(dict(first, rf_i_deg_f1=179.999), dict(first, rf_i_deg_f1=-179.999))
    assert agree == pytest.approx(0.002) and not apart
    agree, apart = sim.compare(dict(first, rf_q_deg_f2=-90.0), dict(first, rf_q_deg_f2=90.0))
    assert agree == pytest.approx(180.0) and apart[0].startswith("rf_q_deg_f2")
