import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget  # noqa: E402

loop = budget.loop

CASES = os.path.join(os.path.dirname(__file__), "cases")
FC = 2e6
KVCO = 20e6
R1 = 10e3


def ideal_net(pm_deg=60.0):
    """A plain R1-C1 filter: every other part too small or too stiff to matter."""
    wc = 2 * np.pi * FC
    c1 = math.tan(math.radians(pm_deg)) / (wc * R1)
    net = {"r1_ohm": R1, "c1_f": c1, "c2_f": 1e-20, "r3_ohm": 1e-3, "c3_f": 1e-20,
           "cvtune_f": 1e-20, "rvar_ohm": 1e-6, "cvar_f": 1e-20}
    icp = loop.NDIV * wc / (KVCO * R1 * math.sqrt(1 + 1 / math.tan(math.radians(pm_deg)) ** 2))
    return net, icp


def test_transimpedance_matches_hand_formula():
    net = {"r1_ohm": 7.5e3, "c1_f": 134e-12, "c2_f": 0.3e-12, "r3_ohm": 2e3, "c3_f": 0.2e-12,
           "cvtune_f": 1.6e-12, "rvar_ohm": 3.45e3, "cvar_f": 4.05e-12}
    f = np.array([1e5, 2e6, 9e6, 50e6])
    s = 2j * np.pi * f
    z_gate = 1 / (1 / net["rvar_ohm"] + s * net["cvar_f"])
    assert np.allclose(loop.filter_transimpedance(f, net), hand_response(f, net, z_gate), rtol=1e-9)


def hand_response(f, net, z_gate):
    """Voltage across the varactors for a unit current into vctrl, with z_gate behind them."""
    s = 2j * np.pi * f
    z_var = 1 / (s * net["cvtune_f"])
    z_load = 1 / (s * net["c3_f"] + 1 / (z_var + z_gate))
    z_ctrl = 1 / (s * net["c2_f"] + 1 / (net["r1_ohm"] + 1 / (s * net["c1_f"])) + 1 / (net["r3_ohm"] + z_load))
    return z_ctrl * z_load / (net["r3_ohm"] + z_load) * z_var / (z_var + z_gate)


def test_known_second_order_loop():
    net, icp = ideal_net(60.0)
    result = loop.loop_figures(net, icp, KVCO, delay=0.0)
    assert result["fc_hz"] == pytest.approx(FC, rel=0.005, abs=0)
    assert result["pm_deg"] == pytest.approx(60.0, abs=0.2)

    # closed loop of the same loop, written out and sampled finely
    f = np.logspace(5, 8, 200001)
    s = 2j * np.pi * f
    gain = icp * KVCO * (R1 + 1 / (s * net["c1_f"])) / (s * loop.NDIV)
    peak = 20 * np.log10(np.abs(gain / (1 + gain)).max())
    assert 0.5 < peak < 3
    assert result["peaking_db"] == pytest.approx(peak, abs=0.01)


def test_detector_delay_costs_margin():
    net, icp = ideal_net(60.0)
    result = loop.loop_figures(net, icp, KVCO, delay=5e-9)
    assert result["pm_deg"] == pytest.approx(60.0 - 360 * FC * 5e-9, abs=0.2)
    assert result["peaking_db"] > loop.loop_figures(net, icp, KVCO, delay=0.0)["peaking_db"]


