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
A slow tracking loop keeps the free-running frequency on 16 times the reference within the
varactor's reach, so that each realignment stays small. Its centre detector integrates the tank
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

Figures are from the schematic with estimated wire loads, from `signoff run` in CI on b89583c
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
| output range reached by the bands | 5.893 to 7.029 GHz | 6.087 to 7.163 GHz | 5.658 to 6.816 GHz | 6.272 to 6.528 GHz |
| smallest band overlap | 2.99 band steps | 3.47 | 2.85 | at least 0.25 |
| settling from the supply's 95 % point into 15 % of 1.8 V | 116.5 ns | 131.0 ns | 139.7 ns | at most 300 ns |
| settled differential amplitude | 1.804 V (+0.2 %) | 1.809 V (+0.5 %) | 1.569 V (-12.9 %) | within 15 % of 1.8 V |
| settling into 1 % of amplitude, into 50 ppm of frequency | 212.9 ns, no figure | 212.8 ns, no figure | 167.1 ns, 240.0 ns | 300 ns (plan) |
| frequency drift between the last two 20 ns windows before the step | +54.5 ppm | -19.6 ppm | -9.3 ppm | 50 ppm (plan); 10 ppm to quote the 50 ppm settling |
| thin-oxide stress, largest pair of terminals, at `vt` 0.25 and 0.95 V | 1.237 V | 1.296 V | 1.178 V | at most 1.32 V |
| `vgb`, break point, distance under the supply | 0.908 V, 0.863 V, 292 mV | 0.784 V on 0.784 V, 476 mV | 1.110 V, 0.924 V, 30 mV | 40 mV over the break point at typ; rail within 20 mV |
| loss drive `vls` | 0.113 V (switch off) | 0.847 V | 0.146 V (switch off) | |
| collapse bias, `make ampmap` at code 32 (dev runs) | 0.8275 V (0.825 V does not hold) | 0.68 V | 0.98 V | break point 80 mV above at fast |
| reference step: overshoot, settling into 10 % | 8.6 %, 119.0 ns | 10.0 %, 99.1 ns | no figure, `u` at its rail | no ringing |
| core and amplitude loop power | 10.995 mW | 12.640 mW | 10.792 mW | 10.0 mW planned |
| CPU time | 657 s | 680 s | 603 s | 600 s a corner |

The osc bench runs with `inj_en` low, so the amplitude loop runs at its full speed. The six osc
rows pass at every corner. The 50 ppm settling time is quoted only where the frequency moves
under 10 ppm between the last two 20 ns windows, which typical and fast do not reach by the
reference step, because `vgb` still falls 0.3 to 0.9 mV per 20 ns (failure notes, start-up
frequency settling). A preset run whose initial state misses a preset by more than 5 mV fails
the bench. The reference step's figures at typical and fast differ from CI on 6cde896 (13.2 %
and 9.7 % overshoot). Between the two runs the divider's loads became equal and the start-up
record became a paused run; which of the two moved the figures was not read. The two speeds' new mirror cut the integrator's offset from about 6 mV
to 1.2 mV, and its reference moved by 5 mV to keep the amplitude. Slow holds 0.87 of the target,
under the 0.9 that the plan keeps for extraction, because `vgb` tops out 30 mV under the supply.
The collapse bias at code 32 (`make ampmap`, dev runs on the 600 fF core before the two speeds)
is 0.8275 V at typical, 0.68 V at fast and 0.98 V at slow.

