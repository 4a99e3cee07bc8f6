#!/usr/bin/env python3
"""Model bench: block parameters at the corner, the loop figures, the jitter estimate and lock time."""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.append(os.path.join(ROOT, "benches"))
import blockrun  # noqa: E402
import budget  # noqa: E402
import icp_table  # noqa: E402
import lockpoints  # noqa: E402
import loopmeas  # noqa: E402
import spur4g  # noqa: E402

loop = budget.loop

FREF = 100e6
NDIV = 8
HIERARCHY = ["spice/coils.spice", "spice/osc_core.spice", "spice/mult_core.spice"]
VTUNE_SPAN = 0.15
START_TIME = 15e-9
KICKS = 12
KICK_CYCLES = 10
KICK_WIDTH = 4e-12
KICK_SHARE = 0.015
ISF_POINTS = 8
REFERENCES = (97.5e6, 100e6, 102.5e6)
# references for the lock points, 0.2 MHz apart at the oscillator
LOCK_REFERENCES = np.linspace(97.5e6, 102.5e6, 201)
# vtune points of the tuning curves, across the pump's range
CURVE_VOLTS = tuple(round(0.4 + 0.1 * index, 2) for index in range(10))
LOCK_RANGE = (780e6, 820e6)
TRIM_TARGET = 4.0e9

# band reads after the start-up, and the largest move between their halves on a usable band;
# 8 ns hold five rising crossings of the slowest band at ss and -40 C
BAND_WINDOW = (18e-9, 26e-9)
BAND_DRIFT = 0.4e6

# Stated assumptions of the estimate, not measurements: a 100 MHz crystal
# reference, and supply noise of 30 nV/rtHz, white up to the loop bandwidth
# and beyond, on the 1.8 V rail.
REF_FLOOR_DBC = -150.0
REF_10K_DBC = -130.0
VDD_NOISE = 30e-9


class BenchError(Exception):
    pass


class NoLock(BenchError):
    pass


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error
    return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp,
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"]}


def netlist_text(netlist):
    try:
        return blockrun.read_netlist(netlist)
    except blockrun.BenchError as error:
        raise BenchError(str(error)) from error


def subckt_ports(netlist, name):
    """Port names of a subcircuit in the netlist, continuation lines included."""
    text = netlist_text(netlist)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"{netlist} has no .subckt {name}")
    return [port for port in match.group(1).replace("\n+", " ").split() if "=" not in port]


class Runner:
    def __init__(self, env, minutes):
        self.env = env
        self.minutes = minutes
        self.cpu = {}

    def includes(self):
        lines = [f".include {self.env['header']}", f".include {self.env['netlist']}"]
        return "\n".join(lines + [f".include {os.path.join(ROOT, path)}" for path in HIERARCHY])

    def run(self, name, body, control, reltol=1e-4):
        """Write and run one deck; returns the values that its 'report NAME EXPR' lines echoed."""
        control = expand_reports(control)
        deck = os.path.join(self.env["dir"], f"{name}.spice")
        log = deck.replace(".spice", ".log")
        with open(deck, "w") as handle:
            handle.write(f"* sopquint model bench, {name}\n{self.includes()}\n{body}\n"
                         f".option method=trap reltol={reltol:g}\n.control\nset num_threads=1\n"
                         f"set wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
        wall = time.time()
        # decks may run side by side, so each deck's CPU is its own child's
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck], stdout=stream, stderr=subprocess.STDOUT,
                                       cwd=self.env["dir"])
            cpu = blockrun.wait_child(process, wall + self.minutes * 60)
        if cpu is None:
            raise BenchError(f"{name}: time-out after {self.minutes} minutes")
        self.cpu[name] = cpu
        text = open(log, errors="replace").read()
        fatal = re.search(r"(?im)^.*(error|could not find|singular matrix|timestep too small|"
                          r"non-increasing pwl).*$", text)
        if process.returncode != 0 or fatal:
            line = fatal.group(0) if fatal else f"exit {process.returncode}"
            raise BenchError(f"{name} failed: {line.strip()}")
        print(f"{name}: {time.time() - wall:.0f} s", file=sys.stderr, flush=True)
        return parse_results(text, name)

    def path(self, name):
        return os.path.join(self.env["dir"], name)


def expand_reports(control):
    """'report NAME EXPR' becomes a let and an echo, since echo takes only a plain vector."""
    lines = []
    for line in control.splitlines():
        fields = line.split(None, 2)
        if fields and fields[0] == "noise":
            # plots are numbered across analyses, so clear them to make this one noise1 and noise2
            lines += ["destroy all", line]
        elif fields and fields[0] == "report":
            if len(fields) != 3:
                raise BenchError(f"bad report line {line!r}")
            lines += [f"let report_{fields[1]} = {fields[2]}", f"echo result {fields[1]} $&report_{fields[1]}"]
        else:
            lines.append(line)
    return "\n".join(lines)


def parse_results(text, name="deck"):
    """Scalars echoed as 'result NAME VALUE'; a repeated or non-numeric one is an error."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "result":
            continue
        if len(fields) != 3:
            raise BenchError(f"{name}: garbled result line {line!r}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise BenchError(f"{name}: {fields[1]} is {fields[2]!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"{name}: {fields[1]} is {value}")
        if fields[1] in values:
            raise BenchError(f"{name}: {fields[1]} echoed twice")
        values[fields[1]] = value
    return values


def need(values, names, name="deck"):
    missing = [key for key in names if key not in values]
    if missing:
        raise BenchError(f"{name}: no result for {', '.join(missing)}")
    return [values[key] for key in names]


def level(env, value):
    return env["vdd"] if value else 0.0


def code_sources(env, codes):
    """Logic outputs as DC levels behind 1 kohm, as a standard cell drives them."""
    lines = []
    for name, value in codes.items():
        lines.append(f"vlg_{name} lg_{name} 0 {level(env, value):.4f}")
        lines.append(f"rlg_{name} lg_{name} {name} 1k")
    return "\n".join(lines)


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


# Filter, vwin and the multiplier's small-signal figures

def passives(run, env):
    """Filter elements from the admittance at vctrl, with vtune shorted and open."""
    vdd = env["vdd"]
    body = f"""vsup vdd 0 {vdd}
vhold hold 0 0
xshort vctrl_s vtune_s hold vdd 0 lpf
xopen vctrl_o vtune_o hold vdd 0 lpf
vac_s vctrl_s 0 dc 0.85 ac 1
vac_o vctrl_o 0 dc 0.85 ac 1
vts vtune_s 0 0.85
xmid vctrl_m vtune_m hold_m vdd 0 lpf
vhold_m hold_m 0 {vdd}
cm vctrl_m 0 1p"""
    control = """op
report vmid v(vctrl_m)
ac lin 1 1e3 1e3
report gs_low real(-i(vac_s))
report bs_low imag(-i(vac_s))
report bo_low imag(-i(vac_o))
ac lin 1 100e6 100e6
report gs_high real(-i(vac_s))
report bs_high imag(-i(vac_s))"""
    values = run.run("passives", body, control)
    vmid, gs_low, bs_low, bo_low, gs_high, bs_high = need(
        values, ["vmid", "gs_low", "bs_low", "bo_low", "gs_high", "bs_high"], "passives")
    return filter_elements(gs_low, bs_low, bo_low, gs_high, bs_high) | {"vmid_v": vmid}


def filter_elements(gs_low, bs_low, bo_low, gs_high, bs_high, f_low=1e3, f_high=100e6):
    """R1, C1, C2, R3 and C3 from the admittance at vctrl at a low and a high frequency.

    With vtune shorted, Y = sC2 + 1/(R1 + 1/sC1) + 1/R3: at the low frequency its real
    part is 1/R3 and its susceptance (C1 + C2)w, at the high one its real part is
    1/R1 + 1/R3 and its susceptance C2 w. With vtune open, C3 joins the low-frequency
    susceptance.
    """
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    if min(gs_low, bs_low, bo_low, gs_high, bs_high) <= 0 or gs_high <= gs_low:
        raise BenchError("filter admittance has the wrong sign or order")
    r3 = 1 / gs_low
    r1 = 1 / (gs_high - gs_low)
    c2 = bs_high / w_high
    c1 = bs_low / w_low - c2
    c3 = (bo_low - bs_low) / w_low
    values = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"filter element {name} comes out {value}")
    return values


# vctrl up through vhigh's threshold and down through vlow's, at 2 mV/us near each
WINDOW_RAMP = ((0, 0.85), (2e-6, 0.85), (10e-6, 1.1), (160e-6, 1.4), (180e-6, 0.6), (330e-6, 0.3))


def window_comparator(run, env):
    """vwin's thresholds where each flag asserts, from a slow ramp of vctrl.

    A DC sweep falls back on gmin stepping inside the hysteresis and can land on either
    branch, and the release points lie about 10 mV inside the window, so the model takes
    vhigh's rise on the way up and vlow's rise on the way down.
    """
    vdd = env["vdd"]
    ramp = " ".join(f"{time:g} {value:g}" for time, value in WINDOW_RAMP)
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vin vctrl 0 pwl({ramp})
xwin vctrl vdd nbias vlow vhigh vdd 0 vwin
cl_low vlow 0 5f
cl_high vhigh 0 5f"""
    control = f"""tran 20n {WINDOW_RAMP[-1][0]:g} 0 20n
meas tran t_high when v(vhigh)={vdd / 2} rise=1
meas tran t_low when v(vlow)={vdd / 2} rise=1
meas tran high find v(vctrl) at=t_high
meas tran low find v(vctrl) at=t_low
report vwin_high high
report vwin_low low
report vwin_t_high t_high
report vwin_t_low t_low"""
    values = run.run("vwin", body, control)
    low, high, t_low, t_high = need(values, ["vwin_low", "vwin_high", "vwin_t_low", "vwin_t_high"], "vwin")
    return window_thresholds(low, high, t_low, t_high)


