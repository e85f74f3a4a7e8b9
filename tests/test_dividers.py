import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import division  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

TANK = 6.4e9


def square(time, frequency, duty=0.5, delay=0.0, high=1.2):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, high, 0.0)


def tank_and_divided(ratio, duty=0.5, cycles=64, points=64):
    time = np.arange(cycles * points) / (points * TANK)
    tank = 0.6 * np.sin(2 * np.pi * TANK * time)
    output = square(time, TANK / ratio, duty, delay=0.3 / TANK)
    return time, tank, output


# EDGE COUNTING
@pytest.mark.parametrize("ratio", [2, 3, 8, 16])
def test_ratio_of_synthetic_divider(ratio):
    time, tank, output = tank_and_divided(ratio, cycles=8 * ratio)
    inputs = division.rising_edges(time, tank, 0.0, 0.1)
    outputs = division.rising_edges(time, output, 0.6, 0.1)
    start = 2 / TANK
    assert division.division_ratio(inputs, outputs, 4, start) == ratio
    assert division.divides(inputs, outputs, ratio, 4, start)
    assert not division.divides(inputs, outputs, 2 * ratio, 4, start)


def test_edges_on_top_of_each_other():
    inputs = np.arange(100) * 1e-9
    jitter = np.where(np.arange(50) % 2 == 0, 3e-16, -3e-16)
    outputs = np.arange(0, 100, 2)[:50] * 1e-9 + jitter
    counts = division.period_counts(inputs, outputs, 40, start=1e-9)
    assert np.all(counts == 2)


def test_skipped_and_extra_output_edges():
    inputs = np.arange(100) * 1e-9
    outputs = list(np.arange(0.5, 100, 2) * 1e-9)
    skipped = outputs[:20] + outputs[21:]
    counts = division.period_counts(inputs, skipped, 30)
    assert sorted(set(counts)) == [2, 4]
    assert not division.divides(inputs, skipped, 2, 30)
    extra = sorted(outputs + [outputs[10] + 1e-9])
    assert not division.divides(inputs, extra, 2, 30)


def test_swapped_edge_lists_fail():
    inputs = np.arange(100) * 1e-9
    outputs = np.arange(0.5, 100, 2) * 1e-9
    with pytest.raises(MeasureError):
        division.period_counts(outputs, inputs, 10)
    assert not division.divides(outputs, inputs, 2, 10)


def test_rising_not_falling_edges():
    time = np.arange(20000) * 1e-12
    signal = square(time, 1e9, duty=0.3, delay=0.1e-9)
    edges = division.rising_edges(time, signal, 0.6, 0.1)
    assert np.allclose(edges[:3], [0.1e-9, 1.1e-9, 2.1e-9], atol=2e-12)


def test_ringing_below_hysteresis_is_one_edge():
    time = np.arange(4000) * 1e-12
    signal = square(time, 1e9, delay=0.2e-9)
    ringing = 0.05 * np.sin(2 * np.pi * 20e9 * time) * (signal > 0.6)
    edges = division.rising_edges(time, signal + ringing, 0.6, 0.1)
    assert len(edges) == 4


# GARBLED INPUT
def test_garbled_input_fails():
    time, tank, output = tank_and_divided(2)
    broken = tank.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        division.rising_edges(time, broken, 0.0, 0.1)
    with pytest.raises(MeasureError):
        division.rising_edges(time[::-1], tank, 0.0, 0.1)
    with pytest.raises(MeasureError):
        division.rising_edges(time, tank, 0.0, 0.0)
    with pytest.raises(MeasureError):
        division.period_counts([], [1e-9, 2e-9, 3e-9], 1)
    with pytest.raises(MeasureError):
        division.period_counts(np.arange(100) * 1e-9, [np.nan, 2e-9, 4e-9], 1)


def test_too_few_output_periods_fail():
    inputs = np.arange(100) * 1e-9
    outputs = np.arange(0.5, 10, 2) * 1e-9
    with pytest.raises(MeasureError):
        division.division_ratio(inputs, outputs, 8)


