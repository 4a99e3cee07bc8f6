#!/usr/bin/env python3
"""Block testbenches at the crossings of the specification's ranges, outside CI."""

import argparse
import os
import glob
import re
import resource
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
    "fast_hot": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
}

BLOCKS = ["iref", "vwin", "vco", "div8", "outbuf", "clk_hrr", "ilo_gain",
          "pfd_cp", "cp_match", "pfd_lock", "lpf", "pkdet", "vbias_settle"]

# command benches of the sign-off configurations
COMMANDS = ["tuning", "bias_events", "ilfm_core", "band_count", "model"]
CONFIGS = ["sopquint.toml", "sopquint_ilfm.toml"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PROGRESS_SECONDS = 60
CHARGE = re.compile(r"^pfd_cp_charge_(up|dn)(\d+)ps_fc$")
WIDE = re.compile(r"^pfd_lock_wide_(up|dn)(\d+)ps$")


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


def detector_figures(figures):
    """Gain figures of the pfd_cp sweep, from the charge and lock_wide it printed at each shift.

    A positive skew is fb late (the UP side). The slopes are the charge at +a less the charge at
    -a over 2a, in fC/ps. The skew of zero charge is interpolated between the sweep points next
    to zero skew, and lock_wide counts from the shift where it reads high to the sweep's end.
    """
    charge = {}
    wide = {"up": {}, "dn": {}}
    for name, value in figures.items():
        match = CHARGE.match(name)
        if match:
            skew = int(match.group(2)) * (1 if match.group(1) == "up" else -1)
            charge.setdefault(skew, []).append(value)
        match = WIDE.match(name)
        if match:
            wide[match.group(1)][int(match.group(2))] = value
    if 0 not in charge:
        return {}
    curve = sorted((skew, sum(values) / len(values)) for skew, values in charge.items())
    result = {"pfd_charge_zero_fc": dict(curve)[0]}
    for span in (20, 300, 500):
        if span in charge and -span in charge:
            result[f"pfd_slope_{span}_fc_per_ps"] = (dict(curve)[span] - dict(curve)[-span]) / (2 * span)
    zeros = []
    for (s0, q0), (s1, q1) in zip(curve, curve[1:]):
        if q0 == 0:
            zeros.append(s0)
        elif q0 * q1 < 0:
            zeros.append(s0 + (s1 - s0) * q0 / (q0 - q1))
    if curve[-1][1] == 0:
        zeros.append(curve[-1][0])
    if zeros:
        result["pfd_zero_skew_ps"] = min(zeros, key=abs)
    for side, levels in wide.items():
        shifts = sorted(levels)
        high = [shift for index, shift in enumerate(shifts) if all(levels[s] >= 0.5 for s in shifts[index:])]
        if high and high[0] != shifts[0]:
            result[f"pfd_lock_wide_from_{side}_ps"] = high[0]
    return result


def watch(process, label, progress):
    """Waits for a run and reports every PROGRESS_SECONDS how long it has taken."""
    started = time.time()
    while True:
        try:
            return process.wait(timeout=PROGRESS_SECONDS)
        except subprocess.TimeoutExpired:
            print(f"  {label}: {time.time() - started:.0f} s, {progress()}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
        out_path, err_path = os.path.join(folder, "command.out"), os.path.join(folder, "command.err")
        with open(out_path, "w") as out_file, open(err_path, "w") as err_file:
            process = subprocess.Popen(command, shell=True, cwd=ROOT, stdout=out_file, stderr=err_file,
                                       text=True, env=env)
            code = watch(process, f"{block} at {corner}",
                         lambda: f"{len(glob.glob(os.path.join(folder, '*.prog')))} progress marks")
        stdout, stderr = open(out_path).read(), open(err_path).read()
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(stdout + stderr)
        return figures_of(stdout, stderr, code)
    log = os.path.join(ROOT, "build", "bench", block, corner, "ngspice.log")

    def printed():
        text = open(log, errors="replace").read() if os.path.exists(log) else ""
        return f"{sum(1 for line in text.splitlines() if FIGURE.match(line))} figures in the log"

    folder = os.path.abspath(os.path.join(out, block, corner))
    os.makedirs(folder, exist_ok=True)
    out_path = os.path.join(folder, "run_block.out")
    with open(out_path, "w") as out_file:
        process = subprocess.Popen([sys.executable, os.path.join(ROOT, "scripts", "run_block.py"), block, corner],
                                   cwd=ROOT, stdout=out_file, stderr=subprocess.STDOUT, text=True)
        code = watch(process, f"{block} at {corner}", printed)
    stdout = open(out_path).read()
    text = open(log, errors="replace").read() if os.path.exists(log) else None
    figures, failed = figures_of(stdout, text, code)
    if block == "pfd_cp":
        figures.update(detector_figures(figures))
    return figures, failed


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
                cpu = cpu_seconds()
                results[corner] = run(block, corner, args.out)
                done += 1
                spent = time.time() - started
                print(f"[{done}/{total}] {block} at {corner}{' FAILED' if results[corner][1] else ''} "
                      f"in {cpu_seconds() - cpu:.0f} CPU-s, {spent:.0f} s so far, "
                      f"about {spent / done * (total - done):.0f} s left", flush=True)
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
