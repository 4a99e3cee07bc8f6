import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import icp_table  # noqa: E402
import ilfm  # noqa: E402
import spur  # noqa: E402
import tuning  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def environment(tmp_path, **changes):
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
              "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": "3"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# environment and ngspice runs

def test_environment_reads_every_variable(tmp_path, monkeypatch):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    env = blockrun.environment()
    assert env["vdd"] == 1.8 and env["seed"] == 3 and env["dir"] == str(tmp_path)


@pytest.mark.parametrize("name", blockrun.NAMES)
def test_environment_refuses_a_missing_variable(tmp_path, monkeypatch, name):
    for key, value in environment(tmp_path, **{name: None}).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name, raising=False)
    with pytest.raises(blockrun.BenchError):
        blockrun.environment()


def test_environment_refuses_a_garbled_supply(tmp_path, monkeypatch):
    for key, value in environment(tmp_path, SIGNOFF_VDD="1.8V").items():
        monkeypatch.setenv(key, value)
    with pytest.raises(blockrun.BenchError):
        blockrun.environment()


def test_run_ngspice_passes_a_good_deck(tmp_path):
    deck = tmp_path / "good.spice"
    deck.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert blockrun.run_ngspice(str(deck), 1) >= 0


@pytest.mark.parametrize("body", [
    "v1 a 0 1\nr1 a 0 1k\nx1 a 0 nosuchcell\n",
    "v1 a 0 pwl(0 0 2n 1 1n 0)\nr1 a 0 1k\n",
])
def test_run_ngspice_fails_a_broken_deck(tmp_path, body):
    deck = tmp_path / "bad.spice"
    deck.write_text(f"* bad\n{body}.control\ntran 0.1n 3n\n.endc\n.end\n")
    with pytest.raises(blockrun.BenchError):
        blockrun.run_ngspice(str(deck), 1)


def test_check_log_fails_on_a_nonzero_exit(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("all fine\n")
    with pytest.raises(blockrun.BenchError):
        blockrun.check_log("x.spice", str(log), 1)


# multiplier bench helpers

def scans_with_peaks(peaks, q=5.0):
    """Tank impedances of parallel RLC shape, one peak a code."""
    freq = np.linspace(3e9, 5e9, 401)
    scans = []
    for peak in peaks:
        z = 250 / np.sqrt(1 + (q * (freq / peak - peak / freq)) ** 2)
        scans.append({"freq": freq, "z": z, "resonance": peak, "peak_ohm": 250.0})
    return scans


PEAKS = [4.35e9, 4.22e9, 4.09e9, 3.98e9, 3.87e9, 3.775e9, 3.685e9, 3.6e9]


def search_tank(swings_mvpp, seed=2):
    """A search run: the tank follows each input's fifth and settles toward that input's swing."""
    plan = ilfm.search_plan()
    stop = plan[-1]["end"]
    t = np.sort(np.random.default_rng(seed).uniform(0, stop, 12000))
    t = np.concatenate([[0.0], t, [stop]])
    tank = np.zeros_like(t)
    level = 0.0
    for step, swing in zip(plan, swings_mvpp):
        inside = (t >= step["start"]) & (t <= step["end"])
        since = t[inside] - step["start"]
        amplitude = (swing + (level - swing) * np.exp(-since / 0.8e-9)) / 2000
        tank[inside] = amplitude * np.sin(2 * np.pi * 5 * step["fin"] * t[inside] + 0.3)
        level = swing
    return t, tank


def write_tank(path, t, tank):
    with open(path, "w") as handle:
        handle.write("time v(tankp) v(tankn)\n")
        for time, value in zip(t, tank):
            handle.write(f"{time:.9e} {value / 2 + 1.5:.6e} {-value / 2 + 1.5:.6e}\n")


@pytest.mark.parametrize("swings", [[120.0, 310.0, 180.0], [310.0, 180.0, 120.0]])
def test_search_reads_the_last_cycle_of_each_input(tmp_path, swings):
    t, tank = search_tank(swings)
    write_tank(tmp_path / "search.dat", t, tank)
    assert ilfm.search_swings(str(tmp_path / "search.dat"), ilfm.search_plan()) == pytest.approx(swings, rel=0.02)


@pytest.mark.parametrize("flags, trim", [([1, 1, 1, 0, 0, 1, 0, 0], 5), ([1, 0, 0, 0, 0, 0, 0, 0], 0),
                                         ([0, 0, 0, 0, 0, 0, 0, 1], 7), ([0, 1, 1, 1, 0, 0, 0, 0], 3)])
def test_kept_code_is_the_last_pass(flags, trim):
    assert ilfm.kept_code([bool(flag) for flag in flags]) == trim


def test_no_pass_is_a_calibration_fault():
    assert ilfm.kept_code([False] * 8) is None


def write_detector(path, rows, vdd=1.8, stop=None):
    """A detector run whose memories hold each row's pk_hi from each code's read on."""
    plan, end = ilfm.detector_plan()
    t = np.linspace(0, stop or end, 4001)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v(mem{index})" for index in range(len(rows))) + "\n")
        for time in t:
            values = []
            for row in rows:
                level = 0.0
                for step, flag in zip(plan, row):
                    if time >= step["read"] + 1e-9:
                        level = vdd * flag
                values.append(level)
            handle.write(f"{time:.9e} " + " ".join(f"{value:.6e}" for value in values) + "\n")


def trim_search_cycles(name):
    text = open(os.path.join(os.path.dirname(__file__), "..", "rtl", "sopquint_trim_search.sv")).read()
    found = re.findall(rf"localparam int {name} = (\d+);", text)
    assert len(found) == 1, f"{name} not found once in the trim search"
    return int(found[0])


def test_detector_load_lasts_as_long_as_the_logic_s():
    cycles = trim_search_cycles("READ_BEFORE") - trim_search_cycles("SAMPLE_END_BEFORE")
    plan, _ = ilfm.detector_plan()
    for step, following in zip(plan, plan[1:]):
        first, last = step["load"]
        assert (last - first) * 1e9 == pytest.approx(10.0 * cycles, abs=0.01)
        assert step["read"] < first < last < following["start"]


def test_detector_deck_holds_the_load_window_high(tmp_path):
    env = {"vdd": 1.8, "dir": str(tmp_path), "header": "h.spice", "netlist": "n.spice"}
    deck = ilfm.detector_deck(env, [(fin, [100.0 + code for code in range(8)]) for fin in ilfm.INPUTS])
    line = next(line for line in open(deck) if line.startswith("vwindow "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")\n").split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0.0 and after == 1.0]
    falls = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 1.0 and after == 0.0]
    assert len(rises) == len(falls) == ilfm.CODES
    assert [(fall - rise) * 1e9 for rise, fall in zip(rises, falls)] == pytest.approx([30.0] * ilfm.CODES, abs=0.01)


