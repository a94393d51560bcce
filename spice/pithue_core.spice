* PITHUE analog core

.subckt pithue_core vdd vdd_core vss a c cal_u cal_l pwm

* REFERENCE AND THRESHOLDS
xbias vdd vss vbn vbp bias
xladder vdd vss v_hi v_lo ladder

* COMPARATORS
xcmp_ahi vdd vss a v_hi vbn ahi_o comp_n
xcmp_chi vdd vss c v_hi vbn chi_o comp_hi
xcmp_clo vdd vss c v_lo vbp clo_o comp_p
xst_ahi vdd vss ahi_o vbn ahi schmitt_n
xst_chi vdd vss chi_o vbn chi schmitt_n
xst_clo vdd vss clo_o vbp clo_b schmitt_p

* STATE AND SWITCH DRIVE
xlat_n vdd vss set rn n nb rs_latch
xlat_p vdd vss set ahi p pb rs_latch
xdrive vdd vss vbp n p chi clo_b phi_n phi_pb sh sh_b rn set pwm_hv drive
xsw vdd vss a c phi_n phi_pb sh sh_b v_hi top g1 g1b switches

* CALIBRATION CAPACITOR
xup_u vdd_core vdd vss cal_u cal_u_hv sg13g2_LevelUp
xup_l vdd_core vdd vss cal_l cal_l_hv sg13g2_LevelUp
xcal vdd vss c cal_u_hv cal_l_hv top g1 g1b vbp calcap

* OUTPUT
xdown vdd_core vss pwm_hv pwm level_down

* WIRE ESTIMATES
* A and C are kept short in the floorplan; the other nets cross the macro.
cw_a a vss 3f
cw_c c vss 3f
cw_v_hi v_hi vss 6f
cw_v_lo v_lo vss 4f
cw_top top vss 3f
cw_g1 g1 vss 3f
cw_g1b g1b vss 3f
cw_vbn vbn vss 4f
cw_vbp vbp vss 4f
cw_ahi_o ahi_o vss 1f
cw_chi_o chi_o vss 1f
cw_clo_o clo_o vss 1f
cw_ahi ahi vss 2f
cw_chi chi vss 2f
cw_clo_b clo_b vss 2f
cw_set set vss 2f
cw_rn rn vss 2f
cw_n n vss 2f
cw_nb nb vss 1f
cw_p p vss 2f
cw_pb pb vss 1f
cw_phi_n phi_n vss 3f
cw_phi_pb phi_pb vss 3f
cw_sh sh vss 3f
cw_sh_b sh_b vss 3f
cw_cal_u_hv cal_u_hv vss 3f
cw_cal_l_hv cal_l_hv vss 3f
cw_pwm_hv pwm_hv vss 3f
.ends pithue_core
