"""Calibration figures from a transistor run with the logic acting, and from the model's log."""

import math
import re

import numpy as np

import loopmeas

STATES = ("BIAS", "BAND_START", "BAND_SETTLE", "BAND_COUNT", "ACQUIRE", "ACQUIRE_RUN", "TRIM",
          "LOCK_WAIT", "LOCKED", "FAULT")
BAND_COUNT = STATES.index("BAND_COUNT")

# A bus value counts once it has held this long, so a sample on a switching edge is never read.
SETTLE = 0.5e-9


class MeasureError(Exception):
    pass


def read_progress(path):
    """Rows of a progress file: a header line of column names, then one line a mark.

    A last line cut short by a run still writing is left out. Any other line that does not
    parse fails.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = text.split("\n")
    complete = text.endswith("\n")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        last = number == len(lines)
        if fields[0] != "progress" or len(fields) != len(header) + 1:
            if last and not complete:
                break
            raise MeasureError(f"{path} line {number}: '{line.strip()}'")
        try:
            rows.append([float(value) for value in fields[1:]])
        except ValueError:
            raise MeasureError(f"{path} line {number}: '{line.strip()}'") from None
    if not rows:
        raise MeasureError(f"{path}: no progress yet")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_run_table(table, end):
    """The run's table up to the last simulated time, which the file end holds."""
    try:
        text = open(end).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {end}: {error}") from error
    try:
        last = float(text[0]) if len(text) == 1 else math.nan
    except ValueError:
        last = math.nan
    if not math.isfinite(last) or last <= 0:
        raise MeasureError(f"{end}: '{' '.join(text)}' is not a time")
    try:
        data = loopmeas.read_table(table)
    except loopmeas.MeasureError as error:
        raise MeasureError(str(error)) from error
    kept = data["time"] <= last * (1 + 1e-9)
    if np.count_nonzero(kept) < 2 or data["time"][-1] < last * (1 - 1e-9) - 1e-9:
        raise MeasureError(f"{table} does not reach the end of the run at {last * 1e9:.1f} ns")
    return {name: vector[kept] for name, vector in data.items()}


def bus(data, prefix, width, vdd):
    """A code at every sample, from its bit vectors v(prefix0) upwards."""
    code = np.zeros(len(data["time"]), dtype=int)
    for bit in range(width):
        name = f"v({prefix}{bit})"
        if name not in data:
            raise MeasureError(f"no vector {name}")
        code += (np.asarray(data[name]) > vdd / 2).astype(int) << bit
    return code


def runs(time, code, settle=SETTLE):
    """(value, first time, last time) of each run of equal samples that holds at least settle,
    with neighbouring runs of the same value joined."""
    time = np.asarray(time, dtype=float)
    if time.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(code) != 0) + 1
    starts = np.concatenate(([0], breaks))
    ends = np.concatenate((breaks - 1, [time.size - 1]))
    found = []
    for start, end in zip(starts, ends):
        if time[end] - time[start] < settle:
            continue
        value = int(code[start])
        if found and found[-1][0] == value:
            found[-1] = (value, found[-1][1], float(time[end]))
        else:
            found.append((value, float(time[start]), float(time[end])))
    return found


def value_at(time, signal, at):
    """The sample at or just before a time."""
    index = int(np.searchsorted(time, at, side="right")) - 1
    if index < 0:
        raise MeasureError(f"no sample at {at * 1e9:.3f} ns")
    return float(signal[index])


