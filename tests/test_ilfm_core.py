import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import ilfm  # noqa: E402
import ilfm_core  # noqa: E402
import loopmeas  # noqa: E402

STOP = ilfm.SETTLE + ilfm.WINDOW_CYCLES / ilfm_core.INPUT


def write_run(path, amplitudes, stop=STOP, columns=("v(tankp)", "v(tankn)"), seed=4):
    """A tank run in wrdata's form: the given harmonics in mV over uneven steps of about 1 ps.

    Before the settling time the tank also carries a large fourth harmonic,
    which a window that starts too early would pick up.
    """
    steps = np.random.default_rng(seed).uniform(0.6e-12, 1.4e-12, int(stop / 0.9e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.concatenate([t[t < stop], [stop]])
    tank = sum(amplitude / 1000 * np.sin(2 * np.pi * order * ilfm_core.INPUT * t + 0.4 * order)
               for order, amplitude in amplitudes.items())
    tank = tank + np.where(t < ilfm.SETTLE - 0.2e-9, 0.05 * np.sin(2 * np.pi * 4 * ilfm_core.INPUT * t), 0.0)
    values = {"v(tankp)": 1.2 + tank / 2, "v(tankn)": 1.2 - tank / 2, "v(outp)": 1.0 + tank, "v(outn)": 1.0 - tank}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index, time in enumerate(t):
            handle.write(f"{time:.12e} " + " ".join(f"{values[name][index]:.9e}" for name in columns) + "\n")


# tank harmonics

def test_harmonics_of_a_known_tank(tmp_path):
    write_run(tmp_path / "run.dat", {4: 2.0, 5: 100.0, 6: 5.0})
    found = ilfm_core.tank_harmonics(str(tmp_path / "run.dat"))
    assert found[4] == pytest.approx(2.0, rel=0.03)
    assert found[5] == pytest.approx(100.0, rel=0.01)
    assert found[6] == pytest.approx(5.0, rel=0.03)


def test_harmonics_pass_over_other_columns(tmp_path):
    write_run(tmp_path / "run.dat", {5: 100.0}, columns=("v(tankp)", "v(tankn)", "v(outp)"))
    assert ilfm_core.tank_harmonics(str(tmp_path / "run.dat"))[5] == pytest.approx(100.0, rel=0.01)


def test_harmonics_refuse_a_missing_run(tmp_path):
    with pytest.raises(loopmeas.MeasureError):
        ilfm_core.tank_harmonics(str(tmp_path / "none.dat"))


def test_harmonics_refuse_a_garbled_run(tmp_path):
    write_run(tmp_path / "run.dat", {4: 2.0, 5: 100.0, 6: 5.0})
    with open(tmp_path / "run.dat", "a") as handle:
        handle.write(f"{STOP + 1e-12:.12e} 1.2 overflow\n")
    with pytest.raises(loopmeas.MeasureError):
        ilfm_core.tank_harmonics(str(tmp_path / "run.dat"))


def test_harmonics_refuse_a_missing_side(tmp_path):
    write_run(tmp_path / "run.dat", {5: 100.0}, columns=("v(tankp)", "v(outp)"))
    with pytest.raises(blockmeas.MeasureError, match="tankn"):
        ilfm_core.tank_harmonics(str(tmp_path / "run.dat"))


def test_harmonics_refuse_a_short_run(tmp_path):
    write_run(tmp_path / "run.dat", {5: 100.0}, stop=STOP - 0.3e-9)
    with pytest.raises(blockmeas.MeasureError):
        ilfm_core.tank_harmonics(str(tmp_path / "run.dat"))


# code pick and rejection

@pytest.mark.parametrize("fifths, code", [([10, 30, 80, 50, 40, 20, 15, 12], 2),
                                          ([12, 15, 20, 40, 50, 80, 30, 10], 5),
                                          ([10, 80, 80, 5, 1, 1, 1, 1], 1)])
def test_pick_takes_the_largest_fifth(fifths, code):
    assert ilfm_core.pick([float(value) for value in fifths]) == code


@pytest.mark.parametrize("fifths", [[], [10.0, 0.0, 5.0], [10.0, math.nan, 5.0], [10.0, -3.0, 5.0]])
def test_pick_refuses_a_missing_fifth(fifths):
    with pytest.raises(blockmeas.MeasureError):
        ilfm_core.pick(fifths)


@pytest.mark.parametrize("fourth, sixth", [(5.0, 2.0), (2.0, 5.0)])
def test_rejection_is_the_worse_side_of_the_picked_code(fourth, sixth):
    by_code = [{4: 0.1, 5: 40.0, 6: 0.1}, {4: fourth, 5: 100.0, 6: sixth}, {4: 0.1, 5: 60.0, 6: 0.1}]
    result = ilfm_core.figures(by_code)
    assert result["trim_code"] == 1
    assert result["fifth_mv"] == 100.0
    assert result["hrr_db"] == pytest.approx(20 * math.log10(100 / 5), abs=1e-9)


def test_rejection_needs_a_lower_harmonic():
    with pytest.raises(blockmeas.MeasureError):
        ilfm_core.figures([{4: 0.0, 5: 40.0, 6: 0.0}])


# neighbours and the whole bench

def neighbour_netlists(tmp_path, monkeypatch, cells=ilfm_core.NEIGHBOURS):
    root = tmp_path / "root"
    (root / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (root / "build" / "netlist" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    monkeypatch.setattr(blockrun, "ROOT", str(root))
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    return run


def test_cells_put_the_core_first(tmp_path, monkeypatch):
    run = neighbour_netlists(tmp_path, monkeypatch)
    env = ilfm_core.cells({"netlist": str(run / "cells.spice"), "dir": str(run)})
    lines = open(env["netlist"]).read().split("\n")
    assert env["core"] == str(run / "cells.spice")
    assert lines[0] == f".include {run / 'cells.spice'}"
    assert [os.path.basename(line) for line in lines[1:5]] == [f"{cell}.spice" for cell in ilfm_core.NEIGHBOURS]


def test_cells_refuse_a_missing_neighbour(tmp_path, monkeypatch):
    run = neighbour_netlists(tmp_path, monkeypatch, cells=["iref", "oscbuf", "outbuf"])
    with pytest.raises(blockrun.BenchError, match="pkdet"):
        ilfm_core.cells({"netlist": str(run / "cells.spice"), "dir": str(run)})


def test_cells_refuse_to_overwrite_the_core(tmp_path, monkeypatch):
    run = neighbour_netlists(tmp_path, monkeypatch)
    with pytest.raises(blockrun.BenchError):
        ilfm_core.cells({"netlist": str(run / "core_cells.spice"), "dir": str(run)})


FIFTHS = [20.0, 40.0, 90.0, 120.0, 70.0, 30.0, 20.0, 10.0]


def bench(tmp_path, monkeypatch, capsys, fifths=FIFTHS, skip=None, stand_in=True):
    """The bench's main on written runs, one a code; with stand_in, ngspice writes them."""
    run = neighbour_netlists(tmp_path, monkeypatch)
    (run / "cells.spice").write_text(".subckt ilfm a\n.ends\n")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
                        "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_DIR": str(run),
                        "SIGNOFF_SEED": "0"}.items():
        monkeypatch.setenv(name, value)

    def written(*args, **kwargs):
        for code, fifth in enumerate(fifths):
            if code != skip:
                write_run(run / f"core_{code}.dat", {4: 1.0, 5: fifth, 6: 3.0}, seed=code)
        return 5.0
    if stand_in:
        monkeypatch.setattr(blockrun, "run_ngspice", written)
    else:
        written()
    code = ilfm_core.main()
    captured = capsys.readouterr()
    lines = [line.split(" = ") for line in captured.out.splitlines() if " = " in line]
    return code, {name: float(value) for name, value in lines}, captured.err


def test_bench_prints_the_picked_code_and_its_rejection(tmp_path, monkeypatch, capsys):
    code, printed, _ = bench(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["trim_code"] == 3
    assert printed["fifth_mv"] == pytest.approx(120.0, rel=0.01)
    assert printed["hrr_db"] == pytest.approx(20 * math.log10(120 / 3), abs=0.15)


def test_bench_fails_on_a_missing_code(tmp_path, monkeypatch, capsys):
    code, printed, error = bench(tmp_path, monkeypatch, capsys, skip=6)
    assert code == 1 and printed == {} and "core_6" in error


def test_bench_fails_on_an_ngspice_exit_1_with_a_clean_log(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(0)
    code, printed, _ = bench(tmp_path, monkeypatch, capsys, stand_in=False)
    assert code == 0 and printed["trim_code"] == 3
    fake_ngspice(1)
    code, printed, error = bench(tmp_path, monkeypatch, capsys, stand_in=False)
    assert code == 1 and printed == {} and "exit 1" in error
