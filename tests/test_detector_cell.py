import re

import numpy as np
import pytest

from benches.blocks import detector_cell as cell
from measure import kit
from measure.wave import MeasureError

VDD = 1.2
LEVEL = VDD / 2


def clock(cycles, period=2.5e-9, high=1.1e-9, first=1.0e-9, start_high=0.3e-9, step=1e-12):
    """Square clock that starts high until start_high, then rises at first + k period."""
    time = np.arange(0, first + cycles * period, step)
    value = np.where(time < start_high, VDD, 0.0)
    for cycle in range(cycles):
        rise = first + cycle * period
        value[(time >= rise) & (time < rise + high)] = VDD
    return time, value


def steps(time, changes, start=0.0):
    """Level that switches to each (time, level) in order."""
    value = np.full_like(time, start)
    for when, level in changes:
        value[time >= when] = level
    return value


# SEARCH RESULT

def search_values(top=1.0, bottom=0.0, low=-0.4e-3, high=-0.39e-3, name="after_low"):
    return {f"{name}_top": top, f"{name}_bottom": bottom, f"{name}_low": low, f"{name}_high": high}


def test_search_result_returns_the_bracket():
    assert cell.search_result(search_values(), "after_low") == (-0.4e-3, -0.39e-3)


@pytest.mark.parametrize("values", [
    search_values(top=0.2),
    search_values(bottom=0.9),
    search_values(low=1e-3, high=-1e-3),
    {"after_low_top": 1.0, "after_low_low": 0.0, "after_low_high": 1e-4},
    {},
])
def test_search_result_refuses_a_failed_or_garbled_search(values):
    with pytest.raises(MeasureError):
        cell.search_result(values, "after_low")


# OFFSET AT THE HOLD NODES

def test_held_offset_scales_the_threshold_and_adds_the_held_residue():
    # hold nodes follow the source at 0.9 with 0.2 mV of their own
    span = 0.03
    top, bottom = 0.9 * span + 0.2e-3, -0.9 * span + 0.2e-3
    assert cell.held_offset(1e-3, top, bottom, span) == pytest.approx(0.9e-3 + 0.2e-3, abs=1e-9)
    assert cell.held_offset(-2e-3, top, bottom, span) == pytest.approx(-1.8e-3 + 0.2e-3, abs=1e-9)


def test_held_offset_refuses_swapped_ends_and_a_bad_span():
    with pytest.raises(MeasureError):
        cell.held_offset(1e-3, -0.027, 0.027, 0.03)
    with pytest.raises(MeasureError):
        cell.held_offset(1e-3, 0.027, -0.027, 0.0)


# DECISION TIME

def delayed(time, value, delay):
    """value moved later by delay, as the cell's RC delay moves sck onto sckd."""
    return np.interp(time - delay, time, value, left=value[0])


def test_decision_delays_are_timed_from_the_comparator_clock():
    time, sck = clock(3)
    sckd = delayed(time, sck, 220e-12)
    sign = steps(time, [(3.5e-9 + 220e-12 + 450e-12, VDD), (6.0e-9 + 220e-12 + 520e-12, 0.0)])
    delays, slacks = cell.decision_delays(time, sckd, sck, sign, LEVEL, [1, 2])
    assert delays == pytest.approx([450e-12, 520e-12], abs=2e-12)
    # sck falls 1.1 ns after it rises, where the logic retimes the sign
    assert slacks == pytest.approx([1.1e-9 - 670e-12, 1.1e-9 - 740e-12], abs=2e-12)


def test_a_decision_after_sck_falls_leaves_negative_slack():
    time, sck = clock(3)
    sckd = delayed(time, sck, 220e-12)
    sign = steps(time, [(3.5e-9 + 1.3e-9, VDD)])
    delays, slacks = cell.decision_delays(time, sckd, sck, sign, LEVEL, [1])
    assert delays[0] == pytest.approx(1.08e-9, abs=2e-12)
    assert slacks[0] == pytest.approx(-0.2e-9, abs=2e-12)


def test_decision_delays_take_the_rising_edge_of_the_comparator_clock():
    # with the comparator clock inverted its rise falls 1.1 ns later, after the decision
    time, sck = clock(3)
    sckd = delayed(time, sck, 220e-12)
    sign = steps(time, [(3.5e-9 + 670e-12, VDD)])
    with pytest.raises(MeasureError):
        cell.decision_delays(time, VDD - sckd, sck, sign, LEVEL, [1])


def test_decision_delay_fails_when_sign_does_not_move():
    time, sck = clock(3)
    sckd = delayed(time, sck, 220e-12)
    sign = steps(time, [(3.5e-9 + 450e-12, VDD)])
    with pytest.raises(MeasureError):
        cell.decision_delays(time, sckd, sck, sign, LEVEL, [1, 2])


def test_decision_delay_ignores_a_change_after_the_next_edge():
    time, sck = clock(3)
    sckd = delayed(time, sck, 220e-12)
    sign = steps(time, [(6.0e-9 + 300e-12, VDD)])
    with pytest.raises(MeasureError):
        cell.decision_delays(time, sckd, sck, sign, LEVEL, [1])


def test_decision_delay_needs_the_comparator_clock():
    time, sck = clock(3)
    sign = steps(time, [(3.5e-9 + 450e-12, VDD)])
    with pytest.raises(MeasureError):
        cell.decision_delays(time, np.zeros_like(time), sck, sign, LEVEL, [1])


# RESET RESIDUE

