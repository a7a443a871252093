#!/usr/bin/env tclsh
# Model trim sweep over supply and temperature

set here [file dirname [file normalize [info script]]]
source [file join $here crossings.tcl]

namespace eval sweep {
    variable root [file dirname $::here]
    variable jobs 2
    variable codes {0 1 2 3 4 5 6 7}
    variable limit_pct 3.0

    # Process with its passives, then the four supply and temperature extremes and the search point
    variable processes {tt typical ss high ff low}
    variable conditions {{1.71 0} {1.71 70} {1.89 0} {1.89 70} {1.8 27}}
}

proc sweep::name {process passives vdd temp} {
    return [crossings::name [list $process $passives $vdd $temp]]
}

# Header of one case: the process section, the passives, the supply and the temperature
proc sweep::header {folder process passives vdd temp} {
    set path [file join $folder header.spice]
    crossings::write $path [concat [list "* model sweep [sweep::name $process $passives $vdd $temp]"] \
        [crossings::library [list $process $passives]] [list ".param vdd=$vdd" ".temp $temp"]]
    return $path
}

# Command line of the transistors' sweep of every code at the search point of one process
proc sweep::transistor_run {process passives netlist} {
    variable root
    set folder [file join $root build model-sweep $process-$passives-transistors]
    file delete -force $folder
    file mkdir $folder
    set header [sweep::header $folder $process $passives 1.8 27]
    set environment "SIGNOFF_HEADER='$header' SIGNOFF_NETLIST='$netlist' SIGNOFF_DIR='$folder/run'"
    return [list $folder "cd '$root' && $environment tclsh benches/trimmed.tcl --sweep"]
}

# Command line of the model fit at one case, with the held code and every code read
proc sweep::model_run {process passives vdd temp code netlist} {
    variable root
    set name [sweep::name $process $passives $vdd $temp]
    set folder [file join $root build model-sweep $name-model]
    file delete -force $folder
    file mkdir $folder
    set header [sweep::header $folder $process $passives $vdd $temp]
    set environment [join [list "SIGNOFF_HEADER='$header'" "SIGNOFF_NETLIST='$netlist'" \
        "SIGNOFF_DIR='$folder/run'" "SIGNOFF_PROCESS=$process" "SIGNOFF_VDD=$vdd" \
        "SIGNOFF_TEMP=$temp"]]
    return [list $folder "cd '$root' && $environment tclsh benches/model.tcl --code $code --codes"]
}

# Command line of the transistors' spectrum bench at one case and code
proc sweep::recheck_run {process passives vdd temp code netlist} {
    variable root
    set folder [file join $root build model-sweep [sweep::name $process $passives $vdd $temp]-code$code-transistors]
    file delete -force $folder
    file mkdir $folder
    set header [sweep::header $folder $process $passives $vdd $temp]
    set environment "SIGNOFF_HEADER='$header' SIGNOFF_NETLIST='$netlist' SIGNOFF_DIR='$folder/run'"
    return [list $folder "cd '$root' && $environment tclsh benches/trimmed.tcl benches/spectrum.sp --code $code spectrum"]
}

# Codes at which the model's burst is not clean, or its peak no higher than the code below
proc sweep::suspect_codes {figures} {
    variable codes
    set suspects {}
    set previous ""
    foreach code $codes {
        if {![dict exists $figures model_code_${code}_ghz]} {
            continue
        }
        set peak [dict get $figures model_code_${code}_ghz]
        set broken [expr {[dict exists $figures model_code_${code}_clean] && ![dict get $figures model_code_${code}_clean]}]
        if {$broken || ($previous ne "" && $peak <= $previous)} {
            lappend suspects $code
        }
        set previous $peak
    }
    return $suspects
}