def first_rise(time, signal, level, after):
    above = np.asarray(signal) > level
    for index in np.flatnonzero((np.asarray(time) > after) & above):
        if index > 0 and not above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def calibration(data, vdd, analog):
    """Figures of the calibration in a table of the run (full, or sampled at the progress marks).

    analog maps a figure name (vctrl, c1, vbias) to its vector. Each count window gives its band
    code, the count and valid flag as the logic read them when the window closed, and the analog
    values there. Times are from the release of rst_n.
    """
    for name in ["time", "v(rst_n)", "v(lock)"] + list(analog.values()):
        if name not in data:
            raise MeasureError(f"no vector {name}")
    time = np.asarray(data["time"], dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    release = first_rise(time, data["v(rst_n)"], vdd / 2, time[0] - 1.0)
    if release is None:
        raise MeasureError("rst_n never rises")

    state = bus(data, "state", 4, vdd)
    band = bus(data, "band", 4, vdd)
    count = bus(data, "count", 10, vdd)
    valid = np.asarray(data["v(count_valid)"]) > vdd / 2 if "v(count_valid)" in data else None
    if valid is None:
        raise MeasureError("no vector v(count_valid)")

    steps = []
    if "v(en_bias)" in data:
        bias = first_rise(time, data["v(en_bias)"], vdd / 2, release)
        if bias is not None:
            steps.append(("en_bias", bias - release))
    for value, start, _ in runs(time, state):
        if value >= len(STATES):
            raise MeasureError(f"state code {value} at {start * 1e9:.1f} ns is not a sequencer state")
        if start > release:
            steps.append((STATES[value], start - release))

    windows = []
    state_runs = runs(time, state)
    for index, (value, start, end) in enumerate(state_runs):
        if value != BAND_COUNT or index + 1 >= len(state_runs):
            continue
        closed = state_runs[index + 1][1]
        read_at = closed + SETTLE
        window = {"band": int(band[int(np.searchsorted(time, end, side="right")) - 1]),
                  "count": int(count[int(np.searchsorted(time, read_at, side="right")) - 1]),
                  "valid": bool(valid[int(np.searchsorted(time, read_at, side="right")) - 1]),
                  "end": closed - release}
        for name, vector in analog.items():
            window[name] = value_at(time, data[vector], closed)
        windows.append(window)

    figures = {"release": release, "end": float(time[-1]) - release, "steps": steps, "windows": windows}
    entered = [start for value, start, _ in state_runs if value == STATES.index("ACQUIRE")]
    figures["band_found"] = int(band[int(np.searchsorted(time, entered[0] + SETTLE, side="right")) - 1]) \
        if entered else None
    lock = first_rise(time, data["v(lock)"], vdd / 2, release)
    figures["lock"] = None if lock is None else lock - release
    figures["band_at_lock"] = None if lock is None else int(band[int(np.searchsorted(time, lock, side="right")) - 1])
    figures["band_at_end"] = int(band[-1])
    figures["state_at_end"] = STATES[state[-1]] if state[-1] < len(STATES) else str(state[-1])
    for name, vector in analog.items():
        figures[f"{name}_at_end"] = float(data[vector][-1])
    return figures


MODEL_LINE = re.compile(r"^(-?[0-9.]+) ns: state (\d+) band (\d+) trim (\d+) thr (\d+) count (\d+) "
                        r"vctrl (-?[0-9.]+) c1 (-?[0-9.]+) vvar (-?[0-9.]+) f_osc (-?[0-9.]+) MHz$")
MODEL_RELEASE = re.compile(r"^(-?[0-9.]+) ns: reset released$")
MODEL_LOCK = re.compile(r"^(\S+) lock after ([0-9.]+) us, band (\d+) trim (\d+) thr (\d+)$")


def model_calibration(text, period):
    """The same figures from the model testbench's verbose log.

    The testbench prints a state one reference cycle after the sequencer enters it, with the
    values of that moment, so a step's time is the line's less one period, and a window's count
    and the analog values are those of the line that follows its BAND_COUNT line.
    """
    release = None
    lines = []
    lock = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error:"):
            raise MeasureError(f"model: {line}")
        found = MODEL_RELEASE.match(line)
        if found:
            release = float(found.group(1)) * 1e-9
            continue
        found = MODEL_LINE.match(line)
        if found:
            values = [float(value) for value in found.groups()]
            lines.append({"time": values[0] * 1e-9, "state": int(values[1]), "band": int(values[2]),
                          "count": int(values[5]), "vctrl": values[6], "c1": values[7], "vvar": values[8]})
            continue
        found = MODEL_LOCK.match(line)
        if found:
            lock = float(found.group(2)) * 1e-6
            continue
        if re.match(r"^-?[0-9.]+ ns: state", line):
            raise MeasureError(f"model: unparsed line '{line}'")
    if release is None:
        raise MeasureError("model: no release line")
    if not lines:
        raise MeasureError("model: no state lines")
    steps = []
    windows = []
    for index, entry in enumerate(lines):
        if entry["state"] >= len(STATES):
            raise MeasureError(f"model: state code {entry['state']}")
        steps.append((STATES[entry["state"]], entry["time"] - period - release))
        if entry["state"] == BAND_COUNT and index + 1 < len(lines):
            after = lines[index + 1]
            windows.append({"band": entry["band"], "count": after["count"], "valid": True,
                            "end": after["time"] - period - release, "vctrl": after["vctrl"], "c1": after["c1"],
                            "vvar": after["vvar"]})
    # lock rises on the entry to LOCKED, which the log dates to the reference edge, where the
    # testbench's own figure polls every 10 ns
    acquire = [entry for entry in lines if entry["state"] == STATES.index("ACQUIRE")]
    locked = [at for name, at in steps if name == "LOCKED"]
    if lock is None and locked:
        raise MeasureError("model: LOCKED without a lock line")
    return {"release": release, "steps": steps, "windows": windows,
            "lock": locked[0] if locked else None,
            "band_found": acquire[0]["band"] if acquire else None,
            "band_at_lock": lines[-1]["band"] if locked else None}


def ns(value):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value * 1e9:.1f}"


