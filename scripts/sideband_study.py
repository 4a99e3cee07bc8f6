#!/usr/bin/env python3
"""Lines beside clk_out's carrier with vctrl held and one aggressor left out at a time."""

import argparse
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import blockmeas  # noqa: E402
import loopmeas  # noqa: E402
import run_block  # noqa: E402
import spur4g  # noqa: E402

NDIV = 8
STOP = 112e-9
READ_FROM = 30e-9
CYCLES = 8
OFFSETS = (100e6, 200e6, 300e6, 400e6)
# Each progress stop is a breakpoint. With 10 ps steps the stops alone put a 100 MHz line at
# about -72 dBc on clk_out, and with 2 ps steps about -115 dBc.
PROGRESS_STEP = 10e-9
REF_RISE = 100e-12
CLK_LOAD = "100f"
# fb leads the reference by 33 ps in the x5 loop run at tt
SKEW = 33e-12
SKEW_LIMIT = 200e-12
PRESETS = {"tt": {"band": 7, "trim": 3, "thr": 0, "icp": 2, "vctrl": 0.8900}}

# Simulator settings, the loop bench's transistor run first. A PWL corner is a breakpoint,
# and with 10 ps steps each one kicks clk_out's phase (failure notes, 200 MHz line at clk_out).
OPTIONS = {"loop": (".option method=trap reltol=1e-3 klu", "10p"),
           "fine": (".option method=trap reltol=1e-4", "2p"),
           "tight": (".option method=trap reltol=1e-4 klu", "10p"),
           "short_steps": (".option method=trap reltol=1e-3 klu", "2p")}

# Each case leaves aggressors out. The reference is a PWL clock, a clock with no corners (a
# tanh of a sine, which sets no breakpoint), the PWL clock on a resistor alone (its breakpoints
# with nothing driven), or still. The pfd's fb input is the divider's fb, a PWL clock with fb's
# edges, or still.
CASES = {
    "pump_still": {"divider": True, "reference": "still", "pfd_fb": "still"},
    "all": {"divider": True, "reference": "pwl", "pfd_fb": "divider"},
    "edges_only": {"divider": True, "reference": "resistor", "pfd_fb": "still"},
    "smooth_reference": {"divider": True, "reference": "smooth", "pfd_fb": "divider"},
    "divider_off": {"divider": False, "reference": "pwl", "pfd_fb": "source"},
    "neither": {"divider": False, "reference": "still", "pfd_fb": "still"},
}
CALIBRATION = "pump_still"


class StudyError(Exception):
    pass


def substitute(text, old, new, where):
    found = text.count(old)
    if found != 1:
        raise StudyError(f"{where}: '{old}' found {found} times, wanted once")
    return text.replace(old, new)


def study_hierarchy(folder):
    """The analog top and osc_core as the product has them, with the divider's enable and the
    pfd's fb input brought out as ports of their own."""
    osc = open(os.path.join(ROOT, "spice/osc_core.spice")).read()
    osc = re.sub(r"(?m)^\.subckt osc_core (.*)$", r".subckt study_osc_core \1 en_div", osc)
    osc = substitute(osc, "xdiv oscp oscn nbias en fb", "xdiv oscp oscn nbias en_div fb", "osc_core")
    osc = substitute(osc, ".ends osc_core", ".ends study_osc_core", "osc_core")

    top = open(os.path.join(ROOT, "spice/sopquint_analog.spice")).read()
    header = re.search(r"(?im)^\.subckt sopquint_analog\b(.*?)\n(?!\+)", top, re.S)
    if header is None:
        raise StudyError("spice/sopquint_analog.spice holds no .subckt sopquint_analog")
    ports = header.group(1).replace("\n+", " ").split()
    body = top[header.end():]
    body = re.sub(r"(?m)^(xosc .*) vdd vss osc_core$", r"\1 vdd vss en_div study_osc_core", body)
    body = substitute(body, "xpfd ref_clk fb ", "xpfd ref_clk fb_pfd ", "sopquint_analog")
    body = substitute(body, ".ends sopquint_analog", ".ends study_top", "sopquint_analog")
    if "study_osc_core" not in body:
        raise StudyError("sopquint_analog: no xosc line ending in osc_core")
    path = os.path.join(folder, "study_top.spice")
    with open(path, "w") as handle:
        handle.write("* written by scripts/sideband_study.py from the analog top and osc_core\n")
        handle.write(osc + "\n.subckt study_top " + " ".join(ports) + " vctrl en_div fb_pfd\n" + body)
    return ports, path


