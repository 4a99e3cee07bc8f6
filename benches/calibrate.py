#!/usr/bin/env python3
"""A whole calibration on transistors: the analog top with the drawn multiplier core, the logic
from reset in d_cosim, from the release of rst_n to lock, beside the model's run."""

import argparse
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockrun  # noqa: E402
import calmeas  # noqa: E402
import cosim_demo  # noqa: E402
import logic_cosim  # noqa: E402
import loopmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params as model_params  # noqa: E402
import run_block  # noqa: E402
import simulate  # noqa: E402

CELLS = [cell for cell in cosim_demo.CELLS if cell != "ilfm"]
DRAWN = ["build/layout/ilfm.pex.spice"]
HIERARCHY = blockrun.HIERARCHY + ["spice/sopquint_analog.spice"]

PERIOD = 10e-9
REF_EDGE = 100e-12
RESET_RELEASE = 32e-9
RESET_EDGE = 100e-12

# The model locks about 11.7 us after the release at tt. The plan leaves room for two vwin
# steps, and the run ends LOCK_TAIL after lock.
PLANNED = 16e-6
LOCK_TAIL = 100e-9
MARK = 20e-9

# The table is written on a 0.5 ns grid, as a run of 16 us holds about a million time points.
GRID = 0.5e-9
POLL = 10.0
HOURS = 24.0

# Transistor decks solve with KLU at reltol 1e-3, as in the loop bench. The step limit gives
# 50 points a cycle of the fastest running node: the 800 MHz oscillator in fallback mode, the
# multiplier's 4 GHz in x5 mode.
OPTIONS = ".option method=trap reltol=1e-3 klu noinit"
MAX_STEP = {"fallback": "20p", "x5": "5p"}

ANALOG = {"vctrl": "v(xtop.vctrl)", "c1": "v(xtop.xlpf.nc1)", "vbias": "v(xtop.xosc.xvco.vbias)"}
CONTROL_NETS = ["rst_n", "lock", "cal_fault", "en_bias", "en_vco", "en_ilfm", "en_out", "hold", "mode",
                "band0", "band1", "band2", "band3", "icp0", "icp1", "icp2"]
MARKED = (["v(rst_n)", "v(lock)", "v(en_bias)", "v(en_vco)", "v(hold)"]
          + [f"v(band{bit})" for bit in range(4)]
          + [f"v({name})" for name in logic_cosim.MONITORS] + list(ANALOG.values()))
SAVED = ([f"v({name})" for name in CONTROL_NETS + list(logic_cosim.MONITORS)]
         + ["v(lock_wide)", "v(vlow)", "v(vhigh)", "v(pk_hi)", "v(xtop.vtune)", "i(vsup)"]
         + list(ANALOG.values()))


class CalibrateError(Exception):
    pass


def corner_values(header):
    """Supply and temperature from a corner's model header."""
    try:
        text = open(header).read()
    except OSError as error:
        raise CalibrateError(f"cannot read {header}: {error}; run make headers") from error
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", text)
    temp = re.search(r"(?m)^\.temp\s+(-?[0-9.]+)\s*$", text)
    if vdd is None or temp is None:
        raise CalibrateError(f"{header} gives no vdd or no temperature")
    return float(vdd.group(1)), float(temp.group(1))


def includes(corner):
    paths = [os.path.join(ROOT, "build", "hdr", f"{corner}.spice")]
    paths += [os.path.join(ROOT, "build", "netlist", f"{cell}.spice") for cell in CELLS]
    paths += [os.path.join(ROOT, path) for path in DRAWN + HIERARCHY]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise CalibrateError(f"missing {', '.join(missing)}; run make netlist headers layout-gds")
    return paths


def control(folder, stop, max_step, vdd):
    """Marks every MARK that append one line of MARKED to the progress file, and the end of the
    run LOCK_TAIL after lock. The table is written once, at the end, on the GRID. linearize fills
    the grid up to the planned stop even when the run ends early, so the last simulated time
    goes to end.txt.

    ngspice now and then passes a mark without stopping, so the loop ends on the simulated time
    and not on the count of marks. A resume after the end would start the analysis again.
    """
    progress = os.path.join(folder, "progress.txt")
    table = os.path.join(folder, "calibrate.txt")
    end = os.path.join(folder, "end.txt")
    times = [MARK * k for k in range(1, int(stop / MARK) + 1) if MARK * k < stop - 1e-12]
    count = len(times)
    marks = "\n".join(f"stop when time = {mark:.4e}" for mark in times)
    tail = int(round(LOCK_TAIL / MARK))
    lets = "\n".join(f"  let mark{index} = {vector}[length(time)-1]" for index, vector in enumerate(MARKED))
    values = " ".join(f"$&mark{index}" for index in range(len(MARKED)))
    lock = MARKED.index("v(lock)")
    return table, progress, f""".control
set num_threads=1
{marks}
tran {GRID:.4e} {stop:.4e} 0 {max_step}
let marked = 0
let locked = 0
while marked <= {count}
  let now = time[length(time)-1]
{lets}
  echo progress $&now {values} >> {progress}
  if mark{lock} > {vdd / 2:.4f}
    let locked = locked + 1
  end
  if locked > {tail}
    break
  end
  if now > {stop - MARK / 2:.4e}
    break
  end
  let marked = marked + 1
  resume
end
let now = time[length(time)-1]
echo $&now > {end}
linearize {' '.join(SAVED)}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(SAVED)}
.endc"""


