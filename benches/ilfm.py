#!/usr/bin/env python3
"""Multiplier bench: oscbuf, ILFM, peak detector and output buffer with the sample's mismatch."""

import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import loopmeas  # noqa: E402

INPUTS = (780e6, 800e6, 820e6)
CODES = 8
MULTIPLE = 5
AMPLITUDE = 0.4
EDGE = 20e-12
OUT_LOAD = "100f"
SCAN = (3.0e9, 5.0e9, 401)

# trim search, every code from rest through the three inputs
SEARCH_CYCLES = (5, 4, 4)
SEARCH_TMAX = "10p"

# chosen code, from rest
SETTLE = 6e-9
WINDOW_CYCLES = 2
LOCKED_TMAX = "5p"

# idle decay
INJECT = 2.5e-9
IDLE_AFTER = 20e-9
IDLE_SPAN = 1e-9
IDLE_TMAX = "40p"

# Detector search: the transistor detector sees each code's searched swing in turn,
# one instance an input. The hold is cleared for the lead, and each code's pk_hi
# is read READ before its end and loads the hold over the SAMPLE window after it.
# pk takes up to 30 ns to rise to a new code's peak, and the comparator 25 to
# 35 ns more, so a code gets 100 ns where the logic gives it 20 reference cycles.
# 50 ns a code and steps of 40 ps each changed a decision at tt.
DETECTOR_LEAD = 15e-9
DETECTOR_DWELL = 100e-9
DETECTOR_READ = 35e-9
# The load lasts as long as the logic's thr0 pulse. pk recovers slowly under the
# 2 pF hold, and a 17 ns load left the hold 3.5 mV short, enough to pass a code
# 10 % below the held one.
LOAD_CYCLES = 3
REFERENCE_PERIOD = 10e-9
DETECTOR_SAMPLE = (3e-9 + LOAD_CYCLES * REFERENCE_PERIOD, 3e-9)
DETECTOR_TMAX = "25p"
# Breakpoints on the step grid stopped a run with a vanishing step, so every edge
# is moved off it.
GRID_OFFSET = 3.7e-12


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def code_pwl(env, bit, codes, starts):
    """A trim bit that follows a code sequence, each code from its start time."""
    vdd = env["vdd"]
    points = []
    level = None
    for code, start in zip(codes, starts):
        new = vdd * ((code >> bit) & 1)
        if level is None:
            points.append((0.0, new))
        elif new != level:
            points += [(start, level), (start + EDGE, new)]
        level = new
    points.append((1.0, level))
    return pwl(points)


def circuit(env, trims, gate, fghz, phase=None):
    """The bench circuit; trims, gate and fghz (input frequency in GHz) are source values.

    phase, when given, is the drive's phase in cycles as an expression of time,
    in place of fghz times time.
    """
    vdd = env["vdd"]
    phase = phase or "1e9*v(fghz)*time"
    trim_lines = "\n".join(f"vlg_trim{bit} lg_trim{bit} 0 {trims[bit]}\nrlg_trim{bit} lg_trim{bit} trim{bit} 1k"
                           for bit in range(3))
    thr_lines = "\n".join(blockrun.logic_level(env, f"thr{bit}", 0) for bit in range(3))
    return f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
{blockrun.logic_level(env, 'en', 1)}
{blockrun.logic_level(env, 'mode', 0)}
xiref en nbias icp vdd 0 iref
rsink icp vdd 60k

* oscillator tank stand-in through 100 ohm a side
vgate gate 0 {gate}
vfreq fghz 0 {fghz}
bsrc_p src_p 0 v = {vdd} + {AMPLITUDE}*sin(2*pi*({phase}))*v(gate)
bsrc_n src_n 0 v = {vdd} - {AMPLITUDE}*sin(2*pi*({phase}))*v(gate)
rsrc_p src_p tankp_osc 100
rsrc_n src_n tankn_osc 100
xbuf tankp_osc tankn_osc oscp oscn nbias en vdd 0 oscbuf
cw_oscp oscp 0 25f
cw_oscn oscn 0 25f

* The divider's input pair (two 6 um gates a side) is a capacitor here, to keep
* the bench inside its CPU time.
cdiv_p oscp 0 20f
cdiv_n oscn 0 20f