def window_thresholds(low, high, t_low, t_high, ramp=WINDOW_RAMP):
    """The thresholds, refused unless vhigh rose on the way up and vlow on the way down."""
    top = max(range(len(ramp)), key=lambda index: ramp[index][1])
    if not ramp[0][0] < t_high < ramp[top][0] < t_low < ramp[-1][0]:
        raise BenchError(f"window comparator flags asserted at {t_high * 1e6:.1f} and {t_low * 1e6:.1f} us, "
                         f"not on the rising and falling ramps")
    bottom = min(value for _, value in ramp)
    if not bottom < low < high < ramp[top][1]:
        raise BenchError(f"window comparator thresholds {low:.3f} and {high:.3f} V are out of order "
                         f"or outside the ramp")
    return {"vwin_low_v": low, "vwin_high_v": high}


def multiplier_small_signal(run, env):
    """ILO tank resonance for each trim code, its Q with and without the ILO pair, and noise."""
    vdd = env["vdd"]
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vinp inp 0 dc {vdd / 2 + 0.45:.3f} ac 1
vinn inn 0 {vdd / 2 + 0.45:.3f}
xmult inp inn trim0 trim1 trim2 en nbias 0 0 0 0 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn inp inn mode en nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 100f
cl_n outn 0 100f
iac tankn tankp dc 0 ac 1
{code_sources(env, {"trim0": 0, "trim1": 0, "trim2": 0, "en": 1, "mode": 0})}"""
    control = ["set noaskquit"]
    for enable in (1, 0):
        control.append(f"alter vlg_en dc={level(env, enable):.4f}")
        for code in range(8):
            for bit in range(3):
                control.append(f"alter vlg_trim{bit} dc={level(env, (code >> bit) & 1):.4f}")
            control.append("ac lin 351 2.5e9 6.0e9")
            control.append(f"wrdata tank_{enable}_{code}.txt v(tankp,tankn)")
    control.append(f"alter vlg_en dc={vdd:.4f}")
    control += ["noise v(tankp,tankn) vinp lin 2 3.99e9 4e9", "setplot noise1",
                "report ilo_noise onoise_spectrum[1]", "report fpg_input inoise_spectrum[1]",
                "destroy all"]
    for mode, name in ((0, "x5"), (1, "fallback")):
        control += [f"alter vlg_mode dc={level(env, mode):.4f}", "noise v(outp,outn) vinp dec 10 1e6 5e10",
                    "setplot noise2", f"report out_{name} onoise_total", "destroy all"]
    values = run.run("ilo_ac", body, "\n".join(control))
    resonance = {}
    for enable in (1, 0):
        for code in range(8):
            f, response = read_ac(run.path(f"tank_{enable}_{code}.txt"))
            resonance[(enable, code)] = peak_and_q(f, np.abs(response))
    ilo_noise, fpg_input, out_x5, out_fb = need(values, ["ilo_noise", "fpg_input", "out_x5", "out_fallback"],
                                                "ilo_ac")
    return resonance, ilo_noise, fpg_input, {"x5": out_x5 ** 2, "fallback": out_fb ** 2}


def read_ac(path):
    """Frequency and one complex vector from a wrdata table, which names the real and the
    imaginary column alike."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if header[:1] != ["frequency"] or data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3:
        raise BenchError(f"{path} is not a frequency column and one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def peak_and_q(freq, magnitude):
    """Resonance and Q (centre over -3 dB width) of a magnitude response; the peak must be inside."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    index = int(np.argmax(magnitude))
    if index in (0, freq.size - 1):
        raise BenchError(f"tank peak at the sweep end ({freq[index] / 1e9:.3f} GHz)")
    half = magnitude[index] / math.sqrt(2)
    below = np.nonzero(magnitude[:index] < half)[0]
    above = np.nonzero(magnitude[index:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise BenchError("tank -3 dB points lie outside the sweep")
    lo = below[-1]
    hi = index + above[0]
    f_lo = np.interp(half, magnitude[lo:lo + 2], freq[lo:lo + 2])
    f_hi = np.interp(half, magnitude[hi - 1:hi + 1][::-1], freq[hi - 1:hi + 1][::-1])
    return {"f": float(freq[index]), "q": float(freq[index] / (f_hi - f_lo)), "peak": float(magnitude[index])}


def ilo_figures(resonance):
    """Trim table, the tank's own Q and the injection ratio from the ILO pair's loop gain.

    With the ILO pair on, the tank's impedance rises to Rp/(1 - G), so the loop gain
    is G = 1 - Z_off/Z_on at the code nearest the target. Below unity loop gain the
    injection ratio is eta = (1 - G)/G, so that (w_r/2Q)*eta/(1+eta) with the tank's
    own Q equals the half bandwidth of the tank with the pair on.
    """
    trims = [resonance[(1, code)]["f"] for code in range(8)]
    code = int(np.argmin([abs(f - TRIM_TARGET) for f in trims]))
    on, off = resonance[(1, code)], resonance[(0, code)]
    gain = 1 - off["peak"] / on["peak"]
    if not 0 < gain < 1:
        raise BenchError(f"ILO loop gain {gain:.3f} at trim code {code} is outside 0 to 1")
    q_own = on["q"] * (1 - gain)
    largest = max(1 - resonance[(0, index)]["peak"] / resonance[(1, index)]["peak"] for index in range(8))
    return {"trims": trims, "code": code, "gain": gain, "q": q_own, "eta": (1 - gain) / gain,
            "q_on": on["q"], "z_on": on["peak"], "gain_max": largest}


# Pump and detector

def pump(run, env, icp_bits):
    """Pump current for each code, up and down, into vctrl held at vmid, and its noise."""
    vdd = env["vdd"]
    codes = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    codes.update(bits(0, icp_bits, "icp"))
    icp_ports = " ".join(f"icp{index}" for index in range(icp_bits))
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
xcp up upb dn dnb icp {icp_ports} vctrl vdd 0 cp
vhold held 0 dc 0.85 ac 1
rsense held vctrl 0.01 noisy=0
{code_sources(env, codes)}"""
    control = []
    for code in range(2 ** icp_bits):
        for bit in range(icp_bits):
            control.append(f"alter vlg_icp{bit} dc={level(env, (code >> bit) & 1):.4f}")
        for name, state in (("up", (1, 0, 0, 1)), ("dn", (0, 1, 1, 0))):
            for port, value in zip(("up", "upb", "dn", "dnb"), state):
                control.append(f"alter vlg_{port} dc={level(env, value):.4f}")
            control.append("op")
            control.append(f"report i{name}_{code} i(vhold)")
    return body, control


def pump_figures(values, icp_bits):
    currents = []
    for code in range(2 ** icp_bits):
        up, dn = need(values, [f"iup_{code}", f"idn_{code}"], "pump")
        # up pushes current into vctrl and on into vhold's positive node
        up, dn = up, -dn
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump code {code}: up {up:.3e} A, down {dn:.3e} A")
        currents.append((up, dn))
    return currents


def pump_run(run, env, icp_bits, nominal_code):
    body, control = pump(run, env, icp_bits)
    for bit in range(icp_bits):
        control.append(f"alter vlg_icp{bit} dc={level(env, (nominal_code >> bit) & 1):.4f}")
    for port, value in zip(("up", "upb", "dn", "dnb"), (1, 0, 1, 0)):
        control.append(f"alter vlg_{port} dc={level(env, value):.4f}")
    control.append("noise v(held,vctrl) vhold dec 1 1e4 1e8")
    control.append("setplot noise1")
    control.append("report noise_10k onoise_spectrum[0]")
    control.append("report noise_100m onoise_spectrum[4]")
    values = run.run("pump", body, "\n".join(control))
    currents = pump_figures(values, icp_bits)
    low, high = need(values, ["noise_10k", "noise_100m"], "pump")
    white = (high / 0.01) ** 2
    flicker = (low / 0.01) ** 2 - white
    corner = max(flicker, 0.0) * 1e4 / white
    return currents, white, corner


def detector(run, env, icp_bits, nominal_code):
    """Static offset, reset pulse and lock window of the pfd and pump, vctrl held at vmid."""
    vdd = env["vdd"]
    period = 1 / FREF
    # cycles: settle, offsets for the zero-charge phase, then growing errors for the window;
    # the flag is taken again at every pulse, so the widths need no quiet cycle between them
    errors = [0, 0, -40e-12, 40e-12, 0]
    window = [0.6e-9 + 0.2e-9 * k for k in range(9)]
    plan = errors + window
    ref_points, fb_points = [(0.0, 0.0)], [(0.0, 0.0)]
    first = 5e-9
    for cycle, error in enumerate(plan):
        edge = first + cycle * period
        for points, at in ((ref_points, edge), (fb_points, edge + error)):
            points += [(at - 50e-12, 0.0), (at + 50e-12, vdd), (at + period / 2 - 50e-12, vdd),
                       (at + period / 2 + 50e-12, 0.0)]
    ref = " ".join(f"{t:.6e} {v:.4f}" for t, v in ref_points)
    fbs = " ".join(f"{t:.6e} {v:.4f}" for t, v in fb_points)
    icp_ports = " ".join(f"icp{index}" for index in range(icp_bits))
    stop = first + len(plan) * period
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
vref refs 0 pwl({ref})
rref refs ref 50
vfb fbs 0 pwl({fbs})
rfb fbs fb 50
xpfd ref fb up upb dn dnb lock_wide hold vdd 0 pfd
cl_wide lock_wide 0 5f
xcp up upb dn dnb icp {icp_ports} vctrl vdd 0 cp
vhold vctrl 0 0.85
{code_sources(env, {**bits(nominal_code, icp_bits, "icp"), "hold": 0})}
.ic v(xpfd.yu)=0 v(xpfd.yd)=0"""
    # The lock flag of a pulse near the window follows the step: 200 ps steps flagged
    # 0.6 ns at ff, where 50 and 100 ps steps did not at tt, ss and ff.
    control = f"""tran 2p {stop:.4e} 0 100p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(lock_wide) i(vhold)"""
    run.run("pfd", body, control)
    data = loopmeas.read_table(run.path("pfd.txt"))
    return detector_figures(data, vdd, first, period, errors, window)


def trapezoid(values, times):
    values = np.asarray(values, dtype=float)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def detector_figures(data, vdd, first, period, errors, window):
    t = data["time"]
    current = -data["i(vhold)"]
    charge = []
    for cycle in range(len(errors) + len(window)):
        start = first + cycle * period - 1e-9
        stop = start + period
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 4:
            raise BenchError(f"pfd run: no samples in cycle {cycle}")
        charge.append(trapezoid(current[inside], t[inside]))
    early, late = charge[2], charge[3]
    if not early > late:
        raise BenchError(f"pump charge does not fall with fb lag ({early:.3e} C early, {late:.3e} C late)")
    offset = -40e-12 + 80e-12 * early / (early - late)

    resets = [width for start, width in loopmeas.pulse_widths(t, data["v(dn)"], vdd / 2)
              if first + 1 * period - 1e-9 < start < first + 2 * period - 1e-9]
    if not resets:
        raise BenchError("pfd run: no DN pulse at zero phase error")
    reset = float(np.median(resets))

    flagged = []
    for index, width in enumerate(window):
        cycle = len(errors) + index
        at = first + cycle * period + 0.8 * period
        flagged.append(bool(np.interp(at, t, data["v(lock_wide)"]) > vdd / 2))
    return {"pfd_offset_s": offset, "pfd_reset_s": reset,
            "lock_window_s": lock_window(window, flagged), "charge_late": late, "charge_early": early}


def lock_window(widths, flagged):
    """Midpoint between the widest pulse that did not flag and the narrowest that did."""
    if not any(flagged) or all(flagged):
        raise BenchError(f"lock window outside {widths[0] * 1e9:.2f} to {widths[-1] * 1e9:.2f} ns")
    first = flagged.index(True)
    if first == 0 or not all(flagged[first:]) or any(flagged[:first]):
        raise BenchError(f"lock window flags are not monotonic: {flagged}")
    return (widths[first - 1] + widths[first]) / 2


# Oscillator

def light_oscillator(env, load, vtune_source, codes, extra=""):
    """vco, coil and oscbuf wired as in osc_core; the divider and the multiplier are
    replaced by their measured input capacitance, because the divider's edges take
    two thirds of the run time and do not move the tank. The tank starts from a 10 mV
    kick, which puts 3 mA through the coil's series loss at first but halves the
    start-up at ss."""
    return f"""vsup vsupply 0 {env['vdd']}
rsupply vsupply vdd 0.01
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
{vtune_source}
xvco tankp tankn vtune band0 band1 band2 band3 en vdd 0 vco
xcoil tankp tankn vdd 0 coil_vco
xbuf tankp tankn oscp oscn nbias en vdd 0 oscbuf
cw_tankp tankp 0 8f
cw_tankn tankn 0 8f
cl_oscp oscp 0 {25e-15 + load:.4e}
cl_oscn oscn 0 {25e-15 + load:.4e}
{code_sources(env, codes)}
{extra}
.ic v(tankp)={env['vdd'] + 0.005:.4f} v(tankn)={env['vdd'] - 0.005:.4f}"""


def buffer_load(run, env):
    """Input capacitance that div8, the idle multiplier and outbuf present at oscp."""
    vdd = env["vdd"]
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vp oscp 0 dc {vdd - 0.3:.3f} ac 1
vn oscn 0 dc {vdd - 0.3:.3f}
xdiv oscp oscn nbias vdd fb d200 vdd 0 div8
xmult oscp oscn 0 0 0 0 nbias 0 0 0 0 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn vdd vdd nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_fb fb 0 10f
cl_p outp 0 100f
cl_n outn 0 100f"""
    control = """ac lin 1 800e6 800e6
report load imag(-i(vp))"""
    (susceptance,) = need(run.run("loads", body, control), ["load"], "loads")
    load = susceptance / (2 * math.pi * 800e6)
    if not 0 < load < 2e-12:
        raise BenchError(f"buffer load {load:.3e} F is implausible")
    return load


def band_codes(band, enable=1):
    codes = bits(band, 4, "band")
    codes["en"] = enable
    return codes


def bands(run, env, load, vmid):
    """Frequency of all 16 bands at two vtune points, each point from its own start.

    vtune is held from the operating point on, so the varactor gates sit at their
    settled bias. A step inside the run is followed through the bias network for
    more than 50 ns, and a read 8 ns after it gave 87 % of the settled gain at tt.
    vtune is driven through 2 kohm like R3. The 25 ps steps (50 a cycle) read every
    band about 0.13 % low, the trapezoidal rule's own error, and leave the gain alone.
    """
    low, high = vmid - VTUNE_SPAN, vmid + VTUNE_SPAN
    source = f"vtune vtsrc 0 {low:.4f}\nrtune vtsrc vtune 2k"
    body = light_oscillator(env, load, source, band_codes(0))
    # A transient that follows another in the same session starts from a different state
    # (band 0 at 0.15 V above vmid read 0.29 MHz high at tt), so each one follows a reset,
    # which also undoes every alter.
    control = []
    for band in range(16):
        for name, value in (("low", low), ("high", high)):
            control.append("reset")
            control += [f"alter vlg_band{bit} dc={level(env, (band >> bit) & 1):.4f}" for bit in range(4)]
            control += [f"alter vtune dc={value:.4f}", f"tran 2p {BAND_WINDOW[1]:.4e} 0 25p",
                        f"wrdata band_{band}_{name}.txt v(tankp) v(tankn)", "destroy all"]
    # reltol 1e-3 cuts the deck by a fifth and moved the preset band's gain by 0.04 % at tt
    run.run("bands", body, "\n".join(control), reltol=1e-3)
    found, drifts = [], []
    for band in range(16):
        pair = []
        for name in ("low", "high"):
            data = loopmeas.read_table(run.path(f"band_{band}_{name}.txt"))
            tank = data["v(tankp)"] - data["v(tankn)"]
            pair.append(settled_frequency(data["time"], tank, *BAND_WINDOW))
        found.append(tuple(f for f, _ in pair))
        drifts.append(max(abs(d) for _, d in pair))
    return found, drifts, low, high


def settled_frequency(t, signal, start, stop):
    """Mean frequency over the rising crossings in a window, and how far the second
    half of its periods runs from the first (Hz)."""
    edges = loopmeas.rising_edges(t, signal, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 5:
        raise BenchError(f"{edges.size} crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    return (edges.size - 1) / (edges[-1] - edges[0]), second - first


def check_settled(drifts, usable, limit=BAND_DRIFT):
    """Refuses a usable band whose frequency still moves in its read window. Bands far
    from the lock range start more slowly and only feed the band search."""
    worst = max(usable, key=lambda band: drifts[band])
    if drifts[worst] > limit:
        raise BenchError(f"band {worst} still moves by {drifts[worst] / 1e6:.3f} MHz in its read window")
    return worst


def tuning_curves(run, env, load, bands, name):
    """Frequency of each band at every CURVE_VOLTS point, each point from its own start, as in
    bands(). The lock points read the gain off these curves."""
    source = f"vtune vtsrc 0 {CURVE_VOLTS[0]:.4f}\nrtune vtsrc vtune 2k"
    body = light_oscillator(env, load, source, band_codes(0))
    control = []
    for band in bands:
        for index, value in enumerate(CURVE_VOLTS):
            control.append("reset")
            control += [f"alter vlg_band{bit} dc={level(env, (band >> bit) & 1):.4f}" for bit in range(4)]
            control += [f"alter vtune dc={value:.4f}", f"tran 2p {BAND_WINDOW[1]:.4e} 0 25p",
                        f"wrdata {name}_{band}_{index}.txt v(tankp) v(tankn)", "destroy all"]
    run.run(name, body, "\n".join(control), reltol=1e-3)
    curves = {}
    for band in bands:
        freqs = []
        for index in range(len(CURVE_VOLTS)):
            data = loopmeas.read_table(run.path(f"{name}_{band}_{index}.txt"))
            freqs.append(settled_frequency(data["time"], data["v(tankp)"] - data["v(tankn)"], *BAND_WINDOW)[0])
        curves[band] = lockpoints.Curve(CURVE_VOLTS, freqs)
    return curves


def band_table(low, high, v_low, v_high, vmid):
    """Frequency at vmid and gain of each band from two vtune points."""
    table = []
    for f_low, f_high in zip(low, high):
        gain = (f_high - f_low) / (v_high - v_low)
        if not gain > 0:
            raise BenchError(f"oscillator gain {gain:.3e} Hz/V is not positive")
        table.append((f_low + gain * (vmid - v_low), gain))
    return table


def pick_band(table, target=NDIV * FREF):
    return int(np.argmin([abs(f - target) for f, _ in table]))


def usable_bands(table, vlow=0.4, vhigh=1.3, vmid=0.85, span=LOCK_RANGE):
    """Bands that can hold any oscillator frequency of the lock range inside vtune 0.4 to 1.3 V."""
    found = [band for band, (f, gain) in enumerate(table)
             if f + gain * (vlow - vmid) <= span[1] and f + gain * (vhigh - vmid) >= span[0]]
    if not found:
        raise BenchError("no band reaches the lock range")
    return found


def step_run(run, env, load, band, vmid):
    """vtune step for its load and the varactor network, then a supply step for pushing."""
    vdd = env["vdd"]
    t_step, t_supply, stop = 25e-9, 75e-9, 110e-9
    source = (f"vtune vtsrc 0 pwl(0 {vmid:.4f} {t_step:.4e} {vmid:.4f} {t_step + 20e-12:.4e} {vmid + 0.025:.4f})\n"
              f"rtune vtsrc vtune 10")
    body = light_oscillator(env, load, source, band_codes(band))
    body = body.replace(f"vsup vsupply 0 {env['vdd']}",
                        f"vsup vsupply 0 pwl(0 {vdd} {t_supply:.4e} {vdd} {t_supply + 100e-12:.4e} {vdd + 0.03:.4f})")
    control = f"""tran 2p {stop:.4e} 0 10p
wrdata step.txt v(tankp) v(tankn) i(vtune)"""
    run.run("step", body, control)
    data = loopmeas.read_table(run.path("step.txt"))
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    before = loopmeas.frequency(t, tank, t_step - 10e-9, t_step)
    period = 1 / before
    times, charge = cycle_charge(t, -data["i(vtune)"], t_step, t_supply - 1e-9, period)
    base = np.interp(t_step - period, times, charge)
    fast_charge = (np.interp(t_step + 2 * period, times, charge) - base) / 0.025
    network = varactor_network(t, tank, t_step, t_supply - 1e-9, fast_charge)
    return network | {"pushing_hz_v": supply_pushing(t, tank, t_supply, 0.03)}


def supply_pushing(t, tank, t_supply, step):
    """Frequency change per volt of a supply step, against the 15 ns just before it, so that
    the earlier vtune step is not counted."""
    before = loopmeas.frequency(t, tank, t_supply - 15e-9, t_supply)
    after = loopmeas.frequency(t, tank, t_supply + 10e-9, t_supply + 30e-9)
    return (after - before) / step


def cycle_charge(t, current, start, stop, period):
    """Charge delivered from start, averaged over one oscillator period, sampled every period."""
    inside = (t >= start - 2 * period) & (t <= stop)
    tt, ii = t[inside], current[inside]
    cumulative = np.concatenate([[0.0], np.cumsum((ii[1:] + ii[:-1]) / 2 * np.diff(tt))])
    grid = np.arange(start - period, stop - period, period / 8)
    smooth = np.array([np.interp(np.linspace(g, g + period, 17), tt, cumulative).mean() for g in grid])
    return grid + period / 2, smooth


def varactor_network(t, tank, t_step, stop, load):
    """Bias network behind the varactors, fitted to the frequency response to a vtune step.

    The varactors (load, the charge that the step takes within two cycles) sit in series
    with rvar and cvar in parallel, so the oscillator first moves by cvar/(cvar + load) of
    its final step and then approaches it with tau = rvar*(cvar + load). Those two numbers
    are read from the frequency in 2.5 ns windows.
    """
    if not load > 0:
        raise BenchError(f"vtune takes {load:.3e} F")
    crossings = loopmeas.rising_edges(t, tank, 0.0)
    base = loopmeas.frequency(t, tank, t_step - 10e-9, t_step)
    starts = t_step + 0.5e-9 + 2.5e-9 * np.arange(int((min(stop, t_step + 40e-9) - t_step - 0.5e-9) / 2.5e-9))
    shift = []
    for start in starts:
        inside = crossings[(crossings >= start) & (crossings < start + 2.5e-9)]
        if inside.size < 2:
            raise BenchError("too few crossings after the vtune step")
        shift.append((inside.size - 1) / np.ptp(inside) - base)
    shift = np.array(shift)
    x = starts + 1.25e-9 - t_step
    best = None
    # a lag shorter than the 2.5 ns windows cannot be told from a jump, so it reads as none
    for tau in np.geomspace(2e-9, 100e-9, 200):
        basis = np.column_stack([np.ones_like(x), -np.exp(-x / tau)])
        coef = np.linalg.lstsq(basis, shift, rcond=None)[0]
        error = float(np.sum((basis @ coef - shift) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coef)
    _, tau, (final, lag) = best
    if not final > 0:
        raise BenchError("the oscillator does not follow a rising vtune step")
    ratio = min((final - lag) / final, 0.995)
    if ratio < 0.2:
        raise BenchError(f"the oscillator takes only {ratio:.2f} of a vtune step at once")
    cvar = load * ratio / (1 - ratio)
    return {"cvtune_f": load, "cvar_f": cvar, "rvar_ohm": tau / (cvar + load), "fast_share": ratio}


def bias_run(run, env, load, band, vmid):
    """The network behind the varactors from an AC sweep of vtune with the oscillator off.

    Every element behind the varactors is a resistor or a MIM capacitor, so the
    operating point gives them as they are in oscillation. The admittance from
    the gate node to ground is the vtune current over the gate voltage.
    """
    source = f"vtune vtune 0 dc {vmid:.4f} ac 1"
    body = light_oscillator(env, load, source, band_codes(band, enable=0))
    control = f"""ac dec 10 1e3 1e8
wrdata bias.txt v(xvco.varp) i(vtune)"""
    run.run("bias", body, control)
    try:
        data = np.loadtxt(run.path("bias.txt"), skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the bias sweep: {error}") from error
    if data.shape[1] != 5 or data.shape[0] < 20:
        raise BenchError("the bias sweep is not a frequency column and two complex vectors")
    freq = data[:, 0]
    gate = data[:, 1] + 1j * data[:, 2]
    current = -(data[:, 3] + 1j * data[:, 4])
    return fit_bias(freq, current / gate)


def bias_admittance(freq, cvar, rvar, rbias, cbias):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * cvar + 1 / (rvar + 1 / (1 / rbias + s * cbias))


def fit_bias(freq, admittance, rounds=40):
    """cvar, rvar, rbias and cbias of the gate node's admittance to ground.

    The top of the sweep gives cvar and rvar with the bias node shorted by its
    decoupling and the bottom gives rvar + rbias. cbias starts at the value that
    puts its corner against rvar at 1 MHz, and a damped Gauss-Newton fit on the
    logarithms of the four values does the rest.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 8 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(admittance)):
        raise BenchError("the bias admittance needs an increasing sweep of finite values")
    w_top = 2 * math.pi * freq[-1]
    rvar = 1 / admittance[-1].real if admittance[-1].real > 0 else math.nan
    cvar = admittance[-1].imag / w_top
    rbias = (1 / admittance[0]).real - rvar
    w_mid = 2 * math.pi * 1e6
    cbias = 1 / (w_mid * rvar) if rvar > 0 else math.nan
    start = np.array([cvar, rvar, rbias, cbias])
    if not np.all(np.isfinite(start)) or np.any(start <= 0):
        raise BenchError(f"the bias admittance gives no starting point: {start}")
    x = np.log(start)

    def residual(values):
        ratio = bias_admittance(freq, *np.exp(values)) / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    damping = 1e-3
    error = residual(x)
    for _ in range(rounds):
        jacobian = np.column_stack([(residual(x + step) - error) / 1e-6
                                    for step in np.eye(4) * 1e-6])
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(x + move)
        if trial @ trial < error @ error:
            x, error, damping = x + move, trial, damping / 3
        else:
            damping *= 10
    worst = float(np.max(np.abs(error)))
    if worst > 0.02:
        raise BenchError(f"the bias network fits the sweep only to {worst * 100:.1f} %")
    cvar, rvar, rbias, cbias = (float(value) for value in np.exp(x))
    return {"cvar_f": cvar, "rvar_ohm": rvar, "rbias_ohm": rbias, "cbias_f": cbias, "fit_error": worst}


def varactor_load(charge, bias):
    """The varactors' own capacitance from the charge a vtune step takes at once.

    At first the step charges the varactors in series with the gate node's
    capacitance, so the charge is that of the two in series.
    """
    if not 0 < charge < bias["cvar_f"]:
        raise BenchError(f"vtune takes {charge:.3e} F at once, against {bias['cvar_f']:.3e} F behind it")
    return charge * bias["cvar_f"] / (bias["cvar_f"] - charge)


def step_shares(net, times=(57e-9, 5e-6)):
    """Share of a vtune step across the varactors at once and at each of the given times.

    At the step the gate node takes cvtune/(cvtune + cvar) of it, and then the gate
    and bias nodes relax through rvar and rbias.
    """
    c_gate = net["cvtune_f"] + net["cvar_f"]
    g_var, g_bias = 1 / net["rvar_ohm"], 1 / net["rbias_ohm"]
    system = np.array([[-g_var / c_gate, g_var / c_gate],
                       [g_var / net["cbias_f"], -(g_var + g_bias) / net["cbias_f"]]])
    start = np.array([net["cvtune_f"] / c_gate, 0.0])
    rates, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, start)
    shares = [1 - start[0]]
    for at in times:
        gate = (vectors @ (weights * np.exp(rates * at)))[0]
        shares.append(float(1 - gate.real))
    return shares


# Impulse sensitivity and device noise of the oscillator

def kick_times(period, count=KICKS, spacing=KICK_CYCLES, start=START_TIME + 5e-9):
    """One kick every spacing cycles, each a further 1/count of a cycle along."""
    return [start + k * spacing * period + (k / count) * period for k in range(count)]


def isf_run(run, env, load, band, vmid, period, amplitude, node_cap):
    times = kick_times(period)
    charge = KICK_SHARE * node_cap * amplitude / 2
    height = charge / KICK_WIDTH
    points = ["0 0"]
    for at in times:
        points += [f"{at:.6e} 0", f"{at + 1e-12:.6e} {height:.5e}", f"{at + 1e-12 + KICK_WIDTH:.6e} {height:.5e}",
                   f"{at + 2e-12 + KICK_WIDTH:.6e} 0"]
    source = f"vtune vtsrc 0 {vmid:.4f}\nrtune vtsrc vtune 100"
    kick = f"ikick 0 tankp pwl({' '.join(points)})"
    body = light_oscillator(env, load, source, band_codes(band), kick)
    stop = times[-1] + KICK_CYCLES * period
    # 12 kicks at 8 ps steps in place of 20 at 6 ps moved the oscillator's noise by 1 % at tt
    control = f"""tran 1p {stop:.4e} 0 8p
wrdata isf.txt v(tankp) v(tankn)"""
    run.run("isf", body, control)
    data = loopmeas.read_table(run.path("isf.txt"))
    return data, times, charge * (KICK_WIDTH + 1e-12) / KICK_WIDTH


def sensitivity(t, tank, kicks, charge, period):
    """Phase shift per coulomb, and the kick's phase from the last rising crossing.

    Crossings from 4 cycles before each kick set a straight line; crossings 6 to 9
    cycles after it give the shift against that line, once the amplitude has recovered.
    """
    crossings = loopmeas.rising_edges(t, tank, 0.0)
    phases, shifts = [], []
    for at in kicks:
        before = crossings[(crossings > at - 4.2 * period) & (crossings < at)]
        after = crossings[(crossings > at + 5.8 * period) & (crossings < at + 9.8 * period)]
        if before.size < 3 or after.size < 3:
            raise BenchError(f"too few crossings around the kick at {at * 1e9:.2f} ns")
        index = np.arange(before.size)
        slope, intercept = np.polyfit(index, before, 1)
        numbers = np.round((after - before[0]) / slope)
        delay = float(np.mean(after - (intercept + slope * numbers)))
        phases.append(2 * math.pi * ((at - before[-1]) / slope % 1.0))
        shifts.append(-2 * math.pi * delay / slope / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order]


def noise_points(data, period, start):
    """Tank node voltages at ISF_POINTS evenly spaced phases of one clean cycle."""
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    crossings = loopmeas.rising_edges(t, tank, 0.0)
    crossings = crossings[crossings < start - period]
    if crossings.size < 2:
        raise BenchError("no clean cycle before the first kick")
    first, last = crossings[-2], crossings[-1]
    points = []
    for k in range(ISF_POINTS):
        at = first + (last - first) * k / ISF_POINTS
        points.append((2 * math.pi * k / ISF_POINTS, float(np.interp(at, t, data["v(tankp)"])),
                       float(np.interp(at, t, data["v(tankn)"]))))
    return points


def noise_run(run, env, load, band, vmid, points):
    """Current noise into tankp with the tank held at each bias point of the cycle,
    and the buffer's output noise with the tank at the crossing."""
    vdd = env["vdd"]
    source = f"vtune vtsrc 0 {vmid:.4f}\nrtune vtsrc vtune 100"
    hold = f"""vfp fp 0 dc {points[0][1]:.4f} ac 1
rsp fp tankp 0.01 noisy=0
vfn fn 0 {points[0][2]:.4f}
rsn fn tankn 0.01 noisy=0"""
    body = light_oscillator(env, load, source, band_codes(band), hold)
    control = []
    for index, (_, vp, vn) in enumerate(points):
        control += [f"alter vfp dc={vp:.5f}", f"alter vfn dc={vn:.5f}", "noise v(fp,tankp) vfp dec 1 1e5 1e9", "setplot noise1",
                    f"report n{index}_low onoise_spectrum[0]", f"report n{index}_mid onoise_spectrum[2]",
                    f"report n{index}_high onoise_spectrum[4]", "destroy all"]
    common = (points[0][1] + points[0][2]) / 2
    control += [f"alter vfp dc={common:.5f}", f"alter vfn dc={common:.5f}",
                "noise v(oscp,oscn) vfp dec 10 1e6 5e10", "setplot noise2",
                "report oscbuf_total onoise_total"]
    values = run.run("osc_noise", body, "\n".join(control))
    density = []
    for index in range(len(points)):
        low, mid, high = need(values, [f"n{index}_low", f"n{index}_mid", f"n{index}_high"], "osc_noise")
        density.append(((low / 0.01) ** 2, (mid / 0.01) ** 2, (high / 0.01) ** 2))
    (oscbuf_total,) = need(values, ["oscbuf_total"], "osc_noise")
    return density, oscbuf_total ** 2


def oscillator_noise(phases, shifts, points, density):
    """Oscillator S_phi at 1 MHz and its flicker corner, from the ISF and the noise at each phase.

    White noise is taken at 1 GHz, near the carrier where it upconverts. The flicker
    part is the excess at 100 kHz over 10 MHz, which removes the coil's own white noise
    at low frequency. Both tank nodes count, with the same function half a cycle apart.
    """
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    sens = np.interp(grid, phases, shifts, period=2 * math.pi)
    point_phases = np.array([p[0] for p in points])
    white = np.array([d[2] for d in density])
    flicker = np.array([max(d[0] - d[1], 0.0) for d in density])
    if not np.all(white > 0):
        raise BenchError("tank noise is not positive at every bias point")
    peak = white.max()
    alpha2 = np.interp(grid, point_phases, white / peak, period=2 * math.pi)
    effective = sens * np.sqrt(alpha2)
    rms2 = float(np.mean(effective ** 2))
    flicker_peak = flicker.max()
    if flicker_peak > 0:
        beta2 = np.interp(grid, point_phases, flicker / flicker_peak, period=2 * math.pi)
        dc2 = float(np.mean(sens * np.sqrt(beta2)) ** 2)
    else:
        dc2 = 0.0
    level_1m = 2 * rms2 * peak / (8 * math.pi ** 2 * 1e6 ** 2)
    # flicker current density is flicker_peak at 100 kHz, so its level at 1 MHz offset
    # is (dc2 * flicker_peak * 1e5 / f) / (8 pi^2 f^2), written as a corner on the white line
    corner = (dc2 * flicker_peak * 1e5) / (rms2 * peak) if rms2 > 0 else math.inf
    return {"vco_sphi_1mhz": 2 * level_1m, "vco_corner_hz": corner, "isf_rms": math.sqrt(rms2),
            "isf_dc": math.sqrt(dc2)}


def edge_sphi(noise_total_v, slew, carrier):
    """White phase spectrum at the carrier of an edge with the given rms noise and slew,
    two edges a cycle."""
    sigma = noise_total_v / slew
    return (2 * math.pi * carrier) ** 2 * sigma ** 2 / carrier


def max_slew(t, signal, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples for a slew")
    return float(np.max(np.abs(np.diff(signal[inside]) / np.diff(t[inside]))))


def divider_run(run, env, band, vmid):
    """The whole oscillator block with its real loads: divider delay and the slews at
    oscbuf, fb and the fallback output."""
    vdd = env["vdd"]
    codes = band_codes(band)
    codes.update({"mode": 1, "en_out": 1})
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vtsrc 0 {vmid:.4f}
rtune vtsrc vtune 100
xosc vtune band0 band1 band2 band3 en nbias oscp oscn fb d200 vdd 0 osc_core
xmult oscp oscn 0 0 0 0 nbias 0 0 0 0 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn mode en_out nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_fb fb 0 10f
cl_p outp 0 100f
cl_n outn 0 100f
{code_sources(env, codes)}
.ic v(xosc.tankp)={vdd + 0.005:.4f} v(xosc.tankn)={vdd - 0.005:.4f}"""
    # The 5 mV kick brings the tank within 5 % of its swing by 14 ns at ss. The run then
    # holds one fb period after 12 ns and a little more, so the divider's own delay can
    # never push the edge out. reltol 1e-3 moved no figure of this run by more than 0.3 %.
    settled, stop = 12e-9, 23e-9
    control = f"""tran 2p {stop:.4e} 0 10p
wrdata divider.txt v(xosc.tankp) v(xosc.tankn) v(oscp) v(oscn) v(fb) v(outp) v(outn)"""
    run.run("divider", body, control, reltol=1e-3)
    data = loopmeas.read_table(run.path("divider.txt"))
    t = data["time"]
    tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
    crossings = loopmeas.rising_edges(t, tank, 0.0)
    fb = loopmeas.rising_edges(t, data["v(fb)"], vdd / 2, vdd / 10)
    fb = fb[fb > settled]
    if fb.size < 1:
        raise BenchError(f"no fb edge after {settled * 1e9:.0f} ns")
    period = 1 / loopmeas.frequency(t, tank, settled, stop)
    delays = [edge - crossings[crossings < edge][-1] for edge in fb]
    return {"div_delay_s": float(np.mean(delays)), "period": period,
            "slew_osc": max_slew(t, data["v(oscp)"] - data["v(oscn)"], settled + 2e-9, stop),
            "slew_fb": max_slew(t, data["v(fb)"], settled, stop),
            "slew_out_fb": max_slew(t, data["v(outp)"] - data["v(outn)"], settled + 2e-9, stop),
            "amp_osc": float(np.max(np.abs(tank[t > settled + 2e-9])))}


def ilfm_run(run, env, amplitude, trim):
    """oscbuf driven by an 800 MHz sine through 100 ohm, the multiplier at its trim code and
    outbuf: the ILO's fifth-harmonic amplitude and the output slew."""
    vdd = env["vdd"]
    codes = bits(trim, 3, "trim")
    codes.update({"en": 1, "mode": 0})
    stop = 14e-9
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vsp sp 0 sin({vdd} {amplitude / 2:.4f} 800e6)
vsn sn 0 sin({vdd} {-amplitude / 2:.4f} 800e6)
rsp sp inp 100
rsn sn inn 100
xbuf inp inn oscp oscn nbias en vdd 0 oscbuf
xmult oscp oscn trim0 trim1 trim2 en nbias 0 0 0 0 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn mode en nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_osc oscp 0 60f
cl_osn oscn 0 60f
cl_p outp 0 100f
cl_n outn 0 100f
{code_sources(env, codes)}"""
    control = f"""tran 1p {stop:.4e} 0 5p
wrdata ilfm.txt v(tankp) v(tankn) v(outp) v(outn)"""
    run.run("ilfm", body, control)
    data = loopmeas.read_table(run.path("ilfm.txt"))
    t = data["time"]
    start = stop - 5e-9
    fifth = harmonic(t, data["v(tankp)"] - data["v(tankn)"], 4e9, start, stop)
    return {"pk_amp_v": fifth, "slew_out_x5": max_slew(t, data["v(outp)"] - data["v(outn)"], start, stop)}


def harmonic(t, signal, freq, start, stop):
    """Amplitude of one line over a whole number of its periods, from a uniform resampling."""
    cycles = math.floor((stop - start) * freq)
    if cycles < 2:
        raise BenchError("too short a window for a harmonic")
    grid = np.linspace(start, start + cycles / freq, cycles * 64, endpoint=False)
    values = np.interp(grid, t, signal)
    return float(2 * abs(np.mean(values * np.exp(-2j * math.pi * freq * grid))))


def detector_thresholds(run, env, amp_v):
    """Floor and margin of the peak detector as tank amplitudes, for pk_thr_v_0 and pk_thr_v_1,
    from one DC sweep of the differential input scaled by the pre-amplifier's gain at 4 GHz over
    its gain at 1 MHz. The comparator's own offset is left out.

    With the hold cleared to the replica, a code passes once the margin tap (cmp) rises to
    the replica, and that input is the floor. A hold loaded at amp_v sits at the peak node's
    level there, and the input at which cmp reaches that level, less amp_v, is the margin.
    """
    vdd = env["vdd"]
    body = f"""vsup vdd 0 {vdd}
xiref vdd nbias icp vdd 0 iref
rsink icp vdd 60k
vcm cm 0 {vdd}
vd vd 0 dc 0 ac 1
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
xpk inp inn sample clear en nbias pk_hi vdd 0 pkdet
{code_sources(env, {"sample": 0, "clear": 1, "en": 1})}"""
    control = ["ac lin 1 1e6 1e6", "report gain_low mag(v(xpk.amp_p,xpk.amp_n))",
               "ac lin 1 4e9 4e9", "report gain_high mag(v(xpk.amp_p,xpk.amp_n))",
               "destroy all", "dc vd 0 0.3 0.001",
               "let floor_margin = v(xpk.cmp) - v(xpk.rep)",
               "meas dc trip_floor when floor_margin=0 cross=1", "report trip_floor trip_floor"]
    values = run.run("pkdet", body, "\n".join(control))
    gain_low, gain_high = need(values, ["gain_low", "gain_high"], "pkdet")
    scale = gain_low / gain_high
    held = amp_v / scale
    control += [f"meas dc pk_held find v(xpk.pk) at={held:.6f}", "let over = v(xpk.cmp) - pk_held",
                "meas dc trip_margin when over=0 cross=1", "report trip_margin trip_margin"]
    values = run.run("pkdet", body, "\n".join(control))
    floor, margin = need(values, ["trip_floor", "trip_margin"], "pkdet")
    figures = [floor * scale, (margin - held) * scale]
    if not all(value > 0 for value in figures):
        raise BenchError(f"the detector's floor and margin read {figures[0]:.4f} and {figures[1]:.4f} V")
    return figures


# Loop figures, spur and the parameter file

def loop_cases(params, table, usable, codes):
    """Figures of each usable band at the icp code that the logic's table gives it."""
    net = loop.network(params)
    currents = loop.series(params, "icp_a")
    cases = []
    for band in usable:
        kvco = table[band][1]
        code = codes[band]
        if not 0 <= code < len(currents):
            raise loop.ModelError(f"band {band} has icp code {code}, outside the pump's {len(currents)} codes")
        icp = currents[code]
        case = loop.loop_figures(net, icp, kvco, 0.5 / params["fref_hz"])
        case.update({"band": band, "kvco": kvco, "icp": icp, "code": code})
        cases.append(case)
    return cases


def lock_point_cases(params, curves, table, vmid, window, codes, references=LOCK_REFERENCES):
    """Loop figures at every lock point that calibration can leave, with the gain of the
    curve at that vtune and the icp code of the band the loop ends on."""
    vmid_freqs = [curves[band].at(vmid)[0] if band in curves else f for band, (f, _) in enumerate(table)]
    points = lockpoints.lock_points(curves, vmid_freqs, references, window["vwin_low_v"], window["vwin_high_v"])
    net = loop.network(params)
    currents = loop.series(params, "icp_a")
    cases = []
    for point in points:
        band, vtune = point["band"], point["vtune"]
        gain = curves[band].at(vtune)[1]
        if not gain > 0:
            raise BenchError(f"band {band} has no tuning gain at its lock point {vtune:.3f} V")
        icp = currents[codes[band]]
        case = loop.loop_figures(net, icp, gain, 0.5 / point["fref"])
        cases.append(dict(point, **case, kvco=gain, icp=icp, code=codes[band]))
    return cases


def lock_point_summary(cases):
    """One line a band the loop can end on: its lock points' vtune and gain spans and worst figures."""
    lines = []
    for band in sorted({case["band"] for case in cases}):
        own = [case for case in cases if case["band"] == band]
        vtunes = [case["vtune"] for case in own]
        gains = [case["kvco"] / 1e6 for case in own]
        lines.append(f"  band {band:2d}: vtune {min(vtunes):.3f} to {max(vtunes):.3f} V, "
                     f"{min(gains):.1f} to {max(gains):.1f} MHz/V, icp code {own[0]['code']}, "
                     f"at most {max(case['peaking_db'] for case in own):.2f} dB, "
                     f"{min(case['fc_hz'] for case in own) / 1e6:.2f} to {max(case['fc_hz'] for case in own) / 1e6:.2f} MHz, "
                     f"at least {min(case['pm_deg'] for case in own):.1f} deg")
    return lines


def spur(params, icp, mismatch, reset, kvco, corner_hz):
    """Reference spur at 800 MHz and 4 GHz from the pump's mismatch in lock.

    In lock the two sources' charges cancel, so the larger one conducts for a shorter
    time. The fundamental of that current, through the filter to the varactors,
    frequency-modulates the oscillator.
    """
    fref = params["fref_hz"]
    up = icp * (1 + mismatch / 2)
    down = icp * (1 - mismatch / 2)
    t = np.linspace(0, 1 / fref, 200001)
    t_up = reset * down / up
    current = np.where(t < t_up, up, 0.0) - np.where(t < reset, down, 0.0)
    phasor = np.exp(-2j * math.pi * fref * t)
    fundamental = 2 * fref * abs(trapezoid(current * phasor.real, t) + 1j * trapezoid(current * phasor.imag, t))
    net = loop.network(params)
    volts = fundamental * abs(loop.filter_response(np.array([fref]), net)[0])
    deviation = kvco * volts
    at_osc = 20 * math.log10(deviation / (2 * fref))
    at_out = at_osc + 20 * math.log10(budget.MULTIPLY) - 10 * math.log10(1 + (fref / corner_hz) ** 2)
    return at_osc, at_out


def write_params(path, params, comments):
    with open(path, "w") as handle:
        handle.write("# sopquint model parameters, written by benches/model.py\n")
        for line in comments:
            handle.write(f"# {line}\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.6e}\n")


def lock_times(params_path, workdir, runner_path):
    """Worst lock time of each mode over the three references, from the model's runner."""
    worst = {}
    for mode in ("x5", "fallback"):
        for fref in REFERENCES:
            folder = os.path.join(workdir, f"lock_{mode}_{fref / 1e6:.1f}")
            os.makedirs(folder, exist_ok=True)
            command = ["python3", runner_path, "--params", params_path, "--mode", mode, "--fref", f"{fref:.6e}",
                       "--workdir", folder]
            try:
                result = subprocess.run(command, capture_output=True, text=True, timeout=300)
            except subprocess.TimeoutExpired as error:
                raise BenchError(f"model run {mode} at {fref / 1e6:.1f} MHz timed out") from error
            found = re.findall(r"(?m)^lock_us\s*=\s*(\S+)\s*$", result.stdout)
            if result.returncode != 0 and "did not lock" in result.stderr:
                raise NoLock(f"the model did not lock in {mode} mode at {fref / 1e6:.1f} MHz")
            if result.returncode != 0 or len(found) != 1:
                raise BenchError(f"model run {mode} at {fref / 1e6:.1f} MHz failed (exit {result.returncode}): "
                                 + (result.stderr.strip().splitlines() or ["no lock_us"])[-1])
            try:
                value = float(found[0])
            except ValueError as error:
                raise BenchError(f"model run {mode} at {fref / 1e6:.1f} MHz printed lock_us = {found[0]}") from error
            if not value > 0:
                raise BenchError(f"model run {mode} at {fref / 1e6:.1f} MHz gave lock_us = {value}")
            worst[mode] = max(worst.get(mode, 0.0), value)
    return worst


def outcome(call, failure):
    """The call's value and None, or None and the error, so that a failed reported figure still
    lets the bench print the others before it fails."""
    try:
        return call(), None
    except failure as error:
        return None, error


def progress(step, total, name, started):
    spent = time.time() - started
    left = spent / step * (total - step)
    print(f"[{step}/{total}] {name} done, {spent:.0f} s so far, about {left:.0f} s left", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--minutes", type=float, default=10)
    args = parser.parse_args()
    started = time.time()
    steps = 12
    try:
        env = environment()
        run = Runner(env, args.minutes)
        vdd = env["vdd"]
        icp_bits = sum(1 for port in subckt_ports(env["netlist"], "cp") if re.fullmatch(r"icp\d+", port))
        if icp_bits < 1:
            raise BenchError("the pump has no icp code inputs")
        nominal = 2 ** icp_bits // 2

        filt = passives(run, env)
        vmid = filt["vmid_v"]
        progress(1, steps, "filter", started)

        # The decks go side by side, in four stages, where cores are free.
        def band_sweep():
            load = buffer_load(run, env)
            return (load, *bands(run, env, load, vmid))

        window, (currents, cp_white, cp_corner), pfd, swept, small_signal = blockrun.together(
            lambda: window_comparator(run, env),
            lambda: pump_run(run, env, icp_bits, nominal),
            lambda: detector(run, env, icp_bits, nominal),
            band_sweep,
            lambda: multiplier_small_signal(run, env))
        load, points, drifts, v_low, v_high = swept
        resonance, ilo_noise, fpg_input, out_noise = small_signal
        ilo = ilo_figures(resonance)
        progress(5, steps, "pump, detector, bands and multiplier tank", started)
        table = band_table([p[0] for p in points], [p[1] for p in points], v_low, v_high, vmid)
        band = pick_band(table)
        usable = usable_bands(table, vmid=vmid)
        slowest = check_settled(drifts, usable)
        print(f"bands: largest drift in a usable band's read {drifts[slowest] / 1e6:.3f} MHz (band {slowest})",
              file=sys.stderr)

        halves = (usable[::2], usable[1::2])
        network, bias, osc, spur_out, *curve_sets = blockrun.together(
            lambda: step_run(run, env, load, band, vmid),
            lambda: bias_run(run, env, load, band, vmid),
            lambda: divider_run(run, env, band, vmid),
            lambda: outcome(lambda: spur4g.output_spur(env, ilo["code"])["spur4g_dbc"], spur4g.TransferError),
            *[lambda bands=bands, index=index: tuning_curves(run, env, load, bands, f"curves{index}")
              for index, bands in enumerate(halves) if bands])
        curves = {band: curve for found in curve_sets for band, curve in found.items()}
        varactors = dict(bias, cvtune_f=varactor_load(network["cvtune_f"], bias))
        shares = step_shares(varactors)
        print(f"varactor network: {shares[0] * 100:.1f} % of a vtune step at once, {shares[1] * 100:.1f} % "
              f"at 57 ns, {shares[2] * 100:.1f} % at 5 us (the 40 ns step fit: {network['fast_share'] * 100:.1f} % "
              f"at once of what it reaches); bias sweep fitted to {bias['fit_error'] * 100:.2f} %", file=sys.stderr)
        progress(8, steps, "vtune and supply steps, divider, 4 GHz spur, tuning curves", started)

        # the differential tank is 6 nH (spice/coils.spice); each node carries twice
        # the differential capacitance
        node_cap = 2 / ((2 * math.pi / osc["period"]) ** 2 * 6e-9)
        (data, kicks, charge), ilfm = blockrun.together(
            lambda: isf_run(run, env, load, band, vmid, osc["period"], osc["amp_osc"], node_cap),
            lambda: ilfm_run(run, env, osc["amp_osc"], ilo["code"]))
        phases, shifts = sensitivity(data["time"], data["v(tankp)"] - data["v(tankn)"], kicks, charge,
                                     osc["period"])
        points = noise_points(data, osc["period"], kicks[0])
        progress(10, steps, "impulse sensitivity, multiplier transient", started)

        (density, oscbuf_total), thresholds = blockrun.together(
            lambda: noise_run(run, env, load, band, vmid, points),
            lambda: detector_thresholds(run, env, ilfm["pk_amp_v"]))
        vco = oscillator_noise(phases, shifts, points, density)
        progress(12, steps, "oscillator noise, detector thresholds", started)
    except (BenchError, loop.ModelError, loopmeas.MeasureError, spur4g.TransferError,
            lockpoints.LockPointError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Parameter file
    params = {"fref_hz": FREF, "vdd_v": vdd, "vmid_v": vmid}
    for code in range(8):
        up, dn = currents[min(code, len(currents) - 1)]
        params[f"icp_a_{code}"] = (up + dn) / 2
    up, dn = currents[nominal]
    params["cp_mismatch"] = (up - dn) / ((up + dn) / 2)
    params.update({name: pfd[name] for name in ("pfd_offset_s", "pfd_reset_s", "lock_window_s")})
    params.update({name: filt[name] for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")})
    params.update({name: varactors[name] for name in ("cvtune_f", "rvar_ohm", "cvar_f")})
    for index, (f, gain) in enumerate(table):
        params[f"band_f_hz_{index}"] = f
    for index, (f, gain) in enumerate(table):
        params[f"band_kvco_hz_v_{index}"] = gain
    params["div_delay_s"] = osc["div_delay_s"]
    for code, f in enumerate(ilo["trims"]):
        params[f"trim_f_hz_{code}"] = f
    params.update({"ilo_q": ilo["q"], "ilo_eta": ilo["eta"], "pk_amp_v": ilfm["pk_amp_v"]})
    # the detector model reads the floor (0) and the margin (1); the other entries are not read
    for code in range(8):
        params[f"pk_thr_v_{code}"] = thresholds[min(code, 1)]
    params.update(window)
    params.update({name: varactors[name] for name in loop.BIAS})
    params_path = os.path.join(env["dir"], "params.txt")
    write_params(params_path, params, [
        f"corner {env['corner']}, {vdd} V, {env['temp']} C, schematic",
        "band figures from two vtune points, 0.15 V either side of vmid, each held from the start",
        "rvar_ohm, cvar_f, rbias_ohm and cbias_f from an AC sweep of the varactor bias network; "
        "the block models leave out rbias_ohm and cbias_f",
        "ilo_q is the tank's Q with the ILO pair off; ilo_eta = (1 - G)/G with G the pair's loop gain",
        "div_delay_s is taken modulo one oscillator period"])

    # Noise figures, estimates
    boltzmann_t = budget.BOLTZMANN * (env["temp"] + 273.15)
    # The static divider stages are not simulated for noise: each of the four stages
    # is given kT/C on 10 fF at the fb slew, an assumption.
    div_sigma = math.sqrt(4 * boltzmann_t / 10e-15) / osc["slew_fb"]
    noise = {
        "ref_floor_dbc": REF_FLOOR_DBC, "ref_10k_dbc": REF_10K_DBC,
        "cp_white_a2hz": cp_white, "cp_corner_hz": cp_corner,
        "cp_on_s": pfd["pfd_reset_s"],
        "div_sphi": (2 * math.pi * FREF) ** 2 * div_sigma ** 2 / (FREF / 2),
        "oscbuf_sphi": edge_sphi(math.sqrt(oscbuf_total), osc["slew_osc"], NDIV * FREF),
        "fpg_sphi": 2 * fpg_input ** 2 / osc["amp_osc"] ** 2,
        "ilo_sphi": 2 * ilo_noise ** 2 / ilfm["pk_amp_v"] ** 2,
        "outbuf_x5_sphi": edge_sphi(math.sqrt(out_noise["x5"]), ilfm["slew_out_x5"], 5 * NDIV * FREF),
        "outbuf_fb_sphi": edge_sphi(math.sqrt(out_noise["fallback"]), osc["slew_out_fb"], NDIV * FREF),
        "vco_sphi_1mhz": vco["vco_sphi_1mhz"], "vco_corner_hz": vco["vco_corner_hz"],
        "vdd_noise_v2hz": VDD_NOISE ** 2, "pushing_hz_v": network["pushing_hz_v"], "temp_c": env["temp"],
    }
    noise_path = os.path.join(env["dir"], "noise.txt")
    write_params(noise_path, noise, ["estimates from .noise and the impulse sensitivity function; "
                                     "the reference and supply lines are stated assumptions"])

    try:
        codes = icp_table.reset_codes()
        cases = loop_cases(params, table, usable, codes)
        locked = lock_point_cases(params, curves, table, vmid, window, codes)
        worst = loop.worst(locked)
        results = []
        for case in cases:
            result = budget.budget(params, noise, case["icp"], case["kvco"], ilo["trims"][ilo["code"]])
            result["band"] = case["band"]
            results.append(result)
        worst_x5, worst_fb = budget.worst_case(results)
        preset = next(case for case in cases if case["band"] == band) if band in usable else cases[0]
        spur_osc, _ = spur(params, preset["icp"], params["cp_mismatch"], params["pfd_reset_s"],
                           preset["kvco"], worst_x5["corner_hz"])
    except (loop.ModelError, budget.BudgetError, icp_table.TableError, spur4g.TransferError,
            lockpoints.LockPointError, BenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    fc_worst = max((worst["fc_low"], worst["fc_high"]), key=lambda case: abs(math.log(case["fc_hz"] / 2e6)))
    print(f"corner {env['corner']}: usable bands {usable}, icp codes from the logic's reset table, preset band {band}, "
          f"trim code {ilo['code']}, "
          f"ILO loop gain {ilo['gain']:.2f}", file=sys.stderr)
    print("  at vmid, with each band's gain over vmid +-0.15 V:", file=sys.stderr)
    for case in cases:
        print(f"  band {case['band']:2d}: Kvco {case['kvco'] / 1e6:5.1f} MHz/V, icp code {case['code']}, "
              f"{case['peaking_db']:.2f} dB, {case['fc_hz'] / 1e6:.2f} MHz, {case['pm_deg']:.1f} deg", file=sys.stderr)
    print(f"  at the lock points that calibration can leave, {len(LOCK_REFERENCES)} references from "
          f"{LOCK_REFERENCES[0] / 1e6:.1f} to {LOCK_REFERENCES[-1] / 1e6:.1f} MHz, vwin "
          f"{window['vwin_low_v']:.3f} to {window['vwin_high_v']:.3f} V:", file=sys.stderr)
    for line in lock_point_summary(locked):
        print(line, file=sys.stderr)
    for key, label in (("peaking", "largest peaking"), ("margin", "smallest margin"), ("fc_low", "lowest bandwidth")):
        case = worst[key]
        print(f"  {label}: {case['fref'] / 1e6:.3f} MHz reference, band {case['kept']} kept, band {case['band']} "
              f"at {case['vtune']:.3f} V, {case['kvco'] / 1e6:.1f} MHz/V, {case['peaking_db']:.2f} dB, "
              f"{case['fc_hz'] / 1e6:.2f} MHz, {case['pm_deg']:.1f} deg", file=sys.stderr)
    for name, value in worst_x5["x5_by_source"].items():
        print(f"  jitter estimate, {name}: {value * 1e12:.3f} ps at 4 GHz", file=sys.stderr)
    print(f"  cpu by deck: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in run.cpu.items()),
          file=sys.stderr)

    runner = os.path.join(ROOT, "model", "run_model.py")
    lock = None
    if os.path.exists(runner):
        # A model that does not lock is a result, not a broken bench: lock_us is left out,
        # so the lock_time row fails, and the other rows are still judged.
        try:
            lock = lock_times(params_path, env["dir"], runner)
        except NoLock as error:
            print(f"no lock time: {error}", file=sys.stderr)
        except BenchError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
    else:
        print("model/run_model.py is not there, so no lock time is printed", file=sys.stderr)

    print(f"peaking_db = {worst['peaking']['peaking_db']:.3f}")
    print(f"fc_mhz = {fc_worst['fc_hz'] / 1e6:.3f}")
    print(f"fc_min_mhz = {worst['fc_low']['fc_hz'] / 1e6:.3f}")
    print(f"fc_max_mhz = {worst['fc_high']['fc_hz'] / 1e6:.3f}")
    print(f"pm_deg = {worst['margin']['pm_deg']:.2f}")
    print(f"jitter_x5_ps = {worst_x5['jitter_x5'] * 1e12:.4f}")
    print(f"jitter_fb_ps = {worst_fb['jitter_fb'] * 1e12:.4f}")
    print(f"spur800_dbc = {spur_osc:.2f}")
    spur_value, spur_error = spur_out
    if spur_error is None:
        print(f"spur4g_dbc = {spur_value:.2f}")
    print(f"kvco_mhz_per_v = {preset['kvco'] / 1e6:.3f}")
    print(f"ilo_loop_gain = {ilo['gain']:.4f}")
    print(f"ilo_loop_gain_max = {ilo['gain_max']:.4f}")
    if lock is not None:
        print(f"lock_x5_us = {lock['x5']:.3f}")
        print(f"lock_fb_us = {lock['fallback']:.3f}")
        print(f"lock_us = {max(lock.values()):.3f}")
    if spur_error is not None:
        print(f"model bench failed: {spur_error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
