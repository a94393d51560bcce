# Block parameters of the model at one corner, written to blocks.txt in the run folder

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # A ramp leaves rest where the line through its crossings of these distances
    # from rest meets it, as in the sweep testbench's split.
    variable near 0.05
    variable far 0.25

    # The delay must agree within this between the two starting distances.
    variable settle_tolerance 0.01
    variable settle_floor 5e-9
}

# READING A RUN

# ngspice exits 0 after most failures, so its log is searched for them.
proc blocks::check_log {path} {
    set text [waveform::read_text $path log]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp -nocase {\merror\M|\mfailed\M|timestep too small|not available|aborted|no such} $line]} {
            error "$path: line $number: [string trim $line]"
        }
    }
    return $text
}

# Figures printed as "name = number" in an ngspice log. Every name asked for must be
# printed, with a finite value, and a name printed twice must repeat its value.
proc blocks::read_figures {path names} {
    return [parse_figures $path [check_log $path] $names]
}

# The same from the output of a measurement script, which has no ngspice log to search
proc blocks::script_figures {path names} {
    return [parse_figures $path [waveform::read_text $path output] $names]
}

proc blocks::parse_figures {path text names} {
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} continue
        if {![waveform::finite $value]} {
            error "$path: $name = '$value' is no number"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "$path: $name is printed as [dict get $found $name] and as $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: the run printed no $name"
        }
    }
    return $found
}

# Leakage printed in pA, signed as the current that the macro drives into the node
proc blocks::leakage {figures name} {
    if {![dict exists $figures $name]} {
        error "no leakage figure $name"
    }
    return [expr {[dict get $figures $name] * 1e-12}]
}

# DELAY
# From the time at which the node's ramp reaches the tap's settled level (its first
# sample) to the first pwm edge after it. The ramp is the line through the node's
# crossings of three quarters and one quarter of its start's distance from the tap.
# The trip itself is not read off the node: the Schmitt flip kicks it by some 10 mV,
# and at slow slopes the comparator trips before the ramp reaches the tap, which
# makes the delay negative. The node rises through v_hi to a pwm rise, and falls
# through v_lo to a pwm fall. Returns the delay and the level.
proc blocks::trip_delay {times node tap pwm level direction} {
    set threshold [lindex $tap 0]
    set span [expr {[lindex $node 0] - $threshold}]
    if {($direction eq "rise" && $span >= 0.0) || ($direction eq "fall" && $span <= 0.0)} {
        error "the node starts at [lindex $node 0] V, on the wrong side of the tap at $threshold V for a $direction"
    }
    set early [waveform::crossings $times $node [expr {$threshold + 0.75 * $span}] $direction]
    set late [waveform::crossings $times $node [expr {$threshold + 0.25 * $span}] $direction]
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "the node made no $direction towards the tap at $threshold V"
    }
    set early [lindex $early 0]
    set late [lindex $late 0]
    set trip [expr {$late + 0.5 * ($late - $early)}]
    foreach edge [waveform::crossings $times $pwm $level $direction] {
        if {$edge > $late} {
            return [list [expr {$edge - $trip}] $threshold]
        }
    }
    error "pwm made no $direction through $level after the node passed [expr {$threshold + 0.25 * $span}] V"
}

# Delay from the nearer start, after checking that the farther start gives the same
proc blocks::settled_delay {near_delay far_delay} {
    variable settle_tolerance
    variable settle_floor
    set allowed [expr {max($settle_floor, $settle_tolerance * abs($far_delay))}]
    if {abs($near_delay - $far_delay) > $allowed} {
        error [format "delay %.4g s from the near start against %.4g s from the far one" \
            $near_delay $far_delay]
    }
    return $near_delay
}

