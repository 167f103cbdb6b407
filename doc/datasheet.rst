=====================================
Wake-up timer, SKY130, datasheet
=====================================

.. ==============================================================================
.. datasheet.rst    Wake-up timer datasheet
.. ==============================================================================

1. Description
==============

The wake-up timer is an always-on hard macro for the ship and sleep modes of a
power-management chip. It delivers a 10.00 ms tick from the 1.8 V always-on
rail at a few nanoamperes, and it is trimmed in production for period and
temperature coefficient.

The timer is a five-stage leakage-charged ring in the multi-stage gate-leakage
timer style. One stage charges its cap_mim_m3_1 array at a time while the other
four are held discharged. The charging path of a stage is a set of long-channel
nfet_03v3_nvt stacks with their gates on their sources, beside off pfet_01v8
segments. When the node reaches the trip point of a current-starved threshold
inverter, a boost drives it to the rail, the next stage is released, and this
stage is discharged. The tick rises when stage 4 starts charging, so one period
is five stage times.

Four code inputs set the period. The TC code (tc[3:0]) sets the
native-to-PMOS width ratio, the range code (rng[2:0]) selects 1 to 128 charging
units, and the frequency code (fc[6:0]) switches a binary capacitor array. The
codes are found by the production trim of section 5 and held by fuses.

::

             tc[3:0]  rng[2:0]  fc[6:0]
                |        |         |
        +-------v--------v---------v---------------------------+
        | ring                                                 |
        |  stage 0 -> stage 1 -> stage 2 -> stage 3 -> stage 4 |
        +----+-------------------------------------------+-----+
     trip[4:0]|                                    en[4:0]|
        +-----v-------------------------------------------+-----+
        | handoff: five set-reset latches, empty-ring restart   |
        +-----^---------------------------------------------+---+
              | por                                    en4  |
        +-----+-----+                                 +-----v-----+
        | startup   |                                 | outbuf    |---> tick
        +-----------+                                 +-----------+

The start-up block gives a power-on pulse that sets latch 0 and clears the
others, so exactly one stage charges after power-up. The handoff restores a
single token if the ring is ever empty or holds two. The output buffer restores
the tick to full swing with no crowbar current.

2. Pins
=======

The table below lists the pins of the timer macro (subcircuit timer).

==========  =========  ===========================================================
Pin         Direction  Function
==========  =========  ===========================================================
vdd         supply     Always-on rail, 1.8 V
vss         supply     Ground
tc[3:0]     input      TC code, native-to-PMOS width ratio
rng[2:0]    input      Range code, 1 to 128 charging units
fc[6:0]     input      Frequency code, binary capacitor array
tick        output     Tick, rises once a period, full swing into 50 fF
==========  =========  ===========================================================

The trim engine is a separate block of sky130_fd_sc_hd cells that is used at
the production test. Its pins are listed in the table below.

==========  =========  ===========================================================
Pin         Direction  Function
==========  =========  ===========================================================
clk_ref     input      Tester reference, 10 kHz
rst_n       input      Reset, active low
start       input      Starts a search
tick        input      Tick of the timer
rng[2:0]    output     Range code under trial, then the result
fc[6:0]     output     Frequency code under trial, then the result
done        output     Asserted when the search and its closing count are over
fail        output     Asserted beside done when no code is fit for fusing
==========  =========  ===========================================================

3. Operating conditions
=======================

The table below gives the conditions under which the characteristics of
section 4 are specified.

=====================  =====  =====  =====  =====
Parameter              Min    Typ    Max    Unit
=====================  =====  =====  =====  =====
Supply voltage         1.71   1.80   1.89   V
Temperature            0      27     70     C
Load on tick                  50            fF
Reference clock, trim         10            kHz
=====================  =====  =====  =====  =====

The characteristics are simulated at the five corners in the table below. The
trim rows are taken at 27 C and 1.8 V at each process corner, and the other
rows at the corner's own supply and temperature.

=======  =======  ======  ====  ==================
Corner   Process  Supply  Temp  Resistors and caps
=======  =======  ======  ====  ==================
tt       tt       1.80 V  27 C  typical
ss_cold  ss       1.71 V  0 C   high
ff_hot   ff       1.89 V  70 C  low
sf       sf       1.80 V  27 C  typical
fs       fs       1.80 V  27 C  typical
=======  =======  ======  ====  ==================


4. Characteristics
==================