{trim_lines}
{thr_lines}
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xmult oscp oscn trim0 trim1 trim2 en nbias clk thr0 thr1 thr2 tankp tankn pk_hi vdd 0 mult_core
cpk pk_hi 0 5f
xout tankp tankn oscp oscn mode en nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 {OUT_LOAD}
cl_n outn 0 {OUT_LOAD}
itest tankn tankp dc 0 ac 1
.save v(tankp) v(tankn) v(outp) v(outn)"""


def static_trims(env, code):
    return [f"dc {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(3)]


def set_code(env, code):
    return [f"alter vlg_trim{bit} dc = {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(3)]


HEAD = [".option method=trap reltol=1e-3 klu", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames"]
GM = "@m.xmult.xilfm.{}.msky130_fd_pr__nfet_01v8[gm]"


def ilo_pair(netlist_path, cell="ilfm"):
    """Instance names of the ILO pair's transistors in the cell's netlist, each side's fingers
    apart: gate on one tank node and drain or source on the other.

    The pair is found by its nets, so an extracted core with renumbered devices reads too.
    """
    text = blockrun.read_netlist(netlist_path).replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise blockrun.BenchError(f"{netlist_path} has no .subckt {cell}")
    sides = {"tankp": [], "tankn": []}
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or "nfet" not in words[5].lower():
            continue
        # an extraction may give a finger's drain and source either way round
        gate, diffusions = words[2].lower(), {words[1].lower(), words[3].lower()}
        other = {"tankp": "tankn", "tankn": "tankp"}.get(gate)
        if other in diffusions and gate not in diffusions:
            sides[other].append(words[0].lower())
    if not sides["tankp"] or not sides["tankn"]:
        raise blockrun.BenchError(f"{netlist_path}: no cross-coupled pair on tankp and tankn in {cell}")
    return sides["tankp"], sides["tankn"]


# tank scan and trim search

def search_plan():
    """Start and end of each input's stretch in a search run."""
    plan = []
    now = 0.0
    for fin, cycles in zip(INPUTS, SEARCH_CYCLES):
        plan.append({"fin": fin, "start": now, "end": now + cycles / fin})
        now += cycles / fin
    return plan


def search_phase(plan):
    """Drive phase in cycles that steps through the inputs without a jump."""
    terms = [f"{step['fin']:.6e}*max(min(time,{step['end']:.6e})-{step['start']:.6e},0)" for step in plan]
    return "+".join(terms)


def search_deck(env, nodesets):
    """One session: tank impedance and ILO gm on every code, then one run a code from rest.

    In each run the drive steps from 780 to 800 to 820 MHz with a continuous
    phase, so the code keeps its bank and tail, and every run follows a reset.
    """
    lines = list(HEAD)
    pair = ilo_pair(env["netlist"])
    for code in range(CODES):
        lines += set_code(env, code)
        lines += ["op", f"let gm_a = {' + '.join(GM.format(name) for name in pair[0])}",
                  f"let gm_b = {' + '.join(GM.format(name) for name in pair[1])}",
                  f'echo "ilo_gm {code} $&gm_a $&gm_b"',
                  f"ac lin {SCAN[2]} {SCAN[0]:.4e} {SCAN[1]:.4e}", "let z = mag(v(tankp)-v(tankn))",
                  f"wrdata scan_{code}.dat z", "destroy all"]
    plan = search_plan()
    for code in range(CODES):
        lines += ["reset"] + set_code(env, code) + [
            f"tran 2p {plan[-1]['end']:.4e} 0 {SEARCH_TMAX}", f"wrdata search_{code}.dat v(tankp) v(tankn)",
            "destroy all"]
    body = circuit(env, static_trims(env, 0), "dc 1", "dc 0.8", search_phase(plan))
    return blockrun.write_deck(env, "search", f"{body}\n{nodesets}\n" + "\n".join(lines + [".endc"]),
                               "multiplier bench, tank scan and trim search")