# RAMP START
# The line through the ramp's crossings of near and far from the ideal rest (vss or
# vdd) gives a first start. The node's rest level is its mean over the 200 ns before
# that, and the ramp starts where the line through its crossings of near and far from
# the rest level meets it, so a model ramp that leaves the rest level then follows the
# same line. Returns the start and the rest level.
proc blocks::ramp_start {times values ideal direction start stop} {
    variable near
    variable far
    set sign [expr {$direction eq "rise" ? 1.0 : $direction eq "fall" ? -1.0 : 0.0}]
    if {$sign == 0.0} {
        error "direction must be rise or fall, not $direction"
    }
    set first [waveform::departure $times $values $ideal \
        [expr {$ideal + $sign * $near}] [expr {$ideal + $sign * $far}] $start $stop]
    set rest [waveform::mean $times $values [expr {$first - 200e-9}] $first]
    if {abs($rest - $ideal) > 0.5 * $near} {
        error [format "the node rests at %.4f V, too far from %.4f V" $rest $ideal]
    }
    set time [waveform::departure $times $values $rest \
        [expr {$rest + $sign * $near}] [expr {$rest + $sign * $far}] $start $stop]
    return [list $time $rest]
}

# PARAMETER FILE
# One name and its value or values a line, in SI units
proc blocks::write_parameters {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {[llength $value] == 0} {
            error "no value for $name"
        }
        foreach number $value {
            if {![waveform::finite $number]} {
                error "$name has '$number', which is no number"
            }
        }
        lappend lines "$name [join [lmap number $value {format %.10g $number}] { }]"
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# RUNNING A DECK
# The deck's title, the corner's header and netlist, then the deck body. ngspice reads
# $ROOT in the nested includes from the environment. Each name in settings replaces
# the deck's one line ".param NAME=VALUE" with the given value.
proc blocks::write_deck {path deck header {settings {}}} {
    variable root
    set lines [split [waveform::read_text $deck deck] "\n"]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    dict for {name value} $settings {
        set count [regsub -all -line "^\\.param\\s+$name=\\S+\\s*\$" $body ".param $name=$value" body]
        if {$count != 1} {
            error "[file tail $deck]: $count lines set $name, one expected"
        }
    }
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
}

# The block runs of a corner go at once, one ngspice process each in its own folder.
# They run at a lower priority, so that they only take the cores that other testbenches
# leave idle and do not slow the long single runs of a whole sign-off.
proc blocks::start_deck {folder deck header {settings {}}} {
    variable root
    file mkdir $folder
    set name [file rootname [file tail $deck]]
    set path [file join $folder $name.sp]
    write_deck $path $deck $header $settings
    set log [file join $folder $name.log]
    set ::env(ROOT) $root
    set here [pwd]
    cd $folder
    set failed [catch {open |[list nice -n 10 ngspice -b $path > $log 2>@1] w} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start on [file tail $path]: $channel"
    }
    return [dict create channel $channel path $path log $log started [clock milliseconds]]
}

proc blocks::finish_deck {job} {
    set path [dict get $job path]
    set log [dict get $job log]
    if {[catch {close [dict get $job channel]} message]} {
        error "ngspice stopped on [file tail $path]: $message (log in $log)"
    }
    # The runs are waited for in turn, so the log's last write marks the end of each.
    set seconds [expr {[file mtime $log] - [dict get $job started] / 1000.0}]
    puts stderr [format "%s: %.0f s" [file tail [file dirname $path]] $seconds]
    check_log $log
    return $log
}

proc blocks::run_deck {folder deck header {settings {}}} {
    return [finish_deck [start_deck $folder $deck $header $settings]]
}

# The corner's header with another temperature
proc blocks::header_at {header temperature path} {
    set text [waveform::read_text $header header]
    set count [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temperature" text]
    if {$count != 1} {
        error "$header: $count .temp lines, one expected"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# PARTS
# Each reads the figures of a finished run from its log and files.
proc blocks::nodes {log} {
    return [read_figures $log {c_a_ff c_c_ff c_a_tl_ff c_x_u_ff c_x_l_ff c_plate_ff
        leak_a_mean_pa leak_c_mean_pa}]
}

# The runs of the two sides may lie in separate folders.
proc blocks::delays {folders vdd_core} {
    set runs {}
    foreach folder $folders {
        set path [file join $folder delay_runs.txt]
        foreach line [split [waveform::read_text $path "list of delay runs"] "\n"] {
            if {[string trim $line] eq {}} continue
            if {[llength $line] != 3} {
                error "$path: '$line' is not a side, a slope and a start"
            }
            lassign $line upper slope far
            dict lappend runs $upper [list $slope $far $folder]
        }
    }

    set level [expr {$vdd_core / 2.0}]
    set result {}
    foreach upper {1 0} node [list a c] tap [list v_hi v_lo] direction {rise fall} {
        if {![dict exists $runs $upper]} {
            error "no delay runs of side $upper"
        }
        set by_slope {}
        foreach run [dict get $runs $upper] {
            lassign $run slope far folder
            set table [waveform::read_table [file join $folder delay_${upper}_${slope}_${far}.dat]]
            set measured [trip_delay [waveform::column $table time] [waveform::column $table $node] \
                [waveform::column $table $tap] [waveform::column $table pwm] $level $direction]
            dict set by_slope $slope $far $measured
        }
        set slopes [lsort -real [dict keys $by_slope]]
        set delays {}
        set taps {}
        foreach slope $slopes {
            set starts [lsort -integer [dict keys [dict get $by_slope $slope]]]
            if {$starts ne {0 1}} {
                error "slope $slope ran from starts $starts, the near and far ones expected"
            }
            set near_run [dict get $by_slope $slope 0]
            set far_run [dict get $by_slope $slope 1]
            lappend delays [settled_delay [lindex $near_run 0] [lindex $far_run 0]]
            lappend taps [lindex $near_run 1]
        }
        dict set result $node slopes $slopes
        dict set result $node delays $delays
        dict set result $node tap [expr {[tcl::mathop::+ {*}$taps] / [llength $taps]}]
    }
    if {[dict get $result a slopes] ne [dict get $result c slopes]} {
        error "the two sides ran at different slopes"
    }
    return $result
}

# The pwm edge and the first microsecond of the ramp after it must lie in the 1 ns steps.
proc blocks::inside_fine {edge start fine_start fine_stop} {
    if {$edge < $fine_start || $start + 1e-6 > $fine_stop} {
        error [format "the pwm edge at %.3f us and the ramp start at %.3f us leave the 1 ns steps from %.3f us to %.3f us" \
            [expr {$edge * 1e6}] [expr {$start * 1e6}] [expr {$fine_start * 1e6}] [expr {$fine_stop * 1e6}]]
    }
}

# The one pwm edge of a run
proc blocks::single_edge {times pwm level direction run} {
    set edges [waveform::crossings $times $pwm $level $direction]
    if {[llength $edges] != 1} {
        error "pwm crossed [llength $edges] times ($direction) in $run, once expected"
    }
    return [lindex $edges 0]
}

proc blocks::fixed_times {folder} {
    set settings [waveform::read_settings [file join $folder fixed.txt]]
    foreach name {fine_start fine_stop vdd vdd_core} {
        if {![dict exists $settings $name]} {
            error "the fixed-time deck wrote no setting $name"
        }
    }
    set vdd [dict get $settings vdd]
    set fine_start [dict get $settings fine_start]
    set fine_stop [dict get $settings fine_stop]
    set level [expr {[dict get $settings vdd_core] / 2.0}]

    # END OF T_L, T_C AND T_U
    set table [waveform::read_table [file join $folder fixed_1.dat]]
    set times [waveform::column $table time]
    set fall [single_edge $times [waveform::column $table pwm] $level fall "the run into T_u"]
    lassign [ramp_start $times [waveform::column $table a] 0.0 rise $fall [lindex $times end]] \
        upper_start a_rest
    inside_fine $fall $upper_start $fine_start $fine_stop

    # END OF T_U INTO T_L
    set table [waveform::read_table [file join $folder fixed_2.dat]]
    set times [waveform::column $table time]
    set rise [single_edge $times [waveform::column $table pwm] $level rise "the run into T_l"]
    lassign [ramp_start $times [waveform::column $table c] $vdd fall $rise [lindex $times end]] \
        lower_start c_rest
    inside_fine $rise $lower_start $fine_start $fine_stop

    return [dict create t_reset [expr {$upper_start - $fall}] a_start $a_rest \
        t_hold [expr {$lower_start - $rise}] c_start [expr {$vdd - $c_rest}]]
}

proc blocks::duty {folder} {
    variable root
    set log [file join $folder top_figures.log]
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $root scripts top.tcl] > $log 2>@1} message]
    set ::env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "scripts/top.tcl failed on the top run: $message"
    }
    return [dict get [script_figures $log {duty_pct}] duty_pct]
}