def clock_pwl(vdd, edges, period):
    points = [(0.0, 0.0)]
    for edge in edges:
        rise, fall = edge - REF_RISE / 2, edge + period / 2 - REF_RISE / 2
        points += [(rise, 0.0), (rise + REF_RISE, vdd), (fall, vdd), (fall + REF_RISE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def smooth_clock(vdd, first, period):
    """A clock with rising edges at first + k period and 10 to 90 % edges of REF_RISE, from a
    tanh of a sine, so ngspice sees no corner."""
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * REF_RISE / period)
    return (f"v = {vdd / 2:.4f} * (1 + tanh({sharpness:.4f} * sin(2 * pi * (time - {first:.6e}) / {period:.6e})))")


def level(name, value, vdd):
    return f"vlg_{name} lg_{name} 0 {vdd * value:.4f}\nrlg_{name} lg_{name} {name} 1k"


def deck(corner, vdd, case, options, folder, timing):
    preset = PRESETS[corner]
    ports, top = study_hierarchy(folder)
    codes = [level(f"band{bit}", (preset["band"] >> bit) & 1, vdd) for bit in range(4)]
    codes += [level(f"trim{bit}", (preset["trim"] >> bit) & 1, vdd) for bit in range(3)]
    codes += [level(f"thr{bit}", (preset["thr"] >> bit) & 1, vdd) for bit in range(3)]
    codes += [level(f"icp{bit}", (preset["icp"] >> bit) & 1, vdd) for bit in range(3)]
    codes += [level(name, 1, vdd) for name in ("en_bias", "en_vco", "en_ilfm", "en_out")]
    codes += [level(name, 0, vdd) for name in ("hold", "mode")]
    codes.append(level("en_div", 1 if case["divider"] else 0, vdd))

    nets = {port: port for port in ports}
    nets.update({"clk_out_p": "outp", "clk_out_n": "outn", "vss": "0"})
    clocks = []
    if case["reference"] == "still":
        clocks.append("vref_still ref_clk 0 0")
    else:
        edges = timing["fb"] + SKEW
        pwl = f"vref refs 0 {clock_pwl(vdd, edges[edges > REF_RISE], timing['period'])}"
        smooth = f"bref refs 0 {smooth_clock(vdd, edges[0], timing['period'])}"
        clocks += {"pwl": [pwl, "rref refs ref_clk 50"],
                   "smooth": [smooth, "rref refs ref_clk 50"],
                   "resistor": [pwl, "rref refs 0 1k", "vref_still ref_clk 0 0"]}[case["reference"]]
    if case["pfd_fb"] == "source":
        edges = timing["fb"]
        clocks += [f"vfb fbs 0 {clock_pwl(vdd, edges[edges > REF_RISE], timing['period'])}", "rfb fbs fb_pfd 50"]
    else:
        clocks.append({"divider": "rfb_pfd fb fb_pfd 1m", "still": "vfb_still fb_pfd 0 0"}[case["pfd_fb"]])

    setting, tmax = OPTIONS[options]
    cells = sorted(os.listdir(os.path.join(ROOT, "build/netlist")))
    netlists = "\n".join(f".include {os.path.join(ROOT, 'build/netlist', name)}" for name in cells)
    stops = [PROGRESS_STEP * k for k in range(1, int(STOP / PROGRESS_STEP) + 1) if PROGRESS_STEP * k < STOP]
    resume = "let now = time[length(time)-1]\necho progress $&now >> progress.txt\nresume"
    vectors = ("v(outp) v(outn) v(xtop.xosc.tankp) v(xtop.xosc.tankn) v(xtop.oscp) v(xtop.oscn) "
               "v(fb) v(ref_clk) v(xtop.nbias)")
    body = f"""* sideband study, {corner}, {options} settings
.include {os.path.join(ROOT, 'build/hdr', corner + '.spice')}
{netlists}
.include {os.path.join(ROOT, 'spice/coils.spice')}
.include {os.path.join(ROOT, 'spice/mult_core.spice')}
.include {top}
vsup vdd 0 {vdd}
{chr(10).join(codes)}
xtop {' '.join(nets[port] for port in ports)} vctrl en_div fb_pfd study_top
cl_p outp 0 {CLK_LOAD}
cl_n outn 0 {CLK_LOAD}
clg_lock_wide lock_wide 0 10f
{chr(10).join(clocks)}

* vctrl held, as the loop bench holds it at start-up
vhold hold_level 0 {preset['vctrl']:.4f}
rhold hold_level vctrl 10

.ic v(vctrl)={preset['vctrl']:.4f} v(xtop.vtune)={preset['vctrl']:.4f} v(xtop.xlpf.nc1)={preset['vctrl']:.4f}
+ v(xtop.xosc.tankp)={vdd + 0.0005:.4f} v(xtop.xosc.tankn)={vdd - 0.0005:.4f}
+ v(xtop.xpfd.yu)=0 v(xtop.xpfd.yd)=0 v(xtop.xpfd.slave)={vdd}
{setting}
.control
set num_threads=1
{chr(10).join(f'stop when time = {mark:.4e}' for mark in stops)}
tran 2p {STOP:.4e} 0 {tmax}
{chr(10).join([resume] * len(stops))}
set wr_singlescale
set wr_vecnames
wrdata sideband.dat {vectors}
.endc
.end
"""
    path = os.path.join(folder, "sideband.spice")
    with open(path, "w") as handle:
        handle.write(body)
    return path


def run(path, folder, label):
    """One ngspice run with its progress, and its CPU seconds."""
    progress = os.path.join(folder, "progress.txt")
    if os.path.exists(progress):
        os.remove(progress)
    env = run_block.start_file(os.path.join(folder, "init"))
    before = os.times()
    started = time.time()
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, env=env,
                                   cwd=folder)
        shown = 0.0
        while process.poll() is None:
            time.sleep(5)
            try:
                done = float(open(progress).read().split()[-1])
            except (OSError, IndexError, ValueError):
                continue
            if done > shown:
                shown = done
                left = (time.time() - started) * (STOP - done) / done
                print(f"  {label}: {done * 1e9:.0f} of {STOP * 1e9:.0f} ns, about {left:.0f} s left", flush=True)
    if process.returncode != 0:
        raise StudyError(f"ngspice exited {process.returncode} on {path}")
    after = os.times()
    return after.children_user + after.children_system - before.children_user - before.children_system


