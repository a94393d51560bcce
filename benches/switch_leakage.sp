PITHUE switch leakage testbench, off-leakage into A and C and the on-resistance of the short

* SWITCH STATE AND NODE LEVELS
* Levels are fractions of vdd. The gates are set per case by alterparam.
.param a_level=0 c_level=1
.param phi_n_level=0 phi_pb_level=1 sh_level=0

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
xdut vdd 0 a c phi_n phi_pb sh sh_b switches

* NODE DRIVERS
va a_in 0 {a_level * vdd}
ra a_in a 1k
vc c_in 0 {c_level * vdd}
rc c_in c 1k

* GATE DRIVERS
vphi_n phi_n_in 0 {phi_n_level * vdd}
rphi_n phi_n_in phi_n 1k
vphi_pb phi_pb_in 0 {phi_pb_level * vdd}
rphi_pb phi_pb_in phi_pb 1k
vsh sh_in 0 {sh_level * vdd}
rsh sh_in sh 1k
vsh_b sh_b_in 0 {(1 - sh_level) * vdd}
rsh_b sh_b_in sh_b 1k

.control
set num_threads=1

* A IN T_U, SHORT OFF
set leaks_a = ( )
foreach level 0 0.3 0.6
  alterparam a_level=$level
  alterparam c_level=1
  alterparam sh_level=0
  reset
  op
  let leak = 1e12 * abs(i(va))
  echo "leak_a at $level vdd (pA): $&leak"
  set leaks_a = ( $leaks_a $&leak )
end

* C IN T_L, A DRIVEN WITH C
* The short is on in T_l, so A and C are one node and both currents count. The short
* off is run too, because its gate edges leak differently.
set leaks_c = ( )
foreach short 1 0
  foreach level 0.95 0.7 0.4
    alterparam a_level=$level
    alterparam c_level=$level
    alterparam sh_level=$short
    reset
    op
    let leak = 1e12 * abs(i(va) + i(vc))
    echo "leak_c at $level vdd, sh $short (pA): $&leak"
    set leaks_c = ( $leaks_c $&leak )
  end
end

* SHORT ON-RESISTANCE
* 10 mV across the short, centred on 2.5 V.
alterparam sh_level=1
reset
alter va dc = 2.495
alter vc dc = 2.505
op
let short_ron_kohm = 1e-3 * (v(c) - v(a)) / abs(i(vc))

* WORST CASES
compose leaks_a values $leaks_a
compose leaks_c values $leaks_c
let leak_a_pa = vecmax(leaks_a)
let leak_c_pa = vecmax(leaks_c)

print leak_a_pa
print leak_c_pa
print short_ron_kohm
.endc

.end