def test_detector_flags_read_each_code(tmp_path):
    rows = [[0, 1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 0, 1, 0], [0, 0, 0, 0, 0, 0, 0, 1]]
    write_detector(tmp_path / "detector.dat", rows)
    flags = ilfm.detector_flags(str(tmp_path / "detector.dat"), 1.8)
    assert flags == [[bool(flag) for flag in row] for row in rows]
    assert [ilfm.kept_code(row) for row in flags] == [2, 6, 7]


def test_detector_flags_refuse_a_short_run(tmp_path):
    write_detector(tmp_path / "detector.dat", [[1] * 8] * 3, stop=300e-9)
    with pytest.raises(blockmeas.MeasureError, match="stops"):
        ilfm.detector_flags(str(tmp_path / "detector.dat"), 1.8)


def test_detector_flags_refuse_a_missing_input(tmp_path):
    write_detector(tmp_path / "detector.dat", [[1] * 8] * 2)
    with pytest.raises(blockmeas.MeasureError, match="mem2"):
        ilfm.detector_flags(str(tmp_path / "detector.dat"), 1.8)


@pytest.mark.parametrize("level, high", [(0.95, True), (0.85, False)])
def test_detector_flags_split_at_half_the_supply(tmp_path, level, high):
    write_detector(tmp_path / "detector.dat", [[1] * 8] * 3, vdd=level)
    assert ilfm.detector_flags(str(tmp_path / "detector.dat"), 1.8) == [[high] * 8] * 3


def test_detector_flags_refuse_a_level_off_the_supply(tmp_path):
    write_detector(tmp_path / "detector.dat", [[1] * 8] * 3, vdd=5.0)
    with pytest.raises(blockmeas.MeasureError, match="outside"):
        ilfm.detector_flags(str(tmp_path / "detector.dat"), 1.8)


