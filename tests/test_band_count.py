import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import band_count  # noqa: E402
import loopmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 20e-12
VMID = 0.85
COUNT_HZ = 1.5625e6


def tank(time, frequencies):
    """A 0.8 V sine whose frequency follows the piecewise list of (from, Hz), phase continuous."""
    rate = np.zeros_like(time)
    for start, frequency in frequencies:
        rate[time >= start] = frequency
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return 0.4 * np.sin(2 * np.pi * phase + 0.3)


def test_tank_frequency_known_answer():
    time = np.arange(0, 200e-9, STEP)
    frequency = band_count.tank_frequency(time, tank(time, [(0, 803.125e6)]), 50e-9, 200e-9)
    assert 1e12 / frequency == pytest.approx(1e12 / 803.125e6, abs=1e-3)


def test_tank_frequency_reads_only_its_span():
    time = np.arange(0, 200e-9, STEP)
    signal = tank(time, [(0, 700e6), (100e-9, 800e6)])
    assert 1e12 / band_count.tank_frequency(time, signal, 110e-9, 200e-9) == pytest.approx(1250, abs=1e-3)


def test_tank_frequency_refuses_a_silent_tank():
    time = np.arange(0, 200e-9, STEP)
    with pytest.raises(band_count.MeasureError):
        band_count.tank_frequency(time, np.zeros_like(time), 50e-9, 200e-9)


@pytest.mark.parametrize("bump", [3e-3, -3e-3])
def test_largest_distance_keeps_the_sign(bump):
    time = np.arange(0, 100e-9, STEP)
    signal = np.full_like(time, VMID)
    signal[(time > 60e-9) & (time < 61e-9)] += bump
    distance, at = band_count.largest_distance(time, signal, VMID, [(50e-9, 90e-9)])
    assert distance * 1e3 == pytest.approx(bump * 1e3, abs=1e-9)
    assert 60 < at * 1e9 < 61


def test_largest_distance_skips_the_settling_time():
    time = np.arange(0, 100e-9, STEP)
    signal = np.full_like(time, VMID)
    signal[(time > 20e-9) & (time < 21e-9)] += 0.2
    signal[(time > 70e-9) & (time < 71e-9)] -= 1e-3
    distance, _ = band_count.largest_distance(time, signal, VMID, [(0, 10e-9), (50e-9, 90e-9)])
    assert distance * 1e3 == pytest.approx(-1, abs=1e-9)


def test_largest_distance_refuses_a_span_outside_the_run():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(band_count.MeasureError):
        band_count.largest_distance(time, np.full_like(time, VMID), VMID, [(50e-9, 120e-9)])


@pytest.mark.parametrize("values", [[0.1, -0.3], [-0.3, 0.1]])
def test_worst_in_either_order(values):
    assert band_count.worst(values) == pytest.approx(-0.3, abs=0)


@pytest.mark.parametrize("values", [[0.3, -0.1], [-0.1, 0.3]])
def test_worst_positive_in_either_order(values):
    assert band_count.worst(values) == pytest.approx(0.3, abs=0)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(band_count.MeasureError):
        band_count.worst([])
    with pytest.raises(band_count.MeasureError):
        band_count.worst([0.1, float("nan")])


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return str(path)


def runs(tmp_path, held_offsets, held_vctrl=0.0, forced_bands=(808e6, 789e6)):
    """Held and forced tables over the bench's schedule; the held frequencies are off by the given counts."""
    windows = band_count.schedule([("fast", 6), ("slow", 8)])
    time = np.arange(0, windows[-1][2] + band_count.WINDOW + STEP / 2, STEP)
    forced_plan = [(at, frequency) for (_, _, at), frequency in zip(windows, forced_bands)]
    held_plan = [(at, frequency + offset * COUNT_HZ)
                 for (at, frequency), offset in zip(forced_plan, held_offsets)]
    flat = np.full_like(time, VMID)
    # a swing in the first 100 ns of each window, which is not judged
    settling = flat.copy()
    for _, _, at in windows:
        settling[(time > at + 20e-9) & (time < at + 30e-9)] += 0.05
    held = {"time": time, "v(xosc.tankp)": 0.9 + tank(time, held_plan) / 2,
            "v(xosc.tankn)": 0.9 - tank(time, held_plan) / 2, "v(vctrl)": settling + held_vctrl,
            "v(xlpf.nc1)": settling, "v(xlpf.vmid)": flat, "v(up)": 0 * time, "v(dn)": 0 * time}
    forced = {"time": time, "v(xosc.tankp)": 0.9 + tank(time, forced_plan) / 2,
              "v(xosc.tankn)": 0.9 - tank(time, forced_plan) / 2, "v(vctrl)": flat, "v(xlpf.vmid)": flat}
    return write_table(tmp_path / "held.txt", held), write_table(tmp_path / "forced.txt", forced), windows


@pytest.mark.parametrize("offsets", [(0.2, -0.05), (-0.05, 0.2)])
def test_measure_known_answer(tmp_path, offsets):
    held, forced, windows = runs(tmp_path, offsets, held_vctrl=-2e-3)
    result = band_count.measure(held, forced, windows)
    assert result["hold_count"] == pytest.approx(0.2, abs=1e-3)
    assert result["hold_vctrl"] * 1e3 == pytest.approx(-2, abs=1e-9)
    assert result["vmid"] * 1e3 == pytest.approx(VMID * 1e3, abs=1e-9)
    assert [window["band"] for window in result["windows"]] == [6, 8]


def test_measure_refuses_bands_in_the_wrong_order(tmp_path):
    held, forced, windows = runs(tmp_path, (0, 0), forced_bands=(789e6, 808e6))
    with pytest.raises(band_count.MeasureError):
        band_count.measure(held, forced, windows)


def test_measure_refuses_a_missing_table(tmp_path):
    held, _, windows = runs(tmp_path, (0, 0))
    with pytest.raises(loopmeas.MeasureError):
        band_count.measure(held, str(tmp_path / "none.txt"), windows)


def test_measure_refuses_a_garbled_table(tmp_path):
    _, forced, windows = runs(tmp_path, (0, 0))
    with pytest.raises(loopmeas.MeasureError):
        band_count.measure(os.path.join(CASES, "band_count_garbled.txt"), forced, windows)


def test_measure_refuses_a_table_without_a_probe(tmp_path):
    held, forced, windows = runs(tmp_path, (0, 0))
    data = loopmeas.read_table(held)
    del data["v(xlpf.nc1)"]
    with pytest.raises(band_count.MeasureError):
        band_count.measure(write_table(tmp_path / "short.txt", data), forced, windows)


def test_window_bands_take_the_neighbours_of_the_lock_band():
    assert band_count.window_bands(7) == [("fast", 6), ("slow", 8)]
    with pytest.raises(band_count.blockrun.BenchError):
        band_count.window_bands(15)


@pytest.mark.parametrize("corner, main", [
    ("tt", "tt"), ("ss", "ss"), ("ff", "ff"),
    ("slow_cold", "ss"), ("fast_hot_low", "ff"), ("ff_rc_high", "ss"), ("ss_rc_low", "ff"),
])
def test_preset_corner_follows_the_caps(corner, main):
    assert band_count.preset_corner(corner) == main


def test_preset_corner_refuses_an_unknown_corner():
    with pytest.raises(band_count.blockrun.BenchError):
        band_count.preset_corner("sf")
