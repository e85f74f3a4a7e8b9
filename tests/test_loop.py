import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

GAIN = -140e6


# CORRECTIONS' SIGN AND THE JUDGED CYCLES

def test_early_decisions_with_vt_rising_on_a_falling_curve_show_the_sign():
    error = 1e-12 * np.array([-1.0, -0.95, -0.9, -0.85, -0.8])
    early = [True] * 5
    vt = 0.6 + 1e-4 * np.arange(5)
    shown, _ = loop.correction_shown(error, early, vt, GAIN, 0.0)
    assert shown
    # vt moving the other way is the wrong sign
    assert not loop.correction_shown(error, early, vt[::-1], GAIN, 0.0)[0]
    # a rising tuning curve reverses the direction that is right
    assert loop.correction_shown(error, early, vt[::-1], -GAIN, 0.0)[0]


def test_late_decisions_need_a_late_tank_and_vt_falling():
    error = 1e-12 * np.array([1.2, 1.1, 1.0, 0.9])
    late = [False] * 4
    vt = 0.6 - 1e-4 * np.arange(4)
    assert loop.correction_shown(error, late, vt, GAIN, 0.0)[0]
    # the same decisions with the tank early of its rest are wrong
    assert not loop.correction_shown(-error, late, vt, GAIN, 0.0)[0]


def test_the_sign_is_read_up_to_the_first_turn_and_needs_enough_cycles():
    error = 1e-12 * np.array([-1.0, -0.9, -0.8, -0.7, 0.1, -0.1])
    early = [True, True, True, True, False, True]
    vt = np.array([0.6, 0.6001, 0.6002, 0.6003, 0.6004, 0.6003])
    shown, why = loop.correction_shown(error, early, vt, GAIN, 0.0)
    assert shown and why.startswith("4 early")
    assert not loop.correction_shown(error[3:], early[3:], vt[3:], GAIN, 0.0)[0]
    still = np.full(4, 0.6)
    assert not loop.correction_shown(error[:4], early[:4], still, GAIN, 0.0)[0]


def test_the_corrections_sign_rejects_garbled_records():
    with pytest.raises(loop.LoopError):
        loop.correction_shown([1e-12, 2e-12], [True], [0.6, 0.6], GAIN, 0.0)
    with pytest.raises(loop.LoopError):
        loop.correction_shown([1e-12, float("nan")], [True, True], [0.6, 0.6], GAIN, 0.0)
    with pytest.raises(loop.LoopError):
        loop.correction_shown([1e-12], [True], [0.6], 0.0, 0.0)


def test_a_record_drifting_a_ps_a_cycle_reads_unlocked():
    # typical's transistor run on the full-speed amplitude loop moved +0.95 ps a cycle
    error = -6.68e-12 + 0.95e-12 * (np.arange(10) - 4.5)
    balanced = [True, False] * 5
    assert loop.phase_drift(error) == pytest.approx(0.95e-12, abs=1e-18)
    assert loop.phase_drift(error[::-1]) == pytest.approx(-0.95e-12, abs=1e-18)
    assert not loop.judged_settled(error, balanced)
    assert not loop.judged_settled(error[::-1], balanced)
    flat = np.full(10, -6.68e-12) + 0.05e-12 * np.array([1, -1] * 5)
    assert loop.judged_settled(flat, balanced)


def test_judged_cycles_need_balanced_decisions():
    flat = np.full(10, 1e-12)
    assert loop.decision_balance([True] * 7 + [False] * 3) == 4
    assert loop.decision_balance([False] * 7 + [True] * 3) == -4
    assert not loop.judged_settled(flat, [True] * 7 + [False] * 3)
    assert not loop.judged_settled(flat, [False] * 7 + [True] * 3)
    assert loop.judged_settled(flat, [True] * 6 + [False] * 4)


def test_phase_drift_rejects_short_and_garbled_records():
    with pytest.raises(loop.LoopError):
        loop.phase_drift([1e-12, 2e-12])
    with pytest.raises(loop.LoopError):
        loop.phase_drift([1e-12, float("nan"), 2e-12])


