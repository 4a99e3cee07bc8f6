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
VTUNES = (0.4, 0.85, 1.3)
MULTIPLE = 5
# The read starts while the tank is still settling. It moves the range and overlap by
# under 0.1 % against a 14 to 25 ns read, but band 0's gain by 8 %, so the settled
# gains for the loop are the model bench's.
TSTOP = 19e-9
WINDOW = (11e-9, 19e-9)
KICK = 0.2


def deck(env):
    vdd = env["vdd"]
    bands = "\n".join(blockrun.logic_level(env, f"band{bit}", 0) for bit in range(4))
    points = []
    for band in BANDS:
        points.append("\n".join(f"alter vlg_band{bit} dc = {vdd * ((band >> bit) & 1):.4f}" for bit in range(4)))
        for vtune in VTUNES:
            name = f"band{band:02d}_{round(vtune * 1000):04d}mv"
            points.append(f"alter vtune dc = {vtune}\ntran 5p {TSTOP:.3e} 0 25p\n"
                          f"wrdata {name}.txt v(xosc.tankp) v(xosc.tankn)\ndestroy all")
    circuit = f"""{blockrun.includes(env)}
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
    body = f"""{circuit}
{blockrun.nodesets(env, "tuning", circuit)}

* Relaxed reltol halves the run time and moves the frequency by under 0.05 MHz.
.option method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(points)}
.endc"""
    return blockrun.write_deck(env, "tuning", body, "tuning bench, 16 bands at three vtune points")


def measure(env):
    curves = {}
    for band in BANDS:
        curves[band] = []
        for vtune in VTUNES:
            path = os.path.join(env["dir"], f"band{band:02d}_{round(vtune * 1000):04d}mv.txt")
            data = loopmeas.read_table(path)
            tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
            curves[band].append((vtune, blockmeas.frequency(data["time"], tank, *WINDOW)))
    return curves


def main():
    try:
        env = blockrun.environment()
        path = deck(env)
        blockrun.run_ngspice(path, 20, expected=len(BANDS) * len(VTUNES), pattern="band*.txt")
        curves = measure(env)
        figures = blockmeas.tuning_figures(curves, MULTIPLE)
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        return 1

    table = os.path.join(env["dir"], "bands.md")
    with open(table, "w") as handle:
        handle.write(f"Oscillator bands at {env['corner']} (schematic, tuning bench)\n\n")
        handle.write("| band | " + " | ".join(f"{v:.2f} V (MHz)" for v in VTUNES) + " | Kvco (MHz/V) |\n")
        handle.write("|---" * (len(VTUNES) + 2) + "|\n")
        for band in BANDS:
            cells = " | ".join(f"{f / 1e6:.2f}" for _, f in curves[band])
            handle.write(f"| {band} | {cells} | {figures['gains'][band] / 1e6:.2f} |\n")
    with open(os.path.join(env["dir"], "tuning.json"), "w") as handle:
        json.dump({"corner": env["corner"], "vtunes": VTUNES,
                   "curves": {band: [f for _, f in points] for band, points in curves.items()},
                   "gains": figures["gains"], "overlaps": figures["overlaps"]}, handle)

    gains = figures["gains"].values()
    low, high = figures["overlap_pair"]
    print(open(table).read())
    print(f"smallest overlap between bands {low} and {high}; {blockrun.spent['cpu']:.0f} CPU-s")
    print(f"fout_min_ghz = {figures['fout_min'] / 1e9:.4f}")
    print(f"fout_max_ghz = {figures['fout_max'] / 1e9:.4f}")
    print(f"overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"kvco_min_mhz_per_v = {min(gains) / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {max(gains) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
