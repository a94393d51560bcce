.include $ROOT/spice/pithue_core.spice

* clk is an XSPICE digital node. The other logic ports are analog at vdd_core.
.subckt pithue vdd vdd_core vss a c clk rst_n pwm
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done valid

* CORE
xcore vdd vdd_core vss a c cal_u cal_l pwm pithue_core

* SEQUENCER
* The RTL runs in Icarus through d_cosim. Bridges stand for its flip-flops' pins,
* and the kit's buffers drive everything analog.
abridge_in [rst_n pwm] [rst_n_logic pwm_logic] core_input
aseq [clk rst_n_logic pwm_logic]
+ [cal_u_logic cal_l_logic code9_logic code8_logic code7_logic code6_logic code5_logic
+ code4_logic code3_logic code2_logic code1_logic code0_logic done_logic valid_logic] sequencer
abridge_cal [cal_u_logic cal_l_logic] [cal_u_pin cal_l_pin] cal_output
abridge_out [code9_logic code8_logic code7_logic code6_logic code5_logic
+ code4_logic code3_logic code2_logic code1_logic code0_logic done_logic valid_logic]
+ [code9_in code8_in code7_in code6_in code5_in
+ code4_in code3_in code2_in code1_in code0_in done_in valid_in] core_output
* The cal_u and cal_l bridges switch in 1 ns into an RC of 20 ns, which stands for the
* pin's edge as the bridges do. With a straight 20 ns ramp ngspice took one 30 ns step
* across the buffer's flip and stopped, and the curvature of the RC edge keeps the steps
* short.
redge_cal_u cal_u_pin cal_u_in 20k
cedge_cal_u cal_u_in vss 1p
redge_cal_l cal_l_pin cal_l_in 20k
cedge_cal_l cal_l_in vss 1p

.model core_input adc_bridge in_low={vdd_core / 2} in_high={vdd_core / 2}
* Icarus cannot step back in time. An output that it makes inside a time step longer
* than the model's delay makes ngspice cut that step, and a cut step that then ends
* before the output sends Icarus back in time. A delay above the largest time step of
* the cal testbench (0.1 us) avoids the cut, and only moves every output 1 us later.
* The deck sets cosim_delay: 1 us at 5 MHz, less where clock events bound the step.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pithue_seq.vvp"] delay={cosim_delay}
* The bridges' edges take 20 ns, so ngspice follows each buffer's flip over several steps.
* With 0.2 ns edges the whole chain switched inside one step and the cal run stopped at the
* first cal_u edge. The kit's buffers restore a real edge.
.model core_output dac_bridge out_low=0 out_high={vdd_core} t_rise=20n t_fall=20n
.model cal_output dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xbuf_cal_u cal_u cal_u_in vdd_core vss sg13g2_buf_1
xbuf_cal_l cal_l cal_l_in vdd_core vss sg13g2_buf_1
xbuf_code9 code9 code9_in vdd_core vss sg13g2_buf_1
xbuf_code8 code8 code8_in vdd_core vss sg13g2_buf_1
xbuf_code7 code7 code7_in vdd_core vss sg13g2_buf_1
xbuf_code6 code6 code6_in vdd_core vss sg13g2_buf_1
xbuf_code5 code5 code5_in vdd_core vss sg13g2_buf_1
xbuf_code4 code4 code4_in vdd_core vss sg13g2_buf_1
xbuf_code3 code3 code3_in vdd_core vss sg13g2_buf_1
xbuf_code2 code2 code2_in vdd_core vss sg13g2_buf_1
xbuf_code1 code1 code1_in vdd_core vss sg13g2_buf_1
xbuf_code0 code0 code0_in vdd_core vss sg13g2_buf_1
xbuf_done done done_in vdd_core vss sg13g2_buf_1
xbuf_valid valid valid_in vdd_core vss sg13g2_buf_1

* WIRE ESTIMATES
* cal_u and cal_l run from the sequencer across the macro to the level shifters.
cw_cal_u cal_u vss 5f
cw_cal_l cal_l vss 5f
.ends pithue
