#!/usr/bin/env python3
"""Testbenches of the CML and TSPC dividers."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, Path(__file__).resolve().parent):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from measure import kit, raw, wave  # noqa: E402
from benches import osc, toplevel  # noqa: E402
import division  # noqa: E402

# Single-ended peak, half the high-swing core's differential peak: 1.55 V typical, 1.3 V slow, 1.9 V fast
TANK_AMPLITUDE = {"tt": 0.775, "ss": 0.65, "ff": 0.95}
TANK_RESISTANCE = 220
STRESS_LIMIT = 1.32      # V across any two terminals of a thin-oxide device on or beside the tank
WIRE_TANK = "12f"        # 80 um at 0.15 fF/um
WIRE_LOGIC = "45f"       # 300 um at 0.15 fF/um
LOGIC_INPUT = "10f"
REFERENCE_EDGE = 50e-12
EDGE_HYSTERESIS = 0.1

BLOCKS = {
    "div2_cml": dict(ratio=2, nominal=6.4e9, required=(5.8e9, 7.2e9), periods=32,
                     sweep=[2e9, 3e9, 4e9, 5e9, 5.8e9, 7.2e9, 7.8e9, 8.5e9, 9.5e9, 11e9, 12.5e9, 14e9]),
    # frequencies of tspc_div8 are those of its clock, half the tank's
    "tspc_div8": dict(ratio=8, nominal=3.2e9, required=(2.9e9, 3.6e9), periods=8,
                      sweep=[2e9, 2.5e9, 2.9e9, 3.6e9, 3.8e9, 4e9, 4.25e9]),
    "tspc_div4": dict(ratio=4, nominal=400e6, required=(392e6, 408e6), periods=6,
                      sweep=[20e6, 50e6, 100e6, 200e6, 392e6, 408e6, 800e6, 1.6e9, 3.2e9]),
}


# Crossings of the specified ranges, run once outside signoff
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=100, res="bcs", cap="bcs", hbt="bcs"),
    "slow_fast_passives": dict(process="ss", vdd=1.14, temp=100, res="bcs", cap="bcs", hbt="bcs"),
    "fast_slow_passives": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}


def tank_source(setup, frequency):
    amplitude = TANK_AMPLITUDE[setup.process]
    return f"""vsp sp 0 sin({{vdd}} {amplitude} {frequency:.6g} 0 0 0)
vsn sn 0 sin({{vdd}} {-amplitude} {frequency:.6g} 0 0 0)
rsp sp tp {TANK_RESISTANCE}
rsn sn tn {TANK_RESISTANCE}
cwp tp 0 {WIRE_TANK}
cwn tn 0 {WIRE_TANK}
"""


def divider_start(instance, vdd):
    values = toplevel.divider_start(instance, vdd)
    return ".ic " + " ".join(f"{node}={value:.6g}" for node, value in values.items())


def netlist(block, setup, frequency):
    """Circuit lines with the block on supply vdut, and the input and output nodes to count."""
    lines = ["vlogic vdd_logic 0 {vdd}", "vnext vdd_next 0 {vdd}", "vdut vdd_dut 0 {vdd}"]
    if block in ("div2_cml", "tspc_div8"):
        # stands in for the 20 uA that vbias sends into ib
        lines.append("iib vdd_logic ib 20u")
        lines.append(tank_source(setup, 2 * frequency if block == "tspc_div8" else frequency))
    if block == "div2_cml":
        lines += [DUT,
                  "xnext q d16 vdd_next 0 tspc_div8",
                  f"cd16 d16 0 {WIRE_LOGIC}",
                  f"cd16in d16 0 {LOGIC_INPUT}",
                  "* qb drives nothing in the chip. 10 fF, the input of a divide-by-8, keeps both outputs equally loaded.",
                  "cqb qb 0 10f",
                  divider_start("xdut", setup.vdd)]
        return "\n".join(lines), ("v(tp)", "v(tn)"), "v(q)"
    if block == "tspc_div8":
        lines += ["xdiv2 tp tn ib q qb vdd_next 0 div2_cml",
                  "cqb qb 0 10f",
                  "xdut q d16 vdd_dut 0 tspc_div8",
                  f"cd16 d16 0 {WIRE_LOGIC}",
                  f"cd16in d16 0 {LOGIC_INPUT}",
                  divider_start("xdiv2", setup.vdd)]
        return "\n".join(lines), ("v(q)", None), "v(d16)"
    period = 1.0 / frequency
    high = period / 2 - REFERENCE_EDGE
    lines += [f"vref refsrc 0 pulse(0 {{vdd}} 0 {REFERENCE_EDGE} {REFERENCE_EDGE} {high:.6g} {period:.6g})",
              "rref refsrc ref 50",
              "xdrvn ck ref 0 0 sg13_lv_nmos w=1u l=0.13u",
              "xdrvp ck ref vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u",
              "xdut ck d4 vdd_dut 0 tspc_div4",
              f"cd4 d4 0 {WIRE_LOGIC}",
              f"cd4in d4 0 {LOGIC_INPUT}"]
    return "\n".join(lines), ("v(ck)", None), "v(d4)"


def step_for(block, frequency):
    """Largest time step, at least 50 points a tank cycle. The pulse source's breakpoints refine the reference edges."""
    if block == "div2_cml":
        return 1.0 / (50 * frequency)
    if block == "tspc_div8":
        return 1.0 / (100 * frequency)
    return min(1.0 / (100 * frequency), 100e-12)


