#!/usr/bin/env python3
"""Linear model of the phase loop: open-loop gain, peaking, bandwidth and phase margin."""

import argparse
import itertools
import math
import sys

import numpy as np

NDIV = 8
FREF = 100e6
FREQUENCIES = np.logspace(4, 9, 6001)


class ModelError(Exception):
    pass


def read_params(path, names=()):
    """name value pairs, one a line, with # comments; every name in names must be there."""
    params = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} is {value}")
        if fields[0] in params:
            raise ModelError(f"{path}:{number}: {fields[0]} given twice")
        params[fields[0]] = value
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return params


def series(params, stem):
    """Values of stem_0, stem_1, ... in index order."""
    values = []
    while f"{stem}_{len(values)}" in params:
        values.append(params[f"{stem}_{len(values)}"])
    if not values:
        raise ModelError(f"no {stem}_0 in the parameters")
    return values


FILTER = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "cvtune_f", "rvar_ohm", "cvar_f")
# the varactor bias divider and its decoupling, behind rvar
BIAS = ("rbias_ohm", "cbias_f")


NODES = {"vctrl": 0, "c1": 1, "vtune": 2, "gate": 3, "bias": 4, "gnd": None}


def network(params):
    """The filter's elements from a parameter set, with the bias stage when it is given."""
    net = {name: params[name] for name in FILTER}
    given = [name for name in BIAS if name in params]
    if given and len(given) != len(BIAS):
        raise ModelError(f"the bias stage needs {' and '.join(BIAS)}, got only {given[0]}")
    net.update({name: params[name] for name in given})
    return net


def filter_response(freq, net, into="vctrl", out_of="gnd"):
    """Voltage across the varactors for a unit current from node out_of into node into.

    vctrl carries C2 and the R1-C1 branch, and R3 leads to vtune with C3. The
    varactors (cvtune) sit between vtune and their gate node, which has the
    coupling capacitor to the tank (cvar) to ground and the bias resistor (rvar)
    to the bias node. That node has the divider (rbias) and its decoupling
    (cbias) to ground, or is ground when they are not given. The oscillator
    follows the voltage across the varactors, so the bias network adds poles and
    zeros as well as a load.
    """
    staged = all(name in net for name in BIAS)
    for name in FILTER + (BIAS if staged else ()):
        if not net.get(name, 0) > 0:
            raise ModelError(f"{name} must be positive, got {net.get(name)}")
    if into not in NODES or out_of not in NODES or into == out_of:
        raise ModelError(f"cannot inject from {out_of} into {into}")
    if not staged and "bias" in (into, out_of):
        raise ModelError("no bias node without rbias_ohm and cbias_f")
    size = 5 if staged else 4
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    admittance = np.zeros(s.shape + (size, size), dtype=complex)

    def branch(a, b, y):
        admittance[..., a, a] += y
        if b is not None:
            admittance[..., b, b] += y
            admittance[..., a, b] -= y
            admittance[..., b, a] -= y

    branch(0, None, s * net["c2_f"])
    branch(0, 1, 1 / net["r1_ohm"] + 0 * s)
    branch(1, None, s * net["c1_f"])
    branch(0, 2, 1 / net["r3_ohm"] + 0 * s)
    branch(2, None, s * net["c3_f"])
    branch(2, 3, s * net["cvtune_f"])
    branch(3, None, s * net["cvar_f"])
    branch(3, 4 if staged else None, 1 / net["rvar_ohm"] + 0 * s)
    if staged:
        branch(4, None, 1 / net["rbias_ohm"] + s * net["cbias_f"])
    current = np.zeros(s.shape + (size,), dtype=complex)
    current[..., NODES[into]] += 1
    if NODES[out_of] is not None:
        current[..., NODES[out_of]] -= 1
    volts = np.linalg.solve(admittance, current[..., None])[..., 0]
    return volts[..., 2] - volts[..., 3]


def filter_transimpedance(freq, net):
    return filter_response(freq, net)


