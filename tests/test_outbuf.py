import numpy as np
import pytest

from benches.blocks import outbuf
from measure.wave import MeasureError

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY


def sine(amplitude, cycles=12, points_per_cycle=200, offset=0.0):
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time) + offset


def pulse_train(high_share, cycles=12, points_per_cycle=400):
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    phase = (time / PERIOD) % 1.0
    # a quarter-period delay keeps the first rising edge inside the record
    shifted = (phase - 0.25) % 1.0
    return time, np.where(shifted < high_share, 0.3, -0.3)


# SWING
def test_swing_of_known_sine():
    time, value = sine(0.25)
    assert outbuf.swing_pp(time, value, 0.0, time[-1]) == pytest.approx(0.5, rel=2e-3)


def test_swing_takes_the_smallest_cycle_either_order():
    time, value = sine(0.25)
    growing = value * np.where(time > 6 * PERIOD, 2.0, 1.0)
    shrinking = value * np.where(time > 6 * PERIOD, 1.0, 2.0)
    assert outbuf.swing_pp(time, growing, 0.0, time[-1]) == pytest.approx(0.5, rel=2e-3)
    assert outbuf.swing_pp(time, shrinking, 0.0, time[-1]) == pytest.approx(0.5, rel=2e-3)


def test_swing_needs_cycles():
    time, value = sine(0.25, cycles=2)
    with pytest.raises(MeasureError):
        outbuf.swing_pp(time, value, 0.0, time[-1])
    with pytest.raises(MeasureError):
        outbuf.swing_pp(time, value, 1.0, 2.0)


# DUTY CYCLE
@pytest.mark.parametrize("share", [0.45, 0.5, 0.53])
def test_duty_of_pulse_train(share):
    time, value = pulse_train(share)
    assert outbuf.duty(time, value, 0.0, time[-1]) == pytest.approx(share, abs=3e-3)


def test_duty_flat_input_fails():
    time, value = sine(0.25)
    with pytest.raises(MeasureError):
        outbuf.duty(time, np.full_like(time, 0.1), 0.0, time[-1])


# POWER
def test_mean_current():
    time, value = sine(1e-3, offset=2.5e-3)
    assert outbuf.mean_current(time, value, 0.0, 10 * PERIOD) == pytest.approx(2.5e-3, rel=1e-3)


# OXIDE STRESS
def test_stress_picks_the_largest_pair_either_order():
    time = np.linspace(0.0, 1e-9, 101)
    devices = {"a": ("d", "g", "s", "0"), "b": ("d2", "g", "s", "0")}
    voltages = {"d": np.full_like(time, 1.2), "g": 0.6 + 0.5 * np.sin(2e10 * time),
                "s": np.full_like(time, 0.1), "d2": np.full_like(time, 1.4), "0": np.zeros_like(time)}
    assert outbuf.oxide_stress(voltages, devices) == pytest.approx(1.4)
    reversed_devices = {"b": devices["b"], "a": devices["a"]}
    assert outbuf.oxide_stress(voltages, reversed_devices) == pytest.approx(1.4)


def test_stress_missing_node_fails():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        outbuf.oxide_stress({"d": time}, {"a": ("d", "g", "s", "0")})


# INPUT LOAD
def test_input_capacitance_from_ac_print():
    current = -2 * np.pi * FREQUENCY * 20e-15
    log = f"iin_imag = {current:e}\n"
    assert outbuf.input_capacitance(log, FREQUENCY) == pytest.approx(20e-15, rel=1e-5)
    with pytest.raises(MeasureError):
        outbuf.input_capacitance("garbled\n", FREQUENCY)
