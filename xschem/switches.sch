v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=c}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=phi_n}
C {devices/ipin.sym} -300 -50 0 0 {name=p6 lab=phi_pb}
C {devices/ipin.sym} -300 -20 0 0 {name=p7 lab=sh}
C {devices/ipin.sym} -300 10 0 0 {name=p8 lab=sh_b}
C {devices/iopin.sym} -300 40 0 0 {name=p9 lab=v_hi}
C {devices/iopin.sym} -300 70 0 0 {name=p10 lab=top}
C {devices/ipin.sym} -300 100 0 0 {name=p11 lab=g1}
C {devices/ipin.sym} -300 130 0 0 {name=p12 lab=g1b}
T {A TO VSS} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=phi_n}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=vss}
T {L of 1u keeps off-leakage near 0.2 pA at ff 70 C} 40 -90 0 0 0.2 0.2 {}
T {C TO VDD} 300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP1 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l6 lab=phi_pb}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l8 lab=vdd}
T {about 17k on, so C rises over 60 ns or more} 340 -100 0 0 0.2 0.2 {}
T {narrow drain keeps junction leakage low} 340 -80 0 0 0.2 0.2 {}
T {SHORT, A TO C} 600 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -80 0 0 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l9 lab=c}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l10 lab=sh}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l12 lab=vss}
T {carries the short near v_lo, where the PMOS body effect weakens it} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 40 0 0 {name=MP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 0 {name=l13 lab=short_mid}
C {devices/lab_pin.sym} 580 40 0 0 {name=l14 lab=sh_b}
C {devices/lab_pin.sym} 620 70 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 620 40 0 0 {name=l16 lab=a_well}
T {narrowest, since its gate-induced drain leakage into A scales with W; in the A well;
shortest, since the channel of the closed short follows C in T_l and adds to its charge} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=MP3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l17 lab=c}
C {devices/lab_pin.sym} 580 160 0 0 {name=l18 lab=sh_b}
C {devices/lab_pin.sym} 620 190 0 0 {name=l19 lab=short_mid}
C {devices/lab_pin.sym} 620 160 0 0 {name=l20 lab=vdd}
T {C side of the short, in the vdd well because C sits at vdd in T_u; shortest, so the pair
pulls A up to vdd within t_hold with the least channel charge on C} 640 150 0 0 0.2 0.2 {}
T {A WELL} 900 -160 0 0 0.25 0.25 {}
T {The PMOS drains on A sit in a well of their own. It is held at v_hi while the short is
off, so that the p+ on A sees at most v_hi in T_u, and at vdd while the short is on, when A
reaches vdd. It is switched from the supplies and never from A or C.} 900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 40 0 0 {name=MP4 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 10 0 0 {name=l21 lab=v_hi}
C {devices/lab_pin.sym} 880 40 0 0 {name=l22 lab=sh}
C {devices/lab_pin.sym} 920 70 0 0 {name=l23 lab=a_well}
C {devices/lab_pin.sym} 920 40 0 0 {name=l24 lab=vdd}
T {weak: limits the charge taken from v_hi while both well switches conduct} 940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 160 0 0 {name=MP5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 880 160 0 0 {name=l38 lab=sh_b}
C {devices/lab_pin.sym} 920 190 0 0 {name=l39 lab=a_well}
C {devices/lab_pin.sym} 920 160 0 0 {name=l40 lab=vdd}
T {minimum: the well charges within the first part of t_hold} 940 150 0 0 0.2 0.2 {}
T {TOP PLATE OF THE CALIBRATION CAPACITOR TO A} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MTAN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} -20 380 0 0 {name=l26 lab=g1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 20 380 0 0 {name=l28 lab=vss}
T {7k near vss at ss_cold: the top plate follows A to vss in T_c} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 380 0 0 {name=MTAP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 280 380 0 0 {name=l30 lab=g1b}
C {devices/lab_pin.sym} 320 410 0 0 {name=l31 lab=top_mid}
C {devices/lab_pin.sym} 320 380 0 0 {name=l32 lab=a_well}
T {narrowest: needed only near A_hi, where the NMOS fades; in the A well; L of 1u keeps
its channel leakage into A small in T_l, when A nears vdd with the switch off} 340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 380 0 0 {name=MTAP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l33 lab=top_mid}
C {devices/lab_pin.sym} 580 380 0 0 {name=l34 lab=g1b}
C {devices/lab_pin.sym} 620 410 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 620 380 0 0 {name=l36 lab=vdd}
T {in the vdd well, since the top plate reaches vdd in set 2} 640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 40 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l41 lab=short_mid}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l42 lab=sh_b}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l44 lab=vss}
T {holds the short's middle node on vss while the short is off; left floating, it drifts
on femtoamperes and couples into A} 1240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 380 0 0 {name=MN4 l=1u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l45 lab=top_mid}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l46 lab=g1b}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l48 lab=vss}
T {the same for the middle node of the plate switch, which must stay off the top plate
because that reaches vdd in set 2; 0.35u gives its own thick-oxide marker the minimum width} 1240 370 0 0 0.2 0.2 {}
