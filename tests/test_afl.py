import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import afl  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

SWITCH = 100e-9
BEFORE = (20e-9, 98e-9)
AFTER = (700e-9, 1.7e-6)


def record(step, drift_before=0.0, drift_after=0.0, settle=50e-9, level=0.9, points=20001):
    """u around a change of speed: a drift, then a step that settles over a few settle times,
    then another drift."""
    time = np.linspace(0.0, 1.7e-6, points)
    after = np.clip(time - SWITCH, 0.0, None)
    value = np.where(time < SWITCH, level + drift_before * (time - SWITCH),
                     level + step * (1 - np.exp(-after / settle)) + drift_after * after)
    return time, value


# LINE FIT
def test_line_of_known_ramp():
    time = np.linspace(0.0, 1e-6, 1001)
    slope, intercept = afl.fit_line(time, 0.9 + 5e3 * time, 0.0, 1e-6)
    assert slope == pytest.approx(5e3, rel=1e-9)
    assert intercept == pytest.approx(0.9, rel=1e-9)
    slope, _ = afl.fit_line(time, 0.9 - 1e4 * time, 0.0, 1e-6)
    assert slope == pytest.approx(-1e4, rel=1e-9)


def test_line_needs_points_and_clean_data():
    time = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        afl.fit_line(time, 0.9 + 0 * time, 2e-6, 3e-6)
    garbled = 0.9 + 0 * time
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        afl.fit_line(time, garbled, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        afl.fit_line(time, garbled[:-1], 0.0, 1e-6)


# LASTING STEP
@pytest.mark.parametrize("step", [0.2e-3, -0.3e-3, 4e-3])
def test_step_of_known_size_and_sign(step):
    time, value = record(step)
    assert afl.lasting_step(time, value, SWITCH, BEFORE, AFTER) == pytest.approx(step, rel=1e-3)


def test_drift_after_the_switch_is_taken_out():
    # 0.2 mV of step under 0.5 mV/us of drift, which alone adds 0.8 mV by the window's end
    time, value = record(0.2e-3, drift_after=500.0)
    assert afl.lasting_step(time, value, SWITCH, BEFORE, AFTER) == pytest.approx(0.2e-3, rel=1e-3)
    time, value = record(-0.2e-3, drift_before=-300.0, drift_after=500.0)
    assert afl.lasting_step(time, value, SWITCH, BEFORE, AFTER) == pytest.approx(-0.2e-3, rel=1e-3)


def test_step_windows_must_surround_the_switch():
    time, value = record(0.2e-3)
    with pytest.raises(MeasureError):
        afl.lasting_step(time, value, SWITCH, AFTER, BEFORE)
    with pytest.raises(MeasureError):
        afl.lasting_step(time, value, SWITCH, BEFORE, (50e-9, 1.7e-6))


def test_step_without_record_after_raises():
    time, value = record(0.2e-3)
    inside = time < 600e-9
    with pytest.raises(MeasureError):
        afl.lasting_step(time[inside], value[inside], SWITCH, BEFORE, AFTER)


# RATIOS
def test_ratio_of_speeds():
    assert afl.ratio(70.0, 2.5) == pytest.approx(28.0)
    for fast, slow in ((70.0, 0.0), (70.0, -2.5), (-70.0, 2.5), (np.nan, 2.5)):
        with pytest.raises(MeasureError):
            afl.ratio(fast, slow)


def test_least_ratio_in_either_order():
    rising, falling = (5.5, 0.14), (5.7, 0.15)  # 39.3 and 38.0
    assert afl.least_ratio([rising, falling]) == pytest.approx(38.0)
    assert afl.least_ratio([falling, rising]) == pytest.approx(38.0)
    with pytest.raises(MeasureError):
        afl.least_ratio([])


# TARGETS
def test_targets_missed_on_either_side():
    targets = {"bump_worst_mv": (-0.3, 0.3), "gm_ratio": (20.0, 50.0)}
    assert afl.missed_targets({"bump_worst_mv": 0.29, "gm_ratio": 28.0}, targets) == []
    assert afl.missed_targets({"bump_worst_mv": -0.31, "gm_ratio": 28.0}, targets) == ["bump_worst_mv"]
    assert afl.missed_targets({"bump_worst_mv": 0.1, "gm_ratio": 51.0}, targets) == ["gm_ratio"]
    with pytest.raises(MeasureError):
        afl.missed_targets({"bump_worst_mv": 0.1}, targets)


def test_measure_missing_from_log_raises():
    assert afl.value({"gm_us": 70.0}, "gm_us", "dc_fast") == 70.0
    with pytest.raises(MeasureError):
        afl.value({"gm_us": 70.0}, "offset_mv", "dc_fast")
