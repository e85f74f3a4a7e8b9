#!/usr/bin/env python3
"""Injection strength in periodic lock: beta, constant kick and the window detector's null."""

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

import toplevel  # noqa: E402
from measure import kit, lock, raw, wave  # noqa: E402

BENCH = "injection"
DIVIDE = 16
REFERENCE_HZ = 400e6
REFERENCE = 1 / REFERENCE_HZ
TARGET_HZ = DIVIDE * REFERENCE_HZ
STEP = 0.78e-12                # 200 points a tank cycle, as in the loop bench
STEP_COARSE = 3.1e-12          # 50 points a cycle, only while the amplitude loop settles
REFERENCE_DELAY = 0.5e-9       # first rising reference edge, as toplevel.deck places it

# RUN PLAN
# Probe runs at the coarse step settle the amplitude loop from the operating point and give the
# free-running frequency at three tuning voltages, carried to the fine step through trap's period
# error (within 0.002 % of a fine-step run at typical). A parabola through them gives the free-running
# frequency at any tuning voltage between. Each lock run starts from the middle probe's loop state
# and is injected from its first reference edge for LOCK_CYCLES.
PROBE_STOP = 350e-9
PROBE_WINDOW = 20e-9
PROBE_VT = (0.45, 0.6, 0.75)
LOCK_CYCLES = 60
SETTLED_CYCLES = 8             # the last cycles, averaged
SETTLE_TOLERANCE = 0.15e-12    # their two halves agree this closely
SLIP_LIMIT = 1.0 / 8           # of a tank period, every cycle of the settled record
DETUNINGS = (-2.5e-12, -1.75e-12, -1.0e-12, -0.25e-12)   # tank lag a reference cycle, free running
CODE_GUESS = {"typ": 25, "slow": 13, "fast": 37}
VT_RANGE = PROBE_VT[0], PROBE_VT[-1]
BAND_STEP = 2.7e-3

# DETECTOR READ
HELD_LEAD = 5e-12              # hold nodes read this long before sck_c rises

TOP = {"cp_lpf": "cp_hold", "tspc_div8": "tspc_div8_model", "tspc_div4": "tspc_div4_model"}
AMPLITUDE_NODES = ("v(xdut.xvco.vgb)", "v(xdut.xvco.va)", "v(xdut.xvco.xcore.vh)", "v(xdut.xvco.vls)",
                   "v(xdut.xvco.xafl.u)", "v(xdut.xvco.xafl.nz)", "v(xdut.xvco.xafl.vgd)")
SAVED = ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.injp)", "v(xdut.xvco.xcore.injg)", "v(xdut.hp)",
         "v(xdut.hn)", "v(xdut.sck_c)", *AMPLITUDE_NODES]


class InjectionError(RuntimeError):
    pass


# MEASUREMENTS

def detuning(free_hz, reference_hz=REFERENCE_HZ, divide=DIVIDE):
    """Lag that the free-running tank gathers over one reference cycle, in seconds
    (positive when the tank is slower than divide times the reference)."""
    if free_hz <= 0 or reference_hz <= 0:
        raise wave.MeasureError("frequencies must be positive")
    return divide / free_hz - 1 / reference_hz


def injection_fit(detunings, errors):
    """beta and kick from the periodic lock at several detunings.

    In lock the pulse moves a tank that is late by e earlier by beta e and later by a constant kick
    k, so a free-running lag d is held where d = beta e - k. Returns (beta, kick, rms misfit)."""
    detunings = np.asarray(detunings, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if detunings.shape != errors.shape or detunings.ndim != 1:
        raise wave.MeasureError("detunings and errors must be one-dimensional and equal in length")
    if len(errors) < 3:
        raise wave.MeasureError("fewer than three locked detunings")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(errors))):
        raise wave.MeasureError("detunings or errors are not finite")
    if np.ptp(errors) < 1e-12:
        raise wave.MeasureError("locked phase errors span less than 1 ps")
    slope, intercept = np.polyfit(errors, detunings, 1)
    if slope <= 0:
        raise wave.MeasureError("a slower tank did not lock later: no injection")
    misfit = float(np.sqrt(np.mean((slope * errors + intercept - detunings) ** 2)))
    return float(slope), float(-intercept), misfit


