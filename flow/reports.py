"""Figures of the logic's routed layout, read from the reports of flow/check.tcl."""

import re

CORNERS = ("slow", "fast")
DONE = "check done"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def finished(text, path):
    if DONE not in text:
        raise ReportError(f"{path}: the check did not finish")


def one(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


def timing(path):
    """Worst setup and hold slack (ns) and the count of slew, capacitance and fanout violations."""
    text = read(path)
    finished(text, path)
    figures = {
        "setup_slack_ns": float(one(rf"^worst slack max {NUMBER}\s*$", text, path, "setup slack")),
        "hold_slack_ns": float(one(rf"^worst slack min {NUMBER}\s*$", text, path, "hold slack")),
    }
    count = 0
    for kind in ("slew", "capacitance", "fanout"):
        count += int(one(rf"^max {kind} violations (\d+)\s*$", text, path, f"max {kind} violations"))
    figures["electrical_violations"] = count
    return figures


def drc_count(path):
    """Markers in a detailed-router DRC report. An empty report is a clean layout."""
    text = read(path)
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: no violation entries in a report that is not empty")
    return count


def layout(log_path, drc_path):
    """Routing DRC and antenna violations and the areas (um2) from the layout check."""
    text = read(log_path)
    finished(text, log_path)
    # every pin that breaks a ratio lies on a net that does, so the nets are counted
    nets = int(one(r"Found (\d+) net violations", text, log_path, "antenna nets"))
    return {
        "drc_violations": drc_count(drc_path),
        "antenna_violations": nets,
        "die_area_um2": float(one(rf"^die area {NUMBER} um2\s*$", text, log_path, "die area")),
        "core_area_um2": float(one(rf"^core area {NUMBER} um2\s*$", text, log_path, "core area")),
        "cell_area_um2": float(one(rf"^Design area {NUMBER} u\^2", text, log_path, "cell area")),
    }


def combine(layout_figures, corner_figures):
    """The bench's figures: the worst slack of the corners and every violation added up."""
    missing = [corner for corner in CORNERS if corner not in corner_figures]
    if missing:
        raise ReportError(f"no timing of corner {', '.join(missing)}")
    slow = corner_figures["slow"]
    fast = corner_figures["fast"]
    figures = {
        "violations": (layout_figures["drc_violations"] + layout_figures["antenna_violations"]
                       + slow["electrical_violations"] + fast["electrical_violations"]),
        "drc_violations": layout_figures["drc_violations"],
        "antenna_violations": layout_figures["antenna_violations"],
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "area_um2": layout_figures["die_area_um2"],
        "core_area_um2": layout_figures["core_area_um2"],
        "cell_area_um2": layout_figures["cell_area_um2"],
    }
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            figures[f"{corner}_{name}"] = corner_figures[corner][name]
    return figures
