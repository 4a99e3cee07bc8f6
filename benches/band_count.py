#!/usr/bin/env python3
"""Band count bench: the hold through the bias wait and two band windows, on transistors."""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import icp_table  # noqa: E402
import loopmeas  # noqa: E402
from bias_events import cycle_mean, logic_waves  # noqa: E402
from crossings import CROSSINGS, corner_of  # noqa: E402
from loop import PRESETS, reference_pwl  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
OSC_CYCLE = 1 / (8 * FREF)
BANDS = 16
ICP_BITS = 3

# The band counter counts both edges of d200 (the oscillator over 4) for 128 reference
# cycles, so one count is 1.5625 MHz at the oscillator.
COUNT_CYCLES = 128
COUNT_HZ = 2 * FREF / COUNT_CYCLES

REF_FIRST = 5e-9
BIAS_CYCLES = 20
BIAS_WAIT = BIAS_CYCLES * PERIOD

# Each window holds the band for 200 ns. vctrl and C1 are judged from 100 ns into it, and the
# frequency from 120 ns on. After the step from the fast band to the slow one the tank swings
# up to 870 MHz and is still 1.4 MHz off its final frequency 90 ns later, but the held and
# forced decks agree within 0.01 count from 90 ns on (tt, 10 ps steps).
WINDOW = 200e-9
SETTLE = 100e-9
FREQUENCY_FROM = 120e-9

# A bench kick stands for the noise that starts a real tank.
KICK_AFTER = 2e-9
KICK_CURRENT = 20e-6
FORCE_OHMS = 1
# 20 ps steps (62 an oscillator cycle) lower every frequency by 0.5 MHz against 10 ps, in
# both decks alike, and moved the count errors by at most 0.0015 (tt). They read the peaks of
# vctrl's 2f0 ripple up to 3 % low (ff 4.56 against 4.68 mV), at half the CPU time.
MAX_STEP = "20p"
OPTIONS = ".option method=trap reltol=1e-3 klu"
PROGRESS_STEP = 50e-9
TIMEOUT_MINUTES = 8

PROBES_HELD = ["v(xosc.tankp)", "v(xosc.tankn)", "v(vctrl)", "v(xlpf.nc1)", "v(xlpf.vmid)", "v(up)", "v(dn)"]
PROBES_FORCED = ["v(xosc.tankp)", "v(xosc.tankn)", "v(vctrl)", "v(xlpf.vmid)"]


class MeasureError(Exception):
    pass


def preset_corner(corner):
    """The main corner whose preset lock band a run takes.

    A crossing takes the main corner with its cap corner, not its process, because the band
    table follows the caps. ff_rc_high spans 3.440 to 4.227 GHz like slow_cold, and ss_rc_low
    3.824 to 4.547 GHz like fast_hot_low (tuning bench at the crossings).
    """
    if corner in PRESETS:
        return corner
    if corner not in CROSSINGS:
        raise blockrun.BenchError(f"no preset band for corner {corner}")
    cap = CROSSINGS[corner]["cap"]
    same = [name for name in PRESETS if corner_of(name).get("cap") == cap]
    if len(same) != 1:
        raise blockrun.BenchError(f"{len(same)} main corners have {cap} caps, not one")
    return same[0]


def window_bands(lock_band):
    """The bands one code fast and one code slow of the lock band, fast first.
    Higher band codes add capacitance to the tank, so the fast band is the lower code."""
    fast, slow = lock_band - 1, lock_band + 1
    if fast < 0 or slow >= BANDS:
        raise blockrun.BenchError(f"lock band {lock_band} has no neighbour on both sides")
    return [("fast", fast), ("slow", slow)]


def schedule(bands):
    """Start of each window, after the bias wait and one after another."""
    return [(name, band, BIAS_WAIT + index * WINDOW) for index, (name, band) in enumerate(bands)]


def logic(env, windows):
    """en_vco rises with the first window, and band and icp follow the window's band."""
    def codes(band):
        bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        bits.update({f"icp{bit}": (icp_table.code(band) >> bit) & 1 for bit in range(ICP_BITS)})
        return bits

    start = {"en_bias": 1, "hold": 1, "en_vco": 0, **codes(windows[0][1])}
    steps = [(at, name, {"en_vco": 1, **codes(band)}) for name, band, at in windows]
    return logic_waves(env["vdd"], start, steps)


