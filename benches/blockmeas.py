"""Tuning, harmonic, trim and spur figures of the block benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


# tuning curves

def tuning_figures(curves, multiple=5):
    """Range, overlap and gain of a set of bands.

    curves maps each band code to a list of (vtune, frequency) points. The
    bands are adjacent by code, as the band search steps them, so a gap
    between codes n and n+1 gives a negative overlap.
    """
    if len(curves) < 2:
        raise MeasureError("at least two bands are needed")
    codes = sorted(curves)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"band codes are not consecutive: {codes}")
    spans = {}
    gains = {}
    for code in codes:
        points = sorted(curves[code])
        if len(points) < 2:
            raise MeasureError(f"band {code} has {len(points)} points")
        vtune = np.array([point[0] for point in points], dtype=float)
        freq = np.array([point[1] for point in points], dtype=float)
        if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
            raise MeasureError(f"band {code} has a missing or non-positive frequency")
        if np.any(np.diff(vtune) <= 0):
            raise MeasureError(f"band {code} repeats a vtune point")
        spans[code] = (float(freq.min()), float(freq.max()))
        if spans[code][1] <= spans[code][0]:
            raise MeasureError(f"band {code} does not tune")
        gains[code] = float((freq[-1] - freq[0]) / (vtune[-1] - vtune[0]))

    overlaps = []
    for low, high in zip(codes, codes[1:]):
        (lo_a, hi_a), (lo_b, hi_b) = spans[low], spans[high]
        shared = min(hi_a, hi_b) - max(lo_a, lo_b)
        narrower = min(hi_a - lo_a, hi_b - lo_b)
        overlaps.append((low, high, 100.0 * shared / narrower))
    worst = min(overlaps, key=lambda item: item[2])
    return {
        "fout_min": multiple * min(span[0] for span in spans.values()),
        "fout_max": multiple * max(span[1] for span in spans.values()),
        "overlap_min_pct": worst[2],
        "overlap_pair": worst[:2],
        "overlaps": overlaps,
        "spans": spans,
        "gains": gains,
    }


# edges and windows

def crossings(time, signal, level=0.0):
    """Rising crossings of level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a crossing search needs two equal vectors")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, least=4):
    """Mean frequency from the first to the last rising zero crossing in a window."""
    edges = crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"{edges.size} crossings between {start:.3e} and {stop:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds non-finite values")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples in the window")
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return t, v


def harmonic(time, signal, freq, start, stop, detrend=False):
    """Peak amplitude of the component at freq over the window (trapezoids on the run's own steps).

    With detrend, a straight line through the window is taken off first, so
    that a slow drift does not leak into the component.
    """
    t, v = _window(time, signal, start, stop)
    if detrend:
        v = v - np.polyval(np.polyfit(t - start, v, 1), t - start)
    phase = 2 * np.pi * freq * t
    span = stop - start
    real = np.trapezoid(v * np.cos(phase), t) * 2 / span
    imag = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return float(math.hypot(real, imag))


def harmonics(time, signal, fundamental, orders, start, cycles, detrend=False):
    """Amplitudes of the given orders over a whole number of fundamental cycles from start."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of cycles")
    stop = start + cycles / fundamental
    return {order: harmonic(time, signal, order * fundamental, start, stop, detrend) for order in orders}


def half_swing(time, signal, start, stop):
    """Half the peak-to-peak value over a window."""
    _, v = _window(time, signal, start, stop)
    return float((v.max() - v.min()) / 2)


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} has no level in dB")
    return 20 * math.log10(ratio)


# multiplier figures

def rejection(amplitudes, wanted, others):
    """Wanted harmonic over the largest of the others, in dB."""
    missing = [order for order in [wanted, *others] if order not in amplitudes]
    if missing:
        raise MeasureError(f"no amplitude for order {missing}")
    largest = max(amplitudes[order] for order in others)
    if not largest > 0:
        raise MeasureError(f"no level to compare with order {wanted}")
    return db(amplitudes[wanted] / largest)


def period_spread(time, signal, start, stop):
    """Peak-to-peak spread of the periods between rising zero crossings in a window."""
    edges = crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasureError(f"{edges.size} crossings between {start:.3e} and {stop:.3e} s")
    periods = np.diff(edges)
    return float(periods.max() - periods.min()), float(periods.mean())


def window_swings(time, signal, windows):
    """Peak-to-peak value in each (start, stop) window, in mV for a signal in V."""
    if not windows:
        raise MeasureError("no window given")
    return [2000 * half_swing(time, signal, start, stop) for start, stop in windows]


def pass_flags(swings, ladder):
    """pk_hi of every code at every threshold code: the swing above that threshold's level."""
    if not swings or not ladder:
        raise MeasureError("no swing or no threshold")
    if not all(math.isfinite(swing) and swing >= 0 for swing in swings):
        raise MeasureError(f"a swing is missing or negative: {swings}")
    return {threshold: [swing > level for swing in swings] for threshold, level in enumerate(ladder)}


def ilo_loop_gain(gm, peak_ohm):
    """Small-signal loop gain of a cross-coupled pair from its gm and the tank's peak impedance.

    The pair adds -gm/2 across the tank, so the peak impedance with the pair
    running is 1/(gloss - gm/2), and the loop gain is gm/2 over gloss.
    """
    if not gm > 0 or not peak_ohm > 0:
        raise MeasureError(f"gm {gm} S and peak impedance {peak_ohm} ohm give no loop gain")
    return (gm / 2) / (1 / peak_ohm + gm / 2)


def longest_run(flags):
    """First and last index of the longest run of true flags, the lower one on a tie."""
    best = None
    start = None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


def choose_trim(passes, codes=8):
    """Trim code by the logic's rule, or None when no code passes any threshold.

    passes maps each threshold code to the pk_hi flags of the trim codes. The
    highest threshold with a passing code wins. Its longest run gives its
    centre code, or its end code when the run touches code 0 or the last code.
    """
    for threshold in sorted(passes, reverse=True):
        flags = list(passes[threshold])
        if len(flags) != codes:
            raise MeasureError(f"threshold {threshold} has {len(flags)} flags, {codes} expected")
        run = longest_run(flags)
        if run is None:
            continue
        first, last = run
        if first == 0 and last == codes - 1:
            return threshold, (first + last) // 2
        if first == 0:
            return threshold, 0
        if last == codes - 1:
            return threshold, codes - 1
        return threshold, (first + last) // 2
    return None


# reference spur

def spur_dbc(time, vtune, fref, kvco, start, cycles):
    """Sideband of the fref component of the vtune ripple at the oscillator, in dBc.

    The deviation is Kvco times the peak amplitude of that component, and each
    sideband of a small FM is the deviation over twice the modulating frequency.
    """
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco} Hz/V")
    amplitude = harmonics(time, vtune, fref, [1], start, cycles, detrend=True)[1]
    return db(kvco * amplitude / (2 * fref)), amplitude
