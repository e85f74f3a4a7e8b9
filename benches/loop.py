#!/usr/bin/env python3
"""altinject closed loop: settling with the oscillator fitted at the corner, then lock on transistors alone.

One transistor run from a phase error to settled tracking takes over 30 minutes a corner, so two
runs serve in its place, and each figure names its run:
- settling: the oscillator and the dividers are models fitted at this corner to the transistor
  oscillator; the injector, detectors, pump, bias and buffer are transistors;
- transistors: every block on transistors, started at the fitted tuning voltage with injection on,
  judged over its last ten reference cycles."""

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
import toplevel  # noqa: E402
from measure import kit, lock, raw, wave  # noqa: E402

DIVIDE = 16
REFERENCE_HZ = 400e6
REFERENCE = 1 / REFERENCE_HZ
TARGET_HZ = DIVIDE * REFERENCE_HZ

# STEPS
# Every run that reads frequency or phase takes the fine step. Trap lengthens a period by about
# (w h)^2 / 12, 0.13 % at 50 points a cycle, which is more than the hold range.
STEP_FINE = 0.78e-12           # 200 points a tank cycle
STEP_COARSE = 3.1e-12          # 50 points a cycle, only while the amplitude loop settles

# RUN LENGTHS
REFERENCE_DELAY = 0.5e-9       # first rising reference edge
NEVER = 1.0                    # an enable time after every run
FIT_SETTLE = 150e-9            # transistor oscillator, coarse, amplitude loop settling from the operating point
AMPLITUDE_NODES = ("v(xdut.xvco.vgb)", "v(xdut.xvco.va)", "v(xdut.xvco.xcore.vh)")
FIT_MEASURE = 12e-9            # last part of that run, read for frequency and amplitude
MODEL_RUN = 20e-9
PRELUDE = 12e-9                # model tank free run before injection is enabled
SETTLE_CYCLES = 130            # settling run, reference cycles after the first pulse
AGREEMENT_CYCLES = 160         # the same for the start 0.02 % away, which slews further
TRANSISTOR_CYCLES = 60         # transistor run, reference cycles in all
JUDGED = 10                    # of which the last ten are judged
WINDOW = 32                    # reference cycles a settling window, about one limit cycle of the bang-bang loop

# SETTLING TEST
ERROR_TOLERANCE = 0.2e-12      # consecutive window means agree to 0.2 ps
VT_TOLERANCE = 1e-3            # consecutive window means of vt agree to 1 mV
SLIP_LIMIT = 1.0 / 8           # of a tank period, any cycle

# PRESETS
CODE_GUESS = 27
BAND_STEP = 2.7e-3             # nominal relative band step, only to pick the next code to try
VT_LOW, VT_HIGH = 0.5, 0.7
STARTS = ((0.2, 0.5e-4), (0.3, 0.5e-4))   # (phase after a rising crossing, frequency offset)
AGREEMENT_START = (0.2, -1.5e-4)          # 0.02 % from the first start
TRANSISTOR_OFFSET = 1e-4

SAVED = ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.injp)", "v(xdut.vt)", "v(op)", "v(on)",
         "v(d16)", "v(ref)", "v(sign_c)", "v(sign_e)", "i(vdd)"]


class LoopError(RuntimeError):
    pass


# NETLISTS

def oscillator_model(params):
    """Fitted stand-in for the vco level: the coil model, a fixed and a tuned capacitance, a limiting
    negative conductance and the core's own injection pair and window switches."""
    pair = toplevel.injection_network()
    return "\n".join([
        ".subckt vco_model tp tn vt b5 b4 b3 b2 b1 b0 injp hp hn vb ib1 ib2 vdd vss",
        "xcoil tp tn vdd coil_pi",
        f"cfix_p tp vss {params['c0']:.6e}",
        f"cfix_n tn vss {params['c0']:.6e}",
        f"btune_p tp vss i = {params['cv']:.6e} * (v(vt) - {VT_LOW}) * ddt(v(tp))",
        f"btune_n tn vss i = {params['cv']:.6e} * (v(vt) - {VT_LOW}) * ddt(v(tn))",
        f"bactive tp tn i = -{params['i0']:.6e} * tanh(v(tp, tn) / {params['i0'] * 150:.4f})",
        *pair,
        "cvt vt vss 72.5f",
        "rib1 ib1 vss 25k",
        "rib2 ib2 vss 25k",
        ".ends vco_model", ""])


