#!/usr/bin/env python3
"""Tracking detector testbench: sampler offset referred to time, and centre aperture against the injection pulse."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import kit, raw, wave  # noqa: E402

BENCH = "detector"
REFERENCE_HZ = 400e6
DIVIDE = 16
TANK_CM = "{vdd}"
TANK_PEAK = 0.6                # per node, 1.2 V differential peak
SLOPE_V_PER_S = 2 * math.pi * REFERENCE_HZ * DIVIDE * 2 * TANK_PEAK
SOURCE_OHMS = 5.0
STEP = 0.78e-12

# SKEW RUN
# The tank runs 1/SWEEP of a cycle fast against 16 times the reference, so successive
# apertures fall at SWEEP evenly spread tank phases.
SWEEP = 8
FIRST_EDGE = 1e-9
SETTLE_CYCLES = 1
READ_MARGIN = 2e-12            # held value read this long before the comparator clock falls
SIGN_DELAY = 1e-9              # decision read this long after the aperture
DECISION_MARGIN = 0.02         # held values smaller than this are not checked against the sign
FIT_RESIDUAL = 0.1             # largest rms misfit of the held values, as a share of their amplitude

# OFFSET SEARCH
# The input step reaches the hold node through the coupling high-pass, which bleeds about 5 %
# of it in STEP_LEAD, so the offset in volts reads that much high.
SEARCH_SPAN = 0.256            # V, the search reaches +/- this
SEARCH_STEPS = 10
STEP_LEAD = 60e-12             # input step this long before the aperture

SKEW_VECTORS = ["v(ref)", "v(injp)", "v(sck_c)", "v(sck_e)", "v(tp)", "v(tn)", "v(sign_c)", "v(sign_e)",
                "v(xsc.hp)", "v(xsc.hn)", "v(xse.hp)", "v(xse.hn)", "v(xsc.ckd)", "v(xse.ckd)"]


class DetectorError(RuntimeError):
    pass


# DECK PARTS

def common(setup):
    return [
        setup.source(),
        ".option method=trap",
        "vddi vddi 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "",
        "* REFERENCE, 0 to vdd through 50 ohm with 50 ps edges",
        f"vref refs 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 50p 50p {0.5 / REFERENCE_HZ - 50e-12:.6g} "
        f"{1 / REFERENCE_HZ:.6g})",
        "rref refs ref 50",
        "",
        "* ENABLE, held high through 1 kohm and the 300 um route",
        "ven ens 0 {vdd}",
        "ren ens inj_en 1k",
        "cwen inj_en 0 45f",
        "",
        "* INJECTOR AND ITS LOADS",
        "xinj ref inj_en injp sck_c sck_e refo vddi 0 inj",
        "cwinjp injp 0 3f",
        "cwsckc sck_c 0 6f",
        "cwscke sck_e 0 6f",
        "cwrefo refo 0 45f",
        "crefo refo 0 10f  ; tspc_div4 clock input",
        "",
        "* TANK CORE, the real load on injp, with its tank nodes driven below",
        "vddc vddc 0 {vdd}",
        "xcore tp tn vgb va vt 0 0 0 0 0 0 injp vddc 0 vco_core",
        "vvgb vgb 0 0.6",
        "vvt vt 0 0.6",
        "",
        "* SAMPLERS AND THEIR LOADS",
        "xsc tp tn sck_c sign_c sign_cb vdds 0 sampler",
        "xse tp tn sck_e sign_e sign_eb vdds 0 sampler",
        "cwtp tp 0 24f  ; 80 um to each sampler",
        "cwtn tn 0 24f",
        "cwsc sign_c 0 45f",
        "cwse sign_e 0 45f",
        "cpsc sign_c 0 5f  ; charge pump gate",
        "cpse sign_e 0 5f",
        "",
    ]


def skew_deck(setup):
    tank_hz = DIVIDE * REFERENCE_HZ * (1 + 1 / (DIVIDE * SWEEP))
    stop = FIRST_EDGE + (SETTLE_CYCLES + SWEEP) / REFERENCE_HZ + 0.5e-9
    lines = ["detector skew"] + common(setup) + [
        "* TANK DRIVE",
        f"vtp tps 0 sin({TANK_CM} {TANK_PEAK} {tank_hz:.8g})",
        f"vtn tns 0 sin({TANK_CM} {-TANK_PEAK} {tank_hz:.8g})",
        f"rtp tps tp {SOURCE_OHMS}",
        f"rtn tns tn {SOURCE_OHMS}",
        "",
        ".control",
        "save " + " ".join(SKEW_VECTORS) + " i(vddi) i(vdds)",
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        "meas tran inj_current avg i(vddi) from=" f"{stop - 1 / REFERENCE_HZ:.6g} to={stop:.6g}",
        "meas tran sampler_current avg i(vdds) from=" f"{stop - 1 / REFERENCE_HZ:.6g} to={stop:.6g}",
        "set filetype=binary",
        "write skew.raw " + " ".join(SKEW_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", tank_hz


def offset_deck(setup, aperture):
    """Binary search of the differential input step that flips the centre sampler."""
    start = aperture - STEP_LEAD
    stop = aperture + SIGN_DELAY
    lines = ["detector offset"] + common(setup) + [
        ".param vdiff=0",
        "* TANK NODES, a differential step just before the aperture",
        f"vtp tps 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {start + 10e-12:.6g} {{vdd + vdiff / 2}})",
        f"vtn tns 0 pwl(0 {{vdd}} {start:.6g} {{vdd}} {start + 10e-12:.6g} {{vdd - vdiff / 2}})",
        f"rtp tps tp {SOURCE_OHMS}",
        f"rtn tns tn {SOURCE_OHMS}",
        "",
        ".control",
        "save v(sign_c)",
        "* Search state lives in the const plot, because every tran opens a plot of its own.",
        "setplot const",
        f"let top = {SEARCH_SPAN}",
        f"let bottom = {-SEARCH_SPAN}",
        "let guess = 0",
        f"let span = {SEARCH_SPAN / 2}",
        "let trial = 0",
        "alterparam vdiff = $&top",
        "reset",
        f"tran {2 * STEP:.4g} {stop:.6g} 0 {2 * STEP:.4g}",
        f"meas tran sign_top find v(sign_c) at={stop - 10e-12:.6g}",
        "set top_sign = \"$&sign_top\"",
        "setplot const",
        "alterparam vdiff = $&bottom",
        "reset",
        f"tran {2 * STEP:.4g} {stop:.6g} 0 {2 * STEP:.4g}",
        f"meas tran sign_bottom find v(sign_c) at={stop - 10e-12:.6g}",
        "set bottom_sign = \"$&sign_bottom\"",
        "setplot const",
        f"while trial < {SEARCH_STEPS}",
        "  alterparam vdiff = $&guess",
        "  reset",
        f"  tran {2 * STEP:.4g} {stop:.6g} 0 {2 * STEP:.4g}",
        f"  meas tran decision find v(sign_c) at={stop - 10e-12:.6g}",
        f"  if decision > {setup.vdd / 2}",
        "    setplot const",
        "    let guess = guess - span",
        "  else",
        "    setplot const",
        "    let guess = guess + span",
        "  end",
        "  let span = span / 2",
        "  let trial = trial + 1",
        "end",
        "echo search_sign_top = $top_sign",
        "echo search_sign_bottom = $bottom_sign",
        "echo search_offset = $&guess",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def pulse_centres(time, pulse, level):
    """Midpoint of each whole pulse, between its rising and falling crossings of level."""
    rises = wave.crossings(time, pulse, level, "rise")
    falls = wave.crossings(time, pulse, level, "fall")
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            centres.append(0.5 * (rise + later[0]))
    if not centres:
        raise wave.MeasureError("no whole pulse")
    return np.array(centres)


def nearest_rising_crossing(crossings, instant):
    if len(crossings) == 0:
        raise wave.MeasureError("the tank has no rising crossing")
    return crossings[np.argmin(np.abs(crossings - instant))]


def fit_aperture(phases, held, frequency):
    """Aperture delay from held values at known tank phases.

    phases[k] is the pulse centre minus the nearest rising zero crossing of the tank, and
    held[k] = G sin(2 pi f (phases[k] + delay)). Returns (delay, G, rms misfit)."""
    phases = np.asarray(phases, dtype=float)
    held = np.asarray(held, dtype=float)
    if phases.shape != held.shape or phases.ndim != 1:
        raise wave.MeasureError("phases and held values must be one-dimensional and equal in length")
    if len(phases) < 4:
        raise wave.MeasureError("fewer than four held values")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(held))):
        raise wave.MeasureError("held values or phases are not finite")
    omega = 2 * math.pi * frequency
    angles = np.mod(omega * phases, 2 * math.pi)
    if np.ptp(np.sort(angles)) < math.pi:
        raise wave.MeasureError("the held values cover less than half a tank period")
    basis = np.column_stack([np.sin(omega * phases), np.cos(omega * phases)])
    (a, b), *_ = np.linalg.lstsq(basis, held, rcond=None)
    gain = math.hypot(a, b)
    if gain <= 0:
        raise wave.MeasureError("held values do not follow the tank")
    misfit = float(np.sqrt(np.mean((basis @ np.array([a, b]) - held) ** 2)))
    delay = math.atan2(b, a) / omega
    return delay, gain, misfit


def held_values(time, hold_p, hold_n, clock, centres, level):
    """Differential held value just before the comparator clock falls after each pulse centre."""
    falls = wave.crossings(time, clock, level, "fall")
    values = []
    for centre in centres:
        later = falls[falls > centre]
        if not len(later):
            raise wave.MeasureError("no comparator clock after a pulse")
        instant = later[0] - READ_MARGIN
        values.append(np.interp(instant, time, hold_p) - np.interp(instant, time, hold_n))
    return np.array(values)


def analyse_skew(data, tank_hz, vdd):
    time = data["time"]
    level = vdd / 2
    centres = pulse_centres(time, data["v(injp)"], level)
    settled = centres > FIRST_EDGE + SETTLE_CYCLES / REFERENCE_HZ
    complete = centres < time[-1] - SIGN_DELAY - 0.2e-9
    centres = centres[settled & complete]
    if len(centres) < SWEEP - 1:
        raise wave.MeasureError(f"only {len(centres)} injection pulses after settling")
    tank = data["v(tp)"] - data["v(tn)"]
    rising = wave.crossings(time, tank, 0.0, "rise")
    phases = np.array([centre - nearest_rising_crossing(rising, centre) for centre in centres])

    results = {}
    for name in ("c", "e"):
        held = held_values(time, data[f"v(xs{name}.hp)"], data[f"v(xs{name}.hn)"],
                           data[f"v(xs{name}.ckd)"], centres, level)
        delay, gain, misfit = fit_aperture(phases, held, tank_hz)
        if misfit > FIT_RESIDUAL * gain:
            raise wave.MeasureError(f"sampler {name}: held values misfit {misfit:.3g} V of {gain:.3g} V")
        signs = np.array([np.interp(centre + delay + SIGN_DELAY, time, data[f"v(sign_{name})"])
                          for centre in centres])
        checked = np.abs(held) > DECISION_MARGIN
        wrong = np.count_nonzero((signs[checked] > level) != (held[checked] > 0))
        results[name] = dict(delay=delay, gain=gain, wrong=wrong, checked=int(np.count_nonzero(checked)))
    latency = float(np.mean(centres - (FIRST_EDGE + np.round((centres - FIRST_EDGE) * REFERENCE_HZ)
                                       / REFERENCE_HZ)))
    results["pulse"] = pulse_shape(time, data["v(injp)"], centres, level)
    return results, latency


def pulse_shape(time, pulse, centres, level):
    """Mean width at level and mean peak of the pulses around the given centres."""
    rises = wave.crossings(time, pulse, level, "rise")
    falls = wave.crossings(time, pulse, level, "fall")
    widths, peaks = [], []
    for centre in centres:
        before = rises[rises < centre]
        after = falls[falls > centre]
        if not len(before) or not len(after):
            raise wave.MeasureError("pulse without both edges")
        widths.append(after[0] - before[-1])
        inside = (time >= before[-1]) & (time <= after[0])
        peaks.append(np.max(pulse[inside]))
    return dict(width=float(np.mean(widths)), peak=float(np.mean(peaks)))


def offset_to_time(offset_volts):
    return offset_volts / SLOPE_V_PER_S


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)

    # SKEW
    deck, tank_hz = skew_deck(setup)
    log = kit.run(deck, setup.workdir, "skew")
    values = kit.measures(log)
    data = raw.read(setup.workdir / "skew.raw")
    results, latency = analyse_skew(data, tank_hz, setup.vdd)
    wrong = results["c"]["wrong"] + results["e"]["wrong"]

    # OFFSET
    aperture = FIRST_EDGE + latency + results["c"]["delay"]
    log = kit.run(offset_deck(setup, aperture), setup.workdir, "offset")
    found = kit.measures(log)
    for name in ("search_sign_top", "search_sign_bottom", "search_offset"):
        if name not in found:
            raise DetectorError(f"offset search printed no {name}")
    if found["search_sign_top"] < setup.vdd / 2 or found["search_sign_bottom"] > setup.vdd / 2:
        raise DetectorError(f"sampler does not resolve +/-{SEARCH_SPAN} V: offset outside the search")

    print(f"corner = {setup.corner}")
    print(f"seed = {setup.seed or 'none'}")
    print("source = schematic")
    print(f"offset_mv = {found['search_offset'] * 1e3:.4f}")
    print(f"offset_ps = {offset_to_time(found['search_offset']) * 1e12:.4f}")
    print(f"skew_ps = {results['c']['delay'] * 1e12:.3f}")
    print(f"early_ps = {(results['c']['delay'] - results['e']['delay']) * 1e12:.3f}")
    print(f"held_gain = {results['c']['gain'] / (2 * TANK_PEAK):.3f}")
    print(f"pulse_latency_ps = {latency * 1e12:.1f}")
    print(f"pulse_width_ps = {results['pulse']['width'] * 1e12:.1f}")
    print(f"pulse_peak_v = {results['pulse']['peak']:.3f}")
    print(f"decision_errors = {wrong}")
    print(f"inj_power_mw = {-values['inj_current'] * setup.vdd * 1e3:.3f}")
    print(f"sampler_power_mw = {-values['sampler_current'] * setup.vdd * 1e3 / 2:.3f}")
    if wrong:
        print(f"detector bench failed: {wrong} decisions disagree with the held value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, DetectorError, KeyError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
