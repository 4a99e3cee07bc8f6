#!/usr/bin/env python3
"""The control logic's self-checking bench: every case in Icarus and Verilator, and the reset test."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"

# case, parameter set
CASES = [
    ("x5_lock", "typical"),
    ("fallback_lock", "typical"),
    ("cal_fault", "typical"),
    ("fault_fallback_x5", "typical"),
    ("loss_relock", "typical"),
    ("band_off", "low_gain"),
    ("stopped_reference", "typical"),
    ("edge_windows", "edge_aligned"),
    ("end_code", "ff_end_code"),
]
RESET_CASE = ("reset", "typical")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="build and run folder (default $SIGNOFF_DIR or build/rtl)")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    args = parser.parse_args()
    workdir = simulate.workdir_from(args.workdir, ROOT / "build" / "rtl")

    cases = [c for c in CASES if not args.only or c[0] in args.only]
    if args.only and len(cases) != len(args.only):
        known = ", ".join(name for name, _ in CASES)
        print(f"error: unknown case in {args.only}; known: {known}", file=sys.stderr)
        return 2

    param_files = {}
    for _, name in cases + [RESET_CASE]:
        if name not in param_files:
            target = workdir / f"params_{name}.dat"
            simulate.write_params(CASES_DIR / f"model_params_{name}.txt", target)
            param_files[name] = target.name

    started = time.monotonic()
    failures = 0
    unknowns = 0
    completed = {}
    runs = [("icarus", case) for case in cases] + [("icarus", RESET_CASE)]
    runs += [("verilator", case) for case in cases]
    total = len(runs) + 2
    done = 0

    def progress(what):
        nonlocal done
        done += 1
        spent = time.monotonic() - started
        left = spent / done * (total - done)
        print(f"rtl: {done} of {total} steps done ({what}), {spent:.0f} s spent, about {left:.0f} s left",
              file=sys.stderr, flush=True)

    commands = {}
    for tool in ("icarus", "verilator"):
        for simulator, (case, param) in runs:
            if simulator != tool:
                continue
            if tool not in commands:
                build = simulate.build_icarus if tool == "icarus" else simulate.build_verilator
                commands[tool] = build(workdir)
                progress(f"{tool} build")
            figures, errors = simulate.simulate(commands[tool], workdir, case, param_files[param],
                                                f"{tool}_{case}.log")
            failures += int(figures["failures"])
            if case == RESET_CASE[0]:
                unknowns += int(figures["unknowns"])
            else:
                completed.setdefault(case, set()).add(tool)
            verdict = "pass" if figures["failures"] == 0 and figures["unknowns"] == 0 else "FAIL"
            lock = f", lock after {figures['lock_us']:.2f} us" if "lock_us" in figures else ""
            print(f"case {case} in {tool}: {verdict}{lock}")
            # The word error would read to signoff as a failed run, not as a counted failure.
            for line in errors[:10]:
                print(f"  failed check: {line.split(':', 1)[1].strip()}")
            progress(f"{tool} {case}")

    both = sum(1 for tools in completed.values() if tools == {"icarus", "verilator"})
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    print(f"cases = {both}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimError, simulate.params.ParamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
