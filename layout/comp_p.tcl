set cell comp_p
load $cell

source [file join [file dirname [info script]] common paint.tcl]
set E 19.8 ;# half width of the cell

# SUBSTRATE TIE AND vss RAIL
r hvpsd -19.5 0.1 19.5 0.6
r hvpsc -19.4 0.17 19.4 0.53
r m1 -$E 0 $E 0.7
pin vss m1 -$E 0 $E 0.7

# MIRROR
# Fingers dummy M3 M4 M4 M3 dummy, with every gate on one poly strap tied to dia.
set M 1.2
row hvn 0 $M 1.5 6 6
m1v [sdx 0 2 6 6] 0.6 1.3
m1v [sdx 0 4 6 6] 0.6 1.3
r poly -19.6 3.1 19.6 3.46
for {set g 0} {$g < 6} {incr g} {
    r poly [gx 0 $g 6 6] 2.7 [expr {[gx 0 $g 6 6] + 6}] 3.1
}
foreach s {0 1 5 6} {
    set x [sdx 0 $s 6 6]
    m1v $x 2.6 4.16
    pcon $x 3.28
    via $x 3.98
}

# DIA BUS (metal2)
r m2 -19.5 3.8 19.5 4.16
m1v 0 2.6 6.4
pin out m1 -0.13 4.3 0.13 5.1

# INPUT PAIR
# Fingers dummy M1 M2 M2 M1 dummy in an n-well of its own, which is tied to the tail.
# Each dummy shares the end diffusion, so its gate goes to dia too and LVS drops it.
set P 6.3
set T [expr {$P + 3}]
row hvp 0 $P 3 1 6
# vref: fingers 2 and 3 down into a poly strap that ends right of the pair
r poly [gx 0 2 1 6] 5.6 [expr {[gx 0 2 1 6] + 1}] $P
r poly [gx 0 3 1 6] 5.6 [expr {[gx 0 3 1 6] + 1}] $P
r poly [gx 0 2 1 6] 5.24 5.5 5.6
pcon 5.3 5.42
r m1 5.12 5.27 $E 5.57
pin vref m1 19.2 5.27 $E 5.57
# dummies: gate down to a poly contact on the end region's dia stripe
foreach {g s} {0 0 5 6} {
    set x [expr {[gx 0 $g 1 6] + 0.5}]
    r poly [expr {$x - 0.5}] 5.8 [expr {$x + 0.5}] $P
    pcon $x 6.0
    set xs [sdx 0 $s 1 6]
    r m1 [expr {min($x, $xs) - 0.13}] 5.85 [expr {max($x, $xs) + 0.13}] 6.15
}
foreach s {0 1 5 6} {
    m1v [sdx 0 $s 1 6] 3.8 [expr {$P + 0.1}]
    via [sdx 0 $s 1 6] 3.98
}
# vin: fingers 1 and 4 up into a short poly strap, contacted over finger 1
r poly [gx 0 1 1 6] $T [expr {[gx 0 1 1 6] + 1}] [expr {$T + 0.4}]
r poly [gx 0 4 1 6] $T [expr {[gx 0 4 1 6] + 1}] [expr {$T + 0.4}]
r poly [gx 0 1 1 6] [expr {$T + 0.4}] [expr {[gx 0 4 1 6] + 1}] [expr {$T + 0.76}]
pcon -2.16 [expr {$T + 0.58}]
pin vin m1 -2.34 [expr {$T + 0.4}] -1.98 [expr {$T + 0.76}]
# tail: regions 2 and 4 up to the well tie
m1v [sdx 0 2 1 6] [expr {$T - 0.1}] 11.1
m1v [sdx 0 4 1 6] [expr {$T - 0.1}] 11.1
r hvnsd -4.5 10.5 4.5 11.0
r hvnsc -4.4 10.57 4.4 10.93
r m1 -4.5 10.4 4.5 11.1
r nwell -5.16 5.68 5.16 11.62

# TAIL
# One finger laid on its side beside the pair, with vdd below the gate and the tail above.
r hvpdiff 7.7 6.3 15.7 11.18
r poly 7.5 6.74 15.9 10.74
r poly 15.9 8.56 16.48 8.92
pcon 16.3 8.74
r m1 16.12 8.59 $E 8.89
pin vbp m1 19.2 8.59 $E 8.89
r m1 7.72 6.34 15.68 6.66
r hvpdc 7.77 6.44 15.63 6.60
r m1 7.72 10.82 15.68 11.14
r hvpdc 7.77 10.88 15.63 11.04
r m1 4.3 10.82 7.72 11.1
# well tie on the left, vdd out on the right
r hvnsd 6.6 6.3 7.1 10.0
r hvnsc 6.67 6.37 7.03 9.93
r m1 6.6 6.34 7.1 10.0
r m1 6.6 6.34 $E 6.66
pin vdd m1 19.2 6.34 $E 6.66
r nwell 5.98 5.68 16.32 11.8

select top cell
gds write $::env(OUT)
quit -noprompt
