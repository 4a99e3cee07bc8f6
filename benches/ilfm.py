#!/usr/bin/env python3
"""Multiplier bench: oscbuf, ILFM, peak detector and output buffer with the sample's mismatch."""

import json
import math
import os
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
SETTLE = 6e-9
WINDOW_CYCLES = 2
INJECT = 2.5e-9
IDLE_AFTER = 20e-9
IDLE_SPAN = 1e-9
EDGE = 20e-12
OUT_LOAD = "100f"
SCAN = (3.0e9, 5.0e9, 401)
SEARCHED = 4

# Detector thresholds as tank differential peak-to-peak in mV, thr code 0 to 5
# (25 to 140 % of the typical 200 mVpp). The detector needs about 20 ns to
# settle on a code, more than the bench can spend, so pk_hi is the locked tank
# swing against this ladder rather than the comparator's output.
LADDER_MVPP = (50, 80, 110, 140, 200, 280)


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


def circuit(env, trims, gate, fghz):
    """The bench circuit; trims, gate and fghz (input frequency in GHz) are source values."""
    vdd = env["vdd"]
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
bsrc_p src_p 0 v = {vdd} + {AMPLITUDE}*sin(2*pi*1e9*v(fghz)*time)*v(gate)
bsrc_n src_n 0 v = {vdd} - {AMPLITUDE}*sin(2*pi*1e9*v(fghz)*time)*v(gate)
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
itest tankn tankp dc 0 ac 1"""


def static_trims(env, code):
    return [f"dc {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(3)]


def set_code(env, code):
    return [f"alter vlg_trim{bit} dc = {env['vdd'] * ((code >> bit) & 1):.4f}" for bit in range(3)]


HEAD = [".option method=trap reltol=1e-3", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames"]


# tank scan

def scan_deck(env, nodesets):
    lines = list(HEAD)
    for code in range(CODES):
        lines += set_code(env, code)
        lines += [f"ac lin {SCAN[2]} {SCAN[0]:.4e} {SCAN[1]:.4e}", "let z = mag(v(tankp)-v(tankn))",
                  f"wrdata scan_{code}.dat z", "destroy all"]
    body = circuit(env, static_trims(env, 0), "dc 0", "dc 0.8")
    return blockrun.write_deck(env, "scan", f"{body}\n{nodesets}\n" + "\n".join(lines + [".endc"]),
                               "multiplier bench, tank impedance on every trim code")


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
        scans.append({"freq": freq, "z": z, "resonance": float(freq[peak])})
    return scans


def impedance(scan, freq):
    return float(np.interp(freq, scan["freq"], scan["z"]))


# locked transients and idle decay

def locked_runs(env, runs, cycles=WINDOW_CYCLES, tmax="5p"):
    """Lines of one transient a (name, input, code), each started from rest."""
    lines = []
    for name, fin, code in runs:
        stop = SETTLE + cycles / fin
        lines += set_code(env, code) + [f"alter vfreq dc = {fin / 1e9:.5f}", f"tran 2p {stop:.4e} 0 {tmax}",
                                          f"wrdata {name}.dat v(tankp) v(tankn) v(outp) v(outn)", "destroy all"]
    return lines


def candidates(scans, fin, count=SEARCHED):
    """The codes around the one whose tank gives the fifth the most gain."""
    gains = [impedance(scan, MULTIPLE * fin) for scan in scans]
    low = high = int(np.argmax(gains))
    while high - low + 1 < count:
        below = gains[low - 1] if low > 0 else -1.0
        above = gains[high + 1] if high < CODES - 1 else -1.0
        if below < 0 and above < 0:
            break
        if above >= below:
            high += 1
        else:
            low -= 1
    return list(range(low, high + 1))


def tank_swing(path, fin):
    """Tank differential peak-to-peak over the last input cycle of a locked run, in mV."""
    data = loopmeas.read_table(path)
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    return 2000 * blockmeas.half_swing(t, tank, t[-1] - 1 / fin, t[-1])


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


def estimated_flags(measured, scans, fin):
    """pk_hi of every code at every threshold.

    measured maps the codes that had a locked transient to their tank swing.
    Every other code takes the swing of the nearest measured code, scaled by
    the ratio of their tank impedances at the fifth. pk_hi is the swing
    against the detector's nominal ladder.
    """
    if not measured:
        raise blockmeas.MeasureError("no code has a measured swing")
    swings = []
    for code in range(CODES):
        if code in measured:
            swings.append(measured[code])
            continue
        near = min(measured, key=lambda known: abs(known - code))
        ratio = impedance(scans[code], MULTIPLE * fin) / impedance(scans[near], MULTIPLE * fin)
        swings.append(measured[near] * ratio)
    return swings, {threshold: [swing > level for swing in swings] for threshold, level in enumerate(LADDER_MVPP)}


def main():
    try:
        env = blockrun.environment()
        nodesets = blockrun.nodesets(env, "ilfm", circuit(env, static_trims(env, 0), "dc 0", "dc 0.8"))
        blockrun.run_ngspice(scan_deck(env, nodesets), 10)
        scans = read_scan(env)

        # locked swing of the codes nearest each input's fifth, and the idle run
        searched = {fin: candidates(scans, fin) for fin in INPUTS}
        runs = [(f"swing_{fin / 1e6:.0f}_{code}", fin, code) for fin in INPUTS for code in searched[fin]]
        injection = [min(INPUTS, key=lambda fin: abs(MULTIPLE * fin - scan["resonance"])) for scan in scans]
        plan, stop = idle_plan(injection)
        body = circuit(env, static_trims(env, 0), "dc 1", "dc 0.8")
        lines = HEAD + locked_runs(env, runs, cycles=1, tmax="10p") + [".endc"]
        deck = blockrun.write_deck(env, "search", f"{body}\n{nodesets}\n" + "\n".join(lines),
                                   "multiplier bench, locked swing of the trim search")
        # the quiet tail of each decay may take long steps, so tmax is looser here
        idle_lines = HEAD + [f"tran 2p {stop:.4e} 0 40p", "wrdata idle.dat v(tankp) v(tankn) v(outp) v(outn)", ".endc"]
        idle_deck = blockrun.write_deck(env, "idle", f"{idle_circuit(env, plan)}\n{nodesets}\n" + "\n".join(idle_lines),
                                        "multiplier bench, idle decay on every trim code")
        blockrun.run_ngspice(deck, 20, expected=len(runs), pattern="swing_*.dat", label="search runs")

        chosen = {}
        for fin in INPUTS:
            measured = {code: tank_swing(os.path.join(env["dir"], f"swing_{fin / 1e6:.0f}_{code}.dat"), fin)
                        for code in searched[fin]}
            swings, flags = estimated_flags(measured, scans, fin)
            choice = blockmeas.choose_trim(flags)
            if choice is None:
                raise blockrun.BenchError(f"no trim code passes the lowest threshold at {fin / 1e6:.0f} MHz "
                                          "(calibration fault)")
            chosen[fin] = {"searched": searched[fin], "threshold": choice[0], "trim": choice[1],
                           "swings_mvpp": swings}

        lines = HEAD + locked_runs(env, [(f"trim_{fin / 1e6:.0f}", fin, chosen[fin]["trim"]) for fin in INPUTS])
        deck = blockrun.write_deck(env, "chosen", f"{body}\n{nodesets}\n" + "\n".join(lines + [".endc"]),
                                   "multiplier bench, locked at the chosen code")
        blockrun.run_ngspice(deck, 20, expected=len(INPUTS), pattern="trim_*.dat", label="inputs")
        blockrun.run_ngspice(idle_deck, 20)
        results = {fin: {**chosen[fin], **analyse_locked(os.path.join(env["dir"], f"trim_{fin / 1e6:.0f}.dat"), fin)}
                   for fin in INPUTS}
        idle = analyse_idle(os.path.join(env["dir"], "idle.dat"), plan)
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError) as error:
        print(f"ilfm bench failed: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(env["dir"], "ilfm.json"), "w") as handle:
        json.dump({"corner": env["corner"], "seed": env["seed"], "idle_mv": idle,
                   "resonance_ghz": [scan["resonance"] / 1e9 for scan in scans],
                   "inputs": {f"{fin / 1e6:.0f}": result for fin, result in results.items()}}, handle)

    print("tank resonance (GHz) by code: " + ", ".join(f"{scan['resonance'] / 1e9:.3f}" for scan in scans))
    steps = [(earlier["resonance"] - later["resonance"]) / 1e6 for earlier, later in zip(scans, scans[1:])]
    print("| input (MHz) | threshold | trim | hrr4 (dB) | hrr6 (dB) | swing (mVppd) | clk_hrr (dB) | period error (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for fin, result in results.items():
        print(f"| {fin / 1e6:.0f} | {result['threshold']} | {result['trim']} | {result['hrr4_db']:.1f} | "
              f"{result['hrr6_db']:.1f} | {result['swing_mvppd']:.0f} | {result['clk_hrr_db']:.1f} | "
              f"{result['period_error_ps']:.1f} |")
    print("idle after 20 ns (mV) by code: " + ", ".join(f"{value:.3f}" for value in idle))
    print(f"schematic, seed {env['seed']}, {blockrun.spent['cpu']:.0f} CPU-s")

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