def deck_text(folder, corner, mode, stop):
    header = os.path.join(ROOT, "build", "hdr", f"{corner}.spice")
    vdd, temp = corner_values(header)
    logic = logic_cosim.reset_deck_lines(corner, vdd, mode, folder)
    table, progress, block = control(folder, stop, MAX_STEP[mode], vdd)
    text = f"""* sopquint calibration from reset to lock at {corner}, {mode} mode, logic in d_cosim
{chr(10).join(f'.include {path}' for path in includes(corner))}

vsup vdd 0 {vdd}
xtop {cosim_demo.PORTS} sopquint_analog
cl_p clk_out_p 0 100f
cl_n clk_out_n 0 100f
vref refs 0 pulse(0 {vdd} {PERIOD / 2:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {PERIOD / 2 - REF_EDGE:.4e} {PERIOD:.4e})
rref refs ref_clk 50
vrst rsts 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + RESET_EDGE:.4e} {vdd})
rrst rsts rst_n 50

{logic}

{OPTIONS}
.save {' '.join(SAVED)}
{block}
.end
"""
    return text, table, progress, vdd, temp


def model_run(params, mode, folder):
    """The model testbench's calibration from reset with the same parameters, and its figures."""
    workdir = os.path.join(folder, "model")
    os.makedirs(workdir, exist_ok=True)
    case = f"lock_{mode}"
    try:
        simulate.write_params(params, os.path.join(workdir, "params.dat"))
        command = simulate.build_icarus(workdir)
        figures, errors = simulate.simulate(command, workdir, case, "params.dat", f"{case}.log",
                                            extra=["+verbose"])
    except (simulate.SimError, model_params.ParamError, OSError) as error:
        raise CalibrateError(f"model run failed: {error}") from error
    if errors or figures.get("failures", 1) != 0:
        raise CalibrateError(f"model run failed: {'; '.join(errors) or 'failures reported'}")
    text = open(os.path.join(workdir, f"{case}.log")).read()
    return calmeas.model_calibration(text, PERIOD)


def cpu_seconds(pid):
    """User and system CPU of a running process, from /proc."""
    try:
        fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def read_cpu_log(path):
    samples = []
    if not os.path.exists(path):
        return samples
    for line in open(path):
        fields = line.split()
        if len(fields) == 3:
            samples.append(tuple(float(value) for value in fields))
    return samples


def rates(samples, switch):
    """Simulated ns a CPU-second before and after a simulated time (the oscillator's start), from
    (wall, cpu, simulated) samples. A stretch across that time counts in neither."""
    spent = {"bias": [0.0, 0.0], "running": [0.0, 0.0]}
    for (_, cpu_a, sim_a), (_, cpu_b, sim_b) in zip(samples, samples[1:]):
        if cpu_b <= cpu_a or sim_b <= sim_a:
            continue
        if switch is None or sim_b <= switch:
            phase = "bias"
        elif sim_a >= switch:
            phase = "running"
        else:
            continue
        spent[phase][0] += sim_b - sim_a
        spent[phase][1] += cpu_b - cpu_a
    return {phase: (sim * 1e9 / cpu if cpu > 0 else None) for phase, (sim, cpu) in spent.items()}


def summary_text(folder, corner, mode, vdd, temp, stop, status, cpu=None):
    """The summary from the full table when there is one, else from the progress marks."""
    table = os.path.join(folder, "calibrate.txt")
    progress = os.path.join(folder, "progress.txt")
    source = "table" if os.path.exists(table) and status != "running" else "marks"
    lines = [f"calibration on transistors at {corner}, {mode} mode, {vdd} V, {temp:g} C, "
             f"drawn multiplier core (extracted), every other block schematic",
             f"status: {status}"]
    try:
        data = (calmeas.read_run_table(table, os.path.join(folder, "end.txt")) if source == "table"
                else calmeas.read_progress(progress))
        run = calmeas.calibration(data, vdd, ANALOG)
    except (calmeas.MeasureError, loopmeas.MeasureError) as error:
        return "\n".join(lines + [f"no figures yet: {error}"]) + "\n", None
    samples = read_cpu_log(os.path.join(folder, "cpu.txt"))
    start = [step[1] + run["release"] for step in run["steps"] if step[0] == "BAND_START"]
    phase = rates(samples, start[0] if start else None)
    used = cpu if cpu is not None else (samples[-1][1] if samples else None)
    lines.append(f"figures from the {'whole table' if source == 'table' else f'progress marks every {MARK * 1e9:.0f} ns'}")
    lines.append(f"simulated {(run['end'] + run['release']) * 1e9:.0f} of {stop * 1e9:.0f} ns planned "
                 f"(ends {LOCK_TAIL * 1e9:.0f} ns after lock)")
    if used is not None:
        lines.append(f"cpu_s = {used:.0f}")
    for name, label in (("bias", "oscillator off"), ("running", "oscillator on")):
        if phase[name] is not None:
            lines.append(f"rate, {label}: {phase[name]:.3f} simulated ns a CPU-second")
    model = None
    model_path = os.path.join(folder, "model", f"lock_{mode}.log")
    if os.path.exists(model_path):
        try:
            model = calmeas.model_calibration(open(model_path).read(), PERIOD)
        except calmeas.MeasureError as error:
            lines.append(f"model log unreadable: {error}")
    lines.append("")
    lines.append(calmeas.table_text(run, model, "times from the release of rst_n; the model's vvar is its "
                                                "varactor node behind the bias network"))
    return "\n".join(lines), run


