#!/usr/bin/env python3
"""Early sampler testbench: sign decisions and aperture against a tank-like source."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import kit, raw, wave  # noqa: E402
from benches import osc  # noqa: E402
from benches.blocks.cp_lpf import CROSSINGS, crossing_setup, report  # noqa: E402
from benches.blocks.outbuf import input_capacitance, input_conductance, mean_current, tank_peak  # noqa: E402

BENCH = "sampler"
INSTANCE = "x1 tp tn sck sign signb vdds 0 sampler"

TANK_SOURCE = 220.0
CLOCK_PERIOD = 2.5e-9
CLOCK_EDGE = 30e-12
TANKS_PER_CLOCK = 16
# The tank runs slightly fast, so each sampling edge lands 1/PHASES of a tank period later in
# the tank's cycle than the one before; PHASES cycles walk the edge once round the tank period.
# An odd count keeps the samples of the two crossings apart, so no two sit on zero together.
PHASES = 47
SETTLE_CLOCKS = 3
READ_LEAD = 0.3e-9           # sign is read this long before the next sampling edge
APERTURE_SPAN = 80e-12       # aperture searched over +/- this about the sampling edge
APERTURE_STEP = 0.25e-12
GUARD = 2e-12                # a decision this close to a crossing of the aperture may go either way
STEPS_PER_TANK = 50
CIN_HZ = 6.4e9

# First-cut cell on the 1.2 V tank, the figure the injector's early delay was trimmed against
# (aperture in ps, negative before sck's falling crossing of vdd/2)
FIRST_CUT_APERTURE_PS = {"typ": -41.9, "slow": -52.5, "fast": -34.5}
APERTURE_SHIFT_PS = 5.0

TARGETS = {  # figure: (lowest, highest)
    "sign_errors": (None, 0),
    "aperture_shift_ps": (-APERTURE_SHIFT_PS, APERTURE_SHIFT_PS),
    "vstress_tank_v": (None, 1.32),
    "power_mw": (None, 0.05),
}


# ---------------------------------------------------------------- MEASUREMENT

def sampling_edges(time, clock, level):
    """Falling crossings of the sampling clock, where the track-and-hold closes."""
    edges = wave.crossings(time, clock, level, "fall")
    if len(edges) < 2:
        raise wave.MeasureError("fewer than two sampling edges")
    return edges


def decisions(time, sign, edges, level, lead=READ_LEAD):
    """Sign after each sampling edge, read lead before the next edge; the last edge has no read."""
    time = np.asarray(time, dtype=float)
    sign = np.asarray(sign, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise wave.MeasureError("fewer than two sampling edges")
    reads = edges[1:] - lead
    if np.any(reads <= edges[:-1]):
        raise wave.MeasureError("read instant falls before its own sampling edge")
    if reads[-1] > time[-1] or edges[0] < time[0]:
        raise wave.MeasureError("a read falls outside the record")
    return np.interp(reads, time, sign) > level


def aperture(time, differential, edges, decided, span=APERTURE_SPAN, step=APERTURE_STEP):
    """Aperture of the sampler as (centre, half width, fewest errors).

    Each decision is compared with the sign of the differential input at its edge plus a trial
    offset. The offsets with the fewest wrong decisions form the aperture's interval, and its
    centre is the aperture, negative when the sampler looks before the edge."""
    edges = np.asarray(edges, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if len(decided) == 0 or len(decided) > len(edges):
        raise wave.MeasureError(f"{len(decided)} decisions for {len(edges)} edges")
    if decided.all() or not decided.any():
        raise wave.MeasureError("every decision has the same sign")
    if span <= 0 or step <= 0:
        raise wave.MeasureError("span and step must be positive")
    offsets = np.arange(-span, span + step / 2, step)
    errors = np.array([np.count_nonzero((np.interp(edges[:len(decided)] + offset, time, differential) > 0)
                                        != decided) for offset in offsets])
    fewest = int(errors.min())
    best = offsets[errors == fewest]
    if best[-1] - best[0] > 2 * span / 3:
        raise wave.MeasureError("the decisions do not pin the aperture")
    return float(0.5 * (best[0] + best[-1])), float(0.5 * (best[-1] - best[0])), fewest


def sign_errors(time, differential, edges, decided, centre, guard=GUARD):
    """Decisions that the input contradicts at the aperture and at guard either side of it."""
    edges = np.asarray(edges, dtype=float)[:len(decided)]
    decided = np.asarray(decided, dtype=bool)
    if len(decided) == 0:
        raise wave.MeasureError("no decisions")
    if guard < 0:
        raise wave.MeasureError("guard must not be negative")
    wrong = np.ones(len(decided), dtype=bool)
    for offset in (centre - guard, centre, centre + guard):
        wrong &= (np.interp(edges + offset, time, differential) > 0) != decided
    return int(np.count_nonzero(wrong))


# ---------------------------------------------------------------- DECKS

def tank_frequency():
    return (TANKS_PER_CLOCK + 1.0 / PHASES) / CLOCK_PERIOD


def common(setup):
    return "\n".join([
        setup.source(),
        "vdd vdd 0 {vdd}",
        "vdds vdds 0 {vdd}",
        INSTANCE,
        "* 80 um of wire from the tank, 6 fF of sck route, 50 fF of sign route and pump gates",
        "cwp tp 0 12f", "cwn tn 0 12f",
        "cwsck sck 0 6f",
        "clsp sign 0 50f", "clsn signb 0 50f",
    ]) + "\n"


def tran_deck(setup, peak, probes):
    frequency = tank_frequency()
    stop = (SETTLE_CLOCKS + PHASES + 1) * CLOCK_PERIOD
    half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return "\n".join([
        f"* {BENCH} transient, tank at {frequency / 1e9:.5f} GHz",
        common(setup),
        "* SAMPLING CLOCK, the injector's early-clock inverter on the receiver output",
        f"vrx rx 0 pulse(0 {{vdd}} {CLOCK_PERIOD / 4:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
        f"{half:.6g} {CLOCK_PERIOD:.6g})",
        "xen sck rx 0 0 sg13_lv_nmos w=1.2u l=0.13u",
        "xep sck rx vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2",
        "* TANK, a differential sine through its own impedance",
        f"vsp sp 0 sin({setup.vdd} {peak} {frequency:.8g} 0 0 0)",
        f"vsn sn 0 sin({setup.vdd} {-peak} {frequency:.8g} 0 0 0)",
        f"rsp sp tp {TANK_SOURCE}",
        f"rsn sn tn {TANK_SOURCE}",
        ".option method=trap",
        f".tran {1 / (STEPS_PER_TANK * frequency):.4g} {stop:.6e} 0 {1 / (STEPS_PER_TANK * frequency):.4g}",
        ".control", "run",
        "set filetype=binary",
        f"write tran.raw {' '.join(probes)} i(vdds)",
        ".endc", ".end",
    ]) + "\n"


def ac_deck(setup, clock):
    """Small-signal load of tp with sck held at clock volts."""
    return "\n".join([
        f"* {BENCH} input load",
        common(setup),
        f"vsck sck 0 {clock:g}",
        "vtp tp 0 dc {vdd} ac 1",
        "vtn tn 0 dc {vdd}",
        f".ac lin 1 {CIN_HZ:.6g} {CIN_HZ:.6g}",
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
    netlist = osc.subcircuits(setup.netlist.read_text())
    devices = [device for device in osc.leaf_devices([INSTANCE], netlist) if device[1] in osc.THIN_OXIDE]
    tank_devices = osc.thin_oxide_devices([INSTANCE], netlist)
    if not devices or not tank_devices:
        raise wave.MeasureError("no thin-oxide device in the cell or beside the tank")
    probes = osc.stress_vectors(devices, extra=("sck", "sign", "vdds"))

    peak = tank_peak(process)
    kit.run(tran_deck(setup, peak, probes), setup.workdir, "tran")
    data = raw.read(setup.workdir / "tran.raw")
    time = data["time"]
    edges = sampling_edges(time, data["v(sck)"], setup.vdd / 2)
    edges = edges[edges > SETTLE_CLOCKS * CLOCK_PERIOD]
    decided = decisions(time, data["v(sign)"], edges, setup.vdd / 2)
    differential = data["v(tp)"] - data["v(tn)"]
    centre, half_width, misses = aperture(time, differential, edges, decided)

    figures = {"tank_peak_v": 2 * peak, "decisions": len(decided),
               "sign_errors": sign_errors(time, differential, edges, decided, centre),
               "aperture_misses": misses,
               "aperture_ps": centre * 1e12, "aperture_resolution_ps": half_width * 1e12}
    if setup.corner in FIRST_CUT_APERTURE_PS and corner not in CROSSINGS:
        figures["aperture_shift_ps"] = figures["aperture_ps"] - FIRST_CUT_APERTURE_PS[setup.corner]
    figures["power_mw"] = mean_current(time, -data["i(vdds)"], edges[0], edges[-1]) * setup.vdd * 1e3

    window = time >= edges[0]
    waves = {name: values[window] for name, values in data.items()}
    worst = osc.stress(devices, waves)
    tank_worst = osc.stress(tank_devices, waves)
    figures["vstress_lv_v"] = worst[0]
    figures["vstress_tank_v"] = tank_worst[0]
    for name in ("x1.ap", "x1.hp"):
        figures[f"{name.split('.')[1]}_min_v"] = float(np.min(waves[f"v({name})"]))
        figures[f"{name.split('.')[1]}_max_v"] = float(np.max(waves[f"v({name})"]))

    for state, clock in (("track", setup.vdd), ("hold", 0.0)):
        log = kit.run(ac_deck(setup, clock), setup.workdir, f"ac_{state}")
        figures[f"cin_{state}_ff"] = input_capacitance(log, CIN_HZ) * 1e15
        figures[f"gin_{state}_us"] = input_conductance(log) * 1e6
    return setup, figures, worst, tank_worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS) + sorted(CROSSINGS))
    args = parser.parse_args(argv)
    try:
        setup, figures, worst, tank_worst = run_corner(args.corner)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    targets = {name: limits for name, limits in TARGETS.items()
               if name != "aperture_shift_ps" or args.corner not in CROSSINGS}
    report(BENCH, setup, figures, targets)
    print(f"vstress_lv_worst = {worst[0]:.4g} V on {worst[1]}, terminals {worst[2]}")
    print(f"vstress_tank_worst = {tank_worst[0]:.4g} V on {tank_worst[1]}, terminals {tank_worst[2]}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
