import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

VDD = 1.2


def record(stop=3e-9, step=0.5e-12):
    return np.arange(0.0, stop, step)


def bump(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


# CONDUCTION CENTROID

def test_centroid_of_a_symmetric_bump_on_a_quiet_level():
    time = record()
    current = 5e-6 + bump(time, 1.23e-9, 8e-12, 200e-6)
    found = detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(1.23e-9, abs=0.05e-12)


def test_centroid_weights_by_current_not_by_peak():
    time = record()
    current = bump(time, 1.2e-9, 5e-12, 300e-6) + bump(time, 1.26e-9, 10e-12, 100e-6)
    expected = (1.2e-9 * 300 * 5 + 1.26e-9 * 100 * 10) / (300 * 5 + 100 * 10)
    found = detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(expected, abs=0.05e-12)
    swapped = bump(time, 1.2e-9, 10e-12, 100e-6) + bump(time, 1.26e-9, 5e-12, 300e-6)
    expected = (1.2e-9 * 100 * 10 + 1.26e-9 * 300 * 5) / (300 * 5 + 100 * 10)
    found = detector.conduction_centroid(time, swapped, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(expected, abs=0.05e-12)


def test_current_the_wrong_way_fails():
    time = record()
    current = -bump(time, 1.23e-9, 8e-12, 200e-6)
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))


def test_no_conduction_or_no_samples_fails():
    time = record()
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, np.full_like(time, 5e-6), 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, bump(time, 1.2e-9, 5e-12, 1e-4), 1.1e-9, 1.4e-9, (4e-9, 5e-9))
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, np.full(3, np.nan), 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))


def test_pair_current_runs_from_tp_to_tn():
    supplied = np.array([0.0, 1e-4, 2e-4])
    found = detector.pair_current({"i(vtp)": -supplied + 3e-6, "i(vtn)": supplied + 3e-6})
    assert found == pytest.approx(supplied)


# TRACKER

def tracker_record(decisions, final_volts, updates=None):
    """Gate pulses once a cycle, a decision held through each, and the offset node's last value."""
    updates = len(decisions) if updates is None else updates
    time = np.arange(0.0, (updates + 1) * 2.5e-9, 1e-12)
    gate = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index in range(updates):
        start = 1.7e-9 + index * 2.5e-9
        gate[(time >= start) & (time < start + 0.1e-9)] = 1.0
        decision[(time >= start - 0.5e-9) & (time < start + 0.3e-9)] = VDD * decisions[index]
    offset = np.full_like(time, final_volts)
    return time, offset, decision, gate


def test_tracker_gives_its_final_offset_and_decisions():
    time, offset, decision, gate = tracker_record([0, 1, 0, 1, 1, 0, 0, 1, 0, 1], -0.059)
    found, decisions = detector.tracker_result(time, offset, decision, gate, VDD, 8e-12)
    assert found == pytest.approx(-5.9e-12, abs=1e-16)
    assert decisions.astype(int).tolist() == [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]


def test_tracker_that_never_changes_its_decision_fails():
    for level in (0, 1):
        time, offset, decision, gate = tracker_record([level] * 10, 0.16)
        with pytest.raises(MeasureError):
            detector.tracker_result(time, offset, decision, gate, VDD, 8e-12)


def test_tracker_with_too_few_steps_or_no_gate_fails():
    time, offset, decision, gate = tracker_record([0, 1, 0], 0.01)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, gate, VDD, 8e-12)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, np.zeros_like(gate), VDD, 8e-12)
