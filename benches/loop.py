#!/usr/bin/env python3
"""Closed-loop lock bench: oscillator fit, settling run, held runs and the transistor run."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import icp_table  # noqa: E402
import logic_cosim  # noqa: E402
import loopmeas  # noqa: E402
import blockrun  # noqa: E402
from blockrun import BenchError, check_log, side_by_side  # noqa: E402
import numpy as np  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
NDIV = 8
STEP = 500e-12
CYCLES_BEFORE = 10

# Cycles after the step. The error must fall to half the step within ten of them, and in x5
# mode the model's step is compared over them: its largest difference from the transistor
# run fell 8 to 12 cycles after the step in every run with 40.
CYCLES_AFTER = {"x5": 12, "fallback": 11}
SETTLE_BEFORE = 60
SETTLE_AFTER = 240
REF_RISE = 100e-12
REF_FIRST = 5e-9
CLK_LOAD = "100f"

# The whole deck runs at 10 ps steps. At tt in x5 mode 5 ps took 1.5 times as long for fb
# edges within 11 ps of each other after 80 ns. In fallback mode 20 ps gave no fewer time
# points, because the truncation error holds the steps near 10 ps there too.
MAX_STEP = "10p"

# Transistor decks solve with KLU at reltol 1e-3. On a held run at tt this took 60 CPU-s
# against 75 with the default solver at 1e-4, and moved the fb edges by at most 0.9 ps and
# the period by 0.12 ps.
OPTIONS = ".option method=trap reltol=1e-3 klu"

# The settling run's steps are set by the detector's and pump's edges. At tt
# 200 ps between them cut its time points by 37 % against 50 ps, and moved the
# resting offset by 0.8 ps and the step response by at most 2.7 ps.
SETTLE_MAX_STEP = "200p"
SETTLE_OPTIONS = ".option method=trap reltol=1e-4"

# Oscillator fit: two runs either side of the preset level, each stepped by 30 mV.
# The gain is read over 0.1 V, because the varactors' curve is far from straight: at
# ss the slope near 0.71 V is a third above its mean from 0.70 to 1.00 V.
FIT_SPAN = 0.05
FIT_WINDOW = (25e-9, 40e-9)
TUNE_STEP = 0.03
TUNE_STEP_AT = 40e-9
FIT_STOP = 60e-9

# start-up hold
HOLD_STOP = 52e-9
HOLD_UNTIL = 25e-9
HOLD_RON = 10
HELD_RUNS = 3

# The logic wakes at the release LOCK_SHORT clean cycles short of lock, so it asserts lock
# and turns clk_out on inside the run. The count starts PREAMBLE cycles after the release:
# with 4 the errors still crept by 11 to 13 ps over the ten cycles before the step at tt,
# as the loop left the settling run's resting phase for the whole deck's own.
LOCK_SHORT = 2
PREAMBLE = 8
# A level 0.0135 % off in frequency at ff still left 1.3 mV of drift on C1 before the step.
PERIOD_TOLERANCE = 3e-5

# locked
SPREAD_MAX_PS = 10.0
DRIFT_MAX_MV = 1.0
HOLD_BAND = 0.2

# Preset codes a corner, from the tuning bench: the band that puts 800 MHz
# near the middle of vtune and the trim code of the ILFM. The pump code is the
# one that the logic's icp table gives the band. vguess is near the level at
# which the held runs found 800 MHz.
PRESETS = {
    "tt": {"band": 7, "trim": 3, "thr": 0, "vguess": 0.89},
    "ss": {"band": 3, "trim": 1, "thr": 0, "vguess": 0.71},
    "ff": {"band": 11, "trim": 5, "thr": 0, "vguess": 0.94},
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HIERARCHY = ["spice/coils.spice", "spice/osc_core.spice", "spice/mult_core.spice"]
TOP = "spice/sopquint_analog.spice"


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {corner}; known: {', '.join(PRESETS)}")
    return {
        "corner": corner,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
    }


def includes(env, top=True):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in HIERARCHY]
    if top:
        lines.append(f".include {probe_top(env)}")
    return "\n".join(lines)


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def code_sources(env, codes):
    """Logic outputs as DC levels behind 1 kohm, as a standard cell drives them."""
    lines = []
    for name, level in codes.items():
        lines.append(f"vlg_{name} lg_{name} 0 {env['vdd'] * level:.4f}")
        lines.append(f"rlg_{name} lg_{name} {name} 1k")
    return "\n".join(lines)


def logic_codes(preset, mode):
    fallback = mode == "fallback"
    codes = {}
    codes.update(bits(preset["band"], 4, "band"))
    codes.update(bits(preset["trim"], 3, "trim"))
    codes.update(bits(preset["thr"], 3, "thr"))
    codes.update(bits(preset["icp"], 3, "icp"))
    codes.update({"en_bias": 1, "en_vco": 1, "en_ilfm": 0 if fallback else 1, "en_out": 1,
                  "hold": 0, "mode": 1 if fallback else 0})
    return codes


def corner_codes(corner):
    """The preset codes of a corner with the pump code of the logic's table for its band."""
    preset = dict(PRESETS[corner])
    try:
        preset["icp"] = icp_table.code(preset["band"])
    except icp_table.TableError as error:
        raise BenchError(f"icp table: {error}") from error
    return preset


