PITHUE park testbench, rst_n asserted in T_u of set 1 at 20 nA per diode

.include $ROOT/spice/pithue.spice
.include $ROOT/benches/photodiode.spice

.param cu=2p cl=1.5p cx=1p iph=20n fixed=2u
.param iu={iph} il={iph}
.param swing={vdd * 43 / 66}

* TIMING
* The core starts in T_l with A and C at c0 of vdd, so the first fall after the release
* comes when C reaches v_lo. The sequencer moves the capacitor across U in the T_l of
* the next cycle, and rst_n falls a tenth of the way into the T_u that follows.
.param c0=0.45 release=5u
.param first_fall={cl * (c0 - 23 / 66) * vdd / iph}
.param period_park={(cu + cl) * swing / iph + fixed}
.param upper_set1={(cu + cx) * swing / iph}
.param assert={first_fall + period_park + 0.1 * upper_set1}
.param tstop={assert + 60u}
.csparam release_v={release} assert_v={assert} tstop_v={tstop} read_time={tstop - 1u}
.csparam half_core={vdd_core / 2} half_vdd={vdd / 2} vdd_v={vdd}

* SUPPLIES UP, CORE IN T_L
.ic v(xpithue.xcore.n)=0 v(xpithue.xcore.nb)={vdd}
.ic v(xpithue.xcore.p)=0 v(xpithue.xcore.pb)={vdd}
.ic v(a)={c0 * vdd} v(c)={c0 * vdd}
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 {vdd_core}
rvdd_core vdd_core_in vdd_core 2

* CALCAP PARKED
* With rst_n low the decode sits in park. Its nets start there, as in the testbenches
* that include benches/parked.spice.
.ic v(xpithue.xcore.xcal.h_cs)={vdd} v(xpithue.xcore.xcal.h_mid)={vdd} v(xpithue.xcore.xcal.h)={vdd}
.ic v(xpithue.xcore.xcal.d)=0
.ic v(xpithue.xcore.xcal.ub)={vdd} v(xpithue.xcore.xcal.lb)={vdd} v(xpithue.xcore.xcal.n1)={vdd} v(xpithue.xcore.xcal.t1)=0
.ic v(xpithue.xcore.xcal.x1_mid)={vdd} v(xpithue.xcore.xcal.x1)=0 v(xpithue.xcore.xcal.g1b_supply)={vdd}
.ic v(xpithue.xcore.g1b)={vdd} v(xpithue.xcore.g1)=0
.ic v(xpithue.xcore.xcal.x2_mid)={vdd} v(xpithue.xcore.xcal.x2)=0 v(xpithue.xcore.xcal.g2b_supply)={vdd}
.ic v(xpithue.xcore.xcal.g2b)={vdd} v(xpithue.xcore.xcal.g2)=0
.ic v(xpithue.xcore.xcal.x4_mid)={vdd} v(xpithue.xcore.xcal.x4)=0 v(xpithue.xcore.xcal.g4b_supply)={vdd}
.ic v(xpithue.xcore.xcal.g4b)={vdd} v(xpithue.xcore.xcal.g4)=0
.ic v(xpithue.xcore.xcal.g3_mid1)={vdd} v(xpithue.xcore.xcal.g3_mid2)={vdd} v(xpithue.xcore.xcal.g3_mid3)={vdd}
.ic v(xpithue.xcore.xcal.g3_mid4)={vdd} v(xpithue.xcore.xcal.g3)={vdd}
.ic v(xpithue.xcore.xcal.g5_mid)={vdd} v(xpithue.xcore.xcal.g5_mid2)={vdd} v(xpithue.xcore.xcal.g5_mid3)={vdd}
.ic v(xpithue.xcore.xcal.g5_dl)=0 v(xpithue.xcore.xcal.g5)={vdd}
.ic v(xpithue.xcore.xcal.o_mid1)={vdd} v(xpithue.xcore.xcal.o_mid2)={vdd} v(xpithue.xcore.xcal.o_mid3)={vdd}
.ic v(xpithue.xcore.xcal.o)=0
.ic v(xpithue.xcore.xcal.psb_up)={vdd} v(xpithue.xcore.xcal.psb)={vdd} v(xpithue.xcore.xcal.psb_mid2)=0 v(xpithue.xcore.xcal.ps_down)=0 v(xpithue.xcore.xcal.ps)=0
.ic v(xpithue.xcore.top)=0 v(xpithue.xcore.xcal.top_park)=0 v(xpithue.xcore.xcal.bottom)=0

