import os
import shutil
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


sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_block  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def project(tmp_path, cells=("iref", "vco"), headers=("fast_hot_low", "ff")):
    shutil.copytree(CASE, tmp_path / "root")
    root = tmp_path / "root"
    (root / "build" / "netlist").mkdir(parents=True)
    (root / "build" / "hdr").mkdir(parents=True)
    for cell in cells:
        (root / "build" / "netlist" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    for name in headers:
        (root / "build" / "hdr" / f"{name}.spice").write_text(f"* {name}\n")
    return str(root)


def test_start_file_is_signoffs(tmp_path):
    env = run_block.start_file(str(tmp_path / "init"))
    lines = (tmp_path / "init" / ".spiceinit").read_text().splitlines()
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path / "init")
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines
    assert crossings.start_file is run_block.start_file


@pytest.mark.parametrize("name, process, vdd, temp", [
    ("fast_hot_low", "ff", "1.71", "125"),
    ("ff", "ff", "1.89", "-40"),
])
def test_command_environment_known_answer(tmp_path, name, process, vdd, temp):
    root = project(tmp_path)
    folder = str(tmp_path / "run")
    command, env = crossings.command_environment("tuning", name, folder, root)
    assert command == "python3 benches/tuning.py"
    assert (env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"]) == (name, process)
    assert (env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == (vdd, temp)
    assert env["SIGNOFF_HEADER"] == os.path.join(root, "build", "hdr", f"{name}.spice")
    assert env["SIGNOFF_DIR"] == folder
    includes = open(env["SIGNOFF_NETLIST"]).read().split(".include ")[1:]
    assert [path.strip() for path in includes] == [os.path.join(root, "build", "netlist", f"{cell}.spice")
                                                   for cell in ("iref", "vco")]
    assert "ngbehavior=hsa" in open(os.path.join(env["SPICE_USERINIT_DIR"], ".spiceinit")).read()


@pytest.mark.parametrize("bench, name, cells, headers", [
    ("tuning", "fast_hot_low", ("iref",), ("fast_hot_low",)),
    ("tuning", "slow_cold", ("iref", "vco"), ("fast_hot_low",)),
    ("vtune_ripple", "fast_hot_low", ("iref", "vco"), ("fast_hot_low",)),
    ("spur", "fast_hot_low", ("iref", "vco"), ("fast_hot_low",)),
])
def test_command_environment_missing_input(tmp_path, bench, name, cells, headers):
    root = project(tmp_path, cells, headers)
    with pytest.raises(ValueError):
        crossings.command_environment(bench, name, str(tmp_path / "run"), root)


def test_command_environment_takes_extracted_cell(tmp_path):
    root = project(tmp_path, cells=("iref", "ilfm"))
    os.makedirs(os.path.join(root, "build", "layout"))
    open(os.path.join(root, "build", "layout", "ilfm.pex.spice"), "w").write(".subckt ilfm\n.ends\n")
    _, env = crossings.command_environment("ilfm", "ff", str(tmp_path / "run"), root)
    includes = open(env["SIGNOFF_NETLIST"]).read().split(".include ")[1:]
    assert [path.strip() for path in includes] == [os.path.join(root, "build", "netlist", "iref.spice"),
                                                   os.path.join(root, "build", "layout", "ilfm.pex.spice")]


def test_command_environment_missing_extracted_cell(tmp_path):
    root = project(tmp_path, cells=("iref", "ilfm"))
    with pytest.raises(ValueError):
        crossings.command_environment("ilfm", "ff", str(tmp_path / "run"), root)


def test_command_environment_unknown_bench(tmp_path):
    root = project(tmp_path)
    with pytest.raises(ValueError):
        crossings.command_environment("nobench", "ff", str(tmp_path / "run"), root)


def test_header_replaces_the_decks_own():
    deck = "title\n.include build/hdr/tt.spice\nx1 a b c\n"
    assert run_block.with_header(deck, "build/hdr/ss.spice") == "title\n.include build/hdr/ss.spice\nx1 a b c\n"


def test_header_added_after_the_title():
    deck = "title\n* no header\nx1 a b c\n"
    assert run_block.with_header(deck, "build/hdr/ff.spice") == "title\n.include build/hdr/ff.spice\n* no header\nx1 a b c\n"


def test_two_headers_fail():
    with pytest.raises(ValueError):
        run_block.with_header("title\n.include build/hdr/tt.spice\n.include build/hdr/ss.spice\n", "build/hdr/ff.spice")


def sweep(offset_fc=10.0, gain_fc_per_ps=0.5, wide_from=1000):
    """Charge and lock_wide of a pfd_cp sweep with a straight charge line."""
    figures = {}
    for side, sign in (("up", 1), ("dn", -1)):
        for shift in (0, 10, 20, 50, 100, 200, 300, 500, 600, 800, 1000, 1200, 1400, 1600):
            figures[f"pfd_cp_charge_{side}{shift}ps_fc"] = offset_fc + gain_fc_per_ps * sign * shift
            figures[f"pfd_lock_wide_{side}{shift}ps"] = 1.0 if shift >= wide_from else 0.0
    return figures


def test_detector_figures_known_answer():
    result = crossings.detector_figures(sweep())
    assert result["pfd_charge_zero_fc"] == pytest.approx(10, abs=0)
    for span in (20, 300, 500):
        assert result[f"pfd_slope_{span}_fc_per_ps"] == pytest.approx(0.5, abs=1e-12)
    assert result["pfd_zero_skew_ps"] == pytest.approx(-20, abs=1e-9)
    assert result["pfd_lock_wide_from_up_ps"] == 1000
    assert result["pfd_lock_wide_from_dn_ps"] == 1000


def test_detector_zero_between_sweep_points():
    result = crossings.detector_figures(sweep(offset_fc=-7.0))
    assert result["pfd_zero_skew_ps"] == pytest.approx(14, abs=1e-9)


def test_detector_lock_wide_must_stay_high():
    figures = sweep(wide_from=800)
    figures["pfd_lock_wide_up1200ps"] = 0.0
    result = crossings.detector_figures(figures)
    assert result["pfd_lock_wide_from_up_ps"] == 1400
    assert result["pfd_lock_wide_from_dn_ps"] == 800


def test_detector_lock_wide_never_or_always_high():
    result = crossings.detector_figures(sweep(wide_from=5000))
    assert "pfd_lock_wide_from_up_ps" not in result
    result = crossings.detector_figures(sweep(wide_from=0))
    assert "pfd_lock_wide_from_dn_ps" not in result


def test_detector_figures_need_zero_skew():
    figures = {name: value for name, value in sweep().items() if "up0ps" not in name and "dn0ps" not in name}
    assert crossings.detector_figures(figures) == {}