def logic_lines(env, preset, mode, lock_short=0, reference="ref_clk"):
    """The control logic in d_cosim with the preset codes, started locked or lock_short
    clean cycles short of lock, reading its reference from the net reference."""
    codes = {name: preset[name] for name in ("band", "trim", "thr", "icp")}
    try:
        return logic_cosim.deck_lines(env["corner"], env["vdd"], mode, codes, env["dir"],
                                      lock_short=lock_short, reference=reference)
    except logic_cosim.CosimError as error:
        raise BenchError(f"logic: {error}") from error


def top_instance():
    ports = ("ref_clk clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 "
             "thr0 thr1 thr2 icp0 icp1 icp2 en_bias en_vco en_ilfm en_out hold mode "
             "fb d200 lock_wide pk_hi vlow vhigh vdd 0 vctrl")
    return f"xtop {ports} sopquint_analog_probe"


def probe_top(env):
    """The analog top with vctrl brought out as one more port, for the start-up hold.

    It is written from spice/sopquint_analog.spice at every run, so the netlist
    between the blocks stays the product's own.
    """
    try:
        text = open(os.path.join(ROOT, TOP)).read()
    except OSError as error:
        raise BenchError(f"cannot read {TOP}: {error}") from error
    header = re.search(r"(?im)^\.subckt sopquint_analog\b(.*?)\n(?!\+)", text, re.S)
    if header is None or not re.search(r"(?im)^\.ends sopquint_analog\b", text):
        raise BenchError(f"{TOP} holds no .subckt sopquint_analog")
    ports = header.group(1).replace("\n+", " ").split()
    if "vctrl" in ports or not re.search(r"(?m)^\S+\s.*\bvctrl\b", text):
        raise BenchError(f"{TOP}: vctrl is a port already, or no device touches it")
    body = text[header.end():]
    body = re.sub(r"(?im)^\.ends sopquint_analog\b", ".ends sopquint_analog_probe", body)
    text = text[:header.start()] + ".subckt sopquint_analog_probe " + " ".join(ports) + " vctrl\n" + body
    path = os.path.join(env["dir"], "sopquint_analog_probe.spice")
    with open(path, "w") as handle:
        handle.write(f"* written by benches/loop.py from {TOP}, vctrl as one more port\n{text}")
    return path


def reference_pwl(vdd, edges):
    """A clock with 50 % duty whose rising edges are centred on the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_RISE / 2
        fall = edge + PERIOD / 2 - REF_RISE / 2
        points += [(rise, 0.0), (rise + REF_RISE, vdd), (fall, vdd), (fall + REF_RISE, 0.0)]
    if any(b <= a for (a, _), (b, _) in zip(points, points[1:])):
        raise BenchError("reference edges closer than half a period, or one before "
                         f"{REF_RISE / 2 * 1e12:.0f} ps")
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def reference_edges(first, cycles_before, cycles_after, step, lead=()):
    """Lead edges, then a 100 MHz clock that is late by step from cycles_before on."""
    edges = list(lead)
    for cycle in range(cycles_before + cycles_after + 1):
        edges.append(first + cycle * PERIOD + (step if cycle >= cycles_before else 0.0))
    return edges


def run_decks(decks, timeout_minutes):
    """ngspice on every deck, a process each, all at once; the CPU seconds of each."""
    running = {}
    for deck in decks:
        log = open(deck.replace(".spice", ".log"), "w")
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT,
                                   cwd=os.path.dirname(deck))
        running[process.pid] = (deck, process, log)
    started = time.time()
    cpu = {}
    try:
        while running:
            for pid in list(running):
                finished, status, usage = os.wait4(pid, os.WNOHANG)
                if not finished:
                    continue
                deck, process, log = running.pop(pid)
                log.close()
                process.returncode = os.waitstatus_to_exitcode(status)
                check_log(deck, log.name, process.returncode)
                cpu[deck] = usage.ru_utime + usage.ru_stime
            if time.time() - started > timeout_minutes * 60:
                raise BenchError(f"time-out after {timeout_minutes} minutes: "
                                 + ", ".join(os.path.basename(item[0]) for item in running.values()))
            time.sleep(0.5)
    finally:
        for deck, process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    return [cpu[deck] for deck in decks]


def write_deck(env, name, body):
    path = os.path.join(env["dir"], f"{name}.spice")
    with open(path, "w") as deck:
        deck.write(f"* sopquint loop bench, {name}\n{body}\n.end\n")
    return path


CONTROL = """{options}
.control
set num_threads=1
{stops}
tran {tstep} {tstop} 0 {tmax}
{resumes}
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc"""

PROGRESS_STEP = 25e-9

# CPU cost of a simulated second of each run against the whole deck's, from loop_x5 at tt in
# the CI run of commit 1c75610, for the time left of the whole bench. The model's step and its
# parameter runs count as that many seconds of the whole deck.
FIT_COST = 0.4
SETTLE_COST = 0.075
MODEL_COST = 10e-9


def control(table, tstop, tmax, vectors, tstep="2p", options=OPTIONS):
    """The .control block, with a breakpoint every 25 ns that logs the simulated time and the total.

    ngspice buffers its own output, so each breakpoint appends to a file of its own.
    """
    progress = table.replace(".txt", ".progress")
    marks = [PROGRESS_STEP * k for k in range(1, int(tstop / PROGRESS_STEP) + 1) if PROGRESS_STEP * k < tstop]
    stops = "\n".join(f"stop when time = {mark:.4e}" for mark in marks)
    resume = f"let now = time[length(time)-1]\necho progress $&now {tstop:.4e} >> {progress}\nresume"
    return CONTROL.format(options=options, stops=stops, resumes="\n".join([resume] * len(marks)), tstep=tstep,
                          tstop=f"{tstop:.4e}", tmax=tmax, table=table, vectors=vectors)


DIVIDER_PROBES = ["v(fb)", "v(xosc.xdiv.s1b)", "v(xosc.xdiv.ck)", "v(xosc.xdiv.ap)", "v(xosc.xdiv.an)",
                  "v(oscp)", "v(oscn)", "v(xosc.tankp)", "v(xosc.tankn)"]


def clock_path():
    """osc_core with its real loads: the multiplier, the output buffer and its tuned coils."""
    return f"""xosc vtune band0 band1 band2 band3 en_vco nbias oscp oscn fb d200 vdd 0 osc_core
