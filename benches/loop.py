#!/usr/bin/env python3
"""altinject closed loop: settling with the oscillator fitted at the corner, then lock on transistors alone.

One transistor run from a phase error to settled tracking takes over 30 minutes a corner, so two
runs serve in its place, and each figure names its run:
- settling: the oscillator and the dividers are models fitted at this corner to the transistor
  oscillator; the injector, detectors, pump, bias and buffer are transistors;
- injected: the transistor oscillator and injector with the amplitude loop's actuators held at its
  free-running state, once held near the decisions' turn and once slipping, for the amplitude
  detector's reading under injection;
- transistors: every block on transistors, the amplitude loop preset at its injected equilibrium,
  the pump held while the tank recovers from its kick and the bench places it, then live, judged
  over its last ten reference cycles at the step that brought it to rest."""

import argparse
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import detector  # noqa: E402
import osc  # noqa: E402
import toplevel  # noqa: E402
from measure import kit, lock, raw, wave  # noqa: E402

DIVIDE = 16
REFERENCE_HZ = 400e6
REFERENCE = 1 / REFERENCE_HZ
TARGET_HZ = DIVIDE * REFERENCE_HZ

# STEPS
# Trap lengthens a period by about (w h)^2 / 12, 0.13 % at 50 points a cycle, which is more than
# the hold range. Every frequency that presets a run is carried to that run's own step.
STEP_FINE = 0.78e-12           # 200 points a tank cycle: the injector's latency
STEP_SETTLE = 3.125e-12        # 50 points: the model's fit, the probes, the settling, injected and transistor runs
STEP_COARSE = 3.125e-12        # 50 points: the transistor oscillator's fit, frequency and amplitude only

# TIMES
# Every run kicks its tank near the settled swing and holds injection off until the reference
# edge FIRST_PULSE, so the tank's phase at the first pulse is set by the kick's time.
REFERENCE_DELAY = 0.5e-9       # first rising reference edge
NEVER = 1e-6                   # an enable time after every run
KICK_EARLIEST = 0.1e-9
KICK_CURRENT = 24e-3           # 0.48 pC, about 1 V of differential swing
KICK_WIDTH = 20e-12
FIRST_PULSE = 1
FIRST_EDGE = REFERENCE_DELAY + FIRST_PULSE * REFERENCE
ENABLE_AT = FIRST_EDGE - 0.6 * REFERENCE   # while the reference is high before that edge
PHASE_LEAD = 1.2e-9            # crossings read for the tank's phase, this long before the first edge
PAUSE_LEAD = 20e-12            # paused runs stop this long before a reference edge, off the sources' corners

# AMPLITUDE LOOP STATE AND OSCILLATOR FIT
# The amplitude loop's actuators are held by sources while the tank settles from a kick, and its
# equilibrium is where the detector's output meets the integrator's reference. One setting u
# stands for both actuators, as the integrator's output does: above the break point it is the
# pair's gate bias with the loss off, and below it the gate bias sits on the break point and the
# loss drive rises from LOSS_START by LOSS_SLOPE per volt of u under it, so the amplitude falls
# with u everywhere.
FORCED_STOP = 10e-9
FORCED_FIRST = {"typ": (0.03, 0.06), "slow": (0.17, 0.19), "fast": (-0.15, -0.12)}   # V of u from the break point
FORCED_TOLERANCE = 4e-3        # V of residual at va
FORCED_BRACKET = 3e-3          # V of u between two live runs either side of the equilibrium
FORCED_RUNS = 5
BREAK_STOP = 20e-12            # a run this short reads the break point at its operating point
LOSS_START = 0.0               # V, the loss drive rises from 0 V as u falls under the break point
LOSS_SLOPE = 5.0               # V of loss drive per V of u under the break point, the loss drive's K
# The forced runs place the equilibrium to a few mV of gate bias. The first fit run starts
# FIT_BELOW under the estimate and runs FIT_SETTLE with the amplitude loop closed; the second
# steps vt from its end state and gives the gain. Its loop is still moving at the end, so the frequency change between its
# last two windows, four times over (the plates recover with about 15 ns), must stay under
# GAIN_TOLERANCE of the step's frequency change.
FIT_BELOW = 2e-3
FIT_SETTLE = 48e-9
FIT_STOP = 40e-9
FIT_EXTEND = 12e-9             # a fit run still moving at its stop runs on by this
FIT_LONGEST = 192e-9
GAIN_TOLERANCE = 0.1
# The step run runs on against a bound taken from the nominal gain, which may overstate the step,
# so it runs on to half the tolerance that its measured step is then held to (fast's gain is
# about 0.6 of the nominal one).
RUN_ON_SHARE = 0.5
DEAD = 0.1                     # V differential, a tank that did not hold the kick
STATE_NODES = {"vgb": "v(xdut.xvco.vgb)", "va": "v(xdut.xvco.va)", "vh": "v(xdut.xvco.xcore.vh)",
               "vls": "v(xdut.xvco.vls)", "u": "v(xdut.xvco.xafl.u)", "zero": "v(xdut.xvco.xafl.nz)",
               "drive": "v(xdut.xvco.xafl.vgd)"}
REFERENCE_NODE = "v(xdut.xvco.xafl.vref)"
BREAK_NODE = "v(xdut.xvco.xafl.vbp)"
# Forced runs hold the gate bias driver's output devices off and the integrator at the rail, so
# that neither driver fights the forcing sources.
DRIVERS_OFF = ("xdut.xvco.xafl.fxa", "xdut.xvco.xafl.fxb", "xdut.xvco.xafl.u")
# The detector's hold node starts above its settled level, because the detector pulls it down
# within a few ns but its pull-up lifts it only with 5 ns.
HOLD_START = 0.5               # V below vdd, with nothing carried; the hold settles about 0.5 to 0.7 V below
DETECTOR_LIFT = 0.4            # va sits this share of vdd - vh above the hold node
HOLD_ABOVE = 0.02              # V above the carried level
# The core's bias nets and the AC-coupled inputs on the tank settle over 10 to 20 ns under a
# large swing (the varactor's plates move by about 15 mV), so each forced run after the first two
# starts them where the nearest live run left them, and kicks the tank to that run's swing. The
# core's nets are named as the netlist that the bench is given names them.
CARRIED_LOADS = ([f"v(xdut.xsample_e.{node})" for node in ("ap", "an", "hp", "hn")]
                 + [f"v(xdut.xdiv2.{node})" for node in ("ckp", "ckn")]
                 + [f"v(xdut.xbuf.{node})" for node in ("gp", "gn", "vcm")])
# These runs, and the model's fit, hold the reference high. A clocked early sampler pulls a
# free-running tank by up to about 150 ppm at the beat of the tank against the reference's
# harmonics, and its kicks at the reference rate step the phase, so a window's frequency moved by
# about 80 ppm from one window to the next. Transistor and model tank are fitted under the same
# held load; in the settling and transistor runs the clocked sampler acts on both alike, and the
# probe finds the resting vt with it.
FIT_REFERENCE_HZ = None
FIT_WINDOW = 4e-9              # each of the last two, their change is the settling figure
FIT_DRIFT_LIMIT = 2e-5         # relative frequency change between the two windows
VT_LOW, VT_HIGH = 0.6, 0.68    # the fit's two tuning voltages, the first near the typical operating point
VT_NEEDED = (0.45, 0.75)       # a code whose target lies outside this is not kept
CODE_GUESS = {"typ": 28, "slow": 17, "fast": 42}   # the codes that CI chose on the 600 fF core
NOMINAL_GAIN = -140e6          # Hz/V, only to pick the next code to try
BAND_STEP = 2.7e-3             # nominal relative band step, only to pick the next code to try
CODE_TRIES = 3

# MODEL FIT
MODEL_STOP = 8e-9
MODEL_WINDOW = 4e-9
MODEL_TOLERANCE = 2e-5
MODEL_TRIES = 8
# first guess: as fitted at typical on the 600 fF core
MODEL_GUESS = {"c0": 0.6705e-12, "cv": 0.03358e-12, "i0_per_volt": 1.367e-3}

# PROBE
# One run of the settling deck with the pump held shows where the tracking loop will rest: the tank
# settles where the injection alone holds it, and on its way there the centre detector's hold nodes,
# read just before its clock, cross at the null, and the decisions turn. The resting vt follows
# from the injection's strength and the oscillator's gain, and both settling runs start
# PRESET_STEP above it. The decay steps by up to 2 ps a cycle where it passes the turn, so the
# second probe, started at the first one's estimate, places it again.
PROBE_CYCLES = 14
PROBE_START = -10e-12          # the probe's tank meets the first pulse 10 ps early, so its decay passes the null
HELD_LEAD = 5e-12              # hold nodes read this long before sck_c rises
PRESET_STEP = 1.0e-3
PROBES = 2

# SETTLING RUNS
STARTS = (0.2, 0.3)            # pulse centroid after a rising tank crossing, in periods
AGREEMENT = 2e-4               # relative frequency between the presets of the agreement run
START_LIMITS = (0.15, 0.35)
SETTLE_LEAST = 24              # reference cycles before the first look
SETTLE_PAUSE = 4               # cycles between looks
SETTLE_MOST = 112              # cycles; a run not settled by then fails
CONFIRM = 4                    # cycles that must pass after the settling point
WINDOW_TIME_CONSTANTS = 3.0    # settling window in injection time constants
WINDOW_LEAST = 8
PULL_IN_TIME_CONSTANTS = 3.0   # the pump is held this many injection time constants
ERROR_TOLERANCE = 0.2e-12      # consecutive window means agree to 0.2 ps
RATIO_MOST = 0.8               # a decay slower than this a step is taken at its mean, not extrapolated
VT_TOLERANCE = 1e-3            # consecutive window means of vt agree to 1 mV
SLIP_LIMIT = 1.0 / 8           # of a tank period, any cycle

# INJECTED AMPLITUDE DETECTOR
# Each pulse dips the swing, so the amplitude detector reads lower with injection on and the
# integrator settles at another point. Two runs of the transistor oscillator and injector with the
# integrator held at its free-running state read that move: one held near the decisions' turn (the
# bench moves the held vt between looks until it is there), one detuned past the hold range. The
# integrator's preset in the transistor run is the free-running u plus the held run's move over
# the forced runs' slope.
INJECTED_LEAST = 16            # cycles before the first look: a kick's recovery, as RECOVERY
INJECTED_PAUSE = 4             # cycles between looks
INJECTED_MOST = 32
LOOK = 4                       # cycles averaged at a look
PLACE_TOLERANCE = 0.5e-12      # a held error this close to its target needs no move
REST_TOLERANCE = 0.2e-12       # change of the held error between two looks at rest
CAPTURE = 6                    # cycles in which the first pulses capture a kicked tank, left out of slip tests
DRIFT_MOVE = 0.3e-12           # a look still moving faster than this a cycle, not decaying, waits
SLIP_DETUNE = 4e-3             # relative, about twice the widest hold range
SLIP_CYCLES = 24
SLIP_FROM = 8                  # cycles left out of the slipping run's mean
VT_RANGE = (0.25, 0.95)        # the pump's range; every vt the bench sets is kept inside it

