package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_blocks.tcl]

set nodes_names {c_a_ff c_c_ff c_a_tl_ff c_x_u_ff c_x_l_ff c_plate_ff leak_a_mean_pa leak_c_mean_pa}

proc case {name} {
    return [file join [testsDirectory] cases $name]
}

# Samples of a function of time at the given times
proc sampled {times body} {
    return [lmap t $times {apply [list t $body] $t}]
}

proc grid {first last step} {
    set times {}
    for {set k 0} {$first + $k * $step <= $last + 1e-12} {incr k} {
        lappend times [expr {$first + $k * $step}]
    }
    return $times
}

# PRINTED FIGURES
test figures-known {the node figures of a printed log} -body {
    set figures [blocks::read_figures [case model_blocks_nodes.log] $nodes_names]
    list [dict get $figures c_a_ff] [dict get $figures c_plate_ff] [dict get $figures leak_a_mean_pa]
} -result {1.4490179036e+01 2.3470607619e+01 -9.938940000e-02}

test figures-missing-name {a figure that the run did not print fails} -body {
    blocks::read_figures [case model_blocks_nodes_short.log] $nodes_names
} -returnCodes error -match glob -result {*printed no leak_c_mean_pa}

test figures-nan {a figure printed as nan fails} -body {
    blocks::read_figures [case model_blocks_nodes_nan.log] $nodes_names
} -returnCodes error -match glob -result {*c_plate_ff = 'nan' is no number}

test figures-stopped {a run that stopped fails, although it printed the rest} -body {
    blocks::read_figures [case model_blocks_nodes_stopped.log] {c_a_ff}
} -returnCodes error -match glob -result {*Timestep too small*}

test figures-missing-log {a missing log fails} -body {
    blocks::read_figures [file join [temporaryDirectory] none.log] {c_a_ff}
} -returnCodes error -match glob -result {no log at*}

test figures-measure-failed {a failed measure fails} -setup {
    set path [makeFile "Error: measure  q1  (INTEG) : out of interval\n meas tran q1 integ i(va) failed!\nc_a_ff = 14.5\n" failed.log]
} -body {
    blocks::read_figures $path {c_a_ff}
} -cleanup {
    removeFile failed.log
} -returnCodes error -match glob -result {*line 1: Error: measure*}

test figures-repeated {a figure printed twice with two values fails} -setup {
    set path [makeFile "c_a_ff = 14.5\nc_a_ff = 15.5\n" twice.log]
} -body {
    blocks::read_figures $path {c_a_ff}
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*c_a_ff is printed as 14.5 and as 15.5}

test figures-script {a script's figure whose name holds "error" is read} -setup {
    set path [makeFile "cycles = 3\nduty_pct = 43.1369\nduty_error_pt = 0.2818\n" top.log]
} -body {
    blocks::script_figures $path {duty_pct duty_error_pt}
} -cleanup {
    removeFile top.log
} -result {duty_pct 43.1369 duty_error_pt 0.2818}

test figures-script-missing {a script's figure that was not printed fails} -setup {
    set path [makeFile "cycles = 2\n" top.log]
} -body {
    blocks::script_figures $path {duty_pct}
} -cleanup {
    removeFile top.log
} -returnCodes error -match glob -result {*printed no duty_pct}

# LEAKAGE
test leakage-signs {leakage keeps its sign on the way from pA to A} -body {
    set figures [blocks::read_figures [case model_blocks_nodes.log] $nodes_names]
    list [format %.5e [blocks::leakage $figures leak_a_mean_pa]] \
        [format %.5e [blocks::leakage $figures leak_c_mean_pa]]
} -result {-9.93894e-14 1.24333e-13}

test leakage-missing {a missing leakage fails} -body {
    blocks::leakage {c_a_ff 14.5} leak_a_mean_pa
} -returnCodes error -match glob -result {no leakage figure leak_a_mean_pa}

# TRIP DELAY
# A rises at 0.2 V/us through a tap at 1.0 V at 5 us, and pwm rises through 0.6 V at
# 7.375 us, after an earlier rise at 1 us. The tap kicks back by 0.3 V after the trip, which must not
# move the trip.
test delay-rise {from the trip to the first pwm rise after it} -body {
    set times [grid 0.0 10.0 0.25]
    set node [sampled $times {expr {0.2 * $t}}]
    set tap [sampled $times {expr {$t > 5.2 && $t < 6.0 ? 1.3 : 1.0}}]
    set pwm [sampled $times {expr {($t >= 1.0 && $t < 2.0) || $t >= 7.5 ? 1.2 : 0.0}}]
    lmap value [blocks::trip_delay $times $node $tap $pwm 0.6 rise] {format %.4f $value}
} -result {2.3750 1.0000}