def volts(value):
    return "-" if value is None else f"{value:.3f}"


def paired_steps(first, second):
    """(name, occurrence, time in first, time in second) for every step of either list, the nth
    entry of a state in one beside the nth of the same state in the other, in time order."""
    def keyed(steps):
        seen = {}
        result = {}
        for name, at in steps:
            seen[name] = seen.get(name, 0) + 1
            result[(name, seen[name])] = at
        return result

    mine, theirs = keyed(first), keyed(second)
    keys = sorted(set(mine) | set(theirs), key=lambda key: min(value for value in (mine.get(key), theirs.get(key))
                                                               if value is not None))
    return [(name, occurrence, mine.get((name, occurrence)), theirs.get((name, occurrence)))
            for name, occurrence in keys]


def table_text(run, model, title):
    """The two runs side by side, one row a figure."""
    rows = [("figure", "transistors", "model")]
    rows.append(("simulated to (ns after release)", ns(run.get("end")), "-"))
    def code(figures, key):
        return "-" if not figures or figures.get(key) is None else str(figures[key])

    rows.append(("band after the search", code(run, "band_found"), code(model, "band_found")))
    rows.append(("band at lock", code(run, "band_at_lock"), code(model, "band_at_lock")))
    rows.append(("time to lock (ns)", ns(run.get("lock")), ns(model.get("lock") if model else None)))
    model_windows = model["windows"] if model else []
    for index in range(max(len(run["windows"]), len(model_windows))):
        mine = run["windows"][index] if index < len(run["windows"]) else None
        theirs = model_windows[index] if index < len(model_windows) else None

        def pick(window, key, form):
            return "-" if window is None else form(window[key])

        label = f"window {index + 1}"
        rows.append((f"{label} band", pick(mine, "band", str), pick(theirs, "band", str)))
        rows.append((f"{label} count", pick(mine, "count", lambda v: str(v) if mine["valid"] else f"{v} (invalid)"),
                     pick(theirs, "count", str)))
        rows.append((f"{label} end (ns)", pick(mine, "end", ns), pick(theirs, "end", ns)))
        rows.append((f"{label} vctrl (V)", pick(mine, "vctrl", volts), pick(theirs, "vctrl", volts)))
        rows.append((f"{label} C1 (V)", pick(mine, "c1", volts), pick(theirs, "c1", volts)))
        rows.append((f"{label} vbias / model vvar (V)", pick(mine, "vbias", volts), pick(theirs, "vvar", volts)))
    for key in ("vctrl", "c1", "vbias"):
        rows.append((f"{key} at the end (V)", volts(run.get(f"{key}_at_end")), "-"))

    for name, occurrence, mine, theirs in paired_steps(run["steps"], model["steps"] if model else []):
        label = name if occurrence == 1 else f"{name} {occurrence}"
        rows.append((f"{label} (ns)", ns(mine), ns(theirs)))

    width = [max(len(row[column]) for row in rows) for column in range(3)]
    lines = [title, ""]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width[column]) for column, cell in enumerate(row)).rstrip())
        if number == 0:
            lines.append("  ".join("-" * size for size in width))
    return "\n".join(lines) + "\n"