The loop bench fits the transistor oscillator at the amplitude loop's equilibrium, fits the
oscillator model to it, finds the tracking loop's resting `vt` with two probes that hold the pump,
and runs two settling runs from 0.2 and 0.3 of a period that hold the pump for three injection
time constants. Two runs of the transistor oscillator and injector with the integrator held then
read how far the amplitude detector's output `va` moves with injection on, with the tank held at
the decisions' turn and slipping. The transistor run of every block, at the settling runs' 50
points a cycle and with `inj_en` high from its start, presets the integrator from the held run's
move and holds it and the pump. While they are held the bench moves the integrator until `va`
reads its free-running rest within 25 ppm, each move waiting for `va` to come to rest, then
places the tank 0.5 ps from the turn on the side where the held decisions agree, and releases
both. Lock needs the judged ten live cycles to drift under 0.1 ps a cycle with the centre
decisions balanced within two, the first live cycles to show corrections of the right sign, the
integrator's input worth at most 50 ppm (at slow, where it rests at its rail, the detector on the
side that holds it there), the right count, and the settling runs within 1 ps. Out of lock, spur,
power, swing and duty are printed under `unlocked_`
names and given here only for information. Figures below are from CI on b89583c (schematic
with estimated wire loads). No corner locks: at each the tank was placed near the decisions'
turn, corrections of the right sign showed after the release, and the judged cycles drift under
0.04 ps a cycle, but the tank comes to the turn on the whole top level at only 0.01 to 0.05 ps a
cycle and every run ends at its 120 cycles with its decisions one-sided (failure notes, loop bench
on the two-speed loop). Slow, which locked in CI on 6cde896, placed its tank later in this run
(released at cycle 108 against 84). Fast runs to its end since paused runs stop on a clock source
and take their presets through switches (failure notes, fast's resume). The thin-oxide stress is
read over the judged cycles across every thin-oxide device of the top level. Phase errors are
measured from the conduction centroid, the time centroid of the injection pair's conductance with
a small fixed voltage across the tank, to the tank's zero crossing.

| figure | typ | fast | slow | run, source |
|---|---|---|---|---|
| band code, oscillator gain | 28, -198.6 MHz/V | 42, -111.0 MHz/V | 17, -114.5 MHz/V | loop bench's fit |
| beta, kick, hold nodes' crossing, decisions' turn | 0.269, +1.10 ps, +2.38 ps, +1.91 ps | 0.340, +1.17 ps, +4.05 ps, +3.64 ps | 0.156, +0.87 ps, +0.63 ps, +0.40 ps | loop bench's probes |
| settling runs against the conduction centroid | 0.07 ps | 0.86 ps | 0.62 ps | settling runs, both settled at every corner |
| `va`'s move, tank held near the turn and slipping | +1.51 mV (tank 0.4 ps off the turn), +6.63 mV | +2.08 mV (0.7 ps off), +9.52 mV | +10.05 mV (tank 23 ps off the turn), +4.51 mV | injected runs, integrator held |
| integrator preset from it, and where the transistor run released it | +2.81 mV, released at -0.43 mV after 3 moves | +4.33 mV, released at -1.29 mV after 2 moves | none (the loop rests at its rail) | loop bench, transistor run |
| judged cycles: drift, early less late, `u`'s change | -0.021 ps a cycle, -10, -0.080 mV | -0.033 ps a cycle, -10, -0.506 mV | -0.015 ps a cycle, -10, +0.315 mV | transistor run |
| integrator at rest | +81 ppm (at -0.29 mV/mV) | +8 ppm (at -0.31 mV/mV) | at its rail, `va` 67 mV above its reference | transistor run (limit 50 ppm) |
| corrections' sign after the release | 12 late decisions, `vt` -1.46 mV | 12 late decisions, `vt` -1.54 mV | 12 late decisions, `vt` -1.38 mV | transistor run |
| locked | 0 | 0 | 0 | loop bench |
| phase error from the judged cycles and from the settling runs | 0.11 ps, 0.07 ps (out of lock) | 1.14 ps, 0.86 ps (out of lock) | 0.90 ps, 0.62 ps (out of lock) | transistor run, settling runs (limit 3 ps) |
| spur, power, swing, duty | -38.01 dBc, 15.714 mW, 812.4 mVpp, 50.02 % (out of lock) | -41.35 dBc, 18.122 mW, 835.3 mVpp, 49.98 % (out of lock) | -38.77 dBc, 14.194 mW, 677.8 mVpp, 50.03 % (out of lock) | transistor run (limits -40 dBc, 16 mW, 400 mV, 48 to 52 %) |
| thin-oxide stress, worst of 397 devices | 1.508 V | 1.581 V | 1.428 V | transistor run, the divide-by-4's `xap2` drain to bulk at every corner (limit 1.32 V) |
| CPU time | 2354 s | 2293 s | 2493 s | |

The centre detector's offset over the 30 mismatch samples, on the 1.8 V tank (CI on b89583c):
every sample gives a figure, and the mean less and plus 3 sigma are -1.76 and +1.87 ps against
-3 and +3 ps (mean +0.05 ps, sigma 0.61 ps, 1086 CPU s), so `detector_offset` and the project's
own low-side row `detector_offset_low` are met. The comparator evaluates from `sckd`, about
0.2 ns after `sck_c`, until `sckl`, and the hold reset and the offset storage run while `sckl` is
high, so the comparator sees the window's charge rather than the last cycle's (failure notes,
detector null spread). Each sample runs a copy of the circuit with mismatch switched off
(`mm_ok=0`) in its own transients and takes its offset against it. The detector bench holds the
tank stiff; on the live tank the loop bench's probes find the decisions' turn 0.24 to 0.43 ps before
the hold nodes' crossing at every corner.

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
(`python3 -m measure.cpu build/signoff/altinject/spec`). In CI on b89583c, on 8 cores (a clean
clone, 41 minutes of wall time):

| bench | typ | fast | slow | in all | share |
|---|---|---|---|---|---|
| osc | 657 s | 680 s | 603 s | 1940 s | 600 s a corner (missed) |
| detector | 30 mismatch samples at typical | | | 1086 s | 1200 s (met) |
| loop | 2354 s | 2293 s | 2493 s | 7140 s | 1500 s a corner (missed) |
| logic | 39 cases and the reset test, no corners | | | 26 s | 120 s (met) |
| model, jitter, flow | not built | | | 0 s | 2700 s in all |
| whole sign-off run | | | | 10,192 s | 10,800 s (met) |

The whole run fits its 3 CPU hours with fast's loop bench run to its end. The loop bench's fit,
model, probes and settling runs take about 1100 to 1500 s a corner, the two injected runs about
450 to 550 s, and the transistor run, at 50 points a cycle, about 6 to 7 s a cycle, up to 120
cycles. The osc bench's start-up record runs to its reference step at typical and fast, whose
frequency never settles under the 10 ppm test, so its share is not met there; its three attempts
are in the failure notes (oscillator bench CPU). CPU time on this machine moves 10 to 20 % with
the load of other jobs.

The misses are listed as `review_R35_cpu_shares`.

## Plots

`doc/plots/settling_typ.png` shows the loop's two settling runs at typical on the first-cut core (CI on 0928abc): the phase error falls
to the detector's null within about 25 cycles, while the pump winds `vt` up or down, and `vt`
then unwinds at about 0.08 mV a cycle into the bang-bang loop's limit cycle.
`doc/plots/coldstart_392.png` shows the logic bench's cold start at 392 MHz, from the real-number
model at its default parameters, not from transistors: the search's seven windows, a short
acquisition (the chosen code leaves the tank 0.05 % fast, inside the hold range), then tracking
and lock at 12.30 us. It is generated by `coldstart.py` from the trace that case `cold_392` writes
(`build/logic/cold_392.trace` after `make logic`).
`doc/plots/tuning_typ.png` shows the tank frequency of every band of the 150 um core at both
ends of the tuning range at typical, generated by `tuning.py` from the osc bench's log at typical
in CI on 09d2a12. `settling.py` makes the settling plot from the loop bench's log at typical.

## Open items

Everything the specification asks for that is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. That includes the model's fits, the logic's flow,
the drawn `vco_core`, the three planted faults still to build, every row not yet met at every
corner and the CPU shares missed. With the amplitude loop at its slow speed under injection and
the integrator released near its injected rest, no corner locks in CI on b89583c: every tank
reaches the decisions' turn on the whole top level too slowly for the run's 120 cycles (failure
notes, loop bench on the two-speed loop). Of the plan's amplitude-loop targets, slow's 0.9 of
the target (0.87) and `vgb` within 20 mV of the supply (30 mV) are missed, each recorded in
`doc/failures.md`. Beta at slow is 0.156 against the plan's 0.18. The project's own row
`thin_oxide_stress_all` reads 1.43 to 1.58 V over 1.32 V at every corner, worst in the
divide-by-4 and divide-by-8 and also in the pump, the early sampler, the injector, the detector
and the divide-by-2 at fast; two repairs of the injector in scratch copies met 1.32 V but moved
its timing, so none has landed. The detector cell's bench shows its hold reset leaving 5.9 to
71.7 mV at the next window against 1 mV.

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
