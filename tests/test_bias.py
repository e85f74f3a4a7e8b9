import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import bias_measure  # noqa: E402
import vbias  # noqa: E402
from measure.wave import MeasureError  # noqa: E402


def two_pole(frequency, dc_gain=1000.0, first=50e3, second=200e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def first_order_step(tau, step_time=10e-9, start=0.2, stop_level=0.8, length=400e-9):
    time = np.arange(0.0, length, 0.05e-9)
    value = np.where(time < step_time, start,
                     stop_level + (start - stop_level) * np.exp(-(time - step_time) / tau))
    return time, value


def second_order_step(zeta, natural=2 * np.pi * 20e6, step_time=10e-9, size=0.1, length=1e-6):
    time = np.arange(0.0, length, 0.05e-9)
    after = np.clip(time - step_time, 0.0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * after) * (
        np.cos(damped * after) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return time, 0.5 + size * np.where(time < step_time, 0.0, response)


# OPEN LOOP

def test_open_loop_of_a_known_two_pole_amplifier():
    frequency = np.logspace(1, 9.3, 400)
    result = bias_measure.open_loop(frequency, two_pole(frequency))
    magnitude = lambda f: abs(two_pole(np.array([f]))[0])  # noqa: E731
    low, high = 1e6, 1e9
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    exact = np.sqrt(low * high)
    margin = 180 - np.degrees(np.arctan(exact / 50e3) + np.arctan(exact / 200e6))
    assert result["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["ugf"] == pytest.approx(exact, rel=0.01)
    assert result["phase_margin"] == pytest.approx(margin, abs=0.5)
    assert 70 < result["phase_margin"] < 80


def test_open_loop_refuses_an_inverted_gain_and_no_crossing():
    frequency = np.logspace(1, 9, 200)
    with pytest.raises(MeasureError):
        bias_measure.open_loop(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError):
        bias_measure.open_loop(frequency, two_pole(frequency, first=1e9, second=2e9))


def test_open_loop_refuses_garbled_input():
    frequency = np.logspace(1, 9, 200)
    gain = two_pole(frequency)
    with pytest.raises(MeasureError):
        bias_measure.open_loop(frequency[:-1], gain)
    broken = gain.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        bias_measure.open_loop(frequency, broken)
    with pytest.raises(MeasureError):
        bias_measure.open_loop(frequency[::-1], gain)


# STEP RESPONSE

def test_first_order_step_settles_in_ln_100_time_constants():
    time, value = first_order_step(20e-9)
    result = bias_measure.step_response(time, value, 10e-9, 0.01)
    assert result["step"] == pytest.approx(0.6, abs=1e-3)
    assert result["overshoot"] == pytest.approx(0.0, abs=1e-6)
    assert result["settle"] == pytest.approx(20e-9 * np.log(100), rel=0.02)


def test_band_in_volts_replaces_the_share_of_the_step():
    time, value = first_order_step(20e-9)
    result = bias_measure.step_response(time, value, 10e-9, band=6e-3)
    assert result["settle"] == pytest.approx(20e-9 * np.log(100), rel=0.02)
    result = bias_measure.step_response(time, value, 10e-9, band=60e-3)
    assert result["settle"] == pytest.approx(20e-9 * np.log(10), rel=0.02)


def test_overshoot_of_a_damped_step_in_either_direction():
    zeta = 0.5
    expected = np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))
    time, value = second_order_step(zeta)
    rising = bias_measure.step_response(time, value, 10e-9)
    falling = bias_measure.step_response(time, 1.0 - value, 10e-9)
    assert rising["overshoot"] == pytest.approx(expected, rel=0.02)
    assert falling["overshoot"] == pytest.approx(expected, rel=0.02)
    assert rising["step"] > 0 > falling["step"]


def test_step_response_refuses_a_missing_step_or_an_unsettled_record():
    time = np.arange(0.0, 100e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        bias_measure.step_response(time, np.full_like(time, 0.6), 10e-9)
    ringing = 0.6 + 0.1 * (time > 10e-9) * (1 + np.sin(2 * np.pi * 1e8 * time))
    with pytest.raises(MeasureError):
        bias_measure.step_response(time, ringing, 10e-9)
    with pytest.raises(MeasureError):
        bias_measure.step_response(time, ringing, 200e-9)


# DC TRANSFER AND WORST CASE

def test_slope_and_linear_error_of_a_known_line():
    x = np.linspace(0.0, 1.0, 101)
    y = 0.3 - 2.0 * x
    assert bias_measure.slope(x, y, 0.2, 0.8) == pytest.approx(-2.0, rel=1e-9)
    bent = y + np.where(np.isclose(x, 0.5), 0.01, 0.0)
    assert bias_measure.linear_error(x, bent, y, 0.0, 1.0) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        bias_measure.slope(x, y, 2.0, 3.0)
    with pytest.raises(MeasureError):
        bias_measure.linear_error(x, y, y[:-1], 0.0, 1.0)


def test_worst_entries_in_both_orders():
    assert bias_measure.worst_low({"a": 61.0, "b": 58.0}) == ("b", 58.0)
    assert bias_measure.worst_low({"b": 58.0, "a": 61.0}) == ("b", 58.0)
    assert bias_measure.worst_high({"a": 3.0, "b": 7.0}) == ("b", 7.0)
    assert bias_measure.worst_high({"b": 7.0, "a": 3.0}) == ("b", 7.0)
    with pytest.raises(MeasureError):
        bias_measure.worst_low({})


# BIAS BLOCK FIGURES

def bias_record(ramp=10e-9, stop=4e-6, low_port_current=19e-6):
    time = np.arange(0.0, stop, 1e-9)
    rise = 1 - np.exp(-np.clip(time - ramp, 0.0, None) / 40e-9)
    data = {"time": time}
    for index in range(1, 6):
        final = low_port_current if index == 3 else 20e-6
        data[f"i(vm{index})"] = final * rise
    load = stop - vbias.LOAD_BEFORE_END
    preset = stop - vbias.PRESET_BEFORE_END
    jumped = time > load
    data["i(vml)"] = np.where(jumped, -6e-6, 0.0)
    data["v(vb)"] = 0.42 + np.where(jumped, 6e-6 * 8e3, 0.0)
    data["v(vmid)"] = np.full_like(time, 0.6)
    charge = np.clip(time - preset, 0.0, None)
    data["v(vt)"] = np.where(time > preset, 0.6 * (1 - np.exp(-charge / 150e-9)), 0.0)
    data["i(vdd)"] = np.full_like(time, -180e-6)
    return data


def test_bias_figures_of_a_known_record():
    figures = vbias.analyse(bias_record(), 10e-9, 4e-6, 1.2)
    assert figures["ib_div_ua"] == pytest.approx(19.0, abs=1e-3)
    assert figures["ib_amp1_ua"] == pytest.approx(20.0, abs=1e-3)
    assert figures["current_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["start"] - 10e-9 == pytest.approx(40e-9 * np.log(20), rel=0.03)
    assert figures["vb_ohms"] == pytest.approx(8e3, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(0.216, rel=1e-6)
    assert figures["preset_ns"] == pytest.approx(150 * np.log(60), rel=0.02)
    assert figures["preset_coarse_ns"] == pytest.approx(150 * np.log(20), rel=0.02)


def test_bias_worst_current_picks_high_and_low_ports():
    low = vbias.analyse(bias_record(low_port_current=19e-6), 10e-9, 4e-6, 1.2)
    high = vbias.analyse(bias_record(low_port_current=22e-6), 10e-9, 4e-6, 1.2)
    assert low["current_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert high["current_error_pct"] == pytest.approx(10.0, abs=1e-3)


def test_bias_figures_refuse_a_dead_load_step_and_a_missing_trace():
    data = bias_record()
    data["i(vml)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        vbias.analyse(data, 10e-9, 4e-6, 1.2)
    data = bias_record()
    del data["v(vt)"]
    with pytest.raises(KeyError):
        vbias.analyse(data, 10e-9, 4e-6, 1.2)
