package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cal.tcl]

# BEHAVIOURAL SETS
# C_U 2, C_L 1.5 and C_x 1 at unit light, with 0.02 of node charge on A, 0.03 on A and
# C in T_l and a plate term of 0.025 in T_l of set 1. Each set holds eight cycles.
proc set_times_of {upper1 lower1 upper2 lower2 upper3 lower3} {
    return [dict create 1 [list [expr {8 * $upper1}] [expr {8 * $lower1}]] \
        2 [list [expr {8 * $upper2}] [expr {8 * $lower2}]] 3 [list [expr {8 * $upper3}] [expr {8 * $lower3}]]]
}
set physical [set_times_of 3.02 1.555 2.02 2.53 2.02 1.53]

test cal-1 {every correction in gives the bench ratio} -body {
    format %.4f [cal::code $physical 0.025 0.02 0.03]
} -result 682.6667

test cal-2 {the plate term left out reads high} -body {
    expr {[cal::code $physical 0.0 0.02 0.03] > 690.0}
} -result 1

test cal-3 {the node charge left out reads the charged ratio} -body {
    format %.4f [cal::code $physical 0.025 0.0 0.0]
} -result [format %.4f [expr {512 * 2.02 / 1.53}]]

test cal-4 {a plate constant twice too large misses by over 1%} -body {
    expr {abs([cal::error_pct [cal::code $physical 0.05 0.02 0.03] [expr {2.0 / 1.5}]]) > 1.0}
} -result 1

test cal-5 {upper and lower node charges swapped give another code} -body {
    expr {abs([cal::code $physical 0.025 0.03 0.02] - 682.6667) > 5.0}
} -result 1

test cal-6 {dimmer light in set 2 is taken out} -body {
    format %.4f [cal::code [set_times_of 3.02 1.555 [expr {2.02 / 0.95}] [expr {2.53 / 0.95}] 2.02 1.53] 0.025 0.02 0.03]
} -result 682.6667

test cal-7 {a capacitor that adds no time fails} -body {
    cal::code [set_times_of 2.02 1.53 2.02 1.53 2.02 1.53] 0.0 0.0 0.0
} -returnCodes error -match glob -result {*added no time*}

# EDGES
# Falls every 10 units after the release with each rise 4 units after its fall, and one
# set-1 cycle (falls 3 to 4) whose rise comes 6 units in
proc edges {} {
    set falls {}
    set rises {}
    for {set index 0} {$index < 29} {incr index} {
        lappend falls [expr {10.0 * $index}]
        lappend rises [expr {10.0 * $index + ($index == 2 ? 6.0 : 4.0)}]
    }
    return [list $falls $rises]
}

test cal-8 {set times sum low and high time over each set} -body {
    lassign [edges] falls rises
    set times [cal::set_times $falls $rises]
    list [dict get $times 1] [dict get $times 2] [dict get $times 3]
} -result {{34.0 46.0} {32.0 48.0} {32.0 48.0}}

test cal-9 {a run that ends before set 3 fails} -body {
    lassign [edges] falls rises
    cal::set_times [lrange $falls 0 25] $rises
} -returnCodes error -match glob -result {*set 3 needs 29*}

test cal-10 {a cycle with two rises fails} -body {
    lassign [edges] falls rises
    cal::set_times $falls [lsort -real [concat $rises 125.0]]
} -returnCodes error -match glob -result {pwm rose 2 times between falls 13 and 14}

# CONSTANTS
test cal-11 {constants read back over 2^16} -body {
    set path [makeFile "// header\n`define PITHUE_SEQ_BOTTOM_PLATE 1638\n`define PITHUE_SEQ_NODE_LOWER 1966\n`define PITHUE_SEQ_NODE_UPPER 1311\n" params.svh]
    set constants [cal::constants $path]
    list [format %.4f [dict get $constants BOTTOM_PLATE]] [format %.4f [dict get $constants NODE_UPPER]] \
        [format %.4f [dict get $constants NODE_LOWER]]
} -result {0.0250 0.0200 0.0300}

test cal-12 {a header without a constant fails} -body {
    cal::constants [makeFile "`define PITHUE_SEQ_BOTTOM_PLATE 1638\n`define PITHUE_SEQ_NODE_UPPER x\n" params.svh]
} -returnCodes error -match glob -result {*no PITHUE_SEQ_NODE_UPPER*}

test cal-13 {a missing header fails} -body {
    cal::constants /nonexistent/params.svh
} -returnCodes error -match glob -result {no constants*}

cleanupTests
