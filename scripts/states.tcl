# Figures of the states testbench: from how many forced states the macro cycles

source [file join [file dirname [info script]] waveform.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set settings [waveform::read_settings [file join $folder states.txt]]
foreach name {cu cl iu il vdd vdd_core} {
    if {![dict exists $settings $name]} {
        error "the deck wrote no setting $name"
    }
    set $name [dict get $settings $name]
}
set swing [expr {43.0 / 66.0 * $vdd}]
set period [expr {($cu / $iu + $cl / $il) * $swing}]
set ideal [expr {($cl / $il) / ($cu / $iu + $cl / $il)}]

# NORMAL CYCLING
# Two complete cycles, the last within 10% of the bench period and 5 points of the bench duty
proc cycling {folder state period ideal vdd_core} {
    set table [waveform::read_table [file join $folder states_$state.dat]]
    set times [waveform::column $table time]
    set pwm [waveform::column $table pwm]
    set cycles [waveform::cycles \
        [waveform::crossings $times $pwm [expr {$vdd_core / 2.0}] rise] \
        [waveform::crossings $times $pwm [expr {$vdd_core / 2.0}] fall]]
    if {[llength $cycles] < 2} {
        return 0
    }
    lassign [lindex $cycles end] rise fall next
    set last_period [expr {$next - $rise}]
    set last_duty [expr {($fall - $rise) / $last_period}]
    return [expr {abs($last_period / $period - 1.0) < 0.1 && abs($last_duty - $ideal) < 0.05}]
}

# The states testbench runs the four latch states and prints how many escaped; the
# states_high testbench runs the fourth state with C at vdd, named as the argument.
if {$argc == 0} {
    set escaped 0
    foreach state {tc tu tl fourth} {
        set escaped_state [cycling $folder $state $period $ideal $vdd_core]
        puts "escaped_$state = $escaped_state"
        incr escaped $escaped_state
    }
    puts "escaped = $escaped"
} elseif {$argv eq "fourth_high"} {
    puts "escaped_fourth_high = [cycling $folder fourth_high $period $ideal $vdd_core]"
} else {
    error "unknown case $argv: give none or fourth_high"
}
