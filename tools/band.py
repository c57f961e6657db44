#!/usr/bin/env python3
"""The I/Q phase over mismatch across the LO band and drive: conv over the 20-sample mismatch set at tt
at each corner of the LO's band and drive, and at the bench's own LO, each point in its own run folder."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

POINTS = [(26e9, -3), (26e9, 3), (40e9, -3), (40e9, 3), (30e9, 0)]
SAMPLES = 20
FIGURES = ("phase_err_deg", "iq_gain_db", "cg_min_db", "lo_rf_iso_db")


class BandError(Exception):
    pass


def point_name(flo, plo_dbm):
    return f"lo{flo / 1e9:g}g_{'m' if plo_dbm < 0 else 'p'}{abs(plo_dbm):g}dbm"


def read_runs(folder):
    """Figures of every run under the point's conv folder: {sample (0 for the nominal run): {name: value}}."""
    runs = {}
    for place in sorted(Path(folder, "spec", "conv").glob("*")):
        found = re.search(r"_sample_(\d+)$", place.name)
        sample = int(found[1]) if found else 0
        log = place / "post.log"
        if not log.is_file():
            raise BandError(f"{place}: no post.log (the run failed before its post step)")
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise BandError(f"{log}: no {', '.join(missing)}")
        try:
            runs[sample] = {name: float(values[name]) for name in FIGURES}
        except ValueError as error:
            raise BandError(f"{log}: a figure that is no number ({error})") from None
        if any(value != value for value in runs[sample].values()):
            raise BandError(f"{log}: a figure is NaN")
    samples = sorted(sample for sample in runs if sample)
    if samples != list(range(1, SAMPLES + 1)):
        raise BandError(f"{folder}: samples {samples}, not 1 to {SAMPLES}")
    return runs


def summary(runs):
    samples = {sample: figures for sample, figures in runs.items() if sample}
    worst = max(samples, key=lambda sample: abs(samples[sample]["phase_err_deg"]))
    gain = max(samples, key=lambda sample: abs(samples[sample]["iq_gain_db"]))
    return {"phase_err_deg": abs(samples[worst]["phase_err_deg"]), "sample": worst,
            "iq_gain_db": abs(samples[gain]["iq_gain_db"]), "gain_sample": gain,
            "cg_min_db": min(figures["cg_min_db"] for figures in samples.values()),
            "lo_rf_iso_db": min(figures["lo_rf_iso_db"] for figures in samples.values()),
            "nominal_deg": abs(runs[0]["phase_err_deg"]) if 0 in runs else float("nan")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/band", help="one folder a point is made under this")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--report", action="store_true", help="print the table of runs already made, run nothing")
    parser.add_argument("--point", action="append", default=[], metavar="GHZ:DBM",
                        help="run (or report) only this point, for example 40:3; may be repeated")
    parser.add_argument("--budget", type=float, default=3.0, help="worst of the set at every point, deg")
    parser.add_argument("--budget-30", type=float, default=2.0, help="worst of the set at 30 GHz and 0 dBm, deg")
    args = parser.parse_args(argv)

    points = POINTS
    if args.point:
        try:
            points = [(float(ghz) * 1e9, float(dbm)) for ghz, dbm in (one.split(":") for one in args.point)]
        except ValueError:
            raise BandError(f"--point takes GHZ:DBM, not {args.point}") from None
        if unknown := [point for point in points if point not in POINTS]:
            raise BandError(f"no such point in the band's set: {unknown}")
    rows, started = [], time.time()
    for flo, plo_dbm in points:
        folder = Path(args.out, point_name(flo, plo_dbm))
        wall = float("nan")
        if not args.report:
            begun = time.time()
            # temp=27 keeps the function row's other temperatures out: one nominal run and the set
            command = ["signoff", "sim", "signoff/dewmix.toml", "conv", "--corner", "tt", "--samples", str(SAMPLES),
                       "--at", f"flo={flo:g}", "--at", f"plo_dbm={plo_dbm:g}", "--at", "temp=27",
                       "--out", str(folder), "-j", str(args.jobs)]
            print("$", " ".join(command), flush=True)
            done = subprocess.run(command, capture_output=True, text=True)
            (folder / "band.log").write_text(done.stdout + done.stderr)
            wall = time.time() - begun
            (folder / "wall_s.txt").write_text(f"{wall:.0f} {args.jobs}\n")
            # signoff sim exits 1 when a row is missed, which is what this target records; a run that
            # failed leaves no figures, and read_runs refuses it
            if done.returncode not in (0, 1):
                print(done.stdout + done.stderr, file=sys.stderr)
                raise BandError(f"signoff sim exited {done.returncode} at {folder}")
        elif (folder / "wall_s.txt").is_file():
            wall = float((folder / "wall_s.txt").read_text().split()[0])
        rows.append((flo, plo_dbm, summary(read_runs(folder)), wall))

    print()
    print(f"| LO | drive | worst phase error of {SAMPLES} | sample | nominal | worst I/Q gain difference | sample "
          "| least gain | least LO-RF isolation | wall |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = []
    for flo, plo_dbm, figures, wall in rows:
        budget = args.budget_30 if (flo, plo_dbm) == (30e9, 0) else args.budget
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
