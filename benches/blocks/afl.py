#!/usr/bin/env python3
"""Amplitude loop level testbench: vgb against va, small-signal response, steps."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "benches" / "blocks"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from measure import kit, raw, wave  # noqa: E402
import bias_measure  # noqa: E402

BENCH = "afl"
SWEEP_START = 0.3
SWEEP_STEP = 0.01
LINEAR_MARGIN = 0.15
SETTLE_BAND = 0.02

# va through the detector's source resistance: (name or None, time, new level)
START_LEVEL = None  # vdd, the detector output with no swing
STEPS = [
    ("release", 100e-9, 0.6),
    ("small_up", 700e-9, 0.62),
    ("small_down", 1300e-9, 0.6),
    ("return", 1900e-9, None),
]
STOP = 2500e-9
EDGE = 1e-9

TARGETS = {
    "gain": (1.8, 2.1),
    "linear_error_mv": (None, 30.0),
    "vgb_top_margin_mv": (None, 100.0),
    "bandwidth_mhz": (1.0, 5.0),
    "peaking_db": (None, 1.0),
    "release_settle_ns": (None, 600.0),
}


def bench_lines(setup, title):
    """Bias block, the level and its loads. The detector and the pair gates are stand-ins."""
    return [
        title,
        setup.source(),
        f".include {kit.level('afl')}",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "xbias ib1 ib2 ib3 ib4 ib5 vb vmid vddb 0 vbias",
        "xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=2",
        "xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=2",
        "xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=2",
        "* detector stand-in: its 1 pF hold capacitor behind 2 kohm",
        "rdet vasrc va 2k",
        "xhold va 0 cap_cmim w=26u l=26u",
        "xafl va vb vgb vls ib1 ib2 vdd 0 afl",
        "cvls vls 0 50f  ; loss actuator gate",
        "* pair gates as the core draws them: a 5 kohm bias resistor to 0.6 pF of coupling",
        "* and about 0.2 pF of gate on each side",
        "xrgp vgb gp 0 rppd w=0.5u l=9.6u",
        "xrgn vgb gn 0 rppd w=0.5u l=9.6u",
        "xcgp gp 0 cap_cmim w=23u l=23u",
        "xcgn gn 0 cap_cmim w=23u l=23u",
        "",
    ]


def dc_deck(setup):
    lines = bench_lines(setup, "afl transfer")
    lines += [
        "vva vasrc 0 dc 0.6 ac 1",
        ".control",
        f"dc vva {SWEEP_START} {setup.vdd:.4g} {SWEEP_STEP}",
        "set filetype=binary",
        "write transfer.raw v(va) v(vb) v(vgb)",
        "alter vva dc=0.6",
        "ac dec 20 1e4 1e9",
        "write response.raw v(vgb) v(va)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def source_points(vdd):
    level = vdd if START_LEVEL is None else START_LEVEL
    points = [(0.0, level)]
    for _, start, new in STEPS:
        new = vdd if new is None else new
        points.append((start, points[-1][1]))
        points.append((start + EDGE, new))
    return " ".join(f"{time:.4g} {value:.4g}" for time, value in points)


def step_deck(setup):
    lines = bench_lines(setup, "afl steps")
    lines += [
        f"vva vasrc 0 pwl({source_points(setup.vdd)})",
        ".control",
        f"tran 0.05n {STOP:.4g} 0 0.1n",
        "set filetype=binary",
        "write steps.raw v(va) v(vb) v(vgb) v(xafl.vout) v(xafl.vab)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer_figures(data, vdd):
    va, vb, vgb = data["v(va)"], data["v(vb)"], data["v(vgb)"]
    if np.any(np.diff(va) <= 0):
        raise wave.MeasureError("va does not rise along the sweep")
    expected = 2 * va - vb
    linear = (expected > LINEAR_MARGIN) & (expected < vdd - LINEAR_MARGIN)
    if np.count_nonzero(linear) < 5:
        raise wave.MeasureError("fewer than five points in the linear range")
    low, high = va[linear][0], va[linear][-1]
    figures = {
        "gain": bias_measure.slope(va, vgb, low, high),
        "linear_error_mv": bias_measure.linear_error(va, vgb, expected, low, high) * 1e3,
        "vgb_top_margin_mv": (vdd - float(vgb[-1])) * 1e3,
        "vgb_at_va_0p6": float(np.interp(0.6, va, vgb)),
        "vb_at_va_0p6": float(np.interp(0.6, va, vb)),
    }
    return figures


def response_figures(data):
    frequency = data["frequency"].real
    gain = np.abs(data["v(vgb)"] / data["v(va)"])
    if not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise wave.MeasureError("no small-signal response")
    level = 20 * np.log10(gain / gain[0])
    below = np.nonzero(level <= -3.0)[0]
    if below.size == 0:
        raise wave.MeasureError("response never falls by 3 dB inside the sweep")
    index = below[0]
    share = (level[index - 1] + 3.0) / (level[index - 1] - level[index])
    corner = 10 ** (np.log10(frequency[index - 1])
                    + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    return {"bandwidth_mhz": corner / 1e6, "peaking_db": max(float(level.max()), 0.0)}


def step_figures(data):
    time, vgb = data["time"], data["v(vgb)"]
    figures = {}
    for position, (name, start, _) in enumerate(STEPS):
        if name is None:
            continue
        stop = STEPS[position + 1][1] if position + 1 < len(STEPS) else STOP
        window = (time >= start - 20e-9) & (time <= stop)
        result = bias_measure.step_response(time[window], vgb[window], start, SETTLE_BAND)
        figures[f"{name}_settle_ns"] = result["settle"] * 1e9
        figures[f"{name}_overshoot_pct"] = result["overshoot"] * 100
    figures["small_settle_ns"] = bias_measure.worst_high(
        {name: figures[f"{name}_settle_ns"] for name in ("small_up", "small_down")})[1]
    return figures


def check_targets(figures):
    missed = []
    for name, (low, high) in TARGETS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(f"{name} = {value:.4g} outside {low} to {high}")
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)

    kit.run(dc_deck(setup), setup.workdir, "transfer")
    figures = transfer_figures(raw.read(setup.workdir / "transfer.raw"), setup.vdd)
    figures.update(response_figures(raw.read(setup.workdir / "response.raw")))
    kit.run(step_deck(setup), setup.workdir, "steps")
    figures.update(step_figures(raw.read(setup.workdir / "steps.raw")))

    print(f"corner = {setup.corner}")
    print("source = schematic")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    missed = check_targets(figures)
    for line in missed:
        print(f"target missed: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, KeyError) as error:
        print(f"afl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
