#!/usr/bin/env python3
"""dewmix_qrf model bench: the model with the coupler as its input stage, its parameters from
transistor and coupler runs of the quadrature-RF mode at one corner, and the whole qrf circuit's
conversion gain beside the model's.

Runs as sign-off's command bench `model_qrf` in $SIGNOFF_DIR, on sign-off's netlists (the drawn
qrf core as extracted; the coupler from its own cell, or from sign-off's netlist once listed). The
runs:

    qrf_ac        AC, the qrf IP, quads held switched    T_IN and the coupler's branches at
                                                         30.1 GHz; F_HP, F_P, ZT, G_BUF
    compress_qrf  the whole qrf channel at -30 and       A3 per volt at TI and TQ; from -30 dBm
                  -10 dBm                                A1, ETA, and Q against I (GQ, PHQ_DEG)
    conv          the conv_qrf bench itself              the transistors' gain, for comparison

Nothing of conv goes into the model. The model then runs in Verilator and in Icarus Verilog.
"""
import cmath
import math
import sys
import time

import numpy as np

import bench as B
from bench import X, deck, sim

F_RF2 = 30.11e9                          # the model's second tone
PINS = {"i": "v(xdut.ti)", "q": "v(xdut.tq)"}
WINDOW = (5e-9, 25e-9, 5e-9)             # compress_qrf's, as gains() reads it

# The cubic from -10 dBm alone. The transconductors, quads and IF chains are the dewmix mode's,
# whose row cubic_fit reads -16 dBm beside it; one run less keeps both model benches within
# their CPU budget.
LEVELS = (-30.0, -10.0)


def value_at(freq, h, f):
    if not freq[0] <= f <= freq[-1]:
        raise B.BenchError(f"coupler: {f / 1e9:.2f} GHz lies outside the AC run "
                           f"({freq[0] / 1e9:.2f} to {freq[-1] / 1e9:.2f} GHz)")
    return complex(np.interp(f, freq, h.real), np.interp(f, freq, h.imag))


def coupler_figures(folder):
    """The pin (t_in) and each branch (ti, tq) per volt of incident wave at 30.1 GHz, and how far
    each branch turns from there to 30.11 GHz."""
    data = X.load(folder / "coupler.dat")
    freq = X.scale(data)
    out = {}
    for name in ("t_in", "ti", "tq"):
        h = X.column(data, name if name == "t_in" else f"h_{name}")
        if not np.iscomplexobj(h):
            raise B.BenchError(f"coupler: {name} has no imaginary part; not an AC run")
        h_1, h_2 = value_at(freq, h, B.F_RF), value_at(freq, h, F_RF2)
        if not abs(h_1) > 0:
            raise B.BenchError(f"coupler: nothing reaches {name}")
        out[name] = h_1
        out[f"{name}_turn_deg"] = X.wrap(math.degrees(cmath.phase(h_2) - cmath.phase(h_1)))
    return out


def q_against_i(core, chain):
    """The Q channel's conversion per volt at its own pin over the I channel's (GQ, PHQ_DEG): its
    quad current times its chain's transimpedance, over its pin's tone. The coupler's own
    difference between the pins stays out, since the model's stage brings it."""
    per_volt = {c: core[f"i_if_{c}"] * chain[f"z_{c}"] / core[f"v_pin_{c}"] for c in "iq"}
    ratio = per_volt["q"] / per_volt["i"]
    return abs(ratio), math.degrees(cmath.phase(ratio))


def branch_turn(model):
    """How far the model turns either branch from the first tone to the second, the larger."""
    return max(abs(X.wrap(model[f"rf_{c}_deg_f2"] - model[f"rf_{c}_deg_f1"])) for c in "iq")


