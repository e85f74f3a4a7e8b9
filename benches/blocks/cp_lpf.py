#!/usr/bin/env python3
"""Charge pump and loop filter testbench."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import kit, raw, wave  # noqa: E402

BENCH = "cp_lpf"
REFERENCE_PERIOD = 2.5e-9
EDGE = 30e-12
VMID = 0.6
VT_POINTS = [round(0.25 + 0.05 * index, 2) for index in range(15)]  # pump output range 0.25 to 0.95 V
TARGETS = {  # figure: (lowest, highest)
    "slope_up_mv_us": (20.0, 50.0),
    "slope_dn_mv_us": (20.0, 50.0),
    "step_up_mv": (None, 1.0),
    "step_dn_mv": (None, 1.0),
    "mismatch_pct": (None, 20.0),
    "sign_errors": (None, 0),
    "preset_ns": (None, 300.0),
}
PRESET_BAND = 5e-3
TOGGLE_CYCLES = 120
TOGGLE_CASES = [(1, 0.25), (0, 0.6), (1, 0.95)]  # se held, vt at the start

# Tracking states: sc, se and the direction the pump must drive vt
SIGN_CASES = [
    ("xor00", 0, 0, "down"),
    ("xor01", 0, 1, "up"),
    ("xor10", 1, 0, "up"),
    ("xor11", 1, 1, "down"),
]

IDLE = dict(sc=0, se=1, up_acq=0, dn_acq=0, acq=0, cp_en=0, pre=0)


def segments():
    """Transient schedule as (name, duration, inputs, expected direction)."""
    plan = [("preset", 400e-9, dict(IDLE, pre=1), None),
            ("hold", 150e-9, dict(IDLE), "hold")]
    for name, sc, se, direction in SIGN_CASES:
        plan.append((name, 250e-9, dict(IDLE, sc=sc, se=se, cp_en=1), direction))
    plan += [
        ("acq_none", 200e-9, dict(IDLE, acq=1, cp_en=1), "hold"),
        ("acq_up", 250e-9, dict(IDLE, acq=1, up_acq=1, cp_en=1), "up"),
        ("acq_dn", 250e-9, dict(IDLE, acq=1, dn_acq=1, cp_en=1), "down"),
        ("disabled", 200e-9, dict(IDLE, sc=0, se=1), "hold"),
    ]
    return plan


# Crossings of the specification's ranges, run once outside signoff
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, passives="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=100, passives="bcs"),
    "slow_bcs": dict(process="ss", vdd=1.14, temp=100, passives="bcs"),
    "fast_wcs": dict(process="ff", vdd=1.26, temp=-40, passives="wcs"),
}


def crossing_setup(bench, name):
    """A run setup whose header holds one of CROSSINGS instead of a signoff corner."""
    values = CROSSINGS[name]
    setup = kit.Setup(bench, "typ", workdir=ROOT / "build" / "dev" / bench / name)
    mos = f"mos_{values['process']}"
    passives = values["passives"]
    models = kit.MODELS
    setup.header.write_text("\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ]) + "\n")
    setup.corner = name
    setup.vdd = values["vdd"]
    setup.temp = values["temp"]
    setup.process = values["process"]
    return setup


# ---------------------------------------------------------------- MEASUREMENT

def fit_line(time, value, start, stop):
    """Least-squares slope and intercept of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise wave.MeasureError(f"fewer than 10 points between {start:g} and {stop:g} s")
    slope, intercept = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(intercept)


def segment_slope(time, value, start, stop, settle=50e-9):
    """Slope in V/s over a segment, skipping its first settle seconds and its last 5 %."""
    return fit_line(time, value, start + settle, stop - 0.05 * (stop - start))[0]


def step_at(time, value, boundary, before, after, settle=50e-9):
    """Jump of value at boundary, from lines fitted over the segments on either side."""
    first = fit_line(time, value, before + settle, boundary - 2e-9)
    second = fit_line(time, value, boundary + settle, after - 0.05 * (after - boundary))
    return (second[0] * boundary + second[1]) - (first[0] * boundary + first[1])


