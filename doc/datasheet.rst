=====================================
Wake-up timer, SKY130, datasheet
=====================================

.. ==============================================================================
.. datasheet.rst    Wake-up timer datasheet, first draft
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

The figures below come from the clean-clone CI run on commit be424e5 (signoff
run, kind models), except where another run is named. The view column gives
what was simulated. Extracted means that the ring is Magic's extraction of
layout/ring.py and that the handoff, start-up and output buffer are their
schematics, as only the ring is drawn. Rows on the real-number model and on the
trim engine's logic are not built yet and are printed as not yet measured.

The table below lists every row of the specification's locked limits with the
project's own trip-point row at its end.

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 10 30

   * - Row
     - Limit
     - Figure at each corner
     - View
     - Run
   * - function_typical
     - at most 4 %
     - tt 0.91 % (tc 0, rng 2, fc 72)
     - extracted
     - trim bench, CI on be424e5
   * - period_trimmed
     - at most 4 %
     - 0.004 to 0.91 % over the five corners, tt 0.91 %, sf 0.0094 %,
       engine fail low at every corner
     - extracted
     - trim bench, CI on be424e5
   * - core_current
     - at most 10 nA
     - tt 3.72 nA (tc 0, rng 2, fc 72)
     - extracted
     - current bench, CI on be424e5
   * - drift
     - at most 1500 ppm/C
     - **Not met.** tt 40,878, ss_cold 42,065, ff_hot 30,807, sf 24,685,
       fs 48,308 ppm/C. Out of reach, see below.
     - extracted
     - trim bench, CI on be424e5
   * - drift_stretch
     - at most 700 ppm/C (stretch)
     - Not met, with the figures of drift
     - extracted
     - trim bench, CI on be424e5
   * - supply_change
     - at most 12 %
     - 0.042 to 0.43 % over the five corners, tt 0.389 %
     - extracted
     - trim bench, CI on be424e5
   * - charge_per_cycle
     - at least 300 fC
     - 3261 (ff_hot) to 7232 fC
     - extracted
     - trim bench, CI on be424e5
   * - array_span
     - at least 8
     - 11.7 to 12.5 over the five corners
     - extracted
     - array bench, CI on be424e5
   * - startup_one_hot
     - exactly 1 stage
     - 1 at every corner
     - extracted
     - start-up bench, CI on be424e5
   * - startup_first_tick
     - at most 2 periods
     - 0.64 (ss_cold) to 1.27 (ff_hot) periods
     - extracted
     - start-up bench, CI on be424e5
   * - jitter (estimate)
     - at most 500 ppm
     - tt 381, ss_cold 443, ff_hot 416, sf 356, fs 204 ppm
     - extracted
     - jitter bench, signoff sim at each corner on 2026-12-23 (design
       review B6), 204 to 443 ppm in CI on be424e5
   * - jitter_stretch (estimate)
     - at most 200 ppm (stretch)
     - Not met, with the figures of jitter
     - extracted
     - as jitter
   * - stage_mismatch
     - reported (stretch)
     - sigma over mean 11.1 % over 20 samples at tt, before trim
     - extracted
     - stage bench, CI on be424e5
   * - model_agreement
     - at most 3 %
     - not yet measured
     - model
     - none, the model is not built yet
   * - logic_bench
     - 0 failures
     - not yet measured
     - logic
     - none, the bench is not built yet
   * - logic_reset
     - 0 unknown outputs
     - not yet measured
     - logic
     - none, the reset test is not built yet
   * - logic_route
     - 0 violations
     - not yet measured
     - logic
     - none, the flow is not built yet
   * - logic_setup_slack
     - at least 0 ns
     - not yet measured
     - logic
     - none, the flow is not built yet
   * - logic_hold_slack
     - at least 0 ns
     - not yet measured
     - logic
     - none, the flow is not built yet
   * - trip_supply_slope (own row)
     - within 0.08 V/V
     - 0 to -0.029 V/V
     - extracted
     - unit bench, CI on be424e5

The jitter figures are estimates from .noise of the charging node and of the
threshold inverter, referred through the ramp's slope, because ngspice has no
periodic noise analysis and its devices are silent in transient.

The drift row is not met and is marked out of reach in the locked limits. In
the kit's models neither the native at zero gate-source voltage nor the off
PMOS falls with temperature at any corner, so no TC ratio of the specified
charging path can flatten the period. Three attempts were recorded (the
specified sum at the flattest TC code, a trip point lowered from 0.70 to
0.35 V, and a trip point that rises with temperature). The second gave the best
figure and was kept. The TC sweep picks code 0 at every corner.

5. Trim procedure
=================

Every part is trimmed once at the production test, in three steps:

1. The TC code is chosen first. The range step is replayed on one stage at
   fc 127 and 27 C, one stage's charge time is measured at every TC code at
   0 C and at 70 C at that range and fc 64, and the code whose charge time
   changes least is kept. The range step is repeated at the kept code until
   it returns the range that the sweep ran at.
2. The trim engine searches the range and frequency codes at 27 C on the whole
   timer, counting clk_ref over one ring period per trial. It first searches
   the three range bits from rng 4 with fc 127, keeping a bit while the count
   stays at 110 or more, and then each fc bit from the MSB, clearing it again
   if the count exceeds 100.
3. The engine counts one closing period at the chosen codes and asserts done.
   It asserts fail beside done if a fine-search trial ended on the saturated
   count (255) or if the closing count lies outside 96 to 104. No code is
   fused while fail is high.

The search takes at most 24 ring periods. The chosen tc, rng and fc are then
fused. ``make production-trim`` runs these steps at every process corner with
benches/production.py, which uses the trim bench's own functions, and writes
the table below. In that run the search took 25 to 31 minutes a corner, with
four corners run at a time.

.. include:: production_trim.rst

6. Area
=======

The ring is drawn by layout/ring.py with klayout.db from the kit's layers. Its
five stages are matched and placed in one orientation, and each binary weight
is one sized cap_mim_m3_1. The drawn size printed by ``make layout`` is 781.8 by
200.8 um (one stage 144.3 by 201.1 um), and signoff/ring.toml reports
ring.area_um2 as 156,580 um² in the CI run on be424e5. The handoff, start-up
block, output buffer and trim engine are not drawn yet, so the macro's total
area is not yet known.

7. Typical curves
=================

The curves are drawn by ``make plots`` (doc/plots.py, with matplotlib) from the
trim bench's results of ``make signoff``, at the codes trimmed at each corner
on the extracted ring. They are not drawn in this draft, as no CI run of the
present commit has been made.

The first figure gives the period against temperature from the trim bench's box
runs at 0, 15, 27, 40, 55 and 70 C.

.. image:: period_temperature.png

The second figure gives the period change from its value at 1.8 V, from the
trim bench's supply runs at 27 C.

.. image:: period_supply.png

The third figure gives one stage's charging node and threshold inverter output
from release to trip at tt and 27 C, from the trim bench's trip-point run.

.. image:: stage_ramp.png

The Allan deviation from 1 s to 1 hour is drawn on the real-number model by the
model's own make target, which is not built yet. Its figure goes here.
