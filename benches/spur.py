#!/usr/bin/env python3
"""Reference spur bench: transistor pfd, cp and lpf around the oscillator's measured gain."""

import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import icp_table  # noqa: E402
import loopmeas  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
NDIV = 8
FOSC = NDIV * FREF
BANDS = 16
VTUNE_MID = 0.85
VTUNE_STEP = 0.15
OSC_STOP = 18e-9
OSC_WINDOW = (10e-9, 18e-9)
KICK = 0.2
# The loop starts near its resting state: the phase at START_OFFSET and C1 held at the vtune for
# 800 MHz through a bench switch for the first cycles. The pump's own start-up then pulls the
# phase by 6 to 20 ps for a few cycles, and that charge goes into the switch and not into C1.
# After the release the loop runs free for a few cycles, and the last 10 are read (10 MHz bins).
# From a zero-phase start without the switch, C1 took 1.2 to 2.1 mV too much, which it loses
# over some hundreds of cycles, and with it the phase still needed about 30 cycles to come
# within 1 ps of rest, because the bandwidth is near 2 MHz. With 10 held cycles the phase of
# the slowest samples at icp code 2 still moved by 1.5 ps a cycle at the release.
START_OFFSET = -60e-12
CLAMP_CYCLES = 16
FREE_CYCLES = 4
WINDOW = 10
CYCLES = CLAMP_CYCLES + FREE_CYCLES + WINDOW
CLAMP_RON = 10
REF_RISE = 100e-12
REF_FIRST = 5e-9
# Flat points ahead of every reference edge are breakpoints, so the solver takes short steps
# where fb rises, 40 to 78 ps ahead of ref at rest. Without them one step of up to 200 ps spans
# the fb edge, and its timing error reaches the pump as a phase error that changes from cycle
# to cycle by tens of ps.
EDGE_LEAD = (200e-12, 100e-12)
# longest step allowed across an fb edge (10 to 90 %) in the measuring window
EDGE_STEP = 60e-12
MAX_STEP = 1e-9
# The pump's net charge near rest is a few fC a cycle, below ngspice's default charge tolerance
# of 10 fC. With that tolerance the phase jumped by 2 ps in single cycles and moved by 3 ps
# peak to peak over the read window (tt, sample 1), where with 1 fC it moves by 0.5 ps and rests
# within 0.6 ps of a run at reltol 1e-4.
RELTOL = 1e-3
CHARGE_TOLERANCE = 1e-15


def icp_bits(env, code):
    text = blockrun.read_netlist(env["netlist"])
    ports = re.search(r"(?im)^\.subckt\s+cp\s+(.*)$", text)
    if not ports:
        raise blockrun.BenchError(f"{env['netlist']} has no .subckt cp")
    bits = sorted(int(name[3:]) for name in ports.group(1).split() if re.fullmatch(r"icp\d+", name))
    if not bits or bits != list(range(len(bits))):
        raise blockrun.BenchError(f"pump code ports are not icp0 to icpN: {ports.group(1)}")
    if not 0 <= code < 1 << len(bits):
        raise blockrun.BenchError(f"icp code {code} does not fit {len(bits)} bits")
    return len(bits)


# oscillator gain and vtune load at the corner

