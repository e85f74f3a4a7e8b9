#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import toplevel  # noqa: E402
from measure import kit, raw, wave  # noqa: E402

BENCH = "osc"
TYPICAL_AMPLITUDE = 1.80  # amplitude loop target at typical, differential peak, V
AMPLITUDE_BAND = 0.15
TUNE_LOW = 0.25
TUNE_HIGH = 0.95
TUNE_START = 0.6  # tuning preset
START_CODE = 32
CODES = 64
STEP = 3.1e-12
RAMP = 20e-9  # supply ramp at power-up
SUPPLY_UP = 0.95 * RAMP  # settling is timed from here
SEED_PERIOD = 4e-9
AVERAGE_WINDOW = 20e-9
START_SETTLED = SUPPLY_UP + 300e-9 + AVERAGE_WINDOW  # latest reference step
START_VECTORS = ("v(tp) v(tn) v(xvco.va) v(xvco.vgb) v(xvco.vls) v(xvco.xafl.vbp) v(xvco.xafl.u)"
                 " v(xvco.xafl.nz) v(xvco.xcore.vh) i(vcore)")
FINE_BAND = 0.01  # the amplitude loop settles amplitude to 1 % and frequency to 50 ppm in 300 ns
FREQUENCY_BAND = 50e-6
FREQUENCY_WINDOW = 5e-9
DRIFT_WINDOW = 20e-9  # drift compares the mean frequency of the last two 20 ns windows
# A tank drifting 10 ppm in 20 ns crosses the whole 50 ppm band in 100 ns, so a drift above a
# fifth of the band means the last window is no final value to settle against.
DRIFT_LIMIT = FREQUENCY_BAND / 5
AMPLITUDE_DRIFT_LIMIT = FINE_BAND / 5

# START-UP RECORD
# The run pauses at every frequency window from CHECK_FIRST on, and the reference steps at the
# first check that finds the start-up settled, or at START_SETTLED. The step's record always runs
# its full length, because its overshoot is the largest sampled peak past the final value, and at
# fast that peak falls 91 ns after the step.
CHECK_FIRST = SUPPLY_UP + 200e-9
CHECK_EVERY = FREQUENCY_WINDOW
SETTLED_WINDOWS = 4  # frequency windows inside the band, and the amplitude as long, before a check passes
PAUSE_AFTER = 0.3e-9  # keeps every pause off the seed's and the ramp's corners
REFERENCE_STEP = 30e-3  # V on vb, about 1 % of amplitude
REFERENCE_RISE = 1e-9
STEP_DELAY = 0.5e-9  # from the check to the start of the step's rise
STEP_RECORD = 120e-9
STEP_BAND = 0.1
START_STOP = START_SETTLED + STEP_RECORD

# PRESET RUNS
# ngspice holds .ic nodes through the operating point, so a run that honours them starts within
# 0.1 mV of the four-decimal presets. When gmin and source stepping fail, its fallback drops them
# (vgb 208 mV off in one run), and 5 mV, about 850 ppm of frequency through vgb, already means
# another state.
PRESET_TOLERANCE = 5e-3
PRESET_NODES = (("vgb", "xvco.vgb"), ("va", "xvco.va"), ("vh", "xvco.xcore.vh"), ("u", "xvco.xafl.u"),
                ("nz", "xvco.xafl.nz"), ("vls", "xvco.vls"))
STEADY_STOP = 8e-9  # the kick has settled out within 3 ns
DRIFT_STOP = 80e-9
DRIFT_RECORD = 20e-9  # the gate bias is watched over this, the frequency over its last 5 ns
KICK_CURRENT = 24e-3  # 0.6 pC in 25 ps, about 1 V differential on the tank
DRIFT_TARGET = 6.4e9
DRIFT_NOMINAL = (27, 1.2)
DRIFT_POINTS = [(-40, 1.14), (-40, 1.26), (100, 1.14), (100, 1.26)]
COUNT_PCT = 100 / 1024  # one count of the band search
OUTPUT_RANGE = (6.272e9, 6.528e9)
SPAN_LIMIT_PCT = 5.0
SCALE_POINTS = [(0, TUNE_LOW), (0, TUNE_HIGH), (CODES - 1, TUNE_LOW), (CODES - 1, TUNE_HIGH)]
AC_GRID = (5.0e9, 8.0e9, 5)  # start, stop, points; the two inner points are read
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
TANK_INSTANCES = ("xvco", "xdiv", "xdetect", "xsample_e", "xbuf")


# ---------------------------------------------------------------- DECKS

