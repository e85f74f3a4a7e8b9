# altinject datasheet

altinject multiplies a 392 to 408 MHz reference by 16 into a 6.272 to 6.528 GHz differential
clock on IHP SG13G2 at 1.2 V within 5 %, from -40 to 100 C. A Class-C LC oscillator with no tail
device sets its own gate bias through an amplitude feedback loop, a pulse at every rising
reference edge shorts its tank through a thick-oxide pair with lifted gates and so realigns it,
and a bang-bang tracking loop keeps its free-running frequency on 16 times the reference within
the varactor's reach.

Every analog figure here is from the schematic with estimated wire loads and names the run that
made it. Nothing is extracted yet. The control logic is built and runs in its testbench around
real-number block models at their default parameters; the models are not yet fitted to the
transistor benches. In CI on b89583c no corner meets the loop bench's lock test, because the
tank reaches the decisions' turn too slowly on the whole top level; the README's table gives the
figures of its runs at every corner. The centre detector's offset is -1.76 to +1.87 ps (mean
less and plus 3 sigma over 30 mismatch samples at typical, CI on b89583c). Thin-oxide devices in
the dividers, pump, early sampler, injector and detector see up to 1.58 V at fast, over the
1.32 V limit (loop bench, CI on b89583c).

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
| vco_core | 150 um thick-oxide pair with 600 fF coupling, no fixed capacitor, 6-bit binary cmim bank with each switch two thin-oxide devices in series (plates and middle at 0.43 vdd when off), loss bit (150 fF a side with its plates at 0.35 V and a 12 um thick-oxide switch driven from `vls`), MOS varactor coupled through 110 fF (gate on `vt`, plates at 0.35 V), 100 um thick-oxide injection pair across the tank with its gates on `injg` (1.7 pF from `injp`, 750 ohm to vdd), two 10 um window switches onto the hold nodes `hp` and `hn`, trough-sampling amplitude detector with a 5 ns release (0.25 pF, 20 kohm) | bands 5.84 to 6.95 GHz, -96 MHz/V at code 32 (osc bench, CI on 09d2a12) |
| afl | integrating transconductor with a tail that `inj_en` cuts about 40 times, replica break point, two gate-bias followers, loss drive; ports `va vb inj_en vgb vls ib1 ib2 vdd vss` | full speed 69.7 uS and 5.5 mV/ns, slow 2.41 uS and 0.14 mV/ns, bump of `u` at most 0.15 mV (`benches/blocks/afl.py`, dev run) |
| coil_pi | 0.75 nH and 2.38 ohm a half, 25 fF and 330 ohm to ground at each end | Q 11.05 and 1.539 nH at 6.4 GHz |
| vbias | beta multiplier summed with a Vgs/R reference, both with start-up | 20.3 uA an output, `vb` 0.43 V, `vmid` 0.60 V |
| inj | reference receiver, enable latch, skewed edge stages, NAND pulse former and a 110 um / 48 um output inverter, early clock one stage from the receiver, centre clock through an RC delay | pulse 34 ps at half supply, 0.955 vdd peak, 205 ps after the edge, 1.07 mW (`benches/blocks/inj.py`) |
| detector | thick-oxide preamplifier on `hp`/`hn` and a thin-oxide second stage with offsets stored during the hold reset, StrongARM evaluating from `sckd` (about 0.2 ns after `sck_c`) until `sckl`, thick-oxide hold reset and offset storage while `sckl` is high, set/clear latch | null within -1.76 and +1.87 ps (mean less and plus 3 sigma over 30 samples, detector bench in CI on b89583c); the cell bench decides 554 ps after `sckd` at typical, 388 ps before `sck` falls, but its hold reset leaves 28.5 mV at the next window against 1 mV (`benches/blocks/detector_cell.py`, schematic, not in CI) |
| sampler | early quadrant sampler: 8 fF coupling into an 11 fF divider biased at 0.44 to 0.54 V, thin-oxide track-and-hold, PMOS-input StrongARM, NOR latch | 0.039 mW, aperture 40.5 ps before the clock (`benches/blocks/sampler.py`) |
| cp_lpf | XOR and mode gates, cascoded 0.48 uA bang-bang pump, 1.5 kohm and 14.3 pF filter, preset switch | 32 mV/us, 0.6 mV step, preset in 137 ns |
| div2_cml | CML latches without tail, clock gates coupled through 4u x 4u cmim (0.46 to 0.53 of the swing), 95 ohm supply resistor, converter to CMOS with `qb` an inverter on `q` | equal loads, started by an `.ic` wherever a deck presets its state; divides 2 to 11 GHz, 1.16 mW at typical (`benches/blocks/dividers.py`, schematic, dev run on the divider code that main holds since 35c4ad1) |
| tspc_div8 | three TSPC stages | 2 to 4.25 GHz in |
| tspc_div4 | two TSPC stages | up to 3.2 GHz in |
| outbuf | one CML stage, input coupled through 4.4u x 4.4u cmim into the pair's gates (about 0.65 of the swing), 250 ohm loads | 727 mVpp, 1.44 mW (`benches/blocks/outbuf.py`) |

