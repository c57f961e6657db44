#!/usr/bin/env python3
"""The LO band and drive in either mode: the mismatch set at the band's corners, and nominal sweeps."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

POINTS = [(26e9, -3), (26e9, 3), (40e9, -3), (40e9, 3), (30e9, 0)]
SAMPLES = 20
FIGURES = ("phase_err_deg", "iq_gain_db", "cg_min_db", "lo_rf_iso_db")

# bench, points of the mismatch set, and the budget at 30 GHz, 0 dBm (3 deg elsewhere)
MODES = {"dewmix": ("conv", POINTS, 2.0),
         "qrf": ("conv_qrf", POINTS + [(34e9, 0)], 3.0)}

# nominal sweeps: the LO frequency at 0 dBm, and the drive at 30 GHz and at the band's top
SWEEP_FREQ = tuple(ghz * 1e9 for ghz in range(26, 41, 2))
SWEEP_DRIVE = (-3.0, -1.5, 0.0, 1.5, 3.0)
SWEEP_DRIVE_AT = (30e9, 40e9)
RUN_NAME = re.compile(r"^tt_flo_([0-9.e+-]+)(?:_plo_dbm_([0-9.e+-]+))?_temp_27\.0$")


class BandError(Exception):
    pass


def point_name(flo, plo_dbm):
    return f"lo{flo / 1e9:g}g_{'m' if plo_dbm < 0 else 'p'}{abs(plo_dbm):g}dbm"


def post_figures(log):
    """The band's figures from one run's post log; a missing, garbled or NaN figure fails."""
    if not log.is_file():
        raise BandError(f"{log.parent}: no post.log (the run failed before its post step)")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BandError(f"{log}: no {', '.join(missing)}")
    try:
        found = {name: float(values[name]) for name in FIGURES}
    except ValueError as error:
        raise BandError(f"{log}: a figure that is no number ({error})") from None
    if any(value != value for value in found.values()):
        raise BandError(f"{log}: a figure is NaN")
    return found


def read_runs(folder, bench="conv"):
    """Figures of every run under the point's bench folder: {sample (0 for the nominal run): {name: value}}."""
    runs = {}
    for place in sorted(Path(folder, "spec", bench).glob("*")):
        found = re.search(r"_sample_(\d+)$", place.name)
        runs[int(found[1]) if found else 0] = post_figures(place / "post.log")
    samples = sorted(sample for sample in runs if sample)
    if samples != list(range(1, SAMPLES + 1)):
        raise BandError(f"{folder}: samples {samples}, not 1 to {SAMPLES}")
    return runs


def read_sweep(folder, bench, expected):
    """Nominal runs of a sweep: {(flo, plo_dbm): figures}, every expected point present."""
    runs = {}
    for place in sorted(Path(folder, "spec", bench).glob("*")):
        found = RUN_NAME.match(place.name)
        if not found:
            raise BandError(f"{place}: not a nominal run of the sweep")
        point = (float(found[1]), float(found[2]) if found[2] else 0.0)
        runs[point] = post_figures(place / "post.log")
    missing = sorted(set(expected) - set(runs))
    if missing:
        raise BandError(f"{folder}: no run at {', '.join(f'{f / 1e9:g} GHz {p:+g} dBm' for f, p in missing)}")
    return {point: runs[point] for point in expected}


def summary(runs):
    samples = {sample: figures for sample, figures in runs.items() if sample}
    worst = max(samples, key=lambda sample: abs(samples[sample]["phase_err_deg"]))
    gain = max(samples, key=lambda sample: abs(samples[sample]["iq_gain_db"]))
    return {"phase_err_deg": abs(samples[worst]["phase_err_deg"]), "sample": worst,
            "iq_gain_db": abs(samples[gain]["iq_gain_db"]), "gain_sample": gain,
            "cg_min_db": min(figures["cg_min_db"] for figures in samples.values()),
            "lo_rf_iso_db": min(figures["lo_rf_iso_db"] for figures in samples.values()),
            "nominal_deg": abs(runs[0]["phase_err_deg"]) if 0 in runs else float("nan")}


def signoff_sim(bench, folder, samples, ats, jobs):
    """One signoff sim call at tt; temp=27 keeps the function row's other temperatures out."""
    command = ["signoff", "sim", "signoff/dewmix.toml", bench, "--corner", "tt", "--samples", str(samples)]
    for at in ats + ["temp=27"]:
        command += ["--at", at]
    command += ["--out", str(folder), "-j", str(jobs)]
    print("$", " ".join(command), flush=True)
    begun = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "band.log").write_text(done.stdout + done.stderr)
    (folder / "wall_s.txt").write_text(f"{time.time() - begun:.0f} {jobs}\n")
    # signoff sim exits 1 when a row is missed, which is what these runs record; a run that
    # failed leaves no figures, and the readers refuse it
    if done.returncode not in (0, 1):
        print(done.stdout + done.stderr, file=sys.stderr)
        raise BandError(f"signoff sim exited {done.returncode} at {folder}")


def sweep_points():
    frequency = [(flo, 0.0) for flo in SWEEP_FREQ]
    drive = [(flo, plo) for flo in SWEEP_DRIVE_AT for plo in SWEEP_DRIVE]
    return frequency, drive


def run_sweeps(bench, out, jobs):
    frequency, drive = sweep_points()
    signoff_sim(bench, out / "sweep_freq", 0, ["flo=" + ",".join(f"{f:g}" for f, _ in frequency), "plo_dbm=0"], jobs)
    signoff_sim(bench, out / "sweep_drive", 0, ["flo=" + ",".join(f"{f:g}" for f in SWEEP_DRIVE_AT),
                                                "plo_dbm=" + ",".join(f"{p:g}" for p in SWEEP_DRIVE)], jobs)


