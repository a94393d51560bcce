PITHUE cal testbench, start-up calibration of the whole macro at 20 nA per diode

.include $ROOT/spice/pithue.spice
.include $ROOT/benches/photodiode.spice

.param cu=2p cl=1.5p cx=1p iph=20n
.param iu={iph} il={iph}
.include $ROOT/benches/step.spice
.param swing={vdd * 43 / 66}
.param fixed=2u
.param release=100u
* Periods in park, set 1 and set 2. The run holds 11 park, 9 set-1 and 9 set-2 periods,
* counting the four discarded cycles and the wait for the first fall after the release.
.param period_park={(cu + cl) * swing / iph + fixed}
.param period_upper={(cu + cx + cl) * swing / iph + fixed}
.param period_lower={(cu + cl + cx) * swing / iph + fixed}
.param tstop={1.03 * (release + 11 * period_park + 9 * period_upper + 9 * period_lower) + 100u}
.csparam cu_v={cu} cl_v={cl} release_v={release} tstop_v={tstop} read_time={tstop - 1u}
.csparam half_core={vdd_core / 2} half_vdd={vdd / 2} vdd_core_v={vdd_core}

* SUPPLIES, 10 US RAMP
vvdd vdd_in 0 pwl 0 0 10u {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 pwl 0 0 10u {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* STEP LIMIT DURING THE RAMP
.include $ROOT/benches/ramp_steps.spice

* CLOCK AND RESET
* The clock is an event source, with no analog edge to resolve. Each sequencer output
* reaches the analog side cosim_delay after Icarus makes it.
.param fclk=5e6 cosim_delay=1u
aclk 0 clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
vrst rst_in 0 pwl 0 0 {release} 0 {release + 1n} {vdd_core}
rrst rst_in rst_n 1k

* MACRO, DIODE AND LOADS
xpithue vdd vdd_core 0 a c clk rst_n pwm
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done valid pithue
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iph} il={iph}
cload_pwm pwm 0 5f
cload_code9 code9 0 5f
cload_code8 code8 0 5f
cload_code7 code7 0 5f
cload_code6 code6 0 5f
cload_code5 code5 0 5f
cload_code4 code4 0 5f
cload_code3 code3 0 5f
cload_code2 code2 0 5f
cload_code1 code1 0 5f
cload_code0 code0 0 5f
cload_done done 0 5f
cload_valid valid 0 5f

* The step rule gives 75 ns at 20 nA. With the drawn cells extracted, steps of up to
* 0.5 us stopped ngspice at the first cal_u edge, and under KLU 0.25 us and 0.15 us
* stopped it at 0.44 ms and 4.88 ms.
.tran 75n {tstop} 0 {step_limit}
.save v(a) v(pwm) v(xpithue.xcore.phi_n) v(xpithue.xcore.top) v(xpithue.xcore.xcal.bottom)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(done) v(valid)

.control
set num_threads=1
run
rusage totcputime
let pwm = v(pwm)
set wr_singlescale
set wr_vecnames
wrdata cal.dat pwm
echo "cu $&cu_v" > cal.txt
echo "cl $&cl_v" >> cal.txt
echo "release $&release_v" >> cal.txt
echo "vdd_core $&vdd_core_v" >> cal.txt

* CODE AT THE END
meas tran bit9 find v(code9) at=$&read_time
meas tran bit8 find v(code8) at=$&read_time
meas tran bit7 find v(code7) at=$&read_time
meas tran bit6 find v(code6) at=$&read_time
meas tran bit5 find v(code5) at=$&read_time
meas tran bit4 find v(code4) at=$&read_time
meas tran bit3 find v(code3) at=$&read_time
meas tran bit2 find v(code2) at=$&read_time
meas tran bit1 find v(code1) at=$&read_time
meas tran bit0 find v(code0) at=$&read_time
meas tran done_level find v(done) at=$&read_time
meas tran valid_level find v(valid) at=$&read_time
let code = 512 * (bit9 gt half_core) + 256 * (bit8 gt half_core) + 128 * (bit7 gt half_core) + 64 * (bit6 gt half_core)
+ + 32 * (bit5 gt half_core) + 16 * (bit4 gt half_core) + 8 * (bit3 gt half_core) + 4 * (bit2 gt half_core)
+ + 2 * (bit1 gt half_core) + (bit0 gt half_core)
let done_flag = done_level gt half_core
let valid_flag = valid_level gt half_core
let ratio = cu_v / cl_v
let code_error_pct = abs(code / 512 - ratio) / ratio * 100
print code done_flag valid_flag code_error_pct

* A AT THE START OF T_U, ONE CYCLE IN THE MIDDLE OF EACH SET
* Set 1 counts the cycles from fall 2 to fall 10 after the release, set 2 from 12, set 3 from 21.
meas tran fall_set1 when v(pwm)=$&half_core fall=6 td=$&release_v
meas tran fall_set2 when v(pwm)=$&half_core fall=16 td=$&release_v
meas tran fall_set3 when v(pwm)=$&half_core fall=25 td=$&release_v
meas tran upper_set1 when v(xpithue.xcore.phi_n)=$&half_vdd fall=1 td=$&fall_set1
meas tran upper_set2 when v(xpithue.xcore.phi_n)=$&half_vdd fall=1 td=$&fall_set2
meas tran upper_set3 when v(xpithue.xcore.phi_n)=$&half_vdd fall=1 td=$&fall_set3
meas tran a_set1 find v(a) at=$&upper_set1
meas tran a_set2 find v(a) at=$&upper_set2
meas tran a_set3 find v(a) at=$&upper_set3
let a_start_mv_set1 = a_set1 * 1000
let a_start_mv_set2 = a_set2 * 1000
let a_start_mv_set3 = a_set3 * 1000
print a_start_mv_set1 a_start_mv_set2 a_start_mv_set3

* CAPACITOR PLATES OVER THE RUN
meas tran top_max_v max v(xpithue.xcore.top) from=$&release_v to=$&read_time
meas tran top_min_v min v(xpithue.xcore.top) from=$&release_v to=$&read_time
meas tran bottom_max_v max v(xpithue.xcore.xcal.bottom) from=$&release_v to=$&read_time
meas tran bottom_min_v min v(xpithue.xcore.xcal.bottom) from=$&release_v to=$&read_time
.endc
.end
