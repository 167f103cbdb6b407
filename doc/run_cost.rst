=========================
Wake-up timer run cost
=========================

.. ==============================================================================
.. run_cost.rst    CPU and wall time of each CI run
.. ==============================================================================

1. Method
=========

Each CI run below is a whole ``.ci/run`` on a clean clone beside a copy of
the shared folder, with an empty HOME. The whole run's wall and CPU time come
from ``time`` or ``/usr/bin/time`` of ``.ci/run``. A bench's CPU time is the
sum over its simulator processes at one corner, read from /proc every one or
two seconds with each process's run folder, and the slowest corner is the one
with the most CPU. The spec and faults checks are signoff's own phases, given
in wall time. A run whose benches were not read gives its totals only.

The aims are 30 minutes for a CI run on eight cores, 10 minutes for ``make
trim`` at tt, and on two cores 110 minutes and 160 CPU minutes, within the
120 minutes that a two-core CI machine allows.

2. CI runs
==========

2.1 Commit 76d455c, eight cores
-------------------------------

The first run with the extracted ring in every whole-timer bench, on
2026-12-23, took 2,117 s. Up to 20 ngspice runs shared the eight cores, and
the times below are wall times of each bench at its slowest corner, as CPU
time was not read.

=====================  ==============  ==========
Bench or phase         Slowest corner  Wall (s)
=====================  ==============  ==========
trim                   fs              1,874
trim, search alone     fs              1,504
startup                ss_cold         216
current                tt              144
unit                   ss_cold         47
jitter                 any             under 20
array                  any             a few
spec check                             1,877
faults check                           224
=====================  ==============  ==========

``make trim`` took 1,725 s at tt (``signoff sim``, with the crossings running
beside it).

2.2 Commit 3897c51, eight cores
-------------------------------

The last run before the cut of finding C3 (Sparse, box and supply runs from
power-up) took 56 minutes 17 seconds and 19,927 CPU s (332 CPU minutes), with
short experiments beside it on the same cores.

=======================================  ==============  =========
Bench or phase                           Slowest corner  CPU (s)
=======================================  ==============  =========
trim                                     fs              3,741
trim, search alone                       ss_cold         2,176
trim, one box or supply run, largest     any             243
trim, eight box and supply runs          fs              1,559
startup                                  ss_cold         336
current                                  tt              231
stage, 20 samples                        tt              90
unit                                     ss_cold         41
jitter                                   fs              12
array                                    ss_cold         5
fault startup_cap_unit, five corners                     1,148
=======================================  ==============  =========

2.3 Commit be424e5, eight cores
-------------------------------

The run after the cut of finding C3 (KLU on every whole-ring run, box and
supply runs from a released stage 4, the period from the engine's closing
count) took 33 minutes 50 seconds and 11,721 CPU s (195 CPU minutes), alone on
the machine. Every row kept its figure within its own resolution, and the
search at sf landed one code away (fc 86 against 87).

=======================================  ==============  =========
Bench or phase                           Slowest corner  CPU (s)
=======================================  ==============  =========
trim                                     fs              2,118
trim, search alone                       fs              1,528
trim, one box or supply run, largest     any             77
trim, eight box and supply runs          fs              551
startup                                  ss_cold         236
current                                  tt              161
stage, 20 samples                        tt              90
unit                                     ss_cold         35
jitter                                   fs              12
array                                    ss_cold         3
fault startup_cap_unit, five corners                     819
spec check (wall)                                        1,774
faults check (wall)                                      249
=======================================  ==============  =========

A second run of the same simulations on commit f47fe08 took 38 minutes
33 seconds and 12,690 CPU s (211 CPU minutes). Each bench was about a tenth
slower with nothing else on the machine, the search at ss_cold 1,712 CPU s and
the trim bench at fs 2,248 CPU s.

2.4 Commit f4a1786, eight cores
-------------------------------

The first run with the model, logic and flow benches and their faults took
58 minutes and 286 CPU minutes. For its first 25 minutes it shared the
machine with about three cores of other runs, and it ended on the model
fault's crash (failures 42), before signoff/ring.toml. Only the new benches
were read.

==========================================  ==============  ==============
Bench or phase                              Slowest corner  CPU (s)
==========================================  ==============  ==============
model                                       ff_hot          815
model, five corners                                         3,529
fault cap_bit_order on the model, a corner                  494 to 562
flow                                        slow and fast   133
logic                                                       a few
==========================================  ==============  ==============

2.5 Commit d0d8c6a, eight cores
-------------------------------

The run that passed with the model took 57 minutes 30 seconds and 285 CPU
minutes, alone on the machine. Its benches were not read. The table below
gives its phases from the build folder's file times.

