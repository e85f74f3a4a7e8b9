#!/usr/bin/env python3
"""Output buffer testbench."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import kit, raw, wave  # noqa: E402
from benches import osc  # noqa: E402
from benches.blocks.cp_lpf import CROSSINGS, crossing_setup, report  # noqa: E402

BENCH = "outbuf"
FREQUENCIES = {"low": 6.272e9, "high": 6.528e9}
# Tank a side, half the differential peak of the high-swing core: 1.55 V typical, 1.3 V slow, 1.9 V fast
TANK_PEAK = {"tt": 0.775, "ss": 0.65, "ff": 0.95}
TANK_SOURCE = 220.0
INSTANCE = "x1 tp tn ib op on vdd 0 outbuf"
SETTLE_CYCLES = 40  # about three time constants of the input coupling
MEASURE_CYCLES = 12
TARGETS = {  # figure: (lowest, highest)
    "swing_min_mvpp": (400.0, None),
    "duty_worst_pct": (48.0, 52.0),
    "vstress_lv_v": (None, 1.32),
    "vstress_tank_v": (None, 1.32),
}

# ---------------------------------------------------------------- MEASUREMENT

def window(time, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise wave.MeasureError("too few samples in the measuring window")
    return inside


def swing_pp(time, differential, start, stop):
    """Smallest peak-to-peak of any whole cycle of the differential output in the window."""
    inside = window(time, start, stop)
    _, amplitude = wave.envelope(np.asarray(time)[inside], np.asarray(differential)[inside])
    if len(amplitude) < 3:
        raise wave.MeasureError("fewer than three whole cycles in the window")
    return float(2 * amplitude.min())


def duty(time, differential, start, stop):
    """Duty cycle at the differential zero crossing over the window."""
    inside = window(time, start, stop)
    return wave.duty_cycle(np.asarray(time)[inside], np.asarray(differential)[inside], 0.0)


def mean_current(time, current, start, stop):
    """Average of a supply current over the window."""
    inside = window(time, start, stop)
    span_time = np.asarray(time)[inside]
    return float(np.trapezoid(np.asarray(current)[inside], span_time) / (span_time[-1] - span_time[0]))


def oxide_stress(voltages, devices):
    """Largest voltage between any two terminals of any listed device, bulk included."""
    return worst_pair(voltages, devices)[0]


def thin_oxide_devices(netlist_text, instance=INSTANCE):
    """Every thin-oxide device of the cell as {path: (drain, gate, source, bulk)}."""
    definitions = osc.subcircuits(netlist_text)
    devices = {path: tuple(nodes) for path, model, nodes in osc.leaf_devices([instance], definitions)
               if model in osc.THIN_OXIDE}
    if not devices:
        raise wave.MeasureError("no thin-oxide device in the cell")
    return devices


def beside_tank(netlist_text, instance=INSTANCE):
    """Thin-oxide devices with a terminal on a tank node or on a node a capacitor couples to one."""
    devices = {path: tuple(nodes) for path, _, nodes in
               osc.thin_oxide_devices([instance], osc.subcircuits(netlist_text))}
    if not devices:
        raise wave.MeasureError("no thin-oxide device on or beside the tank")
    return devices


def worst_pair(voltages, devices):
    """Device and terminal pair of the largest voltage, as (volts, path, pair)."""
    labels = "dgsb"
    worst = (-1.0, "", "")
    for path, terminals in devices.items():
        for (first, a), (second, b) in itertools.combinations(zip(labels, terminals), 2):
            if a not in voltages or b not in voltages:
                raise wave.MeasureError(f"no waveform for {a} or {b}")
            value = float(np.max(np.abs(voltages[a] - voltages[b])))
            if value > worst[0]:
                worst = (value, path, first + second)
    if worst[0] < 0:
        raise wave.MeasureError("no device to check")
    return worst


def tank_peak(process):
    if process not in TANK_PEAK:
        raise wave.MeasureError(f"no tank amplitude for process {process!r}")
    return TANK_PEAK[process]


def input_capacitance(log, frequency):
    """Input capacitance of tp from the small-signal current that an ac run printed."""
    values = kit.measures(log)
    if "iin_imag" not in values:
        raise wave.MeasureError("ac run printed no input current")
    return -values["iin_imag"] / (2 * np.pi * frequency)


# ---------------------------------------------------------------- DECKS

def common(setup):
    return "\n".join([
        setup.source(),
        "vdd vdd 0 {vdd}",
        "* 20 uA bias current, standing for the vbias output",
        "iib vdd ib dc 20u",
        INSTANCE,
        "* 80 um of wire from the tank, 60 fF clock load a side",
        "cwp tp 0 12f", "cwn tn 0 12f",
        "clp op 0 60f", "cln on 0 60f",
    ]) + "\n"


def tran_deck(setup, frequency, peak, devices):
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 1) / frequency
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    saved = " ".join(f"v({node})" for node in sorted(set(nodes) | {"tp", "tn", "op", "on"}))
    return "\n".join([
        f"* {BENCH} transient at {frequency / 1e9:.3f} GHz",
        common(setup),
        "* tank as a differential sine through its own impedance",
        f"vsp sp 0 sin({setup.vdd} {peak} {frequency:.6g} 0 0 0)",
        f"vsn sn 0 sin({setup.vdd} {-peak} {frequency:.6g} 0 0 0)",
        f"rsp sp tp {TANK_SOURCE}",
        f"rsn sn tn {TANK_SOURCE}",
        ".option method=trap",
        f".tran 0.5p {stop:.6e} 0 0.78p",
        ".control", "run",
        "set filetype=binary",
        f"write tran.raw {saved} i(vdd)",
        ".endc", ".end",
    ]) + "\n"


def input_conductance(log):
    """Input conductance of tp, the loss the cell puts on a tank node, from the same ac run."""
    values = kit.measures(log)
    if "iin_real" not in values:
        raise wave.MeasureError("ac run printed no input current")
    return -values["iin_real"]


def ac_deck(setup, frequency):
    return "\n".join([
        f"* {BENCH} input load",
        common(setup),
        "vtp tp 0 dc {vdd} ac 1",
        "vtn tn 0 dc {vdd}",
        f".ac lin 1 {frequency:.6g} {frequency:.6g}",
        ".control", "run",
        "let iin_imag = imag(i(vtp))",
        "let iin_real = real(i(vtp))",
        "print iin_imag iin_real",
        ".endc", ".end",
    ]) + "\n"


# ---------------------------------------------------------------- BENCH

def run_corner(corner):
    setup = crossing_setup(BENCH, corner) if corner in CROSSINGS else kit.Setup(BENCH, corner)
    process = CROSSINGS[corner]["process"] if corner in CROSSINGS else setup.process
    peak = tank_peak(process)
    devices = thin_oxide_devices(setup.netlist.read_text())
    tank_devices = beside_tank(setup.netlist.read_text())
    figures = {"tank_peak_v": 2 * peak}
    swings, duties, powers, stresses, stresses_tank, worst = [], [], [], [], [], (-1.0, "", "")
    for name, frequency in FREQUENCIES.items():
        kit.run(tran_deck(setup, frequency, peak, devices), setup.workdir, f"tran_{name}")
        data = raw.read(setup.workdir / "tran.raw")
        time = data["time"]
        start = SETTLE_CYCLES / frequency
        stop = start + MEASURE_CYCLES / frequency
        differential = data["v(op)"] - data["v(on)"]
        figures[f"swing_{name}_mvpp"] = swing_pp(time, differential, start, stop) * 1e3
        figures[f"duty_{name}_pct"] = duty(time, differential, start, stop) * 100
        current = mean_current(time, -data["i(vdd)"], start, stop) + 20e-6
        figures[f"power_{name}_mw"] = current * setup.vdd * 1e3
        voltages = {node[2:-1]: value for node, value in data.items() if node.startswith("v(")}
        voltages["0"] = np.zeros_like(time)
        figures[f"vstress_lv_{name}_v"] = oxide_stress(voltages, devices)
        stresses_tank.append(oxide_stress(voltages, tank_devices))
        worst = max(worst, worst_pair(voltages, devices))
        swings.append(figures[f"swing_{name}_mvpp"])
        duties.append(figures[f"duty_{name}_pct"])
        powers.append(figures[f"power_{name}_mw"])
        stresses.append(figures[f"vstress_lv_{name}_v"])
    figures["swing_min_mvpp"] = min(swings)
    figures["duty_worst_pct"] = wave.worst(duties, key=lambda value: abs(value - 50.0))
    figures["power_mw"] = max(powers)
    figures["vstress_lv_v"] = max(stresses)
    figures["vstress_tank_v"] = max(stresses_tank)

    log = kit.run(ac_deck(setup, 6.4e9), setup.workdir, "ac")
    figures["cin_ff"] = input_capacitance(log, 6.4e9) * 1e15
    figures["gin_us"] = input_conductance(log) * 1e6
    return setup, figures, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS) + sorted(CROSSINGS))
    args = parser.parse_args(argv)
    try:
        setup, figures, worst = run_corner(args.corner)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    report(BENCH, setup, figures, TARGETS)
    print(f"vstress_lv_worst = {worst[0]:.4g} V on {worst[1]}, terminals {worst[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
