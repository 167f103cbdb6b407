* A flat ring in which two devices connect as the rail switch of stage 0
.subckt ring vdd vss en0 trip0
X0 xs0_rail xs0_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X1 vdd xs0_enb xs0_rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
