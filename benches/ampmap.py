#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from measure import kit, raw, wave  # noqa: E402
import osc  # noqa: E402
import toplevel  # noqa: E402

BENCH = "ampmap"
CODE = 32
TUNE = 0.6
HIGH_HOLD = 15e-9  # gate bias at the supply while the tank starts
FALL = 10e-9  # then down to the forced value
STOP = 70e-9
WINDOW = 15e-9  # amplitude, frequency and power are read over the record's last 15 ns
STEADY_PCT = 2.0  # the two halves of the window may differ by this much
DEAD_AMPLITUDE = 0.3
VECTORS = ["v(tp)", "v(tn)", "v(xvco.va)", "i(vcore)"]

# forced gate bias per corner: start, stop, step
SWEEPS = {
    "fast": (0.62, 0.90, 0.02),
    "typ": (0.76, 1.00, 0.02),
    "slow": (0.94, 1.14, 0.02),
}
# forced loss drive per corner, at a gate bias near the break point
LOSS_SWEEPS = {
    "fast": (0.78, (0.3, 0.5, 0.7, 0.9, 1.1, 1.26)),
    "typ": (0.86, (0.3, 0.6, 0.9, 1.2)),
    "slow": (0.94, (0.3, 0.6, 0.9, 1.14)),
}


def deck(setup, bias, loss):
    # The tank starts with the gate bias at the supply and a kick, because a hard oscillator
    # that holds its swing at a low bias does not start there.
    return osc.testbench(setup, CODE, TUNE) + f"""
* FORCED BIAS
vhold xvco.vgb 0 pwl(0 {setup.vdd:g} {HIGH_HOLD:g} {setup.vdd:g} {HIGH_HOLD + FALL:g} {bias:.4f})
vloss xvco.vls 0 {loss:.4f}
* The gate bias driver's output devices are held off and the integrator at the rail, so that the
* loss drive's op-amp sits at 0 V; neither then drives the forced nodes with more than its sink.
vdriver_off xvco.xafl.fxa 0 {setup.vdd:g}
vbreak_off xvco.xafl.fxb 0 {setup.vdd:g}
vintegrator xvco.xafl.u 0 {setup.vdd:g}
ikick tn tp pulse(0 {osc.KICK_CURRENT:g} 0 5p 5p 20p 1)
.ic {" ".join(f"{node}={value:.4f}" for node, value in toplevel.divider_start("xdiv", setup.vdd).items())}
.option method=trap
.tran {osc.STEP} {STOP:g} {STOP - WINDOW:g} {osc.STEP}
.control
save {" ".join(VECTORS)}
run
set filetype=binary
write map.raw {" ".join(VECTORS)}
.endc
.end
"""


def point(setup, bias, loss):
    """Settled amplitude, power and frequency at one forced bias, or the reason there is none."""
    workdir = setup.workdir / (f"vgb_{bias:.3f}" + (f"_vls_{loss:.3f}" if loss else ""))
    result = dict(bias=bias)
    try:
        kit.run(deck(setup, bias, loss), workdir, "map")
        vectors = raw.read(workdir / "map.raw")
        (workdir / "map.raw").unlink()
    except (kit.SimulationError, raw.RawError, OSError) as error:
        result["status"] = f"run failed: {error}"
        return result
    time_axis = vectors["time"]
    difference = vectors["v(tp)"] - vectors["v(tn)"]
    result["power_mw"] = float(-np.mean(vectors["i(vcore)"]) * setup.vdd * 1e3)
    result["va"] = float(np.mean(vectors["v(xvco.va)"]))
    mids, amplitudes = wave.envelope(time_axis, difference)
    if len(amplitudes) < 10 or np.mean(amplitudes) < DEAD_AMPLITUDE:
        result["status"] = "dies"
        result["amplitude"] = float(np.max(np.abs(difference)))
        return result
    result["amplitude"] = float(np.mean(amplitudes))
    middle = time_axis[0] + WINDOW / 2
    first, second = np.mean(amplitudes[mids < middle]), np.mean(amplitudes[mids >= middle])
    result["frequency"] = wave.trap_corrected(wave.frequency(time_axis, difference), osc.STEP)
    if 100 * abs(second - first) / result["amplitude"] > STEADY_PCT:
        result["status"] = f"unsteady ({first:.3f} to {second:.3f} V)"
    else:
        result["status"] = "holds"
    return result