# TRANSISTOR RUN
# A kick leaves the tank thousands of ppm off between pulses for about 15 cycles while the gate
# bias follower recovers, so the pump stays held until the run has come to rest at its own step.
# The integrator is held too, and moved between looks until the detector reads its free-running
# rest, vt taking back each move's pull, so the slow integrator is released at rest. The detector
# takes about ten cycles to follow a move of u, through the gate bias follower, so each move waits
# for it. The bench holds the tank PLACE_OFFSET from the decisions'
# turn, on a side where the held decisions agree, and releases the pump and the integrator, so
# the first live cycles show the corrections' sign; once the decisions have stayed one-sided
# for ASSIST_AFTER cycles it holds vt for one look at a value that moves the tank ASSIST_STEP
# toward them, and releases again. The last JUDGED live cycles are judged.
RECOVERY = 16
U_TOLERANCE = 25e-6            # relative frequency that the detector's distance from rest may be worth, half the lock test's
U_MOVES = 3
VA_REST = 0.05e-3              # V, change of the detector's output between two looks at rest
VA_LOOKS = 5                   # looks at most after a move of u, about 20 cycles
SLOPE_RANGE = (0.25, 4.0)      # a measured slope this many times the forced runs' one is kept
PLACE_OFFSET = 0.5e-12         # about ten live cycles of the pump's corrections
PLACE_MOVES = 6
ASSIST_AFTER = 12              # one-sided live cycles before the bench helps
ASSIST_STEP = 0.5e-12
TRANSISTOR_MOST = 120
JUDGED = 10
BALANCE = 2                    # centre decisions, early less late, over the judged cycles
DRIFT_LIMIT = 0.1e-12          # mean phase movement a cycle over the judged cycles
SIGN_LEAST = 3                 # one-sided live cycles that show the corrections' sign
AGREEMENT_LIMIT = 1e-12        # settling runs against the transistor run
INTEGRATOR_LIMIT = 50e-6       # relative frequency that the integrator's input error is worth
HOLD_CONDUCTANCE = 10e-3       # S onto the filter node while vt is held, 1.4 ns with its 14 pF
HOLD_SMOOTH = 100e-12          # s, the held values and the hold's switch move through this RC
HOLD_ON = "vhold_on"
HOLD_VT = "vhold_vt"
HOLD_U_ON = "vhold_uon"
HOLD_U = "vhold_u"
HOLD_SOURCE = "v.xdut.xpump.vhold"

SAVED = ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.injp)", "v(xdut.vt)", "v(op)", "v(on)",
         "v(d16)", "v(ref)", "v(sign_c)", "v(sign_e)", "i(vdd)", "v(xdut.xvco.va)", "v(xdut.xvco.xafl.u)",
         REFERENCE_NODE]
SETTLE_SAVED = ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.injp)", "v(xdut.vt)", "v(sign_c)", "v(sign_e)"]


class LoopError(RuntimeError):
    pass


# NETLISTS

def oscillator_model(params):
    """Fitted stand-in for the vco level: the coil model, a fixed and a tuned capacitance, a limiting
    negative conductance and the core's own injection pair and window switches."""
    return "\n".join([
        ".subckt vco_model tp tn vt b5 b4 b3 b2 b1 b0 injp inj_en hp hn vb ib1 ib2 vdd vss",
        "xcoil tp tn vdd coil_pi",
        f"cfix_p tp vss {params['c0']:.6e}",
        f"cfix_n tn vss {params['c0']:.6e}",
        f"btune_p tp vss i = {params['cv']:.6e} * (v(vt) - {VT_LOW}) * ddt(v(tp))",
        f"btune_n tn vss i = {params['cv']:.6e} * (v(vt) - {VT_LOW}) * ddt(v(tn))",
        f"bactive tp tn i = -{params['i0']:.6e} * tanh(v(tp, tn) / {params['i0'] * 150:.4f})",
        "xinjection tp tn injp hp hn vdd vss injection_network",
        "cvt vt vss 72.5f",
        "rib1 ib1 vss 25k",
        "rib2 ib2 vss 25k",
        ".ends vco_model", ""])


def carried(setup):
    """Nodes whose time means carry a settled state from one run into the next."""
    if not hasattr(setup, "carried"):
        core = toplevel.internal_nodes("vco_core", setup.netlist)
        setup.carried = [f"v(xdut.xvco.xcore.{node})" for node in core] + CARRIED_LOADS
    return setup.carried


def clamp_vt(vt):
    """vt kept inside the pump's range."""
    if not math.isfinite(vt):
        raise LoopError("a vt estimate is not finite")
    return min(max(vt, VT_RANGE[0]), VT_RANGE[1])


def kick(at, scale=1.0):
    """Differential current pulse into the tank at time at."""
    return (f"ikick xdut.tn xdut.tp pulse(0 {KICK_CURRENT * scale:.5e} {at:.6e} 5p 5p "
            f"{KICK_WIDTH - 5e-12:.4e} 1)")


def settings(setup, name, top, code, vt0, enable_at, stop, step, models="", tstart=0.0, saved=SAVED,
             initial=None, control=True, reference_hz=REFERENCE_HZ, pump_at=None, reference_delay=REFERENCE_DELAY):
    """Deck around a variant of the top level; vt and the filter node start at vt0 unless the
    variant holds vt itself."""
    values = dict(initial or {})
    if top != "fit_top":
        values.update({"v(xdut.vt)": vt0, "v(xdut.xpump.fc)": vt0})
    return toplevel.deck(setup, top, code, enable_at, stop, step, models=models, tstart=tstart, saved=saved,
                         reference_delay=reference_delay, reference_hz=reference_hz, initial=values,
                         title=f"* altinject loop, {name}", control=control, pump_at=pump_at)


def simulate(setup, name, *args, **kwargs):
    folder = setup.workdir / name
    text = settings(setup, name, *args, **kwargs)
    kit.run(text, folder, name)
    return raw.read(folder / "run.raw")


def tank(data):
    return data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"]


# AMPLITUDE LOOP STATE AND OSCILLATOR FIT

FIT_TOP = {"cp_lpf": "cp_hold", "tspc_div8": "tspc_div8_model", "tspc_div4": "tspc_div4_model"}
MODEL_FIT_TOP = dict(FIT_TOP, vco="vco_model", div2_cml="div2_model")
SETTLING_TOP = {"vco": "vco_model", "div2_cml": "div2_model", "tspc_div8": "tspc_div8_model",
                "tspc_div4": "tspc_div4_model"}


def fit_top(vt, model=""):
    # The injector stays in, with injection off, because its driver's hold on the injection pair's
    # gates moves the tank frequency by about 0.2 %.
    return model + "\n" + toplevel.variant("fit_top", MODEL_FIT_TOP if model else FIT_TOP,
                                           {"cp_hold": f"vhold={vt:.6f}"})


def kick_phase(time, diff, kicked_at, first_edge=FIRST_EDGE):
    """Tank phase after a kick at kicked_at, in cycles (0 to 1), as the crossings before the first
    reference edge show it, and the period there."""
    rises = wave.crossings(time, diff, 0.0, "rise", hysteresis=0.05)
    share, period = lock.phase_after_rise(rises, kicked_at, first_edge - PHASE_LEAD, first_edge)
    return float((1.0 - share) % 1.0), period


def hold_preset(vdd, hold):
    """Detector hold node and va at the operating point for a hold node preset to hold."""
    return {STATE_NODES["vh"]: hold, STATE_NODES["va"]: hold + DETECTOR_LIFT * (vdd - hold)}


def forcing(vgb, vls, vdd):
    """Sources that hold both actuators, with their drivers idle."""
    lines = [f"vforce xdut.xvco.vgb 0 {vgb:.5f}", f"vforce_loss xdut.xvco.vls 0 {vls:.5f}"]
    lines += [f"vidle{index} {node} 0 {vdd:.5f}" for index, node in enumerate(DRIVERS_OFF)]
    return "\n" + "\n".join(lines) + "\n"


def loss_floor(break_point, vdd):
    """The lowest setting u, where the loss drive reaches the supply."""
    return break_point - (vdd - LOSS_START) / LOSS_SLOPE


def actuators(u, break_point, vdd):
    """Gate bias and loss drive that the setting u stands for."""
    if u >= break_point:
        return u, 0.0
    return break_point, min(vdd, LOSS_START + LOSS_SLOPE * (break_point - u))


def loop_preset(u, break_point, vdd):
    """Amplitude loop nodes for a settled loop at setting u: the integrator and its zero at u,
    and the actuators that u stands for."""
    vgb, vls = actuators(u, break_point, vdd)
    return {STATE_NODES["vgb"]: vgb, STATE_NODES["u"]: u, STATE_NODES["zero"]: u, STATE_NODES["vls"]: vls,
            STATE_NODES["drive"]: vgb}


def break_level(setup, code, vt):
    """The break point at the operating point, with both actuators held."""
    models = fit_top(vt) + forcing(setup.vdd, 0.0, setup.vdd)
    data = simulate(setup, f"break_{code}", "fit_top", code, vt, NEVER, BREAK_STOP, STEP_COARSE, models=models,
                    saved=[BREAK_NODE], initial=hold_preset(setup.vdd, setup.vdd - HOLD_START),
                    reference_hz=FIT_REFERENCE_HZ)
    return float(data[BREAK_NODE][0])


def means(data, nodes, start, stop=None):
    """Time means of the nodes from start to stop (default: the record's end)."""
    return {node: wave.time_mean(data["time"], data[node], start, stop) for node in nodes}


def local_slopes(points, bias):
    """Slopes of the detector's output and of the frequency against the setting u, from the two
    live forced runs nearest bias whose settings differ."""
    live = sorted((p for p in points if p["alive"] and "frequency" in p), key=lambda p: abs(p["bias"] - bias))
    for first in live:
        for second in live:
            if abs(second["bias"] - first["bias"]) > 1e-4:
                span = second["bias"] - first["bias"]
                return dict(va=(second["va"] - first["va"]) / span,
                            frequency=(second["frequency"] - first["frequency"]) / span)
    raise LoopError("fewer than two live forced runs at different settings to take slopes from")


def forced_run(setup, name, code, vt, u, break_point, nearest=None):
    """The transistor oscillator with its actuators held at setting u: amplitude, the detector's
    output and its distance from the integrator's reference, and the frequency over the last
    window."""
    saved = ["v(xdut.tp)", "v(xdut.tn)", REFERENCE_NODE, *STATE_NODES.values(), *carried(setup)]
    initial, scale = {}, 1.0
    hold = setup.vdd - HOLD_START
    if nearest:
        initial.update(nearest["carried"])
        hold = min(hold, nearest["vh"] + HOLD_ABOVE)
        scale = nearest["amplitude"] / nearest["kicked"] * nearest["scale"]
    initial.update(hold_preset(setup.vdd, hold))
    vgb, vls = actuators(u, break_point, setup.vdd)
    models = fit_top(vt) + forcing(vgb, vls, setup.vdd) + kick(KICK_EARLIEST, scale)
    data = simulate(setup, name, "fit_top", code, vt, NEVER, FORCED_STOP, STEP_COARSE,
                    models=models, saved=saved, initial=initial, reference_hz=FIT_REFERENCE_HZ)
    time, diff = tank(data)
    mids, amplitudes = wave.envelope(time, diff)
    alive = len(amplitudes) > 8 and float(np.mean(amplitudes[-4:])) > DEAD
    start = FORCED_STOP - FIT_WINDOW
    late = means(data, [STATE_NODES["va"], STATE_NODES["vh"], REFERENCE_NODE], start)
    va = late[STATE_NODES["va"]]
    result = dict(bias=u, vgb=vgb, vls=vls, vt=vt, alive=alive, va=va, vh=late[STATE_NODES["vh"]], scale=scale,
                  carried_from=nearest is not None,
                  amplitude=float(np.mean(amplitudes[mids >= start])) if alive else 0.0,
                  residual=va - late[REFERENCE_NODE])
    if alive:
        result.update(frequency=wave.trap_corrected(wave.frequency(time, diff, start=start), STEP_COARSE),
                      kicked=float(np.mean(amplitudes[:2])), carried=means(data, carried(setup), start))
    return result


