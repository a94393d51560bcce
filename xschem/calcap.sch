v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=c}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=cal_u}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=cal_l}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=top}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=g1}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=g1b}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=vbp}
T {DECODE} 0 -420 0 0 0.3 0.3 {}
T {Moves go through park and land in T_l, where A and C are shorted and the capacitor of set 1
holds almost no charge. Entering set 1 the top plate waits until the bottom plate is on C.
Every enable waits until the gates that it must not overlap are low, and the gate edges that
release or hold a plate are slowed to a few ns, so that charge injection leaves the plates
within 0.1 V of the rails.
Leaving a set, for a move, rst_n or an abort, both plates are released from A and C and
shorted to each other (ps) until h has ramped. Then R1 and the bottom plate's switch take them
to vss, and the short opens. The capacitor can hold up to vdd at any point of a cycle, and the
short empties it first. While the bias is down h does not ramp, and the plates stay shorted.} 0 -390 0 0 0.2 0.2 {}
T {n1 = NAND(cal_u, g4), t1 = not n1, lb = not cal_l} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=cal_u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum, logic} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=g4}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {minimum, logic} 280 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=cal_u}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=n1_mid}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
T {minimum, logic} 530 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=n1_mid}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=g4}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {minimum, logic} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=t1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {minimum, logic} 1030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 0 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=t1}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
T {minimum, logic} 1280 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=cal_l}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 lab=lb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=vdd}
T {minimum, logic} 1530 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 0 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l29 lab=lb}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l30 lab=cal_l}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l32 lab=vss}
T {minimum, logic} 1780 40 0 0 0.15 0.15 {}
T {TOP PLATE TO A: x1 = NOR(n1, g3, ps), then g1b and g1} 0 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l35 lab=x1_mid}
C {devices/lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {minimum, logic} 30 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 250 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 0 {name=l37 lab=x1_mid}
C {devices/lab_pin.sym} 230 250 0 0 {name=l38 lab=g3}
C {devices/lab_pin.sym} 270 280 0 0 {name=l39 lab=x1_mid2}
C {devices/lab_pin.sym} 270 250 0 0 {name=l40 lab=vdd}
T {minimum, logic} 280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 0 {name=l41 lab=x1}
C {devices/lab_pin.sym} 480 250 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 520 280 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 250 0 0 {name=l44 lab=vss}
T {minimum, logic} 530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 250 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 0 {name=l45 lab=x1}
C {devices/lab_pin.sym} 730 250 0 0 {name=l46 lab=g3}
C {devices/lab_pin.sym} 770 280 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 770 250 0 0 {name=l48 lab=vss}
T {minimum, logic} 780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=l50 lab=x1}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l51 lab=g1b_supply}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l52 lab=vdd}
T {minimum, a 1.5 fF gate load} 1030 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 250 0 0 {name=M14 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 220 0 0 {name=l53 lab=g1b}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l54 lab=x1}
C {devices/lab_pin.sym} 1270 280 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1270 250 0 0 {name=l56 lab=vss}
T {minimum, a 1.5 fF gate load} 1280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l58 lab=g1b}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l59 lab=g1}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l60 lab=vdd}
T {minimum, a 5 fF gate load} 1530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 250 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l62 lab=g1b}
C {devices/lab_pin.sym} 1770 280 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1770 250 0 0 {name=l64 lab=vss}
T {minimum, a 5 fF gate load} 1780 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=M57 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l261 lab=g1b_supply}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l263 lab=g1b}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l264 lab=vdd}
T {limits the edge to a few ns next to the output, with a static gate} 2030 290 0 0 0.15 0.15 {}
T {TOP PLATE TO C: x2 = NOR(lb, g3, ps), then g2b and g2} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l66 lab=lb}
C {devices/lab_pin.sym} 20 530 0 0 {name=l67 lab=x2_mid}
C {devices/lab_pin.sym} 20 500 0 0 {name=l68 lab=vdd}
T {minimum, logic} 30 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 500 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 470 0 0 {name=l69 lab=x2_mid}
C {devices/lab_pin.sym} 230 500 0 0 {name=l70 lab=g3}
C {devices/lab_pin.sym} 270 530 0 0 {name=l71 lab=x2_mid2}
C {devices/lab_pin.sym} 270 500 0 0 {name=l72 lab=vdd}
T {minimum, logic} 280 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=M19 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l73 lab=x2}
C {devices/lab_pin.sym} 480 500 0 0 {name=l74 lab=lb}
C {devices/lab_pin.sym} 520 530 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l76 lab=vss}
T {minimum, logic} 530 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 500 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 0 {name=l77 lab=x2}
C {devices/lab_pin.sym} 730 500 0 0 {name=l78 lab=g3}
C {devices/lab_pin.sym} 770 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 500 0 0 {name=l80 lab=vss}
T {minimum, logic} 780 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=M21 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l82 lab=x2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l83 lab=g2b_supply}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l84 lab=vdd}
T {minimum, a 5 fF gate load} 1030 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 500 0 0 {name=M22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 470 0 0 {name=l85 lab=g2b}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l86 lab=x2}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l88 lab=vss}
T {minimum, a 5 fF gate load} 1280 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=M23 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l90 lab=g2b}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l91 lab=g2}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l92 lab=vdd}
T {minimum, a 5 fF gate load} 1530 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 500 0 0 {name=M24 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 470 0 0 {name=l93 lab=g2}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l94 lab=g2b}
C {devices/lab_pin.sym} 1770 530 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1770 500 0 0 {name=l96 lab=vss}
T {minimum, a 5 fF gate load} 1780 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=M58 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l265 lab=g2b_supply}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l267 lab=g2b}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l268 lab=vdd}
T {limits the edge to a few ns next to the output, with a static gate} 2030 540 0 0 0.15 0.15 {}
T {TOP PLATE TO VSS: g3 = NOR(t1, cal_l, g1, g2, d). R1 waits for the end of the hold. Pulling the shorted plates down earlier drags the lower one below vss while the short still carries the capacitor charge.} 0 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M25 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l98 lab=t1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l99 lab=g3_mid1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l100 lab=vdd}
T {minimum: a slow rise only delays the park} 30 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 750 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 720 0 0 {name=l101 lab=g3_mid1}
C {devices/lab_pin.sym} 230 750 0 0 {name=l102 lab=cal_l}
C {devices/lab_pin.sym} 270 780 0 0 {name=l103 lab=g3_mid2}
C {devices/lab_pin.sym} 270 750 0 0 {name=l104 lab=vdd}
T {minimum: a slow rise only delays the park} 280 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 750 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 0 {name=l105 lab=g3_mid2}
C {devices/lab_pin.sym} 480 750 0 0 {name=l106 lab=g1}
C {devices/lab_pin.sym} 520 780 0 0 {name=l107 lab=g3_mid3}
C {devices/lab_pin.sym} 520 750 0 0 {name=l108 lab=vdd}
T {minimum: a slow rise only delays the park} 530 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 750 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 720 0 0 {name=l109 lab=g3_mid3}
C {devices/lab_pin.sym} 730 750 0 0 {name=l110 lab=g2}
C {devices/lab_pin.sym} 770 780 0 0 {name=l111 lab=g3_mid4}
C {devices/lab_pin.sym} 770 750 0 0 {name=l112 lab=vdd}
T {minimum: a slow rise only delays the park} 780 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 750 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l113 lab=g3_sink}
C {devices/lab_pin.sym} 980 750 0 0 {name=l114 lab=t1}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l116 lab=vss}
T {minimum, logic} 1030 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 750 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 720 0 0 {name=l117 lab=g3_sink}
C {devices/lab_pin.sym} 1230 750 0 0 {name=l118 lab=cal_l}
C {devices/lab_pin.sym} 1270 780 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1270 750 0 0 {name=l120 lab=vss}
T {minimum, logic} 1280 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l121 lab=g3_sink}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l122 lab=g1}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l124 lab=vss}
T {minimum, logic} 1530 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 750 0 0 {name=M32 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 720 0 0 {name=l125 lab=g3_sink}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l126 lab=g2}
C {devices/lab_pin.sym} 1770 780 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1770 750 0 0 {name=l128 lab=vss}
T {minimum, logic} 1780 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 750 0 0 {name=M59 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l269 lab=g3}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l271 lab=g3_sink}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l272 lab=vss}
T {limits the edge to a few ns next to the output, with a static gate} 2030 790 0 0 0.15 0.15 {}
T {BOTTOM PLATE INPUT: ub = not cal_u} 0 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M33 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l130 lab=cal_u}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l131 lab=ub}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
T {minimum, logic} 30 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1000 0 0 {name=M34 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 0 {name=l133 lab=ub}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l134 lab=cal_u}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l136 lab=vss}
T {minimum, logic} 280 1040 0 0 0.15 0.15 {}
T {BOTTOM PLATE TO C: x4 = NOR(ub, g5, ps), then g4b and g4} 0 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=M41 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l162 lab=ub}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l163 lab=x4_mid}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l164 lab=vdd}
T {minimum, logic} 30 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1250 0 0 {name=M42 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1220 0 0 {name=l165 lab=x4_mid}
C {devices/lab_pin.sym} 230 1250 0 0 {name=l166 lab=g5}
C {devices/lab_pin.sym} 270 1280 0 0 {name=l167 lab=x4_mid2}
C {devices/lab_pin.sym} 270 1250 0 0 {name=l168 lab=vdd}
T {minimum, logic} 280 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1250 0 0 {name=M43 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l169 lab=x4}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l170 lab=ub}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l172 lab=vss}
T {minimum, logic} 530 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1250 0 0 {name=M44 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1220 0 0 {name=l173 lab=x4}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l174 lab=g5}
C {devices/lab_pin.sym} 770 1280 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 770 1250 0 0 {name=l176 lab=vss}
T {minimum, logic} 780 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1250 0 0 {name=M45 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l178 lab=x4}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l179 lab=g4b_supply}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l180 lab=vdd}
T {minimum, a 5 fF gate load} 1030 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1250 0 0 {name=M46 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1220 0 0 {name=l181 lab=g4b_sink}
C {devices/lab_pin.sym} 1230 1250 0 0 {name=l182 lab=x4}
C {devices/lab_pin.sym} 1270 1280 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1270 1250 0 0 {name=l184 lab=vss}
T {minimum, a 5 fF gate load} 1280 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=M47 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l186 lab=g4b}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l187 lab=g4}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l188 lab=vdd}
T {minimum, a 1.5 fF gate load} 1530 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1250 0 0 {name=M48 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1220 0 0 {name=l189 lab=g4}
C {devices/lab_pin.sym} 1730 1250 0 0 {name=l190 lab=g4b}
C {devices/lab_pin.sym} 1770 1280 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1770 1250 0 0 {name=l192 lab=vss}
T {minimum, a 1.5 fF gate load} 1780 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1250 0 0 {name=M60 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l273 lab=g4b_supply}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l275 lab=g4b}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l276 lab=vdd}
T {limits the edge to a few ns next to the output, with a static gate} 2030 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 1250 0 0 {name=M61 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1220 0 0 {name=l277 lab=g4b}
C {devices/lab_pin.sym} 2230 1250 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 2270 1280 0 0 {name=l279 lab=g4b_sink}
C {devices/lab_pin.sym} 2270 1250 0 0 {name=l280 lab=vss}
T {limits the edge to a few ns next to the output, with a static gate} 2280 1290 0 0 0.15 0.15 {}
T {BOTTOM PLATE TO VSS: g5 = NOR(cal_u, g4, d AND lb)} 0 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M49 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l194 lab=cal_u}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l195 lab=g5_mid}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l196 lab=vdd}
T {minimum: a slow rise only delays the park} 30 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=M51 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l201 lab=g5_mid}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l202 lab=g4}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l203 lab=g5_mid2}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l204 lab=vdd}
T {minimum: a slow rise only delays the park} 530 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1500 0 0 {name=M52 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1470 0 0 {name=l205 lab=g5_sink}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l206 lab=cal_u}
C {devices/lab_pin.sym} 770 1530 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 770 1500 0 0 {name=l208 lab=vss}
T {minimum, logic} 780 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 1500 0 0 {name=M54 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1470 0 0 {name=l213 lab=g5_sink}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l214 lab=g4}
C {devices/lab_pin.sym} 1270 1530 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1270 1500 0 0 {name=l216 lab=vss}
T {minimum, logic} 1280 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=M62 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l281 lab=g5}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l283 lab=g5_sink}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l284 lab=vss}
T {limits the edge to a few ns next to the output, with a static gate} 1530 1540 0 0 0.15 0.15 {}
T {SWITCHES AND CAPACITOR} 0 1710 0 0 0.3 0.3 {}
T {The top plate's switch to A is placed in the switches cell, next to the other devices on A and
in the guard well. C sees only the switches' outer junctions, so its capacitance and leakage stay
small. Plate charge must settle within t_hold, so the set-1 path (top NMOS near vss, bottom PMOS
near vdd) is about 41k in series at ss_cold.
Plate parasitics that follow C in set 1 (about 11 fF) set BOTTOM_PLATE of pithue_seq.} 0 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1900 0 0 {name=MTCN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l225 lab=c}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l226 lab=g2}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l227 lab=top}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l228 lab=vss}
T {carries C_x near C_lo, where the PMOS is off (21k there at ss_cold)} 630 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1900 0 0 {name=MTCP l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l229 lab=c}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l230 lab=g2b}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l231 lab=top}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l232 lab=vdd}
T {34k near vdd at ss_cold; L of 1.5u keeps leakage low while C sits at vdd} 930 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=MTV l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l233 lab=top}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l234 lab=g3}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l235 lab=top_park}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l236 lab=vss}
T {narrow: with R1 it parks the top plate within the discarded cycle} 1230 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 1900 0 0 {name=R1 w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l259 lab=top_park}
C {devices/lab_pin.sym} 1500 1930 0 0 {name=l260 lab=vss}
T {200k: it parks the top plate after the hold, when the short has emptied the capacitor.
Off-state current never flows in it.} 1520 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2150 0 0 {name=MBCN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l237 lab=c}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l238 lab=g4}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l239 lab=bottom}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l240 lab=vss}
T {narrow: keeps the bottom plate on C near C_lo, where only plate parasitics move} 30 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2150 0 0 {name=MBCP l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l241 lab=c}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l242 lab=g4b}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l243 lab=bottom}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l244 lab=vdd}
T {34k near vdd at ss_cold, in series with the top NMOS while C rises in T_c} 330 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2150 0 0 {name=MBV l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2120 0 0 {name=l245 lab=bottom}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l246 lab=g5}
C {devices/lab_pin.sym} 620 2180 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l248 lab=vss}
T {7k near vss at ss_cold: carries C_x in set 2 with the top PMOS} 630 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2150 0 0 {name=C1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2120 0 0 {name=l249 lab=top}
C {devices/lab_pin.sym} 1000 2180 0 0 {name=l250 lab=bottom}
T {1.000 pF with its edge term; the top plate (c0) always faces the moving node} 1020 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 250 0 0 {name=M63 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 220 0 0 {name=l286 lab=x1_mid2}
C {devices/lab_pin.sym} 2230 250 0 0 {name=l287 lab=ps}
C {devices/lab_pin.sym} 2270 280 0 0 {name=l288 lab=x1}
C {devices/lab_pin.sym} 2270 250 0 0 {name=l289 lab=vdd}
T {minimum, logic} 2280 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 250 0 0 {name=M64 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l290 lab=x1}
C {devices/lab_pin.sym} 2480 250 0 0 {name=l291 lab=ps}
C {devices/lab_pin.sym} 2520 280 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l293 lab=vss}
T {minimum, logic} 2530 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 500 0 0 {name=M65 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 470 0 0 {name=l294 lab=x2_mid2}
C {devices/lab_pin.sym} 2230 500 0 0 {name=l295 lab=ps}
C {devices/lab_pin.sym} 2270 530 0 0 {name=l296 lab=x2}
C {devices/lab_pin.sym} 2270 500 0 0 {name=l297 lab=vdd}
T {minimum, logic} 2280 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=M66 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l298 lab=x2}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l299 lab=ps}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l300 lab=vss}
C {devices/lab_pin.sym} 2520 500 0 0 {name=l301 lab=vss}
T {minimum, logic} 2530 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1250 0 0 {name=M69 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l310 lab=x4_mid2}
C {devices/lab_pin.sym} 2480 1250 0 0 {name=l311 lab=ps}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l312 lab=x4}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l313 lab=vdd}
T {minimum, logic} 2530 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 1250 0 0 {name=M70 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 1220 0 0 {name=l314 lab=x4}
C {devices/lab_pin.sym} 2730 1250 0 0 {name=l315 lab=ps}
C {devices/lab_pin.sym} 2770 1280 0 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 2770 1250 0 0 {name=l317 lab=vss}
T {minimum, logic} 2780 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 1500 0 0 {name=M71 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1470 0 0 {name=l318 lab=g5_mid2}
C {devices/lab_pin.sym} 1730 1500 0 0 {name=l319 lab=d}
C {devices/lab_pin.sym} 1770 1530 0 0 {name=l320 lab=g5_mid3}
C {devices/lab_pin.sym} 1770 1500 0 0 {name=l321 lab=vdd}
T {minimum: a slow rise only delays the park} 1780 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=M72 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l322 lab=g5_sink}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l323 lab=d}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l324 lab=g5_dl}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l325 lab=vss}
T {minimum, logic} 2030 1540 0 0 0.15 0.15 {}
T {HOLD: h ramps on the bias current once cal_u and cal_l are both low, d = not h. d holds g5 and R1 off through a set and the hold that follows it.} 0 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MH1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l326 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l327 lab=vbp}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l328 lab=h_cs}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l329 lab=vdd}
T {about 20 nA from the bias} 30 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 2400 0 0 {name=MH2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2370 0 0 {name=l330 lab=h_cs}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l331 lab=cal_u}
C {devices/lab_pin.sym} 270 2430 0 0 {name=l332 lab=h_mid}
C {devices/lab_pin.sym} 270 2400 0 0 {name=l333 lab=vdd}
T {minimum switch} 280 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2400 0 0 {name=MH3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l334 lab=h_mid}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l335 lab=cal_l}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l336 lab=h}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l337 lab=vdd}
T {minimum switch} 530 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 2400 0 0 {name=MH4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2370 0 0 {name=l338 lab=h}
C {devices/lab_pin.sym} 730 2400 0 0 {name=l339 lab=cal_u}
C {devices/lab_pin.sym} 770 2430 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 770 2400 0 0 {name=l341 lab=vss}
T {fast reset of the ramp} 780 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=MH5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l342 lab=h}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l343 lab=cal_l}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l344 lab=vss}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l345 lab=vss}
T {fast reset of the ramp} 1030 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 2400 0 0 {name=MHC l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2370 0 0 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 1230 2400 0 0 {name=l347 lab=h}
C {devices/lab_pin.sym} 1270 2430 0 0 {name=l348 lab=vdd}
C {devices/lab_pin.sym} 1270 2400 0 0 {name=l349 lab=vdd}
T {gate cap, about 160 fF: h moves about 0.13 V per us, slow enough for ngspice to follow the inverter} 1280 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=MH6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l351 lab=h}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l352 lab=d}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l353 lab=vdd}
T {long channel limits crowbar on the ramp} 1530 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 2400 0 0 {name=MH7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2370 0 0 {name=l354 lab=d}
C {devices/lab_pin.sym} 1730 2400 0 0 {name=l355 lab=h}
C {devices/lab_pin.sym} 1770 2430 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 1770 2400 0 0 {name=l357 lab=vss}
T {long channel limits crowbar on the ramp} 1780 2440 0 0 0.15 0.15 {}
T {PLATE SHORT: o = NOR(g1, g2, g4, g5), psb = NAND(o, ub, lb), ps = not psb. o is high only with every plate switch open, and ub and lb keep it from closing the short on the way into a set.} 0 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l391 lab=g1}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l392 lab=o_mid1}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l393 lab=vdd}
T {minimum, logic} 30 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 2900 0 0 {name=MO2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2870 0 0 {name=l394 lab=o_mid1}
C {devices/lab_pin.sym} 230 2900 0 0 {name=l395 lab=g2}
C {devices/lab_pin.sym} 270 2930 0 0 {name=l396 lab=o_mid2}
C {devices/lab_pin.sym} 270 2900 0 0 {name=l397 lab=vdd}
T {minimum, logic} 280 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2900 0 0 {name=MO3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 0 0 {name=l398 lab=o_mid2}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l399 lab=g4}
C {devices/lab_pin.sym} 520 2930 0 0 {name=l400 lab=o_mid3}
C {devices/lab_pin.sym} 520 2900 0 0 {name=l401 lab=vdd}
T {minimum, logic} 530 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 2900 0 0 {name=MO4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2870 0 0 {name=l402 lab=o_mid3}
C {devices/lab_pin.sym} 730 2900 0 0 {name=l403 lab=g5}
C {devices/lab_pin.sym} 770 2930 0 0 {name=l404 lab=o}
C {devices/lab_pin.sym} 770 2900 0 0 {name=l405 lab=vdd}
T {minimum, logic} 780 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2900 0 0 {name=MO5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l406 lab=o}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l407 lab=g1}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l408 lab=vss}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l409 lab=vss}
T {minimum, logic} 1030 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 2900 0 0 {name=MO6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2870 0 0 {name=l410 lab=o}
C {devices/lab_pin.sym} 1230 2900 0 0 {name=l411 lab=g2}
C {devices/lab_pin.sym} 1270 2930 0 0 {name=l412 lab=vss}
C {devices/lab_pin.sym} 1270 2900 0 0 {name=l413 lab=vss}
T {minimum, logic} 1280 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2900 0 0 {name=MO7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 0 {name=l414 lab=o}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l415 lab=g4}
C {devices/lab_pin.sym} 1520 2930 0 0 {name=l416 lab=vss}
C {devices/lab_pin.sym} 1520 2900 0 0 {name=l417 lab=vss}
T {minimum, logic} 1530 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 2900 0 0 {name=MO8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2870 0 0 {name=l418 lab=o}
C {devices/lab_pin.sym} 1730 2900 0 0 {name=l419 lab=g5}
C {devices/lab_pin.sym} 1770 2930 0 0 {name=l420 lab=vss}
C {devices/lab_pin.sym} 1770 2900 0 0 {name=l421 lab=vss}
T {minimum, logic} 1780 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3150 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l422 lab=vdd}
C {devices/lab_pin.sym} -20 3150 0 0 {name=l423 lab=ub}
C {devices/lab_pin.sym} 20 3180 0 0 {name=l424 lab=psb_up}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l425 lab=vdd}
T {minimum, logic} 30 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3150 0 0 {name=MS3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 3120 0 0 {name=l430 lab=psb}
C {devices/lab_pin.sym} 480 3150 0 0 {name=l431 lab=ub}
C {devices/lab_pin.sym} 520 3180 0 0 {name=l432 lab=psb_mid}
C {devices/lab_pin.sym} 520 3150 0 0 {name=l433 lab=vss}
T {minimum, logic} 530 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3150 0 0 {name=MS5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3120 0 0 {name=l438 lab=vdd}
C {devices/lab_pin.sym} 980 3150 0 0 {name=l439 lab=psb}
C {devices/lab_pin.sym} 1020 3180 0 0 {name=l440 lab=ps}
C {devices/lab_pin.sym} 1020 3150 0 0 {name=l441 lab=vdd}
T {minimum, logic} 1030 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 3150 0 0 {name=MS6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 3120 0 0 {name=l442 lab=ps_down}
C {devices/lab_pin.sym} 1230 3150 0 0 {name=l443 lab=psb}
C {devices/lab_pin.sym} 1270 3180 0 0 {name=l444 lab=vss}
C {devices/lab_pin.sym} 1270 3150 0 0 {name=l445 lab=vss}
T {minimum, logic} 1280 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2150 0 0 {name=MPSN l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2120 0 0 {name=l446 lab=top}
C {devices/lab_pin.sym} 1280 2150 0 0 {name=l447 lab=ps}
C {devices/lab_pin.sym} 1320 2180 0 0 {name=l448 lab=bottom}
C {devices/lab_pin.sym} 1320 2150 0 0 {name=l449 lab=vss}
T {short: its gate charge pulls the floating plates by under 0.1 V} 1330 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2150 0 0 {name=MPSP l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l450 lab=bottom}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l451 lab=psb}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l452 lab=top}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l453 lab=vdd}
T {carries the short where both plates are near vdd} 1630 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 1500 0 0 {name=M73 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1470 0 0 {name=l454 lab=g5_mid3}
C {devices/lab_pin.sym} 2230 1500 0 0 {name=l455 lab=vss}
C {devices/lab_pin.sym} 2270 1530 0 0 {name=l456 lab=g5}
C {devices/lab_pin.sym} 2270 1500 0 0 {name=l457 lab=vdd}
T {limits the edge to a few ns next to the output, with a static gate} 2280 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 3150 0 0 {name=MS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 3120 0 0 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 230 3150 0 0 {name=l507 lab=o}
C {devices/lab_pin.sym} 270 3180 0 0 {name=l508 lab=psb_up}
C {devices/lab_pin.sym} 270 3150 0 0 {name=l509 lab=vdd}
T {minimum, logic} 280 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 3150 0 0 {name=MS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 3120 0 0 {name=l510 lab=psb_mid}
C {devices/lab_pin.sym} 730 3150 0 0 {name=l511 lab=o}
C {devices/lab_pin.sym} 770 3180 0 0 {name=l512 lab=psb_mid2}
C {devices/lab_pin.sym} 770 3150 0 0 {name=l513 lab=vss}
T {minimum, logic} 780 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3150 0 0 {name=MS7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 3120 0 0 {name=l514 lab=psb_up}
C {devices/lab_pin.sym} 1480 3150 0 0 {name=l515 lab=vss}
C {devices/lab_pin.sym} 1520 3180 0 0 {name=l516 lab=psb}
C {devices/lab_pin.sym} 1520 3150 0 0 {name=l517 lab=vdd}
T {slow release: R1 takes the gate charge off the plates} 1530 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 3150 0 0 {name=MS8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 3120 0 0 {name=l518 lab=ps}
C {devices/lab_pin.sym} 1730 3150 0 0 {name=l519 lab=vdd}
C {devices/lab_pin.sym} 1770 3180 0 0 {name=l520 lab=ps_down}
C {devices/lab_pin.sym} 1770 3150 0 0 {name=l521 lab=vss}
T {slow release: R1 takes the gate charge off the plates} 1780 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3150 0 0 {name=MSC1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3120 0 0 {name=l522 lab=vdd}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=l523 lab=psb}
C {devices/lab_pin.sym} 2020 3180 0 0 {name=l524 lab=vdd}
C {devices/lab_pin.sym} 2020 3150 0 0 {name=l525 lab=vdd}
T {gate cap, about 75 fF} 2030 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 3150 0 0 {name=MSC2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 3120 0 0 {name=l526 lab=vss}
C {devices/lab_pin.sym} 2230 3150 0 0 {name=l527 lab=ps}
C {devices/lab_pin.sym} 2270 3180 0 0 {name=l528 lab=vss}
C {devices/lab_pin.sym} 2270 3150 0 0 {name=l529 lab=vss}
T {gate cap, about 75 fF} 2280 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 750 0 0 {name=M67 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 720 0 0 {name=l530 lab=g3_mid4}
C {devices/lab_pin.sym} 2230 750 0 0 {name=l531 lab=d}
C {devices/lab_pin.sym} 2270 780 0 0 {name=l532 lab=g3}
C {devices/lab_pin.sym} 2270 750 0 0 {name=l533 lab=vdd}
T {minimum: a slow rise only delays the park} 2280 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 750 0 0 {name=M74 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 720 0 0 {name=l538 lab=g3_sink}
C {devices/lab_pin.sym} 2730 750 0 0 {name=l539 lab=d}
C {devices/lab_pin.sym} 2770 780 0 0 {name=l540 lab=vss}
C {devices/lab_pin.sym} 2770 750 0 0 {name=l541 lab=vss}
T {minimum, logic} 2780 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1500 0 0 {name=M76 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l546 lab=g5_mid2}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l547 lab=lb}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l548 lab=g5_mid3}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l549 lab=vdd}
T {minimum: a slow rise only delays the park} 2530 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 1500 0 0 {name=M77 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 1470 0 0 {name=l550 lab=g5_dl}
C {devices/lab_pin.sym} 2730 1500 0 0 {name=l551 lab=lb}
C {devices/lab_pin.sym} 2770 1530 0 0 {name=l552 lab=vss}
C {devices/lab_pin.sym} 2770 1500 0 0 {name=l553 lab=vss}
T {minimum, logic} 2780 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3150 0 0 {name=MS9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 3120 0 0 {name=l554 lab=vdd}
C {devices/lab_pin.sym} 2480 3150 0 0 {name=l555 lab=lb}
C {devices/lab_pin.sym} 2520 3180 0 0 {name=l556 lab=psb_up}
C {devices/lab_pin.sym} 2520 3150 0 0 {name=l557 lab=vdd}
T {minimum, logic} 2530 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 3150 0 0 {name=MS10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 3120 0 0 {name=l558 lab=psb_mid2}
C {devices/lab_pin.sym} 2730 3150 0 0 {name=l559 lab=lb}
C {devices/lab_pin.sym} 2770 3180 0 0 {name=l560 lab=vss}
C {devices/lab_pin.sym} 2770 3150 0 0 {name=l561 lab=vss}
T {minimum, logic} 2780 3190 0 0 0.15 0.15 {}