def cells(row):
    """Amplitude, power, frequency and detector output of one point, a dash for each missing."""
    amplitude = f"{row['amplitude']:11.3f}" if "amplitude" in row else f"{'-':>11}"
    power = f"{row['power_mw']:8.2f}" if "power_mw" in row else f"{'-':>8}"
    frequency = f"{row['frequency'] / 1e9:13.4f}" if "frequency" in row else f"{'-':>13}"
    detector = f"{row['va']:5.3f}" if "va" in row else f"{'-':>5}"
    return f"{amplitude}  {power}  {frequency}  {detector}"


def main():
    parser = argparse.ArgumentParser(description="amplitude against forced gate bias")
    parser.add_argument("--corner", default="typ", help="typ, slow or fast")
    parser.add_argument("--values", default=None, help="comma-separated gate biases in V")
    parser.add_argument("--loss", type=float, default=0.0, help="loss actuator's gate, V")
    parser.add_argument("--no-loss-sweep", action="store_true", help="leave out the loss drive's sweep")
    parser.add_argument("--jobs", type=int, default=1, help="runs in parallel")
    arguments = parser.parse_args()
    setup = kit.Setup(BENCH, arguments.corner)
    if arguments.values:
        biases = [float(value) for value in arguments.values.split(",")]
    else:
        start, stop, step = SWEEPS[setup.corner]
        biases = [round(value, 4) for value in np.arange(start, stop + step / 2, step)]
    biases = [value for value in biases if value <= setup.vdd + 1e-9]

    loss_bias, losses = LOSS_SWEEPS[setup.corner]
    loss_points = [] if arguments.values or arguments.no_loss_sweep else [(loss_bias, loss) for loss in losses]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda bias: point(setup, bias, arguments.loss), biases))
        loss_results = list(pool.map(lambda item: point(setup, *item), loss_points))

    print(f"ampmap, corner {setup.corner}: code {CODE}, vt {TUNE} V, injection off, loss actuator's"
          f" gate at {arguments.loss:g} V; vgb at the supply for {HIGH_HOLD * 1e9:g} ns, down to the"
          f" forced value over {FALL * 1e9:g} ns, figures over the last {WINDOW * 1e9:g} ns of {STOP * 1e9:g} ns")
    print("vgb_v  amplitude_v  power_mw  frequency_ghz  va_v   status")
    for row in results:
        print(f"{row['bias']:5.3f}  {cells(row)}  {row['status']}")

    if loss_results:
        print(f"loss drive forced with vgb at {loss_bias:g} V")
        print("vls_v  amplitude_v  power_mw  frequency_ghz  va_v   status")
        for (_, loss), row in zip(loss_points, loss_results):
            print(f"{loss:5.3f}  {cells(row)}  {row['status']}")

    holding = [row for row in results if row["status"] == "holds"]
    failures = []
    if holding:
        collapse = min(holding, key=lambda row: row["bias"])
        floor = min(holding, key=lambda row: row["amplitude"])
        below = [row for row in results if row["bias"] < collapse["bias"]]
        if not below:
            failures.append("the sweep does not reach below the collapse bias")
        print(f"collapse_vgb_v = {collapse['bias']:.3f}")
        print(f"floor_v = {floor['amplitude']:.3f}")
        print(f"floor_vgb_v = {floor['bias']:.3f}")
    else:
        failures.append("the tank holds its swing at no forced bias")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")
    if failures:
        raise wave.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (kit.SimulationError, wave.MeasureError, raw.RawError, KeyError, OSError) as error:
        print(f"ampmap failed: {error}", file=sys.stderr)
        sys.exit(1)
