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