Every figure below comes from one clean-clone CI run on commit c28ed37 of
2026-12-25 on two cores (``taskset -c 0,1 bash .ci/run``, signoff run of kind
models, which judged every row and planted fault). ``signoff sim`` of each
bench at every corner on the same ring gave the same figures, and the unit
bench's table in section 4.1 comes from such a run. The jitter rows and
section 4.4 come from ``signoff sim`` of the jitter bench at every corner on
commit cf8e2b4, which ends the ramp before the boost's step (failures 52). Extracted means that the
ring is Magic's extraction of layout/ring.py and that the handoff, start-up
and output buffer are their schematics, as only the ring is drawn; signoff
prints such rows as met on the schematic, since part of the netlist is a
schematic. The model row compares the real-number model with ring periods on
the extracted ring at the same corner. The logic rows come from Icarus and
from the stock OpenROAD flow, on which no process corner bears, so they are
printed under tt.

The table below lists every row of the specification's locked limits, with the
project's own trip-point and array rows at its end. A blank cell is a corner
that the row does not name. Percentages are errors or changes of the period,
and function_typical and period_trimmed are the error from 10.00 ms after both
trims.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 9 9 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - View
   * - function_typical
     - at most 4 %
     - 0.436
     -
     -
     -
     -
     - extracted
   * - period_trimmed
     - at most 4 %
     - 0.436
     - 0.432
     - 0.277
     - 0.131
     - 0.514
     - extracted
   * - core_current
     - at most 10 nA
     - 4.79
     -
     -
     -
     -
     - extracted
   * - drift (**not met**, out of reach)
     - at most 1500 ppm/C
     - 38,072
     - 45,844
     - 28,580
     - 22,820
     - 46,527
     - extracted
   * - drift_stretch (not met)
     - at most 700 ppm/C (stretch)
     - 38,072
     - 45,844
     - 28,580
     - 22,820
     - 46,527
     - extracted
   * - supply_change
     - at most 12 %
     - 0.840
     - 1.000
     - 0.357
     - 0.272
     - 0.947
     - extracted
   * - charge_per_cycle
     - at least 300 fC
     - 7,489
     - 2,904
     - 3,806
     - 8,144
     - 6,418
     - extracted
   * - array_span
     - at least 8
     - 11.51
     - 11.92
     - 10.98
     - 11.56
     - 11.53
     - extracted
   * - startup_one_hot
     - exactly 1 stage
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - startup_first_tick
     - at most 2 periods
     - 0.68
     - 0.60
     - 1.45
     - 0.95
     - 0.70
     - extracted
   * - jitter
     - at most 500 ppm (estimate)
     - 392
     - 361
     - 324
     - 305
     - 234
     - extracted
   * - jitter_stretch (not met)
     - at most 200 ppm (stretch, estimate)
     - 392
     - 361
     - 324
     - 305
     - 234
     - extracted
   * - stage_mismatch
     - reported (stretch), sigma/mean
     - 15.3 % (20 samples)
     -
     -
     -
     -
     - extracted
   * - model_agreement
     - at most 3 %
     - 0.88
     - 0.57
     - 0.97
     - 0.68
     - 0.34
     - model against extracted
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     -
     -
     - RTL on the model
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     -
     -
     - RTL
   * - logic_route
     - 0 violations
     - 0
     -
     -
     -
     -
     - routed engine
   * - logic_setup_slack
     - at least 0 ns
     - 16.94
     -
     -
     -
     -
     - routed engine, slow
   * - logic_hold_slack
     - at least 0 ns
     - 0.21
     -
     -
     -
     -
     - routed engine, fast
   * - trip_supply_slope
     - within 0.08 V/V (own row)
     - -0.028
     - -0.001
     - -0.000
     - -0.000
     - -0.000
     - extracted
   * - array_dnl
     - at most 1 LSB (own row)
     - 0.57
     - 0.41
     - 0.75
     - 0.57
     - 0.57
     - extracted

The drift row is not met, and the locked limits mark it out of reach with its
analysis and three attempts. In the kit's models neither the native at zero
gate-source voltage nor the off PMOS falls with temperature at any corner, so
no TC ratio of the specified charging path can flatten the period. The three
recorded attempts were the specified sum at the flattest TC code, a trip point
lowered from 0.70 to 0.35 V, and a trip point that rises with temperature. The
second gave the best figure and was kept. The TC sweep picks code 0 at every
corner, and the period falls from about 30 ms at 0 C to about 2.8 ms at 70 C at
tt (section 8). The stretch rows of drift and jitter are not met and gate
nothing.

