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


# FINE SETTLING AND DRIFT

def chirped_tank(start, settle_tau, frequency, pull, stop=300e-9, step=3e-12, amplitude=1.8):
    """A tank that starts at start, whose amplitude settles with settle_tau and whose frequency
    approaches frequency from frequency * (1 + pull) with the same time constant."""
    time = np.arange(0.0, stop, step)
    live = time >= start
    elapsed = np.where(live, time - start, 0.0)
    instantaneous = frequency * (1 + pull * np.exp(-elapsed / settle_tau))
    phase = 2 * np.pi * np.cumsum(instantaneous) * step
    envelope = np.where(live, amplitude * (1 - 0.5 * np.exp(-elapsed / settle_tau)), 1e-6)
    return time, envelope * np.sin(phase)


def window_mean_pull(pull, tau, start, first, last):
    """Mean relative frequency offset of chirped_tank over first..last."""
    return pull * tau / (last - first) * (np.exp(-(first - start) / tau) - np.exp(-(last - start) / tau))


def test_fine_settling_of_a_known_tank():
    time, value = chirped_tank(30e-9, 20e-9, 6.4e9, 1e-3)
    figures = osc.fine_settling(time, value, 10e-9, 300e-9)
    # 0.5 exp(-t / tau) falls to 1 % at tau ln 50 after the start
    assert figures["amplitude_settle"] == pytest.approx(20e-9 + 20e-9 * np.log(50), abs=1.5e-9)
    ends = np.arange(15e-9, 300e-9 + 1e-12, 5e-9)
    offsets = np.array([window_mean_pull(1e-3, 20e-9, 30e-9, end - 5e-9, end) for end in ends])
    outside = np.abs(offsets - offsets[-1]) > 50e-6
    last = np.nonzero(outside)[0][-1]
    # the boundary windows sit 6 ppm either side of the band, well over the windows' own error
    assert abs(offsets[last]) > 56e-6 and abs(offsets[last + 1]) < 45e-6
    assert figures["frequency_settle"] == pytest.approx(ends[last] - 10e-9, abs=1e-12)
    assert figures["settled"] == pytest.approx(1.8, rel=2e-3)
    assert abs(figures["drift"]) < 1e-6


