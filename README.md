# altinject

altinject is a 6.4 GHz injection-locked clock multiplier for the transmit clock of a 12.8 Gb/s
half-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 392 to 408 MHz reference by 16
into a differential clock of 6.272 to 6.528 GHz. A Class-C LC oscillator with no tail device is
realigned at every rising reference edge by a short pulse on a thick-oxide NMOS pair across the
tank. The pair's gates rest at vdd and are lifted by about vdd through a coupling capacitor, so
at the zero crossing, where both tank nodes sit near vdd, the pair is a differential short. An
amplitude feedback loop sets the cross-coupled pair's gate bias, which forces start-up and holds
the pair at the edge of triode, with a clamp and a loss across the tank at the strong corners.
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
`cells/`. The levels above them (`levels/vco.spice`, `levels/afl.spice`,
`levels/altinject.spice`) hold the wiring and the estimated wire loads; the `afl` level holds
the amplitude loop (integrator, replica clamp, the loss bit's valve-position drive, a latched
start-up pull-up with preset and bypass). The control logic,
`altinject_ctrl`, is synthesisable SystemVerilog in `rtl/`, and real-number SystemVerilog models
of the blocks that it closes its loops around are in `model/`; its ports, sequence and registers
are tabled in the datasheet (`doc/datasheet.md`, sections Control logic and Registers). The
models' fits to the transistor benches and the drawn oscillator core are not built yet (see
below).

## Results

Figures are from the schematic with estimated wire loads, from `signoff run` in CI on cc3aa19
(a clean clone, `bash .ci/run`), unless the table says otherwise. The typical corner is tt,
1.2 V, 27 C; slow is ss, 1.14 V, 100 C with worst-case passives; fast is ff, 1.26 V, -40 C with
best-case passives.

On the high-swing core the loop does not lock yet. Its bench fits the transistor oscillator at
the amplitude loop's equilibrium (forced runs that hold the gate bias and the loss drive through
one setting), fits the oscillator model to it, finds the tracking loop's resting `vt` with two
probes that hold the pump, and runs two settling runs from 0.2 and 0.3 of a period against the
pair's conduction centroid, then a transistor run of eleven cycles. The first-cut core locked at
typical and fast (CI on 0928abc); its figures are in the failure notes.

| figure | typ | fast | slow | limit | run, source |
|---|---|---|---|---|---|
| amplitude loop in the fit | on its 0.959 V clamp, loss drive near 0.49 V | on its 0.868 V clamp, loss drive near 1.1 V | at its rail, 1.046 V and falling | | loop bench, forced runs |
| where the bench stops | settling runs unsettled after 112 cycles, `locked = 0` | fit: gain step run still moving 12.4 % of its step | fit: 84 ppm in its last 4 ns | locked at every corner | loop bench |
| settling starts, measured | 0.185 and 0.296 of a period | | | 0.15 to 0.35 | loop bench, settling runs |
| injection time constant | 3.35 cycles | | | | loop bench, probe |
| out of lock: transistor run's spur, power, swing, duty | -29.49 dBc, 14.267 mW, 767.9 mVpp, 50.03 % | | | -40 dBc, 16 mW, 400 mV, 48 to 52 % | loop bench, transistor run |

The oscillator, from the osc bench in the same CI run (schematic). The core is the high-swing
design: a 1.5 nH coil at Q 11, a 120 um thick-oxide pair and an amplitude loop that integrates
onto the pair's gate bias `vgb`, clamps `vgb` from a thick-oxide replica of the pair, and turns up
a loss bit across the tank (its drive `vls`) once `vgb` sits on the clamp. The start-up run
begins from a 20 ns supply ramp with every capacitor discharged; the amplitude target is 1.65 V
differential peak.

| figure | typ | fast | slow | limit |
|---|---|---|---|---|
| output range reached by the bands | 5.863 to 7.042 GHz | 5.950 to 7.014 GHz | 5.743 to 6.994 GHz | 6.272 to 6.528 GHz |
| smallest band overlap | 4.07 band steps | 4.47 | 3.40 | at least 0.25 |
| settling from the supply's 95 % point into 15 % of 1.65 V | 64.9 ns | 97.8 ns | not settled at the end of the record | at most 300 ns |
| settled differential amplitude | 1.742 V (+5.6 %) | 1.856 V (+12.5 %) | no figure, still rising | within 15 % of 1.65 V |
| thin-oxide stress, largest pair of terminals, at `vt` 0.25 and 0.95 V | 1.239 V (largest bank switch, gate to bulk) | 1.317 V (same) | 1.164 V | at most 1.32 V |
| `vgb`, its clamp, distance under the supply | 0.946 V, 0.947 V, 254 mV | 0.853 V, 0.855 V, 407 mV | 1.028 V, 0.999 V, 112 mV | clamp 80 mV above collapse; rail within 20 mV of vdd |
| loss drive `vls` | 0.259 V | 0.663 V | 0.040 V | |
| collapse bias and floor, `make ampmap` at code 32 | 0.84 V, 1.258 V | 0.70 V, 1.637 V | 1.00 V, 0.917 V | |
| core and amplitude loop power | 10.057 mW | 13.007 mW | 6.862 mW, not settled | 8.5 mW planned |
| CPU time | 738 s | 742 s | 650 s | 600 s a corner |