def test_trailing_run_counts_the_last_equal_values():
    assert loop.trailing_run([True, False, False, False]) == 3
    assert loop.trailing_run([False, True, True]) == 2
    assert loop.trailing_run([True, True]) == 2
    assert loop.trailing_run([]) == 0


# VT KEPT IN THE PUMP'S RANGE

def test_every_vt_estimate_is_clamped_to_the_pump():
    assert loop.clamp_vt(-1.5) == 0.25
    assert loop.clamp_vt(1.4) == 0.95
    assert loop.clamp_vt(0.61) == 0.61
    with pytest.raises(loop.LoopError):
        loop.clamp_vt(float("nan"))


def test_a_far_look_moves_vt_only_to_the_end_of_the_range():
    # the look that read +1332 ps would have taken vt to -1.5 V
    tau = -1 / np.log(1 - 0.25)
    assert loop.resting_vt(0.6, 1332e-12, 0.0, tau, {"f_low": 6.4e9, "gain": -146e6}, 3.125e-12) == 0.25
    assert loop.resting_vt(0.6, -1332e-12, 0.0, tau, {"f_low": 6.4e9, "gain": -146e6}, 3.125e-12) == 0.95


# SLOPES AND THE INJECTED PRESET

def forced(bias, va, frequency, alive=True):
    return {"bias": bias, "va": va, "frequency": frequency, "alive": alive}


def test_local_slopes_from_the_two_runs_nearest_the_setting():
    points = [forced(0.90, 0.800, 6.40e9), forced(0.92, 0.7909, 6.378e9), forced(1.00, 0.70, 6.2e9)]
    slopes = loop.local_slopes(points, 0.91)
    assert slopes["va"] == pytest.approx(-0.455, rel=1e-9)
    assert slopes["frequency"] == pytest.approx(-1.1e9, rel=1e-9)
    assert loop.local_slopes(points[::-1], 0.91) == pytest.approx(slopes)


def test_local_slopes_skip_dead_runs_and_need_two_settings():
    points = [forced(0.90, 0.80, 6.4e9), forced(0.91, 0.2, 6.0e9, alive=False), forced(0.92, 0.79, 6.378e9)]
    assert loop.local_slopes(points, 0.91)["va"] == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.local_slopes([forced(0.9, 0.8, 6.4e9), forced(0.9, 0.8, 6.4e9)], 0.9)
    with pytest.raises(loop.LoopError):
        loop.local_slopes([], 0.9)


STATE = {loop.STATE_NODES[name]: value for name, value in
         {"vgb": 0.92, "va": 0.79, "vh": 0.5, "vls": 0.11, "u": 0.92, "zero": 0.92, "drive": 0.92}.items()}


def test_injected_preset_moves_the_gate_bias_above_the_break_point():
    preset = loop.injected_preset(STATE, 2.4e-3, 0.87)
    for name in ("u", "zero", "vgb", "drive"):
        assert preset[loop.STATE_NODES[name]] == pytest.approx(0.9224)
    assert preset[loop.STATE_NODES["vls"]] == 0.11
    lower = loop.injected_preset(STATE, -2.4e-3, 0.87)
    assert lower[loop.STATE_NODES["vgb"]] == pytest.approx(0.9176)


def test_injected_preset_moves_the_loss_drive_the_other_way_below_it():
    below = dict(STATE)
    below.update({loop.STATE_NODES["u"]: 0.75, loop.STATE_NODES["zero"]: 0.75, loop.STATE_NODES["vgb"]: 0.784,
                  loop.STATE_NODES["vls"]: 0.835})
    preset = loop.injected_preset(below, 2e-3, 0.784)
    assert preset[loop.STATE_NODES["u"]] == pytest.approx(0.752)
    assert preset[loop.STATE_NODES["vls"]] == pytest.approx(0.835 - loop.LOSS_SLOPE * 2e-3)
    assert preset[loop.STATE_NODES["vgb"]] == 0.784