=================================  ==========
Phase                              Wall (min)
=================================  ==========
spec check                         32
faults check                       25
of which the model fault           20
=================================  ==========

2.6 Commit b7a6d1f, eight cores
-------------------------------

The run with the model bench's decks three at a time and the capacitor fault
caught by array_dnl took 40 minutes 41 seconds and 270 CPU minutes, alone on
the machine.

=================================  ==============  =========  ===============
Bench or phase                     Slowest corner  CPU (s)    All corners (s)
=================================  ==============  =========  ===============
trim                               fs              2,008      9,127
model                              ff_hot          922        3,904
startup                            ss_cold         245        690
current                            tt              142        142
flow                               slow and fast   135        135
array, 128 codes                   ss_cold         124        347
stage, 20 samples                  tt              90         90
unit                               ss_cold         59         261
jitter                             sf              16         70
fault startup_cap_unit                             728
fault cap_bit_order                                354
spec check (wall)                                  1,998
faults check (wall)                                413
=================================  ==============  =========  ===============

``make trim`` on commit b9419e1, with the same code and alone on the
machine, took 23 minutes 0 seconds and 28 CPU minutes, of which the search
took 1,204 s.

2.7 Commit 79a38c7, two cores
-----------------------------

The first two-core run (``taskset -c 0,1``, CI=true), with the engine at one
period a trial, took 135 minutes 37 seconds and 15,704 CPU s (262 CPU
minutes). Inside each of signoff's two jobs the trim bench ran four
simulations and the model bench three, and from the 32nd to the 60th minute
two other ngspice runs shared the machine's other cores.

=================================  ==============  =========  ===============
Bench or phase                     Slowest corner  CPU (s)    All corners (s)
=================================  ==============  =========  ===============
trim                               ss_cold         1,764      8,252
trim, search alone                 ss_cold         1,061      4,840
trim, eight box and supply runs    ff_hot          645        3,069
model                              ss_cold         804        3,376
startup                            ss_cold         312        835
current                            tt              228        228
array, 128 codes                   ss_cold         169        474
stage, 20 samples                  tt              111        111
unit                               ss_cold         67         255
jitter                             fs              15         65
faults, three                                      1,442
spec check (wall)                                  7,105
faults check (wall)                                1,004
=================================  ==============  =========  ===============

A search took 24 to 27 ms a time point here, against 11.5 ms for the tt
search deck alone on a core (418.6 CPU s). The same searches at all five
corners with ``signoff sim -j 5`` on eight cores ran 36,332 (tt), 40,334
(ss_cold), 37,181 (ff_hot), 33,935 (sf) and 43,842 (fs) time points.

2.8 Commit d7ad853, pools at one simulation
-------------------------------------------

In the review after the run of section 2.7, commit d7ad853 was run with only
the trim and model benches' pools set to one simulation, nothing else on the
machine. Every figure was the same as in CI. Its benches were not read.

=================================  ==========  ==========  ==========  ==========
Cores                              Wall (min)  CPU (min)   Spec (s)    Faults (s)
=================================  ==========  ==========  ==========  ==========
two (``taskset -c 0,1``)           78.6        150         4,010       682
eight                              30.9        182         1,474       357
=================================  ==========  ==========  ==========  ==========

Four copies of the tt box deck on one core took 54.1 to 54.6 CPU s each,
against 38.9 s for one alone, with the same period. This is finding D10.

2.9 Commit 13fa10d, eight cores, one simulation a job
-----------------------------------------------------

With BENCH_SIMULATIONS at its default of one (failures 49), the all-core run
on 2026-12-25 passed (exit 0, timer SIGNOFF OPEN on drift alone with all
three planted faults caught, ring SIGNOFF PASS) in 61 minutes 21 seconds and
20,369 CPU s (339 CPU minutes), over the 30-minute aim. Every figure equals
the run of section 2.7 to the digits that the datasheet prints. For about
nine minutes of its first half one core also ran the tt box deck and 30 ms of
the tt search deck, for the per-point figures below.

=================================  ==============  =========  ===============
Bench or phase                     Slowest corner  CPU (s)    All corners (s)
=================================  ==============  =========  ===============
trim                               fs              2,322      10,208
trim, search alone                 fs              1,465      6,239
trim, eight box and supply runs    fs              770        3,571
model                              ss_cold         1,052      4,629
startup                            ss_cold         448        1,344
current                            tt              274        274
array, 128 codes                   ss_cold         267        692
flow (its own report)              slow and fast   216        216
stage, 20 samples                  tt              152        152
unit                               ss_cold         83         339
jitter                             tt              22         88
fault startup_cap_unit                             1,361
fault cap_bit_order                                658
spec check (wall)                                  2,931
faults check (wall)                                717
=================================  ==============  =========  ===============

