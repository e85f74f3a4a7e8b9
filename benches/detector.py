#!/usr/bin/env python3
"""Tracking detectors: the centre detector's null and the early sampler's aperture, against the
injection pair's conduction centroid.

offset_ps is what mismatch adds to the centre null: the null of this run less the null of the same
circuit without mismatch. The row holds the mean less and plus three sigma of its samples to the bar,
so the stiff tank's systematic null (about -8.4 ps at typical, which the loop run's phase error
carries) must not be in it. A seeded run therefore runs a copy of the whole bench circuit without
mismatch beside its own, in the same transients."""

import argparse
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
TANK_PEAK = 0.825              # per node, the amplitude loop's 1.65 V differential target
TANK_PROBE = 10e-3             # per node, for the conduction run
SOURCE_OHMS = 5.0
# STEP, 100 points a tank cycle, serves the benches that call conduction() and nulls(). This bench
# takes 33: the tank is a source, so trap adds no phase error, and against 100 points the null moved
# by 0.05 ps at typ and under 0.001 ps at fast, the early edge by under 0.0015 of a period. The
# centroid itself moves by 0.13 to 0.43 ps with the step, and the null with it, so both take the
# same one. 25 points took as much CPU time as 33.
STEP = 1.56e-12
BENCH_STEP = 4.68e-12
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
# high: first a search whose steps shrink by a fixed ratio, then a dither of fixed steps. The null
# is the mean position over the shortest run of last updates, at most AVERAGED, that went as often
# up as down. The first WARM_UP cycles only bring the detector's offset storage into its periodic
# state; two gave the same decisions as one at typ, and two and three did at slow.
#
# The centre detector keeps a memory of its last input: at typical it decides as if 0.39 of the
# previous cycle's offset were taken from the present one, which reproduces every decision of the
# nominal run and of two mismatch samples. A halving search then goes the wrong way after a large
# step and cannot come back (one sample needed 17 updates), so its steps shrink by 1.5 only. At
# slow the memory is 0.54 or more, with some hysteresis, and the centre tracker does not settle
# within UPDATES: after 16 it was still climbing.
#
# The update comes late in the cycle because at slow a small input takes the centre detector until
# about 1.42 ns after the edge and the early sampler until about 1.5 ns. Tank A then steps while
# the detector holds its hold nodes in reset (0.52 to 1.74 ns at fast, 0.96 to 2.22 ns at slow):
# a jump while they floated disturbed the next decision. Tank B steps while the early sampler
# tracks (from 1.38 ns at fast, 1.49 ns at slow); at typ and fast its null came out as with steps
# made while it held.
OFFSET_SCALE = 100e-12
UPDATES = 12
AVERAGED = 4
WARM_UP = 1
UPDATE_AT = 1.55e-9            # after each reference edge
UPDATE_WIDTH = 80e-12
TRACKER_FARADS = 1e-12
TRACKERS = {
    # decision: (tank, start offset from the centroid, first step, step ratio, dither step)
    "sign_c": ("a", -8e-12, 2e-12, 1.5, 0.1e-12),
    "sign_e": ("b", -0.25 * TANK_PERIOD, 0.1 * TANK_PERIOD, 2.0, 0.2e-12),
}

# NOMINAL COPY
# A seeded run builds from the netlist a copy of each cell it uses, and of every cell of the
# netlist that those call, named with NOMINAL appended and with mm_ok=0 on every kit device, and
# runs a copy of the whole bench circuit on them beside its own in the same two transients. At
# mm_ok=0 the kit's agauss and gauss mismatch terms have zero width; thin- and thick-oxide nmos,
# thin-oxide pmos and cmim then matched the nominal library exactly in a DC and an AC check. The
# kit's resistors do not: their mismatch model keeps sw_mman=1 with every nsmm_* at
# gauss(1, 1, ...), so at zero width each of their parameters sits one standard deviation off the
# nominal library, which is also where the mean of their samples lies (one rppd over 300 seeds).
# That moves the copy's centroid at typical by 0.007 ps.
#
# The two copies share the time points. In one of two samples at typical the copy's centroid moved
# by 0.047 ps against the copy run alone, and its null by one step of the dither mean, 0.05 ps.
NOMINAL = "_nominal"
CELLS = ("inj", "vco_core", "detector", "sampler")
KIT_DEVICES = frozenset({
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
})


