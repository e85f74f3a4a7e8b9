# altinject

altinject is a 6.4 GHz injection-locked clock multiplier for the transmit clock of a 12.8 Gb/s
half-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 392 to 408 MHz reference by 16
into a differential clock of 6.272 to 6.528 GHz. A Class-C LC oscillator with no tail device is
realigned at every rising reference edge by a short pulse on a thick-oxide NMOS pair across the
tank. The pair's gates rest at vdd and are lifted by about vdd through a coupling capacitor, so
at the zero crossing, where both tank nodes sit near vdd, the pair is a differential short. An
amplitude feedback loop sets the cross-coupled pair's gate bias, which forces start-up and holds
the pair at the edge of triode. Its one integrator drives the gate bias down to a break point and,
below it, a loss across the tank at the strong corners. While injection is on (`inj_en` high) the
integrator runs about 30 times slower, so that it cannot follow the phase through the pulses'
amplitude dip.
A slow tracking loop keeps the free-running frequency on 16 times
the reference so that each realignment stays small. Its centre detector integrates the tank
through two window switches on the pair's own lifted gate node, so it judges the phase over the
injection's conduction window, and an early sampler tells the two crossings apart.

```
                      +----------------------------- vco -----------------------------+
 ref --50R--> inj --injp--> 1.7 pF --injg--> pair across the tank, window switches     |
               |  \                           Class-C pair, bank b[5:0], varactor (vt)  |
               |   sck_c, sck_e               coil_pi, amplitude detector --va--> afl   |
               |      |                                  ^ vgb <----------------+       |
               |      |                       hp, hn     +-----------------------------+
               |      +--> detector (hp, hn) --sign_c--+         |  tp, tn
               |      +--> sampler (tp, tn)  --sign_e--+-> cp_lpf --vt--^
               |                                                 |
             refo --> tspc_div4 --> d4 (logic clock)   div2_cml --> tspc_div8 --> d16
                                                       outbuf --> op, on (60 fF each)
   vbias: bias currents, vb (vdd less one threshold), vmid (tuning preset)
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices, one file a cell in
`cells/`, the amplitude loop `afl` among them (integrating transconductor with its two speeds,
replica break point, gate bias followers and the loss drive). The levels above them
(`levels/vco.spice`, `levels/altinject.spice`) hold the wiring and the estimated wire loads. The control logic,
`altinject_ctrl`, is synthesisable SystemVerilog in `rtl/`, and real-number SystemVerilog models
of the blocks that it closes its loops around are in `model/`; its ports, sequence and registers
are tabled in the datasheet (`doc/datasheet.md`, sections Control logic and Registers). The
models' fits to the transistor benches and the drawn oscillator core are not built yet (see
below).

## Results

Figures are from the schematic with estimated wire loads, from `signoff run` in CI on 2d46264
(a clean clone, `bash .ci/run`), unless the text says otherwise. The typical corner is tt,
1.2 V, 27 C; slow is ss, 1.14 V, 100 C with worst-case passives; fast is ff, 1.26 V, -40 C with
best-case passives.

The core is the high-swing design on a 1.5 nH coil at Q 11 with a 150 um thick-oxide pair. The
amplitude loop is one integrator `u` over two actuators: the gate bias `vgb` is the higher of `u`
and a replica break point `vbp`, and below the break point `vls = K (vbp - u)` with K near 4.3 drives a loss bit
across the tank. The target is 1.8 V differential peak. The start-up run begins from a 20 ns
supply ramp with every capacitor discharged, and the loop's reference then steps by 30 mV on
`vb` (about 1 % of amplitude).

| figure | typ | fast | slow | limit |
|---|---|---|---|---|
| output range reached by the bands | 5.894 to 7.030 GHz | 6.088 to 7.163 GHz | 5.658 to 6.816 GHz | 6.272 to 6.528 GHz |
| smallest band overlap | 2.99 band steps | 3.47 | 2.85 | at least 0.25 |
| settling from the supply's 95 % point into 15 % of 1.8 V | 116.9 ns | 131.2 ns | 139.7 ns | at most 300 ns |
| settled differential amplitude | 1.804 V (+0.2 %) | 1.809 V (+0.5 %) | 1.569 V (-12.8 %) | within 15 % of 1.8 V |
| settling into 1 % of amplitude, into 50 ppm of frequency | 212.6 ns, 295 ns | 212.8 ns, 275 ns | 167.2 ns, 240 ns | 300 ns (plan) |
| frequency drift over the last 20 ns before the step | +33.8 ppm | -13.7 ppm | +0.7 ppm | 50 ppm (plan) |
| thin-oxide stress, largest pair of terminals, at `vt` 0.25 and 0.95 V | 1.237 V | 1.296 V | 1.178 V | at most 1.32 V |
| `vgb`, break point, distance under the supply | 0.908 V, 0.863 V, 292 mV | 0.784 V on 0.784 V, 476 mV | 1.110 V, 0.924 V, 30 mV | 40 mV over the break point at typ; rail within 20 mV |
| loss drive `vls` | 0.113 V (switch off) | 0.847 V | 0.146 V (switch off) | |
| collapse bias, `make ampmap` at code 32 (dev runs) | 0.8275 V (0.825 V does not hold) | 0.68 V | 0.98 V | break point 80 mV above at fast |
| reference step: overshoot, settling into 10 % | 8.9 %, 51.0 ns | 8.3 %, 59.0 ns | no figure, `u` at its rail | no ringing |
| core and amplitude loop power | 10.994 mW | 12.640 mW | 10.787 mW | 10.0 mW planned |
| CPU time | 632 s | 659 s | 602 s | 600 s a corner |

The osc bench runs with `inj_en` low, so the amplitude loop runs at its full speed. The six osc
rows pass at every corner. The two speeds' new mirror cut the integrator's offset from about 6 mV
to 1.2 mV, and its reference moved by 5 mV to keep the amplitude. Slow holds 0.87 of the target,
under the 0.9 that the plan keeps for extraction, because `vgb` tops out 30 mV under the supply.
The collapse bias at code 32 (`make ampmap`, dev runs on the 600 fF core before the two speeds)
is 0.8275 V at typical, 0.68 V at fast and 0.98 V at slow.

The loop bench fits the transistor oscillator at the amplitude loop's equilibrium, fits the
oscillator model to it, finds the tracking loop's resting `vt` with two probes that hold the pump,
and runs two settling runs from 0.2 and 0.3 of a period that hold the pump for three injection
time constants. Two runs of the transistor oscillator and injector with the integrator held then
read how far the amplitude detector's output `va` moves with injection on, with the tank held at
the decisions' turn and slipping. The transistor run of every block, at 200 points a cycle and with
`inj_en` high from its start, presets the integrator at its injected equilibrium, holds the pump
while the kick's recovery comes to rest and the bench places the tank 1 ps from the turn, then
releases it. Lock needs the judged ten live cycles to drift under 0.1 ps a cycle with the centre
decisions balanced within two, the first live cycles to show corrections of the right sign, the
integrator's input worth at most 50 ppm, the right count, and the settling runs within 1 ps.
Figures below are from CI on 2d46264. No corner locks on that test yet (failure notes, loop bench
on the two-speed loop, attempt 1), so spur, power, swing and duty are printed under `unlocked_`
names and given here only for information.

| figure | typ | fast | slow | run, source |
|---|---|---|---|---|
| band code, oscillator gain | 28, -205.0 MHz/V | 42, -111.6 MHz/V | 17, -115.2 MHz/V | loop bench's fit |
| beta, kick, hold nodes' crossing, decisions' turn | 0.234, +1.10 ps, +3.06 ps, -0.70 ps | 0.320, +1.18 ps, +4.43 ps, none | 0.140, +0.87 ps, +0.74 ps, none | loop bench's probes |
| `va`'s move, tank held near the turn and slipping | +1.36 mV (1.1 ps off the turn), +6.11 mV | +2.76 mV, +10.12 mV | +3.16 mV (not at rest), +4.65 mV | injected runs, integrator held |
| integrator preset from it | +2.54 mV, -364 ppm | +5.74 mV, +76 ppm | none (the loop rests at its rail) | loop bench |
| settling runs against the conduction centroid | 2.71 ps | not reached | 1.41 ps, not settled | settling runs (limit 3 ps) |
| judged cycles: drift, early less late, `u`'s change, integrator input | -0.075 ps a cycle, -8, -0.180 mV, +671 ppm | stopped at 47 ns (time step too small at the loss bit's plate) | +0.094 ps a cycle, +10, +0.207 mV, -556 ppm | transistor run |
| corrections' sign after the release | 8 late decisions, `vt` -1.13 mV | | 8 early decisions, `vt` +1.08 mV | transistor run |
| locked | 0 | 0 | 0 | loop bench |
| out of lock: phase error, spur, power, swing, duty | 2.32 ps, -35.42 dBc, 15.862 mW, 814.7 mVpp, 50.00 % | | 1.35 ps, -37.19 dBc, 14.209 mW, 676.2 mVpp, 49.96 % | transistor run (limits 3 ps, -40 dBc, 16 mW, 400 mV, 48 to 52 %) |
| CPU time | 3822 s | 2429 s (stopped) | 4132 s | |

The centre detector's offset over the 30 mismatch samples, on the 1.8 V tank (CI on ca57139, and
the same figures in CI on 2d46264): the
bench's bisection tracker gives a figure for all 30, and the mean less and plus 3 sigma are -3.59
and +4.32 ps against -3 and +3 ps (1185 CPU s in CI on 2d46264). Both `detector_offset`
and the project's own low-side row `detector_offset_low` are missed by the spread itself. Each
sample runs a copy of the circuit with mismatch switched off (`mm_ok=0`) in its own transients and
takes its offset against it. The detector bench holds the tank stiff, so its figure does not show
the distance between the hold nodes' crossing and the decisions' turn that the loop bench's probes
see on the live tank.

Injection in periodic lock on the first-cut core (1.0 nH tank), with the real injector, from
`make injection` at each corner (schematic, on 9f05055, before the start-up pull-up). The
injection bench has not been run on the high-swing core yet. The bench locks the tank at four detunings
of its free-running frequency and fits the lag a cycle against the settled phase error; the phase
error is read against the pulse's centre on `injp`.

| corner | beta | kick k | window null e_null | sawtooth k - beta e_null | lift, width, dip | CPU |
|---|---|---|---|---|---|---|
| typ | 0.173 | 1.73 ps | 0.98 ps (tank late) | 1.57 ps, about -40.0 dBc | 1.074 V (0.895 vdd), 32.2 ps, 1.9 % | 6520 s |
| slow | not measured: the tank does not start at slow (design review R14) | | | | | |
| fast | not measured: of four detunings one locked within 60 cycles, at -14.7 ps (lag -0.25 ps a cycle, amplitude 1.50 V, 22 % above typical); at the other three the phase error still moved by 4.2, 8.4 and 13.2 ps over the last cycles (fast amplitude, design review R14) | | | | | |
| target | 0.18 to 0.40 | | within 1.9 ps | at most 1.0 ps | lift at least 0.9 vdd, pulse 30 to 40 ps at typ | |

Two findings set the next work. First, the kick: the same injection network on a linear tank
kicks about 0.4 ps, so most of the 1.73 ps is the core turning the pulse's amplitude dip into
phase, which the core's redesign has to cut, and which the loop's model does not yet carry.
Second, the null: a window switch conducts harder while it pulls its hold node down than while it
pulls it up, so the centre detector balances with the tank crossing early of the pair's
conduction centroid, 3.74 ps at typical in the loop.

The power of every analog block at typical, from each block's own bench (schematic):

| block | power at typ | bench |
|---|---|---|
| vco_core, coil, amplitude loop | 11.69 mW | osc bench, CI on 09d2a12 |
| vbias with its five outputs | 0.24 mW | `benches/blocks/vbias.py` (first cut) |
| inj | 1.07 mW | `benches/blocks/inj.py` |
| detector | 0.26 mW | `benches/blocks/detector_cell.py` |
| sampler (early) | 0.04 mW | `benches/blocks/sampler.py` |
| cp_lpf | 0.09 mW | `benches/blocks/cp_lpf.py` (first cut) |
| div2_cml | 1.16 mW | `benches/blocks/dividers.py` |
| tspc_div8 | 0.15 mW | same |
| tspc_div4 | 0.02 mW | same |
| outbuf | 1.44 mW | `benches/blocks/outbuf.py` |

## CPU time

Every bench prints its CPU time as `cpu_s`, and `.ci/run` prints the sum of every run's
(`python3 -m measure.cpu build/signoff/altinject/spec`). In CI on 2d46264, on 8 cores (a clean
clone, 65 minutes of wall time):

| bench | typ | fast | slow | in all | share |
|---|---|---|---|---|---|
| osc | 632 s | 659 s | 602 s | 1893 s | 600 s a corner (missed) |
| detector | 30 mismatch samples at typical | | | 1185 s | 1200 s (met) |
| loop | 3822 s | 2429 s (stopped) | 4132 s | 10383 s | 1500 s a corner (missed) |
| logic | 25 cases and the reset test, no corners | | | 12 s | 120 s (met) |
| model, jitter, flow | not built | | | 0 s | 2700 s in all |
| whole sign-off run | | | | 13473 s | 10,800 s (missed) |

The whole run is now over its 3 CPU hours, so on a machine of 2 cores CI would come close to its
120 minutes. The loop bench's fit, model, probes and settling runs take about 1150 to 1450 s a
corner, the two injected runs about 700 s, and the transistor run about 24 s a cycle at 200 points
a cycle, up to 80 cycles. The osc bench's start-up record up to the reference step costs about
480 CPU s at typical on its own in dev runs, so its share cannot be met by rearranging its runs
(failure notes, oscillator bench).

The misses are listed as `review_R35_cpu_shares`.

## Plots

`doc/plots/settling_typ.png` shows the loop's two settling runs at typical on the first-cut core (CI on 0928abc): the phase error falls
to the detector's null within about 25 cycles, while the pump winds `vt` up or down, and `vt`
then unwinds at about 0.08 mV a cycle into the bang-bang loop's limit cycle.
`doc/plots/coldstart_392.png` shows the logic bench's cold start at 392 MHz, from the real-number
model at its default parameters, not from transistors: the search's seven windows, a short
acquisition (the chosen code leaves the tank 0.05 % fast, inside the hold range), then tracking
and lock at 12.16 us. It is generated by `coldstart.py` from the trace that case `cold_392` writes
(`build/logic/cold_392.trace` after `make logic`).
`doc/plots/tuning_typ.png` shows the tank frequency of every band of the 150 um core at both
ends of the tuning range at typical, generated by `tuning.py` from the osc bench's log at typical
in CI on 09d2a12. `settling.py` makes the settling plot from the loop bench's log at typical.

## Open items

Everything the specification asks for that is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. That includes the model's fits, the logic's flow,
the drawn `vco_core`, the three planted faults still to build, every row not yet met at every
corner and the CPU shares missed. With the amplitude loop at its slow speed under injection the
transistor run no longer hunts, and its judged cycles drift under 0.1 ps a cycle at typical and
slow, but no corner locks on the honest test yet: the integrator's preset overshoots at typical,
the release 1 ps from the turn needs more live cycles than the run has, slow's settling runs do
not settle at beta 0.14, and fast stops on a time step too small at the loss bit's plate (failure
notes, loop bench on the two-speed loop). The centre detector's decisions turn 1 to 5 ps from
its hold nodes' crossing on the live tank; a comparator clocked after the window brought them
together and met both detector rows in dev runs, but it has not landed (failure notes, detector
null spread).
Of the plan's amplitude-loop targets, slow's 0.9 of the target (0.87) and `vgb` within 20 mV of
the supply (30 mV) are missed, each recorded in `doc/failures.md`. Of the plan's injection targets, the first-cut figures above
(beta, sawtooth, gate lift) are not yet remeasured on this core. The injector's logic overshoots
the rails at fast (up to 1.39 V across a thin-oxide device, none of them on the tank), and so
does the detector's (1.365 V).

## Use

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make loop` | runs the closed loop at typical (`CORNER=slow` or `fast` for the others) and prints its figures |
| `make test` | the project's own unit tests, then the whole `signoff run signoff/altinject.toml` |

