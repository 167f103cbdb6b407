* ==============================================================================
* timer.spice    Wake-up timer top level
* ==============================================================================

.subckt timer vdd vss tc0 tc1 tc2 tc3 rng0 rng1 rng2
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 tick

xring     vdd vss en0 en1 en2 en3 en4 trip0 trip1 trip2 trip3 trip4
+         tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6  ring
xhandoff  vdd vss por trip0 trip1 trip2 trip3 trip4 en0 en1 en2 en3 en4  handoff
xstartup  vdd vss por  startup
xoutbuf   vdd vss en4 tick  outbuf

.ends timer
