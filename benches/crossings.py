#!/usr/bin/env python3
"""Block testbenches at the crossings of the specification's ranges, outside CI."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_header  # noqa: E402
from run_block import start_file  # noqa: E402

CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
}

BLOCKS = ["iref", "vwin", "vco", "div8", "outbuf", "clk_hrr", "ilo_gain",
          "pfd_cp", "cp_match", "pfd_lock", "lpf", "pkdet"]

# command benches of the sign-off configurations
COMMANDS = ["tuning", "bias_events", "ilfm_core"]
CONFIGS = ["sopquint.toml", "sopquint_ilfm.toml"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def write_headers(names):
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], model_header.KIT)
    os.makedirs(os.path.join(ROOT, "build", "hdr"), exist_ok=True)
    for name in names:
        corner = dict(CROSSINGS[name], name=name)
        with open(os.path.join(ROOT, "build", "hdr", f"{name}.spice"), "w") as handle:
            handle.write(model_header.header(corner, kit))


def figures_of(stdout, log_text, returncode):
    """Figures a testbench printed, and whether its run failed.

    A run fails on a non-zero exit, an ngspice error or failed measure in its log,
    or when it printed no figure at all.
    """
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    broken = re.search(r"(?im)^(\s*error\b.*|.*\berror:.*|.*measure.*failed.*|.*timestep too small.*)$", log_text or "")
    return figures, returncode != 0 or not figures or log_text is None or bool(broken)


def corner_of(name, root=ROOT):
    if name in CROSSINGS:
        return dict(CROSSINGS[name], name=name)
    with open(os.path.join(root, model_header.LIMITS), "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return corners[name]


def command_environment(bench, name, folder, root=ROOT):
    """The variables signoff gives a command bench, for one crossing or corner.

    The header is the one written for that crossing, and the netlist file includes
    the cells that the bench lists in its sign-off configuration, each cell's extracted
    netlist where the configuration gives one.
    """
    for name_of_config in CONFIGS:
        config = os.path.join(root, "signoff", name_of_config)
        if not os.path.exists(config):
            continue
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
        benches = {entry["name"]: entry for entry in settings.get("bench", [])}
        if bench in benches:
            break
    else:
        raise ValueError(f"{bench} is in no configuration of {os.path.join(root, 'signoff')}")
    if "command" not in benches[bench] or "cell" not in benches[bench]:
        raise ValueError(f"{bench} is not a command bench with cells in {config}")
    cells = benches[bench]["cell"]
    cells = [cells] if isinstance(cells, str) else cells
    extracted = {entry["name"]: entry["extracted"] for entry in settings.get("cell", []) if "extracted" in entry}
    paths = [os.path.join(root, extracted[cell]) if cell in extracted
             else os.path.join(root, "build", "netlist", f"{cell}.spice") for cell in cells]
    header = os.path.join(root, "build", "hdr", f"{name}.spice")
    missing = [path for path in paths + [header] if not os.path.exists(path)]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f"* cells of bench {bench}\n" + "".join(f".include {path}\n" for path in paths))
    corner = corner_of(name, root)
    env = start_file(os.path.join(folder, "init"))
    env.update(SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="1", SIGNOFF_HEADER=header,
               SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
    return benches[bench]["command"], env


def run(block, corner, out):
    if block in COMMANDS:
        folder = os.path.abspath(os.path.join(out, block, corner))
        try:
            command, env = command_environment(block, corner, folder)
        except ValueError as error:
            return figures_of("", f"error: {error}", 1)
        result = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True, env=env)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        return figures_of(result.stdout, result.stderr, result.returncode)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "run_block.py"), block, corner],
                            cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(ROOT, "build", "bench", block, corner, "ngspice.log")
    text = open(log, errors="replace").read() if os.path.exists(log) else None
    return figures_of(result.stdout, text, result.returncode)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", nargs="+", default=BLOCKS + COMMANDS)
    parser.add_argument("--corners", nargs="+", default=["tt", *CROSSINGS])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    args = parser.parse_args()
    unknown = [name for name in args.corners if name not in CROSSINGS and name not in ("tt", "ss", "ff")]
    if unknown:
        sys.exit(f"error: unknown corner {', '.join(unknown)}")
    write_headers([name for name in args.corners if name in CROSSINGS])
    if any(name in ("tt", "ss", "ff") for name in args.corners):
        subprocess.run(["make", "-s", "headers"], cwd=ROOT, check=True)

    os.makedirs(args.out, exist_ok=True)
    total = len(args.blocks) * len(args.corners)
    started = time.time()
    failures = 0
    done = 0
    for block in args.blocks:
        table = os.path.join(args.out, f"{block}.md")
        with open(table, "w") as handle:
            handle.write(f"| {block} | " + " | ".join(args.corners) + " |\n")
            handle.write("|---" * (len(args.corners) + 1) + "|\n")
            results = {}
            for corner in args.corners:
                results[corner] = run(block, corner, args.out)
                done += 1
                spent = time.time() - started
                print(f"[{done}/{total}] {block} at {corner}{' FAILED' if results[corner][1] else ''}, "
                      f"{spent:.0f} s so far, about {spent / done * (total - done):.0f} s left", flush=True)
            names = []
            for figures, _ in results.values():
                names += [name for name in figures if name not in names]
            for name in names:
                cells = [f"{results[c][0][name]:.4g}" if name in results[c][0] else "-" for c in args.corners]
                handle.write(f"| {name} | " + " | ".join(cells) + " |\n")
            handle.write("| run | " + " | ".join("failed" if results[c][1] else "ok" for c in args.corners) + " |\n")
        failures += sum(1 for _, failed in results.values() if failed)
        print(open(table).read(), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
