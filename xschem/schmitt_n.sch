v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} -60 -220 0 0 0.3 0.3 {}
T {SCHMITT STAGE} 260 -300 0 0 0.3 0.3 {}
T {small gate on the comparator output; trips
0.7 V below vdd, far above the low level} -260 -60 0 0 0.2 0.2 {}
T {Sinks about 85 nA at tt and 175 nA at ff_hot.
This is the whole static current while in rests
low, so it is kept well under the 0.3 uA limit.} -260 160 0 0 0.2 0.2 {}
T {x moves rail to rail, so the stage draws no
static current. Long channels slow the loop to
tens of ns: ngspice then follows the flip, where
minimum devices regenerate in 100 ps and Newton
runs off the rails inside one time step.} 560 -220 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis} 560 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN0 l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=pm}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 lab=pm}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 320 130 0 0 {name=l19 lab=nm}
C {devices/lab_pin.sym} 320 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 lab=nm}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l25 lab=pm}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l30 lab=out}
C {devices/lab_pin.sym} 520 130 0 0 {name=l31 lab=nm}
C {devices/lab_pin.sym} 520 100 0 0 {name=l32 lab=vss}
T {OUTPUT LOAD} 760 -300 0 0 0.3 0.3 {}
T {gate capacitance near 120 fF, so the output
edge takes tens of ns} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MCP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=lmcpd lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lmcpg lab=out}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lmcps lab=vdd}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lmcpb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MCN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=lmcnd lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=lmcng lab=out}
C {devices/lab_pin.sym} 820 130 0 0 {name=lmcns lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=lmcnb lab=vss}
