#!/usr/bin/env python3
"""Tracking detectors: the centre detector's null and the early sampler's aperture, against the
injection pair's conduction centroid."""

import argparse
import copy
import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import kit, raw, wave  # noqa: E402

BENCH = "detector"
REFERENCE_HZ = 400e6
REFERENCE = 1 / REFERENCE_HZ
TANK_HZ = 16 * REFERENCE_HZ
TANK_PERIOD = 1 / TANK_HZ
TANK_PEAK = 0.6                # per node, 1.2 V differential peak
TANK_PROBE = 10e-3             # per node, for the conduction run
SOURCE_OHMS = 5.0
STEP = 1.56e-12               # 100 points a tank cycle; the tank is a source, so trap adds no phase error
FIRST_EDGE = 0.5e-9

# CONDUCTION CENTROID
# The centroid is defined as the time centroid of the pair's conductance, read from the current
# that it carries with a small fixed differential voltage across the tank: half the difference of
# the two tank sources' currents, which cancels what the gate lift couples equally into both nodes.
# It is taken above the current's level in a quiet window before the pulse, from CONDUCTION_BEFORE
# before the pulse's rising half crossing on injp to CONDUCTION_AFTER after it.
CONDUCTION_STOP = 1.0e-9
CONDUCTION_BEFORE = 150e-12
CONDUCTION_AFTER = 250e-12
QUIET = (-450e-12, -250e-12)   # pair off here, relative to the rising half crossing
LEAST_CONDUCTION = 1e-6        # A over the quiet level, 20 kohm at the held voltage

# NULL TRACKERS
# Two stiff tanks at exactly 16 times the reference: tank A feeds the core's injection pair and
# window switches, tank B the early sampler. Each tank's phase is the voltage on a bench node
# (1 V for OFFSET_SCALE), moved once a reference cycle on its decision, up when the decision is
# high: first a successive approximation, each step half the one before, then a dither of
# DITHER_STEPS fixed steps, whose mean position over the last AVERAGED cycles is the null. A detector that
# has just seen a large input decides the next small one with some memory, so the fine part is
# left to the dither, whose inputs stay small. The first WARM_UP cycles only bring the detector's
# offset storage into its periodic state (at slow one cycle was not enough). A step jumps the
# tank's phase, so it is made while the hold nodes are held in reset and the early sampler is
# holding: a jump while they float disturbed the next decision.
OFFSET_SCALE = 100e-12
SEARCH_STEPS = 5
DITHER_STEPS = 12
AVERAGED = 8
WARM_UP = 2
UPDATE_AT = 1.05e-9            # after each reference edge, once both decisions have settled
UPDATE_WIDTH = 80e-12
TRACKER_FARADS = 1e-12
TRACKERS = {
    # decision: (tank, start offset from the centroid, first step, dither step)
    "sign_c": ("a", -8e-12, 3e-12, 0.1e-12),
    "sign_e": ("b", -0.25 * TANK_PERIOD, 0.1 * TANK_PERIOD, 0.2e-12),
}


class DetectorError(RuntimeError):
    pass


# DECKS

def common(setup):
    """Injector, core, centre detector and early sampler with their loads, and the reference."""
    period = f"{REFERENCE:.6g}"
    return [
        setup.source(),
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "",
        "* REFERENCE, through 50 ohm with 50 ps edges",
        f"vref refs 0 pulse(0 {{vdd}} {FIRST_EDGE - 25e-12:.6g} 50p 50p {REFERENCE / 2 - 50e-12:.6g} {period})",
        "rref refs ref 50",
        "",
        "* ENABLE, held high through 1 kohm and the 300 um route",
        "ven ens 0 {vdd}",
        "ren ens inj_en 1k",
        "cwen inj_en 0 45f",
        "",
        "* INJECTOR, CORE AND DETECTORS",
        "xinj ref inj_en injp sck_c sck_e refo vdd 0 inj",
        "cwinjp injp 0 3f",
        "cwsckc sck_c 0 6f",
        "cwscke sck_e 0 6f",
        "crefo refo 0 55f  ; route and tspc_div4",
        "xcore tp tn vgb va vt 0 0 0 0 0 0 injp hp hn vdd 0 vco_core",
        "vvgb vgb 0 0.6",
        "vvt vt 0 0.6",
        "cwhp hp 0 4.5f",
        "cwhn hn 0 4.5f",
        "xdetect hp hn sck_c sign_c sign_cb vdd 0 detector",
        "xearly tpb tnb sck_e sign_e sign_eb vdd 0 sampler",
        "cwtp tp 0 36f",
        "cwtn tn 0 36f",
        "cwtpb tpb 0 36f",
        "cwtnb tnb 0 36f",
        "csc sign_c 0 50f  ; route and pump gates",
        "cscb sign_cb 0 5f",
        "cse sign_e 0 50f",
        "cseb sign_eb 0 5f",
        "",
    ]