def run(deck, folder, stop, hours, show):
    """Runs the deck, logs CPU against simulated time, and returns ngspice's CPU seconds."""
    log = os.path.join(folder, "calibrate.log")
    progress = os.path.join(folder, "progress.txt")
    cpu_log = os.path.join(folder, "cpu.txt")
    started = time.time()
    recent = []
    last_shown = [0.0]

    def tick():
        if time.time() - last_shown[0] < POLL:
            return
        last_shown[0] = time.time()
        try:
            done = float(open(progress).read().strip().splitlines()[-1].split()[1])
        except (OSError, IndexError, ValueError):
            done = 0.0
        used = cpu_seconds(process.pid)
        if used is None:
            return
        with open(cpu_log, "a") as handle:
            handle.write(f"{time.time() - started:.1f} {used:.2f} {done:.6e}\n")
        recent.append((time.time(), done))
        del recent[:-12]
        if len(recent) >= 2 and recent[-1][1] > recent[0][1]:
            rate = (recent[-1][1] - recent[0][1]) / (recent[-1][0] - recent[0][0])
            left = f"about {(stop - done) / rate / 60:.0f} minutes left at the recent rate"
        else:
            left = "time left unknown"
        show(done, used, left)

    with open(log, "w") as handle:
        environment = run_block.start_file(folder)
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=folder, env=environment)
        cpu = blockrun.wait_child(process, started + hours * 3600, tick, poll=1.0)
    if cpu is None:
        raise CalibrateError(f"time-out after {hours:g} hours")
    try:
        blockrun.check_log(deck, log, process.returncode)
    except blockrun.BenchError as error:
        raise CalibrateError(str(error)) from error
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="fallback", choices=logic_cosim.MODES)
    parser.add_argument("--params", help="model parameters of the same design at the corner")
    parser.add_argument("--stop", type=float, default=PLANNED, help="end of the run after the release (s)")
    parser.add_argument("--folder", type=os.path.abspath)
    parser.add_argument("--hours", type=float, default=HOURS, help="time limit of the ngspice run")
    parser.add_argument("--summary", action="store_true", help="rewrite the summary of a run and run nothing")
    args = parser.parse_args(argv)
    folder = args.folder or os.path.join(ROOT, "build", "calibrate", f"{args.corner}_{args.mode}")
    stop = RESET_RELEASE + args.stop
    summary = os.path.join(folder, "summary.txt")

    def write_summary(status, cpu=None):
        text, figures = summary_text(folder, args.corner, args.mode, vdd, temp, stop, status, cpu)
        with open(summary + ".new", "w") as handle:
            handle.write(text)
        os.replace(summary + ".new", summary)
        return text, figures

    try:
        vdd, temp = corner_values(os.path.join(ROOT, "build", "hdr", f"{args.corner}.spice"))
        if args.summary:
            print(write_summary("as found")[0])
            return 0
        os.makedirs(folder, exist_ok=True)
        for name in ("progress.txt", "cpu.txt", "calibrate.txt", "end.txt", "summary.txt"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        if args.params:
            model_run(args.params, args.mode, folder)
        text, table, progress, vdd, temp = deck_text(folder, args.corner, args.mode, stop)
        with open(progress, "w") as handle:
            handle.write(" ".join(["time"] + MARKED) + "\n")
        deck = os.path.join(folder, "calibrate.spice")
        with open(deck, "w") as handle:
            handle.write(text)
        print(f"calibrate: {stop * 1e9:.0f} ns at {args.corner} in {args.mode} mode, deck {deck}, "
              f"summary {summary}", flush=True)

        def show(done, used, left):
            print(f"  calibrate: {done * 1e9:.0f} of {stop * 1e9:.0f} ns, {used:.0f} CPU-s, {left}", flush=True)
            write_summary("running")

        try:
            cpu = run(deck, folder, stop, args.hours, show)
        except CalibrateError:
            write_summary("failed")
            raise
        text, figures = write_summary("finished", cpu)
    except (CalibrateError, calmeas.MeasureError, loopmeas.MeasureError, logic_cosim.CosimError, OSError) as error:
        print(f"calibrate failed: {error}", file=sys.stderr)
        return 1
    print(text)
    if figures is None:
        return 1
    # A short run ends before lock by design, so only a run to the planned end needs lock.
    return 0 if figures["lock"] is not None or args.stop < PLANNED else 1


if __name__ == "__main__":
    sys.exit(main())