def next_bias(points, vdd, floor=-np.inf):
    """The next gate bias to try, or None once the equilibrium is found.

    points are forced runs; the residual falls as the bias rises. The two live runs nearest the
    equilibrium give a secant step, runs that started from an earlier run's state first, because
    the hold node of a run started from nothing may not have settled. A dead tank needs more bias,
    whatever its residual, so its side of a bracket is bisected."""
    live = sorted((p for p in points if p["alive"]),
                  key=lambda p: (not p.get("carried_from", True), abs(p["residual"])))
    if any(abs(p["residual"]) < FORCED_TOLERANCE for p in live):
        return None
    above = sorted((p for p in points if not p["alive"] or p["residual"] > 0), key=lambda p: p["bias"])
    below = sorted((p for p in points if p["alive"] and p["residual"] <= 0), key=lambda p: p["bias"])
    if above and below and above[-1]["alive"] and below[0]["bias"] - above[-1]["bias"] < FORCED_BRACKET:
        return None
    guess = None
    if len(live) >= 2 and live[0]["residual"] != live[1]["residual"]:
        first, second = live[0], live[1]
        guess = first["bias"] - first["residual"] * (second["bias"] - first["bias"]) / (second["residual"] - first["residual"])
    if above and below:
        low, high = above[-1]["bias"], below[0]["bias"]
        if guess is None or not low < guess < high or not above[-1]["alive"]:
            guess = 0.5 * (low + high)
        return guess
    if not below:
        highest = max(p["bias"] for p in points)
        if highest >= vdd - 1e-6:
            return "dead" if not live else "rail"
        return min(guess if guess is not None and guess > highest else highest + 0.08, vdd)
    lowest = min(p["bias"] for p in points)
    if lowest <= floor + 1e-6:
        return "loss"
    return max(guess if guess is not None and guess < lowest else lowest - 0.08, floor)


def equilibrium(points):
    """Gate bias at the amplitude loop's equilibrium and the live run nearest it: between the two
    live runs that bracket it most closely, or at a run that meets it."""
    above = [p for p in points if p["alive"] and p["residual"] > 0]
    below = [p for p in points if p["alive"] and p["residual"] <= 0]
    if above and below:
        low = max(above, key=lambda p: p["bias"])
        high = min(below, key=lambda p: p["bias"])
        if high["bias"] > low["bias"]:
            share = low["residual"] / (low["residual"] - high["residual"])
            bias = low["bias"] + share * (high["bias"] - low["bias"])
            return bias, min((low, high), key=lambda p: abs(p["bias"] - bias))
    met = [p for p in points if p["alive"] and abs(p["residual"]) < FORCED_TOLERANCE]
    if not met:
        live = [p for p in points if p["alive"]]
        holds = ""
        if live:
            lowest = min(live, key=lambda p: p["bias"])
            dead = [p["bias"] for p in points if not p["alive"] and p["bias"] < lowest["bias"]]
            holds = (f"; the tank held a kick at {lowest['bias']:.4f} V with {lowest['amplitude']:.3f} V of swing"
                     + (f" and died at {max(dead):.4f} V" if dead else ""))
        raise LoopError(f"no forced run met or bracketed the amplitude loop's equilibrium{holds}")
    nearest = min(met, key=lambda p: abs(p["residual"]))
    return nearest["bias"], nearest


def amplitude_state(setup, code, vt, report):
    """Forced runs at one tuning voltage until two live runs bracket the amplitude loop's
    equilibrium closely or one meets it; the estimate, and the live run nearest it."""
    tag = f"forced_{code}"
    break_point = break_level(setup, code, vt)
    floor = loss_floor(break_point, setup.vdd)
    with ThreadPoolExecutor(2) as pool:
        points = list(pool.map(lambda item: forced_run(setup, f"{tag}_{item[0]}", code, vt, break_point + item[1], break_point),
                               enumerate(FORCED_FIRST[setup.corner])))
    while len(points) < FORCED_RUNS:
        bias = next_bias(points, setup.vdd, floor)
        if bias is None:
            break
        if bias == "dead":
            raise LoopError(f"the tank does not hold a kick with the pair's gate bias at the supply "
                            f"({setup.vdd} V)")
        if bias == "loss":
            raise LoopError("the tank stays above its target with the loss drive at the supply")
        if bias == "rail":
            break
        live = [point for point in points if point["alive"]]
        nearest = min(live, key=lambda point: abs(point["bias"] - bias)) if live else None
        points.append(forced_run(setup, f"{tag}_{len(points)}", code, vt, bias, break_point, nearest))
    report(f"  break point {break_point:.4f} V")
    for point in points:
        report(f"  gate bias held at {point['vgb']:.4f} V, loss drive {point['vls']:.4f} V: amplitude "
               f"{point['amplitude']:.3f} V, va {point['va']:.4f} V, residual {point['residual'] * 1e3:+.1f} mV")
    rail = next_bias(points, setup.vdd, floor) == "rail"
    if rail:
        # The target lies above what the pair gives at the supply, so the integrator rests at
        # its rail and the closed fit run settles it there.
        nearest = max((point for point in points if point["alive"]), key=lambda point: point["bias"])
        bias = nearest["bias"]
        report("  the tank stays under its target with the gate bias at the supply: the amplitude loop rests at its rail")
    else:
        bias, nearest = equilibrium(points)
    vgb, vls = actuators(bias, break_point, setup.vdd)
    slopes = local_slopes(points, bias)
    report(f"  amplitude loop equilibrium near gate bias {vgb:.4f} V, loss drive {vls:.4f} V; detector output "
           f"{slopes['va']:+.3f} mV and frequency {slopes['frequency'] / 1e9:+.3f} MHz per mV of u there")
    return bias, break_point, nearest, slopes, rail


def fit_record(data, stop):
    """Frequency (continuous) over the window ending at stop, its change from the window before,
    the amplitude there and the kick phase, from a fit run's record."""
    time, diff = tank(data)
    mids, amplitudes = wave.envelope(time, diff)
    if len(amplitudes) < 8 or np.mean(amplitudes[-4:]) < DEAD:
        raise LoopError("the tank does not oscillate with the amplitude loop closed")
    previous = wave.frequency(time, diff, start=stop - 2 * FIT_WINDOW, stop=stop - FIT_WINDOW)
    frequency = wave.frequency(time, diff, start=stop - FIT_WINDOW)
    return dict(frequency=wave.trap_corrected(frequency, STEP_COARSE), drift=frequency / previous - 1,
                amplitude=float(np.mean(amplitudes[mids >= stop - FIT_WINDOW])),
                theta=kick_phase(time, diff, KICK_EARLIEST)[0])


def closed_fit_run(setup, name, code, vt, initial, stop, longest, kick_scale, bound):
    """The transistor oscillator with its amplitude loop closed from the preset initial, run to
    stop and then on by FIT_EXTEND until the frequency change between its last two windows is
    within bound or the run reaches longest; its figures and the state that the loop ends in."""
    saved = ["v(xdut.tp)", "v(xdut.tn)", *STATE_NODES.values(), *carried(setup)]
    text = settings(setup, name, "fit_top", code, vt, NEVER, longest, STEP_COARSE,
                    models=fit_top(vt) + "\n" + kick(KICK_EARLIEST, kick_scale), saved=saved, initial=initial,
                    reference_hz=FIT_REFERENCE_HZ, control=False)
    run = kit.PausedRun(text, setup.workdir / name, name, saved)
    try:
        while True:
            data = run.advance(stop)
            figures = fit_record(data, stop)
            if abs(figures["drift"]) <= bound or stop + FIT_EXTEND > longest + 1e-15:
                break
            stop += FIT_EXTEND
    finally:
        run.close()
    end = means(data, [*STATE_NODES.values(), *carried(setup)], stop - FIT_WINDOW)
    return dict(figures, vt=vt, window=FIT_WINDOW, end=end, stop=stop, bound=bound,
                vgb_move=end[STATE_NODES["vgb"]] - initial[STATE_NODES["vgb"]])


def fit(setup, report):
    """Band code, the amplitude loop's settled state at two tuning voltages, and the transistor
    oscillator's frequency there with its settling figure."""
    code = CODE_GUESS[setup.corner]
    for attempt in range(CODE_TRIES):
        report(f"amplitude loop equilibrium, code {code}, vt {VT_LOW} V (gate bias held, "
               f"{1 / (STEP_COARSE * TARGET_HZ):.0f} points a cycle):")
        bias, break_point, nearest, slopes, rail = amplitude_state(setup, code, VT_LOW, report)
        needed = VT_LOW + (TARGET_HZ - nearest["frequency"]) / NOMINAL_GAIN
        if VT_NEEDED[0] <= needed <= VT_NEEDED[1] or attempt == CODE_TRIES - 1:
            break
        code = min(max(code + round(math.log(nearest["frequency"] / TARGET_HZ) / BAND_STEP), 0), 63)

    # The forced runs' short records leave the varactor's plates well off their level after the
    # kick (50 mV, 12 ns to recover through 50 kohm), so the first fit run starts every other node
    # from the operating point.
    scale = nearest["amplitude"] / nearest["kicked"] * nearest["scale"]
    initial = loop_preset(bias - FIT_BELOW, break_point, setup.vdd)
    initial.update(hold_preset(setup.vdd, nearest["vh"] + HOLD_ABOVE))
    first = closed_fit_run(setup, "fit_settle", code, VT_LOW, initial, FIT_SETTLE, FIT_LONGEST, scale,
                           FIT_DRIFT_LIMIT)
    second = closed_fit_run(setup, "fit_step", code, VT_HIGH, first["end"], FIT_STOP, FIT_LONGEST, scale,
                            RUN_ON_SHARE * GAIN_TOLERANCE * abs(first["frequency"] - frequency_guess(first, NOMINAL_GAIN))
                            / first["frequency"] / 4)
    states = [first, second]
    for state in states:
        report(f"transistor oscillator, code {code}, vt {state['vt']} V, amplitude loop closed for "
               f"{state['stop'] * 1e9:g} ns: {state['frequency'] / 1e9:.5f} GHz (continuous), amplitude "
               f"{state['amplitude']:.3f} V, gate bias {state['end'][STATE_NODES['vgb']]:.4f} V (moved "
               f"{state['vgb_move'] * 1e3:+.2f} mV), frequency change between its last two windows of "
               f"{state['window'] * 1e9:.2f} ns {state['drift'] * 1e6:+.2f} ppm (run on to {state['bound'] * 1e6:.0f} ppm)")
    print(f"fit_drift_ppm = {abs(first['drift']) * 1e6:.2f}")
    if abs(first["drift"]) > FIT_DRIFT_LIMIT:
        raise LoopError(f"the transistor oscillator's fit has not settled: {first['drift'] * 1e6:+.1f} ppm between "
                        f"its last two windows against {FIT_DRIFT_LIMIT * 1e6:g} ppm")
    gain = (second["frequency"] - first["frequency"]) / (VT_HIGH - VT_LOW)
    unsettled = 4 * abs(second["drift"]) * second["frequency"] / abs(second["frequency"] - first["frequency"])
    report(f"oscillator gain {gain / 1e6:.1f} MHz/V, the step run's remaining movement about "
           f"{unsettled * 100:.1f} % of the step (bound {GAIN_TOLERANCE * 100:g} %)")
    if unsettled > GAIN_TOLERANCE:
        raise LoopError(f"the step run moves too much to read the gain: {unsettled * 100:.1f} % of the step")
    if gain >= 0:
        raise LoopError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not negative")
    needed = VT_LOW + (TARGET_HZ - first["frequency"]) / gain
    if not 0.25 <= needed <= 0.95:
        raise LoopError(f"code {code} needs vt {needed:.3f} V, outside the pump's range")
    thetas = np.exp(2j * np.pi * np.array([state["theta"] for state in states]))
    return dict(code=code, gain=gain, f_low=first["frequency"], f_high=second["frequency"], states=states,
                break_point=break_point, slopes=slopes, rail=rail,
                theta=float(np.angle(np.mean(thetas)) / (2 * np.pi) % 1.0),
                amplitude=0.5 * (first["amplitude"] + second["amplitude"]), kick_scale=scale)


