#!/usr/bin/env python3
"""Stands in for a bench whose blocks are not built yet, and fails, so its rows stay open."""

import sys

REASONS = {
    "model": "the real-number model and its block fits are not built yet",
    "jitter": "the jitter budget (.noise at the cycle's bias points and the impulse sensitivity run) is not built yet",
    "flow": "the stock flow on altinject_ctrl is not set up yet",
}

if len(sys.argv) != 2 or sys.argv[1] not in REASONS:
    sys.exit(f"usage: unbuilt.py {{{','.join(REASONS)}}}")
print(f"{sys.argv[1]} bench: not run, {REASONS[sys.argv[1]]}")
sys.exit(1)
