Frequency array span, codes 0 and 127
* ==============================================================================
* array.sp    Charging-node capacitance at the array's end codes
* ==============================================================================
* The node is biased at 0.4 V in the charging state, where the charging path's
* conductance (a few nS) is far below the capacitor's admittance at 10 kHz.

vdd  vdd  0 {vdd}
vcode code 0 0

* stage 0 charging at range 3 and TC 0, the others held; every fc bit on the code net
xring vdd 0 vdd 0 0 0 0 trip0 trip1 trip2 trip3 trip4 0 0 0 0 vdd vdd 0
+ code code code code code code code ring
cload0 trip0 0 5f
cload1 trip1 0 5f
cload2 trip2 0 5f
cload3 trip3 0 5f
cload4 trip4 0 5f

vnode xring.xs0.x 0 dc 0.4 ac 1

.control
set num_threads=1
ac lin 1 10k 10k
let cap = abs(imag(i(vnode)))/(2*pi*10k)
let cap_low = cap
set cap_low_value = "$&cap_low"
op
let supply = v(vdd)
alter vcode dc=$&supply
ac lin 1 10k 10k
let cap = abs(imag(i(vnode)))/(2*pi*10k)
let cap_high = cap
let cap_low = $cap_low_value
let span = cap_high/cap_low
let c0_pf = cap_low*1e12
let c127_pf = cap_high*1e12
print c0_pf c127_pf span
.endc
.end
