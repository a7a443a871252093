#!/usr/bin/env tclsh
# Trimmed bench runner

source [file join [file dirname [file normalize [info script]]] burst.tcl]

namespace eval trimmed {
    variable root [pwd]
    variable search_deck benches/spectrum.sp
    variable target_ghz 4.0
    variable codes {0 1 2 3 4 5 6 7}
    # First code of the walk at each process, where its search landed, and 3 elsewhere
    variable start_codes {tt 3 ss 4 ff 2}
    variable start_default 3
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

# Whole text of a file
proc trimmed::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Write a run folder's init file: one thread, and includes found from the project's root
proc trimmed::init {folder} {
    variable root
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# Run one ngspice deck in its own folder and return its log
proc trimmed::simulate {folder title extra body} {
    file mkdir $folder
    set header [trimmed::need_env SIGNOFF_HEADER]
    set netlist [trimmed::need_env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # Write the init file and the deck
    trimmed::init $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $title"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join $extra \n]
    puts $channel $body
    puts $channel ".end"
    close $channel

    return [trimmed::run $folder]
}

# Run the deck run.sp in a folder and return its log, refusing any sign of a failed simulation
proc trimmed::run {folder} {
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set text [trimmed::slurp $log]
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

# Play a window of ANT (time and one signal, such as the model's) back as a PWL source
# through the spectrum deck's own lines, and return the log with its spectral figures
proc trimmed::playback {folder window} {
    file mkdir $folder
    set names [dict get $window names]
    set points {}
    foreach t [dict get $window [lindex $names 0]] v [dict get $window [lindex $names 1]] {
        lappend points "+ [format %.6e $t] [format %.6e $v]"
    }
    set times [dict get $window [lindex $names 0]]
    set count [llength $times]
    if {$count < 2} {
        error "the window to play back holds $count points"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    trimmed::init $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* window played back"
    puts $channel "vant ant 0 pwl("
    puts $channel [join $points \n]
    puts $channel "+ )"
    puts $channel [format ".tran %.9e %.9e %.9e" $step [lindex $times end] [lindex $times 0]]
    puts $channel ".include benches/spectrum_measure.spice"
    puts $channel ".end"
    close $channel
    return [trimmed::run $folder]
}

# Peak of one code at the search conditions, as a list of the peak that steers the search and
# the peak measured. A code whose burst is missing or broken steers as infinitely fast, so
# that the search moves to lower codes: pulses too narrow for the combiner and driver are what
# breaks a burst at the trim conditions. A missing burst measures as infinite too.
proc trimmed::peak {work code} {
    set probe [trimmed::probe $work $code]
    if {$probe eq ""} {
        puts [format "trim search: code %d sends no burst" $code]
        return {Inf Inf}
    }
    set window [dict get $probe window]
    set names [dict get $window names]
    set verdict [burst::judge_window [dict get $window [lindex $names 0]] \
        [dict get $window [lindex $names 1]] 1]
    set peak [burst::figure [dict get $probe log] peak_ghz]
    if {![trimmed::clean $verdict]} {
        puts [format "trim search: code %d sends a broken burst (%d cycles, peak %.3f GHz)" \
            $code [dict get $verdict cycles] $peak]
        return [list Inf $peak]
    }
    puts [format "trim search: code %d peaks at %.3f GHz" $code $peak]
    return [list $peak $peak]
}

# Simulate one code at the search conditions and return its window and log, or nothing when
# ANT stays quiet. Each code is a run of its own from t = 0, so TRIM never changes while PD is
# low.
proc trimmed::probe {work code} {
    variable search_deck
    variable search_lines
    set folder [file join $work search_$code]
    set log [trimmed::simulate $folder "trim search, code $code" \
        [concat $search_lines [list ".param trim=$code"]] [trimmed::body $search_deck]]
    set window [burst::read_table [file join $folder window.dat]]
    if {![burst::check_window $window]} {
        return ""
    }
    return [dict create window $window log $log]
}

# Pick the code whose spectral peak is nearest the target. The peak rises with the code, so a
# walk from the start code toward the target, until the peak passes it, has simulated both
# codes beside the target when it ends, and the start code changes only the number of
# simulations. Starting where the process landed takes two, where a binary search over eight
# codes takes three or four.
# A broken code steers as infinitely fast and so turns the walk down. When every code
# simulated sends a broken burst, the one nearest the target is taken all the same, so that
# the row deck runs and its own figures fail instead of the bench.
proc trimmed::search {work} {
    variable codes
    variable start_codes
    variable start_default
    variable target_ghz
    set peaks [dict create]
    set measured [dict create]
    set code $start_default
    if {[info exists ::env(SIGNOFF_PROCESS)] && [dict exists $start_codes $::env(SIGNOFF_PROCESS)]} {
        set code [dict get $start_codes $::env(SIGNOFF_PROCESS)]
    }
    set direction 0
    while {$code >= [lindex $codes 0] && $code <= [lindex $codes end]} {
        lassign [trimmed::peak $work $code] steer peak
        dict set peaks $code $steer
        dict set measured $code $peak
        set way [expr {$steer >= $target_ghz ? -1 : 1}]
        if {$direction != 0 && $way != $direction} {
            break
        }
        set direction $way
        incr code $direction
    }
    if {[catch {trimmed::nearest $peaks} result]} {
        set result [trimmed::nearest $measured]
        puts [format "trim search: no code simulated sends a clean burst, broken code %d taken" \
            [dict get $result trim_code]]
    }
    return $result
}

# Nearest code of those simulated. Codes that read infinitely fast are never chosen.
proc trimmed::nearest {peaks} {
    variable target_ghz
    set best ""
    foreach code [lsort -integer [dict keys $peaks]] {
        set peak [dict get $peaks $code]
        if {$peak == Inf} {
            continue
        }
        set distance [expr {abs($peak - $target_ghz)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no code simulated sends a burst"
    }
    return [dict create trim_code $best trim_peak_ghz [dict get $peaks $best]]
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

# Codes that fail the sweep: no clean three-cycle burst, or a peak no higher than the code
# below. verdicts holds 1 for a clean burst of each code.
proc trimmed::broken_codes {peaks verdicts} {
    set broken 0
    set previous ""
    foreach code [lsort -integer [dict keys $peaks]] {
        set peak [dict get $peaks $code]
        if {![dict get $verdicts $code] || ($previous ne "" && $peak <= $previous)} {
            incr broken
        }
        set previous $peak
    }
    return $broken
}

# A clean burst has exactly three cycles, each half period within 50% to 150% of their mean.
# The mean stands in for the nominal half period because the codes span the whole trim range.
proc trimmed::clean {verdict} {
    set halves [dict get $verdict halves]
    if {[dict get $verdict cycles] != $burst::cycles_per_one || [llength $halves] == 0} {
        return 0
    }
    set mean [expr {[tcl::mathop::+ {*}$halves] / double([llength $halves])}]
    foreach half $halves {
        if {$half < 0.5 * $mean || $half > 1.5 * $mean} {
            return 0
        }
    }
    return 1
}

# Simulate every code at the search conditions and judge each burst
proc trimmed::sweep {work} {
    variable codes
    set peaks [dict create]
    set verdicts [dict create]
    foreach code $codes {
        set probe [trimmed::probe $work $code]
        if {$probe eq ""} {
            puts [format "trim sweep: code %d sends no burst" $code]
            dict set peaks $code 0.0
            dict set verdicts $code 0
            continue
        }
        set window [dict get $probe window]
        set peak [burst::figure [dict get $probe log] peak_ghz]
        set names [dict get $window names]
        set verdict [burst::judge_window [dict get $window [lindex $names 0]] \
            [dict get $window [lindex $names 1]] 1]
        set clean [trimmed::clean $verdict]
        dict set peaks $code $peak
        dict set verdicts $code $clean
        puts [format "trim sweep: code %d peaks at %.3f GHz, %d cycles, %s" $code $peak \
            [dict get $verdict cycles] [expr {$clean ? "clean" : "broken"}]]
    }
    # Choose among the clean codes, as the search does
    set usable [dict filter $peaks script {code peak} {dict get $verdicts $code}]
    if {[dict size $usable] == 0} {
        error "no code of the sweep sends a clean burst"
    }
    set figures [trimmed::nearest $usable]
    set figures [dict merge $figures [trimmed::sweep_figures $peaks]]
    dict set figures broken_codes [trimmed::broken_codes $peaks $verdicts]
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

# Judge the row deck's output. trim holds the search's figures, for the drift of the peak.
proc trimmed::analyse {folder analysis {trim {}}} {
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
            set window [burst::read_table [file join $folder window.dat]]
            if {![burst::check_window $window]} {
                error "the spectrum window holds no burst"
            }

            # Take the deck's own spectral figures, which forward has reported
            set peak [dict get [burst::spectral [trimmed::slurp [file join $folder run.log]]] peak_ghz]

            # Judge the burst's cycles as the bit benches do
            set names [dict get $window names]
            set verdict [burst::judge_window [dict get $window [lindex $names 0]] \
                [dict get $window [lindex $names 1]] 1]
            set figures [dict create burst_bad_cycles [dict get $verdict bad]]

            # Drift of the peak from its value at the search conditions
            if {[dict exists $trim trim_peak_ghz]} {
                set reference [dict get $trim trim_peak_ghz]
                if {$reference <= 0} {
                    error "the chosen code sent no burst at the search conditions"
                }
                dict set figures drift_pct [expr {100.0 * abs($peak / $reference - 1.0)}]
            }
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
                # Count only zeros that sent something from the last bit sampled before release
                # on: a stale bit launched after release. Bits sampled earlier belong to the
                # wake before sleep, whose last one may still launch after PD rises.
                set stale [burst::read_table [file join $folder stale_$phase.dat]]
                set stale_pd [dict get [burst::roles $stale] pd]
                set release [lindex [burst::crossings [dict get $stale [lindex [dict get $stale names] 0]] \
                    $stale_pd [expr {[tcl::mathfunc::max {*}$stale_pd] / 2.0}] fall] end]
                if {$release eq ""} {
                    error "PD is never released in stale_$phase.dat"
                }
                set bits [burst::judge_bits $stale]
                foreach bit $bits next [lrange $bits 1 end] {
                    if {$next ne "" && [dict get $next sample] < $release} {
                        continue
                    }
                    if {![dict get $bit expected] && ![dict get $bit ok]} {
                        incr stale_errors
                    }
                }
            }
            set figures [dict create first_pulse_ns $latest wake_bit_errors $wake_errors \
                stale_bit_errors $stale_errors]
        }
        {^entry$} {
            set entries [burst::judge_entry [burst::read_table [file join $folder entry.dat]]]
            set sleep [burst::read_table [file join $folder sleep.dat]]
            set sleep_times [dict get $sleep [lindex [dict get $sleep names] 0]]
            set sleep_values [dict get $sleep [lindex [dict get $sleep names] 1]]
            set sleep_rises [burst::crossings $sleep_times $sleep_values \
                [expr {[tcl::mathfunc::max {*}$sleep_values] / 2.0}] rise]

            # Judge each entry and check that SLEEP followed, so that the entry was tested
            set cut 0
            set clean 0
            set vpp_min Inf
            set half_error 0.0
            set sleep_delay 0.0
            foreach entry $entries {
                set rise [burst::next_after $sleep_rises [dict get $entry entry]]
                if {$rise eq "" || $rise > [dict get $entry release]} {
                    error [format "SLEEP never rose after PD rose at %.2f ns, so that entry was not tested" \
                        [expr {1e9 * [dict get $entry entry]}]]
                }
                set delay [expr {1e9 * ($rise - [dict get $entry entry])}]
                puts [format "entry %.1f ns after a launching edge: %d clean, %d absent, %d cut, SLEEP %.2f ns after PD" \
                    [dict get $entry phase_ns] [dict get $entry clean] [dict get $entry absent] \
                    [dict get $entry cut] $delay]
                incr cut [dict get $entry cut]
                incr clean [dict get $entry clean]
                set vpp_min [expr {min($vpp_min, [dict get $entry vpp_min])}]
                if {[dict exists $entry half_error_max_pct]} {
                    set half_error [expr {max($half_error, [dict get $entry half_error_max_pct])}]
                }
                set sleep_delay [expr {max($sleep_delay, $delay)}]
            }
            if {$clean + $cut == 0} {
                error "no burst after any rise of PD, so no entry met a burst"
            }
            set figures [dict create cut_bursts $cut entry_bursts $clean entries [llength $entries] \
                entry_half_error_max_pct $half_error sleep_delay_max_ns $sleep_delay]
            if {$clean > 0} {
                dict set figures entry_vpp_min_mv [expr {1000.0 * $vpp_min}]
            }
        }
        default {
            error "unknown analysis '$analysis'"
        }
    }
    burst::report $figures
    return $figures
}

# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR come from signoff, or from the Makefile
# for the project's own runs. --sweep simulates every code at the search conditions and runs
# no row deck. --code N runs the row deck with a code searched once for many runs, which only
# the project's own sample runs use.
proc trimmed::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh benches/trimmed.tcl DECK ?--code N? ?bits=N|spectrum|wakeup|entry ...? | --sweep"
    }
    set work [file normalize [trimmed::need_env SIGNOFF_DIR]]
    if {$arguments eq "--sweep"} {
        set figures [trimmed::sweep $work]
        puts [format "trim sweep: code %d nearest the target" [dict get $figures trim_code]]
        burst::report $figures
        return
    }
    set analyses [lassign $arguments deck]
    set body [trimmed::body $deck]

    # Search the code at the corner's process, unless it is given
    set given [lsearch -exact $analyses --code]
    if {$given >= 0} {
        set code [lindex $analyses [expr {$given + 1}]]
        if {![string is integer -strict $code]} {
            error "--code needs a trim code"
        }
        set analyses [lreplace $analyses $given [expr {$given + 1}]]
        set trim [dict create trim_code $code]
        puts [format "trim code %d given" $code]
    } else {
        set trim [trimmed::search $work]
        set code [dict get $trim trim_code]
        puts [format "trim search: code %d chosen" $code]
    }

    # Run the row's deck at the corner's own supply and temperature
    set folder [file join $work row]
    set log [trimmed::simulate $folder "$deck with trim code $code" [list ".param trim=$code"] $body]
    trimmed::forward $log
    foreach analysis $analyses {
        trimmed::analyse $folder $analysis $trim
    }
    burst::report $trim
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trimmed::main $argv} message]} {
        puts stderr "trimmed: $message"
        exit 1
    }
}
