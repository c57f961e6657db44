"""Decks of the model benches: the levels above the listed cells, and ngspice runs in one folder."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")
QUOTED_INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")


class RunError(Exception):
    """A simulation that failed or left no data."""


def supplied_cells(netlist):
    """Names of the subcircuits that sign-off's netlist defines, in its own text or in the files it
    includes (a cell given as a project netlist comes as an .include)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RunError(f"{netlist}: no such netlist")
    names, todo, seen = set(), [netlist], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        names |= {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
        for name in QUOTED_INCLUDE.findall(text):
            other = Path(name) if Path(name).is_absolute() else path.parent / name
            if not other.is_file():
                raise RunError(f"{path}: included file {name} not found")
            todo.append(other)
    return names


def hierarchy(top, listed):
    """cells/TOP.sp with its includes read in, less the subcircuits of the listed cells, which
    sign-off's netlist supplies. This is what sign-off does with a deck, so a cell that becomes
    listed (drawn, or given as a project netlist) leaves this text in the same way."""
    listed = {name.lower() for name in listed}
    seen = set()

    def inline(path):
        if path in seen:
            return ""
        seen.add(path)
        return INCLUDE.sub(lambda m: inline(m.group(1)), (ROOT / path).read_text())

    kept, depth = [], 0
    for line in inline(f"cells/{top}.sp").splitlines():
        opens = SUBCKT.match(line)
        if depth:
            depth += bool(opens) - bool(ENDS.match(line))
        elif opens and opens.group(1).lower() in listed:
            depth = 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def prepare(folder, top):
    """hier.spice in the run folder: TOP and the levels between it and the listed cells. Returns
    the names of the cells that sign-off's netlist supplies."""
    folder = Path(folder)
    for need in ("header.spice", "cells.spice"):
        if not (folder / need).is_file():
            raise RunError(f"{folder / need}: sign-off's {need} is missing")
    listed = supplied_cells(folder / "cells.spice")
    (folder / "hier.spice").write_text(hierarchy(top, listed))
    return listed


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
