import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_cosim  # noqa: E402
import loopmeas  # noqa: E402

VDD = 1.8
PRESET = {"band": 5, "icp": 3, "trim": 6, "thr": 2}


def lock_trace(points):
    """A lock vector from (time, volts) corners, sampled every 0.1 ns."""
    time = np.arange(0, 100e-9 + 1e-13, 0.1e-9)
    corners = np.array(points, dtype=float)
    return {"time": time, "v(lock)": np.interp(time, corners[:, 0], corners[:, 1])}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# lock_held and lock_fall

def test_lock_high_throughout_is_held():
    data = lock_trace([(0, VDD), (100e-9, VDD)])
    assert logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)
    assert logic_cosim.lock_fall(data, 10e-9, VDD) is None


def test_lock_that_drops_once_is_not_held():
    data = lock_trace([(0, VDD), (50e-9, VDD), (50.2e-9, 0), (100e-9, 0)])
    assert not logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)
    assert logic_cosim.lock_held(data, 10e-9, 49e-9, VDD)
    assert logic_cosim.lock_fall(data, 10e-9, VDD) == pytest.approx(50.1e-9, abs=1e-12)


def test_short_drop_is_seen_first_and_last_in_the_window():
    early = lock_trace([(0, VDD), (20e-9, VDD), (20.1e-9, 0), (20.3e-9, VDD), (100e-9, VDD)])
    late = lock_trace([(0, VDD), (80e-9, VDD), (80.1e-9, 0), (80.3e-9, VDD), (100e-9, VDD)])
    for data in (early, late):
        assert not logic_cosim.lock_held(data, 20e-9, 80.5e-9, VDD)
    assert logic_cosim.lock_held(early, 21e-9, 79e-9, VDD)
    assert logic_cosim.lock_held(late, 21e-9, 79e-9, VDD)
    assert logic_cosim.lock_fall(early, 0.0, VDD) == pytest.approx(20.05e-9, abs=1e-12)
    assert logic_cosim.lock_fall(late, 0.0, VDD) == pytest.approx(80.05e-9, abs=1e-12)


def test_lock_below_half_supply_is_low():
    data = lock_trace([(0, 0.85), (100e-9, 0.85)])
    assert not logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)
    assert logic_cosim.lock_held(data, 10e-9, 90e-9, 1.6)


def test_fall_before_the_start_time_is_ignored():
    data = lock_trace([(0, VDD), (30e-9, VDD), (30.2e-9, 0), (60e-9, 0), (60.2e-9, VDD),
                       (70e-9, VDD), (70.2e-9, 0), (100e-9, 0)])
    assert logic_cosim.lock_fall(data, 40e-9, VDD) == pytest.approx(70.1e-9, abs=1e-12)


def test_missing_lock_vector_fails():
    data = lock_trace([(0, VDD), (100e-9, VDD)])
    del data["v(lock)"]
    with pytest.raises(logic_cosim.CosimError, match="v\\(lock\\)"):
        logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)
    with pytest.raises(logic_cosim.CosimError):
        logic_cosim.lock_fall(data, 10e-9, VDD)


def test_garbled_lock_vector_fails():
    data = lock_trace([(0, VDD), (100e-9, VDD)])
    data["v(lock)"] = data["v(lock)"].copy()
    data["v(lock)"][500] = np.nan
    with pytest.raises(logic_cosim.CosimError, match="non-finite"):
        logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)
    data = lock_trace([(0, VDD), (100e-9, VDD)])
    data["v(lock)"] = data["v(lock)"][:-1]
    with pytest.raises(logic_cosim.CosimError):
        logic_cosim.lock_held(data, 10e-9, 90e-9, VDD)


def test_window_outside_the_run_fails():
    data = lock_trace([(0, VDD), (100e-9, VDD)])
    for start, stop in ((10e-9, 120e-9), (-1e-9, 50e-9), (60e-9, 40e-9), (50e-9, 50.05e-9)):
        with pytest.raises(logic_cosim.CosimError):
            logic_cosim.lock_held(data, start, stop, VDD)


# deck lines

