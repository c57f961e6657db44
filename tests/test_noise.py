"""Tests of measure/noise.py on the run folders in tests/cases/noise/ (written by
tests/cases/noise/make_noise_cases.py).

The known answer is worked out here by hand from the contributions the generator chose, tightly
enough that a factor of 2 (a sideband counted once, an amplitude taken for a power), the source
temperature left out, a group read from the wrong file or a device counted outside its group
would fail. Every missing or garbled input must fail with no figure printed.
"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "measure"))
import noise  # noqa: E402
from extract import MeasureError  # noqa: E402

# The cases' gain transient is scaled down: RF 1.5 GHz, IF 500 MHz, window 0 to 2 ns.
# Its RF tone is 10 mV at the pin, what a source offering -30 dBm gives a matched pin.
SCALED = dict(rf_dbm=-30.0, frf_gain=1.5e9, fif_gain=5e8, t0=0.0, t1=2e-9)
SCALED_ARGS = ["--rf-dbm", "-30", "--frf-gain", "1.5e9", "--fif-gain", "5e8", "--t0", "0", "--t1", "2e-9"]

K, T0 = 1.380649e-23, 290.0


def figures(name):
    return noise.nf(CASES / name, **SCALED)


def by_hand(n_if_u, n_rf_s, t_bench=300.0, gain=4.0):
    """The cases' units: u is the source's output noise at the IF from both sidebands, s the
    source resistor's power at the core output. F_RF = 1 + (N_RF/N_src) T/T0; F = F_RF + N_IF/u."""
    f_rf = 1.0 + n_rf_s * t_bench / T0
    f = f_rf + n_if_u
    return {"nf_dsb_db": 10 * math.log10(f), "nf_rf_part_db": 10 * math.log10(f_rf),
            "nf_if_part_db": 10 * math.log10(f / f_rf), "nf_gain_db": 20 * math.log10(gain)}


# ---------------------------------------------------------------- the known answer

def test_known_answer():
    # IF side: amplifier 1.0 + feedback resistor 0.5 + buffer 0.25 + loads 2 x 0.5 + bias 0.25 = 3.0 u.
    # RF side: Q1 2.0 + Q2 3.0 + r 1.0 + Q1's substrate 0.5 + switches 0.25 + 0.02 + 0.02 + 0.25 = 7.04 s.
    # F = 1 + 7.04 x 300/290 + 3.0 = 11.2828, 10.524 dB.
    f = figures("known")
    want = by_hand(3.0, 7.04)
    assert f["nf_dsb_db"] == pytest.approx(10.5242, abs=1e-3)
    for name, value in want.items():
        assert f[name] == pytest.approx(value, abs=2e-3), name
    # The parts add up to the whole.
    assert f["nf_rf_part_db"] + f["nf_if_part_db"] == pytest.approx(f["nf_dsb_db"], abs=1e-9)


def test_known_answer_catches_the_usual_slips():
    f = figures("known")["nf_dsb_db"]
    slips = {
        "one sideband of source noise": 10 * math.log10(1 + 7.04 * 300 / T0 + 2 * 3.0),
        "source at the bench temperature": 10 * math.log10(1 + 7.04 + 3.0),
        "G as a power": 10 * math.log10(1 + 7.04 * 300 / T0 + 3.0 * 4.0),
        "|H| taken for |H|^2": 10 * math.log10(1 + 7.04 * 300 / T0 + 3.0 / 2),
        "the xq50 switch counted as xq5": 10 * math.log10(1 + (7.04 + 5.0) * 300 / T0 + 3.0),
        "the gm counted at the IF": 10 * math.log10(1 + 7.04 * 300 / T0 + 23.0),
    }
    for slip, wrong in slips.items():
        assert abs(f - wrong) > 0.05, slip


def test_group_shares():
    run = noise.NoiseRun(CASES / "known" / "nf_rf.raw", 30.1e9)
    total, shares = run.group(noise.RF_GROUP, "RF-side")
    s = noise.NoiseRun(CASES / "known" / "nf_rf.raw", 30.1e9).group(["rrf"], "source")[0]
    assert total / s == pytest.approx(7.04, rel=1e-9)
    assert shares["xdut.xcore.xqdi.xq5"] / s == pytest.approx(0.25, rel=1e-9)    # xq50 not in it
    assert shares["xdut.xcore.xgmi"] / s == pytest.approx(6.5, rel=1e-9)
    # sub-sources (spaces in names, a repeated name) are not counted again
    run_if = noise.NoiseRun(CASES / "known" / "nf_if.raw", 100e6)
    assert "n.xdut.xbias.xmp1.nsg13_hv_pmos" in run_if.power
    assert not any(" " in name or name.endswith("_flicker") for name in run_if.power)