def reference_edges(stop):
    count = int((stop - REF_FIRST) / PERIOD) + 1
    return [REF_FIRST + cycle * PERIOD for cycle in range(count)]


def control(name, stop, probes):
    # ngspice logs the first stop as "Too many iterations without convergence" in these decks,
    # yet pauses at the stop time, and the same deck without stops runs clean.
    stops, resumes, count = blockrun.progress_marks(name, stop, PROGRESS_STEP)
    return f"""{OPTIONS}
.control
set num_threads=1
{stops}
tran 2p {stop:.4e} 0 {MAX_STEP}
{resumes}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(probes)}
.endc""", count


def deck(env, windows, forced):
    """The held deck, or with forced set the same circuit with vctrl forced to the divider's
    own vmid through 1 ohm and the pump's output on a node of its own at the same level."""
    vdd = env["vdd"]
    stop = windows[-1][2] + WINDOW
    name = "forced" if forced else "held"
    kick = windows[0][2] + KICK_AFTER
    kick_wave = " ".join(f"{t:.4e} {i:.1e}" for t, i in [(0, 0), (kick, 0), (kick + 0.1e-9, KICK_CURRENT),
                                                          (kick + 1.1e-9, KICK_CURRENT), (kick + 1.2e-9, 0)])
    pump = "pump" if forced else "vctrl"
    force = ""
    if forced:
        force = f"""
* vctrl and the pump's output at vmid
eforce force 0 xlpf.vmid 0 1
rforce force vctrl {FORCE_OHMS}
rpump force pump {FORCE_OHMS}"""
    control_lines, marks = control(name, stop, PROBES_FORCED if forced else PROBES_HELD)
    body = f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
{logic(env, windows)}
vref refs 0 pwl({reference_pwl(vdd, reference_edges(stop))})
rref refs ref_clk 50

xiref en_bias nbias icp vdd 0 iref
xpfd ref_clk fb up upb dn dnb lock_wide hold vdd 0 pfd
xcp up upb dn dnb icp icp0 icp1 icp2 {pump} vdd 0 cp
xlpf vctrl vtune hold vdd 0 lpf
xosc vtune band0 band1 band2 band3 en_vco nbias oscp oscn fb d200 vdd 0 osc_core
{force}

* wire loads as in the analog top
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_fb fb 0 10f
cw_nbias nbias 0 40f
cw_icp icp 0 10f

ikick 0 xosc.tankp pwl({kick_wave})
{control_lines}"""
    title = "band count bench, vctrl forced to vmid" if forced else "band count bench, vctrl in hold"
    return blockrun.write_deck(env, name, body, title), marks


# measurement

def tank_frequency(time, tank, start, stop):
    """Mean frequency between the first and last rising zero crossing from start to stop."""
    try:
        return blockmeas.frequency(time, tank, start, stop, least=8)
    except blockmeas.MeasureError as error:
        raise MeasureError(str(error)) from error


def largest_distance(time, signal, level, spans):
    """The sample furthest from level inside any of the spans, as (signed distance, time)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a distance needs equal vectors of two or more samples")
    inside = np.zeros(time.shape, dtype=bool)
    for start, stop in spans:
        if start < time[0] or stop > time[-1] or stop <= start:
            raise MeasureError(f"span {start:.3e} to {stop:.3e} s lies outside the run")
        inside |= (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no samples inside the spans")
    distance = signal[inside] - level
    worst = int(np.argmax(np.abs(distance)))
    return float(distance[worst]), float(time[inside][worst])


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"no finite values to pick from: {values}")
    return max(values, key=abs)


