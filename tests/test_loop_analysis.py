import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

VDD = 1.8
HELD = [7.0e-9, 17.0e-9, 27.0e-9, 37.0e-9]


def edge_wave(t, edges, high=5e-9, rise=100e-12):
    out = np.zeros_like(t)
    for edge in edges:
        out += VDD * (np.clip((t - edge + rise / 2) / rise, 0, 1) - np.clip((t - edge - high + rise / 2) / rise, 0, 1))
    return out


def write_run(path, recovery=4.0, sign=1.0, out_freq=4e9, swing=0.9, wide=False, offset=-30e-12,
              drift=0.0, bump=None, lock_fall=None, wide_pulse=None, mode="x5", lock_rise=2.5, lost=None):
    """A transistor-run table whose fb follows the reference step with a known response.

    drift is the integrator's change over the ten cycles before the step, bump
    (cycle, seconds) moves one pre-step fb edge, lost drops one counted fb edge,
    and lock rises lock_rise cycles after the wake (never when None) and falls
    at lock_fall.
    """
    ref, release, counted = loop.start_edges(HELD, mode)
    cycles = np.arange(len(ref)) - counted
    step = np.where(cycles >= loop.CYCLES_BEFORE, loop.STEP, 0.0)
    after = np.clip(cycles - loop.CYCLES_BEFORE, 0, None)
    # fb lags the reference step by an error that decays with the given constant
    error = offset - sign * step * np.exp(-after / recovery)
    if bump is not None:
        error[counted + bump[0]] += bump[1]
    fb = np.array(ref) + error
    drawn = fb if lost is None else np.delete(fb, counted + lost)
    t = np.arange(0, ref[-1] + 5e-9, 20e-12)
    out = swing / 2 * np.sin(2 * np.pi * out_freq * t)
    start = ref[counted]
    integrator = 0.85 + drift * np.clip((t - start) / (loop.CYCLES_BEFORE * loop.PERIOD), 0, None)
    rise = ref[release] + lock_rise * loop.PERIOD if lock_rise is not None else np.inf
    lock = np.where((t >= rise) & (t < (lock_fall if lock_fall is not None else np.inf)), VDD, 0.0)
    table = np.column_stack([
        t, edge_wave(t, ref), edge_wave(t, drawn), 0.85 + 0 * t, integrator,
        wide_wave(t, wide, wide_pulse), VDD - 0.3 + out / 2, VDD - 0.3 - out / 2, -0.015 + 0 * t,
        lock, 0 * t,
    ])
    names = ("time v(ref_clk) v(fb) v(vctrl) v(xtop.xlpf.nc1) v(lock_wide) v(clk_out_p) v(clk_out_n) "
             "i(vsup) v(lock) v(cal_fault)")
    np.savetxt(path, table, header=names, comments=" ")
    return path, ref, counted, list(fb[fb < loop.HOLD_UNTIL]), release


def wide_wave(t, wide, pulse):
    if pulse is not None:
        return np.where((t > pulse[0]) & (t < pulse[1]), VDD, 0.0)
    return (VDD if wide else 0.0) * (t > 150e-9)


def analyse(path_and_plan, mode="x5", held=None):
    path, ref, counted, early, release = path_and_plan
    return loop.analyse_transistor({"vdd": VDD}, path, mode, ref, counted,
                                   held if held is not None else early, release)


