#!/usr/bin/env python3
"""Writes model/default.params, the model's parameters before they are fitted to the benches."""

from pathlib import Path

TOP_HZ = 7.00e9          # code 0 at typical, osc bench
BOTTOM_HZ = 5.78e9       # code 63 at typical, osc bench

# Each code adds one unit of bank capacitance to the tank's own.
UNIT = ((TOP_HZ / BOTTOM_HZ) ** 2 - 1) / 63

SCALARS = [
    ("kvco_hz_per_v", -121e6, "varactor gain at code 32, typical, osc bench"),
    ("vt_mid_v", 0.60, "vmid of vbias"),
    ("osc_start_s", 188e-9, "settling from the supply ramp, typical, osc bench"),
    ("div_offset_cycles", 0.0, "tank cycles from a rising crossing to a d16 edge"),
    ("div_delay_s", 60e-12, "tank to d16"),
    ("div4_delay_s", 80e-12, "reference to clk_lg"),
    ("gate_skew_s", 200e-12, "d16 to the counter's flops"),
    ("gate_jitter_s", 0.0, "rms at each d16 edge"),
    ("gate_seed", 1, "seed of the gate jitter"),
    ("inj_latency_s", 235e-12, "reference edge to the conduction centroid, typical, loop bench"),
    ("beta", 0.173, "make injection, typical"),
    ("kick_s", 1.73e-12, "make injection, typical"),
    ("window_null_s", 0.98e-12, "make injection, typical"),
    ("window_offset_s", 0.0, "mismatch, none at the default"),
    ("window_decide_s", 500e-12, "centroid to the latched centre sign"),
    ("early_periods", 0.25, "early edge before the centroid"),
    ("early_offset_s", 0.0, "mismatch, none at the default"),
    ("early_decide_s", 400e-12, "centroid to the latched early sign"),
    ("pump_a", 0.48e-6, "cp_lpf bench"),
    ("filter_ohm", 1500.0, "cp_lpf"),
    ("filter_f", 14.3e-12, "cp_lpf"),
    ("preset_ohm", 900.0, "cp_lpf preset switch"),
    ("vt_low_v", 0.25, "pump headroom"),
    ("vt_high_v", 0.95, "pump headroom"),
    ("pump_tick_s", 1.25e-9, "update interval of vt"),
]


def lines():
    yield "# Written by model/default_params.py: defaults at typical before the model is fitted."
    for name, value, why in SCALARS:
        yield f"# {why}"
        yield f"{name} {value:.6g}"
    yield "# free-running frequency of each bank code at vt_mid, Hz"
    for code in range(64):
        yield f"band_hz.{code} {TOP_HZ / (1 + UNIT * code) ** 0.5:.6e}"


if __name__ == "__main__":
    Path(__file__).with_name("default.params").write_text("\n".join(lines()) + "\n")