# C falls at 0.1 V/us through a tap at 1.15 V at 21.5 us, and pwm falls through 0.6 V
# at 22.25 us.
test delay-fall {from the fall through v_lo to the pwm fall} -body {
    set times [grid 0.0 30.0 0.5]
    set node [sampled $times {expr {3.3 - 0.1 * $t}}]
    set tap [sampled $times {expr {1.15}}]
    set pwm [sampled $times {expr {$t >= 22.5 ? 0.0 : 1.2}}]
    lmap value [blocks::trip_delay $times $node $tap $pwm 0.6 fall] {format %.4f $value}
} -result {0.7500 1.1500}

test delay-swapped-edge {a pwm that only falls after a rising trip fails} -body {
    set times [grid 0.0 10.0 0.25]
    set node [sampled $times {expr {0.2 * $t}}]
    set tap [sampled $times {expr {1.0}}]
    set pwm [sampled $times {expr {$t >= 7.5 ? 0.0 : 1.2}}]
    blocks::trip_delay $times $node $tap $pwm 0.6 rise
} -returnCodes error -match glob -result {pwm made no rise through 0.6 after the node passed*}

test delay-no-trip {a node that never nears the tap fails} -body {
    set times [grid 0.0 10.0 0.25]
    set node [sampled $times {expr {0.05 * $t}}]
    set tap [sampled $times {expr {1.0}}]
    set pwm [sampled $times {expr {$t >= 7.5 ? 1.2 : 0.0}}]
    blocks::trip_delay $times $node $tap $pwm 0.6 rise
} -returnCodes error -match glob -result {the node made no rise towards the tap*}

test delay-wrong-side {a node that starts past the tap fails} -body {
    set times [grid 0.0 10.0 0.25]
    set node [sampled $times {expr {1.2 + 0.2 * $t}}]
    set tap [sampled $times {expr {1.0}}]
    set pwm [sampled $times {expr {$t >= 7.5 ? 1.2 : 0.0}}]
    blocks::trip_delay $times $node $tap $pwm 0.6 rise
} -returnCodes error -match glob -result {the node starts at 1.2 V, on the wrong side*}

# C falls from 1.16 V at 1 mV/us towards 1.15 V, which it would reach at 10 us, but
# the comparator trips at 9 us, a kick takes C 11 mV down and pwm falls 2 ns later
# (through 0.6 V at 9.002 us). The delay is negative.
test delay-early-trip {a trip before the ramp reaches the tap} -body {
    set times [grid 0.0 12e-6 1e-9]
    set node [sampled $times {expr {$t < 9e-6 ? 1.16 - 1e3 * $t : 1.16 - 1e3 * $t - 0.011}}]
    set tap [sampled $times {expr {1.15}}]
    set pwm [sampled $times {expr {$t < 9.0015e-6 ? 1.2 : 0.0}}]
    format %.3f [expr {1e6 * [lindex [blocks::trip_delay $times $node $tap $pwm 0.6 fall] 0]}]
} -result -0.998

# SETTLED DELAY
test settled-agree {agreeing starts give the near start's delay} -body {
    blocks::settled_delay 1.0520e-6 1.0515e-6
} -result 1.0520e-6

test settled-near-longer {a near start 3% longer fails} -body {
    blocks::settled_delay 1.03e-6 1.0e-6
} -returnCodes error -match glob -result {delay 1.03e-06 s from the near start*}

test settled-far-longer {a far start 3% longer fails} -body {
    blocks::settled_delay 1.0e-6 1.03e-6
} -returnCodes error -match glob -result {delay 1e-06 s from the near start against 1.03e-06*}

# RAMP START
# Times in s. A rests 1 mV below vss, is kicked up to 80 mV at 1 us, and rises at
# 0.1 V/us from its rest level at 2 us. The start is where the line meets the rest
# level, not vss.
proc in_us {pair} {
    lassign $pair time rest
    return [list [format %.3f [expr {$time * 1e6}]] [format %.4f $rest]]
}

test start-rise {a rise leaves its own rest level} -body {
    set times [grid 0.0 6e-6 1e-8]
    set node [sampled $times {expr {$t > 0.95e-6 && $t < 1.05e-6 ? 0.08 : $t < 2e-6 ? -0.001 : -0.001 + 1e5 * ($t - 2e-6)}}]
    in_us [blocks::ramp_start $times $node 0.0 rise 0.0 6e-6]
} -result {2.000 -0.0010}

# C rests 2 mV below 3.3 V and falls at 0.2 V/us from 3 us.
test start-fall {a fall from below vdd} -body {
    set times [grid 0.0 6e-6 1e-8]
    set node [sampled $times {expr {$t < 3e-6 ? 3.298 : 3.298 - 2e5 * ($t - 3e-6)}}]
    in_us [blocks::ramp_start $times $node 3.3 fall 0.0 6e-6]
} -result {3.000 3.2980}

