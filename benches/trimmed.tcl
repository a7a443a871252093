#!/usr/bin/env tclsh
# Trimmed bench runner

source [file join [file dirname [file normalize [info script]]] burst.tcl]

namespace eval trimmed {
    variable root [pwd]
    variable search_deck benches/spectrum.sp
    variable target_ghz 4.0
    variable codes {0 1 2 3 4 5 6 7}
    # Conditions of the search: the corner's process, 27 C, 1.8 V, mismatch off
    variable search_lines {{.temp 27} {.param vdd=1.8} {.param mc_mm_switch=0}}
    variable vpp_least 0.150
}

proc trimmed::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Deck body without its title line
proc trimmed::body {path} {
    variable root
    set full [file join $root $path]
    if {![file readable $full]} {
        error "no deck $path"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel
    return [join [lrange [split $text \n] 1 end] \n]
}

# Run one ngspice deck in its own folder and return its log
proc trimmed::simulate {folder title extra body} {
    variable root
    file mkdir $folder
    set header [trimmed::need_env SIGNOFF_HEADER]
    set netlist [trimmed::need_env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # Write the init file and the deck
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $title"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join $extra \n]
    puts $channel $body
    puts $channel ".end"
    close $channel

    # Run it and refuse any sign of a failed simulation
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    foreach pattern {{(?n)^\s*Error} {(?n)^\s*ERROR} {simulation\(s\) aborted} {Timestep too small} {(?n)^.*no such vector}} {
        if {[regexp -nocase -- $pattern $text line]} {
            error "ngspice reported a failure in $folder: [string trim $line]"
        }
    }
    return $text
}

# Peak of one code at the search conditions
proc trimmed::peak {work code} {
    variable search_deck
    variable search_lines
    set folder [file join $work search_$code]
    trimmed::simulate $folder "trim search, code $code" \
        [concat $search_lines [list ".param trim=$code"]] [trimmed::body $search_deck]
    # Count a code that sends no burst as no carrier at all
    if {![burst::check_window [burst::read_table [file join $folder window.dat]]]} {
        puts [format "trim search: code %d sends no burst" $code]
        return 0.0
    }
    set figures [burst::spectrum [burst::read_table [file join $folder spectrum.dat]]]
    set peak [dict get $figures peak_ghz]
    puts [format "trim search: code %d peaks at %.3f GHz" $code $peak]
    return $peak
}

# Span and steps of a sweep of every code. A step out of a code with no burst has no ratio
# and is left out; a step into one reads -100%, and a dead end code makes the span 0.
proc trimmed::sweep_figures {peaks} {
    set codes [lsort -integer [dict keys $peaks]]
    set steps {}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {[dict get $peaks $low] > 0} {
            lappend steps [expr {100.0 * ([dict get $peaks $high] / [dict get $peaks $low] - 1.0)}]
        }
    }
    if {[llength $steps] == 0} {
        error "no code of the sweep sends a burst"
    }
    set first [dict get $peaks [lindex $codes 0]]
    set last [dict get $peaks [lindex $codes end]]
    return [dict create trim_span [expr {$first > 0 ? $last / $first : 0.0}] \
        trim_step_max_pct [tcl::mathfunc::max {*}$steps] \
        trim_step_min_pct [tcl::mathfunc::min {*}$steps]]
}

# Pick the code whose spectral peak is nearest the target. The carrier rises with the code,
# so the search walks from the middle code until it passes the target; with sweep it takes
# every code and also reports the span and the largest step.
proc trimmed::search {work sweep} {
    variable codes
    variable target_ghz
    set peaks [dict create]
    if {$sweep} {
        foreach code $codes {
            dict set peaks $code [trimmed::peak $work $code]
        }
    } else {
        set code 3
        dict set peaks $code [trimmed::peak $work $code]
        set direction [expr {[dict get $peaks $code] < $target_ghz ? 1 : -1}]
        while {[lsearch $codes [expr {$code + $direction}]] >= 0} {
            incr code $direction
            dict set peaks $code [trimmed::peak $work $code]
            if {($direction > 0) == ([dict get $peaks $code] >= $target_ghz)} {
                break
            }
        }
    }

    # Take the nearest of the codes simulated
    set best ""
    foreach code [lsort -integer [dict keys $peaks]] {
        set distance [expr {abs([dict get $peaks $code] - $target_ghz)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    set figures [dict create trim_code $best trim_peak_ghz [dict get $peaks $best]]
    if {$sweep} {
        set figures [dict merge $figures [trimmed::sweep_figures $peaks]]
    }
    return $figures
}

# Forward the figures that the row deck printed itself
proc trimmed::forward {log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                puts [format "%s = %s" $name $value]
            }
        }
    }
}

proc trimmed::analyse {folder analysis} {
    variable vpp_least
    switch -regexp -matchvar match -- $analysis {
        {^bits=([0-9]+)$} {
            set bits [burst::judge_bits [burst::read_table [file join $folder bits.dat]]]
            set wanted [lindex $match 1]
            if {[llength $bits] < $wanted} {
                error "waveform holds [llength $bits] whole bits, $wanted expected: it is truncated"
            }
            set figures [burst::summary $bits]
            dict set figures bits_judged [dict get $figures bits]
            dict unset figures bits
            dict unset figures ones
        }
        {^spectrum$} {
            if {![burst::check_window [burst::read_table [file join $folder window.dat]]]} {
                error "the spectrum window holds no burst"
            }
            set figures [burst::spectrum [burst::read_table [file join $folder spectrum.dat]]]
        }
        {^wakeup$} {
            set latest -Inf
            set wake_errors 0
            set stale_errors 0
            foreach phase {early late} {
                set result [burst::first_pulse \
                    [burst::read_table [file join $folder wake_$phase.dat]] $vpp_least]
                puts [format "wakeup, release %s: first good burst after %.2f ns" \
                    $phase [dict get $result first_pulse_ns]]
                set latest [expr {max($latest, [dict get $result first_pulse_ns])}]
                incr wake_errors [dict get $result bit_errors]
                # Count only zeros that sent something: a stale bit launched after release
                foreach bit [burst::judge_bits [burst::read_table [file join $folder stale_$phase.dat]]] {
                    if {![dict get $bit expected] && ![dict get $bit ok]} {
                        incr stale_errors
                    }
                }
            }
            set figures [dict create first_pulse_ns $latest wake_bit_errors $wake_errors \
                stale_bit_errors $stale_errors]
        }
        default {
            error "unknown analysis '$analysis'"
        }
    }
    burst::report $figures
    return $figures
}

# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR come from signoff, or from the Makefile
# for the project's own runs. --sweep simulates every code, not only those the walk needs.
proc trimmed::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh benches/trimmed.tcl DECK ?--sweep? ?bits=N|spectrum|wakeup ...?"
    }
    set analyses [lassign $arguments deck]
    set sweep [expr {[lsearch -exact $analyses --sweep] >= 0}]
    set analyses [lsearch -all -inline -not -exact $analyses --sweep]
    set work [file normalize [trimmed::need_env SIGNOFF_DIR]]
    set body [trimmed::body $deck]

    # Search the code at the corner's process
    set trim [trimmed::search $work $sweep]
    set code [dict get $trim trim_code]
    puts [format "trim search: code %d chosen" $code]

    # Run the row's deck at the corner's own supply and temperature
    set folder [file join $work row]
    set log [trimmed::simulate $folder "$deck with trim code $code" [list ".param trim=$code"] $body]
    trimmed::forward $log
    foreach analysis $analyses {
        trimmed::analyse $folder $analysis
    }
    burst::report $trim
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trimmed::main $argv} message]} {
        puts stderr "trimmed: $message"
        exit 1
    }
}
