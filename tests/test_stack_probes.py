"""Tests of tools/stack_probes.py and of the benches' choice of the core's names, on the stand-in
cells in tests/cases/stack_probes/ run in ngspice from the schematic and as the extractor flattens
the core. The stand-in's HBTs are held off by ideal sources, so every VCB and VCE is known."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "stack_probes"
sys.path.insert(0, str(ROOT / "tools"))
import stack_probes  # noqa: E402

BENCHES = ("bias", "s11", "nf", "currents")
NGSPICE = shutil.which("ngspice")

# Each set puts the worst VCB and the worst VCE at either end of the generated order
# (VCB: xgmi.xq1, xqdi.xq5, xqdi.xq6; VCE: the same, then xbias.xqh).
SETS = {
    "vcb first, vce last": ({"vx": 0.4, "ve1": 0.5, "voin": 2.2, "vhc": 3.0},
                            0.6, "xdut.xcore.xgmi.xq1", 3.0, "xdut.xbias.xqh"),
    "vcb last, vce first": ({"vx": -2.1, "ve1": -2.0, "voin": 1.0, "vhc": 1.0},
                            0.1, "xdut.xcore.xqdi.xq6", 3.0, "xdut.xcore.xgmi.xq1"),
}


def name_block(bench):
    """The lines of a bench that find the core's separator."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(r"^\* names below the core's cells.*?^echo names below xdut\.xcore joined by \{\$core_sep\}\n",
                      text, re.M | re.S)
    assert found, bench
    return found.group(0)


def deck(tmp_path, core, values):
    cells = [CASE / "cells" / "dewmix.sp", CASE / "cells" / "dewmix_bias.sp"]
    cells += [CASE / "flat_core.sp"] if core == "flat" else \
        [CASE / "cells" / f"{c}.sp" for c in ("dewmix_core", "dewmix_gm", "dewmix_quad")]
    if core == "renamed":
        renamed = tmp_path / "renamed_core.sp"
        renamed.write_text((CASE / "cells" / "dewmix_core.sp").read_text().replace("XQDI ", "XQDX "))
        cells[-3] = renamed
    probes = tmp_path / "probes.inc"
    probes.write_text(stack_probes.text(CASE / "cells", CASE / "dewmix.toml"))
    lines = ["* stack probes on the stand-in cells",
             ".param " + " ".join(f"{k}={v}" for k, v in values.items()),
             *[f".include {c}" for c in cells],
             ".model qtest npn", ".subckt npn13G2 c b e s nx=1", "Qnpn13g2 c b e qtest", ".ends",
             "VCC vcc 0 3.3",
             "XDUT vcc 0 rf loip loin loqp loqn iref ifip ifin ifqp ifqn dewmix",
             ".control", name_block("bias"), "tran 10p 100p", ".endc", f".include {probes}", ".end"]
    path = tmp_path / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    assert len(found) == 1, log
    return float(found[0])


def test_benches_share_one_name_block():
    blocks = {bench: name_block(bench) for bench in BENCHES}
    assert len(set(blocks.values())) == 1


def test_generated_file_is_current():
    assert (ROOT / "benches" / "stack_probes.inc").read_text() == stack_probes.text()


def test_names_below_the_drawn_core_take_its_separator():
    text = stack_probes.text(CASE / "cells", CASE / "dewmix.toml")
    assert "vecmin(v(xdut.xcore.xqdi{$core_sep}bp)" not in text
    assert "v(xdut.xcore.xqdi{$core_sep}bn)" in text
    assert "v(xdut.xcore.epi)" in text
    assert "set vce_max_v_at = xdut.xcore.xqdi.xq6" in text
    assert "* The bench sets core_sep" in text


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("core", ["nested", "flat"])
@pytest.mark.parametrize("case", sorted(SETS))
def test_worst_device_in_either_view(tmp_path, core, case):
    values, vcb, vcb_at, vce, vce_at = SETS[case]
    log = deck(tmp_path, core, values)
    assert "rror" not in log, log
    assert f"names below xdut.xcore joined by {'_' if core == 'flat' else '.'}" in log
    assert figure(log, "vcb_min_v") == pytest.approx(vcb, abs=1e-6)
    assert figure(log, "vce_max_v") == pytest.approx(vce, abs=1e-6)
    assert f"binding: vcb {vcb_at} vce {vce_at}" in log.splitlines()


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not on PATH")
def test_core_names_not_found_fail_the_run(tmp_path):
    # the quad's instance renamed: neither spelling of its switch exists, so core_sep stays unset
    # and every probe that uses it is an ngspice error, which voids the run
    log = deck(tmp_path, "renamed", SETS["vcb first, vce last"][0])
    assert "Error: core_sep: no such variable" in log
    assert not any(line.startswith("names below xdut.xcore joined by ") and line[-1] in "._"
                   for line in log.splitlines())


def test_drawn_cell_inside_a_drawn_cell_fails(tmp_path):
    config = tmp_path / "dewmix.toml"
    config.write_text('[library]\ncells = ["dewmix_core"]\nlayout = "x.gds"\n\n[[cell]]\nname = "dewmix_quad"\n'
                      'layout = "q.gds"\n')
    with pytest.raises(SystemExit, match="inside another drawn cell"):
        stack_probes.text(CASE / "cells", config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SystemExit, match="no "):
        stack_probes.text(CASE / "cells", tmp_path / "none.toml")
