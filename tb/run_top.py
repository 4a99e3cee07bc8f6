#!/usr/bin/env python3
"""The model top's testbench (tb/sopquint_top_tb.sv) in Icarus and in Verilator."""

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

TOP = "sopquint_top_tb"
PARAMS = ROOT / "tests" / "cases" / "model_params_typical.txt"
FAILURES = re.compile(r"^failures = (\d+)\s*$", re.M)


def sources():
    package = ROOT / "model" / "sopquint_model_pkg.sv"
    models = sorted(p for p in (ROOT / "model").glob("*.sv") if p != package)
    files = [package] + models + sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / f"{TOP}.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing or not (ROOT / "model" / "sopquint.sv").is_file():
        raise simulate.SimError(f"missing sources: {', '.join(missing) or 'model/sopquint.sv'}")
    return [str(path) for path in files]


def builds(workdir):
    files = sources()
    icarus = workdir / "top.vvp"
    verilator = workdir / "verilator_top"
    return {
        "icarus": (["iverilog", "-g2012", "-s", TOP, "-o", str(icarus)] + files, ["vvp", "-n", str(icarus)]),
        "verilator": (["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                       "-Wno-style", "-Wno-ZERODLY", "--top-module", TOP, "-Mdir", str(verilator),
                       "-o", "tb", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] + files,
                      [str(verilator / "tb")]),
    }


def failures_of(output):
    """The failure count the testbench printed; a run without one raises."""
    found = FAILURES.findall(output)
    if len(found) != 1:
        raise simulate.SimError(f"the testbench printed {len(found)} 'failures = N' lines")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "rtl_top"))
    parser.add_argument("--only", choices=["icarus", "verilator"])
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    simulate.write_params(PARAMS, workdir / "params_typical.dat")

    total = 0
    started = time.monotonic()
    plan = [name for name in ("icarus", "verilator") if not args.only or name == args.only]
    for step, name in enumerate(plan, 1):
        build, command = builds(workdir)[name]
        print(f"top model: building in {name} ({step} of {len(plan)}, Verilator takes about a minute)",
              file=sys.stderr, flush=True)
        simulate.run_tool(build, workdir, f"{name}_top_build.log", 900)
        output = simulate.run_tool(command + ["+params=params_typical.dat"], workdir, f"{name}_top.log", 300)
        count = failures_of(output)
        for line in output.splitlines():
            if line.startswith(("error:", "x5", "fallback")):
                print(f"  {name}: {line}")
        print(f"top model in {name}: {count} failures, {time.monotonic() - started:.0f} s so far")
        total += count
    print(f"failures = {total}")
    return 0 if total == 0 else 1


def run():
    try:
        return main()
    except (simulate.SimError, simulate.params.ParamError, OSError) as error:
        print(f"top model failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
