#!/usr/bin/env python3
"""Block testbenches at the crossings of the specification's ranges, outside CI."""

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_header  # noqa: E402

CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
}

# pfd, cp, lpf and pkdet are left out while they are redesigned
BLOCKS = ["iref", "vwin", "vco", "div8", "outbuf", "clk_hrr", "ilo_gain"]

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


def start_file(folder):
    """ngspice start-up file with the kit's compatibility mode, as the sign-off runs use it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return dict(os.environ, SPICE_USERINIT_DIR=folder)


def run(block, corner, env):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "run_block.py"), block, corner],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    log = os.path.join(ROOT, "build", "bench", block, corner, "ngspice.log")
    text = open(log, errors="replace").read() if os.path.exists(log) else None
    return figures_of(result.stdout, text, result.returncode)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", nargs="+", default=BLOCKS)
    parser.add_argument("--corners", nargs="+", default=["tt", *CROSSINGS])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    args = parser.parse_args()
    unknown = [name for name in args.corners if name not in CROSSINGS and name not in ("tt", "ss", "ff")]
    if unknown:
        sys.exit(f"error: unknown corner {', '.join(unknown)}")
    write_headers([name for name in args.corners if name in CROSSINGS])
    if any(name in ("tt", "ss", "ff") for name in args.corners):
        subprocess.run(["make", "-s", "headers"], cwd=ROOT, check=True)

    env = start_file(os.path.join(args.out, "init"))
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
                results[corner] = run(block, corner, env)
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
