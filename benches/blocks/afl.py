#!/usr/bin/env python3
"""Amplitude loop block bench: the integrator's transconductance, slew, offset and bump of u at both speeds."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import kit, raw, wave  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cp_lpf import missed_targets, report  # noqa: E402,F401

BENCH = "afl"
STDCELL = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPEEDS = {"fast": 0, "slow": 1}  # inj_en level
U_HOLD = 0.9  # integrator output near its operating point
SWEEP = (0.55, 1.1, 0.1e-3)  # va from, to, step
DRIVE = 0.25  # va off its offset while slewing
EDGE = 50e-12
PROBE = 2e-9  # A either side of zero, where the transconductance is read
PARALLEL = 3  # ngspice runs at once

# The bump is a few tenths of a mV on 0.9 V, so the tolerances sit far under ngspice's defaults.
# Gear and trap agree on it to 0.01 mV at these settings.
TOLERANCES = ".option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear"

# Slew record per speed: va steps down, then up, and the capacitor's node is timed between the
# two levels on each ramp
SLEW_LEVELS = (0.85, 0.75)
SLEW_TIMES = {"fast": (20e-9, 90e-9, 200e-9), "slow": (0.2e-6, 2.4e-6, 8e-6)}  # down, up, stop

# Bump record per change of speed: (from, to, switch time, window before, window after, stop).
# The window after starts once the mirrors have settled at the new speed, about 30 ns at slow's
# 0.15 uA and a few ns at full speed.
BUMPS = {
    "fast_to_slow": ("fast", "slow", 100e-9, (20e-9, 98e-9), (700e-9, 1.7e-6), 1.7e-6),
    "slow_to_fast": ("slow", "fast", 400e-9, (100e-9, 398e-9), (450e-9, 650e-9), 650e-9),
}
BUMP_VECTORS = ("v(xafl.u)", "v(xafl.nz)", "v(inj_en)", "v(xafl.dc)", "v(xafl.da)", "v(xafl.db)")

TARGETS = {  # figure: (lowest, highest)
    "gm_ratio": (20.0, 50.0),
    "slew_ratio": (20.0, 50.0),
    "bump_worst_mv": (-0.3, 0.3),
}


# ---------------------------------------------------------------- MEASUREMENT

def fit_line(time, value, start, stop):
    """Least-squares slope and intercept of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise wave.MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise wave.MeasureError("record holds NaN or infinity")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise wave.MeasureError(f"fewer than 10 points between {start:g} and {stop:g} s")
    slope, intercept = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(intercept)


def lasting_step(time, value, switch, before, after):
    """Step of value at switch, from lines fitted over the windows before and after it, so a
    steady drift on either side is taken out."""
    if not before[0] < before[1] <= switch <= after[0] < after[1]:
        raise wave.MeasureError("windows must lie before and after the switch, in order")
    first = fit_line(time, value, *before)
    second = fit_line(time, value, *after)
    return (second[0] * switch + second[1]) - (first[0] * switch + first[1])


def ratio(fast, slow):
    """How many times the fast figure is the slow one; both must be positive."""
    if not (np.isfinite(fast) and np.isfinite(slow)) or fast <= 0 or slow <= 0:
        raise wave.MeasureError(f"speeds {fast!r} and {slow!r} are not both positive")
    return fast / slow


def least_ratio(pairs):
    """Smallest fast-to-slow ratio over (fast, slow) pairs, such as the rising and falling slew."""
    pairs = list(pairs)
    if not pairs:
        raise wave.MeasureError("no figures to take a ratio of")
    return min(ratio(fast, slow) for fast, slow in pairs)


# ---------------------------------------------------------------- DECKS

def common(setup, speed, va):
    """The cell with its bias, loads and the inverter that drives inj_en; speed is a level or a
    PWL text for the inverter's input."""
    drive = speed if isinstance(speed, str) else f"{(1 - speed) * setup.vdd:.4g}"
    return f"""{setup.source()}.include {STDCELL}
vdd vdd 0 {setup.vdd}

* BIAS
xbias ib1 ib2 ib_div ib_buf ib_cp vb vmid vdd 0 vbias
xdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=1u ng=2
xbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=2
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=2

* SPEED
vspeed speed_in 0 {drive}
xdrv inj_en speed_in vdd 0 sg13g2_inv_1
cw_inj_en inj_en 0 45f

* DETECTOR OUTPUT
* Through the Thevenin resistance of the detector's divider, xrdb and xrdt.
vdet det 0 {va}
rdet det va 4.8k

xafl va vb inj_en vgb vls ib1 ib2 vdd 0 afl

* WIRE LOADS
cw_va va 0 12f
cw_vb vb 0 45f
cw_vgb vgb 0 12f
cw_vls vls 0 12f

* PAIR GATES AND LOSS SWITCH
* The core's 5 kohm gate resistors into its 600 fF coupling capacitors, whose far plates sit
* at the tank's mean, and the loss switch with its plates at vlow.
xrgp vgb gp 0 rppd w=0.5u l=9.6u
xrgn vgb gn 0 rppd w=0.5u l=9.6u
xccp gp vdd cap_cmim w=20u l=20u
xccn gn vdd cap_cmim w=20u l=20u
vlow vlow 0 0.35
xlsw vlow vls vlow 0 sg13_hv_nmos w=12u l=0.45u ng=3
"""


