* ==============================================================================
* handoff.spice    Set-reset latches that pass the charging token
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch of one stage
* ------------------------------------------------------------------------------

* Two cross-coupled NOR4 gates. With a set and a clear asserted together both
* outputs are low, so q is cleared: the clear wins, and a set still asserted
* when the clear is released sets the latch again.
.subckt handoff_latch vdd vss s0 s1 s2 r0 r1 r2 q

* clear side, q = nor(r0, r1, r2, qb)
xpr0     pr1   r0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpr1     pr2   r1    pr1   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpr2     pr3   r2    pr2   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpr3     q     qb    pr3   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xnr0     q     r0    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xnr1     q     r1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xnr2     q     r2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xnr3     q     qb    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36

* set side, qb = nor(s0, s1, s2, q)
xps0     ps1   s0    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xps1     ps2   s1    ps1   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xps2     ps3   s2    ps2   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xps3     qb    q     ps3   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xns0     qb    s0    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xns1     qb    s1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xns2     qb    s2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xns3     qb    q     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36

* wire loads
cq       q     vss   5f
cqb      qb    vss   2f

.ends handoff_latch

* ------------------------------------------------------------------------------
* Handoff
* ------------------------------------------------------------------------------

.subckt handoff vdd vss por trip0 trip1 trip2 trip3 trip4 en0 en1 en2 en3 en4

* latches: set, set, set, clear, clear, clear, enable
xlatch0  vdd vss  trip4 por   empty  en1 en2 vss  en0  handoff_latch
xlatch1  vdd vss  trip0 vss   vss    en2 en3 por  en1  handoff_latch
xlatch2  vdd vss  trip1 vss   vss    en3 en4 por  en2  handoff_latch
xlatch3  vdd vss  trip2 vss   vss    en4 en0 por  en3  handoff_latch
xlatch4  vdd vss  trip3 vss   vss    en0 en1 por  en4  handoff_latch

* empty ring, empty = nor(en0 .. en4)
* The pull-up is starved and loaded so empty needs about 100 ns of an empty
* ring to rise. The few ns between a clear and the next set during a
* handoff must not restart the ring at stage 0.
xpes     pes   vss   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=8    ad=0.11 as=0.11 pd=1.36 ps=1.36
xce      empty vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpe0     pe1   en0   pes   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpe1     pe2   en1   pe1   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpe2     pe3   en2   pe2   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpe3     pe4   en3   pe3   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xpe4     empty en4   pe4   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xne0     empty en0   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xne1     empty en1   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xne2     empty en2   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xne3     empty en3   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xne4     empty en4   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36

* wire loads of the enables, which cross the ring
cen0     en0   vss   10f
cen1     en1   vss   10f
cen2     en2   vss   10f
cen3     en3   vss   10f
cen4     en4   vss   10f

.ends handoff
