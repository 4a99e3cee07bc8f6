#!/usr/bin/env python3
"""Bias event bench: fb period and bias lines through every enable, trim step and mode change."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockrun  # noqa: E402
import loopmeas  # noqa: E402
from loop import PRESETS, clock_path  # noqa: E402

# The tank builds up from a 1 mV kick by 25 ns at every corner, and the divider's
# start state has cleared by then, so the reference periods are read from 35 ns.
KICK = 0.001
QUIET_FROM = 35e-9
FIRST_EVENT = 70e-9
EVENT_SPACING = 10e-9
# The x5 line rises in about 50 ns after the last event, and the supply power is read
# over the last 10 ns with every block on.
TAIL = 50e-9
POWER_SPAN = 10e-9
EDGE = 100e-12
MAX_STEP = "10p"
PROGRESS_STEP = 20e-9

# A bias line is read as its mean over one oscillator cycle, so the ripple of the
# tails' drains does not count as a move.
CYCLE = 1.25e-9
BIAS_NODES = {
    "nbias": "v(nbias)",
    "oscbuf line": "v(xosc.xbuf.lb)",
    "div8 line": "v(xosc.xdiv.nb)",
}
# These lines belong to the blocks that the events switch, so they start at zero and
# are reported and not judged.
SWITCHED_LINES = {
    "ilfm line": "v(xmult.xilfm.bias)",
    "outbuf x5 line": "v(xout.gate_x5)",
    "outbuf fallback line": "v(xout.gate_fb)",
}


def events(chosen_trim):
    """Logic outputs in the order the logic drives them: the ILFM on, the trim search's
    sweep and its result, the output on, then fallback mode and back."""
    steps = [("en_ilfm on", {"en_ilfm": 1})]
    steps += [(f"trim {code}", {"trim": code}) for code in range(1, 8)]
    steps.append((f"trim {chosen_trim} (chosen)", {"trim": chosen_trim}))
    steps.append(("en_out on", {"en_out": 1}))
    steps.append(("fallback", {"mode": 1}))
    steps.append(("x5", {"mode": 0}))
    return [(FIRST_EVENT + index * EVENT_SPACING, name, change) for index, (name, change) in enumerate(steps)]


def logic_waves(vdd, start, steps):
    """A PWL source behind 1 kohm for every logic net, each change a 100 ps edge."""
    levels = {}
    for name, value in start.items():
        if name == "trim":
            levels.update({f"trim{bit}": (value >> bit) & 1 for bit in range(3)})
        elif name == "band":
            levels.update({f"band{bit}": (value >> bit) & 1 for bit in range(4)})
        else:
            levels[name] = value
    points = {name: [(0.0, level)] for name, level in levels.items()}
    for at, _, change in steps:
        bits = {}
        for name, value in change.items():
            if name == "trim":
                bits.update({f"trim{bit}": (value >> bit) & 1 for bit in range(3)})
            else:
                bits[name] = value
        for name, level in bits.items():
            if points[name][-1][1] != level:
                points[name] += [(at, points[name][-1][1]), (at + EDGE, level)]
    lines = []
    for name, wave in points.items():
        wave = wave + [(1e-3, wave[-1][1])]
        pwl = " ".join(f"{t:.4e} {vdd * level:.4f}" for t, level in wave)
        lines.append(f"vlg_{name} lg_{name} 0 pwl({pwl})\nrlg_{name} lg_{name} {name} 1k")
    return "\n".join(lines)


def deck(env, preset, steps, stop):
    vdd = env["vdd"]
    start = {"band": preset["band"], "trim": 0, "thr0": 0, "thr1": 0, "thr2": 0,
             "en_bias": 1, "en_vco": 1, "en_ilfm": 0, "en_out": 0, "mode": 0}
    table = "bias_events.txt"
    probes = ["v(fb)", "i(vsup)"] + list(BIAS_NODES.values()) + list(SWITCHED_LINES.values())
    stops, resumes, count = blockrun.progress_marks("bias_events", stop, PROGRESS_STEP)
    body = f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
xiref en_bias nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vt 0 {preset['vguess']}
rtune vt vtune 2k
cw_vtune vtune 0 10f
{clock_path()}
{logic_waves(vdd, start, steps)}
.ic v(xosc.tankp)={vdd + KICK / 2:.4f} v(xosc.tankn)={vdd - KICK / 2:.4f}

.option method=trap reltol=1e-4
.control
set num_threads=1
{stops}
tran 2p {stop:.4e} 0 {MAX_STEP}
{resumes}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(probes)}
.endc"""
    return blockrun.write_deck(env, "bias_events", body, "bias event bench"), count


def fb_period_change(edges, first_event, quiet_from):
    """Mean fb period before the first event, and the period after it furthest from that mean."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise loopmeas.MeasureError("fb edges must be increasing times")
    periods = np.diff(edges)
    before = (edges[:-1] >= quiet_from) & (edges[1:] <= first_event)
    after = edges[1:] > first_event
    if before.sum() < 2:
        raise loopmeas.MeasureError(f"{before.sum()} whole fb periods before the first event, 2 needed")
    if after.sum() < 1:
        raise loopmeas.MeasureError("no fb period after the first event")
    mean = periods[before].mean()
    spread = np.max(np.abs(periods[before] - mean))
    moved = periods[after] - mean
    worst = int(np.argmax(np.abs(moved)))
    return {"mean": mean, "spread": spread, "change": moved[worst],
            "at": edges[1:][after][worst]}


def cycle_mean(time, signal, span):
    """The mean of signal over the span before each time point, from its running integral."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    valid = time >= time[0] + span
    earlier = np.interp(time[valid] - span, time, area)
    return time[valid], (area[valid] - earlier) / span


