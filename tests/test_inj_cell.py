import numpy as np
import pytest

from benches.blocks import inj
from measure.wave import MeasureError

VDD = 1.2
STEP = 0.5e-12
EDGES = np.array([1e-9, 3.5e-9, 6e-9])
FOLLOWING = EDGES + inj.PERIOD
LATENCY = 200e-12
WIDTH = 35e-12


def record(stop=9e-9):
    return np.arange(0.0, stop, STEP)


def trapezoid(time, start, width, height=VDD, edge=10e-12):
    """Pulse whose half-height crossings fall at start and start + width."""
    rise = np.clip((time - start + edge / 2) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width + edge / 2) / edge, 0.0, 1.0)
    return height * (rise - fall)


def pulse_train(time, heights=(VDD, VDD, VDD), widths=(WIDTH, WIDTH, WIDTH)):
    return sum(trapezoid(time, edge + LATENCY, width, height)
               for edge, height, width in zip(EDGES, heights, widths))


def gate_of(pulse):
    return VDD + 0.9 * pulse


# PULSE SHAPE

def test_width_latency_and_peak_of_known_pulses():
    time = record()
    pulse = pulse_train(time, widths=(30e-12, 35e-12, 40e-12))
    found = inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)
    assert found["width"] == pytest.approx(35e-12, abs=0.2e-12)
    assert found["latency"] == pytest.approx(LATENCY + 17.5e-12, abs=0.2e-12)
    assert found["peak"] == pytest.approx(VDD, abs=1e-6)
    assert found["lift"] == pytest.approx(0.9 * VDD, abs=1e-6)
    assert found["floor"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("heights", [(1.2, 1.1, 1.15), (1.15, 1.1, 1.2)])
def test_peak_and_lift_take_the_weakest_pulse_in_either_order(heights):
    time = record()
    pulse = pulse_train(time, heights=heights)
    found = inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)
    assert found["peak"] == pytest.approx(1.1, abs=1e-6)
    assert found["lift"] == pytest.approx(0.99, abs=1e-6)


@pytest.mark.parametrize("bumps", [(0.03, -0.08), (-0.08, 0.03)])
def test_floor_takes_the_largest_excursion_in_either_order(bumps):
    time = record()
    pulse = pulse_train(time)
    for edge, bump in zip(EDGES[:2], bumps):
        pulse = pulse + trapezoid(time, edge + 1.3e-9, 100e-12, bump)
    found = inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)
    assert found["floor"] == pytest.approx(0.08, abs=1e-6)


def test_floor_ignores_the_tail_of_the_pulse_itself():
    time = record()
    pulse = pulse_train(time)
    pulse = pulse + trapezoid(time, EDGES[0] + LATENCY + WIDTH + 50e-12, 40e-12, 0.3)
    found = inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)
    assert found["floor"] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_pulse_fails():
    time = record()
    pulse = trapezoid(time, EDGES[0] + LATENCY, WIDTH) + trapezoid(time, EDGES[2] + LATENCY, WIDTH)
    with pytest.raises(MeasureError):
        inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)


def test_a_pulse_that_does_not_end_fails():
    time = record()
    pulse = pulse_train(time, widths=(WIDTH, 2e-9, WIDTH))
    with pytest.raises(MeasureError):
        inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)


def test_a_runt_below_half_supply_is_no_pulse():
    time = record()
    pulse = pulse_train(time, heights=(VDD, 0.5, VDD))
    with pytest.raises(MeasureError):
        inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING, VDD)


def test_edges_without_their_following_edges_fail():
    time = record()
    pulse = pulse_train(time)
    with pytest.raises(MeasureError):
        inj.pulse_figures(time, pulse, gate_of(pulse), EDGES, FOLLOWING[:2], VDD)


# CENTRE CLOCK

def centre_clock(time, delays=(120e-12, 120e-12, 120e-12), falls=(1.3e-9, 1.3e-9, 1.3e-9)):
    clock = np.zeros_like(time)
    for edge, delay, fall in zip(EDGES, delays, falls):
        start = edge + LATENCY + WIDTH + delay
        clock += trapezoid(time, start, edge + fall - start)
    return clock


def test_clock_delay_and_low_time_of_a_known_clock():
    time = record()
    pairs = inj.pulse_after(time, pulse_train(time), VDD / 2, EDGES, inj.PERIOD / 2)
    delay, low = inj.clock_after_pulse(time, centre_clock(time), VDD / 2, pairs)
    assert delay == pytest.approx(120e-12, abs=0.2e-12)
    assert low == pytest.approx(inj.PERIOD + LATENCY - 1.3e-9, abs=0.2e-12)


@pytest.mark.parametrize("falls", [(1.3e-9, 1.5e-9, 1.3e-9), (1.5e-9, 1.3e-9, 1.3e-9)])
def test_low_time_takes_the_shortest_in_either_order(falls):
    time = record()
    pairs = inj.pulse_after(time, pulse_train(time), VDD / 2, EDGES, inj.PERIOD / 2)
    _, low = inj.clock_after_pulse(time, centre_clock(time, falls=falls), VDD / 2, pairs)
    assert low == pytest.approx(inj.PERIOD + LATENCY - 1.5e-9, abs=0.2e-12)


def test_a_clock_high_through_the_pulse_fails():
    time = record()
    pairs = inj.pulse_after(time, pulse_train(time), VDD / 2, EDGES, inj.PERIOD / 2)
    clock = centre_clock(time, falls=(2.8e-9, 1.3e-9, 1.3e-9))
    with pytest.raises(MeasureError):
        inj.clock_after_pulse(time, clock, VDD / 2, pairs)


def test_a_clock_that_never_rises_fails():
    time = record()
    pairs = inj.pulse_after(time, pulse_train(time), VDD / 2, EDGES, inj.PERIOD / 2)
    with pytest.raises(MeasureError):
        inj.clock_after_pulse(time, np.zeros_like(time), VDD / 2, pairs)