def frequency_guess(state, gain):
    """Frequency at VT_HIGH from the fit's first point along gain, only to bound the second run."""
    return state["frequency"] + gain * (VT_HIGH - VT_LOW)


def settled_state(oscillator, vt):
    """Every preset node at vt, between the states that the fit's two runs ended in."""
    low, high = oscillator["states"]
    share = (vt - VT_LOW) / (VT_HIGH - VT_LOW)
    return {node: low["end"][node] + share * (high["end"][node] - low["end"][node]) for node in low["end"]}


def frequency_at(vt, oscillator, step):
    """Free-running frequency at vt as a run at this step shows it."""
    true = oscillator["f_low"] + oscillator["gain"] * (vt - VT_LOW)
    return wave.trap_simulated(true, step)


def vt_for(offset, oscillator, step):
    """vt at which a run at this step shows the target frequency times (1 + offset)."""
    wanted = wave.trap_corrected(TARGET_HZ * (1 + offset), step)
    return VT_LOW + (wanted - oscillator["f_low"]) / oscillator["gain"]


# MODEL FIT

def model_run(setup, name, code, vt, models, kick_scale):
    data = simulate(setup, name, "fit_top", code, vt, NEVER, MODEL_STOP, STEP_SETTLE,
                    models=fit_top(vt, models) + "\n" + kick(KICK_EARLIEST, kick_scale),
                    saved=["v(xdut.tp)", "v(xdut.tn)"], reference_hz=FIT_REFERENCE_HZ)
    time, diff = tank(data)
    last = time >= MODEL_STOP - MODEL_WINDOW
    _, amplitudes = wave.envelope(time[last], diff[last])
    if len(amplitudes) < 8 or np.median(amplitudes) < DEAD:
        raise LoopError(f"{name}: the model tank does not oscillate")
    theta, _ = kick_phase(time, diff, KICK_EARLIEST)
    return wave.frequency(time[last], diff[last]), float(np.median(amplitudes)), theta


def fit_model(setup, oscillator, report):
    """Model parameters whose tank, at the settling step, shows the transistor oscillator's
    frequency at both fit points and its amplitude; and the model's kick phase."""
    targets = {vt: frequency_at(vt, oscillator, STEP_SETTLE) for vt in (VT_LOW, VT_HIGH)}
    amplitude = oscillator["amplitude"]
    params = {"c0": MODEL_GUESS["c0"], "cv": MODEL_GUESS["cv"], "i0": MODEL_GUESS["i0_per_volt"] * amplitude}
    for attempt in range(MODEL_TRIES):
        models = oscillator_model(params)
        with ThreadPoolExecutor(2) as pool:
            (m_low, a_low, theta), (m_high, _, _) = pool.map(
                lambda item: model_run(setup, f"model{attempt}_{item[0]}", oscillator["code"], item[1], models,
                                       oscillator["kick_scale"]),
                enumerate((VT_LOW, VT_HIGH)))
        error = max(abs(m_low / targets[VT_LOW] - 1), abs(m_high / targets[VT_HIGH] - 1))
        report(f"model {attempt}: {m_low / 1e9:.5f} and {m_high / 1e9:.5f} GHz, amplitude {a_low:.3f} V, "
               f"largest frequency error {error * 100:.4f} %")
        if error < MODEL_TOLERANCE and abs(a_low / amplitude - 1) < 0.05:
            return params, theta
        # 1/f^2 is linear in the tank capacitance: solve for the parasitic part and the gain
        x_low, x_high = m_low ** -2, m_high ** -2
        scale = (x_high - x_low) / (params["cv"] * (VT_HIGH - VT_LOW))
        parasitic = x_low / scale - params["c0"]
        params["c0"] = targets[VT_LOW] ** -2 / scale - parasitic
        params["cv"] = (targets[VT_HIGH] ** -2 - targets[VT_LOW] ** -2) / (scale * (VT_HIGH - VT_LOW))
        params["i0"] *= amplitude / a_low
    raise LoopError(f"the oscillator model did not fit in {MODEL_TRIES} tries")


# PLACEMENT

def injection_latency(setup, name):
    """Start of the reference source's rising edge to the injection pulse's centre, from the
    injector alone with its real load."""
    folder = setup.workdir / name
    vdd = setup.vdd
    source_start = 1e-9
    pair = [f".include {toplevel.INJECTION_NETWORK}", "xload tank_p tank_n injp hp hn vdd 0 injection_network"]
    text = "\n".join([
        "* injector latency", setup.source(), f".include {toplevel.STDCELL}",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} {source_start:.3e} 50p 50p {REFERENCE / 2 - 50e-12:.6e} {REFERENCE:.6e})",
        "rref ref_src ref 50",
        toplevel.driver("inj_en", 1, vdd),
        "xinj ref inj_en injp sck_c sck_e refo vdd 0 inj",
        *pair,
        f"vtank_p tank_p 0 {vdd}", f"vtank_n tank_n 0 {vdd}",
        "cw_injp injp 0 3f",
        ".option method=trap", ".save v(ref) v(injp)",
        f".tran {STEP_FINE:.4e} 4n 0 {STEP_FINE:.4e}",
        ".control\nrun\nset filetype=binary\nwrite run.raw\n.endc\n.end\n"])
    kit.run(text, folder, "latency")
    data = raw.read(folder / "run.raw")
    centres = lock.pulse_centres(data["time"], data["v(injp)"])
    return float(centres[0] - source_start)


def kick_time(theta, frequency, crossing):
    """Kick time that puts a rising tank crossing at crossing, for a tank whose rising crossings
    follow a kick at K at K + (theta + n) / frequency; the earliest at or after KICK_EARLIEST."""
    if not 0 <= theta < 1 or frequency <= 0:
        raise LoopError("kick phase must lie in 0 to 1 and the frequency be positive")
    period = 1 / frequency
    offset = (crossing - KICK_EARLIEST - theta * period) % period
    return KICK_EARLIEST + offset


# SETTLING RUN

def cycle_means(time, value, centres):
    """Mean of value over one reference period around each centre, which removes the tank-rate
    ripple that an instant sample would alias while the tank slips."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    low, high = centres - 0.5 * REFERENCE, centres + 0.5 * REFERENCE
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


def cycles(data, vdd):
    """Per-cycle phase error against each pulse's centre on injp, vt and early/late decisions."""
    time, diff = tank(data)
    period = 1 / TARGET_HZ
    centres = lock.pulse_centres(time, data["v(xdut.injp)"])
    centres = centres[centres > ENABLE_AT]
    zero = wave.crossings(time, diff, 0.0, "both", hysteresis=0.05)
    before, after = lock.phase_errors(centres, zero, period)
    # cycle k is pulse k+1: its crossing seen from before the pulse and from after it
    error = 0.5 * (before[:-1] + after[1:])
    middles = centres[1:-1]
    vt = cycle_means(time, data["v(xdut.vt)"], middles)
    # decisions are read at the reference's falling edge, half a cycle after each pulse
    reading = middles + 0.5 * REFERENCE
    sign_c = np.interp(reading, time, data["v(sign_c)"]) > vdd / 2
    sign_e = np.interp(reading, time, data["v(sign_e)"]) > vdd / 2
    rises = wave.crossings(time, diff, 0.0, "rise", hysteresis=0.05)
    return dict(centres=centres, error=error, before=before[:-1], vt=vt, early=sign_c ^ sign_e, rises=rises)


def time_constant_cycles(tau, count):
    """Whole reference cycles covering count injection time constants of tau cycles."""
    if not tau > 0:
        raise LoopError("the injection time constant must be positive")
    return int(math.ceil(count * tau))


def settle_window(tau):
    """Settling window in cycles, from the injection's time constant."""
    return max(WINDOW_LEAST, time_constant_cycles(tau, WINDOW_TIME_CONSTANTS))


def settling_test(record, window, earliest=0):
    """The settling point of the record so far, or None; the record must run two windows past
    cycle earliest, where the pump starts."""
    if len(record["error"]) < earliest + 2 * window:
        return None
    settled = lock.settle_index(record["error"], record["vt"], record["early"], window, ERROR_TOLERANCE,
                                VT_TOLERANCE, SLIP_LIMIT / TARGET_HZ)
    if settled is not None and settled > len(record["error"]) - CONFIRM:
        return None
    return settled


def held_nodes(data, centres):
    """hp - hn just before the centre detector's clock after each pulse centre."""
    time = data["time"]
    clocks = wave.crossings(time, data["v(xdut.sck_c)"], 0.5 * float(np.max(data["v(xdut.sck_c)"])), "rise")
    found = []
    for centre in centres:
        after = clocks[clocks > centre]
        if not len(after) or after[0] - centre > REFERENCE / 2:
            raise LoopError(f"no detector clock within half a cycle of the pulse at {centre:.4e} s")
        moment = after[0] - HELD_LEAD
        found.append(np.interp(moment, time, data["v(xdut.hp)"]) - np.interp(moment, time, data["v(xdut.hn)"]))
    return np.array(found)


def detector_null(errors, held):
    """Phase error at which the hold nodes cross, from a straight line through (error, hp - hn)."""
    errors = np.asarray(errors, dtype=float)
    held = np.asarray(held, dtype=float)
    if errors.shape != held.shape or len(errors) < 4 or not np.all(np.isfinite(errors) & np.isfinite(held)):
        raise LoopError("the null needs at least four finite (phase error, hold difference) pairs")
    if np.ptp(errors) < 1e-12:
        raise LoopError("the phase errors span under 1 ps, too little to fit the detector's slope")
    slope, intercept = np.polyfit(errors, held, 1)
    if abs(slope) * np.ptp(errors) < 4 * np.std(held - (slope * errors + intercept)):
        raise LoopError("the hold difference does not follow the phase error")
    return float(-intercept / slope), float(slope)


