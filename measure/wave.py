"""Waveform measurements used by the benches: edges, frequency, envelope, settling, duty, spurs."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasureError("too few points")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level=0.0, edge="rise", hysteresis=0.0):
    """Times at which value crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'. With hysteresis h, a crossing counts only after the
    signal has been beyond level -/+ h since the previous one, which rejects ringing."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    shifted = value - level
    found = []
    armed_rise = armed_fall = hysteresis == 0.0
    for index in range(1, len(shifted)):
        a, b = shifted[index - 1], shifted[index]
        if a < -hysteresis:
            armed_rise = True
        if a > hysteresis:
            armed_fall = True
        rising = a < 0.0 <= b
        falling = a > 0.0 >= b
        if (rising and armed_rise) or (falling and armed_fall):
            t = time[index - 1] + (time[index] - time[index - 1]) * (-a) / (b - a)
            if rising:
                armed_rise = hysteresis == 0.0
                if edge in ("rise", "both"):
                    found.append(t)
            else:
                armed_fall = hysteresis == 0.0
                if edge in ("fall", "both"):
                    found.append(t)
    return np.array(found)


def frequency(time, value, level=0.0, start=None, stop=None):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def envelope(time, value):
    """Peak-to-peak amplitude of each cycle, as (cycle mid time, half of peak-to-peak)."""
    time, value = _check(time, value)
    edges = crossings(time, value, 0.0, "rise")
    if len(edges) < 2:
        return np.array([]), np.array([])
    mids, amps = [], []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= second)
        if np.count_nonzero(inside) < 2:
            continue
        segment = value[inside]
        mids.append(0.5 * (first + second))
        amps.append(0.5 * (segment.max() - segment.min()))
    return np.array(mids), np.array(amps)


def time_mean(time, value, start=None, stop=None):
    """Mean of value over time between start and stop, weighted by the time each sample stands for,
    so that the simulator's uneven steps do not bias it."""
    time, value = _check(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window must lie inside the record and not be empty")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(samples, span) / (stop - start))


def settle_time(time, value, target, tolerance):
    """First time after which value stays within target * (1 +/- tolerance) to the end.

    Raises when the last sample is outside, because then it never settled."""
    time, value = _check(time, value)
    band = abs(target) * tolerance
    outside = np.abs(value - target) > band
    if outside[-1]:
        raise MeasureError("not settled at the end of the record")
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def duty_cycle(time, value, level=0.0):
    """Share of each full period spent above level, averaged over whole periods."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising crossings")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError("not one falling crossing in a period")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


def uniform(time, value, step, start=None, stop=None):
    """Resample onto a uniform grid."""
    time, value = _check(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError("empty window")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def spur_dbc(time, value, carrier, offset, start, stop):
    """Largest sideband at carrier +/- offset against the carrier, in dBc.

    The window must hold a whole number of offset periods, so both tones fall on bins;
    a Hann window keeps the carrier's skirt off the sidebands."""
    periods = (stop - start) * offset
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 4:
        raise MeasureError("window must span a whole number (at least 4) of offset periods")
    points = 64 * int(round((stop - start) * carrier))
    step = (stop - start) / points
    grid, samples = uniform(time, value, step, start, start + points * step)
    samples = samples[:points] - np.mean(samples[:points])
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    resolution = 1.0 / (points * step)

    def tone(frequency):
        index = int(round(frequency / resolution))
        return spectrum[max(index - 1, 0):index + 2].max()

    carrier_level = tone(carrier)
    if carrier_level <= 0:
        raise MeasureError("no carrier")
    worst = max(tone(carrier - offset), tone(carrier + offset))
    return float(20 * np.log10(max(worst, 1e-30) / carrier_level))


def edge_offsets(reference_edges, edges, period):
    """For each reference edge, the signed time from it to the nearest edge, wrapped into +/- period/2."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0 or len(reference_edges) == 0:
        raise MeasureError("no edges")
    positions = np.searchsorted(edges, reference_edges)
    offsets = []
    for ref, position in zip(reference_edges, positions):
        candidates = edges[max(position - 1, 0):position + 1]
        nearest = candidates[np.argmin(np.abs(candidates - ref))]
        offset = (nearest - ref + period / 2) % period - period / 2
        offsets.append(offset)
    return np.array(offsets)


def trap_corrected(frequency, step):
    """Frequency of the continuous circuit, from one integrated by trap at a fixed step.

    Trap maps a resonance w to tan(w h / 2) = w_sim h / 2, which lengthens the period by about
    (w h)^2 / 12: 0.13 % at 50 points a cycle and 0.008 % at 200."""
    if step <= 0 or frequency <= 0 or frequency * step >= 0.25:
        raise MeasureError("step too coarse for the frequency, or not positive")
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


def trap_simulated(frequency, step):
    """The inverse of trap_corrected: what trap at this step shows for a true frequency."""
    if step <= 0 or frequency <= 0:
        raise MeasureError("step and frequency must be positive")
    return float(np.arctan(np.pi * frequency * step) / (np.pi * step))


def worst(values, key=abs):
    """The entry of largest magnitude (or other key), whichever order they come in."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)
