import math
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


# NULL SEARCH

PS = 1e-12
TIGHT = 1e-18                  # pytest.approx's own floor of 1e-12 would pass a whole picosecond
CENTRE = detector.SEARCHES["sign_c"]


def detector_with(null, memory=0.0, lean=0.0, decay=0.7):
    """Decisions of a detector whose null is at null, which takes memory times the previous cycle's
    offset from the present one and leans low by lean * decay**n at its n-th decision. The first
    call stands for the warm-up cycle."""
    state = {"previous": None, "count": 0}

    def decide(position):
        previous = position if state["previous"] is None else state["previous"]
        leaning = lean * decay ** state["count"]
        state["previous"], state["count"] = position, state["count"] + 1
        return (null - position) - memory * (null - previous) - (1 - memory) * leaning > 0
    return decide


def searched(search, decide):
    decide(search.target)
    while not search.finished:
        position = search.target
        search.take(position, decide(position))
    return search


def test_search_without_memory_halves_to_a_known_null():
    search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=1 * PS, memory=(0.0, 0.0), limit=8)
    searched(search, detector_with(1.3 * PS))
    assert search.positions == pytest.approx([0.0, 2 * PS, 1 * PS], abs=TIGHT)
    assert search.decisions == [True, False, True]
    assert search.result() == pytest.approx(1.5 * PS, abs=TIGHT)


def test_search_steps_short_of_the_middle_against_memory():
    # after a move of s the decision compares the null with a point s beyond the new position
    search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=1 * PS, memory=(0.5, 0.5), limit=8)
    searched(search, detector_with(1.3 * PS, memory=0.5))
    assert search.positions == pytest.approx([0.0, 1 * PS, 1 * PS], abs=TIGHT)
    assert search.decisions == [True, False, True]
    assert search.result() == pytest.approx(1.5 * PS, abs=TIGHT)


@pytest.mark.parametrize("null", [-1.3, 2.6, -7.9, -3.1])
def test_search_keeps_the_null_sign_and_scale(null):
    search = searched(detector.NullSearch(start=0.0, reach=4 * PS, resolution=0.2 * PS, memory=(0.0, 0.0),
                                          limit=20), detector_with(null * PS))
    assert search.result() == pytest.approx(null * PS, abs=0.1 * PS)


def test_centre_search_settles_through_the_detector_memory():
    for offset in np.linspace(-2.8, 2.8, 15):
        for memory in (0.12, 0.2, 0.32):
            null = CENTRE["start"] + offset * PS
            search = searched(detector.NullSearch(**CENTRE), detector_with(null, memory))
            assert search.result() == pytest.approx(null, abs=CENTRE["resolution"] / 2 + 1e-18)
            assert len(search.decisions) <= (8 if abs(offset) < 2 else 13)


def test_centre_search_settles_while_the_detector_leans():
    for null in CENTRE["start"] + np.linspace(-2.5, 2.5, 11) * PS:
        for lean in (-0.3 * PS, 0.3 * PS):
            search = searched(detector.NullSearch(**CENTRE), detector_with(null, 0.2, lean))
            assert search.result() == pytest.approx(null, abs=0.35 * PS)


def test_centre_search_reaches_past_its_first_bracket():
    for null in (CENTRE["start"] - 4.5 * PS, CENTRE["start"] + 7.9 * PS):
        search = searched(detector.NullSearch(**CENTRE), detector_with(null, 0.2))
        assert search.result() == pytest.approx(null, abs=CENTRE["resolution"] / 2 + 1e-18)
        assert search.widened >= 1


def test_decision_past_a_set_edge_moves_it_out():
    search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=0.5 * PS, memory=(0.0, 0.0), limit=12)
    search.take(0.0, False)
    search.take(-2 * PS, True)
    assert (search.low, search.high, search.set_low, search.set_high) == (-2 * PS, 0.0, True, True)
    search.take(0.5 * PS, True)            # passes the edge that the first decision set
    assert (search.low, search.set_low) == (0.5 * PS, True)
    assert search.high == pytest.approx(1.5 * PS, abs=TIGHT)
    assert not search.set_high and search.widened == 1
    search.take(2.0 * PS, True)            # passes the assumed edge: twice as far beyond
    assert search.high == pytest.approx(4.0 * PS, abs=TIGHT)
    assert search.widened == 2


@pytest.mark.parametrize("move", [1.0, -1.0])
def test_compared_range_in_either_direction(move):
    search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=0.5 * PS, memory=(0.2, 0.5), limit=8,
                                 settling=(0.1 * PS,))
    lowest, highest = search.compared(move * PS)
    ends = sorted([move * (1 + 0.25) * PS, move * (1 + 1.0) * PS])
    assert lowest == pytest.approx(ends[0] - 0.1 * PS, abs=TIGHT)
    assert highest == pytest.approx(ends[1] + 0.1 * PS, abs=TIGHT)


@pytest.mark.parametrize("previous", [-3.0, 3.0])
def test_probe_leaves_the_same_width_for_either_decision(previous):
    search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=0.5 * PS, memory=(0.2, 0.5), limit=8)
    search.low, search.high, search.previous = -2 * PS, 2 * PS, previous * PS
    pull = sum(search.gains)
    probe = (search.low + search.high + pull * search.previous) / (2 + pull)
    lowest, highest = search.compared(probe)
    assert search.high - lowest == pytest.approx(highest - search.low, abs=TIGHT)
    assert (probe - search.previous) * previous < 0


