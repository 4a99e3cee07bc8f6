import shutil
from pathlib import Path

import pytest

from flow import reports, run

CASES = Path(__file__).parent / "cases" / "flow"
CLEAN = str(CASES / "drc_clean.rpt")


def case(tmp_path, name, edit=None):
    path = tmp_path / name
    shutil.copy(CASES / name, path)
    if edit:
        path.write_text(edit(path.read_text()))
    return str(path)


def test_timing_known_answer():
    found = reports.timing(str(CASES / "timing_slow.log"))
    assert found["setup_slack_ns"] == pytest.approx(0.1234, abs=0)
    assert found["hold_slack_ns"] == pytest.approx(0.31, abs=0)
    assert found["electrical_violations"] == 3


def test_negative_slack_keeps_its_sign(tmp_path):
    path = case(tmp_path, "timing_slow.log",
                lambda text: text.replace("max 0.1234", "max -0.1234"))
    assert reports.timing(path)["setup_slack_ns"] == pytest.approx(-0.1234, abs=0)


def test_layout_known_answer():
    found = reports.layout(str(CASES / "layout.log"), str(CASES / "drc_two.rpt"), CLEAN)
    assert found["drc_violations"] == 2
    assert found["antenna_violations"] == 1
    assert found["die_area_um2"] == pytest.approx(22500.0, abs=0)
    assert found["core_area_um2"] == pytest.approx(19600.0, abs=0)
    assert found["cell_area_um2"] == pytest.approx(7712.0, abs=0)


def test_router_markers_count_when_the_final_check_is_clean():
    for reports_in_order in ((CLEAN, str(CASES / "drc_two.rpt")), (str(CASES / "drc_two.rpt"), CLEAN)):
        found = reports.layout(str(CASES / "layout.log"), *reports_in_order)
        assert found["drc_violations"] == 2


def test_clean_drc_report_counts_zero():
    assert reports.drc_count(str(CASES / "drc_clean.rpt")) == 0


def combined(slow_name, fast_name):
    layout = reports.layout(str(CASES / "layout.log"), str(CASES / "drc_two.rpt"), CLEAN)
    corners = {"slow": reports.timing(str(CASES / slow_name)),
               "fast": reports.timing(str(CASES / fast_name))}
    return reports.combine(layout, corners)


def test_worst_of_both_corners_in_either_order(tmp_path):
    # slow worse in setup and fast worse in hold, then the corners swapped
    found = combined("timing_slow.log", "timing_fast.log")
    assert found["setup_slack_ns"] == pytest.approx(0.1234, abs=0)
    assert found["hold_slack_ns"] == pytest.approx(0.042, abs=0)
    swapped = combined("timing_fast.log", "timing_slow.log")
    assert swapped["setup_slack_ns"] == pytest.approx(0.1234, abs=0)
    assert swapped["hold_slack_ns"] == pytest.approx(0.042, abs=0)
    assert swapped["slow_setup_slack_ns"] == pytest.approx(3.5, abs=0)


def test_worst_may_come_from_a_hot_corner(tmp_path):
    layout = reports.layout(str(CASES / "layout.log"), str(CASES / "drc_two.rpt"), CLEAN)
    hot = case(tmp_path, "timing_fast.log", lambda text: text.replace("max 3.5000", "max -0.2500"))
    corners = {"slow": reports.timing(str(CASES / "timing_slow.log")),
               "fast": reports.timing(str(CASES / "timing_fast.log")),
               "slow_hot": reports.timing(hot)}
    found = reports.combine(layout, corners)
    assert found["setup_slack_ns"] == pytest.approx(-0.25, abs=0)
    assert found["slow_hot_setup_slack_ns"] == pytest.approx(-0.25, abs=0)


def test_violations_add_up():
    found = combined("timing_slow.log", "timing_fast.log")
    # two DRC markers, one antenna net, three electrical at slow
    assert found["violations"] == 6
    assert found["area_um2"] == pytest.approx(22500.0, abs=0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("worst slack min 0.3100\n", ""),
    lambda text: text.replace("check done\n", ""),
    lambda text: text.replace("0.1234", "n/a"),
    lambda text: text + "worst slack max 0.5\n",
    lambda text: text.replace("max fanout violations 2\n", ""),
])
def test_garbled_timing_fails(tmp_path, edit):
    with pytest.raises(reports.ReportError):
        reports.timing(case(tmp_path, "timing_slow.log", edit))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("[INFO ANT-0002] Found 1 net violations.\n", ""),
    lambda text: text.replace("die area 22500.000 um2\n", ""),
    lambda text: text.replace("check done\n", ""),
])
def test_garbled_layout_fails(tmp_path, edit):
    with pytest.raises(reports.ReportError):
        reports.layout(case(tmp_path, "layout.log", edit), CLEAN, CLEAN)


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.drc_count(str(tmp_path / "none.rpt"))
    with pytest.raises(reports.ReportError):
        reports.drc_count(str(CASES / "drc_garbled.rpt"))


def test_missing_corner_fails():
    layout = reports.layout(str(CASES / "layout.log"), str(CASES / "drc_two.rpt"), CLEAN)
    with pytest.raises(reports.ReportError):
        reports.combine(layout, {"slow": reports.timing(str(CASES / "timing_slow.log"))})


def fake_checks(tmp_path, monkeypatch, logs):
    """run.main on the case logs, with no flow and no openroad."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path))
    (tmp_path / "check").mkdir()
    shutil.copy(CASES / "drc_clean.rpt", tmp_path / "check" / "drc.rpt")
    route_reports = tmp_path / run.REPORTS
    route_reports.mkdir(parents=True)
    shutil.copy(CASES / "drc_clean.rpt", route_reports / "5_route_drc.rpt")

    def check(work, env, kind, corner=None):
        return case(tmp_path, logs[corner or kind]) if logs.get(corner or kind) else \
            str(tmp_path / "missing.log")
    monkeypatch.setattr(run, "run_check", check)
    return run.main(["--reports-only", "--work", str(tmp_path)])


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    logs = {"layout": "layout.log", "slow": "timing_slow.log", "fast": "timing_fast.log",
            "slow_hot": "timing_fast.log", "fast_hot": "timing_fast.log"}
    assert fake_checks(tmp_path, monkeypatch, logs) == 0
    out = capsys.readouterr().out
    assert "violations = 4\n" in out
    assert "setup_slack_ns = 0.1234\n" in out
    assert "hold_slack_ns = 0.042\n" in out
    assert "area_um2 = 22500\n" in out


def test_bench_fails_on_a_missing_report(tmp_path, monkeypatch, capsys):
    logs = {"layout": "layout.log", "slow": "timing_slow.log"}
    assert fake_checks(tmp_path, monkeypatch, logs) == 1
    out = capsys.readouterr().out
    assert "setup_slack_ns" not in out and "violations" not in out
