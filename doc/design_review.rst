Design review
=============

The plan was read before design work by reviewers who had only the requirements and the plan.
Each finding below was shown with a failing case, recomputed, and fixed in the plan before any
circuit was drawn. The last column names the test or run that covers it now, or says plainly
that it is still open.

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
     - ``benches/injection.py`` (``make injection``) prints beta from a 5 ps offset and the
       correction against pulse phase. It measured 0.031 at typical, so this fix does not hold
       (R10). Other corners: not run.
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
     - Open: needs the logic and the model (model cold start at slow, midway between bands).
   * - R4
     - A bare StrongARM samples about half its integration time after its clock, and that delay
       moves by 1.7 times at slow, giving 6.6 ps of phase error against 3 ps.
     - blocks the phase error row
     - A track-and-hold ahead of the StrongARM, its switch and driver replicating the injection
       pair's, timed at the pulse centre.
     - ``benches/detector.py`` (signoff bench ``detector``) prints the aperture to pulse-centre
       skew. Every corner: open until the detector bench runs there in CI.
   * - R5
     - A 150-cycle loop run ended before the tracking loop settled, so phase error and spur
       reported the preset, not the loop.
     - figures not honest
     - Run until a settling test passes, or use the two-run form where a corner would take over
       30 minutes. Each figure names its run.
     - Loop bench: the settling run has a settling test (``measure/lock.py``, with tests) and
       reports the cycle at which it passed. ``make loop-agreement`` adds a start with a preset
       0.02 % away from the first and prints ``start_agreement_ps`` against 0.2 ps. It is not run
       in CI, and it has not been run yet, because the loop does not lock (R10).
   * - R6
     - With the reference stopped the logic freezes with ``locked`` high, and with the
       oscillator stopped every count reads exact.
     - wrong status and self-test
     - A watchdog in ``clk_d16``, a per-window done toggle from the counter, three tries before
       ``cal_fail``.
     - Open: the logic is not built.
   * - R7
     - One count over 160 windows was coarser than half the smallest band step, and lock
       qualification was missing from the cold-start budget.
     - blocks cold start
     - Bank steps of 0.23 to 0.32 % against one count of 0.156 %, lock qualified on four short
       windows, budget 15.2 us at 392 MHz.
     - The osc bench prints the band table with the step of every code. Cold start is open
       until the model exists.
   * - R8
     - At the step a spur needs, the loop run is 20 to 50 minutes a corner, and 128 settled
       transients a corner in the oscillator bench cost 1.3 to 3.2 CPU hours.
     - breaks the CI time
     - Bands from the tank's capacitance per code at both tuning ends, scaled by transients at
       four codes. The two-run loop form.
     - The osc and loop benches print ``cpu_s``, and the detector bench does not yet. The loop
       bench uses the two-run form (settling with the fitted oscillator model, ten judged cycles
       on transistors alone). The full transient band sweep is not a make target yet.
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
       saturate, draw equal currents and only dip the common mode by about 50 mV. The injection
       bench measured beta = 0.031 at typical. In the loop's settling run only the bang-bang pump
       pulls the tank, and after 75 reference cycles its phase error is still drifting.
     - blocks lock at every corner, jitter-transfer bandwidth, phase error
     - Proposed, not adopted: a pair across the tank (``tp`` to ``tn`` and ``tn`` to ``tp``)
       whose gates are AC-coupled from the pulse and biased at vdd, so the gates swing toward
       twice vdd and the pair is a true differential short at the crossing. It changes the
       architecture, so it is being reviewed before it is built.
     - Open. The loop bench prints ``locked = 0``, and ``lock_typ`` is on the pending list.

Review of the proposed injection pair
-------------------------------------

The pair across the tank proposed under R10 was reviewed in the same way, by a reviewer who had
only the requirements, the plan and the finding. The numbers are hand calculations and two short
schematic runs of the pair alone at typical, slow and fast, not loop results. Each fault below
must be closed before the change goes into ``vco_core``.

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
     - open
   * - J2
     - With its source near vdd the pair's threshold is near 0.85 V, so its on resistance is steep
       in the gate lift (71, 168, 431 ohm and 31.7 kohm at 1.2, 1.0, 0.9 and 0.72 V). A fixed
       35 ps pulse gives jitter-transfer bandwidths of 12.2 MHz at slow and 48.4 MHz at fast,
       against 10 to 40 MHz. The first-cut injector lifts the gate by 0.72 V, where the pair is off.
     - blocks jtf_bandwidth and lock
     - An injector that reaches full swing at every corner with a width that tracks process, and
       beta measured at every corner and crossing.
     - open
   * - J3
     - The sampler no longer replicates the injection switch (R4). The pair conducts only above
       67 to 83 % of the pulse height, and the sampler's thin-oxide switch and quarter-size clock
       replica do not follow that, so the aperture-to-conduction skew is unknown.
     - blocks phase error
     - Replicate the coupling capacitor, the biased thick-oxide gate and the new driver in the
       sampler clock path, and print the skew against the pair's conduction centroid.
     - open
   * - J4
     - The short takes about 11 % of the tank's energy a pulse, 5.5 % of amplitude, with about
       0.5 ns of recovery. Each AM sideband is then about -43 dBc at the tank against -48 dBc
       planned, and the amplitude detector sees the dip.
     - breaks the spur budget
     - Read the spur at the output with AM counted in the loop run, and the settled amplitude with
       injection on.
     - open

Stress (gate at most 2.40 V at fast), idle leakage at the troughs (about 0.14 mW at fast, minor),
start-up with injection off and the gate-bias recovery were checked and found sound. Peaking,
mismatch, extracted parasitics, the range rows with the pair's capacitance and the bias
resistor's noise were not checked.
