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


def test_input_conductance_from_ac_print():
    assert outbuf.input_conductance("iin_real = -4.3e-05\n") == pytest.approx(43e-6)
    with pytest.raises(MeasureError):
        outbuf.input_conductance("iin_imag = 1e-4\n")


# CELL DEVICES
def test_worst_pair_names_device_and_terminals():
    time = np.linspace(0.0, 1e-9, 101)
    devices = {"a": ("d", "g", "s", "0"), "b": ("d2", "g", "s", "0")}
    voltages = {"d": np.full_like(time, 1.2), "g": np.full_like(time, 0.1),
                "s": np.full_like(time, 0.1), "d2": np.full_like(time, 1.3), "0": np.zeros_like(time)}
    assert outbuf.worst_pair(voltages, devices) == (pytest.approx(1.3), "b", "db")
    with pytest.raises(MeasureError):
        outbuf.worst_pair({"d": time}, devices)


def test_thin_oxide_devices_of_a_cell():
    text = (".subckt outbuf tp tn ib op on vdd vss\n"
            "xc tp gp cap_cmim w=4u l=4u\n"
            "xm on gp t vss sg13_lv_nmos w=1u l=0.13u\n"
            "xt t ib vss vss sg13_lv_nmos w=1u l=0.26u\n"
            "xh op tn t vss sg13_hv_nmos w=1u l=0.45u\n"
            ".ends outbuf\n")
    assert outbuf.thin_oxide_devices(text) == {"x1.xm": ("on", "x1.gp", "x1.t", "0"),
                                               "x1.xt": ("x1.t", "ib", "0", "0")}
    assert set(outbuf.beside_tank(text)) == {"x1.xm"}


def test_thin_oxide_devices_need_one():
    text = ".subckt outbuf tp tn ib op on vdd vss\nxh op tn t vss sg13_hv_nmos w=1u l=0.45u\n.ends outbuf\n"
    with pytest.raises(MeasureError):
        outbuf.thin_oxide_devices(text)
    with pytest.raises(MeasureError):
        outbuf.beside_tank(text)


def test_tank_peak_by_process():
    assert outbuf.tank_peak("ff") == pytest.approx(0.95)
    with pytest.raises(MeasureError):
        outbuf.tank_peak("sf")