def test_search_refuses_a_short_run(tmp_path):
    t, tank = search_tank([120.0, 310.0, 180.0])
    keep = t < ilfm.search_plan()[-1]["end"] - 0.5e-9
    write_tank(tmp_path / "search.dat", t[keep], tank[keep])
    with pytest.raises(blockmeas.MeasureError):
        ilfm.search_swings(str(tmp_path / "search.dat"), ilfm.search_plan())


def test_search_plan_and_phase_follow_the_inputs():
    plan = ilfm.search_plan()
    assert [step["fin"] for step in plan] == list(ilfm.INPUTS)
    assert plan[0]["start"] == 0
    for step, cycles in zip(plan, ilfm.SEARCH_CYCLES):
        assert (step["end"] - step["start"]) * step["fin"] == pytest.approx(cycles)
    assert all(later["start"] == earlier["end"] for earlier, later in zip(plan, plan[1:]))
    phase = ilfm.search_phase(plan)
    for when in (0.5 * plan[0]["end"], plan[1]["end"], plan[2]["end"] + 1e-9):
        expected = sum(step["fin"] * max(min(when, step["end"]) - step["start"], 0) for step in plan)
        value = eval(phase.replace("time", repr(when)), {"max": max, "min": min})
        assert value == pytest.approx(expected)
    assert eval(phase.replace("time", repr(plan[1]["end"])), {"max": max, "min": min}) == pytest.approx(
        sum(ilfm.SEARCH_CYCLES[:2]))


def test_gm_lines_of_every_code():
    text = open(os.path.join(CASES, "ilfm_gm_good.log")).read()
    gms = ilfm.read_gm(text)
    assert len(gms) == 8
    assert gms[0] == (6.412e-3, 6.398e-3)
    assert gms[7] == (7.120e-3, 7.108e-3)


@pytest.mark.parametrize("case", ["ilfm_gm_missing.log", "ilfm_gm_garbled.log", "ilfm_gm_twice.log"])
def test_gm_lines_refuse_a_bad_log(case):
    with pytest.raises(blockmeas.MeasureError):
        ilfm.read_gm(open(os.path.join(CASES, case)).read())


def test_ilo_pair_of_the_schematic_and_of_an_extracted_core(tmp_path):
    schematic = tmp_path / "ilfm.spice"
    schematic.write_text(".subckt ilfm inp inn tankp tankn vss\n"
                         "XM1 tankp inp pg_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20\n"
                         "XM5 tankp tankn ilo_source vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=8\n"
                         "+ m=1\n"
                         "XM6 tankn tankp ilo_source vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=8\n.ends\n")
    assert ilfm.ilo_pair(str(schematic)) == (["xm5"], ["xm6"])
    # X2 is drawn with drain and source the other way round, and X0 is the pre-generator
    assert ilfm.ilo_pair(os.path.join(CASES, "ilfm_extracted_pair.spice")) == (["x1", "x2"], ["x3", "x4"])


@pytest.mark.parametrize("text", [".subckt ilfm tankp tankn\nX1 tankp tankn s 0 sky130_fd_pr__nfet_01v8\n.ends\n",
                                  ".subckt other tankp tankn\n.ends\n", ""])
def test_ilo_pair_fails_without_both_sides(tmp_path, text):
    netlist = tmp_path / "ilfm.spice"
    netlist.write_text(text)
    with pytest.raises(blockrun.BenchError):
        ilfm.ilo_pair(str(netlist))


def write_scan(folder, code, freq, z):
    with open(os.path.join(folder, f"scan_{code}.dat"), "w") as handle:
        handle.write("frequency z\n")
        for f, value in zip(freq, z):
            handle.write(f"{f:.6e} {value:.6e}\n")


@pytest.mark.parametrize("end", [None, 0, 7])
def test_scan_refuses_a_peak_on_the_sweep_end(tmp_path, end):
    scans = scans_with_peaks(PEAKS if end is None else
                             [5.2e9] + PEAKS[1:] if end == 0 else PEAKS[:7] + [2.8e9])
    for code, scan in enumerate(scans):
        write_scan(str(tmp_path), code, scan["freq"], scan["z"])
    env = {"dir": str(tmp_path)}
    if end is None:
        found = ilfm.read_scan(env)
        assert [scan["resonance"] for scan in found] == pytest.approx(PEAKS, abs=5e6)
        assert [scan["peak_ohm"] for scan in found] == pytest.approx([250.0] * 8, rel=1e-3)
    else:
        with pytest.raises(blockrun.BenchError):
            ilfm.read_scan(env)


