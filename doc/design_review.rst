===============================
Wake-up timer design review
===============================

.. ==============================================================================
.. design_review.rst    Review findings and the runs that answer them
.. ==============================================================================

The architecture was reviewed before design, after the first build, after the
ring was drawn and after the specification was built, each time by reviewers
who had only the specification and the architecture. The table below holds
every finding with its failing case, its severity, the fix or the reason for
none, and the run that covers it. CI runs are clean-clone runs of ``.ci/run``
with an empty HOME, and every ring figure is on Magic's extraction of
layout/ring.py with the handoff, start-up and output buffer as schematics.
The cost of each CI run is given in doc/run_cost.rst, and the failure notes
named as failures N are in doc/failures.rst. Finding J1 was met in the
landed project, not in a review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - A linear 7-bit array (3.4 to 1 usable) cannot cover a charging
       current of 0.15 to 5 times typical over the corners.
     - Serious
     - A 3-bit range code selects one of eight native stacks, and
       C0 = 8 Cu. The weak ranges are long stacks of wider natives
       (failures 22).
     - Trim bench in the CI run on c28ed37: tc 0 everywhere, rng and fc
       2 and 109 (tt), 3 and 34 (ss_cold), 0 and 50 (ff_hot), 0 and 103
       (sf), 5 and 101 (fs), each within 0.52 % of 10.00 ms.
   * - R2
     - The native at zero gate-source voltage may rise with temperature,
       so no TC code would flatten the period.
     - Serious
     - It does rise, and so does the off PMOS, at every corner. Three
       drift attempts are recorded (doc/drift/attempt_1.rst to
       attempt_3.rst), and the locked limits mark drift out of reach.
     - Unit bench at every corner on 66a9a54 (native 7.8 times and PMOS
       93 times from 0 to 70 C at tt, datasheet section 4.1); drift 22,820
       (sf) to 46,527 ppm/C (fs) in the CI run on c28ed37.
   * - R3
     - Held stages draw charging-path current with no cut in the path.
     - Serious
     - A stage rail switched to VDD only while the stage charges.
     - Current bench in the CI run on c28ed37: held stages at most 0.21 pA
       each beside core_na 4.79 nA.
   * - R4
     - A jitter estimate read at one point of the ramp reads about four
       times low.
     - Serious
     - .noise is integrated along the ramp. A charge error at node
       voltage V moves the trip by dq / I(V), so the white part is the
       integral of S C dV / (2 I^3).
     - tests/test_jitter.py (1 nA, 2 pF, 0.8 V gives 316 ppm); jitter
       bench, 234 to 392 ppm at every corner on cf8e2b4.
   * - R5
     - A ratioed inverter's trip point moves about 0.34 V/V, which alone
       breaks the supply row.
     - Serious
     - The trip point is set by an NMOS input on one NMOS diode with a
       mirrored native load.
     - Own row trip_supply_slope: 0 to -0.028 V/V (tt, one 5 mV sweep
       step) in the CI run on c28ed37; supply_change 0.27 to 1.00 %.
   * - R6
     - A signed figure under a lone maximum passes when negative.
     - Serious
     - Judged figures are magnitudes, and signed values print under other
       names.
     - tests/test_measure.py (+2 % and -2 % give one figure, unequal
       values in both orders, garbled input fails).
   * - R7
     - The logic bench leaned on another bench's results.
     - Serious
     - Every bench runs its own simulations. The logic bench reads only the
       committed model parameters.
     - Each bench run alone in a fresh clone with ``signoff sim -j 1`` at
       tt (2026-12-23); every one printed its figures.
   * - R8
     - CI time was underestimated.
     - Serious
     - One stage for the TC sweep, the engine only in the search,
       transients ended on events, faults aimed at short benches.
     - doc/run_cost.rst, every CI run with each bench's time at its
       slowest corner.
   * - R9
     - Run lengths sized at typical end before done at the slow corners.
     - Serious
     - Runs end on events, bounded by counts sized for the slowest corner.
     - The trim bench exits with a message when done never rises
       (tests/test_measure.py, missing-tick case).
   * - S1
     - A trip point of VDD - abs(Vtp) follows the supply at about 1 V/V.
     - Serious
     - The trip point is vss-referred. It rises 0.14 to 0.57 mV/C, too
       little to offset the currents (R2).
     - trip_supply_slope at every corner, as in R5.
   * - S2
     - Four ranges of 1, 2, 4 and 8 units do not hold the corner spread.
     - Serious
     - rng is three bits wide in the ring, the timer and the engine.
     - Trim bench's landing ranges, as in R1 (rng 0 at ff_hot and sf to
       rng 5 at fs).
   * - B1
     - core_na 337 nA at tt. The inverter after the pA threshold inverter
       conducted up to 5 uA while its input slewed.
     - Serious
     - Every gate after the threshold inverter is starved from the shared
       bias or closed in the loop through the boost (failures 19).
     - Current bench in the CI run on c28ed37: core_na 4.79 nA, trip chain
       40.1 pA.
   * - B2
     - At sf the weakest range was three times too strong, and the search
       ended 24 % short at rng 0, fc 127.
     - Serious
     - Weak ranges are long stacks of wider natives (failures 22), and
       the array was scaled once the trip point was lowered (failures 26).
     - Trim bench at every corner, as in R1.
   * - B3
     - No charging path falls with temperature, and the flattest TC code
       left 34,400 to 54,200 ppm/C.
     - Serious
     - None within the specified path. Three attempts are recorded with
       computed and measured boxes, and attempt 2 is kept.
     - Trim bench's box at every corner, as in R2; the row stands on
       signoff/pending as out of reach.
   * - B4
     - Supply change of 62 % at ss.
     - Serious
     - One 6.5 us step took a whole handoff (failures 20). Every
       whole-ring run uses gear with trtol 1 and fails on a period
       without exactly five handoffs.
     - Trim bench's supply runs in the CI run on c28ed37, five handoffs in
       every measured period, 0.27 to 1.00 %.
   * - B5
     - Start-up samples missed at ss_cold.
     - Serious
     - The run's bound follows the corner's stage time, and the run fails
       unless each enable rises twice before the second tick.
     - Start-up bench in the CI run on c28ed37: one charging stage, first
       tick after 0.60 to 1.45 periods.
   * - B6
     - Jitter 5,987 ppm at fs and no figure at ss_cold.
     - Serious
     - The comparator's noise is referred through the ramp's slope, the
       sweep starts at 10 uHz, and the bias mirror has four times the area
       (failures 35).
     - Jitter bench at every corner on cf8e2b4, at the trimmed codes: 392,
       361, 324, 305 and 234 ppm at tt, ss_cold, ff_hot, sf and fs.
   * - B7
     - CI took 32 minutes, set by the search.
     - Serious
     - The reference clock runs inside the engine's tester (failures 27),
       and the whole-ring runs take 40 us steps between handoffs
       (failures 31).
     - doc/run_cost.rst; the cost was cut again under C3, D2 and D10.
   * - B8
     - The empty-ring restart might fire during a slow handoff.
     - Serious
     - The loss was numerical (failures 20). The restart output peaked at
       15 mV and never fired, so the restart is unchanged.
     - Handoff counts in the trim, current and start-up benches at every
       corner.
   * - B9
     - A tick narrower than a reference period can be missed.
     - Serious
     - The tick's edge sets a flop clocked by the tick, which the reference
       domain reads and clears (failures 23).
     - tests/test_engine.py (30 us pulses between reference edges); the
       planted fault engine_tick_level, caught by logic_bench.
   * - B10
     - The TC sweep ran at a range that the search did not keep.
     - Serious
     - The range step is replayed on one stage, TC is swept at that range,
       and the bench fails when the search lands elsewhere (failures 24).
     - Trim bench: tc_sweep_range equals rng_code at every corner in the
       CI run on c28ed37.
   * - B11
     - A shared native reference would add noise and current to every
       stage.
     - Serious
     - Not built. The native stays in each stage's charging path.
     - None needed.
   * - C1
     - A ring that stops ticking during the search ends with done and a
       code far from 10 ms, and nothing tells the tester.
     - Serious
     - A closing count at the chosen codes, and fail raised beside done
       when it lies outside 96 to 104 or a trial saw no tick.
     - Logic bench in the CI run on c28ed37 (122 cases, the stall cases
       with fail high and parts at rng 0, 3, 6 and 7 with fail low); the
       trim bench's engine_fail 0 at every corner.
   * - C2
     - Review rows stated the first build as the present one.
     - Moderate
     - Each row states the present build and its run.
     - This table, read against the CI run on c28ed37.
   * - C3
     - CI needed about 360 CPU minutes, past what a 2-core machine runs in
       120 minutes.
     - Moderate
     - KLU on whole-ring runs, box and supply runs from a released stage 4,
       and the search's period taken from the engine's closing count.
     - doc/run_cost.rst, CI runs on 3897c51 and be424e5.
   * - C4
     - A model stage time integrated to the DC trip point runs 1.5 to 17
       times short of the transient one.
     - Serious
     - The leakage integral ends at the boost's onset, and the rest of the
       stage is fitted from one-stage transients at two frequency codes and
       three temperatures, with the TC current's own power (failures 40
       and 44).
     - Model bench in the CI run on c28ed37: model_agreement 0.34 (fs) to
       0.97 % (ff_hot), with boost_ms printed at every corner.
   * - C5
     - A planted fault in spice/ring.spice reaches no bench but LVS.
     - Moderate
     - The fault cap_bit_order is planted in layout/ring.py and rebuilt by
       ``make layout``, so every bench simulates the redrawn extraction.
     - Faults check in the CI run on c28ed37: array_dnl 125.9 to 126.0 LSB
       at every corner against 0.41 to 0.75 LSB clean.
   * - C6
     - A white jitter term alone gives an Allan deviation known before the
       run, with no flicker floor.
     - Moderate
     - The model draws the flicker part, fitted from .noise down to 10 uHz,
       as seeded processes, and the record holds the temperature.
     - ``make allan`` at tt over 10 h: 293 to 339 ppm from 1 s to 1 hour
       (doc/allan.rst); tests/test_allan.py.
   * - D1
     - The locked drift row listed its attempts as text where signoff opens
       each entry as a file, so the spec check stopped at drift.
     - Serious
     - The lock names the three attempt records under doc/drift/, and the
       stand-in and its 'tool:' rows are removed (failures 46).
     - CI run on c28ed37: every row judged, all three planted faults
       caught, the timer OPEN on drift alone and the ring PASS.
   * - D2
     - The run took 274 CPU minutes, about 137 minutes on two cores.
     - Serious
     - The search runs one period a trial from a forced token, and the box,
       supply and model ring runs stop at the fifth handoff (failures 47
       and 48).
     - Not met. Two-core CI runs on 79a38c7, 8338c3d and c28ed37: 135.6,
       140.4 and 111.2 minutes, 262, 263 and 214 CPU minutes
       (doc/run_cost.rst).
   * - D3
     - A code set a few reference cycles after a tick leaves the charging
       stage partly on the old code.
     - Serious
     - The code is loaded at the tick edge into a tick-clocked register,
       and the counted period begins at that edge.
     - Trim bench in the CI run on c28ed37: every search in 12 periods,
       0.13 to 0.51 % from 10.00 ms, fail low.
   * - D4
     - The flag read at the raw tick sees a count 2 to 3 short.
     - Serious
     - The flag compares the live count with 107 and 97, each threshold less
       the synchroniser's latency, and the code is read back from the tick
       register.
     - Logic bench in the CI run on c28ed37: 80 searches at 10.05 to
       10.35 ms and 20 phases each, within one code of the exact code.
   * - D5
     - A 100 ms stall limit rejects legal range trials of up to 2.2 s.
     - Serious
     - Range trials and the first-tick wait run to 6.55 s, and fine trials
       and the closing period keep 100 ms.
     - Logic bench in the CI run on c28ed37: twelve parts at rng 6 and 7
       with fail low, stalls raising fail after 6,553.7 and 100.2 ms.
   * - D6
     - At a range change a compensation table would fall back to the nearer
       entry, 5 % off at the interval's middle.
     - Serious
     - Not built. The compensated mode is later work, with intervals
       interpolated at both ends.
     - None yet.
   * - D7
     - The weakest range cannot reach the hot end in a compensated mode.
     - Serious
     - Not built. The mode would divide the tick by 1, 2 or 4.
     - None yet.
   * - D8
     - A compensated row on the model would pass by construction.
     - Serious
     - Not built. The model's temperature law would be fitted at six
       temperatures in a law that is not the production fit's.
     - None yet.
   * - D9
     - Nets between drawn blocks would lose their wire loads.
     - Moderate
     - Not built. Only the ring is drawn, and the handoff, start-up and
       output buffer keep their schematic wire loads.
     - None yet.
   * - D10
     - On two cores the trim bench started four simulations and the model
       bench three inside each signoff job, so eight or more shared two
       cores and each time point cost more CPU.
     - Serious
     - Under ``signoff run`` every bench runs one simulation at a time
       (BENCH_SIMULATIONS, default 1). ``make trim`` and ``make
       model-params`` share their cores (failures 49).
     - Not met on this machine. Two-core CI runs on 8338c3d and c28ed37:
       140.4 and 111.2 minutes, 263 and 214 CPU minutes; all-core run on
       13fa10d 61.4 minutes; ``make trim`` 13.9 minutes
       (doc/run_cost.rst, sections 2.9 to 2.11).
   * - D11
     - This record had become a run log of 1,078 lines.
     - Moderate
     - The table alone stays here, and the run-cost history moved to
       doc/run_cost.rst.
     - This file.
   * - J1
     - At the trimmed codes the pA threshold inverter decided for 0.17 to
       5.1 ms, and jitter reached 720 ppm.
     - Serious
     - Sixteen inverter and reference slices, and the jitter bench at the
       trimmed codes (failures 50).
     - Jitter bench at every corner on cf8e2b4: 234 to 392 ppm.
