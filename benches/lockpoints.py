"""Where calibration leaves the loop: the band search, vwin's band steps and the tuning curve there.

The sequencer counts each band with vctrl held at vmid and keeps one by its count, so the
loop can lock anywhere on the kept band's curve within about half a band step of vmid. The
loop gain there is the slope of the curve at that vtune, not at vmid.
"""

import math

import numpy as np

NDIV = 8
# both d200 edges over 128 reference cycles, so a count is fref/64 at the oscillator
COUNTS_PER_HZ_RATIO = 64
TARGET = 512
BANDS = 16
VWIN_STEPS = 2


class LockPointError(Exception):
    pass


class Curve:
    """Frequency of one band against vtune, from points held from the start."""

    def __init__(self, volts, freqs):
        volts = np.asarray(volts, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 4:
            raise LockPointError("a tuning curve needs at least four vtune points and one frequency each")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
            raise LockPointError("a tuning curve holds a value that is not finite")
        if np.any(np.diff(volts) <= 0):
            raise LockPointError("tuning curve points are not in rising vtune order")
        self.volts = volts
        self.freqs = freqs

    def segment(self, v):
        return int(np.clip(np.searchsorted(self.volts, v, side="right") - 1, 0, self.volts.size - 2))

    def cubic(self, index):
        """Cubic through the segment's two ends and one grid point beyond each."""
        first = int(np.clip(index - 1, 0, self.volts.size - 4))
        picked = slice(first, first + 4)
        centre = self.volts[index]
        return np.polyfit(self.volts[picked] - centre, self.freqs[picked], 3), centre

    def at(self, v):
        """Frequency and gain (Hz/V) at v, inside the curve's span."""
        if not self.volts[0] <= v <= self.volts[-1]:
            raise LockPointError(f"vtune {v:.3f} V is outside the curve's {self.volts[0]:.2f} to {self.volts[-1]:.2f} V")
        coef, centre = self.cubic(self.segment(v))
        x = v - centre
        return float(np.polyval(coef, x)), float(np.polyval(np.polyder(coef), x))

    def vtune_for(self, f):
        """The lowest vtune at which the band runs at f, or None where the curve never reaches f."""
        above = np.nonzero(self.freqs >= f)[0]
        if above.size == 0 or (above[0] == 0 and self.freqs[0] > f):
            return None
        if above[0] == 0:
            return float(self.volts[0])
        index = above[0] - 1
        coef, centre = self.cubic(index)
        low, high = self.volts[index] - centre, self.volts[index + 1] - centre
        # the cubic rises through f inside the segment, whose ends bracket it
        for _ in range(60):
            middle = (low + high) / 2
            if np.polyval(coef, middle) < f:
                low = middle
            else:
                high = middle
        return float(centre + (low + high) / 2)


def count_reads(f_osc, fref):
    """The counts a window can read: the floor or the ceiling of 64 f/fref, by phase."""
    if not (f_osc > 0 and fref > 0):
        raise LockPointError(f"frequencies must be positive ({f_osc}, {fref})")
    exact = COUNTS_PER_HZ_RATIO * f_osc / fref
    low = math.floor(exact)
    return (low,) if exact == low else (low, low + 1)


def search_results(reads):
    """Every band that the sequencer's search can keep, given the counts each band can read.

    This follows the sequencer: a binary search from band 8 in which a count above the
    target keeps the trial and moves to slower bands, then a fifth window on the slower
    neighbour of the result (the faster one when the result is band 15, band 0 when no
    band was fast). The neighbour is kept only when its distance from the target is
    strictly smaller, so a tie keeps the search's own result.
    """
    kept_bands = set()

    def walk(band, step, result, kept, count_kept, count_rejected):
        for count in reads(band):
            fast = count > TARGET
            if step < 4:
                following = band if fast else result
                now_kept = kept or fast
                now_count_kept = count if fast else count_kept
                now_rejected = count_rejected if fast else count
                if step != 3:
                    trial = following | (4 >> step)
                elif now_kept:
                    trial = 14 if following == 15 else following + 1
                else:
                    trial = 0
                walk(trial, step + 1, following, now_kept, now_count_kept, now_rejected)
            else:
                candidate = abs((count_kept if kept else count_rejected) - TARGET)
                if abs(count - TARGET) >= candidate:
                    kept_bands.add(result if kept else 1)
                else:
                    kept_bands.add(band)

    walk(8, 0, 0, False, 0, 0)
    return kept_bands


def settle(band, target, curves, vwin_low, vwin_high):
    """Band and vtune where the loop ends after vwin's steps, at most two.

    vctrl below vwin's low threshold (or the band too fast to reach the target at all)
    steps to the next slower band, above the high threshold to the next faster one.
    """
    for steps in range(VWIN_STEPS + 1):
        if band not in curves:
            raise LockPointError(f"vwin steps to band {band}, which has no tuning curve")
        curve = curves[band]
        vtune = curve.vtune_for(target)
        if vtune is None:
            slower = target < curve.freqs[0]
        elif vtune < vwin_low:
            slower = True
        elif vtune > vwin_high:
            slower = False
        else:
            return band, vtune
        if steps == VWIN_STEPS:
            break
        band = band + 1 if slower else band - 1
        if not 0 <= band < BANDS:
            raise LockPointError(f"vwin steps past the bank's end at {target / 1e6:.2f} MHz")
    if vtune is None:
        raise LockPointError(f"band {band} cannot reach {target / 1e6:.2f} MHz after {VWIN_STEPS} vwin steps")
    return band, vtune


def lock_points(curves, vmid_freqs, references, vwin_low, vwin_high):
    """Each (reference, kept band, final band, vtune) that calibration can leave.

    vmid_freqs holds every band's frequency at vmid, which is what the counter reads.
    """
    if len(vmid_freqs) != BANDS:
        raise LockPointError(f"{len(vmid_freqs)} band frequencies, not {BANDS}")
    if not vwin_low < vwin_high:
        raise LockPointError(f"vwin thresholds {vwin_low:.3f} and {vwin_high:.3f} V are out of order")
    points = []
    for fref in references:
        kept = search_results(lambda band: count_reads(vmid_freqs[band], fref))
        for band in sorted(kept):
            final, vtune = settle(band, NDIV * fref, curves, vwin_low, vwin_high)
            points.append({"fref": fref, "kept": band, "band": final, "vtune": vtune})
    return points
