import numpy as np
import pytest

from benches.blocks import sampler
from measure.wave import MeasureError

VDD = 1.2
PERIOD = 2.5e-9
TANK = (16 + 1 / 47) / PERIOD
STEP = 1e-12


def record(cycles=47, aperture=-30e-12, flip=()):
    """Tank differential, a falling sampling clock each period and a sign that follows the tank at
    the edge plus aperture, wrong in the listed cycles."""
    time = np.arange(0.0, (cycles + 1) * PERIOD, STEP)
    differential = 1.5 * np.sin(2 * np.pi * TANK * time)
    edges = (np.arange(cycles) + 0.5) * PERIOD
    clock = np.where(((time / PERIOD) % 1.0) < 0.5, VDD, 0.0)
    high = np.interp(edges + aperture, time, differential) > 0
    high[list(flip)] = ~high[list(flip)]
    sign = np.zeros_like(time)
    for edge, value, following in zip(edges, high, np.append(edges[1:], time[-1])):
        sign[(time >= edge + 0.2e-9) & (time < following + 0.2e-9)] = VDD if value else 0.0
    return time, differential, clock, sign


# EDGES AND DECISIONS
def test_sampling_edges_are_the_falling_crossings():
    time, _, clock, _ = record(cycles=4)
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    assert edges[:4] == pytest.approx((np.arange(4) + 0.5) * PERIOD, abs=2 * STEP)


def test_sampling_edges_need_a_clock():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(MeasureError):
        sampler.sampling_edges(time, np.zeros_like(time), VDD / 2)


def test_decisions_read_before_the_next_edge():
    time, _, clock, sign = record(cycles=6)
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    decided = sampler.decisions(time, sign, edges, VDD / 2)
    assert len(decided) == len(edges) - 1


def test_decisions_refuse_a_lead_past_the_edge():
    time, _, clock, sign = record(cycles=6)
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    with pytest.raises(MeasureError):
        sampler.decisions(time, sign, edges, VDD / 2, lead=PERIOD)


# APERTURE
@pytest.mark.parametrize("offset", [-30e-12, 10e-12])
def test_aperture_of_a_known_sampler(offset):
    time, differential, clock, sign = record(aperture=offset)
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    decided = sampler.decisions(time, sign, edges, VDD / 2)
    centre, half_width, misses = sampler.aperture(time, differential, edges, decided)
    assert misses == 0
    assert abs(centre - offset) <= half_width + 0.5e-12
    assert half_width < 2e-12
    assert sampler.sign_errors(time, differential, edges, decided, centre) == 0


def test_a_wrong_decision_far_from_the_crossing_counts():
    time, differential, clock, sign = record(flip=(12,))
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    decided = sampler.decisions(time, sign, edges, VDD / 2)
    centre, _, misses = sampler.aperture(time, differential, edges, decided)
    assert misses == 1
    assert sampler.sign_errors(time, differential, edges, decided, centre) == 1


def test_aperture_needs_decisions_of_both_signs():
    time, differential, clock, _ = record(cycles=6)
    edges = sampler.sampling_edges(time, clock, VDD / 2)
    with pytest.raises(MeasureError):
        sampler.aperture(time, differential, edges, np.ones(5, dtype=bool))
    with pytest.raises(MeasureError):
        sampler.aperture(time, differential, edges, np.array([], dtype=bool))
    with pytest.raises(MeasureError):
        sampler.sign_errors(time, differential, edges, np.array([], dtype=bool), 0.0)
