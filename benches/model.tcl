#!/usr/bin/env tclsh
# Model bench

source [file join [file dirname [file normalize [info script]]] trimmed.tcl]

namespace eval model {
    variable root [pwd]
    variable sample 12.20703125e-12
    variable substeps 16
    variable antenna_ohm 50.0
    variable pad_farad 0.1e-12
    variable prbs_seed 1
}

# Figures a deck printed as name = number
proc model::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# One figure of a deck, refused when missing or preset to fail
proc model::need {figures name} {
    if {![dict exists $figures $name]} {
        error "the fit deck printed no $name"
    }
    set value [dict get $figures $name]
    if {$value <= 0} {
        error "the fit deck measured no $name ($value)"
    }
    return $value
}

# Least-squares fit of t = Q / I + t0, as a list of Q and t0
proc model::fit_delay {currents delays} {
    set count [llength $currents]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach current $currents delay $delays {
        set x [expr {1.0 / $current}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $delay}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $delay}]
    }
    set charge [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set fixed [expr {($sy - $charge * $sx) / $count}]
    return [list $charge $fixed]
}

# Run one fit deck in its own folder and return its figures
proc model::fit {work name deck {extra {}}} {
    puts "model: fitting $name"
    set log [trimmed::simulate [file join $work fit_$name] "model fit, $name" $extra [trimmed::body $deck]]
    return [model::figures $log]
}

# Compile the model once, with the controller's RTL
proc model::compile {folder} {
    variable root
    file mkdir $folder
    set sources [lsort [glob -directory [file join $root model] *.sv]]
    lappend sources [file join $root rtl ctrl.sv]
    exec iverilog -g2012 -o [file join $folder model.vvp] {*}$sources 2>@1
}

# Run the model in one mode and return its output
proc model::run {folder mode arguments} {
    puts "model: running $mode"
    set plus [list +mode=$mode]
    dict for {name value} $arguments {
        lappend plus +$name=$value
    }
    set status [catch {exec sh -c "cd '$folder' && vvp -n model.vvp $plus"} output]
    if {$status || [regexp -nocase {(?n)^(ERROR|FATAL|VVP ERROR).*} $output line]} {
        error "the model failed in $mode: $output"
    }
    return $output
}

# Time span of ANT outside the quiet band
proc model::burst_span {window} {
    set names [dict get $window names]
    set first ""
    set last ""
    foreach t [dict get $window [lindex $names 0]] v [dict get $window [lindex $names 1]] {
        if {abs($v) > $burst::threshold} {
            if {$first eq ""} { set first $t }
            set last $t
        }
    }
    if {$first eq ""} {
        error "the model's window holds no burst"
    }
    return [expr {$last - $first}]
}

# Options: --prbs N runs N bits of PRBS on the model after the fit, --code N takes the trim
# code in place of the search, --codes reads the model's carrier at every code, --args FILE
# writes the fitted parameters as plusargs, and --record FILE writes the PRBS record. --label
# TEXT names the run in the files written.
proc model::options {arguments} {
    set options [dict create prbs 0 code "" codes 0 args "" record "" label ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --prbs - --code - --args - --record - --label {
                if {[llength $arguments] == 0} {
                    error "$word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 2 end] $value
            }
            --codes { dict set options codes 1 }
            default { error "unknown option $word" }
        }
    }
    set prbs [dict get $options prbs]
    if {![string is integer -strict $prbs] || $prbs < 0} {
        error "--prbs needs a bit count"
    }
    set code [dict get $options code]
    if {$code ne "" && (![string is integer -strict $code] || $code < 0 || $code > 7)} {
        error "--code needs a trim code from 0 to 7"
    }
    if {[dict get $options record] ne "" && $prbs == 0} {
        error "--record needs --prbs"
    }
    return $options
}

