#!/usr/bin/env python3
"""Tuning bench: every band of the oscillator with its real loads at three vtune points."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import loopmeas  # noqa: E402

BANDS = range(16)
ENDS = (0.4, 1.3)
# The middle points give the gain where the band search leaves vtune, for the
# bands that reach the lock range. The tuning curve is steepest there and flattens
# towards both ends, so the gain from 0.4 to 1.3 V reads about a third low.
MIDDLE = (0.7, 1.0)
# Band 4 at 0.7 V still rose by 0.9 MHz after 19 ns at tt, so the middle points run longer.
MIDDLE_STOP = 26e-9
MIDDLE_WINDOW = (18e-9, 26e-9)
LOCK_RANGE = (780e6, 820e6)
MULTIPLE = 5
# The read starts while the tank is still settling. It moves the range and overlap by
# under 0.1 % against a 14 to 25 ns read, but band 0's gain by 8 %, so the settled
# gains for the loop are the model bench's.
TSTOP = 19e-9
WINDOW = (11e-9, 19e-9)
KICK = 0.2


def point_name(band, vtune):
    return f"band{band:02d}_{round(vtune * 1000):04d}mv"


def circuit(env):
    vdd = env["vdd"]
    bands = "\n".join(blockrun.logic_level(env, f"band{bit}", 0) for bit in range(4))
    return f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
{blockrun.logic_level(env, 'en', 1)}
xiref en nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vt 0 0.85
rtune vt vtune 2k
cw_vtune vtune 0 10f
{bands}
xosc vtune band0 band1 band2 band3 en nbias oscp oscn fb d200 vdd 0 osc_core
.ic v(xosc.tankp)={vdd + KICK:.4f} v(xosc.tankn)={vdd - KICK:.4f}"""


def deck(env, name, points, nodesets, stop):
    vdd = env["vdd"]
    steps = []
    for band, vtune in points:
        steps.append("\n".join(f"alter vlg_band{bit} dc = {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)))
        steps.append(f"alter vtune dc = {vtune}\ntran 5p {stop:.3e} 0 25p\n"
                     f"wrdata {point_name(band, vtune)}.txt v(xosc.tankp) v(xosc.tankn)\ndestroy all")
    body = f"""{circuit(env)}
{nodesets}

* Relaxed reltol halves the run time and moves the frequency by under 0.05 MHz.
.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc"""
    return blockrun.write_deck(env, name, body, f"tuning bench, {len(points)} points")


def run_points(env, name, points, nodesets, stop=TSTOP):
    path = deck(env, name, points, nodesets, stop)
    blockrun.run_ngspice(path, 20, expected=len(points), pattern="band*.txt")


def reaching(curves, span=LOCK_RANGE):
    """Bands whose span from the lowest to the highest vtune point overlaps the lock range."""
    found = []
    for band, points in curves.items():
        freqs = [f for _, f in points]
        if min(freqs) <= span[1] and max(freqs) >= span[0]:
            found.append(band)
    return sorted(found)


def middle_gain(points, middle=MIDDLE):
    """Gain between the two middle points, and the frequency halfway between them."""
    found = dict(points)
    if any(vtune not in found for vtune in middle):
        raise blockmeas.MeasureError(f"no points at {middle[0]} and {middle[1]} V")
    low, high = found[middle[0]], found[middle[1]]
    return (high - low) / (middle[1] - middle[0]), (high + low) / 2


def measure(env, points, curves=None, window=WINDOW):
    curves = {} if curves is None else curves
    for band, vtune in points:
        path = os.path.join(env["dir"], f"{point_name(band, vtune)}.txt")
        data = loopmeas.read_table(path)
        tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
        curves.setdefault(band, []).append((vtune, blockmeas.frequency(data["time"], tank, *window)))
        curves[band].sort()
    return curves


def main():
    try:
        env = blockrun.environment()
        nodesets = blockrun.nodesets(env, "tuning", circuit(env))
        ends = [(band, vtune) for band in BANDS for vtune in ENDS]
        run_points(env, "tuning_ends", ends, nodesets)
        curves = measure(env, ends)
        near = reaching(curves)
        if not near:
            raise blockmeas.MeasureError("no band reaches 780 to 820 MHz")
        # The middle gains feed the logic's icp table, which is made from a tt run. At the
        # other corners the model bench reads every band's gain near vmid.
        if env["corner"] != "tt":
            near = []
        middle = [(band, vtune) for band in near for vtune in MIDDLE]
        if middle:
            run_points(env, "tuning_middle", middle, nodesets, MIDDLE_STOP)
            measure(env, middle, curves, MIDDLE_WINDOW)
        figures = blockmeas.tuning_figures(curves, MULTIPLE)
        gains = {band: middle_gain(curves[band]) for band in near}
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        return 1

    columns = sorted(ENDS + MIDDLE)
    table = os.path.join(env["dir"], "bands.md")
    with open(table, "w") as handle:
        handle.write(f"Oscillator bands at {env['corner']} (schematic, tuning bench)\n\n")
        handle.write("| band | " + " | ".join(f"{v:.2f} V (MHz)" for v in columns)
                     + " | Kvco, 0.4 to 1.3 V (MHz/V) | Kvco, 0.7 to 1.0 V (MHz/V) |\n")
        handle.write("|---" * (len(columns) + 3) + "|\n")
        for band in BANDS:
            found = dict(curves[band])
            cells = " | ".join(f"{found[v] / 1e6:.2f}" if v in found else "" for v in columns)
            middle_cell = f"{gains[band][0] / 1e6:.2f}" if band in gains else ""
            handle.write(f"| {band} | {cells} | {figures['gains'][band] / 1e6:.2f} | {middle_cell} |\n")
    with open(os.path.join(env["dir"], "tuning.json"), "w") as handle:
        json.dump({"corner": env["corner"], "curves": {band: points for band, points in curves.items()},
                   "gains": figures["gains"], "overlaps": figures["overlaps"],
                   "middle": {band: {"kvco_hz_v": gain, "f_hz": f} for band, (gain, f) in gains.items()}},
                  handle, indent=1)

    low, high = figures["overlap_pair"]
    print(open(table).read())
    print(f"smallest overlap between bands {low} and {high}; {blockrun.spent['cpu']:.0f} CPU-s")
    print(f"fout_min_ghz = {figures['fout_min'] / 1e9:.4f}")
    print(f"fout_max_ghz = {figures['fout_max'] / 1e9:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"kvco_min_mhz_per_v = {min(figures['gains'].values()) / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {max(figures['gains'].values()) / 1e6:.2f}")
    if gains:
        print(f"kvco_mid_min_mhz_per_v = {min(gain for gain, _ in gains.values()) / 1e6:.2f}")
        print(f"kvco_mid_max_mhz_per_v = {max(gain for gain, _ in gains.values()) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
