# Design failures

Each entry gives what failed, why, and what was changed. Figures are from the schematic at the
corner named.

## Divider chain
- **No headroom for a tail source.** The lv NMOS threshold is about 0.5 V and the clock gates of
  `div2_cml` must stay at 0.65 V or below (thin oxide coupled from the tank). A current source
  under them had no headroom, so the clock switches go straight to vss and the idle current is
  set by a replica of the bias diode.
- **Divider stopped at slow.** With 1.3 kohm loads and clock switches at twice the diode, the
  latch swing at slow with a 0.84 V tank was 0.17 V. Loads went to 2.1 kohm and the switches to
  8 um (four times the diode).
- **Slow start in a noiseless run.** The symmetric divider sat in its balanced state and took
  2.3 ns to start from numerical noise. One latch load resistor is now 5 % longer, and it starts
  in the first cycle (0.3 ns). That offset was later taken out again, and the benches start the
  divider from an `.ic` instead (see the divider start without a built-in offset).
- **Self-biased inverter converter.** At slow the AC-coupled self-biased inverter had a gain of
  about one at its trip point, so `q` never switched. It was replaced by a differential amplifier
  with a current-mirror load and a 160 uA tail, followed by two inverters.
- **Weak output drive at slow.** `q` reached only 0.47 to 1.19 V and `tspc_div8` skipped edges. A
  2u/4u output driver and a larger amplifier tail fixed it. A 1.5u/3u first inverter overloaded
  the amplifier and was dropped.
- **Clock gate bias over 0.65 V.** With a 1.5u bias diode the gates reached 0.651 V at slow and
  cold. A 2u diode gives 0.624 V, and the converter tails were widened to keep 160 uA.
- **Edge counter at 3 GHz.** Output edges fell on input edges, and femtosecond differences gave
  counts alternating 3, 1, 3, 1. Period boundaries now sit midway between input edges, with a test.

## Charge pump and output buffer
- **Pump current moved with vt.** Without cascodes the down current rose from 0.48 to 0.60 uA over
  vt whatever the length (2 to 8 um), because weak-inversion output conductance barely improves
  with length. The 2 uA leg feeding the PMOS diode also ran 15 % high, so up and down differed by
  18 %. The down source and that leg are now cascoded from a resistor-fed bias, giving 4 % at
  typical and at most 7.3 % at any corner.
- **Up current strong when the sign flips every cycle.** A 2u by 2u up source coupled charge
  through its gate as its source node moved, so up ran 21 to 24 % stronger than down. A 1u by 1u
  device brings the imbalance within 8.6 % at every corner.
- **False imbalance from the time step.** At 50 ps trap steps the flipping-sign run showed an
  18 % imbalance that 20, 10 and 5 ps steps did not. Those decks use 10 ps.
- **Preset switch too weak at slow and cold.** At 0.6 V a 10u/20u switch measured 5.9 kohm and
  missed the preset window. It is now 30u/60u (0.87 kohm) on the filter capacitor's node, so the
  filter resistor does not slow it. The preset time assumes vmid comes from 2 kohm or less.
- **PWL times rounded.** Writing PWL times to four significant digits merged 30 ps edges after
  1 us. Times are written in ps.
- **Buffer swing short at slow process with best-case resistors.** With 200 ohm loads the swing
  at ss, 100 C and bcs passives was 392 mVpp. 250 ohm loads give 456 mVpp there.

## Injection strength
- **The injection pair to vss gives almost no injection.** The first cut put two thick-oxide NMOS
  from `tp` and `tn` to vss with their gates on the pulse. At the zero crossing both tank nodes
  sit near vdd, so both devices are in saturation (Vds of 1.2 V against an overdrive of about
  0.5 V) and draw the same current. They pulled the common mode down by about 50 mV and did not
  short the tank differentially: beta = 0.031 at typical against 0.25, and the loop did not lock.
  Fixed by the pair across the tank below.
- **Pair across the tank.** Two thick-oxide NMOS, one from `tp` to `tn` and one from `tn` to `tp`,
  with their gates on `injg`, which rests at vdd through rppd and is lifted by the pulse through
  cap_cmim. A first trial on the `vco` level alone (typical, code 30, 100 um in all, 1.2 pF
  coupling, an ideal 35 ps pulse at half height with 12 ps edges) locked with beta about 0.21 and
  a constant kick of about 3 ps, from the locked phase error at two tuning voltages against the
  free-running frequency there.
- **Most of the kick comes from the core.** The same injection network on a linear tank (the coil
  model, a fixed capacitance and a tanh limiter) gave beta 0.27 and a kick of 0.4 ps. Two
  oscillators side by side, one pulsed every 5 ns, showed about 1 ps of delay within a cycle of
  a pulse at the crossing and a further 1.5 to 2 ps over the next 3 ns, decaying with about 1 ns,
  the amplitude's recovery. The core turns the pulse's amplitude dip into phase.
- **Spur, attempt 1: gate-bias network of the pair.** Suspecting the 4.3 ns time constant of the
  5 kohm gate resistors and the 600 fF coupling, the resistors were cut to 1.5 kohm. The tail
  after a pulse was unchanged, so the gate network is not its cause. Reverted.
- **Spur, attempt 2: narrower pulse.** With an ideal pulse on the `vco` level (1.7 pF coupling),
  35, 30 and 25 ps at half height gave beta 0.237, 0.212 and 0.164 and kicks of 2.82, 2.15 and
  1.57 ps. The kick falls faster than beta, but at 30 ps, the narrowest the plan allows at
  typical, the sawtooth at the detector's null is still about 1.8 ps. The injector's pulse was
  cut from 40 to 34 ps at typical.
- **Spur, attempt 3: cross-coupling capacitors.** 600 fF to 1.2 pF (code 26 to stay in range)
  gave beta 0.21 and a kick of 3.8 ps, worse. Reverted. A 150 um pair moved the band out of the
  hold range at the same code and was not compared.
- **Lift below 0.9 vdd.** With 1.2 pF the divider of the coupling and the lifted pair's gate
  capped the lift at about 0.92 of a full-swing step, and a 40 ps pulse reached 0.903 vdd at
  typical and 0.88 to 0.90 at slow and fast. The coupling went to 1.7 pF, but the narrower 34 ps
  pulse peaks at 0.955 vdd, so the lift is 0.88 vdd at typical. Not fixed.

## Injector and samplers
- **Pulse generator and driver chain.** A single NAND pulse generator followed by a fanout-4
  chain lost the 35 ps pulse (the first driver stage reached 0.49 V). The two edges are now
  buffered separately and the pulse is formed in the output NOR.
- **Runt pulse.** Edges 30 ps apart into the NOR gave a 0.19 V runt, because the edges themselves
  take about 40 ps. The pulse is now 67 ps wide at half supply, peaking at 1.07 V at typical
  (110 ps at slow, 36 ps at fast). A 35 ps full-swing pulse was not reached in this PDK.
- **Early sampling offset.** 39 ps is less than two inverter delays, and the pulse centre falls half
  a stage off any tap of an equal-stage line. Two line stages plus trimmed small stages set it,
  which is why the early offset spreads from 23 ps (fast) to 64 ps (slow).
- **Sampler coupling stress.** With a coupling gain of 0.74 and 0.33 V of bias the coupled node
  swung to -0.2 V, giving 1.36 V from gate to node, and switch charge pulled the bias down 0.1 V.
  The coupling is now 12 fF with a 0.5 V divider.
- **Aperture ahead of the clock edge.** The track-and-hold aperture came about 25 ps before the
  falling edge of `sck`, because the tracking bandwidth falls as `sck` falls. The centre path's
  delay stage is trimmed for it.
- **Slow sign output.** The sign took about 0.6 ns to reach full level into 50 fF. The output
  inverters went from 1u to 2u and the latch devices from 0.5u to 1u.
- **Skew under mismatch.** Minimum-area delay stages gave skews down to -5.7 ps under mismatch.
  Longer stages bring the corners within 0.5 ps and mismatch down to -4.0 ps. Over three samples
  the skew still spreads by about 1.8 ps sigma, beyond the 1.5 ps budget. Not fixed.
- **Offset search state.** In the detector bench's ngspice search every `tran` opened a new plot
  and the `let` vectors stayed in the old one. The search state now lives in the `const` plot.

## Injector, second cut (driving the pair across the tank)
- **Series-PMOS NOR output.** Each um of stacked pull-up costs four of gate. At 2 x 150 um with
  real edges the pulse collapsed to 14 ps and 0.6 V, and even ideal 25 ps edges gave only 0.93 vdd
  at 40 ps. Replaced by a NAND that forms the pulse on `pg` and drives one 110 um PMOS.
- **Single-finger wide devices.** At ng=1 the drain capacitance made a 150 um stage reach only
  0.95 V in 96 ps. With 2 um fingers the same stage gives 1.2 V in 65 ps, so every wide device
  uses 2 um fingers.
- **Edges one stage apart.** With both NAND inputs one stage from `t1` they were only about 25 ps
  apart and the pulse was 14 ps. The late edge is now four skewed stages from `t1`.
- **Overshoot of x.** When `pg` rose at the pulse end, the channel charge of the NAND's top device
  pushed x to 1.38 V. A wider pull-up on x cut the largest thin-oxide stress in the cell to
  1.32 V at typical and 1.39 V at fast. Moving y next to `pg` instead moved the stress to
  `pg` against `gm` (1.40 to 1.48 V) and was reverted.
- **Floating `gm`.** While y is low, the falling x pulled `gm` to -0.16 V, 1.42 V below `pg` at
  fast. Two weak holders fixed it.
- **Latch kick.** The clocked gates kicked the enable latch's node to 1.39 V across its inverter at
  fast. A 10 fF cap damps it.
- **Miller bumps at fast.** The skewed stages' small holding devices let outputs bump 0.07 to
  0.13 V past the 1.26 V rails at fast, so several logic devices in the injector see up to
  1.39 V. No device of the injector touches the tank. Not fixed.
- **`sck_c` delay spread.** A delay of gates or of rppd and cap_cmim moves with the corner (the
  wcs and bcs passives move R and C together), so `sck_c` rises 96, 130 and 173 ps after the pulse
  at fast, typical and slow. Its timing is not critical, so it is centred at typical.
- **Early edge.** Taken three stages after the reference receiver, the early aperture sat only
  0.151 of a tank period before the conduction centroid at typical once the pulse was 34 ps, with
  fast about a quarter lower. One stage from the receiver put it at 0.40, and a weak 0.6 um
  pull-down moved it past the centroid. A 1.2 um pull-down gives 0.233 at typical.

## Centre detector
- **Preamplifier gain too low.** One resistor-loaded thick-oxide stage gave a gain of about 1.3 by
  the time `sck` rose. Two stages with their offsets stored during the hold reset reach about 3.4,
  still too little against the comparator's own offset of about 10 mV.
- **Comparator gates driven through caps.** The comparator's kick moved its floating gates by 0.3
  to 0.4 V and left a decision-dependent memory of several mV. The offset is now stored at stage
  2's input, and stage 2 drives the comparator directly.
- **Integrating stage 2 drifted.** With current-source loads, any residue after the offset was
  stored kept integrating until the decision. Resistor loads instead.
- **Comparator reset too early.** A window shorter than the comparator needed left the latch
  unchanged and split the mismatch offsets into two clusters. The comparator's window (about
  0.5 ns) is now separate from the earlier start of the hold reset.
- **Slow hold reset.** A NAND driving 2 x 16 um thick-oxide gates left 4 mV of residue; an
  inverter chain fixed it. The larger switch then kicked the hold nodes up 0.17 V on release,
  which 18 fF caps from the inverted reset drive cancel. That raised the input to 31 fF a side.
- **Stacked nodes past the rails.** The NOR latch's inner nodes reached 1.41 V and NAND inner
  nodes -0.19 V. A latch without stacks, and the later-falling input at the top of each NAND,
  fixed it.
- **Mirror ratio off by five.** A single 30 um finger against a 4 um diode had a different
  threshold. Mirror fingers now match the diode's width.
- **Latch loading gave memory.** Driving the latch's pull-ups straight from the comparator outputs
  loaded them by the held state (1.5 mV of memory). Inverters now sit between.
- **Not fixed.** Over 30 mismatch samples at typical the detector's own bench gives a 3 sigma
  offset of 10.0 mV against 3 mV planned; it draws 0.26 mW against 0.1 mW; at slow the decision
  takes 724 ps and the reset leaves 2.25 mV; at fast ordinary logic nodes overshoot vdd by about
  0.1 V (1.365 V across a thin-oxide device). The hold gain was raised to carry the offset
  instead (below).
- **Hold gain too low.** With 4 um window switches and 32 fF of hold capacitance plus the
  detector's 31 fF, R_s C_h was about ten pulse widths, and the hold nodes moved only about
  4 mV/ps. The switches went to 10 um and the core's hold capacitors to 10 fF, which gives about
  11 mV/ps, so 10 mV of detector offset is about 0.9 ps.

## Detector null and offset
- **Null early of the conduction centroid.** A window switch conducts harder while it pulls its
  hold node down (its source is then the tank node, below vdd) than while it pulls it up (its
  source is then the hold node, at vdd). Both hold nodes get a strong pull-down, one before the
  crossing and one after, and the injection gate rises more slowly than it falls, so the two only
  balance with the tank crossing early of the window. The pair does not rectify that way, because
  its source is always the lower tank node. On the detector bench's stiff tank the null sits
  8.5 ps before the pair's conduction centroid; in lock on the transistor core (injection bench)
  the hold nodes balance 1 ps after the pulse's centre on `injp`, which is 3.8 ps before the
  centroid; in the loop's settling run the tank settles 3.7 ps early of the centroid. The loop
  bench first read its phase error against the pulse's centre on `injp` (0.037 ps), which hid
  this; it now reads it against the centroid. Not fixed: the static phase error row stays open.
- **Offset over 30 samples.** Against the same circuit without mismatch, the centre null spreads
  1.36 ps sigma (mean less and plus 3 sigma: -4.30 and +3.83 ps against 3 ps). With mismatch left
  in one cell at a time, the injector, the core (window switches, hold capacitors, pair) and the
  detector cell each moved it by 0.1 to 0.7 ps in the two samples tried. Its own bench gives the
  detector cell 10 mV 3 sigma, which is about 0.9 ps at 11 mV/ps, and a 10 mV shift of one window
  switch's gate moves the null 0.58 ps. Not fixed; the row is open again, because the first cut's
  sampler that met it (2.08 ps) is no longer the centre decision.
  With the bisection tracker on the split-range core (detector bench at typical, 30 samples, on
  de5ffcc) the spread is 1.29 ps sigma about +0.38 ps, so -3.50 and +4.26 ps against 3 ps.

