import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calibrate  # noqa: E402
import calmeas  # noqa: E402
import logic_cosim  # noqa: E402
import loopmeas  # noqa: E402

CASES = ROOT / "tests" / "cases" / "calibrate"
VDD = 1.8
ANALOG = {"vctrl": "v(vctrl)", "c1": "v(c1)", "vbias": "v(vbias)"}
STATE = {name: index for index, name in enumerate(calmeas.STATES)}


def bits_into(data, prefix, width, time, segments):
    """Bus bit vectors from (start, value) segments, each edge 100 ps long."""
    for bit in range(width):
        corners = []
        for start, value in segments:
            level = VDD * ((value >> bit) & 1)
            corners += [(start, corners[-1][1] if corners else level), (start + 100e-12, level)]
        corners = np.array(corners)
        data[f"v({prefix}{bit})"] = np.interp(time, corners[:, 0], corners[:, 1])


def run_table(counts=(252, 265), bands=(8, 4)):
    """Release at 32 ns, BIAS, BAND_START at 1000 ns, two windows, ACQUIRE, lock at 3000 ns."""
    time = np.arange(0, 3200e-9, 10e-12)
    data = {"time": time}
    data["v(rst_n)"] = np.interp(time, [0, 32e-9, 32.1e-9, 1], [0, 0, VDD, VDD])
    data["v(en_bias)"] = np.interp(time, [0, 55e-9, 55.1e-9, 1], [0, 0, VDD, VDD])
    data["v(lock)"] = np.interp(time, [0, 3000e-9, 3000.1e-9, 1], [0, 0, VDD, VDD])
    bits_into(data, "state", 4, time, [(0, STATE["BIAS"]), (1000e-9, STATE["BAND_START"]),
                                       (1010e-9, STATE["BAND_SETTLE"]), (1200e-9, STATE["BAND_COUNT"]),
                                       (1500e-9, STATE["BAND_SETTLE"]), (1700e-9, STATE["BAND_COUNT"]),
                                       (2000e-9, STATE["ACQUIRE"]), (2900e-9, STATE["LOCKED"])])
    bits_into(data, "band", 4, time, [(0, bands[0]), (1500e-9, bands[1]), (2000e-9, 5)])
    bits_into(data, "count", 10, time, [(0, 0), (1490e-9, counts[0]), (1990e-9, counts[1])])
    data["v(count_valid)"] = np.interp(time, [0, 1490e-9, 1490.1e-9, 1], [0, 0, VDD, VDD])
    data["v(vctrl)"] = 0.85 + time * 1e5
    data["v(c1)"] = 0.80 + time * 2e5
    data["v(vbias)"] = np.full(time.shape, 1.1)
    return data


def test_known_calibration():
    figures = calmeas.calibration(run_table(), VDD, ANALOG)
    assert figures["release"] * 1e12 == pytest.approx(32050, abs=1)
    assert figures["lock"] * 1e12 == pytest.approx(3000050 - 32050, abs=1)
    assert figures["band_found"] == 5
    steps = figures["steps"]
    assert [name for name, _ in steps] == ["en_bias", "BAND_START", "BAND_SETTLE", "BAND_COUNT", "BAND_SETTLE",
                                          "BAND_COUNT", "ACQUIRE", "LOCKED"]
    assert steps[0][1] * 1e12 == pytest.approx(55050 - 32050, abs=1)
    assert steps[1][1] * 1e12 == pytest.approx(1000050 - 32050, abs=20)
    assert steps[6][1] * 1e12 == pytest.approx(2000050 - 32050, abs=20)
    first, second = figures["windows"]
    assert (first["band"], first["count"], first["valid"]) == (8, 252, True)
    assert (second["band"], second["count"], second["valid"]) == (4, 265, True)
    assert first["end"] * 1e12 == pytest.approx(1500050 - 32050, abs=20)
    assert first["vctrl"] == pytest.approx(0.85 + 1500e-9 * 1e5, abs=1e-3)
    assert second["c1"] == pytest.approx(0.80 + 2000e-9 * 2e5, abs=1e-3)
    assert first["vbias"] == pytest.approx(1.1, abs=1e-9)


