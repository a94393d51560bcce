PITHUE ratio testbench, whole macro from power-up with unequal photocurrents

.include $ROOT/spice/pithue_core.spice
.include $ROOT/benches/photodiode.spice

* ratio is the upper current over the lower. The two add up to total.
.param cu=2p cl=1.5p total=10n ratio=1
.param iu={total * ratio / (1 + ratio)} il={total / (1 + ratio)}
.include $ROOT/benches/step.spice

* The first pwm rise comes at most one T_u after power-up. The run holds it, three
* measured cycles and 0.6 period to spare.
.param swing={vdd * 43 / 66}
.param upper={cu * swing / iu}
.param period={upper + cl * swing / il}
.param tstop={upper + 3.6 * period}
.csparam cu_v={cu} cl_v={cl} iu_v={iu} il_v={il} vdd_v={vdd} vdd_core_v={vdd_core}
.csparam ratio_v={ratio}

* SUPPLIES, 10 US RAMP
vvdd vdd_in 0 pwl 0 0 10u {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 pwl 0 0 10u {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* STEP LIMIT DURING THE RAMP
.include $ROOT/benches/ramp_steps.spice

* SEQUENCER OUTPUTS HELD LOW
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k

* MACRO, DIODE AND LOAD
xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iu} il={il}
cload pwm 0 5f

.tran 20n {tstop} 0 {step_limit}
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
wrdata ratio.dat pwm a c vdd_node phi_n i_vdd i_vdd_core
echo "cu $&cu_v" > ratio.txt
echo "cl $&cl_v" >> ratio.txt
echo "iu $&iu_v" >> ratio.txt
echo "il $&il_v" >> ratio.txt
echo "ratio $&ratio_v" >> ratio.txt
echo "vdd $&vdd_v" >> ratio.txt
echo "vdd_core $&vdd_core_v" >> ratio.txt
.endc
.end
