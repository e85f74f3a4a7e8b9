import numpy as np
import pytest

from measure import kit, raw, wave


def sine(frequency, amplitude=1.0, phase=0.0, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# CROSSINGS

def test_rising_crossings_of_a_sine_are_at_whole_periods():
    time, value = sine(1e9)
    edges = wave.crossings(time, value, 0.0, "rise")
    assert edges[0] == pytest.approx(1e-9, abs=1e-15)
    assert np.allclose(np.diff(edges), 1e-9, atol=1e-15)


def test_falling_crossings_sit_half_a_period_after_rising():
    time, value = sine(1e9)
    rises = wave.crossings(time, value, 0.0, "rise")
    falls = wave.crossings(time, value, 0.0, "fall")
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert falls[1] - rises[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_hysteresis_rejects_ringing():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 5, -1.0, 1.0) + 0.05 * np.sin(2 * np.pi * 3 * time) * (time > 5)
    assert len(wave.crossings(time, value, 1.0, "rise")) > 1
    assert len(wave.crossings(time, value, 1.0, "rise", hysteresis=0.1)) == 1
    assert len(wave.crossings(time, value, 0.0, "rise", hysteresis=0.1)) == 1


def test_unknown_edge_and_garbled_input_fail():
    time, value = sine(1e9)
    with pytest.raises(wave.MeasureError):
        wave.crossings(time, value, 0.0, "up")
    with pytest.raises(wave.MeasureError):
        wave.crossings(time[:-1], value, 0.0)
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(wave.MeasureError):
        wave.crossings(time, bad)
    with pytest.raises(wave.MeasureError):
        wave.crossings(time[::-1], value)


# FREQUENCY AND ENVELOPE

def test_frequency_of_a_known_sine():
    time, value = sine(6.4e9, stop=5e-9, step=0.5e-12)
    assert wave.frequency(time, value) == pytest.approx(6.4e9, rel=1e-5)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(wave.MeasureError):
        wave.frequency(time, np.ones_like(time))


def test_envelope_follows_a_ramp_in_amplitude():
    time = np.arange(0, 20e-9, 1e-12)
    amplitude = 0.1 + 0.05e9 * time
    value = amplitude * np.sin(2 * np.pi * 1e9 * time)
    mids, amps = wave.envelope(time, value)
    assert amps[-1] == pytest.approx(0.1 + 0.05e9 * mids[-1], rel=0.02)
    assert amps[0] < amps[-1]


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    value = 1.0 - np.exp(-time / 50e-9)
    # within 15 % after 50 ns * ln(1 / 0.15)
    assert wave.settle_time(time, value, 1.0, 0.15) == pytest.approx(50e-9 * np.log(1 / 0.15), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 1e-6, 1001)
    value = np.ones_like(time)
    value[800] = 2.0
    assert wave.settle_time(time, value, 1.0, 0.15) == pytest.approx(time[801])


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(wave.MeasureError):
        wave.settle_time(time, time * 1e6, 0.5, 0.1)


# DUTY CYCLE

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_of_a_pulse_train(duty):
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where((time % 1e-9) < duty * 1e-9, 1.0, -1.0)
    assert wave.duty_cycle(time, value) == pytest.approx(duty, abs=0.002)


def test_duty_cycle_swapped_sign_gives_the_complement():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where((time % 1e-9) < 0.3e-9, 1.0, -1.0)
    assert wave.duty_cycle(time, -value) == pytest.approx(0.7, abs=0.002)


# SPUR

def test_spur_of_a_phase_modulated_carrier():
    carrier, offset = 6.4e9, 400e6
    time = np.arange(0, 50e-9, 0.5e-12)
    # phase modulation of index m gives sidebands at m/2 each
    index = 0.02
    value = np.sin(2 * np.pi * carrier * time + index * np.sin(2 * np.pi * offset * time))
    measured = wave.spur_dbc(time, value, carrier, offset, 5e-9, 45e-9)
    assert measured == pytest.approx(20 * np.log10(index / 2), abs=0.3)


def test_spur_window_must_hold_whole_offset_periods():
    time, value = sine(6.4e9, stop=50e-9, step=0.5e-12)
    with pytest.raises(wave.MeasureError):
        wave.spur_dbc(time, value, 6.4e9, 400e6, 5e-9, 45.3e-9)


# TRAP PERIOD ERROR

def test_trap_correction_undoes_the_period_error_of_an_integrated_resonance():
    # trap run of an LC resonance at 50 points a cycle
    frequency, step = 6.4e9, 1 / (6.4e9 * 50)
    simulated = 2 / step * np.arctan(2 * np.pi * frequency * step / 2) / (2 * np.pi)
    assert simulated < frequency * (1 - 1e-3)
    assert wave.trap_corrected(simulated, step) == pytest.approx(frequency, rel=1e-9)


def test_trap_simulated_inverts_the_correction():
    step = 0.78e-12
    assert wave.trap_simulated(wave.trap_corrected(6.4e9, step), step) == pytest.approx(6.4e9, rel=1e-12)
    assert wave.trap_simulated(6.4e9, step) < 6.4e9


def test_trap_correction_refuses_a_coarse_step():
    with pytest.raises(wave.MeasureError):
        wave.trap_corrected(6.4e9, 1 / (6.4e9 * 3))
    with pytest.raises(wave.MeasureError):
        wave.trap_corrected(-1.0, 1e-12)


# EDGE OFFSETS AND WORST

def test_edge_offsets_keep_sign():
    reference = np.arange(10) * 2.5e-9
    late = reference + 3e-12
    early = reference - 3e-12
    assert np.allclose(wave.edge_offsets(reference, late, 156.25e-12), 3e-12)
    assert np.allclose(wave.edge_offsets(reference, early, 156.25e-12), -3e-12)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert wave.worst([1.0, -2.5, 2.0]) == -2.5
    assert wave.worst([2.0, -2.5, 1.0]) == -2.5
    assert wave.worst([-2.5, 2.0, 1.0]) == -2.5
    with pytest.raises(wave.MeasureError):
        wave.worst([])


# RAW FILES AND LOGS

def write_binary_raw(path, names, columns):
    points = len(columns[0])
    header = (
        "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
    )
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header += "Binary:\n"
    body = np.column_stack(columns).astype(np.float64).tobytes()
    path.write_bytes(header.encode() + body)


def test_raw_reads_back_what_was_written(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], [time, 2 * time])
    data = raw.read(tmp_path / "a.raw")
    assert np.allclose(data["v(a)"], 2 * time)


