"""Control logic in a transistor deck, through ngspice's d_cosim and Icarus."""

import math
import os
import subprocess

import numpy as np

import icp_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRAPPER = os.path.join(ROOT, "tb", "sopquint_cosim.sv")
TOP = "sopquint_cosim"
RESET_WRAPPER = os.path.join(ROOT, "tb", "sopquint_calibrate.sv")
RESET_TOP = "sopquint_calibrate"

# Port order of the wrapper, which d_cosim follows: inputs first, then outputs.
INPUTS = ("ref_clk", "fb", "d200", "lock_wide", "pk_hi", "vlow", "vhigh")
CODES = ("band0", "band1", "band2", "band3", "trim0", "trim1", "trim2", "thr0", "thr1", "thr2",
         "icp0", "icp1", "icp2", "en_bias", "en_vco", "en_ilfm", "en_out", "hold", "mode")
STATUS = ("lock", "cal_fault")
OUTPUTS = CODES + STATUS

# the wrapper from reset: rst_n first, and the sequencer state and band count brought out
RESET_INPUTS = ("rst_n",) + INPUTS
MONITORS = tuple(f"state{bit}" for bit in range(4)) + tuple(f"count{bit}" for bit in range(10)) + ("count_valid",)
RESET_OUTPUTS = OUTPUTS + MONITORS
RESET_BAND = 8
MODE_WRITES = {"x5": 0x04, "fallback": 0x05}

MODES = ("x5", "fallback")
LIMITS = {"band": 15, "trim": 7, "thr": 7, "icp": 7}

LOCK_VECTOR = "v(lock)"

# clean lock-window cycles before lock (rtl/sopquint_sequencer.sv)
LOCK_CLEAN = 64

# bridges
INPUT_DELAY = "20p"
CLOCK_TO_OUTPUT = "300p"
INVERTER_DELAY = "1p"
TRTOL = 7
OUTPUT_EDGE = "100p"
SOURCE_RESISTANCE = "1k"
STATUS_LOAD = "10f"


class CosimError(Exception):
    pass