The `afl` cell (`cells/afl.spice`) regulates the amplitude with one integrator over two
actuators. A weak-inversion transconductor (6 uA tail, about 70 uS) compares `va` with a
reference made from vdd, `vb` and ground and integrates onto `u`, a 1 pF capacitor to vdd with a
10 kohm zero, so `u` starts at the rail with the supply and no swing holds it there. While
`inj_en` is high a switch leaves about 0.15 uA of the tail, so the transconductance falls 25 to
32 times and the slew 34 to 42 times over the corners, and the change of speed moves `u` by at
most 0.27 mV (`benches/blocks/afl.py`, schematic). A 6 um
thick-oxide replica of the pair at 11 uA/um sets the break point `vbp`. Two followers, one on `u`
and one on `vbp`, drive `vgd` through their own PMOS outputs against one 20 uA sink, so the gate
bias `vgb` (behind a 2 kohm, 0.5 pF filter) is the higher of the two. Below the break point a
degenerated pair turns `vbp - u` into `vls = K (vbp - u)` with K near 4.3 (120 kohm load), which drives the loss
bit. The gain aimed at is 5, the ratio of the amplitude's slopes against `vgb` (1.9 V/V) and
against `vls` (-0.35 V/V) at fast (`make ampmap`, dev runs); DC sweeps of the level gave 4.3. The tail caps the integrator's slew at 6 mV/ns, so `vls`
moves at most about 30 mV/ns. There is no preset, latch or second integrator. The `vco` level holds
the core, the coil, the amplitude loop and the wire loads.

## Benches

| bench | command | what it gives |
|---|---|---|
| osc | `make osc CORNER=typ` | bands from the tank's admittance at every code and both tuning ends, scaled by four transients; start-up and settling from zero swing; stress over every thin-oxide terminal pair on or beside the tank |
| detector | `make detector` | the centre detector's null and the early aperture against the pair's conduction centroid, by bisection searches on a stiff tank that allow for the detector's memory of its last input |
| injection | `make injection` | beta, the constant kick and the window detector's null in periodic lock at four detunings |
| loop | `make loop` | the transistor oscillator fitted at the amplitude loop's equilibrium, the model fitted to it, two probes with the pump held for the resting `vt`, settling runs from 0.2 and 0.3 of a period that stop at their test, two runs of the transistor oscillator and injector with the integrator held (tank at the decisions' turn, and slipping) for the amplitude detector's move under injection, and a transistor run at 50 points a cycle with the integrator preset from the injected run's move: pump and integrator held while the tank recovers from its kick, the integrator moved until the detector reads its free-running rest and the tank placed 0.5 ps from the turn, then live, judged over its last ten live cycles, with the worst thin-oxide stress over every device of the top level across them |
| loop with agreement | `make loop-agreement` | adds a start preset 0.02 % away and compares the settled phase errors |
| blocks | `make blocks CORNER=typ` | each block on its own with its real source and load |