def test_slipping_sees_a_step_of_an_eighth_of_a_period():
    period = 1 / 6.4e9
    assert not loop.slipping(1e-12 * np.array([3.0, 2.0, 1.5, 1.2]))
    assert loop.slipping(np.array([3e-12, 3e-12 + 0.2 * period]))
    assert loop.slipping(np.array([3e-12, 3e-12 - 0.2 * period]))
    with pytest.raises(loop.LoopError):
        loop.slipping([1e-12])


# KICK PLACEMENT

def test_kick_time_puts_the_crossing_where_asked():
    frequency = 6.4e9
    period = 1 / frequency
    for theta in (0.1, 0.75):
        crossing = 3.2e-9
        kicked = loop.kick_time(theta, frequency, crossing)
        assert loop.KICK_EARLIEST <= kicked < loop.KICK_EARLIEST + period
        cycles = (crossing - kicked) / period - theta
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_kick_time_moves_with_the_crossing_not_against_it():
    frequency = 6.4e9
    period = 1 / frequency
    early = loop.kick_time(0.3, frequency, 3.2e-9)
    late = loop.kick_time(0.3, frequency, 3.2e-9 + 0.2 * period)
    assert (late - early) % period == pytest.approx(0.2 * period, abs=1e-15)


def test_kick_time_rejects_a_phase_outside_a_cycle():
    with pytest.raises(loop.LoopError):
        loop.kick_time(1.2, 6.4e9, 3e-9)
    with pytest.raises(loop.LoopError):
        loop.kick_time(0.2, 0.0, 3e-9)


# AMPLITUDE LOOP EQUILIBRIUM

def point(bias, residual, alive=True, amplitude=1.2):
    return dict(bias=bias, residual=residual, alive=alive, amplitude=amplitude if alive else 0.0,
                va=0.7 + residual / 2, vh=0.6, frequency=6.4e9, kicked=0.8)


def test_next_bias_interpolates_between_live_runs():
    points = [point(0.9, 0.04), point(1.0, -0.06)]
    assert loop.next_bias(points, 1.2) == pytest.approx(0.94)
    assert loop.next_bias(list(reversed(points)), 1.2) == pytest.approx(0.94)


def test_next_bias_bisects_toward_a_dead_tank():
    points = [point(0.84, 0.9, alive=False), point(0.98, -0.05)]
    assert loop.next_bias(points, 1.2) == pytest.approx(0.91)


def test_next_bias_steps_out_of_a_one_sided_pair():
    assert loop.next_bias([point(0.84, -0.05), point(0.98, -0.2)], 1.26) == pytest.approx(0.84 - 0.05 * 0.14 / 0.15)
    assert loop.next_bias([point(0.84, 0.9, alive=False), point(0.98, 0.8, alive=False)], 1.2) == pytest.approx(1.06)


def test_next_bias_says_dead_or_rail_at_the_supply():
    assert loop.next_bias([point(1.14, 0.9, alive=False)], 1.14) == "dead"
    assert loop.next_bias([point(1.14, 0.2)], 1.14) == "rail"


def test_next_bias_takes_the_secant_of_the_two_nearest_live_runs():
    points = [point(0.96, 0.2), point(0.99, -0.07), point(0.985, -0.02)]
    assert loop.next_bias(points, 1.2) == pytest.approx(0.985 - 0.02 * 0.005 / 0.05)


def test_next_bias_steps_into_the_loss_and_stops_at_its_end():
    assert loop.next_bias([point(0.84, -0.05), point(0.98, -0.2)], 1.26, floor=0.8) == pytest.approx(0.8)
    assert loop.next_bias([point(0.8, -0.05), point(0.84, -0.2)], 1.26, floor=0.8) == "loss"


