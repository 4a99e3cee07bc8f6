#!/usr/bin/env python3
"""Writes the logic's gate netlist from yosys (write_json) as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_OUTPUTS = {"HI", "LO"}
# devices whose kit subcircuits carry every bin; the special FETs carry two and stay as they are
REDUCED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")

# The kit's default wire load (Small) of sky130_fd_sc_hd: length in um by fanout, a slope
# past the table, and its capacitance per um in pF.
FANOUT_LENGTH = {1: 23.2746, 2: 32.1136, 3: 48.4862, 4: 64.0974, 5: 86.2649, 6: 84.2649}
LENGTH_SLOPE = 8.3631
CAP_PER_UM_PF = 1.42e-05


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every subcircuit in the kit's cell file."""
    pins = {}
    name = None
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                name = fields[1]
                pins[name] = [field for field in fields[2:] if "=" not in field]
            elif line.startswith("+") and name:
                pins[name] += [field for field in line[1:].split() if "=" not in field]
            else:
                name = None
    if not pins:
        raise NetlistError(f"{path} holds no subcircuit")
    return pins


def kit_cells(path):
    """Text lines of every subcircuit in the kit's cell file."""
    cells = {}
    name = None
    with open(path, errors="replace") as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.lower().startswith(".subckt"):
                name = line.split()[1]
                cells[name] = [line]
            elif name:
                cells[name].append(line)
                if line.lower().startswith(".ends"):
                    name = None
    return cells


def used_cells(cells, kinds):
    """The cells named and every kit cell they call, in a fixed order."""
    wanted = []
    pending = sorted(kinds)
    while pending:
        kind = pending.pop(0)
        if kind in wanted:
            continue
        if kind not in cells:
            raise NetlistError(f"the kit's cell file has no {kind}")
        wanted.append(kind)
        for line in cells[kind][1:]:
            fields = line.split()
            called = [field for field in fields[1:] if field in cells]
            pending += called
    return sorted(wanted)


def device_models(path, devices):
    """Head lines and model cards of each named device subcircuit in the kit's FET model file."""
    found = {}
    name = None
    with open(path, errors="replace") as handle:
        for line in handle:
            line = line.rstrip("\n")
            fields = line.split()
            if line.lower().startswith(".subckt") and len(fields) > 1 and fields[1] in devices:
                name = fields[1]
                found[name] = {"head": [line], "cards": [], "tail": None}
            elif name:
                entry = found[name]
                if line.lower().startswith(".ends"):
                    entry["tail"] = line
                    name = None
                elif line.lower().startswith(".model"):
                    entry["cards"].append([line])
                elif entry["cards"]:
                    entry["cards"][-1].append(line)
                else:
                    entry["head"].append(line)
    missing = sorted(set(devices) - set(found))
    if missing:
        raise NetlistError(f"{path} has no subcircuit {', '.join(missing)}")
    for device, entry in found.items():
        if entry["tail"] is None or not entry["cards"]:
            raise NetlistError(f"{path}: subcircuit {device} is cut short or has no model card")
    return found


def card_range(card):
    """lmin, lmax, wmin and wmax of a binned model card, in metres."""
    text = " ".join(line[1:] if line.startswith("+") else line for line in card if not line.startswith("*"))
    values = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise NetlistError(f"model card {card[0].split()[1]} has no {key}")
        values[key] = float(match.group(1))
    return values


def in_bin(card, length, width, slack=1e-6):
    """True when a device of this length and width (metres) may take the card; a device on a bin
    edge keeps both cards, so the simulator still makes its own choice."""
    bounds = card_range(card)
    return (bounds["lmin"] * (1 - slack) <= length <= bounds["lmax"] * (1 + slack)
            and bounds["wmin"] * (1 - slack) <= width <= bounds["wmax"] * (1 + slack))