def direction(slope, pump_slope):
    """'up', 'down' or 'hold' for a slope against the expected pump slope (both V/s).

    A slope between a tenth and a half of the pump slope is neither, and raises."""
    if pump_slope <= 0:
        raise wave.MeasureError("pump slope must be positive")
    if abs(slope) < 0.1 * pump_slope:
        return "hold"
    if abs(slope) < 0.5 * pump_slope:
        raise wave.MeasureError(f"slope {slope:g} V/s is neither pumping nor holding")
    return "up" if slope > 0 else "down"


def sign_check(slopes, expected, pump_slope):
    """Direction found in each segment, and the names whose direction is not the expected one."""
    found = {name: direction(slopes[name], pump_slope) for name in expected}
    wrong = [name for name in expected if found[name] != expected[name]]
    return found, wrong


def missed_targets(figures, targets):
    """Names of figures outside their (lowest, highest) target; a missing figure raises."""
    missed = []
    for name, (lowest, highest) in targets.items():
        if name not in figures:
            raise wave.MeasureError(f"no figure {name}")
        value = figures[name]
        if (lowest is not None and value < lowest) or (highest is not None and value > highest):
            missed.append(name)
    return missed


def report(bench, setup, figures, targets):
    """Prints a block bench's figures and the targets they miss, and returns how many they miss."""
    print(f"{bench} bench, corner {setup.corner}, run folder {setup.workdir}")
    print("all figures from the schematic (SG13G2 transistors, no extraction)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    missed = missed_targets(figures, targets)
    print(f"targets_missed = {len(missed)}")
    for name in missed:
        print(f"missed target: {name} = {figures[name]:.6g}, target {targets[name]}")
    return len(missed)


def mismatch_pct(up, down):
    """Largest |up - down| against their mean over matched points, in %."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise wave.MeasureError("up and down currents must be equal, non-empty lists")
    if np.any(up <= 0) or np.any(down <= 0):
        raise wave.MeasureError("a pump current is zero or flows the wrong way")
    return float(np.max(np.abs(up - down) / (0.5 * (up + down))) * 100)


def preset_time(time, value, start, stop, target, band=PRESET_BAND):
    """Time from start until value stays within band of target up to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise wave.MeasureError("no samples in the preset window")
    window_time, window_value = time[inside], value[inside]
    outside = np.abs(window_value - target) > band
    if outside[-1]:
        raise wave.MeasureError("vt did not reach the preset value")
    if not outside.any():
        return 0.0
    return float(window_time[np.nonzero(outside)[0][-1] + 1] - start)


# ---------------------------------------------------------------- DECKS

DRIVER = """* kit inv_1 sized driver
.subckt driver in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends driver
"""

PORTS = ["sc", "se", "up_acq", "dn_acq", "acq", "cp_en", "pre"]
LOGIC = ["up_acq", "dn_acq", "acq", "cp_en", "pre"]  # routed 300 um from the logic, sc and se sit beside the samplers


def common(setup, vt_load=True):
    lines = [setup.source(), DRIVER,
             "vdd vdd 0 {vdd}",
             "* 20 uA bias current, standing for the vbias output",
             "iib vdd ib dc 20u",
             "* vmid through 2 kohm, the vbias output impedance the preset is designed against",
             f"vmidsrc vmidsrc 0 {VMID}",
             "rmid vmidsrc vmid 2k",
             "x1 sc se up_acq dn_acq acq cp_en pre vmid ib vt vdd 0 cp_lpf"]
    for port in PORTS:
        lines.append(f"xdrv_{port} {port}_in {port} vdd 0 driver")
    for port in LOGIC:
        lines.append(f"cw_{port} {port} 0 45f")
    if vt_load:
        lines += ["* varactor gates 50 fF and 150 um of tune wire",
                  "cvar vt 0 50f", "cwire vt 0 22.5f"]
    return "\n".join(lines) + "\n"


def dc_deck(setup):
    """Pump current into a forced vt for up, down and disabled states."""
    lines = [f"* {BENCH} pump current against vt", common(setup, vt_load=False)]
    # drivers invert, so each source carries the complement
    states = {"up": dict(IDLE, cp_en=1), "dn": dict(IDLE, se=0, cp_en=1), "off": dict(IDLE)}
    for port in PORTS:
        lines.append(f"v{port} {port}_in 0 dc {{vdd*{1 - states['up'][port]}}}")
    lines.append(f"vforce vt 0 dc {VMID}")
    lines.append(".control")
    for name, state in states.items():
        for port in PORTS:
            lines.append(f"alter v{port} dc = {(1 - state[port]) * setup.vdd}")
        lines.append(f"dc vforce {VT_POINTS[0]} {VT_POINTS[-1]} 0.05")
        for point in VT_POINTS:
            tag = f"{point:.2f}".replace(".", "p")
            lines.append(f"meas dc {name}_{tag} find i(vforce) at={point}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(levels, vdd):
    """PWL source text from (time, level) changes, complemented for the inverting driver."""
    points = [(0.0, (1 - levels[0][1]) * vdd)]
    for time, level in levels[1:]:
        value = (1 - level) * vdd
        if value == points[-1][1]:
            continue
        points.append((time, points[-1][1]))
        points.append((time + EDGE, value))
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points) + ")"


def schedule():
    """Segment boundaries and per-port level changes of the transient."""
    boundaries = []
    changes = {port: [] for port in PORTS}
    time = 5e-9
    for name, duration, state, expected in segments():
        boundaries.append((name, time, time + duration, expected))
        for port in PORTS:
            changes[port].append((time, state[port]))
        time += duration
    return boundaries, changes, time


def tran_deck(setup, start_vt, preset_only=False, raw_name="tran.raw"):
    boundaries, changes, stop = schedule()
    if preset_only:
        stop = boundaries[0][2]
    lines = [f"* {BENCH} transient", common(setup)]
    for port in PORTS:
        first = [(0.0, IDLE[port])] + changes[port]
        lines.append(f"v{port} {port}_in 0 {pwl(first, setup.vdd)}")
    lines += [f".ic v(vt)={start_vt} v(x1.fc)={start_vt}",
              ".option method=trap",
              f".tran 50p {stop:.4e} 0 50p",
              ".control", "run",
              "set filetype=binary",
              f"write {raw_name} v(vt) v(x1.fc) v(vmid) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", boundaries


def toggle_deck(setup, se, start_vt):
    """Tracking with sc flipping every reference cycle, so up and down alternate."""
    changes = [(0.0, 0)] + [(5e-9 + cycle * REFERENCE_PERIOD, cycle % 2)
                            for cycle in range(TOGGLE_CYCLES)]
    state = dict(IDLE, se=se, cp_en=1)
    stop = 5e-9 + TOGGLE_CYCLES * REFERENCE_PERIOD
    lines = [f"* {BENCH} toggled pump", common(setup)]
    for port in PORTS:
        if port == "sc":
            lines.append(f"vsc sc_in 0 {pwl(changes, setup.vdd)}")
        else:
            lines.append(f"v{port} {port}_in 0 dc {(1 - state[port]) * setup.vdd}")
    # Keep 10 ps steps. At 50 ps the trap integration faked a 20 % up/down imbalance here,
    # while 20, 10 and 5 ps agree.
    lines += [f".ic v(vt)={start_vt} v(x1.fc)={start_vt}",
              ".option method=trap",
              f".tran 10p {stop:.4e} 0 10p",
              ".control", "run",
              "set filetype=binary",
              "write toggle.raw v(vt) v(x1.fc) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# ---------------------------------------------------------------- BENCH

def currents(log):
    values = kit.measures(log)
    table = {}
    for name in ("up", "dn", "off"):
        row = []
        for point in VT_POINTS:
            key = f"{name}_{point:.2f}".replace(".", "p")
            if key not in values:
                raise wave.MeasureError(f"missing measure {key}")
            row.append(values[key])
        table[name] = np.array(row)
    # positive into vt for up, out of vt for down
    table["dn"] = -table["dn"]
    return table


def run_corner(corner):
    setup = crossing_setup(BENCH, corner) if corner in CROSSINGS else kit.Setup(BENCH, corner)
    figures = {}

    log = kit.run(dc_deck(setup), setup.workdir, "dc")
    table = currents(log)
    figures["iup_min_ua"] = table["up"].min() * 1e6
    figures["iup_max_ua"] = table["up"].max() * 1e6
    figures["idn_min_ua"] = table["dn"].min() * 1e6
    figures["idn_max_ua"] = table["dn"].max() * 1e6
    figures["mismatch_pct"] = mismatch_pct(table["up"], table["dn"])
    figures["ioff_na"] = np.abs(table["off"]).max() * 1e9

    deck, boundaries = tran_deck(setup, 0.95)
    kit.run(deck, setup.workdir, "tran")
    wave_data = raw.read(setup.workdir / "tran.raw")
    time = wave_data["time"]
    vt = wave_data["v(vt)"]
    cap = wave_data["v(x1.fc)"]
    spans = {name: (start, stop, expected) for name, start, stop, expected in boundaries}

    start, stop, _ = spans["preset"]
    figures["preset_end_v"] = float(np.mean(vt[(time > stop - 20e-9) & (time <= stop)]))
    figures["preset_high_ns"] = max(preset_time(time, vt, start, stop, VMID),
                                    preset_time(time, cap, start, stop, VMID)) * 1e9

    slopes = {name: segment_slope(time, vt, span[0], span[1]) for name, span in spans.items()
              if span[2] is not None}
    up_slope = slopes["xor01"]
    down_slope = -slopes["xor00"]
    figures["slope_up_mv_us"] = up_slope * 1e-3
    figures["slope_dn_mv_us"] = down_slope * 1e-3
    pump = 0.5 * (abs(up_slope) + abs(down_slope))  # magnitudes, so a swapped sign is counted, not fatal
    expected = {name: span[2] for name, span in spans.items() if span[2] is not None}
    found, wrong = sign_check(slopes, expected, pump)
    for name, value in found.items():
        figures[f"dir_{name}"] = {"up": 1, "hold": 0, "down": -1}[value]
    figures["sign_errors"] = len(wrong)

    hold_start, hold_stop, _ = spans["hold"]
    _, down_stop, _ = spans["xor00"]
    figures["step_dn_mv"] = -step_at(time, vt, hold_stop, hold_start, down_stop) * 1e3
    none_start, none_stop, _ = spans["acq_none"]
    _, up_stop, _ = spans["acq_up"]
    figures["step_up_mv"] = step_at(time, vt, none_stop, none_start, up_stop) * 1e3

    mismatches = []
    for se, start_vt in TOGGLE_CASES:
        deck, stop = toggle_deck(setup, se, start_vt)
        kit.run(deck, setup.workdir, "toggle")
        toggled = raw.read(setup.workdir / "toggle.raw")
        slope = segment_slope(toggled["time"], toggled["v(x1.fc)"], 5e-9, stop, settle=15e-9)
        name = f"toggle_mismatch_se{se}_{start_vt:.2f}".replace(".", "p")
        figures[f"{name}_pct"] = 2 * slope / pump * 100
        mismatches.append(figures[f"{name}_pct"])
    figures["toggle_mismatch_pct"] = wave.worst(mismatches)

    # power while toggling every cycle, the most the logic gates can draw
    supply = -toggled["i(vdd)"]
    inside = toggled["time"] >= 20e-9
    span = toggled["time"][inside]
    current = np.trapezoid(supply[inside], span) / (span[-1] - span[0])
    figures["power_uw"] = (current + 20e-6) * setup.vdd * 1e6

    deck, _ = tran_deck(setup, 0.25, preset_only=True, raw_name="preset_low.raw")
    kit.run(deck, setup.workdir, "preset_low")
    low = raw.read(setup.workdir / "preset_low.raw")
    start, stop, _ = spans["preset"]
    figures["preset_low_ns"] = max(
        preset_time(low["time"], low["v(vt)"], start, stop, VMID),
        preset_time(low["time"], low["v(x1.fc)"], start, stop, VMID)) * 1e9
    figures["preset_ns"] = max(figures["preset_high_ns"], figures["preset_low_ns"])
    return setup, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS) + sorted(CROSSINGS))
    args = parser.parse_args(argv)
    try:
        setup, figures = run_corner(args.corner)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    report(BENCH, setup, figures, TARGETS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
