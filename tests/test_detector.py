import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
from measure import kit  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

VDD = 1.2


def record(stop=3e-9, step=0.5e-12):
    return np.arange(0.0, stop, step)


def bump(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


# CONDUCTION CENTROID

def test_centroid_of_a_symmetric_bump_on_a_quiet_level():
    time = record()
    current = 5e-6 + bump(time, 1.23e-9, 8e-12, 200e-6)
    found = detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(1.23e-9, abs=0.05e-12)


def test_centroid_weights_by_current_not_by_peak():
    time = record()
    current = bump(time, 1.2e-9, 5e-12, 300e-6) + bump(time, 1.26e-9, 10e-12, 100e-6)
    expected = (1.2e-9 * 300 * 5 + 1.26e-9 * 100 * 10) / (300 * 5 + 100 * 10)
    found = detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(expected, abs=0.05e-12)
    swapped = bump(time, 1.2e-9, 10e-12, 100e-6) + bump(time, 1.26e-9, 5e-12, 300e-6)
    expected = (1.2e-9 * 100 * 10 + 1.26e-9 * 300 * 5) / (300 * 5 + 100 * 10)
    found = detector.conduction_centroid(time, swapped, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    assert found == pytest.approx(expected, abs=0.05e-12)


def test_current_the_wrong_way_fails():
    time = record()
    current = -bump(time, 1.23e-9, 8e-12, 200e-6)
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, current, 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))


def test_no_conduction_or_no_samples_fails():
    time = record()
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, np.full_like(time, 5e-6), 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, bump(time, 1.2e-9, 5e-12, 1e-4), 1.1e-9, 1.4e-9, (4e-9, 5e-9))
    with pytest.raises(MeasureError):
        detector.conduction_centroid(time, np.full(3, np.nan), 1.1e-9, 1.4e-9, (0.7e-9, 0.9e-9))


def test_pair_current_runs_from_tp_to_tn():
    supplied = np.array([0.0, 1e-4, 2e-4])
    found = detector.pair_current({"i(vtp)": -supplied + 3e-6, "i(vtn)": supplied + 3e-6})
    assert found == pytest.approx(supplied)


# TRACKER

def tracker_record(decisions, positions):
    """Gate pulses once a cycle, a decision held through each, and the offset node stepping to the
    next position right after each gate opens."""
    updates = len(decisions)
    time = np.arange(0.0, (updates + 1) * 2.5e-9, 1e-12)
    gate = np.zeros_like(time)
    decision = np.zeros_like(time)
    offset = np.full_like(time, positions[0] / detector.OFFSET_SCALE)
    for index in range(updates):
        start = 1.55e-9 + index * 2.5e-9
        gate[(time >= start) & (time < start + 0.08e-9)] = 1.0
        decision[(time >= start - 0.5e-9) & (time < start + 0.3e-9)] = VDD * decisions[index]
        offset[time >= start + 0.02e-9] = positions[index + 1] / detector.OFFSET_SCALE
    return time, offset, decision, gate


def tracked(null, start=-8e-12, first=2e-12, ratio=1.5, dither=0.1e-12, updates=12, memory=0.0):
    """Decisions and positions of a tracker on a detector that flips at null, less `memory` times the
    previous cycle's offset."""
    positions, decisions = [start], []
    previous = null - start
    for index in range(updates):
        offset = null - positions[-1]
        up = offset - memory * previous > 0
        previous = offset
        decisions.append(up)
        step = max(first * ratio ** -index, dither)
        positions.append(positions[-1] + (step if up else -step))
    return decisions, positions


