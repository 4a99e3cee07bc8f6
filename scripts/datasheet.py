#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md and its tuning plots from the last sign-off run."""

import argparse
import csv
import fnmatch
import json
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from run_bench import plot_tuning  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
UNITS = {"us": "µs", "deg": "°", "mm2": "mm²"}

# The specification names a typical value for these rows alone (its loop filter paragraph).
TYPICAL = {"loop_bandwidth": 2.0, "loop_margin": 68.0}

PORT_NOTES = {
    "ref_clk": "100 MHz reference",
    "rst_n": "reset, active low",
    "clk_out": "clock output, 4 GHz in x5 mode and 800 MHz in fallback, differential",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_we": "register write enable",
    "reg_rdata": "register read data",
    "lock": "lock, asserted with clk_out ungated",
    "cal_fault": "calibration fault, the trim search found no peak",
    "band": "oscillator band code, higher codes are slower",
    "trim": "ILFM trim code",
    "thr": "peak detector hold control",
    "icp": "charge-pump current code",
    "en_bias": "bias enable",
    "en_vco": "oscillator and divider enable",
    "en_ilfm": "ILFM enable",
    "en_out": "output buffer enable",
    "hold": "holds vctrl at vmid",
    "mode": "output source, high for fallback",
    "fb": "divided clock, 100 MHz",
    "d200": "divider's 200 MHz clock for the band counter",
    "lock_wide": "detector's lock window, high on a wide pulse",
    "pk_hi": "peak detector, high while the tank's peak beats the held one",
    "vlow": "vctrl below 0.253 of vdd (0.45 V at 1.8 V)",
    "vhigh": "vctrl above 0.671 of vdd (1.21 V at 1.8 V)",
    "vdd": "1.8 V supply",
    "vss": "ground",
}


class DatasheetError(Exception):
    pass


# readers

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from error


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = [line for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not start with signoff's table header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells")
        rows.append(dict(zip((name.lower() for name in TABLE_HEADER), cells)))
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    return rows


def read_values(path):
    text = read_text(path, "values")
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with signoff's values header")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {value!r} is not a number") from None
        corner = where.split()[0] if where else ""
        if corner not in CORNERS:
            raise DatasheetError(f"{path}:{number}: unknown corner in {where!r}")
        values.setdefault(row, []).append(
            {"where": where, "corner": corner, "value": number_value, "unit": unit, "netlist": netlist})
    return values


def read_config(path):
    """Spec rows and corners of a configuration and the files it includes, in order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read configuration {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows, corners, benches = [], [], {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(os.path.join(ROOT, include))
        rows += inner["rows"]
        corners += inner["corners"]
        benches.update(inner["benches"])
    benches.update((bench["name"], bench) for bench in data.get("bench", []))
    for row in data.get("spec", []):
        row = dict(row, own=not path.endswith(".limits.toml"))
        rows.append(row)
    corners += data.get("corner", [])
    name = data.get("name") or os.path.basename(path).removesuffix(".toml")
    return {"name": name, "rows": rows, "corners": corners, "benches": benches}


def read_report(path):
    try:
        report = json.loads(read_text(path, "report"))
    except ValueError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path} holds no verdict and checks")
    return report


def read_pending(path):
    rows = []
    for line in read_text(path, "pending list").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# figures

def worst(row, entries):
    """The entry of a corner that lies nearest its limit, or the greatest where there is none."""
    if not entries:
        return None
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry["value"])
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: entry["value"])
    if "min" in row and "max" in row:
        return min(entries, key=lambda entry: margin(row, entry["value"]))
    return max(entries, key=lambda entry: entry["value"])


def margin(row, value):
    """Distance from the limit, positive where it is met, in the row's own unit."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def number(value, sign=""):
    return f"{value:{sign}.4g}".replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit)