class DetectorError(RuntimeError):
    pass


# NETLIST

def statements(text, source="netlist"):
    """The netlist's statements with continuation lines joined and comments dropped, each with the
    number of its first line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|(?:^|\s)\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise DetectorError(f"{source} line {number}: a continuation line with nothing before it")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line])
    return [(number, line) for number, line in found]


def words(statement, where="statement"):
    """The statement's words, with braced, bracketed or quoted expressions kept whole and the spaces
    around an equals sign taken out."""
    found, word, depth, quote = [], "", 0, ""
    for char in statement:
        if quote:
            word += char
            quote = "" if char == quote else quote
        elif char in "'\"":
            word += char
            quote = char
        elif char in "{(":
            word += char
            depth += 1
        elif char in "})":
            word += char
            depth -= 1
            if depth < 0:
                raise DetectorError(f"{where}: unbalanced {char!r} in {statement!r}")
        elif char.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
        else:
            word += char
    if quote or depth:
        raise DetectorError(f"{where}: unclosed expression in {statement!r}")
    if word:
        found.append(word)
    joined = []
    for word in found:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def cell_blocks(text, source="netlist"):
    """Each subcircuit of the netlist by its lower-case name: its .subckt line's words, and the
    words of the statements inside it with their line numbers. Top-level statements are left out."""
    blocks, current = {}, None
    for number, statement in statements(text, source):
        where = f"{source} line {number}"
        line = words(statement, where)
        keyword = line[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DetectorError(f"{where}: subcircuit {line[1:2]} defined inside {current}")
            if len(line) < 2:
                raise DetectorError(f"{where}: a .subckt line with no name")
            current = line[1].lower()
            if current in blocks:
                raise DetectorError(f"{where}: subcircuit {current} defined twice")
            blocks[current] = (line, [])
        elif keyword == ".ends":
            if current is None or (len(line) > 1 and line[1].lower() != current):
                raise DetectorError(f"{where}: {statement!r} closes no open subcircuit")
            current = None
        elif current is not None:
            blocks[current][1].append((where, line))
    if current is not None:
        raise DetectorError(f"{source}: subcircuit {current} is never closed")
    return blocks


def nominal_instance(line, cells, where):
    """An instance line's words for the nominal copy, and the cell of the netlist it calls, if any:
    a kit device takes mm_ok=0 in place of any mm_ok it had, a cell's copy is called by its copy's
    name, and anything else fails."""
    ends = next((index for index, word in enumerate(line) if "=" in word or word.lower() == "params:"),
                len(line))
    if ends < 3:
        raise DetectorError(f"{where}: no nodes or no subcircuit in {' '.join(line)!r}")
    called = line[ends - 1].lower()
    if called in KIT_DEVICES:
        kept = [word for word in line if not word.lower().startswith("mm_ok=")]
        return kept + ["mm_ok=0"], None
    if called in cells:
        return line[:ends - 1] + [called + NOMINAL] + line[ends:], called
    raise DetectorError(f"{where}: {line[0]} calls {called}, which is neither a kit device with mm_ok "
                        "nor a cell of the netlist")


def nominal_cells(text, roots=CELLS, source="netlist"):
    """Copies of the cells in roots, and of every cell of the netlist that they call, under their
    names with NOMINAL appended and with mm_ok=0 on every kit device, in the netlist's order.
    Elements other than instances carry no kit mismatch and are copied as they are."""
    blocks = cell_blocks(text, source)
    clashes = sorted(name for name in blocks if name + NOMINAL in blocks)
    if clashes:
        raise DetectorError(f"{source} already defines {clashes[0]}{NOMINAL}")
    wanted, copies = [root.lower() for root in roots], {}
    while wanted:
        name = wanted.pop(0)
        if name in copies:
            continue
        if name not in blocks:
            raise DetectorError(f"{source} defines no cell {name}")
        header, body = blocks[name]
        lines = [" ".join([header[0], name + NOMINAL] + header[2:])]
        for where, line in body:
            keyword = line[0].lower()
            if keyword.startswith("x"):
                line, called = nominal_instance(line, blocks, where)
                if called:
                    wanted.append(called)
            elif keyword.startswith(".") and keyword not in (".param", ".model"):
                raise DetectorError(f"{where}: {line[0]} inside cell {name} is not copied")
            lines.append(" ".join(line))
        lines.append(f".ends {name}{NOMINAL}")
        copies[name] = lines
    return "\n".join(line for name in blocks if name in copies for line in copies[name]) + "\n"


# DECKS

def preamble(setup, copies):
    lines = [setup.source(), ".option method=trap", "vdd vdd 0 {vdd}", ""]
    if NOMINAL in copies:
        cells = nominal_cells(setup.netlist.read_text(), source=str(setup.netlist))
        lines += ["* CELLS WITHOUT MISMATCH", cells]
    return lines


def circuit(copy=""):
    """Injector, core, centre detector and early sampler with their loads, and the reference. Every
    name but the supply's and ground's ends in copy, and so do the cells' names."""
    period = f"{REFERENCE:.6g}"
    return [
        "* REFERENCE, through 50 ohm with 50 ps edges",
        f"vref{copy} refs{copy} 0 pulse(0 {{vdd}} {FIRST_EDGE - 25e-12:.6g} 50p 50p {REFERENCE / 2 - 50e-12:.6g}"
        f" {period})",
        f"rref{copy} refs{copy} ref{copy} 50",
        "",
        "* ENABLE, held high through 1 kohm and the 300 um route",
        f"ven{copy} ens{copy} 0 {{vdd}}",
        f"ren{copy} ens{copy} inj_en{copy} 1k",
        f"cwen{copy} inj_en{copy} 0 45f",
        "",
        "* INJECTOR, CORE AND DETECTORS",
        f"xinj{copy} ref{copy} inj_en{copy} injp{copy} sck_c{copy} sck_e{copy} refo{copy} vdd 0 inj{copy}",
        f"cwinjp{copy} injp{copy} 0 3f",
        f"cwsckc{copy} sck_c{copy} 0 6f",
        f"cwscke{copy} sck_e{copy} 0 6f",
        f"crefo{copy} refo{copy} 0 55f  ; route and tspc_div4",
        f"xcore{copy} tp{copy} tn{copy} vgb{copy} 0 va{copy} vt{copy} 0 0 0 0 0 0 injp{copy} hp{copy} hn{copy} vdd 0"
        f" vco_core{copy}",
        f"vvgb{copy} vgb{copy} 0 0.6",
        f"vvt{copy} vt{copy} 0 0.6",
        f"cwhp{copy} hp{copy} 0 4.5f",
        f"cwhn{copy} hn{copy} 0 4.5f",
        f"xdetect{copy} hp{copy} hn{copy} sck_c{copy} sign_c{copy} sign_cb{copy} vdd 0 detector{copy}",
        f"xearly{copy} tpb{copy} tnb{copy} sck_e{copy} sign_e{copy} sign_eb{copy} vdd 0 sampler{copy}",
        f"cwtp{copy} tp{copy} 0 36f",
        f"cwtn{copy} tn{copy} 0 36f",
        f"cwtpb{copy} tpb{copy} 0 36f",
        f"cwtnb{copy} tnb{copy} 0 36f",
        f"csc{copy} sign_c{copy} 0 50f  ; route and pump gates",
        f"cscb{copy} sign_cb{copy} 0 5f",
        f"cse{copy} sign_e{copy} 0 50f",
        f"cseb{copy} sign_eb{copy} 0 5f",
        "",
    ]