# MAIN
proc blocks::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD_CORE SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set vdd $::env(SIGNOFF_VDD)
    set temperature $::env(SIGNOFF_TEMP)

    # BLOCK RUNS
    # The frequency figure takes the leakage at 70 C at every corner, for which parts 1
    # and 2 of the nodes testbench suffice.
    set benches [file join $blocks::root benches]
    set runs [list nodes blocks_nodes nodes.sp $header {}]
    if {$temperature != 70} {
        set hot_header [header_at $header 70 [file join $folder header_70.spice]]
        lappend runs hot blocks_nodes_70 nodes.sp $hot_header {leakage_only 1}
    }
    foreach side {1 0} {
        lappend runs delay_$side blocks_delay_$side model_delay.sp $header [list side $side]
    }
    lappend runs fixed blocks_fixed model_fixed.sp $header {} top blocks_top top.sp $header {}

    # Every run that started is waited for before the first failure is raised.
    set jobs [dict create]
    set failures {}
    foreach {name run_folder deck run_header settings} $runs {
        if {[catch {start_deck [file join $folder $run_folder] [file join $benches $deck] \
                $run_header $settings} job]} {
            lappend failures $job
            break
        }
        dict set jobs $name $job
    }
    set logs [dict create]
    dict for {name job} $jobs {
        if {[catch {finish_deck $job} result]} {
            lappend failures $result
        } else {
            dict set logs $name $result
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }

    set nodes [nodes [dict get $logs nodes]]
    if {$temperature == 70} {
        set hot $nodes
    } else {
        set hot [read_figures [dict get $logs hot] {leak_a_mean_pa leak_c_mean_pa}]
    }
    set delays [delays [list [file join $folder blocks_delay_1] [file join $folder blocks_delay_0]] \
        $::env(SIGNOFF_VDD_CORE)]
    set fixed [fixed_times [file join $folder blocks_fixed]]
    set duty [duty [file join $folder blocks_top]]

    set parameters [dict create \
        vdd $vdd \
        temp $temperature \
        v_hi [dict get $delays a tap] \
        v_lo [dict get $delays c tap] \
        c_a [expr {[dict get $nodes c_a_ff] * 1e-15}] \
        c_c [expr {[dict get $nodes c_c_ff] * 1e-15}] \
        c_a_tl [expr {[dict get $nodes c_a_tl_ff] * 1e-15}] \
        c_x_u [expr {[dict get $nodes c_x_u_ff] * 1e-15}] \
        c_x_l [expr {[dict get $nodes c_x_l_ff] * 1e-15}] \
        c_plate [expr {[dict get $nodes c_plate_ff] * 1e-15}] \
        i_leak_a [leakage $nodes leak_a_mean_pa] \
        i_leak_c [leakage $nodes leak_c_mean_pa] \
        i_leak_a_70 [leakage $hot leak_a_mean_pa] \
        i_leak_c_70 [leakage $hot leak_c_mean_pa] \
        a_start [dict get $fixed a_start] \
        c_start [dict get $fixed c_start] \
        t_reset [dict get $fixed t_reset] \
        t_hold [dict get $fixed t_hold] \
        delay_slopes [dict get $delays a slopes] \
        delay_a [dict get $delays a delays] \
        delay_c [dict get $delays c delays] \
        duty_transistors_pct $duty]
    write_parameters [file join $folder blocks.txt] $parameters
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main} message]} {
        puts stderr "model_blocks: $message"
        exit 1
    }
}
