import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
from measure import wave  # noqa: E402

TANK = 6.4e9 * (1 + 1 / 128)
PERIOD = 1 / TANK


def held_at(phases, delay, gain=0.35):
    return gain * np.sin(2 * math.pi * TANK * (np.asarray(phases) + delay))


# APERTURE FIT

@pytest.mark.parametrize("delay", [3e-12, -3e-12, 6e-12, -41e-12])
def test_fit_returns_the_aperture_delay_and_its_sign(delay):
    phases = (np.arange(8) / 8 - 0.5) * PERIOD + 1e-12
    found, gain, misfit = detector.fit_aperture(phases, held_at(phases, delay), TANK)
    assert found == pytest.approx(delay, abs=0.01e-12)
    assert gain == pytest.approx(0.35, rel=1e-6)
    assert misfit < 1e-9


def test_fit_does_not_depend_on_the_order_of_cycles():
    phases = (np.arange(8) / 8 - 0.5) * PERIOD
    held = held_at(phases, 2e-12)
    forward = detector.fit_aperture(phases, held, TANK)[0]
    backward = detector.fit_aperture(phases[::-1], held[::-1], TANK)[0]
    assert forward == pytest.approx(backward, abs=1e-16)


def test_fit_reports_misfit_of_a_garbled_record():
    phases = (np.arange(8) / 8 - 0.5) * PERIOD
    held = held_at(phases, 0.0)
    held[3] = -held[3]
    _, gain, misfit = detector.fit_aperture(phases, held, TANK)
    assert misfit > detector.FIT_RESIDUAL * gain


@pytest.mark.parametrize("phases, held", [
    (np.zeros(3), np.zeros(3)),
    (np.linspace(0, 0.3, 8) * PERIOD, np.ones(8)),
    (np.arange(8) / 8 * PERIOD, np.full(8, np.nan)),
    (np.arange(8) / 8 * PERIOD, np.ones(7)),
])
def test_fit_refuses_missing_or_garbled_input(phases, held):
    with pytest.raises(wave.MeasureError):
        detector.fit_aperture(phases, held, TANK)


# PULSE CENTRES AND HELD VALUES

def test_pulse_centre_is_the_midpoint_not_an_edge():
    time = np.arange(0, 2e-9, 0.5e-12)
    pulse = np.where((time > 0.40e-9) & (time < 0.47e-9), 1.2, 0.0)
    centres = detector.pulse_centres(time, pulse, 0.6)
    assert centres[0] == pytest.approx(0.435e-9, abs=1e-12)


def test_pulse_centres_skip_a_record_that_starts_high():
    time = np.arange(0, 2e-9, 0.5e-12)
    pulse = np.where((time < 0.1e-9) | ((time > 1.0e-9) & (time < 1.04e-9)), 1.2, 0.0)
    centres = detector.pulse_centres(time, pulse, 0.6)
    assert len(centres) == 1
    assert centres[0] == pytest.approx(1.02e-9, abs=1e-12)


def test_no_pulse_is_an_error():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(wave.MeasureError):
        detector.pulse_centres(time, np.zeros_like(time), 0.6)


def test_held_value_is_read_before_the_comparator_clock_falls():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = np.where(time < 1.0e-9, 1.2, 0.0)
    hold_p = np.where(time < 1.01e-9, 0.45, 0.9)        # kickback after the clock
    hold_n = np.full_like(time, 0.40)
    held = detector.held_values(time, hold_p, hold_n, clock, [0.9e-9], 0.6)
    assert held[0] == pytest.approx(0.05, abs=1e-9)


# WHOLE SKEW ANALYSIS ON A SYNTHETIC RECORD

def synthetic_record(delay_c, delay_e, invert_sign=False):
    step = 0.5e-12
    cycles = detector.SETTLE_CYCLES + detector.SWEEP + 1
    time = np.arange(0, detector.FIRST_EDGE + cycles / detector.REFERENCE_HZ, step)
    tank = np.sin(2 * math.pi * TANK * time)
    latency = 0.36e-9
    centres = detector.FIRST_EDGE + latency + np.arange(cycles) / detector.REFERENCE_HZ
    data = {"time": time, "v(tp)": 1.2 + 0.6 * tank, "v(tn)": 1.2 - 0.6 * tank,
            "v(injp)": np.zeros_like(time)}
    for centre in centres:
        data["v(injp)"][np.abs(time - centre) < 35e-12] = 1.2
    for name, delay in (("c", delay_c), ("e", delay_e)):
        held = 0.35 * tank
        clock = np.full_like(time, 1.2)
        sign = np.zeros_like(time)
        decision = 0.0
        for centre in centres:
            aperture = centre + delay
            value = 0.35 * np.sin(2 * math.pi * TANK * aperture)
            hold = (time >= aperture) & (time < aperture + 1.2e-9)
            held[hold] = value
            clock[(time >= aperture + 60e-12) & (time < aperture + 1.2e-9)] = 0.0
            decision = 1.2 * ((value > 0) != invert_sign)
            sign[time >= aperture + 0.4e-9] = decision
        data[f"v(xs{name}.hp)"] = 0.4 + held / 2
        data[f"v(xs{name}.hn)"] = 0.4 - held / 2
        data[f"v(xs{name}.ckd)"] = clock
        data[f"v(sign_{name})"] = sign
    return data, latency


def test_skew_analysis_recovers_both_apertures():
    data, latency = synthetic_record(-2e-12, -41e-12)
    results, found_latency = detector.analyse_skew(data, TANK, 1.2)
    assert results["c"]["delay"] == pytest.approx(-2e-12, abs=0.1e-12)
    assert results["e"]["delay"] == pytest.approx(-41e-12, abs=0.1e-12)
    assert results["c"]["wrong"] == 0 and results["e"]["wrong"] == 0
    assert found_latency == pytest.approx(latency, abs=1e-12)


def test_skew_analysis_counts_inverted_decisions():
    data, _ = synthetic_record(1e-12, -40e-12, invert_sign=True)
    results, _ = detector.analyse_skew(data, TANK, 1.2)
    assert results["c"]["wrong"] == results["c"]["checked"] > 0


def test_skew_analysis_fails_without_pulses():
    data, _ = synthetic_record(0.0, -40e-12)
    data["v(injp)"] = np.zeros_like(data["time"])
    with pytest.raises(wave.MeasureError):
        detector.analyse_skew(data, TANK, 1.2)


# OFFSET IN TIME

def test_offset_is_referred_to_the_zero_crossing_slope():
    slope = 2 * math.pi * 6.4e9 * 1.2
    assert detector.offset_to_time(slope * 1e-12) == pytest.approx(1e-12, rel=1e-9)
    assert detector.offset_to_time(-0.0483) == pytest.approx(-1.0e-12, rel=2e-3)


def test_pulse_shape_gives_width_at_half_supply_and_peak():
    time = np.arange(0, 1e-9, 0.25e-12)
    pulse = np.clip(1.1 - np.abs(time - 0.5e-9) / 40e-12, 0, None)   # triangle, 1.1 V peak
    shape = detector.pulse_shape(time, pulse, [0.5e-9], 0.6)
    assert shape["width"] == pytest.approx(40e-12, abs=0.3e-12)
    assert shape["peak"] == pytest.approx(1.1, abs=0.01)