def run_extracted(folder):
    """Cells that the run simulated from an extraction: signoff keeps the others as CELL.schematic.spice."""
    netlists = os.path.join(folder, "netlists")
    if not os.path.isdir(netlists):
        return set()
    return {name.removesuffix(".spice") for name in os.listdir(netlists)
            if name.endswith(".spice") and not name.endswith(".schematic.spice")}


def bench_cells(config, bench, cells):
    """The cells a bench holds: its cell list, or the instances of its deck and the files it includes."""
    entry = config["benches"].get(bench, {})
    listed = entry.get("cell", [])
    if listed:
        return set([listed] if isinstance(listed, str) else listed)
    found, files, seen = set(), [entry["deck"]] if "deck" in entry else [], set()
    while files:
        path = files.pop()
        if path in seen or not os.path.exists(os.path.join(ROOT, path)):
            continue
        seen.add(path)
        for line in read_text(os.path.join(ROOT, path), "deck").splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                files.append(words[1].strip("\"'"))
            elif words and words[0][0] in "xX":
                found |= cells & {word for word in words[1:] if "=" not in word}
    return found


def source(row, entries, status, extracted=()):
    """Model, schematic or extracted layout, as signoff's status text and netlists give it."""
    netlists = sorted({entry["netlist"] for entry in entries})
    match = re.search(r"on the ([a-z ]+?)(?: \(|$)", status)
    words = match.group(1) if match else ", ".join(netlists)
    if not words:
        return ""
    words = "extracted layout" if words == "layout" else words
    if words == "schematic" and extracted:
        words += f" with the extracted {', '.join(sorted(extracted))}"
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return f"model, parameters from the {words}"
    if bench == "rtl":
        return "logic bench"
    return words


def row_status(row, entries_by_corner, status, reason):
    """met, not met, pending or reported, from signoff's table and the pending list."""
    missing = [corner for corner in row_corners(row) if not entries_by_corner.get(corner)]
    if row.get("stretch"):
        if missing or status.startswith("not measured"):
            return "not measured"
        if not ("min" in row or "max" in row):
            return "reported"
        return "not met (stretch)" if status.startswith("missed") else "met (stretch)"
    if status.startswith("missed") or status.startswith("not measured") or missing:
        if reason:
            return "pending"
        return "not measured" if status.startswith("not measured") else "not met"
    return "met"


def row_corners(row):
    return row.get("corners", list(CORNERS))


def spec_rows(config, table, values, pending, extracted=frozenset()):
    labels = {}
    for line in table:
        labels[line["row"]] = line
    result = []
    for row in config["rows"]:
        label = row.get("about", row["name"])
        line = labels.get(label)
        if line is None:
            raise DatasheetError(f"row {row['name']} is not in signoff's table")
        check_limit(row, line["limit"])
        entries = values.get(row["name"], [])
        by_corner = {corner: [entry for entry in entries if entry["corner"] == corner] for corner in CORNERS}
        figures = {corner: worst(row, by_corner[corner]) for corner in CORNERS}
        measured = [figure for figure in figures.values() if figure]
        overall = worst(row, measured)
        reason = pending_reason(pending, config["name"], row["name"])
        result.append({
            "row": row,
            "figures": figures,
            "margin": margin(row, overall["value"]) if overall else None,
            "source": source(row, entries, line["status"],
                             bench_cells(config, row["figure"].split(".")[0], extracted) & extracted),
            "status": row_status(row, by_corner, line["status"], reason),
            "reason": reason,
        })
    known = {row["name"] for row in config["rows"]}
    stray = sorted(set(values) - known)
    if stray:
        raise DatasheetError(f"values of rows the configuration does not hold: {', '.join(stray)}")
    return result


def check_limit(row, text):
    """signoff's limit text must agree with the configuration's, or the two are of different runs."""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    expected = ", ".join(words) or "no limit"
    if text != expected:
        raise DatasheetError(f"row {row['name']}: signoff's limit {text!r} is not the configuration's {expected!r}")


