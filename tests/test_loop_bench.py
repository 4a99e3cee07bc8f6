import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

NAMES = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


def set_environment(monkeypatch, **values):
    defaults = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
                "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "/tmp"}
    defaults.update(values)
    for name in NAMES:
        monkeypatch.setenv(name, defaults[name]) if defaults[name] else monkeypatch.delenv(name, raising=False)


def test_environment_known(monkeypatch):
    set_environment(monkeypatch)
    env = loop.environment()
    assert env["corner"] == "tt" and env["vdd"] == pytest.approx(1.8)


@pytest.mark.parametrize("name", NAMES)
def test_environment_missing_variable(monkeypatch, name):
    set_environment(monkeypatch, **{name: ""})
    with pytest.raises(loop.BenchError, match=name):
        loop.environment()


def test_environment_unknown_corner(monkeypatch):
    set_environment(monkeypatch, SIGNOFF_CORNER="nokit_corner")
    with pytest.raises(loop.BenchError):
        loop.environment()


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_check_log_clean(tmp_path):
    loop.check_log("run.spice", write_log(tmp_path, "Note: simulation done\nNo. of Data Rows : 10\n"), 0)


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "warning: non-increasing PWL time values", "Could not find model"])
def test_check_log_fatal_lines(tmp_path, line):
    with pytest.raises(loop.BenchError):
        loop.check_log("run.spice", write_log(tmp_path, f"Circuit: x\n{line}\n"), 0)


def test_check_log_exit_code(tmp_path):
    with pytest.raises(loop.BenchError, match="exit 1"):
        loop.check_log("run.spice", write_log(tmp_path, "clean\n"), 1)


def test_failed_ngspice_run_raises(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(loop.BenchError):
        loop.run_decks([str(deck)], 1)


def test_two_decks_run_side_by_side(tmp_path):
    decks = []
    for index in range(2):
        deck = tmp_path / f"rc{index}.spice"
        deck.write_text(f"* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1n {index + 1}0n\n.endc\n.end\n")
        decks.append(str(deck))
    cpu = loop.run_decks(decks, 1)
    assert len(cpu) == 2 and all(value >= 0 for value in cpu)


def test_clean_log_with_a_failed_exit_raises(tmp_path, fake_ngspice):
    deck = tmp_path / "rc.spice"
    deck.write_text("* rc\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    fake_ngspice(0)
    assert len(loop.run_decks([str(deck)], 1)) == 1
    assert "stand-in" in (tmp_path / "rc.log").read_text()
    fake_ngspice(1)
    with pytest.raises(loop.BenchError, match="exit 1"):
        loop.run_decks([str(deck)], 1)