def drifting_tank(rate, stop=340e-9, step=3.1e-12, frequency=6.35e9, amplitude=1.8):
    """A tank at full swing whose frequency rises by rate (relative, per second) from the start."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * (time + 0.5 * rate * time ** 2)
    return time, amplitude * np.sin(phase)


def test_a_steady_drift_does_not_read_settled():
    time, value = drifting_tank(1.75e-6 / 1e-9)
    figures = osc.fine_settling(time, value, 19e-9, 339e-9)
    # 1.75 ppm/ns over windows 20 ns apart
    assert figures["drift"] == pytest.approx(35e-6, rel=0.02)
    assert figures["frequency_settle"] is None
    assert not osc.startup_settled(time, value, 339e-9)
    falling = osc.fine_settling(*drifting_tank(-1.75e-6 / 1e-9), 19e-9, 339e-9)
    assert falling["drift"] == pytest.approx(-35e-6, rel=0.02)
    assert falling["frequency_settle"] is None


def test_a_drift_inside_the_limit_is_quoted():
    time, value = drifting_tank(0.25e-6 / 1e-9)
    figures = osc.fine_settling(time, value, 19e-9, 339e-9)
    assert figures["drift"] == pytest.approx(5e-6, rel=0.05)
    # the last window within 50 ppm of the last one ends 200 ns before the stop
    assert figures["frequency_settle"] == pytest.approx(339e-9 - 19e-9 - 205e-9, abs=1e-12)


def test_drift_keeps_its_sign():
    slower = chirped_tank(30e-9, 400e-9, 6.4e9, 1e-3)
    faster = chirped_tank(30e-9, 400e-9, 6.4e9, -1e-3)
    down = osc.fine_settling(*slower, 10e-9, 300e-9, frequency_band=1.0, drift_limit=1.0)["drift"]
    up = osc.fine_settling(*faster, 10e-9, 300e-9, frequency_band=1.0, drift_limit=1.0)["drift"]
    expected = (window_mean_pull(1e-3, 400e-9, 30e-9, 280e-9, 300e-9)
                - window_mean_pull(1e-3, 400e-9, 30e-9, 260e-9, 280e-9))
    assert down == pytest.approx(expected, rel=0.05)
    assert up == pytest.approx(-down, rel=0.05)


def test_fine_settling_fails_on_a_tank_still_moving_or_dead():
    time, value = chirped_tank(30e-9, 20e-9, 6.4e9, 1e-3)
    with pytest.raises(wave.MeasureError):
        osc.fine_settling(time, 1e-6 * np.ones_like(time), 10e-9, 300e-9)
    ramp = value * np.linspace(0.5, 1.5, len(time))
    with pytest.raises(wave.MeasureError):
        osc.fine_settling(time, ramp, 10e-9, 300e-9)
    spoiled = value.copy()
    spoiled[-100] = np.nan
    with pytest.raises(wave.MeasureError):
        osc.fine_settling(time, spoiled, 10e-9, 300e-9)


def test_start_up_reads_settled_only_after_its_windows():
    time, value = chirped_tank(30e-9, 20e-9, 6.4e9, 1e-3, stop=340e-9)
    assert osc.startup_settled(time, value, 339e-9)
    # frequency windows 20 ns apart differ by 20 ppm at 130 ns against 10 ppm, and the amplitude's
    # by 0.22 % at 160 ns and 0.13 % at 170 ns against 0.2 %
    assert osc.startup_settled(time, value, 170e-9)
    assert not osc.startup_settled(time, value, 160e-9)
    assert osc.fine_settling(time, value, 19e-9, 130e-9)["drift"] == pytest.approx(-19.9e-6, rel=0.05)
    assert not osc.startup_settled(time, value, 130e-9)
    # amplitude 1 % at 108 ns, so not with four windows by 119 ns
    assert not osc.startup_settled(time, value, 119e-9)
    assert not osc.startup_settled(time, 1e-6 * np.ones_like(time), 339e-9)
    assert not osc.startup_settled(time[::-1], value, 339e-9)


def test_window_frequency_is_that_of_the_whole_record():
    time, value = chirped_tank(30e-9, 20e-9, 6.4e9, 1e-3)
    for start, stop in ((40e-9, 45e-9), (time[5000], time[6000]), (280e-9, 300e-9)):
        whole = wave.frequency(time, value, start=start, stop=stop)
        assert osc.window_frequency(time, value, start, stop) == whole
    steady = osc.window_frequency(time, value, 250e-9, 255e-9)
    assert steady == pytest.approx(6.4e9, rel=2e-4)


def test_frequency_windows_keep_their_order():
    time = np.arange(0.0, 100e-9, 3e-12)
    frequency = np.where(time < 50e-9, 6.3e9, 6.5e9)
    value = np.sin(2 * np.pi * np.cumsum(frequency) * 3e-12)
    ends, values = osc.frequency_windows(time, value, 0.0, 100e-9)
    assert values[ends <= 50e-9] == pytest.approx(6.3e9, rel=2e-3)
    assert values[ends > 55e-9] == pytest.approx(6.5e9, rel=2e-3)
    ends, values = osc.frequency_windows(time, value[::-1], 0.0, 100e-9)
    assert values[ends <= 45e-9] == pytest.approx(6.5e9, rel=2e-3)
    assert values[ends > 50e-9] == pytest.approx(6.3e9, rel=2e-3)


def test_window_frequency_fails_on_a_garbled_record():
    time, value = chirped_tank(30e-9, 20e-9, 6.4e9, 1e-3)
    spoiled = value.copy()
    spoiled[10] = np.nan  # far outside the window
    with pytest.raises(wave.MeasureError):
        osc.window_frequency(time, spoiled, 250e-9, 255e-9)
    with pytest.raises(wave.MeasureError):
        osc.window_frequency(time, value[:-1], 250e-9, 255e-9)
    with pytest.raises(wave.MeasureError):
        osc.window_frequency(time[::-1], value, 250e-9, 255e-9)
    with pytest.raises(wave.MeasureError):
        osc.window_frequency(time, 1e-6 * np.ones_like(time), 250e-9, 255e-9)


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


def test_stress_by_block_keeps_each_blocks_worst():
    definitions = osc.subcircuits(NETLIST)
    devices = osc.thin_oxide_devices(["xa tp tn 0 top", "xb tn tp 0 leaf"], definitions)
    time = np.linspace(0, 1e-9, 101)
    vectors = {"v(tp)": np.full_like(time, 0.6), "v(tn)": np.full_like(time, 0.2),
               "v(xa.xl1.mid)": np.full_like(time, -0.3), "v(xa.xl2.mid)": np.full_like(time, 0.5),
               "v(xa.coupled)": np.full_like(time, 0.4), "v(xb.mid)": np.full_like(time, -0.5)}
    worst = osc.stress_by_block(devices, vectors)
    assert sorted(worst) == ["xa", "xb"]
    assert worst["xa"][0] == pytest.approx(0.9)
    assert worst["xa"][1:] == ("xa.xl1.xm", "ds")
    assert worst["xb"][0] == pytest.approx(1.1)
    assert worst["xb"][1:] == ("xb.xm", "gs")
    vectors["v(xa.xl2.mid)"] = np.full_like(time, -0.6)
    worst = osc.stress_by_block(devices, vectors)
    assert worst["xa"][0] == pytest.approx(1.2)
    assert worst["xa"][1:] == ("xa.xl2.xm", "gs")


def test_stress_vectors_name_every_terminal_once():
    devices = osc.thin_oxide_devices(["xt tp tn 0 top"], osc.subcircuits(NETLIST))
    assert osc.stress_vectors(devices, extra=["xvco.vgb"]) == [
        "v(tn)", "v(tp)", "v(xt.coupled)", "v(xt.xl1.mid)", "v(xt.xl2.mid)", "v(xvco.vgb)"]
    with pytest.raises(wave.MeasureError):
        osc.stress_vectors([])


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


# START-UP FROM THE SUPPLY RAMP

def test_settle_time_counts_from_the_reference():
    time, value = growing_sine(1.2, 150e-9)
    early = osc.startup_figures(time, value, 1.2)
    late = osc.startup_figures(time, value, 1.2, reference=19e-9)
    assert late["settle"] == pytest.approx(early["settle"] - 19e-9, abs=1e-12)
    assert late["settle"] == pytest.approx(50e-9 * np.log(1 / 0.15) - 19e-9, abs=0.5e-9)


def test_settle_time_of_a_delayed_start():
    time, value = growing_sine(1.2, 150e-9, stop=500e-9)
    delay = int(round(100e-9 / (time[1] - time[0])))
    delayed = np.concatenate([np.zeros(delay), value[:-delay]])
    figures = osc.startup_figures(time, delayed, 1.2, reference=19e-9)
    assert figures["settle"] == pytest.approx(100e-9 + 50e-9 * np.log(1 / 0.15) - 19e-9, abs=0.5e-9)


def test_settled_before_the_reference_fails():
    time, value = growing_sine(1.2, 30e-9)
    with pytest.raises(wave.MeasureError):
        osc.startup_figures(time, value, 1.2, reference=200e-9)


# POINT AT THE END OF A RECORD

def drift_record(amplitude=1.2, frequency=6.4e9, bias_start=0.90, bias_end=0.91, stop=20e-9):
    time = np.arange(0.0, stop, osc.STEP)
    simulated = wave.trap_simulated(frequency, osc.STEP)
    value = amplitude * np.sin(2 * np.pi * simulated * time)
    return time, value, np.linspace(bias_start, bias_end, len(time))


def test_record_point_reads_the_last_window():
    time, value, bias = drift_record()
    value = np.where(time < 10e-9, 0.5 * value, value)  # smaller swing early on is ignored
    point = osc.record_point(time, value, bias)
    assert point["frequency"] == pytest.approx(6.4e9, rel=2e-5)
    assert point["amplitude"] == pytest.approx(1.2, rel=2e-3)
    assert point["bias"] == pytest.approx(0.90 + 0.01 * 17.5 / 20, abs=1e-4)
    assert point["bias_move"] == pytest.approx(0.01 * 17.5 / 20, abs=1e-4)


def test_record_point_bias_move_has_its_sign():
    time, value, bias = drift_record(bias_start=0.95, bias_end=0.93)
    assert osc.record_point(time, value, bias)["bias_move"] == pytest.approx(-0.02 * 17.5 / 20, abs=1e-4)


def test_record_point_frequency_is_trap_corrected():
    time = np.arange(0.0, 20e-9, osc.STEP)
    value = 1.2 * np.sin(2 * np.pi * 6.4e9 * time)
    assert osc.record_point(time, value, np.full_like(time, 0.9))["frequency"] > 6.4e9 * 1.001


def test_record_point_without_swing_or_with_garbled_input_fails():
    time, value, bias = drift_record(amplitude=0.2)
    with pytest.raises(wave.MeasureError):
        osc.record_point(time, value, bias)
    time, value, bias = drift_record()
    with pytest.raises(wave.MeasureError):
        osc.record_point(time, value, bias[:-5])


# DRIFT AND VARACTOR COVER

def test_drift_takes_the_largest_distance_in_either_order():
    points = {(-40, 1.14): 6.40e9 * 1.002, (100, 1.26): 6.40e9 * 0.995, (-40, 1.26): 6.40e9 * 1.001}
    figures = osc.drift_figures(6.4e9, points)
    assert figures["drift_pct"] == pytest.approx(0.5)
    assert figures["worst"] == (100, 1.26)
    assert figures["each"][(-40, 1.14)] == pytest.approx(0.2)
    reversed_points = dict(reversed(list(points.items())))
    assert osc.drift_figures(6.4e9, reversed_points)["drift_pct"] == pytest.approx(0.5)
    points[(100, 1.26)] = 6.40e9 * 0.999
    assert osc.drift_figures(6.4e9, points)["drift_pct"] == pytest.approx(0.2)
    assert osc.drift_figures(6.4e9, points)["worst"] == (-40, 1.14)


def test_drift_without_points_fails():
    with pytest.raises(wave.MeasureError):
        osc.drift_figures(6.4e9, {})
    with pytest.raises(wave.MeasureError):
        osc.drift_figures(0.0, {(27, 1.2): 6.4e9})


def test_cover_reach_both_ways_and_span():
    cover = osc.varactor_cover(6.4e9, [6.4e9 * 1.012, 6.4e9 * 0.985], step_pct=0.3, drift_pct=0.4)
    assert cover["up"] == pytest.approx(1.2)
    assert cover["down"] == pytest.approx(1.5)
    assert cover["need"] == pytest.approx(0.15 + 100 / 1024 + 0.4)
    assert cover["span"] == pytest.approx(2.7)
    assert cover["covered"] and cover["span_ok"]
    swapped = osc.varactor_cover(6.4e9, [6.4e9 * 0.985, 6.4e9 * 1.012], step_pct=0.3, drift_pct=0.4)
    assert swapped == cover


def test_cover_fails_on_the_short_side():
    up_short = osc.varactor_cover(6.4e9, [6.4e9 * 1.004, 6.4e9 * 0.98], step_pct=0.3, drift_pct=0.4)
    assert up_short["up"] == pytest.approx(0.4)
    assert not up_short["covered"]
    down_short = osc.varactor_cover(6.4e9, [6.4e9 * 1.02, 6.4e9 * 0.996], step_pct=0.3, drift_pct=0.4)
    assert not down_short["covered"]
    wide = osc.varactor_cover(6.4e9, [6.4e9 * 1.03, 6.4e9 * 0.97], step_pct=0.3, drift_pct=0.4)
    assert wide["covered"] and not wide["span_ok"]


def test_cover_with_the_preset_outside_the_tuning_range_fails():
    with pytest.raises(wave.MeasureError):
        osc.varactor_cover(6.4e9, [6.5e9, 6.45e9], step_pct=0.3, drift_pct=0.4)
    with pytest.raises(wave.MeasureError):
        osc.varactor_cover(6.4e9, [6.5e9], step_pct=0.3, drift_pct=0.4)


def test_largest_step_only_where_the_bands_reach_the_output_range():
    bands = {code: (6.60e9 - code * 30e6, 6.55e9 - code * 30e6) for code in range(14)}
    bands[3] = (bands[3][0] - 10e6, bands[3][1] - 10e6)  # larger step 2-3 inside the range
    bands[13] = (bands[13][0] - 15e6, bands[13][1] - 15e6)  # larger step 12-13, below the range
    table = osc.band_figures(bands)["table"]
    step = osc.band_step_in_range(table)
    assert step == pytest.approx(table[2]["step_pct"])
    assert step < table[12]["step_pct"]
    with pytest.raises(wave.MeasureError):
        osc.band_step_in_range(table, 5.0e9, 5.1e9)


def test_nearest_code_to_the_target():
    frequencies = {code: 7.0e9 - 20e6 * code for code in range(64)}
    assert osc.nearest_code(frequencies) == 30
    frequencies[30], frequencies[31] = 6.3985e9, 6.401e9
    assert osc.nearest_code(frequencies) == 31
    with pytest.raises(wave.MeasureError):
        osc.nearest_code({})


# DECKS

class FakeSetup:
    vdd = 1.2

    def source(self):
        return ".include header.spice\n.include cells.spice\n"


def deck_lines(deck):
    return [line for line in deck.splitlines() if line and not line.startswith("*")]


def test_power_up_ramps_every_supply_following_source_from_zero():
    lines = deck_lines(osc.startup_deck(FakeSetup()))
    ramped = [line.split()[0] for line in lines if "pwl(0 0 2e-08 " in line]
    assert sorted(ramped) == sorted([f"vbit{k}" for k in range(6)] + ["vdd", "vcore", "vtune"])
    assert not any(line.startswith(".ic") for line in lines)
    assert any(line.startswith(".tran") and line.endswith(" uic") for line in lines)
    assert f".save {osc.START_VECTORS}" in lines
    assert ".control" not in lines
    assert {"v(xvco.xafl.u)", "v(xvco.xafl.vbp)", "v(xvco.vls)"} <= set(osc.START_VECTORS.split())


def test_reference_step_is_the_latest_unless_a_pause_moves_it():
    lines = deck_lines(osc.startup_deck(FakeSetup()))
    assert "vreference vb reference_mid pwl(0 0 3.39e-07 0 3.4e-07 0.03)" in lines
    early = ("breference reference_mid vb_bias v = v(early) * 0.03 * (min(max((time - v(step_at)) / 1e-09 - 1, 0), 1)"
             " - min(max((time - 3.38e-07) / 1e-09 - 1, 0), 1))")
    assert early in lines
    assert any(line.startswith("vearly early 0 0 ") for line in lines)
    assert "vstep_at step_at 0 1" in lines
    assert osc.START_STOP == pytest.approx(osc.START_SETTLED + osc.STEP_RECORD)
    held = deck_lines(osc.testbench(FakeSetup()))
    assert "vreference vb vb_bias 0" in held
    assert "vdd vdd 0 {supply}" in held and "vtune tune_in 0 {tune}" in held
    assert not any(line.startswith("breference") for line in held)


def test_checks_stay_off_the_sources_corners():
    # the seed's corners fall on whole 2 ns, the ramp's at 0 and 20 ns
    checks = np.arange(osc.CHECK_FIRST, osc.START_SETTLED + 1e-15, osc.CHECK_EVERY)
    assert checks[-1] == pytest.approx(osc.START_SETTLED)
    pauses = np.concatenate([checks + osc.PAUSE_AFTER, checks[:-1] + osc.STEP_DELAY + osc.STEP_RECORD + osc.PAUSE_AFTER])
    distance = np.abs(pauses / 1e-9 - np.round(pauses / 1e-9)) * 1e-9
    assert distance.min() >= 0.15e-9


PRESET = dict(vgb=0.95, va=0.7, vh=0.63, vls=0.4, u=0.96, nz=0.97)


def test_preset_deck_sets_temperature_and_supply_after_the_header():
    vectors = ["v(tp)", "v(tn)"]
    lines = deck_lines(osc.preset_deck(FakeSetup(), "drift", 27, 0.6, PRESET, 80e-9, vectors,
                                       supply=1.14, temp=-40))
    assert lines.index(".temp -40") > lines.index(".include header.spice")
    assert ".param supply=1.14" in lines
    assert sum(line.startswith(".temp") for line in lines) == 1
    nominal = deck_lines(osc.preset_deck(FakeSetup(), "drift", 27, 0.6, PRESET, 80e-9, vectors))
    assert not any(line.startswith(".temp") for line in nominal)
    assert ".param supply={vdd}" in nominal


def test_preset_deck_starts_from_the_loop_state_and_keeps_the_record():
    vectors = ["v(tp)", "v(tn)", "v(xvco.vgb)"]
    lines = deck_lines(osc.preset_deck(FakeSetup(), "steady_0_lo", 0, 0.25, PRESET, 10e-9, vectors))
    assert ".ic v(xvco.vgb)=0.9500 v(xvco.va)=0.7000 v(xvco.xcore.vh)=0.6300" in lines
    assert "+ v(xvco.xafl.u)=0.9600 v(xvco.xafl.nz)=0.9700 v(xvco.vls)=0.4000" in lines
    assert ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 tune=0.25" in lines
    # kept from 0 s, so that the initial state can be read
    assert f".tran {osc.STEP} 1e-08 0 {osc.STEP}" in lines
    saved = ("v(tp) v(tn) v(xvco.vgb) v(xvco.va) v(xvco.xcore.vh) v(xvco.xafl.u) v(xvco.xafl.nz)"
             " v(xvco.vls)")
    assert f"save {saved}" in lines
    assert f"write steady_0_lo.raw {saved}" in lines
    kick = [line for line in lines if line.startswith("ikick")]
    assert kick == [f"ikick tn tp pulse(0 {osc.KICK_CURRENT:g} 0 5p 5p 20p 1)"]
    late = deck_lines(osc.preset_deck(FakeSetup(), "drift", 63, 0.95, PRESET, 80e-9, vectors))
    assert f".tran {osc.STEP} 8e-08 0 {osc.STEP}" in late
    assert ".param bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=1 tune=0.95" in late


def test_steady_record_is_past_the_kick():
    assert osc.STEADY_STOP - osc.FREQUENCY_WINDOW >= 3e-9


# OPERATING-POINT GUESS FOR THE AC SWEEPS

def test_nodesets_from_an_operating_point():
    solution = {"v(tp)": np.array([1.2]), "v(xvco.vgb)": np.array([0.98765432101]),
                "v(n.xbias.xmc1.nsg13_lv_nmos#gp)": np.array([0.3]), "i(vcore)": np.array([-8e-3])}
    assert osc.nodeset_lines(solution) == [".nodeset v(tp)=1.2", ".nodeset v(xvco.vgb)=0.987654321"]


def test_nodesets_from_a_garbled_operating_point_fail():
    with pytest.raises(wave.MeasureError):
        osc.nodeset_lines({"i(vcore)": np.array([-8e-3])})
    with pytest.raises(wave.MeasureError):
        osc.nodeset_lines({"v(tp)": np.array([1.2, 1.1])})
    with pytest.raises(wave.MeasureError):
        osc.nodeset_lines({"v(tp)": np.array([np.nan])})


def test_ac_deck_holds_the_bias_and_carries_the_guess():
    guess = [".nodeset v(tp)=1.2", ".nodeset v(tn)=1.2"]
    lines = deck_lines(osc.ac_deck(FakeSetup(), 0.98765, guess=guess))
    assert "vhold xvco.vgb 0 0.9877" in lines
    assert lines.index(".nodeset v(tn)=1.2") < lines.index(".control")
    assert sum(line.startswith("ac lin") for line in lines) == 2 * osc.CODES
    assert lines[lines.index(".control") + 1] == "save v(tp) v(tn)"
    sweeps = [index for index, line in enumerate(lines) if line.startswith("ac lin")]
    assert all(lines[index + 4] == "destroy all" for index in sweeps)
    assert "alter vbit5 dc = 0" in lines
    operating_point = deck_lines(osc.operating_point_deck(FakeSetup(), 0.98765))
    assert "vhold xvco.vgb 0 0.9877" in operating_point
    assert "write bands_op.raw" in operating_point


# REFERENCE STEP

def envelope_record(response, step_at=400e-9, stop=600e-9, period=156e-12):
    mids = np.arange(100e-9, stop, period)
    return mids, np.array([response(t - step_at) for t in mids])


def test_step_of_a_first_order_loop():
    tau = 20e-9
    mids, amplitudes = envelope_record(lambda t: 1.5 if t < 0 else 1.5 + 0.05 * (1 - np.exp(-t / tau)))
    figures = osc.step_response(mids, amplitudes, 400e-9)
    assert figures["change"] == pytest.approx(0.05, rel=1e-3)
    assert figures["overshoot_pct"] < 0.1
    assert figures["settle"] == pytest.approx(tau * np.log(10), rel=0.02)


def test_step_overshoot_of_a_ringing_loop_either_way():
    for sign in (1, -1):
        def ringing(t):
            if t < 0:
                return 1.5
            return 1.5 + sign * 0.04 * (1 - np.exp(-t / 30e-9) * np.cos(2 * np.pi * t / 60e-9))
        figures = osc.step_response(*envelope_record(ringing), 400e-9)
        assert np.sign(figures["change"]) == sign
        peak = max(np.exp(-t / 30e-9) * -np.cos(2 * np.pi * t / 60e-9) for t in np.arange(0, 200e-9, 0.1e-9))
        assert figures["overshoot_pct"] == pytest.approx(100 * peak, rel=0.05)
        assert figures["settle"] > 50e-9


def test_step_without_a_record_either_side_fails():
    mids, amplitudes = envelope_record(lambda t: 1.5 + 0.05 * (t >= 0), stop=410e-9)
    with pytest.raises(wave.MeasureError):
        osc.step_response(mids, amplitudes, 400e-9)
    with pytest.raises(wave.MeasureError):
        osc.step_response(*envelope_record(lambda t: 1.5), 400e-9)
    with pytest.raises(wave.MeasureError):
        osc.step_response(mids[:5], amplitudes[:5], 400e-9)


# PRESETS

def preset_record(offsets=None, start=0.0):
    offsets = offsets or {}
    time = np.linspace(start, 8e-9, 50)
    record = {"time": time}
    for key, node in osc.PRESET_NODES:
        record[f"v({node})"] = np.full_like(time, PRESET[key] + offsets.get(key, 0.0))
    return record


def test_a_run_that_starts_on_its_presets_passes():
    osc.check_presets(preset_record({"vgb": 4e-3, "u": -4e-3}), PRESET, "steady_0_lo")


def test_a_missed_preset_fails_naming_the_node_and_both_values():
    for sign in (1, -1):
        with pytest.raises(wave.MeasureError, match=r"xvco\.vgb starts at 0\.9560 V against its preset 0\.9500 V"
                           if sign > 0 else r"xvco\.vgb starts at 0\.9440 V"):
            osc.check_presets(preset_record({"vgb": sign * 6e-3}), PRESET, "steady_0_lo")
    with pytest.raises(wave.MeasureError, match=r"xvco\.xafl\.nz"):
        osc.check_presets(preset_record({"nz": 0.2}), PRESET, "drift_27_1.2_0.6")


def test_a_garbled_preset_record_fails():
    record = preset_record()
    del record["v(xvco.vls)"]
    with pytest.raises(wave.MeasureError):
        osc.check_presets(record, PRESET, "steady_0_lo")
    with pytest.raises(wave.MeasureError):
        osc.check_presets(preset_record(start=1e-9), PRESET, "steady_0_lo")
    record = preset_record()
    record["v(xvco.va)"][0] = np.nan
    with pytest.raises(wave.MeasureError):
        osc.check_presets(record, PRESET, "steady_0_lo")
    with pytest.raises(wave.MeasureError):
        osc.check_presets({}, PRESET, "steady_0_lo")


def test_a_preset_run_checks_its_start_and_keeps_its_last_window(monkeypatch):
    record = preset_record()
    monkeypatch.setattr(osc, "run_record", lambda setup, name, deck: ("log", record))
    _, kept = osc.run_preset(FakeSetup(), "steady_0_lo", 0, 0.25, PRESET, 8e-9, 5e-9, ["v(tp)"])
    assert kept["time"][0] >= 3e-9 and kept["time"][-1] == pytest.approx(8e-9)
    assert len(kept["v(xvco.vgb)"]) == len(kept["time"])
    missed = preset_record({"vgb": 0.208})
    monkeypatch.setattr(osc, "run_record", lambda setup, name, deck: ("log", missed))
    with pytest.raises(wave.MeasureError, match="xvco.vgb"):
        osc.run_preset(FakeSetup(), "steady_0_lo", 0, 0.25, PRESET, 8e-9, 5e-9, ["v(tp)"])
