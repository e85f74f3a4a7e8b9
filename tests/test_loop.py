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


# SETTLING RUN CONTROL

class Paused:
    def __init__(self, stop):
        self.stop = stop
        self.pauses = []

    def advance(self, until):
        self.pauses.append(until)
        return {"time": until}


def test_the_run_stops_at_the_first_passing_pause():
    session = Paused(10.0)
    data, result = loop.run_until(session, lambda data: data["time"] >= 5.0, bool, 2.0, 1.0, 10.0)
    assert session.pauses == [2.0, 3.0, 4.0, 5.0]
    assert result and data["time"] == 5.0


def test_the_run_ends_at_its_limit_without_passing():
    session = Paused(4.5)
    data, result = loop.run_until(session, lambda data: False, bool, 2.0, 1.0, 4.5)
    assert session.pauses == [2.0, 3.0, 4.0, 4.5]
    assert not result


# TRANSISTOR RUN START

def test_placed_pulse_sits_the_phase_error_before_a_crossing():
    period = 1 / 6.4e9
    for error in (3e-12, -3e-12, 0.0):
        delay = loop.placed_delay(1.0e-9, period, error, 4.3e-9, 0.21e-9)
        centre = delay + loop.REFERENCE + 0.21e-9
        turns = (1.0e-9 - centre - error) / period
        assert turns == pytest.approx(round(turns), abs=1e-6)
        assert 4.3e-9 <= delay < 4.3e-9 + period


def test_kick_gives_the_coil_its_peak_current():
    # 1.27 V differential at 6.4 GHz across 1 nH is 31.6 mA, which 3.4 ohm carries at 107 mV
    assert loop.kick(1.27) == pytest.approx(0.1074, rel=2e-3)
    assert loop.kick(0.635) == pytest.approx(loop.kick(1.27) / 2)
