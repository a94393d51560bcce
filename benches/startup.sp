PITHUE bias reference start-up from a 10 us supply ramp and recovery from a collapse

* TIMING
* The start-up is judged over five times the 20 us start-up target, so the value
* there is final. The collapse follows at a steady supply and the run ends once the
* recovered current has had the same time to settle.
.param t_ramp = 10u
.param t_target = 20u
.param t_settled = {5 * t_target}
.param t_hold = 5u
.param t_edge = 50n
.param t_release = {t_settled + t_edge + t_hold}
.param t_stop = {t_release + 2.5 * t_target}
.param t_step = {t_ramp / 1000}
.csparam t_settled = {t_settled}
.csparam t_release = {t_release}

* SUPPLY
vsupply supply 0 pwl 0 0 {t_ramp} {vdd}
rsupply supply vdd 5

* REFERENCE
xbias vdd 0 vbn vbp bias

* CONSUMER GATES AND ROUTING
xload_n half vbn 0 0 sg13_hv_nmos w=20u l=4u ng=20
xload_p half vbp vdd vdd sg13_hv_pmos w=30u l=4u ng=15
vhalf half 0 pwl 0 0 {t_ramp} {vdd / 2}
cwire_n vbn 0 50f
cwire_p vbp 0 50f

* MIRROR OUTPUTS
xout_n drain_n vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
vout_n drain_n 0 pwl 0 0 {t_ramp} {vdd / 2}
xout_p drain_p vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
vout_p drain_p 0 pwl 0 0 {t_ramp} {vdd / 2}

* COLLAPSE
* Clamps of 1 um length stay off with no gate drive, so they leak nothing that moves
* the start-up, and are wide enough to hold vbp at vdd and vbn at vss against the
* start-up injector.
xclamp_p vbp clamp_p_gate vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xclamp_n vbn clamp_n_gate 0 0 sg13_hv_nmos w=4u l=1u ng=1
vclamp_p clamp_p_drive 0 pwl 0 0 {t_ramp} {vdd} {t_settled} {vdd}
+ {t_settled + t_edge} 0 {t_release} 0 {t_release + t_edge} {vdd}
vclamp_n clamp_n_drive 0 pwl 0 0 {t_settled} 0
+ {t_settled + t_edge} {vdd} {t_release} {vdd} {t_release + t_edge} 0
rclamp_p clamp_p_drive clamp_p_gate 10k
rclamp_n clamp_n_drive clamp_n_gate 10k

.tran {t_step} {t_stop}

.control
set num_threads=1
save vout_n#branch vout_p#branch
run

let i_n = -i(vout_n)
let i_p = i(vout_p)
let last = length(time) - 1
let t_collapse = t_settled
meas tran i_n_final find i_n at=$&t_collapse
meas tran i_p_final find i_p at=$&t_collapse

* START
* An output that never reaches a fifth of the 250 nA unit fails these
* measures, and the run with them.
meas tran t_on_n when i_n=50n rise=1
meas tran t_on_p when i_p=50n rise=1

* SETTLING
let error_n = abs(i_n / i_n_final - 1)
let error_p = abs(i_p / i_p_final - 1)
meas tran t_settle_n when error_n=0.05 cross=last to=$&t_collapse
meas tran t_settle_p when error_p=0.05 cross=last to=$&t_collapse

* DRIFT OVER THE LAST TENTH
let t_late = 0.9 * t_collapse
meas tran i_n_late find i_n at=$&t_late
meas tran i_p_late find i_p at=$&t_late
let drift_pct = 100 * max(abs(i_n_late / i_n_final - 1), abs(i_p_late / i_p_final - 1))

* RECOVERY
* Both outputs must come back through a fifth of the unit after the release, so
* a core that stays collapsed, or never collapsed, fails these measures.
let t_free = t_release
meas tran t_back_on_n when i_n=50n rise=1 from=$&t_free
meas tran t_back_on_p when i_p=50n rise=1 from=$&t_free
let i_n_end = i_n[last]
let i_p_end = i_p[last]
let back_error_n = abs(i_n / i_n_end - 1)
let back_error_p = abs(i_p / i_p_end - 1)
meas tran t_back_n when back_error_n=0.05 cross=last from=$&t_free
meas tran t_back_p when back_error_p=0.05 cross=last from=$&t_free
let shift_pct = 100 * max(abs(i_n_end / i_n_final - 1), abs(i_p_end / i_p_final - 1))

* FIGURES
let settle_us = 1e6 * max(max(t_settle_n, t_settle_p), max(t_on_n, t_on_p))
let recover_us = 1e6 * (max(max(t_back_n, t_back_p), max(t_back_on_n, t_back_on_p)) - t_free)
let i_unit_n_na = 1e9 * i_n_final
let i_unit_p_na = 1e9 * i_p_final
print i_unit_n_na i_unit_p_na drift_pct shift_pct

* A current still moving at the end has no final value to settle to, so the
* figure is left out and the row fails.
if drift_pct < 0.5
  print settle_us
else
  echo "reference still drifting at the end of the run, settle_us not given"
end

* A recovery that ends away from the current before the collapse has found
* another state, so the figure is left out.
if shift_pct < 0.5
  print recover_us
else
  echo "reference not back at its current before the collapse, recover_us not given"
end
.endc

.end
