set cell switches
load $cell

source [file join [file dirname [info script]] common paint.tcl]

# Horizontal runs are on metal1 and vertical runs on metal2, except the A spine and a
# few stubs inside a device row, so that no two nets cross on one metal.

# GATE, RUNS AND TIES
# Gate from x1 to x2 over a diffusion from y0 to y0 + w, with its contact at (xc, yc)
# above or below the diffusion.
proc gate {x1 x2 y0 w xc yc} {
    r poly $x1 [expr {$y0 - 0.2}] $x2 [expr {$y0 + $w + 0.2}]
    if {$yc > $y0} {
        r poly $x1 [expr {$y0 + $w}] $x2 [expr {$yc + 0.18}]
    } else {
        r poly $x1 [expr {$yc - 0.18}] $x2 $y0
    }
    r poly [expr {min($x1, $xc - 0.18)}] [expr {$yc - 0.18}] [expr {max($x2, $xc + 0.18)}] [expr {$yc + 0.18}]
    pcon $xc $yc
}

proc m1h {y x1 x2} { r m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}] }
proc m2v {x y1 y2} { r m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}] }

proc ptap {x y} {
    r hvpsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r hvpsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    r m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc ntap {x y1 y2} {
    r hvnsd [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    r hvnsc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    r m1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
}

# NMOS ROW AT y = 0
# top | MTAN (g1, W 0.5) | A | MN1 (phi_n) | vss | MN3 (sh_b) | short_mid. MTAN's wider
# diffusion stops 0.08 um short of MN1's gate.
r hvndiff -1.66 0 0.14 0.5
r hvndiff -1.66 0 3.10 0.3
gate -1.22 -0.22 0 0.5 -0.72 -0.55
gate 0.22 1.22 0 0.3 0.72 -0.55
gate 1.66 2.66 0 0.3 2.16 -0.55
sd hvn -1.44 0 0.5
sd hvn 0 0 0.3
sd hvn 1.44 0 0.3
sd hvn 2.88 0 0.3

# NMOS ROWS AT y = -2.2
# A | MN2 (sh) | C, and apart from it top_mid | MN4 (g1b) | vss
r hvndiff -0.22 -2.2 1.66 -1.9
gate 0.22 1.22 -2.2 0.3 0.72 -2.75
sd hvn 0 -2.2 0.3
sd hvn 1.44 -2.2 0.3
r hvndiff -3.54 -2.2 -1.66 -1.85
gate -3.10 -2.10 -2.2 0.35 -2.6 -2.75
sd hvn -3.32 -2.2 0.35
sd hvn -1.88 -2.2 0.35

# SUBSTRATE TIES AND vss
ptap 1.44 -1.2
m1v 1.44 0.02 -1.2
ptap -1.0 -2.05
m1h -2.05 -1.88 -1.0
m1h -1.2 1.44 2.3
via 2.3 -1.2
via -1.0 -2.05
m2v 2.3 -1.2 -3.3
m2v -1.0 -2.05 -3.3
m1h -3.3 -1.0 2.3
via 2.3 -3.3
via -1.0 -3.3

# A SPINE
m1v 0 -2.18 2.08

# A WELL AT y = 1.8
# tie | top_mid | MTAP (g1b) | A | MP2 (sh_b, L 0.45) | short_mid. The well is held at
# v_hi or vdd by MP4 and MP5 and reaches them on metal2.
r hvpdiff -1.66 1.8 1.11 2.1
gate -1.22 -0.22 1.8 0.3 -0.72 2.65
gate 0.22 0.67 1.8 0.3 0.30 2.65
sd hvp -1.44 1.8 0.3
sd hvp 0 1.8 0.3
sd hvp 0.89 1.8 0.3
ntap -2.38 1.75 2.15
r nwell -3.17 1.13 1.73 2.77

# VDD WELL
# short_mid | MP3 (sh_b, L 0.45) | C | MP1 (phi_pb, W 0.6) | vdd at y = 1.8, then
# vdd | MP5 (sh_b) | a_well | MP4 (sh, L 5) | v_hi at y = 0, and top | MTAP2 (g1b) | top_mid.
r hvpdiff 4.340 1.8 5.310 2.1
r hvpdiff 5.310 1.8 7.110 2.4
gate 4.780 5.230 1.8 0.3 5.005 2.95
gate 5.670 6.670 1.8 0.6 6.170 2.95
sd hvp 4.560 1.8 0.3
sd hvp 5.450 1.8 0.3
sd hvp 6.890 1.8 0.6
ntap 7.720 1.8 2.4
m1h 2.1 6.890 7.720

r hvpdiff 6.670 0 13.990 0.3
gate 7.110 8.110 0 0.3 7.610 -0.55
gate 8.550 13.550 0 0.3 11.050 -0.55
sd hvp 6.890 0 0.3
sd hvp 8.330 0 0.3
sd hvp 13.770 0 0.3
m1v 6.890 0.02 2.38

r hvpdiff 9.300 1.8 10.630 2.1
gate 9.740 10.190 1.8 0.3 9.965 1.25
sd hvp 9.520 1.8 0.3
sd hvp 10.410 1.8 0.3
r nwell 3.720 -0.62 14.610 3.02

# C
m1h -2.05 1.44 5.45
via 5.45 -2.05
via 5.45 1.95
m2v 5.45 -2.05 1.95

# short_mid
m1h 1.95 0.89 4.56
via 2.88 0.15
via 2.88 1.95
m2v 2.88 0.15 1.95

# a_well
via -2.38 1.95
m2v -2.38 1.95 4.0
via -2.38 4.0
m1h 4.0 -2.38 8.33
via 8.33 4.0
m2v 8.33 4.0 0.15
via 8.33 0.15

# top_mid
via -1.44 1.95
m2v -1.44 1.95 3.5
via -1.44 3.5
m1h 3.5 -3.9 10.41
via -3.9 3.5
m2v -3.9 3.5 -2.05
via -3.9 -2.05
m1h -2.05 -3.9 -3.32
via 10.41 3.5
m2v 10.41 3.5 1.95
via 10.41 1.95

# top
m1h 0.25 -1.44 -4.5
via -4.5 0.25
m2v -4.5 0.25 4.5
via -4.5 4.5
m1h 4.5 -4.5 9.52
via 9.52 4.5
m2v 9.52 4.5 1.95
via 9.52 1.95

# sh
via 0.72 -2.75
m2v 0.72 -2.75 -3.9
via 0.72 -3.9
m1h -3.9 0.72 11.05
via 11.05 -3.9
m2v 11.05 -3.9 -0.55
via 11.05 -0.55

# sh_b
m1h -0.55 2.16 7.61
m1v 0.30 2.65 2.95
m1h 2.95 0.30 5.005
via 4.3 2.95
m2v 4.3 2.95 -0.55
via 4.3 -0.55

# g1b
via -0.72 2.65
m2v -0.72 2.65 5.0
via -0.72 5.0
m1h 5.0 -5.2 11.22
via 11.22 5.0
m2v 11.22 5.0 1.25
via 11.22 1.25
m1h 1.25 9.965 11.22
m1h -2.75 -2.6 -5.2
via -5.2 -2.75
m2v -5.2 -2.75 5.0
via -5.2 5.0

# PORTS
pin a m1 -0.13 0.5 0.13 1.2
pin c m1 2.5 -2.18 3.5 -1.92
pin vss m1 -0.5 -3.43 0.5 -3.17
pin vdd m1 7.59 1.82 7.85 2.38
r m1 13.64 0.02 14.12 0.28
pin v_hi m1 13.64 0.02 13.90 0.28
pin top m1 -3.5 0.12 -2.5 0.38
pin phi_n m1 0.54 -0.73 0.9 -0.37
pin g1 m1 -0.9 -0.73 -0.54 -0.37
pin sh m1 3.0 -4.03 4.0 -3.77
pin sh_b m1 3.0 -0.68 4.0 -0.42
pin g1b m1 -4.5 4.87 -3.5 5.13
pin phi_pb m1 5.99 2.77 6.35 3.13

select top cell
gds write $::env(OUT)
quit -noprompt
