#!/usr/bin/env python3
"""Injection strength: tank correction against pulse phase, and beta from small offsets."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import kit, raw, wave  # noqa: E402

BENCH = "injection"
STEP = 0.78e-12
NOMINAL_PERIOD = 1 / 6.4e9
CODE = 32
VT = 0.6

# PULSE PLAN
# Two identical oscillators run side by side from the same start, so the undisturbed one
# gives the crossings that the injected one would have had. Only the second gets pulses.
SETTLE = 20e-9                 # the tank amplitude settles in about 6 ns
PULSES = 16
SPACING = 5e-9                 # the envelope recovers in about 2 ns
GOLDEN = (math.sqrt(5) - 1) / 2
REFERENCE_HIGH = 1.25e-9

# CROSSING WINDOWS, in tank cycles around each pulse
BEFORE = 3
AFTER_SKIP = 2
AFTER = 4

# BETA
BETA_OFFSET = 5e-12
BETA_WINDOW = 12e-12           # offsets used for the local fit
BETA_POINTS = 3


def reference_edges():
    """Rising edges spread over the tank period by a golden-ratio sequence of extra delays."""
    return [SETTLE + index * SPACING + ((index * GOLDEN) % 1.0) * NOMINAL_PERIOD
            for index in range(PULSES)]


def reference_source(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 25e-12:.6g} 0", f"{edge + 25e-12:.6g} {vdd}",
                   f"{edge + REFERENCE_HIGH - 25e-12:.6g} {vdd}", f"{edge + REFERENCE_HIGH + 25e-12:.6g} 0"]
    return "vref refs 0 pwl(" + " ".join(points) + ")"


def oscillator(name, enable, setup):
    bank = " ".join(f"bank{index}" for index in range(5, -1, -1))
    return [
        f"* OSCILLATOR {name.upper()}",
        f"xbias_{name} ib1_{name} ib2_{name} ibd_{name} ibb_{name} ibc_{name} vb_{name} vmid_{name} vdd 0 vbias",
        f"xdiode_{name} ibc_{name} ibc_{name} 0 0 sg13_lv_nmos w=2u l=1u  ; the pump's bias diode",
        f"xdiv_{name} tp_{name} tn_{name} ibd_{name} q_{name} qb_{name} vdd 0 div2_cml",
        f"xbuf_{name} tp_{name} tn_{name} ibb_{name} op_{name} on_{name} vdd 0 outbuf",
        f"cq_{name} q_{name} 0 10f",
        f"cqb_{name} qb_{name} 0 10f",
        f"cop_{name} op_{name} 0 60f",
        f"con_{name} on_{name} 0 60f",
        f"xvco_{name} tp_{name} tn_{name} vt {bank} injp_{name} vb_{name} ib1_{name} ib2_{name} vdd 0 vco",
        f"cwtp_{name} tp_{name} 0 48f  ; divider, samplers and buffer, 80 um each",
        f"cwtn_{name} tn_{name} 0 48f",
        f"xinj_{name} ref en_{name} injp_{name} sckc_{name} scke_{name} refo_{name} vdd 0 inj",
        f"cwinjp_{name} injp_{name} 0 3f",
        f"cwsckc_{name} sckc_{name} 0 6f",
        f"cwscke_{name} scke_{name} 0 6f",
        f"crefo_{name} refo_{name} 0 55f  ; route and tspc_div4",
        f"xsc_{name} tp_{name} tn_{name} sckc_{name} sc_{name} scb_{name} vdd 0 sampler",
        f"xse_{name} tp_{name} tn_{name} scke_{name} se_{name} seb_{name} vdd 0 sampler",
        f"csc_{name} sc_{name} 0 50f",
        f"cse_{name} se_{name} 0 50f",
        f"ven_{name} ens_{name} 0 {setup.vdd if enable else 0}",
        f"ren_{name} ens_{name} en_{name} 1k",
        f"cwen_{name} en_{name} 0 45f",
        "",
    ]


def bank(setup):
    lines = [f"* BANK CODE {CODE}, static logic levels through 1 kohm"]
    for index in range(5, -1, -1):
        level = setup.vdd * ((CODE >> index) & 1)
        lines += [f"vbank{index} banks{index} 0 {level}", f"rbank{index} banks{index} bank{index} 1k"]
    return lines + [""]


def deck(setup, edges):
    stop = edges[-1] + SPACING
    lines = [
        "injection strength",
        setup.source(),
        f".include {kit.level('vco')}",
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        f"vvt vt 0 {VT}",
        reference_source(edges, setup.vdd),
        "rref refs ref 50",
        "",
    ]
    lines += bank(setup) + oscillator("a", False, setup) + oscillator("b", True, setup)
    lines += [
        f".ic v(tp_a)={setup.vdd + 0.5e-3} v(tn_a)={setup.vdd - 0.5e-3} "
        f"v(tp_b)={setup.vdd + 0.5e-3} v(tn_b)={setup.vdd - 0.5e-3}",
        ".control",
        "save v(tp_a) v(tn_a) v(tp_b) v(tn_b) v(injp_b) v(injp_a)",
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        "set filetype=binary",
        "write injection.raw v(tp_a) v(tn_a) v(tp_b) v(tn_b) v(injp_b) v(injp_a)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def unwrapped_shift(undisturbed, disturbed, period):
    """Time shift of each disturbed crossing against the undisturbed crossing it belongs to.

    The shift is followed from crossing to crossing, so it may grow past half a period."""
    undisturbed = np.asarray(undisturbed, dtype=float)
    disturbed = np.asarray(disturbed, dtype=float)
    if len(undisturbed) < 2 or len(disturbed) < 2:
        raise wave.MeasureError("too few crossings")
    shifts = []
    previous = 0.0
    for instant in disturbed:
        expected = instant - previous
        index = np.argmin(np.abs(undisturbed - expected))
        shift = instant - undisturbed[index]
        if abs(shift - previous) > period / 2:
            raise wave.MeasureError("crossing shift jumps by more than half a period")
        shifts.append(shift)
        previous = shift
    return np.array(shifts)


def corrections(crossings_a, crossings_b, centres, period):
    """For each pulse centre: (offset, correction, phase).

    offset is the undisturbed zero crossing (either direction) nearest the pulse minus the pulse
    centre, so a late tank has a positive offset; correction is how far the crossings moved
    earlier across the pulse; phase is the pulse centre after the undisturbed rising crossing, in
    periods. crossings_a and crossings_b are dicts of 'rise' and 'fall' crossing arrays."""
    rises_b = np.asarray(crossings_b["rise"], dtype=float)
    shifts = unwrapped_shift(crossings_a["rise"], rises_b, period)
    both_a = np.sort(np.concatenate([crossings_a["rise"], crossings_a["fall"]]))
    results = []
    for centre in centres:
        before = np.nonzero(rises_b < centre - period / 2)[0][-BEFORE:]
        after = np.nonzero(rises_b > centre + period / 2)[0][AFTER_SKIP:AFTER_SKIP + AFTER]
        if len(before) < BEFORE or len(after) < AFTER:
            raise wave.MeasureError("too few tank cycles around a pulse")
        shift_before = float(np.mean(shifts[before]))
        shift_after = float(np.mean(shifts[after]))
        nearest = both_a[np.argmin(np.abs(both_a + shift_before - centre))] + shift_before
        rising = np.asarray(crossings_a["rise"]) + shift_before
        last_rise = rising[rising <= centre]
        if not len(last_rise):
            raise wave.MeasureError("no rising crossing before a pulse")
        phase = (centre - last_rise[-1]) / period
        results.append((nearest - centre, shift_before - shift_after, phase))
    return results


def beta_fit(offsets, corrections_, window=BETA_WINDOW):
    """Slope of correction against offset through the points within the window, and the offset of zero correction."""
    offsets = np.asarray(offsets, dtype=float)
    corrections_ = np.asarray(corrections_, dtype=float)
    if offsets.shape != corrections_.shape:
        raise wave.MeasureError("offsets and corrections differ in length")
    near = np.abs(offsets) <= window
    if np.count_nonzero(near) < BETA_POINTS:
        raise wave.MeasureError(f"only {np.count_nonzero(near)} pulses within {window * 1e12:.0f} ps of a crossing")
    if np.ptp(offsets[near]) < window / 2:
        raise wave.MeasureError("pulses near a crossing are too close together for a slope")
    slope, intercept = np.polyfit(offsets[near], corrections_[near], 1)
    if slope == 0:
        raise wave.MeasureError("correction does not depend on offset")
    return float(slope), float(-intercept / slope)


def analyse(data, vdd):
    time = data["time"]
    tank_a = data["v(tp_a)"] - data["v(tn_a)"]
    tank_b = data["v(tp_b)"] - data["v(tn_b)"]
    if np.max(np.abs(data["v(injp_a)"])) > 0.1 * vdd:
        raise wave.MeasureError("the undisturbed oscillator was injected")
    measured = time > SETTLE / 2
    _, amplitudes = wave.envelope(time[measured], tank_a[measured])
    if len(amplitudes) < 10 or np.median(amplitudes) < 0.2:
        raise wave.MeasureError("the tank does not oscillate")
    period = 1 / wave.frequency(time, tank_a, start=SETTLE / 2)
    crossings_a = {edge: wave.crossings(time, tank_a, 0.0, edge) for edge in ("rise", "fall")}
    crossings_b = {edge: wave.crossings(time, tank_b, 0.0, edge) for edge in ("rise", "fall")}
    rises = wave.crossings(time, data["v(injp_b)"], vdd / 2, "rise")
    falls = wave.crossings(time, data["v(injp_b)"], vdd / 2, "fall")
    centres = [0.5 * (rise + falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if len(centres) != PULSES:
        raise wave.MeasureError(f"{len(centres)} injection pulses seen, {PULSES} applied")
    table = corrections(crossings_a, crossings_b, centres, period)
    return table, period, float(np.median(amplitudes))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)

    edges = reference_edges()
    kit.run(deck(setup, edges), setup.workdir, "injection")
    data = raw.read(setup.workdir / "injection.raw")
    table, period, amplitude = analyse(data, setup.vdd)
    offsets = [row[0] for row in table]
    moved = [row[1] for row in table]
    beta, zero = beta_fit(offsets, moved)

    print(f"corner = {setup.corner}")
    print("source = schematic")
    print(f"beta = {beta:.4f}")
    print(f"beta_correction_ps = {beta * BETA_OFFSET * 1e12:.4f}")
    print(f"zero_correction_offset_ps = {zero * 1e12:.3f}")
    print(f"tank_frequency_ghz = {1e-9 / period:.5f}")
    print(f"tank_amplitude_v = {amplitude:.4f}")
    print("beta_phase_table: phase (periods after the rising crossing), offset_ps, correction_ps")
    for offset, correction, phase in sorted(table, key=lambda row: row[2]):
        print(f"beta_phase_table = {phase:.4f} {offset * 1e12:.3f} {correction * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, KeyError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
