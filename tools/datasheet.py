#!/usr/bin/env python3
"""The datasheet's plots of dewmix and the figures of its tables."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import extract as X  # noqa: E402
import deck  # noqa: E402
import sim  # noqa: E402
import bench  # noqa: E402

CONFIG = "signoff/dewmix.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
DOC = ROOT / "doc"
MADE_BY = "made by tools/datasheet.py"

# conv bench
F_LO = bench.F_LO
CONV_TONES = ((bench.F_RF, bench.F_IF), (bench.F_BW, bench.F_BW - F_LO))
P_CONV = -30.0
T0, T1, STAGGER = 25e-9, 45e-9, 5e-9

# transistor sweeps
COMPRESS_LEVELS = tuple(range(-30, -2, 2))
TWOTONE_LEVELS = (-30, -26, -22, -18, -14, -10, -6)
TWOTONE_RF = (30.2e9, 30.3e9)
TWOTONE_FUNDAMENTAL, TWOTONE_PRODUCT = 200e6, 100e6
COMPRESS_WINDOW = (5e-9, 25e-9, 5e-9)
# the twotone deck runs to 65 ns so that its weak products are read after a longer settle
TWOTONE_WINDOW = (45e-9, 65e-9, 5e-9)

# model sweeps
MODEL_TWO_LEVELS = tuple(range(-40, -4, 2))
MODEL_NEEDS = {"one_dbm_x10": ("p_one_dbm", "cg_i_db", "out_one_dbv"),
               "two_dbm_x10": ("p_two_dbm", "fund_two_dbv", "im3_two_dbv")}

FIGURE_LINE = re.compile(r"(?m)^\s*([a-z]\w*)\s*=\s*(\S+)\s*$")
PARAM_LINE = re.compile(r"(?m)^\s*localparam\s+real\s+P_(\w+)\s*=\s*([^;\s]+)\s*;")

COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


class DatasheetError(Exception):
    """A run that failed, or a figure that cannot be made."""


# ---------------------------------------------------------------- reading

def figures(path):
    """The `name = value` lines of a log, as floats."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = {}
    for name, text in FIGURE_LINE.findall(path.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise DatasheetError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def model_params(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no model parameters")
    return {name: float(value) for name, value in PARAM_LINE.findall(path.read_text())}


def at(freq, z, f):
    """Complex z at f, linear in frequency as the model bench takes it."""
    return np.interp(f, freq, z.real) + 1j * np.interp(f, freq, z.imag)


def close(ours, theirs, tolerance, what):
    if not abs(ours - theirs) <= tolerance:
        raise DatasheetError(f"{what}: {ours:.6g} here against {theirs:.6g} in the bench's log")


# ---------------------------------------------------------------- sign-off's runs

def signoff_sim(out, jobs):
    command = ["signoff", "sim", CONFIG, "model", "s11", "--corner", ",".join(CORNERS),
               "--out", str(out), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise DatasheetError(f"signoff sim exited {done.returncode}:\n{tail}")


def corner_figures(out, corner):
    """Block-run gain curve, IF corners, conv gains and S11 of one corner."""
    folder = out / "spec" / "model" / corner
    log = figures(folder / "command.log")
    cg_blocks, cg_conv, f_hp_mhz, f_p_ghz = need(
        log, ("cg_blocks_db", "cg_conv_i_db", "f_hp_mhz", "f_p_ghz"), f"model bench, {corner}")
    params = model_params(folder / "dewmix_model_params.svh")
    a1, eta = need(params, ("A1", "ETA"), f"model parameters, {corner}")

    # block runs
    chain = X.load(folder / "chain.dat")
    freq = X.scale(chain)
    zt = X.column(chain, "zt_i")
    scale = a1 * eta * 2 / math.pi
    result = {"freq": freq, "gain_db": 20 * np.log10(scale * np.abs(zt))}
    result["cg_block_100m_db"] = X.db20(scale * abs(at(freq, zt, 100e6)))
    result["cg_block_1g5_db"] = X.db20(scale * abs(at(freq, zt, 1.5e9)))
    mag = np.abs(zt)
    peak = int(np.argmax(mag))
    try:
        f_low = bench.corner_below(freq, mag, mag[peak] / math.sqrt(2), peak)
        f_high = bench.corner_above(freq, mag, mag[peak] / math.sqrt(2), peak)
    except bench.BenchError as err:
        raise DatasheetError(f"{corner}: {err}") from None
    result["if_low_mhz"] = f_low / 1e6
    result["if_high_ghz"] = f_high / 1e9
    close(result["cg_block_100m_db"], cg_blocks, 0.005, f"block gain at 100 MHz, {corner}")
    close(result["if_low_mhz"] / f_hp_mhz, 1.0, 1e-3, f"IF low corner, {corner}")
    close(result["if_high_ghz"] / f_p_ghz, 1.0, 1e-3, f"IF high corner, {corner}")

    # whole circuit
    conv = X.load(folder / "conv.dat")
    t = X.scale(conv)
    v_rf = X.column(conv, "v(rf)")
    v_if = X.column(conv, "v(ifip)") - X.column(conv, "v(ifin)")
    conv_gains = []
    for f_rf, f_if in CONV_TONES:
        pin = X.pin_tone(X.settled_tone(t, v_rf, f_rf, T0, T1, STAGGER)[0], P_CONV)
        conv_gains.append(X.db20(X.settled_tone(t, v_if, f_if, T0, T1, STAGGER)[0] / pin))
    result["conv_freq"] = [f_if for _, f_if in CONV_TONES]
    result["conv_db"] = conv_gains
    result["cg_conv_100m_db"], result["cg_conv_1g5_db"] = conv_gains
    close(result["cg_conv_100m_db"], cg_conv, 0.005, f"conv gain at 100 MHz, {corner}")

    # input match
    s11_folder = out / "spec" / "s11" / corner
    s11_max, s11_ghz = need(figures(s11_folder / "post.log"), ("s11_max_db", "s11_worst_ghz"),
                            f"s11 bench, {corner}")
    s11 = X.load(s11_folder / "s11.dat")
    f_s11 = X.scale(s11)
    z = X.column(s11, "v(rf)") / X.column(s11, "i(vrfsense)")
    result["s11_freq"] = f_s11
    result["s11_db"] = 20 * np.log10(np.abs((z - 50) / (z + 50)))
    result["s11_max_db"], worst = X.s11_db(f_s11, z, 50.0, 26e9, 40e9)
    result["s11_worst_ghz"] = worst / 1e9
    close(result["s11_max_db"], s11_max, 0.005, f"S11, {corner}")
    close(result["s11_worst_ghz"], s11_ghz, 0.01, f"S11 worst frequency, {corner}")
    return result


# ---------------------------------------------------------------- transistor sweeps

def transistor_run(kind, level, sweep, source):
    folder = sweep / f"{kind}_{-level}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "hier.spice"):
        shutil.copyfile(source / name, folder / name)
    param = {"compress": "prf_dbm", "twotone": "ptone_dbm"}[kind]
    try:
        deck.run(f"benches/model/{kind}.sp", folder, kind, {param: f"{level:g}"})
    except deck.RunError as err:
        raise DatasheetError(f"{kind} at {level} dBm: {err} (log in {folder})") from None
    return folder


def compress_point(level, sweep, source):
    folder = transistor_run("compress", level, sweep, source)
    gains = bench.gains(folder, "compress")
    X.pin_tone(gains["pin_i"], level, f"the RF tone at {level} dBm")
    return {"level": level, "gain_db": X.db20(gains["i"])}


def twotone_point(level, sweep, source):
    folder = transistor_run("twotone", level, sweep, source)
    data = X.load(folder / "twotone.dat")
    t = X.scale(data)
    v_rf = X.column(data, "v(rf)")
    for f_rf in TWOTONE_RF:
        X.pin_tone(X.settled_tone(t, v_rf, f_rf, *TWOTONE_WINDOW)[0], level,
                   f"the {f_rf / 1e9:g} GHz tone at {level} dBm")
    v_if = X.column(data, "v(ifip)") - X.column(data, "v(ifin)")
    fundamental = X.db20(X.settled_tone(t, v_if, TWOTONE_FUNDAMENTAL, *TWOTONE_WINDOW)[0])
    product = X.db20(X.settled_tone(t, v_if, TWOTONE_PRODUCT, *TWOTONE_WINDOW)[0])
    return {"level": level, "fund_dbv": fundamental, "im3_dbv": product,
            "iip3_dbm": level + (fundamental - product) / 2}


# ---------------------------------------------------------------- model sweeps

def model_point(testbench, plusarg, level, folder):
    """One run of the model testbench; every failure of it stops the generator."""
    where = f"model testbench, +{plusarg} at {level} dBm"
    run = sim.Run("verilator")
    try:
        done = subprocess.run([str(testbench), f"+{plusarg}={round(10 * level)}"], cwd=folder,
                              capture_output=True, text=True, errors="replace", timeout=sim.TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise DatasheetError(f"{where}: {err}") from None
    run.returncode, run.output = done.returncode, done.stdout + done.stderr
    sim.parse(run)
    if run.problems:
        raise DatasheetError(f"{where}:\n  " + "\n  ".join(run.problems))
    names = MODEL_NEEDS[plusarg]
    values = need(run.figures, names, where)
    # A testbench built before the plusargs existed runs its own level and still passes.
    if abs(values[0] - level) > 0.05:
        raise DatasheetError(f"{where}: the testbench ran at {values[0]:g} dBm")
    return {"level": level, **dict(zip(names[1:], values[1:]))}


# ---------------------------------------------------------------- sweeps in one pool

def sweeps(out, jobs):
    source = out / "spec" / "model" / "tt"
    testbench = source / "model" / "verilator" / "tb"
    init = out / "spice" / ".spiceinit"
    for path in (init, testbench, *(source / n for n in ("header.spice", "cells.spice", "hier.spice"))):
        if not path.is_file():
            raise DatasheetError(f"{path}: left by signoff sim, but missing")
    os.environ["SPICE_USERINIT_DIR"] = str(init.parent)
    sweep = out / "sweep"
    model_folder = sweep / "model"
    model_folder.mkdir(parents=True, exist_ok=True)

    # Longest runs first, so that the pool ends together.
    tasks = [("twotone", level, twotone_point, (level, sweep, source)) for level in TWOTONE_LEVELS]
    tasks += [("compress", level, compress_point, (level, sweep, source)) for level in COMPRESS_LEVELS]
    tasks += [("model_one", level, model_point, (testbench, "one_dbm_x10", level, model_folder))
              for level in COMPRESS_LEVELS]
    tasks += [("model_two", level, model_point, (testbench, "two_dbm_x10", level, model_folder))
              for level in MODEL_TWO_LEVELS]

    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = {pool.submit(function, *args): (kind, level) for kind, level, function, args in tasks}
    done, _ = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in done if future.exception() is not None]
    if failed:
        pool.shutdown(wait=False, cancel_futures=True)
        error = failed[0].exception()
        if isinstance(error, (DatasheetError, X.MeasureError)):
            raise DatasheetError(str(error)) from None
        raise error
    pool.shutdown()

    results = {kind: [] for kind, *_ in tasks}
    for future, (kind, _) in futures.items():
        results[kind].append(future.result())
    for points in results.values():
        points.sort(key=lambda point: point["level"])
    return results


# ---------------------------------------------------------------- figures at tt

def compression_point(levels, gains_db, fall=1.0):
    """Input level where the gain has fallen FALL dB below its value at the first level, by linear
    interpolation, or None when the sweep does not reach it."""
    target = gains_db[0] - fall
    for j in range(1, len(levels)):
        if gains_db[j] <= target:
            return float(np.interp(target, [gains_db[j], gains_db[j - 1]], [levels[j], levels[j - 1]]))
    return None


def intercept(level, fundamental, product):
    """Input where the 1:1 line through the fundamental meets the 3:1 line through the product."""
    return level + (fundamental - product) / 2


# ---------------------------------------------------------------- plots

def new_figure():
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.grid(True, which="major", color="0.85", linewidth=0.6)
    return fig, ax


def save(fig, ax, path, title, caption, legend=None, loc="best"):
    ax.set_title(title, fontsize=11)
    handles, labels = legend or ax.get_legend_handles_labels()
    ax.legend(handles, labels, fontsize=8, loc=loc, framealpha=0.9)
    fig.text(0.01, 0.015, f"{caption}; {MADE_BY}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def plot_gain_if(corners, path):
    fig, ax = new_figure()
    for corner, result in corners.items():
        ax.semilogx(result["freq"], result["gain_db"], color=COLOURS[corner], linewidth=1.3, label=corner)
        ax.plot(result["conv_freq"], result["conv_db"], "o", color=COLOURS[corner], markerfacecolor="none")
    handles, labels = ax.get_legend_handles_labels()
    handles.append(Line2D([], [], linestyle="none", marker="o", color="0.3", markerfacecolor="none"))
    labels.append("conv, whole circuit")
    ax.set_xlim(1e6, 1e10)
    top = max(max(result["gain_db"]) for result in corners.values())
    ax.set_ylim(top - 30, top + 3)
    ticks = [1e6, 1e7, 1e8, 1e9, 1e10]
    ax.set_xticks(ticks, ["1 MHz", "10 MHz", "100 MHz", "1 GHz", "10 GHz"])
    ax.set_xlabel("IF frequency")
    ax.set_ylabel("Conversion gain, I channel (dB)")
    save(fig, ax, path, "Conversion gain against IF",
         "lines: block runs of the model bench (A1, ETA, zt_i); extracted core, signoff sim",
         (handles, labels), "lower center")


def plot_s11(corners, path):
    fig, ax = new_figure()
    for corner, result in corners.items():
        ax.plot(result["s11_freq"] / 1e9, result["s11_db"], color=COLOURS[corner], linewidth=1.3, label=corner)
    ax.axhline(-10, color="0.4", linestyle="--", linewidth=1, label="-10 dB")
    ax.set_xlim(26, 40)
    ax.set_xlabel("RF frequency (GHz)")
    ax.set_ylabel("S11 (dB, 50 ohm)")
    save(fig, ax, path, "RF input match", "extracted core, signoff sim, s11 bench, quads held switched")


def plot_compression(compress, model_one, p1db, path):
    fig, ax = new_figure()
    levels = [point["level"] for point in compress]
    gains = [point["gain_db"] for point in compress]
    ax.plot(levels, gains, "o-", color="black", markersize=4, linewidth=1.2, label="transistors")
    ax.plot([point["level"] for point in model_one], [point["cg_i_db"] for point in model_one], "s--",
            color="tab:blue", markersize=3.5, linewidth=1.2, label="model")
    ax.axhline(gains[0] - 1, color="0.5", linestyle=":", linewidth=1, label=f"1 dB below the {levels[0]} dBm gain")
    for k, level in enumerate(bench.LEVELS):
        ax.axvline(level, color="tab:green", linestyle="-.", linewidth=0.8,
                   label=f"model bench levels ({', '.join(f'{x:g}' for x in bench.LEVELS)} dBm)" if k == 0 else None)
    if p1db is not None:
        ax.plot([p1db], [gains[0] - 1], "x", color="tab:red", markersize=8, label=f"P1dB {p1db:.1f} dBm")
    ax.set_xlabel("Available RF power, 30.1 GHz (dBm)")
    ax.set_ylabel("Conversion gain, I channel (dB)")
    save(fig, ax, path, "Gain compression at tt",
         "transistors: extracted core, compress.sp, tt; model: Verilator testbench, tt parameters")


def plot_im3(twotone, model_two, model_iip3, path):
    fig, ax = new_figure()
    levels = [point["level"] for point in twotone]
    ax.plot(levels, [point["fund_dbv"] for point in twotone], "o", color="black", markersize=5,
            label="transistors, 200 MHz")
    ax.plot(levels, [point["im3_dbv"] for point in twotone], "o", color="black", markerfacecolor="none",
            markersize=5, label="transistors, IM3 100 MHz")
    model_levels = [point["level"] for point in model_two]
    ax.plot(model_levels, [point["fund_two_dbv"] for point in model_two], "-", color="tab:blue",
            linewidth=1.3, label="model, 100 MHz")
    ax.plot(model_levels, [point["im3_two_dbv"] for point in model_two], "-", color="tab:orange",
            linewidth=1.3, label="model, IM3 90 MHz")

    # model's extrapolation from its lowest level
    first = model_two[0]
    span = np.array([first["level"], model_iip3])
    ax.plot(span, first["fund_two_dbv"] + (span - first["level"]), "--", color="0.45", linewidth=0.9,
            label=f"model 1:1 and 3:1, IIP3 {model_iip3:.1f} dBm")
    ax.plot(span, first["im3_two_dbv"] + 3 * (span - first["level"]), "--", color="0.45", linewidth=0.9)
    ax.plot([model_iip3], [first["fund_two_dbv"] + model_iip3 - first["level"]], "D", color="0.45",
            markersize=4)
    ax.set_xlim(model_levels[0] - 2, model_iip3 + 2)
    ax.set_xlabel("Available RF power per tone (dBm)")
    ax.set_ylabel("IF output, differential (dBV)")
    save(fig, ax, path, "Two-tone intermodulation at tt",
         "transistors: extracted core, twotone.sp, tt; model: Verilator testbench, tt parameters")


# ---------------------------------------------------------------- main

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    out = args.out.resolve()
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")

    try:
        signoff_sim(out, args.jobs)
        corners = {corner: corner_figures(out, corner) for corner in CORNERS}
        runs = sweeps(out, args.jobs)
    except (DatasheetError, X.MeasureError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1

    compress = runs["compress"]
    p1db = compression_point([p["level"] for p in compress], [p["gain_db"] for p in compress])
    first = runs["model_two"][0]
    model_iip3 = intercept(first["level"], first["fund_two_dbv"], first["im3_two_dbv"])

    DOC.mkdir(exist_ok=True)
    plot_gain_if(corners, DOC / "datasheet_gain_if.png")
    plot_s11(corners, DOC / "datasheet_s11.png")
    plot_compression(compress, runs["model_one"], p1db, DOC / "datasheet_compression.png")
    plot_im3(runs["twotone"], runs["model_two"], model_iip3, DOC / "datasheet_im3.png")

    lines = []
    for corner, result in corners.items():
        for name in ("cg_block_100m_db", "cg_block_1g5_db", "if_low_mhz", "if_high_ghz",
                     "cg_conv_100m_db", "cg_conv_1g5_db", "s11_max_db", "s11_worst_ghz"):
            lines.append(f"{name}_{corner} = {result[name]:.4g}")
    if p1db is None:
        fall = compress[0]["gain_db"] - compress[-1]["gain_db"]
        lines.append(f"note: input P1dB beyond {compress[-1]['level']} dBm at tt "
                     f"(the gain there is {fall:.2f} dB below its {compress[0]['level']} dBm value)")
    else:
        lines.append(f"p1db_in_dbm_tt = {p1db:.4g}")
    for point in runs["twotone"]:
        lines.append(f"iip3_at_m{-point['level']}_dbm_tt = {point['iip3_dbm']:.4g}")
    lines.append(f"iip3_model_dbm_tt = {model_iip3:.4g}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (out / "summary.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