def osc_circuit(env):
    vdd = env["vdd"]
    bands = "\n".join(blockrun.logic_level(env, f"band{bit}", 0) for bit in range(4))
    return f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
{blockrun.logic_level(env, 'en', 1)}
xiref en nbias icp vdd 0 iref
rsink icp vdd 60k
vtune vt 0 {VTUNE_MID} ac 1
rtune vt vtune 1m
{bands}
xosc vtune band0 band1 band2 band3 en nbias oscp oscn fb d200 vdd 0 osc_core
.ic v(xosc.tankp)={vdd + KICK:.4f} v(xosc.tankn)={vdd - KICK:.4f}"""


def set_band(env, band):
    return [f"alter vlg_band{bit} dc = {env['vdd'] * ((band >> bit) & 1):.4f}" for bit in range(4)]


class Session:
    """One ngspice process in pipe mode, fed blocks of commands.

    Each block ends by touching a marker file, which tells us that ngspice has
    finished it. The log is checked after every block, as run_ngspice checks it.
    """

    def __init__(self, env, name, body, minutes):
        self.deck = blockrun.write_deck(env, name, body, "spur bench, oscillator at the corner")
        self.folder = os.path.dirname(self.deck)
        self.log_path = self.deck.replace(".spice", ".log")
        self.deadline = time.time() + minutes * 60
        self.blocks = 0
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck], stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, cwd=self.folder, text=True)

    def run(self, commands):
        self.blocks += 1
        name = f"{os.path.basename(self.deck)}.{self.blocks}.done"
        marker = os.path.join(self.folder, name)
        if os.path.exists(marker):
            os.remove(marker)
        try:
            self.process.stdin.write("\n".join(commands + [f"shell touch {name}"]) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            self.stop()
            raise blockrun.BenchError(f"{os.path.basename(self.deck)}: ngspice took no commands ({error})")
        while not os.path.exists(marker):
            if self.process.poll() is not None:
                self.stop()
                raise blockrun.BenchError(f"{os.path.basename(self.deck)}: ngspice ended in block {self.blocks}")
            if time.time() > self.deadline:
                self.stop()
                raise blockrun.BenchError(f"{os.path.basename(self.deck)}: time-out in block {self.blocks}")
            time.sleep(0.05)
        self.log.flush()
        blockrun.check_log(self.deck, self.log_path, 0)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        cpu = blockrun.wait_child(self.process, max(self.deadline, time.time() + 1), poll=0.05)
        self.log.close()
        if cpu is None:
            raise blockrun.BenchError(f"{os.path.basename(self.deck)}: ngspice did not quit")
        blockrun.spent["cpu"] += cpu
        blockrun.check_log(self.deck, self.log_path, self.process.returncode)


def osc_commands(env, name, points, load=None):
    lines = []
    for band, vtune in points:
        lines += set_band(env, band) + [f"alter vtune dc = {vtune:.4f}", f"tran 5p {OSC_STOP:.3e} 0 25p",
                                        f"wrdata {name}_{band}_{round(vtune * 1000)}.dat v(xosc.tankp) v(xosc.tankn)",
                                        "destroy all"]
    if load is not None:
        # admittance of vtune at the reference frequency, oscillator at rest
        lines += set_band(env, load[0]) + [f"alter vtune dc = {load[1]:.4f}", f"ac lin 1 {FREF:.3e} {FREF:.3e}",
                                           "let yr = real(-i(vtune))", "let yi = imag(-i(vtune))",
                                           f"wrdata {name}_load.dat yr yi", "destroy all"]
    return lines


def osc_frequency(env, name, band, vtune):
    data = loopmeas.read_table(os.path.join(env["dir"], f"{name}_{band}_{round(vtune * 1000)}.dat"))
    tank = data["v(xosc.tankp)"] - data["v(xosc.tankn)"]
    return blockmeas.frequency(data["time"], tank, *OSC_WINDOW)


def series_load(path):
    """Series R and C that match an admittance read at the reference frequency."""
    data = loopmeas.read_table(path)
    admittance = complex(data["yr"][0], data["yi"][0])
    if admittance.imag <= 0:
        raise blockmeas.MeasureError(f"vtune load {admittance} S is not capacitive")
    impedance = 1 / admittance
    return max(impedance.real, 1.0), -1 / (2 * math.pi * FREF * impedance.imag)


def oscillator(env):
    """Band for 800 MHz, its gain there and the vtune load, all at the corner."""
    # At ff both gmin methods fail on the kicked operating points of some samples before source
    # stepping finds them, so the session goes to source stepping at once. It finds the same
    # solution (gain within 5 ppm) in about 400 iterations in place of 3000. The session takes no
    # nodesets, because from band 0's operating point source stepping failed on band 15 at ff in
    # some mismatch samples and the transient operating point that followed never ended.
    body = "\n".join([osc_circuit(env), ".option method=trap reltol=1e-3 gminsteps=0", ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc"])
    session = Session(env, "osc", body, 10)
    try:
        session.run(osc_commands(env, "bands", [(0, VTUNE_MID), (BANDS - 1, VTUNE_MID)]))
        f_first = osc_frequency(env, "bands", 0, VTUNE_MID)
        f_last = osc_frequency(env, "bands", BANDS - 1, VTUNE_MID)
        if f_first == f_last:
            raise blockrun.BenchError("the band code does not move the oscillator")
        band = int(round((FOSC - f_first) / (f_last - f_first) * (BANDS - 1)))
        band = min(max(band, 0), BANDS - 1)

        # The reset gives the first gain run the start of a fresh session, as the band runs had.
        points = [(band, VTUNE_MID - VTUNE_STEP), (band, VTUNE_MID + VTUNE_STEP)]
        session.run(["reset"] + osc_commands(env, "gain", points, load=(band, VTUNE_MID)))
    except BaseException:
        session.stop()
        raise
    session.close()
    (v1, f1), (v2, f2) = [(vtune, osc_frequency(env, "gain", band, vtune)) for _, vtune in points]
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco > 0:
        raise blockrun.BenchError(f"oscillator gain {kvco / 1e6:.2f} MHz/V at band {band}")
    v800 = v1 + (FOSC - f1) / kvco
    if not 0.3 <= v800 <= 1.4:
        raise blockrun.BenchError(f"800 MHz needs vtune {v800:.3f} V at band {band}")
    resistance, capacitance = series_load(os.path.join(env["dir"], "gain_load.dat"))
    return {"band": band, "kvco": kvco, "v800": v800, "load_r": resistance, "load_c": capacitance}


# closed loop

def reference_pwl(vdd, cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = REF_FIRST + cycle * PERIOD - REF_RISE / 2
        fall = rise + PERIOD / 2
        points += [(rise - lead, 0.0) for lead in EDGE_LEAD]
        points += [(rise, 0.0), (rise + REF_RISE, vdd), (fall, vdd), (fall + REF_RISE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def edge_steps(time, signal, low, high):
    """Longest time step inside each rising edge, from the last sample below low to the first above high."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise blockrun.BenchError("edge steps need two equal vectors")
    steps = []
    start = None
    for index in range(time.size):
        if signal[index] < low:
            start = index
        elif signal[index] > high and start is not None:
            steps.append(float(np.max(np.diff(time[start:index + 1]))))
            start = None
    return np.array(steps)


