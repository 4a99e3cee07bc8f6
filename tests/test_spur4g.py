import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spur4g  # noqa: E402

CARRIER = 4e9
START, STOP = 6e-9, 16e-9


def pm_output(gain, offset=100e6, beta=spur4g.BETA, lag=0.7, am=0.0, step=1e-12):
    """A 4 GHz line whose phase follows the drive's PM at offset times gain, with a little AM."""
    t = np.arange(0, STOP + 1e-9, step)
    phase = gain * beta * np.sin(2 * math.pi * offset * t - lag)
    return t, 0.3 * (1 + am * np.cos(2 * math.pi * offset * t)) * np.sin(2 * math.pi * CARRIER * t + phase)


@pytest.mark.parametrize("gain", [5.0, 4.0, 2.5])
def test_transfer_of_a_known_multiplier(gain):
    t, out = pm_output(gain)
    transfer = spur4g.transfer_db(t, out, CARRIER, 100e6, spur4g.BETA, START, STOP)
    assert transfer == pytest.approx(20 * math.log10(gain), abs=0.02)


def test_transfer_at_the_second_tone_leaves_the_first_out():
    t, first = pm_output(5.0)
    _, second = pm_output(2.0, offset=200e6)
    both = first + second - 0.3 * np.sin(2 * math.pi * CARRIER * t)
    assert spur4g.transfer_db(t, both, CARRIER, 200e6, spur4g.BETA, START, STOP) == pytest.approx(
        20 * math.log10(2.0), abs=0.05)
    assert spur4g.transfer_db(t, both, CARRIER, 100e6, spur4g.BETA, START, STOP) == pytest.approx(
        20 * math.log10(5.0), abs=0.05)


def test_am_beside_the_pm_cancels_in_the_mean_of_the_sidebands():
    """AM in line with the PM lifts one sideband by a fifth and lowers the other."""
    t, out = pm_output(5.0, am=spur4g.BETA, lag=0.0)
    level, lower, upper = spur4g.sidebands(t, out, CARRIER, 100e6, START, STOP)
    assert max(lower, upper) / min(lower, upper) == pytest.approx(1.5, abs=0.02)
    assert spur4g.transfer_db(t, out, CARRIER, 100e6, spur4g.BETA, START, STOP) == pytest.approx(
        20 * math.log10(5.0), abs=0.05)


def test_transfer_scales_with_the_stated_index():
    t, out = pm_output(5.0)
    high = spur4g.transfer_db(t, out, CARRIER, 100e6, spur4g.BETA / 2, START, STOP)
    assert high == pytest.approx(20 * math.log10(10.0), abs=0.02)


@pytest.mark.parametrize("beta", [0.0, -0.005, 0.5])
def test_transfer_refuses_a_large_or_missing_index(beta):
    t, out = pm_output(5.0)
    with pytest.raises(spur4g.TransferError):
        spur4g.transfer_db(t, out, CARRIER, 100e6, beta, START, STOP)


def test_transfer_fails_without_a_carrier():
    t = np.arange(0, STOP + 1e-9, 1e-12)
    with pytest.raises(spur4g.TransferError):
        spur4g.transfer_db(t, np.zeros_like(t), CARRIER, 100e6, spur4g.BETA, START, STOP)


def test_transfer_fails_when_the_run_is_short():
    t, out = pm_output(5.0)
    inside = t < 12e-9
    with pytest.raises(spur4g.blockmeas.MeasureError):
        spur4g.transfer_db(t[inside], out[inside], CARRIER, 100e6, spur4g.BETA, START, STOP)


def test_drive_phase_holds_both_tones_at_the_index():
    text = spur4g.drive_phase(0.01, (100e6, 200e6))
    assert text.startswith("8.000000e+08*time")
    assert text.count(f"{0.01 / (2 * math.pi):.6e}*sin(2*pi*") == 2
    assert "1.000000e+08*time" in text and "2.000000e+08*time" in text


def test_spur_at_output_adds_the_transfer():
    assert spur4g.spur_at_output(-78.0, 12.0) == pytest.approx(-66.0, abs=1e-9)
    assert spur4g.spur_at_output(-78.0, -3.0) == pytest.approx(-81.0, abs=1e-9)


def test_measure_refuses_a_trim_code_out_of_range(tmp_path):
    with pytest.raises(spur4g.TransferError):
        spur4g.measure({"dir": str(tmp_path), "vdd": 1.8}, 8)


def test_output_spur_fails_when_a_deck_cannot_run(tmp_path):
    env = {"dir": str(tmp_path), "vdd": 1.8, "header": str(tmp_path / "none.spice"),
           "netlist": str(tmp_path / "none.spice"), "corner": "tt"}
    with pytest.raises(spur4g.TransferError):
        spur4g.output_spur(env, 3)