def read_scan(env):
    """Tank impedance of every code against frequency, and its resonance."""
    scans = []
    for code in range(CODES):
        data = loopmeas.read_table(os.path.join(env["dir"], f"scan_{code}.dat"))
        freq, z = data["frequency"], data["z"]
        peak = int(z.argmax())
        if peak in (0, freq.size - 1):
            raise blockrun.BenchError(f"trim code {code}: the tank peak lies at the scan end "
                                      f"{freq[peak] / 1e9:.2f} GHz")
        scans.append({"freq": freq, "z": z, "resonance": float(freq[peak]), "peak_ohm": float(z[peak])})
    return scans


def read_gm(log_text, codes=CODES):
    """gm of the two ILO transistors on every code, from the search log."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "ilo_gm":
            continue
        if len(words) != 4:
            raise blockmeas.MeasureError(f"unreadable line: {line.strip()}")
        try:
            code, first, second = int(words[1]), float(words[2]), float(words[3])
        except ValueError as error:
            raise blockmeas.MeasureError(f"unreadable line: {line.strip()}") from error
        if not (math.isfinite(first) and math.isfinite(second) and first > 0 and second > 0):
            raise blockmeas.MeasureError(f"trim code {code}: gm {first}, {second} S")
        if code in found:
            raise blockmeas.MeasureError(f"trim code {code} has two gm lines")
        found[code] = (first, second)
    if sorted(found) != list(range(codes)):
        raise blockmeas.MeasureError(f"gm found for codes {sorted(found)}, {codes} expected")
    return [found[code] for code in range(codes)]


def search_swings(path, plan):
    """Tank peak-to-peak in mV over the last cycle of each input in a search run."""
    data = loopmeas.read_table(path)
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    windows = []
    for step in plan:
        end = step["end"]
        # the run's last point may fall a rounding short of its stop time
        if 0 < end - t[-1] < 1e-12:
            end = float(t[-1])
        windows.append((end - 1 / step["fin"], end))
    return blockmeas.window_swings(t, tank, windows)


# detector search

def detector_plan(codes=CODES):
    """Start, read time and load window of each code in the detector run, and its stop."""
    plan = []
    for code in range(codes):
        start = DETECTOR_LEAD + code * DETECTOR_DWELL + GRID_OFFSET
        end = start + DETECTOR_DWELL
        plan.append({"code": code, "start": start, "read": end - DETECTOR_READ,
                     "load": (end - DETECTOR_SAMPLE[0], end - DETECTOR_SAMPLE[1])})
    return plan, plan[-1]["read"] + 2e-9


def detector_deck(env, swings_by_input):
    """One detector run: a detector for each input, its tank stand-in stepping through
    every code's swing at five times the input, with the logic's clear, read and load.

    The bench stands in for the logic with a track-and-hold that takes pk_hi at each
    read and, when it lies above half the supply as for the logic's flop, loads the hold
    over the window that follows.
    """
    vdd = env["vdd"]
    plan, stop = detector_plan()
    edge = 0.2e-9
    strobe = [(0.0, 0.0)]
    window = [(0.0, 0.0)]
    for step in plan:
        strobe += [(step["read"], 0.0), (step["read"] + 0.1e-9, 1.0), (step["read"] + 1e-9, 1.0),
                   (step["read"] + 1.1e-9, 0.0)]
        first, last = step["load"]
        window += [(first, 0.0), (first + edge, 1.0), (last, 1.0), (last + edge, 0.0)]
    clear = [(0.0, vdd), (DETECTOR_LEAD - 2 * edge + GRID_OFFSET, vdd), (DETECTOR_LEAD - edge + GRID_OFFSET, 0.0)]
    lines = [blockrun.includes(env), f"vsup vdd 0 {vdd}", blockrun.logic_level(env, "en", 1),
             "xiref en nbias icp vdd 0 iref", "rsink icp vdd 60k",
             f"vclear lg_clear 0 {pwl(clear)}", "rclear lg_clear clear 1k",
             f"vstrobe strobe 0 {pwl(strobe)}", f"vwindow window 0 {pwl(window)}"]
    for index, (fin, swings) in enumerate(swings_by_input):
        level = [(0.0, swings[0] / 1000)]
        for step in plan[1:]:
            level += [(step["start"] - edge, swings[step["code"] - 1] / 1000),
                      (step["start"], swings[step["code"]] / 1000)]
        sine = f"sin(2*pi*{MULTIPLE * fin:.6e}*time)"
        lines += [f"vlevel{index} level{index} 0 {pwl(level)}",
                  f"bp{index} tp{index} 0 v = {vdd} + v(level{index})/4*{sine}",
                  f"bn{index} tn{index} 0 v = {vdd} - v(level{index})/4*{sine}",
                  f"rp{index} tp{index} inp{index} 100", f"rn{index} tn{index} inn{index} 100",
                  f"cmem{index} mem{index} 0 1p", f"rmem{index} mem{index} 0 1g",
                  f"bmem{index} 0 mem{index} i = v(strobe)*(v(pk_hi{index})-v(mem{index}))*1e-2",
                  f"bload{index} lg_sample{index} 0 v = v(mem{index}) > {vdd / 2:.4f} ? {vdd}*v(window) : 0",
                  f"rload{index} lg_sample{index} sample{index} 1k",
                  f"xpk{index} inp{index} inn{index} sample{index} clear en nbias pk_hi{index} vdd 0 pkdet",
                  f"cpk{index} pk_hi{index} 0 5f"]
    memories = " ".join(f"v(mem{index})" for index in range(len(swings_by_input)))
    control = HEAD + [f"tran 2p {stop:.4e} 0 {DETECTOR_TMAX}", f"wrdata detector.dat {memories}", ".endc"]
    return blockrun.write_deck(env, "detector", "\n".join(lines + control),
                               "multiplier bench, detector search on the searched swings")


def detector_flags(path, vdd, inputs=len(INPUTS), codes=CODES):
    """pk_hi of every code at every input, as the logic's flop reads it at half the supply.

    A code whose peak ties with the held one can leave pk_hi between the rails at the read,
    and the flop then decides either way, as the stand-in's load does.
    """
    data = loopmeas.read_table(path)
    t = data["time"]
    plan, _ = detector_plan(codes)
    flags = []
    for index in range(inputs):
        name = f"v(mem{index})"
        if name not in data:
            raise blockmeas.MeasureError(f"no {name} in the detector run")
        row = []
        for step in plan:
            at = step["read"] + 1.5e-9
            if at > t[-1]:
                raise blockmeas.MeasureError(f"the detector run stops at {t[-1] * 1e9:.1f} ns, "
                                             f"before code {step['code']} is read")
            value = float(np.interp(at, t, data[name]))
            if not (math.isfinite(value) and -0.1 * vdd < value < 1.1 * vdd):
                raise blockmeas.MeasureError(f"pk_hi of code {step['code']} at input {index} reads "
                                             f"{value} V, outside the supply")
            row.append(value > 0.5 * vdd)
        flags.append(row)
    return flags


def kept_code(flags):
    """The logic's result: the last code that passed, or None for a calibration fault."""
    passed = [code for code, flag in enumerate(flags) if flag]
    return passed[-1] if passed else None


