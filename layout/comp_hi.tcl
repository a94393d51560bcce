set cell comp_hi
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
# With one finger each, M1 and M2 sit mirrored in two diffusions, tail dummy tail M1 dia
# and out M2 tail dummy tail. The dummies tie to the tail, so out carries none of them.
set P 7.6
set T [expr {$P + 2}]
row hvn -1.86 $P 2 1 2
row hvn 1.86 $P 2 1 2
r m1 -3.43 6.1 3.43 6.4
foreach c {-1.86 1.86} {
    foreach s {0 1 2} {
        set x [sdx $c $s 1 2]
        if {abs($x) > 1} { m1v $x 6.1 [expr {$P + 0.1}] }
    }
}
# vin: M1 down to a poly contact right below it
set A [gx -1.86 1 1 2]
r poly $A 6.84 [expr {$A + 1}] $P
pcon [expr {$A + 0.5}] 7.02
pin vin m1 [expr {$A + 0.32}] 6.84 [expr {$A + 0.68}] 7.2
# vref: M2 up into a poly strap that leaves the cell on the right
set B [gx 1.86 0 1 2]
r poly $B $T [expr {$B + 1}] [expr {$T + 0.7}]
r poly $B [expr {$T + 0.7}] 9.9 [expr {$T + 1.06}]
pcon 9.5 [expr {$T + 0.88}]
r m1 9.4 [expr {$T + 0.73}] $E [expr {$T + 1.03}]
pin vref m1 10.6 [expr {$T + 0.73}] $E [expr {$T + 1.03}]
# dummies: left gate up, right gate down, each to its outer tail stripe
set x [expr {[gx -1.86 0 1 2] + 0.5}]
r poly [expr {$x - 0.5}] $T [expr {$x + 0.5}] [expr {$T + 0.5}]
pcon $x [expr {$T + 0.3}]
m1v -3.30 [expr {$P + 0.1}] [expr {$T + 0.45}]
r m1 -3.43 [expr {$T + 0.15}] [expr {$x + 0.18}] [expr {$T + 0.45}]
set x [expr {[gx 1.86 1 1 2] + 0.5}]
r poly [expr {$x - 0.5}] 6.84 [expr {$x + 0.5}] $P
pcon $x 7.02
r m1 [expr {$x - 0.18}] 6.87 3.43 7.17
# dia and out up to the buses
m1v -0.42 [expr {$T - 0.1}] 11.33
via -0.42 11.15
m1v 0.42 [expr {$T - 0.1}] 11.93
r m1 -0.18 11.57 0.55 11.93

# DIA BUS (metal2)
r m2 -10.5 10.97 10.5 11.33

# MIRROR
# Fingers dummy M3 M4 M4 M3 dummy, with every gate on one poly strap tied to dia.
set M 13.06
row hvp 0 $M 3 3 6
r poly -10.6 12.3 10.6 12.66
for {set g 0} {$g < 6} {incr g} {
    r poly [gx 0 $g 3 6] 12.66 [expr {[gx 0 $g 3 6] + 3}] $M
}
foreach s {0 1 5 6} {
    set x [sdx 0 $s 3 6]
    m1v $x 10.97 [expr {$M + 0.1}]
    pcon $x 12.48
    via $x 11.15
}
m1v 0 11.57 [expr {$M + 0.1}]
pin out m1 -0.13 11.57 0.13 12.2
m1v [sdx 0 2 3 6] 15.9 16.7
m1v [sdx 0 4 3 6] 15.9 16.7

# WELL TIE AND vdd RAIL
r hvnsd -10.5 16.8 10.5 17.3
r hvnsc -10.4 16.87 10.4 17.23
r m1 -$E 16.7 $E 17.4
pin vdd m1 -$E 16.7 $E 17.4
r nwell -11.16 12.44 11.16 17.92

select top cell
gds write $::env(OUT)
quit -noprompt
