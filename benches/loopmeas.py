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


def line_through(points, target):
    """Slope of a line through two (x, y) points and the x where it reaches target."""
    if len(points) != 2:
        raise MeasureError(f"a line needs two points, got {len(points)}")
    (x1, y1), (x2, y2) = points
    if x1 == x2:
        raise MeasureError("both points have the same x")
    slope = (y2 - y1) / (x2 - x1)
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError(f"slope is {slope}")
    return slope, x1 + (target - y1) / slope


def quadratic_root(points, target, near):
    """x where a parabola through three (x, y) points reaches target, the root nearest to near."""
    if len(points) != 3:
        raise MeasureError(f"a parabola needs three points, got {len(points)}")
    x = np.array([point[0] for point in points], dtype=float)
    y = np.array([point[1] for point in points], dtype=float)
    if np.unique(x).size != 3:
        raise MeasureError("two points have the same x")
    roots = np.roots(np.polyfit(x, y, 2) - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasureError(f"the parabola never reaches {target}")
    return float(roots[np.argmin(np.abs(roots - near))])


def match_edges(found, planned, tolerance):
    """Index of the planned edge that each found edge belongs to.

    Every planned edge needs exactly one found edge within tolerance, so a lost
    or extra reference edge fails here instead of shifting the count by a cycle.
    """
    found = np.asarray(found, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if planned.size == 0:
        raise MeasureError("no planned edges")
    matched = np.full(planned.size, np.nan)
    for index, edge in enumerate(planned):
        near = found[np.abs(found - edge) <= tolerance]
        if near.size != 1:
            raise MeasureError(f"{near.size} edges found near the planned edge at {edge * 1e9:.3f} ns")
        matched[index] = near[0]
    stray = found[(found > planned[0] - tolerance) & (found < planned[-1] + tolerance)]
    if stray.size != planned.size:
        raise MeasureError(f"{stray.size - planned.size} edges between the planned ones")
    return matched


def pre_step(errors, vctrl):
    """Spread of the phase errors before the step and the drift of vctrl over them."""
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.size < 2 or errors.size != vctrl.size:
        raise MeasureError("pre-step cycles need two or more errors, one vctrl sample each")
    if not np.all(np.isfinite(errors)):
        return math.nan, float(vctrl[-1] - vctrl[0])
    return float(errors.max() - errors.min()), float(vctrl[-1] - vctrl[0])


def pulse_widths(time, signal, level):
    """(start, width) of each pulse above level, from a rising crossing to the next falling one."""
    rises = rising_edges(time, signal, level)
    falls = rising_edges(time, -np.asarray(signal, dtype=float), -level)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append((float(rise), float(later[0] - rise)))
    return widths


def cycle_samples(time, signal, instants):
    """Running integral of signal, sampled at the given instants."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    area = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) * np.diff(time) / 2)])
    return sample_at(time, area, instants)


def cycle_means(time, signal, boundaries):
    """Mean of signal over each interval between successive boundaries, at the interval's middle."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasureError("cycle means need two or more increasing boundaries")
    area = cycle_samples(time, signal, boundaries)
    return (boundaries[1:] + boundaries[:-1]) / 2, np.diff(area) / np.diff(boundaries)


def lowpass(time, signal, tau):
    """First-order low-pass of a sampled signal, exact for a linear signal between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    out = np.empty_like(signal)
    out[0] = signal[0]
    for index in range(1, signal.size):
        dt = time[index] - time[index - 1]
        decay = math.exp(-dt / tau)
        slope = (signal[index] - signal[index - 1]) / dt
        out[index] = (signal[index] - slope * tau
                      + (out[index - 1] - signal[index - 1] + slope * tau) * decay)
    return out


def tune_lag(time, frequency, voltage, resolution, taus=None):
    """Lag of an oscillator's frequency behind its control voltage, as one RC time constant.

    frequency and voltage are means over the same intervals, centred on time.
    For each trial time constant the frequency is fitted as a line in the
    low-passed voltage, and the one with the least residual is kept. A lag
    shorter than resolution (a few samples) cannot be told from none and is
    returned as 0.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 8 or frequency.size != time.size or voltage.size != time.size:
        raise MeasureError("the lag fit needs eight or more samples of frequency and voltage")
    if not voltage.max() - voltage.min() > 0:
        raise MeasureError("the control voltage did not move")
    if taus is None:
        taus = np.geomspace(0.05e-9, 400e-9, 300)
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(voltage), lowpass(time, voltage, tau)])
        solution, _, _, _ = np.linalg.lstsq(basis, frequency, rcond=None)
        residual = float(np.sum((basis @ solution - frequency) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution[1])
    _, tau, gain = best
    if tau == taus[-1]:
        raise MeasureError(f"the lag {tau * 1e9:.0f} ns is at the end of the search")
    return (0.0 if tau < resolution else float(tau)), float(gain)


def tune_load(time, charge, voltage, tau, resolution):
    """Capacitance of a control node, split into a direct part and a branch with time constant tau.

    charge and voltage are sampled once an oscillator cycle, so the ripple at
    the oscillator's harmonics drops out of their differences. Below resolution
    the branch cannot be told from the direct part, and the whole load is
    returned as direct with no branch.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 8 or charge.size != time.size or voltage.size != time.size:
        raise MeasureError("the load fit needs eight or more samples of charge and voltage")
    moved = voltage - voltage[0]
    if not np.abs(moved).max() > 0:
        raise MeasureError("the control voltage did not move")
    charge = charge - charge[0]
    if tau < resolution:
        total = float(np.dot(moved, charge) / np.dot(moved, moved))
        if total <= 0:
            raise MeasureError(f"load of {total:.3e} F is not physical")
        return {"c_direct": total, "c_branch": None}
    branch = lowpass(time, voltage, tau)
    basis = np.column_stack([moved, branch - branch[0]])
    (c_direct, c_branch), _, _, _ = np.linalg.lstsq(basis, charge, rcond=None)
    if c_direct < 0 or c_branch <= 0:
        raise MeasureError(f"capacitances {c_direct:.3e} and {c_branch:.3e} F are not physical")
    return {"c_direct": float(c_direct), "c_branch": float(c_branch)}


def crossings(time, signal, level=0.0):
    """Times where signal crosses level in either direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    index = np.nonzero(np.sign(signal[1:]) != np.sign(signal[:-1]))[0]
    index = index[signal[index] != signal[index + 1]]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def chain_delay(outputs, stages):
    """Mean delay from the input of a chain of stages to each output edge.

    stages lists each stage's input crossings, from the output back to the
    chain's input. From every output edge the trace steps back to the last
    crossing before it at each stage, which holds while every stage is faster
    than half of its input period.
    """
    outputs = np.asarray(outputs, dtype=float)
    stages = [np.sort(np.asarray(stage, dtype=float)) for stage in stages]
    if not stages:
        raise MeasureError("a chain needs one stage or more")
    delays = []
    for edge in outputs:
        point = edge
        for stage in stages:
            before = stage[stage < point]
            if before.size == 0:
                point = None
                break
            point = before[-1]
        if point is not None:
            delays.append(edge - point)
    if not delays:
        raise MeasureError("no output edge traces back through every stage")
    return float(np.mean(delays))


def read_step_csv(path):
    """Cycle numbers and phase errors in seconds from a step response file (cycle,error_ps)."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].replace(" ", "") != "cycle,error_ps":
        raise MeasureError(f"{path}: the header is not 'cycle,error_ps'")
    cycles, errors = [], []
    for line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError(line)
            cycles.append(int(fields[0]))
            errors.append(float(fields[1]) * 1e-12)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
    cycles = np.array(cycles)
    errors = np.array(errors)
    if cycles.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"{path}: no rows or non-finite errors")
    if np.any(np.diff(cycles) != 1):
        raise MeasureError(f"{path}: cycles do not run one by one")
    return cycles, errors


def step_error_pct(transistor_after, model, step):
    """Largest difference between two phase-error responses after a step, as a share of it.

    transistor_after holds the transistor run's error about its own offset, in
    units of the step, from the first cycle after the step. model is (cycles,
    errors) from read_step_csv; its offset is the mean of its cycles before the
    step. Both must cover the same cycles after the step.
    """
    transistor_after = np.asarray(transistor_after, dtype=float)
    cycles, errors = model
    before = errors[cycles < 0]
    if before.size == 0:
        raise MeasureError("the model's response has no cycle before the step")
    relative = (errors[cycles >= 0] - before.mean()) / step
    if relative.size < transistor_after.size:
        raise MeasureError(f"the model covers {relative.size} cycles after the step, "
                           f"{transistor_after.size} needed")
    if cycles[cycles >= 0][0] != 0:
        raise MeasureError("the model's response does not start at cycle 0 after the step")
    difference = np.abs(transistor_after - relative[:transistor_after.size])
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a cycle of either response has no error")
    return float(difference.max() * 100)