def decision_null(errors, early):
    """Phase error at which the early/late decision turns, midway between the two cycles either
    side of the one turn in a record whose phase error moves one way."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=bool)
    if errors.shape != early.shape or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise LoopError("the decision null needs equal, finite records of phase error and decision")
    turns = np.nonzero(early[1:] != early[:-1])[0]
    if len(turns) != 1:
        raise LoopError(f"the early/late decision turned {len(turns)} times, once expected")
    index = int(turns[0])
    before, after = errors[index], errors[index + 1]
    if early[index] == (before > after):
        raise LoopError("the decision turned the wrong way for the way the phase error moved")
    return float(0.5 * (before + after))


def decay_limit(error, spacing=2):
    """Where a geometric decay ends, by Aitken's extrapolation from the record's last three values
    spacing cycles apart, lying no further beyond the last value than the record spans; None where
    the last values do not decay at a ratio under RATIO_MOST."""
    error = np.asarray(error, dtype=float)
    if len(error) < 2 * spacing + 1 or not np.all(np.isfinite(error)):
        raise LoopError("too short or unreadable a phase record to extrapolate")
    first, second, third = error[-1 - 2 * spacing], error[-1 - spacing], error[-1]
    step, last = second - first, third - second
    if step == 0 or not 0 < last / step <= RATIO_MOST:
        return None
    ratio = last / step
    span = float(np.ptp(error))
    return float(np.clip(third + last * ratio / (1 - ratio), third - span, third + span))


def held_phase(error, spacing=2, rest=ERROR_TOLERANCE):
    """Where a phase error decaying geometrically with the pump held will come to rest: its
    decay_limit, or the mean of its last three values spacing cycles apart once they lie within
    rest of each other or decay too slowly to extrapolate."""
    limit = decay_limit(error, spacing)
    if limit is not None:
        return limit
    error = np.asarray(error, dtype=float)
    first, second, third = error[-1 - 2 * spacing], error[-1 - spacing], error[-1]
    step, last = second - first, third - second
    if max(first, second, third) - min(first, second, third) <= rest or (step != 0 and 0 < last / step < 1):
        # A decay that has come to rest leaves only the tank's cycle-to-cycle scatter, about
        # 0.1 ps, whose differences have no sign to extrapolate by.
        return float(np.mean([first, second, third]))
    raise LoopError("the held phase error does not decay geometrically")


def look_phase(error, cycles=LOOK):
    """The held phase error that a record's last cycles point to: held_phase where it gives one,
    else the mean of the last cycles."""
    error = np.asarray(error, dtype=float)
    if len(error) < cycles or not np.all(np.isfinite(error)):
        raise LoopError("too short or unreadable a phase record to look at")
    try:
        return held_phase(error)
    except LoopError:
        return float(np.mean(error[-cycles:]))


def lag_per_volt(vt, oscillator, step):
    """How much later a free-running tank falls each reference cycle for each volt of vt."""
    return -DIVIDE * oscillator["gain"] / frequency_at(vt, oscillator, step) ** 2


def drift_vt(vt, error, oscillator, step):
    """vt that cancels the mean drift of a slipping phase record, its wraps taken out."""
    error = np.asarray(error, dtype=float)
    if len(error) < 3 or not np.all(np.isfinite(error)):
        raise LoopError("too short or unreadable a phase record to read a drift from")
    # The phase error is read at the crossing of either edge nearest the pulse, so it wraps every
    # half period.
    drift = np.polyfit(np.arange(len(error)), np.unwrap(error, period=0.5 / TARGET_HZ), 1)[0]
    return clamp_vt(vt - drift / lag_per_volt(vt, oscillator, step))


def place_vt(vt, error, since, target, tau, oscillator, step):
    """The next held vt of a placement, or None while the tank is still being pulled in: where the
    tank stops drifting while the record since the last move slips, else where the injection
    would hold the tank at target, once the last cycles move under DRIFT_MOVE a cycle or decay
    clearly enough to extrapolate."""
    recent = np.asarray(error[since:], dtype=float)
    if len(recent) > LOOK and slipping(recent):
        return drift_vt(vt, recent, oscillator, step)
    if len(recent) > LOOK and abs(phase_drift(recent[-LOOK - 1:])) > DRIFT_MOVE:
        limit = decay_limit(error)
        return None if limit is None else resting_vt(vt, limit, target, tau, oscillator, step)
    return resting_vt(vt, look_phase(error), target, tau, oscillator, step)


def resting_vt(vt, held_error, null, tau, oscillator, step):
    """vt at which the injection alone would hold the tank at the detector's null.

    In lock the tank that lags d a cycle when free is held where beta e = d + k, so moving vt moves
    the held phase by (dd/dvt) / beta."""
    if tau <= 0:
        raise LoopError("the injection time constant must be positive")
    beta = 1 - math.exp(-1 / tau)
    return clamp_vt(vt + (null - held_error) * beta / lag_per_volt(vt, oscillator, step))


def probe_run(setup, name, oscillator, models, latency, theta, vt, earlier_turn=None):
    frequency = frequency_at(vt, oscillator, STEP_SETTLE)
    kicked = kick_time(theta, frequency, FIRST_EDGE + latency + PROBE_START)
    stop = FIRST_EDGE + (PROBE_CYCLES + 2) * REFERENCE
    saved = SETTLE_SAVED + ["v(xdut.hp)", "v(xdut.hn)", "v(xdut.sck_c)"]
    data = simulate(setup, name, "settling_top", oscillator["code"], vt, ENABLE_AT, stop, STEP_SETTLE,
                    models=models + "\n" + kick(kicked, oscillator["kick_scale"]), saved=saved, pump_at=NEVER)
    record = cycles(data, setup.vdd)
    held = held_nodes(data, record["centres"][1:-1])
    held_error = held_phase(record["error"])
    tau = lock.decay_cycles(record["error"], held_error)
    null, slope = detector_null(record["error"], held)
    try:
        turn = decision_null(record["error"], record["early"])
    except LoopError:
        turn = None
    # The loop rests where the decisions turn. On the 1.8 V tank they turn 3 to 5 ps before the
    # hold nodes cross, so the turn places vt: this probe's, else an earlier probe's, else the
    # crossing.
    place = turn if turn is not None else earlier_turn if earlier_turn is not None else null
    rest = resting_vt(vt, held_error, place, tau, oscillator, STEP_SETTLE)
    return dict(vt=vt, held_error=held_error, tau=tau, null=null, turn=turn, place=place, slope=slope, rest=rest)


def pull_in_cycles(tau):
    """Reference cycles for which the settling runs hold the pump, as the sequencer does, until
    the injection has pulled the tank in."""
    return time_constant_cycles(tau, PULL_IN_TIME_CONSTANTS)


def settling_run(setup, index, oscillator, models, phase, vt, lag, latency, theta, window, pull_in):
    name = f"settle{index + 1}"
    frequency = frequency_at(vt, oscillator, STEP_SETTLE)
    centroid = FIRST_EDGE + latency + lag
    kicked = kick_time(theta, frequency, centroid - phase / frequency)
    stop = FIRST_EDGE + (SETTLE_MOST + 2) * REFERENCE
    text = settings(setup, name, "settling_top", oscillator["code"], vt, ENABLE_AT, stop, STEP_SETTLE,
                    models=models + "\n" + kick(kicked, oscillator["kick_scale"]), saved=SETTLE_SAVED,
                    control=False, pump_at=ENABLE_AT + pull_in * REFERENCE)
    run = kit.PausedRun(text, setup.workdir / name, name, SETTLE_SAVED)
    try:
        reached = max(SETTLE_LEAST, pull_in + 2 * window)
        while True:
            data = run.advance(FIRST_EDGE + (reached + 2) * REFERENCE - PAUSE_LEAD)
            record = cycles(data, setup.vdd)
            settled = settling_test(record, window, pull_in)
            if settled is not None or reached >= SETTLE_MOST:
                break
            reached += SETTLE_PAUSE
    finally:
        run.close()
    start, _ = lock.phase_after_rise(record["rises"], record["centres"][0] + lag, FIRST_EDGE - PHASE_LEAD,
                                     FIRST_EDGE)
    count = len(record["error"])
    last = slice(count - window, count)
    return dict(name=name, vt0=vt, free=frequency, start=start, settled=settled, window=window,
                cycles=count, error=record["error"], vt=record["vt"], early=record["early"],
                phase_error=float(np.mean(record["error"][last])), vt_start=float(record["vt"][0]),
                vt_end=float(np.mean(record["vt"][last])), kicked=kicked)


# INJECTED AMPLITUDE DETECTOR

def swing_before(time, diff, centres):
    """Mean amplitude of the last whole tank cycle before each pulse centre: the swing that the
    pulses meet once the tank has recovered from the one before."""
    mids, amplitudes = wave.envelope(time, diff)
    found = []
    for centre in centres:
        earlier = np.nonzero(mids < centre - 0.5 / TARGET_HZ)[0]
        if not len(earlier):
            raise LoopError(f"no whole tank cycle before the pulse at {centre:.4e} s")
        found.append(amplitudes[earlier[-1]])
    if not found:
        raise LoopError("no pulse to read the swing before")
    return float(np.mean(found))


def slipping(error):
    """Whether a phase record steps by more than SLIP_LIMIT of a period between two cycles."""
    error = np.asarray(error, dtype=float)
    if len(error) < 2 or not np.all(np.isfinite(error)):
        raise LoopError("too short or unreadable a phase record to look for slips in")
    return bool(np.any(np.abs(np.diff(error)) > SLIP_LIMIT / TARGET_HZ))


def injected_deck(setup, name, oscillator, vt, state, crossing, stop, saved):
    """The transistor oscillator and injector, injection on from the first edge, the amplitude
    loop's integrator held at the state's value so that the gate bias and the loss drive keep
    their own drivers and filter, kicked so that the tank's rising crossing falls at crossing."""
    initial = {node: value for node, value in state.items() if node != STATE_NODES["u"]}
    kicked = kick_time(oscillator["theta"], frequency_at(vt, oscillator, STEP_SETTLE), crossing)
    held = f"\n{HOLD_U} {STATE_NODES['u'][2:-1]} 0 {state[STATE_NODES['u']]:.6f}\n"
    models = fit_top(vt) + held + kick(kicked, oscillator["kick_scale"])
    return settings(setup, name, "fit_top", oscillator["code"], vt, ENABLE_AT, stop, STEP_SETTLE, models=models,
                    saved=saved, initial=initial, control=False)


def injected_null(setup, oscillator, vt, state, turn, tau, latency):
    """The detector's output with injection on and the tank held at the decisions' turn: the held
    vt moves between looks until the held phase error lies within PLACE_TOLERANCE of turn and
    rests, or INJECTED_MOST cycles have run. Returns the held vt, the looks, whether the tank came
    to rest at the turn, and the time means of the last LOOK cycles."""
    name = "injected_null"
    saved = SETTLE_SAVED + [STATE_NODES["va"], STATE_NODES["vh"]]
    stop = FIRST_EDGE + (INJECTED_MOST + 2) * REFERENCE
    text = injected_deck(setup, name, oscillator, vt, state, FIRST_EDGE + latency + turn, stop, saved)
    run = kit.PausedRun(text, setup.workdir / name, name, saved)
    held, looks, since = vt, [], CAPTURE
    try:
        reached = INJECTED_LEAST
        while True:
            data = run.advance(FIRST_EDGE + (reached + 2) * REFERENCE - PAUSE_LEAD)
            record = cycles(data, setup.vdd)
            error = look_phase(record["error"])
            looks.append(dict(cycle=len(record["error"]), vt=held, error=error))
            moved = len(looks) >= 2 and looks[-2]["vt"] != held
            rested = (len(looks) >= 2 and not moved and abs(error - looks[-2]["error"]) <= REST_TOLERANCE
                      and not slipping(record["error"][since:]))
            placed = abs(error - turn) <= PLACE_TOLERANCE
            if (placed and rested) or reached >= INJECTED_MOST:
                break
            update = None if placed or moved else place_vt(held, record["error"], since, turn, tau, oscillator,
                                                             STEP_SETTLE)
            if update is not None:
                held = update
                run.alter(HOLD_SOURCE, held)
                since = len(record["error"])
            reached += INJECTED_PAUSE
    finally:
        run.close()
    centres = record["centres"]
    late = means(data, [STATE_NODES["va"], STATE_NODES["vh"]], centres[-LOOK - 1], centres[-1])
    return dict(vt=held, looks=looks, error=error, va=late[STATE_NODES["va"]], vh=late[STATE_NODES["vh"]],
                swing=swing_before(*tank(data), centres[-LOOK:]), placed=placed and rested)