def test_actuators_put_the_gate_on_the_break_point_below_it():
    assert loop.actuators(0.9, 0.8, 1.2) == (0.9, 0.0)
    assert loop.actuators(0.78, 0.8, 1.2) == pytest.approx((0.8, loop.LOSS_START + 0.02 * loop.LOSS_SLOPE))
    assert loop.actuators(0.5, 0.8, 1.2) == (0.8, 1.2)


def test_next_bias_stops_on_a_narrow_bracket():
    assert loop.next_bias([point(0.9835, 0.007), point(0.9841, -0.009)], 1.2) is None


def test_next_bias_stops_at_the_equilibrium():
    assert loop.next_bias([point(0.9, 0.04), point(0.99, 0.002)], 1.2) is None
    assert loop.next_bias([point(0.9, 0.04), point(0.99, -0.002)], 1.2) is None


def test_equilibrium_between_the_closest_live_bracket():
    points = [point(0.9, 0.04), point(0.985, -0.006), point(0.98, 0.024), point(0.8, 0.002, alive=False)]
    bias, nearest = loop.equilibrium(points)
    assert bias == pytest.approx(0.98 + 0.024 * 0.005 / 0.03)
    assert nearest["bias"] == pytest.approx(0.985)
    bias, _ = loop.equilibrium(list(reversed(points)))
    assert bias == pytest.approx(0.984)


def test_equilibrium_at_a_lone_run_that_meets_it():
    bias, nearest = loop.equilibrium([point(0.98, 0.002), point(0.8, 0.5, alive=False)])
    assert bias == pytest.approx(0.98)
    assert nearest["bias"] == pytest.approx(0.98)


def test_equilibrium_needs_a_bracket_or_a_run_that_meets_it():
    with pytest.raises(loop.LoopError):
        loop.equilibrium([point(0.8, 0.9, alive=False)])
    with pytest.raises(loop.LoopError):
        loop.equilibrium([point(0.9, 0.04), point(0.95, 0.02)])


# RESTING VT FROM THE PROBE

OSCILLATOR = {"f_low": 6.4e9, "gain": -146e6}


def test_a_late_tank_rests_at_a_lower_vt_on_a_falling_curve():
    tau = -1 / np.log(1 - 0.2)
    rest = loop.resting_vt(0.6, 2e-12, 0.0, tau, OSCILLATOR, 0.78e-12)
    lag_per_volt = 16 * 146e6 / 6.4e9 ** 2
    assert rest == pytest.approx(0.6 - 2e-12 * 0.2 / lag_per_volt, abs=2e-5)
    assert rest < 0.6
    early = loop.resting_vt(0.6, -2e-12, 0.0, tau, OSCILLATOR, 0.78e-12)
    assert early > 0.6


def test_a_stronger_injection_moves_vt_further():
    weak = loop.resting_vt(0.6, 2e-12, 0.0, -1 / np.log(1 - 0.2), OSCILLATOR, 0.78e-12)
    strong = loop.resting_vt(0.6, 2e-12, 0.0, -1 / np.log(1 - 0.4), OSCILLATOR, 0.78e-12)
    assert 0.6 - strong == pytest.approx(2 * (0.6 - weak), rel=0.01)


def test_resting_vt_needs_a_positive_time_constant():
    with pytest.raises(loop.LoopError):
        loop.resting_vt(0.6, 2e-12, 0.0, 0.0, OSCILLATOR, 0.78e-12)


# DETECTOR NULL

def test_detector_null_of_a_known_line():
    errors = np.array([6e-12, 4e-12, 2.5e-12, 1.5e-12, 1e-12, 0.8e-12])
    held = 11e9 * (errors - 0.7e-12)
    null, slope = loop.detector_null(errors, held)
    assert null == pytest.approx(0.7e-12, abs=1e-15)
    assert slope == pytest.approx(11e9)
    null, _ = loop.detector_null(errors, -held)
    assert null == pytest.approx(0.7e-12, abs=1e-15)