# chosen code and idle decay

def locked_runs(env, runs, cycles=WINDOW_CYCLES, tmax=LOCKED_TMAX):
    """Lines of one transient a (name, input, code), each started from rest.

    Each transient follows a reset. Without it, a second transient in one
    session starts from a wrong operating point (tank above the supply), and
    its tank swings about 1 Vpp.
    """
    lines = []
    for name, fin, code in runs:
        stop = SETTLE + cycles / fin
        lines += ["reset"] + set_code(env, code) + [
            f"alter vfreq dc = {fin / 1e9:.5f}", f"tran 2p {stop:.4e} 0 {tmax}",
            f"wrdata {name}.dat v(tankp) v(tankn) v(outp) v(outn)", "destroy all"]
    return lines


def analyse_locked(path, fin):
    data = loopmeas.read_table(path)
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    out = data["v(outp)"] - data["v(outn)"]
    start, stop = SETTLE, SETTLE + WINDOW_CYCLES / fin
    stop = min(stop, t[-1])
    start = stop - WINDOW_CYCLES / fin
    tank_h = blockmeas.harmonics(t, tank, fin, [4, 5, 6], start, WINDOW_CYCLES)
    out_h = blockmeas.harmonics(t, out, fin, [1, 2, 3, 4, 5], start, WINDOW_CYCLES)
    spread, period = blockmeas.period_spread(t, out, start, stop)
    return {
        "swing_tank_mvpp": 2000 * blockmeas.half_swing(t, tank, start, stop),
        "hrr4_db": blockmeas.rejection(tank_h, 5, [4]),
        "hrr6_db": blockmeas.rejection(tank_h, 5, [6]),
        "swing_mvppd": 2000 * out_h[5],
        "clk_hrr_db": blockmeas.rejection(out_h, 5, [1, 2, 3, 4]),
        "period_error_ps": spread * 1e12,
        "period_ps": period * 1e12,
    }


