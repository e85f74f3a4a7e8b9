# altinject

altinject is a 6.4 GHz injection-locked clock multiplier for the transmit clock of a 12.8 Gb/s
half-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 392 to 408 MHz reference by 16
into a differential clock of 6.272 to 6.528 GHz. A Class-C LC oscillator with no tail device is
realigned at every rising reference edge by a short pulse on a thick-oxide NMOS pair across the
tank. The pair's gates rest at vdd and are lifted by about vdd through a coupling capacitor, so
at the zero crossing, where both tank nodes sit near vdd, the pair is a differential short. An
amplitude feedback loop sets the cross-coupled pair's gate bias, which forces start-up and holds
the pair at the edge of triode. A slow tracking loop keeps the free-running frequency on 16 times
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
`levels/altinject.spice`) hold the wiring and the estimated wire loads. The logic, the
real-number model and the drawn oscillator core are not built yet (see below).

## Results

Figures are from the schematic with estimated wire loads, at the typical corner (tt, 1.2 V,
27 C), unless the table says otherwise. Each names the run that made it. Runs named `make X` were
run once outside CI on this revision; `signoff run` figures come from CI.

The loop locks at typical. In the loop bench's settling runs (fitted oscillator model,
transistor injector, detectors and pump) both phase starts settle with `vt` moving the same way,
and in its transistor run the divided output counts exactly 16 tank cycles a reference cycle and
every early/late decision has the sign of the measured phase. It does not yet meet the static
phase error: the centre detector's null sits early of the pair's conduction centroid (see below).

| figure | value | limit or target | run, source |
|---|---|---|---|
| closed loop | `locked = 1`: settled at cycles 92 and 90 of 130 from 0.12 and 0.04 of a period | locked | `make loop`, settling runs (fitted oscillator) and transistor run |
| static phase error against the pair's conduction centroid | about 3.7 ps (tank early); 0.037 ps against the pulse's centre on `injp`, which the centroid follows by 3.76 ps | at most 3 ps | `make loop`, settling run (fitted oscillator model) |
| tank phase in the transistor run | 3.8 ps early of the pulse's centre after 60 cycles, still pulled by the tracking loop | | `make loop`, transistor run |
| reference spur | -36.6 dBc with the tank 3.9 ps off the null | at most -40 dBc | `make loop`, transistor run |
| supply power, every analog block, in lock | 15.38 mW | at most 16 mW | `make loop`, transistor run |
| output swing and duty cycle | 570 mVpp, 49.99 % | at least 400 mV, 48 to 52 % | `make loop`, transistor run |
| oscillator gain at the locked code (27) | -145.8 MHz/V | | `make loop`, fit |
| CPU time of the loop bench | 8170 s (3227 s of wall time, shared with other runs); 6499 s in CI | at most 20 CPU minutes a corner (missed) | `make loop`; `signoff run` in CI on cc7b603 |
| centre detector offset, 30 mismatch samples | -4.30 and +3.83 ps (mean less and plus 3 sigma), sigma 1.36 ps | at most 3 ps | `signoff sim ... detector`, typ, stiff tank, against the same circuit without mismatch |
| early edge before the conduction centroid | 0.234, 0.262 and 0.194 of a tank period at typ, slow and fast | 0.12 to 0.43 | `make detector` at each corner |

Injection in periodic lock, with the real injector, from `make injection` at each corner
(schematic). The bench locks the tank at four detunings of its free-running frequency and fits
the lag a cycle against the settled phase error; the phase error is read against the pulse's
centre on `injp`.

| corner | beta | kick k | window null e_null | sawtooth k - beta e_null | lift, width, dip | CPU |
|---|---|---|---|---|---|---|
| typ | 0.173 | 1.73 ps | 0.98 ps (tank late) | 1.57 ps, about -40.0 dBc | 1.074 V (0.895 vdd), 32.2 ps, 1.9 % | 6520 s |
| slow | not measured: the tank does not start at slow (`make osc CORNER=slow` on 9f05055; design review R14) | | | | | |
| fast | not measured: of four detunings one locked within 60 cycles, at -14.7 ps (lag -0.25 ps a cycle, amplitude 1.50 V, 22 % above typical); at the other three the phase error still moved by 4.2, 8.4 and 13.2 ps over the last cycles (`make injection CORNER=fast` on 9f05055; fast amplitude, design review R14) | | | | | |
| target | 0.18 to 0.40 | | within 1.9 ps | at most 1.0 ps | lift at least 0.9 vdd, pulse 30 to 40 ps at typ | |

The oscillator at typical, from `python3 benches/osc.py --corner typ` on 9d2120b (schematic;
the same bench as `make osc`, with the drift runs that are now `make drift`). The start-up run
begins from a 20 ns supply ramp with every capacitor discharged.

