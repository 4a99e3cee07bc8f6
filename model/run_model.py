#!/usr/bin/env python3
"""Runs the block models around the control logic in Icarus: lock from reset release, or a phase step."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402


def step_errors(lines, shift_index=10):
    """Pairs each reference edge with the nearest fb edge: (cycle, fb minus reference in ps).

    lines hold 'ref T' and 'fb T' with T in ns. Cycles count from 0 at the first shifted
    reference edge. A reference edge with no fb edge within half a period raises.
    """
    refs = []
    fbs = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("ref", "fb"):
            raise simulate.SimError(f"edge file line {number}: '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise simulate.SimError(f"edge file line {number}: '{line.strip()}'") from None
        (refs if fields[0] == "ref" else fbs).append(value)
    if len(refs) < shift_index + 2 or not fbs:
        raise simulate.SimError(f"edge file holds {len(refs)} reference and {len(fbs)} fb edges")
    for edges in (refs, fbs):
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise simulate.SimError("edge times do not increase")
    half = min(b - a for a, b in zip(refs, refs[1:])) / 2
    rows = []
    for index, ref in enumerate(refs):
        nearest = min(fbs, key=lambda fb: abs(fb - ref))
        if abs(nearest - ref) > half:
            raise simulate.SimError(f"no fb edge within half a period of reference edge {index}")
        rows.append((index - shift_index, (nearest - ref) * 1e3))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file, one 'name value' a line")
    parser.add_argument("--mode", required=True, choices=["x5", "fallback"])
    parser.add_argument("--fref", type=float, help="reference frequency in Hz (default fref_hz)")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--step-ps", type=float, help="phase step of the reference in ps")
    parser.add_argument("--band", type=int, help="band code for the phase step")
    parser.add_argument("--icp", type=int, help="icp code for the phase step")
    parser.add_argument("--csv", help="phase-step output, cycle,error_ps")
    args = parser.parse_args()

    workdir = simulate.workdir_from(args.workdir, None)
    simulate.write_params(args.params, workdir / "params.dat", args.fref)
    command = simulate.build_icarus(workdir)
    fallback = args.mode == "fallback"

    if args.step_ps is None:
        if args.band is not None or args.icp is not None or args.csv:
            parser.error("--band, --icp and --csv belong to a phase step (--step-ps)")
        case = "lock_fallback" if fallback else "lock_x5"
        figures, errors = simulate.simulate(command, workdir, case, "params.dat", f"{case}.log")
        for line in errors:
            print(line, file=sys.stderr)
        if figures["failures"] != 0 or "lock_us" not in figures:
            print(f"error: the model did not lock in {args.mode} mode "
                  f"({int(figures['failures'])} failed checks, log {workdir / (case + '.log')})",
                  file=sys.stderr)
            return 1
        print(f"lock_us = {figures['lock_us']:.3f}")
        return 0

    if args.band is None or args.icp is None or not args.csv:
        parser.error("a phase step needs --band, --icp and --csv")
    if not 0 <= args.band <= 15 or not 0 <= args.icp <= 7:
        parser.error("--band must be 0 to 15 and --icp 0 to 7")
    edges = workdir / "step_edges.txt"
    extra = [f"+band={args.band}", f"+icp={args.icp}", f"+step_ps={args.step_ps:.6g}",
             f"+edges={edges.name}"] + (["+fallback"] if fallback else [])
    figures, errors = simulate.simulate(command, workdir, "step", "params.dat", "step.log", extra)
    for line in errors:
        print(line, file=sys.stderr)
    if figures["failures"] != 0:
        print(f"error: the phase-step run failed (log {workdir / 'step.log'})", file=sys.stderr)
        return 1
    rows = step_errors(edges.read_text().splitlines())
    with open(args.csv, "w", encoding="utf-8") as out:
        out.write("cycle,error_ps\n")
        for cycle, error in rows:
            out.write(f"{cycle},{error:.3f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimError, simulate.params.ParamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
