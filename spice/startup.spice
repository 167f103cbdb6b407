* ==============================================================================
* startup.spice    Power-on pulse from the supply ramp
* ==============================================================================

.subckt startup vdd vss por

* ------------------------------------------------------------------------------
* Timing capacitor
* ------------------------------------------------------------------------------

* Tied to vdd rather than vss: the ramp lifts the node with the rail, and a
* collapsing rail pushes it below vss, so the circuit re-arms on its own.
xcap     vdd   node  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ------------------------------------------------------------------------------
* Bias and timing current
* ------------------------------------------------------------------------------

* The node is discharged by a strong-inversion mirror rather than a leakage,
* which would spread the pulse width over three decades between ss_cold and
* ff_hot. The bias branch is switched off with the pulse. Long devices are
* stacks of L = 10 because a single nfet_01v8 of L = 20 fails to converge at ss.
xbias1   bias1 porb  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36
xbias2   bias  porb  bias1 vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36
xdiode   bias  bias  vss   vss   sky130_fd_pr__nfet_01v8  w=4     l=4   ad=1.04 as=1.04 pd=8.52 ps=8.52
xtime1   node  bias  mid1  vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36
xtime2   mid1  bias  mid2  vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36
xtime3   mid2  bias  mid3  vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36
xtime4   mid3  bias  vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  ad=0.11 as=0.11 pd=1.36 ps=1.36

* ------------------------------------------------------------------------------
* Detector and keeper
* ------------------------------------------------------------------------------

xinvp1   n1    node  vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1   ad=0.11 as=0.11 pd=1.36 ps=1.36
xinvn1   n1    node  vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1   ad=0.11 as=0.11 pd=1.36 ps=1.36
xinvp2   por   n1    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xinvn2   por   n1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xinvp3   porb  por   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36
xinvn3   porb  por   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5 ad=0.11 as=0.11 pd=1.36 ps=1.36

* Gated by n1, not porb. After a short collapse the inverters keep charge near
* 0.5 V, and porb, which follows the rail through inv3, would beat the
* capacitor's coupling on the next ramp.
xkeep    node  n1    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1   ad=0.11 as=0.11 pd=1.36 ps=1.36

.ends startup