A time point costs more here than in the figures behind the estimate of 160
CPU minutes. Alone on a core, the tt search took 932 s against 418.6 s for the
same 36,332 accepted points (25.6 against 11.5 ms a point). The tt box deck
took 76.2 s with the start-up file that signoff writes and 55.9 s without it,
against 38.9 s. Run beside this CI run, the box deck spent 73 % of its
analysis time loading the devices, 5.1 ms an iteration at 3.9 iterations an
accepted point.

``make trim`` on the tree of this commit, alone on the machine with eight
simulations at once, took 17 minutes 54 seconds and 1,579 CPU s, against its
10-minute aim. The search took 932 s and the eight box and supply runs 64 to
84 s each. It chose tc 0, rng 2 and fc 71 in 12 periods, 0.2997 % from
10.00 ms, with every figure as in CI.

2.10 Commit 8338c3d, two cores, one simulation a job
----------------------------------------------------

The two-core run (``taskset -c 0,1``, CI=true, nothing else on the machine but
a /proc sampler on another core) passed (exit 0, timer SIGNOFF OPEN on drift
alone with all three planted faults caught, ring SIGNOFF PASS) in 140 minutes
21 seconds and 15,789 CPU s (263 CPU minutes), over the aims of 110 minutes
and 160 CPU minutes and over the 120 minutes that a two-core CI machine
allows. Every figure equals the run of section 2.9. Against section 2.7 the
CPU time is the same, so on this machine the shared cores had cost little.
The model bench started only after 83 minutes, when the five trim benches had
ended, and ran last beside the faults.

=================================  ==============  =========  ===============
Bench or phase                     Slowest corner  CPU (s)    All corners (s)
=================================  ==============  =========  ===============
trim                               ss_cold         1,822      7,712
trim, search alone                 ss_cold         1,184      4,744
trim, eight box and supply runs    fs              685        2,680
model                              fs              916        3,555
startup                            ss_cold         346        1,105
current                            tt              216        216
flow (its own report)              slow and fast   177        177
array, 128 codes                   ss_cold         169        488
stage, 20 samples                  tt              89         89
unit                               ss_cold         73         286
jitter                             ss_cold         18         77
fault startup_cap_unit                             1,155
fault cap_bit_order                                534
spec check (wall)                                  7,226
faults check (wall)                                1,161
=================================  ==============  =========  ===============

The trim bench's searches and box and supply runs hold 124 CPU minutes, the
model bench 59 and the start-up fault 19. Within 160 CPU minutes on this
machine the run would need about 100 fewer, which is more than every box,
supply and model ring run together. That is a choice of which whole-ring
periods to run, and it is not made here.

2.11 Commit c28ed37, two cores, sliced threshold inverter
---------------------------------------------------------

The two-core run (``taskset -c 0,1``, CI=true, empty HOME) of the ring with
sixteen threshold inverter and reference slices (failures 50) passed (exit
0, timer SIGNOFF OPEN on drift alone with all three planted faults caught,
ring SIGNOFF PASS) in 111 minutes 14 seconds and 12,832 CPU s (214 CPU
minutes, from ``times``), over the aims of 110 minutes and 160 CPU minutes
and within the 120 minutes that a two-core CI machine allows. Other jobs ran
beside it on the six other cores: ``make allan``, ``make crossings`` and, for
its last 30 minutes, ``make production-trim``. The /proc sampler started 28
minutes into the run, so the trim bench at tt and ss_cold, the flow and the
tests were not read, and the table gives the benches and corners that were.

=================================  ==============  =========  ===============
Bench or phase                     Slowest corner  CPU (s)    Corners read (s)
=================================  ==============  =========  ===============
trim (ff_hot, sf, fs read)         fs              1,258      3,595
model                              ss_cold         705        3,145
startup                            ss_cold         198        676
array, 128 codes                   ss_cold         180        407
current                            tt              183        183
stage, 20 samples                  tt              105        105
unit                               ss_cold         80         351
jitter                             ff_hot          53         198
fault startup_cap_unit                             817
fault cap_bit_order                                423
spec check (wall)                                  5,824
faults check (wall)                                824
=================================  ==============  =========  ===============

Against section 2.10 the run took 29 minutes and 49 CPU minutes less with
the same benches and more devices in the ring. The trim bench's three corners
that were read took 1,162 to 1,258 CPU s against 1,822 s at its slowest in
section 2.10. The cause of the difference between the two runs on this
machine was not found.