def fb_timing(data, vdd):
    """Mean fb period and the fb rising edges of the whole run on that period's grid."""
    t = data["time"]
    edges = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)
    late = edges[edges > READ_FROM]
    if late.size < 4:
        raise StudyError(f"only {late.size} fb edges after {READ_FROM * 1e9:.0f} ns")
    index = np.round((late - late[0]) / (late[-1] - late[0]) * (late.size - 1))
    period, first = np.polyfit(index, late, 1)
    steps = np.arange(-np.floor(first / period), np.ceil((STOP - first) / period) + 1)
    return {"period": float(period), "fb": first + steps * period}


def check_skew(data, vdd, case):
    """fb's lag on the reference once the tank has built up, in ps. The divider's start state
    follows the operating point, so a run can put fb half a period away from the calibration."""
    if case["reference"] in ("still", "resistor") or case["pfd_fb"] != "divider":
        return None
    t = data["time"]
    reference = loopmeas.rising_edges(t, data["v(ref_clk)"], vdd / 2, vdd / 10)
    errors = loopmeas.phase_errors(reference[reference > READ_FROM], loopmeas.rising_edges(
        t, data["v(fb)"], vdd / 2, vdd / 10), NDIV / 800e6)
    if errors.size < CYCLES or not np.all(np.abs(errors) < SKEW_LIMIT):
        raise StudyError(f"fb lags the reference by {np.nanmax(np.abs(errors)) * 1e12:.0f} ps, "
                         f"more than {SKEW_LIMIT * 1e12:.0f} ps")
    return float(np.mean(errors) * 1e12)


def measure(data, timing):
    t = data["time"]
    fosc = blockmeas.frequency(t, data["v(xtop.xosc.tankp)"] - data["v(xtop.xosc.tankn)"], READ_FROM, STOP - 1e-9)
    period = timing["period"] if timing else NDIV / fosc
    out = data["v(outp)"] - data["v(outn)"]
    lines = spur4g.reference_sidebands(t, out, OFFSETS, READ_FROM, period, CYCLES)
    return fosc, lines


