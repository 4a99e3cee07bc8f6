#!/usr/bin/env python3
"""make loop: one closed-loop bench at one corner, with progress and a lock plot."""

import argparse
import glob
import json
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from blockrun import netlist_source  # noqa: E402

BENCHES = {"x5": "loop_x5", "fallback": "loop_fb"}


def progress(folder):
    """Simulated time and total of every run so far, by name, from the progress files."""
    runs = {}
    for path in glob.glob(os.path.join(folder, "*.progress")):
        lines = open(path).read().splitlines()
        fields = lines[-1].split() if lines else []
        if len(fields) == 3:
            runs[os.path.basename(path)[:-9]] = (float(fields[1]), float(fields[2]))
    return runs


def work_done(plan, runs, finished=()):
    """Work of the plan done and in all, in seconds of the whole deck.

    A run counts in full once its table is written, and a run beyond the plan (a third held
    run) adds its own work to both.
    """
    done = total = 0.0
    costs = {item["run"]: item["cost"] for item in plan}
    for item in plan:
        total += item["seconds"] * item["cost"]
    for name, (now, whole) in runs.items():
        cost = costs.get(name, 1.0)
        if name not in costs:
            total += whole * cost
        done += (whole if name in finished else now) * cost
    return done, total


def time_left(plan, runs, finished, elapsed):
    done, total = work_done(plan, runs, finished)
    if done <= 0 or elapsed <= 0:
        return None
    return (total - done) * elapsed / done


# every run in lock.json starts this many reference cycles before the step
CYCLES_BEFORE = 10


def cycle_axis(values, name):
    """Reference cycles of a run's values, 0 being the first cycle after the step."""
    if len(values) <= CYCLES_BEFORE:
        raise ValueError(f"{name}: {len(values)} cycles, the step needs more than {CYCLES_BEFORE}")
    return list(range(-CYCLES_BEFORE, len(values) - CYCLES_BEFORE))


def plot(data, path, source="schematic"):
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
    axes[0].set_title(f"lock transient, {data['mode']} mode, {data['corner']} ({source})")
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
    printed = 0.0
    while process.poll() is None:
        time.sleep(2)
        if time.time() - printed < 20 or not os.path.isdir(folder):
            continue
        runs = progress(folder)
        plan_path = os.path.join(folder, "plan.json")
        if not runs or not os.path.exists(plan_path):
            continue
        with open(plan_path) as handle:
            plan = json.load(handle)
        finished = [name for name in runs if os.path.exists(os.path.join(folder, f"{name}.txt"))]
        newest = max(runs, key=lambda name: os.path.getmtime(os.path.join(folder, f"{name}.progress")))
        now, whole = runs[newest]
        elapsed = time.time() - started
        left = time_left(plan, runs, finished, elapsed)
        estimate = f", about {left / 60:.0f} min left in the whole bench" if left is not None else ""
        print(f"  {newest}: {now * 1e9:6.1f} of {whole * 1e9:6.1f} ns simulated, "
              f"{elapsed / 60:.1f} min in all{estimate}", flush=True)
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
    plot(data, path, netlist_source({"netlist": os.path.join(folder, "cells.spice")}))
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
