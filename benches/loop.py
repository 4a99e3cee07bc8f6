#!/usr/bin/env python3
"""Closed-loop lock bench: oscillator fit, settling run and transistor run."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
NDIV = 8
STEP = 500e-12
CYCLES_BEFORE = 10
PREAMBLE = 20
CYCLES_AFTER = 40
SETTLE_BEFORE = 60
SETTLE_AFTER = 300
REF_RISE = 100e-12
REF_FIRST = 5e-9
CLK_LOAD = "100f"

# Preset codes a corner, from the tuning bench: the band that puts 800 MHz
# near the middle of vtune, its pump setting, and the trim code of the ILFM.
PRESETS = {
    "tt": {"band": 7, "icp": 2, "trim": 3, "thr": 0, "vguess": 0.85, "vtune_cap": 1.74e-12},
    "ss": {"band": 3, "icp": 3, "trim": 1, "thr": 0, "vguess": 0.85, "vtune_cap": 1.17e-12},
    "ff": {"band": 11, "icp": 4, "trim": 5, "thr": 0, "vguess": 0.85, "vtune_cap": 1.95e-12},
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HIERARCHY = ["spice/coils.spice", "spice/osc_core.spice", "spice/mult_core.spice",
             "spice/sopquint_analog.spice"]


class BenchError(Exception):
    pass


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


def includes(env):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in HIERARCHY]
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


def top_instance():
    ports = ("ref_clk clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 "
             "thr0 thr1 thr2 icp0 icp1 icp2 en_bias en_vco en_ilfm en_out hold mode "
             "fb d200 lock_wide pk_hi vlow vhigh vdd 0")
    return f"xtop {ports} sopquint_analog"


def reference_pwl(vdd, edges):
    """A clock with 50 % duty whose rising edges are centred on the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_RISE / 2
        fall = edge + PERIOD / 2 - REF_RISE / 2
        points += [(rise, 0.0), (rise + REF_RISE, vdd), (fall, vdd), (fall + REF_RISE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def reference_edges(first, cycles_before, cycles_after, step, lead=()):
    """Lead edges, then a 100 MHz clock that is late by step from cycles_before on."""
    edges = list(lead)
    for cycle in range(cycles_before + cycles_after + 1):
        edges.append(first + cycle * PERIOD + (step if cycle >= cycles_before else 0.0))
    return edges


def run_ngspice(deck_path, log_path, timeout_minutes):
    started = time.time()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout_minutes * 60, cwd=os.path.dirname(deck_path))
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{deck_path}: time-out after {timeout_minutes} minutes") from error
    text = open(log_path, errors="replace").read()
    fatal = re.search(r"(?im)^.*(error|could not find|singular matrix|timestep too small).*$", text)
    if result.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise BenchError(f"{os.path.basename(deck_path)} failed: {line.strip()}")
    return time.time() - started


def write_deck(env, name, body):
    path = os.path.join(env["dir"], f"{name}.spice")
    with open(path, "w") as deck:
        deck.write(f"* sopquint loop bench, {name}\n{body}\n.end\n")
    return path


CONTROL = """.option method=trap reltol=1e-4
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


def control(table, tstop, tmax, vectors, tstep="2p"):
    """The .control block, with a breakpoint every 25 ns that logs the simulated time.

    ngspice buffers its own output, so each breakpoint appends to a file of its own.
    """
    progress = table.replace(".txt", ".progress")
    marks = [PROGRESS_STEP * k for k in range(1, int(tstop / PROGRESS_STEP) + 1) if PROGRESS_STEP * k < tstop]
    stops = "\n".join(f"stop when time = {mark:.4e}" for mark in marks)
    resume = f"let now = time[length(time)-1]\necho progress $&now >> {progress}\nresume"
    return CONTROL.format(stops=stops, resumes="\n".join([resume] * len(marks)), tstep=tstep,
                          tstop=f"{tstop:.4e}", tmax=tmax, table=table, vectors=vectors)


def fit_deck(env, preset, mode, vtune, tstop):
    codes = logic_codes(preset, mode)
    fallback = mode == "fallback"
    table = os.path.join(env["dir"], f"fit_{vtune:.4f}.txt")
    body = f"""{includes(env)}
vsup vdd 0 {env['vdd']}
xiref en_bias nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vt 0 {vtune:.5f}
rtune vt vtune 2k
xosc vtune band0 band1 band2 band3 en_vco nbias oscp oscn fb d200 vdd 0 osc_core
xmult oscp oscn trim0 trim1 trim2 en_ilfm nbias 0 thr0 thr1 thr2 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn mode en_out nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 {CLK_LOAD}
cl_n outn 0 {CLK_LOAD}
{code_sources(env, codes)}
.ic v(xosc.tankp)={env['vdd'] + 0.0005:.4f} v(xosc.tankn)={env['vdd'] - 0.0005:.4f}
{control(table, tstop, '10p' if fallback else '5p', 'v(xosc.tankp) v(xosc.tankn) v(fb)')}"""
    return write_deck(env, f"fit_{vtune:.4f}", body), table


def fit_oscillator(env, preset, mode, minutes):
    """Oscillator frequency against vtune around the preset, and the first fb edge."""
    tstop = 60e-9
    points = []
    cpu = 0.0
    for vtune in (preset["vguess"] - 0.15, preset["vguess"] + 0.15):
        deck, table = fit_deck(env, preset, mode, vtune, tstop)
        cpu += run_ngspice(deck, deck.replace(".spice", ".log"), minutes)
        data = loopmeas.read_table(table)
        tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
        points.append((vtune, loopmeas.frequency(data["time"], tank, 25e-9, tstop)))
    (v1, f1), (v2, f2) = points
    kvco = (f2 - f1) / (v2 - v1)
    if kvco == 0 or not math.isfinite(kvco):
        raise BenchError(f"oscillator gain is {kvco} Hz/V")
    v800 = v1 + (NDIV * FREF - f1) / kvco
    if not 0.3 <= v800 <= 1.4:
        raise BenchError(f"800 MHz needs vtune {v800:.3f} V with band {preset['band']}")
    return {"kvco": kvco, "v800": v800, "f1": f1, "v1": v1, "f2": f2, "v2": v2, "cpu": cpu}


def settling_deck(env, preset, fit):
    """Transistor pfd, cp and lpf; oscillator and divider behavioural, fitted at the corner."""
    vdd = env["vdd"]
    first = REF_FIRST
    stop = first + (SETTLE_BEFORE + SETTLE_AFTER) * PERIOD + 2e-9
    table = os.path.join(env["dir"], "settling.txt")
    codes = {key: value for key, value in logic_codes(preset, "x5").items()
             if key.startswith("icp") or key in ("en_bias", "hold")}
    body = f"""{includes(env)}
vsup vdd 0 {vdd}
xiref en_bias nbias icp vdd 0 iref
xpfd ref fb up upb dn dnb lock_wide vdd 0 pfd
xcp up upb dn dnb icp icp0 icp1 icp2 vctrl vdd 0 cp
xlpf vctrl vtune hold vdd 0 lpf
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f
{code_sources(env, codes)}
vref refs 0 pwl({reference_pwl(vdd, reference_edges(first, SETTLE_BEFORE, SETTLE_AFTER, STEP))})
rref refs ref 50

* fitted oscillator and divider: excess phase in fb cycles, varactor load
cvar vtune 0 {preset['vtune_cap']:.4e}
bphase 0 phase i = ({fit['kvco']:.6e}*(v(vtune)-{fit['v800']:.6f}))/{NDIV}
cphase phase 0 1
rphase phase 0 1e15
bfb fbs 0 v = {vdd / 2}*(1+tanh(35*sin(2*pi*({FREF:.6e}*(time-{first:.6e}) + v(phase)))))
rfb fbs fb 100
.ic v(vctrl)={fit['v800']:.5f} v(vtune)={fit['v800']:.5f} v(phase)=0
+ v(xpfd.yu)=0 v(xpfd.yd)=0 v(xpfd.slave)={vdd}
{control(table, stop, '50p', 'v(ref) v(fb) v(vctrl) v(lock_wide)', tstep='5p')}"""
    return write_deck(env, "settling", body), table


def transistor_deck(env, preset, mode, fit, edges, name, stop):
    """The whole analog IP, driven by a reference with the given rising edges."""
    vdd = env["vdd"]
    table = os.path.join(env["dir"], f"{name}.txt")
    reference = f"vref refs 0 pwl({reference_pwl(vdd, edges)})\nrref refs ref_clk 50"
    body = f"""{includes(env)}
vsup vdd 0 {vdd}
{top_instance()}
cl_p clk_out_p 0 {CLK_LOAD}
cl_n clk_out_n 0 {CLK_LOAD}
{code_sources(env, logic_codes(preset, mode))}
{reference}
.ic v(xtop.vctrl)={fit['v800']:.5f} v(xtop.vtune)={fit['v800']:.5f}
+ v(xtop.xosc.tankp)={vdd + 0.0005:.4f} v(xtop.xosc.tankn)={vdd - 0.0005:.4f}
+ v(xtop.xpfd.yu)=0 v(xtop.xpfd.yd)=0 v(xtop.xpfd.slave)={vdd}
{control(table, stop, '5p' if mode == 'x5' else '10p',
          'v(ref_clk) v(fb) v(xtop.vctrl) v(lock_wide) v(clk_out_p) v(clk_out_n) i(vsup)')}"""
    return write_deck(env, name, body), table


def align(env, preset, mode, fit, shift, minutes, runs=5):
    """Reference edges that meet the first fb edges of the whole deck, each late by shift.

    The divider has no reset, so its first edges depend on the operating point,
    which only this deck reproduces, and the first of them can come early or in
    quick succession. Each run puts a reference edge on every fb edge found so
    far and finds the next one, until an fb period is within 2 % of the
    reference period. Setting shift to minus the static offset starts the loop
    at its resting phase.
    """
    found = []
    cpu = 0.0
    for count in range(1, runs + 1):
        stop = (found[-1] if found else 0.0) + 2 * PERIOD
        edges = [edge + shift for edge in found] + [stop + PERIOD]
        deck, table = transistor_deck(env, preset, mode, fit, edges, f"align{count}", stop)
        cpu += run_ngspice(deck, deck.replace(".spice", ".log"), minutes)
        data = loopmeas.read_table(table)
        fb = loopmeas.rising_edges(data["time"], data["v(fb)"], env["vdd"] / 2, env["vdd"] / 10)
        fb = fb[fb > (found[-1] + 0.2e-9 if found else 0.0)]
        if fb.size == 0:
            raise BenchError(f"no fb edge in alignment run {count}")
        found.append(float(fb[0]))
        if len(found) >= 2 and abs(found[-1] - found[-2] - PERIOD) < 0.02 * PERIOD:
            return [edge + shift for edge in found], cpu
    raise BenchError(f"fb did not settle to the reference period in {runs} alignment runs: "
                     + ", ".join(f"{edge * 1e9:.3f}" for edge in found) + " ns")


def analyse_transistor(env, table, mode, skip):
    vdd = env["vdd"]
    data = loopmeas.read_table(table)
    t = data["time"]
    ref = loopmeas.rising_edges(t, data["v(ref_clk)"], vdd / 2, vdd / 10)
    fb = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)
    expected = skip + CYCLES_BEFORE + CYCLES_AFTER
    if ref.size < expected:
        raise BenchError(f"transistor run: {ref.size} reference edges, {expected} expected")
    ref = ref[skip:expected]
    errors = loopmeas.phase_errors(ref, fb, PERIOD)
    figures = loopmeas.lock_figures(errors, CYCLES_BEFORE, STEP)
    last = (ref[-10], ref[-10] + 10 * PERIOD)
    out = data["v(clk_out_p)"] - data["v(clk_out_n)"]
    cycles = loopmeas.count_cycles(t, out, *last, level=0.0, hysteresis=0.05)
    swing = loopmeas.peak_to_peak(t, out, *last)
    wanted = 10 * NDIV * (5 if mode == "x5" else 1)
    out_ok = abs(cycles - wanted) <= 1 and swing >= 0.4
    wide = bool(data["v(lock_wide)"][t > ref[1]].max() > vdd / 2)
    current = -loopmeas.mean_over(t, data["i(vsup)"], *last)
    return {
        "offset_ps": figures["offset_ps"],
        "count_ok": figures["count_ok"] and out_ok,
        "fb_count_ok": figures["count_ok"],
        "out_cycles": cycles,
        "out_wanted": wanted,
        "swing_mvppd": swing * 1e3,
        "sign_ok": figures["sign_ok"],
        "held": figures["held"] and not wide,
        "lock_wide": wide,
        "tail_pct": figures["tail_pct"],
        "power_mw": current * vdd * 1e3,
        "relative": figures["relative"].tolist(),
        "vctrl": [float(x) for x in loopmeas.sample_at(t, data["v(xtop.vctrl)"], ref)],
    }


def analyse_settling(env, table):
    vdd = env["vdd"]
    data = loopmeas.read_table(table)
    t = data["time"]
    ref = loopmeas.rising_edges(t, data["v(ref)"], vdd / 2, vdd / 10)
    expected = SETTLE_BEFORE + SETTLE_AFTER
    if ref.size < expected:
        raise BenchError(f"settling run: {ref.size} reference edges, {expected} expected")
    ref = ref[:expected]
    fb = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)
    errors = loopmeas.phase_errors(ref, fb, PERIOD)
    # the offset is taken over the last ten cycles before the step, once the
    # pump's own offset has pulled the loop to its resting phase
    errors_from = errors[SETTLE_BEFORE - CYCLES_BEFORE:]
    ok, figures = loopmeas.settled(errors_from, CYCLES_BEFORE, STEP)
    return {"settled": ok, "offset_ps": figures["offset_ps"],
            "tail_pct": float(abs(figures["relative"][-20:]).max() * 100) if figures["count_ok"] else math.nan,
            "relative": figures["relative"].tolist(),
            "vctrl": [float(x) for x in loopmeas.sample_at(t, data["v(vctrl)"], ref[SETTLE_BEFORE - CYCLES_BEFORE:])]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["x5", "fallback"])
    # The x5 transistor run takes about 45 minutes on one core of a loaded 8-core machine,
    # so each ngspice run may take 90 before the bench gives up on it.
    parser.add_argument("--minutes", type=float, default=90)
    args = parser.parse_args()
    try:
        env = environment()
        preset = PRESETS[env["corner"]]
        fit = fit_oscillator(env, preset, args.mode, args.minutes)
        print(f"fit: kvco {fit['kvco'] / 1e6:.2f} MHz/V, 800 MHz at vtune {fit['v800']:.4f} V "
              f"(schematic, {fit['cpu']:.0f} s)", flush=True)

        deck, table = settling_deck(env, preset, fit)
        cpu_settle = run_ngspice(deck, deck.replace(".spice", ".log"), args.minutes)
        settle = analyse_settling(env, table)

        lead, cpu_align = align(env, preset, args.mode, fit, -settle["offset_ps"] * 1e-12, args.minutes)
        # The clock proper starts on the last aligned edge, once fb runs at the
        # reference period; the edges before it follow the divider's start-up.
        # The first PREAMBLE cycles let the oscillator's amplitude and the loop
        # settle from the start-up and are not counted.
        edges = reference_edges(lead[-1], PREAMBLE + CYCLES_BEFORE, CYCLES_AFTER, STEP, lead=lead[:-1])
        deck, table = transistor_deck(env, preset, args.mode, fit, edges, "transistor",
                                      edges[-1] + PERIOD / 2)
        cpu_tr = cpu_align + run_ngspice(deck, deck.replace(".spice", ".log"), args.minutes)
        tr = analyse_transistor(env, table, args.mode, len(lead) - 1 + PREAMBLE)
    except (BenchError, loopmeas.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    locked = tr["count_ok"] and tr["sign_ok"] and tr["held"] and settle["settled"]
    with open(os.path.join(env["dir"], "lock.json"), "w") as handle:
        json.dump({"corner": env["corner"], "mode": args.mode, "fit": fit, "settling": settle,
                   "transistor": tr, "step_ps": STEP * 1e12, "locked": locked}, handle)

    print(f"transistor run: {tr['out_cycles']} output cycles in the last ten reference cycles "
          f"({tr['out_wanted']} wanted), lock_wide {'fired' if tr['lock_wide'] else 'quiet'}, "
          f"{cpu_tr:.0f} s")
    print(f"settling run: {cpu_settle:.0f} s")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.3f}")
    print(f"transistor_offset_ps = {tr['offset_ps']:.2f}")
    print(f"transistor_count_ok = {int(tr['count_ok'])}")
    print(f"transistor_sign_ok = {int(tr['sign_ok'])}")
    print(f"transistor_held = {int(tr['held'])}")
    print(f"transistor_tail_pct = {tr['tail_pct']:.2f}")
    print(f"settling_offset_ps = {settle['offset_ps']:.2f}")
    print(f"settling_tail_pct = {settle['tail_pct']:.2f}")
    print(f"settling_settled = {int(settle['settled'])}")
    print(f"locked = {int(locked)}")
    print(f"swing_mvppd = {tr['swing_mvppd']:.1f}")
    print(f"power_mw = {tr['power_mw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