## Detector null spread
The split below runs the detector bench's own circuit and search at typical with mismatch on one
group of devices at a time and `mm_ok=0` on the rest, over seeds 1 to 10 (10 samples, not the
row's 30). Each device without mismatch stands behind a grounded twin that keeps the kit's random
draws in order, so every group sees the same draws as the full sample; with every group on, the
split reproduced signoff's sample 1 exactly (+2.1002 ps). On the detector as it was (3ec07c8):

| mismatch on | sigma of the null | mean |
|---|---|---|
| injector (`inj`) | 0.35 ps | -0.10 ps |
| window switches (`xwp`, `xwn`) | 0.72 ps | +0.37 ps |
| rest of the core (pair, coupling, hold capacitors and resistors) | 0.16 ps | 0.00 ps |
| centre detector with its preamplifier | 0.86 ps | -0.01 ps |
| early sampler | 0.00 ps (sample 1 only) | |
| all together | 1.03 ps | +0.23 ps |

A null that moves by less than about 0.15 ps keeps every decision of the search and reads 0.00.

- **Comparator fired before the preamplifier had the signal.** The hold nodes step within the
  35 ps window, about 0.1 ns before `sck_c` rises, and stage 1 settles with a time constant of
  about 0.25 ns. When the StrongARM fired on `sck`, the comparator's input had taken up almost
  none of the window's step and held mostly what stage 1 still carried from the previous cycle
  after its offset was stored. Fitted over 17 programmed offsets of the nominal circuit, the
  comparator's input followed the present offset and the last one almost equally. The cell's own
  bench does not show this, because its source settles the hold nodes 350 ps before `sck`.
- **Attempt 1: comparator on `sckd`, reset and storage on `sckl`.** The comparator now evaluates
  from `sckd` (about 0.22 ns after `sck_c`) until `sckl` rises, and the hold reset and the offset
  storage run while `sckl` is high, in place of the two NAND gates on `sck`, `sckd` and `scke`. The
  nominal circuit then gives 52 mV/ps at the comparator's input with a memory of 0.19. Over seeds
  1 to 10 the null spread 0.29 ps sigma about -0.18 ps, against 1.03 ps about +0.23 ps for the same
  seeds before (split script, search settings of the old detector). At slow the reset ended
  2.70 ns after the reference edge, only 54 ps before the next window.
- **Attempt 2: shorter `sckl` delay.** `xrl` went from 13 to 8 kohm and `xcl` from 10 to 6.4 fF.
  The reset runs from 0.94 to 2.17 ns at typical and from 1.29 to 2.54 ns at slow (window at
  2.76 ns), the centre decision is out by 1.44 ns at slow, and the gain at typical is unchanged
  (52 mV/ps, memory 0.20; 26 mV/ps and 0.25 at slow). The search was reset for it (start -5.4 ps,
  memory 0.1 to 0.35, allowances of 0.3 and 0.2 ps on the first two decisions). Full bench at
  typical, 30 samples (`signoff sim` on a branch that did not land, 2 cores): 30 of 30 give a
  figure, mean +0.02 ps and sigma 0.53 ps, so the mean less and plus 3 sigma are -1.58 and +1.63 ps
  against -3 and +3 ps. Both rows were met in that dev run. Each sample now settles in 6 decisions and 7 cycles, and the bench took
  967 CPU s (29 to 37 s a sample) against its 1200 s share.
- **Window switches not resized.** The switches and the injector are shared with the core and the
  loop, so we left them alone. Their 0.72 ps in the split was measured behind the old detector,
  and how much of it reached the null through the old decision's timing we have not measured on
  the new detector.
- **Outcome in the loop (dev runs of the loop bench on the 600 fF core).** With this comparator the
  probes' decisions turn near the hold nodes' crossing (+1.97 against +2.46 ps at typical), and
  slow locked by the bench's test, but typical did not lock in two runs: the warm run's look read
  +1332 ps by Aitken's extrapolation once and, with the look as a plain mean, the warm run did not
  come to rest in 72 cycles and the transistor run failed the lock test (15.708 mW). The detector
  therefore stays on its old timing on `main`, and both detector rows stay open.
- **Attempt 3: attempt 2 rebuilt, tank at the 1.8 V target.** The cell was rebuilt from attempt 2.
  The comparator's clock is a NAND of `sckd` and `scklb`, and `scklb` itself closes the storage
  switches and drives the reset chain, so `xk6` went from 0.3u/0.6u to 1u/2u. At typical `cksa` is
  high from 0.58 to 0.94 ns after the reference edge and the hold reset runs from 0.93 to 2.17 ns
  (0.68 to 1.92 ns at fast, 1.29 to 2.54 ns at slow). The bench's tank went from 1.65 to 1.8 V
  differential (R64). At 20 points a tank cycle (7.8 ps) the nominal run stopped on a time step too
  small at 10.7 ns, and at 30 points (5.2 ps) it runs. The search keeps attempt 2's settings, and
  the nominal null sits 4.48 ps before the centroid. Dev run of the detector bench at typical,
  30 samples, on commit 33c3f5a (`signoff sim`, 2 cores): 30 of 30 give a figure, mean +0.004 ps
  and sigma 0.637 ps, so the mean less and plus 3 sigma are -1.906 and +1.914 ps against -3 and
  +3 ps. Every sample settled in 6 decisions (7 cycles), and the bench took 1028 CPU s (28 to 41 s
  a sample) against its 1200 s share. Attempt 2's notes do not give its tank, and the bench had
  the 1.65 V tank until now (R64), so its 0.53 ps sigma may not come from the same bench.
- **Decision read too early at slow.** The nominal run at slow on 33c3f5a stopped at its third
  decision, because a small input brought `sign_c` through half supply only about 1.5 ns after the
  edge and the read at 1.52 ns found it at 0.35 V. Updates now come at 1.75 ns, still inside the
  hold reset at fast (it ends at 1.92 ns). The nominal runs then settle at slow (null -3.53 ps,
  early edge 0.184 of a period) and at fast (null -3.48 ps, 0.177), and typical took the same
  decisions as before. Dev run of the detector bench at typical, 30 samples, on commit 0082cca:
  30 of 30 give a figure, mean +0.004 ps and sigma 0.637 ps, so -1.906 and +1.914 ps against -3
  and +3 ps, and the bench took 940 CPU s (24 to 36 s a sample). The loop has not been run on
  this detector, so whether typical now locks is not known.
- **Kick on `sckb`.** Without the `scke` inverter `sckb` carried only the RC delay, and the sck
  edge coupled through `xk1` took it to 1.352 V at fast in the detector bench, against 1.332 V
  with the old cell. The cell's own bench at typical read 1.329 V across `xk1n` against 1.32 V. A
  4 fF cap on `sckb` (`xck`) brings fast back to 1.332 V and the cell bench at typical to 1.317 V,
  and delays `sckd` and the reset by about 15 ps. Fast stays over 1.32 V as before, and `sck_c`
  itself reaches 1.328 V there. With the comparator on `sckd` the cell bench's decision time,
  counted from `sck`, is 708 ps against its 600 ps target (554 ps with the old cell). Dev run of
  the detector bench at typical, 30 samples, on commit e6cfed1: 30 of 30 give a figure, mean
  +0.054 ps and sigma 0.605 ps, so the mean less and plus 3 sigma are -1.760 and +1.867 ps against
  -3 and +3 ps. Every sample settled in 7 cycles, and the bench took 870 CPU s (24 to 34 s a
  sample). The nominal runs give a null of -3.65 ps at slow and -3.48 ps at fast.


## Detector bench
- **Single trials from the operating point.** A binary search of the tank's phase with one
  reference edge a trial found the null 15 ps early. The centre detector stores its offset only
  during the hold reset after a decision, so a first decision from the operating point has no
  stored offset. The bench now runs successive-approximation trackers over eleven cycles in one
  transient.
- **Conduction current rang.** Ideal sources straight on the tank nodes made trap ring in their
  currents, and the centroid came out 7 ps late. The tank is now driven through 5 ohm, and the
  current is taken above its level in a quiet window before the pulse.
- **Phase steps while the hold nodes float.** A tracker step jumps the stiff tank's phase. Made
  while the hold nodes idled, the jump disturbed them before the next window. Steps are now made
  while the detector holds them in reset.
- **Memory after a large input.** After a first step of 8 ps (about 90 mV on the hold nodes) the
  next decision came out the wrong way, and every corner converged on the first step's point.
  With a first step of 3 ps the 30 mismatch samples still piled up on the search's early points
  (seven of them on one 0.02 ps interval), a spread of 1.42 ps sigma that was the search's, not
  the circuit's. The search now stops after five halvings and hands over to a dither of 0.1 ps
  steps, whose inputs stay near 1 mV, and the null is its mean position over eight cycles.
- **Systematic null counted as offset.** The stiff tank keeps its full slope through the window,
  so its null sits about 8.7 ps before the conduction centroid at typical, where the tank in lock
  puts it 1 ps after the crossing (injection bench). Signoff holds mean plus and minus three
  sigma to the row, so that systematic part failed it. Each mismatch sample now also runs the
  same circuit without mismatch and prints the shift that mismatch makes; the loop run carries
  the systematic part.
- **Halving search against the detector's memory.** The centre detector decides as if 0.39 of the
  previous cycle's offset were taken from the present one; this reproduces every decision of the
  nominal typical run and of two mismatch samples. With steps halving from 3 ps, a decision right
  after a large step went the wrong way and the rest of the search could not undo it; one sample
  was still climbing at its 17th and last update. The search now shrinks by 1.5 from 2 ps, and the
  null is the mean of the shortest run of the last two or four updates that went up as often as
  down.
- **Decisions read a cycle late at slow.** Updates at 1.05 ns read decisions that settle at 1.2 to
  1.5 ns at slow. Updates now come at 1.55 ns. At slow the centre tracker still does not settle
  (memory 0.54 or more); the early sampler settles at 0.275 of a period.
- **Coarser step.** 4.68 ps (33 points a tank cycle) moved the nominal typical null by 0.05 ps and
  fast by under 0.001 ps; 6.24 ps cost no less CPU time.
- **Shared nominal record.** To avoid running the circuit without mismatch in each of the 30
  samples, a first version filed that run's result in a folder beside the runs' own, under a lock,
  for the others to read. Benches here share no results between runs and write no cache, so it was
  removed. Each seeded run now copies the cells it uses with `mm_ok=0` on every kit device and
  runs that copy of the whole bench circuit beside its own, in the same two transients; `offset_ps`
  is the difference of the two nulls, each against its own copy's centroid. With `mm_ok=0` the
  kit's resistors sit at the centre of their mismatch distribution, not at the nominal library
  (0.007 ps of centroid at typical). A seeded run costs about 65 CPU s against 23 to 27 s for an
  unseeded one, so the whole bench (three corners and 30 samples) comes to about 2000 CPU s
  against the plan's 1200. Cutting it further would take fewer updates, a shorter warm-up or a
  larger step, each of which the runs above showed to move the null. Not fixed.
- **Detector bench CPU, attempt 1.** The cheaper schedule above with the copy without mismatch in
  each seeded run: 1700 CPU s over the 30 samples in CI on 0928abc (54 to 88 s a sample), against
  the plan's 1200 s. The copy doubles the devices in every transient, and the row locks 30 samples.
  Not met.
- **Early tracker short of updates.** In the first sign-off run of this version 6 of the 30
  samples failed because the early sampler's tracker went the same way in its last four updates.
  A seeded run exists for the centre detector's offset, so it now prints that offset and says that
  the early tracker did not settle; unseeded runs still fail on it.
- **A centre tracker still sliding.** Sample 14 (seed 14) took the decisions 010000100001: the
  tracker moved down four steps for every step up, and the rule that takes the shortest balanced
  run of the last updates accepted the last two. Such a sample's offset is the tracker's reach, not
  its null. The bisection below replaced that tracker and its rule.
- **Sample 12 without a figure.** In CI on c379cbb 29 of 30 samples gave a figure. Sample 12's
  centre tracker went the same way in its last four updates, so signoff gave `detector_offset` no
  statistic. Its null lies 4.2 ps above the tracker's start, which steps shrinking by 1.5 from 2 ps
  reach only if nearly every update goes up, and the detector's memory turned some back. The
  tracker is now a bisection run by the script. The transient pauses before each update, and the
  script reads the decision and sets the next move through a step source. Each decision bounds the
  null for any memory from 0.3 to 0.5, each probe goes where both outcomes leave the same bracket,
  and the search has settled when its bracket is within 0.3 ps between edges that decisions have
  set. A search that has not settled after 20 decisions fails with the bracket it reached. A
  seeded run stops once both centre searches have settled.
- **Memory measured.** With the detector settled first, jumps of 2, 4 and 6 ps onto points a known
  distance from the null put its memory at 0.40 to 0.425 for the nominal circuit at typical. A
  coarser set of jumps put it between 0.36 and 0.54 in samples 12, 14 and 25. Slow ramps of 0.1 ps
  a cycle through the null, both ways, flipped within 0.1 ps of each other in samples 12 and 14 and
  the nominal circuit, so the detector shows no hysteresis at that scale.
- **Lean from the operating point.** With the tank held at one offset, the centre detector decides
  low for several cycles after the warm-up. The nominal circuit about 0.08 ps below its null read
  low for five decisions, and sample 14 0.1 ps below its null for seven. The lean falls by about
  0.7 a cycle and is larger in some samples. A first version of the search took sample 14's third
  decision as a bound and settled 0.21 ps low. The first five decisions now get allowances of 0.9,
  0.6, 0.45, 0.3 and 0.2 ps. What the last decisions still carry is scatter in the figure: the
  nominal copy, the same circuit in every sample, gave nulls from -6.07 to -5.66 ps over the 30
  samples (sigma 0.10 ps). Each further warm-up cycle would cost about 4 CPU s a sample.
- **Search stalled against a moved edge.** The first bisection moved an edge by the whole first
  half-width (3 ps) when the bracket closed on it. In samples 14 and 25 an allowance that was too
  small put an edge below the null, and after moving it the search used up its 16 decisions
  closing on the null from above. An edge that a decision passes now moves out by twice the
  resolution, and twice as far each further time. On a model of the detector with its memory and
  lean, the search settles nulls up to 8 ps from its start within 19 decisions.
- **Early sampler's lean.** From the operating point the early sampler decides high for its first
  two or three decisions, by 2 to 3 ps, and the first search put its null at 0.188 of a period.
  Runs that held tank B at one offset put it between -33 and -31 ps (about 0.205 of a period). Its
  search takes allowances of 4 ps on the first three decisions, and the unseeded run at typical
  gives 0.207.
- **Step of 20 points a cycle.** Slow ramps through the null gave offsets of 2.12 and 0.97 ps for
  samples 12 and 14 at 33 points a tank cycle, and 2.15 and 1.10 ps at 20 points, within 0.13 ps
  of each other. The nominal null moved by -0.18 ps, which the offset does not see. 17 points
  (9.36 ps) stopped sample 12's transient on a time step too small.
- **Detector bench CPU, attempt 2.** The conduction run takes 2 to 3 CPU s a sample and the
  tracker transient the rest, in proportion to its simulated time with both copies. The old
  tracker ran 13 reference cycles (32 ns), and the bisection stops after 8 or 9 with the warm-up
  (about 20 ns). The step of 20 points cuts the CPU time a simulated ns by about a fifth: sample
  12's old tracker deck took 63, 56 and 50 CPU s at 33, 25 and 20 points. Side by side on this
  machine, while other simulations loaded it, the old bench took 85 to 105 CPU s a sample and the
  new one 43 to 53 s, a ratio of about 0.48. Under that load the 30 samples took 1359 CPU s (37 to 53 s each), over the 1200 s
  share. CI took 1803 s for the old bench, so the ratio puts the new one near 870 s there, but
  that is an estimate until CI prints it.

## Oscillator bench
- **Under its CPU share.** The bench took 719, 548 and 803 CPU s at typical, slow and fast in CI.
  The AC sweep now starts every code's operating point from one solved at the start code
  (`.nodeset`), which takes its deck from 101 to about 22 CPU s with every susceptance within
  3.5e-7; the four scaling transients start from the start-up run's loop state with a kick and
  stop at 8 ns instead of running 40 ns from 1 mV. It measured 585, 403 and 578 CPU s at typical,
  slow and fast (scratch runs outside CI). The start-up record alone takes 333 to 505 CPU s.
- **Short scaling transients read a pessimistic band.** Neither the old 40 ns runs nor the new
  8 ns runs reach the amplitude loop's settled state at codes 0 and 63, which takes about 100 ns.
  The new runs read each code at the start code's gate bias, so at typical f_high moved from
  7.0020 to 6.9878 GHz, overlap_min from 3.684 to 3.326, the stress from 1.2554 to 1.2811 V and
  f_low from 5.7826 to 5.7868 GHz, each toward the pessimistic side. 160 ns runs settle at
  7.0147 GHz (code 0, vt 0.25 V) and 5.7826 GHz (code 63, vt 0.95 V).
- **Over its CPU share with the reference step.** CI on bd59559 printed 919, 950 and 876 CPU s
  at typical, fast and slow. In dev runs here the bench took 746, 813 and 724 s, of which the
  start-up record took 665, 732 and 641 s, the AC band table 23 to 28 s and the four steady
  transients 51 to 54 s. Once the tank swings, ngspice needs 3.7 Newton iterations a time point
  against 2.0 during the ramp, and 88 % of the run is device evaluation. KLU, or reltol, abstol
  or vntol loosened, left the iteration count as it was. The record up to the step (339 ns)
  holds 72 % of the iterations, about 480 CPU s at typical here and about 590 s at CI's rate.
- **What was cut.** The AC sweeps kept every node of each of the 128 plots, 3 GB in all. They now
  keep `tp` and `tn` and drop each plot once it is measured, which takes the deck from about 24
  to 13 CPU s. The start-up's 64 frequency windows each searched the whole record for crossings
  (3.3 CPU s), and they now search their own samples (0.4 s). Every printed figure and the band
  table are unchanged. The bench took 733, 758 and 670 CPU s at typical, fast and slow after the change.
- **Reference step in a run of its own.** Such a run saves nothing. It must hold the same 120 ns
  after the step at the same step size, and a settled window before it, while the start-up
  record loses only those 120 ns. A coarser step is not open either, because the step's figures
  are read from each cycle's sampled peaks. At 25 points a cycle the same record reads no
  settled amplitude at all, and with parabolic peaks it reads 11 to 30 % overshoot.
- **Sampling ripple in the step's figures.** At 50 points a cycle the sampled peaks carry a
  ripple of 0.6 mV rms, about a third of the 1.7 mV settling band. With the peaks interpolated
  by a parabola the same record at typical reads 4.2 % overshoot and 71.4 ns settling, against
  8.3 % and 79.0 ns. We have left the method as it is, because changing it moves both figures.
- **The share cannot be met as specified.** The start-up up to the step alone is close to 600 s
  at CI's rate, so no arrangement of the step, the steady transients or the AC table brings the
  bench under its share. That needs a larger share or a shorter record, and both are decisions
  on the requirements.

## Oscillator core
- **Pair of 60 and 80 um died under the amplitude loop.** Once the loop pulled vgb toward 1.0 V
  the oscillation stopped and the loop cycled on and off. The thick-oxide pair has a threshold
  near 0.7 V and little gain at 6.4 GHz, and the loop's 2 va - vb puts the operating point near
  vgb = 1.0 V. The pair is now 120 um with 600 fF coupling capacitors.
- **Slow detector recovery.** With a weak PMOS pull-up and a 1 pF hold capacitor, va recovered
  at about 2 mV/ns after the oscillation stopped, which caused relaxation cycling. The detector
  now samples each node at its trough onto 0.5 pF, and a 20 kohm / 147 kohm divider to vdd lowers
  its gain to 0.88 and pulls va to vdd with no swing.
- **No true Class-C bias.** Dividing va toward vss to push vgb down to about 0.7 V collapsed the
  oscillation. A forced-bias sweep showed that no pair width from 120 to 250 um holds 1.2 V below
  a vgb of about 0.9 V. Near 1.0 V both devices conduct through the zero crossings, which is why
  the core and amplitude loop draw 9.8 mW at typical against 5.4 mW planned. Not fixed. More loop
  gain (an integrator) or a different bias relation are the directions left.
- **Binary bank steps uneven.** Plate parasitics (bias resistor and switch junction) shrank the
  small bits, so the LSB gave 2.35 fF instead of about 3.5 fF and steps ran from 0.17 % to 0.83 %.
  Each bit's capacitors are now sized for its own parasitics, and steps run from 0.24 % to 0.34 %.
- **Coupled coil halves.** A coupling factor of 0.7 between the coil halves made no difference to
  the collapse above, so the uncoupled model was kept.
- **No start-up at slow.** At ss, 1.14 V, 100 C the amplitude loop's output tops out at 1.11 V,
  and at that bias the tank still has a net loss of 0.12 mS. A 200 um pair with 2 pF coupling
  starts but only reaches 0.97 V of amplitude because vgb stays at its rail. Not fixed.
- **Amplitude 21 % high at fast.** The tank settles at about 1.49 V differential against 1.23 V at
  typical, and outbuf's input device then sees 1.43 V. Not fixed.
  With the injection pair and window switches in the core (`make osc CORNER=fast` on 9f05055) the
  start-up record ends before the tank settles, outbuf's input device sees 1.40 V, and the
  injection bench's free-running probes settle at 1.61 to 1.64 V. In periodic lock at fast only
  the smallest of four detunings held (-14.7 ps); at the other three the phase error still moved
  by 4 to 13 ps at the end, so beta and the kick are not measured at fast. At slow the tank still
  does not start (2.3 pV at the end of the record). Both wait for the core's redesign.

The attempts below aim at start-up at slow, the fast amplitude and the typical power together.
Each was run from a 20 ns supply ramp with every capacitor discharged and 1 mV on `tp`, at
50 points a cycle, on the osc bench's testbench (schematic, cells as on fae6e92 with the changes
named). Amplitudes are differential peak.