def testbench(setup, code=START_CODE, tune=TUNE_START, supply=None, temp=None, ramp=False, step=False):
    """Oscillator with its loads at one code and tuning voltage. supply and temp override the
    corner's values, ramp brings every source that follows the supply up from 0 V over RAMP, and
    step raises the amplitude loop's reference by REFERENCE_STEP at START_SETTLED, or earlier
    where a pause sets vearly and vstep_at."""
    level = "{vdd}" if supply is None else f"{supply:g}"

    def source(value):
        return f"pwl(0 0 {RAMP:g} {{{value}}})" if ramp else f"{{{value}}}"

    bits = "".join(f"vbit{k} bit{k}_in 0 {source(f'bit{k}*supply')}\nrbit{k} bit{k}_in b{k} 1k\n"
                   for k in range(6))
    values = " ".join(f"bit{k}={(code >> k) & 1}" for k in range(6))
    temperature = "" if temp is None else f".temp {temp:g}\n"
    # An early step adds a behavioural ramp and takes the latest step back out. The latest step
    # stays a pwl source, whose breakpoints place the time points as they always have, because
    # the step's figures read sampled peaks and a record 0.5 ns off moved typical's settling
    # time from 109 to 55 ns. The early ramp begins one rise time after v(step_at): with a corner
    # at time - v(step_at) = 0, the uic start (both 0) stopped on a time step too small.
    def rising(start):
        return f"min(max((time - {start}) / {REFERENCE_RISE:g} - 1, 0), 1)"

    latest = START_SETTLED - REFERENCE_RISE
    reference = (f"vreference vb reference_mid pwl(0 0 {START_SETTLED:g} 0 {START_SETTLED + REFERENCE_RISE:g}"
                 f" {REFERENCE_STEP:g})\n"
                 f"breference reference_mid vb_bias v = v(early) * {REFERENCE_STEP:g} * ({rising('v(step_at)')}"
                 f" - {rising(f'{latest:g}')})\n"
                 "vearly early 0 0 ; set to 1 for an early step\n"
                 "vstep_at step_at 0 1\n" if step else "vreference vb vb_bias 0\n")
    return f"""osc testbench
{setup.source()}.include {kit.level("vco")}
{temperature}.param supply={level}
.param {values} tune={tune}

* SUPPLIES
* The vco level has its own source so that its power can be read alone.
vdd vdd 0 {source("supply")}
vcore vdd_core 0 {source("supply")}

* CONTROLS
{bits}vtune tune_in 0 {source("tune")}
rtune tune_in vt 1k
rinj injp 0 1k ; injection off
rinj_en inj_en 0 1k ; amplitude loop at full speed

* OSCILLATOR AND BIAS
xvco tp tn vt b5 b4 b3 b2 b1 b0 injp inj_en hp hn vb ib_amp1 ib_amp2 vdd_core 0 vco
xbias ib_amp1 ib_amp2 ib_div ib_buf ib_cp vb_bias vmid vdd 0 vbias
{reference}rcp ib_cp 0 10k ; stands in for the pump's bias diode

* NEXT STAGES
xdiv tp tn ib_div q qb vdd 0 div2_cml
cq q 0 5f ; tspc_div8 clock input
cqb qb 0 5f
xdetect hp hn sck_c sign_c sign_cb vdd 0 detector
xsample_e tp tn sck_e sign_e sign_eb vdd 0 sampler
rsck_c sck_c 0 1k ; detectors idle, clocks low
rsck_e sck_e 0 1k
csign_c sign_c 0 45f ; route to cp_lpf
csign_e sign_e 0 45f
xbuf tp tn ib_buf op on vdd 0 outbuf
cop op 0 60f
con on 0 60f

* WIRE LOADS
* tank to divider, early sampler and buffer, 80 um each at 0.15 fF/um
cw_tp tp 0 36f
cw_tn tn 0 36f
chp hp 0 4.5f ; hold nodes to the centre detector, 30 um
chn hn 0 4.5f
"""


def startup_deck(setup):
    return testbench(setup, ramp=True, step=True) + f"""
* IMBALANCE
* A 0.5 mV square wave in series with each half of the coil, opposite on the two halves,
* steps the tank's differential rest point by exactly 1 mV every {SEED_PERIOD / 2 * 1e9:g} ns. An initial
* condition would ring down long before the loop lifts the pair's gates, and an exactly
* symmetric tank never starts, so the step repeats for the whole record. A copy of the coil,
* driven at one end, carries the series source's current, which is put into tp and taken from tn.
vseed seed 0 pulse(0 0.5m 0 1p 1p {SEED_PERIOD / 2:g} {SEED_PERIOD:g})
xcoil_seed seed 0 seed_ct coil_pi
vseed_sense seed_ct 0 0
fseed_p 0 tp vseed_sense 1
fseed_n tn 0 vseed_sense 1

* Every capacitor starts discharged, bias block and detector hold included.
.option method=trap
.save {START_VECTORS}
.tran {STEP} {START_STOP:g} 0 {STEP} uic
.end
"""


def preset_deck(setup, name, code, tune, preset, stop, vectors, supply=None, temp=None):
    """Transient from the start-up run's settled loop state, kept whole in name.raw with the given
    vectors and the preset nodes."""
    saved = " ".join(dict.fromkeys([*vectors, *(f"v({node})" for _, node in PRESET_NODES)]))
    values = [f"v({node})={preset[key]:.4f}" for key, node in PRESET_NODES]
    divider = [f"{node}={value:.4f}" for node, value in
               toplevel.divider_start("xdiv", setup.vdd if supply is None else supply).items()]
    return testbench(setup, code, tune, supply, temp) + f"""
* Amplitude loop and detector hold preset to their settled values from the start-up run.
* A 20 ps differential current pulse starts the tank near its settled swing.
.ic {" ".join(values[:3])}
+ {" ".join(values[3:])}
+ {" ".join(divider)}
ikick tn tp pulse(0 {KICK_CURRENT:g} 0 5p 5p 20p 1)
.option method=trap
.tran {STEP} {stop:g} 0 {STEP}
.control
save {saved}
run
set filetype=binary
write {name}.raw {saved}
.endc
.end
"""


AC_ENDS = (("lo", TUNE_LOW), ("hi", TUNE_HIGH))
AC_TUNES = (("lo", TUNE_LOW), ("mid", TUNE_START), ("hi", TUNE_HIGH))


def held_bias(vgb, vls=0.0):
    return f"""
* Pair gate bias and loss actuator held at their settled values, differential test current
* into the tank
vhold xvco.vgb 0 {vgb:.4f}
vhold_loss xvco.vls 0 {vls:.4f}
itest_p 0 tp dc 0 ac 0.5
itest_n 0 tn dc 0 ac -0.5
"""


def operating_point_deck(setup, vgb, vls=0.0):
    return testbench(setup) + held_bias(vgb, vls) + """.control
op
set filetype=binary
write bands_op.raw
.endc
.end
"""


def ac_deck(setup, vgb, tunes=AC_ENDS, guess=(), vls=0.0):
    # Sources are altered in place. Alterparam needs a reset, which nearly doubles the time of
    # each sweep.
    start, stop, points = AC_GRID
    grid = np.linspace(start, stop, points)
    lines = []
    for code in range(CODES):
        for end, tune in tunes:
            lines += [f"alter vbit{k} dc = {((code >> k) & 1) * setup.vdd:g}" for k in range(6)]
            lines += [f"alter vtune dc = {tune}",
                      f"ac lin {points} {start} {stop}",
                      "let susceptance = imag(0.5 / (v(tp) - v(tn)))",
                      f"meas ac b1_{code}_{end} find susceptance at={grid[1]}",
                      f"meas ac b2_{code}_{end} find susceptance at={grid[-2]}",
                      "destroy all"]
    control = "\n".join(lines)
    nodesets = "".join(f"{line}\n" for line in guess)
    return testbench(setup) + held_bias(vgb, vls) + f"""
* Every sweep's operating point starts from the solution at the start code. Without that
* guess each one falls back to gmin stepping, which more than triples the deck's CPU time.
* Each sweep keeps the tank nodes alone and is dropped once measured. Kept whole, the plots
* of 128 sweeps grew ngspice to 3 GB and cost about a third of the deck's CPU time.
{nodesets}.control
save v(tp) v(tn)
{control}
.endc
.end
"""


