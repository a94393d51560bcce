# Figures of the sweep testbench: duty at each photocurrent and its spread

source [file join [file dirname [info script]] waveform.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set settings [waveform::read_settings [file join $folder sweep.txt]]
if {![dict exists $settings vdd_core]} {
    error "the deck wrote no setting vdd_core"
}
set threshold [expr {[dict get $settings vdd_core] / 2.0}]

# The first complete cycle is measured: each run starts in T_u with its supplies up.
set duties {}
foreach current {1n 2n 5n 10n 20n} {
    set table [waveform::read_table [file join $folder sweep_$current.dat]]
    set times [waveform::column $table time]
    set pwm [waveform::column $table pwm]
    set cycles [waveform::cycles \
        [waveform::crossings $times $pwm $threshold rise] \
        [waveform::crossings $times $pwm $threshold fall]]
    set duty [expr {100.0 * [waveform::duty $cycles 0 1]}]
    puts [format "duty_%s_pct = %.4f" $current $duty]
    lappend duties $duty
}
puts [format "duty_spread_pt = %.4f" [expr {[tcl::mathfunc::max {*}$duties] - [tcl::mathfunc::min {*}$duties]}]]