The osc bench also steps the amplitude loop's reference (`vb`) by 10 mV after the start-up has
been read. At typical and fast the step gives no figure in its 120 ns record, because the loop
sits on its clamp and the valve integrator that drives the loss is still moving; at slow the
figures it prints (5.9 % overshoot, 90.9 ns) ride on a start-up that has not settled and are not
a step response. The slow corner's start fails because the clamp, whose current source has no
headroom at 1.14 V, sits on slow's collapse bias, so the tank restarts after the start-up
pull-up lets go; eight attempts at this core are in `doc/failures.md` (High-swing core). The
collapse and floor figures come from `make ampmap` runs on a scratch copy of the same core, with
the loss drive held at 0 V.

The centre detector's offset over the 30 mismatch samples of the same CI run: 29 give a figure,
whose mean is -0.29 ps and sigma 1.36 ps (read from their logs), so the mean less and plus
3 sigma are about -4.36 and +3.77 ps against 3 ps. Each sample runs a copy of the circuit with
mismatch switched off (`mm_ok=0`) in its own transients and takes its offset against it. Sample
28's centre tracker did not settle, so signoff gives the row no statistic. The early edge sits
0.234 and 0.197 of a tank period before the conduction centroid at typical and fast (`python3
benches/detector.py --corner typ` and `--corner fast`, outside CI; target 0.12 to 0.43). At slow
the bench fails because its centre tracker does not settle; its early tracker ends at 0.275.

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
| vco_core, coil, amplitude loop | 10.06 mW | osc bench, CI on cc3aa19 |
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
(`python3 -m measure.cpu build/signoff/altinject/spec`). In CI on cc3aa19, on 8 cores (a clean
clone, 34 minutes of wall time):

| bench | typ | fast | slow | in all | share |
|---|---|---|---|---|---|
| osc | 738 s | 742 s | 650 s | 2130 s | 600 s a corner (missed) |
| detector | 30 mismatch samples at typical | | | 1741 s | 1200 s (missed) |
| loop | 2281 s | 814 s (stops in its fit) | 820 s (stops in its fit) | 3915 s | 1500 s a corner (missed at typical) |
| logic | 18 cases and the reset test, no corners | | | 8 s | 120 s (met) |
| model, jitter, flow | not built | | | 0 s | 2700 s in all |
| whole sign-off run | | | | 7794 s | 10,800 s |

The osc bench's record now carries the amplitude loop's reference step, the detector's samples
each run a copy of the circuit without mismatch beside their own, and the loop's settling runs ran
their full 112 cycles without settling; the misses are listed as `review_R35_cpu_shares`.

## Plots

`doc/plots/settling_typ.png` shows the loop's two settling runs at typical on the first-cut core (CI on 0928abc): the phase error falls
to the detector's null within about 25 cycles, while the pump winds `vt` up or down, and `vt`
then unwinds at about 0.08 mV a cycle into the bang-bang loop's limit cycle.
`doc/plots/coldstart_392.png` shows the logic bench's cold start at 392 MHz, from the real-number
model at its default parameters, not from transistors: the search's seven windows, a short
acquisition (the chosen code leaves the tank 0.05 % fast, inside the hold range), then tracking
and lock at 12.16 us. It is generated by `coldstart.py` from the trace that case `cold_392` writes
(`build/logic/cold_392.trace` after `make logic`).
`doc/plots/tuning_typ.png` shows the tank frequency of every band of the high-swing core at both
ends of the tuning range at typical, generated by `tuning.py` from the osc bench's log at typical
in CI on cc3aa19. `settling.py` makes the settling plot from the loop bench's log at typical.

## Open items

Everything the specification asks for that is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. That includes the model's fits, the logic's flow,
the drawn `vco_core`, the three planted faults still to build, every row not yet met at every corner and the two CPU shares
missed. Of the plan's injection targets, beta (0.173 at typical against 0.18), the sawtooth
(1.57 ps against 1.0 ps), the gate lift (0.895 vdd against 0.9) and the centre detector's own
offset and power (10 mV 3 sigma and 0.26 mW against 3 mV and 0.1 mW) are missed, each recorded
in `doc/failures.md`. The injector's logic overshoots the rails at fast (up to 1.39 V across a
thin-oxide device, none of them on the tank), and so does the detector's (1.365 V).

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
| `levels/` | `vco`, `afl` and `altinject` levels with wire loads |
| `benches/` | signoff benches (`osc.py`, `detector.py`, `loop.py`), the injection bench (`injection.py`) and the decks around the top level that they share (`toplevel.py`) |
| `benches/blocks/` | block testbenches used while designing |
| `benches/behavioural/` | models used only by benches (the loop's fitted oscillator and dividers) |
| `benches/logic/` | the logic's self-checking testbench and its reset test |
| `rtl/` | `altinject_ctrl` and its modules, one a file |
| `model/` | real-number block models, one a file, their parameter reader and default parameters |
| `measure/` | waveform and lock measurements shared by the benches |
| `tests/` | unit tests of every measurement, on synthetic signals; `tests/faults/` holds the planted faults |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