def main(argv=None):
    folder, corner = B.run_folder(argv, "model_qrf bench")
    start = time.time()
    try:
        supplied = deck.prepare(folder, "dewmix_qrf")

        deck.run("benches/model/qrf_ac.sp", folder, "qrf_ac")
        coupler = coupler_figures(folder)
        chain = B.chain_figures(folder)

        runs = B.compress_runs(folder, "benches/model/compress_qrf.sp", PINS, LEVELS)
        fit = B.fit_cubic(runs)
        data = X.load(folder / "compress_30.dat")
        core = B.quad_figures(data, PINS, WINDOW)
        t_in_tran = X.pin_tone(abs(B.phasor(X.scale(data), X.column(data, "v(rf)"), B.F_RF, *WINDOW)),
                               B.P_CORE) / X.offered_amplitude(B.P_CORE)

        conv = B.conv_figures(folder, "benches/conv_qrf.sp", "dewmix_qrf")

        gq, phq = q_against_i(core, chain)
        values = {
            "T_IN": abs(coupler["t_in"]), "A1": core["a1_i"], "A3": 4 / 3 * fit[0] * core["a1_i"],
            "ETA": core["eta_i"], "GQ": gq, "PHQ_DEG": phq,
            "F_HP": chain["f_hp"], "F_P": chain["f_p"], "ZT": chain["zt"], "G_BUF": chain["g_buf"],
            "COUPLER": 1,
            "G_TI": abs(coupler["ti"]), "PH_TI_DEG": math.degrees(cmath.phase(coupler["ti"])),
            "G_TQ": abs(coupler["tq"]), "PH_TQ_DEG": math.degrees(cmath.phase(coupler["tq"])),
        }
        B.write_params(folder / "dewmix_model_params.svh", values, corner, "model/bench_qrf.py")
        model = sim.run(folder / "dewmix_model_params.svh", folder / "model")
    except (deck.RunError, X.MeasureError, B.BenchError, sim.SimError) as err:
        print(f"model_qrf bench: {err}", file=sys.stderr)
        return 1

    incident = X.offered_amplitude(B.P_CORE)
    figures = B.shared_figures(model, conv, fit, LEVELS)
    figures |= {
        "iq_model_deg": model["q_minus_i_deg"], "iq_conv_deg": conv["q_minus_i_deg"],
        "cg_blocks_db": 20 * math.log10(values["G_TI"] / values["T_IN"] * values["A1"] * values["ETA"]
                                        * 2 / math.pi * abs(chain["z_i"])),
        "t_in": values["T_IN"], "t_in_tran": t_in_tran,
        "g_ti_db": 20 * math.log10(values["G_TI"]), "g_tq_db": 20 * math.log10(values["G_TQ"]),
        "ph_ti_deg": values["PH_TI_DEG"], "ph_tq_deg": values["PH_TQ_DEG"],
        "tq_less_ti_deg": X.wrap(values["PH_TQ_DEG"] - values["PH_TI_DEG"]),
        # the coupler's branches in the -30 dBm transient against the AC run's
        "ti_tran_less_ac_db": 20 * math.log10(core["pin_i"] / incident / values["G_TI"]),
        "tq_tran_less_ac_db": 20 * math.log10(core["pin_q"] / incident / values["G_TQ"]),
        "ti_turn_deg": coupler["ti_turn_deg"], "tq_turn_deg": coupler["tq_turn_deg"],
        "model_turn_deg": branch_turn(model),
        "a1_ms": 1e3 * values["A1"], "eta": values["ETA"],
        "eta_q": core["eta_q"], "a1_q_ms": 1e3 * core["a1_q"],
        "zt_ohm": values["ZT"], "g_buf": values["G_BUF"], "f_hp_mhz": values["F_HP"] / 1e6,
        "f_p_ghz": values["F_P"] / 1e9, "gq_db": 20 * math.log10(values["GQ"]), "phq_deg": values["PHQ_DEG"],
        "hybrid_from_signoff": float("dewmix_hybrid" in supplied),
        "wall_s": time.time() - start, "cpu_min": B.cpu_minutes(),
    }
    return B.report(figures, "model_qrf bench")


if __name__ == "__main__":
    sys.exit(main())
