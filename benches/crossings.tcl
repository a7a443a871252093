#!/usr/bin/env tclsh
# Crossing runs

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    variable continuous $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    variable jobs 6

    # Process with its passives, then supply and temperature
    variable cases {}
    foreach {process passives} {tt typical ss high ff low} {
        foreach vdd {1.71 1.89} {
            foreach temp {0 70} {
                lappend cases [list $process $passives $vdd $temp]
            }
        }
    }
    # Passives against the transistor corner, at the search conditions
    foreach {process passives} {ss low ff high} {
        lappend cases [list $process $passives 1.8 27]
    }

    # Block benches, each with its figures and their bounds (min max); a figure with no
    # bound is shown and not judged
    variable blocks {
        bias_ref_startup {settle_ns {"" 20}}
        mirror_bank {span_n {"" ""} idd_pd_ua {"" ""}}
        delay_line {pulses_rising_mid {3 3} falling_launch_pulses_mid {0 0} stage_ps_mid {"" ""}}
        driver {vpp_mv {150 ""} rdrv_pullup_ohm {"" 200}}
        launcher {launch_errors {0 0}}
    }

    # Whole-macro benches, trimmed, with their judged figures
    variable macros {
        spectrum {deck benches/spectrum.sp analysis spectrum
                  checks {peak_ghz {3.5 4.5} bw10_mhz {500 ""} drift_pct {"" 6}}}
        pulses {deck benches/pulses.sp analysis bits=100
                checks {bad_cycles {0 0} vpp_min_mv {150 ""}}}
    }
}

proc crossings::name {case} {
    lassign $case process passives vdd temp
    return [format "%s-%s-%sV-%sC" $process $passives $vdd $temp]
}

# Model lines of one case: the process section and, off typical, the passives' parameters
proc crossings::library {case} {
    variable models
    variable continuous
    lassign $case process passives
    set lines [list ".lib $models $process"]
    if {$passives ne "typical"} {
        lappend lines ".include $continuous/parameters_res_$passives.spice"
        lappend lines ".include $continuous/parameters_cap_$passives.spice"
    }
    return $lines
}

proc crossings::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Command line of one run, in its own folder under build/crossings
proc crossings::prepare {case bench} {
    variable root
    variable blocks
    variable macros
    lassign $case process passives vdd temp
    set folder [file join $root build crossings [crossings::name $case]-$bench]
    file delete -force $folder
    file mkdir $folder
    set operating [list ".param vdd=$vdd" ".temp $temp"]
    if {[dict exists $blocks $bench]} {
        crossings::write $folder/models.spice [crossings::library $case]
        crossings::write $folder/corner.spice $operating
        return [list $folder "ngspice -b [file join $root benches blocks $bench.sp]"]
    }
    set header $folder/header.spice
    crossings::write $header [concat [list "* crossing [crossings::name $case]"] \
        [crossings::library $case] $operating]
    set deck [dict get $macros $bench deck]
    set analysis [dict get $macros $bench analysis]
    set environment "SIGNOFF_HEADER='$header' SIGNOFF_NETLIST='$root/build/tt/cells.spice' SIGNOFF_DIR='$folder'"
    return [list $folder "cd '$root' && $environment tclsh benches/trimmed.tcl $deck $analysis"]
}

# Run every job, a few at a time, each leaving its log and exit status in its folder
proc crossings::run_all {runs} {
    variable jobs
    set waiting $runs
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting run]
            lassign $run folder command
            file delete -force $folder/status
            exec sh -c "cd '$folder' && ( $command ) > run.log 2>&1; echo \$? > status" &
            lappend running $folder
            puts "crossings: started [file tail $folder]"
        }
        after 2000
        set still {}
        foreach folder $running {
            if {[file exists $folder/status]} {
                puts "crossings: finished [file tail $folder]"
            } else {
                lappend still $folder
            }
        }
        set running $still
    }
}