def test_detector_null_rejects_a_narrow_or_scattered_record():
    with pytest.raises(loop.LoopError):
        loop.detector_null(np.array([1e-12, 1.1e-12, 1.2e-12, 1.3e-12]), np.array([1e-3, 2e-3, 3e-3, 4e-3]))
    with pytest.raises(loop.LoopError):
        loop.detector_null(np.linspace(0, 6e-12, 8), np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1e-2)
    with pytest.raises(loop.LoopError):
        loop.detector_null(np.array([1e-12, 2e-12, 3e-12]), np.array([1e-3, 2e-3, 3e-3]))


def test_held_phase_of_a_geometric_decay():
    cycles = np.arange(14)
    error = 1.3e-12 + 6e-12 * 0.84 ** cycles
    assert loop.held_phase(error) == pytest.approx(1.3e-12, abs=1e-16)
    assert loop.held_phase(-error) == pytest.approx(-1.3e-12, abs=1e-16)
    assert loop.held_phase(0.5e-12 - 6e-12 * 0.7 ** cycles) == pytest.approx(0.5e-12, abs=1e-16)


def test_held_phase_of_a_decay_at_rest():
    # fast's first probe in a dev run: the decay ends in 0.1 ps of scatter around 3.18 ps
    error = 1e-12 * np.array([-2.747, -0.793, 0.567, 1.521, 2.152, 2.555, 2.826, 2.988, 3.101, 3.159,
                              3.199, 3.127, 3.198, 3.214])
    assert loop.held_phase(error) == pytest.approx(3.1667e-12, abs=1e-15)
    assert loop.held_phase(-error) == pytest.approx(-3.1667e-12, abs=1e-15)
    # scatter wider than the rest tolerance is not a rest
    scattered = error.copy()
    scattered[-1] += 0.2e-12
    with pytest.raises(loop.LoopError):
        loop.held_phase(scattered)


def test_held_phase_rejects_growth_ringing_and_short_records():
    cycles = np.arange(14)
    with pytest.raises(loop.LoopError):
        loop.held_phase(1e-12 * 1.1 ** cycles)
    with pytest.raises(loop.LoopError):
        loop.held_phase(1e-12 * np.cos(np.pi * cycles / 2 + 0.3))
    with pytest.raises(loop.LoopError):
        loop.held_phase(np.array([1e-12, 2e-12]))


def test_held_phase_gives_no_estimate_outside_its_record():
    # a decay so slow that Aitken's rule read +100 ps from this record
    error = 1e-12 * np.array([0.0, 0.5, 1.0, 1.5, 1.99])
    estimate = loop.held_phase(error)
    assert 0.0 <= estimate <= 1.99e-12
    assert -1.99e-12 <= loop.held_phase(-error) <= 0.0


def test_held_phase_bounds_an_extrapolation_by_the_records_span():
    # a decay of ratio 0.75 a look whose limit, 9.0 ps, lies further beyond its last value than
    # the record's 1.75 ps span
    error = 1e-12 * np.array([5.0, 5.5, 6.0, 6.375, 6.75])
    assert loop.held_phase(error) == pytest.approx(8.5e-12, abs=1e-16)
    assert loop.held_phase(-error) == pytest.approx(-8.5e-12, abs=1e-16)


# LOOK

def test_look_phase_extrapolates_a_decay():
    cycles = np.arange(20)
    error = -4e-12 + 10e-12 * 0.75 ** cycles
    assert loop.look_phase(error) == pytest.approx(-4e-12, abs=1e-15)
    assert loop.look_phase(-error) == pytest.approx(4e-12, abs=1e-15)


def test_look_phase_of_a_drifting_record_is_its_last_mean():
    error = 1e-12 * np.array([-9.0, -16.0, -21.5, -26.0, -29.5, -32.0, -33.3, -33.3, -31.8, -28.6, -24.0])
    assert loop.look_phase(error) == pytest.approx(1e-12 * np.mean([-33.3, -31.8, -28.6, -24.0]), abs=1e-16)
    assert loop.look_phase(-error) == pytest.approx(-1e-12 * np.mean([-33.3, -31.8, -28.6, -24.0]), abs=1e-16)


