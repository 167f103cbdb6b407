.. ==============================================================================
.. attempt_2.rst    Drift attempt 2, a lower trip point
.. ==============================================================================

=======================================
Drift attempt 2: a lower trip point
=======================================

1. Change
=========

The trip point was lowered from 0.70 V to 0.35 V at tt, so that the native's
source is lifted less and its body effect adds less to its rise with
temperature. The threshold inverter's input now sits on one NMOS diode
instead of two, both nfet_01v8 2.2/1, five times wider than in attempt 1
(commit 079722f). The frequency array was later scaled 3.5 times for the
lower trip point (commit c74b32d). Attempt 2 is the present design.

2. Computed box
===============

Before it was built, the box was computed from attempt 1's DC node sweeps
with the trip point held at 0.35 V at every temperature, at attempt 1's range
and TC code 0. The table below gives that prediction and, once built, the box
bench's DC step and its DC trip point at 27 C, schematic, 1.8 V.

====== ============ ===== ============ ============
Corner Predicted    Range DC step      Trip at
       (ppm/C)            (ppm/C)      27 C (V)
====== ============ ===== ============ ============
tt     29,675       0     37,829       0.354
ss     32,401       3     33,113       0.290
ff     26,819       0     28,210       0.414
sf     21,378       0     23,472       0.446
fs     37,760       4     28,865       0.257
====== ============ ===== ============ ============

3. Measured box
===============

The table below gives the measured one-stage box on the schematic at 1.8 V
(box bench transient step), and the box of the whole trimmed timer on the
extracted ring over 0, 15, 27, 40, 55 and 70 C at each corner's trimmed codes
(trim bench, drift row). The one-stage runs are the box bench's run folders
named. The whole-timer figures come from the clean-clone CI run on commit
be424e5. The later CI runs on commits f4a1786, d0d8c6a and b7a6d1f gave the
same figures.

====== ============ ===================== ============ ==============
Corner One stage    One-stage run         Whole timer  Whole-timer
       (ppm/C)                            (ppm/C)      corner
====== ============ ===================== ============ ==============
tt     46,544       build/sim/box-a2r-tt  40,878       tt
ss     47,803       build/sim/box-a2-ss   42,065       ss_cold
ff     36,082       build/sim/box-a2-ff   30,807       ff_hot
sf     30,473       build/sim/box-a2-sf   24,685       sf
fs     49,629       build/sim/box-a2-fs   48,308       fs
====== ============ ===================== ============ ==============

The worst one-stage box fell from 54,527 to 49,629 ppm/C (fs), and ff, sf and
fs improved by 9 to 14 %. tt became worse, because half the charge per cycle
halves the current for a 2 ms stage and moves tt from range 3 to range 0,
whose 0.42 um model bin rises more steeply with temperature. Attempt 2 meets
the jitter row at every corner and loses no other row, so it is kept, and its
whole-timer figures are the drift row's best.

4. Cause of the miss
====================

A lower trip point removes only part of the native's body effect. At 0.35 V
the native still rises about 10 times from 0 to 70 C, and the off PMOS 162
times, so the sum still rises with temperature and no TC code flattens it.
The threshold inverter's slew, which shortens with temperature, is still most
of the stage time at ss and fs.

5. Other rows
=============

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
