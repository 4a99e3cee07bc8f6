"""Environment, decks and ngspice runs shared by the block command benches."""

import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HIERARCHY = ["spice/coils.spice", "spice/osc_core.spice", "spice/mult_core.spice"]
NAMES = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]

# A line that ngspice only warns about but that voids the run
FATAL = re.compile(r"(?im)^.*(error|could not find|singular matrix|timestep too small|"
                   r"non-increasing pwl|no such vector|measure.*failed).*$")


class BenchError(Exception):
    pass


# CPU seconds of every ngspice run of this process
spent = {"cpu": 0.0}


def read_netlist(path, depth=0):
    """A netlist's text with each .include line replaced by the file it names, as ngspice reads it."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if depth > 4:
        raise BenchError(f"{path}: includes nest too deep")

    def included(match):
        name = match.group(1).strip("\"'")
        return read_netlist(name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name), depth + 1)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", included, text)


def side_by_side(count):
    """True when count more processes fit on the cores that the machine's load leaves free.

    signoff runs benches side by side already, so a bench's own runs go one after another
    whenever the cores are taken, and never add to a queue of runs waiting for a core.
    """
    return os.getloadavg()[0] + count <= (os.cpu_count() or 1)


def together(*calls):
    """The results of the calls, side by side where side_by_side allows it, else in turn.
    An error of any call is raised once all have ended."""
    if len(calls) < 2 or not side_by_side(len(calls) - 1):
        return [call() for call in calls]
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def wait_child(process, deadline, tick=None, poll=0.1):
    """Wait for a child process and return its own CPU seconds, from wait4, so the figure holds
    when other decks run beside it; tick() is called while it runs. Past the deadline the child
    is killed and None returned."""
    while True:
        finished, status, usage = os.wait4(process.pid, os.WNOHANG)
        if finished:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if time.time() > deadline:
            process.kill()
            process.wait()
            return None
        if tick:
            tick()
        time.sleep(poll)


def environment():
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError as error:
        raise BenchError(f"unreadable SIGNOFF_VDD or SIGNOFF_SEED: {error}") from error
    folder = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "seed": seed,
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": folder}


def netlist_source(env):
    """Which cells of the netlist signoff handed the bench are extracted, for the bench's log."""
    try:
        with open(env["netlist"], errors="replace") as handle:
            head = [line for line in handle.read(4000).splitlines() if line.startswith("*")]
    except OSError:
        return "netlist unread"
    drawn = sorted({line[1:].split(",")[0].strip() for line in head if "extracted" in line})
    return f"extracted {', '.join(drawn)}, the rest schematic" if drawn else "schematic"


def includes(env, hierarchy=HIERARCHY):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in hierarchy]
    return "\n".join(lines)


def logic_level(env, name, level, node=None):
    """A logic output as a DC level behind 1 kohm, as a standard cell drives it."""
    node = node or name
    return f"vlg_{name} lg_{name} 0 {env['vdd'] * level:.4f}\nrlg_{name} lg_{name} {node} 1k"


def write_deck(env, name, body, title):
    path = os.path.join(env["dir"], f"{name}.spice")
    with open(path, "w") as deck:
        deck.write(f"* {title}\n{body}\n.end\n")
    return path


def progress_marks(name, stop, step):
    """ngspice stop and resume lines that leave NAME_markNN.prog in the run folder every step
    of simulated time before stop, and the count of marks, for run_ngspice's progress."""
    marks = [step * k for k in range(1, int(stop / step) + 1) if step * k < stop]
    stops = "\n".join(f"stop when time = {mark:.4e}" for mark in marks)
    resumes = "\n".join(f"echo {mark:.4e} > {name}_mark{index:02d}.prog\nresume" for index, mark in enumerate(marks))
    return stops, resumes, len(marks)


def check_log(deck_path, log_path, returncode):
    text = open(log_path, errors="replace").read()
    fatal = FATAL.search(text)
    if returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {returncode}"
        raise BenchError(f"{os.path.basename(deck_path)} failed: {line.strip()}")
    return text


def run_ngspice(deck_path, timeout_minutes, expected=0, pattern="*.txt", label="points"):
    """Runs a deck in batch mode and returns its CPU seconds.

    When expected is given, the files matching pattern in the deck's folder are
    counted every 15 s and shown as progress against that total.
    """
    folder = os.path.dirname(deck_path)
    log_path = deck_path.replace(".spice", ".log")
    started = time.time()
    before = set(glob.glob(os.path.join(folder, pattern)))
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                   cwd=folder)
        shown = [started]

        def progress():
            if expected and time.time() - shown[0] >= 15:
                elapsed = time.time() - started
                done = len(set(glob.glob(os.path.join(folder, pattern))) - before)
                left = f"{elapsed / done * (expected - done):.0f} s left" if done else "time left unknown"
                print(f"  {os.path.basename(deck_path)}: {done} of {expected} {label}, {left}",
                      file=sys.stderr, flush=True)
                shown[0] = time.time()

        cpu = wait_child(process, started + timeout_minutes * 60, progress, poll=0.5)
    if cpu is None:
        raise BenchError(f"{deck_path}: time-out after {timeout_minutes} minutes")
    spent["cpu"] += cpu
    check_log(deck_path, log_path, process.returncode)
    return cpu


def nodesets(env, name, body, minutes=5):
    """.nodeset lines from the operating point of a deck body.

    Our decks need gmin and source stepping for their first operating point,
    which costs seconds each time a transient starts. A nearby solution as
    nodeset lets each later operating point converge in a few iterations.
    """
    table = os.path.join(env["dir"], f"{name}_op.dat")
    control = f".control\nset num_threads=1\nset wr_vecnames\nop\nwrdata {table} all\n.endc"
    deck = write_deck(env, f"{name}_op", f"{body}\n{control}", f"{name}, operating point")
    run_ngspice(deck, minutes)
    try:
        with open(table) as handle:
            names = handle.readline().split()
            values = handle.readline().split()
    except OSError as error:
        raise BenchError(f"cannot read {table}: {error}") from error
    if len(values) == len(names) + 1:
        values = values[1:]
    if not names or len(values) != len(names):
        raise BenchError(f"{table}: {len(names)} names and {len(values)} values")
    lines = []
    for node, value in zip(names, values):
        if "#" in node or "(" in node or node.startswith(("l.", "v.", "m.", "x.")):
            continue
        lines.append(f".nodeset v({node})={float(value):.6g}")
    if not lines:
        raise BenchError(f"{table}: no node voltages")
    return "\n".join(lines)
