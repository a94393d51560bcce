PITHUE nodes testbench, charge and leakage that the macro adds to A and C

.include $ROOT/spice/pithue_core.spice

* PART 1 HOLDS T_U AND MOVES A, PART 2 HOLDS T_L AND MOVES C
* In part 2 A is driven along with C, so the short carries nothing and each source
* delivers the charge of its own node. Steps of at most 20 ns keep ngspice from
* stalling when the comparators switch on the ramps; 5 ns gave the same figures to
* four digits at the three corners.
.param part=1
.param n0=0 p0={part == 1 ? 1 : 0}
.param v_hi={43 / 66 * vdd} v_lo={23 / 66 * vdd}
.param a_top={v_hi - 0.05} c_bottom={v_lo + 0.05}
.csparam a_swing={a_top} c_swing={vdd - c_bottom}
.ic v(xcore.n)={n0 * vdd} v(xcore.nb)={(1 - n0) * vdd}
.ic v(xcore.p)={p0 * vdd} v(xcore.pb)={(1 - p0) * vdd}

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 {vdd_core}
rvdd_core vdd_core_in vdd_core 2
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k
xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
cload pwm 0 5f

* NODE DRIVERS
* A slow ramp over the swing from 20 us to 120 us, then three plateaus for leakage.
.param c_end={part == 1 ? vdd : c_bottom}
.param c_1={part == 1 ? vdd : 0.95 * vdd} c_2={part == 1 ? vdd : 0.7 * vdd} c_3={part == 1 ? vdd : 0.4 * vdd}
.param a_start={part == 1 ? 0 : vdd} a_end={part == 1 ? a_top : c_bottom}
.param a_1={part == 1 ? 0 : c_1} a_2={part == 1 ? 0.3 * vdd : c_2} a_3={part == 1 ? 0.6 * vdd : c_3}
va a_in 0 pwl 0 {a_start} 20u {a_start} 120u {a_end} 130u {a_1} 160u {a_1}
+ 170u {a_2} 200u {a_2} 210u {a_3} 240u {a_3}
ra a_in a 1k
vc c_in 0 pwl 0 {vdd} 20u {vdd} 120u {c_end} 130u {c_1} 160u {c_1}
+ 170u {c_2} 200u {c_2} 210u {c_3} 240u {c_3}
rc c_in c 1k

.tran 20n 240u 0 20n
.save i(va) i(vc)

.control
set num_threads=1
alterparam part=1
reset
run
meas tran charge_a integ i(va) from=20u to=120u
meas tran leak_a1 find i(va) at=159u
meas tran leak_a2 find i(va) at=199u
meas tran leak_a3 find i(va) at=239u
let c_a_ff = -charge_a / a_swing * 1e15
let leak_a_pa = abs(leak_a1) * 1e12
if abs(leak_a2) * 1e12 > leak_a_pa
  let leak_a_pa = abs(leak_a2) * 1e12
end
if abs(leak_a3) * 1e12 > leak_a_pa
  let leak_a_pa = abs(leak_a3) * 1e12
end
print c_a_ff leak_a_pa

alterparam part=2
reset
run
meas tran charge_c integ i(vc) from=20u to=120u
* In T_l A is shorted to C, so the leakage is the sum of the currents into both.
let i_ac = i(va) + i(vc)
meas tran leak_c1 find i_ac at=159u
meas tran leak_c2 find i_ac at=199u
meas tran leak_c3 find i_ac at=239u
let c_c_ff = charge_c / c_swing * 1e15
let leak_c_pa = abs(leak_c1) * 1e12
if abs(leak_c2) * 1e12 > leak_c_pa
  let leak_c_pa = abs(leak_c2) * 1e12
end
if abs(leak_c3) * 1e12 > leak_c_pa
  let leak_c_pa = abs(leak_c3) * 1e12
end
print c_c_ff leak_c_pa
.endc
.end
