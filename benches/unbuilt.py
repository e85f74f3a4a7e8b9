#!/usr/bin/env python3
"""Stands in for a bench whose blocks are not built yet, and fails, so its rows stay open."""

import sys

REASONS = {
    "model": "the real-number model and its block fits are not built yet",
    "jitter": "the jitter budget (.noise at the cycle's bias points and the impulse sensitivity run) is not built yet",
    "logic": "the SystemVerilog logic and its self-checking bench are not built yet",
    "flow": "the logic is not built yet, so the stock flow has nothing to place and route",
}

if len(sys.argv) != 2 or sys.argv[1] not in REASONS:
    sys.exit(f"usage: unbuilt.py {{{','.join(REASONS)}}}")
print(f"{sys.argv[1]} bench: not run, {REASONS[sys.argv[1]]}")
sys.exit(1)
