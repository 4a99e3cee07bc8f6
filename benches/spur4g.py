"""Phase transfer of the multiplier from 800 MHz to clk_out, for the reference spur at 4 GHz."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockmeas  # noqa: E402
import blockrun  # noqa: E402
import icp_table  # noqa: E402
import ilfm  # noqa: E402
import loopmeas  # noqa: E402
import spur  # noqa: E402

FIN = 800e6
MULTIPLE = 5
# Two tones of phase modulation on the drive, at the reference and its second harmonic. Each
# sideband of a small PM is beta/2 of the carrier, -52 dBc at the input and about -38 dBc at
# clk_out, far above the transient's floor and small enough to stay linear.
OFFSETS = (100e6, 200e6)
BETA = 0.005
# The ILO follows the drive within a few ns, and 10 ns is one period of the 100 MHz tone, so
# every line sits on a bin.
SETTLE = 6e-9
SPAN = 10e-9
TMAX = "5p"


class TransferError(Exception):
    pass


def drive_phase(beta=BETA, offsets=OFFSETS):
    """The drive's phase in cycles as an ngspice expression of time."""
    terms = " + ".join(f"{beta / (2 * math.pi):.6e}*sin(2*pi*{offset:.6e}*time)" for offset in offsets)
    return f"{FIN:.6e}*time + {terms}"


def sidebands(time, signal, carrier, offset, start, stop):
    """Carrier amplitude and the lower and upper sideband amplitudes at carrier -+ offset."""
    lines = [blockmeas.harmonic(time, signal, carrier + sign * offset, start, stop) for sign in (0, -1, 1)]
    if not lines[0] > 0:
        raise TransferError(f"no carrier at {carrier / 1e9:.3f} GHz")
    return tuple(lines)


def transfer_db(time, signal, carrier, offset, beta, start, stop):
    """Output sidebands over the input's, in dB, for a drive with phase index beta at offset.

    The mean of the two sidebands is taken, so a little AM beside the PM cancels to first
    order. Twenty times log10 of the multiple is the transfer of an ideal multiplier.
    """
    if not 0 < beta < 0.2:
        raise TransferError(f"phase index {beta} is not a small positive number")
    level, lower, upper = sidebands(time, signal, carrier, offset, start, stop)
    out = (lower + upper) / 2 / level
    if not out > 0:
        raise TransferError(f"no sideband at {offset / 1e6:.0f} MHz from {carrier / 1e9:.3f} GHz")
    return 20 * math.log10(out / (beta / 2))


def deck(env, trim):
    trims = [env["vdd"] * ((trim >> bit) & 1) for bit in range(3)]
    body = ilfm.circuit(env, trims, 1, FIN / 1e9, phase=drive_phase())
    control = f"""
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {SETTLE + SPAN:.4e} 0 {TMAX}
wrdata spur4g.dat v(outp) v(outn)
.endc"""
    return blockrun.write_deck(env, "spur4g", body + control, "multiplier phase transfer, PM drive")


def measure(env, trim, minutes=20):
    """Transfer in dB from the 800 MHz drive to clk_out at each offset, and the run's CPU seconds."""
    if not 0 <= trim < 8:
        raise TransferError(f"trim code {trim}")
    cpu = blockrun.run_ngspice(deck(env, trim), minutes)
    data = loopmeas.read_table(os.path.join(env["dir"], "spur4g.dat"))
    out = data["v(outp)"] - data["v(outn)"]
    carrier = MULTIPLE * FIN
    figures = {offset: transfer_db(data["time"], out, carrier, offset, BETA, SETTLE, SETTLE + SPAN)
               for offset in OFFSETS}
    return figures, cpu


def spur_at_output(spur_dbc, transfer):
    return spur_dbc + transfer


