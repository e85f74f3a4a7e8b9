Design review
=============

The plan was read before design work by reviewers who had only the requirements and the plan.
Each finding R1 to R9 was shown with a failing case, recomputed, and fixed in the plan before any
circuit was drawn. R10 to R24 came after the first loop ran on transistors, from a second reading
of the plan with the measured figures and from the review of the proposed injection pair below.
R26 to R28 and R35 came from the loop bench's runs and CI's CPU times. R25 and R29 to R43 came
from the oscillator's corner runs, R48 to R52 and R54 to R56 from the high-swing core's first
runs, and R53 from the detector bench's samples in CI. R57 to R74 came from the split-range loop's
clean-clone run, a reading of its netlists and benches, and a scratch run of the loop bench with
the integrator held; all of them are in this table. R44 to R47 came from a reading of the logic
whose sequences were worked in Icarus in the same round, and reopen R3 and R22. R30 to R34 belong
to a segmented pair that was dropped before it was built, so they are not in this table. The last
column names the test or run that covers each now, or says plainly that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - An injection switch across ``tp`` and ``tn`` sees both nodes near vdd at the zero crossing,
       so its Vgs is about zero and the injection strength beta is about zero at every corner. An
       AC-coupled floating switch needs bleed resistors that cost about a quarter of the tank's Q.
     - blocks lock and the jitter-transfer bandwidth
     - Two thick-oxide NMOS from ``tp`` and ``tn`` to ``vss``, gates together on ``injp``, so Vgs
       is the full supply at the crossing (about 100 ohm on, beta near 0.25 with a 35 ps pulse).
     - Superseded by R10: the first injection bench measured beta = 0.031 with this pair, and the
       pair now sits across the tank with its gates lifted above vdd.
   * - R2
     - A differential short makes both zero crossings stable. At the falling crossing a single
       sampler reads an early tank as late and pumps the wrong way in about half of all lock-ins.
     - blocks lock at every corner, phase error
     - A second sampler a quarter tank period before the centre one. Early/late is the centre sign
       XOR the early sign, in gates inside ``cp_lpf``.
     - Loop bench, settling run: starts at 0.2 and 0.3 of a period (one on each crossing) must
       both settle with ``vt`` moving the same way, or ``locked`` is 0. ``tests/test_cp.py``
       checks the four sign combinations of the early/late gates.
   * - R3
     - The hold range at beta 0.20 to 0.34 is 0.11 to 0.21 % of the output, below the band
       search's residual of up to 0.29 %. Outside it the tank slips and nothing pulls it in.
     - blocks cold start
     - An acquisition step before injection: the samplers' quadrant forms a rotational frequency
       detector in the logic, stepping the pump until the beat is below 0.05 %.
     - Logic bench (``make logic``, the block models at their default parameters): the cases
       ``cold_392``, ``cold_400``, ``cold_408`` and ``midway`` acquire through the frequency
       detector and hold lock for 2 us, and ``lead_012`` to ``lag_043`` start 0.22 % fast and
       0.09 % slow of the target. The model cold start at slow waits for the model bench. A false
       lock on a slipping tank reopened this row as R44.
   * - R4
     - A bare StrongARM samples about half its integration time after its clock, and that delay
       moves by 1.7 times at slow, giving 6.6 ps of phase error against 3 ps.
     - blocks the phase error row
     - First a track-and-hold ahead of the StrongARM with a replica clock; under mismatch that
       replica moved 3.1 ps sigma (R13), so the centre decision now integrates the tank through
       window switches on the pair's own gate node, and the comparator's timing no longer matters.
     - Covered by R13: the detector bench measures the centre detector's null against the pair's
       conduction centroid, with mismatch.
   * - R5
     - A 150-cycle loop run ended before the tracking loop settled, so phase error and spur
       reported the preset, not the loop.
     - figures not honest
     - Run until a settling test passes, or use the two-run form where a corner would take over
       30 minutes. Each figure names its run.
     - Loop bench: the settling run has a settling test (``measure/lock.py``, with tests) and
       reports the cycle at which it passed. The bang-bang loop settles into a slow limit cycle
       (about 40 reference cycles, vt sweeping about 1.5 mV), so the test compares the means of
       consecutive 32-cycle windows rather than the span inside one. ``make loop-agreement``
       adds a start with a preset 0.02 % away from the first and prints ``start_agreement_ps``
       against 0.2 ps. It is not run in CI and has not been run yet.
   * - R6
     - With the reference stopped the logic freezes with ``locked`` high, and with the
       oscillator stopped every count reads exact.
     - wrong status and self-test
     - A watchdog in ``clk_d16``, a per-window done toggle from the counter, three tries before
       ``cal_fail``.
     - Logic bench: ``ref_stops`` and ``osc_stops`` check that ``locked`` clears, ``inj_en`` and
       ``cp_en`` drop and ``pre`` rises within 1 us, and that FCOUNT shows no self-test pass with
       the oscillator stopped; ``out_of_reach`` checks ``cal_fail`` after three tries with
       injection never enabled.
   * - R7
     - One count over 160 windows was coarser than half the smallest band step, and lock
       qualification was missing from the cold-start budget.
     - blocks cold start
     - Bank steps of 0.23 to 0.32 % against one count of 0.156 %, lock qualified on four short
       windows, budget 15.2 us at 392 MHz.
     - The osc bench prints the band table with the step of every code. The logic bench's
       ``cold_392`` and ``cold_408`` check the chosen code against half a step and one count and
       print the time to ``locked`` (12.16 us at 392 MHz on the default parameters). The model's
       cold start at every corner is open until the model bench exists.
   * - R8
     - At the step a spur needs, the loop run is 20 to 50 minutes a corner, and 128 settled
       transients a corner in the oscillator bench cost 1.3 to 3.2 CPU hours.
     - breaks the CI time
     - Bands from the tank's capacitance per code at both tuning ends, scaled by transients at
       four codes. The two-run loop form.
     - The osc, detector, injection and loop benches print ``cpu_s``. The loop bench uses the
       two-run form (settling with the fitted oscillator model, ten judged cycles on transistors
       alone). The full transient band sweep is not a make target yet.
   * - R9
     - AC coupling alone did not keep thin oxide under 1.32 V: a varactor gate near 1.0 V on a
       tank node reaches about 1.6 V to bulk.
     - blocks the thin-oxide stress row
     - A tank-coupled thin-oxide terminal whose partners sit at 0 V is biased at 0.65 V or less,
       and the varactor's gate is on ``vt``.
     - The osc bench prints ``vstress_lv_v`` over every terminal pair of every thin-oxide device
       on or beside the tank.
   * - R10
     - Found in simulation after R1 was built. At the zero crossing both tank nodes sit near vdd,
       so the R1 pair has Vds of about 1.2 V against an overdrive of about 0.5 V. Both devices
       saturate, draw equal currents and only dip the common mode by about 50 mV (beta = 0.031 at
       typical), and the loop did not lock.
     - blocks lock at every corner, jitter-transfer bandwidth, phase error
     - The pair sits across the tank (``tp`` to ``tn`` and ``tn`` to ``tp``), its gates on
       ``injg``, coupled from the injector through 1.7 pF and resting at vdd through rppd, so the
       pulse lifts them by about vdd and the pair is a differential short in deep triode at the
       crossing.
     - ``make injection`` (periodic lock at four detunings) and the loop bench, which locks at
       typical (``lock_typ``). Figures by corner in the README.
   * - R11
     - At power-up the amplitude detector's hold capacitor starts at 0 V and the detector pair
       charges it only to vdd less a threshold, so ``vgb`` starts low with the pair off; a bench
       started from the operating point hides it.
     - blocks start-up at slow
     - A weak pull-up lifts the hold node to vdd (167 kohm through the detector's divider, in the
       first cut already). The osc bench is to start from a 20 ns supply ramp with every
       capacitor discharged and time the settling from the supply's 95 % point.
     - The osc bench starts from a 20 ns ramp of every supply-following source with ``uic``, and a
       1 mV differential step on the coil repeated every 2 ns seeds the tank. At typical the tank
       starts about 230 ns in and settles 290.8 ns after the supply's 95 % point
       (``python3 benches/osc.py --corner typ`` on 9d2120b). Slow does not start; see R14.
   * - R12
     - A short across the tank leaves a kick that does not depend on the phase error. In lock the
       tank drifts by it every cycle, a sawtooth whose sideband is 20 log10(f_out dt).
     - blocks spur
     - A pulse of 30 to 40 ps at half height at typical, and the sawtooth k - beta e_null at most
       1.0 ps at every corner with the null inside the phase-error budget.
     - ``make injection`` measures beta, the kick and the null in periodic lock; the loop's
       transistor run reads the spur. At typical the sawtooth is 1.57 ps (about -40 dBc), most of
       it amplitude turned into phase in the core; three attempts are recorded in the failure
       notes. Pending.
   * - R13
     - The replica clock of the first cut's centre sampler moved its aperture by 3.1 ps sigma
       under mismatch, and the detector row counted only the comparator's offset.
     - blocks phase error
     - Window switches on ``injg`` pass ``tp`` and ``tn`` onto hold nodes, so the centre decision
       integrates the tank over the pair's own conduction window; no replica driver.
     - Detector bench (``detector_offset``): mismatch on the injector, the window switches, the
       pair and both comparators together over 30 samples; the null against the pair's
       conduction centroid.
   * - R14
     - At fast the amplitude loop settles the tank 21 % above typical, and at slow the tank does
       not start; the core and its loop draw 9.8 mW against 5.4 mW planned.
     - blocks osc_amplitude, osc_settle, thin_oxide_stress, power
     - Redesign of the pair, its coupling and the loop's reference and gain.
     - Pending: the osc bench at every corner. Slow still does not start, fast settles about 22 %
       high and stresses outbuf's input device to 1.40 V and the largest bank switch to 1.327 V,
       and the core with its loop draws 9.69 mW at typical (``make osc`` at each corner on
       fae6e92). Thirteen attempts from a power-up ramp (a wider pair, a 1.5 nH coil, integrating
       subtractors, the hold capacitor to vdd, larger coupling, a start-up pull-up) are in the
       failure notes with their figures; only the pull-up (branch ``afl-startup``) improved on the
       first cut, at typical only.
   * - R15
     - The first cut's early edge spread from 0.15 to 0.41 of a tank period over corners.
     - blocks lock at every corner
     - The early edge falls 0.12 to 0.43 of a tank period before the conduction centroid at every
       corner, and acquisition hands over close to the null.
     - Detector bench prints ``early_periods`` (0.233, 0.262 and 0.194 at typical, slow and fast).
   * - R16
     - The varactor covers the search residual with little to spare, and a lock at -40 C warmed to
       100 C runs the tuning voltage to the pump's limit.
     - breaks tracking in use
     - The osc bench prints the drift of a fixed code over temperature and supply, and the
       varactor covers the residual plus that drift in both directions, within 5 %.
     - Failing, pending. On the high-swing core the varactor does not cover a fixed code's drift
       over temperature and supply. ``make drift`` (the osc bench with ``--drift``, about 600 CPU s)
       stays outside the sign-off run for its CPU budget.
   * - R17
     - A window of 160 reference/4 cycles makes one count coarser than half the smallest band step.
     - breaks a requirement of the logic
     - Both edges of ``clk_d16`` counted over 512 reference cycles, one count 0.098 %.
     - Logic bench, case ``midway``: the target 0.8 of a step from code 31 toward code 30 (R47);
       the chosen code must be the nearest to within one count and lie within half a step and one
       count of the target.
   * - R18
     - Lock needed four exact counts, which a locked loop whose counter gate sits on a ``clk_d16``
       edge does not give.
     - blocks coldstart
     - Lock windows accept a count error of one, with no quadrant wrap across the four.
     - Logic bench, case ``gate_jitter``: ``clk_d16`` placed on the gate's launching edge with
       3 ps rms of jitter, so that 5 of 12 lock windows read one count off; lock within 20 us
       and held for 3 us. Cases ``slip_one`` and ``slip_two`` check that one extra edge is
       accepted and two set ``lol``.
   * - R19
     - The loop bench ran at typical only, so lock and the rows read in lock had no slow or fast
       figure.
     - blocks lock_corners
     - The loop bench at every corner within its CPU budget.
     - The loop bench runs at typical, slow and fast in the sign-off run. In CI on 0928abc it
       locked at typical and fast; at slow it stops in its oscillator fit and says why (the tank
       holds only 0.417 V of swing at 1.094 V of gate bias and dies below). ``lock_corners`` stays
       pending until the core serves slow.
   * - R20
     - A small window switch on a large hold capacitance moves the hold nodes a few mV/ps, so a
       comparator with 30 mV of offset spreads the null by 6 to 9 ps.
     - blocks detector_offset, phase_error
     - R_s C_h near three pulse widths and a preamplifier with its offset stored.
     - The injection bench reads 13.2 mV/ps at the hold nodes at typical (10 um switches, about
       50 fF). The detector's own bench gives 10 mV 3 sigma; the detector bench carries both.
   * - R21
     - The window detector nulls the pair's net charge, which need not fall on the tank's crossing.
     - blocks phase error
     - The null's place is budgeted with the spur.
     - ``make injection`` prints ``null_ps`` (0.98 ps at typical); the loop bench reads the phase
       error.
   * - R22
     - No delay of gates holds the early edge between 0.15 and 0.35 of a period, and acquisition
       stops with the tank about 20 ps from the null, where the early sign can be misread.
     - blocks lock_corners, coldstart
     - The early edge within 0.12 to 0.43 of a period; the logic steps on by about half the hold
       range after the last wrap.
     - The detector bench prints the early edge. Logic bench, cases ``lead_012``, ``lag_012``,
       ``lead_043`` and ``lag_043``: the early edge at 0.12 and 0.43 of a period, acquisition
       from a tank 0.22 % fast and 0.09 % slow, lock held for 4 us. With the hand-over steps set
       to zero, ``lead_012`` and ``lag_043`` lose lock (run on a copy, not kept as a case). A limit
       cycle of the hand-over at an early edge of 0.43 reopened this row as R45.
   * - R23
     - The measured blocks add up to 16.8 mW at typical with the new injector and the logic.
     - blocks power, power_total_mw
     - A budget from measured blocks, the core with its loop at 8.5 mW.
     - The loop's transistor run draws 15.38 mW at typical in lock, without the logic, and the
       core with its loop 9.69 mW settled in the osc bench at typical (``make osc`` on fae6e92),
       10.05 mW at the end of the power-up record in CI on 6de7df6, still ringing down. Thirteen
       attempts at the core are in the failure notes. Pending for ``power_total_mw``.
   * - R24
     - The loop bench took about an hour of CPU at typical, so three corners exceed the CI budget.
     - breaks the CI time
     - The loop bench within 20 CPU minutes a corner.
     - Superseded by R28 and R35: in CI on 0928abc the loop bench took 1662, 1807 and 79 CPU s at
       typical, fast and slow, and the whole sign-off run 6638 CPU s.
   * - R26
     - The loop bench's settling runs started at 0.12 and 0.04 of a period, not 0.2 and 0.3, because
       the start was placed with the injector's latency measured from the reference's 50 % point
       (210 ps) instead of from the source's edge (235 ps).
     - lock figures not what the plan asks
     - The latency is measured at each corner from the reference source's edge, each start is set
       by the time of the kick that starts the tank, and its phase against the pair's conduction
       centroid is read back from the run; a start outside 0.15 to 0.35 of a period fails the bench.
     - The loop bench prints ``start1_periods`` and ``start2_periods``: 0.182 and 0.289 at typical,
       0.180 and 0.290 at fast (CI on 0928abc). At slow the bench stops before its settling runs.
   * - R27
     - The transistor oscillator's fit was read before its amplitude loop settled, so the transistor
       run judged its correction on a drifting tank.
     - lock figures not honest
     - The fit finds the amplitude loop's equilibrium with the gate bias held, closes the loop from
       just below it with the reference held high and runs on until its frequency changes under
       20 ppm between its last two 4 ns windows; the transistor run prints its phase drift.
     - The loop bench prints ``fit_drift_ppm``: 11.0 at typical and 15.3 at fast (CI on
       0928abc). The transistor run still drifts (``transistor_drift_ps_per_cycle`` -0.23 and
       -0.81), because the fitted model kicks about 0.4 ps a pulse where the core kicks 1.73 ps;
       open with the model.
   * - R28
     - The whole sign-off run took about 4.3 CPU hours with the loop at typical alone, over 120
       minutes on a 2-core machine.
     - breaks CI on a small machine
     - The whole run within 3 CPU hours with the loop at every corner, each bench printing its CPU
       time and CI the sum.
     - CI on 0928abc: 6638 CPU s in all (``measure/cpu.py`` sums the ``cpu_s`` lines that every
       bench run prints), with the loop at every corner.
   * - R35
     - The plan's CPU shares did not follow the measured times.
     - breaks CI on a small machine
     - Shares: osc 600 s a corner, detector 1200 s, loop 1500 s a corner, model 500 s a corner,
       jitter 600 s, logic 120 s, flow 600 s. The loop's settling runs at 50 points a cycle,
       preset by two probes with the pump held, paused at a test three injection time constants
       wide; one transistor run of eleven cycles at 200 points.
     - CI on 0928abc: osc 485, 372 and 533 s (met); detector 1700 s over 30 samples and loop 1662
       and 1807 s at typical and fast (both missed, pending as ``review_R35_cpu_shares``, two
       attempts at the loop's share in the failure notes). CI on bd59559: osc 919, 950 and 876 s,
       detector 1391 s, loop 2530, 2372 and 2801 s, the whole run 11,856 s (all missed). CI on
       ca57139: the whole run 9691 s and the detector 1089 s (met); osc 671, 695 and 623 s and loop
       2399, 1599 (stopped in its warm run) and 2600 s (missed).
   * - R25
     - No width of the tail-less thick-oxide pair on the 1.0 nH tank started at slow and held fast
       within 15 % of typical.
     - blocks the osc rows at slow and fast
     - A 1.5 nH coil at Q 11 with 22 fF of fixed capacitance and a 120 um pair, regulated at both
       ends (R40).
     - ``make ampmap`` (code 32, gate bias forced): collapse at 0.84, 0.70 and 1.00 V of gate bias
       at typical, fast and slow, floors 1.26, 1.64 and 0.92 V. The osc bench (dev runs): typical
       1.742 V and fast 1.856 V settled within 65 and 98 ns; slow's start-up does not settle
       (pending, eight attempts in the failure notes).
   * - R29
     - The core's power budget could not be met by any width at the first cut's amplitude.
     - blocks power
     - Budget from the physics on the 1.5 nH core; outbuf and div2_cml on attenuating inputs.
     - Core with its amplitude loop 10.06 mW at typical (osc bench, dev run), above the plan's
       8.5 mW because typical rests on its clamp with the loss drive at 0.26 V; outbuf 1.44 mW and
       div2_cml 1.16 mW (block benches). ``power`` in lock is pending until the loop bench runs
       through on this core.
   * - R36
     - One low-pass for every corner rang at the weakest setting.
     - blocks osc_amplitude at fast
     - Integrator and zero set from the measured slope (13 uS into 60 kohm and 1 pF), and a step of
       the reference in the osc bench.
     - The osc bench steps ``vb`` by 10 mV after the start-up: slow settles in 147 ns with 3.4 %
       overshoot; at typical and fast the valve integrator was still moving and the step did not
       settle in its record (dev runs). Open.
   * - R37
     - Switched pair segments did not buy the slow start.
     - blocks osc_settle at slow
     - The 1.5 nH coil and one 120 um pair.
     - ``make ampmap`` at slow: 1.554 V at the 1.14 V supply, 0.94 of the target; the start-up in
       the loop still does not settle at slow (R40, R41).
   * - R38
     - Loads and off bank switches on a tank node swinging 0.4 to 2.15 V exceeded 1.32 V.
     - blocks thin_oxide_stress
     - Outbuf as one stage with a coupled, attenuated input; div2_cml's clock gates coupled;
       the sampler behind a capacitive divider; each bank switch two thin devices in series.
     - ``vstress_lv_v`` 1.239, 1.317 and 1.164 V at typical, fast and slow (largest bank switch at
       typical and fast), read at ``vt`` 0.25 and 0.95 V (osc bench, dev runs).
   * - R39
     - The varactor's gate to plate exceeded 1.32 V at ``vt`` 0.95 V at fast.
     - blocks thin_oxide_stress
     - Coupling 110 fF, 1.5 times the varactor's largest capacitance, plates at 0.35 V.
     - Read with the rest of the stress at both tuning ends: no varactor device is the worst at any
       corner (osc bench, dev runs).
   * - R40
     - Unregulated, both ends kept about 2 % of margin.
     - blocks osc_amplitude at fast and slow
     - An integrating loop, a clamp from a thick-oxide replica, a loss bit (150 fF a side, 8 um
       thick switch) driven by a valve-position integrator once the gate bias sits on the clamp.
     - The osc bench prints ``vgb_v``, ``vgb_clamp_v`` and ``loss_drive_v``: typical 0.946 on 0.947 V
       with 0.26 V, fast 0.853 on 0.855 V with 0.66 V, slow 1.028 V (0.999 V clamp, 112 mV under
       the supply, not the 20 mV asked) (dev runs). Superseded by the split-range loop (R49 to
       R51).
   * - R41
     - A slow integrator missed the 300 ns start.
     - blocks osc_settle
     - A latched start-up pull-up released at about 0.93 of the target, the integrator preset to
       the clamp, a bypass above about 1.1 of the target.
     - Typical and fast settle in 65 and 98 ns (osc bench, dev runs). At slow the preset lies on
       the collapse bias and the tank restarts after release. Superseded by R50: no latch, preset
       or bypass.
   * - R42
     - A clamp near collapse does not hold periodic lock.
     - blocks the loop rows at fast
     - The clamp at least 80 mV above collapse.
     - Clamp against ``make ampmap``'s collapse: 0.947 against 0.84 V at typical, 0.855 against
       0.70 V at fast, 0.999 against 1.00 V at slow (its current source out of headroom). Open at
       slow; periodic lock on this core not yet measured.
   * - R43
     - Less linear capacitance would raise the kick.
     - blocks spur
     - The fixed capacitor kept at 22 fF with the bank's cap_cmim, pair at 120 um. The pair is now
       150 um and the fixed capacitor is gone (R48, R54), which raises the nonlinear share.
     - Open: the injection bench has not been run on this core. The loop bench prints beta and the
       kick from its probes (CI figures in the README).
   * - R44
     - A reference step of -0.4 % in lock: ``locked`` rose again 1.2 us later while the tank went
       on slipping. The wrap flag was stretched over 8 reference cycles and only its rising edge
       reached the lock detector, so wraps closer together were one wrap, and the counts stay
       within one at this offset.
     - false lock (R3 again)
     - A toggle for each wrap, compared in ``clk_lg`` with its last value.
     - Logic bench, case ``reference_steps`` (``make logic`` on bb21f59): steps of -0.5, +0.4,
       -0.3, +0.35 and -0.4 % at 400 MHz with auto-recalibration off, each relocking only through
       a new acquisition, 6.05 to 9.03 us after its step. Before the fix the -0.4 % step relocked
       1.22 us after it with no acquisition. Every case ends with the testbench's two checks on
       slips of the tank in lock.
   * - R45
     - With the early edge at 0.43 of a period and the reference on band 27's own frequency,
       acquisition read wraps from a tank that never slipped: the hand-over steps carried the
       locked phase across both boundaries next to its crossing, and each crossing of both read
       as a wrap that reversed the pump, a limit cycle.
     - blocks coldstart at an early edge the plan allows
     - A wrap is three quadrant steps the same way, one more than a locked tank can make.
     - Logic bench, case ``on_band_043`` (``make logic`` on bb21f59): locked at 14.16 us after
       2 wraps read in acquisition. Before the fix there was no lock within 40 us, and 26 wraps
       were read with no slip of the tank.
   * - R46
     - At 399.399, 399.4188 and 399.439 MHz, where band 27 is inside the hold range, acquisition
       saw no wrap and handed over with the tank 13 to 17 ps late. Lock was declared on exact
       counts while tracking was still pulling the phase in, and the phase alarm set in the first
       locked window.
     - wrong status; alarm in a good cold start
     - Lock also needs the phase monitor's last window within its limits. Tracking that has not
       locked within 512 ``clk_lg`` cycles returns to acquisition, so a phase that never settles
       ends the try instead of tracking forever.
     - Logic bench (``make logic`` on bb21f59): cases ``in_hold_005``, ``in_hold_010`` and
       ``in_hold_015`` each lock at 12.43 us with no phase alarm over 2 us (before the fix,
       11.94 us and the alarm). Case ``vt_at_floor``, with the pump's floor above the tuning
       voltage that band 27 needs, ends in ``cal_fail`` at 96.72 us with no lock.
   * - R47
     - The midway case put its target exactly halfway between codes 30 and 31, where either code
       passes, so a search without its final comparison of the neighbours passed it too.
     - bench cannot fail
     - The target sits 0.8 of a step from code 31 toward code 30, so the approximation's last
       trial is the far code.
     - Logic bench, case ``midway`` (``make logic`` on bb21f59): code 30. A copy of the logic
       outside the repository, whose search always keeps its last trial, missed the case with
       code 31 in one run. The copy was not kept.
   * - R48
     - At 1.65 V typical needed ``vgb`` 46 mV above its collapse bias and sat on the clamp with
       the loss winding up.
     - blocks lock_typ, spur, phase_error
     - Target 1.8 V, set from the collapse margin, on a 150 um pair.
     - ``make ampmap`` (dev runs): collapse 0.68, 0.82 and 0.98 V at fast, typical and slow.
       Osc bench at typical: ``vgb`` 0.916 V, 96 mV above collapse and 54 mV above the break point,
       ``vls`` at its 0.11 V floor with the switch off (dev run, schematic; CI figures in the
       README).
   * - R49
     - A valve integrator for the loss took about 2.3 us, and the tank's frequency followed it.
     - blocks lock_typ, lock_corners
     - One integrator over both actuators: ``vgb`` is the higher of ``u`` and the break point, and
       ``vls = 5 (vbp - u)`` below it.
     - Osc bench start-up (dev runs): 1 % of amplitude in 219, 231 and 153 ns and 50 ppm of
       frequency in 285, 305 and 275 ns at typical, fast and slow; drift over the last 20 ns +19,
       -58 and +7 ppm. Fast's 50 ppm comes 5 ns late and its drift is over 50 ppm. CI on
       ca57139, on the 600 fF core with the loss bit's plates at vlow: 50 ppm in 295, 275 and
       260 ns and drift +35.1, -15.2 and -1.3 ppm at typical, fast and slow (met).
   * - R50
     - The integrator topped out 50 to 300 mV under the supply at slow, and a preset to the clamp
       dipped the tank.
     - blocks osc_settle, osc_amplitude at slow
     - A weak-inversion transconductor into a capacitor to vdd that starts at the rail, and
       followers with long inputs and wide outputs. No preset, latch or bypass.
     - Osc bench at slow (dev run): ``u`` 1.127 V, ``vgb`` 1.110 V, 30 mV under the supply, not
       the 20 mV asked; 1.561 V settled in 140 ns with no dip.
   * - R51
     - No diode density tracks the collapse bias.
     - clamp not honest at the ends
     - The break point only guards fast's collapse and stays clear of typical; the margin is read
       from ``make ampmap``.
     - Break point 0.784, 0.862 and 0.924 V at fast, typical and slow (osc bench, dev runs)
       against collapse 0.68, 0.82 and 0.98 V: 104 mV above fast's.
   * - R52
     - The settling runs enabled the pump from the start, so ``vt`` wound during the pull-in.
     - blocks lock_typ; CPU share
     - The pump is held for three injection time constants, from the probes' resting ``vt``.
     - Loop bench, CI on c379cbb: at typical the pump was held for 11 cycles and both settling
       runs settled, at cycles 47 and 35, from ``vt`` placed at the decisions' turn (which lies 1
       to 5 ps before the hold nodes' crossing on the 1.8 V tank). Loop at 1787 CPU s at typical
       against 1500. Typical locks in CI on ca37442; fast and slow do not yet (README). CI on
       ca57139, with a warm run before the transistor run: typical locks at 15.980 mW; fast
       stopped in its warm run and slow did not settle.
   * - R53
     - A detector sample whose centre tracker went the same way in its last four updates gives no
       figure (samples 12, 14, 25 and 26 in one CI run, sample 12 in CI on c379cbb), so
       ``detector_offset`` gets no statistic. The row's max binds only the high side.
     - blocks detector_offset
     - A tracker that settles for every sample: a bisection that bounds the detector's memory of
       its last input, with allowances for its lean from the operating point, settled within
       0.3 ps between edges that decisions have set. A row of the project's own,
       ``detector_offset_low``, holds the low side (min -3 ps, the same 30 samples and statistic).
     - ``signoff sim`` of the detector bench at typical with 30 samples, on de5ffcc: 30 of 30
       give a figure, mean +0.38 ps, sigma 1.29 ps, so -3.50 and +4.26 ps for the mean less and
       plus 3 sigma. Both rows are missed, because the spread itself is still over 3 ps. 1359 CPU s
       on a loaded machine against the 1200 s share. CI on bd59559 gave the same figures for
       30 of 30 samples, in 1391 CPU s. With the comparator clocked after the window (R64), CI on
       6cde896: 30 of 30 give a figure, mean +0.05 ps, sigma 0.61 ps, so -1.76 and +1.87 ps; both
       rows are met, in 1095 CPU s.
   * - R54
     - Slow at its rail held only 0.85 of a 1.75 V target.
     - blocks osc_settle, osc_amplitude at slow
     - 150 um pair with 750 fF coupling, no pumped rail.
     - Osc bench at slow (dev run): 1.561 V, 0.867 of the 1.8 V target, 13.3 % under it. The 0.9
       asked for extraction margin is not met.
   * - R55
     - The break point's window between fast's collapse and typical's operating point may be
       empty.
     - blocks lock_corners at fast or lock_typ
     - 11 uA/um into a 6 um replica, from vbias's measured current.
     - 104 mV above fast's collapse, 54 mV under typical's ``vgb`` (osc bench and ``make ampmap``,
       dev runs).
   * - R56
     - K = 1 would leave fast with a time constant of 0.4 to 0.7 us.
     - blocks osc_settle and lock_corners at fast
     - K = 5 from the measured slopes (1.9 V/V against -0.35 V/V at fast), slew 6 mV/ns on ``u``.
     - Osc bench at fast (dev run): settles into 1 % in 231 ns; the reference step settles in
       113 ns with 10.9 % overshoot. The model's frequency pull per region is not built (the
       model's fit is open).
   * - R57
     - The amplitude detector sees each pulse's dip, which grows with the phase error, and the
       integrator at full speed moves ``vgb`` (about 170 ppm/mV), so phase and amplitude loop form
       one loop and typical's transistor run drifted +0.95 ps a cycle.
     - blocks lock_corners, spur, phase_error
     - ``inj_en`` cuts the integrator's tail through a switch on the tail (no switch on ``u``):
       25 to 32 times less transconductance and 34 to 42 times less slew over the corners, and a
       lasting step of ``u`` of at most 0.27 mV on either change of speed.
     - ``benches/blocks/afl.py`` at typ, slow and fast (dev runs). The loop bench prints ``u``'s
       change over its judged cycles: -0.074 mV at typical and +0.270 mV at slow in CI on 6cde896
       (a clean clone); fast stopped before its transistor run.
   * - R58
     - ``locked`` left out the warm run's rest and the transistor run's drift.
     - figure not honest; blocks lock_typ
     - One transistor run at one step: the pump held while the kick's recovery and the bench's
       placement come to rest, then live, judged over its last ten live cycles, whose mean phase
       must move under 0.1 ps a cycle with the centre decisions balanced within two.
     - Unit test ``test_a_record_drifting_a_ps_a_cycle_reads_unlocked``; loop bench in CI on
       6cde896: slow locks (drift +0.028 ps a cycle, balance 0); typical drifts -0.021 ps a cycle
       but its decisions are still one-sided (-10), so ``locked = 0``; fast stopped on a time step
       too small at a resume of its injected run.
   * - R59
     - ``phase_error_ps`` came from the settling runs on the fitted oscillator.
     - figure not honest
     - Read from the judged transistor cycles against the conduction centroid; the settling runs
       must agree within 1 ps, or the figure is printed as unlocked.
     - Loop bench prints ``phase_error_ps`` (or ``unlocked_phase_error_ps``),
       ``settling_phase_error_ps`` and ``settling_agreement_ps``: in CI on 6cde896 slow reads
       0.10 ps in lock (settling runs 0.73 ps apart), typical 0.01 ps unlocked (0.06 ps apart).
   * - R60
     - Aitken's extrapolation had no bound and ``vt`` was never clamped.
     - bench can run away
     - A decay slower than 0.8 a step is taken at its mean, an estimate lies no further beyond its
       last value than the record spans, and every ``vt`` is kept within 0.25 to 0.95 V.
     - Unit tests ``test_held_phase_gives_no_estimate_outside_its_record``,
       ``test_every_vt_estimate_is_clamped_to_the_pump``,
       ``test_a_far_look_moves_vt_only_to_the_end_of_the_range``.
   * - R61
     - ``levels/afl.spice`` held kit devices as a level, unlisted.
     - structure
     - ``cells/afl.spice``, listed in ``signoff/altinject.toml`` and in the cells of every bench
       that holds it; its wire loads are in the ``vco`` level.
     - signoff's cell list, CI on 2d46264.
   * - R62
     - The osc bench's 50 ppm settling time compared each window with the record's own last one,
       so a steadily drifting tank read settled; its end drift compared windows 15 ns apart.
     - figure cannot fail
     - The drift compares the mean frequencies of the last two 20 ns windows, and the 50 ppm
       settling time is quoted only where that drift is within 10 ppm, a fifth of the band.
     - Unit tests in ``tests/test_osc.py`` (a +1.75 ppm/ns record reads 35 ppm and not settled, in
       both signs); osc bench dev runs on 0f06306: typical and fast give no 50 ppm figure (drift
       +56.3 and -19.9 ppm), slow 230.0 ns (-9.4 ppm).
   * - R63
     - The injector's block bench at fast read 1.384 V across a thin-oxide device and the
       detector's 1.365 V; the stress row covers only devices on or beside the tank.
     - reliability of thin oxide
     - A row of the project's own, ``thin_oxide_stress_all`` (max 1.32 V), read by the loop bench
       over every thin-oxide device of the top level across its judged transistor cycles; the
       injector's and the detector's stages to be mended.
     - Loop bench, dev run at fast on 3b7a24a: 1.581 V at the divide-by-4's ``xap2`` (drain to
       bulk), and over 1.32 V also in the divide-by-8, pump, early sampler, injector, detector and
       divide-by-2 (failure notes). Two scratch repairs of the injector brought it under 1.32 V but
       moved its timing, and were not landed; the detector's stages are not mended. Open.
   * - R64
     - The detector bench's tank was 1.65 V, not the 1.8 V target, and the comparator fired before
       the preamplifier had the window's charge.
     - figure not on the design
     - Tank at 0.9 V a side with a 5.2 ps step; the comparator evaluates from ``sckd`` until
       ``sckl``, the hold reset and the offset storage run while ``sckl`` is high, and a 4 fF
       capacitor on ``sckb`` keeps its kick at fast where the old cell had it.
     - Detector bench in CI on 6cde896: -1.76 and +1.87 ps over 30 of 30 samples; the loop bench's
       probes find the decisions' turn 0.24 to 0.43 ps before the hold nodes' crossing at every corner
       (+2.02 and +2.37 ps at typical).
   * - R65
     - The fitted oscillator's injection network was read from ``vco_core``'s comment headings, and
       the carried node names from the schematic.
     - breaks at layout
     - ``benches/behavioural/injection_network.spice`` holds the network; carried nodes come from
       the netlist that signoff hands the bench.
     - Unit tests in ``tests/test_toplevel.py`` (the copy's sizes against the core's, nodes read
       from a given netlist). The run on the extracted core is open with the layout.
   * - R66
     - ``div2_cml`` made one load resistor 5 % long so that a noiseless run would leave its
       balanced state.
     - design weakened for a bench
     - Equal loads in both latches; every deck that holds the transistor divider starts latch 1
       100 mV apart about its balanced level with an ``.ic`` (``toplevel.DIVIDER_START``).
     - ``python3 benches/blocks/dividers.py div2_cml`` at typ, slow and fast (dev runs on the
       ``div2`` branch, merged in 35c4ad1): divides from 2 to 11, 7.8 and 14 GHz; unit tests in
       ``tests/test_dividers.py`` and ``tests/test_toplevel.py``.
   * - R67
     - A reference stop during the band search left the search counting with the window that was
       open during the stop, kept a band one code off with no flag, or stuck in hold; ``lol`` was not
       sticky.
     - wrong band with no flag
     - A stop before the first lock sends the sequencer to hold and the search back to idle, and a
       fresh search starts once both clocks run; the search takes each count two ``clk_lg`` cycles
       after the counter's done, behind the watchdog's synchroniser; ``lol`` stays set until CTRL
       bit 14, restart or enable clears it.
     - Logic cases ``search_stop_early``, ``_middle``, ``_last`` and ``_after`` at 392, 400 and
       408 MHz, each missed on the logic before the fix (failure notes); all pass in
       ``python3 benches/logic.py`` on bed07c9.
   * - R68
     - An injection override written during acquisition let the sequencer declare lock with
       ``inj_en`` low on a free-running tank.
     - false lock
     - While an injection or pump override is set, acquisition is held at its start and tracking
       or lock returns to acquisition; ``track`` and ``locked`` are gated by the overrides.
     - Logic cases ``inj_override``, ``pump_override`` and ``override_in_lock`` (missed before the
       fix, pass on bed07c9), and a check in every case that ``locked`` never rises with
       ``inj_en`` or ``cp_en`` low.
   * - R69
     - A steady run whose operating point failed started from a fallback that ignored its
       presets, and the bench printed that run's band table, gain and stress.
     - figure not honest
     - Each preset run keeps its record from 0 s and fails, naming the node and both values, when
       a preset node starts more than 5 mV off its preset (about 850 ppm through ``vgb``).
     - Unit tests in ``tests/test_osc.py`` (a missed preset of either sign fails); osc bench dev
       run at fast on 0f06306 started on its presets.
   * - R70
     - Over ten cycles one-sided pumping, or a preset 1.5 ps from the transistor loop's own null,
       still passes a drift test.
     - false passes on lock and its figures
     - The judged cycles' decisions must balance within two, and the first live cycles after the
       pump's release, 0.5 ps from the turn, must show decisions all one way on the tank's side with
       ``vt`` moving the right way.
     - Unit tests ``test_judged_cycles_need_balanced_decisions`` and the four on the corrections'
       sign; loop bench in CI on 6cde896, released 0.5 ps from the turn: at typical 12 late
       decisions with ``vt`` falling 1.46 mV, at slow 11 early decisions with ``vt`` rising
       1.36 mV.
   * - R71
     - The injected amplitude settles elsewhere at any speed, about three times more while
       slipping.
     - blocks coldstart
     - Slow speed 25 to 32 times slower, not 100. The loop bench's two injected runs, with the
       integrator held, read ``va``'s move at the decisions' turn and while slipping.
     - Loop bench in CI on 6cde896: ``va`` moves +1.47 mV (typical) and +5.24 mV (slow, 5 ps off
       the turn, not at rest) with the tank held, and +6.77 and +4.51 mV while slipping; fast
       stopped in its injected run. The model's part is open with the model.
   * - R72
     - The judged run's ``u`` sat at its free-running preset, so power and stress read low.
     - false passes on power, thin_oxide_stress_all
     - The judged run presets ``u`` at its injected equilibrium, and the lock test needs the
       integrator's input error over the judged cycles worth at most 50 ppm.
     - Loop bench prints ``integrator_error_ppm``: in CI on 6cde896 +26 ppm at typical, where
       the transistor run moved the held integrator from its +2.74 mV preset to -0.69 mV before
       releasing it, because the injected run (pump and counters as models) reads ``va`` about
       1.7 mV off the whole top level's. Slow rests at its rail with ``va`` 67 mV above its
       reference.
   * - R73
     - The loop bench's probes gave beta 0.139 at slow, about 9.5 MHz of jitter-transfer bandwidth
       against the 10 MHz row.
     - blocks jtf_bandwidth at slow
     - Raise the injection at slow (the pulse's width or lift), with typical's kick and fast's beta
       read again.
     - Loop bench's probes in CI on 6cde896: 0.156 at slow (0.269 typical, 0.340 fast). A scratch
       injector with its NAND inputs swapped gave 0.172 at slow (loop bench's front half, dev run),
       still under 0.18, and was not landed (failure notes). Open.
   * - R74
     - The kick leaves the tank thousands of ppm off for about 15 cycles while the gate-bias
       follower recovers, and the carried presets were sample means.
     - figure not honest; blocks lock_corners
     - The pump stays held until the run's looks rest, the transistor decks hold ``inj_en`` high
       from the start, and every carried value is a time mean (``wave.time_mean``).
     - Unit tests of ``time_mean``; the loop bench prints the phase error and ``vt`` of every
       cycle of its transistor run (not the tank's period between pulses).

Review of the proposed injection pair
-------------------------------------

The pair across the tank proposed under R10 was reviewed in the same way, by a reviewer who had
only the requirements, the plan and the finding. The numbers are hand calculations and two short
schematic runs of the pair alone at typical, slow and fast, not loop results. The plan took the
pair in with the changes under R12, R13 and R20, and the last column now says where each fault
stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - id
     - failing case
     - severity
     - fix required
     - test or run
   * - J1
     - The pulse gives an offset-independent kick of about 2 ps. In lock the tank must drift 2 ps
       a reference cycle to match it, a 2 ps sawtooth, or -37.9 dBc against a plan of 0.7 ps.
       Cancelling it with a static offset needs 2 / 0.32 = 6.3 ps of error against 3 ps. The
       finite short alone adds about tp g^2 / 12 (0.4 ps at 35 ps, 2.3 ps at 67 ps).
     - blocks spur, or phase error
     - Report the kick at every corner with the real injector, keep it within 0.7 ps, and
       explain the part beyond the finite short.
     - Measured (R12): 1.73 ps at typical with the real injector. The same network on a linear
       tank with an ideal pulse kicked about 0.4 ps; the rest is amplitude turned into phase in
       the core. Open.
   * - J2
     - With its source near vdd the pair's threshold is near 0.85 V, so its on resistance is steep
       in the gate lift (71, 168, 431 ohm and 31.7 kohm at 1.2, 1.0, 0.9 and 0.72 V). A fixed
       35 ps pulse gives jitter-transfer bandwidths of 12.2 MHz at slow and 48.4 MHz at fast,
       against 10 to 40 MHz. The first-cut injector lifts the gate by 0.72 V, where the pair is off.
     - blocks jtf_bandwidth and lock
     - An injector that reaches full swing at every corner with a width that tracks process, and
       beta measured at every corner and crossing.
     - The new injector swings rail to rail at every corner with a 1.7 pF coupling; beta by corner
       is in the README. The crossings are not run. Open while beta misses 0.18 to 0.40.
   * - J3
     - The sampler no longer replicates the injection switch (R4). The pair conducts only above
       67 to 83 % of the pulse height, and the sampler's thin-oxide switch and quarter-size clock
       replica do not follow that, so the aperture-to-conduction skew is unknown.
     - blocks phase error
     - Replicate the coupling capacitor, the biased thick-oxide gate and the new driver in the
       sampler clock path, and print the skew against the pair's conduction centroid.
     - Closed by R13: the centre decision takes its window from ``injg`` itself.
   * - J4
     - The short takes about 11 % of the tank's energy a pulse, 5.5 % of amplitude, with about
       0.5 ns of recovery. Each AM sideband is then about -43 dBc at the tank against -48 dBc
       planned, and the amplitude detector sees the dip.
     - breaks the spur budget
     - Read the spur at the output with AM counted in the loop run, and the settled amplitude with
       injection on.
     - The loop's transistor run reads the spur at the output; the injection bench prints the dip
       (1.9 % at typical) and the locked amplitude. Open with the spur.

Stress (gate at most 2.40 V at fast), idle leakage at the troughs (about 0.14 mW at fast, minor),
start-up with injection off and the gate-bias recovery were checked and found sound. Peaking,
mismatch, extracted parasitics, the range rows with the pair's capacitance and the bias
resistor's noise were not checked.