The jitter figures are estimates, because ngspice has no periodic noise
analysis and its devices are silent in transient. The jitter bench runs each
corner at the codes that the trim bench chose at its process
(benches/trimmed_codes.toml), at the corner's own supply and temperature, and
assumes a record of 1000 periods, so its flicker integrals start at
1 / (1000 periods). Section 4.4 gives the method and its parts.

The trim engine searched at every corner in 12 periods and raised no fail. It
chose tc 0 at every corner, and rng and fc of 2 and 109 at tt, 3 and 34 at
ss_cold, 0 and 50 at ff_hot, 0 and 103 at sf, and 5 and 101 at fs. The flow's
worst setup path is the crossing from the reference domain into the
tick-clocked code register, which flow/trim_engine.sdc bounds at 20 ns; the
reference clock itself runs at 10 kHz.

4.1 Charging path
-----------------

The table below was recorded from ``signoff sim -j 5 signoff/timer.toml unit``
at every corner on commit 66a9a54 (extracted ring, the same figures that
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
     - 0.342 / 0.342 / 0.352
     - 23.8 / 27.3
     - 5.25 / 7.09
     - 0.889 / 0.707
     - no
   * - ss_cold
     - 0.277 / 0.277 / 0.282
     - 7.03 / 7.32
     - 1.65 / 1.82
     - 9.87 / 9.70
     - no
   * - ff_hot
     - 0.397 / 0.402 / 0.407
     - 66.3 / 103.8
     - 14.9 / 32.3
     - 0.106 / 0.028
     - no
   * - sf
     - 0.422 / 0.427 / 0.432
     - 125.0 / 125.1
     - 30.2 / 30.3
     - 0.169 / 0.173
     - no
   * - fs
     - 0.262 / 0.262 / 0.267
     - 2.68 / 24.5
     - 0.63 / 15.3
     - 5.99 / 0.497
     - no

At 90 % of the trip point, from 0 to 70 C, the native branch rises 7.8 times
at tt (2.04 to 15.9 nA) and the PMOS branch 93 times (0.23 to 21.7 nA). No
branch falls with temperature at any corner, which is why the drift row is out
of reach.

4.2 Mismatch against the trim range
-----------------------------------

The stage bench's 20 samples at tt gave a charge-time sigma over mean of
15.3 % on the extracted ring in the run of section 4. Three sigma is about
46 %. The ring's period is the sum of five stage times, so stage-to-stage
mismatch averages down, and what remains is trimmed as one period. Each range
step is 1.4 to 2.9 times in period at tt, and fc 32 to 127 covers 3.4 to 1, so
a period that is 46 % long or short still lands in the array one range away.

4.3 Corner crossings
--------------------

The crossings that the specification's ranges allow were run outside CI with
``make crossings`` (benches/crossings.toml, extracted ring, recorded on commit
c28ed37): the array bench, the shortest of the ring, and the start-up bench,
the shortest of the handoff, start-up and output buffer. ss at 0 C and 1.71 V
is the ss_cold corner, which CI runs. The table below gives the results.

==================================  ==========  ======================================
Crossing                            Array span  Start-up: charging stages, first tick
==================================  ==========  ======================================
ff, 70 C, 1.71 V                    10.98       1, 1.49 periods
ss, 0 C, 1.71 V, res and cap low    11.17       1, 0.60 periods
ff, 70 C, 1.89 V, res and cap high  11.75       1, 1.51 periods
==================================  ==========  ======================================

At ss with the passives low the start-up bench first lost a handoff with
chgtol 1e-16. The cause was numerical, and chgtol is now 1e-17 (failures 31
and 34). The trim, current and jitter benches were not run at the crossings.

4.4 Jitter estimate
-------------------

A transient of stage 0, released from its held state at the trimmed codes,
gives the stage time, the node's voltage at the last time step before the
trip's edge (the boost lifts the node within that edge's step) and the
threshold inverter's decision window, which runs from the node's crossing of
the DC trip point to that step. The charging path's current noise comes from .noise
at 16 node voltages along the ramp up to the trip, with the inverter's output
held high so that the boost stays off. A noise charge at node voltage V moves
the trip by dq / I(V), so the white part is the integral of S C dV / (2 I^3)
and the flicker part is seen through the window of one stage time. The
inverter's input noise comes from .noise at its DC trip point, is averaged
over the decision window (the integral of S(f) sinc^2(pi f tau)) and is
turned into time by the node's mean slope in the window. The five stages add
in power. The table below gives the parts at each corner (extracted, from
the jitter bench run of section 4 on commit cf8e2b4).