def coil_deck(setup):
    return f"""coil testbench
{setup.source()}
xcoil tp tn ct coil_pi
vct ct 0 0
itest_p 0 tp dc 0 ac 0.5
itest_n 0 tn dc 0 ac -0.5
.control
ac lin 3 6.3e9 6.5e9
let impedance = (v(tp) - v(tn)) / 0.5
let quality = imag(impedance) / real(impedance)
let inductance = imag(impedance) / (2 * pi * frequency)
meas ac coil_q find quality at=6.4e9
meas ac coil_l find inductance at=6.4e9
.endc
.end
"""


# ---------------------------------------------------------------- MEASUREMENT

def resonance(omega1, b1, omega2, b2):
    """Resonant frequency of a parallel LC from its susceptance at two frequencies."""
    matrix = np.array([[omega1, -1.0 / omega1], [omega2, -1.0 / omega2]])
    try:
        capacitance, inverse_inductance = np.linalg.solve(matrix, [b1, b2])
    except np.linalg.LinAlgError as error:
        raise wave.MeasureError("susceptance points coincide") from error
    if capacitance <= 0 or inverse_inductance <= 0:
        raise wave.MeasureError("susceptance is not that of an LC tank")
    return float(np.sqrt(inverse_inductance / capacitance) / (2 * np.pi)), float(capacitance)


def ac_bands(values, frequencies=None, ends=("lo", "hi")):
    """Resonance of every code at each tuning point from the AC measures: {(code, end): (f, C)}."""
    start, stop, points = AC_GRID if frequencies is None else frequencies
    grid = np.linspace(start, stop, points)
    omega1, omega2 = 2 * np.pi * grid[1], 2 * np.pi * grid[-2]
    bands = {}
    for code in range(CODES):
        for end in ends:
            keys = (f"b1_{code}_{end}", f"b2_{code}_{end}")
            if any(key not in values for key in keys):
                raise wave.MeasureError(f"no susceptance for code {code} at the {end} tuning end")
            bands[(code, end)] = resonance(omega1, values[keys[0]], omega2, values[keys[1]])
    return bands


def scale_bands(ac_frequency, measured):
    """Scale AC resonances to settled transients.

    ac_frequency maps (code, end) to the AC resonance of every code; measured maps (code, end)
    to the transient frequency at a few codes. The ratio is interpolated linearly in code at
    each tuning end."""
    scaled = {}
    for end in ("lo", "hi"):
        points = sorted((code, frequency / ac_frequency[(code, end)])
                        for (code, point_end), frequency in measured.items() if point_end == end)
        if len(points) < 2:
            raise wave.MeasureError(f"fewer than two scaling transients at the {end} tuning end")
        codes, ratios = zip(*points)
        for code in range(CODES):
            if (code, end) not in ac_frequency:
                raise wave.MeasureError(f"no AC resonance for code {code}")
            scaled[(code, end)] = ac_frequency[(code, end)] * float(np.interp(code, codes, ratios))
    return scaled


def band_figures(bands):
    """Range, overlap and table of bands given as {code: (f at low tune, f at high tune)}.

    A higher code adds capacitance, and a higher tune lowers the frequency, so band c spans
    f(c, high) to f(c, low). Overlap of c and c + 1 is f(c + 1, low) - f(c, high), as a share
    of the step between the two bands' centres."""
    codes = sorted(bands)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise wave.MeasureError("bands must cover codes 0 to N - 1")
    top = np.array([bands[code][0] for code in codes])
    bottom = np.array([bands[code][1] for code in codes])
    if np.any(top <= bottom):
        raise wave.MeasureError("frequency does not fall as the tuning voltage rises")
    centre = 0.5 * (top + bottom)
    step = centre[:-1] - centre[1:]
    if np.any(step <= 0):
        raise wave.MeasureError("frequency does not fall as the code rises")
    overlap = (top[1:] - bottom[:-1]) / step
    table = [dict(code=code, f_top=top[code], f_bottom=bottom[code],
                  step_pct=100 * step[code] / centre[code] if code < len(step) else float("nan"),
                  overlap=overlap[code] if code < len(overlap) else float("nan"))
             for code in codes]
    return dict(f_low=float(bottom.min()), f_high=float(top.max()),
                overlap_min=float(overlap.min()), worst_pair=int(np.argmin(overlap)), table=table)


def startup_figures(time_axis, difference, typical, reference=0.0, band=AMPLITUDE_BAND,
                    window=AVERAGE_WINDOW):
    """Settling time of the differential amplitude into typical * (1 +/- band), counted from
    reference, and the settled amplitude's distance from typical in per cent."""
    mids, amplitudes = wave.envelope(time_axis, difference)
    if len(mids) < 10:
        raise wave.MeasureError("the tank did not oscillate")
    late = mids >= mids[-1] - window
    settled = float(np.mean(amplitudes[late]))
    if settled < 0.5 * typical:
        raise wave.MeasureError(f"the oscillator did not start: {settled:.3g} V at the end of the record")
    settle = wave.settle_time(mids, amplitudes, typical, band) - reference
    if settle < 0:
        raise wave.MeasureError("the amplitude is in its band before the reference time")
    return dict(settle=settle, amplitude=settled, deviation_pct=100 * abs(settled - typical) / typical)