def injected_slip(setup, oscillator, vt, state, latency):
    """The detector's output with injection on and the tank detuned by SLIP_DETUNE toward the
    middle of the pump's range, so that it slips: its time mean after the first SLIP_FROM cycles."""
    name = "injected_slip"
    saved = SETTLE_SAVED + [STATE_NODES["va"]]
    middle = 0.5 * sum(VT_RANGE)
    offset = SLIP_DETUNE * TARGET_HZ / abs(oscillator["gain"])
    detuned = clamp_vt(vt + offset if vt < middle else vt - offset)
    stop = FIRST_EDGE + (SLIP_CYCLES + 2) * REFERENCE
    text = injected_deck(setup, name, oscillator, detuned, state, FIRST_EDGE + latency, stop, saved)
    kit.run(text + ".control\nrun\nset filetype=binary\nwrite run.raw\n.endc\n.end\n", setup.workdir / name, name)
    data = raw.read(setup.workdir / name / "run.raw")
    record = cycles(data, setup.vdd)
    centres = record["centres"]
    if len(centres) < SLIP_FROM + 4:
        raise LoopError("the slipping run holds too few pulses")
    return dict(vt=detuned, slipped=slipping(record["error"][SLIP_FROM:]),
                va=means(data, [STATE_NODES["va"]], centres[SLIP_FROM], centres[-1])[STATE_NODES["va"]])


def injected_preset(state, shift, break_point):
    """The settled state with the integrator moved by shift: above the break point the gate bias
    follows it, below it the loss drive moves LOSS_SLOPE times as far the other way."""
    preset = dict(state)
    for node in ("u", "zero"):
        preset[STATE_NODES[node]] += shift
    if state[STATE_NODES["u"]] + shift >= break_point:
        for node in ("vgb", "drive"):
            preset[STATE_NODES[node]] = max(break_point, state[STATE_NODES[node]] + shift)
    else:
        preset[STATE_NODES["vls"]] = max(0.0, state[STATE_NODES["vls"]] - LOSS_SLOPE * shift)
    return preset


# TRANSISTOR RUN

def hold_lines(vt, u=None):
    """Bench sources that hold the pump's filter node at vt, and the integrator's output at u
    where one is given, while their switches are 1, and draw nothing once they are 0. The held
    values and the switches reach the holds through an RC of HOLD_SMOOTH, so that no hold steps."""
    lines = []
    holds = [(HOLD_ON, HOLD_VT, "xdut.xpump.fc", vt)]
    if u is not None:
        holds.append((HOLD_U_ON, HOLD_U, STATE_NODES["u"][2:-1], u))
    for switch, value, node, level in holds:
        for source, start in ((switch, 1), (value, level)):
            net = source[1:]
            lines += [f"{source} {net}_src 0 {start:.6f}", f"r{net} {net}_src {net} 1k",
                      f"c{net} {net} 0 {HOLD_SMOOTH / 1e3:.4e}"]
        lines.append(f"b{value[1:]} {node} 0 i = {HOLD_CONDUCTANCE:g} * v({switch[1:]}) * (v({node}) - v({value[1:]}))")
    return "\n".join(lines) + "\n"


def transistor_phase(setup, oscillator, vt, u, initial, kick_scale):
    """Kick phase and period of the whole transistor deck at vt, from the state and with the
    injector enabled as the transistor run starts, read up to the first reference edge.

    The transistor decks drive inj_en high from the start, so the amplitude loop never runs at
    its full speed while the kicked tank builds up, and the reference's first edge is FIRST_EDGE."""
    data = simulate(setup, "transistors_phase", "altinject", oscillator["code"], vt, 0.0, FIRST_EDGE,
                    STEP_SETTLE, models=kick(KICK_EARLIEST, kick_scale) + "\n" + hold_lines(vt, u),
                    tstart=FIRST_EDGE - PHASE_LEAD, initial=initial, pump_at="held", reference_delay=FIRST_EDGE)
    return kick_phase(*tank(data), KICK_EARLIEST)


def trailing_run(flags):
    """Length of the run of equal values at the end of a record."""
    flags = np.asarray(flags, dtype=bool)
    if not len(flags):
        return 0
    changes = np.nonzero(flags != flags[-1])[0]
    return int(len(flags) - (changes[-1] + 1 if len(changes) else 0))


def decision_balance(early):
    """Early decisions less late ones."""
    early = np.asarray(early, dtype=bool)
    return int(np.count_nonzero(early) - np.count_nonzero(~early))


def phase_drift(error):
    """Mean movement of the phase error a cycle, from a straight line through the record."""
    error = np.asarray(error, dtype=float)
    if len(error) < 3 or not np.all(np.isfinite(error)):
        raise LoopError("too short or unreadable a phase record to read a drift from")
    return float(np.polyfit(np.arange(len(error)), error, 1)[0])


def correction_shown(error, early, vt, gain, rest):
    """Whether the live cycles from a release up to the decisions' first turn show corrections of
    the right sign: at least SIGN_LEAST decisions, all one way, on the side of rest where the tank
    lies (an early tank sits under its resting phase error), with vt moving so as to slow an early
    tank or speed up a late one. Returns (shown, reason)."""
    error = np.asarray(error, dtype=float)
    early = np.asarray(early, dtype=bool)
    vt = np.asarray(vt, dtype=float)
    if not (len(error) == len(early) == len(vt)) or not np.all(np.isfinite(error) & np.isfinite(vt)) \
            or gain == 0 or not math.isfinite(rest):
        raise LoopError("the corrections' sign needs equal, finite records and an oscillator gain")
    if not len(early):
        return False, "no live cycle"
    stretch = trailing_run(early[::-1])
    if stretch < SIGN_LEAST:
        return False, f"the decisions turned after {stretch} live cycles, fewer than {SIGN_LEAST}"
    side = bool(early[0])
    mean = float(np.mean(error[:stretch]))
    if side != (mean < rest):
        return False, (f"the first {stretch} decisions read {'early' if side else 'late'} with the tank "
                       f"{(mean - rest) * 1e12:+.2f} ps from its resting phase error")
    slower = (vt[stretch - 1] - vt[0]) * gain < 0
    if vt[stretch - 1] == vt[0] or slower != side:
        return False, f"vt moved {(vt[stretch - 1] - vt[0]) * 1e3:+.3f} mV over the first {stretch} decisions"
    return True, (f"{stretch} {'early' if side else 'late'} decisions with the tank "
                  f"{(mean - rest) * 1e12:+.2f} ps from its resting phase error, vt moved "
                  f"{(vt[stretch - 1] - vt[0]) * 1e3:+.3f} mV")


def judged_settled(error, early):
    """Whether the judged cycles are settled: decisions balanced within BALANCE and the mean phase
    moving under DRIFT_LIMIT a cycle."""
    return abs(decision_balance(early)) <= BALANCE and abs(phase_drift(error)) < DRIFT_LIMIT


def secant_slope(points, slope):
    """Slope of the detector's output against u from the last look at rest and the one farthest
    from it in u, so that the looks' scatter weighs least; kept where it has the sign of slope
    and lies within SLOPE_RANGE of it, else slope."""
    if not points:
        return slope
    last = points[-1]
    far = max(points, key=lambda point: abs(point[0] - last[0]))
    if far[0] == last[0]:
        return slope
    measured = (last[1] - far[1]) / (last[0] - far[0])
    return measured if SLOPE_RANGE[0] <= measured / slope <= SLOPE_RANGE[1] else slope


def thin_oxide_devices(setup, text):
    """Every thin-oxide device under the deck's top-level instance, with its nodes as the
    simulator names them."""
    top = [line for line in osc.netlist_lines(text) if line.split()[0] == "xdut"]
    if len(top) != 1:
        raise LoopError("the transistor deck needs exactly one top-level instance xdut")
    definitions = osc.subcircuits(osc.read_netlist(setup.netlist) + osc.read_netlist(kit.level("vco"))
                                  + osc.read_netlist(kit.level("altinject")))
    if "altinject" not in definitions:
        raise LoopError("the top level altinject is not among the netlist's subcircuits")
    devices = [device for device in osc.leaf_devices(top, definitions) if device[1] in osc.THIN_OXIDE]
    if not devices:
        raise LoopError("no thin-oxide device under the top level")
    return devices


def stress_in_window(devices, data, first, last):
    """Worst voltage across two terminals of any thin-oxide device between first and last, for the
    whole top level and for each block: (volts, device, terminals)."""
    time = data["time"]
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise LoopError("the stress record has no points in the judged window")
    window = {key: np.asarray(value)[inside] for key, value in data.items() if key != "time"}
    return osc.stress(devices, window), osc.stress_by_block(devices, window, depth=2)


