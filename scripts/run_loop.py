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
    """Run name, simulated time and its total, from the newest progress file."""
    files = sorted(glob.glob(os.path.join(folder, "*.progress")), key=os.path.getmtime)
    if not files:
        return None
    lines = open(files[-1]).read().splitlines()
    fields = lines[-1].split() if lines else []
    if len(fields) != 3:
        return None
    return os.path.basename(files[-1])[:-9], float(fields[1]), float(fields[2])


# every run in lock.json starts this many reference cycles before the step
CYCLES_BEFORE = 10


def cycle_axis(values, name):
    """Reference cycles of a run's values, 0 being the first cycle after the step."""
    if len(values) <= CYCLES_BEFORE:
        raise ValueError(f"{name}: {len(values)} cycles, the step needs more than {CYCLES_BEFORE}")
    return list(range(-CYCLES_BEFORE, len(values) - CYCLES_BEFORE))


def plot(data, path):
    """The lock plot; returns the figure, already written to path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step = data["step_ps"]
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    for run, style in (("transistor", "o-"), ("settling", "-")):
        relative = data[run]["relative"]
        cycles = cycle_axis(relative, f"{run} run")
        if len(data[run]["vctrl"]) != len(relative):
            raise ValueError(f"{run} run: {len(data[run]['vctrl'])} vctrl samples for {len(relative)} cycles")
        axes[0].plot(cycles, [value * step for value in relative], style, markersize=3, label=f"{run} run")
        axes[1].plot(cycles, data[run]["vctrl"], style, markersize=3, label=f"{run} run")
    if data.get("model"):
        model = data["model"]
        offset = sum(model[:CYCLES_BEFORE]) / CYCLES_BEFORE
        axes[0].plot(cycle_axis(model, "model"), [value - offset for value in model], "--",
                     label=f"model ({data['step_error_pct']:.1f} % of the step apart)")
    axes[0].set_ylabel("fb - ref - offset (ps)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].legend()
    axes[1].set_ylabel("C1 node (V)")
    axes[1].set_xlabel(f"reference cycle after the {step:.0f} ps step")
    axes[0].set_title(f"lock transient, {data['mode']} mode, {data['corner']} (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return figure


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
    seen = {}
    while process.poll() is None:
        time.sleep(2)
        state = progress(folder) if os.path.isdir(folder) else None
        if state and state != last and time.time() - printed >= 20:
            run, now, total = state
            began = seen.setdefault(run, (time.time(), now))
            rate = (now - began[1]) / (time.time() - began[0]) if time.time() > began[0] and now > began[1] else 0
            left = f", about {(total - now) / rate:.0f} s left in this run" if rate > 0 else ""
            print(f"  {run}: {now * 1e9:6.1f} of {total * 1e9:6.1f} ns simulated{left} "
                  f"({time.time() - started:.0f} s in all)", flush=True)
            last = state
            printed = time.time()
    output = process.stdout.read()
    print(output)
    result = os.path.join(folder, "lock.json")
    if not os.path.exists(result):
        sys.exit(f"error: the loop bench did not finish; see {folder}")
    with open(result) as handle:
        data = json.load(handle)
    summary(data, folder)
    path = f"build/loop_{args.corner}_{args.mode}.png"
    plot(data, path)
    print(f"lock plot: {path}")


def summary(data, folder):
    """The bench's own figures, then signoff's table for the rows."""
    transistor, settling, fit = data["transistor"], data["settling"], data["fit"]
    rows = [
        ("oscillator fit", "Kvco", f"{fit['kvco'] / 1e6:.2f} MHz/V, 800 MHz at {fit['v800']:.4f} V"),
        ("held runs", "vctrl", f"{data['level']:.4f} V"),
        ("transistor run", "static offset", f"{transistor['offset_ps']:.1f} ps"),
        ("transistor run", "pre-step", f"spread {transistor['spread_ps']:.1f} ps, "
                                       f"drift {transistor['drift_mv']:.2f} mV"),
        ("transistor run", "count_ok", f"{int(transistor['count_ok'])} ({transistor['out_cycles']} of "
                                        f"{transistor['out_wanted']} output cycles, "
                                        f"{transistor['swing_mvppd']:.0f} mVppd)"),
        ("transistor run", "sign_ok", str(int(transistor["sign_ok"]))),
        ("transistor run", "held", f"{int(transistor['held'])} (pre-step errors within "
                                    f"{transistor['prestep_pct']:.1f} % of the step)"),
        ("transistor run", "logic lock", (f"asserted {transistor['lock_rise_cycles']:.1f} cycles after the "
                                          "wake, held" if transistor["lock_held"] else "not held")),
        ("transistor run", "power", f"{transistor['power_mw']:.2f} mW"),
        ("settling run", "static offset", f"{settling['offset_ps']:.1f} ps"),
        ("settling run", "tail", f"{settling['tail_pct']:.2f} % of the step"),
    ]
    print(f"{data['mode']} mode at {data['corner']}, schematic")
    for run, name, value in rows:
        print(f"  {run:15} {name:14} {value}")
    table = os.path.join(folder.split("/spec/")[0], "spec", "table.md")
    if os.path.exists(table):
        print(open(table).read())
    else:
        print(f"signoff wrote no table at {table}")


if __name__ == "__main__":
    main()
