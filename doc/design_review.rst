===============================
Wake-up timer design review
===============================

.. ==============================================================================
.. design_review.rst    Review findings and the runs that answer them
.. ==============================================================================

1. Findings
===========

The architecture was reviewed before design by reviewers who had only the
specification and the architecture. Each finding below gives the failing case, its
severity, the fix or the reason for none, and the run that covers it. Runs
named as ``signoff sim ... BENCH`` were run at tt, 1.8 V, 27 C unless
stated. Each row gives the present build's figure with its run, and the
first build's figure only where it explains the fix. The unit bench figures
come from ``signoff sim -j 5 signoff/timer.toml unit`` at every corner on
commit 6054dca (2026-12-23, extracted ring, the ring unchanged since commit
76d455c); whole-corner trim figures come from the CI run on commit 76d455c.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - A linear 7-bit array (3.4 to 1 usable) cannot cover a charging current
       that spans about 0.15 to 5 times typical over the corners.
     - Serious
     - A coarse range code (rng, 3 bits, see S2) selects one of eight
       native stacks, and C0 = 8 Cu. The spread is wider than the review's
       estimate, so the weak ranges are long stacks of wider natives
       (failures 22). Every corner now lands inside the array: the search
       ended at rng 2 and fc 72 at tt, 4 and 65 at ss, 0 and 39 at ff, 0
       and 87 at sf, 5 and 51 at fs, each within 0.91 % of 10 ms (extracted
       ring). In the first build range 0 was three times too strong at sf,
       which left sf 24.2 % short. The PMOS TC segments are shared by every
       range and not scaled with it, so the TC sweep runs at the range that
       the range step finds (B10).
     - Trim bench at every corner in the CI run on commit 76d455c;
       ``make unit-corners`` for the charging currents (section 3).
   * - R2
     - The native at Vgs = 0 sits in subthreshold, so its current may rise
       with temperature and no TC code flattens the period.
     - Serious
     - Measured: it does, at every corner. At 90 % of the trip point at
       tt the native branch rises from 2.09 nA at 0 C to 15.9 nA at 70 C
       (7.6 times) and the PMOS branch from 0.24 nA to 21.7 nA
       (``native_falls_with_temperature = 0`` and
       ``pmos_falls_with_temperature = 0`` at all five corners). The trip
       point is 0.337, 0.342 and 0.353 V at 0, 27 and 70 C. The first
       build's trip point near 0.7 V lifted the native's source further,
       and its native branch rose 12 times. Three drift attempts are
       recorded (failures 13 to 15), and the drift row is marked out of
       reach in the locked limits with a best figure of 24,676 (sf) to
       48,629 (fs) ppm/C.
     - ``signoff sim signoff/timer.toml unit`` prints each branch at 0, 27 and
       70 C at 0, 50 and 90 % of the trip point; the trim bench prints the
       charge time at 0 and 70 C for every TC code.
   * - R3
     - Held stages draw charging-path current with no cut in the path.
     - Serious
     - A stage rail switched to VDD only while the stage charges, with 1 um
       switches. The held stages' rail current measured 0.02 fA each.
     - ``signoff sim signoff/timer.toml current`` prints held_stage0_pa to
       held_stage4_pa and charging_stage_pa beside core_na.
   * - R4
     - Jitter read at one point of the ramp reads about four times low.
     - Serious
     - The estimate integrates .noise along the ramp. The review's own
       formula was found wrong while its tests were written: a charge error
       dq at node voltage V moves the trip by dq / I(V), not dq / I(Vtrip),
       so the white part is the integral of S C dV / (2 I^3). For shot noise
       this equals the electron-counting result q C times the integral of
       dV / I^2. The 1 nA, 2 pF, 0.8 V case gives 316 ppm as stated; a
       current falling linearly 3.5 to 1 gives 1.07 times that, not 3.5 times,
       and the test holds the correct figure.
     - ``python3 -m pytest tests/test_jitter.py``;
       ``signoff sim signoff/timer.toml jitter``.
   * - R5
     - A ratioed inverter's trip point moves about 0.34 V/V, which alone
       breaks the supply row.
     - Serious
     - The trip point is set by an NMOS input on one NMOS diode with a
       mirrored native-reference load. It measured 0.3425 V at 1.71, 1.8
       and 1.89 V alike at tt, and moved at most 0.029 V/V (ss_cold) at the
       other corners, against a target of 0.08 V/V. The first build had two
       diodes and a trip point of 0.7125 V.
     - ``signoff sim signoff/timer.toml unit`` prints trip_v_1710mv,
       trip_v_1800mv, trip_v_1890mv (the 5 mV sweep step resolves no change
       at tt); the trim bench prints
       supply_change_pct at every corner.
   * - R6
     - A signed figure under a lone maximum passes when negative.
     - Serious
     - Judged figures are magnitudes; signed values print under other names.
     - ``python3 -m pytest tests/test_measure.py`` (+2 % and -2 % give the
       same figure, unequal values in both orders, garbled input fails).
   * - R7
     - The logic bench leaned on another bench's results.
     - Serious
     - Every bench runs its own simulations and reads no other bench's
       output. The logic bench is not built yet.
     - Each of the seven benches was run alone at tt with
       ``signoff sim -j 1 signoff/timer.toml BENCH --corner tt``, each in a
       fresh clone of its own, at the commit that added the start-up
       bench's rise count. Every one printed its figures (trim 0.46 %,
       current 337 nA, startup 0.76 periods, jitter 377 ppm, array 14.0,
       stage 14.6 %, unit 0 V/V). trim took 1366 s, the others 3 to 48 s.
   * - R8
     - CI time underestimated.
     - Serious
     - One stage for the TC sweep, the engine only in the search, transients
       ended on events. One whole-circuit period without the engine took
       about 9 s of CPU at tt with a 10 us step limit; with the engine in
       d_cosim about 25 s.
     - The spec check of ``signoff run`` took 1405 and 1588 s (23 and
       26.5 min) on 8 cores in two CI runs on clean clones (2026-12-23),
       and the whole of ``.ci/run`` 30 and 31 min. It is set by the trim
       bench, which took 816 s (sf) to 1588 s (fs) a corner in the slower
       run. Each other bench at its slowest
       corner, timed with ``signoff sim -j 1`` one corner at a time:
       startup 143 s (ss_cold, with gear at trtol 1), stage 49 s (tt, the
       only corner of its mismatch row), unit 36 s (tt), current 21 s (tt,
       its only corner), jitter 11 s (fs), array 2.3 s (fs). These are the
       first build's times; the present cost is in section 8.
   * - R9
     - Run lengths sized at typical end before done at slow corners.
     - Serious
     - Transients end on events, bounded by counts sized for the slowest
       corner; the engine times out each phase at a full count of 255.
     - The trim bench exits non-zero with a message when done never rises
       (``tests/test_measure.py`` covers the missing-tick case).

