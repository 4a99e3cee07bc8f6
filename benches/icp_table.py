"""The pump code that the logic's icp table gives each band after reset."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REGS = os.path.join(ROOT, "rtl", "sopquint_regs.sv")
BANDS = 16


class TableError(Exception):
    pass


def reset_codes(path=REGS):
    """The reset value of every band's icp entry, read from the register block."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    found = re.search(r"localparam\s+logic\s*\[2:0\]\s*ICP_RESET\s*=\s*3'd([0-7])\s*;", text)
    if found is None:
        raise TableError(f"{path}: no ICP_RESET")
    return [int(found.group(1))] * BANDS


def code(band, path=REGS):
    if not 0 <= band < BANDS:
        raise TableError(f"band {band} is not 0 to {BANDS - 1}")
    return reset_codes(path)[band]