`make logic` runs the logic bench: `altinject_ctrl` around the block models in Icarus, a case a
run, and the reset test; it prints each case's result, then `cases`, `failures` and
`unknown_outputs` (datasheet, section Logic bench). Its planted fault,
`tests/faults/lock_accepts_two.patch`, makes the lock detector accept a count error of two, which
the case `slip_two` must catch. `make params` rewrites `model/default.params` from its generator.

Other targets run one bench at one corner while designing: `make osc`, `make detector`,
`make injection` (about 1.8 CPU hours a corner) and `make blocks`, each with
`CORNER=typ|slow|fast`. `make loop-agreement` adds a settling run preset 0.02 % away from the
first and prints how far their settled phase errors differ (design review R5; not run yet).
`make drift` runs the osc bench at typical and then one fixed code at -40 and 100 C and at 1.14
and 1.26 V, with the varactor's reach against the search residual and that drift (about 600 CPU s
more than the bench, so the sign-off run leaves it out).

The project needs these tools, which the `chip` machine carries: ngspice 45 with the PDK's
OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog` with
`-g2012`), Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff run` compares the project's copy of the locked limits
itself, runs every bench at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit a file |
| `levels/` | `vco` and `altinject` levels with wire loads |
| `benches/` | signoff benches (`osc.py`, `detector.py`, `loop.py`), the injection bench (`injection.py`) and the decks around the top level that they share (`toplevel.py`) |
| `benches/blocks/` | block testbenches used while designing |
| `benches/behavioural/` | models used only by benches (the loop's dividers, its held pump and the injection network of its fitted oscillator) |
| `benches/logic/` | the logic's self-checking testbench and its reset test |
| `rtl/` | `altinject_ctrl` and its modules, one a file |
| `model/` | real-number block models, one a file, their parameter reader and default parameters |
| `measure/` | waveform and lock measurements shared by the benches |
| `tests/` | unit tests of every measurement, on synthetic signals; `tests/faults/` holds the planted faults |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
