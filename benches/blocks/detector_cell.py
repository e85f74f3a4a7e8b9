#!/usr/bin/env python3
"""Centre detector cell testbench."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import kit, raw, wave  # noqa: E402
from benches import osc  # noqa: E402
from benches.blocks.cp_lpf import report  # noqa: E402
from benches.blocks.outbuf import input_capacitance, mean_current  # noqa: E402

BENCH = "detector_cell"
PERIOD = 2.5e-9
SCK_HIGH = 1.1e-9
SCK_EDGE = 30e-12
FIRST_RISE = 1.0e-9
START_HIGH = 0.3e-9            # sck starts high, so the operating point is the reset state
WINDOW_TO_SCK = 120e-12        # the core's window closes this long before sck rises
INPUT_ON = 350e-12             # bench switch closed this long, about five source time constants
SWITCH_EDGE = 20e-12
STEP = 2e-12
HOLD_SOURCE = 1e3
LOAD = 50e-15
CIN_HZ = 6.4e9

# OFFSET SEARCH
SEARCH_SPAN = 0.03             # V of source difference, the search reaches +/- this
SEARCH_STEPS = 12
PRESET = 0.002                 # V, small so the first decision leaves little behind
OVERDRIVE = 0.002

# LARGE INPUTS
# (common mode, hp - hn) of each cycle; the sign alternates so a held or reversed decision shows.
LARGE_CASES = [(1.2, 0.8), (1.2, -0.8), (0.8, 0.4), (0.8, -0.4), (1.2, 0.4), (1.2, -0.4),
               (1.6, 0.4), (1.6, -0.4), (1.2, -0.8), (1.2, 0.8)]
RESET_FROM = 0.4               # V about vdd, the largest hold step the reset has to clear
RESET_MARGIN = 20e-12          # hold nodes read this long before the next window opens
POWER_CYCLES = 6
POWER_INPUT = 0.02

TARGETS = {  # figure: (lowest, highest)
    "offset_mv": (-3.0, 3.0),
    "decision_slack_ps": (0.0, None),
    "reset_residual_mv": (None, 1.0),
    "large_input_errors": (None, 0),
    "input_ff": (None, 20.0),
    "stress_lv_v": (None, 1.32),
    "power_mw": (None, 0.1),
}
SAMPLE_TARGET_MV = 3.0


# ---------------------------------------------------------------- MEASUREMENT

def search_result(values, name):
    """Bracket (low, high) of a binary search the deck printed, with its end checks.

    The search prints name_top and name_bottom, the sign read at the ends of the span, and
    name_low and name_high; a missing value or an end that did not decide its own way raises."""
    keys = [f"{name}_{part}" for part in ("top", "bottom", "low", "high")]
    missing = [key for key in keys if key not in values]
    if missing:
        raise wave.MeasureError(f"search printed no {', '.join(missing)}")
    top, bottom, low, high = (values[key] for key in keys)
    if top < 0.5 or bottom > 0.5:
        raise wave.MeasureError(f"{name}: the span ends do not decide both ways, offset outside the search")
    if not low < high:
        raise wave.MeasureError(f"{name}: garbled bracket {low:g} to {high:g}")
    return low, high


def held_offset(threshold, held_top, held_bottom, span):
    """Threshold of the source difference referred to the hold nodes at the decision.

    held_top and held_bottom are hp - hn at sck rise with the source at +span and -span."""
    if span <= 0:
        raise wave.MeasureError("span must be positive")
    gain = (held_top - held_bottom) / (2 * span)
    if not 0.5 < gain < 1.5:
        raise wave.MeasureError(f"hold nodes follow the source with a gain of {gain:.3g}")
    return gain * threshold + 0.5 * (held_top + held_bottom)


def rising_edges(time, clock, level):
    edges = wave.crossings(time, clock, level, "rise")
    if len(edges) == 0:
        raise wave.MeasureError("no rising clock edge")
    return edges


def decision_delays(time, start, sck, sign, level, cycles):
    """Delay of each listed decision from the rising edge of start (the comparator's clock) to the
    next crossing of sign, and the time left from that crossing to the fall of sck that follows,
    where the logic retimes the sign. Cycles are counted by the rising edges of sck."""
    sck_rises = rising_edges(time, sck, level)
    sck_falls = wave.crossings(time, sck, level, "fall")
    start_rises = rising_edges(time, start, level)
    crossings = wave.crossings(time, sign, level, "both")
    delays, slacks = [], []
    for cycle in cycles:
        if cycle >= len(sck_rises):
            raise wave.MeasureError(f"no clock edge for cycle {cycle}")
        following = sck_rises[cycle + 1] if cycle + 1 < len(sck_rises) else time[-1]
        begun = start_rises[(start_rises > sck_rises[cycle]) & (start_rises < following)]
        if not len(begun):
            raise wave.MeasureError(f"the comparator's clock did not rise in cycle {cycle}")
        deadline = sck_falls[sck_falls > sck_rises[cycle]]
        if not len(deadline) or deadline[0] > following:
            raise wave.MeasureError(f"sck does not fall in cycle {cycle}")
        later = crossings[crossings > begun[0]]
        if not len(later) or later[0] > following:
            raise wave.MeasureError(f"sign did not change in cycle {cycle}")
        delays.append(later[0] - begun[0])
        slacks.append(deadline[0] - later[0])
    return np.array(delays), np.array(slacks)


def reset_residuals(time, hold_p, hold_n, release, level, reference, opens, margin=RESET_MARGIN):
    """Worst of |hp - vdd|, |hn - vdd| and |hp - hn| margin before each listed window opens.

    The hold reset must have released (release, the reset switches' gate, risen) by then; a
    reset still on at the read raises, because the window would then open into it."""
    time = np.asarray(time, dtype=float)
    releases = wave.crossings(time, release, level, "rise")
    falls = wave.crossings(time, release, level, "fall")
    residuals = []
    for opening in opens:
        instant = opening - margin
        if not time[0] < instant <= time[-1]:
            raise wave.MeasureError(f"no record at {instant * 1e9:.3f} ns")
        started = falls[falls < instant]
        if not len(started):
            raise wave.MeasureError(f"no hold reset before the window at {opening * 1e9:.3f} ns")
        ended = releases[(releases > started[-1]) & (releases < instant)]
        if not len(ended):
            raise wave.MeasureError(f"the hold reset is still on {margin * 1e12:.0f} ps before the window at {opening * 1e9:.3f} ns")
        p = np.interp(instant, time, hold_p)
        n = np.interp(instant, time, hold_n)
        residuals.append(max(abs(p - reference), abs(n - reference), abs(p - n)))
    return np.array(residuals)


def decision_errors(time, clock, sign, level, expected):
    """Cycles whose sign is not the expected one from the clock's fall, where the logic retimes it,
    until the next rising edge, so a late, wrong, reversed or held decision counts."""
    time = np.asarray(time, dtype=float)
    sign = np.asarray(sign, dtype=float)
    rises = rising_edges(time, clock, level)
    falls = wave.crossings(time, clock, level, "fall")
    if len(rises) < len(expected):
        raise wave.MeasureError(f"{len(rises)} clock edges for {len(expected)} decisions")
    wrong = []
    for cycle, high in enumerate(expected):
        stop = rises[cycle + 1] if cycle + 1 < len(rises) else time[-1]
        deadline = falls[(falls > rises[cycle]) & (falls < stop)]
        if not len(deadline):
            raise wave.MeasureError(f"the clock does not fall in cycle {cycle}")
        inside = (time >= deadline[0]) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise wave.MeasureError(f"no samples to judge decision {cycle}")
        held = sign[inside] > level
        if not np.all(held == bool(high)):
            wrong.append(cycle)
    return wrong


def sample_statistics(offsets):
    """Mean, sigma and 3 sigma of the offsets of the mismatch samples."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise wave.MeasureError("need at least two samples")
    if not np.all(np.isfinite(offsets)):
        raise wave.MeasureError("a sample offset is not finite")
    sigma = float(np.std(offsets, ddof=1))
    return float(np.mean(offsets)), sigma, 3 * sigma


def thin_oxide_devices(instance, netlist_text):
    """Thin-oxide devices below one bench instance line, with their flattened node names."""
    definitions = osc.subcircuits(netlist_text)
    devices = [device for device in osc.leaf_devices([instance], definitions)
               if device[1] in osc.THIN_OXIDE]
    if not devices:
        raise wave.MeasureError("no thin-oxide device in the cell")
    return devices


# ---------------------------------------------------------------- DECKS

INSTANCE = "x1 hp hn sck sign signb vddc 0 detector"
COMPARATOR_CLOCK = "x1.sckd"   # the StrongARM evaluates from its rise
HOLD_RELEASE = "x1.rstb"       # gate of the hold reset switches, low while they are on


def rises(cycles):
    return [FIRST_RISE + cycle * PERIOD for cycle in range(cycles)]


def clock_source(cycles, vdd):
    """Driver input for sck, complemented because the kit inverter drives sck."""
    points = [(0.0, 0.0), (START_HIGH, 0.0), (START_HIGH + SCK_EDGE, vdd)]
    for rise in rises(cycles):
        points += [(rise - SCK_EDGE, vdd), (rise, 0.0),
                   (rise + SCK_HIGH - SCK_EDGE, 0.0), (rise + SCK_HIGH, vdd)]
    return pwl(points)


def switch_gates(windows, high):
    """Gate drives of the thick-oxide input switch, closed over each (open, close) window."""
    on, off = [(0.0, 0.0)], [(0.0, high)]
    for start, stop in windows:
        on += [(start, 0.0), (start + SWITCH_EDGE, high), (stop, high), (stop + SWITCH_EDGE, 0.0)]
        off += [(start, high), (start + SWITCH_EDGE, 0.0), (stop, 0.0), (stop + SWITCH_EDGE, high)]
    return pwl(on), pwl(off)


def input_window(cycle):
    stop = FIRST_RISE + cycle * PERIOD - WINDOW_TO_SCK
    return stop - INPUT_ON, stop


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points) + ")"


def stepped(levels):
    """PWL of a source that takes each cycle's level while the switches are open before its window."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        change = input_window(cycle)[0] - 0.4e-9
        points += [(change, points[-1][1]), (change + SWITCH_EDGE, level)]
    return pwl(points)


def common(setup, cycles, title):
    vdd = setup.vdd
    return [
        f"* {BENCH} {title}",
        setup.source(),
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "vddc vddc 0 {vdd}",
        "vhigh vhigh 0 2.5",
        "",
        "* SCK, from an inverter in the injector over 6 fF of route",
        f"vck ckin 0 {clock_source(cycles, vdd)}",
        "xckn sck ckin 0 0 sg13_lv_nmos w=2u l=0.13u mm_ok=0",
        "xckp sck ckin vdd vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0",
        "cwsck sck 0 6f",
        "",
        "* HOLD NETWORK, as in the core; bench aids without mismatch",
        "xchp hp 0 cap_cmim w=2.6u l=2.6u mm_ok=0",
        "xchn hn 0 cap_cmim w=2.6u l=2.6u mm_ok=0",
        "xrhp vdd hp 0 rppd w=0.5u l=96u mm_ok=0",
        "xrhn vdd hn 0 rppd w=0.5u l=96u mm_ok=0",
        "",
        "* CELL AND LOADS",
        INSTANCE,
        f"clsp sign 0 {LOAD:.3g}",
        f"clsn signb 0 {LOAD:.3g}",
        "",
    ]


def input_path(name, windows, source_p, source_n):
    """A 1 kohm source on each hold node through a thick-oxide switch closed over the windows."""
    on, off = switch_gates(windows, 2.5)
    return [
        f"v{name}p {name}p 0 {source_p}",
        f"v{name}n {name}n 0 {source_n}",
        f"r{name}p {name}p {name}rp {HOLD_SOURCE:g}",
        f"r{name}n {name}n {name}rn {HOLD_SOURCE:g}",
        f"v{name}on {name}on 0 {on}",
        f"v{name}off {name}off 0 {off}",
        f"x{name}pn {name}rp {name}on hp 0 sg13_hv_nmos w=4u l=0.45u mm_ok=0",
        f"x{name}pp {name}rp {name}off hp vhigh sg13_hv_pmos w=8u l=0.45u mm_ok=0",
        f"x{name}nn {name}rn {name}on hn 0 sg13_hv_nmos w=4u l=0.45u mm_ok=0",
        f"x{name}np {name}rn {name}off hn vhigh sg13_hv_pmos w=8u l=0.45u mm_ok=0",
    ]


def offset_deck(setup):
    """Two binary searches of the source difference that flips the second decision, one after a
    negative first decision and one after a positive one."""
    vdd = setup.vdd
    rise = rises(2)[1]
    stop = rise + SCK_HIGH
    lines = common(setup, 2, "offset")
    lines += ["* PRESET, first cycle only"] + input_path("pre", [input_window(0)], f"dc {vdd}", f"dc {vdd}")
    lines += ["* TRIAL, second cycle"] + input_path("in", [input_window(1)], f"dc {vdd}", f"dc {vdd}")
    lines += ["", ".control", "save v(sign) v(hp) v(hn)"]
    for name, preset in (("after_low", -PRESET), ("after_high", PRESET)):
        lines += [
            f"alter vprep dc = {vdd + preset / 2:.6f}",
            f"alter vpren dc = {vdd - preset / 2:.6f}",
        ]
        for end, value in (("top", SEARCH_SPAN), ("bottom", -SEARCH_SPAN)):
            lines += trial(vdd, value, stop, rise) + [
                f'set {name}_{end}_sign_text = "$&decided"',
                f'set {name}_{end}_held_text = "$&held"',
            ]
        lines += [
            "* Search state lives in the const plot, because every tran opens a plot of its own.",
            "setplot const",
            f"let low = {-SEARCH_SPAN}",
            f"let high = {SEARCH_SPAN}",
            "let trial = 0",
            f"while trial < {SEARCH_STEPS}",
            "  let middle = (low + high) / 2",
            f"  alter vinp dc = {vdd} + middle / 2",
            f"  alter vinn dc = {vdd} - middle / 2",
            f"  tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
            f"  meas tran decided find v(sign) at={stop - 20e-12:.6g}",
            f"  if decided > {vdd / 2}",
            "    setplot const",
            "    let high = middle",
            "  else",
            "    setplot const",
            "    let low = middle",
            "  end",
            "  let trial = trial + 1",
            "end",
            f"echo {name}_top = ${name}_top_sign_text",
            f"echo {name}_bottom = ${name}_bottom_sign_text",
            f"echo {name}_top_held = ${name}_top_held_text",
            f"echo {name}_bottom_held = ${name}_bottom_held_text",
            f"echo {name}_low = $&low",
            f"echo {name}_high = $&high",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trial(vdd, value, stop, rise):
    """Control lines of one trial at a source difference; decided is sign over vdd, held is hp - hn."""
    return [
        f"alter vinp dc = {vdd + value / 2:.6f}",
        f"alter vinn dc = {vdd - value / 2:.6f}",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        f"meas tran sign_end find v(sign) at={stop - 20e-12:.6g}",
        f"meas tran hp_rise find v(hp) at={rise:.6g}",
        f"meas tran hn_rise find v(hn) at={rise:.6g}",
        f"let decided = sign_end / {vdd}",
        "let held = hp_rise - hn_rise",
    ]


def stepped_input_deck(setup, levels, title, stop, probes, name):
    """One differential input level (hp - hn about vdd) a cycle; saves and writes the probes."""
    vdd = setup.vdd
    cycles = len(levels)
    windows = [input_window(cycle) for cycle in range(cycles)]
    lines = common(setup, cycles, title)
    lines += input_path("in", windows, stepped([vdd + level / 2 for level in levels]),
                        stepped([vdd - level / 2 for level in levels]))
    lines += ["", ".control", f"save {probes}",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              "set filetype=binary", f"write {name}.raw {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing_deck(setup, after_low, after_high):
    """Three decisions: far below, then 2 mV over the threshold that follows a low decision,
    then 2 mV under the one that follows a high decision."""
    levels = [-10 * OVERDRIVE, after_low + OVERDRIVE, after_high - OVERDRIVE]
    stop = rises(len(levels))[-1] + SCK_HIGH + 0.3e-9
    return stepped_input_deck(setup, levels, "decision time", stop, f"v(sck) v({COMPARATOR_CLOCK}) v(sign)",
                              "timing")


def large_deck(setup):
    """Hold inputs far from zero at several common modes, starting with the latch set the wrong way."""
    cycles = len(LARGE_CASES)
    stop = rises(cycles)[-1] + PERIOD - 0.2e-9
    windows = [input_window(cycle) for cycle in range(cycles)]
    lines = common(setup, cycles, "large inputs")
    first_high = LARGE_CASES[0][1] > 0
    lines += input_path("in", windows,
                        stepped([cm + diff / 2 for cm, diff in LARGE_CASES]),
                        stepped([cm - diff / 2 for cm, diff in LARGE_CASES]))
    low, high = (setup.vdd, 0.0) if first_high else (0.0, setup.vdd)
    lines += [f".ic v(x1.q)={low} v(x1.qb)={high}",
              "", ".control",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              "set filetype=binary", "write large.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power_deck(setup):
    """Small inputs of alternating sign, so the outputs switch every cycle."""
    levels = [POWER_INPUT * (1 if cycle % 2 else -1) for cycle in range(POWER_CYCLES)]
    stop = rises(POWER_CYCLES)[-1] + PERIOD - SCK_HIGH + 0.2e-9
    return stepped_input_deck(setup, levels, "power", stop, "v(sign) i(vddc)", "power")


def input_deck(setup):
    """Small-signal current into hp with a differential drive, the cell as during the window."""
    return "\n".join([
        f"* {BENCH} input load",
        setup.source(),
        "vddc vddc 0 {vdd}",
        "vsck sck 0 0",
        "vhp hp 0 dc {vdd} ac 0.5",
        "vhn hn 0 dc {vdd} ac -0.5",
        INSTANCE,
        "clsp sign 0 50f",
        "clsn signb 0 50f",
        "* The stored stage 2 gates float with sck held low; these only give them a DC level.",
        "rpinp x1.e1 x1.sp 100meg",
        "rpinn x1.e2 x1.sn 100meg",
        f".ac lin 1 {CIN_HZ:.6g} {CIN_HZ:.6g}",
        ".control", "run",
        "let iin_imag = 2 * imag(i(vhp))",
        "print iin_imag",
        ".endc", ".end",
    ]) + "\n"


def mismatch_setup(seed):
    """A typical run with the mismatch models and one seed."""
    setup = kit.Setup(BENCH, "typ", workdir=ROOT / "build" / "dev" / BENCH / f"typ_seed_{seed}")
    models = kit.MODELS
    setup.header.write_text("\n".join([
        f"* typ sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    setup.seed = str(seed)
    return setup


# ---------------------------------------------------------------- BENCH

def run_offset(setup):
    """Offset referred to the hold nodes, as the mean of the two searches, and half their spread."""
    values = kit.measures(kit.run(offset_deck(setup), setup.workdir, "offset"))
    found = []
    for name in ("after_low", "after_high"):
        low, high = search_result(values, name)
        for key in (f"{name}_top_held", f"{name}_bottom_held"):
            if key not in values:
                raise wave.MeasureError(f"search printed no {key}")
        threshold = 0.5 * (low + high)
        found.append((threshold, held_offset(threshold, values[f"{name}_top_held"],
                                             values[f"{name}_bottom_held"], SEARCH_SPAN)))
    held = 0.5 * (found[0][1] + found[1][1])
    figures = dict(offset_mv=held * 1e3, memory_mv=0.5 * (found[0][1] - found[1][1]) * 1e3)
    return figures, (found[0][0], found[1][0])


def run_corner(setup):
    figures, thresholds = run_offset(setup)

    kit.run(timing_deck(setup, *thresholds), setup.workdir, "timing")
    data = raw.read(setup.workdir / "timing.raw")
    delays, slacks = decision_delays(data["time"], data[f"v({COMPARATOR_CLOCK})"], data["v(sck)"],
                                     data["v(sign)"], setup.vdd / 2, [1, 2])
    figures["decision_ps"] = float(np.max(delays)) * 1e12
    figures["decision_slack_ps"] = float(np.min(slacks)) * 1e12

    kit.run(large_deck(setup), setup.workdir, "large")
    data = raw.read(setup.workdir / "large.raw")
    time = data["time"]
    expected = [diff > 0 for _, diff in LARGE_CASES]
    wrong = decision_errors(time, data["v(sck)"], data["v(sign)"], setup.vdd / 2, expected)
    figures["large_input_errors"] = len(wrong)
    within = [cycle for cycle, (cm, diff) in enumerate(LARGE_CASES)
              if abs(cm + diff / 2 - setup.vdd) <= RESET_FROM + 1e-9
              and abs(cm - diff / 2 - setup.vdd) <= RESET_FROM + 1e-9]
    opens = [input_window(cycle + 1)[0] for cycle in within]
    residuals = reset_residuals(time, data["v(hp)"], data["v(hn)"], data[f"v({HOLD_RELEASE})"],
                                setup.vdd / 2, setup.vdd, opens)
    figures["reset_residual_mv"] = float(np.max(residuals)) * 1e3
    devices = thin_oxide_devices(INSTANCE, setup.netlist.read_text())
    stress, device, terminals = osc.stress(devices, data)
    figures["stress_lv_v"] = stress

    log = kit.run(input_deck(setup), setup.workdir, "input")
    figures["input_ff"] = input_capacitance(log, CIN_HZ) * 1e15

    kit.run(power_deck(setup), setup.workdir, "power")
    data = raw.read(setup.workdir / "power.raw")
    start = rises(POWER_CYCLES)[2]
    figures["power_mw"] = mean_current(data["time"], -data["i(vddc)"], start,
                                       start + (POWER_CYCLES - 3) * PERIOD) * setup.vdd * 1e3
    return figures, f"{device} {terminals}"


def run_samples(count):
    """Offsets of mismatch samples 1 to count, two simulator runs at a time."""
    def one(seed):
        return seed, run_offset(mismatch_setup(seed))[0]["offset_mv"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return sorted(pool.map(one, range(1, count + 1)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS))
    parser.add_argument("--seed", type=int, help="mismatch sample, typical corner")
    parser.add_argument("--samples", type=int, help="run mismatch samples 1 to N for the offset")
    args = parser.parse_args(argv)
    try:
        if args.samples:
            results = run_samples(args.samples)
            mean, sigma, three_sigma = sample_statistics([offset for _, offset in results])
            print(f"{BENCH} bench, {len(results)} mismatch samples at typ, schematic")
            for seed, offset in results:
                print(f"offset_mv_seed_{seed} = {offset:.4f}")
            print(f"offset_mean_mv = {mean:.4f}")
            print(f"offset_sigma_mv = {sigma:.4f}")
            print(f"offset_3sigma_mv = {three_sigma:.4f}")
            print(f"cpu_s = {kit.cpu_seconds():.0f}")
            print(f"targets_missed = {int(three_sigma > SAMPLE_TARGET_MV)}")
            if three_sigma > SAMPLE_TARGET_MV:
                print(f"missed target: offset_3sigma_mv = {three_sigma:.4g}, target (None, {SAMPLE_TARGET_MV})")
            return 0
        setup = mismatch_setup(args.seed) if args.seed else kit.Setup(BENCH, args.corner)
        figures, stressed = run_corner(setup)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    print(f"seed {setup.seed or 'none'}")
    report(BENCH, setup, figures, TARGETS)
    print(f"largest thin-oxide stress in {stressed}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
