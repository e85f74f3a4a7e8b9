import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection  # noqa: E402
from measure import wave  # noqa: E402

PERIOD = 1 / 6.4e9


def tank_crossings(count, start=0.0):
    rises = start + np.arange(count) * PERIOD
    return {"rise": rises, "fall": rises + PERIOD / 2}


def disturbed(crossings, pulses):
    """Crossings after each (time, correction) pulse move earlier by the correction."""
    moved = {}
    for edge, times in crossings.items():
        times = times.copy()
        for instant, correction in pulses:
            times[times > instant + PERIOD / 2] -= correction
        moved[edge] = times
    return moved


# CROSSING SHIFTS

def test_shift_is_followed_past_half_a_period():
    undisturbed = np.arange(60) * PERIOD
    steps = np.where(np.arange(60) >= 20, 0.3 * PERIOD, 0) + np.where(np.arange(60) >= 40, 0.3 * PERIOD, 0)
    shifts = injection.unwrapped_shift(undisturbed, undisturbed + steps, PERIOD)
    assert shifts[10] == pytest.approx(0)
    assert shifts[30] == pytest.approx(0.3 * PERIOD)
    assert shifts[50] == pytest.approx(0.6 * PERIOD)


def test_shift_that_jumps_half_a_period_is_an_error():
    undisturbed = np.arange(40) * PERIOD
    moved = undisturbed + np.where(np.arange(40) >= 20, 0.55 * PERIOD, 0)
    with pytest.raises(wave.MeasureError):
        injection.unwrapped_shift(undisturbed, moved, PERIOD)


# CORRECTION AGAINST PHASE

def test_late_tank_moves_earlier_with_positive_offset_and_correction():
    crossings = tank_crossings(200)
    centre = 100 * PERIOD - 5e-12          # pulse 5 ps before a rising crossing: tank late
    moved = disturbed(crossings, [(centre, 1.25e-12)])
    [(offset, correction, phase)] = injection.corrections(crossings, moved, [centre], PERIOD)
    assert offset == pytest.approx(5e-12, abs=1e-16)
    assert correction == pytest.approx(1.25e-12, abs=1e-16)
    assert phase == pytest.approx(1 - 5e-12 / PERIOD, abs=1e-9)


def test_early_tank_and_falling_crossing():
    crossings = tank_crossings(200)
    centre = 100.5 * PERIOD + 5e-12        # pulse 5 ps after a falling crossing: tank early
    moved = disturbed(crossings, [(centre, -1.25e-12)])
    [(offset, correction, phase)] = injection.corrections(crossings, moved, [centre], PERIOD)
    assert offset == pytest.approx(-5e-12, abs=1e-16)
    assert correction == pytest.approx(-1.25e-12, abs=1e-16)
    assert phase == pytest.approx(0.5 + 5e-12 / PERIOD, abs=1e-9)


def test_second_pulse_is_measured_from_the_state_left_by_the_first():
    crossings = tank_crossings(300)
    first, second = 100 * PERIOD - 5e-12, 200 * PERIOD + 10e-12
    moved = disturbed(crossings, [(first, 1.25e-12), (second, -2.5e-12)])
    rows = injection.corrections(crossings, moved, [first, second], PERIOD)
    assert rows[1][0] == pytest.approx(-10e-12 - 1.25e-12, abs=1e-16)
    assert rows[1][1] == pytest.approx(-2.5e-12, abs=1e-16)


def test_pulse_at_the_end_of_the_record_is_an_error():
    crossings = tank_crossings(50)
    with pytest.raises(wave.MeasureError):
        injection.corrections(crossings, crossings, [49 * PERIOD], PERIOD)


# BETA

@pytest.mark.parametrize("beta", [0.25, 0.5])
def test_beta_is_the_slope_near_the_crossing(beta):
    offsets = np.array([-11, -7, -2, 3, 8, 40, -60]) * 1e-12
    corrections = beta * (offsets - 1e-12)
    corrections[-2:] = 0.0                  # far from the crossing, ignored
    slope, zero = injection.beta_fit(offsets, corrections)
    assert slope == pytest.approx(beta, rel=1e-9)
    assert zero == pytest.approx(1e-12, abs=1e-18)


def test_beta_does_not_depend_on_the_order_of_pulses():
    offsets = np.array([-9, -4, 2, 6, 11]) * 1e-12
    corrections = 0.3 * offsets
    forward = injection.beta_fit(offsets, corrections)[0]
    backward = injection.beta_fit(offsets[::-1], corrections[::-1])[0]
    assert forward == pytest.approx(backward, rel=1e-12)


@pytest.mark.parametrize("offsets, corrections", [
    (np.array([-30e-12, 1e-12, 40e-12]), np.zeros(3)),
    (np.array([1e-12, 1.5e-12, 2e-12]), np.array([0.3e-12, 0.4e-12, 0.5e-12])),
    (np.array([-9e-12, 0, 9e-12]), np.zeros(2)),
])
def test_beta_refuses_too_few_or_garbled_points(offsets, corrections):
    with pytest.raises(wave.MeasureError):
        injection.beta_fit(offsets, corrections)


# PULSE PLAN

def test_reference_edges_spread_over_the_tank_period():
    edges = np.array(injection.reference_edges())
    extra = (edges - injection.SETTLE) % injection.SPACING
    gaps = np.diff(np.sort(extra))
    assert len(edges) == injection.PULSES
    assert extra.max() < injection.NOMINAL_PERIOD
    assert gaps.min() > injection.NOMINAL_PERIOD / (3 * injection.PULSES)
