package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The bench period at 20 nA and 3.3 V is 376.25 us and its duty 42.857%.
proc write_state {path period high periods} {
    set channel [open $path w]
    puts $channel "time pwm a c"
    for {set step 0} {$step <= $period * $periods} {incr step} {
        set phase [expr {$step % $period}]
        set level [expr {$phase >= 10 && $phase < 10 + $high ? 1.2 : 0.0}]
        puts $channel "[expr {$step * 1e-6}] $level 0 3.3"
    }
    close $channel
}

proc write_settings {folder} {
    set channel [open [file join $folder states.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\niu 20e-9\nil 20e-9\nvdd 3.3\nvdd_core 1.2"
    close $channel
}

proc run_states {folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec tclsh [file join $::root scripts states.tcl] {*}$args] "\n"] {
        lassign $line name equals value
        dict set figures $name $value
    }
    return $figures
}

set folder [file join [temporaryDirectory] states_run]

test states-two-stuck {a stuck state and a state at twice the period do not count} -setup {
    file mkdir $folder
    write_settings $folder
    write_state [file join $folder states_tc.dat] 376 161 3
    write_state [file join $folder states_tu.dat] 752 322 2
    write_state [file join $folder states_tl.dat] 376 161 3
    write_state [file join $folder states_fourth.dat] 376 0 3
} -body {
    set figures [run_states $folder]
    list [dict get $figures escaped] [dict get $figures escaped_tu] \
        [dict get $figures escaped_fourth]
} -cleanup {
    file delete -force $folder
} -result {2 0 0}

test states-inverted {a duty of 57% instead of 43% does not count} -setup {
    file mkdir $folder
    write_settings $folder
    foreach state {tc tu tl} {
        write_state [file join $folder states_$state.dat] 376 161 3
    }
    write_state [file join $folder states_fourth.dat] 376 215 3
} -body {
    set figures [run_states $folder]
    list [dict get $figures escaped] [dict get $figures escaped_tc] \
        [dict get $figures escaped_fourth]
} -cleanup {
    file delete -force $folder
} -result {3 1 0}

test states-high {the fourth state with C at vdd, escaped and stuck} -setup {
    file mkdir $folder
    write_settings $folder
} -body {
    write_state [file join $folder states_fourth_high.dat] 376 161 3
    set escaped [dict get [run_states $folder fourth_high] escaped_fourth_high]
    write_state [file join $folder states_fourth_high.dat] 376 0 3
    list $escaped [dict get [run_states $folder fourth_high] escaped_fourth_high]
} -cleanup {
    file delete -force $folder
} -result {1 0}

test states-missing-high {a missing fifth case fails} -setup {
    file mkdir $folder
    write_settings $folder
    foreach state {tc tu tl fourth} {
        write_state [file join $folder states_$state.dat] 376 161 3
    }
} -body {
    run_states $folder fourth_high
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no table at*}

test states-missing {a missing state fails} -setup {
    file mkdir $folder
    write_settings $folder
    foreach state {tc tu tl} {
        write_state [file join $folder states_$state.dat] 376 161 3
    }
} -body {
    run_states $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no table at*}

test states-unknown-case {an unknown case name fails} -setup {
    file mkdir $folder
    write_settings $folder
    write_state [file join $folder states_fourth_high.dat] 376 161 3
} -body {
    run_states $folder fourth_hihg
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*unknown case fourth_hihg*}

cleanupTests