- **Core attempt 1: integrating loop with a 200 um pair.** 200 um pair, 2 pF coupling,
  hold capacitor to vdd, integrating subtractor (50 kohm and 2 pF in the feedback), 15 kohm
  low-pass. At slow the tank did not start within 340 ns, because vgb rose at 2.5 mV/ns and
  reached only 1.01 V at 300 ns. At typical the amplitude was still moving at the end (1.24 to
  1.46 V in the last 40 ns) at 15.2 mW. At fast the loop cycled (0.04 V at 150 ns, 1.5 V later)
  at 17.3 mW. The wide pair's class-AB current alone rules it out for power.
- **Core attempt 2: 1.5 nH coil, no fixed capacitor.** Coil at 0.75 nH a side with
  2.55 ohm (Q 11), `xcf` removed, 120 um pair, integrator with 100 kohm to the reference and
  1 pF, proportional gains of 1.5, 3 and 4. At slow the tank started at about 280 ns and settled
  at 1.36 V with vgb at its 1.11 V rail (261 ns from the supply's 95 % point). At typical and
  fast every gain cycled on and off. The tank now has no stable branch below about 1.9 V: it
  starts near vgb = 1.0 V, jumps to 2.0 V, and collapses when vgb falls below about 0.8 V. A
  160 um pair at slow settled at 1.47 V (11.5 mW) and started no earlier.
- **Core attempt 3: integrator on the present core.** 1.0 nH, 120 um pair, hold
  capacitor to vdd, integrator (100 kohm, 1 pF, proportional gain 2), 20 kohm and 0.5 pF
  low-pass. Slow did not start (vgb 1.07 V at 300 ns, 6.3 mW of pair current with no swing).
  Typical rang between 0.70 and 1.48 V at the end of the record, fast between 0.11 and 1.96 V.
  A 160 um pair with 0.8 pF coupling did not start at slow within 340 ns either.
- **Core attempt 4: integrator behind the original low-pass.** With the 40 kohm and 1 pF
  low-pass kept, and 2 pF or 4 pF in the integrator, the start moved to about 280 ns at typical
  and the record ended at 1.63 V, still settling. Fast cycled in both.
- **Core attempt 5: hold capacitor to vdd on the proportional loop.** The hold node then
  rises with the supply, so va starts at vdd and the loop cannot wind the wrong way. The start
  did not move (1.64 V, 254 ns from 95 % at typical, against 257 ns with the capacitor to vss),
  because the loop's own delays below dominate.

The next attempts ran on the same ramp at 400 ns with the cells as on d58d389 plus the changes
named. Figures are schematic, amplitudes differential peak, and settle times are measured from
the supply's 95 % point into +-15 % of 1.23 V. The reference ramp on d58d389 at typical settles
in 334 ns at 1.231 V, vgb 0.989 V, 9.69 mW and 6.294 GHz (code 32, vt 0.6 V).

- **Core attempt 6: start-up pull-up on vgb.** A PMOS pulls
  vgb to vdd while va sits within about 0.4 V of vdd, which is only the case with no swing, and
  lets go at the first swing. At typical the tank starts near 140 ns and settles in 190 ns. The
  settled point does not move (1.231 V, vgb 0.989 V, 9.70 mW, 6.2935 GHz), nor does it at fast
  (1.498 V, vgb 0.829 V, 10.92 mW against 10.91 mW). The start-up overshoot grows, from 1.62 to
  1.79 V at typical and from 2.04 to 2.21 V at fast (2.45 V on a tank node against 2.28 V),
  because vgb is at vdd when the tank starts. At slow the tank still does not start with vgb at
  vdd (1.14 V). The pull-up does not depend on vbias, so the loop's start delays no longer matter
  for the start. That trial lived on a branch that was lost; the pull-up was rebuilt on main in
  the `afl` level (below, under Amplitude loop and bias).
- **Core attempt 7: 1.2 pF coupling with 2.5 kohm gate resistors.** With the pull-up,
  xcf cut to 196 fF. Slow starts between 250 and 300 ns and holds 0.87 V with vgb at vdd, so the
  pull-up never lets go. Typical settles at 1.238 V with vgb 0.969 V and 10.22 mW, 0.49 % low in
  frequency. Fast rises to 1.53 V and 12.06 mW.
- **Core attempt 8: 1.2 pF coupling with the 5 kohm gate resistors kept.** xcf at 190 fF
  brings the frequency back within 0.11 %. Slow starts between 250 and 300 ns and holds 0.93 V,
  so the smaller resistors of attempt 7 cost 0.06 V there. Typical settles at 1.249 V with vgb
  0.960 V and 10.07 mW, above the 9.7 mW ceiling for this change.
- **Core attempt 9: 1.0 pF coupling, 5 kohm gate resistors.** xcf at 194 fF. Slow starts
  near 300 ns and holds 0.88 V with vgb at vdd. Typical settles in 208 ns at 1.246 V with vgb
  0.967 V and 9.97 mW, 0.06 % high in frequency.
- **Core attempt 10: 140 um pair, 600 fF coupling.** Slow barely starts (16 mV at
  400 ns). Typical settles at 1.249 V, vgb 0.977 V, 10.60 mW, 1.6 % low in frequency.
- **Core attempt 11: 180 um pair, 1.5 pF coupling, slow only.** Slow settles in 217 ns
  at 1.094 V, inside the band, but at 13.4 mW and 5.64 GHz. This sets the size of the change
  that the slow corner needs on the present tank.
- **Core attempt 12: 20 kohm gate resistors.** Slow does not start with vgb at vdd.
- **Core attempt 13: weaker start-up pull-up.** With the pull-up at 1 um / 1 um, vgb
  rises at a few mV/ns and the tank starts nearer its own threshold. The fast overshoot falls to
  2.07 V, but typical settles only in 245 ns. The 4 um pull-up was kept for the margin at
  typical.
- **vbias start.** Alone from the same ramp at typical, the output currents reach
  95 % at 200 ns. Kick devices four times wider changed nothing, and four times stronger
  start-up pull-ups as well brought it to about 180 ns. The tail is the Vgs/R reference's own
  settling on the 0.65 pF of mirror gates at `pc` after its kick ends, so vbias was left as it
  is. The pull-up of attempt 6 removes it from the start path.

What the attempts measured:
- The op-amps do not follow their inputs for about 120 ns after the ramp. Their bias currents
  come from vbias, whose `vb` overshoots to 0.61 V at 50 ns and settles at 0.44 V near 110 ns.
  With ideal ramped bias currents the same `afl` level reaches its rail at 65 ns. After that the
  40 kohm low-pass into the pair's gate network still needs about 100 ns to bring vgb to 1.0 V.
  Start-up within 300 ns at slow needs both delays cut.
- The tank's differential loss at 6.4 GHz, code 32, pair gates at 0 V (AC, `vgb` held) is
  3.50 mS at slow, 3.35 mS at typical and 3.26 mS at fast. The coil alone is 2.26 mS (442 ohm),
  the varactor 0.24 mS and the bank at code 32 0.23 mS. The idle injection pair and window
  switches add 0.01 mS at rest, so they are not the small-signal cause. At the troughs they do
  conduct: with vgb held and the loop open, removing them raises the settled amplitude from
  1.65 to 1.73 V at fast (vgb 0.85 V) and from 1.31 to 1.32 V at typical (vgb 1.0 V), and the
  core's power moves by 0.3 and 0.04 mW. They trim the fast amplitude by about 5 % and are not
  a cause of the typical power.
- The osc bench on the unchanged core (fae6e92) also reads 1.327 V on the largest bank switch
  (`xsw5`, gate to bulk) at fast, above 1.32 V, besides outbuf's 1.403 V.
- The 120 um pair gives -3.27 mS at vgb = 1.09 V at slow (net +0.22 mS, no start) and -3.96 mS at
  1.0 V at typical. With 6.3 mW of idle current at slow it already runs at low gm per current,
  so more width buys start-up at slow at the price of class-AB current at typical.

- **Tank dies at 100 C and 1.14 V at typical process.** In the drift runs
  (`python3 benches/osc.py --corner typ` on 9d2120b, now `make drift`) the fixed code started
  from the typical loop state loses its swing at 100 C and 1.14 V: the loop's output sits at its
  1.11 V rail, and in a 200 ns run the tank restarts only after about 140 ns. It is the slow
  corner's start-up fault (attempts 1 to 13 above) showing at typical process, so the drift has
  no figure there and the varactor's cover (R16) cannot be judged. Not fixed.

## Amplitude loop and bias
- **Cascode gate bias too low.** The first weak diode put the op-amp's cascode gates at 0.11 V,
  the cascodes went into triode and the gain was -2 dB. A cascode replica under a 30 kohm drop
  replaced it, which also lifted the gain at fast, hot, 1.14 V from 42.8 to 57 dB.
- **Gain 60 dB at low input common mode.** The NMOS cascodes at 0.5 um limited it. At 1 um, with
  sources and mirror at 2 um, the gain is 65 dB. Lengthening the PMOS cascodes too cut the phase
  margin to 61 degrees, so they stayed at 0.5 um and the zero resistor went from 4 to 8 kohm (78
  degrees).
- **Open-loop deck failed.** A 1e9 H feedback inductor in the same deck as a transient gave
  "timestep too small". The AC and transient runs are now separate decks.
- **Bias current 51 uA instead of 20.** The beta multiplier ran in moderate inversion. Its
  resistor was raised.
- **Beta multiplier spread.** Alone it moved by -36 % and +46 % over the corner crossings, and
  weak inversion made fast +27 %. A Vgs/R reference summed with it brings the spread to -17 % and
  +16 %.
- **Second operating point.** The Vgs/R reference's first start-up device starved its follower,
  so after a slow supply ramp it latched at 73 uA an output. The start-up now injects elsewhere,
  and the bench compares the currents after a slow and a fast ramp.
- **vmid too slow at slow.** A 2 x 10 kohm divider took 642 ns to reach 5 % at slow. It is now
  2 x 9 kohm.
- **Loop rang at fast.** With a 20 kohm low-pass resistor and the core's gate network the loop
  rang for about four cycles at fast. The resistor is now 40 kohm.
- **Integrating subtractor.** The subtractor's feedback resistor was replaced by a
  resistor and capacitor in series, with the reference taken from `vb` and vdd through two
  resistors so that the settled va sits 0.63 of the way from vdd to `vb`. The op-amp then holds
  va at that level whatever the pair's strength. On the present core it rang or cycled at typical
  and fast with every gain and time constant tried (attempts 1, 3 and 4 under the oscillator
  core), because the tank starts at a higher vgb than the one at which it collapses, so the
  integrator overshoots the start and undershoots the collapse. The proportional loop was kept.

- **Start-up pull-up rebuilt.** A thick-oxide sense device on `va` with 100 kohm to vdd drives the
  gate of a 4u/1u PMOS from vdd to `vgb`. With the sense device at 1u/0.45u its gate rested at
  0.961 V in the settled state at typical, and the PMOS leaked about 0.14 uA into `vgb`, which then
  sat 5.6 mV above the subtractor's output (osc bench at typical, scratch run). At fast a DC sweep
  put 2.9 uA through that pull-up at `va` = 0.7 V. A 1u/1u sense device passes under 0.1 nA at the
  settled 0.7 V and trips between 0.8 and 0.9 V at every corner (DC sweep of the three devices
  alone, typ, slow and fast). With it the osc bench at typical settles in 188.2 ns from the
  supply's 95 % point (290.8 ns without the pull-up), at 1.2301 V, `vgb` 0.989 V and 9.691 mW, as
  before; the start-up overshoot is 1.681 V differential and 2.03 V on a tank node. Slow still
  does not start.

## Loop bench
- **Whole transistor loop too slow for one run.** The full deck (about 400 PSP devices) takes
  about 8.4 ms a time point at 200 points a tank cycle, 27 s a reference cycle, so 90 cycles from
  a phase error to a settled tracking loop take about 40 minutes a start. The bench uses the
  specification's two-run form instead.
- **Trap's period error.** Trap lengthens a period by about (w h)^2 / 12, 0.13 % at 50 points a
  cycle, which is more than the hold range. Every frequency that presets the loop is carried to
  the 200-point step through that relation, with a test.
- **Injector replaced in the fit.** Standing in a resistor for the injector while the oscillator
  ran free moved the tank frequency by 0.24 %, because the driver's hold on the injection pair's
  gates loads the tank. The fit keeps the real injector with the reference held low.
- **Parasitic mode in the oscillator model.** A limiting negative conductance with a 50 mV knee
  (60 mS) oscillated near 15 GHz in the full deck. The knee now gives three times the critical
  conductance.
- **Fit with the reference held low.** The samplers' track-and-hold switches are on while the
  reference is low, so holding it low during the oscillator fit loaded the tank more than in
  lock. In the settling run the tank then ran about 0.14 % faster than its fitted preset. The fit
  and the prelude now run with the reference on and injection off, and injection and the pump are
  enabled at a chosen edge.
- **vt read at an instant.** While the tank slipped, sampling vt at each pulse caught its
  tank-rate ripple at a different phase every cycle and showed a false 32 mV move in ten cycles.
  vt is now averaged over each reference period.
- **Wall time printed as CPU time.** The loop bench's first `cpu_s` was wall time. It now adds
  the CPU time of the bench and of every simulator it ran, and prints the wall time apart.
- **Loop bench over its CPU budget, attempt 1.** The settling runs paused through a pipe and
  stopped at their settling test, the transistor run started in the settled state with fourteen
  cycles (ten judged), and the model-fit runs read two whole reference cycles. A corner was still
  estimated at about 5350 CPU s against the plan's 1500 (at typical, on a branch that was lost):
  the settling test needed at least 64 reference cycles at 15 to 19 CPU s a cycle, almost all of
  it in the transistor models of the injector, detectors, pump and bias (42.5 s of 46.7 s in an
  8 ns check), and the transistor oscillator fit took about 1035 s. Taking outbuf out of the
  settling deck did not change its time.
- **Paused record ran out of memory.** A bare `write` in a piped ngspice run writes every node
  whatever the deck's `.save` says, 2.6 GB a pause. The pauses write only the listed vectors
  (`measure.kit.PausedRun`).
- **Transistor fit not settled.** In a 150 ns copy of the old fit run the amplitude loop started
  slewing only at about 60 ns, and between 140 and 150 ns the amplitude still fell (1.278 to
  1.252 V) and the frequency still rose (about 2 MHz per 10 ns), so the transistor run drifted to
  -9.9 ps within its fourteen cycles. Fixed as below.
- **Settling starts not at 0.2 and 0.3 of a period.** The placement added the injector's latency
  measured from the reference's 50 % point (210 ps) to the reference source's start, while the
  latency from the source's edge is 235.1 ps at typical, so the starts sat at 0.12 and 0.04 of a
  period. The latency is now measured from the source's edge, the start is set by the time of the
  kick that starts the tank, and each start is read back from the run.

The second attempt at the loop bench's CPU share rebuilt the bench. What each step met:

- **The amplitude loop's state by holding the gate bias.** With `vgb` held by a source and the tank
  kicked near its swing, the tank settles in about 10 ns; the loop's equilibrium is where the
  subtractor would give the held bias back (its output at the operating point with `va` preset,
  plus twice the change of `va`). The detector's hold node follows a falling trough within a few ns
  but a rising one only through its 167 kohm pull-up, so in 10 to 14 ns runs `va` was still a few
  mV off and the residual moved by 20 to 40 mV between runs a few mV of bias apart. Secant steps
  on it wandered (six and seven runs without meeting 4 mV). The forced runs now only bracket the
  equilibrium (two to four runs), and the fit closes the loop.
- **Closed loop from the estimate.** From 10 mV above its equilibrium the loop took about 45 ns to
  settle at typical, and from above it settles through the hold node's slow rise. The fit run now
  starts 2 mV below the estimate and runs 48 ns; at typical it ends 2.7 mV below where it started
  and its frequency changed 11 ppm between its last two 4 ns windows (bound 20 ppm). The second
  fit point steps vt from 0.6 to 0.68 V from that run's end state for 40 ns; its loop is still
  moving (42 ppm between its last windows), which is about 9 % of the step's frequency change,
  under the 10 % that the gain may carry.
- **The early sampler pulls a free-running tank.** With the reference running the frequency over
  2 ns windows moved by about 150 ppm at the beat against the reference's sixteenth harmonic, and
  over 4 ns windows of whole beats (reference at 416 MHz) still by about 80 ppm, because the
  sampler's kicks at the reference rate step the phase. The fit and the model's fit now hold the
  reference high; both tanks then see the same static load.
- **Varactor plates disturbed by the kick.** The kick moves the varactor's AC-coupled plates by
  about 50 mV, and they recover through 50 kohm with about 15 ns; carried into the fit run, that
  offset made its frequency drift about 30 ppm a window at 60 ns. The fit run now starts those
  nodes from the operating point.
- **The probe.** With the reference held in the fit, the model tank in the clocked settling deck
  is held 7.66 ps late at the fitted zero-detuning vt (typical), about 480 ppm of detuning. One
  probe's straight-line estimate of the resting vt (0.54817 V) was 6 mV above where both settling
  runs then slewed to (0.5422 V), and neither settled within 112 cycles. A second probe now starts
  from the first one's estimate.
- **Windup during pull-in.** From a start at 0.2 of a period the pump runs one way for the whole
  pull-in (about 25 cycles), which moves vt by about 2.9 mV at typical, and the loop then takes
  about 35 cycles to unwind at 0.08 mV a cycle. A settling run therefore takes about 70 cycles
  however well vt is preset, and the settling window, three injection time constants (17 cycles
  at typical), cannot be shortened much below the bang-bang loop's limit cycle (about 16 cycles).
  A time constant fitted to the settling run itself took in that slow unwinding (43.8 cycles); the
  window now comes from the probe, where the pump is held.
- **Steps a cycle.** One transistor fit at typical, the model refitted at each step, start 0.2:
  the settling run settled at cycles 71, 70 and 67 at 50, 100 and 200 points a tank cycle, with
  phase errors of 0.080, 0.092 and 0.038 ps against the pulse's centre and 4.7, 9.3 and 20 CPU s a
  reference cycle (scratch runs of the settling run). The settling runs and the probe take 50
  points a cycle; the transistor run, where the spur is read, keeps 200.
- **Null from where the decisions turn.** Placing the null where the early/late decision turns in
  the probe's record came out 1.6 ps early of where the hold nodes cross at typical, because the
  decay passes the null in steps of up to 2 ps a cycle; and a second probe started near the
  resting vt may come to rest on one side of the null without a turn at all (the first sign-off
  run of this version failed there). The null is taken where the hold nodes cross, and the turn
  is printed beside it.
- **First sign-off run of this version (CI on 4bfe928, SIGNOFF FAIL).** At typical the probe had
  started 4 ps early, but by its first recorded cycle the tank already sat 0.17 ps late of the
  pulse's centre, so its record never crossed the null; probes now start 10 ps early. At slow a
  dead tank read a negative residual, because its hold node had been preset low, and the search
  took it for the low side of the equilibrium; a dead tank now always counts as needing more
  bias. At fast the fit run changed 31.5 ppm between its last windows at 48 ns; fit runs are now
  paused and run on by 12 ns until they settle (96 ns at most).
- **The model lacks the core's kick.** In the transistor run the tank drifts away from the phase
  that the settling runs rest at: at typical from -2.3 to -6.4 ps of the pulse's centre over
  eleven cycles (0.23 ps a cycle over the judged ten), at fast to -13.5 ps (0.81 ps a cycle),
  with every decision early and vt rising. The fitted model kicks about 0.4 ps a pulse, the
  transistor core 1.73 ps at typical (injection bench), so at the model's resting vt the
  transistor tank lags by that much more each pulse and is held several ps early. The spur read
  there is of that drifting state, not of a settled loop. Not fixed: the model needs the core's
  amplitude-to-phase conversion, which a later fit of the model to the injection bench gives.
- **Loop bench CPU, attempt 2.** At typical 1774 CPU s and at fast 1963 CPU s (two runs side by
  side, `python3 benches/loop.py --corner typ` and `--corner fast` on 0928abc), against 1500. At
  typical the transistor oscillator's fit takes about 380 s (four forced runs, 48 and 40 ns of
  closed loop), the model's fit about 50 s, the two probes about 140 s, the settling runs 98 and
  68 cycles at about 4.7 s a cycle (about 780 s), and the transistor run eleven cycles and its
  lead-in at about 27 s a cycle (about 330 s). The settling runs are long because of the windup,
  and the first also because the probes place the resting vt only to about 2 mV. At slow the
  bench stops after four forced runs (about 100 s), because the tank does not hold a kick at the
  amplitude loop's target there. Not met.


