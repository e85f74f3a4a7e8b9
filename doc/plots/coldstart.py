#!/usr/bin/env python3
"""Writes the cold-start plot from the trace that the logic bench's case cold_392 writes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = {1: "power-up", 2: "band search", 3: "acquisition", 4: "tracking", 5: "locked"}
COLOURS = {1: "#eeeeee", 2: "#dde8f4", 3: "#f6e3cf", 4: "#e2f0d9", 5: "#cde6c3"}


def read(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise SystemExit(f"trace line {number} has {len(fields)} fields, not 5")
        rows.append((float(fields[0]), float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
    if not rows:
        raise SystemExit("the trace has no rows")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: coldstart.py TRACE PNG")
    rows = read(Path(sys.argv[1]).read_text())
    time = [row[0] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    start = 0
    for index in range(1, len(rows) + 1):
        if index == len(rows) or rows[index][3] != rows[start][3]:
            state = rows[start][3]
            for axis in (top, bottom):
                axis.axvspan(time[start], time[index - 1], color=COLOURS.get(state, "white"), lw=0)
            if state in STATES and time[index - 1] - time[start] > 0.2:
                height = 2300 if state % 2 == 0 else 1700
                top.text((time[start] + time[index - 1]) / 2, height, STATES[state], ha="center", fontsize=7)
            start = index
    top.plot(time, [max(-2500.0, min(2500.0, row[2])) for row in rows], color="tab:blue", lw=1)
    top.set_ylabel("tank against 16 f_ref, ppm")
    top.set_ylim(-2600, 2600)
    bottom.plot(time, [row[1] for row in rows], color="tab:red", lw=1)
    bottom.set_ylabel("vt, V")
    bottom.set_xlabel("time, us")
    top.set_title("cold start at 392 MHz, real-number model at its default parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