def null_error(errors, held):
    """Phase error at which the window detector's held difference is zero, from a line through
    the locked points. The null may lie at most one span of the points outside them."""
    errors = np.asarray(errors, dtype=float)
    held = np.asarray(held, dtype=float)
    if errors.shape != held.shape or len(errors) < 2:
        raise wave.MeasureError("need at least two locked points with a held value each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(held))):
        raise wave.MeasureError("errors or held values are not finite")
    span = np.ptp(errors)
    if span <= 0:
        raise wave.MeasureError("the locked points share one phase error")
    slope, intercept = np.polyfit(errors, held, 1)
    if slope == 0:
        raise wave.MeasureError("the held difference does not depend on the phase error")
    null = -intercept / slope
    if not errors.min() - span <= null <= errors.max() + span:
        raise wave.MeasureError(f"detector null {null * 1e12:.2f} ps lies far outside the locked points")
    return float(null), float(slope)


def settled_mean(errors, count=SETTLED_CYCLES, tolerance=SETTLE_TOLERANCE, limit=None):
    """Mean of the last count cycles, which must agree between their two halves and, with a
    limit, stay within +/- limit."""
    errors = np.asarray(errors, dtype=float)
    if count < 2 or len(errors) < count:
        raise wave.MeasureError(f"fewer than {count} cycles to average")
    last = errors[-count:]
    if not np.all(np.isfinite(last)):
        raise wave.MeasureError("phase errors are not finite")
    half = count // 2
    drift = abs(last[half:].mean() - last[:half].mean())
    if drift > tolerance:
        raise wave.MeasureError(f"phase error still moving by {drift * 1e12:.3f} ps at the end")
    if limit is not None and np.any(np.abs(last) > limit):
        raise wave.MeasureError("the tank slips against the reference")
    return float(last.mean())


def held_values(time, hold_p, hold_n, clock_signal, centres, level):
    """hp - hn just before the comparator clock rises after each pulse centre."""
    rises = wave.crossings(time, clock_signal, level, "rise")
    values = []
    for centre in centres:
        later = rises[rises > centre]
        if not len(later):
            raise wave.MeasureError("no comparator clock after a pulse")
        instant = later[0] - HELD_LEAD
        values.append(np.interp(instant, time, hold_p) - np.interp(instant, time, hold_n))
    return np.array(values)


def amplitude_dip(time, diff, centres, period):
    """Share of the tank's amplitude lost at each pulse: the smallest cycle amplitude in the two
    tank cycles after the pulse against the mean of the three cycles ending one cycle before it."""
    mids, amplitudes = wave.envelope(time, diff)
    dips = []
    for centre in centres:
        before = amplitudes[(mids > centre - 4 * period) & (mids < centre - period)]
        after = amplitudes[(mids > centre) & (mids < centre + 2.5 * period)]
        if len(before) < 2 or len(after) < 1:
            raise wave.MeasureError("too few tank cycles around a pulse")
        dips.append(1 - after.min() / before.mean())
    return np.array(dips)


def pulse_widths(time, pulse, level):
    """Width of each whole pulse at level."""
    rises = wave.crossings(time, pulse, level, "rise")
    falls = wave.crossings(time, pulse, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise wave.MeasureError("no whole pulse")
    return np.array(widths)


def sawtooth_spur_dbc(sawtooth, carrier_hz=TARGET_HZ):
    """Sideband of a phase sawtooth of the given peak-to-peak size, against the carrier."""
    if sawtooth == 0:
        raise wave.MeasureError("no sawtooth, no spur to estimate")
    return 20 * math.log10(carrier_hz * abs(sawtooth))


# RUNS

def deck(setup, code, vt, enable_at, stop, tstart, initial, step=STEP):
    models = toplevel.variant("injection_top", TOP, {"cp_hold": f"vhold={vt:.6f}"})
    return toplevel.deck(setup, "injection_top", code, enable_at, stop, step, models=models,
                         tstart=tstart, saved=SAVED, initial=initial, reference_delay=REFERENCE_DELAY,
                         title="* injection strength in periodic lock")


def simulate(setup, name, **arguments):
    folder = setup.workdir / name
    kit.run(deck(setup, **arguments), folder, name)
    return raw.read(folder / "run.raw")


def tank(data):
    return data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"]


def free_frequency(data, stop, window):
    time, diff = tank(data)
    _, amplitudes = wave.envelope(time[time > stop - window], diff[time > stop - window])
    if len(amplitudes) < 8 or np.median(amplitudes) < 0.2:
        raise InjectionError("the tank does not oscillate while free running")
    return wave.frequency(time, diff, start=stop - window, stop=stop), float(np.median(amplitudes))


def probe(setup, code, vt):
    """Free run from the amplitude loop's own start, with its integrator at the rail and the
    detector reading no swing: frequency, amplitude and the loop's state at the end."""
    start = {"v(xdut.xvco.xafl.u)": setup.vdd, "v(xdut.xvco.xafl.nz)": setup.vdd,
             "v(xdut.xvco.va)": setup.vdd, "v(xdut.xvco.xcore.vh)": setup.vdd}
    data = simulate(setup, f"probe_c{code}_{vt:.3f}", code=code, vt=vt, enable_at=1.0,
                    stop=PROBE_STOP, tstart=PROBE_STOP - PROBE_WINDOW, initial=start, step=STEP_COARSE)
    frequency, amplitude = free_frequency(data, PROBE_STOP, PROBE_WINDOW)
    frequency = wave.trap_simulated(wave.trap_corrected(frequency, STEP_COARSE), STEP)
    state = {node: float(data[node][-1]) for node in AMPLITUDE_NODES}
    return frequency, amplitude, state


def lock_run(setup, code, vt, state, free):
    """Injection every reference cycle from the first edge: settled phase error, held difference and
    the pulse's figures. free is the tank's free-running frequency at this vt."""
    enable_at = REFERENCE_DELAY + 0.25 * REFERENCE
    stop = enable_at + (LOCK_CYCLES + 0.5) * REFERENCE
    name = f"lock_c{code}_{vt:.4f}"
    data = simulate(setup, name, code=code, vt=vt, enable_at=enable_at, stop=stop,
                    tstart=stop - (SETTLED_CYCLES + 3) * REFERENCE, initial=state)
    time, diff = tank(data)
    period = 1 / TARGET_HZ
    vdd = setup.vdd
    centres = lock.pulse_centres(time, data["v(xdut.injp)"], vdd / 2)
    if len(centres) < SETTLED_CYCLES + 2:
        raise InjectionError(f"{name}: only {len(centres)} injection pulses in the saved record")
    zero = wave.crossings(time, diff, 0.0, "both", hysteresis=0.05)
    before, after = lock.phase_errors(centres, zero, period)
    errors = 0.5 * (before[:-1] + after[1:])
    error = settled_mean(errors, limit=SLIP_LIMIT * period)
    settled = centres[-SETTLED_CYCLES - 1:-1]
    held = held_values(time, data["v(xdut.hp)"], data["v(xdut.hn)"], data["v(xdut.sck_c)"], settled, vdd / 2)
    injg = data["v(xdut.xvco.xcore.injg)"]
    lifts = [injg[(time > centre - period) & (time < centre + period)].max() - vdd for centre in settled]
    _, lock_amplitudes = wave.envelope(time, diff)
    return dict(vt=vt, free=free, detuning=detuning(free), error=error, errors=errors,
                held=float(np.mean(held)), lift=float(np.mean(lifts)),
                width=float(np.mean(pulse_widths(time, data["v(xdut.injp)"], vdd / 2))),
                dip=float(np.mean(amplitude_dip(time, diff, settled, period))),
                amplitude=float(np.median(lock_amplitudes)))


def free_curve(voltages, frequencies):
    """Free-running frequency against vt, a parabola through three probes; returns a function that
    refuses a vt outside the probes."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.shape != (3,) or frequencies.shape != (3,):
        raise wave.MeasureError("the free-running curve needs three probes")
    if np.any(np.diff(voltages) <= 0):
        raise wave.MeasureError("probe voltages must rise")
    if np.any(np.diff(frequencies) >= 0):
        raise wave.MeasureError("the free-running frequency does not fall as vt rises")
    coefficients = np.polyfit(voltages, frequencies, 2)

    def frequency(vt):
        if not voltages[0] <= vt <= voltages[-1]:
            raise wave.MeasureError(f"vt {vt:.3f} V outside the probes")
        return float(np.polyval(coefficients, vt))

    return frequency


def solve_vt(curve, wanted, low, high, steps=60):
    """The vt at which a falling curve gives the wanted frequency, by bisection."""
    if not curve(high) <= wanted <= curve(low):
        raise wave.MeasureError(f"{wanted / 1e9:.5f} GHz is outside the probed range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if curve(middle) > wanted:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def plan(setup, report):
    """Band code, the free-running curve and the tuning voltage of each detuning, from the probes."""
    code = CODE_GUESS.get(setup.corner, CODE_GUESS["typ"])
    for attempt in range(3):
        with ThreadPoolExecutor(len(PROBE_VT)) as pool:
            results = list(pool.map(lambda vt: probe(setup, code, vt), PROBE_VT))
        frequencies = [result[0] for result in results]
        state = results[1][2]
        report(f"probe, code {code}: " + ", ".join(f"{f / 1e9:.5f} GHz at {vt} V" for vt, f in zip(PROBE_VT, frequencies))
               + f", amplitude {results[1][1]:.3f} V")
        curve = free_curve(PROBE_VT, frequencies)
        wanted = [DIVIDE / (REFERENCE + lag) for lag in DETUNINGS]
        if all(curve(VT_RANGE[1]) <= frequency <= curve(VT_RANGE[0]) for frequency in wanted):
            voltages = [solve_vt(curve, frequency, *VT_RANGE) for frequency in wanted]
            gain = (frequencies[-1] - frequencies[0]) / (PROBE_VT[-1] - PROBE_VT[0])
            return code, curve, voltages, state, gain
        code = min(max(code + round(math.log(frequencies[1] / TARGET_HZ) / BAND_STEP), 0), 63)
    raise InjectionError("no band code puts the detunings inside the probed tuning range")


def measure(setup, report=print):
    """Every figure of the bench at the setup's corner, as a dict; the model bench calls this."""
    code, curve, voltages, state, gain = plan(setup, report)
    with ThreadPoolExecutor(len(voltages)) as pool:
        futures = [pool.submit(lock_run, setup, code, vt, state, curve(vt)) for vt in voltages]
    runs = []
    for vt, future in zip(voltages, futures):
        try:
            runs.append(future.result())
        except wave.MeasureError as error:
            report(f"vt {vt:.4f} V: not locked ({error}); left out of the fit")
    for run in runs:
        report(f"vt {run['vt']:.4f} V: free {run['free'] / 1e9:.5f} GHz, lag {run['detuning'] * 1e12:+.3f} ps "
               f"a cycle, locked phase error {run['error'] * 1e12:+.3f} ps, held {run['held'] * 1e3:+.2f} mV, "
               f"amplitude {run['amplitude']:.3f} V locked")
    beta, kick, misfit = injection_fit([run["detuning"] for run in runs], [run["error"] for run in runs])
    null, gain_v_per_s = null_error([run["error"] for run in runs], [run["held"] for run in runs])
    sawtooth = kick - beta * null
    return dict(code=code, gain=gain, runs=runs, beta=beta, kick=kick, misfit=misfit, null=null,
                detector_gain=gain_v_per_s, sawtooth=sawtooth, spur=sawtooth_spur_dbc(sawtooth),
                lift=float(np.mean([run["lift"] for run in runs])),
                width=float(np.mean([run["width"] for run in runs])),
                dip=float(np.mean([run["dip"] for run in runs])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)
    begun = clock.time()
    print(f"injection bench at {setup.corner}: schematic with estimated wire loads, real injector", flush=True)
    result = measure(setup, lambda text: print(text, flush=True))
    print(f"corner = {setup.corner}")
    print("source = schematic")
    print(f"band_code = {result['code']}")
    print(f"kvco_mhz_per_v = {result['gain'] / 1e6:.1f}")
    print(f"beta = {result['beta']:.4f}")
    print(f"kick_ps = {result['kick'] * 1e12:.3f}")
    print(f"fit_misfit_ps = {result['misfit'] * 1e12:.3f}")
    print(f"null_ps = {result['null'] * 1e12:.3f}")
    print(f"detector_mv_per_ps = {result['detector_gain'] * 1e-9:.3f}")
    print(f"sawtooth_ps = {result['sawtooth'] * 1e12:.3f}")
    print(f"sawtooth_spur_dbc = {result['spur']:.2f}")
    print(f"gate_lift_v = {result['lift']:.3f}")
    print(f"pulse_width_ps = {result['width'] * 1e12:.1f}")
    print(f"amplitude_dip_pct = {result['dip'] * 100:.2f}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    print(f"wall_s = {clock.time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, InjectionError, toplevel.TopError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
