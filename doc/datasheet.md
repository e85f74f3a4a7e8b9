# altinject datasheet

altinject multiplies a 392 to 408 MHz reference by 16 into a 6.272 to 6.528 GHz differential
clock on IHP SG13G2 at 1.2 V within 5 %, from -40 to 100 C. A Class-C LC oscillator with no tail
device sets its own gate bias through an amplitude feedback loop, a pulse at every rising
reference edge shorts its tank through a thick-oxide pair with lifted gates and so realigns it,
and a bang-bang tracking loop keeps its free-running frequency on 16 times the reference.

Every figure here is from the schematic with estimated wire loads and names the run that made
it. Nothing is extracted yet, and the logic and the real-number model are not built. The loop
locks at typical; the README's table gives the figures in lock.

## Top level

`levels/altinject.spice`, subcircuit `altinject`.

| port | direction | meaning |
|---|---|---|
| ref | in | reference, 392 to 408 MHz, 0 to vdd through 50 ohm |
| op, on | out | CML clock at 16 times the reference, 60 fF load each; op is in phase with `tp` |
| b5 to b0 | in | bank code; a 1 adds capacitance, so code 0 is the highest frequency |
| inj_en | in | injection on; latched while the reference is low |
| cp_en | in | pump on; 0 holds `vt` |
| pre | in | ties `vt` to `vmid` and stops the pump; overrides `cp_en` |
| acq | in | 1: the pump follows `up_acq` and `dn_acq` instead of the detectors |
| up_acq, dn_acq | in | pump steps during acquisition, active high |
| sign_c, sign_e | out | centre detector and early sampler decisions, held until the next decision |
| d16 | out | oscillator divided by 16, for the frequency counter and the watchdog |
| d4 | out | reference divided by 4, the logic clock |
| refo | out | buffered reference |
| vdd, vss | supply | 1.2 V |

In tracking, the pump drives `vt` up when `sign_c` XOR `sign_e` is 1 (tank early), because the
oscillator's frequency falls as `vt` rises.

## Cells

| cell | contents | notes at typ |
|---|---|---|
| vco_core | 120 um thick-oxide pair with 600 fF coupling, 6-bit binary cmim bank, AC-coupled MOS varactor (gate on `vt`, plates at vdd/6), 100 um thick-oxide injection pair across the tank with its gates on `injg` (1.7 pF from `injp`, 750 ohm to vdd), two 10 um window switches onto the hold nodes `hp` and `hn`, trough-sampling amplitude detector | bands 5.78 to 7.00 GHz, -121 MHz/V at code 32 (`make osc`) |
| coil_pi | 0.5 nH and 1.70 ohm a half, 20 fF and 400 ohm to ground at each end | Q 11.03 and 1.014 nH at 6.4 GHz |
| opamp_rr | complementary input pairs with tail steering, folded cascode, class-A output | 63.5 to 65.8 dB, 44 to 62 MHz, 0.12 mW |
| vbias | beta multiplier summed with a Vgs/R reference, both with start-up | 20.3 uA an output, `vb` 0.43 V, `vmid` 0.60 V |
| inj | reference receiver, enable latch, skewed edge stages, NAND pulse former and a 110 um / 48 um output inverter, early clock one stage from the receiver, centre clock through an RC delay | pulse 34 ps at half supply, 0.955 vdd peak, 205 ps after the edge, 1.07 mW (`benches/blocks/inj.py`) |
| detector | thick-oxide preamplifier on `hp`/`hn` and a thin-oxide second stage with offsets stored during the hold reset, StrongARM on `sck_c`, thick-oxide hold reset, set/clear latch | 558 ps to decide, 10 mV 3 sigma over 30 samples, 0.26 mW (`benches/blocks/detector_cell.py`) |
| sampler | early quadrant sampler: 12 fF coupling to a thin-oxide track-and-hold, PMOS-input StrongARM, NOR latch | decision 0.45 ns after the aperture |
| cp_lpf | XOR and mode gates, cascoded 0.48 uA bang-bang pump, 1.5 kohm and 14.3 pF filter, preset switch | 32 mV/us, 0.6 mV step, preset in 137 ns |
| div2_cml | AC-coupled CML latches without tail, differential converter to CMOS | divides 2 to 11 GHz |
| tspc_div8 | three TSPC stages | 2 to 4.25 GHz in |
| tspc_div4 | two TSPC stages | up to 3.2 GHz in |
| outbuf | two CML stages, AC-coupled, 375 and 250 ohm loads | 634 mVpp, 2.82 mW |

The `afl` level (`levels/afl.spice`) holds a unity-gain buffer, the subtractor giving
1.95 `va` - 1.95 `vb` with 100 kohm resistors, a 40 kohm, 1 pF low-pass onto `vgb`, and a
start-up pull-up: a thick-oxide device senses `va`, which sits near vdd only with no swing, and
turns on a 4u/1u PMOS that holds `vgb` at vdd until the first swing. The `vco` level holds the
core, the coil, the amplitude loop and the wire loads.

## Benches

| bench | command | what it gives |
|---|---|---|
| osc | `make osc CORNER=typ` | bands from the tank's admittance at every code and both tuning ends, scaled by four transients; start-up and settling from zero swing; stress over every thin-oxide terminal pair on or beside the tank |
| detector | `make detector` | the centre detector's null and the early aperture against the pair's conduction centroid, by successive-approximation trackers on a stiff tank |
| injection | `make injection` | beta, the constant kick and the window detector's null in periodic lock at four detunings |
| loop | `make loop` | the transistor oscillator fitted at the amplitude loop's equilibrium, the model fitted to it, two probes with the pump held for the resting `vt`, settling runs from 0.2 and 0.3 of a period that stop at their test, and a transistor run of eleven cycles, ten judged |
| loop with agreement | `make loop-agreement` | adds a start preset 0.02 % away and compares the settled phase errors |
| blocks | `make blocks CORNER=typ` | each block on its own with its real source and load |

The osc, detector, injection and loop benches print their CPU time as `cpu_s`.