# Figures that a run printed as name = number, and its exit status
proc crossings::figures {folder} {
    set figures [dict create]
    set status ""
    if {[file exists $folder/status]} {
        set channel [open $folder/status r]
        set status [string trim [read $channel]]
        close $channel
    }
    dict set figures exit_status $status
    if {[file exists $folder/run.log]} {
        set channel [open $folder/run.log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

# Judge a run's figures: a missing figure, a failed run or a value out of bounds fails
proc crossings::judge {figures checks} {
    set misses {}
    if {[dict get $figures exit_status] eq ""} {
        return [list "not run"]
    }
    if {[dict get $figures exit_status] ne "0"} {
        lappend misses "run failed"
    }
    dict for {name bounds} $checks {
        lassign $bounds least most
        if {$least eq "" && $most eq ""} {
            continue
        }
        if {![dict exists $figures $name]} {
            lappend misses "no $name"
            continue
        }
        set value [dict get $figures $name]
        if {($least ne "" && $value < $least) || ($most ne "" && $value > $most)} {
            lappend misses [format "%s %.4g" $name $value]
        }
    }
    return $misses
}

proc crossings::cell {figures name format} {
    if {[dict exists $figures $name]} {
        return [format $format [dict get $figures $name]]
    }
    return "none"
}

# Write the table of every case
proc crossings::report {path label} {
    variable root
    variable cases
    variable blocks
    variable macros
    set lines {}
    lappend lines ".. Generated by benches/crossings.tcl (make crossings). Edit the script, not this file."
    lappend lines ""
    lappend lines "Crossings"
    lappend lines "========="
    lappend lines ""
    lappend lines "Each case below runs one process with its passives at one supply and temperature."
    lappend lines "The whole-macro benches search the trim code at the case's process and passives, 27 C and"
    lappend lines "1.8 V, and then run at the case's own supply and temperature. The block benches run at the"
    lappend lines "case as they are. A case fails when a run fails, a judged figure is missing, or a figure"
    lappend lines "lies outside the bounds named in the last column's heading. $label"
    lappend lines ""
    lappend lines "Whole macro"
    lappend lines "-----------"
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Case"
    foreach heading {Code {Peak (GHz)} {Drift (%)} {-10 dB band (MHz)} {Bad cycles} {Least swing (mV)} {Largest half-period error (%)}} {
        lappend lines "     - $heading"
    }
    lappend lines "     - Misses (peak 3.5 to 4.5 GHz, drift at most 6%, band at least 500 MHz, no bad cycle, swing at least 150 mV)"
    set failures 0
    foreach case $cases {
        set name [crossings::name $case]
        set spectrum [crossings::figures [file join $root build crossings $name-spectrum]]
        set pulses [crossings::figures [file join $root build crossings $name-pulses]]
        set misses {}
        foreach {bench figures} [list spectrum $spectrum pulses $pulses] {
            if {[dict exists $macros $bench]} {
                lappend misses {*}[crossings::judge $figures [dict get $macros $bench checks]]
            }
        }
        if {[llength $misses] > 0} { incr failures }
        lappend lines "   * - $name"
        lappend lines "     - [crossings::cell $spectrum trim_code %.0f]"
        lappend lines "     - [crossings::cell $spectrum peak_ghz %.2f]"
        lappend lines "     - [crossings::cell $spectrum drift_pct %.1f]"
        lappend lines "     - [crossings::cell $spectrum bw10_mhz %.0f]"
        lappend lines "     - [crossings::cell $pulses bad_cycles %.0f]"
        lappend lines "     - [crossings::cell $pulses vpp_min_mv %.0f]"
        lappend lines "     - [crossings::cell $pulses half_error_max_pct %.1f]"
        lappend lines "     - [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
    }
    lappend lines ""

    # One table for each block bench
    lappend lines "Block benches"
    lappend lines "-------------"
    dict for {bench checks} $blocks {
        lappend lines ""
        lappend lines "``benches/blocks/$bench.sp``"
        lappend lines ""
        lappend lines ".. list-table::"
        lappend lines "   :header-rows: 1"
        lappend lines ""
        lappend lines "   * - Case"
        set bounds {}
        dict for {figure limit} $checks {
            lassign $limit least most
            lappend lines "     - $figure"
            if {$least ne "" && $most ne "" && $least == $most} {
                lappend bounds "$figure $least"
            } elseif {$least ne "" && $most ne ""} {
                lappend bounds "$figure $least to $most"
            } elseif {$least ne ""} {
                lappend bounds "$figure at least $least"
            } elseif {$most ne ""} {
                lappend bounds "$figure at most $most"
            }
        }
        if {[llength $bounds] == 0} {
            lappend lines "     - Misses (no figure judged)"
        } else {
            lappend lines "     - Misses ([join $bounds {, }])"
        }
        foreach case $cases {
            set name [crossings::name $case]
            set figures [crossings::figures [file join $root build crossings $name-$bench]]
            set misses [crossings::judge $figures $checks]
            if {[llength $misses] > 0} { incr failures }
            lappend lines "   * - $name"
            dict for {figure limit} $checks {
                lappend lines "     - [crossings::cell $figures $figure %.4g]"
            }
            lappend lines "     - [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
        }
    }
    lappend lines ""
    crossings::write $path $lines
    return $failures
}

# Run every case, or only write the table from the runs already in build/crossings
proc crossings::main {arguments} {
    variable root
    variable cases
    variable blocks
    variable macros
    set label [lindex $arguments 0]
    if {[lsearch -exact $arguments --report-only] < 0} {
        set runs {}
        foreach case $cases {
            foreach bench [concat [dict keys $macros] [dict keys $blocks]] {
                lappend runs [crossings::prepare $case $bench]
            }
        }
        puts "crossings: [llength $runs] runs of [llength $cases] cases"
        crossings::run_all $runs
    }
    set failures [crossings::report [file join $root doc crossings.rst] $label]
    puts "crossings: $failures case tables with a miss, written to doc/crossings.rst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