2. Cases from the second review
===============================

Two further cases were found by reading the architecture. Both held for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - S1
     - Drift attempt (b) with a trip point of VDD - abs(Vtp) follows the
       supply at about 1 V/V, about 40 % of period over the supply range.
     - Serious
     - The trip point is vss-referred (NMOS input on an NMOS diode, mirrored
       NMOS-leakage load). It rises 0.14 (ff_hot, sf) to 0.57 (fs) mV/C over
       0 to 70 C and moves at most 0.029 V/V with supply. Its rise is far
       too small to offset the currents' rise, and the drift row is out of
       reach (R2).
     - The project's row trip_supply_slope (unit bench, at most 0.08 V/V in
       magnitude at every corner, -0.029 V/V at ss_cold); trip_v_0c,
       trip_v_27c and trip_v_70c print beside it.
   * - S2
     - Four ranges of 1, 2, 4 and 8 units do not hold the corner spread.
     - Serious
     - rng is three bits wide in the ring, timer and engine. Its eight
       native stacks were sized from one-stage charge times at fc 127 at
       every corner, and the range step starts from the top bit. Every
       corner lands inside the array, from rng 0 at ff and sf to rng 5 at
       fs (R1).
     - The trim bench's range and code at every corner in the CI run on
       commit 76d455c.

3. Charging-unit runs
=====================

The table below was recorded from ``signoff sim -j 5 signoff/timer.toml unit``
at every corner on commit 6054dca (extracted ring, the same figures that
``make unit-corners`` prints). Stage 0 runs at range 3 and fc 64. I(0) and
I(Vtrip) are read at 0 and 90 % of the trip point at each corner's 27 C
sweep point, and the stage times at each corner's own temperature and
supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point 0 / 27 / 70 C (V)
     - I(0), TC 0 / 15 (nA)
     - I(Vtrip), TC 0 / 15 (nA)
     - Stage time, TC 0 / 15 (ms)
     - A branch falls with temperature
   * - tt
     - 0.337 / 0.342 / 0.353
     - 23.8 / 27.3
     - 5.25 / 7.09
     - 1.20 / 0.955
     - no
   * - ss_cold
     - 0.262 / 0.277 / 0.282
     - 7.03 / 7.32
     - 1.65 / 1.82
     - 14.5 / 14.1
     - no
   * - ff_hot
     - 0.397 / 0.402 / 0.408
     - 66.3 / 103.8
     - 14.9 / 32.3
     - 0.132 / 0.033
     - no
   * - sf
     - 0.422 / 0.428 / 0.433
     - 124.8 / 125.1
     - 30.2 / 30.3
     - 0.220 / 0.214
     - no
   * - fs
     - 0.227 / 0.257 / 0.267
     - 2.68 / 24.5
     - 0.65 / 15.5
     - 8.20 / 0.662
     - no

At 90 % of the trip point, from 0 to 70 C, the native branch rises 7.6
times at tt (2.09 to 15.9 nA) and the PMOS branch 92 times (0.24 to
21.7 nA). No branch falls with temperature at any corner. The first build,
with its trip point near 0.7 V, drew about five times less at the trip point
(0.97 nA at tt at TC 0) and its native branch rose 12 times.


4. Findings on the first build and the drawn ring
=================================================