class Run:
    def __init__(self, block, setup, frequency, stop, name, extra_probes=()):
        self.block = block
        self.frequency = frequency
        circuit, self.input_nodes, self.output_node = netlist(block, setup, frequency)
        probes = [node for node in self.input_nodes if node] + [self.output_node] + list(extra_probes)
        measure_from = stop / 2
        deck = f"""* {block} testbench at {frequency:.6g} Hz
{setup.source()}
{circuit}
.option method=trap
.control
set filetype=binary
tran {step_for(block, frequency):.4g} {stop:.6g}
meas tran idut avg i(vdut) from={measure_from:.6g} to={stop:.6g}
write {name}.raw {' '.join(probes)}
.endc
.end
"""
        log = kit.run(deck, setup.workdir, name)
        values = kit.measures(log)
        if "idut" not in values:
            raise kit.SimulationError(f"{name}: supply current was not measured")
        self.power_mw = -values["idut"] * setup.vdd * 1e3
        self.waves = raw.read(setup.workdir / f"{name}.raw")
        self.time = self.waves["time"]
        self.vdd = setup.vdd

    def input_signal(self):
        first, second = self.input_nodes
        if second is None:
            return self.waves[first], self.vdd / 2
        return self.waves[first] - self.waves[second], 0.0

    def input_edges(self):
        signal, level = self.input_signal()
        return division.rising_edges(self.time, signal, level, EDGE_HYSTERESIS)

    def output_edges(self):
        return division.rising_edges(self.time, self.waves[self.output_node], self.vdd / 2, EDGE_HYSTERESIS)


def settle_margin(block, frequency):
    """Time allowed for the start before counting begins."""
    return 3e-9 if block != "tspc_div4" else 4 * 1.0 / frequency


def main_run(block, setup, spec):
    ratio, frequency, periods = spec["ratio"], spec["nominal"], spec["periods"]
    output_period = ratio / frequency
    start = settle_margin(block, frequency)
    stop = start + (periods + 3) * output_period
    probes = ()
    devices = []
    if block == "div2_cml":
        devices = thin_oxide_devices(setup.netlist.read_text())
        probes = tuple(sorted({f"v({node})" for _, _, nodes in devices for node in nodes if node != "0"}
                              | {"v(xdut.ckp)", "v(xdut.ckn)", "v(qb)"}))
    if block == "tspc_div8":
        probes = ("v(tp)", "v(tn)")
    run = Run(block, setup, frequency, stop, f"{block}_main", probes)
    input_edges, output_edges = run.input_edges(), run.output_edges()
    figures = {
        "ratio": division.division_ratio(input_edges, output_edges, periods, start),
        "start_ns": division.start_time(input_edges, output_edges, ratio) * 1e9,
        "power_mw": run.power_mw,
    }
    window = run.time >= start
    figures["duty"] = wave.duty_cycle(run.time[window], run.waves[run.output_node][window], setup.vdd / 2)
    if block == "div2_cml":
        figures["duty_qb"] = wave.duty_cycle(run.time[window], run.waves["v(qb)"][window], setup.vdd / 2)
        figures.update(stress(run, window, devices, setup.netlist.read_text()))
    if block == "tspc_div8":
        tank = division.rising_edges(run.time, run.waves["v(tp)"] - run.waves["v(tn)"], 0.0, EDGE_HYSTERESIS)
        figures["chain_ratio"] = division.division_ratio(tank, output_edges, periods, start)
    return figures


DUT = "xdut tp tn ib q qb vdd_dut 0 div2_cml"


def thin_oxide_devices(netlist_text, instance=DUT):
    """Every thin-oxide device of the cell, as (path, model, nodes)."""
    devices = [device for device in osc.leaf_devices([instance], osc.subcircuits(netlist_text))
               if device[1] in osc.THIN_OXIDE]
    if not devices:
        raise wave.MeasureError("no thin-oxide device in the cell")
    return devices


