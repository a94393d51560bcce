PITHUE switch leakage testbench, off-leakage into A and C and the on-resistance of the short

* SWITCH STATE AND NODE LEVELS
* Levels are fractions of vdd. The gates are set per case by alterparam.
.param a_level=0 c_level=1
.param phi_n_level=0 phi_pb_level=1 sh_level=0

vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 2
xdut vdd 0 a c phi_n phi_pb sh sh_b v_hi top g1 g1b switches

* LADDER TAP AND PARKED PLATE
* v_hi through the ladder's tap resistance, and the top plate on vss through the park
* resistor of calcap, with its switch to A off
vv_hi v_hi_in 0 {43 / 66 * vdd}
rv_hi v_hi_in v_hi 375k
cv_hi v_hi 0 1.2p
rtop top 0 200k
vg1 g1_in 0 0
rg1 g1_in g1 1k
vg1b g1b_in 0 {vdd}
rg1b g1b_in g1b 1k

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
* off is run too, because its gate edges leak differently. With the short off, A above
* v_hi forward-biases the A well, a state the core never enters because A rises past
* v_hi only in T_l. Those two cases are printed on their own and stay out of the worst.
set leaks_c = ( )
set leaks_c_off_high = ( )
foreach short 1 0
  foreach level 0.95 0.7 0.6 0.4
    alterparam a_level=$level
    alterparam c_level=$level
    alterparam sh_level=$short
    reset
    op
    let leak = 1e12 * abs(i(va) + i(vc))
    echo "leak_c at $level vdd, sh $short (pA): $&leak"
    if $short = 0 & $level > 0.65
      set leaks_c_off_high = ( $leaks_c_off_high $&leak )
    else
      set leaks_c = ( $leaks_c $&leak )
    end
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
compose leaks_c_off_high values $leaks_c_off_high
let leak_c_off_above_v_hi_pa = vecmax(leaks_c_off_high)

print leak_a_pa
print leak_c_pa
print leak_c_off_above_v_hi_pa
print short_ron_kohm
.endc

.end
