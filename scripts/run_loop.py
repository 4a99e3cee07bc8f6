#!/usr/bin/env python3
"""make loop: one closed-loop bench at one corner, with progress and a lock plot."""

import argparse
import glob
import json
import os
import re
import subprocess
import sys
import time

BENCHES = {"x5": "loop_x5", "fallback": "loop_fb"}


def progress(folder):
    """Simulated time of the newest ngspice log in the run folder."""
    logs = sorted(glob.glob(os.path.join(folder, "*.log")), key=os.path.getmtime)
    if not logs:
        return None
    text = open(logs[-1], errors="replace").read()[-4000:]
    values = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", text)
    return os.path.basename(logs[-1])[:-4], float(values[-1]) if values else 0.0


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
    if process.returncode != 0 or not os.path.exists(result):
        sys.exit(f"error: the loop bench did not finish; see {folder}")
    with open(result) as handle:
        data = json.load(handle)
    path = f"build/loop_{args.corner}_{args.mode}.png"
    plot(data, path)
    print(f"lock plot: {path}")


if __name__ == "__main__":
    main()