The first build was reviewed against its own CI figures, and the revised
architecture was reviewed again by a reviewer with only the specification and the
architecture (B1 to B11). The drawn ring was then reviewed against a clean clone's
CI run, and the architecture of the parts still to build once more (C1 to C6). The
runs below were made with ``signoff sim`` on 2026-12-23, each at
the named corner with the row's own temperature and supply. Runs marked
schematic came before the ring's layout key was set; runs marked extracted
simulate Magic's extraction of layout/ring.py, with the handoff, start-up
and output buffer on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - B1
     - core_na 337 nA at tt: the skewed inverter after the pA threshold
       inverter conducted up to 5 uA while its input slewed.
     - Serious
     - Every gate after o1 is starved from the shared bias or closed in the
       loop through the boost (failures 19).
     - Current bench at tt, at the codes that the trim bench chose there.
       Schematic (tc 0, rng 2, fc 105): core_na 4.31 nA, trip_chain_pa
       19.4 pA, held stages below 0.001 pA. Extracted, with the larger bias
       devices (tc 0, rng 2, fc 72, a 10.09 ms period): core_na 3.72 nA,
       trip_chain_pa 37.4 pA, held stages at most 0.20 pA (failures 32
       and 35).
   * - B2
     - At sf the weakest range was three times too strong, so the search
       ended at rng 0, fc 127, 24 % short.
     - Serious
     - Weak ranges are long stacks of wider natives (failures 22), and the
       array was scaled 3.5 times once the lower trip point shortened the
       stage (failures 26). Every corner's landing range lies between 11 and
       21 ms at fc 127.
     - Trim bench at every corner (range and fc), extracted ring, CI run on
       commit 76d455c: 2 and 72 at tt, 4 and 65 at ss, 0 and 39 at ff, 0
       and 87 at sf, 5 and 51 at fs, each period within 0.91 % of 10 ms
       with five handoffs. (Schematic, earlier CI run on 8b712b3: 2 and
       105, 3 and 37, 0 and 53, 0 and 97, 5 and 107.)
   * - B3
     - No charging path falls with temperature; the flattest TC code left a
       box of 34,400 to 54,200 ppm/C.
     - Serious
     - None within the specified path. Three attempts are recorded with their
       computed and measured boxes at every corner (failures 13 to 15); the
       best worst-corner figure is 49,629 ppm/C (attempt 2, kept for its
       lower jitter). The locked limits now mark the row out of reach, and
       it stays on signoff/pending with its best figure.
     - Box bench (one stage, schematic) at every corner for each attempt;
       the trim bench's box at every corner in CI.
   * - B4
     - Supply change of 62 % at ss.
     - Serious
     - The restart was not the cause: one 6.5 us step took a whole handoff at
       the default integration (failures 20). Every whole-ring run now uses
       gear with trtol 1, and every bench that runs the ring fails on a
       period without exactly five handoffs.
     - Trim bench's supply runs at every corner, with the handoffs of each
       measured period printed: 0.045 (sf) to 0.41 % (tt) on the
       extracted ring in the CI run on commit 76d455c, five handoffs in
       every period at every corner run.
   * - B5
     - Start-up samples missed at ss_cold.
     - Serious
     - The bound follows the corner's stage time and the run fails unless
       each enable rises twice before the second tick (failures 10).
     - Start-up bench, extracted: one charging stage and ten enable rises
       at every corner, the first tick after 0.66 (ss_cold) to 1.30
       (ff_hot) periods (failures 33).
   * - B6
     - Jitter 5,987 ppm at fs and no figure at ss_cold.
     - Serious
     - The comparator's noise is referred through the ramp's slope and the
       sweep starts at 10 uHz. The bench also forced the node from the
       reference's own bias net, which is now a source of its own. The
       estimate at the bench's fixed codes (tc 8, rng 3, fc 64) was 383
       to 678 ppm on the schematic and 307 to 612 ppm on the extracted
       ring, most of it the threshold inverter's referred noise, which came
       from the flicker noise of the minimum-size bias mirror. Those
       devices now have four times the area (failures 35).
     - Jitter bench at every corner, extracted, with the larger bias
       devices: tt 381, ss_cold 443, ff_hot 416, sf 356, fs 204 ppm.
       Before them: extracted 307 to 612 ppm, schematic 383 to 678 ppm.
   * - B7
     - CI took 32 minutes, set by the search.
     - Serious
     - The reference clock runs inside the engine's tester (failures 27),
       which cut the search at tt from 1016 s to 204 s at the default
       integration. Gear with trtol 1 on every whole-ring run (B4) and the
       larger array took that back: the search took 21 minutes at tt. The
       whole-ring runs now take a 40 us step between handoffs and chgtol
       1e-17, and the box and supply runs measure the first period and run
       four at a time (failures 31). Each handoff still costs about 300 time
       points, so the search, 22 periods in one run, sets the time:
       ``make trim`` is not within 10 minutes at tt. The cost was cut again
       under C3.
     - Bench times after the table; CI time of the clean-clone run in
       section 6; the present cost in section 8.
   * - B8
     - The empty-ring restart might fire during a slow handoff.
     - Serious
     - At the failing codes the restart output peaked at 15 mV and no point
       had every enable low; the loss was numerical (failures 20). The
       restart is unchanged.
     - Handoff counts in the trim, current and start-up benches.
   * - B9
     - A tick narrower than a reference period can be missed.
     - Serious
     - The tick's rising edge sets a flop clocked by the tick, which the
       reference domain reads and clears (failures 23).
     - tests/test_engine.py, 30 us pulses between reference edges.
   * - B10
     - The TC sweep ran at a range that the search did not keep.
     - Serious
     - The bench replays the range step on one stage, sweeps TC at that
       range, and fails when the search lands elsewhere (failures 24). The
       TC segments are not scaled with the range: that needs about 290 PMOS
       units a stage.
     - Trim bench: tc_sweep_range and rng_code agree at every corner.
   * - B11
     - A shared native reference would add noise and current to every stage.
     - Serious
     - Not built: the native stays in each stage's charging path.
     - None needed.
   * - C1
     - A ring that stops ticking during the search ends with done raised and
       a code far from 10 ms, and nothing tells the tester. A saturated count
       alone cannot be the flag, as a part that lands at rng 5 or above
       saturates its first range trial.
     - Serious
     - After the fine search the engine counts one closing period at the
       chosen codes and raises ``fail`` beside done when a fine-search phase
       ended on the saturated count or the closing count lies outside 96 to
       104. fail is held until the next start. The trim bench reads fail and
       measures the trimmed period over the closing period, and fails when
       fail is high.
     - ``python3 -m pytest tests/test_engine.py`` (28 cases: the tick
       stopped in the range step, stopped in the fine search, stopped for one
       range period and recovered, each with fail high; normal parts landing
       at rng 0, 3, 6 and 7 with range steps of 1.4, 2.0 and 2.9, with fail
       low); the trim bench at tt, ``signoff sim`` on commit 6054dca:
       rng 2, fc 72, engine_fail 0, 0.906 %; engine_fail 0 at all five
       corners in the clean-clone CI runs on commits be424e5 and f47fe08.
   * - C2
     - Review rows stated the first build as the present one (trip point near
       0.7 V, sf not trimmable).
     - Moderate
     - R1, R2, R5, S1, S2 and section 3 give the present build with its run,
       and the first build's figure only where it explains the fix.
     - Read against the CI run on commit 76d455c and the unit bench at every
       corner on commit 6054dca (section 3).
   * - C3
     - CI cost over its aim: about 360 CPU minutes, past what a 2-core CI
       machine can run in 120 minutes.
     - Moderate
     - KLU on every whole-ring transient, box and supply runs from a released
       stage 4 instead of from power-up, and the search's measured period
       taken from the engine's closing period instead of two periods after
       done. Every row stays at every corner it names and every whole-ring
       run keeps its handoff count.
     - Section 8.
   * - C4
     - A model stage time integrated to the DC trip point runs 1.5 to 17
       times short of the transient one.
     - Serious
     - The leakage integral ends at the boost's onset, and the rest of the
       stage is a power of C / I(onset) fitted from transients of stage 0 in
       the whole ring at fc 32 and 127 and at 0, 27 and 70 C (failures 40).
       The current that a TC code adds enters the rest with its own power,
       fitted from transients at tc 15 (failures 44).
     - Model bench in the clean-clone CI run on b7a6d1f: model_agreement
       0.66 (fs) to 1.57 % (ff_hot) over six check points, the point at
       tc 15 within -0.65 to -1.29 %, with the rest of the stage
       (boost_ms) 0.59 (sf) to 1.62 ms (fs) printed beside it at every
       corner.
   * - C5
     - A planted fault in spice/ring.spice reaches no bench but LVS, as the
       benches simulate the extraction.
     - Moderate
     - The fault cap_bit_order is planted in layout/ring.py (the array's
       capacitor sides entered largest first) with ``make layout`` as its
       build step, so every bench simulates the redrawn extraction. It moves
       the node capacitance of every code between 0 and 127, which the model
       takes as C0 + fc Cu. The project's row array_dnl (every code of the
       array simulated) catches it. model_agreement caught it while that
       was the fault's row.
     - CI run on b7a6d1f: array_dnl 125.9 LSB at every corner against the
       clean 0.40 to 0.76 LSB, in 354 CPU s over the five corners. Earlier,
       with model_agreement as its row, the CI run on f4a1786 gave 161 % at
       tt, 45 % at ss_cold and 51 % at sf (failures 42), and ``signoff sim``
       on a patched copy of commit a75c3d6 gave 55.7 % at ff_hot and 35.1 %
       at fs.
   * - C6
     - A white jitter term alone gives an Allan deviation known before the
       run, with no flicker floor.
     - Moderate
     - The model draws the flicker part, fitted from .noise sweeps that start
       at 10 uHz, as eight seeded first-order processes one decade apart, and
       the Allan record states that the temperature is held.
     - ``make allan`` at tt over 10 h of model ticks: 305 to 353 ppm from 1 s
       to 1 hour against a white-only 3.7 ppm at 1 s (doc/allan.rst,
       failures 41); tests/test_allan.py holds white input on the
       square-root line within 10 % and flicker input flat within 20 %.

