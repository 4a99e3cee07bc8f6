import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import top_tt  # noqa: E402

VDD = 1.8


def square(time, period, start, delay=0.0):
    """0 to vdd, rising at start + delay + k * period, low before start."""
    phase = np.mod(time - start - delay, period) < period / 2
    return np.where((time >= start + delay) & phase, VDD, 0.0)


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def run_table():
    """Reset release at 20 ns, en_bias on the third reference edge after it and en_vco ten
    edges later, then a 0.4 Vpp tank at 800 MHz and fb at the reference period."""
    time = np.arange(0.0, 400e-9, 0.05e-9)
    data = {name: np.zeros_like(time) for name in top_tt.VECTORS}
    data["time"] = time
    data["v(ref_clk)"] = square(time, 10e-9, 0.0, 5e-9)
    data["v(rst_n)"] = step(time, 20e-9)
    data[f"v({top_tt.TOP}en_bias)"] = step(time, 45.2e-9)
    data[f"v({top_tt.TOP}en_vco)"] = step(time, 145.2e-9)
    data[f"v({top_tt.TOP}hold)"] = np.full_like(time, VDD)
    data[f"v({top_tt.TOP}band3)"] = np.full_like(time, VDD)
    data[f"v({top_tt.TOP}icp1)"] = np.full_like(time, VDD)
    swing = np.where(time > 150e-9, 0.2 * np.sin(2 * np.pi * 800e6 * time), 0.0)
    data[f"v({top_tt.ANALOG}xosc.tankp)"] = 1.8 + swing / 2
    data[f"v({top_tt.ANALOG}xosc.tankn)"] = 1.8 - swing / 2
    data[f"v({top_tt.TOP}fb)"] = square(time, 10e-9, 160e-9)
    data[f"v({top_tt.TOP}d200)"] = square(time, 5e-9, 160e-9)
    data["i(vsup)"] = np.full_like(time, -0.02)
    return data


def test_known_run():
    figures = top_tt.summary(run_table(), VDD)
    assert figures["reset_release_ns"] == pytest.approx(20.0, abs=0.1)
    assert figures["en_bias_ns"] == pytest.approx(45.2, abs=0.1)
    assert figures["en_vco_ns"] == pytest.approx(145.2, abs=0.1)
    assert figures["release_to_bias_cycles"] == 3
    assert figures["bias_to_vco_cycles"] == 10
    assert figures["band_at_end"] == 8
    assert figures["icp_at_end"] == 2
    assert figures["hold_at_end_v"] == pytest.approx(1.8, abs=1e-9)
    assert figures["tank_vpp_last_20ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["tank_vpp_before_en_vco"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fb_edges_after_en_vco"] == 24
    assert figures["d200_edges_after_en_vco"] == 48
    assert figures["fb_period_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["osc_mhz_last_20ns"] == pytest.approx(800.0, abs=1.0)
    # the supply source's current flows out of its positive node, so it reads negative
    assert figures["supply_ma_at_end"] == pytest.approx(20.0, abs=1e-6)


def test_band_code_bit_order():
    data = run_table()
    data[f"v({top_tt.TOP}band3)"][:] = 0.0
    data[f"v({top_tt.TOP}band0)"][:] = VDD
    assert top_tt.summary(data, VDD)["band_at_end"] == 1


def test_no_oscillator_start():
    data = run_table()
    data[f"v({top_tt.TOP}en_vco)"][:] = 0.0
    data[f"v({top_tt.TOP}fb)"][:] = 0.0
    figures = top_tt.summary(data, VDD)
    assert np.isnan(figures["en_vco_ns"])
    assert "bias_to_vco_cycles" not in figures
    assert figures["fb_edges_after_en_vco"] == 0


def test_missing_vector_fails():
    data = run_table()
    del data[f"v({top_tt.TOP}en_vco)"]
    with pytest.raises(top_tt.TopError, match="en_vco"):
        top_tt.summary(data, VDD)


def test_reset_never_released_fails():
    data = run_table()
    data["v(rst_n)"][:] = 0.0
    with pytest.raises(top_tt.TopError, match="rst_n"):
        top_tt.summary(data, VDD)