def dc_deck(setup, speed):
    """Output current into u held at U_HOLD against va, at one speed."""
    start, stop, step = SWEEP
    return f"""* {BENCH} transconductor at {speed} speed
{common(setup, SPEEDS[speed], 0.8)}
vu xafl.u 0 {U_HOLD}
.dc vdet {start} {stop} {step}
.meas dc va_zero when i(vu)=0
.meas dc vref find v(xafl.vref) when i(vu)=0
.meas dc va_low when i(vu)=-{PROBE:g}
.meas dc va_high when i(vu)={PROBE:g}
.meas dc offset_mv param='1000*(va_zero-vref)'
.meas dc gm_us param='{2 * PROBE * 1e6:g}/(va_high-va_low)'
.end
"""


def slew_deck(setup, speed, va_zero):
    down, up, stop = SLEW_TIMES[speed]
    high, low = SLEW_LEVELS
    edge = 1e-9
    source = (f"pwl(0 {va_zero:.7f} {down:.6e} {va_zero:.7f} {down + edge:.6e} {va_zero - DRIVE:.7f} "
              f"{up:.6e} {va_zero - DRIVE:.7f} {up + edge:.6e} {va_zero + DRIVE:.7f})")
    return f"""* {BENCH} slew at {speed} speed
{common(setup, SPEEDS[speed], source)}
{TOLERANCES}
.tran 1n {stop:.6e}
.meas tran fall_high when v(xafl.nz)={high} fall=1
.meas tran fall_low when v(xafl.nz)={low} fall=1
.meas tran rise_low when v(xafl.nz)={low} rise=1 td={up:.6e}
.meas tran rise_high when v(xafl.nz)={high} rise=1 td={up:.6e}
.meas tran slew_fall_mv_ns param='{(high - low) * 1e3}/((fall_low-fall_high)*1e9)'
.meas tran slew_rise_mv_ns param='{(high - low) * 1e3}/((rise_high-rise_low)*1e9)'
.end
"""


def bump_deck(setup, name, va_zero):
    before, after, switch, _, _, stop = BUMPS[name]
    first, second = ((1 - SPEEDS[speed]) * setup.vdd for speed in (before, after))
    source = f"pwl(0 {first:.4g} {switch:.6e} {first:.4g} {switch + EDGE:.6e} {second:.4g})"
    return f"""* {BENCH} bump of u, {name.replace('_', ' ')}
{common(setup, source, va_zero)}
{TOLERANCES}
.save {' '.join(BUMP_VECTORS)}
.tran 0.1n {stop:.6e} 0 2n
.control
run
set filetype=binary
write {name}.raw
.endc
.end
"""


# ---------------------------------------------------------------- BENCH

def run_all(jobs):
    """Runs (deck, folder, name) jobs, at most PARALLEL at once, and returns their logs."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(lambda job: kit.run(*job), jobs))


def value(values, name, run):
    """A measure from a run's log; a failed or missing one raises."""
    if name not in values:
        raise wave.MeasureError(f"{run}: no measure {name}")
    return values[name]


def run_corner(setup):
    figures = {}
    folder = setup.workdir

    # OFFSET AND TRANSCONDUCTANCE
    logs = run_all([(dc_deck(setup, speed), folder / f"dc_{speed}", "dc") for speed in SPEEDS])
    zero = {}
    for speed, log in zip(SPEEDS, logs):
        values = kit.measures(log)
        zero[speed] = value(values, "va_zero", f"dc_{speed}")
        figures[f"gm_{speed}_us"] = value(values, "gm_us", f"dc_{speed}")
        figures[f"offset_{speed}_mv"] = value(values, "offset_mv", f"dc_{speed}")
    figures["vref_v"] = value(kit.measures(logs[0]), "vref", "dc_fast")
    figures["offset_shift_mv"] = figures["offset_slow_mv"] - figures["offset_fast_mv"]

    # SLEW AND BUMP
    jobs = [(slew_deck(setup, speed, zero[speed]), folder / f"slew_{speed}", "slew") for speed in SPEEDS]
    jobs += [(bump_deck(setup, name, zero[BUMPS[name][0]]), folder / name, name) for name in BUMPS]
    logs = run_all(jobs)
    for speed, log in zip(SPEEDS, logs):
        values = kit.measures(log)
        figures[f"slew_{speed}_rise_mv_ns"] = value(values, "slew_rise_mv_ns", f"slew_{speed}")
        figures[f"slew_{speed}_fall_mv_ns"] = value(values, "slew_fall_mv_ns", f"slew_{speed}")
    figures["gm_ratio"] = ratio(figures["gm_fast_us"], figures["gm_slow_us"])
    figures["slew_ratio"] = least_ratio((figures[f"slew_fast_{edge}_mv_ns"], figures[f"slew_slow_{edge}_mv_ns"])
                                        for edge in ("rise", "fall"))

    bumps = []
    for name, (_, _, switch, before, after, _) in BUMPS.items():
        data = raw.read(folder / name / f"{name}.raw")
        step = lasting_step(data["time"], data["v(xafl.u)"], switch, before, after)
        figures[f"bump_{name}_mv"] = step * 1e3
        bumps.append(step * 1e3)
    figures["bump_worst_mv"] = wave.worst(bumps)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS))
    arguments = parser.parse_args(argv)
    setup = kit.Setup(BENCH, arguments.corner)
    try:
        figures = run_corner(setup)
        report(BENCH, setup, figures, TARGETS)
    except (kit.SimulationError, wave.MeasureError, raw.RawError, OSError, KeyError) as error:
        print(f"{BENCH} bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
