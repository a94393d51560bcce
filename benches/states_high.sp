PITHUE states_high testbench, the fourth latch state forced with C at vdd, 20 nA per diode

.param cu=2p cl=1.5p iph=20n
.param iu={iph} il={iph}
.param period={(cu + cl) * 43 / 66 * vdd / iph}
.param tstop={3.5 * period}
.csparam cu_v={cu} cl_v={cl} iu_v={iu} il_v={il} vdd_v={vdd} vdd_core_v={vdd_core}

* STARTING STATE
* The fourth state (N high, P low) with A at vss and C at vdd, where it becomes T_l
* within nanoseconds. The states testbench starts it with C at half the supply.
.param n0=1 p0=0 a0=0 c0=1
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
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
wrdata states_fourth_high.dat pwm a c
.endc
.end
