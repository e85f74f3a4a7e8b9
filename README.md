# altinject

altinject is a 6.4 GHz injection-locked clock multiplier for the transmit clock of a 12.8 Gb/s
half-rate serial link, on IHP SG13G2 at 1.2 V. It multiplies a 392 to 408 MHz reference by 16
into a differential clock of 6.272 to 6.528 GHz. A Class-C LC oscillator with no tail device is
realigned at every rising reference edge by a short pulse on an NMOS pair that pulls both tank
nodes toward ground, and an amplitude feedback loop sets the pair's gate bias, which forces
start-up at every corner and holds the pair at the edge of triode. A slow tracking loop, driven
by two samplers and a bang-bang charge pump, keeps the free-running frequency on 16 times the
reference so that each realignment stays small.

```
                      +---------------------------- vco ----------------------------+
 ref --50R--> inj --injp------> injection pair   Class-C pair   bank b[5:0]         |
               |  \            varactor (vt)     coil_pi        amplitude detector  |
               |   sck_c, sck_e                      |  va              ^ vgb       |
               |      |                              |  +---> afl ------+           |
               |      v                              +------------------------------+
               |   sampler x2 (tp, tn) --sign_c, sign_e--> cp_lpf --vt--^     |  tp, tn
               |                                                              |
             refo --> tspc_div4 --> d4 (logic clock)      div2_cml --> tspc_div8 --> d16
                                                           outbuf --> op, on (60 fF each)
   vbias: bias currents, vb (vdd less one threshold), vmid (tuning preset)
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices, one file a cell in
`cells/`. The levels above them (`levels/vco.spice`, `levels/afl.spice`,
`levels/altinject.spice`) hold the wiring and the estimated wire loads. The logic, the
real-number model and the drawn oscillator core are not built yet (see below).

## Results

Figures are from the schematic with estimated wire loads, at the typical corner (tt, 1.2 V,
27 C), unless the table says otherwise. Each names the run that made it.

The loop does not lock yet. The injection pair that the plan sized for a beta of 0.25 saturates
at the tank's zero crossing and only dips the common mode, so beta is about 0.03 (design review
R10). A pair across the tank with boosted gates is proposed and has been reviewed, and its open
faults are listed in the design review. Until it is built, every figure defined in lock stays open.

| figure | value | limit | run, source |
|---|---|---|---|
| output range reached by the bands | 5.809 to 7.052 GHz | 6.272 to 6.528 GHz | `signoff run`, bench `osc` at typ, schematic |
| smallest band overlap | 3.69 band steps | at least 0.25 | same |
| oscillator gain at code 32 | -123.8 MHz/V | | same |
| settled tank amplitude | 1.227 V differential peak | | same |
| settling from zero swing | 108 ns | at most 300 ns | same |
| thin-oxide stress, largest pair of terminals | 1.259 V | at most 1.32 V | same |
| core and amplitude loop power | 9.76 mW | | same |
| oscillator at slow | no start-up | starts at every corner | bench `osc` at slow, schematic |
| oscillator at fast | 1.49 V, 21 % above typical, 1.43 V stress | within 15 %, 1.32 V | bench `osc` at fast, schematic |
| sampler offset, 3 sigma over 30 mismatch samples | 2.08 ps (mean 0.08 ps) | at most 3 ps | bench `detector` at typ, schematic |
| aperture to pulse-centre skew | -0.45, +0.41, +0.33 ps at typ, slow, fast | 1.5 ps budget | `benches/detector.py`, schematic, no mismatch |
| aperture skew under mismatch | sigma 3.1 ps over 30 samples | 1.5 ps budget | bench `detector` at typ, schematic |
| injection strength beta | 0.031 | about 0.25 | `benches/injection.py` at typ, schematic |
| closed loop | not locked (`locked = 0`); after 75 reference cycles both settling starts are still moving, at 3.9 and 2.9 ps of phase error | locked | bench `loop` at typ, settling run (fitted oscillator model, transistor injector, samplers and pump) |
| early/late decisions against the tank's phase | 9 of 10 match, the other at the slip | | bench `loop` at typ, transistor run |
| tank cycles a reference cycle, d16 edges | 16 in each of the last 10 cycles, 10 edges | 16 | bench `loop` at typ, transistor run |
| output swing and duty cycle | 563 mVpp, 50.03 % | at least 400 mV, 48 to 52 % | bench `loop` at typ, transistor run, out of lock |
| supply power, every analog block | 15.15 mW | at most 16 mW in lock | bench `loop` at typ, transistor run, out of lock (printed as `unlocked_power_mw`) |
| CPU time of the loop bench at typ | 3660 s (1571 s of wall time on 8 cores) | | bench `loop` at typ |

The power of every analog block at typical, from each block's own bench (schematic), adds up to
about 15.4 mW against the 16 mW limit, and the loop's transistor run draws 15.15 mW out of lock.
The core and its amplitude loop take 9.8 mW of it, against 5.4 mW planned. Power in lock is not
measured because the loop does not lock.

| block | power at typ | bench |
|---|---|---|
| vco_core, coil, amplitude loop | 9.76 mW | `osc` |
| vbias with its five outputs | 0.24 mW | `benches/blocks/vbias.py` |
| inj | 0.78 mW | `benches/detector.py` |
| sampler, each of two | 0.04 mW | `benches/detector.py` |
| cp_lpf | 0.09 mW | `benches/blocks/cp_lpf.py` |
| div2_cml | 1.51 mW | `benches/blocks/dividers.py` |
| tspc_div8 | 0.15 mW | `benches/blocks/dividers.py` |
| tspc_div4 | 0.02 mW | `benches/blocks/dividers.py` |
| outbuf | 2.82 mW | `benches/blocks/outbuf.py` |

The block benches also give the output buffer's swing (634 mVpp at typ, 456 mVpp at its worst
corner, duty cycle 49.97 to 49.99 %), the pump's currents (0.47 to 0.49 uA, 4 % up/down
mismatch at typ, 32 mV/us and 0.6 mV steps) and the dividers' ranges (div2_cml divides up to
7.8 GHz at slow and 11 GHz at typ). The datasheet (`doc/datasheet.md`) has the ports and the
block figures.

## Plots

`doc/plots/tuning_typ.png` shows the tank frequency of every band at both ends of the tuning
range, at typical, from the osc bench's band table (schematic). `doc/plots/settling_typ.png`
shows the loop's settling run at typical. Both are generated by the scripts beside them
(`tuning.py` and `settling.py`) from the benches' logs of the `signoff run` that the table above
names.

## Open items

Everything the specification asks for that is not met or not built yet is listed, with its
reason, in `signoff/pending`, which CI prints. That includes the logic, the model, the drawn
`vco_core`, the four planted faults and every row not yet met at every corner.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make loop` | runs the closed loop at typical (`CORNER=slow` or `fast` for the others) and prints its figures |
| `make test` | the project's own unit tests, then the whole `signoff run signoff/altinject.toml` |

Other targets run one bench at one corner while designing: `make osc`, `make detector`,
`make injection`, each with `CORNER=typ|slow|fast`.

The project needs these tools, which the `chip` machine carries: ngspice 45 with the PDK's
OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the
project's sign-off command. `signoff run` compares the project's copy of the locked limits
itself, runs every bench at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells, one SPICE subcircuit a file |
| `levels/` | `vco`, `afl` and `altinject` levels with wire loads |
| `benches/` | signoff benches (`osc.py`, `detector.py`, `loop.py`) and own benches (`injection.py`) |
| `benches/blocks/` | block testbenches used while designing |
| `benches/behavioural/` | models used only by benches (the loop's fitted oscillator and dividers) |
| `measure/` | waveform and lock measurements shared by the benches |
| `tests/` | unit tests of every measurement, on synthetic signals |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
