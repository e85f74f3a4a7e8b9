import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc  # noqa: E402
from measure import wave  # noqa: E402


def tank_susceptance(frequency, capacitance, inductance):
    omega = 2 * np.pi * frequency
    return omega * capacitance - 1 / (omega * inductance)


# RESONANCE FROM SUSCEPTANCE

def test_resonance_of_a_known_tank():
    capacitance, inductance = 618e-15, 1e-9
    f1, f2 = 5.75e9, 7.25e9
    frequency, found = osc.resonance(2 * np.pi * f1, tank_susceptance(f1, capacitance, inductance),
                                     2 * np.pi * f2, tank_susceptance(f2, capacitance, inductance))
    assert frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(capacitance * inductance)), rel=1e-9)
    assert found == pytest.approx(capacitance, rel=1e-9)


def test_resonance_rejects_a_capacitor_alone():
    omega1, omega2 = 2 * np.pi * 5.75e9, 2 * np.pi * 7.25e9
    with pytest.raises(wave.MeasureError):
        osc.resonance(omega1, -omega1 * 1e-12, omega2, -omega2 * 1e-12)


def test_ac_bands_reads_every_code_and_fails_on_a_missing_one():
    start, stop, points = osc.AC_GRID
    grid = np.linspace(start, stop, points)
    values = {}
    for code in range(osc.CODES):
        for end, extra in (("lo", 0.0), ("hi", 20e-15)):
            capacitance = 500e-15 + 3.5e-15 * code + extra
            values[f"b1_{code}_{end}"] = tank_susceptance(grid[1], capacitance, 1e-9)
            values[f"b2_{code}_{end}"] = tank_susceptance(grid[-2], capacitance, 1e-9)
    bands = osc.ac_bands(values)
    assert bands[(0, "lo")][1] == pytest.approx(500e-15, rel=1e-9)
    assert bands[(63, "hi")][1] == pytest.approx(500e-15 + 3.5e-15 * 63 + 20e-15, rel=1e-9)
    del values["b2_17_hi"]
    with pytest.raises(wave.MeasureError):
        osc.ac_bands(values)


# SCALING TO TRANSIENTS

def test_scaling_interpolates_the_ratio_in_code():
    ac = {(code, end): 7e9 - 1e7 * code for code in range(osc.CODES) for end in ("lo", "hi")}
    measured = {(0, "lo"): ac[(0, "lo")] * 0.98, (63, "lo"): ac[(63, "lo")] * 0.96,
                (0, "hi"): ac[(0, "hi")] * 0.97, (63, "hi"): ac[(63, "hi")] * 0.97}
    scaled = osc.scale_bands(ac, measured)
    assert scaled[(0, "lo")] == pytest.approx(ac[(0, "lo")] * 0.98)
    assert scaled[(63, "lo")] == pytest.approx(ac[(63, "lo")] * 0.96)
    assert scaled[(21, "lo")] / ac[(21, "lo")] == pytest.approx(0.98 - 0.02 * 21 / 63)
    assert scaled[(40, "hi")] / ac[(40, "hi")] == pytest.approx(0.97)


def test_scaling_needs_two_transients_at_each_end():
    ac = {(code, end): 7e9 for code in range(osc.CODES) for end in ("lo", "hi")}
    with pytest.raises(wave.MeasureError):
        osc.scale_bands(ac, {(0, "lo"): 6.9e9, (63, "lo"): 6.8e9, (0, "hi"): 6.9e9})


# BANDS

def linear_bands(step, reach, codes=8, top=7e9):
    """Bands with a fixed step and a tuning reach, both in Hz."""
    return {code: (top - step * code, top - step * code - reach) for code in range(codes)}


def test_overlap_of_even_bands():
    figures = osc.band_figures(linear_bands(20e6, 30e6))
    assert figures["overlap_min"] == pytest.approx(0.5)
    assert figures["f_high"] == pytest.approx(7e9)
    assert figures["f_low"] == pytest.approx(7e9 - 20e6 * 7 - 30e6)
    assert figures["table"][0]["step_pct"] == pytest.approx(100 * 20e6 / (7e9 - 15e6))


def test_worst_overlap_found_in_either_order():
    bands = linear_bands(20e6, 30e6)
    shifted = dict(bands)
    shifted[3] = (bands[3][0] - 5e6, bands[3][1] - 5e6)  # pair 2-3 apart, pair 3-4 closer
    first = osc.band_figures(shifted)
    assert first["worst_pair"] == 2
    mirrored = dict(bands)
    mirrored[5] = (bands[5][0] + 5e6, bands[5][1] + 5e6)  # pair 5-6 apart
    second = osc.band_figures(mirrored)
    assert second["worst_pair"] == 5
    assert first["overlap_min"] == pytest.approx(second["overlap_min"])
    assert first["overlap_min"] == pytest.approx((30e6 - 25e6) / 25e6)


def test_gap_between_bands_is_negative():
    assert osc.band_figures(linear_bands(20e6, 10e6))["overlap_min"] == pytest.approx(-0.5)