# Peaks of each code that the transistors' sweep printed, or nothing for a code it never reached
proc sweep::transistor_peaks {folder} {
    set peaks [dict create]
    if {![file readable [file join $folder run.log]]} {
        return $peaks
    }
    set channel [open [file join $folder run.log] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^trim sweep: code ([0-7]) peaks at ([0-9.]+) GHz, ([0-9]+) cycles, (clean|broken)} \
                $line -> code peak cycles verdict]} {
            dict set peaks $code [list $peak $cycles $verdict]
        } elseif {[regexp {^trim sweep: code ([0-7]) sends no burst} $line -> code]} {
            dict set peaks $code [list 0.0 0 broken]
        }
    }
    close $channel
    return $peaks
}

proc sweep::cell {figures name format} {
    return [crossings::cell $figures $name $format]
}

proc sweep::number {value format} {
    if {$value eq ""} {
        return "none"
    }
    return [format $format $value]
}

# Distance of the model's carrier from the transistors', in percent, or nothing
proc sweep::error_pct {model transistor} {
    if {$model eq "" || $transistor eq "" || $transistor <= 0} {
        return ""
    }
    return [expr {100.0 * abs($model / $transistor - 1.0)}]
}

# Write the record of every case
proc sweep::report {path label codes_held} {
    variable root
    variable processes
    variable conditions
    variable codes
    variable limit_pct
    set misses 0
    set lines {}
    lappend lines ".. Generated by benches/model_sweep.tcl (make model-sweep). Edit the script, not this file."
    lappend lines ""
    lappend lines "Model trim sweep"
    lappend lines "================"
    lappend lines ""
    lappend lines "The model is fitted from the block decks at each process with its passives, at each"
    lappend lines "supply and temperature extreme and at the search point (1.8 V, 27 C), and its carrier is"
    lappend lines "read at every trim code by the spectrum bench's method. The trim code of each process is"
    lappend lines "chosen from the transistors' sweep of every code at the search point, and the transistors'"
    lappend lines "spectrum bench then runs with that code held at each case. The delay line, edge combiner"
    lappend lines "and driver are simulated from their extracted layouts (capacitance only) in every run."
    lappend lines "A case misses when a run fails or the model's carrier lies more than [format %g $limit_pct]% from the"
    lappend lines "transistors' at the held code. $label"
    lappend lines ""

    # Held code at every case
    lappend lines "Held trim code"
    lappend lines "--------------"
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach heading {Case Code {Transistors (GHz)} {Model (GHz)} {Error (%)} {Model stage (ps)} {Model wake-up (ns)} Misses} {
        lappend lines [expr {$heading eq "Case" ? "   * - $heading" : "     - $heading"}]
    }
    foreach {process passives} $processes {
        foreach condition $conditions {
            lassign $condition vdd temp
            set name [sweep::name $process $passives $vdd $temp]
            set figures [crossings::figures [file join $root build model-sweep $name-model]]
            set case_misses [crossings::judge $figures [list carrier_error_pct [list "" $limit_pct]]]
            if {[llength $case_misses] > 0} { incr misses }
            lappend lines "   * - $name"
            lappend lines "     - [expr {[dict exists $codes_held $process] ? [dict get $codes_held $process] : {none}}]"
            lappend lines "     - [sweep::cell $figures transistor_carrier_ghz %.3f]"
            lappend lines "     - [sweep::cell $figures model_carrier_ghz %.3f]"
            lappend lines "     - [sweep::cell $figures carrier_error_pct %.2f]"
            lappend lines "     - [sweep::cell $figures model_stage_ps %.1f]"
            lappend lines "     - [sweep::cell $figures model_wakeup_ns %.1f]"
            lappend lines "     - [expr {[llength $case_misses] ? [join $case_misses {, }] : {none}}]"
        }
    }
    lappend lines ""

    # Model at every code and case
    lappend lines "Model carrier at every code"
    lappend lines "---------------------------"
    lappend lines ""
    lappend lines "Each figure is the spectral peak at ANT in GHz. A code whose burst is not clean (exactly"
    lappend lines "three cycles, each half period within 50% to 150% of their mean) is marked with its cycle"
    lappend lines "count."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Case"
    foreach code $codes {
        lappend lines "     - Code $code"
    }
    foreach {process passives} $processes {
        foreach condition $conditions {
            lassign $condition vdd temp
            set name [sweep::name $process $passives $vdd $temp]
            set figures [crossings::figures [file join $root build model-sweep $name-model]]
            lappend lines "   * - $name"
            foreach code $codes {
                set value [sweep::cell $figures model_code_${code}_ghz %.3f]
                if {[dict exists $figures model_code_${code}_clean] && ![dict get $figures model_code_${code}_clean]} {
                    append value [format " (broken, %d cycles)" [expr {int([dict get $figures model_code_${code}_cycles])}]]
                }
                lappend lines "     - $value"
            }
        }
    }
    lappend lines ""

    # Transistors against the model at the search point
    lappend lines "Every code at the search point"
    lappend lines "------------------------------"
    lappend lines ""
    lappend lines "The transistors' figure is the spectral peak of the sweep bench's run of each code at"
    lappend lines "1.8 V and 27 C, marked where its burst is not clean."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Process"
    lappend lines "     - Code"
    lappend lines "     - Transistors (GHz)"
    lappend lines "     - Model (GHz)"
    lappend lines "     - Error (%)"
    foreach {process passives} $processes {
        set name [sweep::name $process $passives 1.8 27]
        set figures [crossings::figures [file join $root build model-sweep $name-model]]
        set peaks [sweep::transistor_peaks [file join $root build model-sweep $process-$passives-transistors]]
        foreach code $codes {
            set transistor ""
            set shown "none"
            if {[dict exists $peaks $code]} {
                lassign [dict get $peaks $code] transistor cycles verdict
                set shown [format %.3f $transistor]
                if {$verdict ne "clean"} {
                    append shown [format " (broken, %d cycles)" $cycles]
                }
            }
            set model ""
            if {[dict exists $figures model_code_${code}_ghz]} {
                set model [dict get $figures model_code_${code}_ghz]
            }
            lappend lines "   * - $process-$passives"
            lappend lines "     - $code"
            lappend lines "     - $shown"
            lappend lines "     - [sweep::number $model %.3f]"
            lappend lines "     - [sweep::number [sweep::error_pct $model $transistor] %.2f]"
        }
    }
    lappend lines ""

    # Transistors where the model's burst broke
    lappend lines "Codes rechecked on the transistors"
    lappend lines "----------------------------------"
    lappend lines ""
    lappend lines "Where the model's burst at a code is not clean (three cycles, each half period within 50%"
    lappend lines "to 150% of their mean), or its peak is no higher than the code below, the transistors'"
    lappend lines "spectrum bench runs at the same case and code. Their bad cycles are judged against 125 ps."
    lappend lines ""
    set shown 0
    set table [list ".. list-table::" "   :header-rows: 1" "" "   * - Case" "     - Code" \
        "     - Model (GHz)" "     - Model clean (1 or 0)" "     - Transistors (GHz)" "     - Transistors' bad cycles" \
        "     - Misses (the transistors' burst is whole while the model's is not clean or more than [format %g $limit_pct]% off)"]
    foreach {process passives} $processes {
        foreach condition $conditions {
            lassign $condition vdd temp
            set name [sweep::name $process $passives $vdd $temp]
            set figures [crossings::figures [file join $root build model-sweep $name-model]]
            foreach code [sweep::suspect_codes $figures] {
                set transistor [crossings::figures [file join $root build model-sweep $name-code$code-transistors]]
                set code_misses [crossings::judge $transistor {peak_ghz {"" ""} burst_bad_cycles {"" ""}}]
                foreach needed {peak_ghz burst_bad_cycles} {
                    if {![dict exists $transistor $needed]} {
                        lappend code_misses "no $needed"
                    }
                }
                if {[llength $code_misses] == 0 && [dict get $transistor burst_bad_cycles] == 0} {
                    set error [sweep::error_pct [dict get $figures model_code_${code}_ghz] [dict get $transistor peak_ghz]]
                    if {![dict exists $figures model_code_${code}_clean] || ![dict get $figures model_code_${code}_clean]} {
                        lappend code_misses "model broken"
                    } elseif {$error > $limit_pct} {
                        lappend code_misses [format "model %.1f%% off" $error]
                    }
                }
                if {[llength $code_misses] > 0} { incr misses }
                lappend table "   * - $name" "     - $code" \
                    "     - [sweep::cell $figures model_code_${code}_ghz %.3f]" \
                    "     - [sweep::cell $figures model_code_${code}_clean %.0f]" \
                    "     - [sweep::cell $transistor peak_ghz %.3f]" \
                    "     - [sweep::cell $transistor burst_bad_cycles %.0f]" \
                    "     - [expr {[llength $code_misses] ? [join $code_misses {, }] : {none}}]"
                incr shown
            }
        }
    }
    if {$shown > 0} {
        lappend lines {*}$table
    } else {
        lappend lines "The model's burst was clean and its peak rose with the code at every case."
    }
    lappend lines ""
    crossings::write $path $lines
    return $misses
}