def fb_edges_resolved(time, fb, vdd, start):
    """Checks that the solver stepped through every fb edge of the window in short steps.

    The search starts a quarter period early, so that an fb edge which leads the
    first reference edge of the window across its start is counted whole.
    """
    time = np.asarray(time, dtype=float)
    inside = time >= start - PERIOD / 4
    steps = edge_steps(time[inside], np.asarray(fb, dtype=float)[inside], vdd / 10, vdd * 0.9)
    if steps.size < WINDOW or steps.max() > EDGE_STEP:
        raise blockrun.BenchError(f"{steps.size} fb edges in the window, longest step across one "
                                  f"{steps.max(initial=0) * 1e12:.0f} ps (at most {EDGE_STEP * 1e12:.0f})")
    return steps


def release_time():
    """A quarter period after the last held reference edge, when ref and fb are high and the pump is idle."""
    return REF_FIRST + (CLAMP_CYCLES - 1) * PERIOD + PERIOD / 4


def loop_deck(env, osc, bits, code):
    vdd = env["vdd"]
    codes = "\n".join(blockrun.logic_level(env, f"icp{bit}", (code >> bit) & 1) for bit in range(bits))
    icp_ports = " ".join(f"icp{bit}" for bit in range(bits))
    stop = REF_FIRST + CYCLES * PERIOD
    release = release_time()
    body = f"""{blockrun.includes(env)}
vsup vdd 0 {vdd}
{blockrun.logic_level(env, 'en', 1)}
{blockrun.logic_level(env, 'hold', 0)}
{codes}
xiref en nbias icp vdd 0 iref
xpfd ref fb up upb dn dnb lock_wide hold vdd 0 pfd
xcp up upb dn dnb icp {icp_ports} vctrl vdd 0 cp
xlpf vctrl vtune hold vdd 0 lpf
cw_vctrl vctrl 0 15f
cw_vtune vtune 0 10f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_fb fb 0 10f
vref refs 0 pwl({reference_pwl(vdd, CYCLES)})
rref refs ref 50

* oscillator at its measured gain and vtune load, and the divider
rvar vtune var {osc['load_r']:.4e}
cvar var 0 {osc['load_c']:.4e}
bphase 0 phase i = ({osc['kvco']:.6e}*(v(vtune)-{osc['v800']:.6f}))/{NDIV}
cphase phase 0 1
rphase phase 0 1e15
bfb fbs 0 v = {vdd / 2}*(1+tanh(35*sin(2*pi*({FREF:.6e}*(time-{REF_FIRST:.6e}) + v(phase)))))
rfb fbs fb 100

* C1 held at its resting level until the release
vclamp clamp_level 0 {osc['v800']:.6f}
sclamp clamp_level xlpf.nc1 clamp_on 0 clampswitch
vclamp_on clamp_on 0 pwl(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)
.model clampswitch sw vt=0.5 vh=0.1 ron={CLAMP_RON} roff=1e13

.ic v(vctrl)={osc['v800']:.5f} v(vtune)={osc['v800']:.5f} v(var)={osc['v800']:.5f}
+ v(phase)={-START_OFFSET * FREF:.6f} v(xlpf.nc1)={osc['v800']:.5f} v(xpfd.yu)=0 v(xpfd.yd)=0 v(xpfd.slave)={vdd}
.option method=trap reltol={RELTOL:g} chgtol={CHARGE_TOLERANCE:.0e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4e} 0 {MAX_STEP:.0e}
wrdata loop.dat v(vtune) v(ref) v(fb) v(xlpf.nc1)
.endc"""
    return blockrun.write_deck(env, "loop", body, "spur bench, pfd, cp and lpf in a loop")


