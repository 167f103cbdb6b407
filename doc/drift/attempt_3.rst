.. ==============================================================================
.. attempt_3.rst    Drift attempt 3, a trip point rising with temperature
.. ==============================================================================

=========================================================
Drift attempt 3: a trip point that rises with temperature
=========================================================

1. Change
=========

A constant stage time needs a trip point that follows the node voltage that
the charging current reaches in a fixed time. A rise of about 5 mV/C needs a
load current that rises much faster than the input device's, and in this kit
only the off PMOS does (162 times from 0 to 70 C). The threshold inverter's
reference became one off pfet_01v8 0.84/0.15 with its gate on its source, and
its input sat on four NMOS diodes, all nfet_01v8 32/1, for five drops of
about 1 mV/C each. The charging path was left as in attempt 2. The netlist
was built and simulated in scratch runs and was never committed, because it
did not work at four corners.

2. Computed box
===============

Before it was built, the required trip point was computed from attempt 1's DC
sweeps at tt (range 3, TC code 0) for a 0.35 V trip point at 27 C. The table
below gives it.

=========== ===== ===== ===== ===== ===== =====
Temperature 0 C   15 C  27 C  40 C  55 C  70 C
=========== ===== ===== ===== ===== ===== =====
Trip (V)    0.226 0.293 0.350 0.414 0.491 0.569
=========== ===== ===== ===== ===== ===== =====

The curve is convex, 4.5 mV/C at the cold end and 5.2 mV/C at the hot end. A
straight line through its ends predicts a box of 669 ppm/C for the charging
path alone, and its bow from the least-squares line is 4.9 mV. Scratch DC
sweeps of the diode stack at tt gave 2.1, 2.9 to 3.2, 4.3 and 4.2 to
5.2 mV/C over 0 to 70 C for two to five drops, each slope falling towards
70 C.

3. Measured box
===============

Built, the DC trip point at tt was 0.307, 0.407, 0.467, 0.521, 0.570 and
0.600 V from 0 to 70 C, 6.7 mV/C at the cold end and 2.0 mV/C at the hot end,
the opposite curvature to the one required. The table below gives the box
bench's result at each corner, schematic, 1.8 V, from the run folders named.

====== =================================================== ====================
Corner Result                                              Run
====== =================================================== ====================
tt     41,679 ppm/C measured (7,861 ppm/C DC step),        build/sim/box-a3-tt
       range 0, stage 2.82, 0.864 and 0.299 ms at 0, 27
       and 70 C
ss     DC trip point 0.054 V at 27 C, no range tripped     build/sim/box-a3-ss
ff     DC trip point 0.89 V at 0 C, 0.98 V at 27 C, none   build/sim/box-a3-ff
       at 70 C
sf     inverter output already low with the node at 0 V    build/sim/box-a3-sf
fs     inverter output still high with the node at 1.0 V   build/sim/box-a3-fs
====== =================================================== ====================

With two drops the trip point at 27 C spanned 0.07 to 0.62 V over the
corners, and with three 0.15 to 0.83 V with none at sf. A reference of the
native stack and one off PMOS in parallel rose at most 1.8 mV/C at tt and
tripped at 0.94 V or not at all at fs (scratch DC sweeps).

4. Cause of the miss
====================

An off PMOS spreads more against an NMOS over the process corners than it
rises over 0 to 70 C, so the drops that add the rise multiply the spread too,
and the inverter does not trip at ss, ff, sf and fs. At tt the stage ended at
27 and 70 C before the DC ramp reached the trip point, most likely because the
diode stack's nodes at tens of pA lag the ramp, and at 0 C the slew dominated.
A stage that does not trip stops the ring, so attempt 3 loses every row at
four corners. It is not kept, and the ring is back at attempt 2.
