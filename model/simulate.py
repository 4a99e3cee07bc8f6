"""Builds and runs the testbench around the logic and the block models in Icarus or Verilator."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

TOP = "sopquint_tb"


class SimError(Exception):
    pass


def sources():
    """Package first, then the block models, the logic and the testbench."""
    package = ROOT / "model" / "sopquint_model_pkg.sv"
    models = sorted(p for p in (ROOT / "model").glob("*.sv") if p != package)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    bench = [ROOT / "tb" / "sopquint_tb.sv"]
    files = [package] + models + rtl + bench
    for path in files:
        if not path.is_file():
            raise SimError(f"missing source {path}")
    if not rtl:
        raise SimError("no logic sources in rtl/")
    return [str(p) for p in files]


def run_tool(command, workdir, log_name, timeout):
    """Runs a tool, keeps its output in a log, and raises on a non-zero exit or a time-out."""
    log = Path(workdir) / log_name
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{command[0]} ran over {timeout} s (log {log})") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise SimError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def build_icarus(workdir):
    binary = Path(workdir) / "tb.vvp"
    run_tool(["iverilog", "-g2012", "-s", TOP, "-o", str(binary)] + sources(), workdir,
             "iverilog.log", 300)
    return ["vvp", "-n", str(binary)]


def build_verilator(workdir):
    # Unoptimised runtime and model code: the compile dominates the bench, not the run.
    objdir = Path(workdir) / "verilator"
    run_tool(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
              "-Wno-style", "-Wno-ZERODLY", "--top-module", TOP, "-Mdir", str(objdir), "-o", "tb",
              "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] + sources(), workdir,
             "verilator.log", 900)
    return [str(objdir / "tb")]


def write_params(source, destination, fref=None):
    """Checks a parameter file and writes the normalised form that the models load."""
    values = params.read(source)
    if fref is not None:
        if not fref > 0:
            raise params.ParamError(f"reference frequency {fref} is not positive")
        values["fref_hz"] = float(fref)
    Path(destination).write_text(params.normalised(values))
    return values


FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def summary(output):
    """Figures that the testbench printed, and the case it ran. A run with no summary raises."""
    figures = {}
    case = None
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("case "):
            case = line.split(None, 1)[1].strip()
    for name in ("failures", "unknowns"):
        if name not in figures:
            raise SimError(f"the testbench printed no '{name} = N' line")
    if case is None:
        raise SimError("the testbench printed no case line")
    return case, figures


def simulate(command, workdir, case, param_file, log_name, extra=(), timeout=300):
    output = run_tool(command + [f"+case={case}", f"+params={param_file}"] + list(extra),
                      workdir, log_name, timeout)
    ran, figures = summary(output)
    if ran != case:
        raise SimError(f"asked for case {case}, the testbench ran '{ran}'")
    errors = [line for line in output.splitlines() if line.startswith("error:")]
    return figures, errors


def workdir_from(argument, default):
    path = Path(argument or os.environ.get("SIGNOFF_DIR") or default)
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()
