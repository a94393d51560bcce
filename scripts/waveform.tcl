# Edge and duty measurements on ngspice wrdata tables

namespace eval waveform {
    namespace export read_text read_table column difference crossings last_crossing \
        departure cycles duty mean value_at
}

# READ A FILE
# what names the file in the error, for example "log" or "deck"
proc waveform::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# READ A TABLE
# The deck writes it with wr_singlescale and wr_vecnames, so the first line
# holds the names and every other line the same number of values.
proc waveform::read_table {path} {
    set lines [split [string trim [read_text $path table]] "\n"]

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $names] < 2} {
        error "$path: no header line of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path: line [expr {$count + 2}] has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![finite $value]} {
                error "$path: '$value' on line [expr {$count + 2}] is no number"
            }
            dict lappend table $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$path: fewer than two rows"
    }
    return $table
}

# Tcl reads nan and inf as doubles, and a comparison with nan is silently false.
proc waveform::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value * 0.0 == 0.0}} zero]} {
        return 0
    }
    return $zero
}

proc waveform::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no vector $name in the table (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# CROSSINGS
# Times at which values cross level in the given direction, interpolated
# linearly between the two samples around each crossing.
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc waveform::difference {values references} {
    if {[llength $values] != [llength $references]} {
        error "[llength $values] values against [llength $references] references"
    }
    return [lmap value $values reference $references {expr {$value - $reference}}]
}

# LAST CROSSING IN A WINDOW
# The last crossing between start and stop, so that ringing before the final
# approach to the level is passed over
proc waveform::last_crossing {times values level direction start stop} {
    set found {}
    foreach time [crossings $times $values $level $direction] {
        if {$time > $start && $time < $stop} {
            set found $time
        }
    }
    if {$found eq {}} {
        error "no $direction through $level between $start and $stop"
    }
    return $found
}

# DEPARTURE FROM REST
# Time at which a ramp leaves rest: the line through its last crossings of near
# and far before stop, extrapolated back to rest. Both levels lie on the side
# that the ramp moves to, near the closer to rest.
proc waveform::departure {times values rest near far start stop} {
    if {$rest < $near && $near < $far} {
        set direction rise
    } elseif {$rest > $near && $near > $far} {
        set direction fall
    } else {
        error "levels $near and $far do not lie in order on one side of $rest"
    }
    set far_time [last_crossing $times $values $far $direction $start $stop]
    set near_time [last_crossing $times $values $near $direction $start $far_time]
    return [expr {$near_time - ($near - $rest) * ($far_time - $near_time) / ($far - $near)}]
}

# CYCLES
# Complete cycles as {rise fall next_rise}, each rise followed by its fall
# and then by the next rise.
proc waveform::cycles {rises falls} {
    set result {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq {}} {
            error "no falling edge between the rises at $rise and $next"
        }
        lappend result [list $rise $fall $next]
    }
    return $result
}

# Share of time high over count cycles from index first, as a fraction
proc waveform::duty {cycles first count} {
    if {[llength $cycles] < $first + $count} {
        error "[llength $cycles] complete cycles, [expr {$first + $count}] needed"
    }
    set high 0.0
    set period 0.0
    foreach cycle [lrange $cycles $first [expr {$first + $count - 1}]] {
        lassign $cycle rise fall next
        set high [expr {$high + $fall - $rise}]
        set period [expr {$period + $next - $rise}]
    }
    return [expr {$high / $period}]
}

# MEAN AND VALUE
proc waveform::mean {times values start stop} {
    if {$stop <= $start} {
        error "empty interval from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "interval from $start to $stop lies outside the table"
    }
    set area 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set left [expr {max($previous_time, $start)}]
        set right [expr {min($time, $stop)}]
        if {$right > $left} {
            set slope [expr {($value - $previous_value) / double($time - $previous_time)}]
            set left_value [expr {$previous_value + $slope * ($left - $previous_time)}]
            set right_value [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

proc waveform::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the table"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach sample_time $times value $values {
        if {$sample_time >= $time} {
            if {$sample_time == $previous_time} {
                return $value
            }
            set share [expr {($time - $previous_time) / double($sample_time - $previous_time)}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_time $sample_time
        set previous_value $value
    }
}

# BENCH SETTINGS
# Lines of "name value" that a deck echoes beside its table
proc waveform::read_settings {path} {
    set settings {}
    foreach line [split [read_text $path settings] "\n"] {
        if {[string trim $line] eq {}} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: '$line' is not a name and a number"
        }
        dict set settings {*}$line
    }
    return $settings
}
