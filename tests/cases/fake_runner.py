#!/usr/bin/env python3
# Stands in for model/run_model.py in the bench's tests: prints a lock time that
# depends on the mode and the reference, or fails as told by FAKE_RUNNER.
import argparse
import os
import sys

parser = argparse.ArgumentParser()
parser.add_argument("--params")
parser.add_argument("--mode")
parser.add_argument("--fref", type=float)
parser.add_argument("--workdir")
args = parser.parse_args()
how = os.environ.get("FAKE_RUNNER", "good")
if how == "fail":
    print("assertion failed: band out of range", file=sys.stderr)
    sys.exit(1)
if how == "nolock" and args.mode == "x5":
    print("error: the model did not lock in x5 mode", file=sys.stderr)
    sys.exit(1)
if how == "garbled":
    print("lock_us = soon")
    sys.exit(0)
base = {"x5": 14.0, "fallback": 9.0}[args.mode]
order = {"normal": 1, "reversed": -1}.get(how, 1)
print(f"lock_us = {base + order * (args.fref - 100e6) / 1e6:.3f}")
