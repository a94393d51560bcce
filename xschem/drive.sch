v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=n}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=p}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=chi}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=clo_b}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=phi_n}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=phi_pb}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=sh}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=sh_b}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=rn}
C {devices/opin.sym} -400 160 0 0 {name=p13 lab=set}
C {devices/opin.sym} -400 190 0 0 {name=p14 lab=pwm}

T {SET FROM C_LO} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=clo_b}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 lab=set}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=vdd}
T {logic size} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 lab=set}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=clo_b}
C {devices/lab_pin.sym} 20 110 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 lab=vss}
T {logic size} 40 70 0 0 0.2 0.2 {}

T {T_HOLD AFTER C_HI} 300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l10 lab=chi}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l11 lab=chi_b}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l12 lab=vdd}
T {logic size} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 0 {name=l13 lab=chi_b}
C {devices/lab_pin.sym} 280 80 0 0 {name=l14 lab=chi}
C {devices/lab_pin.sym} 320 110 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
T {logic size} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -180 0 0 {name=MP3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -210 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 530 -180 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 570 -150 0 0 {name=l19 lab=cs1}
C {devices/lab_pin.sym} 570 -180 0 0 {name=l20 lab=vdd}
T {quarter of the bias unit, about 60 nA} 590 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -80 0 0 {name=MP4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -110 0 0 {name=l21 lab=cs1}
C {devices/lab_pin.sym} 530 -80 0 0 {name=l22 lab=chi_b}
C {devices/lab_pin.sym} 570 -50 0 0 {name=l23 lab=d1}
C {devices/lab_pin.sym} 570 -80 0 0 {name=l24 lab=vdd}
T {minimum switch} 590 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 80 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 50 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 530 80 0 0 {name=l26 lab=chi_b}
C {devices/lab_pin.sym} 570 110 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 570 80 0 0 {name=l28 lab=vss}
T {fast reset of the ramp} 590 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 80 0 0 {name=MC1 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 50 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 80 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 740 110 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 740 80 0 0 {name=l126 lab=vdd}
T {gate cap, 28 fF while d1 is low} 760 70 0 0 0.2 0.2 {}
T {A MIM cap here, with its 55 mohm series resistor, stalled ngspice at each edge.} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -80 0 0 {name=MP5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -110 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 830 -80 0 0 {name=l32 lab=d1}
C {devices/lab_pin.sym} 870 -50 0 0 {name=l33 lab=d1b}
C {devices/lab_pin.sym} 870 -80 0 0 {name=l34 lab=vdd}
T {long channel limits crowbar on the ramp} 890 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 80 0 0 {name=MN4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 50 0 0 {name=l35 lab=d1b}
C {devices/lab_pin.sym} 830 80 0 0 {name=l36 lab=d1}
C {devices/lab_pin.sym} 870 110 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 870 80 0 0 {name=l38 lab=vss}
T {long channel limits crowbar on the ramp} 890 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=MP6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l40 lab=d1b}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l41 lab=rn}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l42 lab=vdd}
T {logic size} 1140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MN5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l43 lab=rn}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l44 lab=d1b}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l46 lab=vss}
T {logic size} 1140 70 0 0 0.2 0.2 {}