def window_frequency(time_axis, difference, start, stop):
    """wave.frequency between start and stop, found from the samples around the window alone.

    The crossings, and so the figure, are exactly those of the whole record. Searching the whole
    450 ns record for each of the 64 windows cost over 3 CPU s a corner."""
    time_axis, difference = np.asarray(time_axis, dtype=float), np.asarray(difference, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != difference.shape:
        raise wave.MeasureError("time and tank voltage must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time_axis)) or not np.all(np.isfinite(difference)):
        raise wave.MeasureError("the record holds NaN or infinity")
    if np.any(np.diff(time_axis) <= 0):
        raise wave.MeasureError("time does not increase")
    first = max(int(np.searchsorted(time_axis, start, side="left")) - 1, 0)
    last = int(np.searchsorted(time_axis, stop, side="right")) + 1
    return wave.frequency(time_axis[first:last], difference[first:last], start=start, stop=stop)


def frequency_windows(time_axis, difference, start, stop, window=FREQUENCY_WINDOW):
    """Mean frequency of each whole window from start to stop, as (window end times, frequencies);
    a window with too few crossings, before the tank starts, reads NaN."""
    ends, values = [], []
    edge = start + window
    while edge <= stop + 1e-15:
        try:
            values.append(window_frequency(time_axis, difference, edge - window, edge))
        except wave.MeasureError:
            values.append(np.nan)
        ends.append(edge)
        edge += window
    if len(values) < 2 or not np.isfinite(values[-1]):
        raise wave.MeasureError("no frequency in the last window")
    return np.array(ends), np.array(values)


def window_drift(time_axis, difference, stop, window=DRIFT_WINDOW):
    """Relative change of the mean frequency from the window before the last to the last window
    before stop, two windows whose centres are window apart."""
    earlier = window_frequency(time_axis, difference, stop - 2 * window, stop - window)
    return window_frequency(time_axis, difference, stop - window, stop) / earlier - 1


def fine_settling(time_axis, difference, reference, stop, band=FINE_BAND, frequency_band=FREQUENCY_BAND,
                  drift_window=DRIFT_WINDOW, drift_limit=DRIFT_LIMIT, window=FREQUENCY_WINDOW):
    """Times after reference from which the amplitude stays within band of its mean over the last
    drift_window before stop, and the frequency of each window within frequency_band of the last
    window's; the frequency's drift between the last two drift windows, and the amplitude's.

    The frequency's settling time is None where its drift exceeds drift_limit, because then the
    last window is no final value and a steady drift would read settled."""
    time_axis, difference = np.asarray(time_axis, dtype=float), np.asarray(difference, dtype=float)
    inside = time_axis <= stop
    mids, amplitudes = wave.envelope(time_axis[inside], difference[inside])
    if len(mids) < 10 or mids[0] > stop - 2 * drift_window or mids[-1] < stop - drift_window:
        raise wave.MeasureError("no oscillation over the last two windows before the stop")
    last = mids >= stop - drift_window
    settled = float(np.mean(amplitudes[last]))
    earlier = float(np.mean(amplitudes[(mids >= stop - 2 * drift_window) & ~last]))
    amplitude_settle = wave.settle_time(mids, amplitudes, settled, band) - reference
    drift = window_drift(time_axis, difference, stop, drift_window)
    frequency_settle = None
    if abs(drift) <= drift_limit:
        ends, frequencies = frequency_windows(time_axis, difference, reference, stop, window)
        outside = ~(np.abs(frequencies / frequencies[-1] - 1) <= frequency_band)
        frequency_settle = (float(ends[np.nonzero(outside)[0][-1]]) if outside.any() else reference) - reference
    return dict(amplitude_settle=amplitude_settle, frequency_settle=frequency_settle, drift=drift,
                settled=settled, amplitude_drift=settled / earlier - 1)


def startup_settled(time_axis, difference, stop, reference=SUPPLY_UP, windows=SETTLED_WINDOWS):
    """Whether the start-up record up to stop has settled: the frequency's drift within its limit,
    and frequency and amplitude inside their bands for the last windows frequency windows."""
    try:
        if abs(window_drift(time_axis, difference, stop)) > DRIFT_LIMIT:
            return False
        fine = fine_settling(time_axis, difference, reference, stop)
    except wave.MeasureError:
        return False
    latest = stop - reference - windows * FREQUENCY_WINDOW
    return (fine["frequency_settle"] is not None and fine["frequency_settle"] <= latest + 1e-15
            and fine["amplitude_settle"] <= latest and abs(fine["amplitude_drift"]) <= AMPLITUDE_DRIFT_LIMIT)


def check_presets(record, preset, name, tolerance=PRESET_TOLERANCE):
    """Raise unless the run named name starts every preset node within tolerance of its preset."""
    time_axis = np.asarray(record.get("time", []), dtype=float)
    if time_axis.size == 0 or time_axis[0] != 0:
        raise wave.MeasureError(f"{name}: the record does not start at 0 s")
    for key, node in PRESET_NODES:
        vector = f"v({node})"
        if vector not in record or key not in preset:
            raise wave.MeasureError(f"{name}: no preset or no record of {node}")
        start = float(np.asarray(record[vector], dtype=float)[0])
        if not np.isfinite(start) or abs(start - preset[key]) > tolerance:
            raise wave.MeasureError(f"{name}: {node} starts at {start:.4f} V against its preset"
                                    f" {preset[key]:.4f} V, so the run began elsewhere than the presets")


def trimmed(record, start):
    """The record from start on."""
    keep = np.asarray(record["time"]) >= start
    if not keep.any():
        raise wave.MeasureError("the record ends before its window")
    return {key: np.asarray(value)[keep] for key, value in record.items()}


def step_response(mids, amplitudes, step_at, window=AVERAGE_WINDOW, band=STEP_BAND):
    """Amplitude response to a step of the loop's reference at step_at: the change from the
    window before the step to the record's last window, the largest excursion past the final
    value against the change in per cent, and the time after the step from which the amplitude
    stays within band of the change around its final value."""
    mids, amplitudes = np.asarray(mids, dtype=float), np.asarray(amplitudes, dtype=float)
    if mids.shape != amplitudes.shape or len(mids) < 10:
        raise wave.MeasureError("no amplitude record around the reference step")
    before = (mids >= step_at - window) & (mids < step_at)
    final = mids >= mids[-1] - window
    after = mids >= step_at
    if not before.any() or not final.any() or final[before].any() or mids[-1] - step_at < 2 * window:
        raise wave.MeasureError("the record does not hold a window before the step and one after it")
    initial, settled = float(np.mean(amplitudes[before])), float(np.mean(amplitudes[final]))
    change = settled - initial
    if abs(change) < 1e-3:
        raise wave.MeasureError(f"the reference step moved the amplitude by only {change * 1e3:.2f} mV")
    overshoot = max(0.0, float(np.max((amplitudes[after] - settled) * np.sign(change))))
    outside = np.abs(amplitudes[after] - settled) > band * abs(change)
    times = mids[after]
    settle = 0.0 if not outside.any() else float(times[np.nonzero(outside)[0][-1]] - step_at)
    if outside[-1]:
        raise wave.MeasureError("the amplitude has not settled at the end of the step's record")
    return dict(initial=initial, final=settled, change=change, overshoot_pct=100 * overshoot / abs(change),
                settle=settle)


def record_point(time_axis, difference, bias, window=FREQUENCY_WINDOW, step=STEP):
    """Frequency (trap-corrected) and amplitude over the record's last window, the gate bias
    there, and how far the bias moved from the record's start to that window."""
    time_axis, bias = np.asarray(time_axis, dtype=float), np.asarray(bias, dtype=float)
    if bias.shape != time_axis.shape:
        raise wave.MeasureError("gate bias and time differ in length")
    last = time_axis >= time_axis[-1] - window
    _, amplitudes = wave.envelope(time_axis[last], np.asarray(difference)[last])
    if len(amplitudes) < 10:
        raise wave.MeasureError("the tank does not oscillate at the end of the record")
    if np.mean(amplitudes) < 0.5 * TYPICAL_AMPLITUDE:
        raise wave.MeasureError(f"the tank does not hold its swing ({np.mean(amplitudes):.3g} V at the end)")
    frequency = wave.trap_corrected(wave.frequency(time_axis[last], np.asarray(difference)[last]), step)
    settled = float(np.mean(bias[last]))
    return dict(frequency=frequency, amplitude=float(np.mean(amplitudes)), bias=settled,
                bias_move=settled - float(bias[0]))


def drift_figures(nominal, points):
    """Distance of each point's frequency from nominal in per cent, and the largest magnitude."""
    if nominal <= 0 or not points:
        raise wave.MeasureError("drift needs a nominal frequency and at least one point")
    each = {key: 100 * (frequency / nominal - 1) for key, frequency in points.items()}
    worst = wave.worst(each.items(), key=lambda item: abs(item[1]))
    return dict(each=each, drift_pct=abs(worst[1]), worst=worst[0])


def band_step_in_range(table, low=OUTPUT_RANGE[0], high=OUTPUT_RANGE[1]):
    """Largest step in per cent between adjacent bands where either band reaches into low..high."""
    steps = [row["step_pct"] for row, lower in zip(table[:-1], table[1:])
             if (row["f_bottom"] <= high and row["f_top"] >= low)
             or (lower["f_bottom"] <= high and lower["f_top"] >= low)]
    if not steps or not np.all(np.isfinite(steps)):
        raise wave.MeasureError("no band reaches the output range")
    return float(max(steps))


def varactor_cover(preset, ends, step_pct, drift_pct, count_pct=COUNT_PCT):
    """Tuning reach of one code from its preset frequency, against the search residual (half a
    band step and one count) plus the drift. ends are the frequencies at the two tuning ends."""
    if len(ends) != 2 or preset <= 0:
        raise wave.MeasureError("cover needs the preset frequency and both tuning ends")
    top, bottom = max(ends), min(ends)
    if not bottom < preset < top:
        raise wave.MeasureError("the preset frequency is not inside the tuning range")
    up = 100 * (top / preset - 1)
    down = 100 * (1 - bottom / preset)
    need = step_pct / 2 + count_pct + drift_pct
    span = 100 * (top - bottom) / preset
    return dict(up=up, down=down, need=need, span=span,
                covered=up >= need and down >= need, span_ok=span <= SPAN_LIMIT_PCT)


def nearest_code(frequencies, target=DRIFT_TARGET):
    if not frequencies:
        raise wave.MeasureError("no frequencies to pick a code from")
    return min(frequencies, key=lambda code: (abs(frequencies[code] - target), code))


def netlist_lines(text):
    """Logical lines of a SPICE text: comments dropped, continuations joined, lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise wave.MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, seen=None):
    """Text of a SPICE file with its .include files in place, resolved beside the file."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            target = Path(match.group(1))
            parts.append(read_netlist(target if target.is_absolute() else path.parent / target, seen))
        else:
            parts.append(line)
    return "\n".join(parts) + "\n"


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a SPICE text."""
    found = {}
    current = None
    for line in netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise wave.MeasureError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise wave.MeasureError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise wave.MeasureError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_parts(line):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise wave.MeasureError(f"instance line too short: {line}")
    return words[0], words[1:-1], words[-1]


def leaf_devices(instances, definitions):
    """Every PDK device below the given top-level instance lines, as
    (path, model, flattened node names), named as the simulator names them."""
    found = []

    def walk(line, prefix, mapping):
        name, nodes, model = instance_parts(line)
        actual = [mapping.get(node, node if node == "0" else f"{prefix}{node}") for node in nodes]
        path = f"{prefix}{name}"
        if model not in definitions:
            found.append((path, model, actual))
            return
        ports, body = definitions[model]
        if len(ports) != len(actual):
            raise wave.MeasureError(f"{path}: {len(actual)} nodes for {len(ports)} ports of {model}")
        inner = dict(zip(ports, actual))
        for child in body:
            if child.startswith("x"):
                walk(child, f"{path}.", {**inner, "0": "0"})

    for line in instances:
        walk(line.lower(), "", {})
    return found


def thin_oxide_devices(instances, definitions, tank=("tp", "tn")):
    """Thin-oxide devices on or beside the tank: a terminal on a tank node, or on a node that
    a capacitor couples to one."""
    devices = leaf_devices(instances, definitions)
    coupled = set(tank)
    for _, model, nodes in devices:
        if model == "cap_cmim" and len(nodes) == 2 and set(nodes) & set(tank):
            coupled.update(nodes)
    found = []
    for path, model, nodes in devices:
        if model in THIN_OXIDE and set(nodes) & coupled:
            if len(nodes) != 4:
                raise wave.MeasureError(f"{path}: a MOS device needs four nodes")
            found.append((path, model, nodes))
    return found


def stress_vectors(devices, tank=("tp", "tn"), extra=()):
    """Vectors a record must keep to read the stress of devices and the tank's swing."""
    if not devices:
        raise wave.MeasureError("no thin-oxide device to check")
    nodes = set(tank) | set(extra)
    nodes.update(node for _, _, terminals in devices for node in terminals if node != "0")
    return [f"v({node})" for node in sorted(nodes)]


def nodeset_lines(vectors):
    """.nodeset lines from an operating point's node voltages, internal device nodes left out."""
    lines = []
    for key, value in vectors.items():
        match = re.fullmatch(r"v\(([\w.]+)\)", key)
        if match is None:
            continue
        value = np.ravel(value)
        if value.size != 1 or not np.isfinite(value[0]):
            raise wave.MeasureError(f"{key} is not one finite operating-point value")
        lines.append(f".nodeset v({match.group(1)})={value[0]:.9g}")
    if not lines:
        raise wave.MeasureError("no node voltage in the operating point")
    return lines


def node_voltage(vectors, node):
    if node == "0":
        return None
    for key in (node, f"v({node})"):
        if key in vectors:
            return vectors[key]
    raise wave.MeasureError(f"node {node} is not in the waveform")


def stress(devices, vectors):
    """Largest voltage across any two terminals of any device, as (volts, path, terminals)."""
    labels = ("d", "g", "s", "b")
    worst = (-1.0, "", "")
    if not devices:
        raise wave.MeasureError("no thin-oxide device to check")
    for path, _, nodes in devices:
        waves = [node_voltage(vectors, node) for node in nodes]
        length = max((len(w) for w in waves if w is not None), default=0)
        if length == 0:
            continue
        waves = [np.zeros(length) if w is None else np.asarray(w) for w in waves]
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(waves[first] - waves[second])))
                if value > worst[0]:
                    worst = (value, path, labels[first] + labels[second])
    if worst[0] < 0:
        raise wave.MeasureError("no device terminal voltages found")
    return worst


