* A schematic ring: stage instances xs0 and xs1 shown
.subckt ring_stage vdd vss en trip bias
xrail rail enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends ring_stage
.subckt ring vdd vss en0 en1 en2 en3 en4 trip0 trip1 trip2 trip3 trip4
+ tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6
xbias vdd vss bias ring_bias
xs0 vdd vss en0 trip0
+ bias ring_stage
xs1 vdd vss en1 trip1 bias ring_stage
.ends ring