def stress(run, window, devices, netlist_text):
    """Clock gate bias and the largest voltage across any two terminals of the thin-oxide devices,
    over the whole cell and over those on or beside the tank (the 1.32 V limit)."""
    waves = {name: values[window] for name, values in run.waves.items()}
    waves["v(vdd_dut)"] = np.full(np.count_nonzero(window), run.vdd)
    worst, path, pair = osc.stress(devices, waves)
    tank = osc.thin_oxide_devices([DUT], osc.subcircuits(netlist_text))
    if not tank:
        raise wave.MeasureError("no thin-oxide device on or beside the tank")
    tank_worst, tank_path, tank_pair = osc.stress(tank, waves)
    bias = max(np.mean(waves["v(xdut.ckp)"]), np.mean(waves["v(xdut.ckn)"]))
    return {"vbias_v": float(bias), "vstress_lv_v": worst, "vstress_device": f"{path} {pair}",
            "vstress_tank_v": tank_worst, "vstress_tank_device": f"{tank_path} {tank_pair}"}


def input_capacitance(setup):
    """Small-signal capacitance and conductance of one div2_cml input on the tank at 6.4 GHz, in fF
    and uS, the other input held."""
    deck = f"""* div2_cml input capacitance
{setup.source()}
vdut vdd_dut 0 {{vdd}}
iib vdd_dut ib 20u
vtp tp 0 dc {{vdd}} ac 1
vtn tn 0 dc {{vdd}}
xdut tp tn ib q qb vdd_dut 0 div2_cml
.control
ac lin 1 6.4e9 6.4e9
let cin = -imag(i(vtp)) / (2 * pi * 6.4e9)
let gin = -real(i(vtp))
print cin gin
.endc
.end
"""
    values = kit.measures(kit.run(deck, setup.workdir, "div2_cml_cin"))
    if "cin" not in values or "gin" not in values:
        raise kit.SimulationError("input capacitance or conductance was not printed")
    return values["cin"] * 1e15, values["gin"] * 1e6


def sweep(block, setup, spec):
    ratio, periods = spec["ratio"], spec["periods"]
    passed = []
    for index, frequency in enumerate(spec["sweep"]):
        start = settle_margin(block, frequency)
        stop = start + (periods + 2) * ratio / frequency
        run = Run(block, setup, frequency, stop, f"{block}_sweep{index}")
        ok = division.divides(run.input_edges(), run.output_edges(), ratio, periods, start)
        print(f"# {frequency / 1e9:.4g} GHz: {'divides by ' + str(ratio) if ok else 'fails'}")
        passed.append(ok)
    return division.passing_range(spec["sweep"], passed, *spec["required"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--corner", default=None,
                        help=f"typ, slow or fast outside signoff, or a crossing: {', '.join(CROSSINGS)}")
    parser.add_argument("--no-sweep", action="store_true", help="skip the frequency range search")
    parser.add_argument("--ends", action="store_true", help="test only the two ends of the required span")
    arguments = parser.parse_args()
    spec = BLOCKS[arguments.block]
    if arguments.ends:
        spec = dict(spec, sweep=list(spec["required"]))
    if arguments.corner in CROSSINGS:
        kit.CORNERS.setdefault(arguments.corner, CROSSINGS[arguments.corner])
    try:
        setup = kit.Setup(f"div_{arguments.block}", arguments.corner)
        print(f"{arguments.block} bench, corner {setup.corner}, every figure from the schematic")
        figures = main_run(arguments.block, setup, spec)
        if arguments.block == "div2_cml":
            figures["cin_ff"], figures["gin_us"] = input_capacitance(setup)
        if not arguments.no_sweep:
            low, high = sweep(arguments.block, setup, spec)
            figures["f_min_ghz"] = low / 1e9
            figures["f_max_ghz"] = high / 1e9
    except (kit.SimulationError, wave.MeasureError, raw.RawError) as error:
        print(f"{arguments.block} bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.4g}")
    if arguments.no_sweep:
        print("f_min_ghz and f_max_ghz: not measured (--no-sweep)")
    elif arguments.ends:
        print("f_min_ghz and f_max_ghz: only the ends of the required span were tested (--ends)")
    else:
        if figures["f_min_ghz"] * 1e9 <= min(spec["sweep"]):
            print("f_min_ghz is the lowest tested point, so the true limit may be lower")
        if figures["f_max_ghz"] * 1e9 >= max(spec["sweep"]):
            print("f_max_ghz is the highest tested point, so the true limit may be higher")
    if figures["ratio"] != spec["ratio"]:
        print(f"{arguments.block} bench failed: ratio {figures['ratio']:.4g}, {spec['ratio']} expected")
        return 1
    if arguments.block == "div2_cml" and figures["vstress_tank_v"] > STRESS_LIMIT:
        print(f"{arguments.block} bench failed: {figures['vstress_tank_v']:.4g} V on "
              f"{figures['vstress_tank_device']}, over {STRESS_LIMIT} V")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