def stress_by_block(devices, vectors, depth=1):
    """stress() of the devices of each instance depth levels down, keyed by its path."""
    groups = {}
    for device in devices:
        groups.setdefault(".".join(device[0].split(".")[:depth]), []).append(device)
    return {name: stress(members, vectors) for name, members in groups.items()}


# ---------------------------------------------------------------- RUNS

def run_startup(setup):
    """Start-up from the supply ramp, the settled loop state before the reference step, and the
    step's response."""
    run = kit.PausedRun(startup_deck(setup), setup.workdir, "start", START_VECTORS.split())
    try:
        settled_at = CHECK_FIRST
        while True:
            vectors = run.advance(settled_at + PAUSE_AFTER)
            difference = vectors["v(tp)"] - vectors["v(tn)"]
            early = startup_settled(vectors["time"], difference, settled_at)
            if early or settled_at >= START_SETTLED - 1e-15:
                break
            settled_at += CHECK_EVERY
        step_at = settled_at + STEP_DELAY if early else START_SETTLED
        if early:
            run.alter("vearly", 1)
            run.alter("vstep_at", step_at - REFERENCE_RISE)
        stop = step_at + STEP_RECORD
        vectors = run.advance(stop + PAUSE_AFTER)
    finally:
        run.close()

    time_axis = vectors["time"]
    late = (time_axis >= settled_at - AVERAGE_WINDOW) & (time_axis <= settled_at)
    start = time_axis <= settled_at
    figures = dict(power_mw=float(-np.mean(vectors["i(vcore)"][late]) * setup.vdd * 1e3), settled_at=settled_at,
                   early=early, step_at=step_at)
    for name, node in (("vgb", "xvco.vgb"), ("va", "xvco.va"), ("vh", "xvco.xcore.vh"), ("vls", "xvco.vls"),
                       ("break", "xvco.xafl.vbp"), ("u", "xvco.xafl.u"), ("nz", "xvco.xafl.nz")):
        figures[name] = float(np.mean(vectors[f"v({node})"][late]))
    difference = vectors["v(tp)"] - vectors["v(tn)"]
    try:
        figures.update(startup_figures(time_axis[start], difference[start], TYPICAL_AMPLITUDE, SUPPLY_UP))
    except wave.MeasureError as error:
        figures["error"] = str(error)
    try:
        figures["fine"] = fine_settling(time_axis, difference, SUPPLY_UP, settled_at)
    except wave.MeasureError as error:
        figures["fine_error"] = str(error)
    try:
        inside = time_axis <= stop
        figures["step"] = step_response(*wave.envelope(time_axis[inside], difference[inside]), step_at)
    except wave.MeasureError as error:
        figures["step_error"] = str(error)
    return figures


