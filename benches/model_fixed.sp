PITHUE model fixed-time testbench, reset and hold at 5 nA per diode

.param cu=2p cl=1.5p iph=5n
.param v_hi={43 / 66 * vdd} v_lo={23 / 66 * vdd}

* STARTING STATE
* Part 1 starts in T_l with A and C 10 mV above C_lo and runs through T_c into T_u.
* Part 2 starts in T_u with A 10 mV short of A_hi and runs into T_l.
.param part=1
.param lower={part == 1}
.param start={lower ? v_lo + 0.01 : v_hi - 0.01}
.param n0=0 p0={1 - lower} a0={start / vdd} c0={lower ? start / vdd : 1}
.include $ROOT/benches/forced.spice

* STEPS
* Breakpoints every 1 ns hold the step there from 3 us to 9 us, through the trip, the
* switching and the first microsecond of the next ramp. At the three corners the pwm
* edge comes at 3.9 to 5.5 us and the ramp starts at most 2.1 us after it. The ramps
* after that only need their crossings of 50 mV and 250 mV, and take 100 ns steps
* (0.3 mV). A pulse with no width sets no breakpoints in ngspice 45, so each edge and
* plateau lasts 1 ns.
.param fine_start=3u fine_stop=9u
.param tstop={fine_stop + (lower ? 0.3 * cu : 0.3 * cl) / iph}
vfine fine 0 pulse 0 1 {fine_start} 1n 1n 1n 4n {(fine_stop - fine_start) / 4n}
rfine fine 0 1k
.csparam fine_start_v={fine_start} fine_stop_v={fine_stop} vdd_v={vdd} vdd_core_v={vdd_core}
.tran 1n {tstop} 0 100n
.save v(pwm) v(a) v(c)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fine_start $&fine_start_v" > fixed.txt
echo "fine_stop $&fine_stop_v" >> fixed.txt
echo "vdd $&vdd_v" >> fixed.txt
echo "vdd_core $&vdd_core_v" >> fixed.txt

foreach part 1 2
  alterparam part = $part
  reset
  run
  let a = v(a)
  let c = v(c)
  let pwm = v(pwm)
  wrdata fixed_{$part}.dat a c pwm
end
.endc
.end
