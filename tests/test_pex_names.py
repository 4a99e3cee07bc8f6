import shutil
from pathlib import Path

import pytest

from scripts import pex_names

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "pex_names_schematic.spice"


def extracted(tmp_path, edit=None):
    path = tmp_path / "cell.spice"
    shutil.copy(CASES / "pex_names_extracted.spice", path)
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def run(path):
    return pex_names.main(["pex_names.py", str(path), str(SCHEMATIC), "cell"])


def test_nets_named_after_schematic(tmp_path, capsys):
    path = extracted(tmp_path)
    assert run(path) == 0
    text = path.read_text()
    assert "X0 vss a mid vss" in text
    assert "X1 out mid vss vss" in text
    assert "X3 b top " in text and "X4 bot b " in text
    assert "X5 top a vss vss" in text and "X6 vss a bot vss" in text
    assert "C0 mid vss 1.5f" in text and "C1 out top 0.2f" in text
    assert "a_" not in text
    assert "4 of 4 inner nets" in capsys.readouterr().out


def test_mirror_pair_not_guessed(tmp_path, capsys):
    # without the plates, top and bot are alike and keep Magic's names
    path = extracted(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(("X3", "X4"))) + "\n")
    assert run(path) == 0
    text = path.read_text()
    assert "a_3_3#" in text and "a_4_4#" in text
    assert "mid" in text and "out" in text
    out = capsys.readouterr().out
    assert "2 of 4 inner nets" in out
    assert "warning: bot" in out and "warning: top" in out


def test_wrong_width_not_matched(tmp_path):
    path = extracted(tmp_path, lambda text: text.replace("l=0.15 M=2\nX1", "l=0.15 M=3\nX1"))
    extracted_groups = pex_names.groups(pex_names.read_subckt(path.read_text(), "cell")[1])
    schematic_groups = pex_names.groups(pex_names.read_subckt(SCHEMATIC.read_text(), "cell")[1])
    mapping, left = pex_names.match(extracted_groups, schematic_groups, ["a", "b", "vdd", "vss"])
    assert list(left) == [("mos", "sky130_fd_pr__nfet_01v8", 0.15, ("a", "vss"), ("mid", "vss"))]
    assert mapping["a_1_1#"] == "mid"


def test_port_order_differs(tmp_path):
    path = extracted(tmp_path, lambda text: text.replace(".subckt cell a b vdd vss", ".subckt cell b a vdd vss"))
    before = path.read_text()
    assert run(path) == 1
    assert path.read_text() == before


def test_missing_subckt(tmp_path):
    path = extracted(tmp_path, lambda text: text.replace(".subckt cell", ".subckt other"))
    with pytest.raises(ValueError):
        run(path)


def test_missing_width(tmp_path):
    path = extracted(tmp_path, lambda text: text.replace("w=3 l=1", "l=1"))
    with pytest.raises(ValueError):
        run(path)