def idle_plan(injection):
    """Start, stop and measuring time of each code's injection, on whole input cycles."""
    plan = []
    now = 1e-9
    for code in range(CODES):
        fin = injection[code]
        start = math.ceil(now * fin) / fin
        stop = start + math.ceil(INJECT * fin) / fin
        plan.append({"code": code, "fin": fin, "start": start, "stop": stop, "measure": stop + IDLE_AFTER})
        now = stop + IDLE_AFTER + IDLE_SPAN + 0.5e-9
    return plan, now


def idle_circuit(env, plan):
    gate = [(0.0, 0.0)]
    fghz = [(0.0, plan[0]["fin"] / 1e9)]
    for step in plan:
        gate += [(step["start"], 0.0), (step["start"] + EDGE, 1.0), (step["stop"] - EDGE, 1.0), (step["stop"], 0.0)]
        fghz += [(step["start"] - 2 * EDGE, fghz[-1][1]), (step["start"] - EDGE, step["fin"] / 1e9)]
    switch = [max(step["start"] - 0.5e-9, 0.0) for step in plan]
    trims = [code_pwl(env, bit, [step["code"] for step in plan], switch) for bit in range(3)]
    return circuit(env, trims, pwl(gate), pwl(fghz))


def analyse_idle(path, plan):
    data = loopmeas.read_table(path)
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    return [1000 * blockmeas.half_swing(t, tank, step["measure"], step["measure"] + IDLE_SPAN) for step in plan]