# Run the transistors' sweeps, then the model at every case, and write the record
proc sweep::main {arguments} {
    variable root
    variable jobs
    variable processes
    variable conditions
    set label ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--jobs"} {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $crossings::jobs_most} {
                error "--jobs takes 1 to $crossings::jobs_most"
            }
        } elseif {[string match --* $word]} {
            error "unknown option $word"
        } else {
            set label $word
        }
    }
    set crossings::jobs $jobs
    set work [file join $root build model-sweep]
    file delete -force $work
    file mkdir $work
    set netlist [crossings::cells [file join $work cells.spice]]

    # Sweep every code on the transistors at the search point of each process
    set runs {}
    foreach {process passives} $processes {
        lappend runs [sweep::transistor_run $process $passives $netlist]
    }
    puts "model sweep: [llength $runs] transistor sweeps, $jobs at a time"
    crossings::run_all $runs

    # Take each process's code from its sweep
    set codes_held [dict create]
    foreach {process passives} $processes {
        set figures [crossings::figures [file join $work $process-$passives-transistors]]
        if {[dict get $figures exit_status] ne "0" || ![dict exists $figures trim_code]} {
            puts "model sweep: the transistors' sweep at $process-$passives chose no code"
            continue
        }
        dict set codes_held $process [expr {int([dict get $figures trim_code])}]
        puts "model sweep: code [dict get $codes_held $process] held at $process-$passives"
    }

    # Fit and run the model at every case of a process with a code
    set runs {}
    foreach {process passives} $processes {
        if {![dict exists $codes_held $process]} {
            continue
        }
        foreach condition $conditions {
            lassign $condition vdd temp
            lappend runs [sweep::model_run $process $passives $vdd $temp [dict get $codes_held $process] $netlist]
        }
    }
    puts "model sweep: [llength $runs] model runs, $jobs at a time"
    crossings::run_all $runs

    # Run the transistors wherever the model's burst broke or its peak fell
    set runs {}
    foreach {process passives} $processes {
        foreach condition $conditions {
            lassign $condition vdd temp
            set figures [crossings::figures [file join $work [sweep::name $process $passives $vdd $temp]-model]]
            foreach code [sweep::suspect_codes $figures] {
                lappend runs [sweep::recheck_run $process $passives $vdd $temp $code $netlist]
            }
        }
    }
    puts "model sweep: [llength $runs] codes rechecked on the transistors, $jobs at a time"
    crossings::run_all $runs

    set misses [sweep::report [file join $root doc model_sweep.rst] $label $codes_held]
    puts "model sweep: $misses cases with a miss, written to doc/model_sweep.rst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "model sweep: $message"
        exit 1
    }
}