def test_window_lines_of_an_off_bin_carrier():
    """Lines at -60 and -80 dBc beside a carrier 3 MHz off its bin in an 80 ns window."""
    t = np.arange(0, 111e-9, 1e-12)
    carrier = 4.003e9
    out = (np.sin(2 * math.pi * carrier * t) + 1e-3 * np.sin(2 * math.pi * (carrier - 100e6) * t)
           + 1e-4 * np.sin(2 * math.pi * (carrier + 200e6) * t))
    lines = spur4g.window_lines(t, out, carrier, [100e6, 200e6], 30e-9, 110e-9)
    assert lines[100e6][0] == pytest.approx(-60.0, abs=0.1)
    assert lines[200e6][1] == pytest.approx(-80.0, abs=0.1)
    assert lines[100e6][1] < -110 and lines[200e6][0] < -110


def test_window_lines_refuse_a_window_outside_the_run():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(spur4g.TransferError):
        spur4g.window_lines(t, np.sin(2 * math.pi * 4e9 * t), 4e9, [100e6], 30e-9, 110e-9)


def drifting_output(lines, drift=25e12, carrier=CARRIER, stop=120e-9, step=1e-12):
    """A carrier whose frequency moves by drift Hz a second, with lines {offset: dBc} beside it."""
    t = np.arange(0, stop, step)
    phase = 2 * math.pi * (carrier * t + 0.5 * drift * t ** 2)
    out = np.sin(phase)
    for offset, level in lines.items():
        out += 10 ** (level / 20) * np.sin(phase + 2 * math.pi * offset * t + 0.3)
    return t, out


def test_reference_sidebands_of_a_drifting_carrier():
    """The carrier moves by 2 MHz over the window. A rectangular window reads the -72 dBc line
    9 dB high and finds a line at +100 MHz that is not there."""
    t, out = drifting_output({-100e6: -72.0, 200e6: -64.0})
    lines = spur4g.reference_sidebands(t, out, [100e6, 200e6, 300e6], 30e-9, 10e-9, 8)
    assert lines[100e6][0] == pytest.approx(-72.0, abs=0.2)
    assert lines[200e6][1] == pytest.approx(-64.0, abs=0.2)
    assert max(lines[100e6][1], lines[200e6][0], *lines[300e6]) < -110

    carrier = spur4g.blockmeas.frequency(t, out, 30e-9, 110e-9)
    level = spur4g.blockmeas.harmonic(t, out, carrier, 30e-9, 110e-9)
    rectangular = [20 * math.log10(spur4g.blockmeas.harmonic(t, out, carrier + sign * 100e6, 30e-9, 110e-9) / level)
                   for sign in (-1, 1)]
    assert rectangular[0] > -66 and rectangular[1] > -66


def test_reference_sidebands_follow_the_carrier_off_4ghz():
    t, out = drifting_output({200e6: -64.0, -200e6: -70.0}, drift=0.0, carrier=4.05e9)
    lines = spur4g.reference_sidebands(t, out, [200e6], 30e-9, 10e-9, 8)
    assert lines[200e6] == pytest.approx((-70.0, -64.0), abs=0.2)


@pytest.mark.parametrize("cycles, period", [(7.5, 10e-9), (0, 10e-9), (8, 0.0), (8, -10e-9)])
def test_reference_sidebands_want_whole_periods(cycles, period):
    t, out = drifting_output({200e6: -64.0})
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t, out, [200e6], 30e-9, period, cycles)


def test_reference_sidebands_refuse_a_window_past_the_run():
    t, out = drifting_output({200e6: -64.0}, stop=100e-9)
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t, out, [200e6], 30e-9, 10e-9, 8)


def test_reference_sidebands_refuse_missing_or_garbled_data():
    t, out = drifting_output({200e6: -64.0})
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t, np.zeros_like(t), [200e6], 30e-9, 10e-9, 8)
    garbled = out.copy()
    garbled[60000] = np.nan
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t, garbled, [200e6], 30e-9, 10e-9, 8)
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t[:-1], out, [200e6], 30e-9, 10e-9, 8)


def test_reference_sidebands_refuse_an_envelope_still_growing():
    t, out = drifting_output({200e6: -64.0}, drift=0.0, stop=150e-9)
    growing = out * (1 - 0.5 * np.exp(-t / 10e-9))
    with pytest.raises(spur4g.TransferError):
        spur4g.reference_sidebands(t, growing, [200e6], 5e-9, 10e-9, 8)
    assert spur4g.reference_sidebands(t, growing, [200e6], 60e-9, 10e-9, 8)[200e6][1] == pytest.approx(-64.0, abs=0.2)
