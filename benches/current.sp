Core supply current over whole tick periods
* ==============================================================================
* current.sp    Supply current of the timer alone after start-up
* ==============================================================================
* Codes tc 0, rng 2, fc 109, which the trim bench chose at tt on the extracted
* ring (benches/trimmed_codes.toml), tied through 10 kohm. The current is averaged from
* the second tick to the third, and the run fails unless every stage charges
* exactly once in that window. The bound is 17 stage times at 50 times the
* typical stage time of 2 ms, sized for ss_cold.

.include $ROOT/spice/timer.spice

vsup  vdd  0 pwl(0 0 10u {vdd})
rhigh vdd  code_high 10k
rlow  code_low 0 10k

xtimer vdd 0 code_low code_low code_low code_low code_low code_high code_low
+ code_high code_low code_high code_high code_low code_high code_high tick timer
ctick tick 0 50f

* Gear with trtol 1, as in the start-up bench. The trapezoidal rule rings by
* about 1 mV on every node at 10 us steps, and a device with its channel on
* and no drain bias then reads tens of nA in the device currents below.
.option method=gear trtol=1 klu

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
+ v(xtimer.en4)
+ @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs1.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs2.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs3.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs4.xrail.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xsbp.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xop.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xrst1.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xbs.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xbr1.msky130_fd_pr__pfet_01v8[id]
+ @m.xtimer.xring.xs0.xdp.msky130_fd_pr__pfet_01v8[id]

stop when v(tick) > $half_value
* The ramps run at 40 us steps between handoffs, as in the trim bench
tran 10u $bound_value 0 40u uic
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
let half = $half_value

meas tran tick2 when v(tick)=$half_value rise=2
meas tran tick3 when v(tick)=$half_value rise=3
meas tran supply avg i(vsup) from=tick2 to=tick3
let core_na = -supply*1e9

* ------------------------------------------------------------------------------
* Handoffs in the window
* ------------------------------------------------------------------------------

* Each enable must rise exactly once from the second tick to the third. A
* stage passed over, or the ring restarted at stage 0, changes the count and
* the period with it, so the currents below would belong to another sequence.
* en4 rises a few ns ahead of each tick, so the window is moved back by a
* tenth of the period and counts it at the second tick only.
let shift = (tick3 - tick2)/10
let window = (time gt tick2 - shift) * (time le tick3 - shift)
let last = length(window) - 1
let before = length(window) - 2
let inside = window[1,$&last]
foreach stage 0 1 2 3 4
  let level = v(xtimer.en$stage) gt half
  let edge = (level[1,$&last] gt level[0,$&before]) * inside
  let rises_en$stage = floor(mean(edge)*length(edge) + 0.5)
end
print rises_en0 rises_en1 rises_en2 rises_en3 rises_en4
if rises_en0 <> 1 or rises_en1 <> 1 or rises_en2 <> 1 or rises_en3 <> 1 or rises_en4 <> 1
  echo Error: the enables did not rise once each from the second tick to the third
end

* ------------------------------------------------------------------------------
* Stage paths
* ------------------------------------------------------------------------------

* Each stage's rail switch carries its whole charging path, and ngspice gives
* a pfet's id as positive from source to drain. A stage is held from the
* second tick to its own onset, except stage 4, which starts at the second
* tick and is held from the onset of stage 0 to the third tick. The held
* windows stop one maximum step short of the edges, where the rail of a
* starting stage is charged.
meas tran onset0 when v(xtimer.en0)=$half_value rise=1 td=tick2
meas tran onset1 when v(xtimer.en1)=$half_value rise=1 td=tick2
meas tran onset2 when v(xtimer.en2)=$half_value rise=1 td=tick2
meas tran onset3 when v(xtimer.en3)=$half_value rise=1 td=tick2
let margin = 40e-6
let held0_end = onset0 - margin
let held1_end = onset1 - margin
let held2_end = onset2 - margin
let held3_end = onset3 - margin
let held4_start = onset0 + margin
let held4_end = tick3 - margin

meas tran rail0 avg @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2       to=held0_end
meas tran rail1 avg @m.xtimer.xring.xs1.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2       to=held1_end
meas tran rail2 avg @m.xtimer.xring.xs2.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2       to=held2_end
meas tran rail3 avg @m.xtimer.xring.xs3.xrail.msky130_fd_pr__pfet_01v8[id] from=tick2       to=held3_end
meas tran rail4 avg @m.xtimer.xring.xs4.xrail.msky130_fd_pr__pfet_01v8[id] from=held4_start to=held4_end
meas tran charge0 avg @m.xtimer.xring.xs0.xrail.msky130_fd_pr__pfet_01v8[id] from=onset0 to=onset1

let held_stage0_pa = rail0*1e12
let held_stage1_pa = rail1*1e12
let held_stage2_pa = rail2*1e12
let held_stage3_pa = rail3*1e12
let held_stage4_pa = rail4*1e12
let charging_stage_pa = charge0*1e12

* ------------------------------------------------------------------------------
* Trip chain of the charging stage
* ------------------------------------------------------------------------------

* Every path of stage 0's trip chain to vdd runs through one of six pfets:
* the sink's bias copy (xsbp), the first gate (xop), the inverter reset
* (xrst1), the second gate (xbs), its return while held (xbr1) and the
* output (xdp). Their drain currents are summed and averaged while stage 0
* charges, from its onset to the next.
let chain = @m.xtimer.xring.xs0.xsbp.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtimer.xring.xs0.xop.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtimer.xring.xs0.xrst1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtimer.xring.xs0.xbs.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtimer.xring.xs0.xbr1.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtimer.xring.xs0.xdp.msky130_fd_pr__pfet_01v8[id]
meas tran chain0 avg chain from=onset0 to=onset1
let trip_chain_pa = chain0*1e12

print core_na trip_chain_pa held_stage0_pa held_stage1_pa held_stage2_pa held_stage3_pa
+ held_stage4_pa charging_stage_pa
.endc
.end