def held_tanks(copy=""):
    return [
        "* TANK HELD, a small differential voltage across the pair",
        f"vtp{copy} tps{copy} 0 {{vdd + {TANK_PROBE}}}",
        f"vtn{copy} tns{copy} 0 {{vdd - {TANK_PROBE}}}",
        f"rtp{copy} tps{copy} tp{copy} {SOURCE_OHMS}",
        f"rtn{copy} tns{copy} tn{copy} {SOURCE_OHMS}",
        f"vtpb{copy} tpb{copy} 0 {{vdd}}",
        f"vtnb{copy} tnb{copy} 0 {{vdd}}",
        "",
    ]


def conduction_deck(setup, step, copies=("",)):
    lines = ["detector conduction centroid"] + preamble(setup, copies)
    vectors = []
    for copy in copies:
        lines += circuit(copy) + held_tanks(copy)
        vectors += [f"i(vtp{copy})", f"i(vtn{copy})", f"v(injp{copy})"]
    lines += [
        ".control",
        f"tran {step:.4g} {CONDUCTION_STOP:.4g} 0 {step:.4g}",
        "set filetype=binary",
        "write conduction.raw " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tracked_tanks(copy, centroid, first_update):
    """Tanks A and B of one copy, each with its tracker, and the trackers' starting offsets."""
    lines, initial = [], []
    for decision, (tank, start, first_step, ratio, dither) in TRACKERS.items():
        node = f"off{tank}{copy}"
        phase = f"2*pi*{TANK_HZ:.8g}*(time - {centroid:.6e} - v({node})*{OFFSET_SCALE:.3g})"
        positive, negative = ("tp", "tn") if tank == "a" else ("tpb", "tnb")
        # current that moves the offset by a step in UPDATE_WIDTH
        amps = TRACKER_FARADS / (OFFSET_SCALE * UPDATE_WIDTH)
        lines += [
            f"* TANK {tank.upper()} AND ITS TRACKER ({decision}{copy})",
            f"b{positive}{copy} {positive}s{copy} 0 v = v(vdd) + {TANK_PEAK} * sin({phase})",
            f"b{negative}{copy} {negative}s{copy} 0 v = v(vdd) - {TANK_PEAK} * sin({phase})",
            f"r{positive}{copy} {positive}s{copy} {positive}{copy} {SOURCE_OHMS}",
            f"r{negative}{copy} {negative}s{copy} {negative}{copy} {SOURCE_OHMS}",
            f"c{node} {node} 0 {TRACKER_FARADS:.3g}",
            f"b{node} 0 {node} i = v(gate) * {amps:.6g} * tanh(40 * (v({decision}{copy}) - v(vdd) / 2))"
            f" * max({first_step:.4e} * exp(-(time - {first_update:.6e}) * {math.log(ratio) / REFERENCE:.6g}),"
            f" {dither:.4e})",
            "",
        ]
        initial.append(f"v({node})={start / OFFSET_SCALE:.6g}")
    return lines, initial


def tracker_deck(setup, centroids, step):
    """Both trackers of each copy in one run, each copy's tanks about its own centroid; the offsets
    are read at the end."""
    first_update = FIRST_EDGE + WARM_UP * REFERENCE + UPDATE_AT
    stop = first_update + (UPDATES - 1) * REFERENCE + UPDATE_WIDTH + 20e-12
    lines = ["detector null trackers"] + preamble(setup, centroids)
    initial, vectors = [], []
    for copy, centroid in centroids.items():
        tanks, starts = tracked_tanks(copy, centroid, first_update)
        lines += circuit(copy) + tanks
        initial += starts
        vectors += [f"v(off{tank}{copy}) v({decision}{copy})" for decision, (tank, *_) in TRACKERS.items()]
    lines += [
        "* UPDATE GATE, once a cycle after the warm-up",
        f"vgate gate 0 pulse(0 1 {first_update:.6e} 10p 10p {UPDATE_WIDTH - 10e-12:.6e} {REFERENCE:.6g})",
        ".ic " + " ".join(initial),
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set filetype=binary",
        "write trackers.raw " + " ".join(vectors) + " v(gate)",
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


def pair_current(data, copy=""):
    """Current from tp to tn through the core; ngspice counts source current into the + node."""
    return 0.5 * (data[f"i(vtn{copy})"] - data[f"i(vtp{copy})"])


def tracker_result(time, offset, decision, gate, vdd, longest=AVERAGED):
    """Null of a tracker that ends in a dither, in seconds, and the decisions it took.

    Decisions are read at the middle of each update and positions as it opens. The null is the mean
    position over the shortest run of last updates, two, four and so on up to `longest`, that went
    as often up as down, so that it closes a cycle of the dither around the null: the last two
    bracket the null when they differ, and four take in a dither that turns every second update."""
    if longest < 2 or longest % 2:
        raise ValueError("longest must be even")
    time = np.asarray(time, dtype=float)
    rises = wave.crossings(time, gate, 0.5, "rise")
    falls = wave.crossings(time, gate, 0.5, "fall")
    if len(rises) < longest + 1 or len(falls) < len(rises):
        raise wave.MeasureError("the tracker's update gate did not run through the dither")
    middles = 0.5 * (rises + falls[:len(rises)])
    decisions = np.interp(middles, time, decision) > vdd / 2
    positions = np.interp(rises, time, np.asarray(offset, dtype=float)) * OFFSET_SCALE
    for window in range(2, longest + 1, 2):
        if 2 * np.count_nonzero(decisions[-window:]) == window:
            return float(np.mean(positions[-window:])), decisions
    if decisions[-longest:].all() or not decisions[-longest:].any():
        raise wave.MeasureError(f"the tracker went the same way in all of its last {longest} updates: "
                                "the null lies outside its reach")
    raise wave.MeasureError(f"no run of the tracker's last {longest} updates went as often up as down: "
                            "it has not settled")


# RUNS

def named(copy, error):
    """The error's text, naming the nominal copy when it is the copy's."""
    return f"nominal copy: {error}" if copy else str(error)


def pulse_and_centroid(data, copy, vdd):
    rises = wave.crossings(data["time"], data[f"v(injp{copy})"], vdd / 2, "rise")
    falls = wave.crossings(data["time"], data[f"v(injp{copy})"], vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise DetectorError(named(copy, f"{len(rises)} pulse starts and {len(falls)} ends on injp, "
                                        "one of each expected"))
    rise = rises[0]
    try:
        centroid = conduction_centroid(data["time"], pair_current(data, copy), rise - CONDUCTION_BEFORE,
                                       rise + CONDUCTION_AFTER, (rise + QUIET[0], rise + QUIET[1]))
    except wave.MeasureError as error:
        raise wave.MeasureError(named(copy, error)) from None
    return centroid, float(falls[0] - rise), float(0.5 * (rise + falls[0]))


def conductions(setup, copies, step):
    """Each copy's conduction centroid, pulse width and pulse centre, from one held-tank run."""
    kit.run(conduction_deck(setup, step, copies), setup.workdir, "conduction")
    data = raw.read(setup.workdir / "conduction.raw")
    return {copy: pulse_and_centroid(data, copy, setup.vdd) for copy in copies}


def tracked_nulls(setup, centroids, step):
    """Each copy's offsets of the tank crossing from its centroid at which each decision flips,
    with the decisions taken, from one tracker run."""
    kit.run(tracker_deck(setup, centroids, step), setup.workdir, "trackers")
    data = raw.read(setup.workdir / "trackers.raw")
    found = {}
    for copy in centroids:
        found[copy] = {}
        for decision, (tank, *_) in TRACKERS.items():
            try:
                found[copy][decision] = tracker_result(
                    data["time"], data[f"v(off{tank}{copy})"], data[f"v({decision}{copy})"], data["v(gate)"],
                    setup.vdd)
            except wave.MeasureError as error:
                found[copy][decision] = wave.MeasureError(named(copy, f"{decision}: {error}"))
    return found


def settled(found, decision):
    """A tracker's null and decisions, or the error that it ended in."""
    result = found[decision]
    if isinstance(result, wave.MeasureError):
        raise result
    return result


def conduction(setup, step=STEP):
    """The pair's conduction centroid, the pulse's half-height width and the pulse's centre on
    injp, from the held-tank run."""
    return conductions(setup, ("",), step)[""]


def nulls(setup, centroid, step=STEP):
    """Offsets of the tank crossing from the centroid at which each decision flips."""
    found = tracked_nulls(setup, {"": centroid}, step)[""]
    return {decision: settled(found, decision) for decision in found}


def decisions_text(found):
    def text(decision):
        result = found[decision]
        return "none" if isinstance(result, wave.MeasureError) else "".join(str(int(value)) for value in result[1])
    return text("sign_c") + ", early " + text("sign_e")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="typ, slow or fast (outside signoff)")
    parser.add_argument("--against-copy", action="store_true",
                        help="run the nominal copy beside the circuit without a seed too, as a check of the "
                             "copy: both are then nominal")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)
    begun = clock.time()

    # The stiff tank keeps its full slope through the window, so its null sits further before the
    # centroid than a tank in lock puts it (make injection). The loop run carries that systematic
    # part; this bench gives what mismatch adds to it, against the nominal copy.
    copies = ("", NOMINAL) if setup.seed or arguments.against_copy else ("",)
    pulses = conductions(setup, copies, BENCH_STEP)
    found = tracked_nulls(setup, {copy: pulses[copy][0] for copy in copies}, BENCH_STEP)
    own, reference = found[""], found[copies[-1]]

    print(f"corner = {setup.corner}")
    print(f"seed = {setup.seed or 'none'}")
    print("source = schematic")
    if len(copies) == 2:
        print("reference = the nominal copy (mm_ok=0) in this run's own transients")
    else:
        print("reference = this circuit, which has no mismatch without a seed, so offset_ps is 0")
    print(f"centroid_after_edge_ps = {(pulses[''][0] - FIRST_EDGE) * 1e12:.2f}")
    print(f"pulse_width_ps = {pulses[''][1] * 1e12:.1f}")
    print("tracker decisions, centre " + decisions_text(own))
    if len(copies) == 2:
        print(f"nominal_centroid_after_edge_ps = {(pulses[NOMINAL][0] - FIRST_EDGE) * 1e12:.2f}")
        print("nominal tracker decisions, centre " + decisions_text(reference))
    centre, nominal = settled(own, "sign_c")[0], settled(reference, "sign_c")[0]
    print(f"stiff_null_ps = {centre * 1e12:.4f}")
    print(f"nominal_null_ps = {nominal * 1e12:.4f}")
    print(f"offset_ps = {(centre - nominal) * 1e12:.4f}")
    # A seeded run is there for the centre detector's offset; the early sampler's tracker has fewer
    # updates than some samples need to turn, and its aperture is measured without mismatch.
    if setup.seed and isinstance(own["sign_e"], wave.MeasureError):
        print(f"early tracker not settled, so early_periods is not given: {own['sign_e']}")
    else:
        print(f"early_periods = {-settled(own, 'sign_e')[0] * TANK_HZ:.4f}")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    print(f"wall_s = {clock.time() - begun:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, raw.RawError, wave.MeasureError, DetectorError, KeyError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {kit.cpu_seconds():.0f}")
        sys.exit(1)
