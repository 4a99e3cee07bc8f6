import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blockmeas  # noqa: E402

VTUNES = (0.4, 0.85, 1.3)


def bands(steps, kvco=20e6, top=880e6):
    """Linear bands, each lower than the last by the given steps (Hz)."""
    curves = {}
    centre = top
    for code in range(len(steps) + 1):
        curves[code] = [(v, centre + kvco * (v - 0.85)) for v in VTUNES]
        if code < len(steps):
            centre -= steps[code]
    return curves


def uneven_time(stop, count, seed=1):
    """Sample times with uneven steps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# tuning

def test_tuning_known_range_overlap_and_gain():
    figures = blockmeas.tuning_figures(bands([9e6] * 15))
    assert figures["overlap_min_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["fout_max"] == pytest.approx(5 * (880e6 + 9e6), rel=1e-6, abs=0)
    assert figures["fout_min"] == pytest.approx(5 * (880e6 - 15 * 9e6 - 9e6), rel=1e-6, abs=0)
    assert all(gain == pytest.approx(20e6, rel=1e-6, abs=0) for gain in figures["gains"].values())


@pytest.mark.parametrize("where", [0, 14])
def test_tuning_smallest_overlap_found_first_or_last(where):
    steps = [9e6] * 15
    steps[where] = 14.4e6
    figures = blockmeas.tuning_figures(bands(steps))
    assert figures["overlap_min_pct"] == pytest.approx(20.0, abs=1e-6)
    assert figures["overlap_pair"] == (where, where + 1)


def test_tuning_gap_is_negative_overlap():
    figures = blockmeas.tuning_figures(bands([9e6, 27e6, 9e6]))
    assert figures["overlap_min_pct"] == pytest.approx(-50.0, abs=1e-6)


def test_tuning_falling_gain_keeps_its_sign():
    curves = bands([9e6] * 3, kvco=-20e6)
    figures = blockmeas.tuning_figures(curves)
    assert figures["gains"][0] == pytest.approx(-20e6, rel=1e-6, abs=0)
    assert figures["overlap_min_pct"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing_band", "nan", "one_point", "flat", "repeated_vtune"])
def test_tuning_refuses_bad_tables(damage):
    curves = bands([9e6] * 4)
    if damage == "missing_band":
        del curves[2]
    elif damage == "nan":
        curves[1][1] = (0.85, math.nan)
    elif damage == "one_point":
        curves[3] = curves[3][:1]
    elif damage == "flat":
        curves[0] = [(v, 800e6) for v in VTUNES]
    else:
        curves[0][1] = (0.4, curves[0][1][1])
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.tuning_figures(curves)


def test_frequency_of_a_known_sine():
    t = uneven_time(30e-9, 20000)
    f = blockmeas.frequency(t, np.sin(2 * np.pi * 790.25e6 * t), 10e-9, 30e-9)
    assert f == pytest.approx(790.25e6, rel=1e-5, abs=0)


def test_frequency_needs_edges():
    t = np.linspace(0, 30e-9, 3000)
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.frequency(t, np.full_like(t, 0.3), 10e-9, 30e-9)


# harmonics

FIN = 800e6


def multiplier_wave(t, a5=0.3, a4=0.01, a6=0.003):
    w = 2 * np.pi * FIN
    return (a5 * np.sin(5 * w * t) + a4 * np.sin(4 * w * t + 0.7) + a6 * np.cos(6 * w * t)
            + 0.02 * np.sin(w * t + 1.1) + 0.015 * np.sin(3 * w * t))


def test_harmonics_known_levels():
    t = uneven_time(20e-9, 40000)
    amplitudes = blockmeas.harmonics(t, multiplier_wave(t), FIN, [1, 2, 3, 4, 5, 6], 10e-9, 2)
    assert amplitudes[5] == pytest.approx(0.3, rel=2e-3)
    assert amplitudes[4] == pytest.approx(0.01, rel=2e-2)
    assert blockmeas.rejection(amplitudes, 5, [4]) == pytest.approx(29.54, abs=0.1)
    assert blockmeas.rejection(amplitudes, 5, [6]) == pytest.approx(40.0, abs=0.1)
    assert blockmeas.rejection(amplitudes, 5, [1, 2, 3, 4]) == pytest.approx(20 * math.log10(0.3 / 0.02), abs=0.1)


@pytest.mark.parametrize("order", [[1, 2, 3, 4], [4, 3, 2, 1]])
def test_rejection_takes_the_largest_other_in_either_order(order):
    amplitudes = {1: 0.02, 2: 0.001, 3: 0.004, 4: 0.002, 5: 0.4}
    assert blockmeas.rejection(amplitudes, 5, order) == pytest.approx(26.02, abs=0.01)
    amplitudes = {1: 0.002, 2: 0.001, 3: 0.004, 4: 0.02, 5: 0.4}
    assert blockmeas.rejection(amplitudes, 5, order) == pytest.approx(26.02, abs=0.01)


@pytest.mark.parametrize("damage", ["outside", "nan", "part_cycle", "missing_order"])
def test_harmonics_refuse_bad_input(damage):
    t = uneven_time(20e-9, 20000)
    wave = multiplier_wave(t)
    if damage == "outside":
        call = lambda: blockmeas.harmonics(t, wave, FIN, [5], 18e-9, 2)  # noqa: E731
    elif damage == "nan":
        wave[5000] = math.nan
        call = lambda: blockmeas.harmonics(t, wave, FIN, [5], 10e-9, 2)  # noqa: E731
    elif damage == "part_cycle":
        call = lambda: blockmeas.harmonics(t, wave, FIN, [5], 10e-9, 1.5)  # noqa: E731
    else:
        call = lambda: blockmeas.rejection({5: 0.3, 4: 0.01}, 5, [4, 6])  # noqa: E731
    with pytest.raises(blockmeas.MeasureError):
        call()


def test_level_of_nothing_is_refused():
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.rejection({5: 0.3, 4: 0.0}, 5, [4])


def test_half_swing_and_window():
    t = uneven_time(10e-9, 20000)
    wave = 0.1 + 0.25 * np.sin(2 * np.pi * 4e9 * t)
    assert blockmeas.half_swing(t, wave, 5e-9, 6e-9) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_window_swings_keep_their_order(order):
    t = uneven_time(10e-9, 40000)
    amplitude = np.where(t < 5e-9, 0.05, 0.12)
    wave = 0.9 + amplitude * np.sin(2 * np.pi * 4e9 * t)
    windows = [(3e-9, 4e-9), (8e-9, 9e-9)][::order]
    swings = blockmeas.window_swings(t, wave, windows)
    assert swings == pytest.approx([100.0, 240.0][::order], rel=2e-3)


def test_window_swings_refuse_no_window_or_a_window_outside():
    t = uneven_time(10e-9, 2000)
    wave = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.window_swings(t, wave, [])
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.window_swings(t, wave, [(9.5e-9, 10.5e-9)])


def test_pass_flags_against_the_ladder():
    flags = blockmeas.pass_flags([49.0, 50.0, 81.0, 300.0], (50, 80, 110, 140, 200, 280))
    assert flags[0] == [False, False, True, True]
    assert flags[1] == [False, False, True, True]
    assert flags[2] == [False, False, False, True]
    assert flags[5] == [False, False, False, True]
    assert sorted(flags) == [0, 1, 2, 3, 4, 5]


@pytest.mark.parametrize("swings", [[], [100.0, math.nan], [100.0, -5.0]])
def test_pass_flags_refuse_a_bad_swing(swings):
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.pass_flags(swings, (50, 80))


def test_ilo_loop_gain_known_values():
    # gm/2 of 4 mS against 1 mS left at the peak: gloss is 5 mS
    assert blockmeas.ilo_loop_gain(8e-3, 1000.0) == pytest.approx(0.8)
    assert blockmeas.ilo_loop_gain(4e-3, 1000.0) == pytest.approx(2 / 3)
    assert blockmeas.ilo_loop_gain(8e-3, 250.0) == pytest.approx(0.5)


@pytest.mark.parametrize("gm, peak", [(0.0, 1000.0), (8e-3, 0.0), (math.nan, 1000.0), (-8e-3, 1000.0)])
def test_ilo_loop_gain_refuses_bad_input(gm, peak):
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.ilo_loop_gain(gm, peak)


def test_period_spread_of_a_repeating_pattern():
    # rising crossings alternate 240 and 260 ps apart, falling ones every 250 ps
    rises = np.cumsum(np.tile([240e-12, 260e-12], 20))
    t = np.linspace(0, rises[-1] + 200e-12, 200001)
    wave = np.full_like(t, -1.0)
    for rise in rises:
        wave[(t >= rise) & (t < rise + 100e-12)] = 1.0
    spread, mean = blockmeas.period_spread(t, wave, 1e-9, rises[-1])
    assert spread * 1e12 == pytest.approx(20, abs=0.5)
    assert mean * 1e12 == pytest.approx(250, abs=1)


def test_period_spread_reads_rising_edges_only():
    # even rises, uneven falls: the spread must stay near zero
    rises = 250e-12 * np.arange(1, 41)
    highs = np.tile([80e-12, 160e-12], 20)
    t = np.linspace(0, rises[-1] + 250e-12, 200001)
    wave = np.full_like(t, -1.0)
    for rise, high in zip(rises, highs):
        wave[(t >= rise) & (t < rise + high)] = 1.0
    spread, _ = blockmeas.period_spread(t, wave, 0.5e-9, rises[-1])
    assert spread < 1e-12


# trim search

def test_trim_centre_of_the_run():
    assert blockmeas.choose_trim({0: [0, 1, 1, 1, 1, 1, 0, 0], 1: [0, 0, 1, 1, 1, 0, 0, 0]}) == (1, 3)


def test_trim_highest_threshold_first():
    passes = {4: [0, 1, 1, 1, 1, 1, 0, 0], 5: [0, 0, 0, 0, 0, 1, 0, 0], 3: [1] * 8}
    assert blockmeas.choose_trim(passes) == (5, 5)


@pytest.mark.parametrize("flags, code", [([0, 1, 1, 0, 1, 1, 1, 0], 5), ([0, 1, 1, 1, 0, 1, 1, 0], 2)])
def test_trim_longest_run_first_or_last(flags, code):
    assert blockmeas.choose_trim({2: flags}) == (2, code)


@pytest.mark.parametrize("flags, code", [([1, 1, 1, 0, 0, 0, 0, 0], 0), ([0, 0, 0, 0, 0, 1, 1, 1], 7),
                                         ([0, 0, 1, 1, 0, 0, 0, 0], 2)])
def test_trim_end_codes_and_even_runs(flags, code):
    assert blockmeas.choose_trim({0: flags}) == (0, code)


def test_trim_finds_nothing():
    assert blockmeas.choose_trim({0: [0] * 8, 1: [0] * 8}) is None


def test_trim_refuses_a_short_list():
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.choose_trim({0: [1, 1, 0]})


# reference spur

FREF = 100e6


def ripple(t, amplitude, drift=0.0):
    w = 2 * np.pi * FREF
    return (0.9 + amplitude * np.sin(w * t + 0.4) + 0.5 * amplitude * np.sin(2 * w * t)
            + drift * t / t[-1])


def test_spur_known_sideband():
    t = uneven_time(400e-9, 80000)
    spur, amplitude = blockmeas.spur_dbc(t, ripple(t, 1e-3), FREF, 25e6, 100e-9, 20)
    assert amplitude == pytest.approx(1e-3, rel=2e-3)
    assert spur == pytest.approx(20 * math.log10(25e6 * 1e-3 / (2 * FREF)), abs=0.05)


def test_spur_ignores_a_slow_drift():
    t = uneven_time(400e-9, 80000)
    spur, _ = blockmeas.spur_dbc(t, ripple(t, 1e-3, drift=0.05), FREF, 25e6, 100e-9, 20)
    assert spur == pytest.approx(-78.06, abs=0.1)


@pytest.mark.parametrize("kvco", [0.0, -25e6, math.nan])
def test_spur_refuses_a_bad_gain(kvco):
    t = uneven_time(400e-9, 20000)
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.spur_dbc(t, ripple(t, 1e-3), FREF, kvco, 100e-9, 20)


def test_spur_refuses_a_short_run():
    t = uneven_time(200e-9, 20000)
    with pytest.raises(blockmeas.MeasureError):
        blockmeas.spur_dbc(t, ripple(t, 1e-3), FREF, 25e6, 100e-9, 20)


def test_tuning_overlap_is_a_share_of_the_narrower_band():
    wide = [(v, 850e6 + 20e6 * (v - 0.85)) for v in VTUNES]
    narrow = [(v, 838e6 + 10e6 * (v - 0.85)) for v in VTUNES]
    for curves in ({0: wide, 1: narrow}, {0: narrow, 1: wide}):
        figures = blockmeas.tuning_figures(curves)
        assert figures["overlap_min_pct"] == pytest.approx(100 * (842.5 - 841) / 9, abs=1e-6)
