#!/usr/bin/env python3
"""Area bench: every analog block, coil and the logic, summed, with how each figure was made."""

import glob
import math
import os
import re
import shlex
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockrun  # noqa: E402

TOP = "sopquint_analog"
HIERARCHY = ["spice/sopquint_analog.spice", "spice/osc_core.spice", "spice/mult_core.spice",
             "spice/coils.spice"]
DRAWN = {"ilfm": "build/layout/ilfm.gds"}
SCHEMATIC = "build/netlist/{cell}.spice"

# Source or drain beyond each gate, as the kit's symbols give ad and as, and the head at
# each end of a res_high_po body (its 2 um contact slot and the poly around it), in um
DIFFUSION = 0.29
RES_HEAD = 2.16

# Transistors and resistors get 4x. At the 0.42 to 1 um widths of most switches and logic,
# gate and diffusion are under half of a drawn transistor (poly end caps, contacts, well
# spacing), and wiring, taps and guard rings take about as much again.
DEVICE_ALLOWANCE = 4.0

# A MIM is drawn as it stands, so it gets only its bottom plate's margin and the spacing to
# the next plate, about 1 um all round, which is 25 % on a 20 um plate.
MIM_ALLOWANCE = 1.25

# Coils are octagonal centre-tapped spirals on metal 5 at 2 um spacing, sized by the modified
# Wheeler expression of Mohan et al. (IEEE JSSC, 1999). Each shape is the smallest whose DC
# resistance stays within its coil model's series loss (3.0, 2.5 and 22.6 ohm), since a
# smaller one would not give the model's Q. The oscillator coil needs 49 um turns for that.
WHEELER_K1 = 2.33
WHEELER_K2 = 3.82
MU0 = 4e-7 * math.pi
COIL_KEEPOUT = 25.0
# the kit's typical rm5, ohm a square
MET5_SHEET = 0.0285
COIL_SHAPES = {"coil_vco": (4, 49.0, 2.0), "coil_ilo": (3, 11.0, 2.0), "coil_pre": (7, 4.0, 2.0)}

# logic
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LOGIC_TOP = "sopquint_logic"
# placement utilisation of a small block with its clock tree, taps and fill
UTILISATION = 0.5

MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po(_(\d+)p(\d+))?$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class AreaError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise AreaError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_subckts(path):
    """Each subcircuit of a netlist file as its element lines, continuations joined."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error
    subckts, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or current is not None:
                raise AreaError(f"{path}: unexpected line {line.strip()!r}")
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current].append(line.strip())
    if current is not None:
        raise AreaError(f"{path}: subcircuit {current} has no .ends")
    if not subckts:
        raise AreaError(f"{path}: no subcircuit")
    return subckts


def split_instance(line):
    """Name, model and parameters (lower-case keys) of an X line."""
    try:
        words = shlex.split(line)
    except ValueError as error:
        raise AreaError(f"unreadable line {line!r}: {error}") from error
    params, plain = {}, []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            plain.append(word)
    if len(plain) < 2:
        raise AreaError(f"no model on line {line!r}")
    return plain[0], plain[-1].lower(), params


def multiplier(name, params):
    found = {spice_number(params[key]) for key in ("m", "mult", "mf") if key in params}
    if len(found) > 1:
        raise AreaError(f"{name}: m, mult and MF disagree ({sorted(found)})")
    count = found.pop() if found else 1.0
    if count < 1 or count != int(count):
        raise AreaError(f"{name}: multiplier {count}")
    return count


def size(name, params, key):
    if key not in params:
        raise AreaError(f"{name}: no {key.upper()}")
    value = spice_number(params[key])
    if not value > 0:
        raise AreaError(f"{name}: {key.upper()} = {value}")
    return value


def device_area(line):
    """(kind, um2) of one kit device line, kind 'mos', 'res' or 'mim'; None for a subcircuit."""
    name, model, params = split_instance(line)
    if MOS.match(model):
        width, length = size(name, params, "w"), size(name, params, "l")
        fingers = size(name, params, "nf") if "nf" in params else 1.0
        if fingers != int(fingers):
            raise AreaError(f"{name}: nf = {fingers}")
        finger = width / fingers
        return "mos", multiplier(name, params) * finger * (fingers * length + (fingers + 1) * DIFFUSION)
    if MIM.match(model):
        return "mim", multiplier(name, params) * size(name, params, "w") * size(name, params, "l")
    match = RESISTOR.match(model)
    if match:
        width = float(f"{match.group(2)}.{match.group(3)}") if match.group(2) else size(name, params, "w")
        length = size(name, params, "l")
        return "res", multiplier(name, params) * width * (length + 2 * RES_HEAD)
    if model.startswith("sky130_fd_pr__"):
        raise AreaError(f"{name}: no area rule for {model}")
    return None


def devices(lines):
    """Summed um2 of the kit devices on a subcircuit's lines, by kind."""
    sums = {"mos": 0.0, "res": 0.0, "mim": 0.0}
    for line in lines:
        letter = line[0].lower()
        if letter == "c":
            # wire-load estimates, not drawn devices
            continue
        if letter != "x":
            raise AreaError(f"no area rule for {line.split()[0]}")
        found = device_area(line)
        if found is not None:
            sums[found[0]] += found[1]
    return sums


