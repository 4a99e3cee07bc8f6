import importlib.util
import os

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
_spec = importlib.util.spec_from_file_location("run_loop", os.path.join(HERE, "..", "scripts", "run_loop.py"))
run_loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_loop)


def lock_data(after=40, settling_after=300):
    """lock.json of a loop that recovers from a 500 ps step: -1 of the step at cycle 0, then half each cycle."""
    def relative(count):
        return [0.0] * 10 + [-(0.5 ** k) for k in range(count)]

    def vctrl(count):
        return [0.85] * 10 + [0.85 + 0.001 * k for k in range(count)]

    model = [-30.0] * 10 + [-30.0 - 500 * 0.5 ** k for k in range(after)]
    return {"step_ps": 500.0, "mode": "x5", "corner": "tt", "step_error_pct": 1.0, "model": model,
            "transistor": {"relative": relative(after), "vctrl": vctrl(after)},
            "settling": {"relative": relative(settling_after), "vctrl": vctrl(settling_after)}}


def lines_by_label(axis):
    return {line.get_label(): line for line in axis.get_lines()}


def test_cycle_axis_starts_ten_cycles_before_the_step(tmp_path):
    figure = run_loop.plot(lock_data(), str(tmp_path / "lock.png"))
    assert (tmp_path / "lock.png").stat().st_size > 0
    phase, vctrl = figure.axes
    for axis in (phase, vctrl):
        lines = lines_by_label(axis)
        x = lines["transistor run"].get_xdata()
        assert list(x) == list(range(-10, 40))
        assert list(lines["settling run"].get_xdata()) == list(range(-10, 300))
    x = np.asarray(lines_by_label(phase)["transistor run"].get_xdata())
    y = np.asarray(lines_by_label(phase)["transistor run"].get_ydata())
    # the step shows at cycle 0 as minus the whole step, in ps, and is half gone at cycle 1
    assert y[x == 0][0] == pytest.approx(-500.0)
    assert y[x == 1][0] == pytest.approx(-250.0)
    assert np.all(y[x < 0] == 0)
    assert np.asarray(lines_by_label(vctrl)["transistor run"].get_ydata())[x == 2][0] == pytest.approx(0.852)


def test_model_on_the_same_cycle_axis_about_its_offset(tmp_path):
    figure = run_loop.plot(lock_data(), str(tmp_path / "lock.png"))
    model = [line for line in figure.axes[0].get_lines() if line.get_label().startswith("model")][0]
    x = np.asarray(model.get_xdata())
    y = np.asarray(model.get_ydata())
    assert x[0] == -10 and x[-1] == 39
    assert y[x == 0][0] == pytest.approx(-500.0)
    assert y[x == -1][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damage", ["short_run", "vctrl_length", "short_model", "no_step"])
def test_plot_refuses_garbled_data(tmp_path, damage):
    data = lock_data()
    if damage == "short_run":
        data["transistor"]["relative"] = data["transistor"]["relative"][:10]
        data["transistor"]["vctrl"] = data["transistor"]["vctrl"][:10]
    elif damage == "vctrl_length":
        data["settling"]["vctrl"] = data["settling"]["vctrl"][:-1]
    elif damage == "short_model":
        data["model"] = data["model"][:8]
    else:
        del data["step_ps"]
    with pytest.raises((ValueError, KeyError)):
        run_loop.plot(data, str(tmp_path / "lock.png"))