xmult oscp oscn trim0 trim1 trim2 en_ilfm nbias 0 thr0 thr1 thr2 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn mode en_out nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 {CLK_LOAD}
cl_n outn 0 {CLK_LOAD}"""


def fit_deck(env, preset, mode, name, vtune):
    """osc_core with its real loads, vtune driven through 2 kohm and stepped by 30 mV."""
    codes = logic_codes(preset, mode)
    table = os.path.join(env["dir"], f"{name}.txt")
    after = vtune + TUNE_STEP
    body = f"""{includes(env, top=False)}
vsup vdd 0 {env['vdd']}
xiref en_bias nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vt 0 pwl(0 {vtune:.5f} {TUNE_STEP_AT:.4e} {vtune:.5f} {TUNE_STEP_AT + 0.2e-9:.4e} {after:.5f})
rtune vt vtune 2k
{clock_path()}
{code_sources(env, codes)}
.ic v(xosc.tankp)={env['vdd'] + 0.0005:.4f} v(xosc.tankn)={env['vdd'] - 0.0005:.4f}
{control(table, FIT_STOP, MAX_STEP, ' '.join(DIVIDER_PROBES + ['v(vtune)', 'i(vtune)']))}"""
    return write_deck(env, name, body), table


def analyse_fit(env, table):
    """Oscillator frequency before the vtune step, the vtune network after it, and the divider delay."""
    vdd = env["vdd"]
    data = loopmeas.read_table(table)
    t = data["time"]
    tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
    frequency = loopmeas.frequency(t, tank, *FIT_WINDOW)

    # charge into vtune and its mean voltage over each oscillator cycle from
    # just before the step, so the ripple at 2f0 drops out of both
    cycles = loopmeas.rising_edges(t, tank, 0.0)
    cycles = cycles[cycles > TUNE_STEP_AT - 2e-9]
    middle, voltage = loopmeas.cycle_means(t, data["v(vtune)"], cycles)
    boundary_charge = -loopmeas.cycle_samples(t, data["i(vtune)"], cycles)
    charge = (boundary_charge[1:] + boundary_charge[:-1]) / 2

    # frequency over a sliding fb cycle, since the divider loads the tank with an 8-cycle pattern
    area = loopmeas.cycle_samples(t, data["v(vtune)"], cycles)
    span = cycles[NDIV:] - cycles[:-NDIV]
    lag, _ = loopmeas.tune_lag((cycles[NDIV:] + cycles[:-NDIV]) / 2, NDIV / span,
                               (area[NDIV:] - area[:-NDIV]) / span, resolution=2 / frequency)
    load = loopmeas.tune_load(middle, charge, voltage, lag, resolution=2 / frequency)

    # divider delay, traced back stage by stage from each fb edge
    inside = (t >= FIT_WINDOW[0]) & (t <= TUNE_STEP_AT)
    fb = loopmeas.rising_edges(t[inside], data["v(fb)"][inside], vdd / 2, vdd / 10)
    stages = [loopmeas.crossings(t, data["v(xosc.xdiv.s1b)"], vdd / 2),
              loopmeas.crossings(t, data["v(xosc.xdiv.ck)"], vdd / 2),
              loopmeas.crossings(t, data["v(xosc.xdiv.ap)"] - data["v(xosc.xdiv.an)"]),
              loopmeas.crossings(t, data["v(oscp)"] - data["v(oscn)"]),
              loopmeas.crossings(t, tank)]
    delay = loopmeas.chain_delay(fb, stages)
    return {"frequency": frequency, "delay": delay, "lag": lag, **load}


def fit_oscillator(env, preset, mode, minutes):
    """Oscillator gain, the vtune for 800 MHz, the vtune network and the divider delay,
    from two runs either side of the preset, side by side."""
    sides = [("low", preset["vguess"] - FIT_SPAN), ("high", preset["vguess"] + FIT_SPAN)]
    decks = [fit_deck(env, preset, mode, f"fit_{side}", vtune) for side, vtune in sides]
    if side_by_side(len(decks)):
        cpu = sum(run_decks([deck for deck, _ in decks], minutes))
    else:
        cpu = sum(run_decks([deck], minutes)[0] for deck, _ in decks)
    runs = [(vtune, analyse_fit(env, table)) for (_, vtune), (_, table) in zip(sides, decks)]
    try:
        kvco, v800 = loopmeas.line_through([(vtune, run["frequency"]) for vtune, run in runs], NDIV * FREF)
    except loopmeas.MeasureError as error:
        raise BenchError(f"oscillator fit: {error}") from error
    if not 0.3 <= v800 <= 1.4:
        raise BenchError(f"800 MHz needs vtune {v800:.3f} V with band {preset['band']}")

    def mean(key):
        return sum(run[key] for _, run in runs) / len(runs)

    # a branch is kept only where both runs resolve it
    branch = all(run["c_branch"] for _, run in runs)
    cvar = mean("c_branch") if branch else None
    lag = mean("lag") if branch else 0.0
    return {"kvco": kvco, "v800": v800, "points": [(vtune, run["frequency"]) for vtune, run in runs],
            "cvtune": mean("c_direct"), "cvar": cvar, "rvar": lag / cvar if branch else None, "lag": lag,
            "div_delay": mean("delay"), "cpu": cpu}


def varactor_network(fit):
    if fit["cvar"] is None:
        return "rvar vtune var 1"
    return f"rvar vtune var {fit['rvar']:.4e}\ncvar var 0 {fit['cvar']:.4e}"


def settling_deck(env, preset, fit):
    """Transistor pfd, cp and lpf; oscillator and divider behavioural, fitted at the corner."""
    vdd = env["vdd"]
    first = REF_FIRST
    stop = first + (SETTLE_BEFORE + SETTLE_AFTER) * PERIOD + 2e-9
    table = os.path.join(env["dir"], "settling.txt")
    codes = {key: value for key, value in logic_codes(preset, "x5").items()
             if key.startswith("icp") or key in ("en_bias", "hold")}
    body = f"""{includes(env, top=False)}
