.. ==============================================================================
.. attempt_1.rst    Drift attempt 1, the specified charging sum
.. ==============================================================================

==========================================================
Drift attempt 1: the specified sum at the flattest TC code
==========================================================

1. Change
=========

Attempt 1 is the first build of the ring (spice/ring.spice as it stood before
commit 079722f). Each stage charges its node through a range of five
nfet_03v3_nvt 0.42/0.9 devices in series with their gates on the stack's
source, beside TC segments of 1, 2, 4 and 8 off pfet_01v8 0.84/0.15 units.
The threshold inverter's input is an nfet_01v8 0.42/1 on two 0.42/1 NMOS
diodes, loaded by a 1:1 mirror of a native reference with its gate at vss,
which puts the DC trip point at about 0.70 V at tt. TC code 0 is the flattest
at every corner, because the PMOS segments rise faster with temperature than
the natives.

2. Computed box
===============

No box was computed from device currents before the first build. Single
devices at 1 V of drain bias had shown that every branch of the specified path
rises with temperature (the native 4.7 to 21.7 times and the off PMOS 162
times from 0 to 70 C), so a positive sum of them could not be flat. The first
computed box is the DC step of the box bench (``benches/box.py``), which
integrates the charging path's DC node currents of the built stage up to the
DC trip point at 0, 15, 27, 40, 55 and 70 C.

3. Measured box
===============

The table below gives the one-stage box over 0 to 70 C at fc 64 and the range
nearest a 2 ms stage at 27 C, schematic, 1.8 V. Both figures come from the box
bench run at each corner on attempt 1's netlist with the header that signoff
wrote for that corner, in the run folders named.

====== ===== ==== ============ ============ ====================
Corner Range TC   Computed     Measured     Run
                  (ppm/C)      (ppm/C)
====== ===== ==== ============ ============ ====================
tt     3     0    33,381       43,651       build/hand/box-a1-tt
ss     5     0    27,955       47,754       build/hand/box-a1-ss
ff     0     0    35,330       40,957       build/hand/box-a1-ff
sf     0     0    29,812       35,235       build/hand/box-a1-sf
fs     7     0    23,614       54,527       build/hand/box-a1-fs
====== ===== ==== ============ ============ ====================

At tt the stage time fell from 6.96 ms at 0 C to 0.50 ms at 70 C, a ratio of
14, against the 1.1 that 1500 ppm/C allows.

4. Cause of the miss
====================

Both branches of the charging path rise with temperature at every corner, so
no TC ratio between them flattens the period. The native's rise is made
steeper by its body effect, since its source is the charging node and is
lifted to the 0.70 V trip point (21.7 times from 0 to 70 C at 0.7 V against
4.7 times at vss). The transient box runs 5,000 to 31,000 ppm/C above the DC
step, because near the trip point the pA-biased inverter slews for a large
share of the stage, and that share also shortens with temperature.
