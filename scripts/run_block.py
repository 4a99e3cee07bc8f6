#!/usr/bin/env python3
"""Runs a block testbench at one corner of the specification."""

import os
import re
import subprocess
import sys


def main():
    block, corner = sys.argv[1], sys.argv[2]
    source = f"benches/{block}_tb.spice"
    header = f"build/hdr/{corner}.spice"
    for path in (source, header):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing")
    text = open(source).read()
    text, count = re.subn(r"(?m)^\.include\s+build/hdr/\w+\.spice", f".include {header}", text)
    if count != 1:
        sys.exit(f"error: {source} must include exactly one build/hdr/CORNER.spice header")
    folder = f"build/bench/{block}/{corner}"
    os.makedirs(folder, exist_ok=True)
    deck = f"{folder}/{block}_tb.spice"
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"running {source} at {corner}; log in {folder}/ngspice.log", flush=True)
    with open(f"{folder}/ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT)
    figures = [line.strip() for line in open(f"{folder}/ngspice.log", errors="replace")
               if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    print("\n".join(figures) if figures else "no figures printed")
    if result.returncode != 0:
        sys.exit(f"error: ngspice exited {result.returncode}")


if __name__ == "__main__":
    main()