def test_look_phase_rejects_short_and_garbled_records():
    with pytest.raises(loop.LoopError):
        loop.look_phase(np.array([1e-12, 2e-12, 3e-12]))
    with pytest.raises(loop.LoopError):
        loop.look_phase(np.array([1e-12, np.nan, 3e-12, 2e-12, 1e-12, 0.5e-12]))


def test_swing_before_reads_the_cycle_ahead_of_each_pulse():
    # a 6.4 GHz tank at 1.8 V whose swing dips to 1.5 V after each pulse and recovers within a ns
    step = 1e-12
    time = np.arange(0, 10e-9, step)
    centres = np.array([2.5e-9, 5e-9, 7.5e-9])
    since = np.min(np.where(time[:, None] >= centres, time[:, None] - centres, 1.0), axis=1)
    amplitude = 1.8 - 0.3 * np.exp(-since / 0.3e-9)
    diff = amplitude * np.sin(2 * np.pi * 6.4e9 * time)
    assert loop.swing_before(time, diff, centres[1:]) == pytest.approx(1.8, abs=2e-3)
    # the cycle read is the one before, never the dipped one after the pulse
    dipped = loop.swing_before(time, diff, centres[1:] + 0.3e-9)
    assert 1.5 < dipped < 1.75


def test_swing_before_fails_without_a_cycle_or_a_pulse():
    time = np.arange(0, 2e-9, 1e-12)
    diff = np.sin(2 * np.pi * 6.4e9 * time)
    with pytest.raises(loop.LoopError):
        loop.swing_before(time, diff, np.array([0.05e-9]))
    with pytest.raises(loop.LoopError):
        loop.swing_before(time, diff, np.array([]))


# DECISION NULL

def test_decision_null_between_the_cycles_either_side_of_the_turn():
    errors = np.array([-4.0, -2.5, -1.2, -0.3, 0.4, 0.9, 1.2]) * 1e-12
    early = errors < -0.1e-12
    assert loop.decision_null(errors, early) == pytest.approx(0.05e-12)
    falling = -errors
    assert loop.decision_null(falling, falling < 0.1e-12) == pytest.approx(-0.05e-12)


def test_decision_null_needs_one_turn_the_right_way():
    errors = np.array([-4.0, -2.5, -1.2, -0.3, 0.4, 0.9]) * 1e-12
    with pytest.raises(loop.LoopError):
        loop.decision_null(errors, np.ones(6, dtype=bool))
    with pytest.raises(loop.LoopError):
        loop.decision_null(errors, np.array([1, 0, 1, 0, 0, 0], dtype=bool))
    with pytest.raises(loop.LoopError):
        loop.decision_null(errors, errors > -0.1e-12)


def test_a_dead_tank_needs_more_bias_whatever_its_residual():
    points = [point(1.0488, -0.012, alive=False), point(1.14, -0.084)]
    assert loop.next_bias(points, 1.14) == pytest.approx(0.5 * (1.0488 + 1.14))
    with pytest.raises(loop.LoopError, match="held a kick at 1.1400 V"):
        loop.equilibrium(points)


def test_judged_window_is_a_whole_number_of_reference_periods():
    centres = 1e-9 + np.arange(12) * loop.REFERENCE + np.array([0, 2, -3, 1, 0, 4, -2, 3, 0, -1, 2, 3]) * 1e-12
    first, last = loop.judged_window(centres, 10)
    assert first == pytest.approx(centres[1])
    assert (last - first) * loop.REFERENCE_HZ == pytest.approx(10.0, abs=1e-9)


def test_judged_window_fails_on_a_missing_pulse_or_a_short_record():
    centres = 1e-9 + np.arange(12) * loop.REFERENCE
    with pytest.raises(loop.LoopError):
        loop.judged_window(np.delete(centres, 6), 10)
    with pytest.raises(loop.LoopError):
        loop.judged_window(centres[:5], 10)


