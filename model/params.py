"""Block-model parameter files: strict reading and the normalised form the models load."""

import math

SCALARS_HEAD = ["fref_hz", "vdd_v", "vmid_v"]
ARRAYS = {"icp_a": 8, "band_f_hz": 16, "band_kvco_hz_v": 16, "trim_f_hz": 8, "pk_thr_v": 8}


def names():
    """Every parameter name, in the order that sopquint_model_pkg::load reads them."""
    order = list(SCALARS_HEAD)
    order += [f"icp_a_{i}" for i in range(8)]
    order += ["cp_mismatch", "pfd_offset_s", "pfd_reset_s", "lock_window_s",
              "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "cvtune_f", "rvar_ohm", "cvar_f"]
    order += [f"band_f_hz_{i}" for i in range(16)]
    order += [f"band_kvco_hz_v_{i}" for i in range(16)]
    order += ["div_delay_s"]
    order += [f"trim_f_hz_{i}" for i in range(8)]
    order += ["ilo_q", "ilo_eta", "pk_amp_v"]
    order += [f"pk_thr_v_{i}" for i in range(8)]
    order += ["vwin_low_v", "vwin_high_v"]
    return order


# The linear loop's bias stage behind the varactors. The SystemVerilog filter does not
# model it, so these may be given but are not loaded.
OPTIONAL = ("rbias_ohm", "cbias_f")

POSITIVE = {"fref_hz", "vdd_v", "vmid_v", "pfd_reset_s", "lock_window_s", "r1_ohm", "c1_f",
            "c2_f", "r3_ohm", "c3_f", "cvtune_f", "rvar_ohm", "cvar_f", "ilo_q", "ilo_eta",
            "pk_amp_v", *OPTIONAL}
POSITIVE_ARRAYS = ("icp_a_", "band_f_hz_", "band_kvco_hz_v_", "trim_f_hz_", "pk_thr_v_")


class ParamError(Exception):
    pass


def parse(text, source="parameters"):
    """Name to value, from `name value` lines. Unknown, repeated, missing or bad names raise."""
    known = set(names()) | set(OPTIONAL)
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParamError(f"{source}:{number}: expected 'name value', read '{raw.strip()}'")
        name, text_value = fields
        if name not in known:
            raise ParamError(f"{source}:{number}: unknown parameter '{name}'")
        if name in values:
            raise ParamError(f"{source}:{number}: '{name}' given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ParamError(f"{source}:{number}: '{name}' has no number ('{text_value}')") from None
        if not math.isfinite(value):
            raise ParamError(f"{source}:{number}: '{name}' is not finite")
        if (name in POSITIVE or name.startswith(POSITIVE_ARRAYS)) and value <= 0:
            raise ParamError(f"{source}:{number}: '{name}' must be positive")
        values[name] = value
    missing = [name for name in names() if name not in values]
    if missing:
        raise ParamError(f"{source}: missing {', '.join(missing)}")
    if values["vwin_low_v"] >= values["vwin_high_v"]:
        raise ParamError(f"{source}: vwin_low_v must lie below vwin_high_v")
    return values


def read(path):
    with open(path, encoding="utf-8") as handle:
        return parse(handle.read(), str(path))


def normalised(values):
    """The text that the SystemVerilog models load: every name in order, full precision."""
    return "".join(f"{name} {values[name]:.17g}\n" for name in names())
