#!/usr/bin/env python3
"""Writes the loop's settling-run plot from the cycle lines that the loop bench prints to its log."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

START = re.compile(r"^settle(\d+): preset vt ([\d.]+) V, start ([\d.]+) of a period")
CYCLE = re.compile(r"^\s+cycle\s+(\d+)\s+error\s+([-\d.]+) ps\s+vt ([\d.]+) V")


def starts(text):
    found, current = {}, None
    for line in text.splitlines():
        match = START.match(line)
        if match:
            current = f"run {match.group(1)}, start {match.group(3)} of a period"
            found[current] = []
            continue
        match = CYCLE.match(line)
        if match and current:
            found[current].append(tuple(float(value) for value in match.groups()))
    if not found or not all(found.values()):
        raise SystemExit("no settling start with cycle lines in the log")
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: settling.py LOOP_BENCH_LOG OUTPUT_PNG")
    runs = starts(Path(sys.argv[1]).read_text())
    figure, (phase, tune) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for label, rows in runs.items():
        cycles = [row[0] for row in rows]
        phase.plot(cycles, [row[1] for row in rows], marker=".", label=label)
        tune.plot(cycles, [row[2] * 1e3 for row in rows], marker=".", label=label)
    phase.set_ylabel("tank crossing - pulse (ps)")
    phase.set_title("Loop settling run at typical, fitted oscillator model")
    phase.legend(fontsize=8)
    phase.grid(alpha=0.3)
    tune.set_ylabel("vt (mV)")
    tune.set_xlabel("reference cycle after the first pulse")
    tune.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