# PLACEMENT OF A SLIPPING TANK

FITTED = {"f_low": 6.4e9, "gain": -130e6}


def test_a_fast_slipping_tank_moves_vt_up_on_a_falling_curve():
    # the error wraps every half period, from -39 to +39 ps
    period = 0.5 / 6.4e9
    drift = -1.8e-12
    error = (-16e-12 + drift * np.arange(64) + period / 2) % period - period / 2
    assert loop.slipping(error)
    lag = 16 * 130e6 / 6.4e9 ** 2
    assert loop.drift_vt(0.669, error, FITTED, 0.78e-12) == pytest.approx(0.669 + 1.8e-12 / lag, abs=5e-4)
    assert loop.drift_vt(0.669, -error, FITTED, 0.78e-12) == pytest.approx(0.669 - 1.8e-12 / lag, abs=5e-4)


def test_placement_reads_the_drift_only_while_the_record_slips():
    period = 0.5 / 6.4e9
    tau = -1 / np.log(1 - 0.25)
    slipping = (np.arange(100) * -2e-12 + period / 2) % period - period / 2
    assert loop.slipping(slipping)
    assert loop.place_vt(0.6, slipping, 0, 0.0, tau, FITTED, 0.78e-12) > 0.6
    # the same record before the move is left out
    held = np.concatenate([slipping, np.full(8, 2e-12)])
    assert loop.place_vt(0.6, held, 100, 0.0, tau, FITTED, 0.78e-12) == \
        loop.resting_vt(0.6, 2e-12, 0.0, tau, FITTED, 0.78e-12)
    with pytest.raises(loop.LoopError):
        loop.drift_vt(0.6, [1e-12, float("nan"), 0.0], FITTED, 0.78e-12)


def test_placement_waits_while_the_tank_is_pulled_in():
    tau = -1 / np.log(1 - 0.25)
    # fast's injected run after a slip: the pulses pull the tank in about 3.5 ps a cycle
    pulled = 1e-12 * np.array([36.27, 33.4, 30.26, 26.8, 23.15, 19.47, 16.11])
    assert loop.place_vt(0.512, pulled, 0, 2.6e-12, tau, FITTED, 3.125e-12) is None
    decaying = -4e-12 + 10e-12 * 0.75 ** np.arange(12)
    assert loop.place_vt(0.6, decaying, 0, 0.0, tau, FITTED, 0.78e-12) == \
        pytest.approx(loop.resting_vt(0.6, -4e-12, 0.0, tau, FITTED, 0.78e-12), abs=1e-6)
    resting = np.full(8, 13e-12) + 0.05e-12 * np.array([1, -1] * 4)
    assert loop.place_vt(0.6, resting, 0, 2.6e-12, tau, FITTED, 3.125e-12) < 0.6


def test_drift_through_a_half_period_wrap_keeps_its_sign():
    # typical's transistor run: -3 ps a cycle, wrapping from -36.5 to +38.4 ps
    error = 1e-12 * np.array([-27.3, -30.5, -33.6, -36.5, 38.4, 35.1, 31.3, 27.2])
    assert loop.drift_vt(0.5677, error, FITTED, 0.78e-12) > 0.5677
    assert loop.drift_vt(0.5677, -error, FITTED, 0.78e-12) < 0.5677


# THE INTEGRATOR'S SLOPE UNDER INJECTION

def test_secant_slope_of_two_looks_at_different_u():
    points = [(0.900, 0.8000), (0.902, 0.7970)]
    assert loop.secant_slope(points, -0.5) == pytest.approx(-1.5)
    assert loop.secant_slope(points[::-1], -0.5) == pytest.approx(-1.5)


def test_secant_slope_spans_the_widest_move_not_the_last_one():
    points = [(0.900, 0.8000), (0.903, 0.7955), (0.9031, 0.7952)]
    assert loop.secant_slope(points, -1.0) == pytest.approx(-0.0048 / 0.0031)


