#!/usr/bin/env tclsh
# Crossing runs

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable models $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    variable continuous $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    variable jobs 4
    variable jobs_most 4

    # Leaf cells, the drawn ones simulated from their extracted layouts, and the controller's
    # gate-level netlist
    variable cells {bias_ref mirror_bank delay_line edge_combiner driver launcher ctrl}
    variable drawn {delay_line edge_combiner driver}

    # Process with its passives, then supply and temperature
    variable cases {}
    foreach {process passives} {tt typical ss high ff low} {
        foreach vdd {1.71 1.89} {
            foreach temp {0 70} {
                lappend cases [list $process $passives $vdd $temp]
            }
        }
    }
    # Passives against the transistor corner, and the skewed processes that set the balance of
    # the burst's halves, at the search conditions
    foreach {process passives} {ss low ff high sf typical fs typical} {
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

# Netlist of one leaf cell: the extraction of a drawn cell, the controller's gates, else the
# schematic
proc crossings::netlist {cell} {
    variable root
    variable drawn
    if {$cell eq "ctrl"} {
        set path [file join $root build ctrl ctrl.spice]
        if {![file readable $path]} {
            error "no netlist $path: run make ctrl"
        }
    } elseif {$cell in $drawn} {
        set path [file join $root build extracted $cell.spice]
        set layout [file join $root build layout $cell.gds]
        if {![file readable $path]} {
            error "no extracted netlist $path: run signoff extract on signoff/barzel.toml"
        }
        if {[file exists $layout] && [file mtime $layout] > [file mtime $path]} {
            error "$path is older than $layout: run signoff extract on signoff/barzel.toml"
        }
    } else {
        set path [file join $root build subckt $cell.spice]
        if {![file readable $path]} {
            error "no netlist $path: run make netlists"
        }
    }
    return $path
}

# Write every leaf cell into one netlist for the whole-macro benches
proc crossings::cells {path} {
    variable cells
    set lines {}
    foreach cell $cells {
        set channel [open [crossings::netlist $cell] r]
        lappend lines [string trimright [read $channel]]
        close $channel
    }
    crossings::write $path $lines
    return $path
}

# Copy a block bench into its run folder, with the drawn cells' extracted netlists in place
# of their schematics
proc crossings::block_deck {bench folder} {
    variable root
    set channel [open [file join $root benches blocks $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+\.\./\.\./subckt/([A-Za-z0-9_]+)\.spice\s*$} $line -> cell]} {
            set line ".include [crossings::netlist $cell]"
        }
        lappend result $line
    }
    crossings::write [file join $folder run.sp] $result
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
        crossings::block_deck $bench $folder
        return [list $folder "ngspice -b run.sp"]
    }
    set header $folder/header.spice
    crossings::write $header [concat [list "* crossing [crossings::name $case]"] \
        [crossings::library $case] $operating]
    set deck [dict get $macros $bench deck]
    set analysis [dict get $macros $bench analysis]
    set environment "SIGNOFF_HEADER='$header' SIGNOFF_NETLIST='$root/build/crossings/cells.spice' SIGNOFF_DIR='$folder'"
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
    lappend lines "lies outside the bounds named in the last column's heading. The delay line, edge combiner"
    lappend lines "and driver are simulated from their extracted layouts (capacitance only) in every bench."
    lappend lines "$label"
    lappend lines ""
    lappend lines "The level below 960 MHz and the margins under the indoor UWB mask's shape placed at the"
    lappend lines "peak (0.96 to 1.61, 1.61 to 1.99 and 1.99 to 3.1 GHz and above 10.6 GHz, in that order) are"
    lappend lines "shown and not judged, because their rows gate nothing."
    lappend lines ""
    lappend lines "Whole macro"
    lappend lines "-----------"
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Case"
    foreach heading {Code {Peak (GHz)} {Drift (%)} {-10 dB band (MHz)} {Below 960 MHz (dB)} {Mask margins (dB)} {Bad cycles} {Least swing (mV)} {Largest half-period error (%)}} {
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
        lappend lines "     - [crossings::cell $spectrum below_960mhz_db %.1f]"
        lappend lines "     - [join [lmap band {0960_1610 1610_1990 1990_3100 above_10600} {crossings::cell $spectrum margin_${band}_db %.1f}] {, }]"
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

# Take the label and the options: --jobs N, --case NAME and --bench NAME (either may repeat)
# to run a few runs alone, and --report-only
proc crossings::options {arguments} {
    variable jobs
    variable jobs_most
    set options [dict create label "" cases {} benches {} report_only 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $jobs_most} {
                    error "--jobs takes 1 to $jobs_most"
                }
            }
            --case { set arguments [lassign $arguments value]; dict lappend options cases $value }
            --bench { set arguments [lassign $arguments value]; dict lappend options benches $value }
            --report-only { dict set options report_only 1 }
            default {
                if {[string match --* $word]} {
                    error "unknown option $word"
                }
                dict set options label $word
            }
        }
    }
    return $options
}

# Run every case and write the table, or run a few runs and print their figures
proc crossings::main {arguments} {
    variable root
    variable cases
    variable blocks
    variable macros
    variable jobs
    set options [crossings::options $arguments]
    set chosen_cases [dict get $options cases]
    set chosen_benches [dict get $options benches]
    set names [lmap case $cases {crossings::name $case}]
    set benches [concat [dict keys $macros] [dict keys $blocks]]
    foreach name $chosen_cases {
        if {$name ni $names} { error "unknown case $name, not one of: $names" }
    }
    foreach bench $chosen_benches {
        if {$bench ni $benches} { error "unknown bench $bench, not one of: $benches" }
    }
    set subset [expr {[llength $chosen_cases] > 0 || [llength $chosen_benches] > 0}]

    # Pick the runs
    set folders {}
    foreach case $cases {
        if {[llength $chosen_cases] > 0 && [crossings::name $case] ni $chosen_cases} { continue }
        foreach bench $benches {
            if {[llength $chosen_benches] > 0 && $bench ni $chosen_benches} { continue }
            lappend folders [list $case $bench]
        }
    }

    # Run them, a few at a time
    if {![dict get $options report_only]} {
        crossings::cells [file join $root build crossings cells.spice]
        set runs [lmap item $folders {crossings::prepare {*}$item}]
        puts "crossings: [llength $runs] runs, $jobs at a time"
        crossings::run_all $runs
    }

    # Print the runs of a subset without touching the record
    if {$subset} {
        set missed 0
        foreach item $folders {
            lassign $item case bench
            set figures [crossings::figures [file join $root build crossings [crossings::name $case]-$bench]]
            set checks [expr {[dict exists $macros $bench] ? [dict get $macros $bench checks] : [dict get $blocks $bench]}]
            set misses [crossings::judge $figures $checks]
            if {[llength $misses] > 0} { incr missed }
            set shown [lmap name [dict keys $checks] {
                format "%s %s" $name [crossings::cell $figures $name %.4g]
            }]
            puts "crossings: [crossings::name $case] $bench: [join $shown {, }]; misses: [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
        }
        puts "crossings: $missed of [llength $folders] runs with a miss, doc/crossings.rst left as it was"
        return
    }
    set failures [crossings::report [file join $root doc crossings.rst] [dict get $options label]]
    puts "crossings: $failures case tables with a miss, written to doc/crossings.rst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
