source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval model {
    variable scalars {
        vdd temp v_hi v_lo c_a c_c c_a_tl c_x_u c_x_l c_plate
        i_leak_a i_leak_c i_leak_a_70 i_leak_c_70 a_start c_start t_reset t_hold
        duty_transistors_pct
    }
    variable tables {delay_slopes delay_a delay_c}

    # Parameters that the model reads, as against those only the command uses
    variable model_scalars {
        vdd v_hi v_lo c_a c_c c_a_tl c_x_u c_x_l c_plate
        i_leak_a i_leak_c a_start c_start t_reset t_hold
    }

    # Bench photodiode
    variable cap_upper 2.0e-12
    variable cap_lower 1.5e-12

    variable free_cycles 3
    variable cal_cycles 30
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# BLOCKS FILE
# Decimal numbers only, so that nan, inf and hex are refused
proc model::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::read_blocks {path} {
    variable scalars
    variable tables
    set lines [split [waveform::read_text $path "blocks file"] "\n"]

    set blocks {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set values [lrange $words 1 end]
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || [llength $values] == 0} {
            error "$path: line $number is not a name and a value: '$line'"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "$path: line $number: '$value' is no number"
            }
        }
        if {[dict exists $blocks $name]} {
            error "$path: $name is given twice"
        }
        if {$name in $scalars && [llength $values] != 1} {
            error "$path: $name takes one value"
        }
        dict set blocks $name $values
    }

    foreach name [concat $scalars $tables] {
        if {![dict exists $blocks $name]} {
            error "$path: $name is missing"
        }
    }

    set slopes [dict get $blocks delay_slopes]
    if {[llength $slopes] < 2} {
        error "$path: the delay table needs at least two slopes"
    }
    foreach name {delay_a delay_c} {
        if {[llength [dict get $blocks $name]] != [llength $slopes]} {
            error "$path: $name has [llength [dict get $blocks $name]] values for [llength $slopes] slopes"
        }
    }
    set previous 0.0
    foreach slope $slopes {
        if {$slope <= $previous} {
            error "$path: delay_slopes must be positive and ascending"
        }
        set previous $slope
    }

    set vdd [dict get $blocks vdd]
    set v_hi [dict get $blocks v_hi]
    set v_lo [dict get $blocks v_lo]
    if {!($v_lo > 0.0 && $v_lo < $v_hi && $v_hi < $vdd)} {
        error "$path: the taps must lie in 0 < v_lo < v_hi < vdd"
    }
    foreach name {t_reset t_hold} {
        if {[dict get $blocks $name] < 0.0} {
            error "$path: $name is negative"
        }
    }
    return $blocks
}

# HARNESS OUTPUT
# Only lines that start with "result" carry figures. vvp's own messages are skipped.
proc model::read_results {text names} {
    set results {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "result"} {
            continue
        }
        if {[llength $words] != 3 || ![is_number [lindex $words 2]]} {
            error "garbled harness line: '$line'"
        }
        dict set results [lindex $words 1] [lindex $words 2]
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "the harness printed no $name"
        }
    }
    if {[dict exists $results timeout]} {
        error "the harness ran out of simulated time"
    }
    if {[dict exists $results slopes_outside] && [dict get $results slopes_outside] != 0} {
        error "a node slope fell outside the comparator delay table"
    }
    return $results
}

# FIGURES
proc model::bench_duty_pct {cap_upper cap_lower current_upper current_lower} {
    set upper [expr {$cap_upper / $current_upper}]
    set lower [expr {$cap_lower / $current_lower}]
    return [expr {100.0 * $lower / ($upper + $lower)}]
}