vsup vdd 0 {vdd}
xiref en_bias nbias icp vdd 0 iref
xpfd ref fb up upb dn dnb lock_wide hold vdd 0 pfd
xcp up upb dn dnb icp icp0 icp1 icp2 vcp vdd 0 cp
vcp_probe vcp vctrl 0
xlpf vctrl vtune hold vdd 0 lpf
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f
{code_sources(env, codes)}
vref refs 0 pwl({reference_pwl(vdd, reference_edges(first, SETTLE_BEFORE, SETTLE_AFTER, STEP))})
rref refs ref 50

* oscillator and divider fitted at the corner: the vtune load, the varactor
* network whose far end sets the frequency, and the divider delay as a lag on
* the excess phase, which is counted in fb cycles
cvtune vtune 0 {fit['cvtune']:.4e}
{varactor_network(fit)}
bphase 0 phase i = ({fit['kvco']:.6e}*(v(var)-{fit['v800']:.6f}))/{NDIV}
cphase phase 0 1
rphase phase 0 1e15
rdelay phase phased 1
cdelay phased 0 {fit['div_delay']:.4e}
bfb fbs 0 v = {vdd / 2}*(1+tanh(35*sin(2*pi*({FREF:.6e}*(time-{first:.6e}) + v(phased)))))
rfb fbs fb 100
.ic v(vctrl)={fit['v800']:.5f} v(vtune)={fit['v800']:.5f} v(var)={fit['v800']:.5f} v(phase)=0 v(phased)=0
+ v(xpfd.yu)=0 v(xpfd.yd)=0 v(xpfd.slave)={vdd}
{control(table, stop, SETTLE_MAX_STEP,
          'v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlpf.nc1) v(lock_wide) i(vcp_probe)', tstep='5p',
          options=SETTLE_OPTIONS)}"""
    return write_deck(env, "settling", body), table


def transistor_deck(env, preset, mode, level, edges, name, stop, release=None, wake=None):
    """The whole analog IP with the logic, vctrl held at level until release (to the end when None).

    The hold is a bench switch on a copy of the top with vctrl as a port. It takes
    the charge that the varactors push into the filter while the tank amplitude
    builds up, and the pump's pulses before the reference edges start.

    The logic starts LOCK_SHORT clean cycles short of lock, with clk_out off, and its
    reference input sees the edges from the one of index wake on, so it asserts lock and
    turns clk_out on in the run. Without wake it sees no edge and stays as it starts. The
    held runs start the same way, because the enables at the operating point decide the
    divider's start state.
    """
    vdd = env["vdd"]
    table = os.path.join(env["dir"], f"{name}.txt")
    hold = "dc 1" if release is None else f"pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)"
    reference = f"vref refs 0 pwl({reference_pwl(vdd, edges)})\nrref refs ref_clk 50"
    # The logic sees no reference edge until the one that wakes it, so the lock-window
    # pulses of the tank's build-up cannot clear its count of clean cycles.
    logic = logic_lines(env, preset, mode, LOCK_SHORT, "ref_logic")
    woken = f"pwl({reference_pwl(vdd, edges[wake:])})" if wake is not None else "dc 0"
    reference += f"\nvref_logic refl 0 {woken}\nrref_logic refl ref_logic 50"
    body = f"""{includes(env)}
vsup vdd 0 {vdd}
{top_instance()}
cl_p clk_out_p 0 {CLK_LOAD}
cl_n clk_out_n 0 {CLK_LOAD}
{logic}
{reference}

* start-up hold
vhold hold_level 0 {level:.5f}
shold hold_level vctrl hold_on 0 holdswitch
vhold_on hold_on 0 {hold}
.model holdswitch sw vt=0.5 vh=0.1 ron={HOLD_RON} roff=1e13