Each bench's time at its slowest corner in the clean-clone CI run on
commit 76d455c (extracted ring; up to 20 ngspice runs shared the 8 cores):
the trim bench 1874 s at fs, of which the search took 1504 s (1415 to
1874 s over the five corners); the start-up bench 216 s at ss_cold; the
current bench 144 s at tt; the unit bench 47 s at ss_cold; the jitter bench
under 20 s; the array bench a few seconds. The spec check took 1877 s and the
planted fault 224 s; signoff/ring.toml whole took about 20 s. The whole CI
run took 2117 s, over its 30-minute aim, and ``make trim`` took 1725 s at
tt (signoff sim, with the crossings running beside it), over its 10-minute
aim. The stage bench was not timed.

5. Mismatch against the trim range
==================================

The stage bench's 20 samples at tt gave a charge-time sigma over mean of
11.1 % on the extracted ring in the CI run on commit 76d455c (15.5 % on the
schematic in an earlier CI run). Three sigma is about 33 %. The ring's period is the sum of five stage
times, so stage-to-stage mismatch averages down, and what remains is trimmed
as one period. A 33 % shift fits inside the trim: each range step is 1.4 to
2.9 times in period at tt, and fc 32 to 127 covers 3.4 to 1, so a period
that is 33 % long or short still lands in the array one range away.

6. Cases not yet run
====================

The clean-clone CI run on commit 76d455c (beside a copy of the shared
folder, empty HOME) passed in 2117 s: the timer's configuration ended OPEN
with drift its only open row (24,676 at sf to 48,629 ppm/C at fs, on
signoff/pending) and the start-up capacitor fault caught by
startup_first_tick; signoff/ring.toml ended SIGNOFF PASS with its LVS fault
caught. Every other row printed here was met at every corner it names.

The crossings that the specification's ranges allow were run on the
extracted ring with the larger bias devices (failures 35) with ``make crossings`` (benches/crossings.toml, signoff
sim, outside CI): the array bench, the shortest of the ring, and the
start-up bench, the shortest of the handoff, start-up and output buffer.
ss at 0 C and 1.71 V is the ss_cold corner, which CI runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - Array span
     - Start-up: charging stages, first tick
   * - ff, 70 C, 1.71 V
     - 11.72
     - 1, 1.31 periods
   * - ss, 0 C, 1.71 V, res and cap low
     - 11.75
     - 1, 0.64 periods
   * - ff, 70 C, 1.89 V, res and cap high
     - 12.43
     - 1, 1.32 periods

At ss with the passives low the start-up bench first lost a handoff with
chgtol 1e-16; the cause was numerical and chgtol is now 1e-17 (failures 31
and 34). The trim, current and jitter benches were not run at the
crossings.

The command benches share one ngspice runner (benches/spicerun.py) and one
column reader (measure.read_columns); benches/ringnet.py cuts stage 0 out of
the schematic or the extracted ring for the one-stage runs and finds the
extracted devices that the current bench probes.

