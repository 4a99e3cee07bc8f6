#!/usr/bin/env python3
"""make bench for the block benches of the sign-off configuration: signoff's table and plots."""

import argparse
import glob
import json
import os
import subprocess
import sys
import time


def progress_line(folder):
    logs = sorted(glob.glob(os.path.join(folder, "**", "command.log"), recursive=True), key=os.path.getmtime)
    if not logs:
        return None
    lines = [line.strip() for line in open(logs[-1], errors="replace") if line.startswith("  ")]
    return lines[-1] if lines else None


def plot_tuning(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(result) as handle:
        data = json.load(handle)
    figure, axis = plt.subplots(figsize=(6, 4))
    for band, points in sorted(data["curves"].items(), key=lambda item: int(item[0])):
        axis.plot([v for v, _ in points], [5 * f / 1e9 for _, f in points], "o-", markersize=3, linewidth=1,
                  label=f"band {band}" if int(band) in (0, 15) else None)
    for limit in (3.9, 4.1):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("five times the oscillator (GHz)")
    axis.set_title(f"oscillator bands at {data['corner']} (schematic, tuning bench)")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=70)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples")
    args = parser.parse_args()
    out = f"build/signoff/bench_{args.bench}_{args.corner}"
    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner, "--out", out]
    if args.samples:
        command += ["--samples", args.samples]
    print(" ".join(command), flush=True)
    started = time.time()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    shown = None
    while process.poll() is None:
        time.sleep(5)
        line = progress_line(out) if os.path.isdir(out) else None
        if line and line != shown:
            print(f"  {line} ({time.time() - started:.0f} s)", flush=True)
            shown = line
    print(process.stdout.read())
    table = os.path.join(out, "spec", "table.md")
    if not os.path.exists(table):
        sys.exit(f"error: signoff left no table; see {out}")
    print(open(table).read())

    if args.bench == "tuning":
        result = os.path.join(out, "spec", "tuning", args.corner, "tuning.json")
        if not os.path.exists(result):
            sys.exit(f"error: the tuning bench wrote no {result}")
        bands = os.path.join(os.path.dirname(result), "bands.md")
        print(open(bands).read())
        os.makedirs("doc/img", exist_ok=True)
        path = f"doc/img/tuning_{args.corner}.png"
        plot_tuning(result, path)
        print(f"tuning plot: {path}")
    if process.returncode != 0:
        sys.exit(process.returncode)


if __name__ == "__main__":
    main()
