import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

GAIN = -140e6


def test_early_tank_needs_vt_raised_with_a_falling_tuning_curve():
    assert loop.pump_direction_right([-3e-12, -2e-12], 0.60, 0.601, GAIN)
    assert not loop.pump_direction_right([-3e-12, -2e-12], 0.601, 0.60, GAIN)


def test_late_tank_needs_vt_lowered():
    assert loop.pump_direction_right([4e-12, 2e-12], 0.601, 0.60, GAIN)
    assert not loop.pump_direction_right([4e-12, 2e-12], 0.60, 0.601, GAIN)


def test_rising_tuning_curve_reverses_the_direction():
    assert loop.pump_direction_right([-3e-12], 0.601, 0.60, -GAIN)


def test_still_vt_is_no_correction():
    assert not loop.pump_direction_right([-3e-12], 0.6, 0.6, GAIN)


def test_missing_record_fails():
    with pytest.raises(loop.LoopError):
        loop.pump_direction_right([], 0.6, 0.61, GAIN)
    with pytest.raises(loop.LoopError):
        loop.pump_direction_right([float("nan")], 0.6, 0.61, GAIN)
