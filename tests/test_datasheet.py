"""Tests of tools/datasheet.py: its figures from sweep points, and its handling of the model testbench."""
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import sim  # noqa: E402  (on the path through datasheet)

FAKE_TESTBENCH = """#!/usr/bin/env python3
import sys
mode = {mode!r}
level = -30.0
for arg in sys.argv[1:]:
    name, _, value = arg.lstrip("+").partition("=")
    if mode != "deaf":
        level = int(value) / 10
figures = dict.fromkeys({names!r}, 1.0)
figures.update(p_one_dbm=level, p_two_dbm=level, cg_i_db=13.5 + level / 100,
               out_one_dbv=level + 13.5, fund_two_dbv=level + 13.5, im3_two_dbv=3 * level - 6.5)
for name, value in figures.items():
    print(f"{{name}} = {{value:.4f}}")
if mode == "fail":
    print("FAIL: iip3_dbm 1.0000 is more than 0.05 dB from 2.0000")
    sys.exit(1)
print("tb_dewmix_model: PASS")
"""


def fake_testbench(tmp_path, mode):
    path = tmp_path / f"tb_{mode}"
    path.write_text(FAKE_TESTBENCH.format(mode=mode, names=list(sim.FIGURES)))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# ---------------------------------------------------------------- compression and intercept

def test_compression_point_interpolates_the_1db_fall():
    levels = [-30, -20, -10, -4]
    gains = [13.0, 12.9, 12.4, 11.6]        # 1 dB down (12.0) halfway from -10 to -4 dBm
    assert datasheet.compression_point(levels, gains) == pytest.approx(-7.0)


def test_compression_point_not_reached():
    assert datasheet.compression_point([-30, -20, -10], [13.0, 12.8, 12.1]) is None


def test_intercept_meets_both_lines():
    iip3 = datasheet.intercept(-40.0, -30.0, -120.0)
    assert iip3 == pytest.approx(5.0)
    assert -30.0 + (iip3 + 40.0) == pytest.approx(-120.0 + 3 * (iip3 + 40.0))


# ---------------------------------------------------------------- logs and parameters

def test_figures_and_parameters(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("iip3_dbm = 6.7464\nnote: not a figure\ncg_blocks_db = 13.4931\n")
    assert datasheet.figures(log) == {"iip3_dbm": 6.7464, "cg_blocks_db": 13.4931}
    with pytest.raises(datasheet.DatasheetError, match="cg_conv_i_db"):
        datasheet.need(datasheet.figures(log), ("iip3_dbm", "cg_conv_i_db"), "model bench")
    svh = tmp_path / "dewmix_model_params.svh"
    svh.write_text("// tt\nlocalparam real P_A1 = 9.115035304e-03;\nlocalparam real P_ETA = 9.2e-01;\n")
    assert datasheet.model_params(svh) == {"A1": 9.115035304e-03, "ETA": 0.92}


# ---------------------------------------------------------------- model testbench runs

def test_model_point_reads_the_level_it_asked_for(tmp_path):
    point = datasheet.model_point(fake_testbench(tmp_path, "pass"), "two_dbm_x10", -12, tmp_path)
    assert point == {"level": -12, "fund_two_dbv": pytest.approx(1.5), "im3_two_dbv": pytest.approx(-42.5)}
    point = datasheet.model_point(fake_testbench(tmp_path, "pass"), "one_dbm_x10", -4, tmp_path)
    assert point["cg_i_db"] == pytest.approx(13.46)


def test_model_point_stops_on_a_failed_check(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="FAIL: iip3_dbm"):
        datasheet.model_point(fake_testbench(tmp_path, "fail"), "one_dbm_x10", -10, tmp_path)


def test_model_point_stops_when_the_level_is_ignored(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="ran at -30 dBm"):
        datasheet.model_point(fake_testbench(tmp_path, "deaf"), "one_dbm_x10", -10, tmp_path)


def test_model_point_stops_without_a_testbench(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model testbench"):
        datasheet.model_point(tmp_path / "no_tb", "one_dbm_x10", -10, tmp_path)