def open_loop(freq, net, icp, kvco, delay=0.5 / FREF, ndiv=NDIV):
    """G(f) = Icp/2pi * Z * 2pi*Kvco/s / N * exp(-s*delay)."""
    if icp <= 0 or kvco <= 0:
        raise ModelError(f"pump current and oscillator gain must be positive ({icp}, {kvco})")
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * filter_transimpedance(freq, net) * kvco / (s * ndiv) * np.exp(-s * delay)


def figures(freq, gain):
    """Peaking, unity-gain frequency and phase margin of an open-loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ModelError("gain needs an increasing frequency grid of its own size")
    if not np.all(np.isfinite(gain)):
        raise ModelError("gain has non-finite values")
    magnitude = np.abs(gain)
    above = magnitude >= 1
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    if magnitude[0] < 1 or downs.size == 0:
        raise ModelError("no unity-gain crossing inside the grid")
    index = downs[0]
    log_f = np.log(freq[index:index + 2])
    log_g = np.log(magnitude[index:index + 2])
    fc = float(np.exp(log_f[0] + (0 - log_g[0]) * (log_f[1] - log_f[0]) / (log_g[1] - log_g[0])))
    phase = np.unwrap(np.angle(gain))
    # a type-2 loop starts at -180 degrees; fold the unwrapped phase onto that
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    phase_c = np.interp(np.log(fc), np.log(freq), phase)
    closed = gain / (1 + gain)
    return {
        "peaking_db": float(20 * np.log10(np.abs(closed).max())),
        "fc_hz": fc,
        "pm_deg": float(180 + np.degrees(phase_c)),
    }


def loop_figures(net, icp, kvco, delay=0.5 / FREF, freq=FREQUENCIES):
    return figures(freq, open_loop(freq, net, icp, kvco, delay))


def worst(cases):
    """The worst peaking, the lowest margin and the bandwidths furthest out, each with its case."""
    cases = list(cases)
    if not cases:
        raise ModelError("no case to judge")
    for case in cases:
        for key in ("peaking_db", "fc_hz", "pm_deg"):
            if not math.isfinite(case.get(key, math.nan)):
                raise ModelError(f"case {case} has no finite {key}")
    return {
        "peaking": max(cases, key=lambda case: case["peaking_db"]),
        "margin": min(cases, key=lambda case: case["pm_deg"]),
        "fc_low": min(cases, key=lambda case: case["fc_hz"]),
        "fc_high": max(cases, key=lambda case: case["fc_hz"]),
    }


def nominal_product(currents):
    """Icp*Kvco that the icp table holds: the middle code's current at 20 MHz/V.

    Codes that the pump does not have repeat its last current, so they are dropped first.
    """
    distinct = list(dict.fromkeys(currents))
    if not distinct:
        raise ModelError("empty icp table")
    if not all(current > 0 for current in distinct):
        raise ModelError(f"icp table holds a current that is not positive: {distinct}")
    return distinct[len(distinct) // 2] * 20e6


def icp_for(kvco, table, product):
    """The table current whose product with kvco is nearest the target, on a log scale."""
    if not table:
        raise ModelError("empty icp table")
    if not (kvco > 0 and product > 0 and all(icp > 0 for icp in table)):
        raise ModelError(f"gain {kvco}, target {product} and every current must be positive")
    return min(table, key=lambda icp: abs(math.log(icp * kvco / product)))


# Spread study

TODAY = {"r1_ohm": 18e3, "c1_f": 56e-12, "c2_f": 0.3e-12, "r3_ohm": 2e3, "c3_f": 0.2e-12,
         "rvar_ohm": 3.45e3, "cvar_f": 4.05e-12, "icp_table": [150e-6, 225e-6, 300e-6, 375e-6],
         "icp_nominal": 300e-6}
RESOLVED = {"r1_ohm": 7.5e3, "c1_f": 134e-12, "c2_f": 0.3e-12, "r3_ohm": 2e3, "c3_f": 0.2e-12,
            "rvar_ohm": 3.45e3, "cvar_f": 4.05e-12,
            "icp_table": [720e-6 * 1.16 ** k for k in range(-3, 5)], "icp_nominal": 720e-6}
# a lower zero for more margin: R1 6.0 kohm and C1 190 pF with 850 uA
LOWER_ZERO = dict(RESOLVED, r1_ohm=6.0e3, c1_f=190e-12, icp_table=[850e-6 * 1.16 ** k for k in range(-3, 5)],
                  icp_nominal=850e-6)


def spread_cases(design, kvcos=(12e6, 16e6, 20e6, 24e6, 28e6, 34e6), loads=(1.2e-12, 1.6e-12, 2.0e-12),
                 res=(-0.14, 0.0, 0.14), cap=(-0.115, 0.0, 0.115), vdd=(-0.05, 0.0, 0.05)):
    """Figures over the oscillator gain, vtune load, passive corners and supply.

    The pump reference is a fraction of vdd across a resistor drawn like R1,
    so the pump current follows vdd and the inverse of the resistor corner.
    """
    product = design["icp_nominal"] * 20e6
    cases = []
    for kvco, load, r_dev, c_dev, v_dev in itertools.product(kvcos, loads, res, cap, vdd):
        net = {name: design[name] * (1 + (r_dev if name.endswith("ohm") else c_dev))
               for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "rvar_ohm", "cvar_f")}
        net["cvtune_f"] = load
        icp = icp_for(kvco, design["icp_table"], product) * (1 + v_dev) / (1 + r_dev)
        case = loop_figures(net, icp, kvco)
        case.update({"kvco": kvco, "load": load, "res": r_dev, "cap": c_dev, "vdd": v_dev, "icp": icp})
        cases.append(case)
    return cases


def describe(case):
    return (f"{case['peaking_db']:.2f} dB, {case['fc_hz'] / 1e6:.2f} MHz, {case['pm_deg']:.1f} deg "
            f"(Kvco {case['kvco'] / 1e6:.0f} MHz/V, load {case['load'] * 1e12:.1f} pF, res {case['res']:+.3f}, "
            f"cap {case['cap']:+.3f}, vdd {case['vdd']:+.2f}, Icp {case['icp'] * 1e6:.0f} uA)")


def study(designs):
    for name, design in designs.items():
        nominal = dict(design, cvtune_f=1.6e-12)
        typical = loop_figures(nominal, design["icp_nominal"], 20e6)
        print(f"{name}: at 20 MHz/V and 1.6 pF {typical['peaking_db']:.2f} dB, "
              f"{typical['fc_hz'] / 1e6:.2f} MHz, {typical['pm_deg']:.1f} deg")
        limits = worst(spread_cases(design))
        for key, case in limits.items():
            print(f"  worst {key}: {describe(case)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file; prints the figures of every band at its icp code")
    parser.add_argument("--study", action="store_true", help="today's and the re-solved filter over the spread")
    args = parser.parse_args(argv)
    try:
        if args.study:
            study({"first schematic": TODAY, "re-solved": RESOLVED, "lower zero": LOWER_ZERO})
        if args.params:
            params = read_params(args.params, FILTER + ("fref_hz",))
            if not params["fref_hz"] > 0:
                raise ModelError(f"fref_hz must be positive, got {params['fref_hz']}")
            net = network(params)
            table = series(params, "icp_a")
            kvcos = series(params, "band_kvco_hz_v")
            for band, kvco in enumerate(kvcos):
                icp = icp_for(kvco, table, nominal_product(table))
                case = loop_figures(net, icp, kvco, 0.5 / params["fref_hz"])
                print(f"band {band}: Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp * 1e6:.0f} uA, "
                      f"{case['peaking_db']:.2f} dB, {case['fc_hz'] / 1e6:.2f} MHz, {case['pm_deg']:.1f} deg")
    except ModelError as error:
        print(f"loop model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