def run_record(setup, name, deck):
    """Run a deck that writes name.raw; its log and vectors, the raw file removed."""
    path = setup.workdir / f"{name}.raw"
    path.unlink(missing_ok=True)
    log = kit.run(deck, setup.workdir, name)
    vectors = raw.read(path)
    path.unlink()
    return log, vectors


def run_ac(setup, vgb, tunes=AC_ENDS, vls=0.0):
    _, solution = run_record(setup, "bands_op", operating_point_deck(setup, vgb, vls))
    log = kit.run(ac_deck(setup, vgb, tunes, nodeset_lines(solution), vls), setup.workdir, "bands_ac")
    return ac_bands(kit.measures(log), ends=[end for end, _ in tunes])


def run_preset(setup, name, code, tune, preset, stop, record, vectors, supply=None, temp=None):
    """A preset run's log and its last record seconds, once its initial state is shown to be the
    presets."""
    log, whole = run_record(setup, name, preset_deck(setup, name, code, tune, preset, stop, vectors,
                                                      supply, temp))
    check_presets(whole, preset, name)
    return log, trimmed(whole, stop - record)


def run_steady(setup, code, tune, preset, devices):
    """Frequency, swing and gate bias of one scaling transient, and the stress of each block."""
    # The record ends long before the loop settles at codes 0 and 63, which takes about 100 ns,
    # so each is read at the start code's gate bias and the swing that bias gives there.
    name = f"steady_{code}_{'lo' if tune == TUNE_LOW else 'hi'}"
    vectors = stress_vectors(devices, extra=["xvco.vgb"])
    _, record = run_preset(setup, name, code, tune, preset, STEADY_STOP, FREQUENCY_WINDOW, vectors)
    point = record_point(record["time"], record["v(tp)"] - record["v(tn)"], record["v(xvco.vgb)"])
    return point, stress_by_block(devices, record)