.ic v(vctrl)={level:.5f} v(xtop.vtune)={level:.5f} v(xtop.xlpf.nc1)={level:.5f}
+ v(xtop.xosc.tankp)={vdd + 0.0005:.4f} v(xtop.xosc.tankn)={vdd - 0.0005:.4f}
+ v(xtop.xpfd.yu)=0 v(xtop.xpfd.yd)=0 v(xtop.xpfd.slave)={vdd}
{control(table, stop, MAX_STEP,
          'v(ref_clk) v(fb) v(vctrl) v(xtop.xlpf.nc1) v(lock_wide) v(clk_out_p) v(clk_out_n) '
          'i(vsup) v(lock) v(cal_fault)')}"""
    return write_deck(env, name, body), table


def held_edges(env, table):
    """fb edges of a held run, each at least half a period after the one before, and the mean
    period of the last two cycles, once the tank has built up."""
    data = loopmeas.read_table(table)
    found = loopmeas.rising_edges(data["time"], data["v(fb)"], env["vdd"] / 2, env["vdd"] / 10)
    kept = []
    for edge in found:
        if not kept or edge - kept[-1] > PERIOD / 2:
            kept.append(float(edge))
    if len(kept) < 4:
        raise BenchError(f"{os.path.basename(table)}: only {len(kept)} fb edges in {HOLD_STOP * 1e9:.0f} ns")
    return kept, (kept[-1] - kept[-3]) / 2


def next_level(points, gain):
    """The level for 800 MHz from the held runs' (level, frequency) points so far, and the gain used.

    The fitted gain serves for the first step, the whole deck's own secant after that.
    """
    if len(points) >= 2 and points[-1][0] != points[-2][0]:
        gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    if not gain > 0:
        raise BenchError(f"held runs: the oscillator's gain reads {gain / 1e6:.2f} MHz/V")
    level, frequency = points[-1]
    return level + (NDIV * FREF - frequency) / gain, gain


def held_level(env, preset, mode, fit, minutes):
    """vctrl level at which the whole deck runs fb at the reference period, and its fb edges.

    The fit's deck drives vtune through a resistor, so its 800 MHz level differs
    from the loop's by some mV. A held run of the whole deck at that level gives
    the fb period once the tank has built up, and each later run corrects the
    level again (next_level) until the period is within PERIOD_TOLERANCE.
    """
    level = fit["v800"]
    gain = fit["kvco"]
    cpu = 0.0
    points = []
    for run in range(1, HELD_RUNS + 1):
        deck, table = transistor_deck(env, preset, mode, level, [HOLD_STOP + PERIOD], f"held{run}", HOLD_STOP)
        cpu += run_decks([deck], minutes)[0]
        edges, period = held_edges(env, table)
        if abs(period - PERIOD) <= PERIOD_TOLERANCE * PERIOD:
            return level, edges, cpu
        points.append((level, NDIV / period))
        level, gain = next_level(points, gain)
    raise BenchError(f"held fb period {period * 1e9:.5f} ns is not within {PERIOD_TOLERANCE * 100:.2f} % "
                     f"of the reference period after {HELD_RUNS} held runs")


def start_edges(held, mode):
    """Reference edges on the held run's fb edges, the index of the edge that opens the hold,
    and the index of the first counted edge.

    The edges run at the reference period back from the last held fb edge, where
    the tank has built up, so the reference meets fb at the release.
    """
    last = held[-1]
    first = last - math.floor((last - 3e-9) / PERIOD) * PERIOD
    release = math.ceil((HOLD_UNTIL - first) / PERIOD)
    counted = release + PREAMBLE
    return reference_edges(first, counted + CYCLES_BEFORE, CYCLES_AFTER[mode], STEP), release, counted


def analyse_transistor(env, table, mode, edges, first_counted, held, wake):
    """Lock figures of the transistor run, whose reference has the planned edges and wakes
    the logic at the edge of index wake."""
    vdd = env["vdd"]
    data = loopmeas.read_table(table)
    t = data["time"]
    found = loopmeas.rising_edges(t, data["v(ref_clk)"], vdd / 2, vdd / 10)
    planned = [edge for edge in edges if edge < t[-1]]
    try:
        found = loopmeas.match_edges(found, planned, PERIOD / 4)
    except loopmeas.MeasureError as error:
        raise BenchError(f"transistor run: reference {error}") from error
    counted = CYCLES_BEFORE + CYCLES_AFTER[mode]
    ref = found[first_counted:first_counted + counted]
    if ref.size < counted:
        raise BenchError(f"transistor run: {ref.size} counted reference edges, {counted} expected")
    fb = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)

    # the divider must start as in the held run, or the reference meets another fb edge
    early = fb[fb < HOLD_UNTIL]
    same = [edge for edge in early if min(abs(edge - other) for other in held) < 20e-12]
    if early.size == 0 or len(same) != early.size:
        raise BenchError("the divider started in another state than in the held run: fb at "
                         + ", ".join(f"{edge * 1e9:.3f}" for edge in early) + " ns against "
                         + ", ".join(f"{edge * 1e9:.3f}" for edge in held) + " ns")

    errors = loopmeas.phase_errors(ref, fb, PERIOD)
    figures = loopmeas.lock_figures(errors, CYCLES_BEFORE, STEP)
    # in lock before the step: every counted error within HOLD_BAND of the step about the offset
    prestep = np.abs(figures["relative"][:CYCLES_BEFORE])
    in_lock = bool(figures["count_ok"] and np.all(prestep <= HOLD_BAND))
    # drift of the integrating capacitor's node, which carries no pump pulse
    integrator = loopmeas.sample_at(t, data["v(xtop.xlpf.nc1)"], ref[:CYCLES_BEFORE + 1])
    spread, _ = loopmeas.pre_step(errors[:CYCLES_BEFORE], integrator[:CYCLES_BEFORE])
    drift = float(integrator[-1] - integrator[0])
    # output count and power in lock, over the ten cycles before the step, since after it the
    # loop moves the phase by up to two 4 GHz cycles
    window = (ref[0], ref[0] + CYCLES_BEFORE * PERIOD)
    out = data["v(clk_out_p)"] - data["v(clk_out_n)"]
    cycles = loopmeas.count_cycles(t, out, *window, level=0.0, hysteresis=0.05)
    swing = loopmeas.peak_to_peak(t, out, *window)
    wanted = 10 * NDIV * (5 if mode == "x5" else 1)
    out_ok = abs(cycles - wanted) <= 1 and swing >= 0.4
    wide = bool(data["v(lock_wide)"][t > ref[0]].max() > vdd / 2)
    try:
        # lock must rise after the wake and before the first counted edge, and stay high
        rise = logic_cosim.lock_rise(data, edges[wake], vdd)
        lock = bool(rise is not None and rise < ref[0] and logic_cosim.lock_fall(data, rise, vdd) is None)
        fault = bool(data["v(cal_fault)"][t > ref[0]].max() > vdd / 2)
    except logic_cosim.CosimError as error:
        raise BenchError(f"transistor run: {error}") from error
    current = -loopmeas.mean_over(t, data["i(vsup)"], *window)
    spread_ps = spread * 1e12
    drift_mv = drift * 1e3
    return {
        "offset_ps": figures["offset_ps"],
        "count_ok": figures["count_ok"] and out_ok,
        "fb_count_ok": figures["count_ok"],
        "out_cycles": cycles,
        "out_wanted": wanted,
        "swing_mvppd": swing * 1e3,
        "sign_ok": figures["sign_ok"],
        "held": in_lock and not wide,
        "lock_wide": wide,
        "lock_held": lock,
        "lock_rise_cycles": (rise - edges[wake]) / PERIOD if rise is not None else math.nan,
        "cal_fault": fault,
        "prestep_pct": float(prestep.max() * 100) if figures["count_ok"] else math.nan,
        "spread_ps": spread_ps,
        "drift_mv": drift_mv,
        "started_locked": bool(spread_ps <= SPREAD_MAX_PS and abs(drift_mv) <= DRIFT_MAX_MV),
        "power_mw": current * vdd * 1e3,
        "relative": figures["relative"].tolist(),
        "vctrl": [float(x) for x in loopmeas.sample_at(t, data["v(xtop.xlpf.nc1)"], ref)],
    }


def analyse_settling(env, table):
    vdd = env["vdd"]
    data = loopmeas.read_table(table)
    t = data["time"]
    ref = loopmeas.rising_edges(t, data["v(ref)"], vdd / 2, vdd / 10)
    planned = reference_edges(REF_FIRST, SETTLE_BEFORE, SETTLE_AFTER, STEP)[:SETTLE_BEFORE + SETTLE_AFTER]
    try:
        ref = loopmeas.match_edges(ref[ref < planned[-1] + PERIOD / 2], planned, PERIOD / 4)
    except loopmeas.MeasureError as error:
        raise BenchError(f"settling run: reference {error}") from error
    fb = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)
    errors = loopmeas.phase_errors(ref, fb, PERIOD)
    # the offset is taken over the last ten cycles before the step, once the
    # pump's own offset has pulled the loop to its resting phase
    errors_from = errors[SETTLE_BEFORE - CYCLES_BEFORE:]
    ok, figures = loopmeas.settled(errors_from, CYCLES_BEFORE, STEP)

    # reset pulse at rest: the shorter of UP and DN in the last cycles before the step
    window = (ref[SETTLE_BEFORE - CYCLES_BEFORE] - PERIOD / 2, ref[SETTLE_BEFORE] - PERIOD / 2)
    widths = []
    for name in ("v(up)", "v(dn)"):
        pulses = [width for start, width in loopmeas.pulse_widths(t, data[name], vdd / 2)
                  if window[0] < start < window[1]]
        if len(pulses) < CYCLES_BEFORE - 1:
            raise BenchError(f"settling run: {len(pulses)} {name} pulses in the ten cycles before the step")
        widths.append(float(np.median(pulses)))
    pump = pump_gain(t, data["i(vcp_probe)"], ref[SETTLE_BEFORE:SETTLE_BEFORE + GAIN_CYCLES],
                     errors[SETTLE_BEFORE:SETTLE_BEFORE + GAIN_CYCLES] - figures["offset_ps"] * 1e-12)
    return {"settled": ok, "offset_ps": figures["offset_ps"], "reset_s": min(widths), "pump_gain_a": pump,
            "tail_pct": float(abs(figures["relative"][-20:]).max() * 100) if figures["count_ok"] else math.nan,
            "relative": figures["relative"].tolist(),
            "vctrl": [float(x) for x in loopmeas.sample_at(t, data["v(xlpf.nc1)"],
                                                           ref[SETTLE_BEFORE - CYCLES_BEFORE:])]}


# cycles after the step over which the pump's charge is set against the phase error
GAIN_CYCLES = 12


def pump_gain(time, current, edges, errors):
    """Charge that the detector and pump deliver a second of phase error, in amperes.

    The charge of each reference cycle is taken from half a period before its edge
    to half a period after, and the gain is the least-squares slope of charge on the
    error about the resting offset. fb early gives a negative error and takes charge
    out, so the slope is positive.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.size < 3 or edges.size != errors.size or not np.all(np.isfinite(errors)):
        raise BenchError("the pump gain needs three or more cycles, each with a finite error")
    area = loopmeas.cycle_samples(time, current, np.concatenate([edges - PERIOD / 2, [edges[-1] + PERIOD / 2]]))
    charge = np.diff(area)
    spread = float(errors @ errors)
    if spread <= 0:
        raise BenchError("the pump gain needs a phase error that is not zero")
    gain = float(charge @ errors) / spread
    if not gain > 0:
        raise BenchError(f"the pump delivers {gain * 1e6:.1f} uA a second of error, the wrong sign")
    return gain


