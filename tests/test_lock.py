import numpy as np
import pytest

from measure import lock
from measure.wave import MeasureError

REF = 2.5e-9
OSC = REF / 16


def tank_crossings(centres, offsets, period=OSC):
    """Both-edge crossings of a tank whose crossing nearest pulse k sits offsets[k] after it."""
    found = []
    for centre, offset in zip(centres[:-1], offsets[:-1]):
        found.extend(centre + offset + np.arange(32) * period / 2)
    return np.array(found)


def test_pulse_centres_of_known_pulses():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.where((time % REF) < 35e-12, 1.2, 0.0)
    centres = lock.pulse_centres(time, pulse)
    assert np.allclose(centres[0:2], [REF + 17.5e-12, 2 * REF + 17.5e-12], atol=1e-12)


def test_flat_pulse_input_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        lock.pulse_centres(time, np.zeros_like(time))


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_phase_error_keeps_its_sign(offset):
    centres = np.arange(8) * REF
    crossings = tank_crossings(centres, np.full(8, offset))
    before, after = lock.phase_errors(centres, crossings, OSC)
    assert np.allclose(before, offset, atol=1e-15)
    assert np.allclose(after, offset, atol=1e-15)


def test_phase_error_tells_before_from_after():
    centres = np.arange(6) * REF
    # tank runs 0.1 % slow: crossings drift later through each cycle
    slow = OSC * 1.001
    crossings = []
    for centre in centres[:-1]:
        crossings.extend(centre + 2e-12 + np.arange(32) * slow / 2)
    before, after = lock.phase_errors(centres, np.array(crossings), OSC)
    assert np.allclose(after, 2e-12, atol=1e-14)
    assert np.allclose(before, 2e-12 + 32 * (slow - OSC) / 2, atol=1e-14)


def test_missing_crossings_fail():
    centres = np.arange(4) * REF
    with pytest.raises(MeasureError):
        lock.phase_errors(centres, np.array([1e-12, 2e-12]), OSC)
    crossings = tank_crossings(centres, np.zeros(4))
    with pytest.raises(MeasureError):
        lock.phase_errors(centres, np.delete(crossings, 10), OSC)


def test_cycle_counts():
    edges = np.arange(0, 10 * REF, OSC) + 1e-12
    counts = lock.cycle_counts(edges, np.arange(11) * REF)
    assert np.all(counts == 16)
    counts = lock.cycle_counts(np.delete(edges, 20), np.arange(11) * REF)
    assert counts[1] == 15


def dithering(count, settle):
    error = np.where(np.arange(count) < settle, 10e-12 * np.exp(-np.arange(count) / 5), 0.0)
    error = error + 0.1e-12 * (-1) ** np.arange(count)
    vt = 0.6 + np.where(np.arange(count) < settle, 1e-3 * np.arange(count), 1e-3 * settle)
    early = np.arange(count) % 2 == 0
    return error, vt, early


def test_settle_index_finds_the_end_of_the_ramp():
    error, vt, early = dithering(200, 60)
    index = lock.settle_index(error, vt, early, 16, 0.2e-12, 1e-3, 20e-12)
    # both windows compared must lie past the ramp
    assert 60 + 16 <= index <= 60 + 2 * 16


def test_settle_index_none_when_vt_still_ramps():
    error, vt, early = dithering(200, 400)
    assert lock.settle_index(error, vt, early, 16, 0.2e-12, 1e-3, 20e-12) is None


def test_settle_needs_both_decisions():
    error, vt, _ = dithering(200, 60)
    assert lock.settle_index(error, vt, np.ones(200, bool), 16, 0.2e-12, 1e-3, 20e-12) is None


def test_settle_rejects_short_or_unequal_records():
    error, vt, early = dithering(20, 5)
    with pytest.raises(MeasureError):
        lock.settle_index(error, vt, early, 16, 0.2e-12, 1e-3, 20e-12)
    error, vt, early = dithering(100, 5)
    with pytest.raises(MeasureError):
        lock.settle_index(error, vt[:-1], early, 16, 0.2e-12, 1e-3, 20e-12)