def rest_drift(errors, c1):
    """Phase error and C1 drift across the window: the end-to-end rise of a line fitted
    through the errors, and the last minus the first C1 sample."""
    errors = np.asarray(errors, dtype=float)
    c1 = np.asarray(c1, dtype=float)
    if errors.size < 3 or errors.shape != c1.shape or not np.all(np.isfinite(errors)) \
            or not np.all(np.isfinite(c1)):
        raise blockrun.BenchError(f"rest drift needs three or more finite cycles, {errors.size} and {c1.size} given")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return float(slope * (errors.size - 1)), float(c1[-1] - c1[0])


def loop_spur(env):
    """The oscillator at the corner, then the loop at rest: the spur and the figures around it."""
    osc = oscillator(env)
    code = icp_table.code(osc["band"])
    bits = icp_bits(env, code)
    blockrun.run_ngspice(loop_deck(env, osc, bits, code), 10)
    data = loopmeas.read_table(os.path.join(env["dir"], "loop.dat"))
    start = REF_FIRST + (CYCLES - WINDOW) * PERIOD - REF_RISE
    spur, amplitude = blockmeas.spur_dbc(data["time"], data["v(vtune)"], FREF, osc["kvco"], start, WINDOW)
    ref = loopmeas.rising_edges(data["time"], data["v(ref)"], env["vdd"] / 2, env["vdd"] / 10)
    fb = loopmeas.rising_edges(data["time"], data["v(fb)"], env["vdd"] / 2, env["vdd"] / 10)
    errors = loopmeas.phase_errors(ref[-WINDOW:], fb, PERIOD)
    if not np.all(np.isfinite(errors)):
        raise blockrun.BenchError("the loop lost a feedback edge in the measuring window")
    c1 = loopmeas.sample_at(data["time"], data["v(xlpf.nc1)"], ref[-WINDOW:])
    phase_drift, c1_drift = rest_drift(errors, c1)
    fb_edges_resolved(data["time"], data["v(fb)"], env["vdd"], start)
    return {"osc": osc, "code": code, "spur_dbc": spur, "ripple": amplitude, "errors": errors, "c1": c1,
            "phase_drift": phase_drift, "c1_drift": c1_drift}


def main():
    try:
        env = blockrun.environment()
        result = loop_spur(env)
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError, icp_table.TableError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1

    osc, code, errors, c1 = result["osc"], result["code"], result["errors"], result["c1"]
    offset = float(np.mean(errors))
    with open(os.path.join(env["dir"], "spur.json"), "w") as handle:
        json.dump({"corner": env["corner"], "seed": env["seed"], "icp_code": code, **osc,
                   "ripple_uv": result["ripple"] * 1e6, "offset_ps": offset * 1e12,
                   "errors_ps": [float(x) * 1e12 for x in errors], "c1_mv": [float(x) * 1e3 for x in c1]}, handle)
    print(f"band {osc['band']}, vtune load {osc['load_c'] * 1e12:.2f} pF behind {osc['load_r'] / 1e3:.2f} kohm, "
          f"icp code {code}, schematic, seed {env['seed']}, {blockrun.spent['cpu']:.0f} CPU-s")
    print(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.3f}")
    print(f"ripple_uv = {result['ripple'] * 1e6:.3f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"phase_drift_ps = {result['phase_drift'] * 1e12:.2f}")
    print(f"c1_drift_mv = {result['c1_drift'] * 1e3:.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
