#!/usr/bin/env python3
"""Run one block bench (benches/blocks/*.sp) at one corner of the specification.

Block benches are design aids run by make targets; sign-off runs its own benches itself.
This script only prepares what ngspice needs to run a plain deck outside sign-off:

  * the kit's corner libraries for the corner named in signoff/dewmix.limits.toml,
    the corner's temperature and the parameter vdd (optionally overridden with --at);
  * a start-up file with the kit's compiled device models, one thread, and the
    project root on ngspice's source path, so that `.include cells/NAME.sp` works;
  * a run folder of its own, build/blocks/BENCH/CORNER/, where the deck writes its data.

It prints the deck's `name = number` lines and exits non-zero when ngspice fails,
when the deck prints no figure, or when a printed figure is not a finite number.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dewmix.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def corner(name):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        sys.exit(f"blockrun: no corner {name!r} in {LIMITS.name} (have {', '.join(corners)})")
    return dict(corners[name])


def header(c):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("blockrun: PDK_ROOT is not set")
    models = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/models")
    if not models.is_dir():
        sys.exit(f"blockrun: no ihp-sg13g2 models under PDK_ROOT ({models})")
    dio = c["process"] if c["process"] in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{c['process']}"), ("MOShv", f"mos_{c['process']}"),
                ("RES", f"res_{c.get('res', 'typ')}"), ("CAP", f"cap_{c.get('cap', 'typ')}"),
                ("HBT", f"hbt_{c.get('hbt', 'typ')}"), ("DIO", f"dio_{dio}")]
    lines = [f".lib {models}/corner{f}.lib {s}" for f, s in sections]
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return lines


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("blockrun: the kit's compiled device models (osdi) are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--at", default="", help="overrides, e.g. vdd=3.135,temp=-40")
    ap.add_argument("--tag", default="", help="suffix of the run folder")
    ap.add_argument("--timeout", type=int, default=1800)
    args = ap.parse_args()

    deck = Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blockrun: no deck {args.deck}")
    c = corner(args.corner)
    for item in filter(None, args.at.split(",")):
        key, _, value = item.partition("=")
        if key not in ("vdd", "temp"):
            sys.exit(f"blockrun: --at takes vdd and temp, not {key!r}")
        c[key] = float(value)
    folder = ROOT / "build" / "blocks" / deck.stem / (args.corner + args.tag)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = deck.read_text().split("\n")
    run = folder / "run.sp"
    run.write_text("\n".join([text[0], *header(c), *text[1:]]))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    try:
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                             text=True, timeout=args.timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"blockrun: {deck.name} at {args.corner} ran past {args.timeout} s")
    (folder / "run.log").write_text(out.stdout + out.stderr)
    bad = [l for l in (out.stdout + out.stderr).split("\n")
           if re.search(r"(?i)\berror\b|timestep too small|singular matrix|no such vector|^extract:", l)]
    figures = []
    for line in out.stdout.split("\n"):
        m = FIGURE.match(line)
        if m:
            figures.append((m[1], m[2]))
    for name, value in figures:
        print(f"{name} = {value}")
    if out.returncode or bad:
        sys.exit(f"blockrun: ngspice failed on {deck.name} at {args.corner} ({folder / 'run.log'}):\n  "
                 + "\n  ".join(bad[:5]))
    if not figures:
        sys.exit(f"blockrun: {deck.name} printed no figure")
    for name, value in figures:
        try:
            if not math.isfinite(float(value)):
                raise ValueError
        except ValueError:
            sys.exit(f"blockrun: {name} = {value} is not a finite number")


if __name__ == "__main__":
    main()
