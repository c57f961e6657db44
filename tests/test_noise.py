"""Tests of measure/noise.py on the run folders in tests/cases/noise/ (written by
tests/cases/noise/make_noise_cases.py).

The known answer is worked out here by hand from the contributions the generator chose, tightly
enough that a factor of 2 (a sideband counted once, an amplitude taken for a power), the source
temperature left out, a group read from the wrong file or a device counted outside its group
would fail. Every missing or garbled input must fail with no figure printed.
"""
import math
import re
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

# The groups as they were for the core from its schematic (the cases without a netlist)
SCHEMATIC = dict(if_group=("xdut.xchi", "xdut.xcore.xqdi.xrlp", "xdut.xcore.xqdi.xrln", "xdut.xbias"),
                 rf_group=("xdut.xcore.xgmi", "xdut.xcore.xqdi.xq5", "xdut.xcore.xqdi.xq6",
                           "xdut.xcore.xqdi.xq7", "xdut.xcore.xqdi.xq8"))
SCHEMATIC_ARGS = ["--if-group", ",".join(SCHEMATIC["if_group"]), "--rf-group", ",".join(SCHEMATIC["rf_group"])]


def figures(name):
    return noise.nf(CASES / name, **SCALED, **SCHEMATIC)


def command(*args):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "noise.py"), "nf", *map(str, args)],
                          capture_output=True, text=True)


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
    total, shares = run.group(SCHEMATIC["rf_group"], "RF-side")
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
    out = command(CASES / name, *SCALED_ARGS, *SCHEMATIC_ARGS)
    assert out.returncode == 1
    assert "=" not in out.stdout
    assert BAD[name].split("'")[0] in out.stderr


def test_empty_group_fails_the_command():
    out = command(CASES / "known", *SCALED_ARGS, *SCHEMATIC_ARGS, "--if-group", "")
    assert out.returncode == 1 and out.stdout == ""
    assert "lists no instance" in out.stderr


def test_missing_folder_fails():
    with pytest.raises(MeasureError, match="no such run folder"):
        noise.nf(CASES / "no_such_case", **SCALED, **SCHEMATIC)


def test_good_case_prints_the_figures():
    out = command(CASES / "known", *SCALED_ARGS, *SCHEMATIC_ARGS)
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
    noise.nf(CASES / "known", **{**SCALED, "rf_dbm": -12.0}, **SCHEMATIC)
    with pytest.raises(MeasureError, match="22.0 dB under"):
        noise.nf(CASES / "known", **{**SCALED, "rf_dbm": -8.0}, **SCHEMATIC)


# ---------------------------------------------------------------- the extracted core, by nets

# The parts of each numbering (tests/cases/noise/make_noise_cases.py, PARTS, first and reversed)
NUMBERS = {
    "extracted": {"loads": {0, 1}, "gm": {4, 5, 6, 7, 8}, "attenuator": {10, 11, 12, 13, 14, 15}},
    "extracted_renumbered": {"loads": {19, 18}, "gm": {15, 14, 13, 12, 11}, "attenuator": {9, 8, 7, 6, 5, 4}},
}
LOADS = "xdut.xcore(dewmix_core)[oip,oin]"
GM_PARTS = "xdut.xcore(dewmix_core)[xgmi_*,igmi]"
ATTENUATOR = "xdut.xcore(dewmix_core)[loip,loin,xqdi_*]"


def numbered(devices):
    return {int(d.split(".")[3][1:]) for d in devices}


def extracted_members(name, group, freq, raw):
    run = noise.NoiseRun(CASES / name / raw, freq)
    return run.members(group, "test", noise.Netlist(CASES / name / "cells.spice"))


@pytest.mark.parametrize("name", sorted(NUMBERS))
def test_extracted_known_answer(name):
    # IF side 3.0 u with the numbered loads; RF side: gm 6.2 + switches 0.54 + LO attenuator 1.7 = 8.44 s.
    # F = 1 + 8.44 x 300/290 + 3.0 = 12.731, 11.049 dB, in either numbering.
    f = noise.nf(CASES / name, **SCALED)
    assert f["nf_dsb_db"] == pytest.approx(11.0486, abs=1e-3)
    for key, value in by_hand(3.0, 8.44).items():
        assert f[key] == pytest.approx(value, abs=2e-3), key


def test_extracted_known_answer_catches_the_usual_slips():
    f = noise.nf(CASES / "extracted", **SCALED)["nf_dsb_db"]
    slips = {
        "the attenuator left out": 10 * math.log10(1 + (8.44 - 1.7) * 300 / T0 + 3.0),
        "VBQ taken for an I net (Q shunt, Q base, VBQ MIM)": 10 * math.log10(1 + (8.44 + 0.7) * 300 / T0 + 3.0),
        "the loads left out": 10 * math.log10(1 + 8.44 * 300 / T0 + 2.0),
        "the Q loads counted": 10 * math.log10(1 + 8.44 * 300 / T0 + 3.6),
        "xqdi_xq50 counted as xqdi_xq5": 10 * math.log10(1 + (8.44 + 5.0) * 300 / T0 + 3.0),
    }
    for slip, wrong in slips.items():
        assert abs(f - wrong) > 0.05, slip


