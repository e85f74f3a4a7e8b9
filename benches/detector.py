#!/usr/bin/env python3
"""Tracking detectors: the centre detector's null and the early sampler's aperture, against the
injection pair's conduction centroid.

offset_ps is what mismatch adds to the centre null: the null of this run less the null of the same
circuit without mismatch. The row holds the mean less and plus three sigma of its samples to the bar,
so the stiff tank's systematic null (about -4.5 ps at typical, which the loop run's phase error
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
TANK_PEAK = 0.9                # per node, the amplitude loop's 1.8 V differential target
TANK_PROBE = 10e-3             # per node, for the conduction run
SOURCE_OHMS = 5.0
# STEP, 100 points a tank cycle, serves the benches that call conduction(). This bench takes 30
# (BENCH_STEP): the tank is a source, so trap adds no phase error. Against 100 points, 33 moved the
# null by 0.05 ps at typ and under 0.001 ps at fast, and the early edge by under 0.0015 of a period.
# At the 1.65 V tank, 20 points moved the nominal null by -0.18 ps against 33 and the offset of
# samples 12 and 14 by +0.03 and +0.13 ps. At the 1.8 V target 20 points stopped the nominal run on
# a time step too small, and 30 points run. The centroid itself moves by 0.13 to 0.43 ps with the
# step, and the null with it, so both take the same one.
STEP = 1.56e-12
BENCH_STEP = 5.2e-12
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
# (1 V for OFFSET_SCALE), which a current source moves once a reference cycle, in the update gate,
# by the value of that tracker's step source. The transient is paused before each update, and a
# NullSearch reads the decision and sets the next move.
#
# The centre detector remembers its last input: it decides as if a fraction m of the previous
# cycle's offset were taken from the present one. With the comparator clocked from sckd, a fit over
# programmed offsets of the nominal circuit gave m = 0.20 at typ and 0.25 at slow (0.40 to 0.54 when
# it fired on sck). A decision right after a move of s therefore compares the null with a point
# m/(1-m)*s beyond the new position, and the search bounds the null for any m in its range.
#
# From the operating point the detector also leans towards low decisions for the first cycles after
# the WARM_UP cycle. When the comparator fired on sck that lean needed allowances of 0.9 ps falling
# to 0.2 ps over five decisions. Clocked from sckd it takes up the window's step before it decides,
# and the first two decisions get 0.3 and 0.2 ps. The early sampler leans the other way, by 2 to
# 3 ps over its first two or three decisions.
#
# The update comes late in the cycle because at slow a small input takes the centre detector until
# about 1.5 ns after the edge to bring sign_c through half supply (a read at 1.52 ns found it at
# 0.35 V and stopped the nominal run), and the early sampler about as long. Tank A then steps while
# the detector holds its hold nodes in reset (0.70 to 1.93 ns at fast, 1.32 to 2.56 ns at slow):
# a jump while they floated disturbed the next decision. Tank B steps while the early sampler
# tracks (from 1.38 ns at fast, 1.49 ns at slow); at typ and fast its null came out as with steps
# made while it held.
OFFSET_SCALE = 100e-12
WARM_UP = 1
UPDATE_AT = 1.75e-9            # after each reference edge
UPDATE_WIDTH = 80e-12
READ_BEFORE = 30e-12           # decisions are read this long before each update
TRACKER_FARADS = 1e-12
TANKS = {"sign_c": "a", "sign_e": "b"}
SEARCHES = {
    # decision: start offset from the centroid, half-width of the first bracket, resolution,
    # memory range, most decisions, allowances for the first decisions; the early sampler's memory
    # has not been measured, so its range takes either sign
    "sign_c": dict(start=-5.4e-12, reach=3e-12, resolution=0.3e-12, memory=(0.1, 0.35), limit=20,
                   settling=(0.3e-12, 0.2e-12)),
    "sign_e": dict(start=-0.205 * TANK_PERIOD, reach=0.1 * TANK_PERIOD, resolution=1e-12, memory=(-0.3, 0.3),
                   limit=20, settling=(4e-12, 4e-12, 4e-12, 1e-12)),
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


def tracked_tanks(copy, centroid, starts):
    """Tanks A and B of one copy, each with its tracker, and the trackers' starting offsets."""
    lines, initial = [], []
    for decision, tank in TANKS.items():
        node, step = f"off{tank}{copy}", f"step{tank}{copy}"
        phase = f"2*pi*{TANK_HZ:.8g}*(time - {centroid:.6e} - v({node})*{OFFSET_SCALE:.3g})"
        positive, negative = ("tp", "tn") if tank == "a" else ("tpb", "tnb")
        lines += [
            f"* TANK {tank.upper()} AND ITS TRACKER ({decision}{copy})",
            f"b{positive}{copy} {positive}s{copy} 0 v = v(vdd) + {TANK_PEAK} * sin({phase})",
            f"b{negative}{copy} {negative}s{copy} 0 v = v(vdd) - {TANK_PEAK} * sin({phase})",
            f"r{positive}{copy} {positive}s{copy} {positive}{copy} {SOURCE_OHMS}",
            f"r{negative}{copy} {negative}s{copy} {negative}{copy} {SOURCE_OHMS}",
            f"c{node} {node} 0 {TRACKER_FARADS:.3g}",
            f"v{step} {step} 0 0",
            f"b{node} 0 {node} i = v(gate) * {TRACKER_FARADS / UPDATE_WIDTH:.6g} * v({step})",
            "",
        ]
        initial.append(f"v({node})={starts[decision] / OFFSET_SCALE:.6g}")
    return lines, initial