def run_drift_point(setup, name, code, tune, preset, supply=None, temp=None):
    """Frequency and amplitude at the end of a run with the amplitude loop running, and how far
    the gate bias moved over the record."""
    log, record = run_preset(setup, name, code, tune, preset, DRIFT_STOP, DRIFT_RECORD,
                             ["v(tp)", "v(tn)", "v(xvco.vgb)"], supply, temp)
    if temp is not None:
        found = re.findall(r"analysis at TEMP = ([-+\d.eE]+)", log)
        if not found or any(abs(float(value) - temp) > 1e-6 for value in found):
            raise wave.MeasureError(f"{name}: ran at {found} C, not at {temp} C")
    return record_point(record["time"], record["v(tp)"] - record["v(tn)"], record["v(xvco.vgb)"])


def run_drift(setup, code, start):
    """Fixed code at the tuning preset over temperature and supply, and at its tuning ends, as
    {(temp, supply, tune): figures, or the reason the run gave none}."""
    temp, supply = DRIFT_NOMINAL
    runs = [(temp, supply, TUNE_START), (temp, supply, TUNE_LOW), (temp, supply, TUNE_HIGH)]
    runs += [(temp, supply, TUNE_START) for temp, supply in DRIFT_POINTS]
    results = {}
    for temp, supply, tune in runs:
        try:
            results[(temp, supply, tune)] = run_drift_point(setup, f"drift_{temp}_{supply}_{tune}", code,
                                                            tune, start, supply, temp)
        except wave.MeasureError as error:
            results[(temp, supply, tune)] = str(error)
    return results


