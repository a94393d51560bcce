# Calibration code of the cal testbench from its pwm edges, with and without each correction

source [file join [file dirname [info script]] waveform.tcl]

namespace eval cal {
    # Falls after the release that start and end each set, as the sequencer counts them
    variable sets {1 {2 10} 2 {12 20} 3 {21 29}}
}

# TIME PER SET
# Time with pwm low (T_c and T_u) and high (T_l), summed over the cycles of each set.
# falls holds the pwm falls after the release, rises every pwm rise.
proc cal::set_times {falls rises} {
    variable sets
    set times {}
    dict for {set ends} $sets {
        lassign $ends first last
        if {[llength $falls] < $last} {
            error "pwm fell [llength $falls] times after the release, set $set needs $last"
        }
        set upper 0.0
        set lower 0.0
        for {set index [expr {$first - 1}]} {$index < $last - 1} {incr index} {
            set fall [lindex $falls $index]
            set next [lindex $falls [expr {$index + 1}]]
            set cycle_rises {}
            foreach rise $rises {
                if {$rise > $fall && $rise < $next} {
                    lappend cycle_rises $rise
                }
            }
            if {[llength $cycle_rises] != 1} {
                error "pwm rose [llength $cycle_rises] times between falls [expr {$index + 1}] and [expr {$index + 2}]"
            }
            set rise [lindex $cycle_rises 0]
            set upper [expr {$upper + $rise - $fall}]
            set lower [expr {$lower + $next - $rise}]
        }
        dict set times $set [list $upper $lower]
    }
    return $times
}

# CODE
# The sequencer's formula in real arithmetic: the set-2 excess scaled to the light of
# set 3, the plate term taken out of set 1, then each ratio less its node charge.
# plate, node_upper and node_lower are fractions of C_x.
proc cal::code {times plate node_upper node_lower} {
    lassign [dict get $times 1] upper1 lower1
    lassign [dict get $times 2] upper2 lower2
    lassign [dict get $times 3] upper3 lower3
    set excess_lower [expr {$lower2 * $upper3 / $upper2 - $lower3}]
    set excess_upper [expr {$upper1 * ($lower3 + $plate * $excess_lower) / $lower1 - $upper3}]
    if {$excess_lower <= 0.0 || $excess_upper <= 0.0} {
        error "the capacitor added no time (excess $excess_upper upper, $excess_lower lower)"
    }
    return [expr {512.0 * ($upper3 / $excess_upper - $node_upper) / ($lower3 / $excess_lower - $node_lower)}]
}

# CONSTANTS OF THE RTL
# The generated header holds them times 2^16.
proc cal::constants {path} {
    set text [waveform::read_text $path constants]
    set constants {}
    foreach name {BOTTOM_PLATE NODE_UPPER NODE_LOWER} {
        if {![regexp "`define PITHUE_SEQ_$name (\\d+)\n" $text -> value]} {
            error "$path defines no PITHUE_SEQ_$name"
        }
        dict set constants $name [expr {$value / 65536.0}]
    }
    return $constants
}

proc cal::error_pct {code ratio} {
    return [expr {100.0 * ($code / 512.0 - $ratio) / $ratio}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set settings [waveform::read_settings [file join $folder cal.txt]]
    set table [waveform::read_table [file join $folder cal.dat]]
    set times [waveform::column $table time]
    set pwm [waveform::column $table pwm]
    set threshold [expr {[dict get $settings vdd_core] / 2.0}]
    set release [dict get $settings release]
    set falls {}
    foreach fall [waveform::crossings $times $pwm $threshold fall] {
        if {$fall > $release} {
            lappend falls $fall
        }
    }
    set set_times [cal::set_times $falls [waveform::crossings $times $pwm $threshold rise]]
    set constants [cal::constants [file join [file dirname [info script]] .. rtl pithue_seq_params.svh]]
    set plate [dict get $constants BOTTOM_PLATE]
    set upper [dict get $constants NODE_UPPER]
    set lower [dict get $constants NODE_LOWER]
    set ratio [expr {[dict get $settings cu] / [dict get $settings cl]}]

    set corrected [cal::code $set_times $plate $upper $lower]
    set without_plate [cal::code $set_times 0.0 $upper $lower]
    set without_node [cal::code $set_times $plate 0.0 0.0]
    set plain [cal::code $set_times 0.0 0.0 0.0]
    puts [format "code_from_edges = %.3f" $corrected]
    puts [format "code_without_plate = %.3f" $without_plate]
    puts [format "code_without_node = %.3f" $without_node]
    puts [format "code_plain = %.3f" $plain]
    puts [format "residual_pct = %.4f" [cal::error_pct $corrected $ratio]]
    puts [format "plate_share_pct = %.4f" [expr {[cal::error_pct $without_plate $ratio] - [cal::error_pct $corrected $ratio]}]]
    puts [format "node_share_pct = %.4f" [expr {[cal::error_pct $without_node $ratio] - [cal::error_pct $corrected $ratio]}]]
}
