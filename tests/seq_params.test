package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_params.tcl]

proc write_log {text} {
    set path [makeFile $text nodes_run.log]
    return $path
}

set good "q1 = 1e-15\nq1 = 2e-15\nc_a_ff = 1.45e+01\nplate_ratio = 2.2e-02\nnode_a_ratio = 1.43e-02\nnode_c_ratio = 2.78e-02\n"

test seq_params-1 {each ratio scales by 2^16} -body {
    seq_params::constants [write_log $good]
} -result {BOTTOM_PLATE 1442 NODE_UPPER 937 NODE_LOWER 1822}

test seq_params-2 {the header defines each constant once} -body {
    set text [seq_params::header {NODE_UPPER 937 BOTTOM_PLATE 1442 NODE_LOWER 1822} "a run"]
    list [llength [regexp -all -inline {`define} $text]] [regexp {BOTTOM_PLATE 1442\n} $text] \
        [regexp {NODE_LOWER 1822\n} $text] [regexp {NODE_UPPER 937\n} $text]
} -result {3 1 1 1}

test seq_params-3 {a missing ratio fails} -body {
    seq_params::constants [write_log "plate_ratio = 2.2e-02\nnode_a_ratio = 1.4e-02\n"]
} -returnCodes error -match glob -result {*printed no node_c_ratio*}

test seq_params-4 {a garbled ratio fails} -body {
    seq_params::constants [write_log [string map {2.78e-02 nan} $good]]
} -returnCodes error -match glob -result {*node_c_ratio = 'nan' is no number*}

test seq_params-5 {a ratio of the wrong sign fails} -body {
    seq_params::constants [write_log [string map {2.2e-02 -2.2e-02} $good]]
} -returnCodes error -match glob -result {*plate_ratio = -2.2e-02*}

test seq_params-6 {a ratio printed twice with two values fails} -body {
    seq_params::constants [write_log "$good\nplate_ratio = 3e-02\n"]
} -returnCodes error -match glob -result {*plate_ratio is printed as 2.2e-02 and as 3e-02*}

test seq_params-8 {a run that stopped fails} -body {
    seq_params::constants [write_log "$good\ndoAnalyses: TRAN:  Timestep too small\n"]
} -returnCodes error -match glob -result {*Timestep too small*}

test seq_params-7 {a missing log fails} -body {
    seq_params::constants /nonexistent/run.log
} -returnCodes error -match glob -result {no log at*}

cleanupTests
