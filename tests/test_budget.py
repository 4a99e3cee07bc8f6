import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget  # noqa: E402

loop = budget.loop

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_multiplier_adds_13_98_db_far_below_corner():
    f = np.array([1e3, 1e4, 1e5])
    terms = budget.multiplier_output(f, 1e-12, 1e-15, 100e6)
    gain = 10 * np.log10(sum(terms.values()) / 1e-12)
    assert gain == pytest.approx(13.98, abs=0.01)


def test_flat_tank_noise_passes_at_full_level_far_below_corner():
    f = np.array([1e3, 1e4, 1e5, 1e6])
    terms = budget.multiplier_output(f, 0.0, 3e-15, 100e6)
    assert terms["ILO"] == pytest.approx(np.full(4, 3e-15), rel=2e-4, abs=0)
    assert np.all(terms["injected"] == 0)


def test_flat_tank_noise_is_half_at_the_corner():
    terms = budget.multiplier_output(np.array([100e6]), 0.0, 3e-15, 100e6)
    assert terms["ILO"][0] == pytest.approx(1.5e-15, rel=1e-9, abs=0)


def test_free_running_ilo_remains_far_above_corner():
    # a tank level S gives S*(wp/w)^2 free running, and that is what is left above wp
    f = np.array([1e10, 1e11])
    terms = budget.multiplier_output(f, 1e-12, 3e-15, 100e6)
    assert terms["ILO"] == pytest.approx([3e-19 / (1 + 1e-4), 3e-21 / (1 + 1e-6)], rel=1e-9, abs=0)
    assert budget.free_running(f, 3e-15, 100e6) == pytest.approx([3e-19, 3e-21], rel=1e-9, abs=0)
    assert terms["injected"] == pytest.approx([25e-12 / (1 + 1e4), 25e-12 / (1 + 1e6)], rel=1e-9, abs=0)


def test_multiplier_corner_is_half_power():
    terms = budget.multiplier_output(np.array([100e6]), 1e-12, 0.0, 100e6)
    assert terms["injected"][0] == pytest.approx(12.5e-12, rel=1e-9, abs=0)


def test_corner_frequency_known_answer():
    assert budget.corner_frequency(4e9, 10, 1.0) == pytest.approx(100e6, rel=1e-6, abs=0)
    assert budget.corner_frequency(4e9, 10, 3.0) == pytest.approx(150e6, rel=1e-6, abs=0)
    with pytest.raises(budget.BudgetError):
        budget.corner_frequency(4e9, 0, 1.0)


def test_level_conversion():
    assert budget.dbc_to_sphi(-100) == pytest.approx(2e-10, rel=1e-9, abs=0)
    assert budget.sphi_to_dbc(2e-10) == pytest.approx(-100)


def test_flat_spectrum_jitter():
    f = np.logspace(3, 9, 3001)
    s0 = 1e-14
    expected = math.sqrt(s0 * (50e6 - 10e3)) / (2 * math.pi * 4e9)
    assert budget.jitter(f, np.full_like(f, s0), 4e9) == pytest.approx(expected, rel=1e-6, abs=0)


def test_one_over_f_squared_jitter():
    f = np.logspace(3, 9, 3001)
    s = 1e-10 * (1e6 / f) ** 2
    expected = math.sqrt(1e-10 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 800e6)
    assert budget.jitter(f, s, 800e6) == pytest.approx(expected, rel=1e-3, abs=0)


def test_jitter_refuses_short_or_bad_spectrum():
    f = np.logspace(5, 9, 100)
    with pytest.raises(budget.BudgetError):
        budget.jitter(f, np.ones_like(f), 4e9)
    f = np.logspace(3, 9, 100)
    s = np.ones_like(f)
    s[10] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.jitter(f, s, 4e9)


def load():
    params = loop.read_params(os.path.join(CASES, "params_budget.txt"), budget.PARAMS)
    noise = loop.read_params(os.path.join(CASES, "noise_good.txt"), budget.NOISE)
    return params, noise


def test_reference_gains_n_squared_in_band():
    params, noise = load()
    f = np.array([1e3])
    sources = budget.oscillator_sources(f, params, noise, 720e-6, 20e6)
    ref = budget.reference_sphi(f, noise["ref_floor_dbc"], noise["ref_10k_dbc"])
    assert 10 * np.log10(sources["reference"][0] / ref[0]) == pytest.approx(18.06, abs=0.05)


def test_loop_suppresses_oscillator_in_band_and_passes_it_outside():
    params, noise = load()
    f = np.array([1e4, 200e6])
    sources = budget.oscillator_sources(f, params, noise, 720e-6, 20e6)
    free = noise["vco_sphi_1mhz"] * (1e6 / f) ** 2 * (1 + noise["vco_corner_hz"] / f)
    assert sources["oscillator"][0] < free[0] / 100
    assert sources["oscillator"][1] == pytest.approx(free[1], rel=0.05, abs=0)


def test_budget_modes_and_carriers():
    params, noise = load()
    result = budget.budget(params, noise, 720e-6, 20e6, 4e9)
    # same phase at 5 times the carrier: the x5 jitter in seconds stays close
    assert result["jitter_x5"] == pytest.approx(result["jitter_fb"], rel=0.05, abs=0)
    assert result["jitter_x5"] > 0.1e-12
    doubled = dict(noise, vco_sphi_1mhz=4 * noise["vco_sphi_1mhz"])
    assert budget.budget(params, doubled, 720e-6, 20e6, 4e9)["jitter_x5"] > 1.5 * result["jitter_x5"]


def quiet_noise(**changes):
    """Every source far below the one under test."""
    params, noise = load()
    quiet = {name: 0.0 for name in noise}
    quiet.update(ref_floor_dbc=-300, ref_10k_dbc=-300, temp_c=-273.15 + 1e-6, cp_on_s=0.0)
    quiet.update(changes)
    return params, quiet