Until commit 5e6c7fa the locked limits listed drift's attempts as text in
out_of_reach. signoff opens each entry as a file, so its spec check stopped
at the drift row, and three pending rows that blamed signoff, with a
stand-in script that judged the later rows and the faults, stood in. The
fault was in the locked limits, not in signoff (D1, failures 46). The lock
now names the three drift records under doc/drift/, and the stand-in, its
tests and its pending rows are removed.

7. Records behind the failure notes
===================================

The tables below hold the records that the failure entries of the Wake-up
timer design notes refer to, each under the title and number of its entry.

7.1 Drift attempt 1 (failures 13)
---------------------------------

The table below gives attempt 1's one-stage box over 0, 15, 27, 40, 55 and
70 C at fc 64 and the range nearest a 2 ms stage at 27 C, computed by the box
bench's DC step (the charging path only, up to the DC trip point) and measured
by its transient step, from ``benches/box.py`` run by hand at each corner on
attempt 1's netlist (schematic, 1.8 V) in the runs named.

====== ===== ====== ========== ========== ============================
Corner Range TC     Computed   Measured   Run
              code   (ppm/C)    (ppm/C)
====== ===== ====== ========== ========== ============================
tt     3     0      33,381     43,651     build/hand/box-a1-tt
ss     5     0      27,955     47,754     build/hand/box-a1-ss
ff     0     0      35,330     40,957     build/hand/box-a1-ff
sf     0     0      29,812     35,235     build/hand/box-a1-sf
fs     7     0      23,614     54,527     build/hand/box-a1-fs
====== ===== ====== ========== ========== ============================

7.2 Drift attempt 2, boxes (failures 14)
----------------------------------------

The table below gives attempt 2's box as predicted before it was built (from
attempt 1's DC sweeps with the trip point held at 0.35 V at every temperature,
at attempt 1's range and TC code 0), then the box bench's DC step, measured
box and trip point on the built design, from the box bench runs named, all on
the schematic at 1.8 V.

====== ========== ===== ========== ========== ========== =========================
Corner Predicted  Range DC step    Measured   Trip at    Run
       (ppm/C)          (ppm/C)    (ppm/C)    27 C (V)
====== ========== ===== ========== ========== ========== =========================
tt     29,675     0     37,829     46,544     0.354      build/sim/box-a2r-tt
ss     32,401     3     33,113     47,803     0.290      build/sim/box-a2-ss
ff     26,819     0     28,210     36,082     0.414      build/sim/box-a2-ff
sf     21,378     0     23,472     30,473     0.446      build/sim/box-a2-sf
fs     37,760     4     28,865     49,629     0.257      build/sim/box-a2-fs
====== ========== ===== ========== ========== ========== =========================

7.3 Drift attempt 2, other rows (failures 14)
---------------------------------------------

The table below compares the rows that the lower trip point can move, each
from a bench run on the schematic, with the jitter runs in
build/sim/jitter-a1-CORNER and build/sim/jitter-a2-CORNER and the other runs
of attempt 2 named in the last column.

================= ===================== ===================== ========================
Row               Attempt 1             Attempt 2             Run of attempt 2
================= ===================== ===================== ========================
jitter, tt        377 ppm               391 ppm               jitter-a2-tt
jitter, ss_cold   697 ppm               484 ppm               jitter-a2-ss_cold
jitter, ff_hot    373 ppm               224 ppm               jitter-a2-ff_hot
jitter, sf        379 ppm               361 ppm               jitter-a2-sf
jitter, fs        5,987 ppm             215 ppm               jitter-a2-fs
charge per cycle  1,917 to 2,676 fC     853 to 1,473 fC       box-a2-CORNER
trip supply slope 0 V/V                 0 V/V at every corner unit-a2-CORNER
startup, tt       met                   met (0.77 periods)    startup-a2-tt
core current, tt  337 nA                4,337 nA              current-a2-tt
================= ===================== ===================== ========================

7.4 Drift attempt 3, required trip point (failures 15)
------------------------------------------------------

The table below gives the trip point that holds the stage time constant for a
0.35 V trip point at 27 C, computed from attempt 1's DC sweeps at tt, range 3
and TC code 0 before attempt 3 was drawn.

=========== ===== ===== ===== ===== ===== =====
Temperature 0 C   15 C  27 C  40 C  55 C  70 C
=========== ===== ===== ===== ===== ===== =====
Trip (V)    0.226 0.293 0.350 0.414 0.491 0.569
=========== ===== ===== ===== ===== ===== =====

7.5 Drift attempt 3, other corners (failures 15)
------------------------------------------------

The table below gives the result of attempt 3's threshold inverter at the
corners other than tt, from the box bench runs in build/sim/ named in its last
column.

====== ============================================================ ================
Corner Result                                                       Run (build/sim/)
====== ============================================================ ================
ss     DC trip point 0.054 V at 27 C, no range tripped in transient box-a3-ss
ff     DC trip point 0.89 V at 0 C, 0.98 V at 27 C, none at 70 C    box-a3-ff
sf     o1 already low with the node at 0 V                          box-a3-sf
fs     o1 still high with the node at 1.0 V                         box-a3-fs
====== ============================================================ ================

7.6 Trip chain currents (failures 19)
-------------------------------------

The table below gives the current bench's figures for the trip chain of
failures 19 on the schematic, each from ``signoff sim`` of the current bench
at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_na
     - trip_chain_pa
     - charging_stage_pa
   * - tt, 1.8 V, 27 C
     - 2.63
     - 21.6
     - 2228
   * - ss_cold, 1.71 V, 0 C
     - 0.239
     - 1.17
     - 136
   * - ff_hot, 1.89 V, 70 C
     - 66.5
     - 530
     - 61100

7.7 Supply runs at ss in gear (failures 20)
-------------------------------------------

