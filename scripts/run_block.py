#!/usr/bin/env python3
"""Runs a block testbench at one corner of the specification."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def start_file(folder):
    """ngspice start-up file as the sign-off runs write it, and the environment that reads it.

    Without ngbehavior=hsa the kit's models read a little differently, so hand runs
    must use this file to match signoff's figures.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))


def with_header(text, header):
    """The deck with the corner's header in place of its own, or after its title line.

    A deck that signoff runs at several corners carries no header, because signoff keeps the
    temperature and supply of an included header over its own.
    """
    text, count = re.subn(r"(?m)^\.include\s+build/hdr/\w+\.spice", f".include {header}", text)
    if count > 1:
        raise ValueError("a deck may include at most one build/hdr/CORNER.spice header")
    if count == 0:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include {header}\n{rest}"
    return text


def main():
    block, corner = sys.argv[1], sys.argv[2]
    source = f"benches/{block}_tb.spice"
    header = f"build/hdr/{corner}.spice"
    for path in (source, header):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing")
    try:
        text = with_header(open(source).read(), header)
    except ValueError as error:
        sys.exit(f"error: {source}: {error}")
    folder = f"build/bench/{block}/{corner}"
    os.makedirs(folder, exist_ok=True)
    deck = f"{folder}/{block}_tb.spice"
    with open(deck, "w") as handle:
        handle.write(text)
    env = start_file(os.path.join(folder, "init"))
    print(f"running {source} at {corner}; log in {folder}/ngspice.log", flush=True)
    with open(f"{folder}/ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT, env=env)
    figures = [line.strip() for line in open(f"{folder}/ngspice.log", errors="replace")
               if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    print("\n".join(figures) if figures else "no figures printed")
    if result.returncode != 0:
        sys.exit(f"error: ngspice exited {result.returncode}")


if __name__ == "__main__":
    main()
