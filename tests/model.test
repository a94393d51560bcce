package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

set cases [file join $root tests cases]
set folder [file join [temporaryDirectory] model_run]

# BLOCKS FILES
# A copy of the typical case with one line replaced, dropped or added
proc edited_blocks {name replacement} {
    set channel [open [file join $::cases model_blocks_tt.txt] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set edited {}
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            if {$replacement ne {}} {
                lappend edited $replacement
            }
        } else {
            lappend edited $line
        }
    }
    if {$name eq {}} {
        lappend edited $replacement
    }
    file mkdir $::folder
    set path [file join $::folder blocks.txt]
    set channel [open $path w]
    puts $channel [join $edited "\n"]
    close $channel
    return $path
}

test model-blocks-read {every parameter of the typical case is read} -body {
    set blocks [model::read_blocks [file join $cases model_blocks_tt.txt]]
    list [dict get $blocks c_plate] [dict get $blocks i_leak_a_70] \
        [llength [dict get $blocks delay_c]] [dict get $blocks duty_transistors_pct]
} -result {22.6e-15 0.18e-12 5 43.13}

test model-blocks-missing {a missing parameter fails} -body {
    model::read_blocks [edited_blocks c_a_tl {}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*c_a_tl is missing}

test model-blocks-garbled {a value that is no number fails} -body {
    model::read_blocks [edited_blocks c_c {c_c 13.9fF}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'13.9fF' is no number}

test model-blocks-nan {nan is no number} -body {
    model::read_blocks [edited_blocks i_leak_c {i_leak_c nan}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'nan' is no number}

test model-blocks-bare-name {a name without a value fails} -body {
    model::read_blocks [edited_blocks t_hold t_hold]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*is not a name and a value*}

test model-blocks-twice {a parameter given twice fails} -body {
    model::read_blocks [edited_blocks {} {vdd 3.6}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*vdd is given twice}

test model-blocks-scalar-list {a single parameter with two values fails} -body {
    model::read_blocks [edited_blocks a_start {a_start 0.8e-3 0.9e-3}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*a_start takes one value}

test model-blocks-short-table {a delay list shorter than the slopes fails} -body {
    model::read_blocks [edited_blocks delay_a {delay_a 1.6e-6 1.25e-6 0.95e-6 0.8e-6}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*delay_a has 4 values for 5 slopes}

test model-blocks-slope-order {slopes out of order fail} -body {
    model::read_blocks [edited_blocks delay_slopes {delay_slopes 50 10000 1000 100000 1000000}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*ascending}

test model-blocks-taps {taps in the wrong order fail} -body {
    model::read_blocks [edited_blocks v_lo {v_lo 2.5}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*taps must lie*}

test model-blocks-no-file {a missing blocks file fails} -body {
    model::read_blocks [file join $folder none.txt]
} -returnCodes error -match glob -result {no blocks file at *}

# HARNESS OUTPUT
test model-results-read {result lines are read and other lines skipped} -body {
    model::read_results "VCD info: none\nresult period 1.5e-3\nresult duty 0.43\nresult slopes_outside 0\n" \
        {period duty}
} -result {period 1.5e-3 duty 0.43 slopes_outside 0}

test model-results-missing {a figure that the harness did not print fails} -body {
    model::read_results "result period 1.5e-3\n" {period duty}
} -returnCodes error -result {the harness printed no duty}

test model-results-garbled {a garbled result line fails} -body {
    model::read_results "result period 1.5e-3\nresult duty 0.4x3\n" {period duty}
} -returnCodes error -match glob -result {garbled harness line*}

test model-results-timeout {a run that timed out fails} -body {
    model::read_results "result period 1.5e-3\nresult timeout 1\n" {period}
} -returnCodes error -match glob -result {*out of simulated time}

test model-results-outside {a delay look-up outside the table fails} -body {
    model::read_results "result period 1.5e-3\nresult slopes_outside 2\n" {period}
} -returnCodes error -match glob -result {*outside the comparator delay table}

# FIGURES
test model-bench-duty {bench-implied duty at equal and unequal currents} -body {
    list [format %.4f [model::bench_duty_pct 2e-12 1.5e-12 5e-9 5e-9]] \
        [format %.4f [model::bench_duty_pct 2e-12 1.5e-12 2e-9 8e-9]]
} -result {42.8571 15.7895}

# Periods whose f/I departs from the 5 nA value by the given fractions
proc periods {currents departures} {
    lmap current $currents departure $departures {
        expr {1.0 / (1e5 * $current * (1.0 + $departure))}
    }
}

test model-frequency-first {the worst departure comes first} -body {
    format %.4f [model::frequency_error_pct {1e-9 5e-9 20e-9} [periods {1e-9 5e-9 20e-9} {0.02 0 -0.01}] 5e-9]
} -result 2.0000

test model-frequency-last {the worst departure comes last, below the reference} -body {
    format %.4f [model::frequency_error_pct {1e-9 5e-9 20e-9} [periods {1e-9 5e-9 20e-9} {0.01 0 -0.03}] 5e-9]
} -result 3.0000

test model-frequency-half {a period twice too long is a 50% error} -body {
    set periods [periods {1e-9 5e-9} {0 0}]
    lset periods 0 [expr {2.0 * [lindex $periods 0]}]
    format %.4f [model::frequency_error_pct {1e-9 5e-9} $periods 5e-9]
} -result 50.0000

test model-frequency-reference {the reference is 5 nA, not the first run} -body {
    format %.4f [model::frequency_error_pct {1e-9 5e-9} [periods {1e-9 5e-9} {0.05 0.01}] 5e-9]
} -result 3.9604

test model-frequency-no-reference {a sweep without the reference current fails} -body {
    model::frequency_error_pct {1e-9 2e-9} {1e-3 5e-4} 5e-9
} -returnCodes error -match glob -result {no run at the reference*}

test model-calibration-first {the worst code error comes first} -body {
    format %.4f [model::calibration_error_pct {{2.0e-12 1.5e-12 690} {1.6e-12 1.2e-12 684}}]
} -result 1.0742

test model-calibration-last {the worst code error comes last, and low} -body {
    format %.4f [model::calibration_error_pct {{2.0e-12 1.5e-12 684} {2.4e-12 1.2e-12 1000}}]
} -result 2.3438

test model-calibration-none {no calibration runs fail} -body {
    model::calibration_error_pct {}
} -returnCodes error -result {no calibration runs}

test model-tags {tags of currents and capacitances} -body {
    list [model::current_tag 200e-12] [model::current_tag 5e-9] [model::current_tag 200e-9] \
        [model::cap_tag 1.6e-12] [model::cap_tag 2.0e-12]
} -result {200p 5n 200n 1p6 2p0}

# MODEL AGAINST HAND CALCULATION
# The comparator delay, interpolated in the table as the model does
proc table_delay {blocks side slope} {
    set slopes [dict get $blocks delay_slopes]
    set delays [dict get $blocks delay_$side]
    for {set i 1} {$i < [llength $slopes]} {incr i} {
        set low [lindex $slopes [expr {$i - 1}]]
        set high [lindex $slopes $i]
        if {$slope <= $high} {
            set position [expr {log($slope / $low) / log($high / $low)}]
            set first [lindex $delays [expr {$i - 1}]]
            return [expr {$first + ([lindex $delays $i] - $first) * $position}]
        }
    }
    error "slope $slope beyond the table"
}

# One cycle of the equations: {T_c + T_u with the A_hi delay, T_l with the C_lo delay}
proc hand_cycle {blocks leak_a leak_c cap_upper cap_lower current_upper current_lower} {
    dict with blocks {
        set upper_slope [expr {($current_upper + $leak_a) / ($cap_upper + $c_a)}]
        set lower_slope [expr {($current_lower - $leak_c) / ($cap_lower + $c_c + $c_a_tl)}]
        set low [expr {$t_reset + ($v_hi - $a_start) / $upper_slope +
                       [table_delay $blocks a $upper_slope]}]
        set high [expr {$t_hold + ($vdd - $c_start - $v_lo) / $lower_slope +
                        [table_delay $blocks c $lower_slope]}]
    }
    return [list $low $high]
}

proc near {value expected} {
    expr {abs($value / $expected - 1.0) < 1e-9}
}

test model-compile {the model and the sequencer compile} -setup {
    file mkdir $folder
} -body {
    file exists [model::compile $root $folder]
} -result 1

set blocks [model::read_blocks [file join $cases model_blocks_tt.txt]]
set known [model::read_blocks [file join $cases model_blocks_known.txt]]
set vvp [file join $folder pithue_model.vvp]

test model-free-typical {period and duty at 5 nA against the equations} -body {
    set run [model::simulate $vvp $blocks 0 free 2e-12 1.5e-12 5e-9 5e-9]
    lassign [hand_cycle $blocks [dict get $blocks i_leak_a] [dict get $blocks i_leak_c] \
        2e-12 1.5e-12 5e-9 5e-9] low high
    list [near [dict get $run period] [expr {$low + $high}]] \
        [near [dict get $run duty] [expr {$high / ($low + $high)}]]
} -result {1 1}

# Leakage of tens of pA at 500 pA, so that a swapped sign or corner moves the figures
# by several per cent
test model-free-hot {unequal currents with the leakage at 70 C} -body {
    set run [model::simulate $vvp $known 1 free 2.2e-12 1.3e-12 700e-12 500e-12]
    lassign [hand_cycle $known [dict get $known i_leak_a_70] [dict get $known i_leak_c_70] \
        2.2e-12 1.3e-12 700e-12 500e-12] low high
    list [near [dict get $run period] [expr {$low + $high}]] \
        [near [dict get $run high] $high]
} -result {1 1}

test model-free-corner {the same at the corner's leakage} -body {
    set run [model::simulate $vvp $known 0 free 2.2e-12 1.3e-12 700e-12 500e-12]
    lassign [hand_cycle $known [dict get $known i_leak_a] [dict get $known i_leak_c] \
        2.2e-12 1.3e-12 700e-12 500e-12] low high
    list [near [dict get $run period] [expr {$low + $high}]] \
        [near [dict get $run high] $high]
} -result {1 1}

test model-free-outside {a slope beyond the delay table fails} -body {
    model::simulate $vvp $known 0 free 2e-12 1.5e-12 200e-9 200e-9
} -returnCodes error -match glob -result {*outside the comparator delay table}

# The capacitor is forced on 100 us after the pwm rise, in the C ramp.
proc run_join {side} {
    set arguments [concat [model::block_arguments $::known 0] [list +case=join +side=$side \
        +join_delay=100e-6 +c_u=2e-12 +c_l=1.5e-12 +i_u=5e-9 +i_l=5e-9 +stop=0.1]]
    model::read_results [exec vvp -n $::vvp {*}$arguments 2>@1] {high low}
}

test model-join-lower {set 2 joins in the ramp and shares charge with C} -body {
    set run [run_join l]
    dict with known {
        set load [expr {1.5e-12 + $c_c + $c_a_tl}]
        set slope [expr {(5e-9 - $i_leak_c) / $load}]
        set level [expr {$vdd - $c_start - $slope * (100e-6 - $t_hold)}]
        set shared [expr {$level * $load / ($load + $c_x_l)}]
        set joined_slope [expr {(5e-9 - $i_leak_c) / ($load + $c_x_l)}]
        set high [expr {100e-6 + ($shared - $v_lo) / $joined_slope +
                        [table_delay $known c $joined_slope]}]
    }
    lassign [hand_cycle $known [dict get $known i_leak_a] [dict get $known i_leak_c] \
        2e-12 1.5e-12 5e-9 5e-9] low
    list [near [dict get $run high] $high] [near [dict get $run low] $low]
} -result {1 1}

test model-join-upper {set 1 joins in the ramp, then loads A in T_u} -body {
    set run [run_join u]
    dict with known {
        set load [expr {1.5e-12 + $c_c + $c_a_tl}]
        set slope [expr {(5e-9 - $i_leak_c) / $load}]
        set level [expr {$vdd - $c_start - $slope * (100e-6 - $t_hold)}]
        set joined_slope [expr {(5e-9 - $i_leak_c) / ($load + $c_plate)}]
        set high [expr {100e-6 + ($level - $v_lo) / $joined_slope +
                        [table_delay $known c $joined_slope]}]
        set upper_slope [expr {(5e-9 + $i_leak_a) / (2e-12 + $c_a + $c_x_u)}]
        set low [expr {$t_reset + ($v_hi - $a_start) / $upper_slope +
                       [table_delay $known a $upper_slope]}]
    }
    list [near [dict get $run high] $high] [near [dict get $run low] $low]
} -result {1 1}

# Codes with the sequencer in the loop, ratios above and below one. The node
# correction of the RTL comes from the nodes testbench, so the test allows 0.5%.
test model-calibration-run {calibration codes of two skews} -body {
    lmap {upper lower} {2.4e-12 1.5e-12 1.6e-12 1.8e-12} {
        set run [model::simulate $vvp $blocks 0 cal $upper $lower 5e-9 5e-9]
        set error [model::calibration_error_pct [list [list $upper $lower [dict get $run code]]]]
        list [dict get $run done] [dict get $run valid] [expr {$error < 0.5}]
    }
} -result {{1 1 1} {1 1 1}}

test model-calibration-invalid {a code with valid low fails} -body {
    model::calibration_code {done 1 valid 0 code 683 slopes_outside 0}
} -returnCodes error -match glob -result {calibration ended without a valid code*}

test model-calibration-valid {a valid code is taken} -body {
    model::calibration_code {done 1 valid 1 code 683 slopes_outside 0}
} -result 683

# COMMAND
proc run_command {blocks_path} {
    set ::env(SIGNOFF_DIR) $::folder
    set ::env(PITHUE_BLOCKS) $blocks_path
    set failed [catch {exec tclsh [file join $::root scripts model.tcl] 2>@1} output]
    unset ::env(PITHUE_BLOCKS)
    list $failed $output
}

test model-command-garbled {the command fails on a garbled blocks file} -body {
    lassign [run_command [edited_blocks t_reset {t_reset 1.45us}]] failed output
    list $failed [string match {*'1.45us' is no number*} $output]
} -result {1 1}

test model-command-missing {the command fails without a blocks file} -body {
    lindex [run_command [file join $folder none.txt]] 0
} -result 1

file delete -force $folder
cleanupTests