def test_truncated_or_missing_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], [time, 2 * time])
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-16])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "c.raw")
    with pytest.raises(OSError):
        raw.read(tmp_path / "missing.raw")


def test_log_errors_are_found_and_measures_parsed():
    log = "tpd = 2.5e-11\nError: no such vector v(x)\nvpp                 =  1.2e+00 from= 1e-9\n"
    assert kit.check_log(log)
    values = kit.measures(log)
    assert values["tpd"] == pytest.approx(2.5e-11)
    assert values["vpp"] == pytest.approx(1.2)
    assert not kit.check_log("tpd = 1\n")


def test_unknown_corner_fails():
    with pytest.raises(kit.SimulationError):
        kit.Setup("probe", corner="nokit")


def test_cpu_seconds_counts_a_child_process():
    import subprocess
    import sys
    before = kit.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(2_000_000))"], check=True)
    assert kit.cpu_seconds() > before + 0.01


# PAUSED RUN

RC_DECK = """paused rc
vs a 0 dc 0
r1 a b 1k
c1 b 0 1p
.tran 1p 10n
.end
"""


def test_paused_run_takes_a_source_value_set_between_pauses(tmp_path):
    run = kit.PausedRun(RC_DECK, tmp_path, "rc", ["v(b)"])
    try:
        start = run.advance(2e-9)["v(b)"][-1]
        run.alter("vs", 1.0)
        charged = run.advance(5e-9)["v(b)"][-1]
        run.alter("vs", -1.0)
        discharged = run.advance(8e-9)["v(b)"][-1]
    finally:
        run.close()
    assert start == pytest.approx(0.0, abs=1e-6)
    assert charged == pytest.approx(1 - np.exp(-3), abs=0.005)
    assert discharged == pytest.approx(-1 + (2 - np.exp(-3)) * np.exp(-3), abs=0.005)


def test_paused_run_stops_just_past_each_pause_and_goes_on_from_there(tmp_path):
    run = kit.PausedRun(RC_DECK, tmp_path, "rc", ["v(b)"])
    try:
        first = run.advance(2.0005e-9)["time"]
        second = run.advance(4.0005e-9)["time"]
    finally:
        run.close()
    # the first accepted point past each pause time, at most one 1 ps step past it
    assert 2.0005e-9 < first[-1] <= 2.0005e-9 + 1.01e-12
    assert 4.0005e-9 < second[-1] <= 4.0005e-9 + 1.01e-12
    assert np.all(np.diff(second) > 0)
    assert second[len(first) - 1] == first[-1]