def test_port_lists_follow_the_wrapper():
    text = (ROOT / "tb" / "sopquint_cosim.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\w+)", text, re.M)
    inputs = [name for direction, name in ports if direction == "input"]
    outputs = [name for direction, name in ports if direction == "output"]
    assert tuple(inputs) == logic_cosim.INPUTS
    assert tuple(outputs) == logic_cosim.OUTPUTS
    assert ports.index(("output", outputs[0])) == len(inputs)


def test_deck_lines_bridges_and_source_resistance(tmp_path):
    text = logic_cosim.deck_lines("tt", VDD, "x5", PRESET, str(tmp_path))
    assert "in_low=0.9000 in_high=0.9000" in text
    assert "rise_delay=20p fall_delay=20p" in text
    assert "delay=300p" in text
    assert "out_high=1.8000" in text
    for name in logic_cosim.OUTPUTS:
        assert f"rlg_{name} lg_{name} {name} 1k" in text
    assert (tmp_path / "logic_tt_x5.vvp").exists()
    two_bit = logic_cosim.deck_lines("ss", 1.71, "fallback", PRESET, str(tmp_path), icp_bits=2)
    assert "rlg_icp1 lg_icp1 icp1 1k" in two_bit
    assert "rlg_icp2" not in two_bit and " lg_icp2" not in two_bit
    assert "in_low=0.8550" in two_bit


def test_bad_codes_and_modes_fail(tmp_path):
    for codes in ({**PRESET, "band": 16}, {**PRESET, "trim": -1}, {**PRESET, "icp": 2.0},
                  {key: value for key, value in PRESET.items() if key != "thr"}):
        with pytest.raises(logic_cosim.CosimError):
            logic_cosim.deck_lines("tt", VDD, "x5", codes, str(tmp_path))
    with pytest.raises(logic_cosim.CosimError, match="mode"):
        logic_cosim.deck_lines("tt", VDD, "x3", PRESET, str(tmp_path))
    with pytest.raises(logic_cosim.CosimError):
        logic_cosim.deck_lines("tt", 0.0, "x5", PRESET, str(tmp_path))


# the wrapper in Icarus alone

def test_wrapper_starts_locked_and_drops_lock_without_reference(tmp_path):
    binary = tmp_path / "wrapper.vvp"
    sources = logic_cosim.sources() + [str(ROOT / "tests" / "cases" / "cosim_wrapper_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_wrapper_tb", "-o", str(binary)] + sources,
                   check=True, capture_output=True, timeout=120)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True,
                            timeout=120).stdout
    assert "codes band=5 trim=6 thr=2 icp=3" in output
    assert "enables bias=1 vco=1 ilfm=1 out=1 hold=0 mode=0" in output
    assert "start lock=1 cal_fault=0" in output
    # three microseconds hold two count windows, so the fb count check passes too
    assert "locked lock=1 en_out=1 fell=0" in output
    fell = int(re.search(r"stopped lock=0 en_out=0 fell=(\d+)", output).group(1))
    # the last reference edge is at 3.0 us, and the watchdog needs 8 to 12 fb cycles
    assert 3_080_000 <= fell <= 3_125_000


def test_wrapper_short_of_lock_waits_for_the_reference_and_locks_two_cycles_after(tmp_path):
    binary = tmp_path / "wake.vvp"
    sources = logic_cosim.sources() + [str(ROOT / "tests" / "cases" / "cosim_wake_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_wake_tb", "-o", str(binary)] + sources,
                   check=True, capture_output=True, timeout=120)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True,
                            timeout=120).stdout
    assert "start lock=0 en_out=0" in output
    assert "asleep lock=0 en_out=0" in output
    first, lock, out = (int(value) for value in
                        re.search(r"woken first=(\d+) lock=(\d+) out=(\d+)", output).groups())
    # two clean cycles from the first edge, the state change on the next edge
    assert 2 * 10_000 <= lock - first < 3 * 10_000
    assert out == lock


