#!/usr/bin/env python3
"""Give the nets of an extracted netlist the schematic's names, from matched devices."""

import shlex
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
TOLERANCE = 0.01


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def statements(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_subckt(text, cell):
    """Ports and devices (name, model, nets, parameters) of one .subckt."""
    ports, devices, inside = None, [], False
    for line in statements(text):
        if line.startswith("*"):
            continue
        words = shlex.split(line.split("$")[0])
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] == "x":
            nets = [w for w in words[1:] if "=" not in w]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if len(nets) < 3:
                raise ValueError(f"device line too short: {line}")
            devices.append((words[0], nets[-1], nets[:-1], parameters))
    if ports is None:
        raise ValueError(f"no .subckt {cell}")
    return ports, devices


def value(parameters, key, default=None):
    if key not in parameters:
        if default is None:
            raise ValueError(f"parameter {key} missing")
        return default
    return number(parameters[key])


def groups(devices):
    """Parallel devices summed: (kind, model, length, nets) -> size.

    A MOS is keyed by gate, bulk and its unordered source and drain, a resistor by its
    unordered ends and body, a capacitor by its plates in order.  Shorted dummies are left out.
    """
    summed = {}
    for _, model, nets, parameters in devices:
        count = value(parameters, "m", 1.0)
        if "fet" in model:
            drain, gate, source, bulk = nets[:4]
            if drain == source == gate:
                continue
            key = ("mos", model, round(value(parameters, "l"), 3), (gate, bulk), tuple(sorted((drain, source))))
            size = value(parameters, "w") * count
        elif "res" in model:
            key = ("res", model, round(value(parameters, "l"), 3), tuple(nets[2:]), tuple(sorted(nets[:2])))
            size = count
        elif "cap" in model:
            key = ("cap", model, 0.0, tuple(nets[:2]), ())
            size = value(parameters, "w") * value(parameters, "l") * count
        else:
            raise ValueError(f"unknown device model {model}")
        summed[key] = summed.get(key, 0.0) + size
    return summed


def bindings(fixed, free, mapping, taken):
    """Net pairs that bind an extracted group to a schematic one, or None if they clash."""
    (ext_fixed, ext_free), (sch_fixed, sch_free) = fixed, free
    orders = [ext_free] if len(ext_free) < 2 else [ext_free, ext_free[::-1]]
    found = []
    for order in orders:
        pairs = list(zip(ext_fixed, sch_fixed)) + list(zip(order, sch_free))
        new, good = {}, True
        for ext, sch in pairs:
            known = mapping.get(ext, new.get(ext))
            if known is not None:
                good = good and known == sch
            elif sch in taken or sch in new.values():
                good = False
            else:
                new[ext] = sch
        if good:
            found.append(new)
    return found


def match(extracted, schematic, ports):
    """Map extracted net names to schematic ones, starting from the ports."""
    mapping = {port: port for port in ports}
    taken = set(ports)
    left = dict(schematic)
    pool = dict(extracted)
    progress = True
    while progress and left:
        progress = False
        for skey, ssize in list(left.items()):
            candidates = []
            for ekey, esize in pool.items():
                if ekey[:3] != skey[:3] or abs(esize - ssize) > TOLERANCE * ssize:
                    continue
                if len(ekey[4]) != len(skey[4]):
                    continue
                for new in bindings((ekey[3], ekey[4]), (skey[3], skey[4]), mapping, taken):
                    candidates.append((ekey, new))
            choices = {ekey for ekey, _ in candidates}
            if len(choices) != 1:
                continue
            news = [new for _, new in candidates]
            if len(news) > 1 and news[0] != news[1]:
                continue
            ekey, new = candidates[0]
            mapping.update(new)
            taken.update(new.values())
            del left[skey], pool[ekey]
            progress = True
    return mapping, left


def rename(text, mapping):
    out = []
    for line in text.splitlines():
        words = line.split(" ")
        if words and words[0][:1] in "XxCc" and not line.startswith("*"):
            words = [mapping.get(w, w) if "=" not in w else w for w in words]
        elif words and words[0].lower() == ".subckt":
            words = words[:2] + [mapping.get(w, w) for w in words[2:]]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: pex_names.py EXTRACTED SCHEMATIC CELL", file=sys.stderr)
        return 2
    extracted_path, schematic_path, cell = argv[1:]
    with open(extracted_path) as handle:
        text = handle.read()
    with open(schematic_path) as handle:
        schematic_text = handle.read()
    ports, ext_devices = read_subckt(text, cell)
    sch_ports, sch_devices = read_subckt(schematic_text, cell)
    if ports != sch_ports:
        print(f"error: extracted ports {ports} differ from the schematic's {sch_ports}", file=sys.stderr)
        return 1
    mapping, left = match(groups(ext_devices), groups(sch_devices), ports)
    internal = {net for _, _, nets, _ in sch_devices for net in nets} - set(ports)
    named = internal & set(mapping.values())
    print(f"{cell}: {len(named)} of {len(internal)} inner nets named after the schematic")
    for net in sorted(internal - named):
        print(f"warning: {net} keeps Magic's name")
    with open(extracted_path, "w") as handle:
        handle.write(rename(text, mapping))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
