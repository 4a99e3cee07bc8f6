"""The pump code that the logic's icp table gives each band after reset."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "rtl", "sopquint_icp_reset.sv")
BANDS = 16


class TableError(Exception):
    pass


def reset_codes(path=TABLE):
    """The reset value of every band's icp entry, band 0 first, from the generated table."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    found = re.search(r"localparam\s+logic\s*\[47:0\]\s*ICP_RESET\s*=\s*\{(.*?)\}\s*;", text, re.S)
    if found is None:
        raise TableError(f"{path}: no ICP_RESET")
    body = re.sub(r"//[^\n]*", "", found.group(1))
    items = [item.strip() for item in body.split(",")]
    codes = []
    for item in items:
        code = re.fullmatch(r"3'd([0-7])", item)
        if code is None:
            raise TableError(f"{path}: ICP_RESET entry {item!r} is not a 3-bit code")
        codes.append(int(code.group(1)))
    if len(codes) != BANDS:
        raise TableError(f"{path}: ICP_RESET has {len(codes)} entries, not {BANDS}")
    # the concatenation lists band 15 first
    return codes[::-1]


def code(band, path=TABLE):
    if not 0 <= band < BANDS:
        raise TableError(f"band {band} is not 0 to {BANDS - 1}")
    return reset_codes(path)[band]
