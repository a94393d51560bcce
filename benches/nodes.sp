PITHUE nodes testbench, charge and leakage that the macro adds to A and C

.include $ROOT/spice/pithue_core.spice

* PART 1 HOLDS T_U AND MOVES A, PART 2 HOLDS T_L AND MOVES C
* Parts 3 and 4 repeat them with the capacitor across U (set 1), part 5 repeats part 2
* with it across L (set 2). In T_l A is driven along with C, so the short carries nothing
* and each source delivers the charge of its own node. Each node moves one way only, in four ramp
* segments with a plateau for leakage after each of the first three. After a step
* against the ramp, the comparator on A let its load node creep back for hundreds of
* us, and the coupled current read as 1 pA of leakage 30 us later. Steps of at most
* 20 ns keep ngspice from stalling when the comparators switch on the ramps; 5 ns gave
* the same figures to four digits at the three corners.
.param part=1
* leakage_only=1 ends the run after parts 1 and 2, for a run at 70 C that only needs
* the leakage.
.param leakage_only=0
.csparam leakage_only_v={leakage_only}
.param upper={part == 1 || part == 3}
.param n0=0 p0={upper ? 1 : 0}
.param v_hi={43 / 66 * vdd} v_lo={23 / 66 * vdd}
.param a_top={v_hi - 0.05} c_bottom={v_lo + 0.05}
.ic v(xcore.n)={n0 * vdd} v(xcore.nb)={(1 - n0) * vdd}
.ic v(xcore.p)={p0 * vdd} v(xcore.pb)={(1 - p0) * vdd}
.include $ROOT/benches/parked.spice

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* CAPACITOR SETS
* cal_u or cal_l rises 1 us into the run, through the 20 ns edge of the macro's bridge.
.param set_upper={part == 3 || part == 4} set_lower={part == 5}
vcal_u cal_u_in 0 pwl 0 0 1u 0 1.001u {set_upper * vdd_core}
rcal_u cal_u_in cal_u 20k
ccal_u cal_u 0 1p
vcal_l cal_l_in 0 pwl 0 0 1u 0 1.001u {set_lower * vdd_core}
rcal_l cal_l_in cal_l 20k
ccal_l cal_l 0 1p
xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
cload pwm 0 5f

* NODE DRIVERS
* Levels x0 to x4 of the moving node, with the same slope on every segment (the whole
* swing in 100 us) and 30 us plateaus at x1, x2 and x3. A segment of no length takes 1 ns.
.param x0_1=0 x1_1=0 x2_1={0.3 * vdd} x3_1={0.6 * vdd} x4_1={a_top}
.param x0_2={vdd} x1_2={0.95 * vdd} x2_2={0.7 * vdd} x3_2={0.4 * vdd} x4_2={c_bottom}
.param hold=30u t0=20u
.param k_1={100u / abs(x4_1 - x0_1)}
.param t1_1={t0 + max(abs(x1_1 - x0_1) * k_1, 1n)} t1h_1={t1_1 + hold}
.param t2_1={t1h_1 + max(abs(x2_1 - x1_1) * k_1, 1n)} t2h_1={t2_1 + hold}
.param t3_1={t2h_1 + max(abs(x3_1 - x2_1) * k_1, 1n)} t3h_1={t3_1 + hold}
.param t4_1={t3h_1 + max(abs(x4_1 - x3_1) * k_1, 1n)}
.csparam t1_1_v={t1_1} t1h_1_v={t1h_1} t2_1_v={t2_1} t2h_1_v={t2h_1}
.csparam t3_1_v={t3_1} t3h_1_v={t3h_1} t4_1_v={t4_1}
.param k_2={100u / abs(x4_2 - x0_2)}
.param t1_2={t0 + max(abs(x1_2 - x0_2) * k_2, 1n)} t1h_2={t1_2 + hold}
.param t2_2={t1h_2 + max(abs(x2_2 - x1_2) * k_2, 1n)} t2h_2={t2_2 + hold}
.param t3_2={t2h_2 + max(abs(x3_2 - x2_2) * k_2, 1n)} t3h_2={t3_2 + hold}
.param t4_2={t3h_2 + max(abs(x4_2 - x3_2) * k_2, 1n)}
.csparam t1_2_v={t1_2} t1h_2_v={t1h_2} t2_2_v={t2_2} t2h_2_v={t2h_2}
.csparam t3_2_v={t3_2} t3h_2_v={t3h_2} t4_2_v={t4_2}
.csparam t0_v={t0} a_swing={a_top} c_swing={vdd - c_bottom}
.param x0={upper ? x0_1 : x0_2} x1={upper ? x1_1 : x1_2} x2={upper ? x2_1 : x2_2}
.param x3={upper ? x3_1 : x3_2} x4={upper ? x4_1 : x4_2}
.param t1={upper ? t1_1 : t1_2} t1h={upper ? t1h_1 : t1h_2} t2={upper ? t2_1 : t2_2}
.param t2h={upper ? t2h_1 : t2h_2} t3={upper ? t3_1 : t3_2} t3h={upper ? t3h_1 : t3h_2}
.param t4={upper ? t4_1 : t4_2} tstop={max(t4_1, t4_2) + 5u}
.param c0={upper ? vdd : x0} c1={upper ? vdd : x1} c2={upper ? vdd : x2}
.param c3={upper ? vdd : x3} c4={upper ? vdd : x4}
va a_in 0 pwl 0 {x0} {t0} {x0} {t1} {x1} {t1h} {x1} {t2} {x2} {t2h} {x2} {t3} {x3} {t3h} {x3} {t4} {x4}
ra a_in a 1k
vc c_in 0 pwl 0 {c0} {t0} {c0} {t1} {c1} {t1h} {c1} {t2} {c2} {t2h} {c2} {t3} {c3} {t3h} {c3} {t4} {c4}
rc c_in c 1k

