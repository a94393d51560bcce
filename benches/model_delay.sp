PITHUE model delay testbench, comparator delay against the slope of the moving node

* Each run forces the core into T_u (upper) or T_l (lower) with the moving node a
* distance short of its tap, and lets the bench photodiode ramp it through the trip.
* slope is the bench ramp I/C in V/s. Each slope runs from two starts, so that the
* script can check that the comparator had settled before the trip. The near start is
* 25 mV or 25 us of ramp from the tap, whichever is less, and the far one twice that.
.param cu=2p cl=1.5p
.param upper=1 slope=2500 far=0
* side=1 runs only the upper side, side=0 only the lower one, side=-1 both
.param side=-1
.csparam side_v={side}
.param distance={(1 + far) * min(0.025, 25u * slope)}
.param iph={upper ? slope * cu : slope * cl}
.param v_hi={43 / 66 * vdd} v_lo={23 / 66 * vdd}
.param start={upper ? v_hi - distance : v_lo + distance}
.param n0=0 p0={upper} a0={start / vdd} c0={upper ? 1 : start / vdd}
.include $ROOT/benches/forced.spice

* Steps keep the ramp to 1 mV and stay within 50 ns. At the fastest slope that is
* about 6 ns, which resolves the delay itself. Below 1000 V/s, steps of 200 ns and
* 300 ns stopped ngspice at the C_lo trip. The run ends 3 us and 1 mV of ramp after
* the tap is reached.
.param tstop={(distance + 1m) / slope + 3u}
.tran 1n {tstop} 0 {min(1m / slope, 50n)}
.save v(pwm) v(a) v(c) v(xcore.v_hi) v(xcore.v_lo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "" > delay_runs.txt

foreach upper 1 0
  if (side_v >= 0) & (side_v <> $upper)
    continue
  end
  foreach slope 80 250 800 2500 8000 25000 80000 160000
    foreach far 0 1
      alterparam upper = $upper
      alterparam slope = $slope
      alterparam far = $far
      reset
      run
      let a = v(a)
      let c = v(c)
      let pwm = v(pwm)
      let v_hi = v(xcore.v_hi)
      let v_lo = v(xcore.v_lo)
      wrdata delay_{$upper}_{$slope}_{$far}.dat a c pwm v_hi v_lo
      echo "$upper $slope $far" >> delay_runs.txt
    end
  end
end
.endc
.end
