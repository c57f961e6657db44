#!/usr/bin/env python3
"""dewmix model bench: the real-number model's parameters from transistor runs at one corner, the
whole circuit's conversion gain beside the model's, and the model's two-tone IIP3.

Runs as sign-off's command bench `model` in $SIGNOFF_DIR, on the netlists that sign-off gives
(header.spice, cells.spice: the drawn core as extracted). The transistor runs:

    core      bias, core and IF amplifiers, no buffers    T_IN, A1, ETA; I/Q currents at 100 MHz
    chain     AC, the whole circuit, quads held switched   F_HP, F_P, ZT, G_BUF; I/Q at 100 MHz
    compress  the whole channel at -30, -16 and -10 dBm    A3 (the cubic), checked at both levels
    conv      the conv bench itself                        the transistors' gain, for comparison

Nothing of conv goes into the model. The model then runs in Verilator and in Icarus Verilog
(model/sim.py), which must agree.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import extract as X  # noqa: E402
import deck  # noqa: E402
import sim  # noqa: E402

F_LO, F_RF, F_BW, F_IF = 30e9, 30.1e9, 31.5e9, 100e6
P_CORE = -30.0
LEVELS = (-30.0, -16.0, -10.0)      # compression reference, then the two fit levels (dBm)
CONV_INCLUDE = ".include cells/dewmix.sp"


class BenchError(Exception):
    pass


def listed_cells(netlist):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text().lower()))


def phasor(t, x, f, t0, t1, stagger=0.0):
    amplitude, degrees = X.settled_tone(t, x, f, t0, t1, stagger)
    return amplitude * np.exp(1j * math.radians(degrees))


# core: pin transfer, transconductance and quad efficiency

def core_figures(folder):
    data = X.load(folder / "core.dat")
    t = X.scale(data)
    pin = X.pin_tone(abs(phasor(t, X.column(data, "v(rf)"), F_RF, 5e-9, 15e-9)), P_CORE)
    out = {"t_in": pin / X.offered_amplitude(P_CORE)}
    for c in "iq":
        i_rf = abs(phasor(t, X.column(data, f"rf_{c}"), F_RF, 5e-9, 15e-9))
        i_if = phasor(t, X.column(data, f"if_{c}"), F_IF, 5e-9, 15e-9)
        if not i_rf > 0:
            raise BenchError(f"core: no RF current in the {c.upper()} quad")
        out[f"a1_{c}"] = i_rf / pin
        out[f"eta_{c}"] = abs(i_if) / (2 / math.pi * i_rf)
        out[f"i_if_{c}"] = i_if
    return out


# chain: the IF transimpedance in place

def corner_below(freq, mag, level, k):
    """Frequency below index k where mag falls through level (log-frequency interpolation)."""
    below = np.nonzero(mag[:k] < level)[0]
    if len(below) == 0:
        raise BenchError("chain: the response does not fall 3 dB below its peak at the low end")
    j = below[-1]
    return math.exp(np.interp(level, [mag[j], mag[j + 1]], np.log(freq[j:j + 2])))


def corner_above(freq, mag, level, k):
    above = np.nonzero(mag[k:] < level)[0]
    if len(above) == 0:
        raise BenchError("chain: the response does not fall 3 dB below its peak at the high end")
    j = k + above[0]
    return math.exp(np.interp(level, [mag[j], mag[j - 1]], [math.log(freq[j]), math.log(freq[j - 1])]))


def chain_figures(folder):
    data = X.load(folder / "chain.dat")
    freq = X.scale(data)
    at = {}
    for name in ("za_i", "zt_i", "za_q", "zt_q"):
        z = X.column(data, name)
        at[name] = np.interp(F_IF, freq, z.real) + 1j * np.interp(F_IF, freq, z.imag)
    mag = np.abs(X.column(data, "zt_i"))
    k = int(np.argmax(mag))
    level = mag[k] / math.sqrt(2)
    f_hp = corner_below(freq, mag, level, k)
    f_p = corner_above(freq, mag, level, k)
    shape = abs(1 / (1 - 1j * f_hp / F_IF)) * abs(1 / (1 + 1j * F_IF / f_p))
    return {"f_hp": f_hp, "f_p": f_p, "zt": abs(at["za_i"]) / shape,
            "g_buf": abs(at["zt_i"]) / abs(at["za_i"]), "z_i": at["zt_i"], "z_q": at["zt_q"]}


# compress: the cubic

def gains(folder, name):
    data = X.load(folder / f"{name}.dat")
    t = X.scale(data)
    pin = abs(phasor(t, X.column(data, "v(rf)"), F_RF, 5e-9, 25e-9, 5e-9))
    out = {"pin": pin}
    for c, p, n in (("i", "v(ifip)", "v(ifin)"), ("q", "v(ifqp)", "v(ifqn)")):
        v = X.column(data, p) - X.column(data, n)
        out[c] = abs(phasor(t, v, F_IF, 5e-9, 25e-9, 5e-9)) / pin
    return out


def fit_cubic(runs):
    """k = 3 A3 / (4 A1) in G(A) = G0 (1 + k A^2): one value from each level and channel against
    the reference run, and the least-squares value over all of them (in dB)."""
    ref, levels = runs[0], runs[1:]
    points = []
    for run in levels:
        for c in "iq":
            rho = run[c] / ref[c]
            k = (rho - 1) / (run["pin"] ** 2 - rho * ref["pin"] ** 2)
            points.append((ref["pin"], run["pin"], 20 * math.log10(rho), k))

    def cost(k):
        return sum((db - 20 * math.log10((1 + k * a ** 2) / (1 + k * r ** 2))) ** 2 for r, a, db, _ in points)

    ks = [p[3] for p in points]
    span = max(ks) - min(ks) + 1e-6 * max(1.0, max(abs(k) for k in ks))
    lo, hi = min(ks) - span, max(ks) + span
    floor = -0.999 / max(a for _, a, _, _ in points) ** 2     # 1 + k A^2 stays positive
    lo = max(lo, floor)
    if hi <= lo:
        raise BenchError("compress: the gain falls too far for a cubic at the upper level")
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a, b = hi - golden * (hi - lo), lo + golden * (hi - lo)
        if cost(a) < cost(b):
            hi = b
        else:
            lo = a
    k = (lo + hi) / 2
    residual = max(abs(db - 20 * math.log10((1 + k * a ** 2) / (1 + k * r ** 2))) for r, a, db, _ in points)
    spread = 100 * (max(ks) - min(ks)) / abs(k) if k else math.inf
    return k, ks, residual, spread


# model

PARAMS = ("T_IN", "A1", "A3", "ETA", "GQ", "PHQ_DEG", "F_HP", "F_P", "ZT", "G_BUF")


def write_params(path, values, corner):
    lines = [f"// dewmix model parameters, {corner}: written by model/bench.py from transistor runs"]
    for name in PARAMS:
        lines.append(f"localparam real P_{name} = {values[name]:.9e};")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                    help="run folder holding sign-off's header.spice and cells.spice")
    args = ap.parse_args(argv)
    if not args.folder:
        sys.exit("model bench: no run folder (SIGNOFF_DIR unset and no --folder)")
    folder = Path(args.folder).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", folder.name)
    start = time.time()
    try:
        deck.prepare(folder, listed_cells(folder / "cells.spice"))

        deck.run("benches/model/core.sp", folder, "core")
        core = core_figures(folder)

        deck.run("benches/model/chain.sp", folder, "chain")
        chain = chain_figures(folder)

        runs = []
        for level in LEVELS:
            name = f"compress_{-level:.0f}"
            deck.run("benches/model/compress.sp", folder, name, {"prf_dbm": f"{level:g}"},
                     {"compress.dat": f"{name}.dat"})
            runs.append(gains(folder, name))
        k, ks, residual, spread = fit_cubic(runs)

        hierarchy = ".include header.spice\n.include cells.spice\n.include hier.spice"
        deck.run("benches/conv.sp", folder, "conv", replace={CONV_INCLUDE: hierarchy})
        conv = X.conversion(X.load(folder / "conv.dat"), F_LO, F_RF, F_BW, 25e-9, 45e-9, 0.0, -30.0, 5e-9)

        out_i = core["i_if_i"] * chain["z_i"]
        out_q = core["i_if_q"] * chain["z_q"]
        values = {
            "T_IN": core["t_in"], "A1": core["a1_i"], "A3": 4 / 3 * k * core["a1_i"], "ETA": core["eta_i"],
            "GQ": abs(out_q) / abs(out_i),
            "PHQ_DEG": X.wrap(math.degrees(np.angle(out_q) - np.angle(out_i)) - 90.0),
            "F_HP": chain["f_hp"], "F_P": chain["f_p"], "ZT": chain["zt"], "G_BUF": chain["g_buf"],
        }
        write_params(folder / "dewmix_model_params.svh", values, corner)
        model = sim.run(folder / "dewmix_model_params.svh", folder / "model")
    except (deck.RunError, X.MeasureError, BenchError, sim.SimError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1

    block_db = 20 * math.log10(values["A1"] * values["ETA"] * 2 / math.pi * abs(chain["z_i"]))
    figures = {
        "iip3_dbm": model["iip3_dbm"],
        "cg_err_db": max(abs(model["cg_i_db"] - conv["cg_i_db"]), abs(model["cg_q_db"] - conv["cg_q_db"])),
        "cg_model_i_db": model["cg_i_db"], "cg_model_q_db": model["cg_q_db"],
        "cg_conv_i_db": conv["cg_i_db"], "cg_conv_q_db": conv["cg_q_db"], "cg_blocks_db": block_db,
        "t_in": values["T_IN"], "a1_ms": 1e3 * values["A1"], "eta": values["ETA"],
        "eta_q": core["eta_q"], "a1_q_ms": 1e3 * core["a1_q"],
        "zt_ohm": values["ZT"], "g_buf": values["G_BUF"], "f_hp_mhz": values["F_HP"] / 1e6,
        "f_p_ghz": values["F_P"] / 1e9, "gq_db": 20 * math.log10(values["GQ"]), "phq_deg": values["PHQ_DEG"],
        "cubic_k": k, "cubic_k_16": min(ks[0:2]), "cubic_k_10": min(ks[2:4]),
        "cubic_spread_pct": spread, "cubic_resid_db": residual,
        "iip3_cubic_dbm": model["iip3_expect_dbm"], "sim_agree_db": model["sim_agree_db"],
        "wall_s": time.time() - start,
        "cpu_min": (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                    + resource.getrusage(resource.RUSAGE_SELF).ru_utime) / 60,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
