package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A pwm table on a 1 us grid: period and high time in us, for a number of periods
proc write_pwm {path period high periods} {
    set channel [open $path w]
    puts $channel "time pwm"
    for {set step 0} {$step <= $period * $periods} {incr step} {
        set phase [expr {$step % $period}]
        set level [expr {$phase >= 10 && $phase < 10 + $high ? 1.2 : 0.0}]
        puts $channel "[expr {$step * 1e-6}] $level"
    }
    close $channel
}

proc write_sweep {folder highs} {
    set channel [open [file join $folder sweep.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\nvdd 3.3\nvdd_core 1.2"
    close $channel
    foreach current {1n 2n 5n 10n 20n} high $highs {
        write_pwm [file join $folder sweep_$current.dat] 1000 $high 3
    }
}

proc run_sweep {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec tclsh [file join $::root scripts sweep.tcl]] "\n"] {
        lassign $line name equals value
        dict set figures $name $value
    }
    return $figures
}

set folder [file join [temporaryDirectory] sweep_run]

test sweep-highest-first {spread with the highest duty at 1 nA} -setup {
    file mkdir $folder
    write_sweep $folder {435 428 420 429 428}
} -body {
    set figures [run_sweep $folder]
    list [dict get $figures duty_1n_pct] [dict get $figures duty_spread_pt]
} -cleanup {
    file delete -force $folder
} -result {43.5000 1.5000}

test sweep-highest-last {spread with the highest duty at 20 nA} -setup {
    file mkdir $folder
    write_sweep $folder {420 428 429 428 435}
} -body {
    set figures [run_sweep $folder]
    list [dict get $figures duty_20n_pct] [dict get $figures duty_spread_pt]
} -cleanup {
    file delete -force $folder
} -result {43.5000 1.5000}

test sweep-missing {a missing current fails} -setup {
    file mkdir $folder
    write_sweep $folder {420 428 429 428 435}
    file delete [file join $folder sweep_5n.dat]
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no table at*}

test sweep-too-short {a run with no complete cycle fails} -setup {
    file mkdir $folder
    write_sweep $folder {420 428 429 428 435}
    write_pwm [file join $folder sweep_2n.dat] 1000 428 1
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*complete cycles, 1 needed*}

cleanupTests