* CLOCK AND RESET
.param fclk=5e6 cosim_delay=1u
aclk 0 clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
vrst rst_in 0 pwl 0 0 {release} 0 {release + 1n} {vdd_core} {assert} {vdd_core} {assert + 1n} 0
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

.include $ROOT/benches/step.spice
.tran 100n {tstop} 0 {step_limit}
.save v(a) v(pwm) v(xpithue.xcore.phi_n) v(xpithue.xcore.cal_u_hv)
+ v(xpithue.xcore.top) v(xpithue.xcore.xcal.bottom) v(xpithue.xcore.xcal.ps)

.control
set num_threads=1
run

* WHERE RST_N FELL
* It must fall with set 1 in place (cal_u high), in T_u (pwm low, phi_n open).
meas tran cal_u_level find v(xpithue.xcore.cal_u_hv) at=$&assert_v
meas tran pwm_level find v(pwm) at=$&assert_v
meas tran phi_n_level find v(xpithue.xcore.phi_n) at=$&assert_v
meas tran a_at_assert find v(a) at=$&assert_v
let in_set1_upper = (cal_u_level gt half_vdd) * (pwm_level lt half_core) * (phi_n_level lt half_vdd)
print in_set1_upper a_at_assert

* PLATE SHORT
* The run must hold the whole short and the park after it. A short that has not ended
* by the end of the run fails its measure, and the run with it.
meas tran release_at when v(xpithue.xcore.cal_u_hv)=$&half_vdd fall=1 td=$&assert_v
meas tran short_on when v(xpithue.xcore.xcal.ps)=$&half_vdd rise=1 td=$&assert_v
meas tran short_off when v(xpithue.xcore.xcal.ps)=$&half_vdd fall=1 td=$&assert_v
let short_wait_us = (short_on - release_at) * 1e6
let short_us = (short_off - short_on) * 1e6
print short_wait_us short_us

* PLATES AND A AFTER RST_N FELL
meas tran top_min_v min v(xpithue.xcore.top) from=$&assert_v to=$&tstop_v
meas tran top_max_v max v(xpithue.xcore.top) from=$&assert_v to=$&tstop_v
meas tran bottom_min_v min v(xpithue.xcore.xcal.bottom) from=$&assert_v to=$&tstop_v
meas tran bottom_max_v max v(xpithue.xcore.xcal.bottom) from=$&assert_v to=$&tstop_v
meas tran a_lowest min v(a) from=$&assert_v to=$&tstop_v
meas tran top_end_v find v(xpithue.xcore.top) at=$&read_time
meas tran bottom_end_v find v(xpithue.xcore.xcal.bottom) at=$&read_time
let a_lowest_mv = a_lowest * 1000
let below = -1 * (top_min_v lt bottom_min_v ? top_min_v : bottom_min_v)
let above = (top_max_v gt bottom_max_v ? top_max_v : bottom_max_v) - vdd_v
let outside = below gt above ? below : above
let plate_outside_v = outside gt 0 ? outside : 0
print a_lowest_mv top_end_v bottom_end_v

* The figure stands only where rst_n fell in T_u of set 1.
if in_set1_upper > 0
  print plate_outside_v
else
  echo "rst_n did not fall in T_u of set 1, so plate_outside_v is not printed"
end
.endc
.end
