# Figures of the top testbench from top.dat and top.txt in the run folder. The ratio
# testbench writes ratio.dat and ratio.txt and passes its name as the argument.

source [file join [file dirname [info script]] waveform.tcl]

proc setting {settings name} {
    if {![dict exists $settings $name]} {
        error "the deck wrote no setting $name"
    }
    return [dict get $settings $name]
}

if {$argc > 1} {
    error "usage: top.tcl ?run name?"
}
set run [expr {$argc == 1 ? [lindex $argv 0] : "top"}]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set settings [waveform::read_settings [file join $folder $run.txt]]
set table [waveform::read_table [file join $folder $run.dat]]

set times [waveform::column $table time]
set pwm [waveform::column $table pwm]
set threshold [expr {[setting $settings vdd_core] / 2.0}]
set cycles [waveform::cycles \
    [waveform::crossings $times $pwm $threshold rise] \
    [waveform::crossings $times $pwm $threshold fall]]
puts "cycles = [llength $cycles]"

# DUTY AGAINST THE BENCH
# The first three complete cycles from power-up are measured.
set upper [expr {[setting $settings cu] / [setting $settings iu]}]
set lower [expr {[setting $settings cl] / [setting $settings il]}]
set ideal [expr {$lower / ($upper + $lower)}]
set duty [waveform::duty $cycles 0 3]
puts [format "duty_pct = %.4f" [expr {100.0 * $duty}]]
puts [format "duty_ideal_pct = %.4f" [expr {100.0 * $ideal}]]
puts [format "duty_error_pt = %.4f" [expr {abs(100.0 * ($duty - $ideal))}]]
for {set index 0} {$index < 3} {incr index} {
    puts [format "duty_cycle[expr {$index + 1}]_pct = %.4f" [expr {100.0 * [waveform::duty $cycles $index 1]}]]
}

set start [lindex $cycles 0 0]
set stop [lindex $cycles 2 2]
puts [format "period_us = %.3f" [expr {1e6 * ($stop - $start) / 3.0}]]

# SUPPLY CURRENT
# The deck's supply sources deliver negative current.
set idd 0.0
foreach name {i_vdd i_vdd_core} {
    set idd [expr {$idd - [waveform::mean $times [waveform::column $table $name] $start $stop]}]
}
puts [format "idd_ua = %.4f" [expr {1e6 * $idd}]]

# A AND C WHEN T_U STARTS
# phi_n opens at the start of T_u; A must sit at vss and C at vdd by then.
set supply [waveform::column $table vdd_node]
set node_a [waveform::column $table a]
set node_c [waveform::column $table c]
set threshold [expr {[setting $settings vdd] / 2.0}]
set openings 0
set worst_a 0.0
set worst_c 0.0
foreach opening [waveform::crossings $times [waveform::column $table phi_n] $threshold fall] {
    if {$opening < $start || $opening > $stop} continue
    incr openings
    set deficit [expr {[waveform::value_at $times $supply $opening] - [waveform::value_at $times $node_c $opening]}]
    set level_a [waveform::value_at $times $node_a $opening]
    puts [format "a_start_cycle${openings}_mv = %.4f" [expr {1e3 * $level_a}]]
    puts [format "c_start_cycle${openings}_mv = %.4f" [expr {1e3 * $deficit}]]
    set worst_a [expr {max($worst_a, abs($level_a))}]
    set worst_c [expr {max($worst_c, abs($deficit))}]
}
if {$openings != 3} {
    error "phi_n opened $openings times in the three measured cycles"
}
puts [format "a_start_mv = %.3f" [expr {1e3 * $worst_a}]]
puts [format "c_start_mv = %.3f" [expr {1e3 * $worst_c}]]