def test_dither_finds_the_null_within_half_a_step():
    decisions, positions = tracked(-9.23e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, taken = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(-9.23e-12, abs=0.05e-12)
    assert taken.astype(int).tolist() == [int(value) for value in decisions]


def test_dither_null_keeps_its_sign():
    decisions, positions = tracked(9.44e-12, start=8e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(9.44e-12, abs=0.05e-12)


def test_centre_schedule_settles_on_a_detector_with_memory():
    _, start, first, ratio, dither = detector.TRACKERS["sign_c"]
    for null in np.linspace(-12.5e-12, -4.5e-12, 17):
        decisions, positions = tracked(null, start, first, ratio, dither, detector.UPDATES, memory=0.39)
        time, offset, decision, gate = tracker_record(decisions, positions)
        found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
        assert found == pytest.approx(null, abs=0.12e-12)


def test_dither_that_turns_every_second_update_takes_four():
    base = -9.3e-12
    positions = [base - 0.2e-12, base - 0.1e-12, base, base + 0.1e-12, base + 0.2e-12, base + 0.1e-12, base]
    decisions = [True, True, True, True, False, False]
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(base + 0.1e-12, abs=1e-16)
    with pytest.raises(MeasureError, match="outside its reach"):
        detector.tracker_result(time, offset, decision, gate, VDD, longest=2)


def test_last_two_that_differ_bracket_the_null():
    positions = [-9.6e-12 + 0.1e-12 * index for index in range(6)] + [-9.2e-12]
    decisions = [True] * 5 + [False]
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(-9.15e-12, abs=1e-16)
    swapped = [-8.6e-12 - 0.1e-12 * index for index in range(6)] + [-9.0e-12]
    time, offset, decision, gate = tracker_record([not value for value in decisions], swapped)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(-9.05e-12, abs=1e-16)


def test_latest_bracket_wins_over_a_longer_cycle():
    positions = [-9.1e-12, -9.2e-12, -9.3e-12, -9.2e-12, -9.1e-12, -9.2e-12]
    decisions = [False, False, True, True, False]
    time, offset, decision, gate = tracker_record(decisions, positions)
    found, _ = detector.tracker_result(time, offset, decision, gate, VDD)
    assert found == pytest.approx(-9.15e-12, abs=1e-16)


def test_dither_not_settled_fails():
    positions = [-9.3e-12, -9.2e-12, -9.3e-12, -9.2e-12, -9.1e-12, -9.0e-12]
    decisions = [True, False, True, True, True]
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(MeasureError, match="not settled"):
        detector.tracker_result(time, offset, decision, gate, VDD)


def test_tracker_still_sliding_fails():
    decisions, positions = tracked(-30e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(MeasureError, match="outside its reach"):
        detector.tracker_result(time, offset, decision, gate, VDD)


def test_tracker_with_too_few_updates_or_no_gate_fails():
    decisions, positions = tracked(-9.23e-12)
    time, offset, decision, gate = tracker_record(decisions[:2], positions[:3])
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, gate, VDD)
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, np.zeros_like(gate), VDD)
    stuck = np.where(time > 20e-9, 1.0, gate)
    with pytest.raises(MeasureError):
        detector.tracker_result(time, offset, decision, stuck, VDD)


def test_odd_window_is_refused():
    decisions, positions = tracked(-9.23e-12)
    time, offset, decision, gate = tracker_record(decisions, positions)
    with pytest.raises(ValueError):
        detector.tracker_result(time, offset, decision, gate, VDD, longest=3)


# NOMINAL COPY

CELL_TEXT = """* top cell
.subckt top in out vdd vss params: gain=2
* input pair
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u   ; the pair
xp1 mid in vdd vdd sg13_lv_pmos
+ w = 2u l={ 2 * 0.13u }
.param half = 0.5
XN2 mid in vss vss SG13_LV_NMOS W=1U
xr mid out vss rppd w=0.5u l=5u mm_ok=1
xbuf out vdd vss buffer
cload out 0 5f $ route
.ends top

.subckt buffer a vdd vss
xc a vss cap_cmim w=2u l=2u
xh a vss vss vss sg13_hv_nmos m=2
.ends

.subckt unused a b
xu a b vss vss sg13_lv_nmos
.ends unused
"""

CELL_COPY = """.subckt top_nominal in out vdd vss params: gain=2
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0
xp1 mid in vdd vdd sg13_lv_pmos w=2u l={ 2 * 0.13u } mm_ok=0
.param half=0.5
XN2 mid in vss vss SG13_LV_NMOS W=1U mm_ok=0
xr mid out vss rppd w=0.5u l=5u mm_ok=0
xbuf out vdd vss buffer_nominal
cload out 0 5f
.ends top_nominal
.subckt buffer_nominal a vdd vss
xc a vss cap_cmim w=2u l=2u mm_ok=0
xh a vss vss vss sg13_hv_nmos m=2 mm_ok=0
.ends buffer_nominal
"""


def test_copy_of_a_known_cell():
    assert detector.nominal_cells(CELL_TEXT, roots=("top",)) == CELL_COPY


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xbuf out vdd vss buffer", "xbuf out vdd vss mystery w=1u"), "mystery"),
    (lambda text: text.replace("xr mid out vss rppd", "xr rppd"), "no nodes"),
    (lambda text: text.replace("xr mid out vss rppd w=0.5u", "xr w=0.5u"), "no nodes"),
    (lambda text: text.replace("xc a vss cap_cmim w=2u", "xc a vss cap_cmim w={2u"), "unclosed"),
    (lambda text: text.replace("xc a vss cap_cmim w=2u", "xc a vss cap_cmim w=2u)"), "unbalanced"),
    (lambda text: text.replace(".param half = 0.5", ".include other.spice"), "not copied"),
    (lambda text: text.replace(".param half = 0.5", ".if (gain > 1)"), "not copied"),
    (lambda text: text.replace(".ends top", ""), "defined inside"),
    (lambda text: text.replace(".ends unused", ""), "never closed"),
    (lambda text: text.replace(".ends top", ".ends buffer"), "closes no open"),
    (lambda text: "+ w=1u\n" + text, "continuation"),
    (lambda text: text + ".subckt buffer a vdd vss\n.ends buffer\n", "defined twice"),
    (lambda text: text + ".subckt top_nominal a\n.ends top_nominal\n", "already defines"),
])
def test_lines_that_cannot_be_copied_fail(change, message):
    changed = change(CELL_TEXT)
    assert changed != CELL_TEXT
    with pytest.raises(detector.DetectorError, match=message):
        detector.nominal_cells(changed, roots=("top",))