def limit_cycle(count, settle, period=40, swing=0.8e-3, slope=1e-3):
    """vt ramps until settle, then sweeps a triangle of +/- swing with the given period; the
    decisions flip at the triangle's turning points and the error follows vt a little."""
    cycles = np.arange(count)
    phase = (cycles - settle) % period / period
    triangle = swing * (4 * np.abs(phase - 0.5) - 1)
    vt = np.where(cycles < settle, 0.6 + slope * (cycles - settle), 0.6 + triangle)
    early = np.where(cycles < settle, True, phase < 0.5)
    error = np.where(cycles < settle, 10e-12 * np.exp(-(cycles - settle + 60) / 10), 0.3e-12 * triangle / swing)
    return error, vt, early


def test_settle_index_accepts_a_slow_limit_cycle():
    error, vt, early = limit_cycle(200, 60)
    index = lock.settle_index(error, vt, early, 32, 0.2e-12, 1e-3, 20e-12)
    assert index is not None and 60 <= index <= 130


def test_settle_index_rejects_a_limit_cycle_that_still_drifts():
    error, vt, early = limit_cycle(200, 60)
    drifting = vt + 0.1e-3 * np.arange(200)
    assert lock.settle_index(error, drifting, early, 32, 0.2e-12, 1e-3, 20e-12) is None


# CROSSING LINE AND START PHASE

def rising(first, period, count):
    return first + period * np.arange(count)


def test_phase_after_rise_of_a_known_line():
    rises = rising(1.000e-9, OSC, 20)
    share, period = lock.phase_after_rise(rises, 1.000e-9 + 6.2 * OSC, 0, 5e-9)
    assert period == pytest.approx(OSC, rel=1e-9)
    assert share == pytest.approx(0.2, abs=1e-6)


def test_phase_after_rise_tells_early_from_late():
    rises = rising(1.0e-9, OSC, 20)
    early, _ = lock.phase_after_rise(rises, 1.0e-9 + 8 * OSC - 0.3 * OSC, 0, 5e-9)
    late, _ = lock.phase_after_rise(rises, 1.0e-9 + 8 * OSC + 0.3 * OSC, 0, 5e-9)
    assert early == pytest.approx(0.7, abs=1e-6)
    assert late == pytest.approx(0.3, abs=1e-6)


def test_phase_after_rise_extrapolates_past_the_window():
    rises = rising(1.0e-9, OSC, 40)
    share, _ = lock.phase_after_rise(rises, rises[30] + 0.25 * OSC, rises[2], rises[10])
    assert share == pytest.approx(0.25, abs=1e-6)


def test_phase_after_rise_needs_even_crossings():
    with pytest.raises(MeasureError):
        lock.phase_after_rise(rising(1e-9, OSC, 3), 2e-9, 0, 5e-9)
    uneven = rising(1e-9, OSC, 12)
    uneven[5] += 0.3 * OSC
    with pytest.raises(MeasureError):
        lock.phase_after_rise(uneven, 2e-9, 0, 5e-9)


# DECAY OF THE PHASE ERROR

def test_decay_cycles_of_a_known_exponential():
    beta = 0.18
    cycles = np.arange(60)
    error = 1e-12 + 40e-12 * (1 - beta) ** cycles
    expected = -1 / np.log(1 - beta)
    assert lock.decay_cycles(error, 1e-12) == pytest.approx(expected, rel=0.01)


def test_decay_cycles_of_a_negative_start_and_a_stronger_injection():
    beta = 0.36
    error = -2e-12 - 30e-12 * (1 - beta) ** np.arange(50)
    assert lock.decay_cycles(error, -2e-12) == pytest.approx(-1 / np.log(1 - beta), rel=0.01)


def test_decay_cycles_rejects_growth_and_short_or_bad_records():
    with pytest.raises(MeasureError):
        lock.decay_cycles(1e-12 * 1.1 ** np.arange(30), 0.0)
    with pytest.raises(MeasureError):
        lock.decay_cycles(np.full(30, 0.1e-12), 0.0)
    with pytest.raises(MeasureError):
        lock.decay_cycles(np.array([5e-12, 2e-12, 1.5e-12]), 0.0)
    with pytest.raises(MeasureError):
        lock.decay_cycles(np.array([5e-12, np.nan, 1.5e-12, 1e-12, 0.5e-12]), 0.0)