# README parts

def readme_section(readme, heading):
    """The text under a heading, up to the next heading of the same or a higher level."""
    lines = readme.splitlines()
    level = heading.split()[0]
    for start, line in enumerate(lines):
        if line.strip() == heading:
            break
    else:
        raise DatasheetError(f"the README has no section {heading!r}")
    end = start + 1
    while end < len(lines):
        mark = lines[end].split(" ")[0]
        if set(mark) == {"#"} and len(mark) <= len(level) and not in_fence(lines, end):
            break
        end += 1
    return "\n".join(lines[start + 1:end]).strip()


def in_fence(lines, index):
    return sum(line.startswith("```") for line in lines[:index]) % 2 == 1


def readme_description(readme):
    lines = readme.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() and not line.startswith("#")), None)
    if start is None:
        raise DatasheetError("the README has no description")
    paragraph = []
    for line in lines[start:]:
        if not line.strip():
            break
        paragraph.append(line)
    return "\n".join(paragraph)


def readme_diagram(readme):
    match = re.search(r"^```\n(.*?ref_clk.*?)^```", readme, re.M | re.S)
    if not match:
        raise DatasheetError("the README has no block diagram")
    return f"```\n{match.group(1)}```"


def readme_tables(text):
    """Markdown tables in a piece of text, each as its lines."""
    tables, current = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            current.append(line)
        elif current:
            tables.append(current)
            current = []
    return tables


def readme_port_tables(readme):
    return [table for table in readme_tables(readme)
            if (table_cells(table[0]) or [""])[0].lower() in ("port", "pin")]


def tripler_code(registers):
    """The mode code kept for the 2.4 GHz tripler, or the next code the mode table leaves free."""
    codes = []
    for table in readme_tables(registers):
        header = table_cells(table[0])
        if header[:2] != ["mode code", "mode"]:
            continue
        for line in table[2:]:
            cells = table_cells(line)
            if "tripler" in cells[1]:
                return int(cells[0]), True
            codes.append(int(cells[0]))
        return max(codes) + 1, False
    raise DatasheetError("the README's Registers section has no mode code table")


# ports from the sources

