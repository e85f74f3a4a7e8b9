#!/usr/bin/env python3
"""Injector testbench: pulse into the real injection load, the detectors' clocks and the early aperture."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import detector  # noqa: E402
import osc  # noqa: E402
from benches.blocks.cp_lpf import report  # noqa: E402
from measure import kit, raw, wave  # noqa: E402

BENCH = "inj"
REFERENCE_HZ = 400e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 1e-9
STEP = detector.STEP
SOURCE_OHMS = detector.SOURCE_OHMS

# PULSE RUN
# Injection is enabled for the first ENABLED edges and disabled between pulses after that.
ENABLED = 4
DISABLED = 2
SKIP = 1                       # start-up pulses left out of every figure
FLOOR_DELAY = 200e-12          # floor read from this long after the pulse falls to the next edge

TARGETS = {  # figure: (lowest, highest), at every corner
    "pulse_peak_share": (0.95, None),
    "pulse_floor_share": (None, 0.05),
    "gate_lift_share": (0.9, None),
    "sck_c_delay_ps": (100.0, 150.0),
    "sck_c_low_ps": (1000.0, None),
    "early_periods": (0.12, 0.43),
    "disabled_peak_share": (None, 0.05),
    "oxide_stress_v": (None, 1.32),
}
TYPICAL_TARGETS = {
    "pulse_width_ps": (30.0, 40.0),
    "power_mw": (None, 1.1),
}

INSTANCE = "xinj ref inj_en injp sck_c sck_e refo vddi 0 inj"
PULSE_VECTORS = ["v(ref)", "v(injp)", "v(xcore.injg)", "v(sck_c)", "v(sck_e)"]


# DECK PARTS

def reference_edges(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def common(setup, enable):
    return [
        setup.source(),
        ".option method=trap",
        "vddi vddi 0 {vdd}",
        "vdds vdds 0 {vdd}",
        "vddc vddc 0 {vdd}",
        "",
        "* REFERENCE, 0 to vdd through 50 ohm with 50 ps edges",
        f"vref refs 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 50p 50p {0.5 * PERIOD - 50e-12:.6g} {PERIOD:.6g})",
        "rref refs ref 50",
        "",
        "* ENABLE through 1 kohm and the 300 um route",
        f"ven ens 0 {enable}",
        "ren ens inj_en 1k",
        "cwen inj_en 0 45f",
        "",
        "* INJECTOR",
        INSTANCE,
        "cwinjp injp 0 3f",
        "cwsckc sck_c 0 6f",
        "cwscke sck_e 0 6f",
        "crefo refo 0 55f  ; tspc_div4 clock input and route",
        "",
        "* CORE, the real load on injp",
        "xcore tp tn vgb 0 va vt 0 0 0 0 0 0 injp hp hn vddc 0 vco_core",
        "vvgb vgb 0 0.6",
        "vvt vt 0 0.6",
        "",
        "* DETECTORS, the centre one on the hold nodes and the early sampler",
        "xdetect hp hn sck_c sign_c sign_cb vdds 0 detector",
        "cwhp hp 0 4.5f",
        "cwhn hn 0 4.5f",
        "xse tp tn sck_e sign_e sign_eb vdds 0 sampler",
        "cwtp tp 0 36f  ; divider, early sampler and buffer, 80 um each",
        "cwtn tn 0 36f",
        "cwsc sign_c 0 50f  ; route and pump gates",
        "cwse sign_e 0 50f",
        "",
    ]


def pulse_deck(setup, extra=()):
    vectors = PULSE_VECTORS + [name for name in extra if name not in PULSE_VECTORS]
    edges = reference_edges(ENABLED + DISABLED)
    off_at = edges[ENABLED - 1] + 0.75 * PERIOD
    stop = edges[-1] + 0.75 * PERIOD
    enable = f"pwl(0 {{vdd}} {off_at * 1e12:.1f}p {{vdd}} {off_at * 1e12 + 50:.1f}p 0)"
    steady = (edges[SKIP], edges[ENABLED - 1])
    lines = ["inj pulse"] + common(setup, enable) + [
        "* TANK held at vdd",
        "vtp tps 0 {vdd}",
        "vtn tns 0 {vdd}",
        f"rtp tps tp {SOURCE_OHMS}",
        f"rtn tns tn {SOURCE_OHMS}",
        "",
        ".control",
        "save " + " ".join(vectors) + " i(vddi)",
        f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        f"meas tran inj_current avg i(vddi) from={steady[0]:.6g} to={steady[1]:.6g}",
        "set filetype=binary",
        "write pulse.raw " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


# MEASUREMENTS

def pulse_after(time, value, level, edges, within):
    """(rise, fall) half crossings of the first whole pulse within `within` after each edge."""
    rises = wave.crossings(time, value, level, "rise")
    falls = wave.crossings(time, value, level, "fall")
    found = []
    for edge in edges:
        rise = rises[(rises > edge) & (rises < edge + within)]
        if not len(rise):
            raise wave.MeasureError(f"no pulse within {within * 1e12:.0f} ps of the edge at {edge * 1e9:.3f} ns")
        fall = falls[falls > rise[0]]
        if not len(fall) or fall[0] > edge + within:
            raise wave.MeasureError(f"the pulse after {edge * 1e9:.3f} ns does not end in time")
        found.append((rise[0], fall[0]))
    return np.array(found)


def window_peak(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise wave.MeasureError("no samples in the window")
    return float(np.max(value[inside]))


def pulse_figures(time, pulse, gate, edges, following, vdd):
    """Width, peak, floor, gate lift and latency of the pulse after each reference edge.

    Peak and lift are the smallest over the pulses, the floor is the largest |value| from
    FLOOR_DELAY after a pulse to the following edge, width and latency are means."""
    if len(following) != len(edges):
        raise wave.MeasureError("every judged edge needs the edge that follows it")
    pairs = pulse_after(time, pulse, vdd / 2, edges, PERIOD / 2)
    peaks = [window_peak(time, pulse, rise, fall) for rise, fall in pairs]
    lifts = [window_peak(time, gate, rise - 50e-12, fall + 50e-12) - vdd for rise, fall in pairs]
    floors = [window_peak(time, np.abs(pulse), fall + FLOOR_DELAY, later)
              for (_, fall), later in zip(pairs, following)]
    return dict(width=float(np.mean(pairs[:, 1] - pairs[:, 0])), peak=min(peaks), floor=max(floors),
                lift=min(lifts), latency=float(np.mean(pairs.mean(axis=1) - edges)), pairs=pairs)


def clock_after_pulse(time, clock, level, pairs):
    """Delay from each pulse's end to the clock's next rise, and the clock's low time before
    each later pulse (from its last fall to the pulse's rising half crossing).

    Returns (mean delay, shortest low time). A clock still high when a pulse starts raises."""
    rises = wave.crossings(time, clock, level, "rise")
    falls = wave.crossings(time, clock, level, "fall")
    delays, lows = [], []
    for index, (rise, fall) in enumerate(pairs):
        later = rises[rises > fall]
        if not len(later):
            raise wave.MeasureError("the clock does not rise after a pulse")
        delays.append(later[0] - fall)
        if index == 0:
            continue
        previous_end = pairs[index - 1][1]
        last_fall = falls[(falls > previous_end) & (falls < rise)]
        last_rise = rises[(rises > previous_end) & (rises < rise)]
        if not len(last_fall) or (len(last_rise) and last_rise[-1] > last_fall[-1]):
            raise wave.MeasureError("the clock is high when a pulse starts")
        lows.append(rise - last_fall[-1])
    if not lows:
        raise wave.MeasureError("two pulses are needed for the low time")
    return float(np.mean(delays)), float(min(lows))


# BENCH

def reference_rises(time, reference, vdd, count):
    rises = wave.crossings(time, reference, vdd / 2, "rise")
    if len(rises) < count:
        raise wave.MeasureError(f"{len(rises)} reference edges, {count} expected")
    return rises


def run_corner(corner):
    setup = kit.Setup(BENCH, corner)
    vdd = setup.vdd
    figures = {}

    # PULSE
    definitions = osc.subcircuits(setup.netlist.read_text())
    devices = [device for device in osc.leaf_devices([INSTANCE], definitions) if device[1] in osc.THIN_OXIDE]
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    deck, _ = pulse_deck(setup, [f"v({node})" for node in nodes])
    log = kit.run(deck, setup.workdir, "pulse")
    data = raw.read(setup.workdir / "pulse.raw")
    time = data["time"]
    edges = reference_rises(time, data["v(ref)"], vdd, ENABLED + DISABLED)
    shape = pulse_figures(time, data["v(injp)"], data["v(xcore.injg)"], edges[SKIP:ENABLED],
                          edges[SKIP + 1:ENABLED + 1], vdd)
    figures["pulse_width_ps"] = shape["width"] * 1e12
    figures["pulse_peak_v"] = shape["peak"]
    figures["pulse_floor_v"] = shape["floor"]
    figures["gate_lift_v"] = shape["lift"]
    figures["latency_ps"] = shape["latency"] * 1e12
    delay, low = clock_after_pulse(time, data["v(sck_c)"], vdd / 2, shape["pairs"])
    figures["sck_c_delay_ps"] = delay * 1e12
    figures["sck_c_low_ps"] = low * 1e12
    figures["disabled_peak_v"] = max(window_peak(time, data["v(injp)"], edge, edge + PERIOD / 2)
                                     for edge in edges[ENABLED:ENABLED + DISABLED])
    stress, device, terminals = osc.stress(devices, data)
    figures["oxide_stress_v"] = stress
    figures["power_mw"] = -kit.measures(log)["inj_current"] * vdd * 1e3

    # CENTROID AND EARLY APERTURE, as the detector bench measures them
    centroid, _, _ = detector.conduction(setup)
    early, _ = detector.nulls(setup, centroid)["sign_e"]
    figures["conduction_centroid_ps"] = (centroid - detector.FIRST_EDGE) * 1e12
    figures["early_ps"] = -early * 1e12
    figures["early_periods"] = -early * detector.TANK_HZ

    figures["pulse_peak_share"] = figures["pulse_peak_v"] / vdd
    figures["pulse_floor_share"] = figures["pulse_floor_v"] / vdd
    figures["gate_lift_share"] = figures["gate_lift_v"] / vdd
    figures["disabled_peak_share"] = figures["disabled_peak_v"] / vdd
    return setup, figures, f"{device} {terminals}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS))
    args = parser.parse_args(argv)
    try:
        setup, figures, stressed = run_corner(args.corner)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    report(BENCH, setup, figures, dict(TARGETS, **(TYPICAL_TARGETS if setup.corner == "typ" else {})))
    print(f"largest thin-oxide stress in {stressed}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
