"""Measurements shared by the op-amp, bias and amplitude loop testbenches."""

import numpy as np

from measure.wave import MeasureError


def _series(x, y, complex_values=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_values else float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("abscissa and values must be one-dimensional and of equal length")
    if x.size < 3:
        raise MeasureError("too few points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa does not increase")
    return x, y


# OPEN LOOP

def open_loop(frequency, gain):
    """DC gain in dB, unity-gain frequency and phase margin of a complex loop gain.

    The gain must be positive at the lowest frequency. The phase is unwrapped from there,
    so a response that starts inverted is refused rather than read 180 degrees off."""
    frequency, gain = _series(frequency, gain, complex_values=True)
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("zero gain in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"phase {phase[0]:.0f} deg at the lowest frequency, not a positive gain")
    level = 20 * np.log10(magnitude)
    if level[0] <= 0:
        raise MeasureError("gain below unity at the lowest frequency")
    below = np.nonzero(level <= 0)[0]
    if below.size == 0:
        raise MeasureError("gain never falls to unity inside the sweep")
    index = below[0]
    span = level[index - 1] - level[index]
    share = level[index - 1] / span
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    logf = low + share * (high - low)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return dict(gain_db=float(level[0]), ugf=float(10 ** logf), phase_margin=float(180 + crossing_phase))


# STEP RESPONSE

def step_response(time, value, step_time, tolerance=0.01, tail=0.05, band=None):
    """Final value, overshoot and settling time of a step that starts at step_time.

    The final value is the mean of the last tail of the record. Overshoot is the largest
    excursion past it, as a share of the step. Settling is counted from step_time until the
    value stays within tolerance of the step (or within band volts, if given) around the
    final value. A step smaller than 1 mV, or a record still outside the band at its end,
    raises."""
    time, value = _series(time, value)
    if not time[0] < step_time < time[-1]:
        raise MeasureError("step time outside the record")
    initial = float(np.interp(step_time, time, value))
    end = time[-1] - tail * (time[-1] - step_time)
    final = float(np.mean(value[time >= end]))
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasureError("step smaller than 1 mV")
    after = time >= step_time
    moved = (value[after] - final) * np.sign(step)
    overshoot = max(float(moved.max()) / abs(step), 0.0)
    limit = band if band is not None else tolerance * abs(step)
    outside = np.abs(value[after] - final) > limit
    if outside[-1]:
        raise MeasureError("not settled at the end of the record")
    if outside.any():
        last = np.nonzero(outside)[0][-1]
        settle = float(time[after][last + 1] - step_time)
    else:
        settle = 0.0
    return dict(initial=initial, final=final, step=step, overshoot=overshoot, settle=settle)


# DC TRANSFER

def slope(x, y, start, stop):
    """Least-squares slope of y against x over start <= x <= stop."""
    x, y = _series(x, y)
    inside = (x >= start) & (x <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def linear_error(x, y, expected, start, stop):
    """Largest |y - expected| over start <= x <= stop, with expected given at every x."""
    x, y = _series(x, y)
    expected = np.asarray(expected, dtype=float)
    if expected.shape != y.shape:
        raise MeasureError("expected values do not match the data")
    inside = (x >= start) & (x <= stop)
    if not inside.any():
        raise MeasureError("no points in the window")
    return float(np.max(np.abs(y[inside] - expected[inside])))


def worst_low(values):
    """Smallest entry of a {name: value} map, as (name, value)."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    name = min(values, key=values.get)
    return name, values[name]


def worst_high(values):
    """Largest entry of a {name: value} map, as (name, value)."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    name = max(values, key=values.get)
    return name, values[name]