# Model parameters that the benches around the model take as plusargs. The trim code, the
# sample grid and the driver's calibration width belong to the model's own testbench.
proc model::write_args {path parameters label figures} {
    set lines [list "# Model parameters of benches/model.tcl, generated: edit the fit, not this file." \
        "# $label" \
        [format "# Fitted at %s, %s V, %s C. Trim code %d chosen, model carrier %.3f GHz against %.3f GHz on the transistors." \
            [trimmed::need_env SIGNOFF_PROCESS] [dict get $parameters vdd] [trimmed::need_env SIGNOFF_TEMP] \
            [dict get $figures trim_code] [dict get $figures model_carrier_ghz] [dict get $figures transistor_carrier_ghz]]]
    dict for {name value} $parameters {
        if {$name in {trim sample cal_width bits seed}} {
            continue
        }
        lappend lines [format "+%s=%.9g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "model: wrote $path"
}

# Write the record of a long PRBS run
proc model::write_record {path label figures} {
    set rows [list \
        [list "Bits judged" [format %d [dict get $figures prbs_bits]]] \
        [list "Ones" [format %d [dict get $figures prbs_ones]]] \
        [list "Bit errors" [format %d [dict get $figures prbs_bit_errors]]] \
        [list "Missing or merged cycles" [format %d [dict get $figures prbs_bad_cycles]]] \
        [list "Least peak-to-peak swing" [format "%.0f mV" [dict get $figures prbs_vpp_min_mv]]] \
        [list "Largest half-period error against 125 ps" [format "%.1f%%" [dict get $figures prbs_half_error_max_pct]]] \
        [list "Cycle rate" [format "%.3f GHz" [dict get $figures prbs_cycle_ghz]]] \
        [list "Trim code" [format %d [dict get $figures trim_code]]] \
        [list "Model carrier (spectral peak)" [format "%.3f GHz" [dict get $figures model_carrier_ghz]]] \
        [list "Transistors' carrier at the same code" [format "%.3f GHz" [dict get $figures transistor_carrier_ghz]]]]
    set lines [list \
        ".. Generated by benches/model.tcl (make model-prbs). Edit the script, not this file." \
        "" \
        "Model PRBS record" \
        "=================" \
        "" \
        "The model is fitted at typical (tt, 1.8 V, 27 C) from the block decks, with the delay" \
        "line, edge combiner and driver extracted, and the controller's RTL inside it. It then" \
        "sends a seeded PRBS7 stream after release, and each bit at ANT is judged as the" \
        "transistor benches judge it: three cycles in the high half of CLK after a one, none after" \
        "a zero, each half period within 50% to 150% of 125 ps, and a quiet low half. $label" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Figure" \
        "     - Value"]
    foreach row $rows {
        lappend lines "   * - [lindex $row 0]" "     - [lindex $row 1]"
    }
    lappend lines ""
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "model: wrote $path"
}

# Fit the model at the corner, run it, and compare its carrier with the transistors'
proc model::main {arguments} {
    variable root
    variable sample
    variable substeps
    variable antenna_ohm
    variable pad_farad
    variable prbs_seed
    set options [model::options $arguments]
    set work [file normalize [trimmed::need_env SIGNOFF_DIR]]
    set supply [trimmed::need_env SIGNOFF_VDD]
    set prbs [dict get $options prbs]

    # Search the trim code, or take it, and run the spectrum bench on the transistors
    set transistors [file join $work transistors]
    if {[dict get $options code] ne ""} {
        set code [dict get $options code]
        puts [format "trim code %d given" $code]
    } else {
        set trim [trimmed::search $transistors]
        set code [dict get $trim trim_code]
        puts [format "trim search: code %d chosen" $code]
    }
    set folder [file join $transistors row]
    set log [trimmed::simulate $folder "spectrum with trim code $code" [list ".param trim=$code"] \
        [trimmed::body benches/spectrum.sp]]
    set window [burst::read_table [file join $folder window.dat]]
    if {![burst::check_window $window]} {
        error "the transistors' spectrum window holds no burst"
    }
    set transistor_ghz [burst::figure $log peak_ghz]

    # Fit the passives, the stage delays, the bias and the driver's swing
    set passives [model::fit $work passives benches/model/passives.sp]
    set line [model::fit $work line benches/model/line.sp]
    set bias [model::fit $work bias benches/model/bias.sp [list ".param wake_code=$code"]]
    set swing [model::fit $work swing benches/blocks/driver_swing.sp]

    set currents {}
    foreach part {input fall rise comb_rise comb_fall} {
        set $part {}
    }
    for {set k 0} {$k < 3} {incr k} {
        lappend currents [expr {1e-6 * [model::need $line current_ua_$k]}]
        foreach part {input fall rise comb_rise comb_fall} {
            lappend $part [expr {1e-12 * [model::need $line ${part}_ps_$k]}]
        }
    }
    lassign [model::fit_delay $currents $fall] fall_charge fall_fixed
    lassign [model::fit_delay $currents $rise] rise_charge rise_fixed
    set mean [list apply {{values} {expr {[tcl::mathop::+ {*}$values] / double([llength $values])}}}]

    set parameters [dict create vdd $supply trim $code sample $sample \
        driver_step [expr {$sample / $substeps}] \
        line_input [{*}$mean $input] \
        line_fall_q $fall_charge line_fall_t $fall_fixed \
        line_rise_q $rise_charge line_rise_t $rise_fixed \
        comb_rise [{*}$mean $comb_rise] comb_fall [{*}$mean $comb_fall] \
        pull_up [model::need $passives pull_up_ohm] \
        coupling [expr {1e-15 * [model::need $passives coupling_ff]}] \
        antenna $antenna_ohm pad $pad_farad \
        drive_edge [expr {1e-12 * [model::need $swing rise_ps] / log(4.0)}] \
        drive_drop 1.0 \
        cal_width [expr {1e-12 * [model::need $swing width_ps]}]]
    for {set k 0} {$k < 8} {incr k} {
        dict set parameters bias_i$k [expr {1e-6 * [model::need $bias code_ua_$k]}]
    }

    # Take the bias start-up as a dead time and one pole through the 50% and 90% points
    set t50 [expr {1e-9 * [model::need $bias wake_t50_ns]}]
    set t90 [expr {1e-9 * [model::need $bias wake_t90_ns]}]
    set tau [expr {($t90 - $t50) / (log(10.0) - log(2.0))}]
    dict set parameters bias_tau $tau
    dict set parameters bias_dead [expr {max(0.0, $t50 - $tau * log(2.0))}]

    # Scale the drive so that the model's driver swings as the transistors do
    set folder [file join $work model]
    model::compile $folder
    set output [model::run $folder driver $parameters]
    if {![regexp {cal_vpp = ([-+0-9.eE]+)} $output -> unit_vpp] || $unit_vpp <= 0} {
        error "the model's driver gave no swing"
    }
    dict set parameters drive_drop [expr {1e-3 * [model::need $swing swing_mv] / $unit_vpp}]
    dict for {name value} $parameters {
        puts [format "model parameter %s = %.6g" $name $value]
    }

    # Read the model's carrier, swing and burst by the spectrum bench's method
    model::run $folder spectrum $parameters
    set window [burst::read_table [file join $folder window.dat]]
    if {![burst::check_window $window]} {
        error "the model's spectrum window holds no burst"
    }
    set model_ghz [burst::figure [trimmed::playback [file join $folder playback] $window] peak_ghz]
    set names [dict get $window names]
    set verdict [burst::judge_window [dict get $window [lindex $names 0]] \
        [dict get $window [lindex $names 1]] 1]

    # Time the model's wake-up as the wakeup bench does
    model::run $folder wakeup $parameters
    set wake -Inf
    foreach phase {early late} {
        set result [burst::first_pulse [burst::read_table [file join $folder wake_$phase.dat]] \
            $trimmed::vpp_least]
        set wake [expr {max($wake, [dict get $result first_pulse_ns])}]
    }

    set figures [dict create trim_code $code \
        transistor_carrier_ghz $transistor_ghz model_carrier_ghz $model_ghz \
        carrier_error_pct [expr {100.0 * abs($model_ghz / $transistor_ghz - 1.0)}] \
        model_swing_mv [expr {1000.0 * [dict get $verdict vpp]}] \
        model_cycles [dict get $verdict cycles] \
        model_burst_ns [expr {1e9 * [model::burst_span $window]}] \
        model_wakeup_ns $wake \
        model_stage_ps [expr {1e12 * ($fall_charge + $rise_charge) / (2.0 * [dict get $parameters bias_i$code]) \
            + 0.5e12 * ($fall_fixed + $rise_fixed)}]]

    # Read the model's carrier at every code by the same method
    if {[dict get $options codes]} {
        set code_parameters $parameters
        foreach other {0 1 2 3 4 5 6 7} {
            dict set code_parameters trim $other
            model::run $folder spectrum $code_parameters
            set window [burst::read_table [file join $folder window.dat]]
            if {![burst::check_window $window]} {
                puts "model: code $other sends no burst"
                dict set figures model_code_${other}_ghz -1
                dict set figures model_code_${other}_cycles 0
                dict set figures model_code_${other}_clean 0
                continue
            }
            set names [dict get $window names]
            set verdict [burst::judge_window [dict get $window [lindex $names 0]] \
                [dict get $window [lindex $names 1]] 1]
            dict set figures model_code_${other}_ghz \
                [burst::figure [trimmed::playback [file join $folder playback] $window] peak_ghz]
            dict set figures model_code_${other}_cycles [dict get $verdict cycles]
            dict set figures model_code_${other}_clean [trimmed::clean $verdict]
        }

        # Pick the model's own code as the search does, nearest the target among clean codes
        set best -1
        foreach other {0 1 2 3 4 5 6 7} {
            if {![dict get $figures model_code_${other}_clean]} { continue }
            set distance [expr {abs([dict get $figures model_code_${other}_ghz] - $trimmed::target_ghz)}]
            if {$best < 0 || $distance < $best_distance} {
                set best $other
                set best_distance $distance
            }
        }
        dict set figures model_trim_code $best
    }

    # Write the parameters for the benches around the model
    if {[dict get $options args] ne ""} {
        model::write_args [dict get $options args] $parameters [dict get $options label] $figures
    }

    # Run a long PRBS on the model alone
    if {$prbs > 0} {
        dict set parameters bits $prbs
        dict set parameters seed $prbs_seed
        model::run $folder prbs $parameters
        set bits [burst::judge_bits [burst::read_table [file join $folder bits.dat]]]
        if {[llength $bits] < $prbs} {
            error "the model's PRBS holds [llength $bits] whole bits, $prbs expected"
        }
        set summary [burst::summary $bits]
        foreach name {bits ones bit_errors bad_cycles vpp_min_mv half_error_max_pct cycle_ghz} {
            if {![dict exists $summary $name]} {
                error "the model's PRBS gave no $name"
            }
            dict set figures prbs_$name [dict get $summary $name]
        }
        if {[dict get $options record] ne ""} {
            model::write_record [dict get $options record] [dict get $options label] $figures
        }
    }
    burst::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
