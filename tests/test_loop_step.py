import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeas  # noqa: E402

STEP = 500e-12
CASES = os.path.join(os.path.dirname(__file__), "cases", "model_step")


def write_csv(path, errors_ps, first=-10):
    lines = ["cycle,error_ps"] + [f"{first + index},{value:.4f}" for index, value in enumerate(errors_ps)]
    path.write_text("\n".join(lines) + "\n")
    return path


def response(offset_ps=-30.0, decay=4.0, sign=1.0, cycles_after=40):
    k = np.arange(cycles_after)
    return np.concatenate([np.full(10, offset_ps), offset_ps - sign * 500 * np.exp(-k / decay)])


def transistor_after(decay=4.0, cycles_after=40):
    return -np.exp(-np.arange(cycles_after) / decay)


def test_read_step_csv_known(tmp_path):
    cycles, errors = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", response()))
    assert cycles[0] == -10 and cycles[-1] == 39
    assert errors[10] * 1e12 == pytest.approx(-530)


def test_step_error_of_matching_responses_is_zero(tmp_path):
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", response(offset_ps=12.0)))
    assert loopmeas.step_error_pct(transistor_after(), model, STEP) == pytest.approx(0.0, abs=1e-3)


def test_step_error_known_difference(tmp_path):
    # a model that recovers with decay 8 against 4 is furthest off near cycle 6, by about 25 % of the step
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", response(decay=8.0)))
    k = np.arange(40)
    expected = np.max(np.abs(np.exp(-k / 8) - np.exp(-k / 4))) * 100
    assert loopmeas.step_error_pct(transistor_after(), model, STEP) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(25.0, abs=0.5)


def test_step_error_swapped_sign_is_twice_the_step(tmp_path):
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", response(sign=-1.0)))
    assert loopmeas.step_error_pct(transistor_after(), model, STEP) == pytest.approx(200.0, rel=1e-3)


def test_step_error_worst_cycle_first_or_last(tmp_path):
    errors = response()
    errors[10] += 60
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", errors))
    assert loopmeas.step_error_pct(transistor_after(), model, STEP) == pytest.approx(12.0, rel=1e-3)
    errors = response()
    errors[-1] -= 60
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", errors))
    assert loopmeas.step_error_pct(transistor_after(), model, STEP) == pytest.approx(12.0, rel=1e-3)


def test_step_error_short_model_fails(tmp_path):
    model = loopmeas.read_step_csv(write_csv(tmp_path / "m.csv", response(cycles_after=20)))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_error_pct(transistor_after(), model, STEP)


def test_read_step_csv_missing(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_step_csv(tmp_path / "absent.csv")


@pytest.mark.parametrize("name", ["wrong_header", "unparsed_value", "missing_cycle", "extra_field",
                                  "no_rows", "not_finite"])
def test_read_step_csv_garbled(name):
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.read_step_csv(os.path.join(CASES, f"{name}.csv"))


def test_step_error_needs_cycles_before_the_step():
    model = loopmeas.read_step_csv(os.path.join(CASES, "no_cycle_before.csv"))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_error_pct(transistor_after(cycles_after=3), model, STEP)
