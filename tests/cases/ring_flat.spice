* A flat ring as Magic writes it: two stages shown, nets joined by "_"
.subckt ring vdd vss en0 en1 en2 en3 en4 trip0 trip1 trip2 trip3 trip4 tc0 tc1 tc2 tc3 rng0 rng1 rng2
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6
X0 xs0_rail xs0_enb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
X1 vdd xs1_enb xs1_rail vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
X2 xs0_rail xs0_enb vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
X3 vdd bias xs0_nbias vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
X4 trip0 xs0_trip_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.5
X5 bias bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
X6 xs1_nbias bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=1
C0 xs0_x vss 2.1e-13
C1 xs0_x en1 1.2e-15
C2 xs1_x trip0 0.8e-15
C3 bias vdd 9.5e-14
.ends
