package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join [temporaryDirectory] crossings_run]

proc write_values {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

proc run_crossings {values out} {
    exec tclsh [file join $::root scripts crossings.tcl] $values $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

test crossings-table {each row's value lands under its own corner} -setup {
    file mkdir $folder
    write_values [file join $folder values.csv] {
        {row,where,value,unit,netlist}
        {noise_a_hi,ss_hot_high,120.5,uV,schematic}
        {noise_a_hi,ff_hot_low,98.25,uV,schematic}
        {leakage_a,ff_hot_low temp=70,3.5,pA,schematic}
    }
} -body {
    set text [run_crossings [file join $folder values.csv] [file join $folder out.rst]]
    set lines [split $text "\n"]
    set start [lsearch $lines "   * - noise_a_hi"]
    list [lrange $lines $start [expr {$start + 3}]] \
        [lrange $lines [expr {$start + 4}] [expr {$start + 7}]]
} -cleanup {
    file delete -force $folder
} -result {{{   * - noise_a_hi} {     - uV} {     - 120.5} {     - 98.25}} {{   * - leakage_a} {     - pA} {     - } {     - 3.5}}}

test crossings-garbled {a line with a missing field fails} -setup {
    file mkdir $folder
    write_values [file join $folder values.csv] {
        {row,where,value,unit,netlist}
        {noise_a_hi,ss_hot_high,120.5}
    }
} -body {
    run_crossings [file join $folder values.csv] [file join $folder out.rst]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*unparsed line*}

test crossings-missing {a missing values file fails} -body {
    run_crossings [file join $folder none.csv] [file join $folder out.rst]
} -returnCodes error -match glob -result {*no such file*}

test crossings-empty {a values file with no rows fails} -setup {
    file mkdir $folder
    write_values [file join $folder values.csv] {{row,where,value,unit,netlist}}
} -body {
    run_crossings [file join $folder values.csv] [file join $folder out.rst]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no rows*}

cleanupTests
