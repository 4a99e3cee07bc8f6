import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_results_parsed():
    values = bench.parse_results("x\nresult vmid 0.85\nresult gs_low 4.98E-04\n")
    assert values == {"vmid": 0.85, "gs_low": 4.98e-4}


@pytest.mark.parametrize("text", ["result vmid\n", "result vmid abc\n", "result vmid 1\nresult vmid 2\n",
                                  "result vmid nan\n"])
def test_garbled_results_fail(text):
    with pytest.raises(bench.BenchError):
        bench.parse_results(text)


def test_runner_fails_a_clean_log_with_a_failed_exit(tmp_path, fake_ngspice):
    runner = bench.Runner({"dir": str(tmp_path), "header": "h.spice", "netlist": "n.spice"}, 1)
    fake_ngspice(0)
    assert runner.run("rc", "v1 a 0 1\nr1 a 0 1k", "op") == {}
    assert "stand-in" in (tmp_path / "rc.log").read_text()
    fake_ngspice(1)
    with pytest.raises(bench.BenchError, match="exit 1"):
        runner.run("rc", "v1 a 0 1\nr1 a 0 1k", "op")


def test_missing_result_fails():
    with pytest.raises(bench.BenchError):
        bench.need({"a": 1.0}, ["a", "b"])


def test_reports_expand():
    text = bench.expand_reports("op\nreport gain mag(v(a,b))\nnoise v(a) v1 dec 1 1 10")
    assert text.splitlines() == ["op", "let report_gain = mag(v(a,b))", "echo result gain $&report_gain",
                                 "destroy all", "noise v(a) v1 dec 1 1 10"]
    with pytest.raises(bench.BenchError):
        bench.expand_reports("report gain")


def test_subckt_ports_with_continuation():
    ports = bench.subckt_ports(os.path.join(CASES, "cp_ports.spice"), "cp")
    assert [port for port in ports if port.startswith("icp") and port != "icp"] == ["icp0", "icp1", "icp2"]
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(os.path.join(CASES, "cp_ports.spice"), "pfd")


def test_environment_needs_every_variable(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(bench.BenchError):
        bench.environment()


def admittance(f, r1, c1, c2, r3, c3, short):
    s = 2j * math.pi * f
    y = s * c2 + 1 / (r1 + 1 / (s * c1))
    return y + (1 / r3 if short else 1 / (r3 + 1 / (s * c3)))


def test_filter_elements_known_answer():
    values = (7.5e3, 134e-12, 0.3e-12, 2e3, 0.2e-12)
    low_s = admittance(1e3, *values, True)
    low_o = admittance(1e3, *values, False)
    high_s = admittance(100e6, *values, True)
    found = bench.filter_elements(low_s.real, low_s.imag, low_o.imag, high_s.real, high_s.imag)
    for name, value in zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), values):
        assert found[name] == pytest.approx(value, rel=0.02, abs=0), name


def test_filter_elements_refuse_wrong_sign():
    with pytest.raises(bench.BenchError):
        bench.filter_elements(5e-4, -3.5e-7, 3.6e-7, 5.5e-4, 2e-4)


def lorentz(f, f0, q, peak):
    return peak / np.sqrt(1 + (2 * q * (f - f0) / f0) ** 2)


def test_peak_and_q_known_answer():
    f = np.linspace(3e9, 5e9, 2001)
    found = bench.peak_and_q(f, lorentz(f, 4.1e9, 12.0, 300.0))
    assert found["f"] == pytest.approx(4.1e9, rel=1e-3, abs=0)
    assert found["q"] == pytest.approx(12.0, rel=0.02)
    assert found["peak"] == pytest.approx(300.0, rel=1e-3)


def test_peak_at_sweep_end_fails():
    f = np.linspace(3e9, 5e9, 2001)
    with pytest.raises(bench.BenchError):
        bench.peak_and_q(f, lorentz(f, 5.3e9, 12.0, 300.0))


@pytest.mark.parametrize("order", [1, -1])
def test_ilo_figures_known_answer(order):
    trims = [4.4e9, 4.25e9, 4.02e9, 3.8e9][::order] + [3.7e9] * 4
    resonance = {}
    for code, f in enumerate(trims):
        resonance[(1, code)] = {"f": f, "q": 20.0, "peak": 400.0}
        resonance[(0, code)] = {"f": f * 1.01, "q": 10.0, "peak": 200.0}
    found = bench.ilo_figures(resonance)
    assert trims[found["code"]] == 4.02e9
    assert found["gain_max"] == pytest.approx(0.5)
    assert found["gain"] == pytest.approx(0.5)
    assert found["eta"] == pytest.approx(1.0)
    assert found["q"] == pytest.approx(10.0)


