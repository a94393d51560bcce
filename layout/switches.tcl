cellname create switches
load switches
units microns

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc contact {layer x y} {
    r $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc gate_pad {x y} {
    r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r m1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
    contact pc $x $y
}

proc pin {name x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m1
    port make
}

# NMOS ROW
# vss 0 to 0.34, MN1 0.34 to 1.34, A 1.34 to 1.72, MN2 1.72 to 2.72, C 2.72 to 3.06
r hvndiff 0 0 3.06 0.30
r poly 0.34 -0.98 1.34 0.48
r poly 1.72 -0.98 2.72 0.48
contact hvndc 0.15 0.15
contact hvndc 1.53 0.15
contact hvndc 2.91 0.15

# PMOS ROW
# A 1.38 to 1.72, MP2 1.72 to 2.72, C 2.72 to 3.10, MP1 3.10 to 4.10, vdd 4.10 to 4.44.
# The drain widens to MP1's 0.6 um only 0.08 um clear of MP2's gate, to keep poly off it.
set base 1.54
r hvpdiff 1.38 $base 2.80 [expr {$base + 0.30}]
r hvpdiff 2.80 $base 4.44 [expr {$base + 0.60}]
r poly 1.72 [expr {$base - 0.18}] 2.72 3.12
r poly 3.10 [expr {$base - 0.18}] 4.10 3.12
contact hvpdc 1.53 [expr {$base + 0.15}]
contact hvpdc 2.91 [expr {$base + 0.15}]
contact hvpdc 4.29 [expr {$base + 0.30}]
r nwell 0.76 0.92 5.61 2.76

# A AND C
# Each node is one metal1 strip between the rows. The gate pads lie beyond the
# supply rails, which screen them from both strips.
r m1 1.40 0.02 1.66 [expr {$base + 0.28}]
r m1 2.78 0.02 3.04 [expr {$base + 0.28}]

# SUBSTRATE TIE AND vss
r hvpsd -0.71 -0.12 -0.21 0.42
contact hvpsc -0.46 0.15
r m1 -0.59 -0.46 0.28 0.28
r m1 -0.76 -0.46 3.20 -0.20

# WELL TIE AND vdd
r hvnsd 4.65 $base 4.99 [expr {$base + 0.60}]
contact hvnsc 4.82 [expr {$base + 0.30}]
r m1 4.14 [expr {$base + 0.17}] 5.04 2.60
r m1 1.30 2.34 5.20 2.60

# GATES
gate_pad 0.84 -0.83
gate_pad 2.22 -0.83
gate_pad 2.22 2.97
gate_pad 3.60 2.97

# PORTS
pin vdd 1.30 2.34 5.20 2.60
pin vss -0.76 -0.46 3.20 -0.20
pin a 1.40 0.50 1.66 1.10
pin c 2.78 0.50 3.04 1.10
pin phi_n 0.69 -1.00 0.99 -0.66
pin phi_pb 3.45 2.80 3.75 3.14
pin sh 2.07 -1.00 2.37 -0.66
pin sh_b 2.07 2.80 2.37 3.14

select top cell
gds write $::env(OUT)
quit -noprompt
