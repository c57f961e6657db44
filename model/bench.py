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
PIN = {"i": "v(rf)", "q": "v(rf)"}   # both transconductors on the RF pin


class BenchError(Exception):
    pass


def phasor(t, x, f, t0, t1, stagger=0.0):
    amplitude, degrees = X.settled_tone(t, x, f, t0, t1, stagger)
    return amplitude * np.exp(1j * math.radians(degrees))


# core: pin transfer, transconductance and quad efficiency

def quad_figures(data, pins, window):
    """Each channel's transconductance per volt at its own pin (the column pins[c]), its quad's
    efficiency and IF current, from the quads' RF and IF currents (rf_c, if_c) over window
    (t0, t1[, stagger])."""
    t = X.scale(data)
    out = {}
    for c in "iq":
        v_pin = phasor(t, X.column(data, pins[c]), F_RF, *window)
        pin = X.pin_tone(abs(v_pin), P_CORE, f"the RF tone at {pins[c]}")
        i_rf = abs(phasor(t, X.column(data, f"rf_{c}"), F_RF, *window))
        i_if = phasor(t, X.column(data, f"if_{c}"), F_IF, *window)
        if not i_rf > 0:
            raise BenchError(f"core: no RF current in the {c.upper()} quad")
        out[f"pin_{c}"] = pin
        out[f"v_pin_{c}"] = v_pin
        out[f"a1_{c}"] = i_rf / pin
        out[f"eta_{c}"] = abs(i_if) / (2 / math.pi * i_rf)
        out[f"i_if_{c}"] = i_if
    return out


def core_figures(folder):
    out = quad_figures(X.load(folder / "core.dat"), PIN, (5e-9, 15e-9))
    out["t_in"] = out["pin_i"] / X.offered_amplitude(P_CORE)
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

def gains(folder, name, pins=PIN):
    """Each channel's gain from the RF tone at its own pin (the column pins[c]) to its buffer
    outputs, and that tone's amplitude (pin_c)."""
    data = X.load(folder / f"{name}.dat")
    t = X.scale(data)
    out = {}
    for c, p, n in (("i", "v(ifip)", "v(ifin)"), ("q", "v(ifqp)", "v(ifqn)")):
        pin = abs(phasor(t, X.column(data, pins[c]), F_RF, 5e-9, 25e-9, 5e-9))
        v = X.column(data, p) - X.column(data, n)
        out[f"pin_{c}"] = pin
        out[c] = abs(phasor(t, v, F_IF, 5e-9, 25e-9, 5e-9)) / pin
    return out


def fit_cubic(runs):
    """k = 3 A3 / (4 A1) in G(A) = G0 (1 + k A^2), A the tone at the channel's pin: one value from
    each level and channel against the reference run, and the least-squares value over all of
    them (in dB)."""
    ref, levels = runs[0], runs[1:]
    points = []
    for run in levels:
        for c in "iq":
            a, r = run[f"pin_{c}"], ref[f"pin_{c}"]
            rho = run[c] / ref[c]
            k = (rho - 1) / (a ** 2 - rho * r ** 2)
            points.append((r, a, 20 * math.log10(rho), k))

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

PARAMS = ("T_IN", "A1", "A3", "ETA", "GQ", "PHQ_DEG", "F_HP", "F_P", "ZT", "G_BUF",
          "G_TI", "PH_TI_DEG", "G_TQ", "PH_TQ_DEG")
NO_COUPLER = {"COUPLER": 0, "G_TI": 1.0, "PH_TI_DEG": 0.0, "G_TQ": 1.0, "PH_TQ_DEG": 90.0}


def write_params(path, values, corner, bench="model/bench.py"):
    lines = [f"// dewmix model parameters, {corner}: written by {bench} from transistor runs",
             f"localparam int P_COUPLER = {int(values['COUPLER'])};"]
    for name in PARAMS:
        lines.append(f"localparam real P_{name} = {values[name]:.9e};")
    path.write_text("\n".join(lines) + "\n")


def cpu_minutes():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime) / 60


