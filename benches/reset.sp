PITHUE reset testbench, the end of T_l through T_c into T_u at 5 nA per diode

.include $ROOT/spice/pithue_core.spice
.include $ROOT/benches/photodiode.spice

.param cu=2p cl=1.5p iph=5n
.param v_hi={43 / 66 * vdd} v_lo={23 / 66 * vdd}

* STARTING STATE
* T_l (N and P low) with A and C shorted 10 mV above C_lo, so that C_lo trips
* about 3 us into the run.
.param c0={v_lo + 0.01}
.ic v(xcore.n)=0 v(xcore.nb)={vdd}
.ic v(xcore.p)=0 v(xcore.pb)={vdd}
.ic v(a)={c0} v(c)={c0}
.include $ROOT/benches/parked.spice

* SUPPLIES, ALREADY UP
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 {vdd_core}
rvdd_core vdd_core_in vdd_core 2
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k

xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iph} il={iph}
cload pwm 0 5f

* The step stays at 1 ns, so the end of T_c is resolved without the long steps
* of the top testbench. phi_n opens 4.8 to 6.7 us into the run at the three corners,
* and the last level is read 1 us later.
.tran 1n 9u 0 1n
.save v(pwm) v(a) v(c) v(vdd) v(vdd_core) v(xcore.phi_n) v(xcore.v_hi) v(xcore.v_lo)

.control
set num_threads=1
run

* T_C FROM PWM FALLING TO PHI_N OPENING
let half_core = v(vdd_core)[0] / 2
let half_vdd = v(vdd)[0] / 2
meas tran t_clear when v(pwm)=half_core fall=1
meas tran t_open when v(xcore.phi_n)=half_vdd fall=1
let reset_us = (t_open - t_clear) * 1e6

* LEVELS WHEN T_U STARTS
* The phi_n edge kicks A and C for about 200 ns, so each level is taken from the
* straight line through 0.3 us and 1 us after the opening, back at the opening.
let t_early = t_open + 0.3u
let t_late = t_open + 1u
meas tran a_early find v(a) at=t_early
meas tran a_late find v(a) at=t_late
meas tran c_early find v(c) at=t_early
meas tran c_late find v(c) at=t_late
meas tran vdd_open find v(vdd) at=t_open
let back = 0.3 / 0.7
let a_start_mv = abs(a_early - (a_late - a_early) * back) * 1e3
let c_start_mv = abs(vdd_open - (c_early - (c_late - c_early) * back)) * 1e3

* MARGIN OF A BELOW A_HI DURING T_C
* A still sits at C_lo when pwm falls, so the peak is taken once phi_n has pulled A
* below 0.1 V. What remains is the step that C couples into A while C rises.
meas tran t_low when v(a)=0.1 fall=1 td=t_clear
meas tran a_peak max v(a) from=t_low to=t_open
meas tran v_hi_open find v(xcore.v_hi) at=t_open
meas tran v_lo_open find v(xcore.v_lo) at=t_open
let a_margin_v = v_hi_open - a_peak

* C leaving C_lo, against A reaching 0.1 V
let c_rising = v_lo_open + 0.1
meas tran t_c_rise when v(c)=c_rising rise=1 td=t_clear
let c_rise_after_low_us = (t_c_rise - t_low) * 1e6

print reset_us a_start_mv c_start_mv a_margin_v c_rise_after_low_us
.endc
.end