test start-far-rest {a node resting 40 mV from its rail fails} -body {
    set times [grid 0.0 6e-6 1e-8]
    set node [sampled $times {expr {$t < 3e-6 ? 3.26 : 3.26 - 2e5 * ($t - 3e-6)}}]
    blocks::ramp_start $times $node 3.3 fall 0.0 6e-6
} -returnCodes error -match glob -result {the node rests at 3.2600 V*}

test start-direction {an unknown direction fails} -body {
    blocks::ramp_start {0 1 2} {0 1 2} 0.0 up 0.0 2.0
} -returnCodes error -match glob -result {direction must be rise or fall*}

test fine-window {a ramp start too close to the end of the 1 ns steps fails} -body {
    blocks::inside_fine 4.5e-6 10.5e-6 3e-6 11e-6
} -returnCodes error -match glob -result {the pwm edge at 4.500 us and the ramp start at 10.500 us leave*}

# PARAMETER FILE
test parameters-written {names with one value or a list} -setup {
    set path [file join [temporaryDirectory] blocks.txt]
} -body {
    blocks::write_parameters $path {v_hi 2.15 delay_slopes {80 250 800} i_leak_a -4.5e-14}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete $path
} -result "v_hi 2.15\ndelay_slopes 80 250 800\ni_leak_a -4.5e-14\n"

test parameters-nan {a value that is no number fails} -body {
    blocks::write_parameters [file join [temporaryDirectory] blocks.txt] {v_hi nan}
} -returnCodes error -match glob -result {v_hi has 'nan', which is no number}

test parameters-empty {an empty list fails} -body {
    blocks::write_parameters [file join [temporaryDirectory] blocks.txt] {delay_a {}}
} -returnCodes error -match glob -result {no value for delay_a}

# HEADER AT 70 C
test header-temperature {the header's temperature is replaced} -setup {
    set path [makeFile ".lib models mos_tt\n.temp 27\n.param vdd=3.3" header.spice]
    set hot [file join [temporaryDirectory] header_70.spice]
} -body {
    blocks::header_at $path 70 $hot
    set channel [open $hot r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeFile header.spice
    file delete $hot
} -result ".lib models mos_tt\n.temp 70\n.param vdd=3.3\n"

test header-no-temperature {a header without .temp fails} -setup {
    set path [makeFile ".lib models mos_tt\n.param vdd=3.3" header.spice]
} -body {
    blocks::header_at $path 70 [file join [temporaryDirectory] header_70.spice]
} -cleanup {
    removeFile header.spice
} -returnCodes error -match glob -result {*0 .temp lines, one expected}

# DECK SETTINGS
test deck-setting {a setting replaces the deck's own .param line} -setup {
    set deck [makeFile "Title line\n.param side=-1\n.param sided=2\n.include \$ROOT/x.spice" deck.sp]
    set path [file join [temporaryDirectory] written.sp]
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    blocks::write_deck $path $deck header.spice {side 0}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeFile deck.sp
    file delete $path
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result "Title line\n.include header.spice\n.include cells.spice\n.param side=0\n.param sided=2\n.include $root/x.spice\n\n"

test deck-setting-missing {a setting that the deck does not have fails} -setup {
    set deck [makeFile "Title line\n.param upper=1 side=-1" deck.sp]
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    blocks::write_deck [file join [temporaryDirectory] written.sp] $deck header.spice {side 0}
} -cleanup {
    removeFile deck.sp
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -returnCodes error -match glob -result {deck.sp: 0 lines set side, one expected}

# COMMAND
test command-no-corner {the command fails outside a corner run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set failed [catch {exec tclsh [file join $root scripts model_blocks.tcl] 2>@1} message]
    array set ::env $saved
    list $failed $message
} -match glob -result {1 {model_blocks: SIGNOFF_DIR is not set*}}

test blocks-edge-1 {the one pwm edge of a run, in the asked direction} -body {
    format %.3f [blocks::single_edge {0 1 2 3 4} {0 0 1.2 1.2 1.2} 0.6 rise "a run"]
} -result 1.500

test blocks-edge-2 {a run with a second edge fails} -body {
    blocks::single_edge {0 1 2 3 4} {0 1.2 0 1.2 1.2} 0.6 rise "a run"
} -returnCodes error -match glob -result {pwm crossed 2 times (rise) in a run*}

test blocks-edge-3 {a run with the edge the other way fails} -body {
    blocks::single_edge {0 1 2 3 4} {1.2 1.2 0 0 0} 0.6 rise "a run"
} -returnCodes error -match glob -result {pwm crossed 0 times*}

cleanupTests
