#!/usr/bin/env python3
"""The SPICE top at tt on transistors, logic in kit cells, from reset release to the oscillator's start."""

import argparse
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockrun  # noqa: E402
import loopmeas  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import run_block  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["iref", "pfd", "cp", "lpf", "vwin", "vco", "oscbuf", "div8", "ilfm", "pkdet", "outbuf"]
HIERARCHY = blockrun.HIERARCHY + ["spice/sopquint_analog.spice", "spice/sopquint.spice"]
LOGIC = "build/top/sopquint_logic.spice"

CORNER = "tt"
VDD = 1.8
PERIOD = 10e-9
EDGE = 100e-12
RESET_RELEASE = 20e-9
# en_vco follows en_bias by 100 reference cycles, and 150 ns after it the tank has built up.
# The time step is left to the error control, so the quiet bias wait costs little.
STOP = 1.2e-6
MAX_STEP = "1n"
PROGRESS_STEP = 20e-9
TIMEOUT_MINUTES = 120
BIAS_CYCLES = 100

TOP = "xtop."
ANALOG = TOP + "xanalog."
PORTS = ("ref_clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 "
         "rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 lock cal_fault clk_out_p clk_out_n vdd 0")
CODES = ["band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "trim0", "trim1", "trim2",
         "thr0", "thr1", "en_bias", "en_vco", "en_ilfm", "en_out", "hold", "mode"]
VECTORS = (["v(ref_clk)", "v(rst_n)", "v(lock)", "v(cal_fault)", "v(clk_out_p)", "v(clk_out_n)", "i(vsup)"]
           + [f"v({TOP}{net})" for net in CODES + ["fb", "d200", "lock_wide", "vlow", "vhigh", "pk_hi"]]
           + [f"v({ANALOG}{net})" for net in ("nbias", "vctrl", "vtune", "oscp", "oscn")]
           + [f"v({ANALOG}xosc.{net})" for net in ("tankp", "tankn")])


class TopError(Exception):
    pass


def deck_text(folder, kick, stop=STOP):
    includes = [os.path.join(ROOT, "build", "hdr", f"{CORNER}.spice"), os.path.join(ROOT, LOGIC)]
    includes += [os.path.join(ROOT, "build", "netlist", f"{cell}.spice") for cell in CELLS]
    includes += [os.path.join(ROOT, path) for path in HIERARCHY]
    missing = [path for path in includes if not os.path.exists(path)]
    if missing:
        raise TopError(f"missing {', '.join(missing)}; run make netlist headers top-netlist")

    table = os.path.join(folder, "top_tt.txt")
    progress = os.path.join(folder, "top_tt.progress")
    marks = [PROGRESS_STEP * k for k in range(1, int(round(stop / PROGRESS_STEP)))]
    stops = "\n".join(f"stop when time = {mark:.4e}" for mark in marks)
    # Each mark also writes the table so far, so a run cut short still shows how far it came.
    resume = (f"let now = time[length(time)-1]\necho $&now >> {progress}\n"
              f"wrdata {table} {' '.join(VECTORS)}\nresume")

    # The register port is left idle, so the logic runs in x5 mode from its reset values.
    # A bench kick stands for the noise that starts a real tank, only when asked for.
    kick_line = ""
    if kick:
        kick_line = f"ikick 0 {ANALOG}xosc.tankp pwl(0 0 {kick:.4e} 0 {kick + 0.1e-9:.4e} 20u " \
                    f"{kick + 1.1e-9:.4e} 20u {kick + 1.2e-9:.4e} 0)"
    return table, progress, f"""* sopquint top at {CORNER}: logic in kit cells and the analog blocks, reset release to oscillator start
{chr(10).join(f'.include {path}' for path in includes)}

vsup vdd 0 {VDD}
xtop {PORTS} sopquint
cl_p clk_out_p 0 100f
cl_n clk_out_n 0 100f
cl_lock lock 0 10f
cl_fault cal_fault 0 10f
vref refs 0 pulse(0 {VDD} {PERIOD / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
rref refs ref_clk 50
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {VDD})
{kick_line}

.option method=trap reltol=1e-3 klu noinit
.save {' '.join(VECTORS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{stops}
tran 5p {stop:.4e} 0 {MAX_STEP}
{chr(10).join([resume] * len(marks))}
wrdata {table} {' '.join(VECTORS)}
.endc
.end
"""


def run(deck, progress, stop=STOP):
    """Runs the deck and returns ngspice's own CPU seconds, with progress against stop."""
    if os.path.exists(progress):
        os.remove(progress)
    log = deck.replace(".spice", ".log")
    started = time.time()
    shown = [started]
    marks = []

    # The oscillator's cycles cost far more than the bias wait, so the time left comes from
    # the rate over the last few marks and not from the whole run.
    def tick():
        if time.time() - shown[0] < 30 or not os.path.exists(progress):
            return
        values = open(progress).read().split()
        if values:
            done = float(values[-1])
            if not marks or marks[-1][1] != done:
                marks.append((time.time(), done))
            first = marks[max(0, len(marks) - 4)]
            if len(marks) >= 2 and done > first[1]:
                rate = (done - first[1]) / (marks[-1][0] - first[0])
                left = f"about {(stop - done) / rate:.0f} s left at the recent rate"
            else:
                left = "time left unknown"
            print(f"  top_tt: {done * 1e9:.0f} of {stop * 1e9:.0f} ns, {left}", flush=True)
        shown[0] = time.time()

    with open(log, "w") as handle:
        # signoff's start-up file, whose ng_nomodcheck and hsa mode the kit's models need
        environment = run_block.start_file(os.path.dirname(deck))
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=os.path.dirname(deck), env=environment)
        cpu = blockrun.wait_child(process, started + TIMEOUT_MINUTES * 60, tick, poll=1.0)
    if cpu is None:
        raise TopError(f"time-out after {TIMEOUT_MINUTES} minutes")
    try:
        blockrun.check_log(deck, log, process.returncode)
    except blockrun.BenchError as error:
        raise TopError(str(error)) from error
    return cpu


