#!/usr/bin/env python3
"""Random-jitter budget of the loop and the multiplier, an estimate from simulated sensitivities."""

import argparse
import importlib.util
import math
import os
import sys

import numpy as np


def load_loop_model():
    """model/loop.py under a name of its own, since benches/loop.py is another module called loop."""
    if "loop_model" not in sys.modules:
        spec = importlib.util.spec_from_file_location(
            "loop_model", os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.py"))
        module = importlib.util.module_from_spec(spec)
        sys.modules["loop_model"] = module
        spec.loader.exec_module(module)
    return sys.modules["loop_model"]


loop = load_loop_model()

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
GRID = np.logspace(3, 9, 2401)
MULTIPLY = 5

NOISE = ("ref_floor_dbc", "ref_10k_dbc", "cp_white_a2hz", "cp_corner_hz", "cp_on_s",
         "div_sphi", "oscbuf_sphi", "ilo_sphi", "outbuf_x5_sphi", "outbuf_fb_sphi",
         "vco_sphi_1mhz", "vco_corner_hz", "vdd_noise_v2hz", "pushing_hz_v", "temp_c")
PARAMS = loop.FILTER + ("fref_hz", "ilo_q", "ilo_eta")


class BudgetError(Exception):
    pass


def dbc_to_sphi(level_dbc):
    """One-sided phase spectrum in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def sphi_to_dbc(sphi):
    return 10 * np.log10(np.asarray(sphi, dtype=float) / 2)


def corner_frequency(resonance_hz, q, eta):
    """Phase-transfer corner of the multiplier, (w_r/2Q) * eta/(1+eta), in Hz."""
    if resonance_hz <= 0 or q <= 0 or eta <= 0:
        raise BudgetError(f"resonance, Q and eta must be positive ({resonance_hz}, {q}, {eta})")
    return resonance_hz / (2 * q) * eta / (1 + eta)


def free_running(freq, s_tank, corner_hz):
    """Free-running phase spectrum that gives a tank's flat added level once locked."""
    return np.asarray(s_tank, dtype=float) * (corner_hz / np.asarray(freq, dtype=float)) ** 2


def multiplier_output(freq, s_inj, s_tank, corner_hz):
    """Output terms of the multiplier: injected and ILO, each with its transfer.

    The tank's .noise level is taken with the ILO below unity gain, so it holds
    the pre-generator's devices too and is what a locked ILO adds inside the
    corner. The high-pass belongs to a free-running spectrum, so we feed it the
    free-running equivalent and the level passes whole below the corner.
    """
    ratio = (np.asarray(freq, dtype=float) / corner_hz) ** 2
    return {
        "injected": MULTIPLY ** 2 * np.asarray(s_inj) / (1 + ratio),
        "ILO": free_running(freq, s_tank, corner_hz) * ratio / (1 + ratio),
    }


def jitter(freq, sphi, carrier_hz, band=BAND):
    """rms jitter in seconds over the band, trapezoids on the given grid."""
    freq = np.asarray(freq, dtype=float)
    sphi = np.asarray(sphi, dtype=float)
    if freq.shape != sphi.shape or freq[0] > band[0] or freq[-1] < band[1]:
        raise BudgetError("the spectrum does not cover the integration band")
    if not np.all(np.isfinite(sphi)) or np.any(sphi < 0):
        raise BudgetError("the spectrum has negative or non-finite values")
    inside = (freq >= band[0]) & (freq <= band[1])
    f = np.concatenate([[band[0]], freq[inside], [band[1]]])
    s = np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(sphi, 1e-300))))
    return math.sqrt(np.sum((s[1:] + s[:-1]) * np.diff(f)) / 2) / (2 * math.pi * carrier_hz)


def reference_sphi(freq, floor_dbc, at_10k_dbc):
    """Stated crystal assumption: a 1/f^3 slope through the 10 kHz figure onto a flat floor."""
    freq = np.asarray(freq, dtype=float)
    return dbc_to_sphi(floor_dbc) + dbc_to_sphi(at_10k_dbc) * (10e3 / freq) ** 3


