# UNIT ORDER
# Columns 0 and 67 are the dummies. Columns 1 to 32 repeat upper, middle and
# lower (a b c) and end with a c, columns 35 to 66 mirror them, and the centre
# pair is a c. The centroid of every segment then lies within 0.03 pitch of the
# array centre, so a linear gradient all but cancels in both tap ratios.
set left [string repeat abc 10]ac
set order d${left}ac[string reverse $left]d
set last [expr {[string length $order] - 1}]
set taps {v_hi 23 v_lo 43}    ;# units from vdd

# The 2 um pitch keeps the SalBlock of neighbouring units 0.6 um apart (Sal.b).
set pitch 2.0
set unit_w 1.0
set unit_h 96.86
set right [expr {$last * $pitch + $unit_w}]

proc column_x {column} {
    return [expr {$column * $::pitch + $::unit_w / 2.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via_stack {x y layers} {
    foreach layer $layers {
        switch $layer {
            via1 - via2 - via3 - via4 {square $layer $x $y 0.2}
            via5 {
                square m6 $x $y 0.82
                square via5 $x $y 0.5
            }
            default {square $layer $x $y 0.5}
        }
    }
}

# Link rows a, b and c hold the links inside each segment, and the outer row the
# supply ends on top and the taps below.
array set row_index {a 0 b 1 c 2 end 3}
proc row_y {side row} {
    if {$side eq "top"} {
        return [expr {98.0 + 1.2 * $::row_index($row)}]
    }
    return [expr {-1.2 - 1.2 * $::row_index($row)}]
}

proc terminal {column side row} {
    set x [column_x $column]
    set y [row_y $side $row]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.25}] 96.63 [expr {$x + 0.25}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] 0.23
    }
    square via1 $x $y 0.15
}

proc track {side row from to} {
    set y [row_y $side $row]
    set x1 [column_x [expr {min($from, $to)}]]
    set x2 [column_x [expr {max($from, $to)}]]
    rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

proc link {side row from to} {
    terminal $from $side $row
    terminal $to $side $row
    track $side $row $from $to
}

# DEVICE CELLS
# Cells are created in memory and never saved, so a stale .mag in the build
# folder can't be read back under the new drawing.
proc device_cell {name type parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] $parameters]
    sg13g2::${type}_draw [sg13g2::${type}_check $parameters]
}

device_cell ladder_rppd rppd {w 1 l 96 bar 0 guard 0 vias 0 doports 0}
device_cell ladder_mim cap_cmim {w 28 l 28 doports 0}

cellname create ladder
load ladder
units microns

# RESISTOR ARRAY
for {set column 0} {$column <= $last} {incr column} {
    set x [expr {$column * $pitch}]
    box values ${x}um 0um ${x}um 0um
    getcell ladder_rppd
}

# Magic writes rppd without EXTBlock, so one EXTBlock over the whole array is
# given as a mask hint.
property MASKHINTS_EXTBLOCK "-0.18 -0.18 [expr {$right + 0.18}] [expr {$unit_h + 0.18}]"

# SERIES CHAIN
# The upper segment runs left to right, the middle one back, and the lower one
# left to right again, so each tap joins two neighbouring columns. Unit i is
# entered on top when i is even and left on the other end.
foreach segment {a b c} {
    set columns($segment) {}
    for {set column 0} {$column <= $last} {incr column} {
        if {[string index $order $column] eq $segment} {
            lappend columns($segment) $column
        }
    }
}
set series [concat $columns(a) [lreverse $columns(b)] $columns(c)]

terminal [lindex $series 0] top end
for {set i 0} {$i < [llength $series] - 1} {incr i} {
    set from [lindex $series $i]
    set to [lindex $series [expr {$i + 1}]]
    set side [expr {$i % 2 ? "top" : "bottom"}]
    set row [string index $order $from]
    foreach {net units} $taps {
        if {$i + 1 == $units} {
            set row end
            set tap($net) [list $side $from $to]
        }
    }
    link $side $row $from $to
}
terminal [lindex $series end] top end