The table below gives the period, the time both enables were high at a handoff
and the highest restart output at each supply, from the trim bench's supply
deck at ss, 27 C, tc 0, rng 5 and fc 63, run with ``method=gear trtol=1`` on
the schematic with the trip chain of failures 19, each over five periods with
five handoffs in every one.

.. list-table::
   :header-rows: 1

   * - Supply
     - Period
     - Both enables high at a handoff
     - Restart output, highest
   * - 1.71 V
     - 7.405 ms
     - 1.8 to 2.6 ns
     - 10 mV
   * - 1.8 V
     - 7.450 ms
     - 1.4 to 2.2 ns
     - 11 mV
   * - 1.89 V
     - 7.485 ms
     - 1.2 to 1.9 ns
     - 12 mV

7.8 Range periods (failures 22)
-------------------------------

The table below gives the ring's period in ms, taken as five one-stage charge
times at fc 127 and tc 0, 27 C and 1.8 V, for ranges 0 to 7 from one-stage
transient runs of the schematic, with each corner's landing range in italics
and range 7 read at fs only, in its final width.

======  =======  =======  =======  =======  =======  =======  =======  =======
Corner  0        1        2        3        4        5        6        7
======  =======  =======  =======  =======  =======  =======  =======  =======
sf      *22.3*   7.0      3.8      2.5      1.6      1.1      0.73
ff      48.5     *15.1*   8.2      5.4      3.8      2.5      1.6
tt      177      45.6     29.3     *16.8*   9.2      5.6      3.4
ss                                 52.3     21.6     *12.3*   7.4
fs                                 129      61       31       *17.7*   9.0
======  =======  =======  =======  =======  =======  =======  =======  =======

8. Run cost
===========

The table below gives each bench's CPU time at its slowest corner before and
after the cut of C3. Both columns come from a whole ``.ci/run`` on a clean
clone beside a copy of the shared folder with an empty HOME, on this 8-core
machine, on 2026-12-23. The CPU time of every ngspice process was read from
/proc once a second with its run folder, and the whole run's CPU time from
``/usr/bin/time``. Before is commit 3897c51 (the ring, handoff and start-up as
now, Sparse, box and supply runs from power-up), run with short experiments
beside it on the same cores. After is commit be424e5, run alone. Neither run
reached signoff/ring.toml, because the spec check stopped at the drift row
(section 6); that configuration took about 20 s in earlier runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest corner
     - Before (CPU s)
     - After (CPU s)
   * - trim, whole bench
     - fs
     - 3,741
     - 2,118
   * - trim, search alone
     - ss_cold (before), fs (after)
     - 2,176
     - 1,528
   * - trim, one box or supply run, largest
     - any
     - 243
     - 77
   * - trim, eight box and supply runs
     - fs
     - 1,559
     - 551
   * - startup
     - ss_cold
     - 336
     - 236
   * - current
     - tt (its only corner)
     - 231
     - 161
   * - stage, 20 samples
     - tt (its only corner)
     - 90
     - 90
   * - unit
     - ss_cold
     - 41
     - 35
   * - jitter
     - fs, ss_cold
     - 12
     - 12
   * - array
     - ss_cold
     - 5
     - 3
   * - planted fault startup_cap_unit, five corners
     - all five
     - 1,148
     - 819

The whole run took 19,927 CPU s (332 CPU minutes) and 56 min 17 s before,
and 11,721 CPU s (195 CPU minutes) and 33 min 50 s after. The spec check
took 1,774 s and the planted fault 249 s of the later run's wall time. A
second clean-clone run of the same simulations, on commit f47fe08 (which
added only the stand-in and records), passed (.ci/run exit 0) in 12,690 CPU s
(211 CPU minutes) and 38 min 33 s, every bench about a tenth slower with
nothing else on the machine: the search at ss_cold took 1,712 CPU s and the
trim bench at fs 2,248 CPU s. The cost therefore sits at the 200 CPU minutes
that a 2-core machine can run in 120 minutes, over it in one of the two runs,
and over the 30-minute aim on 8 cores. The
trim bench's searches take 60 % of the CPU time (7,000 s over the five
corners), and within each the handoffs take about nine tenths of the time
points. Each handoff still costs about 500 time points at gear with trtol 1
(one handoff at tt in the hand-run deck above),
and ``make trim`` takes about 30 minutes at tt (1,864 s in a ``signoff sim``
run beside the earlier CI run), against its 10-minute aim.