def simulate(setup, name, top, code, vt0, enable_at, stop, step, models="", tstart=0.0, saved=SAVED,
             reference_delay=REFERENCE_DELAY, initial=None):
    """One run around a variant of the top level; vt and the filter node start at vt0 unless the
    variant holds vt itself."""
    values = dict(initial or {})
    if top != "fit_top":
        values.update({"v(xdut.vt)": vt0, "v(xdut.xpump.fc)": vt0})
    folder = setup.workdir / name
    begun = clock.time()
    text = toplevel.deck(setup, top, code, enable_at, stop, step, models=models, tstart=tstart, saved=saved,
                         reference_delay=reference_delay, initial=values, title=f"* altinject loop, {top}")
    kit.run(text, folder, name)
    return raw.read(folder / "run.raw"), clock.time() - begun


def tank(data):
    return data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"]


# OSCILLATOR FIT

# The injector stays in, with injection off, because its driver's hold on the injection pair's
# gates moves the tank frequency by about 0.2 %.
FIT_TOP = {"cp_lpf": "cp_hold", "tspc_div8": "tspc_div8_model", "tspc_div4": "tspc_div4_model"}
MODEL_FIT_TOP = dict(FIT_TOP, vco="vco_model", div2_cml="div2_model")
SETTLING_TOP = {"vco": "vco_model", "div2_cml": "div2_model", "tspc_div8": "tspc_div8_model",
                "tspc_div4": "tspc_div4_model"}


def free_run(setup, name, code, vt, model, settle):
    """Free-running tank at a held vt: (frequency, differential amplitude, seconds, end state of the
    amplitude loop).

    The transistor oscillator settles its amplitude loop at the coarse step, and its frequency is
    carried over to the fine step through trap's period error; the model settles at once and runs
    at the fine step."""
    top = toplevel.variant("fit_top", MODEL_FIT_TOP if model else FIT_TOP, {"cp_hold": f"vhold={vt:.6f}"})
    stop, step = (FIT_SETTLE, STEP_COARSE) if settle else (MODEL_RUN, STEP_FINE)
    window = FIT_MEASURE if settle else MODEL_RUN / 2
    saved = ["v(xdut.tp)", "v(xdut.tn)"] + ([] if model else list(AMPLITUDE_NODES))
    data, seconds = simulate(setup, name, top="fit_top", code=code, vt0=vt, enable_at=NEVER,
                             stop=stop, step=step, models=model + "\n" + top, tstart=stop - window,
                             saved=saved)
    state = {} if model else {node: float(data[node][-1]) for node in AMPLITUDE_NODES}
    time, diff = tank(data)
    _, amplitudes = wave.envelope(time, diff)
    if len(amplitudes) < 8 or np.median(amplitudes) < 0.1:
        raise LoopError(f"{name}: the tank does not oscillate")
    # Every figure is what trap shows at the fine step, the step of the settling and transistor runs.
    frequency = wave.frequency(time, diff)
    if step != STEP_FINE:
        frequency = wave.trap_simulated(wave.trap_corrected(frequency, step), STEP_FINE)
    return frequency, float(np.median(amplitudes)), seconds, state