# SUPPLY ENDS AND DUMMIES
# Each dummy is shorted by a strap beside it, vdd on the left and vss on the right.
set top_y [row_y top end]
set cap_y -23.6
set vdd_strap -1.75
set vss_strap [expr {$right + 1.75}]

track top end 0 [lindex $series 0]
track top end [lindex $series end] $last
foreach {strap column} [list $vdd_strap 0 $vss_strap $last] {
    set x [column_x $column]
    rect m1 [expr {min($strap, $x)}] 96.55 [expr {max($strap, $x)}] 96.79
    rect m1 [expr {min($strap, $x)}] 0.07 [expr {max($strap, $x)}] 0.31
    rect m2 [expr {min($strap, $x) - 0.3}] [expr {$top_y - 0.3}] [expr {max($strap, $x) + 0.3}] [expr {$top_y + 0.3}]
    square via1 $strap $top_y 0.15
}
rect m1 [expr {$vdd_strap - 0.25}] 0.07 [expr {$vdd_strap + 0.25}] [expr {$top_y + 0.3}]
rect m1 [expr {$vss_strap - 0.25}] [expr {$cap_y - 0.5}] [expr {$vss_strap + 0.25}] [expr {$top_y + 0.3}]

# Substrate tie for the resistor bodies
box values [expr {$vss_strap - 0.2}]um 40um [expr {$vss_strap + 0.2}]um 56um
sg13g2::subconn_draw

# TAP CAPACITORS
# Each top plate leaves on TopMetal1 to a via stack under its tap. The bottom
# plates are joined on Metal5 and reach the vss strap on the right.
set cap_half 14.6
set cap_x(v_lo) $cap_half
set cap_x(v_hi) [expr {$right - $cap_half}]
set tap_y [row_y bottom end]
set stack_y [expr {$cap_y + $cap_half + 2.1}]

foreach net {v_lo v_hi} {
    set x $cap_x($net)
    box values [expr {$x - $cap_half}]um [expr {$cap_y - $cap_half}]um [expr {$x - $cap_half}]um [expr {$cap_y - $cap_half}]um
    getcell ladder_mim

    lassign $tap($net) side from to
    set x [expr {([column_x $from] + [column_x $to]) / 2.0}]
    rect m2 [expr {$x - 0.3}] [expr {$stack_y - 0.5}] [expr {$x + 0.3}] [expr {$tap_y + 0.3}]
    via_stack $x $stack_y {m2 via2 m3 via3 m4 via4 m5 via5}
    rect m6 [expr {$x - 0.82}] [expr {$cap_y + 13.0}] [expr {$x + 0.82}] $stack_y
}

rect m5 [expr {$cap_x(v_lo) + $cap_half}] [expr {$cap_y - 1.0}] [expr {$cap_x(v_hi) - $cap_half}] [expr {$cap_y + 1.0}]
rect m5 [expr {$cap_x(v_hi) + $cap_half - 0.5}] [expr {$cap_y - 1.0}] [expr {$vss_strap + 0.5}] [expr {$cap_y + 1.0}]
via_stack $vss_strap $cap_y {m1 via1 m2 via2 m3 via3 m4 via4}

# PORTS
# Both taps leave on Metal2, like the supplies.
proc port_label {name side from to} {
    set y [row_y $side end]
    box values [expr {[column_x $from] - 0.3}]um [expr {$y - 0.3}]um [expr {[column_x $to] + 0.3}]um [expr {$y + 0.3}]um
    label $name c m2
    select area label
    port make
}

port_label vdd top 0 [lindex $series 0]
port_label vss top [lindex $series end] $last
foreach net {v_hi v_lo} {
    lassign $tap($net) side from to
    port_label $net $side [expr {min($from, $to)}] [expr {max($from, $to)}]
}

gds write $::env(OUT)
quit -noprompt
