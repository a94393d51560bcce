* The calcap decode starts parked, where rst_n low holds it. Its interlock loops and
* stacks start there, because with the supplies up the operating point alone did not
* always converge. x1_mid, x2_mid and x4_mid sit a few tens of mV below vdd by leakage.
.ic v(xcore.xcal.h_cs)={vdd} v(xcore.xcal.h_mid)={vdd} v(xcore.xcal.h)={vdd}
.ic v(xcore.xcal.d)=0
.ic v(xcore.xcal.ub)={vdd} v(xcore.xcal.lb)={vdd} v(xcore.xcal.n1)={vdd} v(xcore.xcal.t1)=0
.ic v(xcore.xcal.x1_mid)={vdd} v(xcore.xcal.x1)=0 v(xcore.xcal.g1b_supply)={vdd}
.ic v(xcore.g1b)={vdd} v(xcore.g1)=0
.ic v(xcore.xcal.x2_mid)={vdd} v(xcore.xcal.x2)=0 v(xcore.xcal.g2b_supply)={vdd}
.ic v(xcore.xcal.g2b)={vdd} v(xcore.xcal.g2)=0
.ic v(xcore.xcal.x4_mid)={vdd} v(xcore.xcal.x4)=0 v(xcore.xcal.g4b_supply)={vdd}
.ic v(xcore.xcal.g4b)={vdd} v(xcore.xcal.g4)=0
.ic v(xcore.xcal.g3_mid1)={vdd} v(xcore.xcal.g3_mid2)={vdd} v(xcore.xcal.g3_mid3)={vdd}
.ic v(xcore.xcal.g3_mid4)={vdd} v(xcore.xcal.g3)={vdd}
.ic v(xcore.xcal.g5_mid)={vdd} v(xcore.xcal.g5_mid2)={vdd} v(xcore.xcal.g5_mid3)={vdd}
.ic v(xcore.xcal.g5_dl)=0 v(xcore.xcal.g5)={vdd}
.ic v(xcore.xcal.o_mid1)={vdd} v(xcore.xcal.o_mid2)={vdd} v(xcore.xcal.o_mid3)={vdd}
.ic v(xcore.xcal.o)=0
.ic v(xcore.xcal.psb_up)={vdd} v(xcore.xcal.psb)={vdd} v(xcore.xcal.psb_mid2)=0 v(xcore.xcal.ps_down)=0 v(xcore.xcal.ps)=0
.ic v(xcore.top)=0 v(xcore.xcal.top_park)=0 v(xcore.xcal.bottom)=0
