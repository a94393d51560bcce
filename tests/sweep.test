package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# SYNTHETIC RUN
# Times in us on a 1 us grid. Ramp starts and threshold crossings fall on the grid
# and pwm edges halfway between, so every crossing is exact. The run starts in a
# short T_u with its own delay, and the measured cycle follows with ramps of upper
# and lower, C held for hold, the C_lo delay, reset and the A_hi delay. C dips at
# each pwm rise and A bumps up in reset, as the switches couple them.
proc piecewise {knots time} {
    lassign $knots previous_time previous_value
    foreach {knot_time value} $knots {
        if {$time <= $knot_time} {
            if {$knot_time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($knot_time - $previous_time)}]
        }
        set previous_time $knot_time
        set previous_value $value
    }
    return $previous_value
}

proc write_run {path upper lower hold delay_c reset delay_a {floor 0.0} {stop {}}} {
    set vdd 3.3
    set v_hi 2.2
    set v_lo 1.2
    set first_upper 300
    set first_delay 1.5

    set rise [expr {$first_upper + $first_delay}]
    set lower_start [expr {$rise + $hold}]
    set fall [expr {$lower_start + $lower + $delay_c}]
    set upper_start [expr {$fall + $reset}]
    set next [expr {$upper_start + $upper + $delay_a}]
    set last_start [expr {$next + $hold}]
    set last_fall [expr {$last_start + $lower + $delay_c}]
    if {$stop eq {}} {
        set stop [expr {int($last_fall) + 20}]
    }

    set slope_a [expr {$v_hi / $upper}]
    set slope_c [expr {($vdd - $v_lo) / $lower}]
    set pwm [list 0 0.0 [expr {$rise - 0.5}] 0.0 [expr {$rise + 0.5}] 1.2 \
        [expr {$fall - 0.5}] 1.2 [expr {$fall + 0.5}] 0.0 \
        [expr {$next - 0.5}] 0.0 [expr {$next + 0.5}] 1.2 \
        [expr {$last_fall - 0.5}] 1.2 [expr {$last_fall + 0.5}] 0.0]
    set reset_c [expr {$vdd - $slope_c * ($fall + 0.5 - $lower_start)}]
    set node_c [list 0 $vdd [expr {$rise + 0.5}] $vdd [expr {$rise + 1.5}] 3.0 \
        [expr {$rise + 2.5}] $vdd $lower_start $vdd [expr {$fall + 0.5}] $reset_c \
        [expr {$fall + 3.5}] $vdd [expr {$next + 0.5}] $vdd [expr {$next + 1.5}] 3.0 \
        [expr {$next + 2.5}] $vdd $last_start $vdd \
        [expr {$last_fall + 0.5}] [expr {$vdd - $slope_c * ($last_fall + 0.5 - $last_start)}]]
    set node_a [list 0 0.0 [expr {$rise - 0.5}] [expr {$v_hi / $first_upper * ($rise - 0.5)}] \
        [expr {$rise + 0.5}] $vdd $lower_start $vdd [expr {$fall + 0.5}] $reset_c \
        [expr {$fall + 1.5}] $floor [expr {$fall + 2.5}] [expr {$floor + 0.3}] \
        [expr {$fall + 3.5}] $floor $upper_start $floor \
        [expr {$next - 0.5}] [expr {$floor + $slope_a * ($next - 0.5 - $upper_start)}] \
        [expr {$next + 0.5}] $vdd $last_start $vdd \
        [expr {$last_fall + 0.5}] [expr {$vdd - $slope_c * ($last_fall + 0.5 - $last_start)}]]

    set channel [open $path w]
    puts $channel "time pwm a c v_hi v_lo"
    for {set step 0} {$step <= $stop} {incr step} {
        puts $channel [format "%.9e %.9f %.9f %.9f %.3f %.3f" [expr {$step * 1e-6}] \
            [piecewise $pwm $step] [piecewise $node_a $step] [piecewise $node_c $step] $v_hi $v_lo]
    }
    close $channel
}

