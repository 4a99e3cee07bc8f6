import math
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
    assert np.allclose(errors, 37e-12, rtol=1e-6, atol=0)
    errors = loopmeas.phase_errors(fb, ref, PERIOD)
    assert np.allclose(errors, -37e-12, rtol=1e-6, atol=0)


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
    assert loopmeas.frequency(t, np.sin(2 * np.pi * 812e6 * t), 5e-9, 50e-9) == pytest.approx(812e6, rel=1e-5, abs=0)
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


# held and settled windows, one bad value at each end

def steady(offset=0.0, cycles_after=40):
    return np.concatenate([np.full(10, offset), np.full(cycles_after, offset)])


def with_step(errors, step_index=10, at=0):
    errors = errors.copy()
    errors[step_index + at] -= STEP
    return errors


@pytest.mark.parametrize("position,held", [(-1, False), (-10, False), (-11, True)])
def test_held_judges_exactly_the_last_ten_cycles(position, held):
    errors = with_step(steady())
    errors[position] += 0.3 * STEP
    assert loopmeas.lock_figures(errors, 10, STEP)["held"] is held


@pytest.mark.parametrize("position,held", [(-1, False), (-10, False)])
def test_held_catches_a_bad_value_of_either_sign(position, held):
    errors = with_step(steady())
    errors[position] -= 0.3 * STEP
    assert loopmeas.lock_figures(errors, 10, STEP)["held"] is held


def test_tail_pct_is_the_worst_of_the_tail():
    errors = with_step(steady())
    errors[-10] += 0.07 * STEP
    errors[-1] -= 0.12 * STEP
    assert loopmeas.lock_figures(errors, 10, STEP)["tail_pct"] == pytest.approx(12.0)
    errors[-10], errors[-1] = errors[-1], errors[-10]
    assert loopmeas.lock_figures(errors, 10, STEP)["tail_pct"] == pytest.approx(12.0)


def settling(cycles_after=300):
    return with_step(steady(cycles_after=cycles_after))


@pytest.mark.parametrize("position", range(-20, 0))
def test_settled_checks_every_cycle_of_its_window(position):
    errors = settling()
    errors[position] += 0.03 * STEP
    assert not loopmeas.settled(errors, 10, STEP)[0]


def test_settled_window_is_exactly_twenty_cycles():
    errors = settling()
    errors[-21] += 0.5 * STEP
    assert loopmeas.settled(errors, 10, STEP)[0]


