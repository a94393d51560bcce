PITHUE sweep testbench, duty cycle from 1 nA to 20 nA per diode at a fixed ratio

.param cu=2p cl=1.5p iph=1n
.param iu={iph} il={iph}
.param period={(cu + cl) * 43 / 66 * vdd / iph}
.csparam cu_v={cu} cl_v={cl} vdd_v={vdd} vdd_core_v={vdd_core}

* STARTING STATE
* Each run starts at the beginning of T_u, supplies up, with A at vss and C at vdd, so
* the first pwm rise ends T_u (0.57 period) and the first complete cycle, which is
* measured, follows a real reset. Power-up is the top testbench's, where every complete
* cycle has the same duty. The run holds T_u, one cycle and a fifth of a period to spare.
.param n0=0 p0=1 a0=0 c0=1
.param tstop={1.8 * period}
.include $ROOT/benches/forced.spice

* The step follows each current, because alterparam and reset evaluate the deck again.
.include $ROOT/benches/step.spice
.tran 20n {tstop} 0 {step_limit}
.save v(pwm) v(a) v(c) v(xcore.v_hi) v(xcore.v_lo)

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
  let a = v(a)
  let c = v(c)
  let v_hi = v(xcore.v_hi)
  let v_lo = v(xcore.v_lo)
  wrdata sweep_{$current}.dat pwm a c v_hi v_lo
end
.endc
.end
