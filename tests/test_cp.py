import numpy as np
import pytest

from benches.blocks import cp_lpf
from measure.wave import MeasureError

SLOPE = 35e3  # V/s, 35 mV/us


def ramp(slope, start=0.0, stop=250e-9, level=0.6, points=2000):
    time = np.linspace(start, stop, points)
    return time, level + slope * (time - start)


def pump_record(directions, duration=250e-9, step=0.75e-3):
    """vt of a pump that ramps each segment in the given direction, with an I*R step."""
    times, values = [], []
    level = 0.6
    for index, where in enumerate(directions):
        sign = {"up": 1, "down": -1, "hold": 0}[where]
        time = np.linspace(index * duration, (index + 1) * duration, 2001)[:-1]
        times.append(time)
        values.append(level + sign * step + sign * SLOPE * (time - time[0]))
        level += sign * SLOPE * duration
    return np.concatenate(times), np.concatenate(values)


# SLOPE AND STEP
def test_slope_of_known_ramp():
    time, value = ramp(SLOPE)
    assert cp_lpf.segment_slope(time, value, 0.0, 250e-9) == pytest.approx(SLOPE, rel=1e-6)
    time, value = ramp(-2 * SLOPE)
    assert cp_lpf.segment_slope(time, value, 0.0, 250e-9) == pytest.approx(-2 * SLOPE, rel=1e-6)


def test_step_from_hold_to_up_and_down():
    time, value = pump_record(["hold", "up"])
    step = cp_lpf.step_at(time, value, 250e-9, 0.0, 500e-9)
    assert step == pytest.approx(0.75e-3, rel=1e-3)
    time, value = pump_record(["hold", "down"], step=1.5e-3)
    step = cp_lpf.step_at(time, value, 250e-9, 0.0, 500e-9)
    assert step == pytest.approx(-1.5e-3, rel=1e-3)


def test_slope_needs_samples():
    time, value = ramp(SLOPE, points=5)
    with pytest.raises(MeasureError):
        cp_lpf.segment_slope(time, value, 0.0, 250e-9)


# SIGN CONVENTION
@pytest.mark.parametrize("name, sc, se, expected", cp_lpf.SIGN_CASES)
def test_xor_convention(name, sc, se, expected):
    # an early tank (sc xor se = 1) must raise vt, because the frequency falls as vt rises
    assert expected == ("up" if sc ^ se else "down")
    time, value = pump_record([expected])
    slope = cp_lpf.segment_slope(time, value, 0.0, 250e-9)
    found, wrong = cp_lpf.sign_check({name: slope}, {name: expected}, SLOPE)
    assert found[name] == expected and wrong == []


@pytest.mark.parametrize("name, sc, se, expected", cp_lpf.SIGN_CASES)
def test_swapped_sign_is_caught(name, sc, se, expected):
    swapped = "down" if expected == "up" else "up"
    time, value = pump_record([swapped])
    slope = cp_lpf.segment_slope(time, value, 0.0, 250e-9)
    _, wrong = cp_lpf.sign_check({name: slope}, {name: expected}, SLOPE)
    assert wrong == [name]


def test_hold_and_ambiguous_slopes():
    assert cp_lpf.direction(0.02 * SLOPE, SLOPE) == "hold"
    assert cp_lpf.direction(-0.8 * SLOPE, SLOPE) == "down"
    with pytest.raises(MeasureError):
        cp_lpf.direction(0.3 * SLOPE, SLOPE)
    with pytest.raises(MeasureError):
        cp_lpf.direction(SLOPE, 0.0)


def test_schedule_covers_every_case():
    names = [segment[0] for segment in cp_lpf.segments()]
    for case in cp_lpf.SIGN_CASES:
        assert case[0] in names
    boundaries, changes, stop = cp_lpf.schedule()
    assert stop == pytest.approx(boundaries[-1][2])
    assert [level for _, level in changes["pre"]][:2] == [1, 0]


class FakeSetup:
    vdd = 1.2

    def source(self):
        return "* models\n"