def main():
    parser = argparse.ArgumentParser(description="oscillator testbench")
    parser.add_argument("--corner", default=None, help="typ, slow or fast outside signoff")
    parser.add_argument("--drift", action="store_true",
                        help="also run a fixed code over temperature and supply (typical process only)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)
    if arguments.drift and setup.process != "tt":
        raise wave.MeasureError("the drift runs are made at typical process only")

    coil = kit.measures(kit.run(coil_deck(setup), setup.workdir, "coil"))
    start = run_startup(setup)
    bands_ac = run_ac(setup, start["vgb"], AC_TUNES if arguments.drift else AC_ENDS, start["vls"])

    definitions = subcircuits(read_netlist(setup.netlist) + read_netlist(kit.level("vco")))
    top = [line for line in netlist_lines(testbench(setup)) if line.split()[0] in TANK_INSTANCES]
    devices = thin_oxide_devices(top, definitions)

    # A start-up that does not settle leaves its two rows without a figure, which fails them; the
    # band and stress figures are still printed.
    failures = []
    measured = {}
    points = {}
    worst_by_block = {}
    for code, tune in SCALE_POINTS:
        end = "lo" if tune == TUNE_LOW else "hi"
        try:
            points[(code, end)], block_worst = run_steady(setup, code, tune, start, devices)
            measured[(code, end)] = points[(code, end)]["frequency"]
            for name, value in block_worst.items():
                worst_by_block[name] = max(worst_by_block.get(name, value), value)
        except wave.MeasureError as error:
            failures.append(f"steady run at code {code}, tune {tune}: {error}")

    print(f"osc bench, corner {setup.corner}: every figure below comes from the schematic")
    if "error" in start:
        print(f"start-up: no settling or amplitude figure, {start['error']}")
    reason = "settled" if start["early"] else "not settled by then, the latest step"
    print(f"start-up record: checked every {CHECK_EVERY * 1e9:g} ns from {CHECK_FIRST * 1e9:g} ns, reference"
          f" step at {start['step_at'] * 1e9:g} ns ({reason}), record {STEP_RECORD * 1e9:g} ns past the step")
    print(f"amplitude loop over the {AVERAGE_WINDOW * 1e9:g} ns before the reference step: detector output"
          f" {start['va']:.4f} V, integrator {start['u']:.4f} V")
    print(f"vgb_v = {start['vgb']:.4f}")
    print(f"vgb_break_v = {start['break']:.4f}")
    print(f"vgb_above_break_mv = {(start['vgb'] - start['break']) * 1e3:.1f}")
    print(f"vgb_below_rail_mv = {(setup.vdd - start['vgb']) * 1e3:.1f}")
    print(f"loss_drive_v = {start['vls']:.4f}")
    if "fine" in start:
        fine = start["fine"]
        print(f"settle_1pct_ns = {fine['amplitude_settle'] * 1e9:.1f}")
        if fine["frequency_settle"] is None:
            print(f"settle_50ppm_ns: no figure, the frequency did not settle: it drifts {fine['drift'] * 1e6:+.1f} ppm"
                  f" between the last two {DRIFT_WINDOW * 1e9:g} ns windows, over the {DRIFT_LIMIT * 1e6:g} ppm"
                  f" that a settled tank may")
        else:
            print(f"settle_50ppm_ns = {fine['frequency_settle'] * 1e9:.1f}")
        print(f"drift_ppm = {fine['drift'] * 1e6:+.1f}")
    else:
        print(f"fine settling and drift: no figure, {start['fine_error']}")
    if "step" in start:
        step = start["step"]
        print(f"reference step of {REFERENCE_STEP * 1e3:g} mV on vb at {start['step_at'] * 1e9:g} ns: amplitude"
              f" {step['initial']:.4f} to {step['final']:.4f} V")
        print(f"ref_step_overshoot_pct = {step['overshoot_pct']:.1f}")
        print(f"ref_step_settle_ns = {step['settle'] * 1e9:.1f}")
    else:
        print(f"reference step of {REFERENCE_STEP * 1e3:g} mV on vb at {start['step_at'] * 1e9:g} ns: no figure,"
              f" {start['step_error']}")
    print(f"coil_q = {coil['coil_q']:.2f}")
    print(f"coil_l_nh = {coil['coil_l'] * 1e9:.3f}")
    if points:
        print(f"scaling transients: {STEADY_STOP * 1e9:g} ns from the start-up run's settled loop state"
              f" and a kick, frequency and stress over the last {FREQUENCY_WINDOW * 1e9:g} ns")
    for (code, end), point in sorted(points.items()):
        ratio = point["frequency"] / bands_ac[(code, end)][0]
        print(f"transient code {code} tune {TUNE_LOW if end == 'lo' else TUNE_HIGH}:"
              f" {point['frequency'] / 1e9:.4f} GHz, {ratio:.4f} of the AC resonance,"
              f" amplitude {point['amplitude']:.3f} V, gate bias {point['bias']:.4f} V")
    share = "" if len(points) == len(SCALE_POINTS) else f" (from {len(points)} of {len(SCALE_POINTS)} transients)"
    for name, (value, device, terminals) in sorted(worst_by_block.items()):
        print(f"thin-oxide stress in {name}: {value:.4f} V, {device} terminals {terminals}{share}")

    bands = None
    if len(measured) == len(SCALE_POINTS):
        scaled = scale_bands({key: value[0] for key, value in bands_ac.items()}, measured)
        bands = band_figures({code: (scaled[(code, "lo")], scaled[(code, "hi")]) for code in range(CODES)})
        mid = CODES // 2
        kvco = (scaled[(mid, "hi")] - scaled[(mid, "lo")]) / (TUNE_HIGH - TUNE_LOW)
        print("code  f_vt_0.25_ghz  f_vt_0.95_ghz  step_pct  overlap_steps  c_tank_ff_vt_0.25")
        for row in bands["table"]:
            capacitance = bands_ac[(row["code"], "lo")][1] * 1e15
            print(f"{row['code']:4d}  {row['f_top'] / 1e9:13.4f}  {row['f_bottom'] / 1e9:13.4f}"
                  f"  {row['step_pct']:8.3f}  {row['overlap']:13.2f}  {capacitance:17.1f}")
        worst = max(worst_by_block.values())
        print(f"f_low_ghz = {bands['f_low'] / 1e9:.4f}")
        print(f"f_high_ghz = {bands['f_high'] / 1e9:.4f}")
        print(f"overlap_min = {bands['overlap_min']:.3f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"vstress_lv_v = {worst[0]:.4f}")
    if "error" not in start:
        print(f"amplitude_v = {start['amplitude']:.4f}")
        print(f"settle_ns = {start['settle'] * 1e9:.1f}")
        print(f"amp_dev_pct = {start['deviation_pct']:.2f}")
    print(f"power_core_mw = {start['power_mw']:.3f}")

    # DRIFT OF A FIXED CODE
    # About 600 CPU s at typical, more than the sign-off budget leaves, so it is `make drift`.
    if arguments.drift:
        try:
            failures += print_drift(setup, bands_ac, scaled if bands else None, bands, start)
        except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
            failures.append(f"drift: {error}")

    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    if failures:
        raise wave.MeasureError("; ".join(failures))


def print_drift(setup, bands_ac, scaled, bands, start):
    if bands is None or "error" in start:
        return ["drift: needs the band table and a started tank at the nominal point"]
    preset = {}
    for code in range(CODES):
        ratio = 0.5 * sum(scaled[(code, end)] / bands_ac[(code, end)][0] for end in ("lo", "hi"))
        preset[code] = bands_ac[(code, "mid")][0] * ratio
    code = nearest_code(preset)
    results = run_drift(setup, code, start)

    print(f"drift method: transients of {DRIFT_STOP * 1e9:g} ns with the amplitude loop running from the"
          f" start-up run's settled state, frequency over the last {FREQUENCY_WINDOW * 1e9:g} ns at"
          f" {1 / (STEP * DRIFT_TARGET):.0f} points a cycle, trap-corrected")
    print(f"drift code {code}: {preset[code] / 1e9:.4f} GHz at {TUNE_START} V from the scaled AC table")
    nominal = results[(*DRIFT_NOMINAL, TUNE_START)]
    failures = []
    for (temp, supply, tune), point in results.items():
        label = f"{temp:g} C {supply:g} V {tune:g} V tune"
        if isinstance(point, str):
            failures.append(f"drift at {label}: {point}")
            print(f"drift {label}: no figure, {point}")
            continue
        distance = ""
        if tune == TUNE_START and not isinstance(nominal, str):
            distance = f" {100 * (point['frequency'] / nominal['frequency'] - 1):+.3f} %,"
        print(f"drift {label}: {point['frequency'] / 1e9:.4f} GHz,{distance}"
              f" amplitude {point['amplitude']:.3f} V, gate bias {point['bias']:.4f} V,"
              f" moved {point['bias_move'] * 1e3:+.1f} mV over the last {DRIFT_RECORD * 1e9:g} ns")
    if failures:
        return failures

    temp, supply = DRIFT_NOMINAL
    drift = drift_figures(nominal["frequency"],
                          {key: results[(*key, TUNE_START)]["frequency"] for key in DRIFT_POINTS})
    ends = [results[(temp, supply, tune)]["frequency"] for tune in (TUNE_LOW, TUNE_HIGH)]
    step = band_step_in_range(bands["table"])
    cover = varactor_cover(nominal["frequency"], ends, step, drift["drift_pct"])
    print(f"largest band step in the output range {step:.3f} %")
    print(f"largest drift at {drift['worst'][0]:g} C {drift['worst'][1]:g} V")
    print(f"drift_pct = {drift['drift_pct']:.3f}")
    print(f"varactor_up_pct = {cover['up']:.3f}")
    print(f"varactor_down_pct = {cover['down']:.3f}")
    print(f"varactor_need_pct = {cover['need']:.3f}")
    print(f"varactor_span_pct = {cover['span']:.3f}")
    print(f"varactor covers the search residual plus the drift both ways: {'yes' if cover['covered'] else 'no'}")
    print(f"varactor span within {SPAN_LIMIT_PCT:g} %: {'yes' if cover['span_ok'] else 'no'}")
    return []


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
