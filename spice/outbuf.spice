* ==============================================================================
* outbuf.spice    Tick output buffer
* ==============================================================================

.subckt outbuf vdd vss in tick

* input inverter, small to load en4 little
xpin     mid   in    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36
xnin     mid   in    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36

* output inverter, about 5 ns edges into 50 fF
xpout    tick  mid   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.26  l=0.5  ad=0.33 as=0.33 pd=3.04 ps=3.04
xnout    tick  mid   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.11 as=0.11 pd=1.36 ps=1.36

.ends outbuf
