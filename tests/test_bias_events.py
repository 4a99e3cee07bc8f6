import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_events  # noqa: E402
import loopmeas  # noqa: E402

FIRST = 65e-9
QUIET = 30e-9


def fb_edges(changes):
    """fb edges 10 ns apart from 2 ns, with the periods after the first event moved by the given ps."""
    edges = [2e-9 + 10e-9 * k for k in range(7)]
    for change in changes:
        edges.append(edges[-1] + 10e-9 + change * 1e-12)
    return np.array(edges)


def test_fb_period_change_known_answer():
    result = bias_events.fb_period_change(fb_edges([0, 30, 0]), FIRST, QUIET)
    assert result["mean"] * 1e12 == pytest.approx(10000, abs=1e-6)
    assert result["change"] * 1e12 == pytest.approx(30, abs=1e-6)
    assert result["at"] * 1e9 == pytest.approx(82.03, abs=1e-6)


def test_fb_period_change_keeps_the_sign():
    result = bias_events.fb_period_change(fb_edges([0, -30, 0]), FIRST, QUIET)
    assert result["change"] * 1e12 == pytest.approx(-30, abs=1e-6)


@pytest.mark.parametrize("changes", [[15, -25], [-25, 15]])
def test_fb_period_change_worst_in_either_order(changes):
    result = bias_events.fb_period_change(fb_edges(changes), FIRST, QUIET)
    assert result["change"] * 1e12 == pytest.approx(-25, abs=1e-6)


def test_fb_period_change_mean_from_quiet_periods_only():
    edges = fb_edges([0])
    edges[0] -= 500e-12
    result = bias_events.fb_period_change(edges, FIRST, 10e-9)
    assert result["mean"] * 1e12 == pytest.approx(10000, abs=1e-6)
    assert result["spread"] * 1e12 == pytest.approx(0, abs=1e-6)


def test_fb_period_change_refuses_garbled_edges():
    edges = fb_edges([0, 0])
    with pytest.raises(loopmeas.MeasureError):
        bias_events.fb_period_change(edges[::-1], FIRST, QUIET)
    with pytest.raises(loopmeas.MeasureError):
        bias_events.fb_period_change(edges[:4], FIRST, QUIET)
    with pytest.raises(loopmeas.MeasureError):
        bias_events.fb_period_change(edges[edges < FIRST], FIRST, QUIET)


def bias_line(steps, ripple=0.02):
    """0.8 V with an 800 MHz ripple, and 5 ns steps after the first event of the given mV."""
    t = np.linspace(0, 120e-9, 48001)
    v = 0.8 + ripple * np.sin(2 * np.pi * 800e6 * t)
    for index, step in enumerate(steps):
        start = FIRST + 5e-9 + 15e-9 * index
        v[(t >= start) & (t < start + 5e-9)] += step * 1e-3
    return t, v


def test_bias_move_known_answer_without_ripple():
    t, v = bias_line([-12])
    result = bias_events.bias_move(t, v, FIRST, QUIET)
    assert result["level"] * 1e3 == pytest.approx(800, abs=0.05)
    assert result["move"] * 1e3 == pytest.approx(-12, abs=0.1)
    assert result["spread"] * 1e3 < 0.1


@pytest.mark.parametrize("steps", [[-8, 12], [12, -8]])
def test_bias_move_worst_in_either_order(steps):
    t, v = bias_line(steps)
    result = bias_events.bias_move(t, v, FIRST, QUIET)
    assert result["move"] * 1e3 == pytest.approx(12, abs=0.1)


def test_bias_move_refuses_garbled_line():
    t, v = bias_line([-12])
    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(loopmeas.MeasureError):
        bias_events.bias_move(t, broken, FIRST, QUIET)
    with pytest.raises(loopmeas.MeasureError):
        bias_events.bias_move(t, v[:-1], FIRST, QUIET)
    with pytest.raises(loopmeas.MeasureError):
        bias_events.bias_move(t[t < FIRST], v[t < FIRST], FIRST, QUIET)


def test_events_follow_the_trim_search():
    steps = bias_events.events(3)
    names = [name for _, name, _ in steps]
    assert names[0] == "en_ilfm on"
    assert [change.get("trim") for _, _, change in steps[1:9]] == [1, 2, 3, 4, 5, 6, 7, 3]
    assert names[9:] == ["en_out on", "fallback", "x5"]
    times = np.array([at for at, _, _ in steps])
    assert np.allclose(np.diff(times) * 1e9, 10)


def test_logic_waves_switch_every_trim_bit():
    steps = bias_events.events(3)
    text = bias_events.logic_waves(1.8, {"trim": 0, "en_ilfm": 0, "en_out": 0, "mode": 0}, steps)
    waves = {line.split()[0]: line for line in text.split("\n") if line.startswith("vlg_")}
    # trim2 rises at code 4 (110 ns) and falls at the chosen code 3 (150 ns)
    assert "1.1000e-07 0.0000 1.1010e-07 1.8000" in waves["vlg_trim2"]
    assert "1.5000e-07 1.8000 1.5010e-07 0.0000" in waves["vlg_trim2"]
    assert "7.0000e-08 0.0000 7.0100e-08 1.8000" in waves["vlg_en_ilfm"]