def transistor_run(setup, oscillator, vt, turn, tau, latency, initial, kick_scale, u, va_rest):
    """Every block on transistors at the settling runs' step, kicked so that the tank meets the
    first pulse PLACE_OFFSET from the decisions' turn, with the pump and the integrator held.
    While they are held the bench moves the integrator until the detector reads va_rest, vt
    taking back each move's pull and each move waiting for the detector to come to rest, and
    places the tank; then pump and integrator are released. Stops once its last JUDGED live
    cycles are settled, or at TRANSISTOR_MOST."""
    theta, period = transistor_phase(setup, oscillator, vt, u, initial, kick_scale)
    kicked = kick_time(theta, 1 / period, FIRST_EDGE + latency + turn + PLACE_OFFSET)
    stop = FIRST_EDGE + (TRANSISTOR_MOST + 2) * REFERENCE
    name = "transistors"
    arguments = dict(models=kick(kicked, kick_scale) + "\n" + hold_lines(vt, u), tstart=FIRST_EDGE - PHASE_LEAD,
                     initial=initial, control=False, pump_at="held", reference_delay=FIRST_EDGE)
    text = settings(setup, name, "altinject", oscillator["code"], vt, 0.0, stop, STEP_SETTLE, **arguments)
    devices = thin_oxide_devices(setup, text)
    stressed = [vector for vector in osc.stress_vectors(devices, tank=("xdut.tp", "xdut.tn")) if vector not in SAVED]
    text = settings(setup, name, "altinject", oscillator["code"], vt, 0.0, stop, STEP_SETTLE,
                    saved=SAVED + stressed, **arguments)
    run = kit.PausedRun(text, setup.workdir / name, name, SAVED)
    pull = oscillator["slopes"]["frequency"]
    held, level = vt, u
    looks, releases, assists, points = [], [], [], []
    moves = u_moves = waited = 0
    since, side, target = CAPTURE, None, None
    live = assisting = False
    waiting = True

    def release(count):
        run.alter(HOLD_ON, 0)
        run.alter(toplevel.PUMP_SOURCE, 0)
        if not releases:
            run.alter(HOLD_U_ON, 0)
        releases.append(count)

    try:
        reached = RECOVERY
        while True:
            data = run.advance(FIRST_EDGE + (reached + 1.5) * REFERENCE - PAUSE_LEAD)
            record = cycles(data, setup.vdd)
            count = len(record["error"])
            if not live:
                centres = record["centres"]
                look = dict(cycle=count, vt=held, u=level, error=look_phase(record["error"]),
                            va=means(data, [STATE_NODES["va"]], centres[-LOOK - 1], centres[-1])[STATE_NODES["va"]],
                            early=[int(flag) for flag in record["early"][-LOOK:]], assist=assisting, moved=False)
                looks.append(look)
                if waiting:
                    # The detector follows a move of u through the gate bias follower about ten
                    # cycles late, and the kick's recovery for longer, so rest is read from the
                    # third look on.
                    waited += 1
                    if (waited >= 3 and abs(look["va"] - looks[-2]["va"]) <= VA_REST) or waited >= VA_LOOKS:
                        waiting = False
                if assisting:
                    # One look held at the assisted vt, then live again.
                    assisting = False
                    release(count)
                    live = True
                elif not (len(looks) >= 2 and looks[-2]["moved"]):
                    error = look["error"]
                    if side is None:
                        side = 1 if error >= turn else -1
                        target = turn + side * PLACE_OFFSET
                    rested = (len(looks) >= 2 and abs(error - looks[-2]["error"]) <= REST_TOLERANCE
                              and not slipping(record["error"][since:]))
                    placed = abs(error - target) <= PLACE_TOLERANCE
                    # A tank placed late of the turn reads late decisions, one placed early early ones.
                    agree = all(flag == (side < 0) for flag in look["early"])
                    off = False
                    if not waiting:
                        points.append((level, look["va"]))
                        shift = (va_rest - look["va"]) / secant_slope(points, oscillator["slopes"]["va"])
                        # An integrator at its rail stays there unless the detector calls it off.
                        off = abs(pull * shift) > U_TOLERANCE * TARGET_HZ and not (oscillator["rail"] and shift > 0)
                    if off and u_moves < U_MOVES:
                        level += shift
                        held = clamp_vt(held - pull * shift / oscillator["gain"])
                        run.alter(HOLD_U, level)
                        run.alter(HOLD_VT, held)
                        u_moves += 1
                        look["moved"] = True
                        waiting, waited, since = True, 0, count
                    elif not waiting and rested and ((placed and agree) or moves >= PLACE_MOVES):
                        release(count)
                        live = True
                    elif not waiting and moves < PLACE_MOVES and not (placed and agree):
                        if placed and rested:
                            # The held decisions disagree: the turn lies beyond the tank.
                            target += side * PLACE_OFFSET
                        update = place_vt(held, record["error"], since, target, tau, oscillator, STEP_SETTLE)
                        if update is not None:
                            held = update
                            run.alter(HOLD_VT, held)
                            moves += 1
                            look["moved"] = True
                            since = count
            else:
                spell = count - releases[-1]
                early = record["early"][releases[-1]:]
                if spell >= JUDGED and judged_settled(record["error"][-JUDGED:], record["early"][-JUDGED:]):
                    break
                if spell >= ASSIST_AFTER and trailing_run(early) >= ASSIST_AFTER:
                    # Hold vt for a look at a value that moves the tank ASSIST_STEP toward the side
                    # the decisions call for, then release again.
                    step = ASSIST_STEP if early[-1] else -ASSIST_STEP
                    held = resting_vt(float(record["vt"][-1]), 0.0, step, tau, oscillator, STEP_SETTLE)
                    run.alter(HOLD_VT, held)
                    run.alter(HOLD_ON, 1)
                    run.alter(toplevel.PUMP_SOURCE, setup.vdd)
                    assists.append(count)
                    live, assisting = False, True
            if count >= TRANSISTOR_MOST:
                break
            reached += LOOK
        # Stress over the judged cycles, from every thin-oxide device's terminals.
        terminals = run.write(stressed, "stress")
        terminals.update({key: data[key] for key in SAVED if key in data})
        first, last = judged_window(record["centres"], JUDGED)
        worst, blocks = stress_in_window(devices, terminals, first, last)
        (setup.workdir / name / f"{name}_stress.raw").unlink()
    finally:
        run.close()
    return data, record, dict(looks=looks, releases=releases, assists=assists, theta=theta, kicked=kicked,
                              u=level, u_moves=u_moves, slope=secant_slope(points, oscillator["slopes"]["va"]),
                              stress=worst, block_stress=blocks, devices=len(devices))


def judged_figures(setup, data, record, count):
    """Figures of the last count cycles of a transistor run."""
    time, diff = tank(data)
    centres = record["centres"]
    first, last = judged_window(centres, count)
    tank_counts = lock.cycle_counts(record["rises"], centres[-count - 1:])
    d16_edges = wave.crossings(time, data["v(d16)"], setup.vdd / 2, "rise")
    d16_count = int(np.count_nonzero((d16_edges >= first) & (d16_edges < last)))
    inside = (time >= first) & (time <= last)
    output = data["v(op)"] - data["v(on)"]
    power = -wave.time_mean(time, data["i(vdd)"], first, last) * setup.vdd
    judged = slice(len(record["error"]) - count, len(record["error"]))
    u = data["v(xdut.xvco.xafl.u)"]
    return dict(error=record["error"][judged], before=record["before"][judged], early=record["early"][judged],
                vt=record["vt"][judged], tank_counts=tank_counts, d16_count=d16_count,
                phase_error=float(np.mean(record["error"][judged])), drift=phase_drift(record["error"][judged]),
                balance=decision_balance(record["early"][judged]),
                u_change=wave.time_mean(time, u, last - REFERENCE, last) - wave.time_mean(time, u, first, first + REFERENCE),
                va=wave.time_mean(time, data["v(xdut.xvco.va)"], first, last),
                residual=wave.time_mean(time, data["v(xdut.xvco.va)"] - data[REFERENCE_NODE], first, last),
                spur=wave.spur_dbc(time, output, TARGET_HZ, REFERENCE_HZ, first, last),
                swing=float(output[inside].max() - output[inside].min()),
                duty=wave.duty_cycle(time[inside], output[inside]), power=float(power))


def judged_window(centres, count):
    """The last count reference periods, from the pulse centre count pulses before the last one,
    a whole number of periods long. A pulse's measured centre moves by a few ps with the tank's
    load on injp, so the window's end is the reference grid's, and the last centre must lie
    within a tenth of a period of it."""
    centres = np.asarray(centres, dtype=float)
    if count < 1 or len(centres) < count + 1:
        raise LoopError(f"fewer than {count + 1} pulse centres to judge {count} cycles by")
    first = float(centres[-count - 1])
    last = first + count * REFERENCE
    if abs(centres[-1] - last) > 0.1 * REFERENCE:
        raise LoopError("the pulse centres do not follow the reference: a pulse is missing or extra")
    return first, last


def report(text):
    print(text, flush=True)


def settle(setup, agreement):
    """Placement figures, the oscillator's fit, the model, the probes and the settling runs, with
    their figures printed."""

    # PLACEMENT FIGURES
    centroid, _, pulse_centre = detector.conduction(setup)
    lag = centroid - pulse_centre
    latency = injection_latency(setup, "latency")
    report(f"injector latency {latency * 1e12:.1f} ps from the reference source's edge to the pulse's centre "
           f"on injp; conduction centroid {lag * 1e12:.2f} ps after that centre (held-tank run)")

    # OSCILLATOR AND MODEL
    oscillator = fit(setup, report)
    report(f"band code {oscillator['code']}, transistor oscillator gain {oscillator['gain'] / 1e6:.1f} MHz/V, "
           f"kick phase {oscillator['theta']:.3f} of a cycle")
    params, theta_model = fit_model(setup, oscillator, report)
    report(f"model c0 {params['c0'] * 1e15:.2f} fF, cv {params['cv'] * 1e15:.2f} fF/V, "
           f"i0 {params['i0'] * 1e3:.3f} mA, kick phase {theta_model:.3f} of a cycle")
    models = oscillator_model(params) + toplevel.variant("settling_top", SETTLING_TOP)
    report(f"cpu so far {kit.cpu_seconds():.0f} s")

    # PROBES
    # The injection's phase response bends over the several ps between the held phase at zero
    # detuning and the null, so a second probe at the first one's estimate refines it.
    vt = vt_for(0.0, oscillator, STEP_SETTLE)
    for index in range(PROBES):
        probe = probe_run(setup, f"probe{index + 1}", oscillator, models, latency, theta_model, vt,
                          None if index == 0 else first_probe["turn"])
        report(f"probe {index + 1}, pump held at vt {probe['vt']:.5f} V: tank held {probe['held_error'] * 1e12:+.3f} "
               f"ps from the pulse's centre, injection time constant {probe['tau']:.2f} cycles, hold nodes cross at "
               f"{probe['null'] * 1e12:+.3f} ps ({probe['slope'] * 1e-9:.2f} mV/ps; decisions turn "
               + ("nowhere in the record" if probe["turn"] is None else f"near {probe['turn'] * 1e12:+.2f} ps")
               + f"), so vt rests near {probe['rest']:.5f} V")
        vt = probe["rest"]
        if index == 0:
            first_probe = probe
    window = settle_window(probe["tau"])
    pull_in = pull_in_cycles(probe["tau"])
    print(f"injection_time_constant_cycles = {probe['tau']:.3f}")
    print(f"beta = {1 - math.exp(-1 / probe['tau']):.4f}")
    # The first probe's tank runs free exactly on the target, so the injection holds it where its
    # correction beta e meets the kick.
    print(f"kick_ps = {(1 - math.exp(-1 / first_probe['tau'])) * first_probe['held_error'] * 1e12:+.3f}")
    print(f"null_ps = {probe['null'] * 1e12:+.3f}")
    if probe["turn"] is not None:
        print(f"decision_turn_ps = {probe['turn'] * 1e12:+.3f}")
    report(f"settling window {window} cycles, {WINDOW_TIME_CONSTANTS:g} injection time constants; pump held for "
           f"the first {pull_in} cycles, {PULL_IN_TIME_CONSTANTS:g} injection time constants")

    # SETTLING RUNS
    preset = probe["rest"] + PRESET_STEP
    starts = [(phase, preset) for phase in STARTS]
    if agreement:
        starts.append((STARTS[0], preset + AGREEMENT * TARGET_HZ / abs(oscillator["gain"])))
    with ThreadPoolExecutor(len(starts)) as pool:
        settling = list(pool.map(
            lambda item: settling_run(setup, item[0], oscillator, models, item[1][0], item[1][1], lag, latency,
                                      theta_model, window, pull_in),
            enumerate(starts)))
    agreement_run = None
    if agreement:
        agreement_run = abs(settling[0]["phase_error"] - settling[2]["phase_error"])
        report(f"presets 0.02 % apart settle within {agreement_run * 1e12:.3f} ps of each other (design review R5 "
               f"asks for 0.2 ps)")
        settling = settling[:2]
    for (phase, _), result in zip(starts, settling):
        report(f"{result['name']}: preset vt {result['vt0']:.5f} V, start "
               f"{result['start']:.3f} of a period after a rising crossing (placed at {phase}), vt "
               f"{result['vt_start']:.4f} to {result['vt_end']:.4f} V, settled at cycle {result['settled']} "
               f"of {result['cycles']}, phase error {result['phase_error'] * 1e12:.3f} ps against the pulse's "
               f"centre")
        for index in range(0, result["cycles"], 4):
            report(f"  cycle {index:4d}  error {result['error'][index] * 1e12:8.3f} ps  "
                   f"vt {result['vt'][index]:.5f} V  early {int(result['early'][index])}")
    starts_inside = all(START_LIMITS[0] <= result["start"] <= START_LIMITS[1] for result in settling)
    settled = all(result["settled"] is not None for result in settling)
    directions = [np.sign(result["vt_end"] - result["vt_start"]) for result in settling]
    same_way = directions[0] == directions[1] != 0
    report(f"starts inside {START_LIMITS[0]} to {START_LIMITS[1]} of a period: {starts_inside}; both settled: "
           f"{settled}; vt moved the same way: {same_way}")
    for index, result in enumerate(settling):
        print(f"start{index + 1}_periods = {result['start']:.4f}")
    report(f"cpu so far {kit.cpu_seconds():.0f} s")

    return dict(lag=lag, latency=latency, oscillator=oscillator, probe=probe, settling=settling,
                starts_inside=starts_inside, settled=settled, same_way=same_way, agreement_run=agreement_run)