def test_start_levels_short_of_lock_leave_lock_and_output_off():
    locked = logic_cosim.start_levels("x5", PRESET)
    waiting = logic_cosim.start_levels("x5", PRESET, lock_short=2)
    assert locked["lock"] == locked["en_out"] == 1
    assert waiting["lock"] == waiting["en_out"] == 0
    assert {k: v for k, v in waiting.items() if k not in ("lock", "en_out")} == \
        {k: v for k, v in locked.items() if k not in ("lock", "en_out")}
    for bad in (-1, logic_cosim.LOCK_CLEAN + 1, True, 2.0):
        with pytest.raises(logic_cosim.CosimError):
            logic_cosim.start_levels("x5", PRESET, lock_short=bad)


def test_deck_lines_read_the_reference_from_the_named_net(tmp_path):
    text = logic_cosim.deck_lines("tt", VDD, "x5", PRESET, str(tmp_path), lock_short=2, reference="ref_logic")
    line = next(line for line in text.splitlines() if line.startswith("alg_in "))
    assert line.startswith("alg_in [ref_logic fb d200 lock_wide pk_hi vlow vhigh]")
    assert "2 clean cycles short of lock" in text
    for bad in ("", "two words", None):
        with pytest.raises(logic_cosim.CosimError):
            logic_cosim.deck_lines("tt", VDD, "x5", PRESET, str(tmp_path), reference=bad)


def test_lock_rise_after_a_time():
    data = lock_trace([(0, VDD), (10e-9, VDD), (10.2e-9, 0), (40e-9, 0), (40.2e-9, VDD), (100e-9, VDD)])
    assert logic_cosim.lock_rise(data, 20e-9, VDD) * 1e12 == pytest.approx(40100, abs=1)
    assert logic_cosim.lock_fall(data, 0.0, VDD) * 1e12 == pytest.approx(10100, abs=1)
    assert logic_cosim.lock_rise(data, 50e-9, VDD) is None
    assert logic_cosim.lock_fall(data, 20e-9, VDD) is None


# the deck lines in ngspice, around ideal test sources

def reference_pwl(period, cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = 5e-9 + cycle * period
        points += [f"{rise:.4e} 0", f"{rise + 100e-12:.4e} {VDD}", f"{rise + period / 2:.4e} {VDD}",
                   f"{rise + period / 2 + 100e-12:.4e} 0"]
    return " ".join(points)


@pytest.mark.parametrize("mode", ["x5", "fallback"])
def test_deck_lines_in_ngspice(tmp_path, mode):
    fallback = mode == "fallback"
    lines = logic_cosim.deck_lines("tt", VDD, mode, PRESET, str(tmp_path))
    table = tmp_path / "cosim.txt"
    vectors = " ".join(f"v({name})" for name in logic_cosim.OUTPUTS)
    deck = tmp_path / "cosim.spice"
    deck.write_text(f"""* logic_cosim deck lines around test sources
vref refs 0 pwl({reference_pwl(10e-9, 12)})
rref refs ref_clk 50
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
tran 10p 250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "Override trtol to 7" in result.stdout + result.stderr
    data = loopmeas.read_table(str(table))
    time = data["time"]
    last_edge = 5e-9 + 11 * 10e-9
    # from the operating point on
    late = time < last_edge
    high = {name: bool(np.all(data[f"v({name})"][late] > VDD / 2)) for name in logic_cosim.OUTPUTS}
    low = {name: bool(np.all(data[f"v({name})"][late] < VDD / 2)) for name in logic_cosim.OUTPUTS}
    expected = dict(zip(["band0", "band1", "band2", "band3"], bits(5, 4)))
    expected.update(zip(["trim0", "trim1", "trim2"], bits(6, 3)))
    expected.update(zip(["thr0", "thr1", "thr2"], bits(2, 3)))
    expected.update(zip(["icp0", "icp1", "icp2"], bits(3, 3)))
    expected.update({"en_bias": 1, "en_vco": 1, "en_ilfm": int(not fallback), "en_out": 1, "hold": 0,
                     "mode": int(fallback), "cal_fault": 0})
    for name, level in expected.items():
        assert (high if level else low)[name], name
    assert logic_cosim.lock_held(data, 20e-9, last_edge, VDD)
    fall = logic_cosim.lock_fall(data, last_edge, VDD)
    assert fall is not None and 80e-9 <= fall - last_edge <= 125e-9
    assert data["v(en_out)"][-1] < VDD / 2
