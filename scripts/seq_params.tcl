# Writes the sequencer's node and plate constants from a run log of the nodes testbench

source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

namespace eval seq_params {
    variable names {plate_ratio BOTTOM_PLATE node_a_ratio NODE_UPPER node_c_ratio NODE_LOWER}
    variable node_bits 16
}

# CONSTANTS
# Each ratio is a capacitance over C_x, a few per cent at most.
proc seq_params::constants {log} {
    variable names
    variable node_bits
    set figures [blocks::read_figures $log [dict keys $names]]
    set constants {}
    foreach {ratio constant} $names {
        set value [dict get $figures $ratio]
        if {!($value > 0.0 && $value < 0.25)} {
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
    set constants [seq_params::constants $log]
    set channel [open $path w]
    puts -nonewline $channel [seq_params::header $constants $source]
    close $channel
    puts [seq_params::header $constants $source]
}
