v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Set-dominant latch: qb = NOR(s, q), q = AOI21(qb, r, sb)} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=r}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=q}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=qb}
T {SET INVERTER} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 lab=sb}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=vdd}
T {twice the NMOS width for equal edges} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=s}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
T {minimum HV device, one gate load} 40 30 0 0 0.2 0.2 {}
T {QB = NOR(S, Q)} 300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l11 lab=x1}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l12 lab=vdd}
T {series pair, doubled width} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 20 0 0 {name=MP3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 280 20 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 320 50 0 0 {name=l15 lab=qb}
C {devices/lab_pin.sym} 320 20 0 0 {name=l16 lab=vdd}
T {series pair, doubled width} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 280 140 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 320 170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 140 0 0 {name=l20 lab=vss}
T {minimum HV device} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 280 240 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 320 270 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 240 0 0 {name=l24 lab=vss}
T {minimum HV device} 340 230 0 0 0.2 0.2 {}
T {Q = NOT(QB OR (R AND SB))} 600 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -80 0 0 {name=MP4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l26 lab=qb}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l28 lab=vdd}
T {series with the pair below} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 20 0 0 {name=MP5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l29 lab=x2}
C {devices/lab_pin.sym} 580 20 0 0 {name=l30 lab=r}
C {devices/lab_pin.sym} 620 50 0 0 {name=l31 lab=q}
C {devices/lab_pin.sym} 620 20 0 0 {name=l32 lab=vdd}
T {parallel pair, doubled width} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 20 0 0 {name=MP6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l33 lab=x2}
C {devices/lab_pin.sym} 780 20 0 0 {name=l34 lab=sb}
C {devices/lab_pin.sym} 820 50 0 0 {name=l35 lab=q}
C {devices/lab_pin.sym} 820 20 0 0 {name=l36 lab=vdd}
T {parallel pair, doubled width} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=MN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 580 140 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 140 0 0 {name=l40 lab=vss}
T {minimum HV device} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MN5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 780 140 0 0 {name=l42 lab=r}
C {devices/lab_pin.sym} 820 170 0 0 {name=l43 lab=y1}
C {devices/lab_pin.sym} 820 140 0 0 {name=l44 lab=vss}
T {series pair, doubled width} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MN6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l45 lab=y1}
C {devices/lab_pin.sym} 780 240 0 0 {name=l46 lab=sb}
C {devices/lab_pin.sym} 820 270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 240 0 0 {name=l48 lab=vss}
T {series pair, doubled width} 840 230 0 0 0.2 0.2 {}
T {STATE NODE LOADS} 1100 -160 0 0 0.25 0.25 {}
T {gate capacitance near 120 fF on q and qb,
so a flip takes tens of ns and a Newton
solve cannot land on the other state
inside one time step} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 0 0 {name=MCPQ l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=lmcpqd lab=vdd}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=lmcpqg lab=q}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=lmcpqs lab=vdd}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=lmcpqb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=MCNQ l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 0 {name=lmcnqd lab=vss}
C {devices/lab_pin.sym} 1080 80 0 0 {name=lmcnqg lab=q}
C {devices/lab_pin.sym} 1120 110 0 0 {name=lmcnqs lab=vss}
C {devices/lab_pin.sym} 1120 80 0 0 {name=lmcnqb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -80 0 0 {name=MCPQB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -110 0 0 {name=lmcpqbd lab=vdd}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=lmcpqbg lab=qb}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=lmcpqbs lab=vdd}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=lmcpqbb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MCNQB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 50 0 0 {name=lmcnqbd lab=vss}
C {devices/lab_pin.sym} 1280 80 0 0 {name=lmcnqbg lab=qb}
C {devices/lab_pin.sym} 1320 110 0 0 {name=lmcnqbs lab=vss}
C {devices/lab_pin.sym} 1320 80 0 0 {name=lmcnqbb lab=vss}
