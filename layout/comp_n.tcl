set cell comp_n
load $cell

source [file join [file dirname [info script]] common paint.tcl]
set E 11.2 ;# half width of the cell

# SUBSTRATE TIE AND vss RAIL
r hvpsd -10.5 0.1 10.5 0.6
r hvpsc -10.4 0.17 10.4 0.53
r m1 -$E 0 $E 0.7
pin vss m1 -$E 0 $E 0.7

# TAIL
row hvn 0 1.8 4 4 1
r poly -2 1.05 2 1.6
pcon -1.0 1.3
r m1 -$E 1.12 -0.82 1.48
pin vbn m1 -$E 1.12 -10.6 1.48
m1v [sdx 0 1 4 1] 0.6 1.9
m1v [sdx 0 0 4 1] 5.7 6.4

# INPUT PAIR
# Fingers dummy M1 M2 M2 M1 dummy on one diffusion, regions dia dia tail out tail dia dia.
# Each dummy shares the end diffusion, so its gate goes to dia too and LVS drops it.
set P 7.6
row hvn 0 $P 1.5 2 6
# tail: regions 2 and 4 down to the tail bus
r m1 -2.57 6.1 2.57 6.4
m1v [sdx 0 2 2 6] 6.1 7.7
m1v [sdx 0 4 2 6] 6.1 7.7
# vin: fingers 1 and 4 down into a short poly strap, contacted under finger 1
r poly [gx 0 1 2 6] 6.84 [expr {[gx 0 4 2 6] + 2}] 7.2
r poly [gx 0 1 2 6] 7.2 [expr {[gx 0 1 2 6] + 2}] $P
r poly [gx 0 4 2 6] 7.2 [expr {[gx 0 4 2 6] + 2}] $P
pcon -3.66 7.02
pin vin m1 -3.84 6.84 -3.48 7.2
# vref: fingers 2 and 3 up into a poly strap that leaves the cell on the right
r poly [gx 0 2 2 6] 9.1 [expr {[gx 0 2 2 6] + 2}] 9.8
r poly [gx 0 3 2 6] 9.1 [expr {[gx 0 3 2 6] + 2}] 9.8
r poly [gx 0 2 2 6] 9.8 9.9 10.16
pcon 9.5 9.98
r m1 9.4 9.83 $E 10.13
pin vref m1 10.6 9.83 $E 10.13
# dummies: gate up to a poly contact on the end region's dia stripe
foreach {g s} {0 0 5 6} {
    set x [expr {[gx 0 $g 2 6] + 1}]
    r poly [expr {$x - 1}] 9.1 [expr {$x + 1}] 9.6
    pcon $x 9.4
    set xs [sdx 0 $s 2 6]
    r m1 [expr {min($x, $xs) - 0.13}] 9.25 [expr {max($x, $xs) + 0.13}] 9.55
}
# dia: regions 0, 1, 5, 6 up to the dia bus on metal2
foreach s {0 1 5 6} {
    m1v [sdx 0 $s 2 6] 9.0 10.8
    via [sdx 0 $s 2 6] 10.65
}

# DIA BUS (metal2)
r m2 -10.5 10.47 10.5 10.83

# MIRROR
# Fingers dummy M3 M4 M4 M3 dummy, with every gate on one poly strap tied to dia.
set M 12.56
row hvp 0 $M 3 3 6
r poly -10.6 11.8 10.6 12.16
for {set g 0} {$g < 6} {incr g} {
    r poly [gx 0 $g 3 6] 12.16 [expr {[gx 0 $g 3 6] + 3}] $M
}
foreach s {0 1 5 6} {
    set x [sdx 0 $s 3 6]
    m1v $x 10.47 [expr {$M + 0.1}]
    pcon $x 11.98
    via $x 10.65
}
# one pad where the outer dia stripes of pair and mirror meet
foreach x {-7.5 6.7} {
    r m1 $x 10.47 [expr {$x + 0.8}] 10.83
}
# out: region 3 straight down to region 3 of the pair
m1v 0 9.0 [expr {$M + 0.1}]
pin out m1 -0.13 10.95 0.13 11.7
# vdd: regions 2 and 4 up to the rail
m1v [sdx 0 2 3 6] 15.4 16.2
m1v [sdx 0 4 3 6] 15.4 16.2

# WELL TIE AND vdd RAIL
r hvnsd -10.5 16.3 10.5 16.8
r hvnsc -10.4 16.37 10.4 16.73
r m1 -$E 16.2 $E 16.9
pin vdd m1 -$E 16.2 $E 16.9
r nwell -11.16 11.94 11.16 17.42

select top cell
gds write $::env(OUT)
quit -noprompt