def test_missing_root_cell_fails():
    with pytest.raises(detector.DetectorError, match="defines no cell inj"):
        detector.nominal_cells(CELL_TEXT)


def test_kit_devices_are_those_that_carry_mm_ok():
    models = kit.MODELS
    declared = set()
    libraries = sorted(models.glob("*_mod_mismatch.lib"))
    assert libraries, f"no mismatch libraries under {models}"
    for library in libraries:
        current = None
        for _, statement in detector.statements(library.read_text(errors="replace"), str(library)):
            keyword = statement.split()[0].lower()
            if keyword == ".subckt":
                current = statement.split()[1].lower()
            elif keyword == ".ends":
                current = None
            if current and keyword in (".subckt", ".param", ".params") \
                    and re.search(r"\bmm_ok\s*=", statement, re.I):
                declared.add(current)
    assert declared == detector.KIT_DEVICES


def test_project_cells_copy_every_kit_device():
    text = kit.leaf_cells()
    copied = detector.nominal_cells(text)
    names = re.findall(r"^\.subckt (\S+)", copied, re.M)
    assert sorted(names) == sorted(name + detector.NOMINAL for name in detector.CELLS)
    originals = detector.cell_blocks(text)
    expected = sum(1 for name in detector.CELLS for _, line in originals[name][1] if line[0].startswith("x"))
    instances = [line for line in copied.splitlines() if line.startswith("x")]
    assert len(instances) == expected
    assert all(line.endswith(" mm_ok=0") for line in instances)


class FakeSetup:
    def __init__(self, folder):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(kit.leaf_cells())
        self.vdd = 1.2

    def source(self):
        return f".include header.spice\n.include {self.netlist}\n"


def bench_elements(deck):
    """The deck's element lines outside the subcircuit definitions and the control block."""
    inside, found = False, []
    for statement in deck.splitlines()[1:]:
        keyword = statement.split()[0].lower() if statement.split() else ""
        if keyword in (".subckt", ".control"):
            inside = True
        elif keyword in (".ends", ".endc"):
            inside = False
        elif not inside and keyword and keyword[0].isalpha():
            found.append(statement)
    return found


@pytest.mark.parametrize("kind", ["conduction", "trackers"])
def test_nominal_copy_is_a_separate_circuit(tmp_path, kind):
    setup = FakeSetup(tmp_path)
    if kind == "conduction":
        deck = detector.conduction_deck(setup, 4.68e-12, ("", detector.NOMINAL))
    else:
        deck = detector.tracker_deck(setup, {"": 7.1e-10, detector.NOMINAL: 7.2e-10}, 4.68e-12)
    elements = bench_elements(deck)
    names = [line.split()[0] for line in elements]
    assert len(names) == len(set(names))
    copied = [name for name in names if name.endswith(detector.NOMINAL)]
    own = set(names) - set(copied) - {"vdd", "vgate"}
    assert {name[:-len(detector.NOMINAL)] for name in copied} == own

    shared = {"0", "vdd", "gate"}
    for line in elements:
        if not line.split()[0].endswith(detector.NOMINAL):
            continue
        words = detector.words(line.split(";")[0])
        if line.startswith("x"):
            ends = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nodes = words[1:ends]
        else:
            nodes = words[1:3]
        nodes += re.findall(r"v\((\w+)\)", line)
        assert all(node in shared or node.endswith(detector.NOMINAL) for node in nodes), line

    written = re.search(r"^write \S+ (.*)$", deck, re.M).group(1).split()
    copied = [vector for vector in written if vector.endswith(f"{detector.NOMINAL})")]
    own = [vector for vector in written if vector not in copied and vector != "v(gate)"]
    assert sorted(vector.replace(detector.NOMINAL, "") for vector in copied) == sorted(own)


def test_unseeded_decks_hold_one_circuit(tmp_path):
    setup = FakeSetup(tmp_path)
    for deck in (detector.conduction_deck(setup, 4.68e-12), detector.tracker_deck(setup, {"": 7.1e-10}, 4.68e-12)):
        assert "nominal" not in deck
        assert "mm_ok" not in deck


def test_pair_current_of_the_copy():
    supplied = np.array([0.0, 1e-4])
    data = {"i(vtp)": np.zeros(2), "i(vtn)": np.zeros(2),
            "i(vtp_nominal)": -supplied, "i(vtn_nominal)": supplied}
    assert detector.pair_current(data, detector.NOMINAL) == pytest.approx(supplied)
    assert detector.pair_current(data) == pytest.approx(np.zeros(2))