def main():
    try:
        env = blockrun.environment()
        nodesets = blockrun.nodesets(env, "ilfm", circuit(env, static_trims(env, 0), "dc 0", "dc 0.8"))

        # tank scan and the search on every code
        deck = search_deck(env, nodesets)
        cpu = {"search": blockrun.run_ngspice(deck, 20, expected=CODES, pattern="search_*.dat", label="codes")}
        scans = read_scan(env)
        gms = read_gm(open(deck.replace(".spice", ".log"), errors="replace").read())
        gains = [blockmeas.ilo_loop_gain(sum(pair) / 2, scan["peak_ohm"]) for pair, scan in zip(gms, scans)]

        stretches = search_plan()
        by_code = [search_swings(os.path.join(env["dir"], f"search_{code}.dat"), stretches)
                   for code in range(CODES)]
        swings_by_input = [(fin, [by_code[code][index] for code in range(CODES)]) for index, fin in enumerate(INPUTS)]

        # the detector's own search on those swings
        deck = detector_deck(env, swings_by_input)
        cpu["detector"] = blockrun.run_ngspice(deck, 20)
        flags = detector_flags(os.path.join(env["dir"], "detector.dat"), env["vdd"])
        chosen = {}
        for (fin, swings), row in zip(swings_by_input, flags):
            trim = kept_code(row)
            if trim is None:
                raise blockrun.BenchError(f"no trim code passes the detector's floor at {fin / 1e6:.0f} MHz "
                                          "(calibration fault)")
            chosen[fin] = {"passes": "".join("1" if flag else "0" for flag in row), "trim": trim,
                           "swings_mvpp": swings}

        # chosen code at each input, then the idle decay on every code
        body = circuit(env, static_trims(env, 0), "dc 1", "dc 0.8")
        lines = HEAD + locked_runs(env, [(f"trim_{fin / 1e6:.0f}", fin, chosen[fin]["trim"]) for fin in INPUTS])
        deck = blockrun.write_deck(env, "chosen", f"{body}\n{nodesets}\n" + "\n".join(lines + [".endc"]),
                                   "multiplier bench, locked at the chosen code")
        cpu["chosen"] = blockrun.run_ngspice(deck, 20, expected=len(INPUTS), pattern="trim_*.dat", label="inputs")

        injection = [min(INPUTS, key=lambda fin: abs(MULTIPLE * fin - scan["resonance"])) for scan in scans]
        plan, idle_stop = idle_plan(injection)
        # the quiet tail of each decay may take long steps, so tmax is looser here
        idle_lines = HEAD + [f"tran 2p {idle_stop:.4e} 0 {IDLE_TMAX}", "wrdata idle.dat v(tankp) v(tankn)", ".endc"]
        idle_deck = blockrun.write_deck(env, "idle", f"{idle_circuit(env, plan)}\n{nodesets}\n" + "\n".join(idle_lines),
                                        "multiplier bench, idle decay on every trim code")
        cpu["idle"] = blockrun.run_ngspice(idle_deck, 20)

        results = {fin: {**chosen[fin], **analyse_locked(os.path.join(env["dir"], f"trim_{fin / 1e6:.0f}.dat"), fin)}
                   for fin in INPUTS}
        idle = analyse_idle(os.path.join(env["dir"], "idle.dat"), plan)
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError, OSError) as error:
        print(f"ilfm bench failed: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(env["dir"], "ilfm.json"), "w") as handle:
        json.dump({"corner": env["corner"], "seed": env["seed"], "idle_mv": idle, "loop_gain": gains,
                   "resonance_ghz": [scan["resonance"] / 1e9 for scan in scans],
                   "inputs": {f"{fin / 1e6:.0f}": result for fin, result in results.items()}}, handle)

    print("| code | tank resonance (GHz) | ILO loop gain | idle after 20 ns (mV) | "
          + " | ".join(f"swing at {fin / 1e6:.0f} MHz (mVpp)" for fin in INPUTS) + " |")
    print("|---|---|---|---|" + "---|" * len(INPUTS))
    for code in range(CODES):
        print(f"| {code} | {scans[code]['resonance'] / 1e9:.3f} | {gains[code]:.3f} | {idle[code]:.4f} | "
              + " | ".join(f"{results[fin]['swings_mvpp'][code]:.0f}" for fin in INPUTS) + " |")
    print()
    print("| input (MHz) | pk_hi, codes 0 to 7 | trim | hrr4 (dB) | hrr6 (dB) | swing (mVppd) | clk_hrr (dB) | period error (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for fin, result in results.items():
        print(f"| {fin / 1e6:.0f} | {result['passes']} | {result['trim']} | {result['hrr4_db']:.1f} | "
              f"{result['hrr6_db']:.1f} | {result['swing_mvppd']:.0f} | {result['clk_hrr_db']:.1f} | "
              f"{result['period_error_ps']:.1f} |")
    print(f"largest ILO small-signal loop gain {max(gains):.3f} (code {int(np.argmax(gains))}), "
          f"largest idle amplitude {max(idle):.4f} mV (code {int(np.argmax(idle))})")
    print(f"{blockrun.netlist_source(env)}, seed {env['seed']}, {blockrun.spent['cpu']:.0f} CPU-s ("
          + ", ".join(f"{name} {value:.0f}" for name, value in cpu.items()) + ")")

    steps = [(earlier["resonance"] - later["resonance"]) / 1e6 for earlier, later in zip(scans, scans[1:])]
    worst = {key: min(result[key] for result in results.values())
             for key in ("hrr4_db", "hrr6_db", "swing_mvppd", "clk_hrr_db")}
    print(f"hrr4_db = {worst['hrr4_db']:.2f}")
    print(f"hrr6_db = {worst['hrr6_db']:.2f}")
    print(f"swing_mvppd = {worst['swing_mvppd']:.1f}")
    print(f"idle_mv = {max(idle):.3f}")
    print(f"clk_hrr_db = {worst['clk_hrr_db']:.2f}")
    print(f"period_error_ps = {max(result['period_error_ps'] for result in results.values()):.2f}")
    print(f"trim_step_mhz = {min(steps):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