def test_scan_refuses_a_garbled_file(tmp_path):
    for code, scan in enumerate(scans_with_peaks(PEAKS)):
        write_scan(str(tmp_path), code, scan["freq"], scan["z"])
    with open(tmp_path / "scan_4.dat", "a") as handle:
        handle.write("4.1e9 overflow\n")
    with pytest.raises(Exception):
        ilfm.read_scan({"dir": str(tmp_path)})


def test_idle_plan_stops_on_whole_input_cycles():
    plan, stop = ilfm.idle_plan([780e6, 800e6, 820e6, 800e6, 800e6, 780e6, 780e6, 820e6])
    for step in plan:
        assert step["start"] * step["fin"] == pytest.approx(round(step["start"] * step["fin"]), abs=1e-6)
        assert (step["stop"] - step["start"]) * step["fin"] == pytest.approx(
            round((step["stop"] - step["start"]) * step["fin"]), abs=1e-6)
        assert step["measure"] == pytest.approx(step["stop"] + 20e-9, rel=1e-6, abs=0)
    assert all(later["start"] > earlier["measure"] + ilfm.IDLE_SPAN for earlier, later in zip(plan, plan[1:]))
    assert stop > plan[-1]["measure"] + ilfm.IDLE_SPAN


def ilfm_main(tmp_path, monkeypatch, capsys, peaks):
    """The multiplier bench's main on written tank scans, with ngspice and the waveform reads stood in for."""
    env = {"corner": "tt", "vdd": 1.8, "seed": 1, "header": "h.spice", "netlist": "n.spice", "dir": str(tmp_path)}
    for code, scan in enumerate(scans_with_peaks(peaks)):
        write_scan(str(tmp_path), code, scan["freq"], scan["z"])
    (tmp_path / "search.log").write_text(open(os.path.join(CASES, "ilfm_gm_good.log")).read())
    figures = {"swing_tank_mvpp": 300.0, "hrr4_db": 30.0, "hrr6_db": 30.0, "swing_mvppd": 500.0,
               "clk_hrr_db": 40.0, "period_error_ps": 1.0, "period_ps": 250.0}
    monkeypatch.setattr(ilfm.blockrun, "environment", lambda: env)
    monkeypatch.setattr(ilfm.blockrun, "nodesets", lambda *args, **kwargs: "")
    monkeypatch.setattr(ilfm, "ilo_pair", lambda path: (["xm5"], ["xm6"]))
    monkeypatch.setattr(ilfm.blockrun, "run_ngspice", lambda *args, **kwargs: 0.0)
    monkeypatch.setattr(ilfm, "search_swings", lambda path, plan: [150.0] * len(plan))
    monkeypatch.setattr(ilfm, "detector_deck", lambda env, swings: str(tmp_path / "detector.spice"))
    monkeypatch.setattr(ilfm, "detector_flags",
                        lambda path, vdd: [[True, True, True, False, False, False, False, False]] * len(ilfm.INPUTS))
    monkeypatch.setattr(ilfm, "analyse_locked", lambda path, fin: dict(figures))
    monkeypatch.setattr(ilfm, "analyse_idle", lambda path, plan: [0.001] * len(plan))
    code = ilfm.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return code, {name: float(value) for name, value in lines}


@pytest.mark.parametrize("falls, smallest", [([60, 130, 130, 110, 110, 95, 90], 60.0),
                                             ([130, 130, 110, 110, 95, 90, 60], 60.0),
                                             ([130, 25, 110, 110, 95, 90, 85], 25.0)])
def test_trim_step_is_the_smallest_fall_wherever_it_lies(tmp_path, monkeypatch, capsys, falls, smallest):
    peaks = [4.35e9 - 1e6 * sum(falls[:code]) for code in range(8)]
    code, printed = ilfm_main(tmp_path, monkeypatch, capsys, peaks)
    assert code == 0
    assert printed["trim_step_mhz"] == smallest


@pytest.mark.parametrize("falls, step", [([-60, -130, -130, -110, -110, -95, -90], -130.0),
                                         ([130, 130, 110, -20, 95, 90, 85], -20.0)])
def test_trim_step_is_negative_when_a_code_raises_the_resonance(tmp_path, monkeypatch, capsys, falls, step):
    peaks = [4.0e9 - 1e6 * sum(falls[:code]) for code in range(8)]
    code, printed = ilfm_main(tmp_path, monkeypatch, capsys, peaks)
    assert code == 0
    assert printed["trim_step_mhz"] == step


