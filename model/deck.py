"""Decks of the model bench: the levels above the listed cells, and ngspice runs in one folder."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")


class RunError(Exception):
    """A simulation that failed or left no data."""


def hierarchy(top, listed):
    """The subcircuits of cells/TOP.sp and its includes, without those of the listed cells, which
    sign-off's netlist supplies (the drawn core as extracted)."""
    seen = set()

    def inline(path):
        name = Path(path).stem
        if name in listed or name in seen:
            return ""
        seen.add(name)
        text = (ROOT / path).read_text()
        return INCLUDE.sub(lambda m: inline(m.group(1)), text)

    return inline(f"cells/{top}.sp")


def prepare(folder, listed):
    """hier.spice in the run folder: dewmix and dewmix_ifch over the listed cells."""
    folder = Path(folder)
    for need in ("header.spice", "cells.spice"):
        if not (folder / need).is_file():
            raise RunError(f"{folder / need}: sign-off's {need} is missing")
    (folder / "hier.spice").write_text(hierarchy("dewmix", set(listed)))


def run(deck, folder, name, params=None, replace=None):
    """Copy DECK into FOLDER as NAME.sp (with .param overrides and text replacements), run ngspice
    in batch there, and fail on a non-zero exit or an error line in its log."""
    folder = Path(folder)
    text = (ROOT / deck).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise RunError(f"{deck}: no {old!r} to replace")
        text = text.replace(old, new)
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param\s+{key}=\S+", f".param {key}={value}", text)
        if count != 1:
            raise RunError(f"{deck}: no single .param {key} to set")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    errors = [l for l in log.read_text().splitlines()
              if re.match(r"\s*(error|fatal)", l, re.I) or "timestep too small" in l]
    if code or errors:
        raise RunError(f"{name}: ngspice exit {code}" + (f": {errors[0].strip()}" if errors else ""))
    return log