The osc, detector, injection and loop benches print their CPU time as `cpu_s`.

## Control logic

`rtl/altinject_ctrl.sv`, synthesisable SystemVerilog, one module a file in `rtl/`.

| port | direction | clock | meaning |
|---|---|---|---|
| rst_n | in | | asynchronous reset, released on each clock's second edge |
| refo | in | | buffered reference; its falling edge is `clk_ref`, which retimes the signs |
| clk_lg | in | | reference / 4 (`d4`), clocks the sequencer, lock detector and registers |
| clk_d16 | in | | oscillator / 16 (`d16`), clocks the frequency counter (both edges) and the watchdog |
| sign_c, sign_e | in | clk_ref | centre detector and early sampler decisions |
| band[5:0] | out | clk_lg | bank code |
| inj_en, cp_en, pre, acq | out | clk_lg | injection on, pump on, tuning preset, pump driven by the frequency detector |
| up_acq, dn_acq | out | clk_ref | pump steps during acquisition; `up_acq` raises `vt`, which lowers the frequency |
| locked, lol, cal_fail | out | clk_lg | status, also in STATUS; `lol` is sticky |
| sclk, cs_n, mosi | in | sclk | SPI, mode 0, up to 10 MHz |
| miso | out | sclk | SPI data, 0 while `cs_n` is high |

Either watchdog clears `locked`, drops `inj_en`, `cp_en` and `acq` and raises `pre`. The
reference watchdog runs in `clk_d16` and acts about 80 ns after the last `clk_lg` edge, without
waiting for `clk_lg`. A stopped oscillator is seen when the running count window gets no done
toggle, within 48 `clk_lg` cycles. Count windows run in every state but the band search, so
both watchdogs and FCOUNT stay current.

### Sequence

| state | code | inj_en | cp_en | pre | acq | leaves when |
|---|---|---|---|---|---|---|
| idle | 0 | 0 | 0 | 1 | 0 | enable is set |
| power-up wait | 1 | 0 | 0 | 1 | 0 | 32 `clk_lg` cycles have passed |
| band search | 2 | 0 | 0 | 1 | 0 | seven count windows of 128 `clk_lg` cycles: six approximation steps from the top bit and the other neighbour of the crossing; the nearer code is kept, and a count error above the search tolerance fails the try |
| acquisition | 3 | 1 | 1 | 0 | 1 | no wrap for 128 reference cycles and the hand-over steps done; 4096 `clk_lg` cycles fail the try |
| tracking | 4 | 1 | 1 | 0 | 0 | four lock windows in a row within the lock tolerance, no wrap, and the phase monitor's last window within its limits; a bad window, a wrap, or 512 `clk_lg` cycles without lock return to acquisition, and the fourth such return fails the try |
| locked | 5 | 1 | 1 | 0 | 0 | a window off by more than the lock tolerance, or a wrap: `lol`, then a new search if auto-recalibration is on, else tracking |
| hold | 6 | 0 | 0 | 1 | 0 | a watchdog fired in any state from power-up to lock; `lol` is set, and a new search starts when both clocks run, always before the first lock and after it only if auto-recalibration is on |
| cal_fail | 7 | 0 | 0 | 1 | 0 | the third failed try; a restart, or enable cleared and set again, leaves it |

A band found at one temperature does not hold over the whole temperature range. The varactor
covers only part of a fixed code's drift from -40 to 100 C, so a temperature change after lock
sets `lol`, and only auto-recalibration starts a new search.