def test_trim_step_needs_every_scan(tmp_path, monkeypatch, capsys):
    code, printed = ilfm_main(tmp_path, monkeypatch, capsys, PEAKS[:5])
    assert code == 1 and "trim_step_mhz" not in printed


# tuning bench

def tuning_main(tmp_path, monkeypatch, capsys, kvcos, garble=None, corner="tt"):
    """The tuning bench's main on written tank tables: band n centred 9 MHz below band n-1 at 0.85 V."""
    env = {"corner": corner, "vdd": 1.8, "seed": 0, "header": "h.spice", "netlist": "n.spice", "dir": str(tmp_path)}
    t = np.arange(0, tuning.MIDDLE_STOP + 1e-12, 10e-12)
    for band in tuning.BANDS:
        for vtune in tuning.ENDS + tuning.MIDDLE:
            f = 880e6 - 9e6 * band + kvcos[band] * (vtune - 0.85)
            tank = 0.3 * np.sin(2 * np.pi * f * t + 0.2)
            name = tmp_path / f"band{band:02d}_{round(vtune * 1000):04d}mv.txt"
            np.savetxt(name, np.column_stack([t, 1.2 + tank / 2, 1.2 - tank / 2]),
                       header="time v(xosc.tankp) v(xosc.tankn)", comments=" ")
    if garble:
        with open(tmp_path / garble, "a") as handle:
            handle.write(" 2e-8 1.2 overflow\n")
    monkeypatch.setattr(tuning.blockrun, "environment", lambda: env)
    monkeypatch.setattr(tuning.blockrun, "nodesets", lambda *args, **kwargs: "")
    monkeypatch.setattr(tuning, "run_points", lambda *args, **kwargs: None)
    code = tuning.main()
    out = capsys.readouterr().out
    lines = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return code, {name: value for name, value in lines}, out


def table_row(out, band):
    row = [line for line in out.splitlines() if line.startswith(f"| {band} |")][0]
    return [float(cell) if cell.strip() else None for cell in row.strip("|").split("|")[1:]]


@pytest.mark.parametrize("first, last", [(16e6, 30e6), (30e6, 16e6)])
def test_tuning_prints_ghz_and_mhz_per_volt(tmp_path, monkeypatch, capsys, first, last):
    kvcos = [20e6] * 16
    kvcos[0], kvcos[15] = first, last
    code, printed, out = tuning_main(tmp_path, monkeypatch, capsys, kvcos)
    assert code == 0
    top = 5 * (880e6 + first * 0.45) / 1e9
    bottom = 5 * (880e6 - 15 * 9e6 - last * 0.45) / 1e9
    assert float(printed["fout_max_ghz"]) == pytest.approx(top, abs=2e-4)
    assert float(printed["fout_min_ghz"]) == pytest.approx(bottom, abs=2e-4)
    assert printed["kvco_min_mhz_per_v"] == "16.00"
    assert printed["kvco_max_mhz_per_v"] == "30.00"
    # band 0 in MHz at each vtune point it ran and its gain in MHz/V; it does not reach the lock range
    cells = table_row(out, 0)
    assert cells[:4] == [pytest.approx(880 - first * 0.45e-6, abs=0.01), None, None,
                         pytest.approx(880 + first * 0.45e-6, abs=0.01)]
    assert cells[4:] == [pytest.approx(first / 1e6, abs=0.01), None]


def test_tuning_middle_gain_on_the_bands_in_the_lock_range(tmp_path, monkeypatch, capsys):
    # bands 6 to 12 span 780 to 820 MHz between 0.4 and 1.3 V
    kvcos = [20e6 + 1e6 * band for band in range(16)]
    code, printed, out = tuning_main(tmp_path, monkeypatch, capsys, kvcos)
    assert code == 0
    assert [band for band in range(16) if table_row(out, band)[5] is not None] == list(range(6, 13))
    assert table_row(out, 6)[5] == pytest.approx(26.0, abs=0.01)
    assert printed["kvco_mid_min_mhz_per_v"] == "26.00"
    assert printed["kvco_mid_max_mhz_per_v"] == "32.00"