def oscillator_sources(freq, params, noise, icp, kvco):
    """Each source's phase spectrum at the 800 MHz oscillator, closed loop."""
    net = loop.network(params)
    fref = params["fref_hz"]
    if not fref > 0:
        raise BudgetError(f"fref_hz must be positive, got {fref}")
    ndiv = loop.NDIV
    freq = np.asarray(freq, dtype=float)
    gain = loop.open_loop(freq, net, icp, kvco, 0.5 / fref)
    low = np.abs(gain / (1 + gain)) ** 2 * ndiv ** 2
    high = np.abs(1 / (1 + gain)) ** 2
    duty = noise["cp_on_s"] * fref
    kelvin = noise["temp_c"] + 273.15
    if not kelvin > 0:
        raise BudgetError(f"temp_c {noise['temp_c']} is below absolute zero")

    pump = (noise["cp_white_a2hz"] * duty + noise["cp_white_a2hz"] * noise["cp_corner_hz"] / freq * duty ** 2)
    resistor = np.zeros_like(freq)
    resistors = [("r1_ohm", "c1", "vctrl"), ("r3_ohm", "vtune", "vctrl")]
    if "rbias_ohm" in net:
        resistors += [("rvar_ohm", "gate", "bias"), ("rbias_ohm", "bias", "gnd")]
    else:
        resistors += [("rvar_ohm", "gate", "gnd")]
    for name, into, out_of in resistors:
        current = 4 * BOLTZMANN * kelvin / net[name]
        resistor += current * np.abs(loop.filter_response(freq, net, into, out_of)) ** 2
    vco = noise["vco_sphi_1mhz"] * (1e6 / freq) ** 2 * (1 + noise["vco_corner_hz"] / freq)
    return {
        "reference": reference_sphi(freq, noise["ref_floor_dbc"], noise["ref_10k_dbc"]) * low,
        "divider": noise["div_sphi"] * low,
        "pump": pump * (2 * math.pi / icp) ** 2 * low,
        "filter": resistor * (kvco / freq) ** 2 * high,
        "oscillator": vco * high,
        "supply": noise["vdd_noise_v2hz"] * (noise["pushing_hz_v"] / freq) ** 2 * high,
        "oscbuf": noise["oscbuf_sphi"] * high,
    }


def budget(params, noise, icp, kvco, trim_hz, freq=GRID):
    """Phase spectra by source at 4 GHz (x5 mode) and 800 MHz (fallback), and their jitter."""
    osc = oscillator_sources(freq, params, noise, icp, kvco)
    at_osc = sum(osc.values())
    corner = corner_frequency(trim_hz, params["ilo_q"], params["ilo_eta"])
    ilfm = multiplier_output(freq, 1.0, noise["ilo_sphi"], corner)
    x5 = {name: spectrum * ilfm["injected"] for name, spectrum in osc.items()}
    x5["ILO"] = ilfm["ILO"]
    x5["outbuf"] = np.full_like(freq, noise["outbuf_x5_sphi"])
    fallback = dict(osc, outbuf=np.full_like(freq, noise["outbuf_fb_sphi"]))
    fosc = loop.NDIV * params["fref_hz"]
    result = {"freq": freq, "x5": x5, "fallback": fallback, "corner_hz": corner,
              "jitter_x5": jitter(freq, sum(x5.values()), MULTIPLY * fosc),
              "jitter_fb": jitter(freq, sum(fallback.values()), fosc),
              "x5_by_source": {name: jitter(freq, s, MULTIPLY * fosc) for name, s in x5.items()},
              "fb_by_source": {name: jitter(freq, s, fosc) for name, s in fallback.items()},
              "at_osc": at_osc}
    return result


def worst_case(results):
    """The result with the largest x5 jitter, and the one with the largest fallback jitter."""
    results = list(results)
    if not results:
        raise BudgetError("no result to judge")
    for result in results:
        if not (math.isfinite(result["jitter_x5"]) and math.isfinite(result["jitter_fb"])):
            raise BudgetError("a result has no finite jitter")
    return (max(results, key=lambda result: result["jitter_x5"]),
            max(results, key=lambda result: result["jitter_fb"]))