A wrap is three quadrant steps of (`sign_c`, `sign_e`) in the same direction, three quarters of
a cycle of slip with the early edge at a quarter period. A locked tank crosses at most the two
boundaries next to its crossing, and with the early edge at 0.43 of a period both lie inside the
hold range, so hand-over steps and tracking make no wrap. Each wrap flips a toggle that `clk_lg`
compares with its last value, so the lock detector sees every wrap, however close together.
Each wrap in acquisition sets the pump's direction against the rotation and reloads the hand-over
count, so after the last wrap the pump goes on by that many reference cycles, about half the hold
range, before it stops.

Lock also needs the phase monitor's last window of the run within both of its limits (the CFG
alarm fields), because a tank that acquisition hands over with no wrap can still be pulling in
while its counts are already exact. Tracking whose phase never settles, for a tank that the pump
cannot reach and injection alone holds, returns to acquisition after 512 `clk_lg` cycles, so the
try fails and the sequence ends in `cal_fail`.

### Registers

SPI frames are 40 bits, most significant first: a read bit (1 to read), a 7-bit address and 32
data bits. A write is taken on the 40th rising edge of `sclk` and reaches the logic once `cs_n`
is high again: CTRL, CFG and a count of restarts are held in the `sclk` domain and copied whole
into `clk_lg` in every cycle between frames. Read data leaves `miso` from the 9th rising edge.
STATUS, FCOUNT and PHMON are copied from `clk_lg` between frames and hold still while `cs_n` is
low. With the reference stopped they hold their last values, except that the reference
watchdog, synchronised by the command byte, forces STATUS to show no lock, `lol` and the
reference stopped. The CFG fields that `clk_ref` uses (hand-over steps, lock window) cross
unsynchronised and must be written with enable at 0.

| address | register | access | reset | fields |
|---|---|---|---|---|
| 0 | CTRL | rw | 0x00000101 | [0] enable, [1] auto-recalibrate, [2] band override, [8:3] band value, [9] injection override, [10] injection value, [11] pump override, [12] pump value, [13] restart (reads 0), [14] clear `lol` (reads 0) |
| 1 | CFG | rw | 0x1C800D57 | [3:0] search window, log2 `clk_lg` cycles (7), [7:4] lock window, log2 `clk_lg` cycles (5), [9:8] lock tolerance in counts (1), [13:10] search tolerance in counts (3), [23:14] hand-over pump steps (512), [27:24] early/late alarm at an absolute sum of 8 times this a window (12), [31:28] wrap alarm at this many wraps a window, 0 off (1) |
| 2 | STATUS | ro | live | [0] locked, [1] lol (sticky), [2] cal_fail, [6:3] state, [12:7] band, [13] reference alive, [14] oscillator alive, [15] phase alarm (sticky), [17:16] failed tries since the last lock (3 with `cal_fail`) |
| 3 | FCOUNT | ro | 0 | [15:0] last count of `clk_d16` half periods, [16] self-test pass (within the lock tolerance of 8 counts a `clk_lg` cycle), [20:17] that window's log2 length |
| 4 | PHMON | ro | 0 | [15:0] early/late sum over the last lock window in reference cycles (signed), [23:16] wraps in it, [31:24] wraps since reset, up to that window's end; a window cut short by leaving tracking is reported as it stands |

Restart and enable clear `lol`, `cal_fail` and the tries, and CTRL bit 14 clears `lol` alone; a STATUS read leaves it set. While the injection or pump override is set, acquisition is held at its start and tracking or lock returns to acquisition without `lol`, so `locked` never rises with an override set. The band search takes each count two `clk_lg` cycles after the counter's done, behind the reference watchdog's synchroniser, so no count window open during a reference stop is used. The phase alarm is armed by the first
lock after a restart or enable, which clear and disarm it, and judges each window once.

### Logic bench

`make logic` compiles the logic with the block models and runs each case in Icarus, then the
reset test, which checks every output of `altinject_ctrl` at each edge of the three clocks from
reset until the search starts. The models (`model/`, one block a file) read their parameters
from a file of `name value` lines; `model/default.params`, written by
`model/default_params.py`, holds defaults at typical taken from the block benches. Times below
are from the model at these defaults (`make logic`), not from transistors. The testbench counts
the tank's slips from its phase at each pulse, and every case ends with two checks on them: no
rise of `locked` with a slip inside its four lock windows (512 reference cycles), and `locked`
low within 64 reference cycles of a slip in lock.

