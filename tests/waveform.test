package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts waveform.tcl]

# A square wave high from 0.2 to 0.5 of each 1 s period, with 1 ms edges
proc square {periods} {
    set times {}
    set values {}
    for {set k 0} {$k < $periods} {incr k} {
        foreach {time value} {0.0 0.0 0.2 0.0 0.201 1.0 0.5 1.0 0.501 0.0} {
            lappend times [expr {$k + $time}]
            lappend values $value
        }
    }
    return [list $times $values]
}

test crossings-rise {rising edges at the middle of each edge} -body {
    lassign [square 3] times values
    lmap time [waveform::crossings $times $values 0.5 rise] {format %.4f $time}
} -result {0.2005 1.2005 2.2005}

test crossings-fall {falling edges differ from rising ones} -body {
    lassign [square 3] times values
    lmap time [waveform::crossings $times $values 0.5 fall] {format %.4f $time}
} -result {0.5005 1.5005 2.5005}

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test duty-known {30 percent high, not 70} -body {
    lassign [square 5] times values
    set cycles [waveform::cycles \
        [waveform::crossings $times $values 0.5 rise] \
        [waveform::crossings $times $values 0.5 fall]]
    list [llength $cycles] [format %.4f [waveform::duty $cycles 1 3]]
} -result {4 0.3000}

test duty-short {too few cycles fail} -body {
    lassign [square 3] times values
    set cycles [waveform::cycles \
        [waveform::crossings $times $values 0.5 rise] \
        [waveform::crossings $times $values 0.5 fall]]
    waveform::duty $cycles 1 3
} -returnCodes error -match glob -result {2 complete cycles, 4 needed}

test cycles-missing-fall {a rise with no fall before the next rise fails} -body {
    waveform::cycles {1.0 2.0 3.0} {1.5}
} -returnCodes error -match glob -result {no falling edge*}

test difference {sample by sample} -body {
    waveform::difference {1.0 2.5 4.0} {0.5 0.5 1.0}
} -result {0.5 2.0 3.0}

test difference-lengths {columns of unequal length fail} -body {
    waveform::difference {1.0 2.0} {0.5}
} -returnCodes error -match glob -result {2 values against 1 references}

# A ramp that rises past 1.0 once, falls back and rises past it again at 7.5
test last-crossing {the last of two crossings in the window} -body {
    format %.4f [waveform::last_crossing {0 2 4 6 8 10} {0.0 2.0 0.0 0.0 2.0 2.0} 1.0 rise 0.0 10.0]
} -result 7.0000

test last-crossing-window {a crossing after the window is passed over} -body {
    format %.4f [waveform::last_crossing {0 2 4 6 8 10} {0.0 2.0 0.0 0.0 2.0 2.0} 1.0 rise 0.0 5.0]
} -result 1.0000

test last-crossing-none {no crossing in the window fails} -body {
    waveform::last_crossing {0 2 4 6 8 10} {0.0 2.0 0.0 0.0 2.0 2.0} 1.0 fall 4.0 10.0
} -returnCodes error -match glob -result {no fall through 1.0 between 4.0 and 10.0}

# Rest at 0.1 until 3, then 0.2 per unit, after a bump to 0.6 at 1
test departure-rise {a rising ramp leaves rest at 3, not at the bump} -body {
    format %.4f [waveform::departure {0 1 2 3 5 7} {0.1 0.6 0.1 0.1 0.5 0.9} 0.1 0.2 0.5 0.0 7.0]
} -result 3.0000

# Rest at 3.3 until 2, then -0.5 per unit
test departure-fall {a falling ramp leaves rest at 2} -body {
    format %.4f [waveform::departure {0 2 4 6} {3.3 3.3 2.3 1.3} 3.3 3.0 2.0 0.0 6.0]
} -result 2.0000

test departure-order {levels on both sides of rest fail} -body {
    waveform::departure {0 2 4 6} {3.3 3.3 2.3 1.3} 3.3 3.4 2.0 0.0 6.0
} -returnCodes error -match glob -result {levels 3.4 and 2.0 do not lie*}

test table-nan {nan in a table fails} -body {
    waveform::read_table [file join [testsDirectory] cases sweep_nan.dat]
} -returnCodes error -match glob -result {*'nan' on line 4 is no number}

test mean-ramp {mean of a ramp from 0 to 4 over its middle half} -body {
    format %.4f [waveform::mean {0 1 2 3 4} {0 1 2 3 4} 1.0 3.0]
} -result 2.0000

test mean-outside {an interval past the table fails} -body {
    waveform::mean {0 1 2} {0 1 2} 1.0 3.0
} -returnCodes error -match glob -result {*outside the table}

test value-at {interpolated value} -body {
    format %.3f [waveform::value_at {0 1 2} {0 10 30} 1.5]
} -result 20.000

test text-whole {the whole file, lines and all} -setup {
    set path [makeFile "first\nsecond" text.txt]
} -body {
    waveform::read_text $path log
} -cleanup {
    removeFile text.txt
} -result "first\nsecond\n"

test text-missing {a missing file fails and is named in the error} -body {
    waveform::read_text [file join [temporaryDirectory] none.log] log
} -returnCodes error -match glob -result {no log at */none.log}

test table-missing {a missing table fails} -body {
    waveform::read_table [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result {no table at*}

test table-garbled {a value that is no number fails} -body {
    waveform::read_table [file join [testsDirectory] cases garbled.dat]
} -returnCodes error -match glob -result {*is no number}

test table-short-row {a row with a missing value fails} -setup {
    set path [makeFile "time pwm\n0 0\n1\n2 1\n" short.dat]
} -body {
    waveform::read_table $path
} -cleanup {
    removeFile short.dat
} -returnCodes error -match glob -result {*has 1 values for 2 names}

test table-columns {columns are found by name} -setup {
    set path [makeFile "time v(pwm)\n0 0\n1 1.2\n" columns.dat]
} -body {
    waveform::column [waveform::read_table $path] V(PWM)
} -cleanup {
    removeFile columns.dat
} -result {0 1.2}

test settings-garbled {a setting without a number fails} -setup {
    set path [makeFile "vdd 3.3\ncu two\n" settings.txt]
} -body {
    waveform::read_settings $path
} -cleanup {
    removeFile settings.txt
} -returnCodes error -match glob -result {*is not a name and a number}

cleanupTests
