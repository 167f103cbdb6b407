Core supply current over whole tick periods
* ==============================================================================
* current.sp    Supply current of the timer alone after start-up
* ==============================================================================
* Codes tc 8, rng 3, fc 64, tied through 10 kohm. The current is averaged from
* the second tick to the third, so every stage charges exactly once in the
* window. The bound is 17 stage times at 50 times the typical stage time of
* 2 ms, sized for ss_cold.

.include $ROOT/spice/timer.spice

vsup  vdd  0 pwl(0 0 10u {vdd})
rhigh vdd  code_high 10k
rlow  code_low 0 10k

xtimer vdd 0 code_low code_low code_low code_high code_high code_high code_low
+ code_low code_low code_low code_low code_low code_low code_high tick timer
ctick tick 0 50f

.control
set num_threads=1
let bound = 1.7
set bound_value = "$&bound"

* ------------------------------------------------------------------------------
* Run to the third tick
* ------------------------------------------------------------------------------

* tick is full swing at every corner, so its edges are taken at 0.9 V
set half_value = 0.9
save v(vdd) i(vsup) v(tick) v(xtimer.en0) v(xtimer.en1) v(xtimer.en2) v(xtimer.en3)
+ v(xtimer.en4) v(xtimer.xring.xs0.x)
+ @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs1.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs2.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs3.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs4.xrail.msky130_fd_pr__pfet_01v8[id]

stop when v(tick) > $half_value
tran 10u $bound_value 0 10u uic
delete all
stop when v(tick) < $half_value
resume
delete all
stop when v(tick) > $half_value
resume
delete all
stop when v(tick) < $half_value
resume
delete all
stop when v(tick) > $half_value
resume

meas tran tick2 when v(tick)=$half_value rise=2
meas tran tick3 when v(tick)=$half_value rise=3
meas tran supply avg i(vsup) from=tick2 to=tick3
let core_na = -supply*1e9

* ------------------------------------------------------------------------------
* Stage paths
* ------------------------------------------------------------------------------

* Each stage's rail switch carries its whole charging path, and ngspice gives
* a pfet's id as positive from source to drain. A stage is held from the
* second tick to its own onset, except stage 4, which starts at the second
* tick and is held from the onset of stage 0 to the third tick.
meas tran onset0 when v(xtimer.en0)=$half_value rise=1 td=tick2
meas tran onset1 when v(xtimer.en1)=$half_value rise=1 td=tick2
meas tran onset2 when v(xtimer.en2)=$half_value rise=1 td=tick2
meas tran onset3 when v(xtimer.en3)=$half_value rise=1 td=tick2

meas tran rail0 avg @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2  to=onset0
meas tran rail1 avg @m.xtimer.xring.xs1.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2  to=onset1
meas tran rail2 avg @m.xtimer.xring.xs2.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2  to=onset2
meas tran rail3 avg @m.xtimer.xring.xs3.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2  to=onset3
meas tran rail4 avg @m.xtimer.xring.xs4.xrail.msky130_fd_pr__pfet_01v8[id] from=onset0 to=tick3
meas tran charge0 avg @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id] from=onset0 to=onset1

let held_stage0_pa = rail0*1e12
let held_stage1_pa = rail1*1e12
let held_stage2_pa = rail2*1e12
let held_stage3_pa = rail3*1e12
let held_stage4_pa = rail4*1e12
let charging_stage_pa = charge0*1e12

print core_na held_stage0_pa held_stage1_pa held_stage2_pa held_stage3_pa held_stage4_pa charging_stage_pa
.endc
.end