def fit(setup, report):
    """Band code, the transistor oscillator's frequency against vt, the model fitted to it, and the
    amplitude loop's settled state."""
    code = CODE_GUESS
    for attempt in range(3):
        with ThreadPoolExecutor(2) as pool:
            futures = [pool.submit(free_run, setup, f"fit{attempt}_{index}", code, vt, "", True)
                       for index, vt in enumerate((VT_LOW, VT_HIGH))]
            (f_low, a_low, s_low, state), (f_high, a_high, s_high, _) = [future.result() for future in futures]
        report(f"transistor oscillator, code {code}: {f_low / 1e9:.5f} GHz at {VT_LOW} V, "
               f"{f_high / 1e9:.5f} GHz at {VT_HIGH} V, {a_low:.3f} V differential amplitude "
               f"({s_low:.0f} s, {s_high:.0f} s)")
        gain = (f_high - f_low) / (VT_HIGH - VT_LOW)
        if gain >= 0:
            raise LoopError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not negative")
        needed = VT_LOW + (TARGET_HZ - f_low) / gain
        if 0.35 <= needed <= 0.85 or attempt == 2:
            break
        centre = 0.5 * (f_low + f_high)
        code = min(max(code + round(math.log(centre / TARGET_HZ) / BAND_STEP), 0), 63)
    if not 0.25 <= needed <= 0.95:
        raise LoopError(f"code {code} needs vt {needed:.3f} V, outside the pump's range")
    targets = {VT_LOW: f_low, VT_HIGH: f_high}
    amplitude = 0.5 * (a_low + a_high)

    params = {"c0": 1.1e-12, "cv": 0.06e-12, "i0": amplitude / 442 * math.pi / 4 * 1.2}
    for attempt in range(4):
        models = oscillator_model(params)
        with ThreadPoolExecutor(2) as pool:
            futures = [pool.submit(free_run, setup, f"model{attempt}_{index}", code, vt, models, False)
                       for index, vt in enumerate((VT_LOW, VT_HIGH))]
            (m_low, ma_low, _, _), (m_high, _, _, _) = [future.result() for future in futures]
        error = max(abs(m_low / f_low - 1), abs(m_high / f_high - 1))
        report(f"model {attempt}: {m_low / 1e9:.5f} and {m_high / 1e9:.5f} GHz, amplitude {ma_low:.3f} V, "
               f"largest frequency error {error * 100:.4f} %")
        if error < 2e-5 and abs(ma_low / amplitude - 1) < 0.05:
            break
        # 1/f^2 is linear in the tank capacitance: solve for the parasitic part and the gain
        x_low, x_high = m_low ** -2, m_high ** -2
        scale = (x_high - x_low) / (params["cv"] * (VT_HIGH - VT_LOW))
        parasitic = x_low / scale - params["c0"]
        params["c0"] = targets[VT_LOW] ** -2 / scale - parasitic
        params["cv"] = (targets[VT_HIGH] ** -2 - targets[VT_LOW] ** -2) / (scale * (VT_HIGH - VT_LOW))
        params["i0"] *= amplitude / ma_low
    else:
        raise LoopError("the oscillator model did not fit in four tries")
    return code, gain, f_low, params, state


def vt_for(offset, f_low, gain):
    return VT_LOW + (TARGET_HZ * (1 + offset) - f_low) / gain


# SETTLING RUN

def place(setup, name, code, vt, phase, models):
    """Reference delay and enable time that put the first pulse centre phase * period after a
    rising tank crossing.

    The prelude runs with the reference on and injection off, so the settling run repeats it up to
    its enable time. Moving the reference by a fraction of a tank period moves the detectors' load
    on the tank by as much, which shifts the tank's phase at the enable time by a few ps at most;
    the settling run measures the phase error it really starts from."""
    data, seconds = simulate(setup, name, top="settling_top", code=code, vt0=vt, enable_at=NEVER,
                             stop=PRELUDE, step=STEP_FINE, models=models, tstart=PRELUDE / 2,
                             saved=["v(xdut.tp)", "v(xdut.tn)"])
    time, diff = tank(data)
    rises = wave.crossings(time, diff, 0.0, "rise", hysteresis=0.05)
    if len(rises) < 8:
        raise LoopError(f"{name}: the tank is not oscillating at the end of the prelude")
    period, first = np.polyfit(np.arange(len(rises)), rises, 1)
    latency = injection_latency(setup, name)
    # injection is enabled while the reference is high; the first pulse follows the next rising edge
    edges = REFERENCE_DELAY + REFERENCE * np.arange(int(2 * PRELUDE / REFERENCE) + 4)
    enable_at = PRELUDE - REFERENCE / 4
    edge = edges[edges > enable_at + 0.5 * REFERENCE][0]
    centre = edge + latency
    wanted = first + phase * period
    shift = (wanted - centre) % period
    return REFERENCE_DELAY + shift, enable_at, 1 / period, seconds


