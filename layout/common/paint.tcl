# PAINTING
proc r {type x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

# S/D REGIONS AND GATES OF A ROW CENTRED ON x = c
set SD 0.44
proc sdx {c i l ng} {
    global SD
    expr {$c - ($ng * $l + ($ng + 1) * $SD) / 2.0 + $SD / 2.0 + $i * ($l + $SD)}
}
proc gx {c i l ng} {
    global SD
    expr {$c - ($ng * $l + ($ng + 1) * $SD) / 2.0 + $SD + $i * ($l + $SD)}
}

# ROW OF FINGERS ON ONE DIFFUSION
proc row {t c y0 w l ng} {
    global SD
    set half [expr {($ng * $l + ($ng + 1) * $SD) / 2.0}]
    r ${t}diff [expr {$c - $half}] $y0 [expr {$c + $half}] [expr {$y0 + $w}]
    for {set i 0} {$i < $ng} {incr i} {
        set x [gx $c $i $l $ng]
        r poly $x [expr {$y0 - 0.2}] [expr {$x + $l}] [expr {$y0 + $w + 0.2}]
    }
    for {set i 0} {$i <= $ng} {incr i} {
        sd $t [sdx $c $i $l $ng] $y0 $w
    }
}

# CONTACT AND METAL1 OF ONE S/D REGION CENTRED ON x
proc sd {t x y0 w} {
    r m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$y0 + $w - 0.02}]
    r ${t}dc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $w - 0.07}]
}

# WIRING
proc m1v {x y1 y2} { r m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc via {x y} {
    r m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc pcon {x y} {
    r poly [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    r pc [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc pin {name type x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $type
    port make
}