* The currents judged here are a few pA. ngspice's default gmin of 1 pS puts currents of
* that size on every junction in a transient, so it is held far below them.
.option gmin=1e-18
.tran 20n {tstop} 0 20n
.save i(va) i(vc)

.control
set num_threads=1

* T_U, CAPACITOR PARKED
alterparam part=1
reset
run
let at1 = t1h_1_v - 1u
let at2 = t2h_1_v - 1u
let at3 = t3h_1_v - 1u
meas tran q1 integ i(va) from=$&t0_v to=$&t1_1_v
meas tran q2 integ i(va) from=$&t1h_1_v to=$&t2_1_v
meas tran q3 integ i(va) from=$&t2h_1_v to=$&t3_1_v
meas tran q4 integ i(va) from=$&t3h_1_v to=$&t4_1_v
meas tran leak_a1 find i(va) at=$&at1
meas tran leak_a2 find i(va) at=$&at2
meas tran leak_a3 find i(va) at=$&at3
let charge_a = q1 + q2 + q3 + q4
let c_a_ff = -charge_a / a_swing * 1e15
let leak_a_pa = abs(leak_a1) * 1e12
if abs(leak_a2) * 1e12 > leak_a_pa
  let leak_a_pa = abs(leak_a2) * 1e12
end
if abs(leak_a3) * 1e12 > leak_a_pa
  let leak_a_pa = abs(leak_a3) * 1e12
end
* i(va) is positive where the macro drives current into A.
let leak_a_mean_pa = (leak_a1 + leak_a2 + leak_a3) / 3 * 1e12
print c_a_ff leak_a_pa leak_a_mean_pa
* Values carry over to later runs as variables, since each run starts a new plot.
set c_a_value = $&c_a_ff

* T_L, CAPACITOR PARKED
alterparam part=2
reset
run
let at1 = t1h_2_v - 1u
let at2 = t2h_2_v - 1u
let at3 = t3h_2_v - 1u
meas tran q1 integ i(vc) from=$&t0_v to=$&t1_2_v
meas tran q2 integ i(vc) from=$&t1h_2_v to=$&t2_2_v
meas tran q3 integ i(vc) from=$&t2h_2_v to=$&t3_2_v
meas tran q4 integ i(vc) from=$&t3h_2_v to=$&t4_2_v
meas tran r1 integ i(va) from=$&t0_v to=$&t1_2_v
meas tran r2 integ i(va) from=$&t1h_2_v to=$&t2_2_v
meas tran r3 integ i(va) from=$&t2h_2_v to=$&t3_2_v
meas tran r4 integ i(va) from=$&t3h_2_v to=$&t4_2_v
* In T_l A is shorted to C, so the leakage is the sum of the currents into both.
let i_ac = i(va) + i(vc)
meas tran leak_c1 find i_ac at=$&at1
meas tran leak_c2 find i_ac at=$&at2
meas tran leak_c3 find i_ac at=$&at3
let charge_c = q1 + q2 + q3 + q4
let charge_a_tl = r1 + r2 + r3 + r4
let c_c_ff = charge_c / c_swing * 1e15
let c_a_tl_ff = charge_a_tl / c_swing * 1e15
let leak_c_pa = abs(leak_c1) * 1e12
if abs(leak_c2) * 1e12 > leak_c_pa
  let leak_c_pa = abs(leak_c2) * 1e12
