"""Edge counting for the divider testbenches."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import wave  # noqa: E402
from measure.wave import MeasureError  # noqa: E402


def rising_edges(time, value, level, hysteresis):
    """Rising crossings of level; ringing smaller than the hysteresis is ignored."""
    if hysteresis <= 0:
        raise MeasureError("edge counting needs a hysteresis above zero")
    return wave.crossings(time, value, level, "rise", hysteresis)


def period_counts(input_edges, output_edges, periods, start=0.0):
    """Input edges inside each of the first `periods` output periods that begin at or after start.

    A divider by N gives N in every entry. A skipped or extra output edge shows as a wrong
    entry, so the counts are checked one by one rather than averaged. The period boundaries
    are the output edges moved by one common offset to fall midway between input edges,
    because an output edge can land on an input edge, where a femtosecond of numerical
    jitter would move that input edge into the neighbouring period."""
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if periods < 1:
        raise MeasureError("at least one output period must be counted")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise MeasureError("edge list holds NaN or infinity")
    window = output_edges[output_edges >= start][:periods + 1]
    if len(window) < periods + 1:
        raise MeasureError(f"{max(len(window) - 1, 0)} output periods after {start:.3g} s, {periods} needed")
    inside = input_edges[(input_edges >= window[0]) & (input_edges <= window[-1])]
    if len(inside) < 2:
        raise MeasureError("fewer than two input edges in the counting window")
    input_period = float(np.median(np.diff(inside)))
    boundaries = window + midway_offset(input_edges, window, input_period)
    if input_edges[0] > boundaries[0] or input_edges[-1] < boundaries[-1]:
        raise MeasureError("input edges do not cover the counting window")
    counts = np.diff(np.searchsorted(input_edges, boundaries))
    if np.any(counts == 0):
        raise MeasureError("output period without an input edge: output faster than input, "
                           "or the edge lists are swapped")
    return counts


def midway_offset(input_edges, output_edges, input_period):
    """Shift that moves the output edges, on their mean phase, halfway between input edges."""
    previous = np.searchsorted(input_edges, output_edges) - 1
    previous = np.clip(previous, 0, len(input_edges) - 1)
    angle = 2 * np.pi * (output_edges - input_edges[previous]) / input_period
    phase = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) * input_period
    return (input_period - phase) % input_period - 0.5 * input_period


def division_ratio(input_edges, output_edges, periods, start=0.0):
    """Total input edges over a fixed number of output periods, divided by that number."""
    counts = period_counts(input_edges, output_edges, periods, start)
    return float(np.sum(counts)) / periods


def divides(input_edges, output_edges, ratio, periods, start=0.0):
    """True when every counted output period holds exactly `ratio` input edges."""
    try:
        counts = period_counts(input_edges, output_edges, periods, start)
    except MeasureError:
        return False
    return bool(np.all(counts == ratio))


def start_time(input_edges, output_edges, ratio):
    """First output edge from which every later output period holds `ratio` input edges.

    Raises when the last output period is wrong, because the divider then never settled."""
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if len(output_edges) < 3:
        raise MeasureError("fewer than three output edges")
    if len(input_edges) < 2 or input_edges[0] > output_edges[0]:
        raise MeasureError("input edges start after the first output edge")
    input_period = float(np.median(np.diff(input_edges)))
    tail = output_edges[-min(len(output_edges), 8):]
    boundaries = output_edges + midway_offset(input_edges, tail, input_period)
    counts = np.diff(np.searchsorted(input_edges, boundaries))
    wrong = np.nonzero(counts != ratio)[0]
    if len(wrong) and wrong[-1] == len(counts) - 1:
        raise MeasureError("the last output period is wrong, so the divider never settled")
    first = 0 if len(wrong) == 0 else wrong[-1] + 1
    return float(output_edges[first])


def passing_range(frequencies, passed, low_required, high_required):
    """Lowest and highest tested frequency of the unbroken passing run around the required span.

    Every frequency from low_required to high_required must pass; otherwise this raises."""
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if frequencies.shape != passed.shape or frequencies.size == 0:
        raise MeasureError("one pass flag is needed for each frequency")
    order = np.argsort(frequencies)
    frequencies, passed = frequencies[order], passed[order]
    inside = (frequencies >= low_required) & (frequencies <= high_required)
    if not (np.any(np.isclose(frequencies, low_required)) and np.any(np.isclose(frequencies, high_required))):
        raise MeasureError("both ends of the required span must be tested")
    if not np.all(passed[inside]):
        failed = frequencies[inside & ~passed]
        raise MeasureError(f"fails inside the required span at {', '.join(f'{f:.4g}' for f in failed)} Hz")
    low_index = int(np.nonzero(np.isclose(frequencies, low_required))[0][0])
    high_index = int(np.nonzero(np.isclose(frequencies, high_required))[0][-1])
    while low_index > 0 and passed[low_index - 1]:
        low_index -= 1
    while high_index < len(frequencies) - 1 and passed[high_index + 1]:
        high_index += 1
    return float(frequencies[low_index]), float(frequencies[high_index])
