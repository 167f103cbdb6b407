* A ring whose subcircuit never ends
.subckt ring vdd vss en0 trip0
X0 xs0_rail xs0_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
