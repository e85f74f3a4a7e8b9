import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402


PASSING = """result cold_392: ref 392.000 MHz, locked at 12.16 us, band 33, vt 0.586 V
checks failed 0
case cold_392: pass
logic_tb.sv:376: $finish called
"""


def test_parameter_file():
    values = logic.read_params("# note\nbeta 0.25\n\nkvco_hz_per_v -1.21e8\n")
    assert values == {"beta": 0.25, "kvco_hz_per_v": -1.21e8}


@pytest.mark.parametrize("text", ["beta\n", "beta 0.2 0.3\n", "beta high\n"])
def test_garbled_parameter_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_params(text)


def test_passing_case():
    passed, failed, notes = logic.case_result("cold_392", PASSING)
    assert passed and failed == 0
    assert notes == ["result cold_392: ref 392.000 MHz, locked at 12.16 us, band 33, vt 0.586 V"]


def test_missed_case_counts_its_checks():
    output = "check failed: midway: locked within 20 us at 40.1 us\ncheck failed: midway: band\nchecks failed 2\ncase midway: miss\n"
    passed, failed, notes = logic.case_result("midway", output)
    assert not passed and failed == 2
    assert len(notes) == 2


def test_model_assertion_counts_as_a_failure():
    output = PASSING.replace("checks failed 0", "ERROR: model/osc_model.sv:35: osc_model: frequency\nchecks failed 0")
    passed, failed, _ = logic.case_result("cold_392", output)
    assert not passed and failed == 1


@pytest.mark.parametrize("output", [
    "",                                                   # crashed before its verdict
    "checks failed 0\n",                                  # no verdict
    PASSING.replace("case cold_392", "case cold_400"),    # another case's verdict
    PASSING + "checks failed 0\ncase cold_392: pass\n",   # two verdicts
    "checks failed 0\ncase cold_392: miss\n",             # a miss with no failed check
])
def test_run_without_a_clean_verdict_fails(output):
    with pytest.raises(logic.LogicError):
        logic.case_result("cold_392", output)


def test_reset_test_count():
    assert logic.reset_result("unknown output: band[0]\nunknown outputs 1\n") == 1
    assert logic.reset_result("reset test: 417 samples\nunknown outputs 0\n") == 0


@pytest.mark.parametrize("output", ["", "reset test: 417 samples\n",
                                    "ERROR: reset_tb.sv:3: x\nunknown outputs 0\n"])
def test_reset_test_without_its_count_fails(output):
    with pytest.raises(logic.LogicError):
        logic.reset_result(output)


def test_midway_reference_sits_near_one_code(tmp_path):
    values = {"band_hz.30": 6.4e9, "band_hz.31": 6.3e9, "early_periods": 0.25}
    arguments = logic.case_arguments("midway", tmp_path, values)
    assert "+ref_hz=398750000" in arguments
    assert "+case=midway" in arguments


def test_on_band_reference_is_the_code_over_16(tmp_path):
    values = {"band_hz.27": 6.390062e9, "early_periods": 0.25}
    arguments = logic.case_arguments("on_band_043", tmp_path, values)
    assert "+ref_hz=399378875" in arguments
    written = logic.read_params((tmp_path / "on_band_043.params").read_text())
    assert written["early_periods"] == 0.43


def test_reference_steps_reach_the_testbench(tmp_path):
    arguments = logic.case_arguments("reference_steps", tmp_path, {"early_periods": 0.25})
    assert f"+steps={len(logic.STEPS)}" in arguments
    assert [argument for argument in arguments if argument.startswith("+step0=")] == ["+step0=-0.5"]


def test_case_overrides_reach_its_parameter_file(tmp_path):
    values = {"early_periods": 0.25, "beta": 0.2}
    logic.case_arguments("lag_043", tmp_path, values)
    written = logic.read_params((tmp_path / "lag_043.params").read_text())
    assert written == {"early_periods": 0.43, "beta": 0.2}


def test_search_stop_cases_cover_every_point_and_end():
    names = [name for name in logic.CASES if name.startswith("search_stop_")]
    assert len(names) == 12
    assert {name.split("_")[2] for name in names} == {"early", "middle", "last", "after"}
    assert {logic.CASES[name][0] for name in names} == {392e6, 400e6, 408e6}


def test_search_stop_reaches_the_testbench(tmp_path):
    arguments = logic.case_arguments("search_stop_last_408", tmp_path, {"early_periods": 0.25})
    assert "+stop_at=last" in arguments
    assert "+stop_us=5" in arguments
    assert "+ref_hz=408000000" in arguments
    arguments = logic.case_arguments("search_stop_early_392", tmp_path, {"early_periods": 0.25})
    assert "+stop_at=early" in arguments
    assert "+ref_hz=392000000" in arguments


def test_other_cases_have_no_stop(tmp_path):
    arguments = logic.case_arguments("inj_override", tmp_path, {"early_periods": 0.25})
    assert not any(argument.startswith("+stop") for argument in arguments)