def folded_periods(data, timing, bins=40):
    """clk_out's period less its mean, in fs, averaged in bins of the reference period after fb's
    rising edge."""
    t = data["time"]
    edges = blockmeas.crossings(t, data["v(outp)"] - data["v(outn)"])
    edges = edges[(edges > READ_FROM) & (edges < READ_FROM + CYCLES * timing["period"])]
    periods = np.diff(edges) - np.mean(np.diff(edges))
    phase = ((edges[1:] + edges[:-1]) / 2 - timing["fb"][0]) % timing["period"]
    slot = np.minimum((phase / timing["period"] * bins).astype(int), bins - 1)
    return [float(np.mean(periods[slot == k]) * 1e15) if np.any(slot == k) else float("nan") for k in range(bins)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=list(PRESETS))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--options", default="loop", choices=list(OPTIONS))
    parser.add_argument("--cases", nargs="*", default=list(CASES), choices=list(CASES))
    parser.add_argument("--timing-from", choices=list(OPTIONS),
                        help="take fb's edges from the calibration run at other settings")
    args = parser.parse_args()
    if not os.path.exists(os.path.join(ROOT, "build/hdr", args.corner + ".spice")):
        sys.exit("error: run make netlist headers first")
    base = os.path.join(ROOT, "build/sideband", args.corner, args.options)
    calibration = os.path.join(ROOT, "build/sideband", args.corner, args.timing_from or args.options, CALIBRATION,
                               "timing.json")
    names = list(args.cases)
    needs_timing = any(CASES[name]["reference"] != "still" or CASES[name]["pfd_fb"] == "source" for name in names)
    if needs_timing and not os.path.exists(calibration) and CALIBRATION not in names:
        if args.timing_from:
            sys.exit(f"error: no calibration run at the {args.timing_from} settings")
        names.insert(0, CALIBRATION)
    if args.timing_from and CALIBRATION in names:
        sys.exit("error: the calibration case runs at its own settings only")
    if CALIBRATION in names:
        names.remove(CALIBRATION)
        names.insert(0, CALIBRATION)
    started = time.time()
    results = {}
    try:
        for index, name in enumerate(names):
            case = CASES[name]
            folder = os.path.join(base, name)
            os.makedirs(folder, exist_ok=True)
            timing = None
            if name != CALIBRATION:
                saved = json.load(open(calibration))
                timing = {"period": saved["period"], "fb": np.array(saved["fb"])}
            path = deck(args.corner, args.vdd, case, args.options, folder, timing)
            left = "" if index == 0 else f", about {(time.time() - started) / index * (len(names) - index):.0f} s left"
            print(f"run {index + 1} of {len(names)}: {name}{left}", flush=True)
            cpu = run(path, folder, name)
            data = loopmeas.read_table(os.path.join(folder, "sideband.dat"))
            if name == CALIBRATION:
                found = fb_timing(data, args.vdd)
                with open(calibration, "w") as handle:
                    json.dump({"period": found["period"], "fb": list(found["fb"])}, handle)
                timing = found
            skew = check_skew(data, args.vdd, case)
            fosc, lines = measure(data, timing)
            folded = folded_periods(data, timing)
            results[name] = {"fosc": fosc, "cpu": cpu, "folded_fs": folded, "skew_ps": skew,
                             "lines": {f"{offset / 1e6:.0f}": pair for offset, pair in lines.items()}}
            lag = "" if skew is None else f", fb {skew:+.1f} ps from the reference"
            print(f"  oscillator {fosc / 1e6:.3f} MHz{lag}, {cpu:.0f} CPU-s; clk_out " + ", ".join(
                f"-+{offset / 1e6:.0f} MHz {low:.1f} and {high:.1f} dBc" for offset, (low, high) in lines.items()),
                flush=True)
            # one bin is one 4 GHz cycle; the median of the bins at the same 800 MHz phase is the
            # oscillator's own pattern
            extra = np.array(folded) - np.tile([np.median(folded[k::5]) for k in range(5)], len(folded) // 5)
            shortest = np.argsort(extra)[:2]
            print("  clk_out periods off the 800 MHz pattern: " + ", ".join(
                f"{extra[k]:.0f} fs at {(k + 0.5) * timing['period'] / len(folded) * 1e9:.2f} ns" for k in shortest)
                + " after fb's rising edge", flush=True)
    except (StudyError, spur4g.TransferError, blockmeas.MeasureError, loopmeas.MeasureError, OSError) as error:
        sys.exit(f"error: {error}")
    finally:
        if results:
            with open(os.path.join(base, "lines.json"), "a") as handle:
                handle.write(json.dumps(results) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
