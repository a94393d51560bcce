PITHUE sweep testbench, duty cycle from 1 nA to 20 nA per diode at a fixed ratio

.include $ROOT/spice/pithue_core.spice
.include $ROOT/benches/photodiode.spice

.param cu=2p cl=1.5p iph=1n
* one power-up cycle, one discarded, one measured and a quarter to spare
.param period={(cu + cl) * 43 / 66 * vdd / iph}
.param tstop={3.25 * period}
.csparam cu_v={cu} cl_v={cl} vdd_v={vdd} vdd_core_v={vdd_core}

vvdd vdd_in 0 pwl 0 0 10u {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 pwl 0 0 10u {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* STEP LIMIT DURING THE RAMP
.include $ROOT/benches/ramp_steps.spice
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k

xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iph} il={iph}
cload pwm 0 5f

* Steps stay within 300 ns, as in the top testbench at 5 nA. At 1 nA, steps of 2.5 us put
* a Schmitt flip inside one step and ngspice stopped.
.tran 20n {tstop} 0 {min(period / 3000, 300n)}
.save v(pwm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "cu $&cu_v" > sweep.txt
echo "cl $&cl_v" >> sweep.txt
echo "vdd $&vdd_v" >> sweep.txt
echo "vdd_core $&vdd_core_v" >> sweep.txt

foreach current 1n 2n 5n 10n 20n
  alterparam iph = $current
  reset
  run
  let pwm = v(pwm)
  wrdata sweep_{$current}.dat pwm
end
.endc
.end