def test_tuning_middle_points_only_at_tt(tmp_path, monkeypatch, capsys):
    code, printed, out = tuning_main(tmp_path, monkeypatch, capsys, [20e6] * 16, corner="ss")
    assert code == 0 and "kvco_mid_min_mhz_per_v" not in printed
    assert all(table_row(out, band)[1:3] == [None, None] for band in range(16))


def test_tuning_overlap_in_percent_of_the_narrower_band(tmp_path, monkeypatch, capsys):
    # 18 MHz wide bands 9 MHz apart share half of each band
    code, printed, _ = tuning_main(tmp_path, monkeypatch, capsys, [20e6] * 16)
    assert code == 0
    assert float(printed["overlap_min_pct"]) == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("garble", ["band07_0400mv.txt", "band07_0700mv.txt"])
def test_tuning_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys, garble):
    code, printed, _ = tuning_main(tmp_path, monkeypatch, capsys, [20e6] * 16, garble=garble)
    assert code == 1 and not printed


# spur bench helpers

def test_series_load_of_a_known_network(tmp_path):
    r, c = 3.45e3, 4.05e-12
    y = 1 / (r + 1 / (2j * math.pi * 100e6 * c))
    path = tmp_path / "load.dat"
    path.write_text(f"frequency yr yi\n1.0e8 {y.real:.9e} {y.imag:.9e}\n")
    resistance, capacitance = spur.series_load(str(path))
    assert resistance == pytest.approx(r, rel=1e-6)
    assert capacitance == pytest.approx(c, rel=1e-6, abs=0)


def test_series_load_refuses_an_inductive_reading(tmp_path):
    path = tmp_path / "load.dat"
    path.write_text("frequency yr yi\n1.0e8 1e-4 -2e-3\n")
    with pytest.raises(blockmeas.MeasureError):
        spur.series_load(str(path))


@pytest.mark.parametrize("case, bits", [("cp_two_bits.spice", 2), ("cp_three_bits.spice", 3),
                                        ("cp_missing.spice", None), ("cp_gap.spice", None)])
def test_pump_code_width_from_the_netlist(case, bits):
    env = {"netlist": os.path.join(CASES, case)}
    if bits is None:
        with pytest.raises(blockrun.BenchError):
            spur.icp_bits(env, 1)
    else:
        assert spur.icp_bits(env, 1) == bits


@pytest.mark.parametrize("case, code", [("cp_two_bits.spice", 4), ("cp_three_bits.spice", 8),
                                        ("cp_three_bits.spice", -1)])
def test_pump_code_that_does_not_fit_fails(case, code):
    with pytest.raises(blockrun.BenchError):
        spur.icp_bits({"netlist": os.path.join(CASES, case)}, code)


def test_pump_code_is_the_tables_for_the_band(tmp_path):
    codes = [band % 8 for band in range(16)]
    table = tmp_path / "icp_reset.sv"
    entries = [f"    3'd{code}{',' if band else ''}  // band {band}" for band, code in reversed(list(enumerate(codes)))]
    table.write_text("  localparam logic [47:0] ICP_RESET = {\n" + "\n".join(entries) + "\n  };\n")
    assert [icp_table.code(band, str(table)) for band in (3, 7, 12)] == [3, 7, 4]
    with pytest.raises(icp_table.TableError):
        icp_table.code(16, str(table))


def test_rest_drift_of_a_known_ramp():
    errors = -60.0 + 0.5 * np.arange(10) + 0.3 * np.isin(np.arange(10), [0, 9])
    c1 = 0.9 + 0.01 * np.arange(10)
    phase, c1_drift = spur.rest_drift(errors, c1)
    assert phase == pytest.approx(4.5, abs=1e-9)
    assert c1_drift == pytest.approx(0.09, abs=1e-9)
    phase, c1_drift = spur.rest_drift(errors[::-1], c1[::-1])
    assert phase == pytest.approx(-4.5, abs=1e-9)
    assert c1_drift == pytest.approx(-0.09, abs=1e-9)


@pytest.mark.parametrize("errors, c1", [([1.0, 2.0], [0.9, 0.9]), ([1.0, np.nan, 2.0], [0.9, 0.9, 0.9]),
                                        ([1.0, 2.0, 3.0], [0.9, 0.9])])
def test_rest_drift_refuses_short_or_garbled_input(errors, c1):
    with pytest.raises(blockrun.BenchError):
        spur.rest_drift(errors, c1)


