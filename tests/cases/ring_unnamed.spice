* A ring with neither stage instances nor stage nets
.subckt ring vdd vss en0 trip0
X0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
