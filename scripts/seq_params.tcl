# Writes the sequencer's node and plate constants from a run log of the nodes testbench

namespace eval seq_params {
    variable names {plate_ratio BOTTOM_PLATE node_a_ratio NODE_UPPER node_c_ratio NODE_LOWER}
    variable node_bits 16
}

# FIGURES OF A RUN LOG
# ngspice prints "name = value" for each print and meas, and a meas that is repeated in
# each part of a deck prints its name more than once, so every value is kept.
proc seq_params::read_figures {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        dict lappend figures $name $value
    }
    return $figures
}

# CONSTANTS
# Each ratio is a capacitance over C_x, a few per cent at most.
proc seq_params::constants {figures} {
    variable names
    variable node_bits
    set constants {}
    foreach {ratio constant} $names {
        if {![dict exists $figures $ratio]} {
            error "the nodes testbench printed no $ratio"
        }
        set value [dict get $figures $ratio]
        if {[llength $value] != 1} {
            error "$ratio is printed [llength $value] times"
        }
        if {![string is double -strict $value] || !($value > 0.0 && $value < 0.25)} {
            error "$ratio = $value is not a fraction of C_x between 0 and 0.25"
        }
        dict set constants $constant [expr {round($value * 2 ** $node_bits)}]
    }
    return $constants
}

proc seq_params::header {constants source} {
    set lines [list "// Node and plate constants of pithue_seq, written by scripts/seq_params.tcl from $source."]
    foreach constant [lsort [dict keys $constants]] {
        lappend lines "`define PITHUE_SEQ_$constant [dict get $constants $constant]"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/seq_params.tcl RUN_LOG HEADER SOURCE"
        exit 2
    }
    lassign $argv log path source
    set constants [seq_params::constants [seq_params::read_figures $log]]
    set channel [open $path w]
    puts -nonewline $channel [seq_params::header $constants $source]
    close $channel
    puts [seq_params::header $constants $source]
}