## Control logic and its bench

- **A wrap read from one boundary.** The first frequency detector took every change of the early
  sign as a wrap. With the early edge at 0.12 of a period, a tank held at the edge of the hold
  range (an eighth of a period from a crossing) sits on the early sampler's boundary, so the
  early sign flipped every few cycles, each flip was read as a wrap in the opposite direction, and
  acquisition stepped the pump up and down without end (`lead_012`, a tank 0.217 % fast). Fixed:
  a wrap is now two quadrant steps in the same direction, half a cycle of slip, so a phase that
  sits on any one boundary never makes one.
- **The divider model repeated an edge.** A pulse that stepped the tank's phase back across a
  `d16` edge that had just fired made the model book that edge again, so lock windows read 331
  and 384 counts against 256, and tracking fell back to acquisition every window (`lag_012`).
  Fixed: the edge index restarts only when the tank starts.
- **The pump model drove the wrong way.** It read the early/late XOR from a net that had not yet
  taken its new inputs when the pump's process ran, so in tracking it pumped on the previous
  cycle's sign and pushed the tank out of lock 0.3 us after `locked` rose (`cold_400`). Fixed:
  the XOR is taken inside the pump's process.
- **Resets in simulation.** The testbench first held `rst_n` low from time 0 by its declaration,
  which makes no edge, so the `clk_d16` flops, whose clock starts only with the tank, never
  reset and the counter read X. The first SPI frame was lost the same way, because its frame
  reset (`rst_n` and `cs_n` together) met the same time-0 race. The benches now drive reset low
  as an edge after time 0. The logic resets asynchronously, so this concerns the benches alone.
- **The hand-over matters.** On a copy with the hand-over steps set to 0 in CFG's reset value,
  `lead_012` and `lag_043` lost lock after acquisition (the tank at the edge of the hold range,
  where the XOR misreads it at that end of the early edge's range), and `cold_400` did not lock
  within 40 us (`python3 benches/logic.py` on the copy). The default of 512 steps brings the tank
  to within 1.7 ps of its crossing in all four cases.
- **Faults found by reading the logic against its bench.** A review of the first version found
  these (all but two shown by simulation, the two stale-flag cases by reading), all fixed: a new search (after recalibration, a hold
  or a failed try) took the count of a lock window still running for its first bit, because its
  one-cycle start was dropped by a busy counter (the search now waits for an idle counter);
  restart in mid-search left the band search running (it now aborts in idle); STATUS showed
  lock while the reference was stopped, because its copy is taken in `clk_lg` (the watchdog now
  reaches the read path through `sclk`); the phase alarm tripped in every cold start on the
  pull-in after hand-over (it is now armed by the first lock and judges each window once, so
  restart can clear it); two writes while `clk_lg` was stopped cancelled their toggle (CTRL and
  CFG are now copied in every cycle between frames, restarts as a count); acquisition retries
  added up over separate locks (cleared on lock); a late done toggle after a `clk_d16` pause put
  the counter one window out of step (the toggle is now taken as the gate falls); PHMON dropped
  the window cut short by leaving tracking (now reported); a stale oscillator-dead flag survived
  idle (count windows now run in every state but the search); STATUS counted two tries at
  `cal_fail` (now three). The bench's band check allowed the far neighbour and now requires the
  nearest code to within one count, and the cases `ref_stops`, `registers`, `recalibrate` and the
  four hand-over cases gained the checks that would have caught these.
- **Fast wraps read as one (R44).** Case `reference_steps` locks at 400 MHz with
  auto-recalibration off and then steps the reference by -0.5, +0.4, -0.3, +0.35 and -0.4 %, each
  from the reference before it and 1 us after the last lock. On the logic before the fix the
  first four steps relocked through a new acquisition, but after the fifth (399.7876 to
  398.1884 MHz) `locked` rose again 1.22 us after it fell, with no acquisition between, while the
  tank went on slipping. The case missed on "no lock before the new acquisition", "no lock with a
  slip inside its four lock windows" and "locked falls within 64 reference cycles of a slip" (3
  slips in lock). The wrap flag was stretched over 8 reference cycles and only its rising edge
  reached the lock detector, so wraps closer together than that were one wrap, and the lock
  windows' counts stay within one at this offset. Fixed: each wrap flips a toggle, which `clk_lg`
  compares with its last value, so every wrap reaches the lock detector, and all five steps now
  relock only through a new acquisition. The two checks on slips in lock now close every case.
  Run on the logic before the fix, they also caught `phase_slip`, whose 0.5 % step of 0.3 us was
  followed by a lock 0.917 us after the tank's last slip.
- **Wraps from a tank that never slipped (R45).** Case `on_band_043` has the early edge at 0.43 of
  a period and the reference on band 27's own frequency over 16 (399.378875 MHz). Before the fix
  it missed "locked within 20 us": by 40 us the frequency detector had read 26 wraps while the
  tank made no slip, and acquisition never handed over. With the early edge that late, both
  quadrant boundaries next to a crossing lie inside the hold range, and the hand-over steps carry
  the locked phase across both, which reads as a wrap that reverses the pump and reloads the
  hand-over. Fixed: a wrap is three quadrant steps the same way, one more than a locked tank can
  make, and the case now locks at 14.16 us after 2 wraps read in acquisition.