def test_pin_and_temperature():
    h2, t = noise.pin(noise.load(CASES / "known" / "nf_pin.dat"), 30.1e9)
    assert h2 == pytest.approx(0.25, rel=1e-9)
    assert t == pytest.approx(300.0)


# ---------------------------------------------------------------- unequal groups, both orders

def test_if_side_far_above_rf_side():
    f = figures("if_heavy")
    want = by_hand(30.0, 0.5)
    for name, value in want.items():
        assert f[name] == pytest.approx(value, abs=2e-3), name
    assert f["nf_if_part_db"] > f["nf_rf_part_db"]


def test_rf_side_far_above_if_side():
    f = figures("rf_heavy")              # its RF file lists the devices in reverse order
    want = by_hand(0.1, 40.0)
    for name, value in want.items():
        assert f[name] == pytest.approx(value, abs=2e-3), name
    assert f["nf_rf_part_db"] > f["nf_if_part_db"]


# ---------------------------------------------------------------- inputs that must fail

BAD = {
    "missing_file": "no such data file",
    "no_source": "no device under rrf",
    "no_group": "no device under xdut.xbias",
    "silent_group": "no noise from xdut.xbias",
    "nan_density": "NaN",
    "negative_density": "negative noise density",
    "short_total": "add up",
    "truncated_raw": "numbers where",
    "ac_plot": "not a noise spectral density plot",
    "wrong_frequency": "no point at",
    "no_temperature": "no column 'tsim_k'",
    "nan_gain": "NaN",
    "no_rf_tone": "under the",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_raises(name):
    with pytest.raises(MeasureError, match=BAD[name]):
        figures(name)


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_fails_the_command(name):
    out = subprocess.run([sys.executable, str(ROOT / "measure" / "noise.py"), "nf", str(CASES / name),
                          *SCALED_ARGS], capture_output=True, text=True)
    assert out.returncode == 1
    assert "=" not in out.stdout
    assert BAD[name].split("'")[0] in out.stderr


def test_empty_group_fails_the_command():
    out = subprocess.run([sys.executable, str(ROOT / "measure" / "noise.py"), "nf", str(CASES / "known"),
                          *SCALED_ARGS, "--if-group", ""], capture_output=True, text=True)
    assert out.returncode == 1 and out.stdout == ""
    assert "lists no instance" in out.stderr


def test_missing_folder_fails():
    with pytest.raises(MeasureError, match="no such run folder"):
        noise.nf(CASES / "no_such_case", **SCALED)


def test_good_case_prints_the_figures():
    out = subprocess.run([sys.executable, str(ROOT / "measure" / "noise.py"), "nf", str(CASES / "known"),
                          *SCALED_ARGS], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lines = dict(l.split(" = ") for l in out.stdout.splitlines())
    assert list(lines) == ["nf_dsb_db", "nf_rf_part_db", "nf_if_part_db", "nf_gain_db"]
    assert float(lines["nf_dsb_db"]) == pytest.approx(10.5242, abs=1e-3)


def test_nf_rejects_non_positive_inputs():
    with pytest.raises(MeasureError, match="positive"):
        noise.nf_dsb(1e-18, 1e-18, 0.0, 0.25, 4.0, 300.0)
    with pytest.raises(MeasureError, match="positive"):
        noise.nf_dsb(float("nan"), 1e-18, 1e-18, 0.25, 4.0, 300.0)


def test_gain_run_rf_tone_floor():
    # The case's 10 mV tone: 18 dB under a -12 dBm offer still counts, 22 dB under a -8 dBm one does not.
    noise.nf(CASES / "known", **{**SCALED, "rf_dbm": -12.0})
    with pytest.raises(MeasureError, match="22.0 dB under"):
        noise.nf(CASES / "known", **{**SCALED, "rf_dbm": -8.0})