def test_toggle_deck_flips_sc_every_cycle():
    deck, stop = cp_lpf.toggle_deck(FakeSetup(), 1, 0.6)
    line = next(text for text in deck.splitlines() if text.startswith("vsc "))
    tokens = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    values = [float(token) for token in tokens[1::2]]
    settled = [value for time, value in zip(times, values) if time > 5e-9 + cp_lpf.EDGE]
    assert len(settled) == 2 * (cp_lpf.TOGGLE_CYCLES - 1)
    assert stop == pytest.approx(5e-9 + cp_lpf.TOGGLE_CYCLES * cp_lpf.REFERENCE_PERIOD)
    assert "vse se_in 0 dc 0" in deck


# MATCHING
def test_mismatch_either_order():
    assert cp_lpf.mismatch_pct([0.5, 0.5], [0.5, 0.4]) == pytest.approx(100 * 0.1 / 0.45)
    assert cp_lpf.mismatch_pct([0.5, 0.4], [0.5, 0.5]) == pytest.approx(100 * 0.1 / 0.45)
    assert cp_lpf.mismatch_pct([0.4, 0.5], [0.5, 0.5]) == pytest.approx(100 * 0.1 / 0.45)


def test_mismatch_rejects_bad_input():
    with pytest.raises(MeasureError):
        cp_lpf.mismatch_pct([], [])
    with pytest.raises(MeasureError):
        cp_lpf.mismatch_pct([0.5, 0.5], [0.5])
    with pytest.raises(MeasureError):
        cp_lpf.mismatch_pct([0.5, 0.5], [0.5, -0.5])


def test_currents_need_every_measure():
    lines = []
    for name in ("up", "dn", "off"):
        for point in cp_lpf.VT_POINTS:
            tag = f"{point:.2f}".replace(".", "p")
            value = {"up": 5e-7, "dn": -4e-7, "off": 1e-11}[name]
            lines.append(f"{name}_{tag} = {value:e}")
    table = cp_lpf.currents("\n".join(lines))
    assert table["up"][0] == pytest.approx(5e-7)
    assert table["dn"][0] == pytest.approx(4e-7)
    with pytest.raises(MeasureError):
        cp_lpf.currents("\n".join(lines[1:]))


# PRESET
def test_preset_time_of_exponential():
    tau = 40e-9
    time = np.linspace(0.0, 400e-9, 40001)
    value = 0.6 + 0.35 * np.exp(-time / tau)
    found = cp_lpf.preset_time(time, value, 0.0, 400e-9, 0.6, 5e-3)
    assert found == pytest.approx(tau * np.log(0.35 / 5e-3), rel=1e-3)


def test_preset_not_reached_fails():
    time = np.linspace(0.0, 400e-9, 4001)
    value = 0.6 + 0.35 * np.exp(-time / 400e-9)
    with pytest.raises(MeasureError):
        cp_lpf.preset_time(time, value, 0.0, 400e-9, 0.6, 5e-3)


def test_driver_source_is_complemented():
    text = cp_lpf.pwl([(0.0, 1), (2.30553e-6, 0)], 1.2)
    tokens = text[4:-1].split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    values = [float(token) for token in tokens[1::2]]
    assert values[0] == 0.0 and values[-1] == pytest.approx(1.2)
    assert times[-1] - times[-2] == pytest.approx(cp_lpf.EDGE)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# TARGETS
def test_missed_targets_both_sides():
    targets = {"slope": (20.0, 50.0), "step": (None, 1.0)}
    assert cp_lpf.missed_targets({"slope": 35.0, "step": 0.6}, targets) == []
    assert cp_lpf.missed_targets({"slope": 70.0, "step": 0.6}, targets) == ["slope"]
    assert cp_lpf.missed_targets({"slope": 17.5, "step": 1.2}, targets) == ["slope", "step"]
    with pytest.raises(MeasureError):
        cp_lpf.missed_targets({"slope": 35.0}, targets)