def measure(held_path, forced_path, windows):
    held = loopmeas.read_table(held_path)
    forced = loopmeas.read_table(forced_path)
    for label, data, probes in (("held", held, PROBES_HELD), ("forced", forced, PROBES_FORCED)):
        missing = [probe for probe in ["time"] + probes if probe not in data]
        if missing:
            raise MeasureError(f"{label} table lacks {', '.join(missing)}")
    bias_wait = (0.0, windows[0][2])
    vmid = loopmeas.mean_over(forced["time"], forced["v(xlpf.vmid)"], *bias_wait)
    spans = [bias_wait] + [(at + SETTLE, at + WINDOW) for _, _, at in windows]
    result = {"vmid": vmid, "windows": []}
    for node in ("v(vctrl)", "v(xlpf.nc1)"):
        result[node] = largest_distance(held["time"], held[node], vmid, spans)
    held_tank = held["v(xosc.tankp)"] - held["v(xosc.tankn)"]
    forced_tank = forced["v(xosc.tankp)"] - forced["v(xosc.tankn)"]
    for name, band, at in windows:
        span = (at + FREQUENCY_FROM, at + WINDOW)
        f_held = tank_frequency(held["time"], held_tank, *span)
        f_forced = tank_frequency(forced["time"], forced_tank, *span)
        judged = [(at + SETTLE, at + WINDOW)]
        vctrl = largest_distance(held["time"], held["v(vctrl)"], vmid, judged)
        level = largest_distance(*cycle_mean(held["time"], held["v(vctrl)"], OSC_CYCLE), vmid, judged)
        result["windows"].append({"name": name, "band": band, "held": f_held, "forced": f_forced,
                                  "count_error": (f_held - f_forced) / COUNT_HZ, "vctrl": vctrl,
                                  "vctrl_level": level})
    fast, slow = result["windows"]
    if not fast["forced"] > slow["forced"]:
        raise MeasureError(f"band {fast['band']} runs at {fast['forced'] / 1e6:.2f} MHz, not above band "
                           f"{slow['band']} at {slow['forced'] / 1e6:.2f} MHz")
    result["hold_vctrl"] = worst([result["v(vctrl)"][0], result["v(xlpf.nc1)"][0]])
    result["hold_count"] = worst([window["count_error"] for window in result["windows"]])
    return result


def run_decks(decks):
    calls = [lambda path=path, marks=marks, name=name:
             blockrun.run_ngspice(path, TIMEOUT_MINUTES, expected=marks, pattern=f"{name}_mark*.prog", label="marks")
             for name, path, marks in decks]
    return blockrun.together(*calls)


def main():
    started = time.time()
    try:
        env = blockrun.environment()
        source = preset_corner(env["corner"])
        lock_band = PRESETS[source]["band"]
        windows = schedule(window_bands(lock_band))
        decks = []
        for forced in (False, True):
            name = "forced" if forced else "held"
            for old in os.listdir(env["dir"]):
                if old.startswith(f"{name}_mark") and old.endswith(".prog"):
                    os.remove(os.path.join(env["dir"], old))
            path, marks = deck(env, windows, forced)
            decks.append((name, path, marks))
        print(f"band count at {env['corner']}: {source} preset, lock band {lock_band}, windows "
              + ", ".join(f"{name} band {band} (icp {icp_table.code(band)}) from {at * 1e9:.0f} ns"
                          for name, band, at in windows), flush=True)
        cpu = run_decks(decks)
        result = measure(os.path.join(env["dir"], "held.txt"), os.path.join(env["dir"], "forced.txt"), windows)
    except (blockrun.BenchError, MeasureError, loopmeas.MeasureError, icp_table.TableError) as error:
        print(f"band_count bench failed: {error}", file=sys.stderr)
        return 1

    print(f"vmid {result['vmid'] * 1e3:.2f} mV (forced deck, bias wait); {blockrun.netlist_source(env)}")
    for node, label in (("v(vctrl)", "vctrl"), ("v(xlpf.nc1)", "C1")):
        distance, at = result[node]
        print(f"{label}: largest distance from vmid {distance * 1e3:+.3f} mV at {at * 1e9:.1f} ns")
    for window in result["windows"]:
        print(f"{window['name']} band {window['band']}: {window['held'] / 1e6:.4f} MHz held, "
              f"{window['forced'] / 1e6:.4f} MHz forced, {window['count_error']:+.4f} count, "
              f"vctrl {window['vctrl'][0] * 1e3:+.3f} mV, over an oscillator cycle "
              f"{window['vctrl_level'][0] * 1e3:+.3f} mV")
    print(f"CPU-s held {cpu[0]:.0f}, forced {cpu[1]:.0f}, wall {time.time() - started:.0f} s")
    print(f"hold_vctrl_mv = {abs(result['hold_vctrl']) * 1e3:.3f}")
    print(f"hold_count = {abs(result['hold_count']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
