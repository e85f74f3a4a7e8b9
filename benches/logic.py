#!/usr/bin/env python3
"""Logic bench: the self-checking testbench of altinject_ctrl around the block models, one Icarus
run a case, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import kit  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "model" / "model_params.sv"] + sorted(
    path for path in (ROOT / "model").glob("*.sv") if path.name != "model_params.sv")
TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_tb.sv"
DEFAULTS = ROOT / "model" / "default.params"

# name: (reference Hz or None for the testbench's own, parameter overrides)
CASES = {
    "cold_392": (392e6, {}),
    "cold_400": (400e6, {}),
    "cold_408": (408e6, {}),
    "midway": (None, {}),
    "out_of_reach": (460e6, {}),
    "ref_stops": (400e6, {}),
    "osc_stops": (400e6, {}),
    "gate_jitter": (392e6, {"gate_jitter_s": 3e-12}),
    "phase_slip": (400e6, {}),
    "recalibrate": (392e6, {}),
    "lead_012": (None, {"early_periods": 0.12}),
    "lag_012": (None, {"early_periods": 0.12}),
    "lead_043": (None, {"early_periods": 0.43}),
    "lag_043": (None, {"early_periods": 0.43}),
    "slip_one": (400e6, {}),
    "slip_two": (400e6, {}),
    "reset_in_search": (400e6, {}),
    "registers": (400e6, {}),
    "reference_steps": (400e6, {}),
    "on_band_043": (None, {"early_periods": 0.43}),
    "in_hold_005": (399.399e6, {}),
    "in_hold_010": (399.4188e6, {}),
    "in_hold_015": (399.439e6, {}),
    "vt_at_floor": (399.4188e6, {"vt_low_v": 0.58}),
    "inj_override": (400e6, {}),
    "pump_override": (400e6, {}),
    "override_in_lock": (400e6, {}),
}

# The reference stops for SEARCH_STOP_US inside a window of the search (the first trial, the
# fourth, the final comparison) or just after it, at both ends of the range and in the middle.
SEARCH_STOP_POINTS = ("early", "middle", "last", "after")
SEARCH_STOP_US = 5.0

for point in SEARCH_STOP_POINTS:
    for megahertz in (392, 400, 408):
        CASES[f"search_stop_{point}_{megahertz}"] = (megahertz * 1e6, {})

# Reference steps of the case reference_steps, percent, each from the reference before it and
# taken 1 us after the relock. Their signs alternate, so that vt stays inside its range.
STEPS = (-0.5, 0.4, -0.3, 0.35, -0.4)

# Cases that also write a trace of vt, frequency and state every 20 ns, for the cold-start plot.
TRACED = ("cold_392",)

# The midway case's target sits this share of a step from the first code toward the second. The
# approximation's last trial is then the far code, so only the final comparison of the
# neighbours keeps the nearer one.
MIDWAY_CODES = (31, 30)
MIDWAY_SHARE = 0.8

# The case on a band's own frequency: the reference is this code's frequency over 16.
ON_BAND_CODE = 27

CASE_LINE = re.compile(r"^case (\S+): (pass|miss)$")
CHECKS_LINE = re.compile(r"^checks failed (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown outputs (\d+)$")
ERROR_LINE = re.compile(r"^(ERROR|FATAL|VVP ERROR)")


class LogicError(RuntimeError):
    pass


def read_params(text):
    """{name: value} of a parameter file; an unreadable line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise LogicError(f"parameter line {number} is not 'name value': {line}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise LogicError(f"parameter line {number} has no number: {line}") from error
    return values


def write_params(values, path):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def case_result(name, output):
    """(passed, failed checks, log lines worth printing) of one case's simulator output.
    A run that does not end with its own verdict, or that printed an error, has failed."""
    verdicts = [match for match in map(CASE_LINE.match, output.splitlines()) if match]
    counts = [int(match.group(1)) for match in map(CHECKS_LINE.match, output.splitlines()) if match]
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if len(verdicts) != 1 or len(counts) != 1 or verdicts[0].group(1) != name:
        raise LogicError(f"case {name}: the simulation ended without its verdict")
    failed = counts[0] + len(errors)
    passed = verdicts[0].group(2) == "pass" and failed == 0
    if passed != (failed == 0):
        raise LogicError(f"case {name}: verdict and count of failed checks disagree")
    notes = [line for line in output.splitlines()
             if line.startswith(("result ", "check failed", "ERROR", "FATAL", "VVP ERROR"))]
    return passed, failed, notes


def reset_result(output):
    """Unknown outputs of the reset test, from its last line."""
    counts = [int(match.group(1)) for match in map(UNKNOWN_LINE.match, output.splitlines()) if match]
    if len(counts) != 1:
        raise LogicError("reset test: no count of unknown outputs")
    if any(ERROR_LINE.match(line) for line in output.splitlines()):
        raise LogicError("reset test: the simulation printed an error")
    return counts[0]


def compile_sources(sources, out, top):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(out)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")


def simulate(image, arguments, workdir):
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=workdir)
    return done.stdout + done.stderr


def case_arguments(name, workdir, defaults):
    reference, overrides = CASES[name]
    values = dict(defaults)
    values.update(overrides)
    params = workdir / f"{name}.params"
    write_params(values, params)
    arguments = [f"+case={name}", f"+params={params}"]
    if name == "midway":
        start, toward = (values[f"band_hz.{code}"] for code in MIDWAY_CODES)
        reference = (start + MIDWAY_SHARE * (toward - start)) / 16
    if name == "on_band_043":
        reference = values[f"band_hz.{ON_BAND_CODE}"] / 16
    if name == "reference_steps":
        arguments.append(f"+steps={len(STEPS)}")
        arguments += [f"+step{index}={percent:g}" for index, percent in enumerate(STEPS)]
    if name.startswith("search_stop_"):
        arguments += [f"+stop_at={name.split('_')[2]}", f"+stop_us={SEARCH_STOP_US:g}"]
    if reference is not None:
        arguments.append(f"+ref_hz={reference:.9g}")
    if name in TRACED:
        arguments.append(f"+trace={workdir / (name + '.trace')}")
    return arguments


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run these cases only")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        defaults = read_params(DEFAULTS.read_text())
        compile_sources(MODELS + RTL + [TESTBENCH], workdir / "logic_tb.vvp", "logic_tb")
        compile_sources(RTL + [RESET_TEST], workdir / "reset_tb.vvp", "reset_tb")

        names = args.case or list(CASES)
        failures = 0
        misses = []
        for name in names:
            output = simulate(workdir / "logic_tb.vvp", case_arguments(name, workdir, defaults), workdir)
            (workdir / f"{name}.log").write_text(output)
            passed, failed, notes = case_result(name, output)
            for note in notes:
                print(f"  {note}")
            print(f"case {name}: {'pass' if passed else 'miss'}")
            failures += failed
            if not passed:
                misses.append(name)

        output = simulate(workdir / "reset_tb.vvp", [], workdir)
        (workdir / "reset.log").write_text(output)
        unknown = reset_result(output)
        for line in output.splitlines():
            if line.startswith(("unknown output:", "reset test:")):
                print(f"  {line}")
    except (LogicError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 1

    print(f"missed cases: {', '.join(misses) if misses else 'none'}")
    print(f"cases = {len(names) + 1}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
