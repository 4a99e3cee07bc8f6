import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_loop  # noqa: E402

PLAN = [{"run": "fit", "seconds": 60e-9, "cost": 0.5}, {"run": "held1", "seconds": 50e-9, "cost": 1.0},
        {"run": "transistor", "seconds": 300e-9, "cost": 1.0}]


def test_work_done_counts_cost_and_finished_runs():
    runs = {"fit": (50e-9, 60e-9), "held1": (25e-9, 50e-9)}
    done, total = run_loop.work_done(PLAN, runs, finished=["fit"])
    assert done * 1e9 == pytest.approx(30 + 25)
    assert total * 1e9 == pytest.approx(30 + 50 + 300)


def test_extra_run_adds_to_the_total():
    runs = {"held1": (50e-9, 50e-9), "held3": (25e-9, 50e-9)}
    done, total = run_loop.work_done(PLAN, runs, finished=["held1"])
    assert done * 1e9 == pytest.approx(75)
    assert total * 1e9 == pytest.approx(430)


def test_time_left_scales_with_the_rate():
    runs = {"fit": (60e-9, 60e-9), "held1": (50e-9, 50e-9)}
    # 80 of 380 units in 160 s: 300 left at 0.5 unit a second
    assert run_loop.time_left(PLAN, runs, ["fit", "held1"], 160.0) == pytest.approx(600.0, abs=0)
    assert run_loop.time_left(PLAN, {}, [], 160.0) is None


def test_progress_reads_the_last_line(tmp_path):
    (tmp_path / "held1.progress").write_text("progress 2.5E-08 5.2000e-08\nprogress 5E-08 5.2000e-08\n")
    (tmp_path / "fit.progress").write_text("garbled\n")
    assert run_loop.progress(str(tmp_path)) == {"held1": (5e-08, 5.2e-08)}
