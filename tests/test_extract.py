"""Tests of measure/extract.py on the cases in tests/cases/ (written by tests/cases/make_cases.py).

Each figure is checked against the number the generator wrote in, tightly enough that a
factor of 2 in amplitude, a sign of a phase, a swapped pair of channels or a worst-of pick
that looks at one order only would fail. Garbled and short records must fail.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
import extract  # noqa: E402

FLO, FRF, FBW = 1.0e9, 1.1e9, 1.3e9          # the cases' RF tones: 10 mV at the pin, as -30 dBm gives
WINDOW = (10e-9, 20e-9)          # one whole period of 100 MHz, three of 300 MHz


def conv(name):
    data = extract.load(CASES / name)
    return extract.conversion(data, FLO, FRF, FBW, *WINDOW, lo_dbm=0.0, rf_dbm=-30.0)


# ---------------------------------------------------------------- a known sine

def test_sine_amplitude_phase_and_frequency():
    data = extract.load(CASES / "sine_100m.dat")
    t, x = extract.scale(data), extract.column(data, "v(x)")
    amp, ph = extract.tone(t, x, 100e6, 0.0, 20e-9)
    assert amp == pytest.approx(0.0123, rel=2e-3)        # a factor of 2 or a lost 1/2 fails
    assert ph == pytest.approx(37.0, abs=0.2)            # a sign or a sine-for-cosine slip fails
    # The other tone of the record is found at its own frequency and not at this one.
    amp_1g, ph_1g = extract.tone(t, x, 1e9, 0.0, 20e-9)
    assert amp_1g == pytest.approx(0.004, rel=5e-3)
    assert ph_1g == pytest.approx(-70.0, abs=0.5)
    # A frequency between the two holds neither.
    amp_off, _ = extract.tone(t, x, 500e6, 0.0, 20e-9)
    assert amp_off < 1e-5


def test_window_must_be_whole_periods():
    data = extract.load(CASES / "sine_100m.dat")
    with pytest.raises(extract.MeasureError, match="whole number"):
        extract.tone(extract.scale(data), extract.column(data, "v(x)"), 100e6, 0.0, 15e-9)


# ---------------------------------------------------------------- I and Q in both orders

def test_q_leading_is_no_phase_error():
    f = conv("conv_q_leads.dat")
    assert f["phase_err_deg"] == pytest.approx(0.0, abs=0.05)
    assert f["q_minus_i_deg"] == pytest.approx(90.0, abs=0.05)


def test_q_lagging_is_180_degrees_of_error():
    f = conv("conv_q_lags.dat")
    assert f["phase_err_deg"] == pytest.approx(180.0, abs=0.05)
    assert f["q_minus_i_deg"] == pytest.approx(-90.0, abs=0.05)


def test_gains_and_worst_channel_in_both_orders():
    q_leads = conv("conv_q_leads.dat")          # I weaker (2.5 against 3.0)
    q_lags = conv("conv_q_lags.dat")         # Q weaker
    assert q_leads["cg_i_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert q_leads["cg_q_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert q_lags["cg_i_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert q_lags["cg_q_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    for f in (q_leads, q_lags):
        assert f["cg_min_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_band_edge_deviation_takes_the_worse_channel_in_both_orders():
    # Q droops 3.52 dB in the first file, I in the second; I droops 1.11 dB / Q 1.11 dB otherwise.
    worst = abs(20 * math.log10(2.0 / 3.0))
    assert conv("conv_q_leads.dat")["bw_dev_db"] == pytest.approx(worst, abs=0.01)
    assert conv("conv_q_lags.dat")["bw_dev_db"] == pytest.approx(worst, abs=0.01)


def test_lo_rf_isolation():
    # 0.1 mV of LO at the pin into 50 ohm is -70 dBm; the LO offers 0 dBm.
    assert conv("conv_q_leads.dat")["lo_rf_iso_db"] == pytest.approx(70.0, abs=0.05)


def test_worst_of_picks_in_both_orders():
    assert extract.worst_min({"i": 7.0, "q": 9.0}) == ("i", 7.0)
    assert extract.worst_min({"i": 9.0, "q": 7.0}) == ("q", 7.0)
    assert extract.worst_max({"i": 0.5, "q": 2.0}) == ("q", 2.0)
    assert extract.worst_max({"i": 2.0, "q": 0.5}) == ("i", 2.0)


def test_phase_error_wraps_and_keeps_the_sign_of_the_order():
    assert extract.phase_error(170.0, -100.0) == pytest.approx(0.0)        # -100 - 170 = -270 = +90
    assert extract.phase_error(10.0, 103.0) == pytest.approx(3.0)
    assert extract.phase_error(10.0, 97.0) == pytest.approx(3.0)
    assert extract.phase_error(10.0, -80.0) == pytest.approx(180.0)


# ---------------------------------------------------------------- S11

def test_s11_worst_in_both_orders():
    expected = 20 * math.log10(50.0 / 150.0)           # 100 ohm on 50: -9.54 dB
    for name, at in (("zin_low_worst.dat", 26e9), ("zin_high_worst.dat", 40e9)):
        data = extract.load(CASES / name)
        z = extract.column(data, "v(rf)") / extract.column(data, "i(vrfsense)")
        worst, f = extract.s11_db(extract.scale(data), z, 50.0, 26e9, 40e9)
        assert worst == pytest.approx(expected, abs=0.01)
        assert (f < 33e9) == (at < 33e9)


def test_s11_of_a_match_and_an_open():
    f = np.array([26e9, 40e9])
    assert extract.s11_db(f, np.array([50.0 + 0j, 50.0 + 0j]))[0] < -100
    assert extract.s11_db(f, np.array([1e9 + 0j, 1e9 + 0j]))[0] == pytest.approx(0.0, abs=1e-3)


def test_s11_band_not_covered_fails():
    data = extract.load(CASES / "zin_low_worst.dat")
    z = extract.column(data, "v(rf)") / extract.column(data, "i(vrfsense)")
    with pytest.raises(extract.MeasureError, match="band"):
        extract.s11_db(extract.scale(data), z, 50.0, 20e9, 40e9)


# ---------------------------------------------------------------- garbled, missing and short inputs

@pytest.mark.parametrize("name, message", [
    ("garbled_time.dat", "not increasing"),
    ("garbled_nan.dat", "NaN"),
    ("short_record.dat", "does not cover|whole number"),
])
def test_garbled_records_fail(name, message):
    with pytest.raises(extract.MeasureError, match=message):
        data = extract.load(CASES / name)
        extract.tone(extract.scale(data), extract.column(data, "v(x)"), 100e6, 0.0, 10e-9)


def test_missing_file_and_column_fail():
    with pytest.raises(extract.MeasureError, match="no such data file"):
        extract.load(CASES / "absent.dat")
    data = extract.load(CASES / "sine_100m.dat")
    with pytest.raises(extract.MeasureError, match="no column"):
        extract.column(data, "v(ifqp)")


def test_conversion_on_a_record_without_q_fails():
    data = extract.load(CASES / "sine_100m.dat")
    with pytest.raises(extract.MeasureError):
        extract.conversion(data, FLO, FRF, FBW, *WINDOW, lo_dbm=0.0, rf_dbm=-30.0)


def test_command_line_prints_no_figure_on_garbled_input():
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "extract.py"), "conv",
                          str(CASES / "garbled_time.dat"), "--flo", "1e9", "--frf", "1.1e9",
                          "--fbw", "1.3e9", "--t0", "10e-9", "--t1", "20e-9", "--lo-dbm", "0", "--rf-dbm", "-30"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout
    assert "not increasing" in run.stderr


def test_command_line_prints_the_figures():
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "extract.py"), "conv",
                          str(CASES / "conv_q_leads.dat"), "--flo", "1e9", "--frf", "1.1e9",
                          "--fbw", "1.3e9", "--t0", "10e-9", "--t1", "20e-9", "--lo-dbm", "0", "--rf-dbm", "-30"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert set(figures) >= {"cg_i_db", "cg_q_db", "cg_min_db", "bw_dev_db", "phase_err_deg", "lo_rf_iso_db"}
    assert float(figures["cg_min_db"]) == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_rf_tone_floor_at_20_db():
    data = extract.load(CASES / "conv_q_leads.dat")
    # 10 mV tones: 19 dB under a -11 dBm offer is a signal, 21 dB under a -9 dBm offer is not.
    extract.conversion(data, FLO, FRF, FBW, *WINDOW, lo_dbm=0.0, rf_dbm=-11.0)
    with pytest.raises(extract.MeasureError, match="21.0 dB under"):
        extract.conversion(data, FLO, FRF, FBW, *WINDOW, lo_dbm=0.0, rf_dbm=-9.0)


def test_no_rf_tone_at_the_pin_fails_with_no_figure():
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "extract.py"), "conv",
                          str(CASES / "conv_no_rf.dat"), "--flo", "1e9", "--frf", "1.1e9",
                          "--fbw", "1.3e9", "--t0", "10e-9", "--t1", "20e-9", "--lo-dbm", "0",
                          "--rf-dbm", "-30"], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "no signal reaches the pin" in run.stderr


def test_staggered_windows_take_out_a_settling_offset():
    data = extract.load(CASES / "conv_settling.dat")
    late = extract.conversion(data, FLO, FRF, FBW, 30e-9, 40e-9, lo_dbm=0.0, rf_dbm=-30.0)
    mean = extract.conversion(data, FLO, FRF, FBW, 20e-9, 40e-9, lo_dbm=0.0, rf_dbm=-30.0, stagger=5e-9)
    # the last window alone reads the decaying offsets' leak, mostly in quadrature
    assert late["phase_err_deg"] > 0.25
    # the 1:2:1 mean leaves under a tenth of it
    assert mean["phase_err_deg"] < 0.03
    assert mean["cg_i_db"] == pytest.approx(20 * math.log10(2.5), abs=0.005)
    assert mean["cg_q_db"] == pytest.approx(20 * math.log10(3.0), abs=0.005)
    assert mean["bw_dev_db"] == pytest.approx(20 * math.log10(3.0 / 2.0), abs=0.01)


def test_staggered_windows_keep_a_steady_tone_and_whole_periods():
    data = extract.load(CASES / "conv_q_leads.dat")
    one = extract.conversion(data, FLO, FRF, FBW, 10e-9, 20e-9, lo_dbm=0.0, rf_dbm=-30.0)
    three = extract.conversion(data, FLO, FRF, FBW, 0.0, 20e-9, lo_dbm=0.0, rf_dbm=-30.0, stagger=5e-9)
    for name in ("cg_i_db", "cg_q_db", "bw_dev_db", "phase_err_deg"):
        assert three[name] == pytest.approx(one[name], abs=1e-3)
    with pytest.raises(extract.MeasureError, match="whole number"):
        extract.conversion(data, FLO, FRF, FBW, 0.0, 20e-9, lo_dbm=0.0, rf_dbm=-30.0, stagger=4e-9)
    with pytest.raises(extract.MeasureError, match="leaves no window"):
        extract.conversion(data, FLO, FRF, FBW, 0.0, 20e-9, lo_dbm=0.0, rf_dbm=-30.0, stagger=10e-9)


def test_iq_gain_difference_keeps_its_sign_in_both_orders():
    assert conv("conv_q_leads.dat")["iq_gain_db"] == pytest.approx(20 * math.log10(3.0 / 2.5), abs=0.01)
    assert conv("conv_q_lags.dat")["iq_gain_db"] == pytest.approx(20 * math.log10(2.5 / 3.0), abs=0.01)


def conv_cli(*tones):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "extract.py"), "conv",
                           str(CASES / "conv_q_leads.dat"), "--flo", "1e9", *tones,
                           "--t0", "10e-9", "--t1", "20e-9", "--lo-dbm", "0", "--rf-dbm", "-30"],
                          capture_output=True, text=True)


def test_tones_given_as_offsets_above_the_lo_read_the_same():
    absolute = conv_cli("--frf", "1.1e9", "--fbw", "1.3e9")
    offsets = conv_cli("--fif", "100e6", "--fif-bw", "300e6")
    assert absolute.returncode == 0 and offsets.returncode == 0, absolute.stderr + offsets.stderr
    assert offsets.stdout == absolute.stdout


def test_an_offset_on_the_wrong_side_reads_no_tone():
    # 1.1 GHz read as 0.9 GHz: the record holds no tone there, so no figure is printed
    run = conv_cli("--fif=-100e6", "--fif-bw", "300e6")
    assert run.returncode == 1
    assert run.stdout == ""


def test_a_tone_given_both_ways_is_refused():
    run = conv_cli("--frf", "1.1e9", "--fif", "100e6", "--fbw", "1.3e9")
    assert run.returncode == 2
    assert "not allowed with" in run.stderr