def update_time(index):
    """Start of the update that follows the decision of reference cycle WARM_UP + index."""
    return FIRST_EDGE + (WARM_UP + index) * REFERENCE + UPDATE_AT


def tracker_vectors(copies):
    return [f"v({name}{copy})" for copy in copies for decision, tank in TANKS.items()
            for name in (f"off{tank}", decision)]


def tracker_deck(setup, centroids, starts, updates, step):
    """Both trackers of each copy in one transient long enough for `updates` decisions, each copy's
    tanks about its own centroid. A tracker moves by the value of its step source in each update,
    and the run is paused before each update to set those values."""
    stop = update_time(updates - 1) + UPDATE_WIDTH
    lines = ["detector null trackers"] + preamble(setup, centroids)
    initial = []
    for copy, centroid in centroids.items():
        tanks, values = tracked_tanks(copy, centroid, starts[copy])
        lines += circuit(copy) + tanks
        initial += values
    lines += [
        "* UPDATE GATE, once a cycle after the warm-up",
        f"vgate gate 0 pulse(0 1 {update_time(0):.6e} 10p 10p {UPDATE_WIDTH - 10e-12:.6e} {REFERENCE:.6g})",
        ".ic " + " ".join(initial),
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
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


class NullSearch:
    """Bisection for the offset at which a decision flips, on a detector with memory.

    take() is given each decision with the offset at which it was made, high when the null lies
    above that offset. Each decision bounds the null for every memory in the range given, less an
    allowance for the first decisions while the detector settles, and sets that edge of the bracket.
    The first bracket's edges are assumed. When the bracket closes on an assumed edge, that edge
    moves out by reach. When a decision passes the other edge, because an allowance was too small,
    that edge is assumed again at twice the resolution beyond the new one, and twice as far each
    further time. The search has settled when its bracket is within resolution between edges that
    decisions have set, and the null is then the bracket's middle. It stops unsettled after limit
    decisions."""

    def __init__(self, start, reach, resolution, memory, limit, settling=()):
        if not 0 < resolution < reach or limit < 1:
            raise ValueError("the search needs 0 < resolution < reach and a limit of one or more")
        if not -1 < memory[0] <= memory[1] < 1:
            raise ValueError("the memory range must lie in (-1, 1)")
        if any(not 0 <= allowance < reach for allowance in settling):
            raise ValueError("each settling allowance must lie in [0, reach)")
        self.reach, self.resolution, self.limit, self.settling = reach, resolution, limit, tuple(settling)
        self.gains = [fraction / (1 - fraction) for fraction in memory]
        self.low, self.high = start - reach, start + reach
        self.set_low = self.set_high = False
        self.passed = 0
        self.previous = start      # the warm-up cycle sits at the start
        self.target = start
        self.positions, self.decisions = [], []
        self.widened = 0
        self.null = None

    @property
    def finished(self):
        return self.null is not None or len(self.decisions) >= self.limit

    def compared(self, position):
        """Lowest and highest offset that the next decision, made at position, compares the null
        with."""
        move = position - self.previous
        points = [position + gain * move for gain in self.gains]
        count = len(self.decisions)
        allowance = self.settling[count] if count < len(self.settling) else 0.0
        return min(points) - allowance, max(points) + allowance

    def take(self, position, high):
        if self.finished:
            raise wave.MeasureError("the search has already finished")
        if not isinstance(high, (bool, np.bool_)) or not math.isfinite(position):
            raise wave.MeasureError(f"unreadable decision {high!r} at offset {position!r}")
        lowest, highest = self.compared(position)
        self.positions.append(position)
        self.decisions.append(bool(high))
        self.previous = position

        # the edge that the decision sets, and the other one assumed again if it is passed
        if high and lowest > self.low:
            self.low, self.set_low = lowest, True
            if self.low >= self.high:
                self.high, self.set_high = self.low + self.beyond(), False
        elif not high and highest < self.high:
            self.high, self.set_high = highest, True
            if self.high <= self.low:
                self.low, self.set_low = self.high - self.beyond(), False

        # settled, or an assumed edge moved out
        if self.high - self.low <= self.resolution:
            if self.set_low and self.set_high:
                self.null = 0.5 * (self.low + self.high)
                return
            self.widened += 1
            if not self.set_high:
                self.high += self.reach
            else:
                self.low -= self.reach

        # next probe, where both outcomes leave the same width
        pull = sum(self.gains)
        self.target = min(max((self.low + self.high + pull * position) / (2 + pull), self.low), self.high)

    def beyond(self):
        """How far beyond a passed edge the next is assumed: twice the resolution, doubled each time."""
        self.passed += 1
        self.widened += 1
        return 2 * self.resolution * 2 ** (self.passed - 1)

    def result(self):
        """The null, or an error saying how far the search got."""
        if self.null is None:
            raise wave.MeasureError(
                f"not settled after {len(self.decisions)} decisions: the null lies between "
                f"{self.low * 1e12:.3f} ps ({'set' if self.set_low else 'assumed'}) and "
                f"{self.high * 1e12:.3f} ps ({'set' if self.set_high else 'assumed'})")
        return self.null

    def text(self):
        return "".join(str(int(decision)) for decision in self.decisions)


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


def tracked_nulls(setup, centroids, step, needed):
    """Each copy's searches for the offsets of the tank crossing from its centroid at which each
    decision flips, run in one transient that is paused before every update to read the decisions
    and set the next moves. It stops once every search in needed, (copy, decision) pairs, has
    finished, or at the searches' limit."""
    searches = {copy: {decision: NullSearch(**SEARCHES[decision]) for decision in TANKS} for copy in centroids}
    starts = {copy: {decision: search.target for decision, search in searches[copy].items()} for copy in centroids}
    updates = max(settings["limit"] for settings in SEARCHES.values())
    run = kit.PausedRun(tracker_deck(setup, centroids, starts, updates, step), setup.workdir, "trackers",
                        tracker_vectors(centroids))
    try:
        for index in range(updates):
            data = run.advance(update_time(index) - READ_BEFORE)
            for copy in centroids:
                for decision, tank in TANKS.items():
                    search = searches[copy][decision]
                    position = float(data[f"v(off{tank}{copy})"][-1]) * OFFSET_SCALE
                    if not search.finished:
                        try:
                            search.take(position, read_decision(data[f"v({decision}{copy})"][-1], setup.vdd))
                        except wave.MeasureError as error:
                            raise wave.MeasureError(named(copy, f"{decision}: {error}")) from None
                    move = 0.0 if search.finished else search.target - position
                    run.alter(f"vstep{tank}{copy}", move / OFFSET_SCALE)
            if all(searches[copy][decision].finished for copy, decision in needed):
                break
    finally:
        run.close()
    return searches


def read_decision(volts, vdd):
    """A comparator output as a logic level; one between a quarter and three quarters of the supply
    has not settled."""
    volts = float(volts)
    if not math.isfinite(volts) or 0.25 * vdd < volts < 0.75 * vdd:
        raise wave.MeasureError(f"decision output at {volts:.3f} V with a {vdd:.2f} V supply has not settled")
    return volts > vdd / 2


def conduction(setup, step=STEP):
    """The pair's conduction centroid, the pulse's half-height width and the pulse's centre on
    injp, from the held-tank run."""
    return conductions(setup, ("",), step)[""]


def nulls(setup, centroid, step=STEP):
    """Offsets of the tank crossing from the centroid at which each decision flips, with the
    decisions taken, for the benches that measure the early aperture without mismatch."""
    searches = tracked_nulls(setup, {"": centroid}, step, [("", decision) for decision in TANKS])[""]
    return {decision: (search.result(), search.decisions) for decision, search in searches.items()}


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
    # part; this bench gives what mismatch adds to it, against the nominal copy. A seeded run is
    # there for that offset, so it waits for the centre searches alone.
    copies = ("", NOMINAL) if setup.seed or arguments.against_copy else ("",)
    needed = [(copy, "sign_c") for copy in copies] + ([] if setup.seed else [("", "sign_e")])
    pulses = conductions(setup, copies, BENCH_STEP)
    searches = tracked_nulls(setup, {copy: pulses[copy][0] for copy in copies}, BENCH_STEP, needed)
    own = searches[""]

    print(f"corner = {setup.corner}")
    print(f"seed = {setup.seed or 'none'}")
    print("source = schematic")
    if len(copies) == 2:
        print("reference = the nominal copy (mm_ok=0) in this run's own transients")
    else:
        print("reference = this circuit, which has no mismatch without a seed, so offset_ps is 0")
    print(f"centroid_after_edge_ps = {(pulses[''][0] - FIRST_EDGE) * 1e12:.2f}")
    print(f"pulse_width_ps = {pulses[''][1] * 1e12:.1f}")
    for copy in copies:
        for decision, search in searches[copy].items():
            print(f"{'nominal ' if copy else ''}{decision} decisions {search.text() or 'none'} at "
                  + " ".join(f"{position * 1e12:.3f}" for position in search.positions) + " ps"
                  + (f", bracket widened {search.widened} times" if search.widened else ""))
    if len(copies) == 2:
        print(f"nominal_centroid_after_edge_ps = {(pulses[NOMINAL][0] - FIRST_EDGE) * 1e12:.2f}")
    decided = max(len(search.decisions) for chosen in searches.values() for search in chosen.values())
    print(f"cycles = {WARM_UP + decided}")
    nulls = {}
    for copy in copies:
        try:
            nulls[copy] = searches[copy]["sign_c"].result()
        except wave.MeasureError as error:
            raise wave.MeasureError(named(copy, f"centre search: {error}")) from None
    centre, nominal = nulls[""], nulls[copies[-1]]
    print(f"stiff_null_ps = {centre * 1e12:.4f}")
    print(f"nominal_null_ps = {nominal * 1e12:.4f}")
    print(f"offset_ps = {(centre - nominal) * 1e12:.4f}")
    if setup.seed and own["sign_e"].null is None:
        print("early search not settled when the centre searches were, so early_periods is not given")
    else:
        print(f"early_periods = {-own['sign_e'].result() * TANK_HZ:.4f}")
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