@pytest.mark.parametrize("name", sorted(NUMBERS))
def test_extracted_members(name):
    held_if = extracted_members(name, noise.IF_GROUP, 100e6, "nf_if.raw")
    held_rf = extracted_members(name, noise.RF_GROUP, 30.1e9, "nf_rf.raw")
    assert numbered(held_if[LOADS]) == NUMBERS[name]["loads"]
    assert numbered(held_rf[GM_PARTS]) == NUMBERS[name]["gm"]
    assert numbered(held_rf[ATTENUATOR]) == NUMBERS[name]["attenuator"]
    assert held_rf["xdut.xcore.xqdi_xq5"] == ["q.xdut.xcore.xqdi_xq5.qnpn13g2"]
    assert sorted(held_rf["xdut.xcore.xgmi"]) == ["q.xdut.xcore.xgmi_xq1.qnpn13g2", "q.xdut.xcore.xgmi_xq2.qnpn13g2"]


def test_extracted_shares():
    run = noise.NoiseRun(CASES / "extracted" / "nf_rf.raw", 30.1e9)
    cells = noise.Netlist(CASES / "extracted" / "cells.spice")
    s = run.group(["rrf"], "source")[0]
    total, shares = run.group(noise.RF_GROUP, "RF-side", cells)
    assert total / s == pytest.approx(8.44, rel=1e-9)
    assert shares[ATTENUATOR] / s == pytest.approx(1.7, rel=1e-9)
    assert shares[GM_PARTS] / s == pytest.approx(1.2, rel=1e-9)


def test_path_entries_read_flattened_names():
    assert noise.Entry("xdut.xcore.xgmi").holds("xdut.xcore.xgmi_xq1.qnpn13g2")
    assert noise.Entry("xdut.xcore.xqdi_xq5").holds("xdut.xcore.xqdi_xq5.qnpn13g2")
    assert not noise.Entry("xdut.xcore.xqdi_xq5").holds("xdut.xcore.xqdi_xq50.qnpn13g2")
    assert noise.Entry("xdut.xcore.xqdi.xq5").holds("xdut.xcore.xqdi_xq5.qnpn13g2")
    assert not noise.Entry("xdut.xcore.xqdi").holds("xdut.xcore.xqdq_xq5.qnpn13g2")


def test_group_lists_split_outside_brackets():
    assert noise.split_entries("xdut.xchi,XDUT.XCORE(dewmix_core)[OIP,OIN],xdut.xbias") == \
        ["xdut.xchi", "XDUT.XCORE(dewmix_core)[OIP,OIN]", "xdut.xbias"]
    for bad in ("xdut.xcore(dewmix_core)[oip,oin", "xdut.xcore(dewmix_core)]oip["):
        with pytest.raises(MeasureError, match="unbalanced"):
            noise.split_entries(bad)


@pytest.mark.parametrize("text", ["xdut.xcore[oip]", "xdut.xcore(dewmix_core)", "xdut.xcore(dewmix_core)[ , ]"])
def test_garbled_entry_fails(text):
    with pytest.raises(MeasureError, match="group entry"):
        noise.Entry(text)


EXTRACTED_BAD = {
    # name: (case, IF group or None for the default, message)
    "no netlist": ("extracted_no_netlist", None, "no such netlist, and group entry xdut.xcore"),
    "no .ends": ("extracted_unended_netlist", None, "has no .ends"),
    "netlist not the run's": ("extracted_stale_netlist", None, "has no x20"),
    "unknown kind": ("extracted_unknown_kind", None, "signal terminals are not known"),
    "net only HBTs touch": ("extracted", ["xdut.xchi", "xdut.xcore(dewmix_core)[epi]"], "no resistor or MIM"),
    "net only a body touches": ("extracted", ["xdut.xchi", "xdut.xcore(dewmix_core)[sub]"], "no resistor or MIM"),
    "no such net": ("extracted", ["xdut.xchi", "xdut.xcore(dewmix_core)[oip,ifip]"], "no net ifip"),
    "no such subcircuit": ("extracted", ["xdut.xchi", "xdut.xcore(dewmix_kore)[oip]"], "no subcircuit dewmix_kore"),
    "loads twice": ("extracted", ["xdut.xcore(dewmix_core)[oip,oin]", "xdut.xcore(dewmix_core)[vcc]"],
                    "is in both"),
    "loads twice, other order": ("extracted", ["xdut.xcore(dewmix_core)[vcc]", "xdut.xcore(dewmix_core)[o?p]"],
                                 "is in both"),
    "a path inside another": ("extracted", ["xdut.xchi.xif.xq1p", "xdut.xchi", "xdut.xbias"], "is in both"),
}