def first_rise(time_s, wave, level, after=0.0):
    """The first upward crossing of level after a time, or None."""
    edges = loopmeas.rising_edges(time_s, wave, level, 0.1 * level)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def code_at(data, prefix, width, at, level):
    """A code read from its bit nets at one instant."""
    index = int(np.searchsorted(data["time"], at, side="right")) - 1
    if index < 0:
        raise TopError(f"no sample at {at * 1e9:.1f} ns")
    return sum(1 << bit for bit in range(width) if data[f"v({TOP}{prefix}{bit})"][index] > level)


def summary(data, vdd):
    """The run's figures: when each enable came, the codes, and whether the tank started."""
    for name in VECTORS:
        if name not in data:
            raise TopError(f"no vector {name} in the table")
    level = vdd / 2
    t = data["time"]
    end = float(t[-1])
    release = first_rise(t, data["v(rst_n)"], level)
    if release is None:
        raise TopError("rst_n never rises")
    ref = loopmeas.rising_edges(t, data["v(ref_clk)"], level, 0.1 * vdd)
    figures = {"reset_release_ns": release * 1e9, "end_ns": end * 1e9}

    bias = first_rise(t, data[f"v({TOP}en_bias)"], level, release)
    vco = first_rise(t, data[f"v({TOP}en_vco)"], level, release)
    figures["en_bias_ns"] = bias * 1e9 if bias is not None else float("nan")
    figures["en_vco_ns"] = vco * 1e9 if vco is not None else float("nan")
    if bias is not None and vco is not None:
        figures["bias_to_vco_cycles"] = int(((ref > bias) & (ref <= vco)).sum())
        figures["release_to_bias_cycles"] = int(((ref > release) & (ref <= bias)).sum())
    figures["band_at_end"] = code_at(data, "band", 4, end, level)
    figures["icp_at_end"] = code_at(data, "icp", 3, end, level)
    for net in ("hold", "en_ilfm", "en_out", "mode"):
        figures[f"{net}_at_end_v"] = float(data[f"v({TOP}{net})"][-1])
    figures["lock_max_v"] = float(data["v(lock)"].max())
    figures["nbias_at_end_v"] = float(data[f"v({ANALOG}nbias)"][-1])
    figures["vctrl_at_end_v"] = float(data[f"v({ANALOG}vctrl)"][-1])

    tank = data[f"v({ANALOG}xosc.tankp)"] - data[f"v({ANALOG}xosc.tankn)"]
    figures["tank_vpp_last_20ns"] = loopmeas.peak_to_peak(t, tank, end - 20e-9, end)
    start = vco if vco is not None else end
    figures["tank_vpp_before_en_vco"] = loopmeas.peak_to_peak(t, tank, release, start)
    fb = loopmeas.rising_edges(t, data[f"v({TOP}fb)"], level, 0.1 * vdd)
    d200 = loopmeas.rising_edges(t, data[f"v({TOP}d200)"], level, 0.1 * vdd)
    figures["fb_edges_after_en_vco"] = int((fb > start).sum())
    figures["d200_edges_after_en_vco"] = int((d200 > start).sum())
    # The divider's first edges follow its start state, so only the last two periods count.
    late = fb[fb > start]
    figures["fb_period_ns"] = float(np.mean(np.diff(late[-3:]))) * 1e9 if late.size >= 3 else float("nan")
    crossings = loopmeas.rising_edges(t, tank, 0.0, 0.05)
    crossings = crossings[crossings > end - 20e-9]
    figures["osc_mhz_last_20ns"] = ((crossings.size - 1) / (crossings[-1] - crossings[0]) / 1e6
                                    if crossings.size >= 3 else float("nan"))
    figures["supply_ma_at_end"] = -float(np.mean(data["i(vsup)"][t > end - 20e-9])) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=os.path.abspath, default=os.path.join(ROOT, "build", "top_tt"))
    parser.add_argument("--kick", type=float, default=0.0,
                        help="time of a 20 uA, 1 ns current kick into the oscillator tank (s), 0 for none")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the transient (s)")
    parser.add_argument("--table", help="summarise this table of an earlier run and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.table:
            cpu = None
            table = args.table
        else:
            os.makedirs(args.folder, exist_ok=True)
            table, progress, text = deck_text(args.folder, args.kick, args.stop)
            deck = os.path.join(args.folder, "top_tt.spice")
            with open(deck, "w") as handle:
                handle.write(text)
            print(f"top_tt: {args.stop * 1e9:.0f} ns at {CORNER}, deck {deck}", flush=True)
            cpu = run(deck, progress, args.stop)
        figures = summary(loopmeas.read_table(table), VDD)
    except (TopError, loopmeas.MeasureError, OSError) as error:
        print(f"top_tt failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    started = figures["fb_edges_after_en_vco"] >= 3 and figures.get("bias_to_vco_cycles") is not None
    return 0 if started else 1


if __name__ == "__main__":
    sys.exit(main())
