#!/usr/bin/env python3
"""Rail-to-rail op-amp testbench: open-loop gain over input common mode, output swing, follower steps."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "benches" / "blocks"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from measure import kit, raw  # noqa: E402
import bias_measure  # noqa: E402

BENCH = "opamp_rr"
COMMON_MODES = [0.1, 0.3, 0.5, 0.6, 0.7, 0.9, 1.1]
OVERDRIVE = 0.05
SETTLE_BAND = 0.01

# Follower input moves through the detector's source resistance: (name or None, time, new level)
START_LEVEL = 0.55
STEPS = [
    ("small_up", 100e-9, 0.65),
    ("small_down", 300e-9, 0.55),
    (None, 450e-9, 0.2),
    ("large_up", 600e-9, 1.0),
    ("large_down", 800e-9, 0.2),
]
STOP = 1000e-9
EDGE = 1e-9

TARGETS = {
    "gain_min_db": (60.0, None),
    "ugf_min_mhz": (20.0, None),
    "phase_margin_min_deg": (60.0, None),
    "swing_high_mv": (None, 100.0),
    "swing_low_mv": (None, 100.0),
    "follower_overshoot_pct": (None, 10.0),
    "power_mw": (None, 0.18),
}


def source_points():
    """PWL of the follower input, holding each level until the next edge."""
    points = [(0.0, START_LEVEL)]
    for _, start, level in STEPS:
        points.append((start, points[-1][1]))
        points.append((start + EDGE, level))
    return " ".join(f"{time:.4g} {level:.4g}" for time, level in points)


def bias_lines(setup, title, loads):
    """Deck head: models, cells and the real bias block, with diodes on the unused outputs."""
    lines = [
        title,
        setup.source(),
        "* BIAS FROM THE REAL BIAS BLOCK",
        "vddb vddb 0 {vdd}",
        "xbias ib1 ib2 ib3 ib4 ib5 vb vmid vddb 0 vbias",
    ]
    for port in ("ib1", "ib2", "ib3", "ib4", "ib5")[loads:]:
        lines.append(f"xd{port} {port} {port} 0 0 sg13_lv_nmos w=2u l=1u ng=2")
    return lines + [""]


def subtractor_load(node, suffix, mid):
    """R2 to the virtual ground, then the low-pass and the pair gate network of the core."""
    return [
        f"xr2{suffix} {node} vg{suffix} 0 rppd w=0.5u l=189u",
        f"vvg{suffix} vg{suffix} 0 {mid}",
        f"xrf{suffix} {node} lp{suffix} 0 rppd w=0.5u l=76u",
        f"xcf{suffix} lp{suffix} 0 cap_cmim w=26u l=26u",
        f"cw{suffix} lp{suffix} 0 12f",
        f"xrgp{suffix} lp{suffix} gp{suffix} 0 rppd w=0.5u l=9.6u",
        f"xrgn{suffix} lp{suffix} gn{suffix} 0 rppd w=0.5u l=9.6u",
        f"xcgp{suffix} gp{suffix} 0 cap_cmim w=23u l=23u",
        f"xcgn{suffix} gn{suffix} 0 cap_cmim w=23u l=23u",
    ]


def ac_deck(setup):
    mid = setup.vdd / 2
    lines = bias_lines(setup, "opamp_rr open loop", 2)
    lines += [
        "* OPEN LOOP, output held at mid-supply by a level shift in the DC feedback",
        "vdd1 vdd1 0 {vdd}",
        "xol inpol innol outol ib1 vdd1 0 opamp_rr",
        "vcm inpol 0 0.6",
        "vshift outol fbol 0",
        "lfb fbol innol 1e9",
        "cin innol acin 1",
        "vac acin inpol dc 0 ac 1",
    ]
    lines += subtractor_load("outol", "ol", mid)
    lines += [
        "",
        "* OUTPUT SWING, open loop with the same load",
        "vdd2 vdd2 0 {vdd}",
        "xsw inpsw innsw outsw ib2 vdd2 0 opamp_rr",
        f"vinn innsw 0 {mid}",
        f"vinp inpsw 0 {mid}",
    ]
    lines += subtractor_load("outsw", "sw", mid)
    lines += ["", ".control"]
    for index, vcm in enumerate(COMMON_MODES):
        lines += [
            f"alter vcm dc={vcm}",
            f"alter vshift dc={mid - vcm:.4f}",
            "op",
            f"let supply_{index} = -i(vdd1)",
            f"print supply_{index}",
            "ac dec 20 10 2e9",
            f"write ol_{index}.raw v(outol)",
        ]
    lines += [
        f"alter vinp dc={mid + OVERDRIVE}",
        "op",
        "let swing_high = v(outsw)",
        "print swing_high",
        f"alter vinp dc={mid - OVERDRIVE}",
        "op",
        "let swing_low = v(outsw)",
        "print swing_low",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck(setup):
    lines = bias_lines(setup, "opamp_rr follower steps", 2)
    lines += [
        "* FOLLOWER, loaded by the subtractor's input",
        "vdd3 vdd3 0 {vdd}",
        f"vstep stepsrc 0 pwl({source_points()})",
        "rsrc stepsrc infol 1k",
        "cdet infol 0 12f",
        "xfol infol outfo outfo ib1 vdd3 0 opamp_rr",
        "xnext outfo nxn nxn ib2 vdd3 0 opamp_rr",
        "",
        ".control",
        f"tran 0.05n {STOP:.4g} 0 0.1n",
        "set filetype=binary",
        "write follower.raw v(infol) v(outfo)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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

    values = kit.measures(kit.run(ac_deck(setup), setup.workdir, "open_loop"))
    kit.run(step_deck(setup), setup.workdir, "follower")

    # OPEN LOOP
    gains, ugfs, margins = {}, {}, {}
    for index, vcm in enumerate(COMMON_MODES):
        data = raw.read(setup.workdir / f"ol_{index}.raw")
        # the source drives the inverting input, so the loop gain is -v(out)
        result = bias_measure.open_loop(data["frequency"].real, -data["v(outol)"])
        key = f"{vcm:.1f}"
        gains[key] = result["gain_db"]
        ugfs[key] = result["ugf"]
        margins[key] = result["phase_margin"]
        print(f"gain_db_vcm_{key.replace('.', 'p')} = {result['gain_db']:.2f}")

    figures = {}
    figures["gain_min_db"] = bias_measure.worst_low(gains)[1]
    figures["ugf_min_mhz"] = bias_measure.worst_low(ugfs)[1] / 1e6
    figures["ugf_max_mhz"] = bias_measure.worst_high(ugfs)[1] / 1e6
    figures["phase_margin_min_deg"] = bias_measure.worst_low(margins)[1]
    middle = COMMON_MODES.index(0.6)
    figures["power_mw"] = values[f"supply_{middle}"] * setup.vdd * 1e3

    # SWING
    figures["swing_high_mv"] = (setup.vdd - values["swing_high"]) * 1e3
    figures["swing_low_mv"] = values["swing_low"] * 1e3

    # FOLLOWER
    data = raw.read(setup.workdir / "follower.raw")
    time, output = data["time"], data["v(outfo)"]
    overshoots = {}
    for position, (name, start, _) in enumerate(STEPS):
        if name is None:
            continue
        stop = STEPS[position + 1][1] if position + 1 < len(STEPS) else STOP
        window = (time >= start - 20e-9) & (time <= stop)
        result = bias_measure.step_response(time[window], output[window], start, SETTLE_BAND)
        overshoots[name] = result["overshoot"] * 100
        figures[f"follower_settle_{name}_ns"] = result["settle"] * 1e9
    figures["follower_overshoot_pct"] = bias_measure.worst_high(overshoots)[1]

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
    except (kit.SimulationError, raw.RawError, bias_measure.MeasureError, KeyError) as error:
        print(f"opamp_rr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