def read_sweeps(bench, out):
    frequency, drive = sweep_points()
    return read_sweep(out / "sweep_freq", bench, frequency), read_sweep(out / "sweep_drive", bench, drive)


def print_sweeps(mode, frequency, drive):
    print(f"\nnominal, {mode}, tt, 27 C:")
    print("| LO | drive | phase error | I/Q gain difference | gain | LO-RF isolation |")
    print("|---|---|---|---|---|---|")
    for (flo, plo), figures in list(frequency.items()) + list(drive.items()):
        print(f"| {flo / 1e9:g} GHz | {plo:+g} dBm | {abs(figures['phase_err_deg']):.2f} deg "
              f"| {figures['iq_gain_db']:+.2f} dB | {figures['cg_min_db']:.2f} dB | {figures['lo_rf_iso_db']:.1f} dB |")


def plot(out, path):
    """Both modes' nominal sweeps on one page: against LO frequency at 0 dBm, and against drive."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(3, 2, figsize=(8.0, 7.6), sharex="col")
    colours = {"dewmix": "black", "qrf": "tab:red"}
    rows = (("phase_err_deg", "I/Q phase error (deg)"), ("cg_min_db", "gain, weaker channel (dB)"),
            ("lo_rf_iso_db", "LO-to-RF isolation (dB)"))
    for mode, (bench, _, _) in MODES.items():
        frequency, drive = read_sweeps(bench, out / mode)
        for row, (name, label) in enumerate(rows):
            ax = axes[row][0]
            ax.plot([f / 1e9 for f, _ in frequency], [abs(v[name]) for v in frequency.values()],
                    color=colours[mode], marker=".", label=f"{mode}, 0 dBm")
            ax.set_ylabel(label)
            ax.grid(True, alpha=0.3)
            ax = axes[row][1]
            for flo, style in zip(SWEEP_DRIVE_AT, ("-", "--")):
                series = [(p, abs(v[name])) for (f, p), v in drive.items() if f == flo]
                ax.plot(*zip(*series), color=colours[mode], linestyle=style, marker=".",
                        label=f"{mode}, {flo / 1e9:g} GHz")
            ax.grid(True, alpha=0.3)
    axes[2][0].set_xlabel("LO frequency (GHz)")
    axes[2][1].set_xlabel("LO drive, available a side (dBm)")
    axes[0][0].legend(fontsize=7)
    axes[0][1].legend(fontsize=7, ncol=2)
    fig.suptitle("LO band, nominal, tt, 27 C, extracted cores (make band-sweep)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(MODES), default="dewmix")
    parser.add_argument("--out", default="build/band", help="one folder a mode, one a point under it")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--report", action="store_true", help="print the tables of runs already made, run nothing")
    parser.add_argument("--point", action="append", default=[], metavar="GHZ:DBM",
                        help="run (or report) only this point, for example 40:3; may be repeated")
    parser.add_argument("--sweep", action="store_true", help="the nominal sweeps instead of the mismatch set")
    parser.add_argument("--plot", metavar="PNG", help="plot both modes' runs already made, run nothing")
    parser.add_argument("--budget", type=float, default=3.0, help="worst of the set at every point, deg")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if args.plot:
        plot(out, Path(args.plot))
        return 0
    bench, all_points, budget_30 = MODES[args.mode]
    out = out / args.mode
    if args.sweep:
        if not args.report:
            run_sweeps(bench, out, args.jobs)
        print_sweeps(args.mode, *read_sweeps(bench, out))
        return 0

    points = all_points
    if args.point:
        try:
            points = [(float(ghz) * 1e9, float(dbm)) for ghz, dbm in (one.split(":") for one in args.point)]
        except ValueError:
            raise BandError(f"--point takes GHZ:DBM, not {args.point}") from None
        if unknown := [point for point in points if point not in all_points]:
            raise BandError(f"no such point in the band's set: {unknown}")
    rows, started = [], time.time()
    for flo, plo_dbm in points:
        folder = out / point_name(flo, plo_dbm)
        if not args.report:
            signoff_sim(bench, folder, SAMPLES, [f"flo={flo:g}", f"plo_dbm={plo_dbm:g}"], args.jobs)
        wall = float("nan")
        if (folder / "wall_s.txt").is_file():
            wall = float((folder / "wall_s.txt").read_text().split()[0])
        rows.append((flo, plo_dbm, summary(read_runs(folder, bench)), wall))

    print()
    print(f"{args.mode}: | LO | drive | worst phase error of {SAMPLES} | sample | nominal | worst I/Q gain difference "
          "| sample | least gain | least LO-RF isolation | wall |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = []
    for flo, plo_dbm, figures, wall in rows:
        budget = budget_30 if (flo, plo_dbm) == (30e9, 0) else args.budget
        if figures["phase_err_deg"] > budget:
            failed.append(f"{flo / 1e9:g} GHz {plo_dbm:+g} dBm: {figures['phase_err_deg']:.2f} deg over {budget:g}")
        print(f"| {flo / 1e9:g} GHz | {plo_dbm:+g} dBm | {figures['phase_err_deg']:.2f} deg | {figures['sample']} "
              f"| {figures['nominal_deg']:.3f} deg | {figures['iq_gain_db']:.2f} dB | {figures['gain_sample']} "
              f"| {figures['cg_min_db']:.2f} dB | {figures['lo_rf_iso_db']:.1f} dB | {wall / 60:.1f} min |")
    if not args.report:
        print(f"\nwall time {(time.time() - started) / 60:.1f} min with -j {args.jobs}")
    for line in failed:
        print(f"over budget: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BandError as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(2)