@pytest.mark.parametrize("slip", sorted(EXTRACTED_BAD))
def test_extracted_bad_input_fails(slip):
    name, if_group, message = EXTRACTED_BAD[slip]
    with pytest.raises(MeasureError, match=re.escape(message)):
        noise.nf(CASES / name, **SCALED, **({"if_group": if_group} if if_group else {}))
    out = command(CASES / name, *SCALED_ARGS, *(["--if-group", ",".join(if_group)] if if_group else []))
    assert out.returncode == 1 and out.stdout == ""
    assert message in out.stderr


def test_gm_counted_twice_fails():
    for group in (("xdut.xcore.xgmi", "xdut.xcore.xgmi_xq1"), ("xdut.xcore.xgmi_xq1", "xdut.xcore.xgmi")):
        with pytest.raises(MeasureError, match="q.xdut.xcore.xgmi_xq1.qnpn13g2 is in both"):
            noise.nf(CASES / "extracted", **SCALED, rf_group=group)


def test_netlist_needed_only_by_net_entries():
    f = noise.nf(CASES / "extracted_no_netlist", **SCALED,
                 if_group=("xdut.xchi", "xdut.xcore.x0", "xdut.xcore.x1", "xdut.xbias"),
                 rf_group=("xdut.xcore.xgmi", "xdut.xcore.xqdi_xq5", "xdut.xcore.xqdi_xq6",
                           "xdut.xcore.xqdi_xq7", "xdut.xcore.xqdi_xq8"))
    # the gm's HBTs 5.0 and the switches 0.54: the parts found by nets are left out
    for key, value in by_hand(3.0, 5.54).items():
        assert f[key] == pytest.approx(value, abs=2e-3), key


def test_extracted_command_line():
    out = command(CASES / "extracted", *SCALED_ARGS)
    assert out.returncode == 0, out.stderr
    assert float(dict(l.split(" = ") for l in out.stdout.splitlines())["nf_dsb_db"]) == pytest.approx(11.0486, abs=1e-3)
    out = command(CASES / "extracted_no_netlist", *SCALED_ARGS, "--netlist", CASES / "extracted" / "cells.spice")
    assert out.returncode == 0, out.stderr


# ---------------------------------------------------------------- the schematic, by nets through its cells

def test_schematic_gives_the_extracted_answer():
    f = noise.nf(CASES / "schematic", **SCALED)
    assert f["nf_dsb_db"] == pytest.approx(noise.nf(CASES / "extracted", **SCALED)["nf_dsb_db"], abs=1e-9)
    for key, value in by_hand(3.0, 8.44).items():
        assert f[key] == pytest.approx(value, abs=2e-3), key


def test_schematic_members():
    held_if = extracted_members("schematic", noise.IF_GROUP, 100e6, "nf_if.raw")
    held_rf = extracted_members("schematic", noise.RF_GROUP, 30.1e9, "nf_rf.raw")
    assert sorted(held_if[LOADS]) == ["n.xdut.xcore.xqdi.xrln.nr1", "n.xdut.xcore.xqdi.xrlp.nr1"]
    assert sorted(d.split(".")[4] for d in held_rf[GM_PARTS]) == ["xcdc", "xcib", "xr", "xre1", "xrr"]
    assert sorted(d.split(".")[4] for d in held_rf[ATTENUATOR]) == ["xran", "xrap", "xrbn", "xrbp", "xrcn", "xrcp"]
    # the transconductor's path holds its HBTs; its resistors go by their nets alone
    assert sorted(held_rf["xdut.xcore.xgmi"]) == ["q.xdut.xcore.xgmi.xq1.qnpn13g2", "q.xdut.xcore.xgmi.xq2.qnpn13g2"]
    assert held_rf["xdut.xcore.xqdi_xq5"] == ["q.xdut.xcore.xqdi.xq5.qnpn13g2"]


def test_schematic_walk_names_nets_as_the_extractor():
    passives, nets = noise.Netlist(CASES / "schematic" / "cells.spice").passives("dewmix_core")
    assert passives["xqdi.xrap"] == ["loip", "xqdi_bp"]
    assert passives["xgmq.xr"] == ["xgmq_n1", "xgmq_x"]
    assert {"xgmi_e1", "xqdq_bn", "oip", "igmq"} <= nets


@pytest.mark.parametrize("name, message", [
    ("schematic_no_quad_cell", "no resistor or MIM below dewmix_core has a signal terminal on oip, oin"),
    ("schematic_short_instance", "xqdi gives 8 nets to dewmix_quad, which has 9 ports"),
])
def test_schematic_bad_netlist_fails(name, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        noise.nf(CASES / name, **SCALED)
    out = command(CASES / name, *SCALED_ARGS)
    assert out.returncode == 1 and out.stdout == ""
