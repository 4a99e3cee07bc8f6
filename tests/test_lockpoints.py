import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lockpoints as lp  # noqa: E402

VOLTS = [round(0.4 + 0.1 * index, 2) for index in range(10)]
# one count is 1.5625 MHz at a 100 MHz reference
COUNT = 1.5625e6


def linear(f_at_085, gain):
    return lp.Curve(VOLTS, [f_at_085 + gain * (v - 0.85) for v in VOLTS])


def test_linear_curve_reads_its_gain_and_inverts():
    curve = linear(800e6, 20e6)
    f, gain = curve.at(0.73)
    assert f == pytest.approx(797.6e6, rel=1e-12)
    assert gain == pytest.approx(20e6, rel=1e-9)
    assert curve.vtune_for(802e6) == pytest.approx(0.95, abs=1e-9)
    assert curve.vtune_for(790e6) is None
    assert curve.vtune_for(830e6) is None


def test_curved_gain_follows_the_slope_and_not_the_chord():
    # a quadratic curve, 30 MHz/V at 0.85 V falling 40 MHz/V each volt
    freqs = [800e6 + 30e6 * (v - 0.85) - 20e6 * (v - 0.85) ** 2 for v in VOLTS]
    curve = lp.Curve(VOLTS, freqs)
    for v in (0.42, 0.85, 1.27):
        assert curve.at(v)[1] == pytest.approx(30e6 - 40e6 * (v - 0.85), rel=1e-6)
    low = curve.vtune_for(freqs[1])
    assert low == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("volts, freqs", [
    (VOLTS[::-1], list(range(10))),
    (VOLTS, [1.0] * 9 + [float("nan")]),
    (VOLTS[:3], [1.0, 2.0, 3.0]),
    (VOLTS, [1.0] * 9),
])
def test_garbled_curves_fail(volts, freqs):
    with pytest.raises(lp.LockPointError):
        lp.Curve(volts, freqs)


def test_curve_read_outside_its_span_fails():
    with pytest.raises(lp.LockPointError):
        linear(800e6, 20e6).at(1.35)


def test_counts_are_floor_or_ceiling():
    assert lp.count_reads(800e6, 100e6) == (512,)
    assert lp.count_reads(801e6, 100e6) == (512, 513)
    assert lp.count_reads(400e6, 100e6) == (256,)
    assert lp.count_reads(800e6, 102.5e6) == (499, 500)
    with pytest.raises(lp.LockPointError):
        lp.count_reads(0.0, 100e6)


def spaced(counts_of_band7, step=8):
    """Counts of each band at a 100 MHz reference, band 7 given, higher codes slower."""
    return [counts_of_band7 - step * (band - 7) for band in range(16)]


def test_tie_keeps_the_faster_band():
    counts = spaced(516)
    assert lp.search_results(lambda band: (counts[band],)) == {7}


def test_nearer_slower_neighbour_is_kept():
    counts = spaced(517, step=8)
    assert counts[8] == 509
    assert lp.search_results(lambda band: (counts[band],)) == {8}
    counts = spaced(515, step=8)
    assert lp.search_results(lambda band: (counts[band],)) == {7}


def test_either_read_can_decide():
    counts = spaced(516)
    reads = {band: (counts[band],) for band in range(16)}
    reads[8] = (508, 509)
    assert lp.search_results(lambda band: reads[band]) == {7, 8}


def test_search_ends_at_the_bank():
    assert lp.search_results(lambda band: (600 - band,)) == {15}
    assert lp.search_results(lambda band: (600 - band,) if band == 15 else (700,)) == {15}
    assert lp.search_results(lambda band: (400 - band,)) == {0}
    assert lp.search_results(lambda band: (511,) if band == 1 else (505,)) == {1}


def bank(spacing=8e6, gain=25e6):
    """Bands 8 MHz apart at 0.85 V, band 7 at 804 MHz, each straight at the given gain."""
    return {band: linear(804e6 - spacing * (band - 7), gain) for band in range(16)}


def test_settle_inside_the_window_stays():
    band, vtune = lp.settle(7, 800e6, bank(), 0.45, 1.2)
    assert band == 7
    assert vtune == pytest.approx(0.85 - 4e6 / 25e6, abs=1e-9)


def test_settle_steps_slower_below_the_window_and_faster_above():
    curves = bank(gain=40e6)
    band, vtune = lp.settle(6, 800e6, curves, 0.6, 1.2)
    assert band == 7
    assert vtune == pytest.approx(0.85 - 4e6 / 40e6, abs=1e-9)
    band, vtune = lp.settle(8, 808e6, curves, 0.45, 1.1)
    assert band == 7
    assert vtune == pytest.approx(0.85 + 4e6 / 40e6, abs=1e-9)


def test_settle_steps_past_a_band_that_cannot_reach():
    band, vtune = lp.settle(9, 806e6, bank(), 0.45, 1.1)
    assert band == 7
    assert vtune == pytest.approx(0.85 + 2e6 / 25e6, abs=1e-9)


def test_settle_stops_after_two_steps():
    curves = bank(gain=5e6)
    with pytest.raises(lp.LockPointError, match="cannot reach"):
        lp.settle(2, 800e6, curves, 0.45, 1.2)
    del curves[8]
    with pytest.raises(lp.LockPointError, match="no tuning curve"):
        lp.settle(7, 800e6, curves, 0.45, 1.2)


def test_lock_points_cover_both_reads():
    curves = bank()
    freqs = [(514 - 8 * (band - 7)) * COUNT for band in range(16)]
    points = lp.lock_points(curves, freqs, [100e6], 0.45, 1.2)
    assert [point["kept"] for point in points] == [7]
    assert points[0]["vtune"] == pytest.approx(0.85 - 4e6 / 25e6, abs=1e-9)
    # band 7 reads 514 or 515 and band 8 509 or 510, so either band can win
    freqs[7] = 514.5 * COUNT
    freqs[8] = 509.5 * COUNT
    points = lp.lock_points(curves, freqs, [100e6], 0.3, 1.3)
    assert sorted(point["kept"] for point in points) == [7, 8]
    assert [point["band"] for point in points] == [7, 8]


def test_lock_points_refuse_a_bad_table():
    curves = bank()
    with pytest.raises(lp.LockPointError):
        lp.lock_points(curves, [800e6] * 15, [100e6], 0.45, 1.2)
    with pytest.raises(lp.LockPointError):
        lp.lock_points(curves, [800e6] * 16, [100e6], 1.2, 0.45)