T {PHI_P HELD T_HOLD AFTER P FALLS} 300 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 420 0 0 {name=MP7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 390 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 530 420 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 570 450 0 0 {name=l49 lab=cs2}
C {devices/lab_pin.sym} 570 420 0 0 {name=l50 lab=vdd}
T {quarter of the bias unit, about 60 nA} 590 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 520 0 0 {name=MP8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 490 0 0 {name=l51 lab=cs2}
C {devices/lab_pin.sym} 530 520 0 0 {name=l52 lab=p}
C {devices/lab_pin.sym} 570 550 0 0 {name=l53 lab=d2}
C {devices/lab_pin.sym} 570 520 0 0 {name=l54 lab=vdd}
T {minimum switch} 590 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 680 0 0 {name=MN6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 650 0 0 {name=l55 lab=d2}
C {devices/lab_pin.sym} 530 680 0 0 {name=l56 lab=p}
C {devices/lab_pin.sym} 570 710 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 570 680 0 0 {name=l58 lab=vss}
T {fast reset of the ramp} 590 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 680 0 0 {name=MC2 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 700 680 0 0 {name=l60 lab=d2}
C {devices/lab_pin.sym} 740 710 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 740 680 0 0 {name=l128 lab=vdd}
T {same ramp as MC1} 760 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 520 0 0 {name=MP9 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 490 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 830 520 0 0 {name=l62 lab=d2}
C {devices/lab_pin.sym} 870 550 0 0 {name=l63 lab=d2b}
C {devices/lab_pin.sym} 870 520 0 0 {name=l64 lab=vdd}
T {long channel limits crowbar on the ramp} 890 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 680 0 0 {name=MN7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 650 0 0 {name=l65 lab=d2b}
C {devices/lab_pin.sym} 830 680 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 870 710 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 870 680 0 0 {name=l68 lab=vss}
T {long channel limits crowbar on the ramp} 890 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 520 0 0 {name=MP10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l70 lab=d2b}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l71 lab=phi_pb}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l72 lab=vdd}
T {opens phi_p promptly} 1140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 680 0 0 {name=MN8 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l73 lab=phi_pb}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l74 lab=d2b}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l76 lab=vss}
T {weak, so phi_p closes after phi_n} 1140 670 0 0 0.2 0.2 {}

T {SHORT = NOR(N, P)} 1400 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -180 0 0 {name=MP11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l78 lab=n}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l79 lab=x3}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l80 lab=vdd}
T {series pair} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -80 0 0 {name=MP12 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l81 lab=x3}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l82 lab=p}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l83 lab=sh}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l84 lab=vdd}
T {series pair} 1440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 80 0 0 {name=MN9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l85 lab=sh}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l86 lab=n}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l88 lab=vss}
T {wide, so the short opens first} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 80 0 0 {name=MN10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 50 0 0 {name=l89 lab=sh}
C {devices/lab_pin.sym} 1530 80 0 0 {name=l90 lab=p}
C {devices/lab_pin.sym} 1570 110 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1570 80 0 0 {name=l92 lab=vss}
T {wide, so the short opens first} 1590 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -80 0 0 {name=MP13 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l94 lab=sh}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l95 lab=sh_b}
C {devices/lab_pin.sym} 1820 -80 0 0 {name=l96 lab=vdd}
T {logic size} 1840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 80 0 0 {name=MN11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l97 lab=sh_b}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l98 lab=sh}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l100 lab=vss}
T {logic size} 1840 70 0 0 0.2 0.2 {}

T {PHI_N BUFFER} 1400 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MP15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l102 lab=n}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l103 lab=nb1}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l104 lab=vdd}
T {logic size} 1440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 680 0 0 {name=MN13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l105 lab=nb1}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l106 lab=n}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l108 lab=vss}
T {logic size} 1440 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 520 0 0 {name=MP16 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 490 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1630 520 0 0 {name=l110 lab=nb1}
C {devices/lab_pin.sym} 1670 550 0 0 {name=l111 lab=phi_n}
C {devices/lab_pin.sym} 1670 520 0 0 {name=l112 lab=vdd}
T {weak, so phi_n closes after the short opens} 1690 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 680 0 0 {name=MN14 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 650 0 0 {name=l113 lab=phi_n}
C {devices/lab_pin.sym} 1630 680 0 0 {name=l114 lab=nb1}
C {devices/lab_pin.sym} 1670 710 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1670 680 0 0 {name=l116 lab=vss}
T {opens phi_n promptly} 1690 670 0 0 0.2 0.2 {}

T {PWM, HIGH IN T_L} 2100 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP14 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l118 lab=p}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l119 lab=pwm}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l120 lab=vdd}
T {logic size} 2140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 680 0 0 {name=MN12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l121 lab=pwm}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l122 lab=p}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l124 lab=vss}
T {logic size} 2140 670 0 0 0.2 0.2 {}
T {LATCH INPUT LOADS} 2100 -260 0 0 0.25 0.25 {}
T {gate capacitance near 120 fF on set and rn,
so the latch inputs move in tens of ns} 2200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -180 0 0 {name=MCPS l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -210 0 0 {name=lmcpsd lab=vdd}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=lmcpsg lab=set}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=lmcpss lab=vdd}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=lmcpsb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -20 0 0 {name=MCNS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=lmcnsd lab=vss}
C {devices/lab_pin.sym} 2080 -20 0 0 {name=lmcnsg lab=set}
C {devices/lab_pin.sym} 2120 10 0 0 {name=lmcnss lab=vss}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=lmcnsb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -180 0 0 {name=MCPR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -210 0 0 {name=lmcprd lab=vdd}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=lmcprg lab=rn}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=lmcprs lab=vdd}
C {devices/lab_pin.sym} 2320 -180 0 0 {name=lmcprb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -20 0 0 {name=MCNR l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=lmcnrd lab=vss}
C {devices/lab_pin.sym} 2280 -20 0 0 {name=lmcnrg lab=rn}
C {devices/lab_pin.sym} 2320 10 0 0 {name=lmcnrs lab=vss}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=lmcnrb lab=vss}