def spice_ports(text, name):
    match = re.search(rf"^\.subckt {name}\b(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"no .subckt {name}")
    return match.group(1).replace("\n+", " ").split()


def verilog_ports(text, name):
    match = re.search(rf"\bmodule {name}\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"no module {name}")
    ports = []
    for found in re.finditer(r"\b(input|output|inout)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", match.group(1)):
        width = int(found.group(3)) + 1 if found.group(2) else 1
        ports.append((found.group(4), found.group(1), width))
    if not ports:
        raise DatasheetError(f"module {name} has no port")
    return ports


def port_note(name):
    base = re.sub(r"(_[pn]|\d+)$", "", name)
    return PORT_NOTES.get(name, PORT_NOTES.get(base, ""))


def derived_port_tables(analog, logic):
    directions = {name: direction for name, direction, _ in logic}
    lines = ["The analog IP, `sopquint_analog` (`spice/sopquint_analog.spice`):", "",
             "| port | direction | description |", "|---|---|---|"]
    groups = []
    for name in analog:
        base = re.sub(r"\d+$", "", name)
        if groups and groups[-1][0] == base and base != name:
            groups[-1][1].append(name)
        else:
            groups.append((base, [name]))
    for base, names in groups:
        key = base if len(names) > 1 else names[0]
        if key in ("vdd", "vss"):
            direction = "supply"
        elif key == "ref_clk" or key not in directions:
            direction = "output" if key.startswith("clk_out") else "input"
        else:
            direction = {"output": "input", "input": "output"}[directions[key]]
        label = names[0] if len(names) == 1 else f"{base}[{len(names) - 1}:0]"
        lines.append(f"| {label} | {direction} | {port_note(names[0])} |")
    lines += ["", "The control logic, `sopquint_logic` (`rtl/sopquint_logic.sv`), clocked by ref_clk:", "",
              "| port | direction | width | description |", "|---|---|---|---|"]
    for name, direction, width in logic:
        lines.append(f"| {name} | {direction} | {width} | {port_note(name)} |")
    return "\n".join(lines)


# plots

def tuning_plots(runs, config, images, staging):
    """One tuning plot a corner from the run's tuning bench, drawn into the staging folder."""
    written = []
    for corner in CORNERS:
        result = os.path.join(runs, config, "spec", "tuning", corner, "tuning.json")
        if not os.path.exists(result):
            raise DatasheetError(f"the run holds no tuning curves at {corner} ({result})")
        name = f"datasheet_tuning_{corner}.png"
        try:
            plot_tuning(result, os.path.join(staging, name))
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"cannot plot {result}: {error}") from error
        written.append((name, os.path.join(images, name)))
    return written


# the document

def limit_cells(row):
    cells = []
    for key in ("min", "typ", "max"):
        value = TYPICAL.get(row["name"]) if key == "typ" else row.get(key)
        cells.append("" if value is None else number(value))
    return cells


def figure_cell(item, corner):
    row = item["row"]
    if corner not in row_corners(row):
        return "–"
    figure = item["figures"][corner]
    if figure is None:
        return "not measured"
    return number(figure["value"])


def condition(row):
    text = row.get("about", "")
    if row.get("samples"):
        text += f"{'; ' if text else ''}worst of {row['samples']} mismatch samples"
    return text


def rows_table(items):
    lines = ["| parameter | condition | min | typ | max | unit | tt | ss | ff | margin | bench | from | status |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        row = item["row"]
        margin_text = "" if item["margin"] is None else number(item["margin"], "+")
        cells = [row["name"], condition(row), *limit_cells(row), unit_text(row.get("unit", "")),
                 *(figure_cell(item, corner) for corner in CORNERS), margin_text,
                 row["figure"].split(".")[0], item["source"], item["status"]]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return "\n".join(lines)


def open_rows(items):
    lines = []
    for item in items:
        if item["status"] in ("met", "met (stretch)", "reported"):
            continue
        reason = item["reason"]
        if not reason:
            reason = "a stretch row, which gates nothing" if item["row"].get("stretch") \
                else "not on the pending list, so the run fails on it"
        lines.append(f"- {item['row']['name']} ({item['status']}): {reason}")
    return lines


def corners_table(corners):
    lines = ["| corner | process | vdd (V) | temperature (°C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        cells = [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def check_text(check):
    items = check.get("items") or [{}]
    return f"{check.get('status', 'not run')}, {items[0].get('text', '')}".rstrip(", ")


def core_section(core_report, core_items):
    checks = core_report["checks"]
    figures = core_report.get("figures", {})
    area = figures.get("ilfm.area_um2")
    if area is None:
        raise DatasheetError("the drawn core's run gives no area")
    lines = ["| figure | value |", "|---|---|",
             f"| area of the drawn core | {area:,.0f} µm² |"]
    wiring = figures.get("ilfm.wiring_fF")
    if wiring is not None:
        lines.append(f"| wiring capacitance of the extracted netlist | {wiring:.0f} fF |")
    for name in ("drc", "lvs"):
        if name not in checks:
            raise DatasheetError(f"the drawn core's run has no {name} check")
        lines.append(f"| {name.upper()} | {check_text(checks[name])} |")
    lines.append(f"| verdict of the core's run | SIGNOFF {core_report['verdict']} |")
    text = "\n".join(lines)
    if core_items:
        text += "\n\n" + rows_table(core_items)
    return text


def run_identity(runs, config, report_path):
    """The run's command, its folder within its checkout, the checkout's commit and the report's time."""
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(report_path)))
    folder = os.path.join(os.path.abspath(runs), config)
    git = ["git", "-C", os.path.abspath(runs)]
    top = subprocess.run(git + ["rev-parse", "--show-toplevel"], capture_output=True, text=True)
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if top.returncode or commit.returncode:
        return f"`signoff run signoff/{config}.toml` in `{folder}`, report written {stamp}"
    return (f"`signoff run signoff/{config}.toml` in `{os.path.relpath(folder, top.stdout.strip())}` of a "
            f"checkout at commit {commit.stdout.strip()} (its HEAD when the datasheet was made), "
            f"report written {stamp}")


def document(parts):
    spec_items = [item for item in parts["items"] if not item["row"]["own"] and not item["row"].get("stretch")]
    stretch_items = [item for item in parts["items"] if not item["row"]["own"] and item["row"].get("stretch")]
    own_items = [item for item in parts["items"] if item["row"]["own"]]
    opened = open_rows(parts["items"] + parts["core_items"])
    tripler, reserved = parts["tripler"]
    tripler_text = (f"Mode code {tripler} is reserved for it" if reserved
                    else f"It will take mode code {tripler}, the next free code")
    refused_text = (f" Writing 0x{tripler | 4:02x} to address 0x0 therefore leaves the active mode as it was, "
                    "and a write of 0x08 to address 0x1 clears mode_refused.") if reserved and tripler < 4 else ""
    plain = [f"| {key} | {reason} |" for key, reason in parts["pending"] if ":" not in key]
    tuning = "\n".join(f"![tuning curves at {corner}](img/datasheet_tuning_{corner}.png)" for corner in CORNERS)

    sections = [
        "<!-- Generated by scripts/datasheet.py (make datasheet) from a sign-off run. Do not edit. -->",
        "# sopquint datasheet",
        "This datasheet is generated by `scripts/datasheet.py` (`make datasheet`) from "
        f"{parts['identity']}, verdict SIGNOFF {parts['verdict']}.",
        parts["description"],
        "## Block diagram",
        parts["diagram"],
        "## Ports",
        parts["ports"],
        "## Operating conditions",
        "The IP runs from one 1.8 V supply (±5 %, 1.71 to 1.89 V) from −40 to 125 °C, with a 100 MHz "
        "reference. Every row is judged at these corners unless it names fewer.",
        corners_table(parts["corners"]),
        "## Power-up and programming",
        parts["control"],
        "### Registers",
        parts["registers"],
        "### Programming example",
        "Fallback mode is selected by writing 0x05 to address 0x0 (mode 1, with auto_recal kept set), "
        "and x5 mode by writing 0x04. Lock is then read from bit 0 of address 0x1, and bit 6 of the "
        "same register gives the active mode.",
        "### Planned tripler mode",
        "A tripler mode for a 2.4 GHz grade is planned and not built. "
        f"{tripler_text}, and the logic refuses the code today and sets mode_refused.{refused_text}",
        "## Electrical characteristics",
        "Each figure is the worst over the row's mismatch samples at that corner, and the margin is the "
        "worst corner's distance from the limit in the row's unit, positive where the row is met. "
        "A dash marks a corner that the row is not judged at. The bench column names the bench whose "
        "figure the row takes, and the run keeps its decks and logs in `spec/BENCH/CORNER`. The from "
        "column says whether the figure comes from the model, the schematic or the extracted layout, "
        "as signoff's status text and the run's netlists give it. The typ column holds the two typical "
        "values that the specification names, for the loop filter. "
        "Random jitter and phase noise are estimates.",
        "### Specification rows",
        rows_table(spec_items),
        "### Stretch and reported rows",
        rows_table(stretch_items),
        "### Design-review rows",
        rows_table(own_items),
        "### Rows not met",
        "\n".join(opened) if opened else "Every row is met.",
        "## Drawn multiplier core",
        f"The ILFM core is drawn in Magic. These figures come from {parts['core_identity']}.",
        parts["core"],
        "![ILFM core layout](img/ilfm_layout.png)",
        "## Plots",
        "Tuning curves of the 16 bands at each corner, drawn from the tuning bench of the same run "
        "(schematic):",
        tuning,
        "The lock transient at tt in x5 mode, from the loop_x5 transistor run in the CI run of "
        "commit 1c75610 (schematic), with the model's response to the same step:",
        "![lock transient at tt in x5 mode](img/lock_tt_x5.png)",
        "Phase noise by source at 4 GHz and 800 MHz, an estimate of the model bench at tt in the CI "
        "run of commit 1c75610 (model, parameters from the schematic):",
        "![phase noise at 4 GHz at tt](img/phase_noise_tt_4g.png)\n"
        "![phase noise at 800 MHz at tt](img/phase_noise_tt_800m.png)",
        "## Open items",
        "Parts of the project that are not built or not closed, from its pending list:",
        "| item | reason |\n|---|---|\n" + "\n".join(plain) if plain else "None.",
    ]
    return "\n\n".join(sections) + "\n"


def gather(args):
    config = read_config(args.config)
    name = config["name"]
    folder = os.path.join(args.runs, name)
    report_path = os.path.join(folder, "report.json")
    report = read_report(report_path)
    table = read_table(os.path.join(folder, "spec", "table.md"))
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    pending = read_pending(args.pending)
    items = spec_rows(config, table, values, pending, run_extracted(folder))

    core_config = read_config(args.core_config)
    core_folder = os.path.join(args.runs, core_config["name"])
    core_report_path = os.path.join(core_folder, "report.json")
    core_report = read_report(core_report_path)
    core_items = []
    if "spec" in core_report["checks"]:
        core_items = spec_rows(core_config, read_table(os.path.join(core_folder, "spec", "table.md")),
                               read_values(os.path.join(core_folder, "spec", "values.csv")), pending)

    readme = read_text(args.readme, "README")
    port_tables = readme_port_tables(readme)
    if port_tables:
        ports = "\n\n".join("\n".join(table) for table in port_tables)
    else:
        analog = spice_ports(read_text(os.path.join(ROOT, "spice", "sopquint_analog.spice"), "netlist"),
                             "sopquint_analog")
        logic = verilog_ports(read_text(os.path.join(ROOT, "rtl", "sopquint_logic.sv"), "logic"), "sopquint_logic")
        ports = derived_port_tables(analog, logic)
    control = readme_section(readme, "## Control logic")
    registers = readme_section(readme, "### Registers")
    control = control.split("\n\n", 1)[1].split("### ")[0].strip()

    return {
        "identity": run_identity(args.runs, name, report_path),
        "verdict": report["verdict"],
        "items": items,
        "core_items": core_items,
        "core": core_section(core_report, core_items),
        "core_identity": run_identity(args.runs, core_config["name"], core_report_path),
        "corners": config["corners"],
        "pending": pending,
        "description": readme_description(readme),
        "diagram": readme_diagram(readme),
        "ports": ports,
        "control": control,
        "registers": registers,
        "tripler": tripler_code(registers),
        "config_name": name,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "sopquint.toml"))
    parser.add_argument("--core-config", default=os.path.join(ROOT, "signoff", "sopquint_ilfm.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--images", default=os.path.join(ROOT, "doc", "img"))
    args = parser.parse_args(argv)

    try:
        parts = gather(args)
        text = document(parts)
        os.makedirs(args.images, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=args.images) as staging:
            plots = tuning_plots(args.runs, parts["config_name"], args.images, staging)
            for name, target in plots:
                os.replace(os.path.join(staging, name), target)
    except DatasheetError as error:
        print(f"error: {error}; no datasheet written", file=sys.stderr)
        return 1

    staged = args.out + ".part"
    with open(staged, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(staged, args.out)
    print(f"datasheet: {args.out}, {len(parts['items']) + len(parts['core_items'])} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