def test_windows_keep_their_order():
    low_first = calmeas.calibration(run_table((252, 265), (8, 4)), VDD, ANALOG)["windows"]
    high_first = calmeas.calibration(run_table((265, 252), (4, 8)), VDD, ANALOG)["windows"]
    assert [(w["band"], w["count"]) for w in low_first] == [(8, 252), (4, 265)]
    assert [(w["band"], w["count"]) for w in high_first] == [(4, 265), (8, 252)]


def test_sample_on_an_edge_is_not_a_step():
    data = run_table()
    glitch = (data["time"] > 700e-9) & (data["time"] < 700.2e-9)
    data["v(state3)"] = np.where(glitch, VDD, data["v(state3)"])
    steps = calmeas.calibration(data, VDD, ANALOG)["steps"]
    assert [name for name, _ in steps][:2] == ["en_bias", "BAND_START"]


def test_run_cut_before_lock_has_no_lock():
    data = run_table()
    cut = data["time"] < 1800e-9
    data = {name: vector[cut] for name, vector in data.items()}
    figures = calmeas.calibration(data, VDD, ANALOG)
    assert figures["lock"] is None and figures["band_found"] is None
    assert len(figures["windows"]) == 1
    assert figures["end"] * 1e12 == pytest.approx(1800000 - 10 - 32050, abs=20)


def test_missing_vector_or_release_fails():
    for name in ("v(rst_n)", "v(count_valid)", "v(count9)", "v(vbias)"):
        data = run_table()
        del data[name]
        with pytest.raises(calmeas.MeasureError):
            calmeas.calibration(data, VDD, ANALOG)
    data = run_table()
    data["v(rst_n)"] = np.zeros_like(data["time"])
    with pytest.raises(calmeas.MeasureError, match="rst_n"):
        calmeas.calibration(data, VDD, ANALOG)


def test_unknown_state_code_fails():
    data = run_table()
    late = data["time"] > 3100e-9
    for bit in range(4):
        data[f"v(state{bit})"] = np.where(late, VDD, data[f"v(state{bit})"])
    with pytest.raises(calmeas.MeasureError, match="state code 15"):
        calmeas.calibration(data, VDD, ANALOG)


# progress file

def test_progress_reads_and_skips_a_line_being_written():
    good = calmeas.read_progress(CASES / "progress_good.txt")
    assert list(good) == ["time", "v(rst_n)", "v(lock)", "v(state0)"]
    assert good["time"][-1] * 1e12 == pytest.approx(60000, abs=1e-6)
    writing = calmeas.read_progress(CASES / "progress_writing.txt")
    assert writing["time"].size == 2


@pytest.mark.parametrize("name", ["progress_garbled.txt", "progress_short_row.txt", "missing.txt"])
def test_garbled_or_missing_progress_fails(name):
    with pytest.raises(calmeas.MeasureError):
        calmeas.read_progress(CASES / name)


def test_header_only_progress_fails(tmp_path):
    path = tmp_path / "progress.txt"
    path.write_text("time v(lock)\n")
    with pytest.raises(calmeas.MeasureError, match="no progress"):
        calmeas.read_progress(path)


# model log

def test_model_log_known_answer():
    model = calmeas.model_calibration((CASES / "model_fallback.log").read_text(), 10e-9)
    assert model["release"] * 1e12 == pytest.approx(35000, abs=1e-6)
    assert [(w["band"], w["count"]) for w in model["windows"]] == [(8, 252), (4, 265), (6, 258), (7, 256), (7, 256)]
    assert model["windows"][4]["vctrl"] == pytest.approx(0.936, abs=0)
    assert model["windows"][4]["c1"] == pytest.approx(0.853, abs=0)
    # printed one reference cycle after the change
    assert model["windows"][0]["end"] * 1e12 == pytest.approx(2610000 - 10000 - 35000, abs=1e-3)
    assert model["steps"][0] == ("BAND_START", pytest.approx(1060e-9 - 10e-9 - 35e-9, abs=1e-15))
    assert model["steps"][-1][0] == "LOCKED"
    assert model["lock"] * 1e12 == pytest.approx(11770000 - 10000 - 35000, abs=1e-3)
    assert model["band_found"] == 7


