* ==============================================================================
* ring.spice    Five-stage leakage-charged ring
* ==============================================================================

* ------------------------------------------------------------------------------
* Native charging stacks
* ------------------------------------------------------------------------------
* Five 0.9 um units in series, gates on the stack's lower end. 0.9 um is the
* longest binned length, so a longer channel chains segments on one gate net.
* Narrow natives are far from linear in width, and their spread over the
* process corners grows as they narrow (0.42 um carries 890 times more at sf
* than at fs), so the weak ranges use longer stacks of 0.5 um and wider.

.subckt ring_native_segment top bottom gate vss w=0.5
xn1 top gate s1     vss sky130_fd_pr__nfet_03v3_nvt w={w} l=0.9 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xn2 s1  gate s2     vss sky130_fd_pr__nfet_03v3_nvt w={w} l=0.9 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xn3 s2  gate s3     vss sky130_fd_pr__nfet_03v3_nvt w={w} l=0.9 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xn4 s3  gate s4     vss sky130_fd_pr__nfet_03v3_nvt w={w} l=0.9 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xn5 s4  gate bottom vss sky130_fd_pr__nfet_03v3_nvt w={w} l=0.9 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends ring_native_segment

* 4.5 um
.subckt ring_native top x vss w=0.59
xa top x x vss ring_native_segment w={w}
.ends ring_native

* 13.5 um
.subckt ring_native_long top x vss w=0.59
xa top m1 x vss ring_native_segment w={w}
xb m1  m2 x vss ring_native_segment w={w}
xc m2  x  x vss ring_native_segment w={w}
.ends ring_native_long

* 27 um
.subckt ring_native_longest top x vss w=0.5
xa top m1 x vss ring_native_segment w={w}
xb m1  m2 x vss ring_native_segment w={w}
xc m2  m3 x vss ring_native_segment w={w}
xd m3  m4 x vss ring_native_segment w={w}
xe m4  m5 x vss ring_native_segment w={w}
xf m5  x  x vss ring_native_segment w={w}
.ends ring_native_longest

* ------------------------------------------------------------------------------
* One stage
* ------------------------------------------------------------------------------
* en high charges the node x, en low holds it discharged.

.subckt ring_stage vdd vss en trip tc0 tc1 tc2 tc3
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias

* local enable inverter
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage rail
* 1 um switches: off leakage in the fA range, far below one unit's current
xrail rail enb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold rail enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* range switches, one-hot from the decoder
xr0 top0 selb0 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 top1 selb1 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 top2 selb2 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 top3 selb3 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 top4 selb4 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr5 top5 selb5 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr6 top6 selb6 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr7 top7 selb7 rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* native stacks
* Each weight was read off one-stage charge times at fc 127 at every process
* corner. Period at fc 127, tc 0, with the present array (ms): range 0 11.9 at
* sf, range 2 11.2 at tt, range 5 11.6 at fs.
xg0 top0 x vss ring_native_longest w=0.5
xg1 top1 x vss ring_native_long    w=0.59
xg2 top2 x vss ring_native         w=0.51
xg3 top3 x vss ring_native         w=0.59
xg4 top4 x vss ring_native         w=0.72
xg5 top5 x vss ring_native         w=1.5
xg6 top6 x vss ring_native         w=3.0
xg7 top7 x vss ring_native         w=8.0

