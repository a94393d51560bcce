# Writes the table of doc/crossings.rst from a signoff values.csv: tclsh crossings.tcl VALUES OUT

package require csv

lassign $argv values_path out_path
if {$values_path eq "" || $out_path eq ""} {
    error "usage: crossings.tcl VALUES OUT"
}

set channel [open $values_path]
set header [csv::split [gets $channel]]
if {$header ne {row where value unit netlist}} {
    error "unexpected header in $values_path: $header"
}
set rows {}
set corners {}
while {[gets $channel line] >= 0} {
    if {$line eq ""} continue
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        error "unparsed line in $values_path: $line"
    }
    lassign $fields row where value unit netlist
    set corner [lindex [split $where] 0]
    if {$corner ni $corners} {
        lappend corners $corner
    }
    if {![dict exists $rows $row]} {
        dict set rows $row unit $unit
    }
    dict set rows $row $corner $value
}
close $channel
if {[dict size $rows] == 0} {
    error "no rows in $values_path"
}

# TABLE
set output [open $out_path w]
puts $output "Crossings"
puts $output "========="
puts $output ""
puts $output "This file is written by scripts/crossings.tcl from the values of ``make crossings``."
puts $output "The drawn cells are simulated as their extracted netlists and the other cells as"
puts $output "schematics. A cell with no value means the run gave none."
puts $output ""
puts $output ".. list-table::"
puts $output "   :header-rows: 1"
puts $output ""
puts $output "   * - Row"
puts $output "     - Unit"
foreach corner $corners {
    puts $output "     - $corner"
}
dict for {row cells} $rows {
    puts $output "   * - $row"
    puts $output "     - [dict get $cells unit]"
    foreach corner $corners {
        puts $output "     - [expr {[dict exists $cells $corner] ? [dict get $cells $corner] : {}}]"
    }
}
close $output
