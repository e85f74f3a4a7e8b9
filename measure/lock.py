"""Lock measurements of the injection-locked loop: phase error per reference cycle, counts, settling."""

import numpy as np

from .wave import MeasureError, crossings


def pulse_centres(time, pulse, level=None):
    """Midpoints of the pulses above level (default: half the largest pulse)."""
    pulse = np.asarray(pulse, dtype=float)
    if level is None:
        level = 0.5 * (pulse.max() + pulse.min())
    if pulse.max() - pulse.min() <= 0:
        raise MeasureError("no pulses")
    rises = crossings(time, pulse, level, "rise")
    falls = crossings(time, pulse, level, "fall")
    centres = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            centres.append(0.5 * (rise + after[0]))
    if not centres:
        raise MeasureError("no complete pulse")
    return np.array(centres)


def phase_errors(centres, zero_crossings, period, guard_after=1.0, guard_before=0.5):
    """Tank phase against each injection pulse centre.

    Between two pulses the tank runs free, so its zero crossings (both edges) are fitted to a line
    of half-period steps, from guard_after periods after one pulse to guard_before periods before
    the next. The fit is extrapolated to the crossing nearest each of the two pulse centres.
    Returns arrays (before, after): before[k] is the tank crossing minus the centre of pulse k+1 as
    seen from cycle k (positive when the tank is late), after[k] the same for pulse k."""
    centres = np.asarray(centres, dtype=float)
    zero_crossings = np.asarray(zero_crossings, dtype=float)
    if len(centres) < 2:
        raise MeasureError("need two pulses")
    half = period / 2
    before, after = [], []
    for first, second in zip(centres[:-1], centres[1:]):
        inside = zero_crossings[(zero_crossings > first + guard_after * period)
                                & (zero_crossings < second - guard_before * period)]
        if len(inside) < 4:
            raise MeasureError(f"fewer than four tank crossings between pulses at {first:.4e} s")
        index = np.round((inside - inside[0]) / half)
        if np.any(np.diff(index) != 1):
            raise MeasureError(f"tank crossings not evenly spaced after pulse at {first:.4e} s")
        slope, offset = np.polyfit(index, inside, 1)
        if abs(slope - half) > 0.05 * half:
            raise MeasureError(f"tank half period {slope:.4e} s far from {half:.4e} s")
        for centre, store in ((second, before), (first, after)):
            n = np.round((centre - offset) / slope)
            store.append(offset + n * slope - centre)
    return np.array(before), np.array(after)


def cycle_counts(edges, boundaries):
    """Number of edges in each interval between consecutive boundaries."""
    edges = np.asarray(edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if len(boundaries) < 2:
        raise MeasureError("need two boundaries")
    return np.diff(np.searchsorted(edges, boundaries))


def settle_index(error, vt, early, window, error_tolerance, vt_tolerance, limit):
    """First cycle from which every later window of cycles passes the settling test, or None.

    A window ending at cycle m passes when its mean phase error is within error_tolerance of the
    previous window's, every error in it is within +/- limit, its mean vt is within vt_tolerance of
    the previous window's, and the bang-bang decisions in it took both signs. Means rather than
    spans are compared, because a bang-bang loop settles into a limit cycle, whose vt sweeps a few
    pump steps up and down around a steady mean."""
    error = np.asarray(error, dtype=float)
    vt = np.asarray(vt, dtype=float)
    early = np.asarray(early, dtype=bool)
    count = len(error)
    if not (len(vt) == len(early) == count):
        raise MeasureError("error, vt and early/late series differ in length")
    if count < 2 * window:
        raise MeasureError("record shorter than two windows")
    passes = np.zeros(count, dtype=bool)
    for end in range(2 * window, count + 1):
        current = slice(end - window, end)
        previous = slice(end - 2 * window, end - window)
        passes[end - 1] = (
            abs(error[current].mean() - error[previous].mean()) <= error_tolerance
            and np.all(np.abs(error[current]) <= limit)
            and abs(vt[current].mean() - vt[previous].mean()) <= vt_tolerance
            and early[current].any() and (~early[current]).any()
        )
    if not passes[-1]:
        return None
    failing = np.nonzero(~passes[2 * window - 1:])[0]
    if len(failing) == 0:
        return 2 * window - 1
    return int(2 * window - 1 + failing[-1] + 1)


def crossing_line(rises, start, stop):
    """Straight line through the rising crossings inside start..stop: (time of the first, period)."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 4:
        raise MeasureError(f"fewer than four rising crossings between {start:.4e} and {stop:.4e} s")
    period, first = np.polyfit(np.arange(len(inside)), inside, 1)
    if period <= 0 or np.any(np.abs(np.diff(inside) - period) > 0.05 * period):
        raise MeasureError("rising crossings not evenly spaced")
    return float(first), float(period)


def phase_after_rise(rises, moment, start, stop):
    """Share of a period, 0 to 1, by which moment follows the last rising crossing of the line
    fitted to the rising crossings inside start..stop; and that line's period."""
    first, period = crossing_line(rises, start, stop)
    return float(((moment - first) / period) % 1.0), period


def decay_cycles(error, final, upper=15e-12, lower=1e-12):
    """Time constant, in cycles, of a phase error decaying toward final.

    Fitted to the log of the distance from final over the cycles from the first one inside upper
    to the last one above lower, where the correction is close to linear and clear of the
    bang-bang loop's dither."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)) or not np.isfinite(final):
        raise MeasureError("phase errors must be finite")
    distance = np.abs(error - final)
    inside = np.nonzero(distance <= upper)[0]
    if not len(inside):
        raise MeasureError("the phase error never comes within the fitted range")
    above = np.nonzero(distance[inside[0]:] > lower)[0]
    if not len(above):
        raise MeasureError("the phase error is inside the dither from the start of the fit")
    cycles = np.arange(inside[0], inside[0] + above[-1] + 1)
    cycles = cycles[distance[cycles] > lower]
    if len(cycles) < 4:
        raise MeasureError("fewer than four cycles to fit the decay to")
    slope = np.polyfit(cycles, np.log(distance[cycles]), 1)[0]
    if slope >= 0:
        raise MeasureError("the phase error does not decay")
    return float(-1.0 / slope)