def output_spur(env, trim):
    """The transistor loop's reference spur carried to clk_out through the transfer measured at
    the trim code, with the loop's own 800 MHz figure and the transfer beside it.

    The spur bench's oscillator runs and loop run in a folder of their own, as that bench runs them.
    """
    folder = os.path.join(env["dir"], "spur4g")
    os.makedirs(folder, exist_ok=True)
    here = dict(env, dir=folder)
    before = blockrun.spent["cpu"]
    try:
        loop = spur.loop_spur(here)
        figures, _ = measure(here, trim)
    except (blockrun.BenchError, blockmeas.MeasureError, loopmeas.MeasureError, icp_table.TableError) as error:
        raise TransferError(f"4 GHz spur: {error}") from error
    transfer = figures[OFFSETS[0]]
    result = {"spur4g_dbc": spur_at_output(loop["spur_dbc"], transfer), "spur800_dbc": loop["spur_dbc"],
              "transfer_db": transfer, "transfer_2f_db": figures[OFFSETS[1]],
              "cpu": blockrun.spent["cpu"] - before}
    print(f"4 GHz spur: loop {loop['spur_dbc']:.2f} dBc at 800 MHz (icp code {loop['code']}), transfer "
          f"{transfer:.2f} dB at 100 MHz and {figures[OFFSETS[1]]:.2f} dB at 200 MHz, {result['cpu']:.0f} CPU-s",
          file=sys.stderr)
    return result


def window_lines(time, signal, carrier, offsets, start, stop, step=1e-12):
    """Lines at carrier -+ each offset over the carrier, in dB, through a Blackman-Harris window.

    The window keeps a carrier that is off its bin from leaking into lines five or more bins
    away, which a rectangular window does not for a free-running carrier.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise TransferError("time and signal differ in length or hold non-finite values")
    if start < time[0] or stop > time[-1] or stop - start < 64 * step:
        raise TransferError(f"window {start:.3e} to {stop:.3e} s lies outside the run or is too short")
    uniform = np.arange(start, stop, step)
    values = np.interp(uniform, time, signal)
    index = np.arange(uniform.size) / (uniform.size - 1)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index) + 0.14128 * np.cos(4 * np.pi * index)
              - 0.01168 * np.cos(6 * np.pi * index))

    def level(freq):
        return abs(np.sum(values * window * np.exp(-2j * np.pi * freq * uniform))) * 2 / np.sum(window)

    reference = level(carrier)
    if not reference > 0:
        raise TransferError(f"no carrier at {carrier / 1e9:.4f} GHz")
    return {offset: (20 * math.log10(max(level(carrier - offset), 1e-300) / reference),
                     20 * math.log10(max(level(carrier + offset), 1e-300) / reference)) for offset in offsets}


def reference_sidebands(time, signal, offsets, start, period, cycles, settled=0.04):
    """Lines at -+ each offset from the output's carrier over the carrier, in dB, through a
    Blackman-Harris window over a whole number of reference periods from start.

    The carrier is read from the signal's own zero crossings in the window. A rectangular
    window is no use here, because a carrier whose phase still drifts leaks into every line
    near it. A window whose period swings spread by more than settled of their mean is
    refused, because the envelope still moves there.
    """
    if not (cycles >= 1 and int(cycles) == cycles and period > 0):
        raise TransferError(f"{cycles} cycles of {period!r} s is not a whole number of periods")
    stop = start + cycles * period
    try:
        swings = np.array(blockmeas.window_swings(
            time, signal, [(start + k * period, start + (k + 1) * period) for k in range(int(cycles))]))
        carrier = blockmeas.frequency(time, signal, start, stop)
    except blockmeas.MeasureError as error:
        raise TransferError(f"no settled carrier from {start:.4e} s: {error}") from error
    if not swings.mean() > 0 or np.ptp(swings) > settled * swings.mean():
        raise TransferError(f"the swing moves from {swings.min():.1f} to {swings.max():.1f} mV over the window")
    return window_lines(time, signal, carrier, offsets, start, stop)