def test_bands_with_tuning_backwards_fail():
    bands = {code: (low, high) for code, (high, low) in linear_bands(20e6, 30e6).items()}
    with pytest.raises(wave.MeasureError):
        osc.band_figures(bands)


def test_bands_with_a_missing_code_fail():
    bands = linear_bands(20e6, 30e6)
    del bands[4]
    with pytest.raises(wave.MeasureError):
        osc.band_figures(bands)


# START-UP AND AMPLITUDE

def growing_sine(final, settle_at, stop=400e-9, frequency=6.4e9, step=3e-12):
    time = np.arange(0.0, stop, step)
    envelope = final * (1 - np.exp(-time / (settle_at / 3.0)))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


def test_settle_time_of_a_growing_sine():
    time, value = growing_sine(1.2, 150e-9)
    figures = osc.startup_figures(time, value, 1.2)
    # 1 - exp(-t / tau) reaches 0.85 at tau ln(1 / 0.15)
    expected = 50e-9 * np.log(1 / 0.15)
    assert figures["settle"] == pytest.approx(expected, abs=0.5e-9)
    assert figures["deviation_pct"] < 0.2


def test_amplitude_deviation_in_per_cent():
    time, value = growing_sine(1.1, 60e-9)
    figures = osc.startup_figures(time, value, 1.0)
    assert figures["amplitude"] == pytest.approx(1.1, rel=1e-3)
    assert figures["deviation_pct"] == pytest.approx(10.0, abs=0.1)


def test_an_amplitude_outside_the_band_at_the_end_fails():
    time, value = growing_sine(0.8, 60e-9)
    with pytest.raises(wave.MeasureError):
        osc.startup_figures(time, value, 1.2)


def test_a_decaying_tank_reads_as_no_start():
    time = np.arange(0.0, 100e-9, 3e-12)
    value = 1e-3 * np.exp(-time / 20e-9) * np.sin(2 * np.pi * 6.4e9 * time)
    with pytest.raises(wave.MeasureError, match="did not start"):
        osc.startup_figures(time, value, 1.2)


def test_no_oscillation_fails():
    time = np.arange(0.0, 100e-9, 3e-12)
    with pytest.raises(wave.MeasureError):
        osc.startup_figures(time, 1e-4 * np.ones_like(time), 1.2)


# THIN-OXIDE STRESS

NETLIST = """
.subckt leaf a b vss
xm a b mid vss sg13_lv_nmos w=1u l=0.13u ; thin device
xh a b vss vss sg13_hv_nmos w=1u l=0.45u
xr mid vss vss rppd w=0.5u l=10u
.ends leaf
.subckt top p n vss
xl1 p n vss leaf
xl2 n p vss leaf
+ extra=1
xc p coupled cap_cmim w=5u l=5u
xk coupled vss vss vss sg13_lv_nmos w=1u l=0.13u
xf far far vss vss sg13_lv_nmos w=1u l=0.13u
.ends top
"""


def test_flattening_names_nodes_as_the_simulator_does():
    devices = osc.thin_oxide_devices(["xt tp tn 0 top"], osc.subcircuits(NETLIST))
    assert [device[0] for device in devices] == ["xt.xl1.xm", "xt.xl2.xm", "xt.xk"]
    assert devices[0][2] == ["tp", "tn", "xt.xl1.mid", "0"]
    assert devices[1][2] == ["tn", "tp", "xt.xl2.mid", "0"]
    assert devices[2][2] == ["xt.coupled", "0", "0", "0"]


def test_worst_pair_found_in_either_order():
    devices = osc.thin_oxide_devices(["xt tp tn 0 top"], osc.subcircuits(NETLIST))
    time = np.linspace(0, 1e-9, 1001)
    vectors = {"v(tp)": 0.9 + 0.3 * np.sin(2 * np.pi * 6.4e9 * time), "v(tn)": np.full_like(time, 0.2),
               "v(xt.xl1.mid)": np.full_like(time, -0.5), "v(xt.xl2.mid)": np.full_like(time, 0.3),
               "v(xt.coupled)": np.full_like(time, 0.4)}
    value, path, terminals = osc.stress(devices, vectors)
    assert value == pytest.approx(1.7, abs=2e-3)
    assert (path, terminals) == ("xt.xl1.xm", "ds")
    vectors["v(xt.xl2.mid)"] = np.full_like(time, -0.9)
    value, path, terminals = osc.stress(devices, vectors)
    assert value == pytest.approx(2.1, abs=2e-3)
    assert (path, terminals) == ("xt.xl2.xm", "gs")


def test_stress_fails_on_a_missing_node():
    devices = osc.thin_oxide_devices(["xt tp tn 0 top"], osc.subcircuits(NETLIST))
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(wave.MeasureError):
        osc.stress(devices, {"v(tp)": time, "v(tn)": time})


def test_garbled_netlists_fail():
    with pytest.raises(wave.MeasureError):
        osc.subcircuits(".subckt leaf a b\nxm a b a 0 sg13_lv_nmos\n")
    with pytest.raises(wave.MeasureError):
        osc.thin_oxide_devices(["xt tp tn top"], osc.subcircuits(NETLIST))