@pytest.mark.parametrize("size,ok", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_settled_window_is_two_percent_of_the_step(size, ok):
    errors = settling()
    errors[-20:] += size * STEP
    assert loopmeas.settled(errors, 10, STEP)[0] is ok


# offset from the cycles before the step

def test_offset_is_the_mean_of_exactly_the_cycles_before_the_step():
    errors = with_step(steady(cycles_after=40))
    errors[:10] = np.arange(10) * 1e-12
    errors[10:] += 100e-12
    figures = loopmeas.lock_figures(errors, 10, STEP)
    assert figures["offset_ps"] == pytest.approx(4.5)
    assert figures["relative"][10] == pytest.approx((100e-12 - STEP - 4.5e-12) / STEP)


# oscillator line

@pytest.mark.parametrize("points", [[(0.7, 790e6), (1.0, 805e6)], [(1.0, 805e6), (0.7, 790e6)]])
def test_line_through_known_answer_in_both_orders(points):
    slope, x = loopmeas.line_through(points, 800e6)
    assert slope == pytest.approx(50e6, rel=1e-6, abs=0)
    assert x == pytest.approx(0.9)


def test_line_through_falling_line():
    slope, x = loopmeas.line_through([(0.7, 810e6), (1.0, 795e6)], 800e6)
    assert slope == pytest.approx(-50e6, rel=1e-6, abs=0)
    assert x == pytest.approx(0.9)


@pytest.mark.parametrize("points", [[(0.7, 790e6)], [(0.7, 790e6), (0.7, 805e6)], [(0.7, 800e6), (1.0, 800e6)]])
def test_line_through_refuses_bad_points(points):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.line_through(points, 800e6)


# reference edges by time

def test_match_edges_known():
    planned = 5e-9 + PERIOD * np.arange(6)
    found = planned + 3e-12
    assert np.allclose(loopmeas.match_edges(found, planned, PERIOD / 4), found, rtol=1e-12, atol=0)


@pytest.mark.parametrize("change", ["lost first", "lost last", "extra", "late"])
def test_match_edges_refuses_a_lost_or_extra_edge(change):
    planned = 5e-9 + PERIOD * np.arange(6)
    found = planned.copy()
    if change == "lost first":
        found = found[1:]
    elif change == "lost last":
        found = found[:-1]
    elif change == "extra":
        found = np.sort(np.append(found, planned[2] + PERIOD / 2))
    else:
        found[3] += PERIOD / 3
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.match_edges(found, planned, PERIOD / 4)


def test_pre_step_spread_and_drift():
    spread, drift = loopmeas.pre_step([1e-12, 4e-12, -2e-12, 0], [0.80, 0.801, 0.799, 0.803])
    assert spread * 1e12 == pytest.approx(6)
    assert drift == pytest.approx(0.003)
    spread, drift = loopmeas.pre_step([-2e-12, 0, 1e-12, 4e-12], [0.803, 0.80, 0.80, 0.80])
    assert spread * 1e12 == pytest.approx(6)
    assert drift == pytest.approx(-0.003)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.pre_step([1e-12], [0.8])


@pytest.mark.parametrize("lost", [0, 2, 3])
def test_pre_step_lost_edge_is_no_spread(lost):
    errors = [1e-12, 4e-12, -2e-12, 0.0]
    errors[lost] = np.nan
    spread, drift = loopmeas.pre_step(errors, [0.80, 0.801, 0.799, 0.803])
    assert math.isnan(spread)
    assert drift == pytest.approx(0.003)


def test_pre_step_every_edge_lost_is_no_spread():
    spread, _ = loopmeas.pre_step([np.nan, np.nan, 3e-12], [0.8, 0.8, 0.8])
    assert math.isnan(spread)


@pytest.mark.parametrize("lost", [0, 5, 9])
def test_lock_figures_lost_edge_before_the_step(lost):
    errors = loop_errors(12e-12)
    errors[lost] = np.nan
    figures = loopmeas.lock_figures(errors, 10, STEP)
    assert not figures["count_ok"] and not figures["sign_ok"] and not figures["held"]
    assert math.isnan(figures["tail_pct"])
    assert figures["offset_ps"] == pytest.approx(12.0)


def test_lock_figures_every_edge_before_the_step_lost():
    errors = loop_errors(12e-12)
    errors[:10] = np.nan
    figures = loopmeas.lock_figures(errors, 10, STEP)
    assert math.isnan(figures["offset_ps"])
    assert not figures["count_ok"] and not figures["held"]


# vtune load and lag

def tune_run(c_direct, c_branch, tau, step=0.03, source=2e3):
    """A node driven through source by a step, loaded by c_direct and a branch, 1.25 ns samples."""
    dt = 1e-12
    t = np.arange(0, 80e-9, dt)
    drive = np.where(t > 5e-9, step, 0.0)
    v = np.zeros_like(t)
    x = np.zeros_like(t)
    charge = np.zeros_like(t)
    for k in range(1, t.size):
        i_branch = (v[k - 1] - x[k - 1]) * c_branch / tau if c_branch else 0.0
        i_source = (drive[k - 1] - v[k - 1]) / source
        v[k] = v[k - 1] + (i_source - i_branch) * dt / c_direct
        x[k] = x[k - 1] + (i_branch * dt / c_branch if c_branch else 0.0)
        charge[k] = charge[k - 1] + i_source * dt
    samples = np.arange(0, 80e-9, 1.25e-9)[1:]
    return samples, np.interp(samples, t, charge), np.interp(samples, t, v), np.interp(samples, t, x)


def test_tune_load_without_branch():
    t, charge, v, _ = tune_run(1.7e-12, 0.0, 1e-9)
    load = loopmeas.tune_load(t, charge, v, 0.0, 2.5e-9)
    assert load["c_direct"] == pytest.approx(1.7e-12, rel=0.01, abs=0)
    assert load["c_branch"] is None


def test_tune_load_with_branch():
    t, charge, v, _ = tune_run(1.2e-12, 2.0e-12, 14e-9)
    load = loopmeas.tune_load(t, charge, v, 14e-9, 2.5e-9)
    assert load["c_direct"] == pytest.approx(1.2e-12, rel=0.05, abs=0)
    assert load["c_branch"] == pytest.approx(2.0e-12, rel=0.05, abs=0)


def test_tune_load_refuses_a_still_node():
    t = np.arange(10) * 1e-9
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.tune_load(t, t * 0, t * 0 + 0.8, 0.0, 2.5e-9)


def test_tune_lag_known_answer():
    t, _, v, x = tune_run(1.2e-12, 2.0e-12, 14e-9)
    frequency = 796e6 + 20e6 * x
    lag, gain = loopmeas.tune_lag(t, frequency, v, resolution=2.5e-9)
    assert lag == pytest.approx(14e-9, rel=0.05, abs=0)
    assert gain == pytest.approx(20e6, rel=0.02, abs=0)


def test_tune_lag_none_when_frequency_follows_at_once():
    t, _, v, _ = tune_run(1.7e-12, 0.0, 1e-9)
    lag, gain = loopmeas.tune_lag(t, 796e6 - 20e6 * v, v, resolution=2.5e-9)
    assert lag == 0.0
    assert gain == pytest.approx(-20e6, rel=0.01, abs=0)


# divider delay

def test_chain_delay_known_answer():
    tank = np.arange(0, 100e-9, 1.25e-9 / 2)
    first = tank[1::2] + 50e-12
    second = first[::2] + 700e-12
    out = second[::4][1:] + 250e-12
    assert loopmeas.chain_delay(out, [second, first, tank]) == pytest.approx(1000e-12, rel=1e-6, abs=0)


def test_chain_delay_needs_every_stage():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.chain_delay([1e-9], [[2e-9], [0.5e-9]])


def test_crossings_both_directions():
    t = np.linspace(0, 10e-9, 10001)
    found = loopmeas.crossings(t, np.sin(2 * np.pi * 1e9 * t + 0.1))
    assert found.size == 20
    assert np.allclose(np.diff(found), 0.5e-9, atol=1e-13)


def test_pulse_widths_known():
    t = np.linspace(0, 10e-9, 10001)
    pulse = ((t > 2e-9) & (t < 2.3e-9)) | ((t > 6e-9) & (t < 6.05e-9))
    widths = loopmeas.pulse_widths(t, np.where(pulse, 1.8, 0.0), 0.9)
    assert [round(start * 1e9, 2) for start, _ in widths] == [2.0, 6.0]
    assert widths[0][1] * 1e12 == pytest.approx(300, abs=2)
    assert widths[1][1] * 1e12 == pytest.approx(50, abs=2)


def test_pulse_widths_open_pulse_is_dropped():
    t = np.linspace(0, 10e-9, 1001)
    widths = loopmeas.pulse_widths(t, np.where(t > 8e-9, 1.8, 0.0), 0.9)
    assert widths == []