def injection_latency(setup, name):
    """Reference 50 % edge to injection pulse centre, from the injector alone with its real load."""
    folder = setup.workdir / f"{name}_latency"
    vdd = setup.vdd
    pair = [".subckt injection_load tp tn injp hp hn vdd vss", *toplevel.injection_network(),
            ".ends injection_load", "xload tank_p tank_n injp hp hn vdd 0 injection_load"]
    text = "\n".join([
        "* injector latency", setup.source(), f".include {toplevel.STDCELL}",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} 1n 50p 50p {REFERENCE / 2 - 50e-12:.6e} {REFERENCE:.6e})",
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
    edges = wave.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    centres = lock.pulse_centres(data["time"], data["v(injp)"])
    return float(centres[0] - edges[0])


def cycle_means(time, value, centres):
    """Mean of value over one reference period around each centre, which removes the tank-rate
    ripple that an instant sample would alias while the tank slips."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    low, high = centres - 0.5 * REFERENCE, centres + 0.5 * REFERENCE
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


def analyse(data, enable_at, vdd, judged=None):
    """Per-cycle phase error, vt and decisions, the settling test, counts and output figures."""
    time, diff = tank(data)
    period = 1 / TARGET_HZ
    centres = lock.pulse_centres(time, data["v(xdut.injp)"])
    centres = centres[centres > enable_at]
    zero = wave.crossings(time, diff, 0.0, "both", hysteresis=0.05)
    before, after = lock.phase_errors(centres, zero, period)
    # cycle k is pulse k+1: its crossing seen from before the pulse and from after it
    error = 0.5 * (before[:-1] + after[1:])
    before = before[:-1]
    cycles = centres[1:-1]
    vt = cycle_means(time, data["v(xdut.vt)"], cycles)
    # decisions are read at the reference's falling edge, half a cycle after each pulse
    reading = cycles + 0.5 * REFERENCE
    sign_c = np.interp(reading, time, data["v(sign_c)"]) > vdd / 2
    sign_e = np.interp(reading, time, data["v(sign_e)"]) > vdd / 2
    early = sign_c ^ sign_e
    count = judged or WINDOW
    settled = None
    if judged is None:
        settled = lock.settle_index(error, vt, early, WINDOW, ERROR_TOLERANCE, VT_TOLERANCE, SLIP_LIMIT * period)

    start, stop = centres[-count - 1], centres[-1]
    rising = wave.crossings(time, diff, 0.0, "rise", hysteresis=0.05)
    tank_counts = lock.cycle_counts(rising, centres[-count - 1:])
    d16_edges = wave.crossings(time, data["v(d16)"], vdd / 2, "rise")
    d16_count = int(np.count_nonzero((d16_edges >= start) & (d16_edges < stop)))
    inside = (time >= start) & (time <= stop)
    output = data["v(op)"] - data["v(on)"]
    power = -np.trapezoid(data["i(vdd)"][inside], time[inside]) / (stop - start) * vdd
    last = slice(len(cycles) - count, len(cycles))
    return dict(
        settled=settled, cycles=len(cycles), error=error, vt=vt, early=early, before=before,
        initial_error=float(before[0]), phase_error=float(np.mean(error[last])),
        vt_start=float(vt[0]), vt_end=float(vt[-1]), window_vt=(float(vt[last][0]), float(vt[last][-1])),
        window_early=early[last], window_before=before[last],
        tank_counts=tank_counts, d16_count=d16_count,
        spur=wave.spur_dbc(time, output, TARGET_HZ, REFERENCE_HZ, start, stop),
        swing=float(output[inside].max() - output[inside].min()),
        duty=wave.duty_cycle(time[inside], output[inside]),
        power=float(power),
    )


def pump_direction_right(before, vt_first, vt_last, gain):
    """Whether vt moved so as to pull the tank toward the pulses: an early tank (negative phase
    before the pulse, on average) must be slowed down, a late one sped up."""
    before = np.asarray(before, dtype=float)
    if not len(before) or not np.all(np.isfinite(before)) or gain == 0:
        raise LoopError("no phase record or no oscillator gain to judge the pump's direction by")
    if vt_last == vt_first:
        return False
    slower = (vt_last > vt_first) == (gain < 0)
    return bool(slower == (float(np.mean(before)) < 0))


def settling_run(setup, index, code, vt, phase, models, report, cycles=SETTLE_CYCLES):
    name = f"settle{index + 1}"
    delay, enable_at, frequency, seconds = place(setup, f"{name}_place", code, vt, phase, models)
    stop = enable_at + (cycles + 2) * REFERENCE
    data, run_seconds = simulate(setup, name, top="settling_top", code=code, vt0=vt, enable_at=enable_at,
                                 stop=stop, step=STEP_FINE, models=models, reference_delay=delay)
    result = analyse(data, enable_at, setup.vdd)
    result.update(seconds=seconds + run_seconds, free=frequency, vt0=vt)
    return result


def transistor_run(setup, code, vt, state, report):
    """Every block on transistors: from zero swing with injection on and the amplitude loop preset to
    its free-running state, the last ten cycles judged."""
    enable_at = REFERENCE_DELAY + 0.25 * REFERENCE
    stop = enable_at + (TRANSISTOR_CYCLES + 0.5) * REFERENCE
    data, seconds = simulate(setup, "transistors", top="altinject", code=code, vt0=vt,
                             enable_at=enable_at, stop=stop, step=STEP_FINE,
                             tstart=stop - (JUDGED + 3) * REFERENCE, initial=state)
    result = analyse(data, enable_at, setup.vdd, judged=JUDGED)
    result.update(seconds=seconds)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--agreement", action="store_true",
                        help="add a start 0.02 %% away from the first and compare their settled phase errors")
    args = parser.parse_args()
    setup = kit.Setup("loop", args.corner)
    begun = clock.time()
    if setup.inside_signoff and setup.corner != "typ":
        print(f"loop bench not run at {setup.corner}: in CI it runs at typical only for now, because one corner "
              f"takes about 100 CPU minutes; lock at slow and fast is open (make loop CORNER={setup.corner})",
              file=sys.stderr)
        return 1

    def report(text):
        print(text, flush=True)

    report(f"loop bench at {setup.corner}: schematic with estimated wire loads")
    code, gain, f_low, params, state = fit(setup, report)
    # Phase errors are taken against the pulse's centre on injp; the injection acts at the pair's
    # conduction centroid, which comes later, so the static phase error is read against that.
    centroid, _, pulse_centre = detector.conduction(setup)
    lag = centroid - pulse_centre
    report(f"conduction centroid {lag * 1e12:.2f} ps after the pulse's centre on injp (detector bench's held-tank run)")
    report(f"band code {code}, transistor oscillator gain {gain / 1e6:.1f} MHz/V, model "
           f"c0 {params['c0'] * 1e15:.2f} fF, cv {params['cv'] * 1e15:.2f} fF/V, i0 {params['i0'] * 1e3:.3f} mA")
    models = oscillator_model(params) + toplevel.variant("settling_top", SETTLING_TOP)

    starts = list(STARTS) + ([AGREEMENT_START] if args.agreement else [])
    with ThreadPoolExecutor(len(starts) + 1) as pool:
        settling = [pool.submit(settling_run, setup, index, code, vt_for(offset, f_low, gain), phase, models, report,
                                AGREEMENT_CYCLES if args.agreement else SETTLE_CYCLES)
                    for index, (phase, offset) in enumerate(starts)]
        transistors = pool.submit(transistor_run, setup, code, vt_for(TRANSISTOR_OFFSET, f_low, gain), state, report)
        settling = [future.result() for future in settling]
        transistors = transistors.result()

    # SETTLING RUN
    period_ps = 1e12 / TARGET_HZ
    for index, ((phase, offset), result) in enumerate(zip(starts, settling)):
        report(f"settling start {index + 1}: preset {offset * 100:+.3f} % (free run {result['free'] / 1e9:.5f} GHz, "
               f"vt {result['vt0']:.4f} V), initial phase error {result['initial_error'] * 1e12:.2f} ps "
               f"({result['initial_error'] * 1e12 / period_ps:+.3f} of a period), vt {result['vt_start']:.4f} to "
               f"{result['vt_end']:.4f} V, settled at cycle {result['settled']} of {result['cycles']}, "
               f"phase error {result['phase_error'] * 1e12:.3f} ps, {result['seconds']:.0f} s")
        for cycle in range(0, result["cycles"], 5):
            report(f"  cycle {cycle:4d}  error {result['error'][cycle] * 1e12:8.3f} ps  "
                   f"vt {result['vt'][cycle]:.5f} V  early {int(result['early'][cycle])}")
    settled = all(result["settled"] is not None for result in settling)
    directions = [np.sign(result["vt_end"] - result["vt_start"]) for result in settling[:2]]
    same_way = directions[0] == directions[1] != 0
    report(f"both phase starts settled: {settled}; vt moved the same way: {same_way}")
    agreement = None
    if args.agreement:
        agreement = abs(settling[0]["phase_error"] - settling[2]["phase_error"])
        report(f"presets 0.02 % apart agree within {agreement * 1e12:.3f} ps (design review R5 asks for 0.2 ps)")

    # TRANSISTOR RUN
    t = transistors
    vt_first, vt_last = t["window_vt"]
    counts_ok = bool(np.all(t["tank_counts"] == DIVIDE)) and t["d16_count"] == JUDGED
    report(f"transistor run: last {JUDGED} cycles, tank cycles a reference cycle "
           f"{sorted(set(t['tank_counts'].tolist()))}, d16 edges {t['d16_count']}, tank phase before each pulse "
           f"{np.array2string(t['window_before'] * 1e12, precision=2)} ps, early decisions "
           f"{t['window_early'].astype(int).tolist()}, vt {vt_first:.5f} to {vt_last:.5f} V, "
           f"phase error {t['phase_error'] * 1e12:.3f} ps, {t['seconds']:.0f} s")
    # The pump must slow an early tank and speed up a late one, and each decision must match the
    # measured phase wherever that is clear of the detectors' offset.
    clear = np.abs(t["window_before"]) > 0.3e-12
    matches = t["window_early"][clear] == (t["window_before"][clear] < 0)
    report(f"transistor run: {int(matches.sum())} of {int(clear.sum())} clear decisions match the tank's phase")
    right_sign = pump_direction_right(t["window_before"], vt_first, vt_last, gain) and bool(np.all(matches))

    locked = settled and same_way and counts_ok and right_sign
    print("figures: locked from both runs; phase_error_ps from the settling run (fitted oscillator model, "
          "transistor injector, detectors and pump), against the pair's conduction centroid; spur, power, "
          "swing and duty from the transistor run")
    print(f"locked = {int(locked)}")
    # Phase error, spur and power are defined in lock; out of lock they are printed under other
    # names, for information only.
    prefix = "" if locked else "unlocked_"
    if not locked:
        print("not in lock: phase_error_ps, spur_dbc and power_mw are not given")
    print(f"{prefix}phase_error_ps = {abs(wave.worst([r['phase_error'] - lag for r in settling])) * 1e12:.4f}")
    print(f"{prefix}transistor_phase_error_ps = {(t['phase_error'] - lag) * 1e12:.4f}")
    print(f"centroid_after_pulse_centre_ps = {lag * 1e12:.3f}")
    if agreement is not None:
        print(f"{prefix}start_agreement_ps = {agreement * 1e12:.4f}")
    print(f"{prefix}spur_dbc = {t['spur']:.2f}")
    print(f"{prefix}power_mw = {t['power'] * 1e3:.3f}")
    print(f"out_swing_mvpp = {t['swing'] * 1e3:.1f}")
    print(f"out_duty_pct = {t['duty'] * 100:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    print(f"wall_s = {clock.time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, wave.MeasureError, LoopError, raw.RawError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