=======  =========  =========  =======  ==========  ========  ===========  =====  =======  ========  ======
Corner   rng, fc    Stage      DC trip  Node at     Window    Slope in     Path   Path     Inverter  Period
                    time (ms)  (V)      trip (V)    (ms)      window       white  flicker  (ppm)     (ppm)
                                                              (V/s)        (ppm)  (ppm)
=======  =========  =========  =======  ==========  ========  ===========  =====  =======  ========  ======
tt       2, 109     2.011      0.348    0.420       0.737     98           71     318      218       392
ss_cold  3, 34      6.860      0.281    0.423       4.473     32           123    328      88        361
ff_hot   0, 50      0.732      0.413    0.439       0.088     300          76     96       300       324
sf       0, 103     2.004      0.429    0.461       0.296     109          53     109      280       305
fs       5, 101     1.994      0.266    0.421       1.241     124          74     186      122       234
=======  =========  =========  =======  ==========  ========  ===========  =====  =======  ========  ======

Sixteen slices of the threshold inverter carry 16 times the reference's unit
current at the same trip point, so the decision takes 0.09 to 4.5 ms and the
inverter's part is 88 to 300 ppm. The charging path's flicker noise, from the
native stacks, is the larger part at tt and ss_cold.

5. Trim procedure
=================

Every part is trimmed once at the production test, in three steps:

1. The TC code is chosen first. The range step is replayed on one stage at
   fc 127 and 27 C, one stage's charge time is measured at every TC code at
   0 C and at 70 C at that range and fc 64, and the code whose charge time
   changes least is kept. The range step is repeated at the kept code until
   it returns the range that the sweep ran at.
2. The trim engine searches the range and frequency codes at 27 C on the whole
   timer, counting clk_ref (10 kHz) over one ring period a trial. Each
   trial's code is loaded at the tick edge into a register clocked by the
   tick, so the counted period runs wholly on that code, and the reference
   domain reads the loaded code back from that register after the
   synchronised tick. The search starts at rng 4 and fc 127, keeps each of
   the three range bits while the period is 11.0 ms or longer, and then
   each fc bit from the MSB while it stays at 10.0 ms or shorter. The
   decision compares the live count with each threshold less the
   synchroniser's fixed latency of three reference cycles (107 and 97).
3. The engine counts one closing period at the chosen codes and asserts done.
   It asserts fail beside done if the closing count lies outside 96 to 104,
   or if no tick comes within 100 ms in a fine trial or the closing period,
   or within 6.55 s (the 16-bit count) in a range trial or before the first
   tick. No code is fused while fail is high.

A search takes at most 12 ring periods: the wait for the first tick, three
range trials, seven fine trials and the closing period. The chosen tc, rng
and fc are then fused. ``make production-trim`` runs these steps at every
process corner with benches/production.py, which uses the trim bench's own
functions, and writes the table below. It chose the same codes as the trim
bench's searches in the CI run of section 4.

.. include:: production_trim.rst

The trim engine's own testbench (benches/logic.py) runs the engine in Icarus
around the real-number model with the five corners' parameters and checks
that every search ends within 12 periods. Its cases are: a case landing on
each of the eight ranges; trial periods of 10.05, 10.15, 10.25 and 10.35 ms
at 20 phases of the tick against clk_ref, each ending within one code of the
code that an exact period measurement would choose; counts that cross the
fine and the range threshold one reference cycle either side of the tick
edge; parts that land at rng 6 and 7 with range steps of 2.0 and 2.9 and
P(7, 127) of 11, 15, 40 and 119 ms, with fail low; a tick narrower than a
reference period; both supply ends; start toggled and raised again during a
search; and ticks that stop before the first tick, in the range step, in the
fine search, in the closing period, for one period, and before a restart,
each ending with done and fail high within its trial's limit. The reset test
asserts rst_n at start, in the range step and in the fine search, each held
and released between two ticks, and found no unknown bit on rng, fc, the
tick-clocked code register, done or fail. Its figures in the CI run are in
section 4.

6. Real-number model
====================