def children(lines):
    """Subcircuit instances on a subcircuit's lines, with their multipliers."""
    found = []
    for line in lines:
        if line[0].lower() == "x":
            name, model, params = split_instance(line)
            if not model.startswith("sky130_fd_pr__"):
                found.append((model, multiplier(name, params)))
    return found


def estimate(sums):
    return DEVICE_ALLOWANCE * (sums["mos"] + sums["res"]) + MIM_ALLOWANCE * sums["mim"]


def instance_counts(subckts, top=TOP):
    """How many times each subcircuit sits below the top, through every level."""
    counts = {}

    def walk(cell, times, path):
        if cell in path:
            raise AreaError(f"{cell} holds itself")
        if cell not in subckts:
            raise AreaError(f"no subcircuit {cell} (below {path[-1] if path else 'the top'})")
        for name, count in children(subckts[cell]):
            counts[name] = counts.get(name, 0) + times * count
            walk(name, times * count, path + [cell])

    walk(top, 1, [])
    return counts


# coils

def coil_inductance(lines):
    """Differential inductance in nH of a coil's inductors and their coupling."""
    inductors, couplings = {}, []
    for line in lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "l":
            if len(words) < 4:
                raise AreaError(f"unreadable inductor {line!r}")
            inductors[words[0].lower()] = spice_number(words[3]) * 1e9
        elif letter == "k":
            if len(words) < 4:
                raise AreaError(f"unreadable coupling {line!r}")
            couplings.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    if not inductors:
        raise AreaError("no inductor")
    total = sum(inductors.values())
    for first, second, k in couplings:
        if first not in inductors or second not in inductors:
            raise AreaError(f"coupling of unknown inductors {first} and {second}")
        total += 2 * k * math.sqrt(inductors[first] * inductors[second])
    return total


def wheeler_nh(outer, turns, width, spacing):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        raise AreaError(f"{turns} turns of {width} um do not fit in {outer:.1f} um")
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * mean * 1e-6 / (1 + WHEELER_K2 * fill) * 1e9


def coil_outer(inductance, turns, width, spacing):
    """Outer diameter in um of the spiral with that inductance in nH, by bisection."""
    low = 2 * turns * width + 2 * (turns - 1) * spacing + 1e-6
    high = 5000.0
    if not wheeler_nh(high, turns, width, spacing) > inductance:
        raise AreaError(f"{inductance} nH needs more than {high} um")
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler_nh(middle, turns, width, spacing) < inductance:
            low = middle
        else:
            high = middle
    return high


def coil_row(name, lines):
    if name not in COIL_SHAPES:
        raise AreaError(f"no spiral shape for {name}")
    turns, width, spacing = COIL_SHAPES[name]
    inductance = coil_inductance(lines)
    outer = coil_outer(inductance, turns, width, spacing)
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    # octagon perimeter at the mean diameter
    length = turns * 8 * math.tan(math.pi / 8) * (outer + inner) / 2
    return {"inductance": inductance, "outer": outer, "area": (outer + 2 * COIL_KEEPOUT) ** 2,
            "ohm": MET5_SHEET * length / width, "turns": turns, "width": width, "spacing": spacing}


# drawn cells and logic

def drawn_area(path):
    """Bounding-box um2, width and height of a GDS file's single top cell."""
    if not os.path.isfile(path):
        raise AreaError(f"no {path}, run make layout-gds")
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AreaError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or not box.area() > 0:
        raise AreaError(f"{path}: empty top cell")
    return box.width() * box.height(), box.width(), box.height()


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set")
    path = os.path.join(root, LIBERTY)
    if not os.path.isfile(path):
        raise AreaError(f"no Liberty file {path}")
    return path