# Largest departure of f/I from its value at the reference current, in %
proc model::frequency_error_pct {currents periods reference} {
    set index [lsearch -exact -real $currents $reference]
    if {$index < 0} {
        error "no run at the reference current $reference"
    }
    if {[llength $currents] != [llength $periods]} {
        error "[llength $periods] periods for [llength $currents] currents"
    }
    set base [expr {1.0 / ($reference * [lindex $periods $index])}]
    set worst 0.0
    foreach current $currents period $periods {
        if {$current <= 0.0 || $period <= 0.0} {
            error "current $current and period $period must both be positive"
        }
        set error [expr {abs(1.0 / ($current * $period) / $base - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst}]
}

# Worst code error against the capacitance ratio over runs of {c_u c_l code}, in %
proc model::calibration_error_pct {runs} {
    if {[llength $runs] == 0} {
        error "no calibration runs"
    }
    set worst 0.0
    foreach run $runs {
        lassign $run cap_upper cap_lower code
        set ratio [expr {double($cap_upper) / $cap_lower}]
        set error [expr {abs($code / 512.0 - $ratio) / $ratio}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst}]
}

proc model::calibration_code {run} {
    if {[dict get $run done] != 1 || [dict get $run valid] != 1} {
        error "calibration ended without a valid code (done [dict get $run done], valid [dict get $run valid])"
    }
    return [dict get $run code]
}

proc model::difference_pt {duty reference} {
    return [expr {abs($duty - $reference)}]
}

# Tag of a current in the figure names, 200p or 2n
proc model::current_tag {current} {
    if {$current < 1e-9} {
        return [format "%gp" [expr {round($current * 1e12)}]]
    }
    return [format "%gn" [expr {round($current * 1e9)}]]
}

# Tag of a capacitance, 1p6 for 1.6 pF
proc model::cap_tag {cap} {
    return [string map {. p} [format "%.1f" [expr {$cap * 1e12}]]]
}

# MODEL RUNS
proc model::compile {root folder} {
    set vvp [file join $folder pithue_model.vvp]
    set sources [lmap path {model/pithue_model_tb.sv model/pithue_model.sv rtl/pithue_seq.sv} {
        file join $root $path
    }]
    set include -I[file join $root rtl]
    if {[catch {exec iverilog -g2012 $include -o $vvp {*}$sources 2>@1} output]} {
        error "the model does not compile:\n$output"
    }
    return $vvp
}

# Plusargs of the model's parameters, with the leakage at 70 C where asked for
proc model::block_arguments {blocks hot} {
    variable model_scalars
    set arguments {}
    foreach name $model_scalars {
        set value [dict get $blocks $name]
        if {$hot && $name in {i_leak_a i_leak_c}} {
            set value [dict get $blocks ${name}_70]
        }
        lappend arguments +$name=$value
    }
    lappend arguments +delay_points=[llength [dict get $blocks delay_slopes]]
    set index 0
    foreach slope [dict get $blocks delay_slopes] upper [dict get $blocks delay_a] \
        lower [dict get $blocks delay_c] {
        lappend arguments +delay_slope_$index=$slope +delay_a_$index=$upper +delay_c_$index=$lower
        incr index
    }
    return $arguments
}

# Simulated time allowed: four times the bench cycle with the capacitor on both
# diodes, over the cycles of the case and four more
proc model::stop_time {blocks cycles cap_upper cap_lower current_upper current_lower} {
    set vdd [dict get $blocks vdd]
    set cycle [expr {$vdd * (($cap_upper + [dict get $blocks c_x_u]) / $current_upper +
                             ($cap_lower + [dict get $blocks c_x_l]) / $current_lower)}]
    return [expr {4.0 * ($cycles + 4) * $cycle}]
}

proc model::simulate {vvp blocks hot run_case cap_upper cap_lower current_upper current_lower} {
    variable free_cycles
    variable cal_cycles
    set cycles [expr {$run_case eq "cal" ? $cal_cycles : $free_cycles}]
    set stop [stop_time $blocks $cycles $cap_upper $cap_lower $current_upper $current_lower]
    set arguments [concat [block_arguments $blocks $hot] [list +case=$run_case \
        +c_u=$cap_upper +c_l=$cap_lower +i_u=$current_upper +i_l=$current_lower +stop=$stop]]
    if {$run_case eq "free"} {
        lappend arguments +cycles=$free_cycles
        set names {period high duty slopes_outside}
    } else {
        set names {done valid code slopes_outside}
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        error "model run $run_case at $current_upper, $current_lower failed:\n$output"
    }
    return [read_results $output $names]
}

# COMMAND
proc model::main {} {
    global env
    variable cap_upper
    variable cap_lower
    variable root
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)

    # BLOCK PARAMETERS
    # PITHUE_BLOCKS names a blocks file to use in place of the block runs.
    if {[info exists env(PITHUE_BLOCKS)]} {
        set path $env(PITHUE_BLOCKS)
    } else {
        exec tclsh [file join $root scripts model_blocks.tcl] >@ stdout 2>@ stderr
        set path [file join $folder blocks.txt]
    }
    set blocks [read_blocks $path]
    set vvp [compile $root $folder]

    # FREQUENCY AGAINST LIGHT
    set currents {200e-12 500e-12 1e-9 2e-9 5e-9 10e-9 20e-9 50e-9 100e-9 200e-9}
    set periods {}
    foreach current $currents {
        set run [simulate $vvp $blocks 1 free $cap_upper $cap_lower $current $current]
        set period [dict get $run period]
        puts [format "period_%s_us = %.4f" [current_tag $current] [expr {1e6 * $period}]]
        lappend periods $period
    }
    puts [format "freq_error_pct = %.4f" \
        [frequency_error_pct [lrange $currents 0 6] [lrange $periods 0 6] 5e-9]]
    puts [format "freq_error_200n_pct = %.4f" [frequency_error_pct $currents $periods 5e-9]]

    # CALIBRATION
    set runs {}
    foreach upper {1.6e-12 2.0e-12 2.4e-12} {
        foreach lower {1.2e-12 1.5e-12 1.8e-12} {
            set code [calibration_code [simulate $vvp $blocks 0 cal $upper $lower 5e-9 5e-9]]
            puts "cal_code_u[cap_tag $upper]_l[cap_tag $lower] = $code"
            lappend runs [list $upper $lower $code]
        }
    }
    puts [format "cal_error_pct = %.4f" [calibration_error_pct $runs]]

    # DUTY AT 5 NA
    set run [simulate $vvp $blocks 0 free $cap_upper $cap_lower 5e-9 5e-9]
    set duty [expr {100.0 * [dict get $run duty]}]
    set bench [bench_duty_pct $cap_upper $cap_lower 5e-9 5e-9]
    puts [format "model_duty_pct = %.4f" $duty]
    puts [format "model_duty_error_pt = %.4f" [difference_pt $duty $bench]]
    puts [format "duty_agreement_pt = %.4f" \
        [difference_pt $duty [dict get $blocks duty_transistors_pct]]]

    # DUTY AT UNEQUAL CURRENTS
    # Upper current over lower, 10 nA in all
    foreach {tag ratio} {quarter 0.25 half 0.5 twice 2.0 four 4.0} {
        set upper [expr {10e-9 * $ratio / (1.0 + $ratio)}]
        set lower [expr {10e-9 - $upper}]
        set run [simulate $vvp $blocks 0 free $cap_upper $cap_lower $upper $lower]
        set duty [expr {100.0 * [dict get $run duty]}]
        set bench [bench_duty_pct $cap_upper $cap_lower $upper $lower]
        puts [format "model_duty_ratio_%s_pct = %.4f" $tag $duty]
        puts [format "model_duty_error_ratio_%s_pt = %.4f" $tag [difference_pt $duty $bench]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
