#!/usr/bin/env python3
"""The control logic in d_cosim beside the transistor loop at tt, with and without a reference."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_cosim  # noqa: E402
import loopmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# cp and outbuf carry their own cp_ota and outbuf_pre
CELLS = ["iref", "pfd", "cp", "lpf", "vwin", "vco", "oscbuf", "div8", "ilfm", "pkdet", "outbuf"]
HIERARCHY = ["spice/coils.spice", "spice/osc_core.spice", "spice/mult_core.spice",
             "spice/sopquint_analog.spice"]

CORNER = "tt"
VDD = 1.8
MODE = "fallback"
PRESET = {"band": 7, "icp": 1, "trim": 3, "thr": 0}
VTUNE = 0.85
PERIOD = 10e-9
CYCLES = 15
STOP_AFTER = 3
REF_RISE = 100e-12
PROGRESS_STEP = 10e-9

PORTS = ("ref_clk clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 thr0 thr1 thr2 "
         "icp0 icp1 icp2 en_bias en_vco en_ilfm en_out hold mode fb d200 lock_wide pk_hi vlow vhigh vdd 0")
CODE_NETS = ("band0", "band1", "band2", "band3", "trim0", "trim1", "trim2", "thr0", "thr1", "thr2",
             "icp0", "icp1", "icp2", "en_bias", "en_vco", "en_ilfm", "en_out", "hold", "mode")


class DemoError(Exception):
    pass


def reference(edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - REF_RISE / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + REF_RISE, VDD), (fall, VDD), (fall + REF_RISE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def static_codes(mode):
    """The same codes as DC levels behind 1 kohm, for the run without the logic."""
    fallback = mode == "fallback"
    levels = {}
    for name, width in (("band", 4), ("trim", 3), ("thr", 3), ("icp", 3)):
        levels.update({f"{name}{bit}": (PRESET[name] >> bit) & 1 for bit in range(width)})
    levels.update({"en_bias": 1, "en_vco": 1, "en_ilfm": 0 if fallback else 1, "en_out": 1, "hold": 0,
                   "mode": 1 if fallback else 0})
    lines = []
    for name, level in levels.items():
        lines.append(f"vlg_{name} lg_{name} 0 {VDD * level:.4f}")
        lines.append(f"rlg_{name} lg_{name} {name} 1k")
    return "\n".join(lines)


def write_deck(folder, name, edges, stop, cosim):
    table = os.path.join(folder, f"{name}.txt")
    vectors = ["v(ref_clk)", "v(fb)", "v(lock_wide)", "v(xtop.vctrl)"] + [f"v({net})" for net in CODE_NETS]
    if cosim:
        logic = logic_cosim.deck_lines(CORNER, VDD, MODE, PRESET, folder, icp_bits=3)
        vectors += [logic_cosim.LOCK_VECTOR, "v(cal_fault)"]
    else:
        logic = static_codes(MODE)
    includes = [os.path.join(ROOT, "build", "hdr", f"{CORNER}.spice")]
    includes += [os.path.join(ROOT, "build", "netlist", f"{cell}.spice") for cell in CELLS]
    includes += [os.path.join(ROOT, path) for path in HIERARCHY]
    for path in includes:
        if not os.path.exists(path):
            raise DemoError(f"{path} is missing; run make netlist headers")
    text = f"""* sopquint logic co-simulation, {name}
{chr(10).join(f'.include {path}' for path in includes)}
vsup vdd 0 {VDD}
xtop {PORTS} sopquint_analog
cl_p clk_out_p 0 100f
cl_n clk_out_n 0 100f
vref refs 0 pwl({reference(edges)})
rref refs ref_clk 50
{logic}
.ic v(xtop.vctrl)={VTUNE} v(xtop.vtune)={VTUNE}
+ v(xtop.xosc.tankp)={VDD + 0.0005:.4f} v(xtop.xosc.tankn)={VDD - 0.0005:.4f}
+ v(xtop.xpfd.yu)=0 v(xtop.xpfd.yd)=0 v(xtop.xpfd.slave)={VDD}
.option method=trap reltol=1e-4
.control
set num_threads=1
{progress_marks(deck_progress(folder, name), stop)}
tran 2p {stop:.4e} 0 10p
{progress_resumes(deck_progress(folder, name), stop)}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(vectors)}
.endc
.end
"""
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck, table


def deck_progress(folder, name):
    return os.path.join(folder, f"{name}.progress")


def progress_marks(path, stop):
    marks = [PROGRESS_STEP * k for k in range(1, int(stop / PROGRESS_STEP) + 1) if PROGRESS_STEP * k < stop]
    return "\n".join(f"stop when time = {mark:.4e}" for mark in marks)


def progress_resumes(path, stop):
    # ngspice buffers its own output, so each breakpoint appends to a file of its own
    count = len([k for k in range(1, int(stop / PROGRESS_STEP) + 1) if PROGRESS_STEP * k < stop])
    resume = f"let now = time[length(time)-1]\necho $&now >> {path}\nresume"
    return "\n".join([resume] * count)


def run(deck, stop):
    """Runs one deck with progress and returns its CPU seconds."""
    log = deck.replace(".spice", ".log")
    progress = deck.replace(".spice", ".progress")
    name = os.path.basename(deck)[:-6]
    if os.path.exists(progress):
        os.remove(progress)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    printed = started
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=os.path.dirname(deck))
        while process.poll() is None:
            time.sleep(2)
            if time.time() - started > 3600:
                process.kill()
                process.wait()
                raise DemoError(f"{name}: time-out after 60 minutes")
            if time.time() - printed >= 30 and os.path.exists(progress):
                values = open(progress).read().split()
                if values:
                    done = float(values[-1])
                    spent = time.time() - started
                    left = spent * (stop - done) / done if done > 0 else float("nan")
                    print(f"  {name}: {done * 1e9:.0f} of {stop * 1e9:.0f} ns, about {left:.0f} s left",
                          flush=True)
                    printed = time.time()
        result = process
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = open(log, errors="replace").read()
    fatal = re.search(r"(?im)^.*(error|could not find|singular matrix|timestep too small|"
                      r"non-increasing|cannot open).*$", text)
    if result.returncode != 0 or fatal:
        line = fatal.group(0).strip() if fatal else f"exit {result.returncode}"
        raise DemoError(f"{os.path.basename(deck)} failed: {line}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def first_fb_edges(folder, count=4):
    """Reference edges on the fb edges of the same deck, found one run at a time.

    The divider has no reset, so its first edges follow the operating point. Each run puts a
    reference edge on every fb edge found so far, until fb runs at the reference period.
    """
    found = []
    cpu = 0.0
    for attempt in range(1, count + 1):
        stop = (found[-1] if found else 0.0) + 2 * PERIOD
        deck, table = write_deck(folder, f"align{attempt}", list(found), stop, cosim=True)
        cpu += run(deck, stop)
        data = loopmeas.read_table(table)
        fb = loopmeas.rising_edges(data["time"], data["v(fb)"], VDD / 2, VDD / 10)
        fb = fb[fb > (found[-1] + 0.2e-9 if found else 0.0)]
        if fb.size == 0:
            raise DemoError(f"no fb edge in alignment run {attempt}")
        found.append(float(fb[0]))
        if len(found) >= 2 and abs(found[-1] - found[-2] - PERIOD) < 0.02 * PERIOD:
            return found, cpu
    raise DemoError("fb did not reach the reference period: "
                    + ", ".join(f"{edge * 1e9:.3f}" for edge in found) + " ns")


def code_levels(data, at):
    index = int((data["time"] <= at).nonzero()[0][-1])
    return {net: float(data[f"v({net})"][index]) for net in CODE_NETS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "cosim_demo"))
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    started = time.time()
    try:
        lead, cpu_align = first_fb_edges(args.folder)
        print(f"alignment: fb edges at {', '.join(f'{t * 1e9:.3f}' for t in lead)} ns "
              f"({cpu_align:.0f} CPU s)", flush=True)
        edges = lead[:-1] + [lead[-1] + cycle * PERIOD for cycle in range(CYCLES)]
        stop = edges[-1] + PERIOD / 2
        stopped = edges[:len(lead) - 1 + STOP_AFTER]

        # The watchdog needs about 11 fb cycles, so the stopped run goes on a little longer.
        results = {}
        for name, ref_edges, cosim, length in (("running", edges, True, stop),
                                               ("stopped", stopped, True, stop + 3 * PERIOD),
                                               ("no_logic", edges, False, stop)):
            deck, table = write_deck(args.folder, name, ref_edges, length, cosim)
            cpu = run(deck, length)
            results[name] = (loopmeas.read_table(table), cpu)
            print(f"{name}: {length * 1e9:.1f} ns simulated, {cpu:.1f} CPU s, "
                  f"{time.time() - started:.0f} s so far", flush=True)
    except (DemoError, logic_cosim.CosimError, loopmeas.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"co-simulation demo failed: {error}", file=sys.stderr)
        return 1

    try:
        return report(results, stopped[-1])
    except (logic_cosim.CosimError, loopmeas.MeasureError) as error:
        print(f"co-simulation demo failed: {error}", file=sys.stderr)
        return 1


def report(results, last_edge):
    # lock is checked from the operating point on, because the logic starts locked
    data, cpu_running = results["running"]
    end = float(data["time"][-1])
    for net, level in code_levels(data, end).items():
        print(f"code_{net}_v = {level:.3f}")
    held = logic_cosim.lock_held(data, 0.0, end, VDD)
    print(f"lock_held = {int(held)}")
    print(f"cal_fault_max_v = {float(data['v(cal_fault)'].max()):.3f}")
    wide = data["time"][data["v(lock_wide)"] > VDD / 2]
    print(f"lock_wide_last_ns = {float(wide[-1]) * 1e9 if wide.size else float('nan'):.2f}")

    data_stop, _ = results["stopped"]
    fall = logic_cosim.lock_fall(data_stop, last_edge, VDD)
    print(f"lock_held_before_stop = {int(logic_cosim.lock_held(data_stop, 0.0, last_edge, VDD))}")
    print(f"en_out_after_stop_v = {float(data_stop['v(en_out)'][-1]):.3f}")
    if fall is None:
        print("lock_fall_ns = nan")
    else:
        fb = loopmeas.rising_edges(data_stop["time"], data_stop["v(fb)"], VDD / 2, VDD / 10)
        cycles = int(((fb > last_edge) & (fb < fall)).sum())
        print(f"lock_fall_ns = {(fall - last_edge) * 1e9:.2f}")
        print(f"lock_fall_fb_cycles = {cycles}")

    plain, cpu_plain = results["no_logic"]
    print(f"time_points_with_logic = {data['time'].size}")
    print(f"time_points_without_logic = {plain['time'].size}")
    print(f"cpu_with_logic_s = {cpu_running:.1f}")
    print(f"cpu_without_logic_s = {cpu_plain:.1f}")
    print(f"cpu_added_pct = {100 * (cpu_running - cpu_plain) / cpu_plain:.1f}")
    return 0 if held and fall is not None else 1


if __name__ == "__main__":
    sys.exit(main())