def test_search_that_never_settles_fails():
    search = searched(detector.NullSearch(**CENTRE), lambda position: True)
    assert search.finished and search.null is None
    with pytest.raises(MeasureError, match=f"not settled after {CENTRE['limit']} decisions"):
        search.result()


def test_garbled_decisions_fail():
    search = detector.NullSearch(**CENTRE)
    for position, high in [(math.nan, True), (search.target, 0.7), (search.target, None)]:
        with pytest.raises(MeasureError, match="unreadable"):
            search.take(position, high)
    assert search.decisions == []
    finished = searched(detector.NullSearch(**CENTRE), detector_with(CENTRE["start"]))
    with pytest.raises(MeasureError, match="already finished"):
        finished.take(CENTRE["start"], True)


@pytest.mark.parametrize("change", [
    dict(resolution=4e-12), dict(resolution=0.0), dict(limit=0), dict(memory=(0.5, 0.3)),
    dict(memory=(0.3, 1.0)), dict(settling=(-1e-13,)), dict(settling=(5e-12,)),
])
def test_search_refuses_impossible_settings(change):
    with pytest.raises(ValueError):
        detector.NullSearch(**{**CENTRE, **change})


def test_decision_read_as_a_logic_level():
    assert detector.read_decision(1.19, VDD) is True
    assert detector.read_decision(0.02, VDD) is False
    for volts in (0.6, 0.35, math.nan):
        with pytest.raises(MeasureError, match="not settled"):
            detector.read_decision(volts, VDD)


def test_updates_follow_the_warm_up_once_a_reference_cycle():
    first = detector.FIRST_EDGE + detector.WARM_UP * detector.REFERENCE + detector.UPDATE_AT
    assert detector.update_time(0) == pytest.approx(first, abs=TIGHT)
    assert detector.update_time(3) - detector.update_time(2) == pytest.approx(detector.REFERENCE, abs=TIGHT)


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
        starts = {"sign_c": -5e-12, "sign_e": -32e-12}
        deck = detector.tracker_deck(setup, {"": 7.1e-10, detector.NOMINAL: 7.2e-10},
                                     {"": starts, detector.NOMINAL: starts}, 6, 7.8e-12)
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

    if kind == "conduction":
        written = re.search(r"^write \S+ (.*)$", deck, re.M).group(1).split()
    else:
        written = detector.tracker_vectors(("", detector.NOMINAL))
        assert ".control" not in deck and re.search(r"^\.tran ", deck, re.M)
    copied = [vector for vector in written if vector.endswith(f"{detector.NOMINAL})")]
    own = [vector for vector in written if vector not in copied and vector != "v(gate)"]
    assert sorted(vector.replace(detector.NOMINAL, "") for vector in copied) == sorted(own)


def test_unseeded_decks_hold_one_circuit(tmp_path):
    setup = FakeSetup(tmp_path)
    starts = {"": {"sign_c": -5e-12, "sign_e": -32e-12}}
    for deck in (detector.conduction_deck(setup, 7.8e-12),
                 detector.tracker_deck(setup, {"": 7.1e-10}, starts, 6, 7.8e-12)):
        assert "nominal" not in deck
        assert "mm_ok" not in deck


def test_pair_current_of_the_copy():
    supplied = np.array([0.0, 1e-4])
    data = {"i(vtp)": np.zeros(2), "i(vtn)": np.zeros(2),
            "i(vtp_nominal)": -supplied, "i(vtn_nominal)": supplied}
    assert detector.pair_current(data, detector.NOMINAL) == pytest.approx(supplied)
    assert detector.pair_current(data) == pytest.approx(np.zeros(2))


def test_nulls_gives_each_decisions_null_and_decisions(monkeypatch):
    # the injection block bench reads the early aperture through nulls()
    found = {}

    def fake_tracked_nulls(setup, centroids, step, needed):
        assert set(needed) == {("", "sign_c"), ("", "sign_e")}
        found["step"] = step
        searches = {}
        for decision, null in (("sign_c", -5.2 * PS), ("sign_e", -31.0 * PS)):
            search = detector.NullSearch(start=null + 1.1 * PS, reach=4 * PS, resolution=0.2 * PS,
                                         memory=(0.0, 0.0), limit=20)
            searches[decision] = searched(search, detector_with(null))
        return {"": searches}

    monkeypatch.setattr(detector, "tracked_nulls", fake_tracked_nulls)
    result = detector.nulls(None, 1e-9)
    assert found["step"] == detector.STEP
    assert result["sign_c"][0] == pytest.approx(-5.2 * PS, abs=0.1 * PS)
    assert result["sign_e"][0] == pytest.approx(-31.0 * PS, abs=0.1 * PS)
    assert all(isinstance(value, bool) for value in result["sign_e"][1])


def test_nulls_fails_on_a_search_that_did_not_settle(monkeypatch):
    def fake_tracked_nulls(setup, centroids, step, needed):
        search = detector.NullSearch(start=0.0, reach=4 * PS, resolution=0.2 * PS, memory=(0.0, 0.0), limit=2)
        searched(search, detector_with(1.3 * PS))
        return {"": {"sign_c": search, "sign_e": search}}

    monkeypatch.setattr(detector, "tracked_nulls", fake_tracked_nulls)
    with pytest.raises(MeasureError):
        detector.nulls(None, 1e-9)