def sources(wrapper=WRAPPER):
    rtl = os.path.join(ROOT, "rtl")
    files = sorted(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv"))
    if not files:
        raise CosimError(f"no SystemVerilog in {rtl}")
    # The wrapper goes first, so its timescale also covers the logic.
    return [wrapper] + files


def check_codes(mode, codes):
    if mode not in MODES:
        raise CosimError(f"unknown mode '{mode}'; allowed: {', '.join(MODES)}")
    values = {}
    for name, limit in LIMITS.items():
        if name not in codes:
            raise CosimError(f"no preset code '{name}'")
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= limit:
            raise CosimError(f"preset code {name} = {value!r} is not an integer from 0 to {limit}")
        values[name] = value
    return values


def check_short(lock_short):
    if isinstance(lock_short, bool) or not isinstance(lock_short, int) or not 0 <= lock_short <= LOCK_CLEAN:
        raise CosimError(f"lock_short = {lock_short!r} is not an integer from 0 to {LOCK_CLEAN}")
    return lock_short


def start_levels(mode, codes, lock_short=0):
    """Every output of the logic at the start, 0 or 1 by name: locked, or waiting for lock
    with lock and the output enable low when lock_short is above zero."""
    values = check_codes(mode, codes)
    locked = int(check_short(lock_short) == 0)
    fallback = mode == "fallback"
    levels = {}
    for name, width in (("band", 4), ("trim", 3), ("thr", 3), ("icp", 3)):
        levels.update({f"{name}{bit}": (values[name] >> bit) & 1 for bit in range(width)})
    levels.update({"en_bias": 1, "en_vco": 1, "en_ilfm": 0 if fallback else 1, "en_out": locked,
                   "hold": 0, "mode": 1 if fallback else 0, "lock": locked, "cal_fault": 0})
    return {name: levels[name] for name in OUTPUTS}


def build(workdir, name, mode, codes, lock_short=0):
    """Compile the wrapper with the start codes into workdir/NAME.vvp."""
    values = check_codes(mode, codes)
    levels = start_levels(mode, codes, lock_short)
    parameters = [f"-P{TOP}.{key.upper()}={value}" for key, value in values.items()]
    parameters.append(f"-P{TOP}.FALLBACK={1 if mode == 'fallback' else 0}")
    parameters.append(f"-P{TOP}.INVERTED={inverted(OUTPUTS, levels)}")
    parameters.append(f"-P{TOP}.LOCK_SHORT={lock_short}")
    return compile_wrapper(workdir, name, TOP, parameters, sources())


def inverted(outputs, levels):
    return sum(1 << index for index, name in enumerate(outputs) if levels[name])


def compile_wrapper(workdir, name, top, parameters, files):
    binary = os.path.join(os.path.abspath(workdir), f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", binary] + parameters + files
    log = os.path.join(workdir, f"{name}.iverilog.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CosimError(f"iverilog did not run: {error}") from error
    if result.returncode != 0 or not os.path.exists(binary):
        text = open(log, errors="replace").read().strip().splitlines()
        raise CosimError(f"iverilog failed: {text[-1] if text else f'exit {result.returncode}'}")
    return binary


def reset_levels():
    """Every output of the wrapper from reset, 0 or 1 by name: band 8 with its icp code from the
    generated table, hold high, everything else low."""
    try:
        code = icp_table.code(RESET_BAND)
    except icp_table.TableError as error:
        raise CosimError(str(error)) from error
    levels = {name: 0 for name in RESET_OUTPUTS}
    levels.update({f"band{bit}": (RESET_BAND >> bit) & 1 for bit in range(4)})
    levels.update({f"icp{bit}": (code >> bit) & 1 for bit in range(3)})
    levels["hold"] = 1
    return levels


def build_reset(workdir, name, mode):
    """Compile the wrapper that starts from reset and writes the mode, into workdir/NAME.vvp."""
    if mode not in MODES:
        raise CosimError(f"unknown mode '{mode}'; allowed: {', '.join(MODES)}")
    parameters = [f"-P{RESET_TOP}.MODE_WRITE={MODE_WRITES[mode]}",
                  f"-P{RESET_TOP}.INVERTED={inverted(RESET_OUTPUTS, reset_levels())}"]
    return compile_wrapper(workdir, name, RESET_TOP, parameters, sources(RESET_WRAPPER))


def check_deck_arguments(vdd, icp_bits, nets):
    if not isinstance(vdd, (int, float)) or not 1.0 <= vdd <= 2.5:
        raise CosimError(f"vdd = {vdd!r} V is out of range")
    if icp_bits not in (2, 3):
        raise CosimError(f"icp_bits = {icp_bits!r}; the logic drives 3")
    for net in nets:
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise CosimError(f"net {net!r} is not a net name")


def deck_lines(corner, vdd, mode, codes, workdir, icp_bits=3, lock_short=0, reference="ref_clk"):
    """Deck lines that put the logic between the analog ports of a deck, started locked, or
    lock_short clean cycles short of lock.

    The logic reads its reference from the net reference, and fb, d200, lock_wide, pk_hi, vlow
    and vhigh, and drives the nets CODES through 1 kohm, and lock and cal_fault through 1 kohm
    into a small load. A cp with fewer icp bits than the logic leaves the upper ones undriven.
    Outputs that start high pass an XSPICE inverter (see the wrapper), so the operating point
    already has the start codes.
    """
    check_deck_arguments(vdd, icp_bits, [reference])
    binary = build(workdir, f"logic_{corner}_{mode}", mode, codes, lock_short)
    start = "started locked" if lock_short == 0 else f"{lock_short} clean cycles short of lock"
    nets = {"ref_clk": reference}
    return bridge_lines(f"control logic in d_cosim, {start} ({corner}, {mode})", binary, vdd,
                        [nets.get(name, name) for name in INPUTS], INPUTS, OUTPUTS,
                        start_levels(mode, codes, lock_short), icp_bits)


def reset_deck_lines(corner, vdd, mode, workdir, icp_bits=3, reset="rst_n", reference="ref_clk"):
    """Deck lines for the logic from reset: as deck_lines, with rst_n read from the net reset,
    the mode written three reference cycles after the release, and the sequencer state
    (state0 to state3), the band count (count0 to count9) and count_valid driven onto nets of
    those names, each into a small load and nothing else."""
    check_deck_arguments(vdd, icp_bits, [reset, reference])
    binary = build_reset(workdir, f"logic_reset_{corner}_{mode}", mode)
    nets = {"rst_n": reset, "ref_clk": reference}
    return bridge_lines(f"control logic in d_cosim from reset ({corner}, {mode})", binary, vdd,
                        [nets.get(name, name) for name in RESET_INPUTS], RESET_INPUTS, RESET_OUTPUTS,
                        reset_levels(), icp_bits)


def bridge_lines(title, binary, vdd, analog_inputs, inputs, outputs, levels, icp_bits):
    driven = [name for name in outputs
              if name not in MONITORS and not (name.startswith("icp") and int(name[3:]) >= icp_bits)]
    monitors = [name for name in outputs if name in MONITORS]
    digital_in = " ".join(f"lgi_{name}" for name in inputs)
    digital_out = " ".join(f"lgn_{name}" if levels[name] else f"lgd_{name}" for name in outputs)
    threshold = f"{vdd / 2:.4f}"

    lines = [f"* {title}",
             f"alg_in [{' '.join(analog_inputs)}] [{digital_in}] lgc_adc",
             f"alg_logic [{digital_in}] [{digital_out}] lgc_logic"]
    lines += [f"alg_inv_{name} lgn_{name} lgd_{name} lgc_inv" for name in outputs if levels[name]]
    lines += [f"alg_out [{' '.join(f'lgd_{name}' for name in driven)}] "
              f"[{' '.join(f'lg_{name}' for name in driven)}] lgc_dac"]
    if monitors:
        lines += [f"alg_monitor [{' '.join(f'lgd_{name}' for name in monitors)}] [{' '.join(monitors)}] lgc_dac"]
    lines += [f".model lgc_adc adc_bridge(in_low={threshold} in_high={threshold} "
              f"rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY})",
              f'.model lgc_logic d_cosim simulation="ivlng" sim_args=["{binary}"] '
              f"delay={CLOCK_TO_OUTPUT}",
              f".model lgc_inv d_inverter(rise_delay={INVERTER_DELAY} fall_delay={INVERTER_DELAY})",
              f".model lgc_dac dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={threshold} "
              f"t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})"]
    lines += [f"rlg_{name} lg_{name} {name} {SOURCE_RESISTANCE}" for name in driven]
    lines += [f"clg_{name} {name} 0 {STATUS_LOAD}" for name in STATUS + tuple(monitors)]

    # Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which slows
    # the transistor run and changes its time steps. The bridges and the logic need no tighter
    # truncation control, so the default is kept. This block runs before the bench's own.
    lines += [".control", f"set xtrtol={TRTOL}", ".endc"]
    return "\n".join(lines)


def lock_held(data, start, stop, vdd, vector=LOCK_VECTOR):
    """True when the lock output stays above vdd/2 at every sample from start to stop.

    data is a table of vectors with "time" (as loopmeas.read_table returns it). The window
    must lie inside the run and hold at least two samples.
    """
    time, lock = lock_vectors(data, vector)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise CosimError(f"empty lock window {start!r} to {stop!r}")
    if start < time[0] or stop > time[-1]:
        raise CosimError(f"lock window {start:.4e} to {stop:.4e} s is outside the run "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CosimError(f"fewer than two samples of {vector} in the lock window")
    return bool(np.all(lock[inside] > vdd / 2))


def lock_fall(data, after, vdd, vector=LOCK_VECTOR):
    """Time at which the lock output first crosses vdd/2 downwards after a time, or None."""
    return lock_crossing(data, after, vdd, vector, rising=False)


def lock_rise(data, after, vdd, vector=LOCK_VECTOR):
    """Time at which the lock output first crosses vdd/2 upwards after a time, or None."""
    return lock_crossing(data, after, vdd, vector, rising=True)


def lock_crossing(data, after, vdd, vector, rising):
    time, lock = lock_vectors(data, vector)
    if not time[0] <= after < time[-1]:
        raise CosimError(f"{after:.4e} s is outside the run")
    level = vdd / 2
    sign = 1.0 if rising else -1.0
    for index in np.flatnonzero(time > after):
        before, now = sign * (lock[index - 1] - level), sign * (lock[index] - level)
        if index and before < 0 <= now:
            fraction = before / (before - now)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def lock_vectors(data, vector):
    for name in ("time", vector):
        if name not in data:
            raise CosimError(f"the run wrote no vector {name}")
    time = np.asarray(data["time"], dtype=float)
    lock = np.asarray(data[vector], dtype=float)
    if time.ndim != 1 or time.shape != lock.shape or time.size < 2:
        raise CosimError(f"{vector} and time are not two equal vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(lock))):
        raise CosimError(f"{vector} holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise CosimError("time is not increasing")
    return time, lock
