One stage's charge time at mid codes
* ==============================================================================
* stage.sp    Charge time of stage 0 from release to trip
* ==============================================================================
* Mid codes (tc 8, rng 3, fc 64). Stage 0 is released by en0 through 10 kohm
* with a 10 ns edge, the other stages are held. The run stops at the trip
* event; the 400 ms bound is 200 times the typical stage time, sized for
* ss_cold.

vdd   vdd  0 {vdd}
vrel  rel  0 pwl(0 0 10u 0 10.01u {vdd})
rrel  rel  en0 10k
rhigh vdd  code_high 10k
rlow  code_low 0 10k

xring vdd 0 en0 0 0 0 0 trip0 trip1 trip2 trip3 trip4
+ code_low code_low code_low code_high code_high code_high code_low
+ code_low code_low code_low code_low code_low code_low code_high ring
cload0 trip0 0 5f
cload1 trip1 0 5f
cload2 trip2 0 5f
cload3 trip3 0 5f
cload4 trip4 0 5f

.control
set num_threads=1
save v(trip0) v(en0)
stop when v(trip0) > 0.9
tran 10u 400m 0 10u
meas tran release when v(en0) = 0.9 rise=1
meas tran tripped when v(trip0) = 0.9 rise=1
let charge_time_ms = (tripped - release)*1e3
print charge_time_ms
.endc
.end
