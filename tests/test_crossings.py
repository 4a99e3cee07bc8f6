import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402

GOOD = "running benches/vco_tb.spice at slow_cold\nfreq_mhz = 801.5\nswing_vppd = 0.62\n"


def test_figures_known_answer():
    figures, failed = crossings.figures_of(GOOD, "Note: all fine\nperiod_error_ps = 3.1\n", 0)
    assert figures == {"freq_mhz": 801.5, "swing_vppd": 0.62}
    assert not failed


@pytest.mark.parametrize("stdout, log, code", [
    (GOOD, "Error: measure t_last failed\n", 0),
    (GOOD, "doAnalyses: TRAN:  Timestep too small\n", 0),
    (GOOD, "  error: no such vector vtank\n", 0),
    (GOOD, "meas tran t_first: measure failed\n", 0),
    (GOOD, "", 1),
    (GOOD, None, 0),
    ("no figures printed\n", "", 0),
    ("freq_mhz = fast\n", "", 0),
])
def test_broken_runs_fail(stdout, log, code):
    _, failed = crossings.figures_of(stdout, log, code)
    assert failed
