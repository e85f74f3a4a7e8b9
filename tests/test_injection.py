import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection  # noqa: E402
from measure import wave  # noqa: E402

PERIOD = 1 / 6.4e9


# DETUNING

def test_slow_tank_lags_and_fast_tank_gains():
    assert injection.detuning(6.4e9 * (1 - 1e-3)) == pytest.approx(2.5e-9 * 1e-3 / (1 - 1e-3), rel=1e-9)
    assert injection.detuning(6.4e9 * (1 + 1e-3)) == pytest.approx(-2.5e-9 * 1e-3 / (1 + 1e-3), rel=1e-9)
    assert injection.detuning(6.4e9) == pytest.approx(0, abs=1e-20)


def test_detuning_of_no_frequency_fails():
    with pytest.raises(wave.MeasureError):
        injection.detuning(0.0)


# BETA AND KICK

def locked_points(beta, kick, errors):
    errors = np.asarray(errors)
    return beta * errors - kick, errors


def test_beta_and_kick_of_a_known_line():
    detunings, errors = locked_points(0.22, 1.1e-12, [-1e-12, 2e-12, 6e-12])
    beta, kick, misfit = injection.injection_fit(detunings, errors)
    assert beta == pytest.approx(0.22, rel=1e-9)
    assert kick == pytest.approx(1.1e-12, rel=1e-9)
    assert misfit == pytest.approx(0, abs=1e-18)


def test_beta_does_not_depend_on_the_order_of_the_points():
    detunings, errors = locked_points(0.3, -0.4e-12, [5e-12, -2e-12, 1e-12])
    forward = injection.injection_fit(detunings, errors)
    backward = injection.injection_fit(detunings[::-1], errors[::-1])
    assert forward[0] == pytest.approx(backward[0]) and forward[1] == pytest.approx(backward[1])
    assert forward[1] == pytest.approx(-0.4e-12, rel=1e-9)


def test_two_points_or_a_falling_line_fail():
    with pytest.raises(wave.MeasureError):
        injection.injection_fit([0.0, 1e-12], [0.0, 4e-12])
    detunings, errors = locked_points(-0.2, 0.0, [0.0, 3e-12, 6e-12])
    with pytest.raises(wave.MeasureError):
        injection.injection_fit(detunings, errors)


def test_garbled_points_fail():
    with pytest.raises(wave.MeasureError):
        injection.injection_fit([0.0, 1e-12, float("nan")], [0.0, 4e-12, 8e-12])
    with pytest.raises(wave.MeasureError):
        injection.injection_fit([0.0, 1e-12, 2e-12], [0.0, 4e-12])
    with pytest.raises(wave.MeasureError):
        injection.injection_fit([0.0, 1e-13, 2e-13], [1e-12, 1.2e-12, 1.4e-12])


# DETECTOR NULL

def test_null_of_a_known_line():
    errors = np.array([-1e-12, 4e-12, 12e-12])
    held = 10e9 * (errors - 0.6e-12)          # 10 mV/ps, null at 0.6 ps
    null, slope = injection.null_error(errors, held)
    assert null == pytest.approx(0.6e-12, rel=1e-9)
    assert slope == pytest.approx(10e9, rel=1e-9)


def test_null_keeps_its_sign_with_a_falling_detector():
    errors = np.array([-1e-12, 4e-12, 12e-12])
    null, slope = injection.null_error(errors, -10e9 * (errors + 0.6e-12))
    assert null == pytest.approx(-0.6e-12, rel=1e-9)
    assert slope < 0


def test_null_far_outside_the_points_fails():
    errors = np.array([1e-12, 2e-12, 3e-12])
    with pytest.raises(wave.MeasureError):
        injection.null_error(errors, 10e9 * (errors + 20e-12))
    with pytest.raises(wave.MeasureError):
        injection.null_error(errors, np.zeros(3))
    with pytest.raises(wave.MeasureError):
        injection.null_error(errors[:1], errors[:1])


# SETTLING

def test_settled_mean_of_a_flat_end():
    errors = np.concatenate([np.linspace(10e-12, 2e-12, 20), np.full(8, 2e-12)])
    assert injection.settled_mean(errors) == pytest.approx(2e-12)


