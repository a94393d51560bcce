PITHUE comparator input noise
* ngspice has no periodic noise analysis, so each figure is an estimate of cycle
* jitter from .noise: the comparator held at its switching point, its output noise
* integrated from 1 Hz to 1 GHz and referred to the input by the low-frequency gain.

* ngspice runs no .noise under KLU, which the configurations choose for transients, so
* this deck goes back to the default sparse solver.
.option sparse

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias
xladder vdd 0 v_hi v_lo ladder

* COMPARATORS WITH THEIR SCHMITT LOADS
xcmp_ahi vdd 0 a v_hi vbn ahi_o comp_n
xst_ahi vdd 0 ahi_o vbn ahi schmitt_n
xcmp_clo vdd 0 c_lo v_lo vbp clo_o comp_p
xst_clo vdd 0 clo_o vbp clo_b schmitt_p
xcmp_chi vdd 0 c_hi v_hi vbn chi_o comp_hi
xst_chi vdd 0 chi_o vbn chi schmitt_n

* WIRE AND NEXT-STAGE ESTIMATES
cw_v_hi v_hi 0 4f
cw_v_lo v_lo 0 4f
cw_vbn vbn 0 4f
cw_vbp vbp 0 4f
cw_ahi_o ahi_o 0 1f
cw_clo_o clo_o 0 1f
cw_chi_o chi_o 0 1f
cl_ahi ahi 0 4f
cl_clo clo_b 0 4f
cl_chi chi 0 4f

* DC SERVOS
* Each servo moves its comparator input until the input stage of the Schmitt
* trigger sits at mid-supply, which is where the trigger switches. The servo
* reaches the input through 1e12 H against 1 F, so its loop gain is far below
* 1e-6 at 1 Hz and every noise frequency sees the loop open. The series source at
* each input is the reference for the input-referred noise.
bsv_ahi sv_ahi 0 v=v(v_hi)+0.1*(v(xst_ahi.x)-v(vdd)/2)
lsv_ahi sv_ahi hold_ahi 1e12
csv_ahi hold_ahi 0 1
vin_ahi a hold_ahi dc 0 ac 1

bsv_clo sv_clo 0 v=v(v_lo)+0.1*(v(xst_clo.x)-v(vdd)/2)
lsv_clo sv_clo hold_clo 1e12
csv_clo hold_clo 0 1
vin_clo c_lo hold_clo dc 0 ac 1

bsv_chi sv_chi 0 v=v(v_hi)+0.1*(v(xst_chi.x)-v(vdd)/2)
lsv_chi sv_chi hold_chi 1e12
csv_chi hold_chi 0 1
vin_chi c_hi hold_chi dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
op
let a_hi_hold_mv = (v(a)-v(v_hi))*1000
let c_lo_hold_mv = (v(c_lo)-v(v_lo))*1000
let reset_hold_mv = (v(c_hi)-v(v_hi))*1000
print a_hi_hold_mv c_lo_hold_mv reset_hold_mv

* A_HI
noise v(ahi_o) vin_ahi dec 20 1 1g 1
let a_hi_gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
* The gain must not move between the first two points, or the servo is still closed.
let flat = abs(noise1.onoise_spectrum[1]/noise1.inoise_spectrum[1]/a_hi_gain-1)
if flat > 0.01
  echo "Error: A_hi servo is not open at 1 Hz"
end
* rppd and rhigh are OSDI models, so stop if either is silent in .noise. x40 and
* x51 are the units of the extracted ladder next to v_hi and v_lo.
let ladder_noise = "onoise_total_n.xladder.x40.nr1_body thermal noise"
let bias_noise = "onoise_total_n.xbias.xr1.nr1_body thermal noise"
if ladder_noise <= 0
  echo "Error: the ladder resistors make no noise in .noise"
end
if bias_noise <= 0
  echo "Error: the bias resistor makes no noise in .noise"
end
let a_hi_uv = onoise_total/a_hi_gain*1e6
print a_hi_gain a_hi_uv

* C_LO
noise v(clo_o) vin_clo dec 20 1 1g 1
let c_lo_gain = noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0]
let flat = abs(noise3.onoise_spectrum[1]/noise3.inoise_spectrum[1]/c_lo_gain-1)
if flat > 0.01
  echo "Error: C_lo servo is not open at 1 Hz"
end
let ladder_noise = "onoise_total_n.xladder.x51.nr1_body thermal noise"
if ladder_noise <= 0
  echo "Error: the ladder resistors make no noise in .noise"
end
let c_lo_uv = onoise_total/c_lo_gain*1e6
print c_lo_gain c_lo_uv

* RESET END
noise v(chi_o) vin_chi dec 20 1 1g 1
let reset_gain = noise5.onoise_spectrum[0]/noise5.inoise_spectrum[0]
let flat = abs(noise5.onoise_spectrum[1]/noise5.inoise_spectrum[1]/reset_gain-1)
if flat > 0.01
  echo "Error: reset servo is not open at 1 Hz"
end
let reset_uv = onoise_total/reset_gain*1e6
print reset_gain reset_uv
.endc
.end
