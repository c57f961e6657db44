#!/usr/bin/env python3
"""Table of the crossing runs in build/crossings/: each bench's key figures against its limits.

Rows' limits come from the specification; the others are the blocks' own budgets: 1.5 V of
VCE and -0.3 V of VCB on every HBT, the bias outputs within 1 % of 100 uA and within 1 % of
their own value over their compliance range, VBQ within 50 mV of its line.
A run that printed nothing, or whose simulation stopped, is a failure.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"

# bench: [(figure, min, max)]; a figure with neither limit is shown only
CHECKS = {
    "block_gm": [("gm_vce_max_v", None, 1.5), ("gm_vce_max_lopk_v", None, 1.5),
                 ("gm_vcb_min_v", -0.3, None), ("gm_i_q3_ma", None, None),
                 ("gm_zin_re_ohm", None, None), ("gm_id_per_vpin_ms", None, None),
                 ("gm_s11_pin_db", None, None)],
    "block_quad": [("quad_vce_v", None, 1.5), ("quad_vcb_v", -0.3, None), ("quad_zt_amp", None, None)],
    "block_ifamp": [("ifamp_vce_max_v", None, 1.5), ("ifamp_vcb_min_v", None, None),
                    ("ifamp_out_dc_v", None, None), ("ifamp_zt_100m_ohm", None, None),
                    ("ifamp_zin_100m_ohm", None, 60), ("ifamp_droop_db", None, None)],
    "block_buf": [("buf_vce_f_v", None, 1.5), ("buf_vce_s_v", None, 1.5), ("buf_vcb_f_v", -0.3, None),
                  ("buf_gain_1g5", None, None)],
    "block_bias": [("bias_vce_max_v", None, 1.5), ("bias_iout_nom_ua", 99, 101),
                   ("bias_iout_spread_pct", None, 1), ("bias_vbq_err_mv", -50, 50),
                   ("bias_startup_ok", 1, None)],
    "bias": [("vcb_min_v", -0.3, None), ("vce_max_v", None, 1.5), ("p_mw", None, 120)],
    "loop": [("pm_deg", 45, None), ("vbq_pm_deg", 45, None), ("vbq_fu_mhz", None, None),
             ("vbq_gm_db", None, None)],
    "startup": [("vbq_err_mv", None, 20), ("vbq_op_dev_mv", -50, 50), ("vbq_settle_us", None, None)],
}


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
        if "simulation(s) aborted" in line or line.startswith("error:"):
            values["void"] = 1
    if {"bias_iout_min_ua", "bias_iout_max_ua", "bias_iout_nom_ua"} <= values.keys():
        nominal = values["bias_iout_nom_ua"]
        values["bias_iout_spread_pct"] = 100 * max(values["bias_iout_max_ua"] / nominal - 1,
                                                   1 - values["bias_iout_min_ua"] / nominal)
    return values


def main():
    if not RUNS.is_dir():
        sys.exit(f"no runs in {RUNS}: run crossings/run.sh first")
    failed = 0
    print("| crossing | point | bench | figures | verdict |")
    print("|---|---|---|---|---|")
    for corner in sorted(p for p in RUNS.iterdir() if p.is_dir()):
        for bench, checks in CHECKS.items():
            folder = corner / bench / "spec" / bench
            if not folder.is_dir():
                continue
            for point in sorted(folder.iterdir()):
                values = figures(point / "run.log") if (point / "run.log").exists() else {}
                shown, misses = [], []
                if values.get("void"):
                    misses.append("run void (simulator stopped or bench error)")
                for name, low, high in checks:
                    if name not in values:
                        if low is not None or high is not None:
                            misses.append(f"{name} missing")
                        continue
                    value = values[name]
                    shown.append(f"{name} {value:.4g}")
                    if (low is not None and value < low) or (high is not None and value > high):
                        misses.append(f"{name} {value:.4g}")
                where = point.name[len(corner.name):].strip("_").replace("_", " ") or "corner"
                verdict = "met" if not misses else "**missed**: " + ", ".join(misses)
                failed += bool(misses)
                print(f"| {corner.name} | {where} | {bench} | {', '.join(shown)} | {verdict} |")
    print(f"\n{failed} run(s) missed a limit or printed nothing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