def test_budget_ilo_term_known_answer():
    # a flat 1e-15 rad^2/Hz through a 100 MHz Lorentzian over 10 kHz to 50 MHz
    params, noise = quiet_noise(ilo_sphi=1e-15)
    result = budget.budget(params, noise, 720e-6, 20e6, 4e9)
    assert result["corner_hz"] == pytest.approx(100e6, rel=1e-12, abs=0)
    power = 1e-15 * 100e6 * (math.atan(50e6 / 100e6) - math.atan(10e3 / 100e6))
    expected = math.sqrt(power) / (2 * math.pi * 4e9)
    assert result["x5_by_source"]["ILO"] * 1e15 == pytest.approx(expected * 1e15, rel=1e-3)
    assert result["jitter_x5"] * 1e15 == pytest.approx(expected * 1e15, rel=1e-3)


def test_budget_counts_each_source_once():
    params, noise = load()
    result = budget.budget(params, noise, 720e-6, 20e6, 4e9)
    assert set(result["x5"]) == set(result["fallback"]) | {"ILO"}
    louder = budget.budget(params, dict(noise, fpg_sphi=1e-9), 720e-6, 20e6, 4e9)
    assert louder["jitter_x5"] == result["jitter_x5"]


def plateau(level, outside):
    """A spectrum of level from 10 kHz to 50 MHz and of outside elsewhere, with sharp edges."""
    f = np.unique(np.concatenate([np.logspace(3, 9, 601), [10e3, 50e6],
                                  [10e3 * (1 - 1e-9), 50e6 * (1 + 1e-9)]]))
    inside = (f >= 10e3) & (f <= 50e6)
    return f, np.where(inside, level, outside)


def test_jitter_band_is_10_khz_to_50_mhz():
    assert budget.BAND == (10e3, 50e6)
    f, s = plateau(1e-14, 1e-8)
    expected = math.sqrt(1e-14 * (50e6 - 10e3)) / (2 * math.pi * 4e9)
    assert budget.jitter(f, s, 4e9) * 1e15 == pytest.approx(expected * 1e15, rel=1e-6)


def test_budget_integrates_over_the_band():
    params, noise = load()
    result = budget.budget(params, noise, 720e-6, 20e6, 4e9)
    freq = result["freq"]
    for key, spectra, carrier in (("jitter_x5", result["x5"], 4e9), ("jitter_fb", result["fallback"], 800e6)):
        banded = budget.jitter(freq, sum(spectra.values()), carrier, band=(10e3, 50e6))
        assert result[key] == pytest.approx(banded, rel=1e-12, abs=0)
        wider = budget.jitter(freq, sum(spectra.values()), carrier, band=(1e3, 100e6))
        assert result[key] < 0.99 * wider


@pytest.mark.parametrize("name", ["fref_hz", "ilo_q", "ilo_eta", "r1_ohm", "c1_f"])
def test_budget_refuses_a_zero_parameter(name):
    params, noise = load()
    params[name] = 0.0
    with pytest.raises((budget.BudgetError, loop.ModelError)):
        budget.budget(params, noise, 720e-6, 20e6, 4e9)


def test_budget_refuses_a_temperature_below_absolute_zero():
    params, noise = load()
    with pytest.raises(budget.BudgetError):
        budget.budget(params, dict(noise, temp_c=-300.0), 720e-6, 20e6, 4e9)


@pytest.mark.parametrize("icp, kvco, trim", [(0.0, 20e6, 4e9), (720e-6, 0.0, 4e9), (720e-6, 20e6, 0.0)])
def test_budget_refuses_a_zero_operating_point(icp, kvco, trim):
    params, noise = load()
    with pytest.raises((budget.BudgetError, loop.ModelError)):
        budget.budget(params, noise, icp, kvco, trim)


@pytest.mark.parametrize("name, codes", [("fref_hz", True), ("icp_a_0", True), ("band_kvco_hz_v_1", False),
                                         ("trim_f_hz_0", False), ("band_f_hz_0", False)])
def test_command_fails_on_a_zero_parameter(tmp_path, name, codes):
    lines = open(os.path.join(CASES, "params_budget.txt")).read().splitlines()
    lines = [f"{name} 0" if line.split()[:1] == [name] else line for line in lines]
    assert f"{name} 0" in lines
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    args = ["--params", str(path), "--noise", os.path.join(CASES, "noise_good.txt")]
    assert budget.main(args + (["--band", "0", "--icp", "0", "--trim", "0"] if codes else [])) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_both_orders(order):
    results = [{"jitter_x5": 1.1e-12, "jitter_fb": 0.9e-12, "band": 3},
               {"jitter_x5": 0.8e-12, "jitter_fb": 1.2e-12, "band": 9}][::order]
    x5, fb = budget.worst_case(results)
    assert x5["band"] == 3
    assert fb["band"] == 9


def test_worst_case_refuses_nan():
    with pytest.raises(budget.BudgetError):
        budget.worst_case([{"jitter_x5": math.nan, "jitter_fb": 1e-12}])


def test_command_fails_on_missing_noise_name():
    args = ["--params", os.path.join(CASES, "params_budget.txt"), "--noise", os.path.join(CASES, "params_good.txt"),
            "--band", "0", "--icp", "0", "--trim", "0"]
    assert budget.main(args) == 1


def test_command_fails_on_missing_code():
    args = ["--params", os.path.join(CASES, "params_budget.txt"), "--noise", os.path.join(CASES, "noise_good.txt"),
            "--band", "5", "--icp", "0", "--trim", "0"]
    assert budget.main(args) == 1