def bias_move(time, signal, first_event, quiet_from, span=CYCLE):
    """Level of a bias line before the first event and its largest move after it, both
    from means over one span."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise loopmeas.MeasureError("a bias line needs increasing times and one value a time")
    if not np.all(np.isfinite(signal)):
        raise loopmeas.MeasureError("a bias line has non-finite values")
    at, mean = cycle_mean(time, signal, span)
    before = (at >= quiet_from + span) & (at <= first_event)
    after = at > first_event
    if before.sum() < 2 or after.sum() < 2:
        raise loopmeas.MeasureError("the bias line does not cover the time before and after the first event")
    level = mean[before].mean()
    spread = np.max(np.abs(mean[before] - level))
    moved = mean[after] - level
    worst = int(np.argmax(np.abs(moved)))
    return {"level": level, "spread": spread, "move": moved[worst], "at": at[after][worst]}


def event_near(steps, at):
    """The last event at or before a time."""
    earlier = [name for when, name, _ in steps if when <= at]
    return earlier[-1] if earlier else "none"


def event_table(steps, edges, mean, lines):
    """For each event, the fb period that holds it against the mean and the largest move of
    each judged line over the spacing that follows it."""
    rows = []
    for at, name, _ in steps:
        holds = [(start, end) for start, end in zip(edges[:-1], edges[1:]) if start <= at < end]
        change = (holds[0][1] - holds[0][0] - mean) if holds else float("nan")
        moves = {}
        for line, (t, value, level) in lines.items():
            inside = (t >= at) & (t < at + EVENT_SPACING)
            moves[line] = np.max(np.abs(value[inside] - level)) if inside.any() else float("nan")
        rows.append((at, name, change, moves))
    return rows


def measure(env, steps, table):
    data = loopmeas.read_table(table)
    t = data["time"]
    first = steps[0][0]
    edges = loopmeas.rising_edges(t, data["v(fb)"], env["vdd"] / 2, env["vdd"] / 10)
    fb = fb_period_change(edges, first, QUIET_FROM)
    lines = {name: bias_move(t, data[probe], first, QUIET_FROM) for name, probe in BIAS_NODES.items()}
    settled = {name: loopmeas.mean_over(t, data[probe], t[-1] - 5e-9, t[-1])
               for name, probe in SWITCHED_LINES.items()}
    means = {name: (*cycle_mean(t, data[probe], CYCLE), lines[name]["level"])
             for name, probe in BIAS_NODES.items()}
    rows = event_table(steps, edges, fb["mean"], means)
    power = -env["vdd"] * loopmeas.mean_over(t, data["i(vsup)"], t[-1] - POWER_SPAN, t[-1])
    return fb, lines, settled, rows, power


def main():
    try:
        env = blockrun.environment()
        # a crossing takes the preset of its process
        source = env["corner"] if env["corner"] in PRESETS else os.environ.get("SIGNOFF_PROCESS", "")
        if source not in PRESETS:
            raise blockrun.BenchError(f"no preset band for corner {env['corner']} or its process")
        preset = PRESETS[source]
        steps = events(preset["trim"])
        stop = steps[-1][0] + TAIL
        for old in glob.glob(os.path.join(env["dir"], "bias_events_mark*.prog")):
            os.remove(old)
        path, marks = deck(env, preset, steps, stop)
        print(f"bias events at {env['corner']}: {source} preset, band {preset['band']}, vtune {preset['vguess']} V, "
              f"{len(steps)} events, {stop * 1e9:.0f} ns", flush=True)
        blockrun.run_ngspice(path, 20, expected=marks, pattern="bias_events_mark*.prog", label="marks")
        fb, lines, settled, rows, power = measure(env, steps, os.path.join(env["dir"], "bias_events.txt"))
    except (blockrun.BenchError, loopmeas.MeasureError) as error:
        print(f"bias_events bench failed: {error}", file=sys.stderr)
        return 1

    print("| event | at (ns) | fb period change (ps) | " + " | ".join(f"{line} move (mV)" for line in lines) + " |")
    print("|---" * (3 + len(lines)) + "|")
    for at, name, change, moves in rows:
        cells = " | ".join(f"{moves[line] * 1e3:.2f}" for line in lines)
        print(f"| {name} | {at * 1e9:.0f} | {change * 1e12:+.2f} | {cells} |")
    print(f"oscillator at {8e-6 / fb['mean']:.1f} MHz before the events")
    print(f"fb period before the events {fb['mean'] * 1e12:.1f} ps (spread {fb['spread'] * 1e12:.2f} ps); "
          f"largest change {fb['change'] * 1e12:+.2f} ps in the period ending at {fb['at'] * 1e9:.2f} ns "
          f"({event_near(steps, fb['at'])})")
    for name, line in lines.items():
        print(f"{name}: {line['level'] * 1e3:.1f} mV before (spread {line['spread'] * 1e3:.2f} mV), "
              f"largest move {line['move'] * 1e3:+.2f} mV at {line['at'] * 1e9:.2f} ns ({event_near(steps, line['at'])})")
    for name, level in settled.items():
        print(f"{name} (switched, not judged): {level * 1e3:.1f} mV over the last 5 ns")
    print(f"supply power over the last {POWER_SPAN * 1e9:.0f} ns, x5 mode, every block on: {power * 1e3:.2f} mW")
    worst = max(lines, key=lambda name: abs(lines[name]["move"]))
    print(f"deepest bias move on {worst}")
    print(f"{blockrun.spent['cpu']:.0f} CPU-s")
    figures = {"fb_period_change_ps": abs(fb["change"]) * 1e12, "bias_dip_mv": abs(lines[worst]["move"]) * 1e3}
    for key, value in figures.items():
        print(f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