def judge(setup, front):
    """The injected runs and the transistor run, and the lock figures."""
    lag, latency, oscillator, probe, settling = (front[key] for key in ("lag", "latency", "oscillator", "probe",
                                                                         "settling"))
    starts_inside, settled, same_way, agreement_run = (front[key] for key in ("starts_inside", "settled", "same_way",
                                                                             "agreement_run"))
    # INJECTED AMPLITUDE DETECTOR
    vt_model = float(np.mean([result["vt_end"] for result in settling]))
    # The settling runs rest where the decisions turn on the fitted tank, which places the
    # transistor tank to begin with.
    turn = float(np.mean([result["phase_error"] for result in settling]))
    state = settled_state(oscillator, vt_model)
    va_free = state[STATE_NODES["va"]]
    slopes = oscillator["slopes"]
    with ThreadPoolExecutor(2) as pool:
        null_job = pool.submit(injected_null, setup, oscillator, vt_model, state, turn, probe["tau"], latency)
        slip_job = pool.submit(injected_slip, setup, oscillator, vt_model, state, latency)
        null, slip = null_job.result(), slip_job.result()
    move_null = null["va"] - va_free
    move_slip = slip["va"] - va_free
    shift = -move_null / slopes["va"]
    if oscillator["rail"] and shift > 0:
        # The free-running loop already rests at its rail, which the injected one cannot pass.
        shift = 0.0
    pull = slopes["frequency"] * shift
    for look in null["looks"]:
        report(f"injected run, integrator held, cycle {look['cycle']:3d}: vt {look['vt']:.5f} V, held phase error "
               f"{look['error'] * 1e12:+.3f} ps")
    report(f"injected runs with the integrator held at {state[STATE_NODES['u']]:.4f} V: detector output "
           f"{null['va']:.5f} V held {null['error'] * 1e12:+.2f} ps from the pulse's centre, {slip['va']:.5f} V "
           f"detuned {SLIP_DETUNE * 100:g} % ({'slipping' if slip['slipped'] else 'held, not slipping'}), against "
           f"{va_free:.5f} V free-running; at the forced runs' {slopes['va']:+.3f} mV per mV of u the integrator "
           f"then settles {shift * 1e3:+.2f} mV away, which moves the tank {pull / TARGET_HZ * 1e6:+.0f} ppm")
    if not null["placed"]:
        report(f"the injected run did not come to rest within {PLACE_TOLERANCE * 1e12:g} ps of the decisions' turn "
               f"({turn * 1e12:+.2f} ps) in {INJECTED_MOST} cycles, so its move is not the move at the null")
    print(f"{'' if null['placed'] else 'unplaced_'}va_move_null_mv = {move_null * 1e3:+.3f}")
    print(f"{'' if slip['slipped'] else 'unslipped_'}va_move_slip_mv = {move_slip * 1e3:+.3f}")
    print(f"u_injected_shift_mv = {shift * 1e3:+.3f}")
    print(f"u_injected_shift_ppm = {pull / TARGET_HZ * 1e6:+.1f}")
    report(f"cpu so far {kit.cpu_seconds():.0f} s")

    # TRANSISTOR RUN
    # The injected equilibrium pulls the tank by the integrator's shift, which vt takes back.
    vt_start = clamp_vt(null["vt"] - pull / oscillator["gain"])
    initial = injected_preset(settled_state(oscillator, vt_start), shift, oscillator["break_point"])
    initial.update({STATE_NODES["va"]: null["va"], STATE_NODES["vh"]: null["vh"]})
    kick_scale = oscillator["kick_scale"] * null["swing"] / oscillator["amplitude"]
    u_preset = initial[STATE_NODES["u"]]
    data, record, run = transistor_run(setup, oscillator, vt_start, turn, probe["tau"], latency, initial,
                                       kick_scale, u_preset, va_free)
    for look in run["looks"]:
        kind = "vt held where the bench moved it toward the decisions" if look["assist"] else "pump held"
        report(f"transistor run, cycle {look['cycle']:3d}, {kind}: vt {look['vt']:.5f} V, integrator "
               f"{look['u']:.5f} V, detector output "
               f"{(look['va'] - va_free) * 1e3:+.3f} mV from its free-running rest, phase error "
               f"{look['error'] * 1e12:+.3f} ps, decisions early {look['early']}")
    report(f"transistor run: kick phase {run['theta']:.3f} of a cycle from its own deck, started at vt "
           f"{vt_start:.5f} V with the integrator preset {shift * 1e3:+.2f} mV from its free-running value and "
           f"held until the first release, at {(run['u'] - state[STATE_NODES['u']]) * 1e3:+.2f} mV after "
           f"{run['u_moves']} moves; pump released at cycles {run['releases']}, vt held for a look from cycles "
           f"{run['assists']}")
    report(f"transistor run: phase error each cycle {np.array2string(record['error'] * 1e12, precision=2)} ps")
    report(f"transistor run: early decisions {record['early'].astype(int).tolist()}")
    report(f"transistor run: vt each cycle {np.array2string(record['vt'], precision=5)} V")
    releases = run["releases"]
    count = len(record["error"])
    live = count - releases[-1] if releases else 0
    t = judged_figures(setup, data, record, JUDGED)
    if releases:
        end = run["assists"][0] if run["assists"] else count
        first = slice(releases[0], end)
        shown, why = correction_shown(record["error"][first], record["early"][first], record["vt"][first],
                                      oscillator["gain"], t["phase_error"])
    else:
        shown, why = False, "the pump was never released"
    counts_ok = bool(np.all(t["tank_counts"] == DIVIDE)) and t["d16_count"] == JUDGED
    balanced = abs(t["balance"]) <= BALANCE
    steady = abs(t["drift"]) < DRIFT_LIMIT
    integrator_error = t["va"] - va_free
    worth = -integrator_error / run["slope"]
    worth_ppm = worth * slopes["frequency"] / TARGET_HZ
    if oscillator["rail"]:
        # An integrator at its rail rests there while the detector stays on the side that holds
        # it there: above its reference, where the tank stays under its target.
        integrator_ok = t["residual"] > 0
        rest_text = (f"the integrator rests at its rail while the detector reads above its reference: "
                     f"{t['residual'] * 1e3:+.3f} mV")
    else:
        integrator_ok = abs(worth_ppm) <= INTEGRATOR_LIMIT
        rest_text = (f"detector output {integrator_error * 1e3:+.3f} mV from its free-running rest, worth "
                     f"{worth * 1e3:+.3f} mV of u at {run['slope']:+.3f} mV/mV and {worth_ppm * 1e6:+.1f} ppm")
    agreement = max(abs(result["phase_error"] - t["phase_error"]) for result in settling)
    agreed = agreement <= AGREEMENT_LIMIT
    report(f"transistor run, last {JUDGED} cycles ({live} live since the last release): tank cycles a reference "
           f"cycle {sorted(set(t['tank_counts'].tolist()))}, d16 edges {t['d16_count']}, early less late "
           f"{t['balance']:+d}, drift {t['drift'] * 1e12:+.3f} ps a cycle, phase error {t['phase_error'] * 1e12:+.3f} ps "
           f"against the pulse's centre, vt {t['vt'][0]:.5f} to {t['vt'][-1]:.5f} V, integrator moved "
           f"{t['u_change'] * 1e3:+.4f} mV; {rest_text}")
    report(f"corrections' sign from the first release: {why}")
    checks = dict(starts_inside=starts_inside, settling_runs_settled=settled, settling_runs_same_way=same_way,
                  judged_cycles_live=live >= JUDGED, counts=counts_ok, decisions_balanced=balanced,
                  drift=steady, corrections_shown=shown, integrator_at_rest=integrator_ok,
                  settling_runs_agree=agreed)
    for name, value in checks.items():
        report(f"lock check {name}: {'yes' if value else 'no'}")
    locked = all(checks.values())
    print("figures: locked, phase_error_ps, spur_dbc, power_mw, out_swing_mvpp and out_duty_pct from the "
          "transistor run's judged cycles; settling_phase_error_ps from the settling runs (fitted oscillator "
          "model, transistor injector, detectors and pump); phase errors against the pair's conduction centroid")
    print(f"locked = {int(locked)}")
    # Phase error, spur, power, swing and duty are defined in lock; out of lock they are printed
    # under other names, for information only.
    prefix = "" if locked else "unlocked_"
    if not locked:
        print("not in lock: phase_error_ps, spur_dbc, power_mw, out_swing_mvpp and out_duty_pct are not given")
    print(f"{prefix}phase_error_ps = {abs(t['phase_error'] - lag) * 1e12:.4f}")
    print(f"settling_phase_error_ps = {abs(wave.worst([r['phase_error'] - lag for r in settling])) * 1e12:.4f}")
    print(f"settling_agreement_ps = {agreement * 1e12:.4f}")
    print(f"transistor_drift_ps_per_cycle = {t['drift'] * 1e12:.4f}")
    print(f"decision_balance = {t['balance']}")
    print(f"u_change_judged_mv = {t['u_change'] * 1e3:.4f}")
    print(f"u_released_shift_mv = {(run['u'] - state[STATE_NODES['u']]) * 1e3:+.3f}")
    print(f"va_slope_injected = {run['slope']:+.4f}")
    if oscillator["rail"]:
        print(f"integrator_rail_residual_mv = {t['residual'] * 1e3:.3f}")
    else:
        print(f"integrator_error_ppm = {worth_ppm * 1e6:.2f}")
    if agreement_run is not None:
        print(f"{prefix}start_agreement_ps = {agreement_run * 1e12:.4f}")
    for block, (volts, device, pair) in sorted(run["block_stress"].items()):
        report(f"thin-oxide stress over the judged cycles, {block}: {volts:.3f} V at {device} ({pair})")
    print(f"thin_oxide_devices = {run['devices']}")
    print(f"thin_oxide_stress_all_v = {run['stress'][0]:.4f}")
    report(f"thin-oxide stress over the judged cycles, worst of {run['devices']} devices: "
           f"{run['stress'][0]:.3f} V at {run['stress'][1]} ({run['stress'][2]})")
    print(f"centroid_after_pulse_centre_ps = {lag * 1e12:.3f}")
    print(f"{prefix}spur_dbc = {t['spur']:.2f}")
    print(f"{prefix}power_mw = {t['power'] * 1e3:.3f}")
    print(f"{prefix}out_swing_mvpp = {t['swing'] * 1e3:.1f}")
    print(f"{prefix}out_duty_pct = {t['duty'] * 100:.2f}")
    print(f"kvco_mhz_per_v = {oscillator['gain'] / 1e6:.1f}")




def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--agreement", action="store_true",
                        help="add a start preset 0.02 %% away from the first and compare their settled phase errors")
    args = parser.parse_args()
    setup = kit.Setup("loop", args.corner)
    begun = clock.time()
    report(f"loop bench at {setup.corner}: schematic with estimated wire loads")
    front = settle(setup, args.agreement)
    judge(setup, front)
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    print(f"wall_s = {clock.time() - begun:.0f}")
    return 0 if front["starts_inside"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, wave.MeasureError, LoopError, raw.RawError, toplevel.TopError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {kit.cpu_seconds():.0f}")
        sys.exit(1)