- **Lock on a phase still pulling in (R46).** Cases `in_hold_005`, `in_hold_010` and `in_hold_015`
  (399.399, 399.4188 and 399.439 MHz, band 27 0.005 to 0.015 % slow, inside the hold range). Before
  the fix all three locked at 11.94 us and missed "no phase alarm in lock" 2 us later. Acquisition
  saw no wrap, so it handed over with no hand-over steps and the tank 12.9 to 16.9 ps late, and
  lock was declared on the counts while tracking was still pulling the phase in, so the phase
  monitor's first window in lock was past its limit. Fixed: tracking passes to lock only when the
  phase monitor's last window of that run is also within its limits. The three cases now lock at
  12.43 us with no alarm.
- **Tracking that never settles.** Waiting for a settled phase left no way out of tracking for
  a tank held by injection alone. Case `vt_at_floor` runs at 399.4188 MHz with the pump's floor
  raised to 0.58 V, above the 0.554 V that band 27 needs there. On the logic of R46 it sat in
  tracking for 180 us, never locked and never failed ("cal_fail set" and "injection off at
  cal_fail" missed). On the logic before R46 it declared lock on the exact counts, missing "never
  locked" as well. Fixed: tracking that has not locked within 512 `clk_lg` cycles returns to
  acquisition like a bad window, so the fourth return fails the try, and the case ends in
  `cal_fail` at 96.72 us with no lock. The case's first check of injection at `cal_fail` read
  `inj_en` in the same time step as `cal_fail` rose, before the combinational output had
  followed, and missed on the fixed logic. It now reads 1 ps later and again 1 us later.
- **A midway case that could not fail (R47).** The midway target sat halfway between codes 30
  and 31, where either code passes the band checks. It now sits 0.8 of a step from code 31 toward
  code 30 (395.4926 MHz at the defaults). The approximation's last trial is then code 31, the far
  one, and only the final comparison of the neighbours finds code 30. A copy of the logic in a
  scratch directory outside the repository, whose search always keeps its last trial (the final
  window still runs, its count is ignored), missed the case once run on it
  (`python3 benches/logic.py --case midway` on the copy): band 31, failing "band 31 the nearest
  code to within one count". The logic itself keeps code 30 and passes. The copy was not kept.

## Loads on the high-swing tank
Figures are from the block benches with the tank-like source (1.55, 1.3 and 1.9 V differential
peak at typ, slow and fast) unless a run says otherwise.
- **Buffer gate overstressed.** The first cut's 100 fF coupling passed 0.9 of the swing onto gates
  biased at half the supply: 1.472 V gate to bulk on `xm1n` (outbuf bench, fast), and 2.98 mW at
  typical. The buffer is now one stage whose 10 um pair takes the tank through a 4.4 um cap_cmim,
  so the cap and the gate divide the swing to about 0.65: 1.27 V worst (drain to bulk at vdd),
  1.44 mW at typical.
- **Buffer tail in triode.** With an 8 um pair the tail node sat at 0.03 to 0.14 V, the tail ran in
  triode, and the swing at ss, 100 C with bcs resistors was 399 mVpp (outbuf bench, slow_bcs). A
  10 um pair lowers the gate-source drop and gives 457 mVpp there. A 12 um pair gave 507 mVpp but
  23.4 fF on the tank against the first cut's 22.7 fF (typ), so we kept 10 um (21.7 fF).
- **Divider latch over vdd.** Attenuating the clock coupling (97 fF down to 4.3 and 3.5 um caps)
  cured the clock gates, but the latch nodes still reached 1.34 V, drain to bulk on `xm1dp`
  (div2_cml bench, fast, --no-sweep). Narrower clock switches (6 um) made it 1.37 V. The tailless
  switches' sources jump by about 0.4 V in 30 ps and kick the latch output through the next
  latch's data pair. Both latches now return to vdd through a shared resistor with 200 fF, so
  they rest below vdd: 1.25 V peak.
- **Latch resistor too large.** At 150 ohm the divider failed at 7.2 GHz at ss, 100 C with bcs
  resistors (div2_cml bench, slow_fast_passives). 95 ohm and a 4 um coupling cap divide up to
  7.8 GHz at every corner and crossing.
- **qb from a second small inverter on mp.** Dropping the qb converter (160 uA) and driving qb
  from a 0.5u/1u inverter on `mp` gave qb a duty of 0.17 at slow (div2_cml bench, slow,
  --no-sweep), because mp's edges are slow. qb is now an inverter on q; it has no load on the chip.
- **qb over vdd.** A 1u/2u qb inverter put 1.326 V drain to source on `xnqn` (div2_cml bench,
  fast) as q's edge coupled through its gate. 0.5u/1u gives 1.31 V at most.
- **Sampler aperture moved with the swing.** The first-cut sampler stood the stress on its tank
  side (1.295 V, gate to bulk of `xswp`, fast), but its coupled node reached -0.2 V and its
  aperture moved from -34.5 to -21.8 ps at fast and from -40.5 to -34.0 ps at typical (sampler
  bench with 48 phases, first-cut cell, 1.2 V against the new tank). The early edge has only a
  few ps of margin at slow and fast (23 and 64 ps against 0.12 and 0.43 of a period).
- **Sampler bias from a fixed divider.** An 8 fF and 3 fF divider on the 0.5 V bias put the
  aperture 10 ps earlier than the first cut at slow; a 0.44 V bias put it 9 to 12 ps later at
  every corner (sampler bench, typ, slow, fast). The switch turns off on the slow sck edge, so the
  bias moves the aperture by about 0.2 ps/mV, and slow and fast need biases 40 and 60 mV either
  side of typical. The bias is now 0.73 of vdd less a PMOS diode: the aperture is within -2 to
  +3 ps of the first cut at every corner.
- **Aperture fit with an even phase count.** With 48 sampling phases two samples sat within 1 mV
  of zero at both crossings, and no single offset explained both, so the fit showed one error at
  slow (sampler bench, slow). The walk now has 47 phases, and a decision within 2 ps of a
  crossing is not an error.
- **Sampler latch pull-ups swapped.** Putting the feedback device at vdd in the NOR latch raised
  its mid node to 1.47 V and moved the aperture 7 ps at slow (sampler bench, slow, fast). Reverted.
- **Sampler logic over 1.32 V, not fixed.** Inside the comparator and NOR latch, away from the
  tank, floating nodes are kicked above vdd: 1.448 V drain to source on `xq2p` and 1.367 V on the
  input pair's drain to bulk at fast, 1.375 V at typical. The first cut shows the same on the
  1.2 V tank (1.447 V at fast). The devices on the tank side stay at 1.29 V.
- **Injector bench on the 1.2 V detector tank.** The injector bench reads the early aperture
  through the detector bench's trackers, whose tank is still 1.2 V. There the new sampler looks
  3.5 ps earlier than the first cut (-45.4 against -41.9 ps, sampler bench at 1.2 V, typ), and
  the early tracker ran out of reach (injector bench, typ). With that tank at 1.55 V the bench
  reads an early edge of 35.5 ps, 0.227 of a period (scratch run, typ). At 1.3 and 1.9 V the
  centre tracker ran out of reach at slow and fast, so the detector bench's tank has to follow
  the core's amplitude together with the centre detector. Not fixed here.
## High-swing core
Attempts on the 1.5 nH core and the regulated amplitude loop. Amplitudes are differential peak,
code 32, vt 0.6 V. Open-loop figures come from `benches/ampmap.py` (vgb forced, loss actuator held)
on the worktree or a scratch copy of it; closed-loop figures from the osc bench's start-up deck
(20 ns ramp, every capacitor discharged), read at the end of its 340 ns record.

- **Attempt 1: no fixed capacitor.** With the first cut's fixed 207 fF removed and the bank scaled
  to 0.76 of its capacitance, code 32 ran at 6.559 GHz at typical (vgb 0.92 V, 1.774 V, 9.57 mW;
  `python3 benches/ampmap.py --corner typ --values 0.92`). A 22 fF fixed capacitor brings it to
  6.39 to 6.46 GHz over vgb 0.85 to 0.91 V.
- **Attempt 2: loss actuator straight across the tank.** A 20 um thick NMOS from `tp` to `tn`
  with its gate at vdd took fast from 2.046 to 1.990 V at vgb 0.81 V (-2.7 %; scratch ampmap,
  `--loss 1.26`). Its gate overdrive at a trough is about half the amplitude less a threshold
  raised by the body effect, close to zero at the target, so no width brings fast down to it.
  Dropped for the bank-like bit.
- **Attempt 3: bank-like loss bit, 47 fF a side, 4 um thick switch.** Fast at vgb 0.81 V fell only
  to 1.899 V with the switch fully on (-7 %), and the frequency moved from 6.513 to 6.433 GHz
  (scratch ampmap, `--loss 1.26`). At 150 fF a side and 8 um the bit gives 1.710, 1.594 and
  1.497 V at vls 0.9, 1.1 and 1.26 V (vgb 0.85 V, fast), rising monotonically, with the frequency
  falling from 6.43 to 6.35 GHz; typical at vgb 0.96 V holds 1.213 V at vls 1.0 V.
- **Attempt 4: clamp from a resistor-fed replica.** A 1 um thick diode fed from vdd through
  12 kohm sat at 0.928, 0.961 and 0.971 V at fast, typical and slow (DC operating point): the
  resistor's supply dependence cancels the threshold's spread. A fixed 20 uA gives 0.850, 0.958
  and 1.060 V, against collapse biases of 0.69, 0.85 and 1.00 V, but slow has no headroom for the
  current source above 1.0 V.
- **Attempt 5: op-amp integrator with switched preset.** Error amplifier and PI integrator on
  two opamp_rr, preset by forcing both plates of the integrating capacitor, a transconductor
  lifting vint to the clamp, the valve integrator on a third opamp_rr. Slow ended at 1.05 V with
  vls at 0.97 V, because during the preset the integrator ran open loop below the clamp and the
  valve integrator wound the loss up; typical (1.39 to 1.78 V) and fast (1.47 to 2.05 V) cycled
  between the pull-up and collapse, because the pull-up came back each time the amplitude fell
  under 0.9 of the target, and the transconductor left vint 60 mV under the clamp. The
  integrator is now a transconductor into a grounded capacitor preset by one switch, the pull-up
  is latched, the clamp is a comparator and switch, and the valve integrator winds down while
  the pull-up holds.
- **Attempt 6: latch that powered up released.** With a 1 Mohm pull-up on the comparator's
  output, that node lagged the supply ramp, the latch's set device turned on and the pull-up
  never acted: slow did not start (0.46 mV at 340 ns), typical started only at 310 ns, and fast
  settled at 1.495 V (-9.4 %) with vls 1.04 V, still unwinding. Every default-state node now has
  its resistor to the rail that the ramp leaves it at, the clamp and bypass switches wait for
  the latch, the hold capacitor of the detector goes to vdd so that `va` reads no swing from the
  start, and the valve integrator is faster (0.2 us).
- **Attempt 7: preset to the clamp, strong kick.** With the latch and default states fixed,
  typical released the pull-up at 80 ns and settled within 15 % at 207 ns, but ended at 1.473 V
  (-10.9 %) still rising at 0.4 mV/ns: the integrator (13 uS into 2 pF) was too slow to lift
  vint over the clamp, so the valve integrator could not unwind vls (0.67 V). Fast's kick
  (20 uA into 0.5 pF) took vls to vdd and the tank through 0.18 V at 140 ns before it recovered
  to 1.584 V (-4.0 %) with vls still at 1.25 V. Slow started at 100 ns and reached 1.45 V on the
  pull-up, then collapsed when the pull-up let go, because its clamp (0.978 V, the current
  source out of headroom) and so its preset lie at its collapse bias (about 1.00 V); it was
  restarting at 340 ns. The integrating capacitor is now 1 pF, the kick 5 uA, the clamp's
  current source wider, and vls is held at 0 V before the op-amp's bias is up.
- **Attempt 8: 1 pF integrator, 5 uA kick (present state).** Osc bench on a scratch copy of the
  worktree (`python3 benches/osc.py --corner typ|fast|slow`). Typical settles in 62.6 ns but ends
  at 1.728 V (+4.7 % against 1.65 V) with vgb on the clamp (0.947 V) and vls 0.27 V still
  rising, at 10.06 mW. Fast settles in 95.7 ns and ends at 1.858 V (+12.6 %), vgb 0.853 V on a
  0.854 V clamp, vls 0.63 V still rising, 13.04 mW. The valve integrator (0.2 us) has not caught
  up at 340 ns at either corner. Slow does not settle: vgb 1.031 V, 0.11 V under its rail, with
  vint on a 0.999 V clamp that sits at slow's collapse bias (1.00 V in `make ampmap`). Not fixed:
  the clamp needs headroom at slow, and the valve loop more speed, or its target a little above
  the clamp so that the integrator is not held on the clamp switch.

## Loop bench on the high-swing core

- **Attempt 1: the fit on the new amplitude loop.** The forced runs now hold the gate bias and the
  loss drive through one setting and stop where `va` meets the integrator's reference. They found
  typical on its 0.959 V clamp with the loss drive near 0.49 V, fast on its 0.868 V clamp with
  about 1.1 V, and slow under its target with the gate bias at the supply (dev runs of
  `python3 benches/loop.py --corner typ|fast|slow`). Typical then stopped in the oscillator
  model's fit, whose first guess was the 1.0 nH tank's, after six tries at 0.0024 % of frequency
  error against 0.002 % (the bench now takes eight). Fast stopped because its gain step run still
  moved 12.4 % of its step against 10 %, the valve integrator still winding the loss drive. Slow
  stopped because the gate bias fell 92 mV from the supply to about 1.046 V in 192 ns, where the
  integrator's output tops out, with the frequency still moving 84 ppm in 4 ns. Not fixed: the
  valve loop needs more speed and the integrator's output more headroom at slow.
- **Attempt 1, in CI.** With eight tries the model fitted at typical (c0 678 fF, cv 28.1 fF/V,
  i0 2.13 mA), and the probes put the resting `vt` near 0.451 V with an injection time constant of
  3.35 cycles. Neither settling run passed its test in 112 cycles: `vt` was still falling (0.452
  to 0.444 V), so the loop at typical is not locked, and the transistor run drifted to -19.2 ps
  (CI on cc3aa19). Fast and slow stopped in their fits as in the dev runs. Not fixed.

## Split-range amplitude loop
The amplitude loop as one integrator over the gate bias and the loss drive, on a 150 um pair with
750 fF coupling and a 1.8 V target. The plan changed here, so these attempts are counted anew.
Open-loop figures come from `benches/ampmap.py` (code 32, vt 0.6 V, vgb and vls forced); closed
loop figures from the osc bench's start-up deck (20 ns ramp, every capacitor discharged) on the
worktree, read over the 20 ns before the reference step at 339 ns.

- **Open loop on the wider pair.** Collapse biases 0.68, 0.82 and 0.98 V at fast, typical and
  slow; 1.8 V needs vgb near 0.911 V at typical (91 mV above collapse); slow holds 1.603 V at
  1.12 V and 1.637 V at 1.14 V; fast at vgb 0.78 V holds 2.014 V. With the first cut's 150 fF loss
  bit fast collapsed once vls passed about 0.95 V (1.539 V at 0.9 V, dead at 1.1 V), so the bit is
  now 100 fF a side: 1.796, 1.726 and 1.685 V at vls 0.7, 0.9 and 1.26 V, no collapse over the
  drive's range, -0.35 V/V at the operating point against 1.9 V/V for vgb, so K is about 5.
- **Attempt 1: op-amp subtractor and a parallel-input follower.** A transconductor into a
  capacitor to vdd, an opamp_rr buffer, a follower with u and vbp on parallel input devices, and
  vls = 5 (vbp - u) from a second opamp_rr. Slow did not start until 125 ns, because vbias takes
  about 100 ns to come up at slow and the follower and the loss op-amp had no bias until then,
  and it ended at 1.500 V (-15.7 %) with vgb 28 mV under u: the follower's input pair ran in
  triode at an input of 1.1 V. u itself stopped 44 mV under the rail, because its pair steered
  only 74 % of the tail at 77 mV of error. Fast rang with vgb moving +/-20 mV from the gates'
  ripple. Fixed by a weak-inversion pair with wide PMOS mirrors, long follower inputs with
  wide loads, and a 2 kohm, 0.5 pF filter between the follower and vgb.
- **Attempt 2: faster integrator.** 6 uA into 1 pF. Slow ended at 1.583 V (-12.0 %), but fast
  collapsed at 250 ns and then rang: the follower's 10 uA sink slewed vgb down at only 3.3 mV/ns
  against the gates' 3 pF, and the loss op-amp at a noise gain of 6 had only about 5 MHz of
  bandwidth inside a loop crossing near 7 MHz, so u overshot to 0.44 V and vls to 1.24 V.
  Typical ended at 1.755 V still moving. Fixed by a degenerated weak-inversion pair for the loss
  drive (vls pole about 5 ns) and a 40 uA sink.
- **Attempt 3: pair-driven loss drive.** Fast settled cleanly at 1.811 V (1 % in 186 ns, 50 ppm in
  290 ns, -17 ppm of drift over the last 20 ns). Typical ended at 1.757 V with u 30 mV under the
  break point and vls at 0.18 V: the parallel-input follower is a soft maximum, which sits up to
  60 mV above both inputs where they meet, so typical ran on both actuators. Slow ended at
  1.530 V (-15.0 %), vgb 31 mV under u, because the follower's output device could not hold the
  40 uA sink near the rail with the gate drive its first stage gives at slow. Fixed by two
  followers, one on u and one on vbp, whose PMOS outputs share a 20 uA sink (an exact maximum),
  outputs twice as wide, and vref lowered from 0.66 to 0.6525 of vdd for the integrator's offset.
- **Attempt 4: exact maximum, and the osc bench on the new core.** Typical 1.785 V, fast 1.856 V
  (+3.1 %, vref a plain fraction of vdd), slow 1.563 V (-13.1 %), all settled. The
  transconductor's own offset (15 mV at typical, from the drain voltages of its mirrors) is now
  cut to 6 mV by 4 um NMOS mirror devices; PMOS mirrors 2 um long cut it as well but put a 30 ns
  pole in the loop, which rang at typical between 1.66 and 1.83 V, so they stay 0.5 um long. vref
  is now a weighted sum of vdd, vb and vss that meets both typical and fast. The full osc bench
  then showed two rows that the first high-swing core met failing: `range_high` at slow
  (6.5115 GHz, the wider pair and its gate bias adding capacitance) and `thin_oxide_stress` at
  fast (1.338 V across the largest bank switch's gate and bulk, the gate riding 78 mV over vdd on
  the channel's swing). The 22 fF fixed capacitor is gone (slow reaches 6.7375 GHz), and each bank
  gate has a cap_cmim to vss sized with its switch (0.5 pF on bit 5), which brings fast to about
  1.298 V, now set by an on switch's plate dipping under ground.
- **Attempt 4 in CI.** A clean clone of 09d2a12 met the six osc rows at every corner: 1.803,
  1.817 and 1.570 V (+0.2, +1.0 and -12.8 %), settled in 122, 138 and 135 ns, bands 5.84 to
  6.95, 5.98 to 7.01 and 5.61 to 6.74 GHz, stress 1.239, 1.297 and 1.179 V. Still short of the
  plan: slow at 0.87 of the target against 0.9, with `vgb` 30 mV under the supply against 20 mV;
  fast's loss drive still moving at the end of the start-up record (-174 ppm over the last 20 ns
  against 50 ppm, 50 ppm reached at 315 ns); the reference step rings 8 to 12 %.
- **Attempt 5: power in lock.** The loop bench drew 16.377 mW at typical against 16 mW (CI on
  ca37442). A dev run of the osc deck at typical, code 25, with a zero-volt source in each supply
  branch, split the 11.62 mW of the core level into 11.285 mW through the coil (pair and tank),
  0.249 mW in the amplitude loop and 0.087 mW in the core's dividers; div2_cml took 1.155 mW,
  outbuf 1.486 mW and vbias 0.238 mW. The tank alone needs about 2.4 mW at 1.8 V (coil Q 11), so
  most of the rest was loss elsewhere. Removing one part at a time, each run settled by the loop at
  1.80 to 1.81 V: no loss switch -0.50 mW, no injection pair -0.31 mW, no window switches -0.05 mW,
  a 120 um pair -1.37 mW (but slow's margin), 500 fF coupling -0.46 mW. Cause: the loss bit's
  plates rested at 0 V, so each trough of the coupled swing (about 0.8 V) took a plate under
  ground, where the switch, its gate at 0.11 V, and its junctions conducted. Fix: the plates rest
  at vlow (0.35 V). With them there a 100 fF bit took fast only to 1.815 V at vls = vdd, so the bit
  was made 150 fF with a 12 um switch; plates at a 0.2 V tap gave 0.2 mW of the loss back. The
  coupling was then swept (750, 650, 600 and 500 fF, loss bit fixed): typical's power 11.13,
  10.97, 10.88 and 10.70 mW, its `vgb` 0.890, 0.899, 0.905 and 0.922 V, slow 1.590, 1.596, 1.590
  and 1.569 V at its rail, typical's collapse bias (`make ampmap`, code 32) between 0.80 and
  0.82 V, not run, 0.8275 V (0.825 V does not hold) and 0.84 to 0.85 V. 600 fF keeps typical's
  `vgb` over the break point and its collapse bias by the plan's 40 and 80 mV and cuts 0.74 mW.
  At fast the tank then
  holds 2.05 V with the switch off, 1.39 V at vls 1.1 V and collapses at vls = vdd, which the loss
  drive, topping out near 1.0 V in DC sweeps, does not reach.
  The osc bench on this core (dev runs): 1.803, 1.817 and 1.569 V at typical,
  fast and slow, core power 10.967 mW at typical against 11.685, `vgb` 45.5 mV over the break point
  at typical and 80.5 mV over its collapse bias, fast settled to 50 ppm at 275 ns with -15 ppm of
  drift over the last 20 ns (the plan's 300 ns and 50 ppm, missed before), bands 5.89 to 7.03,
  6.09 to 7.16 and 5.66 to 6.82 GHz, stress 1.237, 1.296 and 1.178 V. In the loop bench the core
  drew 15.635 mW at typical, inside 16 mW, but typical no longer locked (next section, attempt 4),
  so this core did not land and `main` keeps the 750 fF core with the loss bit's plates at 0 V. The
  change was: the loss bit's plate resistors to vlow, its capacitors
  10 um square and its switch 12 um (ng 3), and the coupling capacitors 20 um square.
  It landed once the loop bench's warm run (next section, attempt 5) made typical lock on it:
  15.980 mW in lock at typical in a dev run of the landed bench, with every decision right.

## Loop bench on the split-range loop

- **Attempt 1: CI on 09d2a12.** Typical and fast stopped in the fit: the gain step run ran on
  only until a bound taken from the nominal gain of -140 MHz/V, which overstates the step where
  the gain is lower (-137 MHz/V at typical, -80.6 MHz/V at fast), and then failed the check
  against the measured step (10.1 % and 16.8 % against 10 %). It now runs on to half that bound.
  Slow ran through its fit, model and probes (beta 0.139), but the settling runs walked `vt` down
  by 6 mV over 100 cycles with every decision the same way. The probes placed `vt` where the
  centre detector's hold nodes cross (+0.71 ps), while its decisions turn near -2.63 ps. A dev
  run at typical showed the same, +2.69 against -2.3 to -2.6 ps. The probes now place `vt` at the
  turn, the second falling back on the first's. Slow's transistor run then stopped in its spur
  measurement (the judged window did not span a whole number of reference periods); not yet
  found. The 3 to 5 ps between the crossing and the turn is a property of the centre detector on
  the 1.8 V tank, which its own bench, on a stiff tank, does not show (+0.25 ps mean over 29
  samples); not fixed.
- **Attempt 2: CI on c379cbb.** With the step run on to half its bound and the probes at the
  decisions' turn, typical ran through its fit (-131.1 MHz/V), model and probes (beta 0.248, kick
  +1.06 ps, hold nodes crossing at +3.18 ps, decisions turning at -0.84 ps), and both settling
  runs settled, at cycles 47 and 35, -0.91 and -0.74 ps from the pulse's centre. The transistor
  run then stopped in its spur measurement: its window ran between two measured pulse centres,
  which the tank's load on `injp` moves by a few ps, so it missed a whole number of reference
  periods. The window now starts at a pulse centre and spans whole reference periods. Fast
  stopped in its probes, whose held phase error did not decay geometrically (not yet found).
  Slow's second probe saw no turn, and its settling runs walked `vt` for 112 cycles without one;
  the second probe now falls back on the first one's turn.
- **Attempt 3: CI on ca37442.** With the judged window on the reference grid, typical locked:
  `locked = 1`, settling runs 2.90 ps from the conduction centroid, 16 tank cycles a reference
  cycle and every decision of the right sign in the transistor run. That run still moved +0.97 ps
  a cycle (9.27 ps at its end, started 0.105 of a period after a crossing), so its spur of
  -32.10 dBc is not a settled loop's, and it drew 16.377 mW against 16 mW: the core with its
  amplitude loop takes 11.685 mW against the plan's 10.0 mW. Fast stopped in its probes as before;
  slow's settling runs did not settle and its transistor run read 9 of 10 decisions right. Not
  fixed.
- **Attempt 4: probes at rest, the transistor run's kick, and the injected amplitude loop (dev
  runs).** Fast's probe had decayed to its held phase within the record, leaving 0.1 ps of
  scatter (3.16, 3.13 and 3.21 ps at its last three points two cycles apart), whose differences
  have no sign for Aitken's extrapolation, so the probe stopped. A held phase error whose last
  three points lie within 0.2 ps is now their mean. On the 600 fF core (previous section, attempt
  5) fast then ran through: beta 0.329, kick +1.13 ps, hold nodes crossing at +5.01 ps, decisions
  turning at +2.64 ps, settling runs settled at cycles 34 and 30, 0.25 ps from the conduction
  centroid, but its transistor run drifted +1.68 ps a cycle and read 9 of 10 decisions right.
  The transistor run placed its kick by the fit's kick phase, read at the coarse step from another
  preset, and met its first pulse 0.105 to 0.115 of a period from the crossing it aimed at. A short
  run of its own deck now gives the phase (0.015 of a period, as placed, on the 600 fF core). On
  the 750 fF core typical then still locked by the bench's test (every decision right, 16 tank
  cycles a reference cycle, 16.302 mW), but its tank ran up to 33 ps early. The error that
  remained is not the start: at typical on the 600 fF core the transistor run's error
  went -12.5, -25.6, +37.3 and +22.3 ps in its first cycles, while between the pulses the swing
  rose from 1.78 to 1.86 V over the 30 ns and the tank's mean period from 155.3 to 156.4 ps. The
  pulses dip the swing, the amplitude detector sees the dips, and the amplitude loop settles
  higher with injection on, which moves the tank by 0.1 to 0.7 %, more than the hold range; the
  fit and the model, both free-running, do not carry it. A warm run of the whole transistor deck
  at the settling step for 40 cycles, pump live after the pull-in (tried in dev runs and not kept
  in the bench, since it adds about 700 CPU s a corner and leaves the phase still moving), showed it at every
  corner on that core: at typical the tank fell late from +5.7 to +38 ps by cycle 36 while the pump moved
  `vt` by 2.7 mV, at fast it held 11.2 ps late with every decision late and `vt` moving
  0.01 mV a cycle, and at slow it ran 33 ps early and came back to -20 ps by cycle 32. On the
  750 fF core that stays on `main` the same warm run at typical ended 22.8 ps late, and the
  transistor run after it drifted +1.74 ps a cycle with every decision late. The
  tracking pump needs thousands of cycles to follow such a move, so a transistor run of eleven
  cycles from a free-running fit cannot show lock. What it points to: the amplitude detector
  should not see the pulse's dip (a hold over a reference period, or sampling away from the
  pulse), or the sequencer should hand over only after the amplitude loop has settled with
  injection on; and the loop bench and the model need the injected amplitude loop's frequency
  pull, which the model's fit is to carry (the model's fit with the pull of the amplitude loop).
