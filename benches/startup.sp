Start-up from a 10 us supply ramp
* ==============================================================================
* startup.sp    One-hot start and first tick after a supply ramp
* ==============================================================================
* Codes tc 8, rng 3, fc 64, tied through 10 kohm. The run stops at the second
* tick. Its bound is 12 stage times at 50 times the typical stage time of
* 2 ms, sized for ss_cold.

.include $ROOT/spice/timer.spice

vsup  vdd  0 pwl(0 0 10u {vdd})
rhigh vdd  code_high 10k
rlow  code_low 0 10k

xtimer vdd 0 code_low code_low code_low code_high code_high code_high code_low
+ code_low code_low code_low code_low code_low code_low code_high tick timer
ctick tick 0 50f

* Gear with trtol 1, because with the defaults a single step of a few us at
* ss_cold took a whole handoff and left the token in the wrong latch, or a
* latch balanced at mid level. KLU solves the extracted ring's matrix in
* about three quarters of Sparse's time.
.option method=gear trtol=1 klu

.control
set num_threads=1
let bound = 1.2
set bound_value = "$&bound"
* tick is full swing at every corner, so its edges are taken at 0.9 V. The
* supply ramp has its own breakpoints.
set half_value = 0.9
save v(vdd) v(tick) v(xtimer.en0) v(xtimer.en1) v(xtimer.en2) v(xtimer.en3)
+ v(xtimer.en4)

* ------------------------------------------------------------------------------
* Run to the second tick
* ------------------------------------------------------------------------------

stop when v(tick) > $half_value
tran 1u $bound_value 0 10u uic
delete all
stop when v(tick) < $half_value
resume
delete all
stop when v(tick) > $half_value
resume

* en4 drives the tick through the output buffer, whose input switches below
* half supply, so the tick can cross 0.9 V while en4 is still rising through
* it (0.88 V at tt on the extracted ring). The run goes on for a tenth of a
* period, half a stage time, so that the enable's rise is complete when the
* rises are counted.
meas tran tick1_at when v(tick)=$half_value rise=1
let tick2_at = time[length(time) - 1]
let run_on_to = tick2_at + (tick2_at - tick1_at)/10
set run_on_value = "$&run_on_to"
delete all
stop when time > $run_on_value
resume
let ramp = 10e-6
let half = $half_value

* ------------------------------------------------------------------------------
* Handoffs and ticks
* ------------------------------------------------------------------------------

meas tran tick1 when v(tick)=$half_value rise=1
meas tran tick2 when v(tick)=$half_value rise=2
meas tran hand1 when v(xtimer.en1)=$half_value rise=1
meas tran hand2 when v(xtimer.en2)=$half_value rise=1
meas tran hand3 when v(xtimer.en3)=$half_value rise=1
meas tran hand5 when v(xtimer.en0)=$half_value rise=2
meas tran hand6 when v(xtimer.en1)=$half_value rise=2
meas tran hand7 when v(xtimer.en2)=$half_value rise=2
meas tran hand8 when v(xtimer.en3)=$half_value rise=2

let first_tick_periods = (tick1 - ramp)/(tick2 - tick1)

* ------------------------------------------------------------------------------
* Charging stages, mid-way through each stage time
* ------------------------------------------------------------------------------

let count = (v(xtimer.en0) gt half) + (v(xtimer.en1) gt half) + (v(xtimer.en2) gt half)
+ + (v(xtimer.en3) gt half) + (v(xtimer.en4) gt half)
let edges = vector(10)
let edges[0] = ramp
let edges[1] = hand1
let edges[2] = hand2
let edges[3] = hand3
let edges[4] = tick1
let edges[5] = hand5
let edges[6] = hand6
let edges[7] = hand7
let edges[8] = hand8
let edges[9] = tick2

* A stage that is passed over leaves its handoffs out of order, and is
* counted here because charging_stages alone would not show it.
let handoff_skips = 0
let charging_stages = 1
let index = 0
while index < 9
  if edges[index + 1] <= edges[index]
    let handoff_skips = handoff_skips + 1
  end
  let middle = (edges[index] + edges[index + 1])/2
  meas tran sample find count at=$&middle
  if abs(sample - 1) > abs(charging_stages - 1)
    let charging_stages = sample
  end
  if abs(sample - 1) = abs(charging_stages - 1) and sample > charging_stages
    let charging_stages = sample
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Enable rises up to the second tick
* ------------------------------------------------------------------------------

* Each enable rises exactly twice before the second tick, en0 first at
* power-on. A stage that is passed over sends the token round again, which
* the samples above miss and which makes the period look long, so the run
* fails on any other count.
let enable_rises = 0
foreach stage 0 1 2 3 4
  let level = v(xtimer.en$stage) gt half
  let last = length(level) - 1
  let before = length(level) - 2
  let edge = level[1,$&last] gt level[0,$&before]
  let enable_rises = enable_rises + mean(edge)*length(edge)
end

* mean times length is a float that can miss a whole count by an ulp
let enable_rises = floor(enable_rises + 0.5)

print charging_stages first_tick_periods handoff_skips enable_rises
if enable_rises <> 10 or handoff_skips > 0
  echo Error: the token left its order before the second tick
end
.endc
.end
