#!/usr/bin/env python3
"""Writes doc/plots/tuning_typ.png from the band table that the osc bench prints to its log."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+")


def band_table(text):
    rows = [tuple(float(value) for value in match.groups())
            for match in map(ROW.match, text.splitlines()) if match]
    if len(rows) != 64:
        raise SystemExit(f"expected 64 band rows, found {len(rows)}")
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: tuning.py OSC_BENCH_LOG OUTPUT_PNG")
    rows = band_table(Path(sys.argv[1]).read_text())
    codes = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.fill_between(codes, [row[2] for row in rows], [row[1] for row in rows], alpha=0.35,
                      label="vt 0.25 to 0.95 V")
    axes.axhspan(6.272, 6.528, color="tab:red", alpha=0.15, label="output range")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tank frequency by band, typical corner, schematic")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
