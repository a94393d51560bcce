v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} -60 -420 0 0 0.3 0.3 {}
T {START-UP} 360 -420 0 0 0.3 0.3 {}
T {unit PMOS diode, sets vbp} 60 -320 0 0 0.2 0.2 {}
T {unit PMOS, feeds MN1} 260 -250 0 0 0.2 0.2 {}
T {unit NMOS diode, sets vbn} 260 -10 0 0 0.2 0.2 {}
T {four units in parallel, K = 4:
about 75 mV across R1} 60 100 0 0 0.2 0.2 {}
T {0.5u x 102u, 300k:
250 nA per unit at tt} 60 480 0 0 0.2 0.2 {}
T {0.3u x 10u diodes, the narrowest and longest single
devices the kit draws: two Vth of drop leave the
pull-up 10 nA at tt, 1 nA at ss_cold, 40 nA at ff_hot} 460 -250 0 0 0.2 0.2 {}
T {0.3u x 10u, gate on vss:
weak pull-up onto start} 460 -20 0 0 0.2 0.2 {}
T {unit NMOS: sinks up to one unit current, far
above the pull-up, so start stays low while the core runs} 460 180 0 0 0.2 0.2 {}
T {0.3u x 2u injector: pulls vbp down in 0.2 us while
start is high, and leaks only pA with start low} 660 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -480 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -460 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -300 -440 0 0 {name=p4 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2A l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN2B l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 0 {name=l19 lab=nr}
C {devices/lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2C l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=nr}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2D l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=nr}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 460 0 0 {name=R1 w=0.5e-6 l=102e-6 model=rhigh body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 430 0 0 {name=l29 lab=nr}
C {devices/lab_pin.sym} 0 490 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l32 lab=pullup1}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l33 lab=pullup1}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MPU2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l35 lab=pullup1}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l36 lab=pullup2}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l37 lab=pullup2}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPU3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l39 lab=pullup2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 420 30 0 0 {name=l41 lab=start}
C {devices/lab_pin.sym} 420 0 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MNS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l43 lab=start}
C {devices/lab_pin.sym} 380 150 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 420 180 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MNI l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l48 lab=start}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l50 lab=vss}