def chip_area(text, top=LOGIC_TOP):
    """Cell area in um2 from yosys's stat -liberty report."""
    found = re.findall(rf"Chip area for module '\\?{top}':\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise AreaError(f"{len(found)} chip-area lines for {top} in the yosys report")
    area = float(found[0])
    if not area > 0:
        raise AreaError(f"chip area {area} for {top}")
    return area


def synthesise(folder):
    """Cell area of the logic mapped onto sky130_fd_sc_hd at tt, and yosys's CPU-s."""
    liberty = liberty_path()
    sources = sorted(glob.glob(os.path.join(blockrun.ROOT, "rtl", "*.sv")))
    if not sources:
        raise AreaError("no rtl/*.sv")
    report = os.path.join(folder, "logic_stat.txt")
    # keep out the kit's lpflow cells, which are for power gating and isolation
    script = (f"read_slang {' '.join(sources)} --top {LOGIC_TOP}; synth -top {LOGIC_TOP}; "
              f"dfflibmap -liberty {liberty} -dont_use *lpflow*; "
              f"abc -liberty {liberty} -dont_use *lpflow*; opt_clean; "
              f"select -assert-none t:$*; tee -q -o {report} stat -liberty {liberty}")
    log = os.path.join(folder, "logic_synth.log")
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["yosys", "-q", "-p", script], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=folder, env={**os.environ, "TMPDIR": "/tmp"})
        cpu = blockrun.wait_child(process, started + 300)
    if cpu is None:
        raise AreaError("yosys ran over 300 s")
    if process.returncode != 0:
        raise AreaError(f"yosys exit {process.returncode}, see {log}")
    try:
        with open(report) as handle:
            return chip_area(handle.read()), cpu
    except OSError as error:
        raise AreaError(f"cannot read {report}: {error}") from error


# the bench

def analog_rows(netlist):
    hand_written = {}
    for path in HIERARCHY:
        hand_written.update(read_subckts(os.path.join(blockrun.ROOT, path)))
    subckts = {**hand_written, **read_subckts(netlist)}
    counts = instance_counts(subckts)
    rows = []
    # blocks in signal order, then the coils
    for cell in sorted(counts, key=lambda name: name.startswith("coil_")):
        if cell.startswith("coil_"):
            coil = coil_row(cell, subckts[cell])
            how = (f"{coil['inductance']:.2f} nH spiral, {coil['turns']} turns of {coil['width']:g} um "
                   f"at {coil['spacing']:g} um, {coil['outer']:.0f} um across, "
                   f"{COIL_KEEPOUT:g} um keep-out, {coil['ohm']:.1f} ohm DC on metal 5")
            rows.append((cell, counts[cell], coil["area"], how))
        elif cell in DRAWN:
            area, width, height = drawn_area(os.path.join(blockrun.ROOT, DRAWN[cell]))
            rows.append((cell, counts[cell], area, f"drawn, bounding box {width:.2f} x {height:.2f} um"))
        elif cell not in hand_written:
            sums = devices(subckts[cell])
            how = (f"schematic: transistors {sums['mos']:.0f}, resistors {sums['res']:.0f}, "
                   f"MIM {sums['mim']:.0f} um2")
            rows.append((cell, counts[cell], estimate(sums), how))
    return rows


def calibration(cell="ilfm"):
    """A drawn cell's own schematic through the device estimate, against its drawn box."""
    path = os.path.join(blockrun.ROOT, SCHEMATIC.format(cell=cell))
    sums = devices(read_subckts(path).get(cell) or [])
    if not any(sums.values()):
        raise AreaError(f"{path}: no devices of {cell}")
    return estimate(sums), sums


def main():
    try:
        env = blockrun.environment()
        rows = analog_rows(env["netlist"])
        logic, cpu = synthesise(env["dir"])
        rows.append(("logic", 1, logic / UTILISATION,
                     f"yosys on sky130_fd_sc_hd tt, {logic:.0f} um2 of cells at {UTILISATION:.0%} utilisation"))
        check, check_sums = calibration()
        drawn = next(row[2] for row in rows if row[0] == "ilfm")
    except (AreaError, blockrun.BenchError) as error:
        print(f"area bench failed: {error}", file=sys.stderr)
        return 1

    print("| block | instances | um2 each | um2 in all | how |")
    print("|---|---|---|---|---|")
    for cell, count, area, how in rows:
        print(f"| {cell} | {count:g} | {area:.0f} | {count * area:.0f} | {how} |")
    print(f"ilfm's schematic through the device estimate: {check:.0f} um2, and drawn {drawn:.0f}, "
          f"{drawn / check:.2f} times as much (transistors {check_sums['mos']:.0f}, resistors {check_sums['res']:.0f}, "
          f"MIM {check_sums['mim']:.0f} um2)")
    print(f"netlist {blockrun.netlist_source(env)}, yosys {cpu:.1f} CPU-s")
    figures = {f"{cell}_um2": count * area for cell, count, area, _ in rows}
    figures["coils_um2"] = sum(value for name, value in figures.items() if name.startswith("coil_"))
    figures["total_mm2"] = sum(count * area for _, count, area, _ in rows) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_mm2") else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