MODEL = os.path.join(ROOT, "model", "run_model.py")

# The phase step runs with fixed codes and the preset band, so the model's
# other blocks only need values it accepts, and none of them acts on fb. These
# are written as such and are not measured here.
IDLE_PARAMETERS = {"lock_window_s": 1e-9, "ilo_q": 10.0, "ilo_eta": 1.0, "pk_amp_v": 1.0,
                   "vwin_low_v": 0.2, "vwin_high_v": 1.6}


def model_parameters(env, preset, fit, level, settle, tr, minutes):
    """The model's parameters for the phase step, measured at the corner.

    The pump currents and the filter come from the model bench's own decks,
    the oscillator and divider from the fit runs, the reset pulse and the pump's
    gain at the step's code from the settling run, and the level and offset from
    the held and transistor runs.
    """
    import model as modelbench

    try:
        menv = modelbench.environment()
    except modelbench.BenchError as error:
        raise BenchError(f"model parameters: {error}") from error
    menv["dir"] = os.path.join(env["dir"], "parameters")
    os.makedirs(menv["dir"], exist_ok=True)
    run = modelbench.Runner(menv, minutes)
    before = os.times()
    try:
        filt = modelbench.passives(run, menv)
        currents, _, _ = modelbench.pump_run(run, menv, 3, preset["icp"])
    except modelbench.BenchError as error:
        raise BenchError(f"model parameters: {error}") from error
    values = {"fref_hz": FREF, "vdd_v": env["vdd"], "vmid_v": level}
    for code, (up, dn) in enumerate(currents):
        values[f"icp_a_{code}"] = (up + dn) / 2
    # The step's own code takes the charge that the detector and pump delivered a second of
    # error in the settling run's first cycles after the step, not the DC current.
    values[f"icp_a_{preset['icp']}"] = settle["pump_gain_a"]
    up, dn = currents[preset["icp"]]
    values["cp_mismatch"] = (up - dn) / ((up + dn) / 2)
    values["pfd_offset_s"] = tr["offset_ps"] * 1e-12
    values["pfd_reset_s"] = settle["reset_s"]
    values.update({name: filt[name] for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")})
    values.update({"cvtune_f": fit["cvtune"],
                   "rvar_ohm": fit["rvar"] if fit["cvar"] is not None else 1.0,
                   "cvar_f": fit["cvar"] if fit["cvar"] is not None else 1e-15})
    for band in range(16):
        values[f"band_f_hz_{band}"] = NDIV * FREF
        values[f"band_kvco_hz_v_{band}"] = fit["kvco"]
    values["div_delay_s"] = fit["div_delay"]
    for code in range(8):
        values[f"trim_f_hz_{code}"] = 5 * NDIV * FREF
        values[f"pk_thr_v_{code}"] = 0.5
    values.update(IDLE_PARAMETERS)
    after = os.times()
    return values, ((after.children_user - before.children_user)
                    + (after.children_system - before.children_system))


def model_step(env, preset, mode, values, minutes):
    """The model's phase errors for the same 500 ps step, as (cycles, errors)."""
    params = os.path.join(env["dir"], "model.params")
    with open(params, "w") as handle:
        handle.write("# measured by benches/loop.py at this corner; the phase step reads band "
                     f"{preset['band']} and icp code {preset['icp']} alone\n")
        for name, value in values.items():
            note = ""
            if name in IDLE_PARAMETERS or name.startswith("pk_thr_v_"):
                note = "  # not read by the phase step"
            elif name.startswith("trim_f_hz_"):
                note = "  # picks only the multiplier's trim code in the phase step"
            elif name == f"icp_a_{preset['icp']}":
                note = "  # charge a second of phase error after the step, settling run"
            handle.write(f"{name} {value:.6e}{note}\n")
    workdir = os.path.join(env["dir"], "model")
    os.makedirs(workdir, exist_ok=True)
    csv = os.path.join(env["dir"], "model_step.csv")
    command = [sys.executable, MODEL, "--params", params, "--mode", mode, "--step-ps", f"{STEP * 1e12:.0f}",
               "--band", str(preset["band"]), "--icp", str(preset["icp"]), "--csv", csv, "--workdir", workdir]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"model step: time-out after {minutes} minutes") from error
    if result.returncode != 0:
        said = " | ".join(line.strip() for line in result.stderr.splitlines() if line.strip())
        raise BenchError(f"model step failed (exit {result.returncode}): {said}")
    return loopmeas.read_step_csv(csv)


def write_plan(env, mode):
    """The runs that the bench expects to make, for make loop's time left: name, simulated
    seconds and cost against the whole deck. Two held runs are expected."""
    transistor = HOLD_UNTIL + (PREAMBLE + CYCLES_BEFORE + CYCLES_AFTER[mode] + 2) * PERIOD
    runs = [("fit_low", FIT_STOP, FIT_COST), ("fit_high", FIT_STOP, FIT_COST),
            ("held1", HOLD_STOP, 1.0), ("held2", HOLD_STOP, 1.0),
            ("settling", REF_FIRST + (SETTLE_BEFORE + SETTLE_AFTER) * PERIOD, SETTLE_COST),
            ("transistor", transistor, 1.0)]
    if mode == "x5":
        runs.append(("model", 1.0, MODEL_COST))
    with open(os.path.join(env["dir"], "plan.json"), "w") as handle:
        json.dump([{"run": name, "seconds": seconds, "cost": cost} for name, seconds, cost in runs], handle)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["x5", "fallback"])
    # each ngspice run may take this long before the bench gives up on it
    parser.add_argument("--minutes", type=float, default=60)
    args = parser.parse_args()
    x5 = args.mode == "x5"
    try:
        env = environment()
        preset = corner_codes(env["corner"])
        write_plan(env, args.mode)
        fit = fit_oscillator(env, preset, args.mode, args.minutes)
        print(f"fit: kvco {fit['kvco'] / 1e6:.2f} MHz/V, 800 MHz at vtune {fit['v800']:.4f} V "
              f"({blockrun.netlist_source(env)}, band {preset['band']}, icp code {preset['icp']}, {fit['cpu']:.0f} CPU-s)",
              flush=True)

        # the settling run goes beside the held runs where a core is free for it
        deck, table = settling_deck(env, preset, fit)
        settling = {}

        def settle_run():
            try:
                settling["cpu"] = run_decks([deck], args.minutes)[0]
            except BenchError as error:
                settling["error"] = error

        worker = threading.Thread(target=settle_run)
        beside = side_by_side(1)
        if beside:
            worker.start()
        try:
            level, held, cpu_held = held_level(env, preset, args.mode, fit, args.minutes)
        finally:
            if beside:
                worker.join()
        if not beside:
            settle_run()
        if "error" in settling:
            raise settling["error"]
        cpu_settle = settling["cpu"]
        settle = analyse_settling(env, table)
        print(f"held runs: vctrl {level:.4f} V, fb at "
              + ", ".join(f"{edge * 1e9:.3f}" for edge in held) + f" ns ({cpu_held:.0f} CPU-s)", flush=True)

        # The reference runs from the first held fb edges, late by minus the settling
        # run's offset, and the hold opens 2 ns after the first edge past HOLD_UNTIL.
        # The logic wakes at that edge, and the count starts PREAMBLE cycles later.
        edges, release, counted = start_edges(held, args.mode)
        edges = [edge - settle["offset_ps"] * 1e-12 for edge in edges]
        deck, table = transistor_deck(env, preset, args.mode, level, edges, "transistor",
                                      edges[-1] + PERIOD / 2, release=edges[release] + 2e-9, wake=release)
        cpu_tr = run_decks([deck], args.minutes)[0]
        tr = analyse_transistor(env, table, args.mode, edges, counted, held, release)
        cpu_parameters = 0.0
        model = None
        agreement = math.nan
        if x5:
            values, cpu_parameters = model_parameters(env, preset, fit, level, settle, tr, args.minutes)
            model = model_step(env, preset, args.mode, values, args.minutes)
            agreement = loopmeas.step_error_pct(tr["relative"][CYCLES_BEFORE:], model, STEP)
    except (BenchError, loopmeas.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    locked = (tr["count_ok"] and tr["sign_ok"] and tr["held"] and tr["started_locked"]
              and tr["lock_held"] and not tr["cal_fault"] and settle["settled"])
    with open(os.path.join(env["dir"], "lock.json"), "w") as handle:
        json.dump({"corner": env["corner"], "mode": args.mode, "fit": fit, "settling": settle,
                   "level": level, "transistor": tr, "step_ps": STEP * 1e12, "locked": locked,
                   "icp": preset["icp"], "band": preset["band"],
                   "model": [float(x) * 1e12 for x in model[1]] if model else None,
                   "step_error_pct": agreement if x5 else None}, handle)

    print(f"transistor run: logic lock at {tr['lock_rise_cycles']:.1f} cycles after the wake, "
          f"{tr['out_cycles']} output cycles in the ten reference cycles before the step "
          f"({tr['out_wanted']} wanted), lock_wide {'fired' if tr['lock_wide'] else 'quiet'}, "
          f"logic lock {'held' if tr['lock_held'] else 'lost'}, {cpu_tr:.0f} CPU-s")
    print(f"settling run: {cpu_settle:.0f} CPU-s, held runs {cpu_held:.0f} CPU-s, fits {fit['cpu']:.0f} CPU-s"
          + (f", model parameters {cpu_parameters:.0f} CPU-s" if x5 else ""))
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.3f}")
    print(f"icp_code = {preset['icp']}")
    print(f"transistor_offset_ps = {tr['offset_ps']:.2f}")
    print(f"transistor_count_ok = {int(tr['count_ok'])}")
    print(f"transistor_sign_ok = {int(tr['sign_ok'])}")
    print(f"transistor_held = {int(tr['held'])}")
    print(f"transistor_prestep_pct = {tr['prestep_pct']:.2f}")
    print(f"prestep_spread_ps = {tr['spread_ps']:.2f}")
    print(f"prestep_drift_mv = {tr['drift_mv']:.3f}")
    print(f"logic_lock_held = {int(tr['lock_held'])}")
    print(f"settling_offset_ps = {settle['offset_ps']:.2f}")
    print(f"settling_tail_pct = {settle['tail_pct']:.2f}")
    print(f"settling_settled = {int(settle['settled'])}")
    print(f"locked = {int(locked)}")
    if x5:
        print(f"step_error_pct = {agreement:.2f}")
    print(f"swing_mvppd = {tr['swing_mvppd']:.1f}")
    print(f"power_mw = {tr['power_mw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
