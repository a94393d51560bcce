PITHUE top testbench, whole macro from power-up at 5 nA per diode

.include $ROOT/spice/pithue_core.spice
.include $ROOT/benches/photodiode.spice

.param cu=2p cl=1.5p iph=5n
.param iu={iph} il={iph}
* The first reset ends while the supplies ramp, and C then lifts A through C_U, so the
* first pwm rise comes early (0.01 to 0.21 period at the corners). The run stops at 4.2
* periods, which holds three measured cycles and 0.6 period to spare even after a whole
* first T_u (0.58 period).
.param period={(cu + cl) * 43 / 66 * vdd / iph}
.param tstop={4.2 * period}
* max_step > 0 replaces the usual step, for the fine-step reference
.param max_step=0
.include $ROOT/benches/step.spice
.csparam cu_v={cu} cl_v={cl} iu_v={iu} il_v={il} vdd_v={vdd} vdd_core_v={vdd_core}

* SUPPLIES, 10 US RAMP
vvdd vdd_in 0 pwl 0 0 10u {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 pwl 0 0 10u {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* STEP LIMIT DURING THE RAMP
.include $ROOT/benches/ramp_steps.spice

* SEQUENCER OUTPUTS HELD LOW
* rst_n stays low in this bench, so cal_u and cal_l sit at vss behind the buffers' output resistance.
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k

* MACRO, DIODE AND LOAD
xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iu} il={il}
cload pwm 0 5f

.tran 20n {tstop} 0 {max_step > 0 ? max_step : step_limit}
.save v(pwm) v(a) v(c) v(vdd) v(xcore.phi_n) i(vvdd) i(vvdd_core)

.control
set num_threads=1
run
let pwm = v(pwm)
let a = v(a)
let c = v(c)
let vdd_node = v(vdd)
let phi_n = v(xcore.phi_n)
let i_vdd = i(vvdd)
let i_vdd_core = i(vvdd_core)
set wr_singlescale
set wr_vecnames
wrdata top.dat pwm a c vdd_node phi_n i_vdd i_vdd_core
echo "cu $&cu_v" > top.txt
echo "cl $&cl_v" >> top.txt
echo "iu $&iu_v" >> top.txt
echo "il $&il_v" >> top.txt
echo "vdd $&vdd_v" >> top.txt
echo "vdd_core $&vdd_core_v" >> top.txt
.endc
.end
