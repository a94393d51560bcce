PITHUE states testbench, each latch state forced at the start, 20 nA per diode

.param cu=2p cl=1.5p iph=20n
.param iu={iph} il={iph}
.param period={(cu + cl) * 43 / 66 * vdd / iph}
.param tstop={3.5 * period}
.csparam cu_v={cu} cl_v={cl} iu_v={iu} il_v={il} vdd_v={vdd} vdd_core_v={vdd_core} period_v={period}

* STARTING STATE
* N and P latch levels, and A and C. The fourth state (N high, P low) starts with C
* at half the supply, so that its own exit through C_lo is simulated. The same state
* with C at vdd is the states_high testbench.
.param n0=1 p0=1 a0=0 c0=0.5
.include $ROOT/benches/forced.spice

.include $ROOT/benches/step.spice
.tran 20n {tstop} 0 {step_limit}
.save v(pwm) v(a) v(c)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "cu $&cu_v" > states.txt
echo "cl $&cl_v" >> states.txt
echo "iu $&iu_v" >> states.txt
echo "il $&il_v" >> states.txt
echo "vdd $&vdd_v" >> states.txt
echo "vdd_core $&vdd_core_v" >> states.txt

* T_c, T_u, T_l and the fourth state
alterparam n0=1
alterparam p0=1
alterparam a0=0
alterparam c0=0.5
reset
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
wrdata states_tc.dat pwm a c

alterparam n0=0
alterparam p0=1
alterparam a0=0
alterparam c0=1
reset
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
wrdata states_tu.dat pwm a c

alterparam n0=0
alterparam p0=0
alterparam a0=1
alterparam c0=1
reset
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
wrdata states_tl.dat pwm a c

alterparam n0=1
alterparam p0=0
alterparam a0=0
alterparam c0=0.5
reset
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
wrdata states_fourth.dat pwm a c

.endc
.end