* off PMOS segments, 1, 2, 4 and 8 units
* unit copies, not wider devices: the off current of a 0.15 um pfet is not
* monotonic in width across the model's bins. They are shared by every range
* and not scaled with it, so the TC code is picked at the range in use.
xp0a t0 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1a t1 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1b t1 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2a t2 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2b t2 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2c t2 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2d t2 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3a t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3b t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3c t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3d t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3e t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3f t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3g t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3h t3 rail rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TC switches
* NMOS passes the 0 to 0.8 V node well; 1 um keeps a disabled segment's
* floating drain from leaking into the node
xt0 t0 tc0 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1 t1 tc1 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2 t2 tc2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3 t3 tc3 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* frequency array, C(k) = C0 + k Cu with Cu = 160 fF
* 3.5 times the first cut in area: the lower trip point (failures entry 14)
* shortened the stage about five times at every range.
xc0  x  vss sky130_fd_pr__cap_mim_m3_1 w=24.81 l=24.81
xcb0 x  b0  sky130_fd_pr__cap_mim_m3_1 w=8.59  l=8.59
xcb1 x  b1  sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcb2 x  b2  sky130_fd_pr__cap_mim_m3_1 w=17.45 l=17.45
xcb3 x  b3  sky130_fd_pr__cap_mim_m3_1 w=24.81 l=24.81
xcb4 x  b4  sky130_fd_pr__cap_mim_m3_1 w=35.19 l=35.19
xcb5 x  b5  sky130_fd_pr__cap_mim_m3_1 w=49.88 l=49.88
xcb6 x  b6  sky130_fd_pr__cap_mim_m3_1 w=70.66 l=70.66
xsb0 b0 fc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb1 b1 fc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb2 b2 fc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb3 b3 fc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb4 b4 fc4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb5 b5 fc5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb6 b6 fc6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=4.0  ps=4.0

* discharge switch
xdis x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starved threshold inverter
* The load mirrors the shared native reference, and the input device sits on
* one NMOS diode. Both sides are NMOS subthreshold currents, so the trip point
* tracks process (0.34 V at tt and 0.28 V at ss, 27 C, unit bench on the
* extracted ring). One diode instead of two lowers the trip point, so the native's
* source is lifted less and its current rises less with temperature.
* Sixteen slices in parallel. The shot and flicker noise of a few pA, averaged
* over the time the inverter takes to decide, set the trip time's jitter, so
* the slices carry 16 times the reference's unit current at the same current
* density and trip point (failures 50).
xth0   vdd vss bias x o1 deg ring_threshold
xth1   vdd vss bias x o1 deg ring_threshold
xth2   vdd vss bias x o1 deg ring_threshold
xth3   vdd vss bias x o1 deg ring_threshold
xth4   vdd vss bias x o1 deg ring_threshold
xth5   vdd vss bias x o1 deg ring_threshold
xth6   vdd vss bias x o1 deg ring_threshold
xth7   vdd vss bias x o1 deg ring_threshold
xth8   vdd vss bias x o1 deg ring_threshold
xth9   vdd vss bias x o1 deg ring_threshold
xth10  vdd vss bias x o1 deg ring_threshold
xth11  vdd vss bias x o1 deg ring_threshold
xth12  vdd vss bias x o1 deg ring_threshold
xth13  vdd vss bias x o1 deg ring_threshold
xth14  vdd vss bias x o1 deg ring_threshold
xth15  vdd vss bias x o1 deg ring_threshold

* inverter reset while held
* The pA load alone would take milliseconds to pull o1 back up. The reset
* waits for the node to fall below a PMOS threshold as well, so trip stays
* high for the few hundred ns of the discharge and the next latch is set
* firmly before its set input goes away.
xrst1  rst  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrst2  o1   x    rst  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost, off while the stage is held
xbe  bst enb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbo  x   trip_b bst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trip output
* o1 slews for hundreds of us near the trip, so every gate after it is
* either starved from the shared bias or closed in the loop through the
* boost. trip_b turns the boost on, which lifts x and drops o1, and the
* node's own capacitance paces that loop over about a microsecond. A loop
* closed within the chain alone snaps inside one time step and can leave the
* latches in a wrong state. While the stage is held, trip_a, trip_b and trip
* are cleared in turn once the reset has raised o1.

* sink, a 1:1 copy of the load's bias
xsbp nbias  bias   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn nbias  nbias  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk  trip_a nbias  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* first gate, sized as the bias diode so that it fires near o1 = bias
xop  trip_a o1     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clear while held
xon  trip_a o1     clr  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xoe  clr    enb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* second gate, pulled up by the bias
xbs  trip_b bias   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn  trip_b trip_a vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* return of trip_b while held
xbr1 rtn    en     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xbr2 trip_b trip_a rtn  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* output, held low by a copy of the bias while charging
xdp  trip   trip_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xds  trip   nbias  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn  trip   trip_b dclr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xde  dclr   enb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ring_stage