def plot(result, folder, tag, title):
    """One PNG a carrier, each source and the total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(["reference", "divider", "pump", "filter", "oscillator", "supply", "oscbuf",
                        "ILO", "outbuf"], plt.cm.tab10.colors))
    paths = []
    for mode, carrier, name, key in (("x5", "4 GHz", "4g", "jitter_x5"), ("fallback", "800 MHz", "800m", "jitter_fb")):
        figure, axis = plt.subplots(figsize=(6, 4))
        spectra = result[mode]
        for source, spectrum in spectra.items():
            axis.semilogx(result["freq"], sphi_to_dbc(np.maximum(spectrum, 1e-30)), lw=1, label=source,
                          color=colours.get(source))
        axis.semilogx(result["freq"], sphi_to_dbc(sum(spectra.values())), "k", lw=2, label="total")
        axis.axvspan(*BAND, color="0.93", zorder=0)
        axis.set_xlim(1e3, 1e9)
        axis.set_ylim(-190, -60)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("L(f) (dBc/Hz), estimate")
        axis.set_title(f"{title}, {carrier}: {result[key] * 1e12:.2f} ps rms over 10 kHz to 50 MHz", fontsize=8)
        axis.grid(True, which="both", lw=0.3)
        axis.legend(fontsize=7, loc="upper right", ncol=2)
        figure.tight_layout()
        path = os.path.join(folder, f"phase_noise_{tag}_{name}.png")
        figure.savefig(path, dpi=72)
        plt.close(figure)
        paths.append(path)
    return paths


def default_codes(params):
    """The band nearest 800 MHz at vmid, its icp code by the table rule, and the trim nearest 4 GHz."""
    bands = loop.series(params, "band_f_hz")
    kvcos = loop.series(params, "band_kvco_hz_v")
    currents = loop.series(params, "icp_a")
    trims = loop.series(params, "trim_f_hz")
    for stem, values in (("band_f_hz", bands), ("band_kvco_hz_v", kvcos), ("icp_a", currents), ("trim_f_hz", trims)):
        if not all(value > 0 for value in values):
            raise BudgetError(f"every {stem} must be positive, got {values}")
    band = int(np.argmin([abs(f - loop.NDIV * params["fref_hz"]) for f in bands]))
    icp = loop.icp_for(kvcos[band], currents, loop.nominal_product(currents))
    trim = int(np.argmin([abs(f - MULTIPLY * loop.NDIV * params["fref_hz"]) for f in trims]))
    return band, currents.index(icp), trim


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--noise", required=True)
    parser.add_argument("--band", type=int, help="band code; the one nearest 800 MHz when left out")
    parser.add_argument("--icp", type=int)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--plot", help="folder for the PNGs of phase noise by source")
    parser.add_argument("--tag", default="model")
    parser.add_argument("--title", default="estimate")
    args = parser.parse_args(argv)
    try:
        params = loop.read_params(args.params, PARAMS)
        noise = loop.read_params(args.noise, NOISE)
        band, icp_code, trim_code = default_codes(params)
        band = band if args.band is None else args.band
        icp_code = icp_code if args.icp is None else args.icp
        trim_code = trim_code if args.trim is None else args.trim
        if min(band, icp_code, trim_code) < 0:
            raise BudgetError("codes must not be negative")
        icp = loop.series(params, "icp_a")[icp_code]
        kvco = loop.series(params, "band_kvco_hz_v")[band]
        trim = loop.series(params, "trim_f_hz")[trim_code]
        result = budget(params, noise, icp, kvco, trim)
    except (loop.ModelError, BudgetError, IndexError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"estimate, band {band}, icp code {icp_code}, trim code {trim_code}, "
          f"multiplier corner {result['corner_hz'] / 1e6:.1f} MHz")
    for name in result["x5"]:
        fb = result["fb_by_source"].get(name)
        print(f"  {name:14s} {result['x5_by_source'][name] * 1e12:6.3f} ps at 4 GHz"
              + (f", {fb * 1e12:6.3f} ps at 800 MHz" if fb is not None else ""))
    print(f"jitter_x5_ps = {result['jitter_x5'] * 1e12:.4f}")
    print(f"jitter_fb_ps = {result['jitter_fb'] * 1e12:.4f}")
    if args.plot:
        for path in plot(result, args.plot, args.tag, args.title):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
