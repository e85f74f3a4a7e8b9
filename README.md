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

RESULTS_TABLE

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