* ------------------------------------------------------------------------------
* Threshold inverter slice
* ------------------------------------------------------------------------------
* Copies, not wider devices: a wider device falls in another of the model's
* width bins and moves the trip point.

.subckt ring_threshold vdd vss bias x o1 deg
* load: the bias diode's size, for a 1:1 copy of one reference slice
xload  o1   bias vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2.2 um: two drops make 0.34 V at the mirrored current
xin    o1   x    deg  vss sky130_fd_pr__nfet_01v8 w=2.2  l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xdeg   deg  deg  vss  vss sky130_fd_pr__nfet_01v8 w=2.2  l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
.ends ring_threshold

* ------------------------------------------------------------------------------
* Trip-point reference, shared by the five stages
* ------------------------------------------------------------------------------
* A native stack with its gate at vss, lifted by one NMOS diode, sinks a few pA
* from a PMOS diode in each slice. The stages mirror one slice 1:1, and their
* threshold inverters all sixteen. Both diodes, and every device that copies
* the bias, are 0.84 by 2 um: four times the minimum area, as their flicker
* noise set the threshold inverter's jitter (failures 35). Sixteen slices keep
* the inverters' 16:1 mirror from multiplying the reference's own noise by 16
* (failures 50).

.subckt ring_bias vdd vss bias
xb0   vdd vss bias lift ring_reference
xb1   vdd vss bias lift ring_reference
xb2   vdd vss bias lift ring_reference
xb3   vdd vss bias lift ring_reference
xb4   vdd vss bias lift ring_reference
xb5   vdd vss bias lift ring_reference
xb6   vdd vss bias lift ring_reference
xb7   vdd vss bias lift ring_reference
xb8   vdd vss bias lift ring_reference
xb9   vdd vss bias lift ring_reference
xb10  vdd vss bias lift ring_reference
xb11  vdd vss bias lift ring_reference
xb12  vdd vss bias lift ring_reference
xb13  vdd vss bias lift ring_reference
xb14  vdd vss bias lift ring_reference
xb15  vdd vss bias lift ring_reference
.ends ring_bias

.subckt ring_reference vdd vss bias lift
xdiode bias bias vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xref1  bias vss  ref1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref2  ref1 vss  ref2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref3  ref2 vss  lift vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlift  lift lift vss  vss sky130_fd_pr__nfet_01v8     w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ring_reference

* ------------------------------------------------------------------------------
* Range decoder, shared by the five stages
* ------------------------------------------------------------------------------

.subckt ring_decode vdd vss rng0 rng1 rng2
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7

* true and complement
xi0p r0b rng0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n r0b rng0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p r1b rng1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n r1b rng1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p r2b rng2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n r2b rng2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one NAND3 a range
xd0 selb0 r0b  r1b  r2b  vdd vss ring_nand3
xd1 selb1 rng0 r1b  r2b  vdd vss ring_nand3
xd2 selb2 r0b  rng1 r2b  vdd vss ring_nand3
xd3 selb3 rng0 rng1 r2b  vdd vss ring_nand3
xd4 selb4 r0b  r1b  rng2 vdd vss ring_nand3
xd5 selb5 rng0 r1b  rng2 vdd vss ring_nand3
xd6 selb6 r0b  rng1 rng2 vdd vss ring_nand3
xd7 selb7 rng0 rng1 rng2 vdd vss ring_nand3

.ends ring_decode

.subckt ring_nand3 y a b c vdd vss
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb n1 b n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_nand3

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt ring vdd vss en0 en1 en2 en3 en4 trip0 trip1 trip2 trip3 trip4
+ tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6

xdecode vdd vss rng0 rng1 rng2 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 ring_decode
xbias   vdd vss bias ring_bias

xs0 vdd vss en0 trip0 tc0 tc1 tc2 tc3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias ring_stage
xs1 vdd vss en1 trip1 tc0 tc1 tc2 tc3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias ring_stage
xs2 vdd vss en2 trip2 tc0 tc1 tc2 tc3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias ring_stage
xs3 vdd vss en3 trip3 tc0 tc1 tc2 tc3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias ring_stage
xs4 vdd vss en4 trip4 tc0 tc1 tc2 tc3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 bias ring_stage

.ends ring
