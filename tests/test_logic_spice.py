import json
from pathlib import Path

import pytest

from scripts import logic_spice

CASES = Path(__file__).parent / "cases" / "logic_spice"


def design():
    return json.loads((CASES / "design.json").read_text())


def convert(data, models=True):
    cells = None
    if models:
        cells = {"cells": logic_spice.kit_cells(CASES / "cells.spice"), "models": CASES / "models.spice",
                 "devices": logic_spice.REDUCED}
    return logic_spice.convert(data, logic_spice.kit_pins(CASES / "cells.spice"), "demo", cells)


def subckt_lines(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def test_ports_instances_and_power():
    text = convert(design(), models=False)
    top = "\n".join(subckt_lines(text, "demo"))
    assert "+ a code0 code1 tie vdd vss" in top
    # kit pin order, supplies on the power pins, public names kept
    assert "xcell0 a vss vss vdd vdd stage_inner kit__inv_1" in top
    assert "xcell1 stage_inner vss vss vdd vdd code0 kit__buf_1" in top
    assert "xcell3 vss vss vdd vdd tie nc_cell3_LO kit__conb_1" in top


def test_wire_loads_follow_fanout():
    text = convert(design(), models=False)
    # stage_inner feeds two cells: 32.1136 um at 1.42e-5 pF/um
    assert "cw_stage_inner stage_inner vss 0.456f" in text
    # a port output counts as one load
    assert "cw_code1 code1 vss 0.330f" in text
    assert logic_spice.wire_cap_ff(8) == pytest.approx((84.2649 + 2 * 8.3631) * 0.0142, abs=1e-9)


def test_cells_copied_with_their_callees():
    text = convert(design())
    assert [line for line in text.splitlines() if line.startswith(".subckt kit__")] == [
        ".subckt kit__buf_1 A VGND VNB VPB VPWR X",
        ".subckt kit__conb_1 VGND VNB VPB VPWR HI LO",
        ".subckt kit__inv_1 A VGND VNB VPB VPWR Y"]
    inverter = subckt_lines(text, "kit__inv_1")
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8__l150_w420 w=420000u l=150000u" in inverter
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt__l150_w1000 w=1e+06u l=150000u" in inverter


def test_each_size_keeps_its_own_bin():
    text = convert(design())
    narrow = subckt_lines(text, "sky130_fd_pr__nfet_01v8__l150_w420")
    assert [line.split()[1] for line in narrow if line.startswith(".model")] == ["nshort_model.1"]
    # 1.0 um sits on the edge of both pfet bins, so both stay for ngspice to choose
    wide = subckt_lines(text, "sky130_fd_pr__pfet_01v8_hvt__l150_w1000")
    assert [line.split()[1] for line in wide if line.startswith(".model")] == ["phighvt_model.1",
                                                                            "phighvt_model.2"]
    assert "Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w} nf = {nf}" in wide


def test_missing_directions_fail():
    data = design()
    del data["modules"]["demo"]["cells"]["$abc$1"]["port_directions"]
    with pytest.raises(logic_spice.NetlistError, match="no pin directions"):
        convert(data)


def test_open_input_fails():
    data = design()
    del data["modules"]["demo"]["cells"]["$abc$3"]["connections"]["A"]
    with pytest.raises(logic_spice.NetlistError, match="pin A unconnected"):
        convert(data)


def test_constant_on_a_pin_fails():
    data = design()
    data["modules"]["demo"]["cells"]["$abc$3"]["connections"]["A"] = ["1"]
    with pytest.raises(logic_spice.NetlistError, match="tied to '1'"):
        convert(data)


def test_unknown_cell_fails():
    data = design()
    data["modules"]["demo"]["cells"]["$abc$3"]["type"] = "kit__nand9_1"
    with pytest.raises(logic_spice.NetlistError, match="lacks"):
        convert(data)


def test_size_outside_every_bin_fails(tmp_path):
    cells = (CASES / "cells.spice").read_text().replace("w=420000u l=150000u", "w=420000u l=500000u")
    (tmp_path / "cells.spice").write_text(cells)
    kit = {"cells": logic_spice.kit_cells(tmp_path / "cells.spice"), "models": CASES / "models.spice",
           "devices": logic_spice.REDUCED}
    with pytest.raises(logic_spice.NetlistError, match="no model card"):
        logic_spice.convert(design(), logic_spice.kit_pins(tmp_path / "cells.spice"), "demo", kit)


def test_garbled_json_fails(tmp_path, capsys):
    (tmp_path / "bad.json").write_text("{\"modules\": ")
    code = logic_spice.main([str(tmp_path / "bad.json"), str(CASES / "cells.spice"), str(tmp_path / "out.spice")])
    assert code == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
