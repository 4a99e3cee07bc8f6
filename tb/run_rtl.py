#!/usr/bin/env python3
"""The control logic's self-checking bench: every case in Icarus and Verilator, and the reset test."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.append(str(ROOT / "benches"))
import icp_table  # noqa: E402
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
    ("half_step", "typical"),
    ("stopped_reference", "typical"),
    ("edge_windows", "edge_aligned"),
    ("end_code", "ff_end_code"),
    ("icp_table", "typical"),
]
RESET_CASE = ("reset", "typical")


def tally(results, reset_case=RESET_CASE[0]):
    """Figures of the bench from (simulator, case, figures) of every run.

    Failures add up over every run. Unknowns come from the reset test alone. A case counts once
    it has run in both simulators.
    """
    failures = 0
    unknowns = 0
    simulators = {}
    for simulator, case, figures in results:
        failures += int(figures["failures"])
        if case == reset_case:
            unknowns += int(figures["unknowns"])
        else:
            simulators.setdefault(case, set()).add(simulator)
    cases = sum(1 for seen in simulators.values() if seen == {"icarus", "verilator"})
    return failures, unknowns, cases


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

    # the table's codes, read from the generated file apart from the logic
    extra = {"icp_table": ["+icp_codes=" + "".join(str(code) for code in icp_table.reset_codes())]}

    param_files = {}
    for _, name in cases + [RESET_CASE]:
        if name not in param_files:
            target = workdir / f"params_{name}.dat"
            simulate.write_params(CASES_DIR / f"model_params_{name}.txt", target)
            param_files[name] = target.name

    started = time.monotonic()
    results = []
    runs = [("icarus", case) for case in cases] + [("icarus", RESET_CASE)]
    runs += [("verilator", case) for case in cases]

    # rough cost of each step in seconds, for the time left; half_step runs 120 band searches
    costs = {"icarus build": 1, "verilator build": 55, "icarus": 5, "verilator": 1}
    weights = {"half_step": 9}

    def cost(simulator, case):
        return costs[simulator] * weights.get(case, 1)

    total_cost = costs["icarus build"] + costs["verilator build"]
    total_cost += sum(cost(simulator, case) for simulator, (case, _) in runs)
    steps = len(runs) + 2
    done = 0
    done_cost = 0

    def progress(what, spent_cost):
        nonlocal done, done_cost
        done += 1
        done_cost += spent_cost
        spent = time.monotonic() - started
        left = spent / done_cost * (total_cost - done_cost)
        print(f"rtl: {done} of {steps} steps done ({what}), {spent:.0f} s spent, about {left:.0f} s left",
              file=sys.stderr, flush=True)

    commands = {}
    for tool in ("icarus", "verilator"):
        for simulator, (case, param) in runs:
            if simulator != tool:
                continue
            if tool not in commands:
                build = simulate.build_icarus if tool == "icarus" else simulate.build_verilator
                commands[tool] = build(workdir)
                progress(f"{tool} build", costs[f"{tool} build"])
            figures, errors = simulate.simulate(commands[tool], workdir, case, param_files[param],
                                                f"{tool}_{case}.log", extra.get(case, ()))
            results.append((tool, case, figures))
            verdict = "pass" if figures["failures"] == 0 and figures["unknowns"] == 0 else "FAIL"
            lock = f", lock after {figures['lock_us']:.2f} us" if "lock_us" in figures else ""
            print(f"case {case} in {tool}: {verdict}{lock}")
            # The word error would read to signoff as a failed run, not as a counted failure.
            for line in errors[:10]:
                print(f"  failed check: {line.split(':', 1)[1].strip()}")
            progress(f"{tool} {case}", cost(tool, case))

    failures, unknowns, both = tally(results)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    print(f"cases = {both}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimError, simulate.params.ParamError, icp_table.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