def test_moving_end_or_slip_fails():
    with pytest.raises(wave.MeasureError):
        injection.settled_mean(np.linspace(10e-12, 2e-12, 20))
    slipping = np.full(10, 2e-12)
    slipping[-1] = 30e-12
    with pytest.raises(wave.MeasureError):
        injection.settled_mean(slipping, tolerance=1.0, limit=PERIOD / 8)
    with pytest.raises(wave.MeasureError):
        injection.settled_mean(np.full(5, 1e-12))


# HOLD NODES, AMPLITUDE AND PULSE

def test_held_value_is_read_before_the_clock_rises():
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where((time > 1.2e-9) & (time < 2.2e-9), 1.2, 0.0)
    hold_p = np.where(time < 1.1e-9, 1.2, 1.23)
    hold_n = np.where(time < 1.1e-9, 1.2, 1.19)
    hold_p = np.where(time > 1.5e-9, 1.2, hold_p)       # reset after the decision
    held = injection.held_values(time, hold_p, hold_n, clock, [1.0e-9], 0.6)
    assert held[0] == pytest.approx(0.04, abs=1e-6)
    swapped = injection.held_values(time, hold_n, hold_p, clock, [1.0e-9], 0.6)
    assert swapped[0] == pytest.approx(-0.04, abs=1e-6)


def test_held_value_without_a_clock_fails():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(wave.MeasureError):
        injection.held_values(time, time, time, np.zeros_like(time), [1e-9], 0.6)


def test_amplitude_dip_of_a_known_notch():
    time = np.arange(0, 6e-9, PERIOD / 400)
    amplitude = np.where((time > 3e-9) & (time < 3e-9 + 2 * PERIOD), 0.9, 1.0)
    diff = amplitude * np.sin(2 * np.pi * time / PERIOD + 0.3)
    dips = injection.amplitude_dip(time, diff, [3e-9], PERIOD)
    assert dips[0] == pytest.approx(0.1, abs=0.01)


def test_pulse_width_at_half_height():
    time = np.linspace(0, 2e-9, 20001)
    pulse = np.where((time > 0.5e-9) & (time < 0.535e-9), 1.2, 0.0)
    widths = injection.pulse_widths(time, pulse, 0.6)
    assert widths[0] == pytest.approx(35e-12, abs=0.2e-12)
    with pytest.raises(wave.MeasureError):
        injection.pulse_widths(time, np.zeros_like(time), 0.6)


def test_spur_of_a_sawtooth():
    assert injection.sawtooth_spur_dbc(1.5625e-12) == pytest.approx(-40.0, abs=0.01)
    assert injection.sawtooth_spur_dbc(-0.88e-12) == pytest.approx(-45.0, abs=0.05)
    with pytest.raises(wave.MeasureError):
        injection.sawtooth_spur_dbc(0.0)


# FREE-RUNNING CURVE

def test_free_curve_passes_its_probes_and_solves_back():
    voltages = [0.45, 0.6, 0.75]
    frequencies = [6.45e9, 6.42e9, 6.38e9]
    curve = injection.free_curve(voltages, frequencies)
    for vt, frequency in zip(voltages, frequencies):
        assert curve(vt) == pytest.approx(frequency, rel=1e-12)
    vt = injection.solve_vt(curve, 6.40e9, 0.45, 0.75)
    assert curve(vt) == pytest.approx(6.40e9, rel=1e-9)
    assert 0.6 < vt < 0.75


def test_free_curve_refuses_rising_or_short_probes_and_far_voltages():
    with pytest.raises(wave.MeasureError):
        injection.free_curve([0.45, 0.6, 0.75], [6.38e9, 6.42e9, 6.45e9])
    with pytest.raises(wave.MeasureError):
        injection.free_curve([0.45, 0.75], [6.45e9, 6.38e9])
    curve = injection.free_curve([0.45, 0.6, 0.75], [6.45e9, 6.42e9, 6.38e9])
    with pytest.raises(wave.MeasureError):
        curve(0.8)
    with pytest.raises(wave.MeasureError):
        injection.solve_vt(curve, 6.5e9, 0.45, 0.75)
