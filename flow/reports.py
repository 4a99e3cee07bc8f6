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


def layout(log_path, drc_path, route_drc_path):
    """Routing DRC and antenna violations and the areas (um2) from the layout check.

    The DRC count is the larger of the check on the filled layout and the router's own last
    report, so that a check that saw nothing cannot hide the router's markers.
    """
    text = read(log_path)
    finished(text, log_path)
    # every pin that breaks a ratio lies on a net that does, so the nets are counted
    nets = int(one(r"Found (\d+) net violations", text, log_path, "antenna nets"))
    return {
        "drc_violations": max(drc_count(drc_path), drc_count(route_drc_path)),
        "antenna_violations": nets,
        "die_area_um2": float(one(rf"^die area {NUMBER} um2\s*$", text, log_path, "die area")),
        "core_area_um2": float(one(rf"^core area {NUMBER} um2\s*$", text, log_path, "core area")),
        "cell_area_um2": float(one(rf"^Design area {NUMBER} um?\^2", text, log_path, "cell area")),
    }


def combine(layout_figures, corner_figures):
    """The bench's figures: the worst slack of the corners and every violation added up."""
    missing = [corner for corner in CORNERS if corner not in corner_figures]
    if missing:
        raise ReportError(f"no timing of corner {', '.join(missing)}")
    timed = corner_figures.values()
    figures = {
        "violations": (layout_figures["drc_violations"] + layout_figures["antenna_violations"]
                       + sum(corner["electrical_violations"] for corner in timed)),
        "drc_violations": layout_figures["drc_violations"],
        "antenna_violations": layout_figures["antenna_violations"],
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in timed),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in timed),
        "area_um2": layout_figures["die_area_um2"],
        "core_area_um2": layout_figures["core_area_um2"],
        "cell_area_um2": layout_figures["cell_area_um2"],
    }
    for name, corner in corner_figures.items():
        for figure in ("setup_slack_ns", "hold_slack_ns"):
            figures[f"{name}_{figure}"] = corner[figure]
    return figures