@pytest.mark.parametrize("kvco", [12e6, 34e6])
def test_bandwidth_and_margin_follow_gain(kvco):
    net, icp = ideal_net(60.0)
    result = loop.loop_figures(net, icp, kvco, delay=0.0)
    wz = 1 / (R1 * net["c1_f"])
    # |G| = 1 for the R1-C1 loop: (K*R1/w)^2 * (1 + (wz/w)^2) = 1
    k = icp * kvco / loop.NDIV
    w2 = ((k * R1) ** 2 + math.sqrt((k * R1) ** 4 + 4 * (k * R1 * wz) ** 2)) / 2
    wc = math.sqrt(w2)
    assert result["fc_hz"] == pytest.approx(wc / (2 * np.pi), rel=0.005, abs=0)
    assert result["pm_deg"] == pytest.approx(math.degrees(math.atan(wc / wz)), abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    cases = [{"peaking_db": 0.4, "fc_hz": 2.4e6, "pm_deg": 66.0, "kvco": 34e6},
             {"peaking_db": 1.3, "fc_hz": 1.6e6, "pm_deg": 58.0, "kvco": 12e6},
             {"peaking_db": 0.7, "fc_hz": 2.0e6, "pm_deg": 63.0, "kvco": 20e6}][::order]
    result = loop.worst(cases)
    assert result["peaking"]["kvco"] == 12e6
    assert result["margin"]["kvco"] == 12e6
    assert result["fc_low"]["kvco"] == 12e6
    assert result["fc_high"]["kvco"] == 34e6


def test_worst_refuses_nan_and_empty():
    with pytest.raises(loop.ModelError):
        loop.worst([])
    with pytest.raises(loop.ModelError):
        loop.worst([{"peaking_db": math.nan, "fc_hz": 2e6, "pm_deg": 60.0}])


def test_icp_table_holds_the_product():
    table = [400e-6, 720e-6, 1200e-6]
    assert loop.icp_for(34e6, table, 720e-6 * 20e6) == 400e-6
    assert loop.icp_for(12e6, table, 720e-6 * 20e6) == 1200e-6
    assert loop.icp_for(20e6, table[::-1], 720e-6 * 20e6) == 720e-6


def test_no_crossing_fails():
    net, icp = ideal_net(60.0)
    with pytest.raises(loop.ModelError):
        loop.loop_figures(net, icp * 1e-9, KVCO)


def test_negative_part_fails():
    net, icp = ideal_net(60.0)
    net["c1_f"] = -net["c1_f"]
    with pytest.raises(loop.ModelError):
        loop.loop_figures(net, icp, KVCO)


@pytest.mark.parametrize("name", loop.FILTER)
def test_zero_filter_part_fails(name):
    net, icp = ideal_net(60.0)
    net[name] = 0.0
    with pytest.raises(loop.ModelError, match=name):
        loop.loop_figures(net, icp, KVCO)


@pytest.mark.parametrize("icp_scale, kvco", [(0.0, KVCO), (1.0, 0.0)])
def test_zero_pump_or_gain_fails(icp_scale, kvco):
    net, icp = ideal_net(60.0)
    with pytest.raises(loop.ModelError):
        loop.loop_figures(net, icp * icp_scale, kvco)


@pytest.mark.parametrize("kvco, table, product", [(0.0, [400e-6, 720e-6], 720e-6 * 20e6),
                                                  (20e6, [0.0, 720e-6], 720e-6 * 20e6),
                                                  (20e6, [400e-6, 720e-6], 0.0)])
def test_icp_for_refuses_a_zero(kvco, table, product):
    with pytest.raises(loop.ModelError):
        loop.icp_for(kvco, table, product)


def test_nominal_product_refuses_zero_currents():
    with pytest.raises(loop.ModelError):
        loop.nominal_product([0.0, 0.0, 0.0])


def zero_in(tmp_path, name):
    text = open(os.path.join(CASES, "params_good.txt")).read()
    lines = [f"{name} 0" if line.split()[:1] == [name] else line for line in text.splitlines()]
    assert f"{name} 0" in lines
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("name", ["fref_hz", "band_kvco_hz_v_1"])
def test_command_refuses_a_zero_parameter(tmp_path, name):
    assert loop.main(["--params", zero_in(tmp_path, name)]) == 1


def test_read_params_good():
    params = loop.read_params(os.path.join(CASES, "params_good.txt"), loop.FILTER)
    assert params["r1_ohm"] == 7500
    assert loop.series(params, "icp_a") == pytest.approx([360e-6, 540e-6, 720e-6, 720e-6])


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_missing.txt", "params_twice.txt"])
def test_read_params_bad(name):
    with pytest.raises(loop.ModelError):
        loop.read_params(os.path.join(CASES, name), loop.FILTER)


def test_command_fails_on_garbled_file():
    assert loop.main(["--params", os.path.join(CASES, "params_garbled.txt")]) == 1
    assert loop.main(["--params", os.path.join(CASES, "no_such_file.txt")]) == 1


def test_nominal_product_skips_repeated_codes():
    table = [150e-6, 225e-6, 300e-6, 375e-6, 375e-6, 375e-6, 375e-6, 375e-6]
    assert loop.nominal_product(table) == pytest.approx(300e-6 * 20e6)
    assert loop.nominal_product([400e-6, 720e-6, 1000e-6]) == pytest.approx(720e-6 * 20e6)
    with pytest.raises(loop.ModelError):
        loop.nominal_product([])


def staged_net():
    return {"r1_ohm": 7.5e3, "c1_f": 134e-12, "c2_f": 0.3e-12, "r3_ohm": 2e3, "c3_f": 0.2e-12,
            "cvtune_f": 1.8e-12, "rvar_ohm": 1.7e3, "cvar_f": 8.2e-12, "rbias_ohm": 86e3, "cbias_f": 20e-12}


def test_bias_stage_matches_hand_formula():
    net = staged_net()
    f = np.array([3e4, 6e4, 1e6, 2e6])
    s = 2j * np.pi * f
    z_divider = 1 / (1 / net["rbias_ohm"] + s * net["cbias_f"])
    z_gate = 1 / (s * net["cvar_f"] + 1 / (net["rvar_ohm"] + z_divider))
    assert np.allclose(loop.filter_response(f, net), hand_response(f, net, z_gate), rtol=1e-9)


def test_bias_stage_passes_the_whole_step_only_below_its_doublet():
    staged = staged_net()
    plain = {name: value for name, value in staged.items() if name not in loop.BIAS}
    f = np.array([100.0, 2e6])
    ratio = np.abs(loop.filter_response(f, staged) / loop.filter_response(f, plain))
    assert ratio[0] == pytest.approx(1.0, abs=0.002)
    # at 2 MHz the divider's 20 pF sits in series with rvar: 1.7 kohm + 4.0 kohm behind the gate
    assert 0.90 < ratio[1] < 0.97
    assert loop.loop_figures(staged, 540e-6, 28.7e6)["fc_hz"] < loop.loop_figures(plain, 540e-6, 28.7e6)["fc_hz"]


def test_network_needs_both_bias_values():
    net = staged_net()
    assert set(loop.network(net)) == set(loop.FILTER) | set(loop.BIAS)
    del net["cbias_f"]
    with pytest.raises(loop.ModelError):
        loop.network(net)
    with pytest.raises(loop.ModelError):
        loop.filter_response(np.array([1e6]), net, into="bias")
