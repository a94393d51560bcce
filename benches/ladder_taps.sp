PITHUE ladder taps testbench, tap errors and ladder current on the drawn ladder

* SUPPLY AND LADDER
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
xladder vdd 0 v_hi v_lo ladder

* COMPARATOR GATES ON THE TAPS
* v_hi feeds the A_hi and C_hi comparators, v_lo the C_lo comparator.
cgate_hi v_hi 0 15f
cgate_lo v_lo 0 10f

.control
set num_threads=1
op
let tap_hi_uv = 1e6 * (v(v_hi) - 43 / 66 * v(vdd))
let tap_lo_uv = 1e6 * (v(v_lo) - 23 / 66 * v(vdd))
let hi_larger = abs(tap_hi_uv) ge abs(tap_lo_uv)
let tap_error_uv = hi_larger * abs(tap_hi_uv) + (1 - hi_larger) * abs(tap_lo_uv)
let swing_mismatch_uv = tap_hi_uv + tap_lo_uv
let ladder_ua = -1e6 * i(vvdd)
print tap_hi_uv
print tap_lo_uv
print tap_error_uv
print swing_mismatch_uv
print ladder_ua
.endc

.end
