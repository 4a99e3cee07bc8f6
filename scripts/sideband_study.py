#!/usr/bin/env python3
"""Sidebands at clk_out with the oscillator's vtune held: which aggressor puts the 200 MHz line there."""

import argparse
import glob
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import blockmeas  # noqa: E402
import loopmeas  # noqa: E402
import run_block  # noqa: E402
import spur4g  # noqa: E402

STOP = 110e-9
WINDOW = (30e-9, 110e-9)
# pump runs at a fixed skew near its resting offset, fb 60 ps ahead of the reference
SKEW = 60e-12
# Each case leaves out one aggressor: the detector's clock, then also the pump. The last gives
# the detector its own copy of the reference, so the pump's load on the clock net drops out.
CASES = {
    "detector_and_pump": {"clock": True, "pump": True, "own_clock": False},
    "detector": {"clock": True, "pump": False, "own_clock": False},
    "neither": {"clock": False, "pump": False, "own_clock": False},
    "pump_on_own_clock": {"clock": True, "pump": True, "own_clock": True},
}
# icp code 4 is the reset code that every band had when the failure notes' runs were made
PRESET = {"band": 7, "trim": 3, "icp": 4}


def level(name, value, vdd):
    return f"vlg_{name} lg_{name} 0 {vdd * value:.4f}\nrlg_{name} lg_{name} {name} 1k"


def deck(corner, vdd, vtune, case, folder):
    codes = [level(f"band{bit}", (PRESET["band"] >> bit) & 1, vdd) for bit in range(4)]
    codes += [level(f"trim{bit}", (PRESET["trim"] >> bit) & 1, vdd) for bit in range(3)]
    codes += [level(f"thr{bit}", 0, vdd) for bit in range(3)]
    codes += [level("en", 1, vdd), level("mode", 0, vdd)]
    netlists = "\n".join(f".include {path}" for path in sorted(glob.glob(os.path.join(ROOT, "build/netlist/*.spice"))))
    clock = f"pulse(0 {vdd} 5n 100p 100p 4.9n 10n)" if case["clock"] else "0"
    pump = ""
    if case["pump"]:
        codes += [level(f"icp{bit}", (PRESET["icp"] >> bit) & 1, vdd) for bit in range(3)] + [level("hold", 0, vdd)]
        pump = f"""
* pump at a fixed skew into its own filter, vtune of the oscillator held apart
xpfd {'ref' if case['own_clock'] else 'clk'} fbp up upb dn dnb lock_wide vdd 0 pfd
xcp up upb dn dnb icp icp0 icp1 icp2 vctrl vdd 0 cp
xlpf vctrl vtune_lpf hold vdd 0 lpf
cvar vtune_lpf 0 1.5p
cw_vctrl vctrl 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
vfbp fbp_src 0 pulse(0 {vdd} {5e-9 - SKEW:.4e} 100p 100p 4.9n 10n)
rfbp fbp_src fbp 50
{f"vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n){chr(10)}rref ref_src ref 50" if case['own_clock'] else ''}
.ic v(vctrl)={vtune} v(vtune_lpf)={vtune} v(xlpf.nc1)={vtune} v(xpfd.yu)=0 v(xpfd.yd)=0 v(xpfd.slave)={vdd}"""
    body = f"""* sideband study, {corner}
.include {os.path.join(ROOT, 'build/hdr', corner + '.spice')}
{netlists}
.include {os.path.join(ROOT, 'spice/coils.spice')}
.include {os.path.join(ROOT, 'spice/osc_core.spice')}
.include {os.path.join(ROOT, 'spice/mult_core.spice')}
vsup vdd 0 {vdd}
{chr(10).join(codes)}
xiref en nbias icp vdd 0 iref
{'' if case['pump'] else 'rsink icp vdd 60k'}
cw_nbias nbias 0 40f
cw_icp icp 0 10f

* vtune held at the level for 800 MHz
vtune vt 0 {vtune}
rtune vt vtune 2k
ctune vtune 0 10p
xosc vtune band0 band1 band2 band3 en nbias oscp oscn fb d200 vdd 0 osc_core
cw_fb fb 0 10f
vclk clk_src 0 {clock}
rclk clk_src clk 50
xmult oscp oscn trim0 trim1 trim2 en nbias clk thr0 thr1 thr2 tankp tankn pk_hi vdd 0 mult_core
xout tankp tankn oscp oscn mode en nbias outp outn tune1_p tune1_n tune2_p tune2_n vdd 0 outbuf
xcoil_pre1 tune1_p tune1_n vdd 0 coil_pre
xcoil_pre2 tune2_p tune2_n vdd 0 coil_pre
cl_p outp 0 100f
cl_n outn 0 100f
{pump}
.ic v(xosc.tankp)={vdd + 0.2:.3f} v(xosc.tankn)={vdd - 0.2:.3f} v(vtune)={vtune}
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {STOP:.4e} 0 5p
wrdata sideband.dat v(outp) v(outn) v(xosc.tankp) v(xosc.tankn)
.endc
.end
"""
    path = os.path.join(folder, "sideband.spice")
    with open(path, "w") as handle:
        handle.write(body)
    return path


def lines(path):
    data = loopmeas.read_table(path)
    t = data["time"]
    fosc = blockmeas.frequency(t, data["v(xosc.tankp)"] - data["v(xosc.tankn)"], *WINDOW)
    out = data["v(outp)"] - data["v(outn)"]
    return fosc, spur4g.window_lines(t, out, 5 * fosc, [100e6, 200e6], *WINDOW)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    # vtune for 800 MHz on band 7 at tt, from the spur bench's oscillator fit
    parser.add_argument("--vtune", type=float, default=0.9378)
    parser.add_argument("--cases", nargs="*", default=list(CASES), choices=list(CASES))
    args = parser.parse_args()
    if not os.path.exists(os.path.join(ROOT, "build/hdr", args.corner + ".spice")):
        sys.exit("error: run make netlist headers first")
    started = time.time()
    for index, name in enumerate(args.cases):
        case = CASES[name]
        folder = os.path.join(ROOT, "build/sideband", args.corner, name)
        os.makedirs(folder, exist_ok=True)
        path = deck(args.corner, args.vdd, args.vtune, case, folder)
        left = "" if index == 0 else f", about {(time.time() - started) / index * (len(args.cases) - index):.0f} s left"
        print(f"run {index + 1} of {len(args.cases)}: {name}{left}", flush=True)
        env = run_block.start_file(os.path.join(folder, "init"))
        with open(os.path.join(folder, "ngspice.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, env=env,
                                    cwd=folder)
        if result.returncode != 0:
            sys.exit(f"error: ngspice exited {result.returncode} on {path}")
        fosc, found = lines(os.path.join(folder, "sideband.dat"))
        print(f"  oscillator {fosc / 1e6:.3f} MHz; clk_out lines " + ", ".join(
            f"-+{offset / 1e6:.0f} MHz {low:.1f} and {high:.1f} dBc" for offset, (low, high) in found.items()),
            flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