def test_loop_starts_at_rest_and_releases_c1_when_the_pump_is_idle():
    release = spur.release_time()
    last_held = spur.REF_FIRST + (spur.CLAMP_CYCLES - 1) * spur.PERIOD
    assert last_held + 1e-9 < release < last_held + spur.PERIOD / 2 - 1e-9
    assert spur.CYCLES - spur.WINDOW - spur.CLAMP_CYCLES >= 2


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_holds_flat_breakpoints_ahead_of_each_edge():
    times, volts = pwl_points(spur.reference_pwl(1.8, 3))
    assert np.all(np.diff(times) > 0)
    assert times.size == 1 + 4 * (len(spur.EDGE_LEAD) + 4)
    rises = times[1:][(volts[1:] == 1.8) & (volts[:-1] == 0.0)] - spur.REF_RISE
    assert rises == pytest.approx(spur.REF_FIRST - spur.REF_RISE / 2 + spur.PERIOD * np.arange(4), abs=1e-15)
    for rise in rises:
        ahead = (times > rise - 0.5e-9) & (times < rise + 1e-12)
        assert np.count_nonzero(ahead) == len(spur.EDGE_LEAD) + 1
        assert np.all(volts[ahead] == 0.0)
    assert np.interp(rises[1] + spur.PERIOD / 4, times, volts) == 1.8
    assert np.interp(rises[1] + 3 * spur.PERIOD / 4, times, volts) == 0.0


def stepped_edges(first_step, second_step):
    """Two rising edges of 90 ps, the first sampled every first_step and the second every second_step."""
    def edge(at, step):
        t = np.arange(at - 0.3e-9, at + 0.3e-9, step)
        return t, 0.9 * (1 + np.tanh((t - at) / 30e-12))
    t1, v1 = edge(1e-9, first_step)
    t2, v2 = edge(11e-9, second_step)
    return np.concatenate([t1, t2]), np.concatenate([v1, v2])


@pytest.mark.parametrize("first, second", [(10e-12, 150e-12), (150e-12, 10e-12)])
def test_edge_steps_find_the_coarse_edge_in_either_place(first, second):
    t, v = stepped_edges(first, second)
    steps = spur.edge_steps(t, v, 0.18, 1.62)
    assert steps.size == 2
    assert steps == pytest.approx([first, second], rel=1e-6, abs=0)
    assert steps.max() == pytest.approx(150e-12, rel=1e-6, abs=0)


def test_edge_steps_refuse_unequal_vectors():
    with pytest.raises(blockrun.BenchError):
        spur.edge_steps(np.linspace(0, 1e-9, 10), np.zeros(9), 0.18, 1.62)


def window_edges(step, count):
    t = np.concatenate([np.arange(at - 0.3e-9, at + 0.3e-9, step) for at in 1e-9 + 1e-8 * np.arange(count)])
    edges = 1e-9 + 1e-8 * np.round((t - 1e-9) / 1e-8)
    return t, 0.9 * (1 + np.tanh((t - edges) / 30e-12))


def test_fb_edges_pass_when_every_edge_is_resolved():
    t, v = window_edges(20e-12, spur.WINDOW + 1)
    assert spur.fb_edges_resolved(t, v, 1.8, 0.0).size == spur.WINDOW + 1


def test_fb_edges_count_an_edge_across_the_window_start():
    t, v = window_edges(20e-12, spur.WINDOW)
    assert spur.fb_edges_resolved(t, v, 1.8, 1e-9 - 10e-12).size == spur.WINDOW


@pytest.mark.parametrize("step, count", [(100e-12, 12), (20e-12, 5)])
def test_fb_edges_fail_when_stepped_over_or_missing(step, count):
    t, v = window_edges(step, count)
    with pytest.raises(blockrun.BenchError):
        spur.fb_edges_resolved(t, v, 1.8, 0.0)


def test_spur_over_the_bench_window_with_a_settling_tail():
    """A 1 mV line at fref on a loop tail that still moves by 5 mV over the window."""
    end = spur.REF_FIRST + spur.CYCLES * spur.PERIOD + 5e-9
    t = np.sort(np.concatenate([np.linspace(0, end, 100001), np.linspace(5e-9, end, 3001)]))
    w = 2 * np.pi * spur.FREF
    start = spur.REF_FIRST + (spur.CYCLES - spur.WINDOW) * spur.PERIOD - spur.REF_RISE
    tail = 8e-3 * np.exp(-(t - start) / 100e-9)
    vtune = 0.9 + 1e-3 * np.sin(w * t + 0.4) + 0.3e-3 * np.sin(2 * w * t) + tail
    level, amplitude = blockmeas.spur_dbc(t, vtune, spur.FREF, 25e6, start, spur.WINDOW)
    assert amplitude == pytest.approx(1e-3, rel=0.02)
    assert level == pytest.approx(20 * math.log10(25e6 * 1e-3 / (2 * spur.FREF)), abs=0.2)


