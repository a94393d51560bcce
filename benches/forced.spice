* The core with both supplies already up and its latches and diode nodes forced at
* the start: n0 and p0 set the N and P latches, a0 and c0 set A and C as fractions of
* vdd. The deck sets cu, cl, iph (per diode) and the four start values before it
* includes this file.
.include $ROOT/spice/pithue_core.spice
.include $ROOT/benches/photodiode.spice

.ic v(xcore.n)={n0 * vdd} v(xcore.nb)={(1 - n0) * vdd}
.ic v(xcore.p)={p0 * vdd} v(xcore.pb)={(1 - p0) * vdd}
.ic v(a)={a0 * vdd} v(c)={c0 * vdd}
.include $ROOT/benches/parked.spice

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
vvdd_core vdd_core_in 0 {vdd_core}
rvdd_core vdd_core_in vdd_core 2
rcal_u cal_u 0 2k
rcal_l cal_l 0 2k

xcore vdd vdd_core 0 a c cal_u cal_l pwm pithue_core
xdiode a c 0 photodiode cu={cu} cl={cl} iu={iph} il={iph}
cload pwm 0 5f