| case | what it checks | result |
|---|---|---|
| cold_392, cold_400, cold_408 | cold start at each reference: chosen code the nearest to within one count and within half a step and one count, `locked` within 20 us, held for 2 us with no phase alarm | locked at 12.30, 15.02 and 11.81 us |
| midway | target 0.8 of a step from code 31 toward code 30, so the approximation's last trial is the far code and only the final comparison finds the near one | code 30, locked at 12.20 us |
| out_of_reach | 460 MHz: `cal_fail` after three tries, injection never on, STATUS shows three tries | `cal_fail` at 26.85 us |
| ref_stops, osc_stops | a clock stops in lock: `locked` clears, `inj_en` and `cp_en` drop, `pre` rises, `lol` set; STATUS read while the reference is stopped, FCOUNT with no self-test pass while the oscillator is | both pass |
| gate_jitter | `clk_d16` on the gate's launching edge with 3 ps rms jitter | 1 of 12 lock windows one count off, locked at 12.30 us |
| phase_slip, recalibrate | a 0.5 % reference step for 0.3 us in lock: `lol` sticky, wraps counted, phase alarm; with auto-recalibration (at 392 MHz, where the search's first bit is kept) a new search, the nearest code and lock | both pass |
| lead_012, lag_012, lead_043, lag_043 | early edge at 0.12 and 0.43 of a period, acquisition from 0.22 % fast and 0.09 % slow, hand-over within 5 ps of a crossing | hand-over within 1.7 ps, lock held for 4 us |
| slip_one, slip_two | one and two extra `clk_d16` edges in lock | one accepted, two set `lol` |
| reset_in_search | reset mid-search: outputs at their reset values, a new lock within 20 us | locked 15.34 us after release |
| registers | reset values, read-back of CTRL and CFG, read-only STATUS, FCOUNT and PHMON, overrides, enable, then restart alone in lock | locked 15.27 us after the restart |
| reference_steps | lock at 400 MHz with auto-recalibration off, then reference steps of -0.5, +0.4, -0.3, +0.35 and -0.4 %, each from the last and 1 us after the last lock: the tank slips and `locked` falls, no lock before a new acquisition, locked again within 20 us and held for 1 us with no slip | locked again 9.03, 7.53, 6.05, 6.41 and 7.92 us after the steps |
| on_band_043 | early edge at 0.43 of a period and the reference on band 27's own frequency over 16 (399.378875 MHz), with the cold-start checks | locked at 14.30 us, 2 wraps read in acquisition |
| in_hold_005, in_hold_010, in_hold_015 | 399.399, 399.4188 and 399.439 MHz, where band 27 is inside the hold range, so acquisition sees no wrap and hands over 12.9 to 16.9 ps late; the cold-start checks, with no phase alarm | each locked at 12.57 us |
| vt_at_floor | 399.4188 MHz with the pump's floor at 0.58 V, above the 0.554 V that band 27 needs: never locked, `cal_fail`, injection off | `cal_fail` at 97.19 us |
| search_stop_early, _middle, _last, _after at 392, 400 and 408 MHz | the reference stopped for 5 us at the first trial, the fourth, the final comparison and just after the search: a fresh search when it returns, the nearest band, no count over the search tolerance taken, `lol` set and held, lock | all 12 lock 11.65 to 15.63 us after the return on bands 33, 27 and 20, largest count taken 1059 |
| inj_override, pump_override, override_in_lock | an injection or pump override written during acquisition, or in lock, then cleared: no `locked` with `inj_en` or `cp_en` low, no tracking state under the override, lock after the clear | locked 1.71, 1.71 and 1.66 us after the clear |
| reset test | no unknown output from reset to the search | 0 unknown |