def test_model_log_garbled_or_failed():
    text = (CASES / "model_fallback.log").read_text()
    with pytest.raises(calmeas.MeasureError, match="unparsed"):
        calmeas.model_calibration(text.replace("count 265 vctrl", "count 2x5 vctrl"), 10e-9)
    with pytest.raises(calmeas.MeasureError, match="release"):
        calmeas.model_calibration(text.replace("reset released", "reset"), 10e-9)
    with pytest.raises(calmeas.MeasureError, match="error"):
        calmeas.model_calibration(text + "error: lock_fallback: no lock at 20000.0 ns\n", 10e-9)
    with pytest.raises(calmeas.MeasureError):
        calmeas.model_calibration("", 10e-9)


def test_table_pairs_steps_by_state_and_occurrence():
    run = calmeas.calibration(run_table(), VDD, ANALOG)
    model = calmeas.model_calibration((CASES / "model_fallback.log").read_text(), 10e-9)
    text = calmeas.table_text(run, model, "title")
    row = next(line for line in text.splitlines() if line.startswith("BAND_COUNT 2 (ns)"))
    assert row.split()[-2:] == ["1668.0", "2765.0"]
    row = next(line for line in text.splitlines() if line.startswith("window 2 count"))
    assert row.split()[-2:] == ["265", "265"]
    assert "en_bias (ns)" in text


# rates

def test_rates_split_at_the_oscillator_start():
    samples = [(0, 0, 0), (10, 10, 60e-9), (20, 20, 120e-9), (30, 30, 1000e-9), (40, 40, 1001e-9),
               (50, 50, 1002e-9)]
    found = calibrate.rates(samples, 900e-9)
    assert found["bias"] == pytest.approx(120 / 20, abs=1e-9)
    assert found["running"] == pytest.approx(2 / 20, abs=1e-9)
    assert calibrate.rates(samples[:1], 900e-9) == {"bias": None, "running": None}


def test_corner_values_from_header(tmp_path):
    header = tmp_path / "ss.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
    assert calibrate.corner_values(header) == (1.71, 125.0)
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(calibrate.CalibrateError):
        calibrate.corner_values(header)


# the wrapper from reset

def test_reset_wrapper_ports():
    text = (ROOT / "tb" / "sopquint_calibrate.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)", text, re.M)
    assert tuple(name for direction, name in ports if direction == "input") == logic_cosim.RESET_INPUTS
    assert tuple(name for direction, name in ports if direction == "output") == logic_cosim.RESET_OUTPUTS


def wrapper_output(tmp_path, mode_write):
    binary = tmp_path / "calibrate.vvp"
    sources = logic_cosim.sources(logic_cosim.RESET_WRAPPER) + [str(ROOT / "tests" / "cases" / "calibrate_wrapper_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "calibrate_wrapper_tb", "-o", str(binary),
                    f"-Pcalibrate_wrapper_tb.MODE_WRITE={mode_write}"] + sources,
                   check=True, capture_output=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True,
                          timeout=120).stdout


def test_reset_wrapper_in_icarus(tmp_path):
    output = wrapper_output(tmp_path, 5)
    levels = logic_cosim.reset_levels()
    expected = "".join(str(levels[name]) for name in reversed(logic_cosim.RESET_OUTPUTS))
    assert f"reset outputs={expected}" in output
    assert levels["band3"] == levels["hold"] == 1 and levels["en_bias"] == 0
    assert "mode_field=1 auto_recal=1" in output
    # en_bias on the third reference edge after the release
    assert "bias edge=3" in output
    assert "state=2 en_vco=1 hold=1" in output
    assert "mode_field=0 auto_recal=1" in wrapper_output(tmp_path, 4)


def test_reset_deck_lines(tmp_path):
    text = logic_cosim.reset_deck_lines("tt", VDD, "fallback", str(tmp_path), reset="rst_pin")
    line = next(line for line in text.splitlines() if line.startswith("alg_in "))
    assert line.startswith("alg_in [rst_pin ref_clk fb d200 lock_wide pk_hi vlow vhigh]")
    for name in ("band3", "icp1", "hold"):
        assert f"alg_inv_{name} lgn_{name} lgd_{name} lgc_inv" in text
    assert "alg_inv_en_bias" not in text
    monitor = next(line for line in text.splitlines() if line.startswith("alg_monitor "))
    assert monitor.endswith(f"[{' '.join(logic_cosim.MONITORS)}] lgc_dac")
    assert "rlg_state0" not in text and "clg_state0 state0 0 10f" in text
    assert (tmp_path / "logic_reset_tt_fallback.vvp").exists()
    with pytest.raises(logic_cosim.CosimError, match="mode"):
        logic_cosim.reset_deck_lines("tt", VDD, "x3", str(tmp_path))
    with pytest.raises(logic_cosim.CosimError):
        logic_cosim.reset_deck_lines("tt", VDD, "x5", str(tmp_path), reset="two words")


