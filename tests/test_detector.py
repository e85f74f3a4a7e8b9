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

def tracker_record(decisions, positions):
    """Gate pulses once a cycle, a decision held through each, and the offset node stepping to the
    next position right after each gate opens."""
    updates = len(decisions)
    time = np.arange(0.0, (updates + 1) * 2.5e-9, 1e-12)
    gate = np.zeros_like(time)
    decision = np.zeros_like(time)
    offset = np.full_like(time, positions[0] / detector.OFFSET_SCALE)
    for index in range(updates):
        start = 1.05e-9 + index * 2.5e-9
        gate[(time >= start) & (time < start + 0.08e-9)] = 1.0
        decision[(time >= start - 0.5e-9) & (time < start + 0.3e-9)] = VDD * decisions[index]
        offset[time >= start + 0.02e-9] = positions[index + 1] / detector.OFFSET_SCALE
    return time, offset, decision, gate


def dithered(null, step=0.1e-12, coarse=(-8e-12, -11e-12, -9.5e-12), cycles=12):
    positions = list(coarse)
    decisions = []
    for _ in range(cycles + 5 - len(coarse) + 1):
        up = positions[-1] < null
        decisions.append(up)
        positions.append(positions[-1] + (step if up else -step))
    return decisions[:cycles + 5 - len(coarse) + 1], positions


def test_dither_mean_finds_the_null_within_a_step():
    decisions, positions = dithered(-9.23e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, taken = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(-9.23e-12, abs=0.1e-12)
    assert taken.astype(int).tolist() == [int(value) for value in decisions]


def test_dither_null_keeps_its_sign():
    decisions, positions = dithered(9.4e-12, coarse=(8e-12, 11e-12, 9.5e-12))
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(9.4e-12, abs=0.1e-12)


def test_tracker_still_sliding_fails():
    decisions, positions = dithered(-30e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, gate, VDD)


def test_tracker_with_too_few_updates_or_no_gate_fails():
    decisions, positions = dithered(-9.23e-12)
    time, offset, decision, gate = tracker_record(decisions[:5], positions[:6])
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, gate, VDD)
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, np.zeros_like(gate), VDD)


# NOMINAL HEADER

MISMATCH_HEADER = """* typ sample 8
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=8
.temp 27
.param vdd=1.2
"""


def test_nominal_header_drops_mismatch_and_seed_only():
    nominal = detector.without_mismatch(MISMATCH_HEADER)
    assert "_mismatch" not in nominal and "seed" not in nominal
    assert ".lib /pdk/models/cornerMOShv.lib mos_tt\n" in nominal
    assert ".lib /pdk/models/cornerRES.lib res_typ\n" in nominal
    assert ".lib /pdk/models/cornerDIO.lib dio_tt\n" in nominal
    assert ".temp 27" in nominal and ".param vdd=1.2" in nominal


def test_header_without_mismatch_libraries_fails():
    with pytest.raises(detector.DetectorError):
        detector.without_mismatch(detector.without_mismatch(MISMATCH_HEADER))