| figure | value | limit |
|---|---|---|
| output range reached by the bands | 5.784 to 7.004 GHz | 6.272 to 6.528 GHz |
| smallest band overlap | 3.72 band steps | at least 0.25 |
| settling from the supply's 95 % point into 15 % of 1.23 V | 290.8 ns (the tank starts about 230 ns in) | at most 300 ns |
| tank amplitude over the last 20 ns of the 338 ns record, still ringing down | 1.283 V differential peak | within 15 % of typical |
| thin-oxide stress, largest pair of terminals | 1.248 V (outbuf's input device) | at most 1.32 V |
| core and amplitude loop power over the same 20 ns | 10.05 mW (9.69 mW settled, `make osc` on fae6e92) | 8.5 mW planned |

At slow the tank does not start and at fast it settles about 22 % high (`make osc` on fae6e92).
Thirteen attempts at the core and its amplitude loop are recorded in `doc/failures.md`. A
start-up pull-up on the pair's gate bias (attempt 6) brings the typical start from the ramp to
190 ns without moving the settled point; it sits on the branch `afl-startup` until the loop has
been run on it.

Two findings set the next work. First, the kick: the same injection network on a linear tank
kicks about 0.4 ps, so most of the 1.73 ps is the core turning the pulse's amplitude dip into
phase, which the core's redesign has to cut (three attempts in `doc/failures.md`). Second, the
null: a window switch conducts harder while it pulls its hold node down than while it pulls it
up, so the centre detector balances with the tank crossing early of the pair's conduction
centroid, 3.7 ps in the loop. The spur is read in the transistor run, whose tank after 60 cycles
still sits 3.9 ps early of the pulses, because the bang-bang tracking loop moves `vt` by about
0.08 mV a cycle; there the sawtooth is about k + 0.173 x 3.9 = 2.4 ps.

The power of every analog block at typical, from each block's own bench (schematic):

| block | power at typ | bench |
|---|---|---|
| vco_core, coil, amplitude loop | 9.69 mW | `make osc` |
| vbias with its five outputs | 0.24 mW | `benches/blocks/vbias.py` (first cut) |
| inj | 1.07 mW | `benches/blocks/inj.py` |
| detector | 0.26 mW | `benches/blocks/detector_cell.py` |
| sampler (early) | 0.04 mW | first-cut detector bench |
| cp_lpf | 0.09 mW | `benches/blocks/cp_lpf.py` (first cut) |
| div2_cml | 1.51 mW | `benches/blocks/dividers.py` (first cut) |
| tspc_div8 | 0.15 mW | same |
| tspc_div4 | 0.02 mW | same |
| outbuf | 2.82 mW | `benches/blocks/outbuf.py` (first cut) |

## Plots

`doc/plots/settling_typ.png` shows the loop's two settling runs at typical: the phase error
falls to the detector's null within about 40 cycles, and `vt` then sweeps about 1.5 mV in the
bang-bang loop's limit cycle. `doc/plots/tuning_typ.png` shows the tank frequency of every band
at both ends of the tuning range at typical. Both are generated by the scripts beside them
(`settling.py` and `tuning.py`) from the logs of the `make loop` and `make osc` runs that the
table names.

## Open items

Everything the specification asks for that is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. That includes the logic, the model, the drawn
`vco_core`, the four planted faults and every row not yet met at every corner. Of the plan's
injection targets, beta (0.173 at typical against 0.18), the sawtooth (1.57 ps against 1.0 ps),
the gate lift (0.895 vdd against 0.9) and the centre detector's own offset and power (10 mV
3 sigma and 0.26 mW against 3 mV and 0.1 mW) are missed, each recorded in `doc/failures.md`.
The injector's logic overshoots the rails at fast (up to 1.39 V across a thin-oxide device, none
of them on the tank), and so does the detector's (1.365 V).

## Use

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make loop` | runs the closed loop at typical (`CORNER=slow` or `fast` for the others) and prints its figures |
| `make test` | the project's own unit tests, then the whole `signoff run signoff/altinject.toml` |

Other targets run one bench at one corner while designing: `make osc`, `make detector`,
`make injection` (about 1.8 CPU hours a corner) and `make blocks`, each with
`CORNER=typ|slow|fast`. `make drift` runs the osc bench at typical and then one fixed code
at -40 and 100 C and at 1.14 and 1.26 V, with the varactor's reach against the search residual
and that drift (about 600 CPU s more than the bench, so the sign-off run leaves it out).

The project needs these tools, which the `chip` machine carries: ngspice 45 with the PDK's
OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the
project's sign-off command. `signoff run` compares the project's copy of the locked limits
itself, runs every bench at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The whole `signoff run` is to stay within 3 CPU hours. In CI on 6de7df6 it took about 4.3
CPU hours (the loop bench 7074 s at typical, the detector's 30 mismatch samples about 6200 s,
the osc bench 719, 548 and 803 s at typical, slow and fast); this is missed and listed as
`review_R24_cpu_budget`. The branch `loop-budget` holds a loop bench whose settling runs stop at
their test and whose transistor run is fourteen cycles; together with `afl-startup` it locked at
typical outside CI in 5324 CPU s (`python3 benches/loop.py --corner typ` on f82c4e0, branch
`verified-typ`), still over 20 CPU minutes a corner, and it has not yet run at slow, at fast or
in CI.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit a file |
| `levels/` | `vco`, `afl` and `altinject` levels with wire loads |
| `benches/` | signoff benches (`osc.py`, `detector.py`, `loop.py`), the injection bench (`injection.py`) and the decks around the top level that they share (`toplevel.py`) |
| `benches/blocks/` | block testbenches used while designing |
| `benches/behavioural/` | models used only by benches (the loop's fitted oscillator and dividers) |
| `measure/` | waveform and lock measurements shared by the benches |
| `tests/` | unit tests of every measurement, on synthetic signals |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