def size_of(field):
    """A cell file's size (420000u) in the kit's scaled unit, um."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", field)
    if not match:
        raise NetlistError(f"unreadable size {field}")
    return float(match.group(1)) * 1e-6


def reduced_device(entry, device, length_um, width_um):
    """The device subcircuit for one size, with only the model cards of its bin.

    The kit's subcircuit carries every bin, and ngspice copies each card into every
    instance, which costs gigabytes for the logic's eleven thousand transistors.
    """
    cards = [card for card in entry["cards"] if in_bin(card, length_um * 1e-6, width_um * 1e-6)]
    if not cards:
        raise NetlistError(f"no model card of {device} holds l={length_um} w={width_um}")
    name = device_name(device, length_um, width_um)
    head = [re.sub(rf"^(\.subckt\s+){re.escape(device)}\b", rf"\g<1>{name}", entry["head"][0])]
    lines = head + entry["head"][1:] + [line for card in cards for line in card]
    return lines + [f".ends {name}"]


def device_name(device, length_um, width_um):
    return f"{device}__l{round(length_um * 1000)}_w{round(width_um * 1000)}"


def cell_section(cells, kinds, models_path, devices):
    """The used cells, each transistor on a device subcircuit of its own size, and those devices."""
    entries = device_models(models_path, devices)
    sizes = set()
    lines = []
    for kind in used_cells(cells, kinds):
        for line in cells[kind]:
            fields = line.split()
            if len(fields) >= 8 and fields[5] in devices and line[:1] in "xX":
                keys = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
                if set(keys) != {"w", "l"}:
                    raise NetlistError(f"{kind}: device line with parameters {sorted(keys)}")
                length, width = size_of(keys["l"]), size_of(keys["w"])
                sizes.add((fields[5], length, width))
                fields[5] = device_name(fields[5], length, width)
                line = " ".join(fields)
            lines.append(line)
        lines.append("")
    devices_text = []
    for device, length, width in sorted(sizes):
        devices_text += reduced_device(entries[device], device, length, width) + [""]
    return devices_text + lines


def spice_name(name, index=None):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    return base if index is None else f"{base}{index}"


def port_nets(module):
    """SPICE names of the module's port bits in port order, buses split LSB first (band0)."""
    names = {}
    order = []
    for port, entry in module["ports"].items():
        match = re.fullmatch(r"(.*)\[(\d+)\]", port)
        bits = entry["bits"]
        for offset, bit in enumerate(bits):
            if match:
                net = spice_name(match.group(1), int(match.group(2)))
            else:
                net = spice_name(port, offset if len(bits) > 1 else None)
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to a constant")
            if bit in names:
                raise NetlistError(f"port {port} shares a net with port net {names[bit]}")
            names[bit] = net
            order.append(net)
    return names, order


def net_names(module, ports):
    """A name for every net bit: the port name, else the first public name, else n<bit>."""
    names = dict(ports)
    taken = set(names.values()) | set(POWER.values())
    for name, entry in module["netnames"].items():
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for offset, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = spice_name(name, offset if len(bits) > 1 else None)
            if net in taken:
                net = f"{net}_n{bit}"
            names[bit] = net
            taken.add(net)
    return names


def wrap(words, width=96):
    lines = ["+"]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def wire_cap_ff(fanout):
    length = FANOUT_LENGTH.get(fanout)
    if length is None:
        length = FANOUT_LENGTH[6] + LENGTH_SLOPE * (fanout - 6)
    return length * CAP_PER_UM_PF * 1e3


def convert(design, pins, top, cells=None):
    module = design.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the yosys netlist")
    ports, order = port_nets(module)
    names = net_names(module, ports)

    lines = []
    loads = {}
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {cell_name} ({kind}) has no pin directions; read the Liberty file first")
        if kind not in pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit's cell file lacks")
        nodes = []
        for pin in pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            # yosys leaves out the idle half of a tie cell
            if not bits and pin in TIE_OUTPUTS:
                nodes.append(f"nc_cell{number}_{pin}")
                continue
            if not bits or len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) has pin {pin} unconnected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name} ({kind}) has pin {pin} tied to {bit!r}; "
                                   "tie cells must drive constants")
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
            if directions.get(pin) == "input":
                loads[bit] = loads.get(bit, 0) + 1
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} the kit lacks")
        lines.append(f"xcell{number} {' '.join(nodes)} {kind}")

    for port, entry in module["ports"].items():
        if entry["direction"] == "output":
            for bit in entry["bits"]:
                loads[bit] = loads.get(bit, 0) + 1
    caps = [f"cw_{names[bit]} {names[bit]} vss {wire_cap_ff(fanout):.3f}f"
            for bit, fanout in sorted(loads.items(), key=lambda item: names[item[0]])]

    header = [f"* {top}: gate netlist in sky130_fd_sc_hd cells, written by scripts/logic_spice.py",
              "* from the yosys netlist of rtl/ (make top-netlist); do not edit",
              f"* {len(lines)} cells, wire loads from the kit's Small wire-load model",
              ""]
    if cells is not None:
        kinds = {cell["type"] for cell in module["cells"].values()}
        header += ["* the cells used, from the kit's cell file, and their devices with one bin each", ""]
        header += cell_section(cells["cells"], kinds, cells["models"], cells["devices"])
    header += [
              f".subckt {top}"] + wrap(order + ["vdd", "vss"])
    return "\n".join(header + lines + ["", "* wire loads"] + caps + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys write_json output")
    parser.add_argument("cells", help="the kit's cell SPICE file")
    parser.add_argument("output")
    parser.add_argument("--top", default="sopquint_logic")
    parser.add_argument("--models", help="the kit's FET model file; with it the used cells are copied "
                        "in and their transistors get devices of one bin each")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        cells = None
        if args.models:
            cells = {"cells": kit_cells(args.cells), "models": args.models, "devices": REDUCED}
        text = convert(design, kit_pins(args.cells), args.top, cells)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
