import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeas  # noqa: E402

PERIOD = 10e-9
STEP = 500e-12


def clock(times, edges, vdd=1.8, rise=100e-12, high=5e-9):
    """A clock with its rising edges centred on the given times."""
    out = np.zeros_like(times)
    for edge in edges:
        up = np.clip((times - (edge - rise / 2)) / rise, 0, 1)
        down = np.clip((times - (edge + high - rise / 2)) / rise, 0, 1)
        out += vdd * (up - down)
    return out


def loop_errors(offset, overshoot=0.1, cycles_after=40, decay=4.0):
    """Errors of a loop that recovers from a 500 ps step with a tail of overshoot."""
    before = np.full(10, offset)
    k = np.arange(cycles_after)
    after = offset + STEP * (-np.exp(-k / decay) + overshoot * (1 - np.exp(-k / decay)) * np.exp(-k / 200))
    return np.concatenate([before, after])


def test_rising_edges_known_times():
    t = np.linspace(0, 100e-9, 100001)
    edges = 5e-9 + PERIOD * np.arange(9)
    found = loopmeas.rising_edges(t, clock(t, edges), 0.9, 0.18)
    assert found.size == 9
    assert np.max(np.abs(found - edges)) < 2e-12


def test_rising_edges_ignore_falling_edges():
    t = np.linspace(0, 100e-9, 100001)
    edges = 5e-9 + PERIOD * np.arange(9)
    inverted = 1.8 - clock(t, edges)
    found = loopmeas.rising_edges(t, inverted, 0.9, 0.18)
    # rising edges of the inverted clock are the falling edges, half a period later
    assert found.size == 9
    assert np.max(np.abs(found - (edges + 5e-9))) < 2e-12


def test_phase_error_sign_and_size():
    ref = 5e-9 + PERIOD * np.arange(20)
    fb = ref + 37e-12
    errors = loopmeas.phase_errors(ref, fb, PERIOD)
    assert np.allclose(errors, 37e-12)
    errors = loopmeas.phase_errors(fb, ref, PERIOD)
    assert np.allclose(errors, -37e-12)


def test_missing_or_extra_fb_edge_marks_count():
    ref = 5e-9 + PERIOD * np.arange(20)
    fb = np.delete(ref + 10e-12, 7)
    assert np.isnan(loopmeas.phase_errors(ref, fb, PERIOD)[7])
    fb = np.sort(np.append(ref + 10e-12, ref[4] + 1e-9))
    assert np.isnan(loopmeas.phase_errors(ref, fb, PERIOD)[4])


def test_lock_figures_good_loop():
    errors = loop_errors(12e-12)
    figures = loopmeas.lock_figures(errors, 10, STEP)
    assert figures["count_ok"] and figures["sign_ok"] and figures["held"]
    assert figures["offset_ps"] == pytest.approx(12.0)


def test_lock_figures_wrong_sign_fails():
    errors = loop_errors(0.0)
    errors[10:] = -errors[10:]
    assert not loopmeas.lock_figures(errors, 10, STEP)["sign_ok"]


def test_lock_figures_slow_loop_fails_sign():
    # half the step left after ten cycles needs a decay constant below 14 cycles
    assert loopmeas.lock_figures(loop_errors(0.0, decay=10), 10, STEP)["sign_ok"]
    assert not loopmeas.lock_figures(loop_errors(0.0, decay=20), 10, STEP)["sign_ok"]


def test_lock_figures_tail_limit():
    assert loopmeas.lock_figures(loop_errors(0.0, overshoot=0.15), 10, STEP)["held"]
    assert not loopmeas.lock_figures(loop_errors(0.0, overshoot=0.3), 10, STEP)["held"]


def test_step_twice_as_large_is_not_held():
    # a loop that ends a whole step away, as a factor of 2 in the step would
    errors = loop_errors(0.0)
    errors[10:] += STEP
    assert not loopmeas.lock_figures(errors, 10, STEP)["held"]


def test_settled_window():
    k = np.arange(300)
    good = np.concatenate([np.zeros(10), -STEP * np.exp(-k / 30)])
    assert loopmeas.settled(good, 10, STEP)[0]
    slow = np.concatenate([np.zeros(10), -STEP * np.exp(-k / 90)])
    assert not loopmeas.settled(slow, 10, STEP)[0]


def test_too_few_cycles_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.lock_figures(np.zeros(15), 10, STEP)


def test_count_and_swing_of_output():
    t = np.linspace(0, 10e-9, 200001)
    out = 0.3 * np.sin(2 * np.pi * 4e9 * t + 0.3)
    assert loopmeas.count_cycles(t, out, 0, 10e-9, hysteresis=0.05) == 40
    assert loopmeas.peak_to_peak(t, out, 0, 10e-9) == pytest.approx(0.6, rel=1e-3)
    slow = 0.3 * np.sin(2 * np.pi * 0.8e9 * t + 0.3)
    assert loopmeas.count_cycles(t, slow, 0, 10e-9, hysteresis=0.05) == 8


def test_frequency_and_mean():
    t = np.linspace(0, 50e-9, 500001)
    assert loopmeas.frequency(t, np.sin(2 * np.pi * 812e6 * t), 5e-9, 50e-9) == pytest.approx(812e6, rel=1e-5)
    assert loopmeas.mean_over(t, 2 + np.sin(2 * np.pi * 1e9 * t), 0, 50e-9) == pytest.approx(2.0, rel=1e-4)


def test_read_table_good(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    data = loopmeas.read_table(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == 2.5


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9 oops\n",
    " time v(a) v(b)\n 0 1\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " time v(a)\n 0 nan\n 1e-9 1\n",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_table(tmp_path / "absent.txt")


def test_rising_edge_from_a_middle_start():
    # a divider output that powers up at mid-rail and rises is an edge to the detector
    t = np.linspace(0, 10e-9, 10001)
    signal = np.where(t < 0.5e-9, 0.86, 1.89)
    found = loopmeas.rising_edges(t, signal, 0.945, 0.19)
    assert found.size == 1 and abs(found[0] - 0.5e-9) < 2e-12