end
if abs(leak_c3) * 1e12 > leak_c_pa
  let leak_c_pa = abs(leak_c3) * 1e12
end
let leak_c_mean_pa = (leak_c1 + leak_c2 + leak_c3) / 3 * 1e12
print c_c_ff c_a_tl_ff leak_c_pa leak_c_mean_pa
set c_lower_value = "$&c_c_ff + $&c_a_tl_ff"
if leakage_only_v > 0
  quit
end

* T_U WITH THE CAPACITOR ACROSS U
alterparam part=3
reset
run
meas tran q1 integ i(va) from=$&t0_v to=$&t1_1_v
meas tran q2 integ i(va) from=$&t1h_1_v to=$&t2_1_v
meas tran q3 integ i(va) from=$&t2h_1_v to=$&t3_1_v
meas tran q4 integ i(va) from=$&t3h_1_v to=$&t4_1_v
let c_x_u_ff = -(q1 + q2 + q3 + q4) / a_swing * 1e15 - $c_a_value
set c_x_u_value = $&c_x_u_ff
print c_x_u_ff

* T_L WITH THE CAPACITOR ACROSS U
* Both plates follow A and C here, so what remains is the plate nets' charge to the
* substrate and the switches' other terminals. It lengthens T_l of set 1 only.
alterparam part=4
reset
run
meas tran q1 integ i(vc) from=$&t0_v to=$&t1_2_v
meas tran q2 integ i(vc) from=$&t1h_2_v to=$&t2_2_v
meas tran q3 integ i(vc) from=$&t2h_2_v to=$&t3_2_v
meas tran q4 integ i(vc) from=$&t3h_2_v to=$&t4_2_v
meas tran r1 integ i(va) from=$&t0_v to=$&t1_2_v
meas tran r2 integ i(va) from=$&t1h_2_v to=$&t2_2_v
meas tran r3 integ i(va) from=$&t2h_2_v to=$&t3_2_v
meas tran r4 integ i(va) from=$&t3h_2_v to=$&t4_2_v
let c_plate_ff = (q1 + q2 + q3 + q4 + r1 + r2 + r3 + r4) / c_swing * 1e15 - ($c_lower_value)
set c_plate_value = $&c_plate_ff
print c_plate_ff

* T_L WITH THE CAPACITOR ACROSS L
alterparam part=5
reset
run
meas tran q1 integ i(vc) from=$&t0_v to=$&t1_2_v
meas tran q2 integ i(vc) from=$&t1h_2_v to=$&t2_2_v
meas tran q3 integ i(vc) from=$&t2h_2_v to=$&t3_2_v
meas tran q4 integ i(vc) from=$&t3h_2_v to=$&t4_2_v
meas tran r1 integ i(va) from=$&t0_v to=$&t1_2_v
meas tran r2 integ i(va) from=$&t1h_2_v to=$&t2_2_v
meas tran r3 integ i(va) from=$&t2h_2_v to=$&t3_2_v
meas tran r4 integ i(va) from=$&t3h_2_v to=$&t4_2_v
let c_x_l_ff = (q1 + q2 + q3 + q4 + r1 + r2 + r3 + r4) / c_swing * 1e15 - ($c_lower_value)

* PLATE TERM IN UNITS OF THE CAPACITOR
* The sequencer takes the set-1 plate term out of T_l and the node charge out of both
* ramps, each as a fraction of the capacitor as set 1 sees it in T_u.
let plate_ratio = $c_plate_value / $c_x_u_value
let node_a_ratio = $c_a_value / $c_x_u_value
let node_c_ratio = ($c_lower_value) / $c_x_u_value
print c_x_l_ff plate_ratio node_a_ratio node_c_ratio
.endc
.end
