# Burst measurements at ANT

namespace eval burst {
    # Lobe hysteresis at ANT: a third of the amplitude at the swing limit (150 mV peak to peak),
    # or a quarter of the window's own peak where that is larger, so that the driver's small
    # feedthrough step ahead of a strong burst is not taken for a cycle
    variable threshold 0.025
    variable threshold_share 0.25
    # Half period of the 4.0 GHz carrier
    variable half_nominal 125e-12
    variable cycles_per_one 3
    # Quiet margin at each end of a spectrum window, as a share of the window
    variable quiet_share 0.02
    # Figures of the spectrum deck, each printed once
    variable spectral_figures {peak_ghz bw10_mhz below_960mhz_db margin_0960_1610_db
        margin_1610_1990_db margin_1990_3100_db margin_above_10600_db}
}

# Read a wrdata table (wr_singlescale, wr_vecnames) into a dict of column name to numbers.
# Anything it cannot read in full is an error, so a missing, garbled or truncated waveform
# never yields a figure.
proc burst::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, too few for a waveform"
    }

    # Check the header
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header line of vector names"
    }
    foreach name $names {
        set column($name) {}
    }

    # Check each row
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "$path line $row has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }

    # Check the scale
    set scale [lindex $names 0]
    set previous -Inf
    foreach value $column($scale) {
        if {$value < $previous} {
            error "$path: $scale runs backwards at $value"
        }
        set previous $value
    }

    set table [dict create names $names]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Times where a signal crosses a level in one direction, interpolated