# spur bench ngspice session

def session(tmp_path):
    env = {"dir": str(tmp_path)}
    return spur.Session(env, "pipe", "v1 a 0 1\nr1 a 0 1k\n.control\nset wr_vecnames\n.endc", 1)


def test_session_runs_blocks_in_one_process(tmp_path):
    pipe = session(tmp_path)
    values = []
    for volts in (2, 3):
        pipe.run([f"alter v1 dc = {volts}", "op", f"wrdata out{volts}.dat v(a)"])
        values.append(float((tmp_path / f"out{volts}.dat").read_text().split()[-1]))
    pipe.close()
    assert values == [2.0, 3.0]


def test_session_fails_a_block_with_an_error(tmp_path):
    pipe = session(tmp_path)
    with pytest.raises(blockrun.BenchError):
        pipe.run(["op", "wrdata out.dat v(nosuchnode)"])


def test_session_fails_when_ngspice_ends_early(tmp_path):
    pipe = session(tmp_path)
    with pytest.raises(blockrun.BenchError):
        pipe.run(["op", "quit"])


def test_run_ngspice_fails_a_clean_log_with_a_failed_exit(tmp_path, fake_ngspice):
    deck = tmp_path / "rc.spice"
    deck.write_text("* rc\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    fake_ngspice(0)
    assert blockrun.run_ngspice(str(deck), 1) >= 0
    assert "stand-in" in (tmp_path / "rc.log").read_text()
    fake_ngspice(1)
    with pytest.raises(blockrun.BenchError, match="exit 1"):
        blockrun.run_ngspice(str(deck), 1)


# decks side by side

def test_together_keeps_the_order_of_the_calls(monkeypatch):
    for free in (True, False):
        monkeypatch.setattr(blockrun, "side_by_side", lambda count, free=free: free)
        assert blockrun.together(lambda: 1, lambda: 2, lambda: 3) == [1, 2, 3]


def test_together_runs_in_turn_when_the_cores_are_taken(monkeypatch):
    monkeypatch.setattr(blockrun, "side_by_side", lambda count: False)
    order = []
    blockrun.together(lambda: order.append("a"), lambda: order.append("b"))
    assert order == ["a", "b"]


def test_together_raises_the_error_of_a_call(monkeypatch):
    def broken():
        raise blockrun.BenchError("deck failed")
    for free in (True, False):
        monkeypatch.setattr(blockrun, "side_by_side", lambda count, free=free: free)
        with pytest.raises(blockrun.BenchError, match="deck failed"):
            blockrun.together(lambda: 1, broken)


def test_cpu_of_two_decks_side_by_side_is_each_ones_own(tmp_path, monkeypatch):
    monkeypatch.setattr(blockrun, "side_by_side", lambda count: True)
    decks = []
    for name, points in (("short", 10), ("long", 200000)):
        deck = tmp_path / name / f"{name}.spice"
        deck.parent.mkdir()
        deck.write_text(f"{name}\nv1 a 0 sin(0 1 1meg)\nr1 a 0 1k\n.control\nset num_threads=1\n"
                        f"tran 1n {points}n\n.endc\n.end\n")
        decks.append(str(deck))
    short, long = blockrun.together(*(lambda deck=deck: blockrun.run_ngspice(deck, 2) for deck in decks))
    assert 0 <= short < long


def test_netlist_source_names_the_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench ilfm\n* ilfm, extracted by the project\n* ilfm\n.subckt ilfm a b\n.ends\n"
                       "* iref\n.subckt iref a b\n.ends\n")
    assert blockrun.netlist_source({"netlist": str(netlist)}) == "extracted ilfm, the rest schematic"
    netlist.write_text("* The cells of bench tuning\n* iref\n.subckt iref a b\n.ends\n")
    assert blockrun.netlist_source({"netlist": str(netlist)}) == "schematic"
    assert blockrun.netlist_source({"netlist": str(tmp_path / "none.spice")}) == "netlist unread"