def conduction_deck(setup):
    lines = ["detector conduction centroid"] + common(setup) + [
        "* TANK HELD, a small differential voltage across the pair",
        f"vtp tps 0 {{vdd + {TANK_PROBE}}}",
        f"vtn tns 0 {{vdd - {TANK_PROBE}}}",
        f"rtp tps tp {SOURCE_OHMS}",
        f"rtn tns tn {SOURCE_OHMS}",
        "vtpb tpb 0 {vdd}",
        "vtnb tnb 0 {vdd}",
        ".control",
        f"tran {STEP:.4g} {CONDUCTION_STOP:.4g} 0 {STEP:.4g}",
        "set filetype=binary",
        "write conduction.raw i(vtp) i(vtn) v(injp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tracker_deck(setup, centroid):
    """Both trackers in one run; their offsets are read at the end."""
    cycles = WARM_UP + SEARCH_STEPS + DITHER_STEPS
    stop = FIRST_EDGE + cycles * REFERENCE + 0.1e-9
    first_update = FIRST_EDGE + WARM_UP * REFERENCE + UPDATE_AT
    lines = ["detector null trackers"] + common(setup)
    initial = []
    for decision, (tank, start, first_step, dither) in TRACKERS.items():
        node = f"off{tank}"
        phase = f"2*pi*{TANK_HZ:.8g}*(time - {centroid:.6e} - v({node})*{OFFSET_SCALE:.3g})"
        positive, negative = ("tp", "tn") if tank == "a" else ("tpb", "tnb")
        # current that moves the offset by a step in UPDATE_WIDTH
        amps = TRACKER_FARADS / (OFFSET_SCALE * UPDATE_WIDTH)
        lines += [
            f"* TANK {tank.upper()} AND ITS TRACKER ({decision})",
            f"b{positive} {positive}s 0 v = v(vdd) + {TANK_PEAK} * sin({phase})",
            f"b{negative} {negative}s 0 v = v(vdd) - {TANK_PEAK} * sin({phase})",
            f"r{positive} {positive}s {positive} {SOURCE_OHMS}",
            f"r{negative} {negative}s {negative} {SOURCE_OHMS}",
            f"c{node} {node} 0 {TRACKER_FARADS:.3g}",
            f"b{node} 0 {node} i = v(gate) * {amps:.6g} * tanh(40 * (v({decision}) - v(vdd) / 2))"
            f" * max({first_step:.4e} * exp(-(time - {first_update:.6e}) * {math.log(2) / REFERENCE:.6g}),"
            f" {dither:.4e})",
            "",
        ]
        initial.append(f"v({node})={start / OFFSET_SCALE:.6g}")
    lines += [
        "* UPDATE GATE, once a cycle after the warm-up",
        f"vgate gate 0 pulse(0 1 {first_update:.6e} 10p 10p {UPDATE_WIDTH - 10e-12:.6e} {REFERENCE:.6g})",
        ".ic " + " ".join(initial),
        ".control",
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        "set filetype=binary",
        "write trackers.raw v(offa) v(offb) v(sign_c) v(sign_e) v(gate)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def conduction_centroid(time, current, start, stop, quiet):
    """Time centroid of current above its quiet level between start and stop.

    quiet is a (from, to) window in which the pair is off; its mean is taken away first."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise wave.MeasureError("time and current must be finite and of equal length")
    calm = (time >= quiet[0]) & (time <= quiet[1])
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(calm) < 2 or np.count_nonzero(inside) < 3:
        raise wave.MeasureError("no samples in the quiet or the conduction window")
    excess = current[inside] - np.mean(current[calm])
    span = time[inside]
    charge = np.trapezoid(excess, span)
    if np.max(excess) < LEAST_CONDUCTION or charge < 0.05 * np.trapezoid(np.abs(excess), span):
        raise wave.MeasureError("no conduction above the quiet level")
    return float(np.trapezoid(excess * span, span) / charge)


def pair_current(data):
    """Current from tp to tn through the core; ngspice counts source current into the + node."""
    return 0.5 * (data["i(vtn)"] - data["i(vtp)"])


def tracker_result(time, offset, decision, gate, vdd, averaged=AVERAGED):
    """Null of a tracker that ends in a dither, in seconds, and the decisions it took.

    Decisions and positions are read at the middle of each update. The null is the mean position
    over the last `averaged` updates, which must have taken both decisions, or the tracker is still
    sliding toward a null outside its reach."""
    time = np.asarray(time, dtype=float)
    rises = wave.crossings(time, gate, 0.5, "rise")
    falls = wave.crossings(time, gate, 0.5, "fall")
    if len(rises) < averaged + 1 or len(falls) < len(rises):
        raise wave.MeasureError("the tracker's update gate did not run through the dither")
    middles = 0.5 * (rises + falls[:len(rises)])
    decisions = np.interp(middles, time, decision) > vdd / 2
    positions = np.interp(rises, time, np.asarray(offset, dtype=float)) * OFFSET_SCALE
    last = decisions[-averaged:]
    if last.all() or not last.any():
        raise wave.MeasureError("the tracker took one decision only in its dither: the null lies outside its reach")
    return float(np.mean(positions[-averaged:])), decisions


# RUNS

def conduction(setup):
    """The pair's conduction centroid, the pulse's half-height width and the pulse's centre on
    injp, from the held-tank run."""
    kit.run(conduction_deck(setup), setup.workdir, "conduction")
    data = raw.read(setup.workdir / "conduction.raw")
    rises = wave.crossings(data["time"], data["v(injp)"], setup.vdd / 2, "rise")
    falls = wave.crossings(data["time"], data["v(injp)"], setup.vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise DetectorError(f"{len(rises)} pulse starts and {len(falls)} ends on injp, one of each expected")
    rise = rises[0]
    centroid = conduction_centroid(data["time"], pair_current(data), rise - CONDUCTION_BEFORE,
                                   rise + CONDUCTION_AFTER, (rise + QUIET[0], rise + QUIET[1]))
    return centroid, float(falls[0] - rise), float(0.5 * (rise + falls[0]))


def nulls(setup, centroid):
    """Offsets of the tank crossing from the centroid at which each decision flips."""
    kit.run(tracker_deck(setup, centroid), setup.workdir, "trackers")
    data = raw.read(setup.workdir / "trackers.raw")
    found = {}
    for decision, (tank, *_) in TRACKERS.items():
        found[decision] = tracker_result(data["time"], data[f"v(off{tank})"], data[f"v({decision})"],
                                         data["v(gate)"], setup.vdd)
    return found


def without_mismatch(header):
    """The same corner's header with every mismatch library swapped for its nominal one and the
    seed dropped."""
    if not re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", header, re.M):
        raise DetectorError("a mismatch run whose header loads no mismatch library")
    lines = [re.sub(r"_mismatch(\s*)$", r"\1", line) for line in header.splitlines()
             if not re.match(r"\s*\.option\s+seed\s*=", line, re.I)]
    return "\n".join(lines) + "\n"


def nominal_setup(setup):
    """A setup for the same corner without mismatch, in a folder of its own."""
    nominal = copy.copy(setup)
    nominal.workdir = setup.workdir / "nominal"
    nominal.workdir.mkdir(parents=True, exist_ok=True)
    nominal.header = nominal.workdir / "header.spice"
    nominal.header.write_text(without_mismatch(setup.header.read_text()))
    return nominal


def null_against_centroid(setup):
    """Centre null and early aperture against the conduction centroid, with the run's figures."""
    centroid, width, _ = conduction(setup)
    found = nulls(setup, centroid)
    return dict(centroid=centroid, width=width, null=found["sign_c"][0], centre=found["sign_c"][1],
                early=found["sign_e"][0], early_decisions=found["sign_e"][1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)
    begun = clock.time()

    # The stiff tank keeps its full slope through the window, so its null sits further before the
    # centroid than a tank in lock puts it (make injection). The loop run carries that systematic
    # part; this bench gives what mismatch adds to it, against the same circuit without mismatch.
    found = null_against_centroid(setup)
    reference = null_against_centroid(nominal_setup(setup)) if setup.seed else found

    print(f"corner = {setup.corner}")
    print(f"seed = {setup.seed or 'none'}")
    print("source = schematic")
    print(f"centroid_after_edge_ps = {(found['centroid'] - FIRST_EDGE) * 1e12:.2f}")
    print(f"pulse_width_ps = {found['width'] * 1e12:.1f}")
    print("tracker decisions, centre " + "".join(str(int(value)) for value in found["centre"])
          + ", early " + "".join(str(int(value)) for value in found["early_decisions"]))
    print(f"stiff_null_ps = {found['null'] * 1e12:.4f}")
    print(f"nominal_null_ps = {reference['null'] * 1e12:.4f}")
    print(f"offset_ps = {(found['null'] - reference['null']) * 1e12:.4f}")
    print(f"early_periods = {-found['early'] * TANK_HZ:.4f}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    print(f"wall_s = {clock.time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, DetectorError, KeyError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