proc burst::crossings {times values level direction} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# Value of a signal at a time, interpolated
proc burst::value_at {times values time} {
    set index [burst::first_index $times $time]
    if {$index <= 0} {
        return [lindex $values 0]
    }
    set t1 [lindex $times $index]
    set t0 [lindex $times [expr {$index - 1}]]
    set v1 [lindex $values $index]
    set v0 [lindex $values [expr {$index - 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Index of the first sample at or after a time (binary search)
proc burst::first_index {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Lobes of ANT in one window: count of each polarity, the first polarity,
# the zero crossings between lobes of opposite sign, peak to peak
proc burst::lobes {times values} {
    variable threshold
    variable threshold_share
    set peak 0.0
    foreach v $values {
        set peak [expr {max($peak, abs($v))}]
    }
    set level [expr {max($threshold, $threshold_share * $peak)}]
    set state 0
    set positive 0
    set negative 0
    set first 0
    set zeros {}
    set last_zero ""
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set high -Inf
    set low Inf
    foreach t $times v $values {
        if {$v > $high} { set high $v }
        if {$v < $low} { set low $v }

        # Remember the last zero crossing
        if {($v0 < 0 && $v >= 0) || ($v0 > 0 && $v <= 0)} {
            if {$v != $v0} {
                set last_zero [expr {$t0 + (0 - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }

        # Enter a lobe past the threshold of the other sign
        if {$v > $level && $state != 1} {
            if {$state == -1 && $last_zero ne ""} { lappend zeros $last_zero }
            set state 1
            incr positive
            if {$first == 0} { set first 1 }
        } elseif {$v < -$level && $state != -1} {
            if {$state == 1 && $last_zero ne ""} { lappend zeros $last_zero }
            set state -1
            incr negative
            if {$first == 0} { set first -1 }
        }
        set t0 $t
        set v0 $v
    }
    return [dict create positive $positive negative $negative first $first \
        zeros $zeros vpp [expr {$high - $low}]]
}

# Judge one window: cycles, half periods out of range, and the verdict
proc burst::judge_window {times values expected} {
    variable half_nominal
    variable cycles_per_one
    set lobes [burst::lobes $times $values]
    set positive [dict get $lobes positive]
    set negative [dict get $lobes negative]

    # Count cycles by the polarity that leads
    if {[dict get $lobes first] >= 0} {
        set cycles $positive
    } else {
        set cycles $negative
    }
    if {abs($positive - $negative) > 1} {
        set cycles [expr {max($positive, $negative)}]
    }

    # Check every half period against 50% to 150% of nominal
    set bad_halves 0
    set halves {}
    set zeros [dict get $lobes zeros]
    foreach a [lrange $zeros 0 end-1] b [lrange $zeros 1 end] {
        set half [expr {$b - $a}]
        lappend halves $half
        if {$half < 0.5 * $half_nominal || $half > 1.5 * $half_nominal} {
            incr bad_halves
        }
    }

    set wanted [expr {$expected ? $cycles_per_one : 0}]
    set bad [expr {abs($cycles - $wanted) + $bad_halves}]
    return [dict create expected $expected cycles $cycles bad $bad \
        halves $halves vpp [dict get $lobes vpp] ok [expr {$bad == 0}]]
}

# Cut a window [start, stop) out of a waveform
proc burst::window {times values start stop} {
    set first [burst::first_index $times $start]
    set last [expr {[burst::first_index $times $stop] - 1}]
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Vectors of a bit table by role. The columns after time must be CLK, DATA, PD and ANT in
# that order, whatever the bench calls its nodes.
proc burst::roles {table} {
    set names [dict get $table names]
    set roles {time clk data pd ant}
    if {[llength $names] != [llength $roles]} {
        error "bit table has columns '$names', not time, clk, data, pd and ant"
    }
    set result {}
    foreach role $roles name $names {
        if {[string first $role [string tolower $name]] < 0} {
            error "bit table column '$name' stands where $role belongs"
        }
        dict set result $role [dict get $table $name]
    }
    return $result
}

# Judge every whole bit of a waveform with time, CLK, DATA, PD and ANT.
# The launcher samples DATA on the falling clock edge and launches on the next rising edge,
# so bit k's burst must lie in the clock's high half that follows, and the low half after it
# must be quiet (a burst there answers the falling edge). A bit counts as a one when DATA is
# high and PD is low at its sampling edge.
proc burst::judge_bits {table} {
    set signals [burst::roles $table]
    set times [dict get $signals time]
    set clock [dict get $signals clk]
    set data [dict get $signals data]
    set sleep [dict get $signals pd]
    set antenna [dict get $signals ant]

    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 0.5} {
        error "clock swings [format %.3f [expr {$high - $low}]] V, too little to find its edges"
    }
    set middle [expr {($high + $low) / 2.0}]
    set falls [burst::crossings $times $clock $middle fall]
    set rises [burst::crossings $times $clock $middle rise]

    set bits {}
    foreach fall $falls {
        # Find the launching rising edge, the falling edge after it and the next rising edge
        set launch [burst::next_after $rises $fall]
        set turn [burst::next_after $falls $launch]
        set next [burst::next_after $rises $turn]
        if {$next eq ""} {
            break
        }
        set bit [expr {[burst::value_at $times $data $fall] > $middle &&
                       [burst::value_at $times $sleep $fall] < $middle}]
        lassign [burst::window $times $antenna $launch $turn] high_times high_values
        lassign [burst::window $times $antenna $turn $next] low_times low_values
        if {[llength $high_times] < 2 || [llength $low_times] < 2} {
            error "no samples between [format %.3e $launch] and [format %.3e $next] s"
        }
        set verdict [burst::judge_window $high_times $high_values $bit]
        set quiet [burst::judge_window $low_times $low_values 0]
        dict set verdict bad [expr {[dict get $verdict bad] + [dict get $quiet bad]}]
        dict set verdict ok [expr {[dict get $verdict ok] && [dict get $quiet ok]}]
        dict set verdict late_cycles [dict get $quiet cycles]
        dict set verdict sample $fall
        dict set verdict start $launch
        lappend bits $verdict
    }
    return $bits
}

# Judge every clock period at ANT from the one in which PD rises until the release after it,
# or the end of the waveform. A period is clean when its high half holds three good cycles and
# its low half is quiet, absent when both halves are quiet, and cut otherwise. Returns one dict
# for each rise of PD.
proc burst::judge_entry {table} {
    variable half_nominal
    set signals [burst::roles $table]
    set times [dict get $signals time]
    set clock [dict get $signals clk]
    set sleep [dict get $signals pd]
    set antenna [dict get $signals ant]

    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    if {$high - $low < 0.5} {
        error "clock swings [format %.3f [expr {$high - $low}]] V, too little to find its edges"
    }
    set middle [expr {($high + $low) / 2.0}]
    set rises [burst::crossings $times $clock $middle rise]
    set falls [burst::crossings $times $clock $middle fall]
    set entries [burst::crossings $times $sleep $middle rise]
    set releases [burst::crossings $times $sleep $middle fall]
    if {[llength $entries] == 0} {
        error "PD never rises in this waveform"
    }

    set results {}
    foreach entry $entries {
        set release [burst::next_after $releases $entry]
        if {$release eq ""} {
            set release [lindex $times end]
        }
        set clean 0
        set absent 0
        set cut 0
        set vpp_min Inf
        set halves {}
        set launch_before [lindex $rises 0]
        foreach rise $rises {
            if {$rise <= $entry} {
                set launch_before $rise
            }
        }
        foreach rise $rises {
            set turn [burst::next_after $falls $rise]
            set next [burst::next_after $rises $rise]
            if {$next eq "" || $turn eq "" || $next <= $entry || $rise >= $release} {
                continue
            }
            lassign [burst::window $times $antenna $rise $turn] high_times high_values
            lassign [burst::window $times $antenna $turn $next] low_times low_values
            if {[llength $high_times] < 2 || [llength $low_times] < 2} {
                error "no samples between [format %.3e $rise] and [format %.3e $next] s"
            }
            set one [burst::judge_window $high_times $high_values 1]
            set none [burst::judge_window $high_times $high_values 0]
            set quiet [burst::judge_window $low_times $low_values 0]
            if {[dict get $one ok] && [dict get $quiet ok]} {
                incr clean
                set vpp_min [expr {min($vpp_min, [dict get $one vpp])}]
                lappend halves {*}[dict get $one halves]
            } elseif {[dict get $none ok] && [dict get $quiet ok]} {
                incr absent
            } else {
                incr cut
            }
        }
        set result [dict create entry $entry release $release \
            phase_ns [expr {1e9 * ($entry - $launch_before)}] \
            clean $clean absent $absent cut $cut vpp_min $vpp_min]
        if {[llength $halves] > 0} {
            set worst 0.0
            foreach half $halves {
                set worst [expr {max($worst, abs($half / $half_nominal - 1.0))}]
            }
            dict set result half_error_max_pct [expr {100.0 * $worst}]
        }
        lappend results $result
    }
    return $results
}

# First time in a sorted list after a time, or nothing
proc burst::next_after {times time} {
    if {$time eq ""} {
        return ""
    }
    foreach t $times {
        if {$t > $time} {
            return $t
        }
    }
    return ""
}

# Sum the verdicts of many bits into figures
proc burst::summary {bits} {
    variable half_nominal
    set errors 0
    set bad 0
    set ones 0
    set vpp_min Inf
    set halves {}
    foreach bit $bits {
        if {![dict get $bit ok]} { incr errors }
        incr bad [dict get $bit bad]
        if {[dict get $bit expected]} {
            incr ones
            set vpp_min [expr {min($vpp_min, [dict get $bit vpp])}]
            lappend halves {*}[dict get $bit halves]
        }
    }
    set result [dict create bits [llength $bits] ones $ones bit_errors $errors bad_cycles $bad]
    if {$ones > 0} {
        dict set result vpp_min_mv [expr {1000.0 * $vpp_min}]
    }
    if {[llength $halves] > 0} {
        set mean [expr {[tcl::mathop::+ {*}$halves] / double([llength $halves])}]
        dict set result cycle_ghz [expr {1e-9 / (2.0 * $mean)}]

        # Largest distance of a half period from nominal, the margin of the cycle test
        set worst 0.0
        foreach half $halves {
            set worst [expr {max($worst, abs($half / $half_nominal - 1.0))}]
        }
        dict set result half_error_max_pct [expr {100.0 * $worst}]
    }
    return $result
}

# Release of PD (falling through mid supply) to the first burst after it that passes the
# cycle and swing tests; a bit judged bad on the way is counted, and a waveform with no good
# burst gives the whole span after release, a failing figure.
proc burst::first_pulse {table vpp_least} {
    variable threshold
    set signals [burst::roles $table]
    set times [dict get $signals time]
    set sleep [dict get $signals pd]
    set antenna [dict get $signals ant]
    set high [tcl::mathfunc::max {*}$sleep]
    set releases [burst::crossings $times $sleep [expr {$high / 2.0}] fall]
    if {[llength $releases] == 0} {
        error "PD is never released in this waveform"
    }
    set release [lindex $releases end]

    set errors 0
    foreach bit [burst::judge_bits $table] {
        if {![dict get $bit ok]} {
            incr errors
        }
        if {[dict get $bit start] < $release || ![dict get $bit expected]} {
            continue
        }
        if {![dict get $bit ok] || [dict get $bit vpp] < $vpp_least} {
            continue
        }

        # Take the arrival where ANT first leaves the quiet band
        lassign [burst::window $times $antenna [dict get $bit start] Inf] window_times window_values
        foreach t $window_times v $window_values {
            if {abs($v) > $threshold} {
                return [dict create first_pulse_ns [expr {1e9 * ($t - $release)}] \
                    bit_errors $errors found 1]
            }
        }
    }
    return [dict create first_pulse_ns [expr {1e9 * ([lindex $times end] - $release)}] \
        bit_errors $errors found 0]
}

# Figure that a deck printed as "name = value". A figure printed no time or twice, or not as a
# number, is an error.
proc burst::figure {log name} {
    set values [regexp -all -inline -line "^\\s*$name\\s+=\\s+(\\S+)\\s*\$" $log]
    if {[llength $values] == 0} {
        error "the deck printed no $name"
    }
    if {[llength $values] > 2} {
        error "the deck printed $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "the deck printed $name as '$value', not a number"
    }
    return $value
}

# Spectral figures that benches/spectrum_measure.spice measured in ngspice, from its log
proc burst::spectral {log} {
    variable spectral_figures
    set figures [dict create]
    foreach name $spectral_figures {
        dict set figures $name [burst::figure $log $name]
    }
    return $figures
}

# Refuse a spectrum window that cuts a burst; return 1 when it holds a burst, 0 when quiet
proc burst::check_window {table} {
    variable threshold
    variable quiet_share
    set names [dict get $table names]
    if {[llength $names] != 2 || [string first ant [lindex $names 1]] < 0} {
        error "spectrum window table has columns '$names', not time and ant"
    }
    set times [dict get $table [lindex $names 0]]
    set antenna [dict get $table [lindex $names 1]]
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set quiet [expr {$quiet_share * $span}]
    set loud 0
    foreach t $times v $antenna {
        set edge [expr {$t - $start < $quiet || [lindex $times end] - $t < $quiet}]
        if {abs($v) > $threshold} {
            if {$edge} {
                error "ANT is not quiet at the edge of the spectrum window (t = [format %.3e $t] s), so the burst is cut"
            }
            set loud 1
        }
    }
    return $loud
}

# Print a dict of figures as name = number
proc burst::report {figures {names {}}} {
    if {$names eq ""} {
        set names [dict keys $figures]
    }
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        }
    }
}