def test_locked_run(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt"))
    assert figures["count_ok"] and figures["sign_ok"] and figures["held"]
    assert figures["started_locked"] and figures["lock_held"] and not figures["cal_fault"]
    assert figures["offset_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["spread_ps"] == pytest.approx(0, abs=0.1)
    assert figures["drift_mv"] == pytest.approx(0, abs=0.01)
    assert figures["out_cycles"] in (399, 400)
    assert figures["power_mw"] == pytest.approx(27.0, rel=1e-3)
    assert figures["lock_rise_cycles"] == pytest.approx(2.5, abs=0.01)
    assert figures["prestep_pct"] == pytest.approx(0, abs=0.1)


def test_fallback_wants_800_mhz(tmp_path):
    run = write_run(tmp_path / "run.txt", out_freq=0.8e9, mode="fallback")
    assert analyse(run, "fallback")["count_ok"]
    x5 = write_run(tmp_path / "x5.txt", out_freq=0.8e9)
    assert not analyse(x5, "x5")["count_ok"]


def test_fallback_counts_fewer_cycles_after_the_step():
    x5, _, counted_x5 = loop.start_edges(HELD, "x5")
    fallback, _, counted_fallback = loop.start_edges(HELD, "fallback")
    assert counted_x5 == counted_fallback
    assert len(x5) - len(fallback) == loop.CYCLES_AFTER["x5"] - loop.CYCLES_AFTER["fallback"] == 1


@pytest.mark.parametrize("rise", [None, loop.PREAMBLE + 0.5])
def test_lock_not_asserted_before_the_count(tmp_path, rise):
    figures = analyse(write_run(tmp_path / "run.txt", lock_rise=rise))
    assert figures["count_ok"] and figures["held"] and not figures["lock_held"]


def test_pre_step_excursion_fails_hold(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", bump=(4, 0.25 * loop.STEP)))
    assert not figures["held"]
    # the bump lifts the offset by a tenth of itself
    assert figures["prestep_pct"] == pytest.approx(22.5, abs=0.2)
    small = analyse(write_run(tmp_path / "small.txt", bump=(4, 0.15 * loop.STEP)))
    assert small["held"]


def test_small_swing_fails_count(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", swing=0.3))
    assert not figures["count_ok"]
    assert figures["swing_mvppd"] == pytest.approx(300, rel=0.01)


def test_wrong_sign_fails(tmp_path):
    assert not analyse(write_run(tmp_path / "run.txt", sign=-1.0))["sign_ok"]


def test_slow_loop_fails_sign(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", recovery=40.0))
    assert not figures["sign_ok"] and figures["held"]


def test_lock_window_fails_hold(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", wide=True))
    assert figures["sign_ok"] and not figures["held"]


@pytest.mark.parametrize("pulse", [(140e-9, 150e-9), (250e-9, 260e-9)])
def test_lock_window_anywhere_in_the_run_fails_hold(tmp_path, pulse):
    figures = analyse(write_run(tmp_path / "run.txt", wide_pulse=pulse))
    assert figures["lock_wide"] and not figures["held"]


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_drift_before_the_step(tmp_path, drift):
    figures = analyse(write_run(tmp_path / "run.txt", drift=drift))
    assert figures["drift_mv"] == pytest.approx(drift * 1e3, rel=0.01)
    assert not figures["started_locked"]


def test_small_drift_is_locked(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", drift=0.5e-3))
    assert figures["drift_mv"] == pytest.approx(0.5, rel=0.01)
    assert figures["started_locked"]


@pytest.mark.parametrize("cycle", [0, loop.CYCLES_BEFORE - 1])
def test_spread_first_and_last_pre_step_cycle(tmp_path, cycle):
    figures = analyse(write_run(tmp_path / "run.txt", bump=(cycle, 15e-12)))
    assert figures["spread_ps"] == pytest.approx(15, abs=0.2)
    assert not figures["started_locked"]


@pytest.mark.parametrize("cycle", [0, 4, loop.CYCLES_BEFORE - 1])
def test_lost_edge_before_the_step_is_no_spread(tmp_path, cycle):
    figures = analyse(write_run(tmp_path / "run.txt", lost=cycle))
    assert math.isnan(figures["spread_ps"])
    assert not figures["started_locked"]
    assert not figures["count_ok"] and not figures["held"] and not figures["sign_ok"]
    assert figures["offset_ps"] == pytest.approx(-30, abs=0.5)


def test_lock_lost_in_the_run(tmp_path):
    figures = analyse(write_run(tmp_path / "run.txt", lock_fall=250e-9))
    assert figures["count_ok"] and not figures["lock_held"]


def test_divider_in_another_state_fails(tmp_path):
    run = write_run(tmp_path / "run.txt")
    with pytest.raises(loop.BenchError, match="another state"):
        analyse(run, held=[edge + 1.25e-9 for edge in run[3]])


def test_short_run_fails(tmp_path):
    path, ref, counted, early, release = write_run(tmp_path / "run.txt")
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[: len(data) // 2], header=open(path).readline().strip(), comments=" ")
    with pytest.raises(loop.BenchError):
        analyse((path, ref, counted, early, release))


def test_reference_step_is_late():
    edges = loop.reference_edges(10e-9, 10, 5, 500e-12, lead=[1e-9])
    periods = np.diff(edges[1:])
    assert edges[0] == 1e-9
    assert np.allclose(periods[:9], 10e-9, rtol=1e-9, atol=0)
    assert periods[9] == pytest.approx(10.5e-9, rel=1e-6, abs=0)
    assert np.allclose(periods[10:], 10e-9, rtol=1e-9, atol=0)


def test_start_edges_known():
    edges, release, counted = loop.start_edges([7.2e-9, 17.2e-9, 27.2e-9, 37.2e-9], "x5")
    assert edges[0] * 1e12 == pytest.approx(7200)
    assert edges[release] * 1e12 == pytest.approx(27200)
    assert counted == release + loop.PREAMBLE
    assert len(edges) == counted + loop.CYCLES_BEFORE + loop.CYCLES_AFTER["x5"] + 1
    step = edges[counted + loop.CYCLES_BEFORE] - edges[counted + loop.CYCLES_BEFORE - 1]
    assert step * 1e12 == pytest.approx((loop.PERIOD + loop.STEP) * 1e12)


def test_reference_pwl_refuses_close_edges():
    with pytest.raises(loop.BenchError):
        loop.reference_pwl(VDD, [10e-9, 14e-9])
    with pytest.raises(loop.BenchError):
        loop.reference_pwl(VDD, [20e-12])
    assert loop.reference_pwl(VDD, [10e-9, 20e-9]).startswith("0.000000e+00 0.0000")


def test_held_edges_period_from_the_last_two_cycles(tmp_path):
    t = np.arange(0, 52e-9, 5e-12)
    fb = [3e-9, 3.4e-9, 13.1e-9, 23.15e-9, 33.16e-9, 43.18e-9]
    path = tmp_path / "held.txt"
    np.savetxt(path, np.column_stack([t, edge_wave(t, fb, high=0.2e-9)]), header="time v(fb)", comments=" ")
    kept, period = loop.held_edges({"vdd": VDD}, str(path))
    assert len(kept) == 5
    assert period * 1e12 == pytest.approx(10015, abs=2)


def test_next_level_uses_the_fitted_gain_first():
    level, gain = loop.next_level([(0.80, 799.5e6)], 25e6)
    assert gain == 25e6
    assert level == pytest.approx(0.82)


def test_next_level_uses_the_secant_of_two_runs():
    level, gain = loop.next_level([(0.80, 799.5e6), (0.82, 800.1e6)], 25e6)
    assert gain == pytest.approx(30e6, rel=1e-6, abs=0)
    assert level == pytest.approx(0.82 - 0.1e6 / 30e6)


def test_next_level_refuses_a_falling_gain():
    with pytest.raises(loop.BenchError):
        loop.next_level([(0.80, 800.1e6), (0.82, 799.5e6)], 25e6)


def pump_wave(edges, errors, amplitude, step=1e-12):
    """A pump current whose pulse at each edge lasts the error's magnitude, with its sign."""
    t = np.arange(edges[0] - loop.PERIOD / 2, edges[-1] + loop.PERIOD / 2 + 2 * step, step)
    current = np.zeros_like(t)
    for edge, error in zip(edges, errors):
        inside = (t >= edge) & (t < edge + abs(error))
        current[inside] = amplitude * np.sign(error)
    return t, current


@pytest.mark.parametrize("errors", [[-500e-12, -400e-12, -250e-12, -100e-12],
                                    [100e-12, 250e-12, 400e-12, 500e-12]])
def test_pump_gain_known(errors):
    edges = 20e-9 + np.arange(len(errors)) * loop.PERIOD
    t, current = pump_wave(edges, errors, 600e-6)
    assert loop.pump_gain(t, current, edges, errors) * 1e6 == pytest.approx(600, rel=0.01)


def test_pump_gain_refuses_the_wrong_sign_and_no_error():
    edges = 20e-9 + np.arange(4) * loop.PERIOD
    errors = [-500e-12, -400e-12, -250e-12, -100e-12]
    t, current = pump_wave(edges, errors, -600e-6)
    with pytest.raises(loop.BenchError, match="wrong sign"):
        loop.pump_gain(t, current, edges, errors)
    with pytest.raises(loop.BenchError):
        loop.pump_gain(t, current, edges, [0.0] * 4)
    with pytest.raises(loop.BenchError):
        loop.pump_gain(t, current, edges, errors[:3])
    with pytest.raises(loop.BenchError):
        loop.pump_gain(t, current, edges, [np.nan] + errors[1:])