def release(time, spans):
    """Gate of the reset switches, low over each (start, stop) span."""
    value = np.full_like(time, VDD)
    for start, stop in spans:
        value[(time >= start) & (time < stop)] = 0.0
    return value


def test_reset_residue_is_read_before_each_window_opens():
    time = np.arange(0, 6e-9, 1e-12)
    gate = release(time, [(1.4e-9, 2.2e-9), (3.9e-9, 4.7e-9)])
    opens = [3.0e-9, 5.5e-9]
    # steps inside each reset and after the read must not count
    hold_p = steps(time, [(1.5e-9, VDD + 0.3), (2.3e-9, VDD + 0.0004), (3.1e-9, VDD + 0.2),
                          (4.0e-9, VDD - 0.05), (4.8e-9, VDD - 0.0002)], start=VDD)
    hold_n = steps(time, [(2.3e-9, VDD - 0.0003), (4.8e-9, VDD - 0.0009), (5.6e-9, VDD)], start=VDD)
    residues = cell.reset_residuals(time, hold_p, hold_n, gate, LEVEL, VDD, opens)
    assert residues[0] == pytest.approx(0.7e-3, abs=1e-9)   # hp - hn
    assert residues[1] == pytest.approx(0.9e-3, abs=1e-9)   # hn against vdd


@pytest.mark.parametrize("first, second", [(0.0008, -0.0002), (-0.0002, 0.0008)])
def test_reset_residue_keeps_each_window_in_either_order(first, second):
    time = np.arange(0, 6e-9, 1e-12)
    gate = release(time, [(1.4e-9, 2.2e-9), (3.9e-9, 4.7e-9)])
    hold_p = steps(time, [(2.3e-9, VDD + first), (4.8e-9, VDD + second)], start=VDD)
    residues = cell.reset_residuals(time, hold_p, np.full_like(time, VDD), gate, LEVEL, VDD,
                                    [3.0e-9, 5.5e-9])
    assert residues == pytest.approx([abs(first), abs(second)], abs=1e-9)


def test_reset_still_on_when_the_window_opens_fails():
    time = np.arange(0, 6e-9, 1e-12)
    gate = release(time, [(1.4e-9, 3.1e-9)])
    flat = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        cell.reset_residuals(time, flat, flat, gate, LEVEL, VDD, [3.0e-9])


@pytest.mark.parametrize("opens", [[0.5e-9], [7e-9]])
def test_reset_residue_needs_a_reset_and_a_record(opens):
    time = np.arange(0, 6e-9, 1e-12)
    gate = release(time, [(1.4e-9, 2.2e-9)])
    flat = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        cell.reset_residuals(time, flat, flat, gate, LEVEL, VDD, opens)


# DECISION ERRORS

def test_decision_errors_counts_wrong_late_reversed_and_held_decisions():
    time, sck = clock(5)
    rise = [1.0e-9 + k * 2.5e-9 for k in range(5)]
    sign = steps(time, [
        (rise[0] + 0.3e-9, VDD),                               # 0 high, right
        (rise[1] + 1.0e-9, 0.0),                               # 1 low, right, just before sck falls
        (rise[2] + 1.2e-9, VDD),                               # 2 high but after sck falls
        (rise[3] + 0.3e-9, 0.0), (rise[3] + 1.5e-9, VDD),      # 3 low, then reversed
    ])
    # 4 expects low but sign holds the high from cycle 3
    expected = [True, False, True, False, False]
    assert cell.decision_errors(time, sck, sign, LEVEL, expected) == [2, 3, 4]
    assert cell.decision_errors(time, sck, sign, LEVEL, [True, False]) == []


def test_decision_errors_needs_an_edge_per_decision():
    time, sck = clock(2)
    with pytest.raises(MeasureError):
        cell.decision_errors(time, sck, np.zeros_like(time), LEVEL, [True, False, True])


# SAMPLES

def test_sample_statistics_of_known_offsets():
    mean, sigma, three_sigma = cell.sample_statistics([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(20 / 3))
    assert three_sigma == pytest.approx(3 * np.sqrt(20 / 3))
    assert cell.sample_statistics([2.0, 4.0])[0] == pytest.approx(3.0)


@pytest.mark.parametrize("offsets", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0]]])
def test_sample_statistics_refuses_too_few_or_broken_samples(offsets):
    with pytest.raises(MeasureError):
        cell.sample_statistics(offsets)


# DEVICES AND STIMULUS

def test_thin_oxide_devices_of_the_cell_skip_the_thick_ones():
    devices = cell.thin_oxide_devices(cell.INSTANCE, kit.leaf_cells())
    paths = {path for path, _, _ in devices}
    assert "x1.xinp" in paths and "x1.xb1" in paths
    assert "x1.xa1" not in paths and "x1.xhp" not in paths
    assert all(len(nodes) == 4 for _, _, nodes in devices)


def test_thin_oxide_devices_need_a_thin_device():
    text = ".subckt detector hp hn sck sign signb vdd vss\nxa hp hp vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n"
    with pytest.raises(MeasureError):
        cell.thin_oxide_devices(cell.INSTANCE, text)


def test_clock_source_rises_at_the_cycle_times():
    # the kit inverter drives sck, so sck rises where the source falls
    text = cell.clock_source(2, VDD)
    points = [(float(t) * 1e-12, float(v)) for t, v in re.findall(r"([\d.]+)p ([-\d.e+]+)", text)]
    falls = [t for (t0, v0), (t, v) in zip(points, points[1:]) if v0 > LEVEL >= v]
    assert falls == pytest.approx(cell.rises(2), abs=1e-15)
