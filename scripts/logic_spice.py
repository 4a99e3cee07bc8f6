#!/usr/bin/env python3
"""Writes the logic's gate netlist from yosys (write_json) as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_OUTPUTS = {"HI", "LO"}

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


def convert(design, pins, top):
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
              "",
              f".subckt {top}"] + wrap(order + ["vdd", "vss"])
    return "\n".join(header + lines + ["", "* wire loads"] + caps + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys write_json output")
    parser.add_argument("cells", help="the kit's cell SPICE file")
    parser.add_argument("output")
    parser.add_argument("--top", default="sopquint_logic")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        text = convert(design, kit_pins(args.cells), args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
