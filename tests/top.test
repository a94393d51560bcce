package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# SYNTHETIC RUN
# Period 1 ms, pwm high from 0.3 to 0.7 of each period (40%), phi_n opening at
# 0.75 of each period with A and the deficit of C given for each opening.
proc write_run {folder a_mv c_mv {run top} {upper_current 5e-9} {lower_current 5e-9}} {
    set channel [open [file join $folder $run.dat] w]
    puts $channel "time pwm a c vdd_node phi_n i_vdd i_vdd_core"
    for {set step 0} {$step <= 5200} {incr step} {
        set time [expr {$step * 1e-6}]
        set cycle [expr {$step / 1000}]
        set phase [expr {($step % 1000) / 1000.0}]
        set pwm [expr {$phase >= 0.3 && $phase < 0.7 ? 1.2 : 0.0}]
        set phi_n [expr {$phase >= 0.7 && $phase < 0.75 ? 3.3 : 0.0}]
        set a 0.5
        set c 3.3
        if {$phase >= 0.7 && $phase < 0.8 && $cycle < [llength $a_mv]} {
            set a [expr {[lindex $a_mv $cycle] * 1e-3}]
            set c [expr {3.3 - [lindex $c_mv $cycle] * 1e-3}]
        }
        puts $channel "$time $pwm $a $c 3.3 $phi_n -10e-6 -1e-6"
    }
    close $channel
    set channel [open [file join $folder $run.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\niu $upper_current\nil $lower_current\nvdd 3.3\nvdd_core 1.2"
    close $channel
}

proc run_top {folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec tclsh [file join $::root scripts top.tcl] {*}$args] "\n"] {
        lassign $line name equals value
        dict set figures $name $value
    }
    return $figures
}

set folder [file join [temporaryDirectory] top_run]

test top-figures {cycles, duty error and supply current of a known run} -setup {
    file mkdir $folder
    write_run $folder {0.5 2.0 1.0} {0.2 0.1 0.4}
} -body {
    set figures [run_top $folder]
    list [dict get $figures cycles] [dict get $figures duty_pct] \
        [dict get $figures duty_error_pt] [dict get $figures idd_ua] \
        [dict get $figures period_us]
} -cleanup {
    file delete -force $folder
} -result {4 40.0000 2.8571 11.0000 1000.000}

test top-worst-first {the worst start voltage is found when it comes first} -setup {
    file mkdir $folder
    write_run $folder {2.0 0.5 1.0} {0.4 0.1 0.2}
} -body {
    set figures [run_top $folder]
    list [dict get $figures a_start_mv] [dict get $figures c_start_mv]
} -cleanup {
    file delete -force $folder
} -result {2.000 0.400}

test top-worst-last {the worst start voltage is found when it comes last} -setup {
    file mkdir $folder
    write_run $folder {0.5 1.0 2.0} {0.1 0.2 0.4}
} -body {
    set figures [run_top $folder]
    list [dict get $figures a_start_mv] [dict get $figures c_start_mv]
} -cleanup {
    file delete -force $folder
} -result {2.000 0.400}

test top-missing {a run without its table fails} -setup {
    file mkdir $folder
    write_run $folder {0.5 1.0 2.0} {0.1 0.2 0.4}
    file delete [file join $folder top.dat]
} -body {
    run_top $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no table at*}

test top-garbled-settings {a settings file without the supply fails} -setup {
    file mkdir $folder
    write_run $folder {0.5 1.0 2.0} {0.1 0.2 0.4}
    set channel [open [file join $folder top.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\niu 5e-9\nil 5e-9"
    close $channel
} -body {
    run_top $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no setting vdd_core*}

# UNEQUAL CURRENTS
# With 2 nA upper and 8 nA lower the bench ramps take 1 ms and 0.1875 ms (duty 15.79%),
# and the other way round 0.25 ms and 0.75 ms (75%).
test top-ratio-low {the ratio testbench's files and a low upper current} -setup {
    file mkdir $folder
    write_run $folder {0.5 2.0 1.0} {0.2 0.1 0.4} ratio 2e-9 8e-9
} -body {
    set figures [run_top $folder ratio]
    list [dict get $figures cycles] [dict get $figures duty_ideal_pct] \
        [dict get $figures duty_error_pt]
} -cleanup {
    file delete -force $folder
} -result {4 15.7895 24.2105}

test top-ratio-high {the ratio testbench's files and a high upper current} -setup {
    file mkdir $folder
    write_run $folder {0.5 2.0 1.0} {0.2 0.1 0.4} ratio 8e-9 2e-9
} -body {
    set figures [run_top $folder ratio]
    list [dict get $figures duty_ideal_pct] [dict get $figures duty_error_pt]
} -cleanup {
    file delete -force $folder
} -result {75.0000 35.0000}

test top-ratio-missing {a ratio run reads its own files, not the top testbench's} -setup {
    file mkdir $folder
    write_run $folder {0.5 1.0 2.0} {0.1 0.2 0.4}
} -body {
    run_top $folder ratio
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*ratio.txt*}

test top-arguments {more than one run name fails} -setup {
    file mkdir $folder
    write_run $folder {0.5 1.0 2.0} {0.1 0.2 0.4}
} -body {
    run_top $folder top ratio
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*usage*}

cleanupTests
