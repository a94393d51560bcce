# Figures of the sweep testbench: duty at each photocurrent and its spread, and the
# fixed times of the measured cycle

source [file join [file dirname [info script]] waveform.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set settings [waveform::read_settings [file join $folder sweep.txt]]
foreach name {vdd vdd_core} {
    if {![dict exists $settings $name]} {
        error "the deck wrote no setting $name"
    }
}
set vdd [dict get $settings vdd]
set threshold [expr {[dict get $settings vdd_core] / 2.0}]

# A ramp starts where the line through its crossings of 50 mV and 250 mV from its
# rest level (vss for A, vdd for C) meets the rest level. The levels stay clear of
# the steps that the switches couple in and of the nonlinear node charge further on.
set near 0.05
set far 0.25

# The first complete cycle is measured: each run starts in T_u with its supplies up.
set duties {}
set ramp_duties {}
foreach current {1n 2n 5n 10n 20n} {
    set table [waveform::read_table [file join $folder sweep_$current.dat]]
    set times [waveform::column $table time]
    set pwm [waveform::column $table pwm]
    set node_a [waveform::column $table a]
    set node_c [waveform::column $table c]
    set v_hi [waveform::column $table v_hi]
    set v_lo [waveform::column $table v_lo]
    set cycles [waveform::cycles \
        [waveform::crossings $times $pwm $threshold rise] \
        [waveform::crossings $times $pwm $threshold fall]]
    set duty [expr {100.0 * [waveform::duty $cycles 0 1]}]
    puts [format "duty_%s_pct = %.4f" $current $duty]
    lappend duties $duty

    # PHASES OF THE MEASURED CYCLE
    # From the pwm rise: C held at vdd, C ramps down to v_lo, the C_lo delay, reset
    # until A leaves vss, A ramps up to v_hi, and the A_hi delay to the next rise.
    lassign [lindex $cycles 0] rise fall next
    set lower_end [waveform::last_crossing $times \
        [waveform::difference $node_c $v_lo] 0.0 fall $rise $fall]
    set upper_end [waveform::last_crossing $times \
        [waveform::difference $node_a $v_hi] 0.0 rise $fall $next]
    set lower_start [waveform::departure $times $node_c $vdd \
        [expr {$vdd - $near}] [expr {$vdd - $far}] $rise $lower_end]
    set upper_start [waveform::departure $times $node_a 0.0 $near $far $fall $upper_end]

    set hold [expr {$lower_start - $rise}]
    set delay_c [expr {$fall - $lower_end}]
    set reset [expr {$upper_start - $fall}]
    set delay_a [expr {$next - $upper_end}]
    set fixed [expr {$hold + $delay_c + $reset + $delay_a}]
    puts [format "hold_%s_us = %.4f" $current [expr {1e6 * $hold}]]
    puts [format "delay_c_%s_us = %.4f" $current [expr {1e6 * $delay_c}]]
    puts [format "reset_%s_us = %.4f" $current [expr {1e6 * $reset}]]
    puts [format "delay_a_%s_us = %.4f" $current [expr {1e6 * $delay_a}]]
    puts [format "fixed_%s_us = %.4f" $current [expr {1e6 * $fixed}]]

    # SHARES IN THE DUTY
    # The ramp-only duty keeps the two ramps alone. The delay share is the duty
    # less the duty of the cycle with both comparator delays taken out.
    set upper_ramp [expr {$upper_end - $upper_start}]
    set lower_ramp [expr {$lower_end - $lower_start}]
    set ramp_duty [expr {100.0 * $lower_ramp / ($upper_ramp + $lower_ramp)}]
    set bare_duty [expr {100.0 * ($fall - $rise - $delay_c) / ($next - $rise - $delay_c - $delay_a)}]
    puts [format "duty_ramp_%s_pct = %.4f" $current $ramp_duty]
    puts [format "fixed_share_%s_pt = %.4f" $current [expr {$duty - $ramp_duty}]]
    puts [format "delay_share_%s_pt = %.4f" $current [expr {$duty - $bare_duty}]]
    lappend ramp_duties $ramp_duty
}
puts [format "duty_spread_pt = %.4f" [expr {[tcl::mathfunc::max {*}$duties] - [tcl::mathfunc::min {*}$duties]}]]
puts [format "duty_ramp_spread_pt = %.4f" [expr {[tcl::mathfunc::max {*}$ramp_duties] - [tcl::mathfunc::min {*}$ramp_duties]}]]