# START
def test_start_time_after_wrong_periods():
    inputs = np.arange(200) * 1e-9
    outputs = np.concatenate([[0.5e-9, 1.5e-9, 2.5e-9], np.arange(5.5, 200, 2) * 1e-9])
    assert division.start_time(inputs, outputs, 2) == pytest.approx(5.5e-9)
    assert division.start_time(inputs, np.arange(0.5, 200, 2) * 1e-9, 2) == pytest.approx(0.5e-9)


def test_start_time_never_settled_fails():
    inputs = np.arange(200) * 1e-9
    outputs = np.arange(0.5, 200, 3) * 1e-9
    with pytest.raises(MeasureError):
        division.start_time(inputs, outputs, 2)


# FREQUENCY RANGE
def test_passing_range_either_order():
    frequencies = [2e9, 3e9, 5.8e9, 7.2e9, 8e9, 9e9]
    passed = [False, True, True, True, True, False]
    assert division.passing_range(frequencies, passed, 5.8e9, 7.2e9) == (3e9, 8e9)
    assert division.passing_range(frequencies[::-1], passed[::-1], 5.8e9, 7.2e9) == (3e9, 8e9)


def test_passing_range_stops_at_first_failure():
    frequencies = [1e9, 2e9, 5.8e9, 7.2e9, 8e9, 9e9]
    passed = [True, False, True, True, False, True]
    assert division.passing_range(frequencies, passed, 5.8e9, 7.2e9) == (5.8e9, 7.2e9)


def test_failure_inside_required_span_raises():
    with pytest.raises(MeasureError):
        division.passing_range([5.8e9, 6.4e9, 7.2e9], [True, False, True], 5.8e9, 7.2e9)
    with pytest.raises(MeasureError):
        division.passing_range([5.8e9, 7.0e9], [True, True], 5.8e9, 7.2e9)
    with pytest.raises(MeasureError):
        division.passing_range([5.8e9, 7.2e9], [True], 5.8e9, 7.2e9)


# CELL DEVICES
def test_thin_oxide_devices_of_the_divider():
    import dividers
    from measure import kit
    devices = dividers.thin_oxide_devices(kit.leaf_cells())
    paths = {path for path, _, _ in devices}
    assert {"xdut.xc1d", "xdut.xm1dp", "xdut.xnqp"} <= paths
    assert all(model.startswith("sg13_lv_") for _, model, _ in devices)


def test_thin_oxide_devices_need_one():
    import dividers
    text = ".subckt div2_cml tp tn ib q qb vdd vss\nxc tp ckp cap_cmim w=3u l=3u\n.ends div2_cml\n"
    with pytest.raises(MeasureError):
        dividers.thin_oxide_devices(text)


# BALANCED START
def load_sizes(text):
    sizes = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] in ("xr1p", "xr1n", "xr2p", "xr2n"):
            sizes[fields[0]] = [field for field in fields if "=" in field]
    return sizes


def test_the_latch_loads_are_equal():
    sizes = load_sizes((ROOT / "cells" / "div2_cml.spice").read_text())
    assert set(sizes) == {"xr1p", "xr1n", "xr2p", "xr2n"}
    assert sizes["xr1p"] == sizes["xr1n"] == sizes["xr2p"] == sizes["xr2n"]


class Setup:
    process = "tt"
    vdd = 1.2


@pytest.mark.parametrize("block, instance", [("div2_cml", "xdut"), ("tspc_div8", "xdiv2")])
def test_every_bench_deck_starts_the_divider_out_of_balance(block, instance):
    import dividers
    text, _, _ = dividers.netlist(block, Setup(), 6.4e9)
    starts = [line.split()[1:] for line in text.splitlines() if line.startswith(".ic ")]
    assert len(starts) == 1
    values = dict(field.split("=") for field in starts[0])
    assert set(values) == {f"v({instance}.a_p)", f"v({instance}.a_n)"}
    difference = float(values[f"v({instance}.a_p)"]) - float(values[f"v({instance}.a_n)"])
    assert difference == pytest.approx(0.1)


def test_the_start_names_nodes_of_the_cell():
    sys.path.insert(0, str(ROOT / "benches"))
    import toplevel
    nodes = toplevel.internal_nodes("div2_cml", ROOT / "cells" / "div2_cml.spice")
    assert set(toplevel.DIVIDER_START) <= set(nodes)
