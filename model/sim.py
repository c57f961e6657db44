#!/usr/bin/env python3
"""Build and run the dewmix_model testbench in Verilator and in Icarus Verilog, and compare them."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

MODEL_DIR = Path(__file__).resolve().parent
SOURCES = (MODEL_DIR / "dewmix_model.sv", MODEL_DIR / "tb_dewmix_model.sv")
TOP = "tb_dewmix_model"
PARAMS_NAME = "dewmix_model_params.svh"
PASS_LINE = "tb_dewmix_model: PASS"
FIGURES = (
    "cg_i_db", "cg_q_db", "cg_expect_db", "cg_q_expect_db", "iq_gain_db",
    "q_minus_i_deg", "phase_err_deg",
    "im3_lo_i_dbc", "im3_hi_i_dbc", "im3_lo_q_dbc", "im3_hi_q_dbc",
    "iip3_dbm", "iip3_expect_dbm",
    "rf_i_gain_db", "rf_q_gain_db", "rf_i_deg_f1", "rf_i_deg_f2", "rf_q_deg_f1", "rf_q_deg_f2",
)
AGREE_LIMIT = 0.01
TIMEOUT_S = 600

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# The C++ compile is most of the cost, so the generated code gets -O1 and the runtime library
# none. Fused multiply-add stays off so that Verilator rounds as Icarus does.
VERILATOR_FLAGS = (
    "--binary", "--timing", "-j", "1", "--threads", "1",
    "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
    "-CFLAGS", "-ffp-contract=off",
)


class SimError(RuntimeError):
    """A build, a run or the comparison of the two simulators failed."""

    def __init__(self, message, runs=None):
        super().__init__(message)
        self.runs = runs or {}


@dataclass
class Run:
    simulator: str
    returncode: int = None
    output: str = ""
    build_cpu_s: float = 0.0
    run_cpu_s: float = 0.0
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


@dataclass
class Result:
    figures: dict
    runs: dict
    agree: float


def _environment():
    # A make jobserver inherited from a parent make would let Verilator's build run in parallel.
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _call(command, cwd, log):
    start = _children_cpu()
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd, env=_environment(),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=TIMEOUT_S)
        returncode, output = done.returncode, done.stdout
    except FileNotFoundError as error:
        returncode, output = None, f"cannot start {command[0]}: {error}\n"
    except subprocess.TimeoutExpired as error:
        returncode = None
        output = (error.stdout or "") if isinstance(error.stdout, str) else ""
        output += f"\ntimed out after {TIMEOUT_S} s\n"
    Path(log).write_text(output)
    return returncode, output, _children_cpu() - start


def _tail(text, lines=15):
    return "\n".join("    " + line for line in text.strip().splitlines()[-lines:])


def _missing_tools(tools):
    return [tool for tool in tools if shutil.which(tool) is None]


def _build_and_run(run, work, build, execute):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    returncode, output, run.build_cpu_s = _call(build, work, work / "build.log")
    if returncode != 0:
        run.returncode = returncode
        run.problems.append(f"build failed (status {returncode}):\n{_tail(output)}")
        return run

    run.returncode, run.output, run.run_cpu_s = _call(execute, work, work / "run.log")
    parse(run)
    return run


def verilator(out_dir, plusargs=()):
    run = Run("verilator")
    missing = _missing_tools(["verilator"])
    if missing:
        run.problems.append("verilator is not on PATH")
        return run
    work = out_dir / "verilator"
    build = ["verilator", *VERILATOR_FLAGS, f"-I{out_dir}", "--top-module", TOP,
             "--Mdir", work, "-o", "tb", *SOURCES]
    return _build_and_run(run, work, build, [work / "tb", *plusargs])


def icarus(out_dir, plusargs=()):
    run = Run("icarus")
    missing = _missing_tools(["iverilog", "vvp"])
    if missing:
        run.problems.append(" and ".join(missing) + " not on PATH")
        return run
    work = out_dir / "icarus"
    build = ["iverilog", "-g2012", f"-I{out_dir}", "-s", TOP, "-o", work / "tb.vvp", *SOURCES]
    return _build_and_run(run, work, build, ["vvp", "-n", work / "tb.vvp", *plusargs])


def parse(run):
    """Read the figures of one run into run.figures; whatever is wrong goes to run.problems."""
    for line in run.output.splitlines():
        if line.startswith("FAIL:"):
            run.problems.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            run.problems.append(f"figure {name} is not a finite number: {text!r}")
        elif name in run.figures:
            run.problems.append(f"figure {name} printed twice")
        else:
            run.figures[name] = value

    failed = bool(run.problems)
    missing = [name for name in FIGURES if name not in run.figures]
    if missing:
        run.problems.append("figure" + ("s " if len(missing) > 1 else " ")
                            + ", ".join(missing) + " missing")
    if run.returncode != 0:
        run.problems.append(f"run exited with status {run.returncode}")
    if PASS_LINE not in run.output.splitlines():
        run.problems.append(f"no '{PASS_LINE}' line")
    if run.problems and not failed and run.output:
        run.problems.append(f"output ends:\n{_tail(run.output)}")
    return run


def simulate(params_path, out_dir, plusargs=()):
    """Run both simulators on one parameter file (plusargs, such as +settle_ns=150, go to the
    testbench); returns a Result or raises SimError."""
    params_path, out_dir = Path(params_path), Path(out_dir).resolve()
    if not params_path.is_file():
        raise SimError(f"parameter file {params_path} not found")
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / PARAMS_NAME
    if not (target.exists() and target.samefile(params_path)):
        shutil.copyfile(params_path, target)

    runs = {"verilator": verilator(out_dir, plusargs), "icarus": icarus(out_dir, plusargs)}
    failed = [run for run in runs.values() if run.problems]
    if failed:
        report = "\n".join(f"{run.simulator}:\n  " + "\n  ".join(run.problems) for run in failed)
        raise SimError(f"dewmix_model bench failed ({params_path}):\n{report}", runs)

    first, second = runs["verilator"].figures, runs["icarus"].figures
    agree, apart = compare(first, second)
    if apart:
        raise SimError(f"Verilator and Icarus differ by more than {AGREE_LIMIT}:\n  "
                       + "\n  ".join(apart), runs)
    return Result({name: first[name] for name in FIGURES}, runs, agree)


def _difference(name, first, second):
    # a phase near 180 deg may print as -180 in the other simulator
    if "_deg" in name:
        return abs(math.remainder(first - second, 360.0))
    return abs(first - second)


def compare(first, second):
    """Largest difference of the figures of two runs, and the figures further apart than allowed."""
    differences = {name: _difference(name, first[name], second[name]) for name in FIGURES}
    apart = [f"{name}: verilator {first[name]:.4f}, icarus {second[name]:.4f}"
             for name, difference in differences.items() if not difference <= AGREE_LIMIT]
    return max(differences.values()), apart


def run(params_path, out_dir):
    """Figures of the bench (Verilator's values) and sim_agree_db; raises SimError on any failure."""
    result = simulate(params_path, out_dir)
    return {**result.figures, "sim_agree_db": result.agree}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file (.svh)")
    parser.add_argument("--out", required=True, help="output folder")
    args = parser.parse_args(argv)

    try:
        result = simulate(args.params, args.out)
    except SimError as error:
        for run_ in error.runs.values():
            print(f"{run_.simulator}: build {run_.build_cpu_s:.1f} s, run {run_.run_cpu_s:.1f} s CPU",
                  file=sys.stderr)
        print(f"sim.py: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures.items():
        print(f"{name} = {value:.4f}")
    print(f"sim_agree_db = {result.agree:.4f}")
    for run_ in result.runs.values():
        print(f"{run_.simulator}: build {run_.build_cpu_s:.1f} s, run {run_.run_cpu_s:.1f} s CPU",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