def test_reset_deck_lines_in_ngspice(tmp_path):
    """The logic from reset around test sources: d200 at 200 MHz reads 512 in the first window."""
    lines = logic_cosim.reset_deck_lines("tt", VDD, "fallback", str(tmp_path))
    table = tmp_path / "reset.txt"
    vectors = " ".join(f"v({name})" for name in ("rst_n", "lock", "en_bias", "en_vco", "hold")
                       + tuple(f"band{bit}" for bit in range(4)) + logic_cosim.MONITORS)
    deck = tmp_path / "reset.spice"
    deck.write_text(f"""* reset deck lines around test sources
vref refs 0 pulse(0 {VDD} 5n 100p 100p 4.9n 10n)
rref refs ref_clk 50
vrst rsts 0 pwl(0 0 32n 0 32.1n {VDD})
rrst rsts rst_n 50
vfb fbs 0 pulse(0 {VDD} 5.7n 100p 100p 4.9n 10n)
rfb fbs fb 50
vd200 d200s 0 pulse(0 {VDD} 5.7n 100p 100p 2.4n 5n)
rd200 d200s d200 50
rlock_wide lock_wide 0 10k
rpk_hi pk_hi 0 10k
rvlow vlow 0 10k
rvhigh vhigh 0 10k
{lines}
.control
set num_threads=1
tran 100p 2.8u 0 500p
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    data = loopmeas.read_table(str(table))
    data.update({f"v({name})": np.zeros_like(data["time"]) for name in ("vctrl", "c1", "vbias")})
    figures = calmeas.calibration(data, VDD, {"vctrl": "v(vctrl)", "c1": "v(c1)", "vbias": "v(vbias)"})
    names = [name for name, _ in figures["steps"]]
    assert names[:4] == ["en_bias", "BAND_START", "BAND_SETTLE", "BAND_COUNT"]
    # en_bias on the third edge after the release at 32 ns, BAND_START 99 edges later
    assert figures["steps"][0][1] * 1e12 == pytest.approx(55000 + 300 - 32050, abs=200)
    assert figures["steps"][1][1] * 1e12 == pytest.approx(1045000 + 300 - 32050, abs=200)
    window = figures["windows"][0]
    assert window["band"] == 8 and window["valid"]
    assert 511 <= window["count"] <= 513


# table cut at the end of the run

def write_table(path, rows):
    path.write_text("time v(lock)\n" + "".join(f"{t:.6e} {v:.3f}\n" for t, v in rows))


def test_table_cut_at_the_end_of_the_run(tmp_path):
    table, end = tmp_path / "calibrate.txt", tmp_path / "end.txt"
    write_table(table, [(k * 0.5e-9, 0.0 if k < 10 else 1.8) for k in range(41)])
    end.write_text("1.2E-08\n")
    data = calmeas.read_run_table(table, end)
    assert data["time"][-1] * 1e12 == pytest.approx(12000, abs=1e-6)
    assert data["time"].size == 25


@pytest.mark.parametrize("text", ["", "soon\n", "1E-08 2E-08\n", "-1E-08\n", "3E-08\n"])
def test_table_end_garbled_or_past_the_table_fails(tmp_path, text):
    table, end = tmp_path / "calibrate.txt", tmp_path / "end.txt"
    write_table(table, [(k * 0.5e-9, 0.0) for k in range(41)])
    end.write_text(text)
    with pytest.raises(calmeas.MeasureError):
        calmeas.read_run_table(table, end)


def test_table_without_end_file_fails(tmp_path):
    table = tmp_path / "calibrate.txt"
    write_table(table, [(k * 0.5e-9, 0.0) for k in range(41)])
    with pytest.raises(calmeas.MeasureError, match="end.txt"):
        calmeas.read_run_table(table, tmp_path / "end.txt")
