import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import area  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "area")


def case(name):
    return os.path.join(CASES, name)


def leaf_lines(name):
    return area.read_subckts(case(name))["leaf"]


# device sums

def test_device_sums_of_a_known_leaf():
    subckts = area.read_subckts(case("devices.spice"))
    sums = area.devices(subckts["leaf"])
    # 3 x 1 um fingers x (2 x 0.5 + 3 x 0.29), and 4 um x (1 + 2 x 0.29)
    assert sums["mos"] == pytest.approx(5.61 + 6.32)
    # 0.35 x (10 + 2 x 2.16), and 2 x 1.41 x (2 + 2 x 2.16)
    assert sums["res"] == pytest.approx(5.012 + 17.8224)
    assert sums["mim"] == pytest.approx(100.0)
    assert area.children(subckts["leaf"]) == []
    assert area.children(subckts["pair"]) == [("leaf", 1.0), ("leaf", 2.0)]


def test_estimate_applies_the_two_allowances():
    sums = {"mos": 10.0, "res": 5.0, "mim": 100.0}
    assert area.estimate(sums) == pytest.approx(15.0 * area.DEVICE_ALLOWANCE + 100.0 * area.MIM_ALLOWANCE)
    assert area.DEVICE_ALLOWANCE == 4.0 and area.MIM_ALLOWANCE == 1.25


def test_instances_are_counted_through_every_level():
    counts = area.instance_counts(area.read_subckts(case("devices.spice")))
    assert counts == {"pair": 3, "leaf": 10}


def test_a_block_missing_below_the_top_fails():
    with pytest.raises(area.AreaError, match="no subcircuit pair"):
        area.instance_counts(area.read_subckts(case("missing_child.spice")))


@pytest.mark.parametrize("name, message", [
    ("garbled_width.spice", "not a number"),
    ("no_width.spice", "no W"),
    ("multipliers_disagree.spice", "disagree"),
    ("unknown_device.spice", "no area rule"),
])
def test_a_garbled_device_line_fails(name, message):
    with pytest.raises(area.AreaError, match=message):
        area.devices(leaf_lines(name))


def test_a_zero_length_fails():
    with pytest.raises(area.AreaError, match="L = 0"):
        area.device_area("XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0 W=2 nf=1")


def test_an_element_without_a_rule_fails():
    with pytest.raises(area.AreaError, match="no area rule for R1"):
        area.devices(["R1 a b 1k"])


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(area.AreaError, match="no .ends"):
        area.read_subckts(case("unclosed.spice"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError, match="cannot read"):
        area.read_subckts(str(tmp_path / "none.spice"))


def test_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.read_subckts(str(path))


def test_spice_numbers_take_their_suffix():
    assert area.spice_number("2n") == pytest.approx(2e-9, abs=0)
    assert area.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert area.spice_number("0.35") == pytest.approx(0.35)


# coils

def test_coupled_halves_add_their_mutual_inductance():
    subckts = area.read_subckts(case("coils.spice"))
    assert area.coil_inductance(subckts["coil_pair"]) == pytest.approx(6.0)
    assert area.coil_inductance(subckts["coil_loose"]) == pytest.approx(2.0)


def test_a_coupling_to_an_unknown_inductor_fails():
    with pytest.raises(area.AreaError, match="unknown inductors"):
        area.coil_inductance(area.read_subckts(case("coils.spice"))["coil_stray"])


def test_wheeler_known_answer():
    # 150 um across, 2 turns of 8 um at 2 um: 114 um inside, mean 132 um, fill 36/264
    assert area.wheeler_nh(150, 2, 8, 2) == pytest.approx(1.0165, rel=1e-4)


def test_outer_diameter_inverts_the_expression():
    assert area.coil_outer(1.0165, 2, 8, 2) == pytest.approx(150.0, rel=1e-3)
    assert area.coil_outer(4.0, 2, 8, 2) > 2 * area.coil_outer(1.0, 2, 8, 2)


def test_coil_row_footprint_includes_the_keepout():
    row = area.coil_row("coil_ilo", ["l1 p ct 0.5n", "l2 ct n 0.5n"])
    assert row["inductance"] == pytest.approx(1.0)
    assert row["area"] == pytest.approx((row["outer"] + 2 * area.COIL_KEEPOUT) ** 2)


def test_a_coil_without_a_shape_fails():
    with pytest.raises(area.AreaError, match="no spiral shape"):
        area.coil_row("coil_extra", ["l1 p n 1n"])


# logic

def test_chip_area_from_the_yosys_report():
    with open(case("stat_good.txt")) as handle:
        assert area.chip_area(handle.read()) == pytest.approx(11297.0848)


@pytest.mark.parametrize("name", ["stat_no_area.txt", "stat_twice.txt"])
def test_a_report_without_one_chip_area_fails(name):
    with open(case(name)) as handle:
        with pytest.raises(area.AreaError, match="chip-area lines"):
            area.chip_area(handle.read())


# drawn cells

def write_gds(path, tops=1):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    unit = layout.create_cell("unit")
    unit.shapes(metal).insert(klayout.db.DBox(0, 0, 10, 20))
    top = layout.create_cell("top")
    top.shapes(metal).insert(klayout.db.DBox(0, 0, 5, 5))
    top.insert(klayout.db.DCellInstArray(unit.cell_index(), klayout.db.DTrans(klayout.db.DVector(30, 40))))
    for index in range(1, tops):
        layout.create_cell(f"other{index}").shapes(metal).insert(klayout.db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def test_drawn_area_is_the_top_cell_box(tmp_path):
    write_gds(tmp_path / "cell.gds")
    found, width, height = area.drawn_area(str(tmp_path / "cell.gds"))
    assert (width, height) == (pytest.approx(40.0), pytest.approx(60.0))
    assert found == pytest.approx(2400.0)


def test_a_layout_with_two_top_cells_fails(tmp_path):
    write_gds(tmp_path / "cell.gds", tops=2)
    with pytest.raises(area.AreaError, match="2 top cells"):
        area.drawn_area(str(tmp_path / "cell.gds"))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(area.AreaError, match="make layout-gds"):
        area.drawn_area(str(tmp_path / "none.gds"))


# the bench

def test_the_bench_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    for name, value in [("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))]:
        monkeypatch.setenv(name, value)
    assert area.main() == 1
    captured = capsys.readouterr()
    assert "total_mm2" not in captured.out
    assert "cannot read" in captured.err
