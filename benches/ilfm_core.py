#!/usr/bin/env python3
"""Multiplier core bench: the trim code of largest fifth and its harmonic rejection at the ILO tank."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import ilfm  # noqa: E402
import loopmeas  # noqa: E402

INPUT = 800e6
ORDERS = (4, 5, 6)

# The core comes from the netlist that signoff hands the bench, schematic or
# extracted, and every block around it from the schematic netlists.
NEIGHBOURS = ("iref", "oscbuf", "pkdet", "outbuf")


def cells(env):
    """The bench's environment with one netlist file that holds the core and its neighbours."""
    paths = [env["netlist"]]
    for cell in NEIGHBOURS:
        path = os.path.join(blockrun.ROOT, "build", "netlist", f"{cell}.spice")
        if not os.path.isfile(path):
            raise blockrun.BenchError(f"no {path}, run make netlist")
        paths.append(path)
    # signoff's own netlist may lie in the same folder, as cells.spice
    combined = os.path.join(env["dir"], "core_cells.spice")
    if os.path.abspath(combined) == os.path.abspath(env["netlist"]):
        raise blockrun.BenchError(f"the netlist {env['netlist']} has the bench's own name")
    with open(combined, "w") as handle:
        handle.write("".join(f".include {path}\n" for path in paths))
    return {**env, "core": env["netlist"], "netlist": combined}


def tank_harmonics(path, fin=INPUT):
    """Fourth, fifth and sixth harmonic at the tank in mV, over the last input cycles of a run."""
    data = loopmeas.read_table(path)
    for name in ("v(tankp)", "v(tankn)"):
        if name not in data:
            raise blockmeas.MeasureError(f"{path}: no {name}")
    t = data["time"]
    span = ilfm.WINDOW_CYCLES / fin
    stop = ilfm.SETTLE + span
    # the run's last point may fall a rounding short of its stop time
    if 0 < stop - t[-1] < 1e-12:
        stop = float(t[-1])
    tank = data["v(tankp)"] - data["v(tankn)"]
    found = blockmeas.harmonics(t, tank, fin, ORDERS, stop - span, ilfm.WINDOW_CYCLES)
    return {order: 1000 * value for order, value in found.items()}


def pick(fifths):
    """Code of the largest fifth harmonic, the lower code on a tie."""
    if not fifths:
        raise blockmeas.MeasureError("no trim code measured")
    for code, value in enumerate(fifths):
        if not value > 0:
            raise blockmeas.MeasureError(f"trim code {code}: fifth harmonic {value} mV")
    return max(range(len(fifths)), key=lambda code: (fifths[code], -code))


def figures(by_code):
    """Picked code, its fifth in mV and the worse of its fourth and sixth below it in dB."""
    code = pick([found[5] for found in by_code])
    return {"trim_code": code, "fifth_mv": by_code[code][5],
            "hrr_db": blockmeas.rejection(by_code[code], 5, [4, 6])}


def main():
    try:
        env = cells(blockrun.environment())
        body = ilfm.circuit(env, ilfm.static_trims(env, 0), "dc 1", f"dc {INPUT / 1e9:.5f}")
        runs = [(f"core_{code}", INPUT, code) for code in range(ilfm.CODES)]
        lines = ilfm.HEAD + ilfm.locked_runs(env, runs) + [".endc"]
        deck = blockrun.write_deck(env, "core", f"{body}\n" + "\n".join(lines),
                                   "multiplier core at 800 MHz, every trim code from rest")
        cpu = blockrun.run_ngspice(deck, 10, expected=ilfm.CODES, pattern="core_*.dat", label="codes")
        by_code = [tank_harmonics(os.path.join(env["dir"], f"{name}.dat")) for name, _, _ in runs]
        result = figures(by_code)
        table = [f"| {code} | {found[4]:.3f} | {found[5]:.2f} | {found[6]:.3f} | "
                 f"{blockmeas.rejection(found, 5, [4]):.1f} | {blockmeas.rejection(found, 5, [6]):.1f} |"
                 for code, found in enumerate(by_code)]
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError, OSError) as error:
        print(f"ilfm_core bench failed: {error}", file=sys.stderr)
        return 1

    print("| trim | fourth (mV) | fifth (mV) | sixth (mV) | fourth below fifth (dB) | sixth below fifth (dB) |")
    print("|---|---|---|---|---|---|")
    print("\n".join(table))
    print(f"core from {os.path.relpath(env['core'], blockrun.ROOT)}, "
          f"seed {env['seed']}, {cpu:.0f} CPU-s")
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