proc write_sweep {folder lowers resets} {
    set channel [open [file join $folder sweep.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\nvdd 3.3\nvdd_core 1.2"
    close $channel
    foreach current {1n 2n 5n 10n 20n} lower $lowers reset $resets {
        write_run [file join $folder sweep_$current.dat] 500 $lower 5.5 2.5 $reset 3.5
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

proc pick {figures names} {
    lmap name $names {dict get $figures $name}
}

set folder [file join [temporaryDirectory] sweep_run]

# KNOWN CYCLE
# Period 919 us, high 408 us, ramps 500 and 400 us, fixed time 19 us
test sweep-phases {fixed times of a known cycle} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
} -body {
    pick [run_sweep $folder] {hold_5n_us delay_c_5n_us reset_5n_us delay_a_5n_us fixed_5n_us}
} -cleanup {
    file delete -force $folder
} -result {5.5000 2.5000 7.5000 3.5000 19.0000}

test sweep-shares {duty, ramp-only duty and the shares of a known cycle} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
} -body {
    pick [run_sweep $folder] {duty_5n_pct duty_ramp_5n_pct fixed_share_5n_pt delay_share_5n_pt}
} -cleanup {
    file delete -force $folder
} -result {44.3961 44.4444 -0.0484 -0.0179}

# SPREADS
# The highest duty and the highest ramp-only duty come first, then last. The two
# spreads differ because the reset time grows with the current.
test sweep-highest-first {spreads with the highest duties at 1 nA} -setup {
    file mkdir $folder
    write_sweep $folder {410 400 402 404 406} {7.5 9.5 11.5 13.5 15.5}
} -body {
    pick [run_sweep $folder] {duty_1n_pct duty_ramp_1n_pct duty_spread_pt duty_ramp_spread_pt}
} -cleanup {
    file delete -force $folder
} -result {44.9946 45.0549 0.6949 0.6105}

test sweep-highest-last {spreads with the highest duties at 20 nA} -setup {
    file mkdir $folder
    write_sweep $folder {400 402 404 406 410} {9.5 11.5 13.5 15.5 7.5}
} -body {
    pick [run_sweep $folder] {duty_20n_pct duty_ramp_20n_pct duty_spread_pt duty_ramp_spread_pt}
} -cleanup {
    file delete -force $folder
} -result {44.9946 45.0549 0.6949 0.6105}

# MISSING AND GARBLED RUNS
test sweep-missing {a missing current fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    file delete [file join $folder sweep_5n.dat]
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no table at*}

test sweep-too-short {a run with no complete cycle fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    write_run [file join $folder sweep_2n.dat] 500 400 5.5 2.5 7.5 3.5 0.0 1000
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*complete cycles, 1 needed*}

test sweep-no-threshold {a table without v_lo fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    file copy -force [file join [testsDirectory] cases sweep_no_v_lo.dat] [file join $folder sweep_10n.dat]
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no vector v_lo*}

test sweep-nan {a table with nan in it fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    file copy -force [file join [testsDirectory] cases sweep_nan.dat] [file join $folder sweep_1n.dat]
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'nan' on line 4 is no number*}

test sweep-reset-short {A that stays above 250 mV after reset fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    write_run [file join $folder sweep_20n.dat] 500 400 5.5 2.5 7.5 3.5 0.3
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no rise through 0.25 between*}

test sweep-no-settings {a settings file without vdd fails} -setup {
    file mkdir $folder
    write_sweep $folder {400 400 400 400 400} {7.5 7.5 7.5 7.5 7.5}
    set channel [open [file join $folder sweep.txt] w]
    puts $channel "cu 2e-12\ncl 1.5e-12\nvdd_core 1.2"
    close $channel
} -body {
    run_sweep $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match regexp -result {no setting vdd\n}

cleanupTests
