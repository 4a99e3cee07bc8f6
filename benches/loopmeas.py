"""Edge timing and lock figures from ngspice wrdata tables."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not fit {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_edges(time, signal, level, hysteresis=0.0):
    """Times where signal crosses level upwards, interpolated linearly.

    After a crossing, the next one counts only once the signal has been below
    level - hysteresis, so ringing on a slow edge is not counted twice. A signal
    that starts anywhere below level is armed, since a circuit reading it sees
    its first rise as an edge.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("edge search needs two equal vectors")
    edges = []
    armed = signal[0] < level
    for index in range(1, time.size):
        if not armed:
            armed = signal[index] < level - hysteresis
            continue
        if signal[index - 1] < level <= signal[index]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def phase_errors(ref_edges, fb_edges, period):
    """Feedback minus reference edge time, one value a reference edge.

    Each reference edge takes the nearest feedback edge. A reference edge with
    no feedback edge within half a period, or with two, gets nan, which marks
    a wrong count.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = np.full(ref_edges.size, np.nan)
    for index, edge in enumerate(ref_edges):
        near = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if near.size == 1:
            errors[index] = near[0] - edge
    return errors


def lock_figures(errors, step_index, step, hold_cycles=10, sign_cycles=10):
    """Offset, count, sign and hold figures of a run with a reference step.

    errors holds one feedback-minus-reference time a reference cycle. The
    reference is delayed by step from cycle step_index on, so the loop must
    bring the error from -step back to the offset measured before the step.
    """
    errors = np.asarray(errors, dtype=float)
    if step <= 0:
        raise MeasureError("the step must be positive")
    if step_index < 2 or errors.size < step_index + max(hold_cycles, sign_cycles) + 1:
        raise MeasureError(f"{errors.size} cycles are too few for a step at cycle {step_index}")
    count_ok = bool(np.all(np.isfinite(errors)))
    before = errors[:step_index]
    offset = float(np.nanmean(before)) if np.any(np.isfinite(before)) else math.nan
    relative = (errors - offset) / step
    after = relative[step_index:]
    first = after[0]
    # the first cycle after the step must show the step itself, with its sign
    sign_ok = bool(
        count_ok
        and first < -0.5
        and np.any(np.abs(after[1:sign_cycles + 1]) <= 0.5)
    )
    tail = relative[-hold_cycles:]
    held = bool(count_ok and np.all(np.abs(tail) <= 0.2))
    return {
        "offset_ps": offset * 1e12,
        "count_ok": count_ok,
        "sign_ok": sign_ok,
        "held": held,
        "tail_pct": float(np.max(np.abs(tail)) * 100) if count_ok else math.nan,
        "relative": relative,
    }


def settled(errors, step_index, step, cycles=20, window=0.02):
    """True when the last cycles stay within window of the step about the offset."""
    figures = lock_figures(errors, step_index, step)
    if not figures["count_ok"]:
        return False, figures
    tail = figures["relative"][-cycles:]
    return bool(np.all(np.abs(tail) <= window)), figures


def count_cycles(time, signal, start, stop, level=0.0, hysteresis=0.0):
    """Rising crossings of level between start and stop."""
    edges = rising_edges(time, signal, level, hysteresis)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def window(time, signal, start, stop, least):
    """The samples of signal from start to stop, at least the given number."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"too few samples between {start} and {stop}")
    return time[inside], signal[inside]


def peak_to_peak(time, signal, start, stop):
    _, v = window(time, signal, start, stop, 4)
    return float(v.max() - v.min())


def mean_over(time, signal, start, stop):
    """Time average of signal between start and stop (trapezoids)."""
    t, v = window(time, signal, start, stop, 2)
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return float(area / (t[-1] - t[0]))


def frequency(time, signal, start, stop, level=0.0):
    """Mean frequency from the first to the last rising crossing in a window."""
    edges = rising_edges(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges between {start} and {stop}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample_at(time, signal, instants):
    """Signal interpolated at the given instants, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the run")
    return np.interp(instants, time, np.asarray(signal, dtype=float))