def test_ilo_above_unity_fails():
    resonance = {(enable, code): {"f": 4e9, "q": 10.0, "peak": 100.0 if enable else 200.0}
                 for enable in (0, 1) for code in range(8)}
    with pytest.raises(bench.BenchError):
        bench.ilo_figures(resonance)


def test_lock_window_midpoint():
    widths = [0.6e-9, 0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9]
    assert bench.lock_window(widths, [False, False, True, True, True]) == pytest.approx(0.9e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("flags", [[False] * 5, [True] * 5, [False, True, False, True, True]])
def test_lock_window_refuses(flags):
    with pytest.raises(bench.BenchError):
        bench.lock_window([0.6e-9, 0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9], flags)


def test_window_thresholds_known_answer():
    assert bench.window_thresholds(0.454, 1.209, 300e-6, 100e-6) == {"vwin_low_v": 0.454, "vwin_high_v": 1.209}


@pytest.mark.parametrize("low, high, t_low, t_high", [
    (0.454, 1.209, 300e-6, 170e-6),   # vhigh rose on the way down
    (0.454, 1.209, 100e-6, 120e-6),   # vlow rose on the way up
    (0.454, 1.209, 100e-6, 300e-6),   # edges swapped
    (1.209, 0.454, 300e-6, 100e-6),   # thresholds swapped
    (0.454, 1.45, 300e-6, 100e-6),    # above the ramp's top
    (0.25, 1.209, 300e-6, 100e-6),    # below its bottom
])
def test_window_thresholds_refused(low, high, t_low, t_high):
    with pytest.raises(bench.BenchError):
        bench.window_thresholds(low, high, t_low, t_high)


def test_band_table_and_choice():
    low = [760e6, 790e6, 820e6]
    high = [770e6, 802e6, 828e6]
    table = bench.band_table(low, high, 0.65, 1.05, 0.85)
    assert table[1][0] == pytest.approx(796e6, rel=1e-6, abs=0)
    assert table[1][1] == pytest.approx(30e6, rel=1e-6, abs=0)
    assert bench.pick_band(table) == 1
    assert bench.pick_band(table[::-1]) == 1
    with pytest.raises(bench.BenchError):
        bench.band_table([800e6], [790e6], 0.65, 1.05, 0.85)


def chirp(f0, slope, start=0.0, stop=21e-9, step=2e-12):
    """Sine whose frequency moves by slope Hz/s, phase drawn from its integral."""
    t = np.arange(start, stop, step)
    return t, np.sin(2 * math.pi * (f0 * t + slope * t ** 2 / 2) + 0.3)


def test_settled_frequency_known_answer():
    for f0 in (795e6, 803.5e6):
        t, tank = chirp(f0, 0.0, stop=25e-9)
        found, drift = bench.settled_frequency(t, tank, 18e-9, 25e-9)
        assert found == pytest.approx(f0, rel=1e-5, abs=0)
        assert abs(drift) < 1e3


@pytest.mark.parametrize("slope", [0.3e6 / 1e-9, -0.3e6 / 1e-9])
def test_settled_frequency_drift_has_its_sign(slope):
    # 0.3 MHz a nanosecond puts the two halves of the periods about 0.75 MHz apart
    t, tank = chirp(800e6, slope, stop=25e-9)
    found, drift = bench.settled_frequency(t, tank, 18e-9, 25e-9)
    assert found == pytest.approx(800e6 + slope * 21.5e-9, rel=2e-4, abs=0)
    assert drift == pytest.approx(slope * 2.5e-9, rel=0.3, abs=0)


def test_settled_frequency_needs_crossings():
    t, tank = chirp(800e6, 0.0, stop=20e-9)
    with pytest.raises(bench.BenchError):
        bench.settled_frequency(t, tank, 18e-9, 25e-9)


def test_check_settled_looks_at_usable_bands_only():
    drifts = [0.9e6, 0.1e6, 0.2e6, 0.05e6]
    assert bench.check_settled(drifts, [1, 2, 3]) == 2
    assert bench.check_settled(drifts[::-1], [0, 1, 2]) == 1
    with pytest.raises(bench.BenchError):
        bench.check_settled(drifts, [0, 1])
    with pytest.raises(bench.BenchError):
        bench.check_settled(drifts[::-1], [2, 3])


def test_usable_bands():
    table = [(700e6, 20e6), (781e6, 20e6), (800e6, 20e6), (829e6, 20e6), (900e6, 20e6)]
    assert bench.usable_bands(table) == [1, 2, 3]
    with pytest.raises(bench.BenchError):
        bench.usable_bands([(600e6, 20e6)])


def tank_with_kicks(period, kicks, shifts, stop):
    t = np.arange(0, stop, period / 400)
    phase = 2 * math.pi * t / period
    for at, shift in zip(kicks, shifts):
        phase += np.where(t > at, shift, 0.0)
    return t, np.sin(phase)


def test_sensitivity_known_answer():
    period = 1.25e-9
    kicks = bench.kick_times(period, count=8, start=6e-9)
    truth = [0.02 * math.cos(2 * math.pi * k / 8) + 0.005 for k in range(8)]
    t, tank = tank_with_kicks(period, kicks, truth, kicks[-1] + 10 * period)
    phases, shifts = bench.sensitivity(t, tank, kicks, 1e-13, period)
    # each kick lands a further eighth of a cycle along, moved by the kicks before it
    expected = [(2 * math.pi * (at / period) + sum(truth[:k])) % (2 * math.pi) for k, at in enumerate(kicks)]
    order = np.argsort(expected)
    assert phases == pytest.approx(np.array(expected)[order], abs=0.01)
    assert shifts * 1e-13 == pytest.approx(np.array(truth)[order], abs=2e-4)


def test_oscillator_noise_constant_function():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    shifts = np.full(20, 2e9)
    points = [(2 * math.pi * k / 8, 0.0, 0.0) for k in range(8)]
    white, corner = 1e-22, 300e3
    density = [(white * (1 + corner / 1e5), white * (1 + corner / 1e7), white)] * 8
    found = bench.oscillator_noise(phases, shifts, points, density)
    expected = 2 * 2 * 2e9 ** 2 * white / (8 * math.pi ** 2 * 1e12)
    assert found["vco_sphi_1mhz"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert found["vco_corner_hz"] == pytest.approx(corner * (1 - 0.01), rel=1e-3, abs=0)


def test_oscillator_noise_refuses_zero_density():
    points = [(2 * math.pi * k / 8, 0.0, 0.0) for k in range(8)]
    with pytest.raises(bench.BenchError):
        bench.oscillator_noise(np.linspace(0, 6, 20), np.ones(20), points, [(0.0, 0.0, 0.0)] * 8)


def test_edge_sphi_known_answer():
    # 1 mV rms on a 1 V/ns edge is 1 ps, two edges a cycle at 800 MHz
    expected = (2 * math.pi * 800e6) ** 2 * 1e-24 / 800e6
    assert bench.edge_sphi(1e-3, 1e9, 800e6) == pytest.approx(expected, rel=1e-6, abs=0)


def test_harmonic_known_answer():
    t = np.linspace(0, 6e-9, 60001)
    signal = 0.3 * np.sin(2 * math.pi * 4e9 * t + 0.4) + 0.8 * np.sin(2 * math.pi * 800e6 * t)
    assert bench.harmonic(t, signal, 4e9, 1e-9, 6e-9) == pytest.approx(0.3, rel=0.01)
    assert bench.harmonic(t, signal, 800e6, 1e-9, 6e-9) == pytest.approx(0.8, rel=0.01)


def test_varactor_network_known_answer():
    f0, step, share, tau = 800e6, 0.8e6, 0.8, 10e-9
    t = np.arange(0, 100e-9, 2e-12)
    rise = np.where(t > 25e-9, step * (1 - (1 - share) * np.exp(-(t - 25e-9) / tau)), 0.0)
    phase = 2 * math.pi * np.cumsum(f0 + rise) * 2e-12
    found = bench.varactor_network(t, np.sin(phase), 25e-9, 90e-9, 1.5e-12)
    assert found["fast_share"] == pytest.approx(share, abs=0.03)
    assert found["cvar_f"] == pytest.approx(1.5e-12 * share / (1 - share), rel=0.2, abs=0)
    assert found["rvar_ohm"] * (found["cvar_f"] + 1.5e-12) == pytest.approx(tau, rel=0.35, abs=0)


def test_varactor_network_refuses_falling_step():
    t = np.arange(0, 100e-9, 2e-12)
    phase = 2 * math.pi * np.cumsum(800e6 - np.where(t > 25e-9, 0.8e6, 0.0)) * 2e-12
    with pytest.raises(bench.BenchError):
        bench.varactor_network(t, np.sin(phase), 25e-9, 90e-9, 1.5e-12)


def spur_params():
    return {"fref_hz": 100e6, "r1_ohm": 7.5e3, "c1_f": 134e-12, "c2_f": 0.3e-12, "r3_ohm": 2e3, "c3_f": 0.2e-12,
            "cvtune_f": 1.5e-12, "rvar_ohm": 3.45e3, "cvar_f": 4.05e-12}


@pytest.mark.parametrize("sign", [1, -1])
def test_spur_known_answer(sign):
    params = spur_params()
    icp, mismatch, reset, kvco = 720e-6, sign * 0.04, 250e-12, 25e6
    w = 2 * math.pi * 100e6
    up, dn = icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)
    t_up = reset * dn / up
    phasor = (up * (1 - np.exp(-1j * w * t_up)) - dn * (1 - np.exp(-1j * w * reset))) / (1j * w)
    volts = 2 * 100e6 * abs(phasor) * abs(bench.loop.filter_response(np.array([100e6]), params)[0])
    expected = 20 * math.log10(kvco * volts / 200e6)
    at_osc, at_out = bench.spur(params, icp, mismatch, reset, kvco, 100e6)
    assert at_osc == pytest.approx(expected, abs=0.05)
    assert at_out - at_osc == pytest.approx(13.98 - 3.01, abs=0.02)


def test_lock_times_worst(monkeypatch, tmp_path):
    runner = os.path.join(CASES, "fake_runner.py")
    monkeypatch.setenv("FAKE_RUNNER", "normal")
    found = bench.lock_times("unused", str(tmp_path), runner)
    assert found == {"x5": pytest.approx(16.5), "fallback": pytest.approx(11.5)}
    monkeypatch.setenv("FAKE_RUNNER", "reversed")
    found = bench.lock_times("unused", str(tmp_path), runner)
    assert found == {"x5": pytest.approx(16.5), "fallback": pytest.approx(11.5)}


def test_lock_times_tell_no_lock_from_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_RUNNER", "nolock")
    with pytest.raises(bench.NoLock):
        bench.lock_times("unused", str(tmp_path), os.path.join(CASES, "fake_runner.py"))


@pytest.mark.parametrize("how", ["fail", "garbled"])
def test_lock_times_refuse(monkeypatch, tmp_path, how):
    monkeypatch.setenv("FAKE_RUNNER", how)
    with pytest.raises(bench.BenchError) as caught:
        bench.lock_times("unused", str(tmp_path), os.path.join(CASES, "fake_runner.py"))
    assert not isinstance(caught.value, bench.NoLock)


def test_read_ac_complex_columns(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text(" frequency v(a) v(a)\n 1e9 3.0 4.0\n 2e9 0.0 -2.0\n 3e9 1.0 0.0\n")
    f, response = bench.read_ac(str(path))
    assert f.tolist() == [1e9, 2e9, 3e9]
    assert np.abs(response).tolist() == [5.0, 2.0, 1.0]


@pytest.mark.parametrize("text", [" frequency v(a)\n 1e9 3.0\n 2e9 1.0\n 3e9 1.0\n",
                                  " time v(a) v(a)\n 1e9 3.0 4.0\n 2e9 0.0 -2.0\n 3e9 1.0 0.0\n",
                                  " frequency v(a) v(a)\n 1e9 3.0 x\n 2e9 0.0 -2.0\n 3e9 1.0 0.0\n"])
def test_read_ac_refuses(tmp_path, text):
    path = tmp_path / "tank.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_ac(str(path))



DETECTOR_ERRORS = [0, 0, -40e-12, 40e-12, 0]
DETECTOR_WIDTHS = [0.6e-9 + 0.2e-9 * k for k in range(9)]


def detector_data(offset, reset, window):
    """A pump whose net charge is 1 fC per ps of fb lag, zero at the given offset."""
    period, first, vdd = 10e-9, 5e-9, 1.8
    plan = DETECTOR_ERRORS + DETECTOR_WIDTHS
    t = np.arange(0, first + len(plan) * period, 5e-12)
    current = np.zeros_like(t)
    dn = np.zeros_like(t)
    wide = np.zeros_like(t)
    for cycle, error in enumerate(plan):
        edge = first + cycle * period
        # fb late means a longer UP pulse: charge into vctrl, which the held source takes
        charge = -1e-15 * (error - offset) / 1e-12
        current += np.where((t >= edge) & (t < edge + 1e-9), -charge / 1e-9, 0.0)
        dn += np.where((t >= edge) & (t < edge + reset), vdd, 0.0)
        if error >= window:
            wide += np.where((t >= edge + 2e-9) & (t < edge + period - 1e-9), vdd, 0.0)
    return {"time": t, "i(vhold)": current, "v(dn)": dn, "v(lock_wide)": wide}


def detector_figures(data):
    return bench.detector_figures(data, 1.8, 5e-9, 10e-9, DETECTOR_ERRORS, DETECTOR_WIDTHS)


def test_detector_figures_known_answer():
    found = detector_figures(detector_data(-15e-12, 230e-12, 1.15e-9))
    assert found["pfd_offset_s"] * 1e12 == pytest.approx(-15, abs=0.5)
    assert found["pfd_reset_s"] * 1e12 == pytest.approx(230, abs=10)
    assert found["lock_window_s"] == pytest.approx(1.1e-9, rel=1e-6, abs=0)


def test_detector_figures_refuse_reversed_pump():
    data = detector_data(-15e-12, 230e-12, 1.15e-9)
    data["i(vhold)"] = -data["i(vhold)"]
    with pytest.raises(bench.BenchError):
        detector_figures(data)


def test_detector_figures_refuse_missing_reset_pulse():
    data = detector_data(-15e-12, 230e-12, 1.15e-9)
    data["v(dn)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.BenchError):
        detector_figures(data)


def test_detector_figures_window_edge_both_sides():
    narrow = detector_figures(detector_data(-15e-12, 230e-12, 0.7e-9))
    wide = detector_figures(detector_data(-15e-12, 230e-12, 1.5e-9))
    assert narrow["lock_window_s"] == pytest.approx(0.7e-9, rel=1e-6, abs=0)
    assert wide["lock_window_s"] == pytest.approx(1.5e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("pushing", [-6e6, 20e6])
def test_supply_pushing_leaves_out_the_vtune_step(pushing):
    f0, dt = 800e6, 2e-12
    t = np.arange(0, 110e-9, dt)
    vtune_shift = np.where(t > 25e-9, 0.7e6, 0.0)
    supply_shift = np.where(t > 75e-9, pushing * 0.03, 0.0)
    tank = np.sin(2 * math.pi * np.cumsum(f0 + vtune_shift + supply_shift) * dt)
    assert bench.supply_pushing(t, tank, 75e-9, 0.03) == pytest.approx(pushing, abs=0.3e6)


def test_supply_pushing_needs_crossings():
    t = np.arange(0, 110e-9, 2e-12)
    with pytest.raises(bench.loopmeas.MeasureError):
        bench.supply_pushing(t, np.ones_like(t), 75e-9, 0.03)


BIAS = {"cvar_f": 8.2e-12, "rvar_ohm": 1.72e3, "rbias_ohm": 86e3, "cbias_f": 20.1e-12}


def bias_admittance(freq):
    return bench.bias_admittance(freq, BIAS["cvar_f"], BIAS["rvar_ohm"], BIAS["rbias_ohm"], BIAS["cbias_f"])


def test_fit_bias_known_answer():
    freq = np.logspace(3, 8, 51)
    found = bench.fit_bias(freq, bias_admittance(freq))
    for name, value in BIAS.items():
        assert found[name] == pytest.approx(value, rel=0.01)
    assert found["fit_error"] < 1e-3


def test_fit_bias_refuses_a_network_it_cannot_fit():
    freq = np.logspace(3, 8, 51)
    # a wavy admittance that no such network gives
    admittance = 2j * np.pi * freq * 8.2e-12 + 1 / 1.72e3 + 0.3 * np.sin(np.log(freq))
    with pytest.raises(bench.BenchError):
        bench.fit_bias(freq, admittance)
    with pytest.raises(bench.BenchError):
        bench.fit_bias(freq[::-1], bias_admittance(freq)[::-1])


def test_varactor_load_known_answer():
    # 1.8 pF in series with 8.2 pF takes 1.476 pF of charge per volt
    assert bench.varactor_load(1.8 * 8.2 / 10.0 * 1e-12, BIAS) * 1e12 == pytest.approx(1.8, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.varactor_load(9e-12, BIAS)
    with pytest.raises(bench.BenchError):
        bench.varactor_load(0.0, BIAS)


def test_step_shares_against_a_stepped_solution():
    net = dict(BIAS, cvtune_f=1.8e-12)
    shares = bench.step_shares(net, times=(57e-9, 5e-6))
    assert shares[0] == pytest.approx(8.2 / 10.0, rel=1e-9)
    # gate and bias nodes stepped by hand in 0.1 ns steps
    gate, bias_node, dt = 1.8 / 10.0, 0.0, 0.1e-9
    found = {}
    for index in range(1, 50001):
        current = (gate - bias_node) / net["rvar_ohm"]
        gate -= current * dt / (net["cvtune_f"] + net["cvar_f"])
        bias_node += (current - bias_node / net["rbias_ohm"]) * dt / net["cbias_f"]
        if index in (570, 50000):
            found[index] = 1 - gate
    assert shares[1] == pytest.approx(found[570], abs=0.002)
    assert shares[2] == pytest.approx(found[50000], abs=0.002)
    assert shares[0] < shares[1] < shares[2] < 1


def test_loop_cases_take_the_table_code():
    params = dict(spur_params(), cvtune_f=1.8e-12, **BIAS)
    params.update({f"icp_a_{code}": (360 + 90 * code) * 1e-6 for code in range(8)})
    table = [(800e6, 28.7e6)] * 16
    codes = [2] * 16
    codes[5] = 6
    cases = bench.loop_cases(params, table, [5, 6], codes)
    assert [case["code"] for case in cases] == [6, 2]
    assert cases[0]["icp"] * 1e6 == pytest.approx(900, rel=1e-9)
    assert cases[0]["fc_hz"] > cases[1]["fc_hz"]
    codes[6] = 8
    with pytest.raises(bench.loop.ModelError):
        bench.loop_cases(params, table, [5, 6], codes)


def test_lock_point_cases_take_the_gain_where_the_loop_locks():
    params = dict(spur_params(), cvtune_f=1.8e-12, **BIAS)
    params.update({f"icp_a_{code}": (360 + 90 * code) * 1e-6 for code in range(8)})
    volts = bench.CURVE_VOLTS
    # every band 8 MHz apart at 0.85 V and flatter below it: 10 MHz/V under 0.85 V, 25 above
    curves = {band: bench.lockpoints.Curve(volts, [804e6 - 8e6 * (band - 7)
                                                   + (25e6 if v > 0.85 else 10e6) * (v - 0.85) for v in volts])
              for band in range(16)}
    table = [(curves[band].at(0.85)[0], 28.7e6) for band in range(16)]
    window = {"vwin_low_v": 0.45, "vwin_high_v": 1.2}
    codes = [2] * 16
    # 802 MHz: band 7 is 2 MHz fast at vmid and locks at 0.65 V
    cases = bench.lock_point_cases(params, curves, table, 0.85, window, codes, references=[100.25e6])
    assert [case["band"] for case in cases] == [7]
    assert cases[0]["vtune"] == pytest.approx(0.65, abs=0.01)
    assert cases[0]["kvco"] == pytest.approx(10e6, rel=0.05)
    at_vmid = bench.loop.loop_figures(bench.loop.network(params), params["icp_a_2"], 28.7e6, 0.5 / 100.25e6)
    assert cases[0]["peaking_db"] > at_vmid["peaking_db"] + 0.5


def test_subckt_ports_follow_includes(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f"* cells\n.include {os.path.join(CASES, 'cp_ports.spice')}\n")
    ports = bench.subckt_ports(str(top), "cp")
    assert [port for port in ports if port.startswith("icp") and port != "icp"] == ["icp0", "icp1", "icp2"]
    (tmp_path / "broken.spice").write_text(".include missing.spice\n")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.subckt_ports(str(tmp_path / "broken.spice"), "cp")


def test_lock_point_without_gain_fails():
    params = dict(spur_params(), cvtune_f=1.8e-12, **BIAS)
    params.update({f"icp_a_{code}": (360 + 90 * code) * 1e-6 for code in range(8)})
    volts = bench.CURVE_VOLTS
    # flat from 0.8 V down, and band 7's flat part at exactly the target of 804 MHz
    curves = {band: bench.lockpoints.Curve(volts, [804e6 - 8e6 * (band - 7) + 25e6 * max(v - 0.8, 0.0)
                                                   for v in volts]) for band in range(16)}
    table = [(curves[band].at(0.85)[0], 25e6) for band in range(16)]
    window = {"vwin_low_v": 0.3, "vwin_high_v": 1.3}
    # the cubic's slope on the flat part is zero or a rounding above it, and either must fail
    with pytest.raises((bench.BenchError, bench.loop.ModelError)):
        bench.lock_point_cases(params, curves, table, 0.85, window, [2] * 16, references=[100.5e6])
