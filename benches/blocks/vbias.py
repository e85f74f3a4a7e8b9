#!/usr/bin/env python3
"""Bias block testbench: start-up from zero, output currents, vb and its source resistance, vmid preset."""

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

BENCH = "vbias"
PORTS = ["ib_amp1", "ib_amp2", "ib_div", "ib_buf", "ib_cp"]
NOMINAL_CURRENT = 20e-6
START_BAND = 0.05
PRESET_BAND = 10e-3
PRESET_COARSE = 0.05

# Supply ramps from zero with every node at zero: (name, ramp time, record length)
RAMPS = [("fast", 10e-9, 4e-6), ("slow", 20e-6, 26e-6)]

# Events in the record, counted back from its end
PRESET_BEFORE_END = 2e-6
LOAD_BEFORE_END = 0.5e-6

TARGETS = {
    "current_error_pct": (None, 15.0),
    "start_fast_ns": (None, 1000.0),
    "start_slow_us": (None, 21.0),
    "ramp_mismatch_pct": (None, 2.0),
    "preset_ns": (None, 1000.0),
    "preset_coarse_ns": (None, 600.0),
    "power_mw": (None, 0.28),
}


def deck(setup, ramp, stop):
    preset = stop - PRESET_BEFORE_END
    load = stop - LOAD_BEFORE_END
    step = min(ramp / 20, 2e-9)
    lines = [
        "vbias start-up",
        setup.source(),
        f"vdd vdd 0 pwl(0 0 {ramp:.4g} {{vdd}})",
        "xbias p1 p2 p3 p4 p5 vb vmid vdd 0 vbias",
        "",
        "* RECEIVING DIODES, one ammeter each",
    ]
    for index in range(1, len(PORTS) + 1):
        lines += [
            f"vm{index} p{index} d{index} 0",
            f"xd{index} d{index} d{index} 0 0 sg13_lv_nmos w=2u l=1u ng=2",
        ]
    lines += [
        "",
        "* VB LOAD, the subtractor's 100 kohm input resistor to a node that jumps from 0.6 V to vdd",
        "cwvb vb 0 45f",
        "xrl vb vbr 0 rppd w=0.5u l=189u",
        "vml vbr vbl 0",
        f"vbl vbl 0 pwl(0 0 {ramp:.4g} 0.6 {load:.6g} 0.6 {load + 1e-9:.6g} {{vdd}})",
        "",
        "* PRESET, a copy of the pump's preset gate onto 30 pF, driven through 1 kohm with 30 ps edges",
        "cwvm vmid 0 22.5f",
        "xpn vt pre vmid 0 sg13_lv_nmos w=4u l=0.13u",
        "xpp vt preb vmid vdd sg13_lv_pmos w=8u l=0.13u",
        f"vpre pres 0 pwl(0 0 {preset:.6g} 0 {preset + 30e-12:.6g} {{vdd}})",
        f"vpreb prebs 0 pwl(0 0 {ramp:.4g} {{vdd}} {preset:.6g} {{vdd}} {preset + 30e-12:.6g} 0)",
        "rpre pres pre 1k",
        "rpreb prebs preb 1k",
        "xcf1 vt 0 cap_cmim w=100u l=100u",
        "xcf2 vt 0 cap_cmim w=100u l=100u",
        "",
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        "set filetype=binary",
        "write start.raw v(vdd) v(vb) v(vbl) v(vmid) v(vt) v(xbias.nb) v(xbias.pb) v(xbias.pc) "
        "v(xbias.ca) v(xbias.cb) v(xbias.st) v(xbias.sc) "
        + " ".join(f"i(vm{index})" for index in range(1, 6)) + " i(vml) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(data, ramp, stop, vdd):
    """Figures of one start-up record."""
    time = data["time"]
    preset = stop - PRESET_BEFORE_END
    load = stop - LOAD_BEFORE_END
    settled = preset - 50e-9
    figures = {}

    # CURRENTS
    currents = {}
    for index, port in enumerate(PORTS, start=1):
        current = data[f"i(vm{index})"]
        currents[port] = float(np.interp(settled, time, current))
        figures[f"{port}_ua"] = currents[port] * 1e6
    errors = {port: abs(value / NOMINAL_CURRENT - 1) * 100 for port, value in currents.items()}
    figures["current_error_pct"] = bias_measure.worst_high(errors)[1]

    # START
    inside = time <= settled
    first = data["i(vm1)"][inside]
    figures["start"] = wave.settle_time(time[inside], first, currents["ib_amp1"], START_BAND)

    # VOLTAGES AND POWER
    figures["vb"] = float(np.interp(settled, time, data["v(vb)"]))
    figures["vmid"] = float(np.interp(settled, time, data["v(vmid)"]))
    figures["power_mw"] = -float(np.interp(settled, time, data["i(vdd)"])) * vdd * 1e3

    # VB SOURCE RESISTANCE
    before = load - 20e-9
    after = stop - 20e-9
    vb_before, vb_after = (float(np.interp(t, time, data["v(vb)"])) for t in (before, after))
    load_before, load_after = (float(np.interp(t, time, data["i(vml)"])) for t in (before, after))
    if abs(load_after - load_before) < 1e-6:
        raise wave.MeasureError("the vb load step did not move")
    figures["vb_ohms"] = (vb_after - vb_before) / (load_before - load_after)
    figures["vb_loaded"] = vb_after

    # PRESET
    window = time >= preset
    held = wave.settle_time(time[window], data["v(vt)"][window], figures["vmid"],
                            PRESET_BAND / figures["vmid"])
    figures["preset_ns"] = (held - preset) * 1e9
    coarse = wave.settle_time(time[window], data["v(vt)"][window], figures["vmid"], PRESET_COARSE)
    figures["preset_coarse_ns"] = (coarse - preset) * 1e9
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

    figures = {}
    for name, ramp, stop in RAMPS:
        kit.run(deck(setup, ramp, stop), setup.workdir, f"start_{name}")
        data = raw.read(setup.workdir / "start.raw")
        result = analyse(data, ramp, stop, setup.vdd)
        if name == "fast":
            figures.update({key: value for key, value in result.items() if key != "start"})
            figures["start_fast_ns"] = (result["start"] - ramp) * 1e9
        else:
            figures["start_slow_us"] = result["start"] * 1e6
            figures["ib_amp1_slow_ramp_ua"] = result["ib_amp1_ua"]
            # a second operating point shows up as a different current after the slow ramp
            figures["ramp_mismatch_pct"] = abs(result["ib_amp1_ua"] / figures["ib_amp1_ua"] - 1) * 100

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
        print(f"vbias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
