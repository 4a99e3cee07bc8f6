import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

VDD = 1.8
LEAD = 1


def edge_wave(t, edges, high=5e-9, rise=100e-12):
    out = np.zeros_like(t)
    for edge in edges:
        out += VDD * (np.clip((t - edge + rise / 2) / rise, 0, 1) - np.clip((t - edge - high + rise / 2) / rise, 0, 1))
    return out


def write_run(path, recovery=4.0, sign=1.0, out_freq=4e9, swing=0.9, wide=False, offset=-30e-12):
    """A transistor-run table whose fb follows the reference step with a known response."""
    lead = [2e-9]
    ref = loop.reference_edges(12e-9, loop.CYCLES_BEFORE, loop.CYCLES_AFTER, loop.STEP, lead=lead)
    cycles = np.arange(len(ref) - LEAD)
    step = np.where(cycles >= loop.CYCLES_BEFORE, loop.STEP, 0.0)
    after = np.clip(cycles - loop.CYCLES_BEFORE, 0, None)
    # fb lags the reference step by an error that decays with the given constant
    error = offset - sign * step * np.exp(-after / recovery)
    fb = lead + list(np.array(ref[LEAD:]) + error)
    t = np.arange(0, ref[-1] + 5e-9, 5e-12)
    out = swing / 2 * np.sin(2 * np.pi * out_freq * t)
    table = np.column_stack([
        t, edge_wave(t, ref), edge_wave(t, fb), 0.85 + 0 * t,
        (VDD if wide else 0.0) * (t > 300e-9), VDD - 0.3 + out / 2, VDD - 0.3 - out / 2, -0.015 + 0 * t,
    ])
    names = "time v(ref_clk) v(fb) v(xtop.vctrl) v(lock_wide) v(clk_out_p) v(clk_out_n) i(vsup)"
    np.savetxt(path, table, header=names, comments=" ")
    return path


@pytest.fixture
def env():
    return {"vdd": VDD}


def test_locked_run(tmp_path, env):
    figures = loop.analyse_transistor(env, write_run(tmp_path / "run.txt"), "x5", LEAD)
    assert figures["count_ok"] and figures["sign_ok"] and figures["held"]
    assert figures["offset_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["out_cycles"] == 400
    assert figures["power_mw"] == pytest.approx(27.0, rel=1e-3)


def test_fallback_wants_800_mhz(tmp_path, env):
    path = write_run(tmp_path / "run.txt", out_freq=0.8e9)
    assert loop.analyse_transistor(env, path, "fallback", LEAD)["count_ok"]
    assert not loop.analyse_transistor(env, path, "x5", LEAD)["count_ok"]


def test_small_swing_fails_count(tmp_path, env):
    figures = loop.analyse_transistor(env, write_run(tmp_path / "run.txt", swing=0.3), "x5", LEAD)
    assert not figures["count_ok"]
    assert figures["swing_mvppd"] == pytest.approx(300, rel=0.01)


def test_wrong_sign_fails(tmp_path, env):
    figures = loop.analyse_transistor(env, write_run(tmp_path / "run.txt", sign=-1.0), "x5", LEAD)
    assert not figures["sign_ok"]


def test_slow_loop_fails_sign_and_hold(tmp_path, env):
    figures = loop.analyse_transistor(env, write_run(tmp_path / "run.txt", recovery=40.0), "x5", LEAD)
    assert not figures["sign_ok"] and not figures["held"]


def test_lock_window_fails_hold(tmp_path, env):
    figures = loop.analyse_transistor(env, write_run(tmp_path / "run.txt", wide=True), "x5", LEAD)
    assert figures["sign_ok"] and not figures["held"]


def test_short_run_fails(tmp_path, env):
    path = write_run(tmp_path / "run.txt")
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[: len(data) // 2], header=open(path).readline().strip(), comments=" ")
    with pytest.raises(loop.BenchError):
        loop.analyse_transistor(env, path, "x5", LEAD)


def test_reference_step_is_late():
    edges = loop.reference_edges(10e-9, 10, 5, 500e-12, lead=[1e-9])
    periods = np.diff(edges[1:])
    assert edges[0] == 1e-9
    assert np.allclose(periods[:9], 10e-9)
    assert periods[9] == pytest.approx(10.5e-9)
    assert np.allclose(periods[10:], 10e-9)