- **Attempt 5: a warm run on transistors before the transistor run (dev runs).** The transistor
  oscillator and injector (the fit's deck with the reference running and the pump held) run from
  the fit's state with injection on until the amplitude loop has settled under the pulses. Every
  8 cycles a look reads the held phase error and moves the held vt toward the settling runs'
  error by the probe's beta and the fitted gain, and the transistor run then starts from the warm
  run's state and vt. On the 600 fF core, with each look moving vt by its whole estimate, fast came
  to rest after 56 cycles 55 mV under the settling runs' vt with the amplitude loop's loss drive
  up from 0.698 to 0.747 V, and slow converged to -1.3 ps. Typical hunted: its held error went
  -15, +88 (a slip), -9, -8, +10, -18 and -8 ps while vt moved between 0.416 and 0.685 V, and vt
  moved by about twice the step that beta and the gain predict for a given change of error. The
  transistor runs from there still moved 0.8 to 1.0 ps a cycle over their judged cycles, because
  the kick started the tank at its free-running swing, larger than the swing that the pulses
  meet, which charged the amplitude detector's hold at once and moved the amplitude loop for about
  ten cycles. Now each look moves vt by half its estimate, a look whose last cycles slip moves
  nothing, and the kick starts the tank at the swing before the pulses in the warm run. Typical
  then locks by the bench's test on the 600 fF core: 15.980 mW, -33.23 dBc, transistor run
  -4.74 ps from the pulse's centre, still drifting +0.95 ps a cycle, and the warm run not at rest
  after its 72 cycles (its last look -19.9 ps). With the centre detector's new comparator timing
  (section Detector null spread) slow locked in a dev run (14.039 mW, -32.78 dBc, transistor run
  -14.7 ps), fast did not (a cycle of 15 tank cycles, 9 of 10 decisions right), and at typical a
  look's extrapolation by Aitken's rule read +1332 ps, whose step took vt to -1.5 V, so the
  transistor run slipped. A look as the plain mean of its last cycles, with vt kept inside the
  pump's range, was then run with the new detector and typical still did not lock (section
  Detector null spread), so neither landed: on `main` a look still takes Aitken's extrapolation
  where the record allows one, which can read far outside the record as it did here. What the runs point to: at typical the
  phase and the amplitude loop are coupled, because the dip of each pulse grows with the phase
  error, the amplitude detector sees it and the loop moves the tank at about -1.1 MHz per mV of
  `vgb`, so a held error moves on over 30 to 40 cycles after vt moves. A transistor run of eleven
  cycles cannot show a settled loop while that coupling is there; the plan should take it out of
  the core (a detector that ignores the pulse's dip, or an amplitude loop held in tracking) rather
  than out of the bench.

## Two-speed amplitude loop

The integrator's tail is cut about 40 times while `inj_en` is high, so that the amplitude loop
cannot follow the phase in lock. Each attempt below was measured on `benches/blocks/afl.py`
(schematic, dev runs), whose bump is the lasting step of `u` when the speed changes.

- **Attempt 1: a plain tail switch on the old mirrors.** The bump was -28.6 mV from full to slow
  speed and +34.7 mV back at typical, and the offset 6.3 mV at full speed and 12.1 mV at slow. At
  3 uA the 2u/4u NMOS mirror sits in moderate inversion, so its gate falls 0.18 V with about
  115 fF on it, and that charge passes into `u`. The thin-oxide NMOS's drain-induced threshold
  shift also gives 30 to 40 % more current at 0.9 V than at 0.2 V even at 4 um, so `xmnd` ran 10 %
  (full speed) and 39 % (slow) above `xmnc`. Fixed by a cascoded NMOS mirror whose gates a
  follower drives.
- **Attempt 2: a smaller NMOS mirror (1u/0.5u).** Bump -18 and +25 mV, offset 15 and 22 mV. The
  drain-voltage error grew, and the mirror's gate charge was not the main charge. Dropped.
- **Attempt 3: the follower-driven cascoded mirror alone.** The offset moved only -0.15 mV between
  speeds, but the bump stayed at -10 and +14 mV. `xmpd`'s drain still swings about 0.2 V, and its
  overlap and junction, with the cascode and follower gates on that node, reach `u` through the
  mirror (found by reading each mirror device's current through the switch). Fixed by halving the
  PMOS mirrors and coupling the pair's common source, which rises about 0.11 V when the tail
  falls, into the integrating node through 41 fF.
- **Attempt 4: that coupling with the old 60 kohm reference divider and its 150 fF.** The bump
  was +0.2 mV one way but +5.1 mV the other. The tail's step kicks both pair gates, and the
  reference's kick lasted about 12 times longer than `va`'s, so on the return to full speed it was
  integrated at the full transconductance. Fixed by a 15 kohm divider and a series resistor on the
  `va` gate. Matched resistances alone left about 0.5 mV of the same sign both ways, because the
  divider's long resistors carry about 70 fF; the same 0.21 pF now sits on both gates.
- **Attempt 5: a compensating 44 fF from `da` to vdd instead.** It over-compensated and slowed
  `da`, up to 0.65 mV at slow. Dropped.
- **Attempt 6: the coupling onto `u` with no gate filters.** Bumps within 0.22 mV, but the osc
  bench's reference step overshot 13.4 % against 7.4 %, because the transconductor lost the
  roll-off the loop was set with (-6 degrees at 7 MHz against -15). The coupling now goes to `nz`
  and the gate filters give back -14 degrees; the overshoot is 8.9 % (osc bench at typical, dev
  run).
- **Bench method.** Integrating the current into a source that holds `u` gave wrong charges (the
  trapezoid sum of gear's currents is not charge-exact, and trap leaves spikes in a held source's
  current), so the bench reads `u`'s own step, which gear and trap give within 0.01 mV.

The design that stands moves `u` by at most 0.27 mV on either change of speed at every corner,
with the transconductance 25 to 32 times and the slew 34 to 42 times lower at slow speed (the
block bench at typ, slow and fast, dev runs).

## Loop bench on the two-speed loop

The plan changed with the two-speed amplitude loop, so the attempts at lock on it are counted
anew here. The notes on the bench itself come first.

- **Actuators held by a source.** The first injected runs held `vgb` and `vls` with ideal sources
  at the free-running state. At typical the transistor tank at the settling runs' `vt` then
  slipped, about 1.8 ps a cycle, where the fitted tank held -0.7 ps, because a stiff `vgb` takes
  away the gate-bias node's own answer to each pulse's dip. The injected runs now hold only the
  integrator `u`, so the followers and the 2 kohm filter drive `vgb` as in the product, and the
  transistor tank then held at the turn 9 to 13 mV of `vt` from the fitted tank's (dev runs).
- **Placements read through a wrap.** A look at a record that had just slipped extrapolated the
  decay after the wrap and moved `vt` the wrong way (0.669 to 0.547 V at typical), and a look at a
  tank still being pulled in after the first pulses read the pull-in as a detuning and moved `vt`
  81 mV at fast. A placement now leaves the first pulses' capture out, moves by the unwrapped drift
  only where the record slips, and waits while the tank moves more than 0.3 ps a cycle without a
  clear geometric decay.
- **The amplitude loop at full speed at the start of a run.** `inj_en` stepped high 1.5 ns into
  each transistor deck, so the operating point and the kick's first cycles ran at full speed, and
  the tail node then took about 10 ns to discharge: `u` moved 5 mV in 3 ns. The transistor decks
  now drive `inj_en` high from the start, and the reference's first edge is the first pulse; `u`
  then held within 0.2 mV over the first 3 ns (schematic, dev run at typical).
- **The kick's recovery.** After the kick the gate bias dips about 15 mV for about 15 cycles
  (R74) and the detector's output reads about 8 mV high, so the transistor run's phase falls to
  about -25 ps and takes about 20 cycles to come back at typical. The run holds the pump until
  its looks have come to rest.
- **Attempt 1: CI on 2d46264 (a clean clone).** No corner locks on the honest test. At typical
  (code 28, beta 0.234, kick +1.10 ps) the settling runs settled 2.71 ps from the conduction
  centroid, the transistor run released its pump at cycle 60, showed 8 late decisions with `vt`
  falling 1.13 mV, and its judged cycles drifted only -0.075 ps a cycle with 16 tank cycles a
  reference cycle; but its decisions were still one-sided (-8), because 20 live cycles from
  1 ps off do not reach the turn, and the integrator's input was worth +671 ppm: the judged
  cycles' `va` sat 2.5 mV under its free-running rest, so the preset of `u` (+2.54 mV from the
  injected run's +1.36 mV move over a slope of -0.50 mV/mV taken from forced-`vgb` runs)
  overshot. Slow held its judged cycles within +0.094 ps a cycle but with every decision early
  (+10), -556 ppm at its integrator, and its settling runs did not settle (beta 0.140). Fast's
  transistor run stopped at 47 ns on a time step too small at the loss bit's plate
  (`xcore.xlcp`), as the warm run did before. What the runs point to: with the integrator 30
  times slower the phase no longer hunts, and the judged cycles are flat, so what is left is the
  preset of the slow integrator (the slope of `va` against `u` must come from runs that hold `u`,
  not `vgb`, or a second injected run must place `u`), the time that a release 1 ps off the turn
  needs (about 20 to 40 live cycles, or a smaller offset), and the loss bit's time step at fast.
  The loop bench took 3822, 4132 and 2429 (stopped) CPU s, against 1500 s a corner.
- **Fast's transistor deck would not resume at a fine step.** Every resume of the paused
  transistor run at fast stopped on its first step with "timestep too small" at the loss bit's
  plate (`xcore.xlcp.1`, behind the MIM capacitor's 55 mohm), at 4, 10 or 46.75 ns alike, with
  the maximum step at 0.78 or 1.56 ps. ngspice redoes the devices' temperature at each resume,
  and the same deck resumed with the fast models at 27 C, or with a 3.125 ps maximum step at
  -40 C. Taking out the vt hold, the pump, the dividers or the `rshunt` and `itl4` options did
  not help (scratch runs of the deck from CI on 2d46264). The transistor run now runs at the
  settling runs' 50 points a cycle: it comes to rest at its own step, so no conversion is
  needed, and a cycle costs about 6 CPU s instead of 24. The fault is not gone at fast: in a dev
  run on d383bf0 the injected run (3.125 ps, models for the pump and counters) stopped the same
  way at its sixth resume, 68 ns in. Not mended; fast's loop bench stops where it meets it.
- **The detector follows `u` late.** A move of the held integrator reaches `va` through the gate
  bias follower and its filter: after a 2 mV step `va` had barely moved one look (4 cycles)
  later and came to rest about 12 to 16 cycles later, at -0.4 mV per mV of `u` at typical and
  about -1.0 at fast (forced runs: -0.54 and -0.48). A slope read 8 cycles after a step gave
  -0.18 at typical. The kick's recovery holds `va` off its rest for about 25 cycles too.
- **The injected run is not the whole top level.** With the same step, the same `u` and the tank
  near the turn, `va` on the whole top level sat about 1.7 mV under the injected run's (which
  has the pump and the counters as models) and the tank wanted a `vt` some 20 mV away (dev runs
  at typical on a2315f2). The injected run therefore only presets `u` and `vt`; the transistor
  run holds the integrator and moves it, vt taking back each move's pull, until `va` reads its
  free-running rest within 25 ppm, each move waiting for `va` to come to rest, and releases it
  with the pump.
- **Attempt 2: dev runs on the comparator clocked after the window (working tree after
  488dd8b).** With the detector of the failure notes' detector null spread, attempt 3, the
  probes find the decisions' turn at every corner (+2.02 ps at typical, +0.39 at slow, +3.61 at
  fast) and both settling runs settle at every corner (beta 0.269, 0.156 and 0.340). At typical
  the transistor run released its integrator 0.48 mV under its free-running value after three
  moves, and its judged cycles read 30 ppm at the integrator, drift -0.042 ps a cycle,
  corrections of the right sign shown and the settling runs within 1 ps; but the tank, released
  1 ps off the turn, took about 25 live cycles to reach it at 0.02 to 0.06 ps a cycle, the
  bench's assists cut the live record, and the run ended at its 100 cycles with every judged
  decision late (-10) and only 4 live cycles. A first try had read the detector's rest one look
  after each move, took the unmoved `va` for rest and moved `u` 6.8 mV, which the waits now
  prevent. At slow and fast the injected run, cut to 20 cycles, did not place its tank (+21.5 ps
  from the centre), so the transistor runs started 70 to 80 mV of `vt` away and spent their
  cycles placing.
- **Placement while the detector moves.** A dev run that let the bench place the tank while it
  waited for `va` after a move of `u` chased a tank that the gate bias was still pulling (the vt
  that takes back a move's pull acts at once, the gate bias some 15 cycles later): at typical it
  held the tank between +0.7 and +2.7 ps and released it only at cycle 96 (dev run on d383bf0).
  Placement now waits with the integrator. The same run at slow locked on the test.
- **Attempt 3: CI on 6cde896 (a clean clone).** Slow locks: the integrator rests at its rail with
  `va` 67 mV above its reference, the tank was released at cycle 84, 11 early decisions moved
  `vt` up 1.36 mV, and the judged cycles drift +0.028 ps a cycle with the decisions balanced (0),
  0.10 ps from the conduction centroid and 0.73 ps from the settling runs; its spur is -38.04 dBc
  against -40. Typical does not: the integrator was released at its rest (+26 ppm at the end,
  three moves from the +2.74 mV preset to -0.69 mV), the corrections' sign was shown (12 late
  decisions) and the judged cycles drift -0.021 ps a cycle, but the tank, placed 0.5 ps late of
  the settling runs' turn, still read late decisions 1.95 ps from the centre, the pump's
  corrections moved it only 0.02 to 0.05 ps a cycle, and the run ended at 120 cycles with the
  decisions one-sided (-10) and the bench's assist holding the last look. Fast's injected run
  stopped on the resume fault above, 68 ns in. The loop bench took 2623, 2625 and 1651 (stopped)
  CPU s, and the whole run 9867 CPU s.
- **What the three attempts point to.** With the integrator slow and released at rest, the
  judged cycles no longer drift at any corner that reaches them, so the lock test is limited by
  time: of typical's 120 cycles, about 30 go to the kick's recovery, about 50 to three moves of
  the integrator that each wait for `va`, and the rest to a tank that the bang-bang pump moves
  0.02 to 0.05 ps a cycle toward a turn that lies below the settling runs' one on the whole top
  level. The integrator's equilibrium and the tank's turn on the whole top level are what the
  fitted and injected runs do not give; an injected run on the whole top level with pump and
  integrator held, long enough to come to rest, would give both before the judged run starts.
  Fast needs a way round ngspice's resume fault at -40 C before any paused run there can be
  relied on.

- **CI on b89583c (a clean clone), after the repair of fast's resume; no new design attempt.**
  Fast's loop bench now runs to its end. No corner locks: every transistor run ends at its 120
  cycles with its decisions one-sided (-10), though the judged cycles drift only -0.021, -0.033
  and -0.015 ps a cycle at typical, fast and slow, and each showed 12 decisions of the right sign
  after its release. Slow, which locked in CI on 6cde896, was released at cycle 108 against 84.
  Between the two runs its pauses moved to 20 ps before a reference edge, its presets went onto
  switches and the divider lost its offset; which of these delayed the placement was not read. Typical's integrator read +81 ppm at the end (+26 ppm before).
  The measurements still point where the three attempts did: the tank's approach to the turn on
  the whole top level, 0.01 to 0.05 ps a cycle, is what the 120 cycles cannot cover.

## Reference stops in the band search, and overrides (R67, R68)

- **Failing first.** Fifteen cases were added to the logic bench and run on a scratch copy
  holding the logic before the fix with the new bench (`python3 benches/logic.py` with
  `--case` for each of the twelve `search_stop_*` cases and for `inj_override`, `pump_override`
  and `override_in_lock`). All fifteen missed, with 91 failed checks. The copy was not kept.
  - A stop of 5 us in the first trial, the fourth or the final comparison (392, 400 and
    408 MHz): the search took the count of the window that was open during the stop, 4903 to
    5106 against 1024, and carried on. At 408 MHz in the final comparison it kept band 21 for
    20 with no flag. In four of the nine the wrong bit failed the try and a second search ran,
    which locked up to 24.48 us after the return (first trial at 400 MHz). `lol` followed the
    watchdog and fell when the reference came back, so all nine missed "lol still set in lock
    after the stop".
  - A stop just after the search: the sequencer went to hold and stayed there, because
    auto-recalibration is off by default. No lock within 20 us at any of the three frequencies.
  - An injection or pump override with value 0, written in acquisition: `locked` rose at
    15.25 us with `inj_en` (or `cp_en`) low, and `lol` followed once the injection override
    cleared. Written in lock (`override_in_lock`), the injection override left `locked` high
    with `inj_en` low.
- **Fix.** The band search is aborted by the synchronised reference watchdog, and the sequencer
  leaves power-up and the search for hold on it. Hold starts the sequence again when both clocks
  run, after a lock only if auto-recalibration is on and before the first lock always. The
  search takes each count two `clk_lg` cycles after the counter's done, so the watchdog's
  synchroniser has aborted the search before a window that spanned a stop can reach it. `lol`
  is set by the reference watchdog in any state and is cleared by a write of CTRL bit 14 (which
  reads back as 0), by restart or by disable. An injection or pump override holds the sequencer
  at the start of acquisition, with the frequency detector as outside acquisition, and takes it
  out of tracking or lock without `lol`.
- **A late count in the next trial.** The first version of the fix held the counter busy only
  while the delayed done was in flight, not in the cycle of the done itself. In
  `search_stop_early_392` the window left over from the stop ended 1.06 us after the return,
  just as the fresh search looked for an idle counter, so the search started its first trial
  and then took the old count (4961) as that trial's. Ten of the twelve stop cases missed on the
  count check. The counter now reads as busy from its done until the delayed done has passed.
- **Passing run.** `python3 benches/logic.py` on the fixed logic: 40 cases (39 and the reset
  test), no misses, 0 failures, 0 unknown outputs, 24.2 CPU s. The stop cases lock 11.65 to
  15.63 us after the reference returns, each on a search started after the return, on the
  nearest band (33, 27 and 20), and no count over 1059 is taken. The override cases lock 1.71 us
  (`inj_override`, `pump_override`) and 1.66 us (`override_in_lock`) after the clear. The
  count delay adds 14 `clk_lg` cycles to a search, so the cold starts lock at 12.30, 15.02 and
  11.81 us (392, 400 and 408 MHz) against 12.16, 15.25 and 11.69 us before.

## Divider start without a built-in offset
- **Offset in the product for the simulator (R66).** The 5 % long load in latch 1 of `div2_cml`
  was there only so that a noiseless run would leave the balanced state. The loads are now equal
  in both latches (2.1 kohm). The divider and `tspc_div8` benches and the top-level decks of the
  injection and loop benches start latch 1 100 mV apart about its balanced level (0.174 to
  0.180 V under vdd) with an `.ic`. The divider bench's start went from 0.562 to 0.245 ns at
  typical, 1.073 to 0.287 ns at slow and 0.227 to 0.221 ns at fast (div2_cml bench, schematic).
- **The offset also cost speed.** With the long load the divider bench failed at 11 GHz at
  typical and 14 GHz at fast, and the equal loads divide at both (schematic). A scratch run of
  the 11 GHz point at typical failed with the long load whether or not the `.ic` was given, and
  passed with equal loads either way. The required 5.8 to 7.2 GHz was met in every case.
- **An `.ic` does not survive a supply ramp.** In a scratch run of the divider alone from a 20 ns
  supply ramp with every capacitor discharged (typical, schematic), the latches stayed within
  0.01 mV of balance until the clock arrived and then left it on their own. The latch swing
  passed 0.6 V about 8 ns after the clock began, while the clock was still growing. An `.ic` at
  t = 0 would have decayed long before, so the oscillator bench's start-up deck cannot use one.
  Without the `.ic`, the divider bench at typical left balance within 0.3 ns, latch 2 (the one
  that drives the converter's unequal pair) moving first.

## Fast's resume
- **Two causes, both in how the paused runs were resumed.** Scratch runs of fast's transistor
  and injected decks (from CI on 2d46264 and a dev run on 266612e), each paused and resumed in
  ngspice's pipe mode, found them:
  - `stop when time > t` lays a breakpoint at t, so every pause fell on the first short step
    after a breakpoint. Of 11 such resumes of the transistor deck at fast, 3 stopped at once on a
    time step too small at the loss bit's plate (`xcore.xlcp.1`), and so did 4 of 7 single
    resumes at other times. Paused on a clock source instead (`stop when v(pause_clock) > t`),
    24 of 24 resumes of the same deck went on.
  - ngspice applies a deck's `.ic` again at every resume (`CKTic` runs with the analysis). The
    injected deck at fast, paused on the clock 20 ps before a reference edge, stopped at its first
    resume at 47.98 ns (at `xdut.hn`, and at `xdut.tn` with the counters' models taken out, so
    the event-driven models are not the cause). The same deck with each `.ic` preset on a 1 ohm
    switch that opens between 1 and 2 ps went on through three resumes, and so did the deck
    with no presets at all. The transistor deck at the settling runs' 3.125 ps step, with its
    `.ic` and paused on the clock 20 ps before reference edges, stopped at each of 6 resumes
    (at `xdut.tn` or `xdut.tp`), where at a 0.78 ps step it had gone on.
- **Fix.** `PausedRun` pauses on a clock source, and turns a deck's `.ic` presets into switched
  sources. The loop bench pauses 20 ps before a reference edge, off the sources' corners. The
  detector bench's seeded samples 1 and 26 give the same null as in CI (0.1347 and 0.8029 ps)
  with both changes.

## Thin-oxide stress in the injector and the detector at fast (R63)
- **Miller bumps, not a time-step artefact.** The detector cell bench's large-input deck at fast
  was run again with gear (order 2) in place of trap and gave the same peaks to 0.1 mV
  (1.3831 against 1.3830 V on `sckd`), so the bumps are the devices' own.
- **Injector at fast, as built.** The injector bench at fast (`benches/blocks/inj.py --corner
  fast`, schematic) reads 1.384 V, on `xxn` drain to source. Nineteen devices exceed 1.32 V, on
  eight nodes. `x` rises to 1.384 V when `pg` rises at the pulse end, through the channel of `xgx`
  while `gm` follows `pg` up to about 0.7 V. `yb` falls to -0.110 V when `y2` falls, through the
  overlap of the 56 um `xybp`. `car` reaches 1.357 V when `rx` rises. `gm` falls to -0.089 V while
  disabled, when `x` falls and only the weak `xgo` holds it. `off` reaches 1.342 V while
  disabled, when the floating `ym` is kicked by `yb`. `x` falls to -0.077 V, and `y2` rises to
  1.327 V, at the reference edge. `sck_c` reaches 1.329 V when `c1` rises. Typical reads
  1.320 V (`xxn`) and slow 1.251 V.
- **Attempt 1 at the injector's stress: scratch trials (pulse deck only, fast, not landed).** A stronger `xgo`
  (2u/0.13u), a stronger `off` driver (2u and 4u), and small cap_cmim from `rxb` to `car`, from
  `y1` to `yb`, from `t1` to `y2` and from `rx` to `x` brought every one of those nodes but `x`
  and `sck_c` under 1.32 V. They also widened the pulse at fast from 24.4 to 29.2 ps, raised its
  peak from 0.932 to 0.982 of vdd and its lift from 0.851 to 0.889, and added 12 ps of latency
  and 0.05 mW. `x` still reached 1.388 V. A cap from `injp` to `x`, which should cancel the kick
  of `pg`, loads `x` while it rises (`injp` is still low then), so the lift fell to 0.840 and `x`
  rose to 1.394 V. A cap from `c0` to `sck_c` moved the bump onto `c0` (1.372 V). Neither typical
  nor slow was run on these trials, so they were not landed. The bump on `x` needs `gm` held low
  after the pulse, or the pulse NAND reordered with the bump on `pg` from the returning `y`
  handled, and neither was tried.
- **Detector cell at fast, as built.** The cell bench at fast reads 1.383 V, on `xk3n` drain to
  source (`sckd`), and 47 thin-oxide devices exceed 1.32 V. `sckd` is kicked to 1.383 V when `cab`
  rises through the on channel of `xc1n`, and only the 0.6 um `xk3p` holds it. The StrongARM
  outputs reach 1.364 V when the precharge returns, the latch `q` and `qb` 1.355 V (and -0.087 V),
  `sckb` 1.359 V, `rstb` 1.334 V and the output buffers up to 1.331 V. Typical reads 1.317 V and
  slow 1.265 V. The cell was not changed.
- **Hold nodes start the next window above vdd.** With the residual read 20 ps before the next
  window opens (R64), both hold nodes sit 71.4 mV above vdd at fast, 27.9 mV at typical and
  5.6 mV under it at slow, whatever the last input, and they differ by 0.3 to 1.2 mV with the
  sign of the last decision. The compensation caps `xkhp` and `xkhn` are driven by `rst`, which
  falls one gate before `rstb` opens the switches, so their step of about -40 mV lands while the
  switches still conduct and is mostly undone, and the switches' own step of about +125 mV on
  release is left. Read 20 ps before the switches open, the nodes sit 40 mV under vdd at fast.
  Not fixed.


## Injector stress at fast and beta at slow: attempt 2 at the stress, attempt 1 at beta (R63, R73)
We changed a scratch copy of `inj` until the injector bench (`benches/blocks/inj.py`, schematic)
read no thin-oxide device over 1.32 V at any corner. The copy was not landed, because it moved
the pulse's latency and the sck_c delay by more than a few ps at every corner.

- **x at the pulse end.** With x above y in the pulse NAND, gm follows pg up through the
  conducting `xgx`, and x rises to 1.384 V at fast. Neither a 64 um `xxp` (1.348 V), a 90 um
  `xgp` (1.374 V) nor a 32/96 um split of the pair (1.354 V) cured it. With y next to pg and x at
  the bottom, x peaks at 1.273 V at fast. That order has two costs: gm is precharged to about
  0.87 V through `xgy`, so pg falls about 7 ps later, and pg's fall pulls y down to about 1.08 V,
  which narrowed the fast pulse to 18.5 ps. A single 32 um pull-up on y, with the enable moved to
  the `yb` stage (series `xybe` and a pull-up `xybo` from a new `on` buffer), holds y at 1.14 V.
  `xyo`, `xyq`, `xgo` and the floating `ym` go away, and so does the bump on `off`.
- **The returning y.** y's faster rise then kicked pg to 1.345 V at fast through the 124 um
  `xgp`. A weaker `yb` pull-down (3 um with a 6 um series device) and a 12 um `xgq` kept pg at
  1.316 V. A 4 um `xgh` keeps gm above -0.036 V when x falls.
- **Nodes held by the device that is switching off.** `yb`, `y2` and x at the reference edge are
  held by the device whose gate is the edge that kicks them, so a wider holding device barely
  helps (`yb` stayed at -0.117 V with a 12 um `xybn`). A 13.5 fF cap from `y1` to `yb` and a 3.8 fF
  cap from `t1` to `y2` cancel the kick with the edge one stage earlier (`yb` -0.043 V, `y2`
  1.315 V). For x, a 10 fF cap from `rx` worked but delayed `rx` by 6 ps, so a 12 um `xxn` is
  used instead (-0.055 V).
- **car and sck_c.** A cap from `rxb` to `car` delayed `rx` by 6 ps. Swapping `xcan` and the
  resistor moved the sck_c delay from 94 to 169 ps at fast, and a thick 4 um `xcan` to about
  214 ps at typical. A 7 fF cap from `car` to vss holds `car` at 1.312 V. A 1 um `xc1p` slows
  `c1`'s rise and holds `sck_c` at 1.311 V, but it moves sck_c earlier.

Injector bench on the scratch copy against main (schematic):

| figure | fast, main | fast, scratch | typical, main | typical, scratch | slow, main | slow, scratch |
|---|---|---|---|---|---|---|
| thin-oxide stress (V) | 1.384 (`xxn`) | 1.316 (`xy2n`) | 1.320 (`xxn`) | 1.258 (`xxp`) | 1.251 (`xybp`) | 1.203 (`xrx1n`) |
| pulse width (ps) | 24.4 | 20.6 | 33.5 | 30.4 | 39.3 | 40.5 |
| peak share of vdd | 0.932 | 0.881 | 0.945 | 0.923 | 0.895 | 0.920 |
| gate lift share of vdd | 0.851 | 0.812 | 0.868 | 0.852 | 0.831 | 0.853 |
| latency (ps) | 157.1 | 162.6 | 209.0 | 217.4 | 284.0 | 296.0 |
| sck_c delay (ps) | 95.7 | 86.0 | 126.8 | 112.4 | 172.4 | 150.8 |
| sck_c low (ps) | 1159 | 1147 | 1112 | 1092 | 1047 | 1013 |
| early aperture (periods) | 0.175 | 0.203 | 0.181 | 0.229 | 0.184 | 0.257 |
| power (mW) | 1.224 | 1.246 | 1.065 | 1.093 | 0.905 | 0.944 |

The scratch pulse is fuller at slow and weaker at fast and typical. The pair's conductance
integrated over a pulse, with the tank held at vdd ± 50 mV (a scratch measure of the pulse deck,
not a bench figure), went from 0.148 to 0.092 S·ps at fast, 0.103 to 0.080 at typical and 0.034
to 0.043 at slow. The loop bench's front half at slow on a near copy (an 8 um `xxn` and a 3.8 fF
cap on `car`, the same pulse path) gave an injection time constant of 5.29 cycles, so beta = 0.172
against 0.156 on main, still under 0.18 (kick +0.983 ps, null +1.141 ps, decisions turn at
+0.643 ps). Fast was not run on it. Still to do: win back the latency (the precharged gm and the cap on
`y1`), set the sck_c delay again with the resistor, widen the window for typical, and read beta
at every corner.

## Start-up frequency settling

- **The tank's frequency does not settle to 50 ppm within 300 ns at typical and fast.** The osc
  bench used to quote the 50 ppm settling time against the record's own last window, so a tank
  drifting steadily read settled (R62). It now quotes it only where the mean frequencies of the
  last two 20 ns windows before the reference step differ by at most 10 ppm. Dev runs on 0f06306
  read +56.3 ppm at typical and -19.9 ppm at fast, so neither has a figure (the old method read
  295 and 275 ns). Slow reads -9.4 ppm and settles in 230 ns.
- **Cause.** At typical the gate bias is still falling when the step comes: 0.9099, 0.9090,
  0.9085 and 0.9082 V in the four 20 ns windows from 259 ns (dev run at typical before the
  change, schematic). At about 170 ppm/mV that accounts for the drift. At fast `vgb` sits on the
  break point and rises 0.1 to 0.2 mV a window. The amplitude loop's slow tail sets the drift, so
  the fix belongs to the loop, not to the bench.

## Oscillator bench CPU

The bench's share is 600 CPU s a corner, and CI on 6cde896 printed 625, 649 and 586 s at
typical, fast and slow. CPU times on this machine move by 10 to 20 % with the load of other runs:
the bench before these changes took 654 s at typical and 547 s at fast in dev runs 40 minutes
apart, and one 60 ns start-up deck took 36 to 43 CPU s in three runs. The figures below are dev
runs and compare only roughly.

- **Attempt 1: the reference steps once the start-up is settled, and the step's record stops once
  settled.** The start-up run pauses at every frequency window from 219 ns and steps its
  reference at the first check that finds the frequency drift within 10 ppm, frequency and
  amplitude in their bands for four windows and the amplitude's drift within 0.2 %, or at 339 ns.
  The step's record stopped once the amplitude had stayed in its 10 % band for 40 ns with its
  last two 20 ns means within 2 % of the change. At fast it stopped 90 ns after the step and the
  bench took 667 CPU s. The overshoot then read 8.3 % against 9.7 % over the full 120 ns. The
  figure is the largest sampled peak past the final value, and at fast that peak falls 91 ns
  after the step (records cut at 80 to 120 ns read 8.5 to 10.0 %). The step's record therefore
  runs its full length again.
- **Attempt 2: an early step source without breakpoints.** The moving step was a behavioural
  source starting 0.5 ns after the check. At typical it read 8.9 % overshoot and 54.5 ns settling
  against 13.2 % and 109.0 ns, because the step's figures follow the sampling grid of the peaks.
  The latest step is the pwl source again, and an early step adds a behavioural ramp that
  cancels it, so a run that never settles early has the old record (typical on 0f06306: the same
  149990 time points, tank within 1.6 uV).
- **Attempt 3 (0f06306).** Typical and fast never read settled, so their start-up runs to 339 ns
  and they do the same work as before. The bench took 542, 560 and 473 CPU s at typical, fast and slow
  (dev runs one after another). Every figure at typical and fast is as before except the 50 ppm
  row. Slow steps at 319.5 ns, 19.5 ns early. It reads a settled amplitude of 1.5683 V (1.569
  before), 1 % in 166.4 ns (167.1) and 50 ppm in 230 ns (240), and its band, stress and 15 %
  figures are as before.
- **What is left.** Typical and fast spend exactly the old work, about 340 ns of start-up and
  120 ns of step at 50 points a cycle. A coarser step is not open within one ngspice run (its
  `tmax` cannot change at a pause), and the step's figures move with the record's length and
  sampling grid. Their share can be met by a loop that settles within its 300 ns (then the record
  stops early), a shorter record or a larger share, and the last two are decisions on the
  requirements.

## A fixed code's drift over temperature (R16)
The band search picks a code at one temperature, and the tracking loop then holds the tank with
the varactor alone. R16 asks that the varactor cover the search residual plus a fixed code's drift
from -40 to 100 C and over the supply, in both directions.

- **First-cut core.** `make drift` on 9d2120b ran code 26 at the 0.6 V preset: +0.37 % at -40 C
  and 1.14 V, +0.73 % at -40 C and 1.26 V, -0.38 % at 100 C and 1.26 V (gate bias still moving),
  and no figure at 100 C and 1.14 V, where the tank died (oscillator core, tank dies at 100 C and
  1.14 V at typical process). The varactor reached +0.71 % and -0.77 % against a need of at least
  0.98 %.
- **High-swing core.** Runs outside the project's benches, on the schematic with the levels' wire
  loads, moved one fixed code over temperature and supply far beyond the varactor's reach, and
  the logic in Icarus around behavioural block models, given a drift of that size in lock with
  auto-recalibration off, ended with `lol` set and out of lock. `make drift` has not been run on
  this core, so the project holds no figure of its own. The varactor's span is narrow against a
  fixed code's drift; which part of the tank sets that drift was not read. Not fixed: the
  datasheet states that a band holds at one temperature only and that auto-recalibration starts a
  new search after a temperature change.
