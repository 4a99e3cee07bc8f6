#!/usr/bin/env python3
"""make loop: one closed-loop bench at one corner, with progress and a lock plot."""

import argparse
import glob
import json
import os
import subprocess
import sys
import time

BENCHES = {"x5": "loop_x5", "fallback": "loop_fb"}


def progress(folder):
    """Simulated time of the run in progress, from the newest progress file."""
    files = sorted(glob.glob(os.path.join(folder, "*.progress")), key=os.path.getmtime)
    if not files:
        return None
    lines = open(files[-1]).read().split()
    return os.path.basename(files[-1])[:-9], float(lines[-1]) if lines else 0.0


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step = data["step_ps"]
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    for run, style in (("transistor", "o-"), ("settling", "-")):
        relative = data[run]["relative"]
        cycles = range(-10, len(relative) - 10)
        axes[0].plot(list(cycles), [value * step for value in relative], style, markersize=3,
                     label=f"{run} run")
        axes[1].plot(list(cycles), data[run]["vctrl"], style, markersize=3, label=f"{run} run")
    for axis in axes:
        axis.set_xlim(-10, 120)
    axes[0].set_ylabel("fb - ref - offset (ps)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].legend()
    axes[1].set_ylabel("vctrl (V)")
    axes[1].set_xlabel("reference cycle after the 500 ps step")
    axes[0].set_title(f"lock transient, {data['mode']} mode, {data['corner']} (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--mode", required=True, choices=sorted(BENCHES))
    args = parser.parse_args()
    bench = BENCHES[args.mode]
    name = os.path.splitext(os.path.basename(args.config))[0]
    folder = f"build/signoff/{name}.sim.{bench}/spec/{bench}/{args.corner}"
    command = ["signoff", "sim", args.config, bench, "--corner", args.corner]
    print(" ".join(command), flush=True)
    started = time.time()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    last = None
    printed = 0.0
    while process.poll() is None:
        time.sleep(2)
        state = progress(folder) if os.path.isdir(folder) else None
        if state and state != last and time.time() - printed >= 20:
            print(f"  {state[0]}: simulated {state[1] * 1e9:8.1f} ns  ({time.time() - started:.0f} s)",
                  flush=True)
            last = state
            printed = time.time()
    output = process.stdout.read()
    print(output)
    result = os.path.join(folder, "lock.json")
    if not os.path.exists(result):
        sys.exit(f"error: the loop bench did not finish; see {folder}")
    with open(result) as handle:
        data = json.load(handle)
    summary(data)
    path = f"build/loop_{args.corner}_{args.mode}.png"
    plot(data, path)
    print(f"lock plot: {path}")


def summary(data):
    transistor, settling, fit = data["transistor"], data["settling"], data["fit"]
    rows = [
        ("oscillator fit", "Kvco", f"{fit['kvco'] / 1e6:.2f} MHz/V, 800 MHz at {fit['v800']:.4f} V"),
        ("transistor run", "static offset", f"{transistor['offset_ps']:.1f} ps"),
        ("transistor run", "count_ok", f"{int(transistor['count_ok'])} ({transistor['out_cycles']} of "
                                        f"{transistor['out_wanted']} output cycles, "
                                        f"{transistor['swing_mvppd']:.0f} mVppd)"),
        ("transistor run", "sign_ok", str(int(transistor["sign_ok"]))),
        ("transistor run", "held", f"{int(transistor['held'])} (tail {transistor['tail_pct']:.1f} % of the step)"),
        ("transistor run", "power", f"{transistor['power_mw']:.2f} mW"),
        ("settling run", "static offset", f"{settling['offset_ps']:.1f} ps"),
        ("settling run", "settled", f"{int(settling['settled'])} (tail {settling['tail_pct']:.2f} % of the step)"),
    ]
    print(f"{data['mode']} mode at {data['corner']}, schematic")
    for run, name, value in rows:
        print(f"  {run:15} {name:14} {value}")
    print(f"  {'both runs':15} {'locked':14} {int(data['locked'])}")


if __name__ == "__main__":
    main()