model/timer_model.sv gives the period against temperature, supply, the TC
code, the range and the frequency code. Each of the five stage times is

    Ts = C(fc) * integral from 0 to Vb of dV / I(V) + t_rest

where C(fc) = C0 + fc Cu comes from the array's AC admittance, I(V) is the
native branch times the range's units plus the TC code's share of the off
PMOS, each fitted from DC node sweeps over temperature and supply, and Vb is
the boost's onset. The rest of the stage, t_rest (the inverter's slew, the
boost and the handoff), is a power of C / I0(Vb), where I0 is the current at
tc 0, fitted from transients of one stage in the ring at two frequency codes
and three temperatures. The rest falls with the charging current faster than
with the node's C, so the current that the TC code adds enters t_rest with a
power of its own, fitted from transients at tc 15 (fc 32 and 127 at 27 C,
fc 127 at 70 C). A seeded
white term and a flicker term, eight first-order processes one decade apart
from 10 uHz, are sized from .noise of the charging path and the threshold
inverter. The parameters of each corner are in model/params, written by
``make model-params`` from the model bench's own sweeps at that corner.

The model bench compares the model with ring periods on the extracted ring at
six points: 27 C, 0 C and 70 C at the code that the model picks for 10 ms,
1.71 V at a second frequency code, 1.89 V at the picked code, and 27 C at the
picked code with tc 15. Each ring run starts from one forced token and stops
at the fifth handoff. The table below gives its largest error, the error at
tc 15 and the rest of the stage at the picked codes (model figures, from
the CI run of section 4).

=======  ===========  =============  ==============  ==============================
Corner   Error (%)    tc 15 (%)      t_rest (ms)     Codes (rng, fc, second fc)
=======  ===========  =============  ==============  ==============================
tt       0.88         -0.53          0.78            2, 109, 69
ss_cold  0.57         -0.16          1.14            4, 116, 76
ff_hot   0.97         -0.86          0.45            0, 51, 91
sf       0.68         -0.40          0.35            0, 103, 63
fs       0.34         -0.34          1.29            5, 102, 62
=======  ===========  =============  ==============  ==============================

The Allan deviation of the model's tick period at tt, 27 C and 1.8 V, with the
temperature held, is 293 to 339 ppm from 1 s to 1 hour over a 10 h record
(``make allan``, model figure, doc/allan.rst). The fitted flicker part sets
every point, and the white part alone would give 7.2 ppm at 1 s. A real part
is not held at one temperature, and 1 mK moves its period by 25 to 49 ppm.

7. Area
=======

The ring is drawn by layout/ring.py with klayout.db from the kit's layers. Its
five stages are matched and placed in one orientation, and each binary weight
is one sized cap_mim_m3_1. The sixteen slices of each threshold inverter sit in
one row, each input beside its diode, and the sixteen reference slices in the
shared block. The drawn size printed by ``make layout`` is 835.5 by 210.5 um
(one stage 144.3 by 210.7 um), and signoff/ring.toml reports ring.area_um2 as
175,860 um2 in the CI run of section 4, DRC and LVS clean. The handoff, start-up block, output buffer and trim engine
are not drawn, so the macro's total area is not known. The routed trim engine
fits a 120 by 120 um die in the flow.

8. Typical curves
=================

The curves are drawn by doc/plots.py (``make plots``) from the trim bench's
results in the CI run of section 4, at the codes trimmed at each corner, on
the extracted ring.

The first figure gives the period against temperature from the trim bench's
box runs at 0, 15, 27, 40, 55 and 70 C.

.. image:: period_temperature.png

The second figure gives the period change from its value at 1.8 V, from the
trim bench's supply runs at 27 C.

.. image:: period_supply.png

The third figure gives one stage's charging node and threshold inverter output
from release to trip at tt and 27 C, from the trim bench's trip-point run.

.. image:: stage_ramp.png

The fourth figure gives the model's Allan deviation (``make allan``, model
figure).

.. image:: allan.png

9. Sign-off
===========

``make test`` runs the measurement tests and ``signoff run`` on
signoff/timer.toml and signoff/ring.toml; signoff judges every row at every
corner it names and every planted fault. The drift row stands on
signoff/pending as out of reach, with the three recorded attempts that the
locked limits name (doc/drift/attempt_1.rst to attempt_3.rst), so the
timer's configuration ends SIGNOFF OPEN and the ring's SIGNOFF PASS. Only a
last line of SIGNOFF PASS is signed off.
