"""tools/band.py: the worst of a mismatch set read from the runs' post logs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import band  # noqa: E402


def write_point(folder, figures):
    """One run folder a sample as signoff sim leaves it; sample 0 is the nominal run."""
    for sample, values in figures.items():
        name = "tt" if sample == 0 else f"tt_sample_{sample}"
        place = folder / "spec" / "conv" / name
        place.mkdir(parents=True)
        (place / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def figures(phase, gain=0.1, cg=13.0, iso=80.0):
    return {"phase_err_deg": phase, "iq_gain_db": gain, "cg_min_db": cg, "lo_rf_iso_db": iso}


def full_set(worst_at, worst=2.5, sign=1.0):
    runs = {0: figures(0.004)}
    runs.update({sample: figures(0.5 + 0.01 * sample, gain=-0.05) for sample in range(1, band.SAMPLES + 1)})
    runs[worst_at] = figures(sign * worst, gain=sign * 0.6, cg=11.9, iso=71.5)
    return runs


@pytest.mark.parametrize("worst_at", [1, band.SAMPLES])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_sample_found_at_either_end_and_sign(tmp_path, worst_at, sign):
    write_point(tmp_path, full_set(worst_at, sign=sign))
    result = band.summary(band.read_runs(tmp_path))
    assert result["sample"] == worst_at and result["phase_err_deg"] == pytest.approx(2.5)
    assert result["gain_sample"] == worst_at and result["iq_gain_db"] == pytest.approx(0.6)
    assert result["cg_min_db"] == pytest.approx(11.9)
    assert result["lo_rf_iso_db"] == pytest.approx(71.5)
    assert result["nominal_deg"] == pytest.approx(0.004)


def test_nominal_run_is_not_a_sample(tmp_path):
    runs = full_set(3)
    runs[0] = figures(9.0, cg=5.0)
    write_point(tmp_path, runs)
    result = band.summary(band.read_runs(tmp_path))
    assert result["phase_err_deg"] == pytest.approx(2.5)
    assert result["cg_min_db"] == pytest.approx(11.9)


def test_a_missing_sample_fails(tmp_path):
    runs = full_set(3)
    del runs[7]
    write_point(tmp_path, runs)
    with pytest.raises(band.BandError, match="not 1 to"):
        band.read_runs(tmp_path)


def test_a_run_with_no_post_log_fails(tmp_path):
    write_point(tmp_path, full_set(3))
    (tmp_path / "spec" / "conv" / "tt_sample_5" / "post.log").unlink()
    with pytest.raises(band.BandError, match="no post.log"):
        band.read_runs(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_point(tmp_path, full_set(3))
    (tmp_path / "spec" / "conv" / "tt_sample_4" / "post.log").write_text("phase_err_deg = nan?\ncg_min_db = 13\n")
    with pytest.raises(band.BandError, match="no iq_gain_db"):
        band.read_runs(tmp_path)


@pytest.mark.parametrize("value", ["nan?", "nan"])
def test_a_figure_that_is_no_number_fails(tmp_path, value):
    write_point(tmp_path, full_set(3))
    (tmp_path / "spec" / "conv" / "tt_sample_4" / "post.log").write_text(
        "".join(f"{name} = {value}\n" for name in band.FIGURES))
    with pytest.raises(band.BandError, match="no number|NaN"):
        band.read_runs(tmp_path)


def write_sweep(folder, points, bench="conv_qrf"):
    for flo, plo in points:
        place = folder / "spec" / bench / f"tt_flo_{flo:.1f}_plo_dbm_{plo:.1f}_temp_27.0"
        place.mkdir(parents=True)
        (place / "post.log").write_text("".join(f"{key} = {value}\n"
                                                for key, value in figures(flo / 1e10, cg=plo).items()))


def test_sweep_points_read_back_by_frequency_and_drive(tmp_path):
    points = [(40e9, -3.0), (26e9, 0.0), (40e9, 3.0)]
    write_sweep(tmp_path, points)
    runs = band.read_sweep(tmp_path, "conv_qrf", [(26e9, 0.0), (40e9, 3.0), (40e9, -3.0)])
    assert list(runs) == [(26e9, 0.0), (40e9, 3.0), (40e9, -3.0)]
    assert runs[(40e9, -3.0)]["cg_min_db"] == -3.0 and runs[(26e9, 0.0)]["phase_err_deg"] == pytest.approx(2.6)


def test_a_sweep_point_not_run_fails(tmp_path):
    write_sweep(tmp_path, [(26e9, 0.0)])
    with pytest.raises(band.BandError, match="no run at 28 GHz"):
        band.read_sweep(tmp_path, "conv_qrf", [(26e9, 0.0), (28e9, 0.0)])


def test_a_sweep_folder_of_another_kind_fails(tmp_path):
    write_sweep(tmp_path, [(26e9, 0.0)])
    (tmp_path / "spec" / "conv_qrf" / "tt_flo_26000000000.0_temp_27.0_sample_3").mkdir()
    with pytest.raises(band.BandError, match="not a nominal run"):
        band.read_sweep(tmp_path, "conv_qrf", [(26e9, 0.0)])