Three changes made the cut. The first two were shown at tt before they went
into CI, in decks run by hand on the extracted ring at the codes trimmed
there (tc 0, rng 2, fc 72), beside the earlier CI run; the third in the
trim bench at tt (``signoff sim`` on commit 6054dca, 0.9061 % against the
earlier run's 0.9073 %):

- KLU in place of Sparse on every whole-ring transient (trim, start-up and
  current benches), which solves the same equations. A one-period deck
  took 40 CPU s against 53 s, and its period moved by 0.0015 %. The jitter
  bench keeps Sparse, as .noise is not trusted with KLU.
- The box and supply runs start from an operating point with en4 high and
  stage 4's node at 0 V, the ring's state at a tick, and end on the next
  tick, instead of running from power-up to the second tick. At tt the
  period moved from 10.0916 to 10.0857 ms (0.06 %, within the 0.15 % that
  the 40 us step itself moves it, failures 31) at a third of the CPU time.
  Each run still counts one rise of every enable.
- The search stops at done and takes the period of the engine's closing
  count (the two tick rises before done) in place of the first period after
  done. Both are the second period under the final codes.

Against the earlier run, every row kept its figure within its own
resolution at every corner. The codes were the same at four corners and the
search at sf landed on fc 86 instead of 87, one code, with the period error
at 0.0094 % against 0.0093 %. The largest changes were drift at fs (48,629
to 48,308 ppm/C, 0.7 %), supply_change at tt (0.414 to 0.389 %) and the
start-up figures in their fourth digit.

The logic and flow benches came after both runs. The flow bench runs the
stock OpenROAD flow on one core, and two ``signoff sim`` runs of it on this
machine, beside other work, took 137 s of wall time with 132 CPU s and 165 s
with 157 CPU s (the bench prints both from its own run). The logic bench took
2.3 s on a copy of the model's source with trial parameters, and its planted
fault reruns that bench alone.

The clean-clone CI run on commit f4a1786, the first with the model, logic and
flow benches and their two faults, took 58 minutes and 286 CPU minutes
(``time`` of .ci/run). For its first 25 minutes it shared the 8 cores with a
box and a model bench run and a 10 h model record of the Allan target, about
three cores. It ended on the model fault's missed catch (failures 42), before
signoff/ring.toml, which takes about 20 s. The model bench took 597 (sf) to
815 CPU s (ff_hot) a corner, 3,529 CPU s over the five, of which its five ring
periods take about 40 %, its DC node sweeps about 35 % and its transients about
20 %. Its planted fault reruns it at every corner (494 to 562 CPU s at the
corners where it ran to the end). The flow bench took 133 CPU s and the logic
bench a few seconds. The model therefore adds about 100 CPU minutes, against
the 50 that the architecture expected, and the whole run is over both the 30-minute
aim and the 200 CPU minutes that a 2-core machine allows. The trim bench's
searches remain the largest part, and the model bench's cost is the next
place to cut (one AC deck for its four capacitances, coarser range sweeps,
its runs spread over threads for the fault phase's wall time).

The clean-clone CI run on commit d0d8c6a, alone on the 8 cores with an empty
HOME, passed in 57 minutes 30 seconds and 285 CPU minutes, with every figure
as in the run on f4a1786 and all three planted faults of the timer caught.
From the build folder's file times, the spec phase ended 32 minutes after
the start, set by the trim bench, and the fault runs took the next 25
minutes, 20 of them the model bench rerun at every corner with the capacitor
fault after the other two faults had ended.

The clean-clone CI run on commit b7a6d1f, alone on the 8 cores with an empty
HOME, passed (timer SIGNOFF OPEN only on pending items, stand-in PASS with all
three faults caught, ring SIGNOFF PASS) in 40 minutes 41 seconds and 270 CPU
minutes (``time`` of .ci/run). Three changes came before it. The model bench
runs its decks three at a time and sweeps its nodes to 0.7 V instead of 1 V
(its fits read them only up to the onset, 0.25 to 0.43 V). Its wall time at tt
was 722 s in the CI run on commit 38bb175 and 466 s in this one. It also
gained a sixth check point at tc 15 and three transients (failures 44), so its
CPU time over the five corners rose from 3,529 s (CI run on f4a1786) to 3,904
s. The planted capacitor fault is caught by the new array_dnl row, so its run
reruns the array bench (354 CPU s) instead of the model bench at every corner
(about 2,600 CPU s), and the fault phase took 413 s against 25 minutes in the
CI run on d0d8c6a. The spec phase took 1,998 s, set by the trim bench as
before. The CPU time of each bench in this run, read from /proc every 2 s, is
given below at its slowest corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest corner
     - CPU (s)
     - All corners (CPU s)
   * - trim (search alone 1,796 s of wall time at fs)
     - fs
     - 2,008
     - 9,127
   * - model
     - ff_hot
     - 922
     - 3,904
   * - startup
     - ss_cold
     - 245
     - 690
   * - current
     - tt (its only corner)
     - 142
     - 142
   * - array (128 codes)
     - ss_cold
     - 124
     - 347
   * - flow (its own report)
     - slow and fast in one run
     - 135
     - 135
   * - unit
     - ss_cold
     - 59
     - 261
   * - jitter
     - sf
     - 16
     - 70
   * - stage, 20 samples
     - tt (its only corner)
     - 90
     - 90
   * - planted fault startup_cap_unit
     - all five
     - 728
     - 728
   * - planted fault cap_bit_order
     - all five
     - 354
     - 354

The trim bench holds 58 % of the CPU time, and its searches alone set the spec
phase. Each costs 24 periods of five handoffs at about 460 time points a
handoff. The integration settings that would cut those points either lose
handoffs or save a quarter at most (failures 43), so the whole run stays over
its 30-minute aim and over the 200 CPU minutes that a 2-core machine allows.
``make trim`` on commit b9419e1 (the code of b7a6d1f), alone on the machine,
took 23 minutes 0 seconds and 28 CPU minutes, of which the search took
1,204 s, against its 10-minute aim. It chose rng 2 and fc 72 with a period
0.9061 % from 10 ms, as in CI.


The engine at one period a trial (section 9, D3) and the cuts of failures 47
and 48 were then proven on two cores. ``make trim``'s bench at all five
corners (``signoff sim -j 5 ... trim``, 8 cores, beside ``make
model-params``) ran each search in 12 periods: 36,332 (tt), 40,334
(ss_cold), 37,181 (ff_hot), 33,935 (sf) and 43,842 (fs) time points, in
1,091, 1,271, 1,069, 954 and 1,364 s of wall time. The clean-clone CI run on
commit 79a38c7 (``taskset -c 0,1 bash .ci/run`` beside a copy of the shared
folder, empty HOME, CI=true) ended green (.ci/run exit 0; timer SIGNOFF OPEN on drift alone with all three planted faults caught, ring SIGNOFF PASS) in 135 minutes 37 seconds and 262 CPU minutes (15,704 CPU s, ``/usr/bin/time``), over the aims of 110 minutes and 160 CPU minutes and over the 120 minutes that a two-core CI machine allows. Its spec check took 7,105 s and its faults check 1,004 s. The CPU time of each ngspice run was
read from /proc every 2 s with its run folder. From its 32nd to its 60th minute
two ngspice runs of the experiment below shared the machine's other cores.
Before is the CI run on commit b7a6d1f, alone on 8 cores; after is this one
on two.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slowest corner
     - Before, slowest (CPU s)
     - After, slowest (CPU s)
     - Before, all (CPU s)
     - After, all (CPU s)
   * - trim
     - fs (before), ss_cold (after)
     - 2,008
     - 1,764
     - 9,127
     - 8,252
   * - trim, search alone
     - fs (before), ss_cold (after)
     - not read alone (1,796 s of wall time)
     - 1,061
     - not read
     - 4,840
   * - trim, eight box and supply runs
     - ff_hot (after)
     - 551 (fs, commit be424e5)
     - 645
     - not read
     - 3,069
   * - model
     - ff_hot (before), ss_cold (after)
     - 922
     - 804
     - 3,904
     - 3,376
   * - startup
     - ss_cold
     - 245
     - 312
     - 690
     - 835
   * - current
     - tt (its only corner)
     - 142
     - 228
     - 142
     - 228
   * - array (128 codes)
     - ss_cold
     - 124
     - 169
     - 347
     - 474
   * - unit
     - ss_cold
     - 59
     - 67
     - 261
     - 255
   * - jitter
     - sf (before), fs (after)
     - 16
     - 15
     - 70
     - 65
   * - stage, 20 samples
     - tt (its only corner)
     - 90
     - 111
     - 90
     - 111
   * - planted faults, three
     - all five
     - 1,082
     - 1,442
     - 1,082
     - 1,442

The searches fell from about 24 to 12 periods, but by less than half in CPU
time: a period of the search takes about 3,650 time points, against 3,270
for the box run at the same codes, as each code change at the tick edge
adds points and Newton iterations. Run by hand on cores of their own beside
the CI run, the tt search deck cut at 100 ms took 21.9 ms a point with the
engine and 20.5 ms with the codes tied at rng 4 and fc 127; in the CI run the
searches took 24 to 27 ms a point with two to eight runs sharing two cores.
Every other bench keeps its cost, so the trim bench's five searches and
forty box and supply runs (about 138 CPU minutes) and the model bench (56)
hold three quarters of the run. The two-core aim of 160 CPU minutes is
therefore not met, and ci:run_time stays on signoff/pending with these
figures. Cuts that keep every row and dependence are not in hand: the
searches and box runs are set by the handoffs of the extracted ring
(failures 43), and the model bench's six check points are the fewest that
run each claimed dependence (failures 48). What remains is how the runs are
packed: on two cores the trim and model benches still start four and three
runs at once beside another bench, which costs CPU time in shared caches,
and the order of the benches leaves the last ones alone on one core.

9. Findings after the specification was built
=============================================

The built project was rerun on a clean clone and its lock and pending list
were read against signoff's help (D1, D2), and the architecture's engine at
one period a trial was reviewed by a reviewer with only the specification
and the architecture (D3 to D5). D6 to D8 concern the compensated mode and
D9 the drawn macro, which are not built yet and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it
   * - D1
     - The locked drift row listed its attempts as text where signoff opens
       each entry as a file, so the spec check stopped at drift and a
       stand-in judged the later rows and the faults.
     - Serious
     - The lock names doc/drift/attempt_1.rst to attempt_3.rst, each one
       recorded attempt with its computed and measured boxes. The stand-in,
       its tests and its 'tool:' rows are removed (failures 46).
     - The clean-clone CI run on commit 79a38c7: signoff judged every row (spec OPEN on drift alone, 17 of 18 items passed) and caught all three planted faults; ``make release`` on the same commit ends SIGNOFF OPEN on the timer, open only on drift, and SIGNOFF PASS on the ring (README).
   * - D2
     - The clean-clone run took 274 CPU minutes, about 137 minutes on two
       cores against the 120 that a run may take.
     - Serious
     - The search runs one period a trial from a forced token, the box and
       supply runs stop at the fifth handoff, and the model bench's sweeps
       and decks are merged (section 8, failures 47 and 48).
     - Not met: the same CI run took 135 minutes 37 seconds and 262 CPU minutes on two cores, against 110 minutes and 160 CPU minutes (section 8); ci:run_time stays on signoff/pending.
   * - D3
     - A code set a few reference cycles after a tick leaves the charging
       stage partly on the old code, so a period counted at once is mixed.
     - Serious
     - rtl/trim_engine.sv loads each trial's code at the raw tick edge into
       a tick-clocked register, and the reference domain counts the period
       that began at that tick. flow/trim_engine.sdc bounds the crossing
       from the reference domain into that register at 20 ns, with the
       reason as its comment.
     - The trim bench in the CI run on commit 79a38c7: every search in 12 periods, trimmed within 0.006 (sf) to 0.35 % (fs) of 10.00 ms, engine fail low at every corner; the reset test holds the tick-clocked register known.
   * - D4
     - The flag read at the raw tick sees a count 2 to 3 short, so fine
       decisions move from 10.1 to about 10.3 ms.
     - Serious
     - The flag compares the live count with 107 and 97, each threshold
       less the synchroniser's latency of three reference cycles, and the
       reference domain reads the loaded code back from the tick register.
     - The logic bench in the same run: the 80 searches at 10.05, 10.15, 10.25 and 10.35 ms, 20 phases each, ended within one code of the exact code (48 on it), within 1.2 % of 10 ms, in 12 periods; the four threshold crossings 1 us either side of the tick kept or dropped the bit as the tick saw it.
   * - D5
     - A 100 ms stall limit rejects legal range trials of up to about 2.2 s
       for parts that land at rng 7.
     - Serious
     - Range trials and the wait for the first tick run to the 16-bit count
       (6.55 s); fine trials and the closing period keep 100 ms.
     - The logic bench in the same run: the twelve parts landing at rng 6 and 7 ended with fail low within 2.8 % of 10 ms; with no tick, the wait and the range step raised done and fail after 6,553.7 ms, the fine search and the closing period after 100.2 and 100.3 ms.