def run_folder(argv, description):
    """The run folder (--folder, else $SIGNOFF_DIR) and the corner's name."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                    help="run folder holding sign-off's header.spice and cells.spice")
    args = ap.parse_args(argv)
    if not args.folder:
        sys.exit(f"{description}: no run folder (SIGNOFF_DIR unset and no --folder)")
    folder = Path(args.folder).resolve()
    return folder, os.environ.get("SIGNOFF_CORNER", folder.name)


def conv_figures(folder, conv_deck, top):
    """The conv bench's deck run here on the same netlists, read as its post step reads it."""
    hierarchy = ".include header.spice\n.include cells.spice\n.include hier.spice"
    deck.run(conv_deck, folder, "conv", replace={f".include cells/{top}.sp": hierarchy})
    return X.conversion(X.load(folder / "conv.dat"), F_LO, F_RF, F_BW, 25e-9, 45e-9, 0.0, -30.0, 5e-9)


def report(figures, who):
    """Print the figures, or fail on any that is not a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{who}: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def compress_runs(folder, compress_deck, pins=PIN, levels=LEVELS):
    runs = []
    for level in levels:
        name = f"compress_{-level:.0f}"
        deck.run(compress_deck, folder, name, {"prf_dbm": f"{level:g}"}, {"compress.dat": f"{name}.dat"})
        runs.append(gains(folder, name, pins))
    return runs


def shared_figures(model, conv, fit, levels=LEVELS):
    """The figures of both model benches: the rows' (iip3_dbm, cg_err_db), the gains compared,
    and the cubic's fit with the worse channel's coefficient at each level."""
    k, ks, residual, spread = fit
    at_levels = {f"cubic_k_{-level:.0f}": min(ks[2 * n:2 * n + 2]) for n, level in enumerate(levels[1:])}
    return {
        "iip3_dbm": model["iip3_dbm"],
        "cg_err_db": max(abs(model["cg_i_db"] - conv["cg_i_db"]), abs(model["cg_q_db"] - conv["cg_q_db"])),
        "cg_model_i_db": model["cg_i_db"], "cg_model_q_db": model["cg_q_db"],
        "cg_conv_i_db": conv["cg_i_db"], "cg_conv_q_db": conv["cg_q_db"],
        "cubic_k": k, **at_levels, "cubic_spread_pct": spread, "cubic_resid_db": residual,
        "iip3_cubic_dbm": model["iip3_expect_dbm"], "sim_agree_db": model["sim_agree_db"],
    }


def main(argv=None):
    folder, corner = run_folder(argv, "model bench")
    start = time.time()
    try:
        deck.prepare(folder, "dewmix")

        deck.run("benches/model/core.sp", folder, "core")
        core = core_figures(folder)

        deck.run("benches/model/chain.sp", folder, "chain")
        chain = chain_figures(folder)

        fit = fit_cubic(compress_runs(folder, "benches/model/compress.sp"))

        conv = conv_figures(folder, "benches/conv.sp", "dewmix")

        out_i = core["i_if_i"] * chain["z_i"]
        out_q = core["i_if_q"] * chain["z_q"]
        values = {
            "T_IN": core["t_in"], "A1": core["a1_i"], "A3": 4 / 3 * fit[0] * core["a1_i"], "ETA": core["eta_i"],
            "GQ": abs(out_q) / abs(out_i),
            "PHQ_DEG": X.wrap(math.degrees(np.angle(out_q) - np.angle(out_i)) - 90.0),
            "F_HP": chain["f_hp"], "F_P": chain["f_p"], "ZT": chain["zt"], "G_BUF": chain["g_buf"],
            **NO_COUPLER,
        }
        write_params(folder / "dewmix_model_params.svh", values, corner)
        model = sim.run(folder / "dewmix_model_params.svh", folder / "model")
    except (deck.RunError, X.MeasureError, BenchError, sim.SimError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1

    figures = shared_figures(model, conv, fit)
    figures |= {
        "cg_blocks_db": 20 * math.log10(values["A1"] * values["ETA"] * 2 / math.pi * abs(chain["z_i"])),
        "t_in": values["T_IN"], "a1_ms": 1e3 * values["A1"], "eta": values["ETA"],
        "eta_q": core["eta_q"], "a1_q_ms": 1e3 * core["a1_q"],
        "zt_ohm": values["ZT"], "g_buf": values["G_BUF"], "f_hp_mhz": values["F_HP"] / 1e6,
        "f_p_ghz": values["F_P"] / 1e9, "gq_db": 20 * math.log10(values["GQ"]), "phq_deg": values["PHQ_DEG"],
        "wall_s": time.time() - start, "cpu_min": cpu_minutes(),
    }
    return report(figures, "model bench")


if __name__ == "__main__":
    sys.exit(main())