def test_paused_run_writes_a_saved_vector_that_its_pauses_leave_out(tmp_path):
    deck = RC_DECK.replace(".tran", "vt t 0 dc 0.25\n.save v(b) v(t)\n.tran")
    run = kit.PausedRun(deck, tmp_path, "rc", ["v(b)"])
    try:
        paused = run.advance(2e-9)
        extra = run.write(["v(t)"], "extra")
        with pytest.raises(kit.SimulationError):
            run.write(["v(missing)"], "missing")
    finally:
        run.close()
    assert "v(t)" not in paused
    assert len(extra["v(t)"]) == len(paused["v(b)"])
    assert np.allclose(extra["v(t)"], 0.25)


def test_preset_switches_replace_every_ic_entry():
    deck = "title\nr1 a b 1k\n.ic v(a)=0.5 v(x.b)=1.25e-3\n+ v(c)={vdd-0.13}\nc1 b 0 1p\n+ m=1\n.end\n"
    text = kit.preset_switches(deck)
    assert ".ic" not in text
    assert "vpreset1 preset1 0 0.5" in text and "spreset1 preset1 a preset_on 0 preset_switch" in text
    assert "vpreset2 preset2 0 1.25e-3" in text and "spreset2 preset2 x.b preset_on" in text
    assert "vpreset3 preset3 0 {vdd-0.13}" in text
    assert "c1 b 0 1p\n+ m=1" in text
    assert text.startswith("title\n")
    assert kit.preset_switches("title\nr1 a 0 1k\n.end\n") == "title\nr1 a 0 1k\n.end\n"


def test_preset_switches_fail_on_a_garbled_preset():
    with pytest.raises(kit.SimulationError):
        kit.preset_switches("title\n.ic v(a)=0.5 a=1\n.end\n")


def test_paused_run_starts_from_its_presets(tmp_path):
    deck = RC_DECK.replace(".tran", ".ic v(b)=0.7\n.tran")
    run = kit.PausedRun(deck, tmp_path, "rc", ["v(b)"])
    try:
        data = run.advance(1e-9)
    finally:
        run.close()
    # precharged to 0.7 V and discharged through 1 kohm into 1 pF
    assert np.interp(1e-9, data["time"], data["v(b)"]) == pytest.approx(0.7 * np.exp(-1), abs=0.01)


def test_paused_run_fails_on_an_unknown_source(tmp_path):
    run = kit.PausedRun(RC_DECK, tmp_path, "rc", ["v(b)"])
    try:
        run.advance(1e-9)
        run.alter("vmissing", 1.0)
        with pytest.raises(kit.SimulationError):
            run.advance(2e-9)
    finally:
        run.close()


# TIME MEAN

def test_time_mean_weights_uneven_steps():
    # a step from 0 to 1 V at 1 ns, sampled densely before it and sparsely after
    time = np.concatenate([np.linspace(0, 1e-9, 1001), [1.5e-9, 2e-9]])
    value = np.where(time <= 1e-9, 0.0, 1.0)
    value[1000] = 0.0
    mean = wave.time_mean(time, value, 0.0, 2e-9)
    assert mean == pytest.approx(0.375, abs=1e-9)
    assert float(np.mean(value)) < 0.01


def test_time_mean_of_a_window_inside_the_record():
    time = np.linspace(0, 4e-9, 401)
    ramp = time / 4e-9
    assert wave.time_mean(time, ramp, 1e-9, 3e-9) == pytest.approx(0.5, abs=1e-12)
    assert wave.time_mean(time, ramp, 1.005e-9, 1.995e-9) == pytest.approx(0.375, abs=1e-12)
    assert wave.time_mean(time, -ramp, 1e-9, 2e-9) == pytest.approx(-0.375, abs=1e-12)


def test_time_mean_rejects_windows_outside_the_record_and_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(wave.MeasureError):
        wave.time_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(wave.MeasureError):
        wave.time_mean(time, time, 0.6e-9, 0.5e-9)
    with pytest.raises(wave.MeasureError):
        wave.time_mean(time, np.full(11, np.nan))