def test_secant_slope_keeps_the_given_one_without_a_move_or_out_of_range():
    assert loop.secant_slope([], -0.5) == -0.5
    assert loop.secant_slope([(0.9, 0.80), (0.9, 0.79)], -0.5) == -0.5
    # the wrong sign, and ten times too steep
    assert loop.secant_slope([(0.900, 0.800), (0.902, 0.801)], -0.5) == -0.5
    assert loop.secant_slope([(0.900, 0.800), (0.902, 0.790)], -0.5) == -0.5


def test_hold_lines_hold_u_only_where_it_is_given():
    assert "xafl.u" not in loop.hold_lines(0.6)
    text = loop.hold_lines(0.6, 0.91)
    assert f"{loop.HOLD_U} hold_u_src 0 0.910000" in text
    assert f"{loop.HOLD_VT} hold_vt_src 0 0.600000" in text


# THIN-OXIDE STRESS OVER THE JUDGED CYCLES

def stress_record():
    time = np.linspace(0, 10e-9, 1001)
    # a 1.5 V spike on xdut.xa.g before the window, 1.25 V steady inside it on xdut.xb.d
    spike = np.where(time < 2e-9, 1.5, 0.6)
    return {"time": time, "v(xdut.xa.g)": spike, "v(xdut.xa.d)": np.full_like(time, 0.2),
            "v(xdut.xb.d)": np.full_like(time, 1.25), "v(xdut.xb.g)": np.full_like(time, 0.1)}


DEVICES = [("xdut.xa.xm1", "sg13_lv_nmos", ["xdut.xa.d", "xdut.xa.g", "0", "0"]),
           ("xdut.xb.xm2", "sg13_lv_pmos", ["xdut.xb.d", "xdut.xb.g", "0", "0"])]


def test_stress_in_window_reads_only_the_window():
    worst, blocks = loop.stress_in_window(DEVICES, stress_record(), 4e-9, 8e-9)
    assert worst[0] == pytest.approx(1.25)
    assert worst[1] == "xdut.xb.xm2"
    assert blocks["xdut.xa"][0] == pytest.approx(0.6)
    assert blocks["xdut.xb"][0] == pytest.approx(1.25)


def test_stress_in_window_finds_a_spike_inside_it_whichever_device_comes_first():
    for devices in (DEVICES, DEVICES[::-1]):
        worst, _ = loop.stress_in_window(devices, stress_record(), 0.0, 8e-9)
        assert worst[0] == pytest.approx(1.5)
        assert worst[1] == "xdut.xa.xm1"


def test_stress_in_window_fails_without_points_or_nodes():
    with pytest.raises(loop.LoopError):
        loop.stress_in_window(DEVICES, stress_record(), 20e-9, 30e-9)
    record = stress_record()
    del record["v(xdut.xb.d)"]
    with pytest.raises(Exception):
        loop.stress_in_window(DEVICES, record, 4e-9, 8e-9)


def test_thin_oxide_devices_cover_every_block_of_the_top_level(tmp_path):
    cells = Path(__file__).resolve().parent.parent / "cells"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in sorted(cells.glob("*.spice"))))
    setup = type("Setup", (), {"netlist": netlist})()
    top = ("xdut ref op on b5 b4 b3 b2 b1 b0 inj_en cp_en pre acq up_acq dn_acq sign_c sign_e d16 d4 refo "
           "vdd 0 altinject")
    devices = loop.thin_oxide_devices(setup, f"* deck\n{top}\n")
    blocks = {path.split(".")[1] for path, _, _ in devices}
    assert {"xinj", "xdetect", "xsample_e", "xpump", "xdiv2", "xdiv8", "xdiv4", "xbuf"} <= blocks
    assert all(model in ("sg13_lv_nmos", "sg13_lv_pmos") for _, model, _ in devices)
    with pytest.raises(loop.LoopError):
        loop.thin_oxide_devices(setup, "* deck\nxother a b altinject\n")
