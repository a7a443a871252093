# Tests of the burst measurements and the trim search's peak reading

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches burst.tcl]
source [file join $root benches trimmed.tcl]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

# Write a table in wrdata's layout
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
    return $path
}

# Synthetic bit waveform: 100 MHz clock rising at 0, DATA changing 0.3 ns after each rising
# edge, and for each burst a sine of the given cycles 0.5 ns after its launching edge.
# launches is a list of {bit_period cycles frequency amplitude ?delay?}, the delay from the
# launching edge 0.5 ns unless given.
proc bit_waveform {path bits launches {pd_release 0}} {
    set period 10e-9
    set step 5e-12
    set stop [expr {([llength $bits] + 1) * $period + 2e-9}]
    set rows {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t, $period)}]
        set clock [expr {$phase < 5e-9 ? 1.8 : 0.0}]
        set index [expr {int(floor(($t - 0.3e-9) / $period))}]
        set data [expr {$index >= 0 && $index < [llength $bits] && [lindex $bits $index] ? 1.8 : 0.0}]
        set sleep [expr {$t < $pd_release ? 1.8 : 0.0}]
        set antenna 0.0
        foreach launch $launches {
            lassign [concat $launch 0.5e-9] bit cycles frequency amplitude delay
            set start [expr {($bit + 1) * $period + $delay}]
            set age [expr {$t - $start}]
            if {$age >= 0 && $age < $cycles / $frequency} {
                set antenna [expr {$antenna + $amplitude * sin(2 * acos(-1) * $frequency * $age)}]
            }
        }
        lappend rows [list $t $clock $data $sleep $antenna]
    }
    write_table $path {time v(clk) v(data) v(pd) v(ant)} $rows
}

# Bursts for every one of a pattern, launched from the bit sampled at its falling edge
proc good_launches {bits {frequency 4e9} {amplitude 0.2}} {
    set launches {}
    set index 0
    foreach bit $bits {
        if {$bit} {
            lappend launches [list $index 3 $frequency $amplitude]
        }
        incr index
    }
    return $launches
}

set pattern {0 1 1 0 1 0 0 1 1 1 0}

test bits-good {three 4 GHz cycles for each one and none for a zero} -body {
    set path [bit_waveform $scratch/good.dat $pattern [good_launches $pattern]]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    list [dict get $figures bits] [dict get $figures bit_errors] \
        [format %.2f [dict get $figures cycle_ghz]] [expr {abs([dict get $figures vpp_min_mv] - 400) < 5}]
} -result {11 0 4.00 1}

test bits-half-rate {2 GHz cycles break the half-period test} -body {
    set path [bit_waveform $scratch/half.dat $pattern [good_launches $pattern 2e9]]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    expr {[dict get $figures bit_errors] == 6}
} -result 1

test bits-double-rate {8.5 GHz cycles break the half-period test} -body {
    set path [bit_waveform $scratch/double.dat $pattern [good_launches $pattern 8.5e9]]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    expr {[dict get $figures bit_errors] == 6}
} -result 1

test bits-swapped-edge {bursts of the bit sampled at the rising edge are caught} -body {
    # A rising-edge sampler sees each bit one period late
    set late [linsert [lrange $pattern 0 end-1] 0 0]
    set path [bit_waveform $scratch/swapped.dat $pattern [good_launches $late]]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    expr {[dict get $figures bit_errors] > 0}
} -result 1

test bits-falling-edge {bursts that answer the falling clock edge are caught} -body {
    set launches [lmap launch [good_launches $pattern] {concat $launch 5.5e-9}]
    set path [bit_waveform $scratch/falling.dat $pattern $launches]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    list [dict get $figures bit_errors] [dict get $figures bad_cycles]
} -result {6 36}

test bits-feedthrough-step {a small step of the other sign ahead of a strong burst is no cycle} -body {
    # A 30 mV blip 50 ps long just before each burst
    set launches {}
    foreach launch [good_launches $pattern] {
        lappend launches [list [lindex $launch 0] 0.5 10e9 -0.03 0.45e-9] $launch
    }
    set path [bit_waveform $scratch/blip.dat $pattern $launches]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    dict get $figures bit_errors
} -result 0

test bits-missing-cycle {a two-cycle burst is one bad cycle} -body {
    set launches [good_launches $pattern]
    lset launches 1 1 2
    set path [bit_waveform $scratch/missing.dat $pattern $launches]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    list [dict get $figures bit_errors] [dict get $figures bad_cycles]
} -result {1 1}

test bits-merged-cycle {a burst whose middle pulses merge is caught} -body {
    # Two cycles of half the rate span the time of three and a bit
    set launches [good_launches $pattern]
    lset launches 2 [list [lindex $launches 2 0] 2 2.6e9 0.2]
    set path [bit_waveform $scratch/merged.dat $pattern $launches]
    set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
    expr {[dict get $figures bit_errors] == 1 && [dict get $figures bad_cycles] >= 1}
} -result 1

test vpp-least-either-order {the smallest swing is found first or last} -body {
    set bits {1 1}
    set first [bit_waveform $scratch/small_first.dat $bits {{0 3 4e9 0.1} {1 3 4e9 0.2}}]
    set last [bit_waveform $scratch/small_last.dat $bits {{0 3 4e9 0.2} {1 3 4e9 0.1}}]
    lmap path [list $first $last] {
        set vpp [dict get [burst::summary [burst::judge_bits [burst::read_table $path]]] vpp_min_mv]
        expr {abs($vpp - 200) < 5}
    }
} -result {1 1}

test first-pulse-later-phase {the later release phase is reported in either order} -body {
    set bits {1 1 1 1 1}
    set early [bit_waveform $scratch/early.dat $bits [good_launches {0 0 1 1 1}] 21e-9]
    set late [bit_waveform $scratch/late.dat $bits [good_launches {0 0 0 1 1}] 25.5e-9]
    set results {}
    foreach {a b} [list $early $late $late $early] {
        set folder [file join $scratch wake_[llength $results]]
        file mkdir $folder
        file copy -force $a [file join $folder wake_early.dat]
        file copy -force $b [file join $folder wake_late.dat]
        file copy -force $a [file join $folder stale_early.dat]
        file copy -force $b [file join $folder stale_late.dat]
        set figures [trimmed::analyse $folder wakeup]
        lappend results [format %.1f [dict get $figures first_pulse_ns]]
    }
    set results
} -result {15.0 15.0}

test stale-launch {a burst for a zero after release counts as stale, a bad one does not} -body {
    set bits {1 0 1 1}
    set folder [file join $scratch stale]
    file mkdir $folder
    set good [bit_waveform $scratch/stale_good.dat $bits [good_launches $bits] 5e-9]
    foreach phase {early late} {
        file copy -force $good [file join $folder wake_$phase.dat]
    }
    # A burst for the zero in bit 1, and a two-cycle burst for the one in bit 2
    bit_waveform [file join $folder stale_early.dat] $bits {{0 3 4e9 0.2} {1 3 4e9 0.2} {2 2 4e9 0.2} {3 3 4e9 0.2}} 5e-9
    file copy -force $good [file join $folder stale_late.dat]
    dict get [trimmed::analyse $folder wakeup] stale_bit_errors
} -result 1

# Bit waveform with PD high over the given intervals, each a list of start and stop
proc entry_waveform {path bits launches intervals} {
    bit_waveform $path $bits $launches
    set table [burst::read_table $path]
    set names [dict get $table names]
    set rows {}
    foreach t [dict get $table time] clock [dict get $table v(clk)] data [dict get $table v(data)] \
        antenna [dict get $table v(ant)] {
        set sleep 0.0
        foreach interval $intervals {
            lassign $interval start stop
            if {$t >= $start && $t < $stop} {
                set sleep 1.8
            }
        }
        lappend rows [list $t $clock $data $sleep $antenna]
    }
    write_table $path $names $rows
}

test stale-entry-burst {a burst sent after PD rises is no stale bit, a burst for a zero after release is} -body {
    set bits {1 1 1 0 0 0}
    set folder [file join $scratch stale_entry]
    file mkdir $folder
    set good [bit_waveform $scratch/stale_entry_good.dat {1 1 1} [good_launches {0 1 1}] 5e-9]
    foreach phase {early late} {
        file copy -force $good [file join $folder wake_$phase.dat]
    }
    # PD rises after the launch of bit 1, bit 2 is still sent, and bit 4 sends a stale burst
    entry_waveform [file join $folder stale_early.dat] $bits \
        {{0 3 4e9 0.2} {1 3 4e9 0.2} {2 3 4e9 0.2} {4 3 4e9 0.2}} {{21.1e-9 44e-9}}
    entry_waveform [file join $folder stale_late.dat] $bits \
        {{0 3 4e9 0.2} {1 3 4e9 0.2} {2 3 4e9 0.2}} {{21.1e-9 44e-9}}
    dict get [trimmed::analyse $folder wakeup] stale_bit_errors
} -result 1

test entry-clean {whole or absent bursts after PD rises count no cut, and the phase reads right} -body {
    set path [file join $scratch entry_clean.dat]
    entry_waveform $path {1 1 1 1 1 1 1} {{2 3 4e9 0.2} {3 3 4e9 0.2}} {{30.3e-9 61e-9}}
    set entry [lindex [burst::judge_entry [burst::read_table $path]] 0]
    list [dict get $entry clean] [dict get $entry cut] [dict get $entry absent] \
        [format %.1f [dict get $entry phase_ns]] [expr {abs(1000 * [dict get $entry vpp_min] - 400) < 5}]
} -result {2 0 2 0.3 1}

test entry-cut {a burst cut short and one in the low half of CLK are cut, each entry apart} -body {
    set path [file join $scratch entry_cut.dat]
    entry_waveform $path {1 1 1 1 1 1 1 1} \
        {{1 3 4e9 0.2} {2 2 4e9 0.2} {3 3 4e9 0.2 5.5e-9} {6 3 4e9 0.2}} {{20.3e-9 55e-9} {69.7e-9 90e-9}}
    lmap entry [burst::judge_entry [burst::read_table $path]] {
        list [dict get $entry clean] [dict get $entry cut] [format %.1f [dict get $entry phase_ns]]
    }
} -result {{1 2 0.3} {1 0 9.7}}

test entry-no-rise {a waveform in which PD never rises is refused} -body {
    set path [bit_waveform $scratch/entry_none.dat {1 1 1} [good_launches {1 1 1}] 5e-9]
    burst::judge_entry [burst::read_table $path]
} -returnCodes error -match glob -result {PD never rises*}

test first-pulse-none {no good burst gives the whole span, a failing figure} -body {
    set path [bit_waveform $scratch/none.dat {1 1 1} {{2 2 4e9 0.2}} 5e-9]
    set result [burst::first_pulse [burst::read_table $path] 0.15]
    list [dict get $result found] [expr {[dict get $result first_pulse_ns] > 30}]
} -result {0 1}

# Run a synthetic source through the spectrum deck's own lines and return the log
proc synthetic_spectrum {folder source} {
    file mkdir $folder
    trimmed::init $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* synthetic burst"
    puts $channel $source
    puts $channel "rload ant 0 50"
    # Load the pad as the bench does, so that the truncation error bounds the step
    puts $channel "cpad ant 0 0.1p"
    puts $channel ".option trtol=1"
    puts $channel ".tran 12.20703125p 38n 28n 100p"
    puts $channel ".include benches/spectrum_measure.spice"
    puts $channel ".end"
    close $channel
    return [trimmed::run $folder]
}

# Magnitude in dB of a window's transform at one frequency, padded with zeros, summed here
# independently of ngspice
proc reference_level {times values frequency} {
    set re 0.0
    set im 0.0
    foreach t $times v $values {
        set angle [expr {-2.0 * acos(-1) * $frequency * $t}]
        set re [expr {$re + $v * cos($angle)}]
        set im [expr {$im + $v * sin($angle)}]
    }
    return [expr {20.0 * log10(max(hypot($re, $im), 1e-30))}]
}

test spectrum-synthetic-burst {a 4 GHz three-cycle burst through the spectrum deck reads right} -body {
    set results {}
    foreach frequency {4e9 2e9} {
        set log [synthetic_spectrum [file join $scratch spectrum_$frequency] \
            "bant ant 0 v = (time >= 30n && time < 30n + 3/$frequency) ? 0.2*sin(2*3.141592653589793*$frequency*(time-30n)) : 0"]
        lappend results [format %.2f [dict get [burst::spectral $log] peak_ghz]]
    }
    set results
} -result {3.93 1.97}

test spectrum-bandwidth {the -10 dB band of a three-cycle burst} -body {
    set log [trimmed::slurp [file join $scratch spectrum_4e9 run.log]]
    expr {abs([burst::figure $log bw10_mhz] - 1968) < 20}
} -result 1

test spectrum-bins {the deck's spectrum has 10 MHz bins and reaches 12 GHz} -body {
    set table [burst::read_table [file join $scratch spectrum_4e9 spectrum.dat]]
    set frequencies [dict get $table frequency]
    list [format %.4g [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}]] \
        [format %.4g [lindex $frequencies end]]
} -result {1e+07 1.2e+10}

test spectrum-bands {the level below 960 MHz and each mask margin match a sum done apart} -body {
    # A burst with an uneven envelope, so that every band holds a different level
    set log [synthetic_spectrum [file join $scratch spectrum_bands] \
        "bant ant 0 v = (time >= 30n && time < 30.75n) ? (0.05 + 0.2*(time-30n)/0.75n)*sin(2*3.141592653589793*4e9*(time-30n)) : 0"]
    set window [burst::read_table [file join $scratch spectrum_bands window.dat]]
    set names [dict get $window names]
    set times [dict get $window [lindex $names 0]]
    set values [dict get $window [lindex $names 1]]

    # Sum every 10 MHz bin to 12 GHz and take the highest level of each band
    set levels [dict create]
    for {set k 0} {$k <= 1200} {incr k} {
        dict set levels $k [reference_level $times $values [expr {$k * 10e6}]]
    }
    proc band {levels low high} {
        set top -Inf
        for {set k $low} {$k <= $high} {incr k} {
            set top [expr {max($top, [dict get $levels $k])}]
        }
        return $top
    }
    set peak [band $levels 0 1200]
    set expected [dict create \
        below_960mhz_db [expr {$peak - [band $levels 0 95]}] \
        margin_0960_1610_db [expr {$peak - [band $levels 96 161] - 34}] \
        margin_1610_1990_db [expr {$peak - [band $levels 161 199] - 12}] \
        margin_1990_3100_db [expr {$peak - [band $levels 199 310] - 10}] \
        margin_above_10600_db [expr {$peak - [band $levels 1060 1200] - 10}]]
    set figures [burst::spectral $log]
    set results {}
    dict for {name value} $expected {
        lappend results $name [expr {abs([dict get $figures $name] - $value) < 0.1}]
    }
    set results
} -result {below_960mhz_db 1 margin_0960_1610_db 1 margin_1610_1990_db 1 margin_1990_3100_db 1 margin_above_10600_db 1}

test spectrum-playback {a window played back through the deck reads as the deck read it} -body {
    set window [burst::read_table [file join $scratch spectrum_4e9 window.dat]]
    set log [trimmed::playback [file join $scratch playback] $window]
    set direct [burst::spectral [trimmed::slurp [file join $scratch spectrum_4e9 run.log]]]
    set played [burst::spectral $log]
    list [expr {[dict get $played peak_ghz] == [dict get $direct peak_ghz]}] \
        [expr {abs([dict get $played below_960mhz_db] - [dict get $direct below_960mhz_db]) < 0.1}]
} -result {1 1}

test spectrum-figure-missing {a figure the deck did not print fails} -body {
    burst::spectral "peak_ghz = 4.0\nbw10_mhz = 2000\n"
} -returnCodes error -match glob -result {*printed no below_960mhz_db*}

test spectrum-figure-twice {a figure printed twice fails} -body {
    burst::figure "peak_ghz = 4.0\npeak_ghz = 3.9\n" peak_ghz
} -returnCodes error -match glob -result {*printed peak_ghz 2 times*}

test spectrum-figure-garbled {a figure printed as no number fails} -body {
    burst::figure "peak_ghz = 4.0x\n" peak_ghz
} -returnCodes error -match glob -result {*not a number*}

test spectrum-cut-window {a window that cuts the burst is refused} -body {
    set rows {}
    for {set i 0} {$i < 1000} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend rows [list $t [expr {$i > 990 ? 0.2 * sin(2 * acos(-1) * 4e9 * $t) : 0.0}]]
    }
    burst::check_window [burst::read_table [write_table $scratch/cut.dat {time v(ant)} $rows]]
} -returnCodes error -match glob -result {*not quiet*}

test spectrum-quiet-window {a quiet window is told apart from a burst, and the bench refuses it} -body {
    set rows {}
    for {set i 0} {$i < 1000} {incr i} {
        lappend rows [list [expr {$i * 1e-11}] 0.0]
    }
    set folder [file join $scratch quiet]
    file mkdir $folder
    write_table [file join $folder window.dat] {time v(ant)} $rows
    list [burst::check_window [burst::read_table [file join $folder window.dat]]] \
        [catch {trimmed::analyse $folder spectrum} message] $message
} -result {0 1 {the spectrum window holds no burst}}

test sweep-largest-step {the largest trim step is found wherever it lies} -body {
    set early [trimmed::sweep_figures {0 3.0 1 3.6 2 3.8 3 4.0}]
    set late [trimmed::sweep_figures {0 3.0 1 3.2 2 3.4 3 4.08}]
    list [format %.1f [dict get $early trim_step_max_pct]] [format %.1f [dict get $late trim_step_max_pct]] \
        [format %.2f [dict get $early trim_span]]
} -result {20.0 20.0 1.33}

# Stand-in for the simulated peak of each code, recording the codes asked for. A code's entry
# is its peak, or a broken burst as {Inf measured}.
proc fake_search {peaks} {
    set ::asked {}
    set ::fake_peaks $peaks
    rename ::trimmed::peak ::trimmed::real_peak
    proc ::trimmed::peak {work code} {
        lappend ::asked $code
        set peak [dict get $::fake_peaks $code]
        return [expr {[llength $peak] == 2 ? $peak : [list $peak $peak]}]
    }
    try {
        return [trimmed::search unused]
    } finally {
        rename ::trimmed::peak {}
        rename ::trimmed::real_peak ::trimmed::peak
    }
}

test search-nearest-code {the search finds the nearest code, walking from code 3 and one code past it} -body {
    # Rising peaks with uneven steps, and targets below, between and above them
    set peaks {0 3.00 1 3.25 2 3.40 3 3.70 4 3.95 5 4.30 6 4.50 7 4.90}
    set misses {}
    foreach target {2.5 3.1 3.3 3.6 3.8 4.0 4.1 4.2 4.45 4.6 5.5} {
        set trimmed::target_ghz $target
        set result [fake_search $peaks]
        set best ""
        dict for {code peak} $peaks {
            if {$best eq "" || abs($peak - $target) < abs([dict get $peaks $best] - $target)} {
                set best $code
            }
        }
        if {[dict get $result trim_code] != $best || [llength $::asked] > abs($best - 3) + 2} {
            lappend misses "$target: code [dict get $result trim_code] after $::asked"
        }
    }
    set trimmed::target_ghz 4.0
    set misses
} -result {}

test search-start-code {each process starts where it landed, and the start never changes the code} -body {
    set peaks {0 3.00 1 3.25 2 3.40 3 3.70 4 3.95 5 4.30 6 4.50 7 4.90}
    set firsts {}
    set misses {}
    foreach process {tt ss ff sf} {
        set ::env(SIGNOFF_PROCESS) $process
        foreach target {2.5 3.3 3.8 4.0 4.45 5.5} {
            set trimmed::target_ghz $target
            set code [dict get [fake_search $peaks] trim_code]
            unset ::env(SIGNOFF_PROCESS)
            set plain [dict get [fake_search $peaks] trim_code]
            set ::env(SIGNOFF_PROCESS) $process
            if {$code != $plain} {
                lappend misses "$process $target: code $code against $plain"
            }
        }
        set trimmed::target_ghz 4.0
        fake_search $peaks
        lappend firsts $process [lindex $::asked 0]
        unset ::env(SIGNOFF_PROCESS)
    }
    list $firsts $misses
} -result {{tt 3 ss 4 ff 2 sf 3} {}}

test search-skips-broken-codes {broken high codes send the search down to the nearest clean code} -body {
    set results {}
    foreach peaks {{0 3.40 1 3.70 2 4.00 3 Inf 4 Inf 5 Inf 6 Inf 7 Inf}
                   {0 3.40 1 3.70 2 3.90 3 4.20 4 4.50 5 Inf 6 Inf 7 Inf}} {
        set result [fake_search $peaks]
        lappend results [dict get $result trim_code] [expr {[llength $::asked] <= 3}]
    }
    lappend results [catch {fake_search {0 Inf 1 Inf 2 Inf 3 Inf 4 Inf 5 Inf 6 Inf 7 Inf}} message] $message
} -result {2 1 2 1 1 {no code simulated sends a burst}}

test search-all-broken {with every code broken the nearest broken code is taken, so the row deck judges it} -body {
    set broken {}
    foreach code {0 1 2 3 4 5 6 7} {
        lappend broken $code [list Inf [expr {3.3 + 0.15 * $code}]]
    }
    set result [fake_search $broken]
    list [dict get $result trim_code] [format %.2f [dict get $result trim_peak_ghz]] $::asked
} -result {3 3.75 {3 2 1 0}}

test broken-codes {a code with a broken burst or a peak that does not rise is counted} -body {
    list [trimmed::broken_codes {0 3.0 1 3.3 2 3.6} {0 1 1 1 2 1}] \
        [trimmed::broken_codes {0 3.0 1 3.3 2 3.6} {0 1 1 0 2 1}] \
        [trimmed::broken_codes {0 3.0 1 3.3 2 3.2} {0 1 1 1 2 1}] \
        [trimmed::broken_codes {0 3.3 1 3.0 2 3.6} {0 1 1 1 2 1}]
} -result {0 1 1 1}

test spectrum-burst-cycles {the spectrum bench judges its burst's cycles} -body {
    lmap frequency {4e9 2e9} {
        set folder [file join $scratch cycles_$frequency]
        file mkdir $folder
        foreach name {window.dat run.log} {
            file copy -force [file join $scratch spectrum_$frequency $name] [file join $folder $name]
        }
        dict get [trimmed::analyse $folder spectrum] burst_bad_cycles
    }
} -result {0 4}

test clean-burst {three cycles with even half periods are clean at any rate} -body {
    list [trimmed::clean {cycles 3 halves {200e-12 200e-12 200e-12 200e-12}}] \
        [trimmed::clean {cycles 2 halves {125e-12 125e-12}}] \
        [trimmed::clean {cycles 3 halves {250e-12 100e-12 100e-12 100e-12}}] \
        [trimmed::clean {cycles 3 halves {100e-12 100e-12 100e-12 250e-12}}] \
        [trimmed::clean {cycles 3 halves {}}]
} -result {1 0 0 0 0}

test drift-either-way {the drift of the peak from the search conditions reads in both directions} -body {
    set results {}
    foreach reference {3.85 4.15} {
        set folder [file join $scratch drift_$reference]
        file mkdir $folder
        foreach name {window.dat run.log} {
            file copy -force [file join $scratch spectrum_4e9 $name] [file join $folder $name]
        }
        set figures [trimmed::analyse $folder spectrum [dict create trim_peak_ghz $reference]]
        lappend results [format %.2f [dict get $figures drift_pct]]
    }
    set results
} -result {2.08 5.30}

test half-error-worst {the largest half-period error is found first or last} -body {
    set bits {1 1 1}
    set results {}
    foreach launches [list {{0 3 4e9 0.2} {1 3 3.5e9 0.2} {2 3 4e9 0.2}} \
                           {{0 3 3.5e9 0.2} {1 3 4e9 0.2} {2 3 4e9 0.2}} \
                           {{0 3 4e9 0.2} {1 3 4e9 0.2} {2 3 3.5e9 0.2}}] {
        set path [bit_waveform $scratch/half_error.dat $bits $launches]
        set figures [burst::summary [burst::judge_bits [burst::read_table $path]]]
        lappend results [format %.1f [dict get $figures half_error_max_pct]]
    }
    set path [bit_waveform $scratch/half_good.dat $bits [good_launches $bits]]
    lappend results [format %.1f [dict get [burst::summary [burst::judge_bits [burst::read_table $path]]] half_error_max_pct]]
} -result {14.3 14.3 14.3 0.0}

test sweep-dead-code {a code with no burst shows as a -100% step and a zero span} -body {
    set figures [trimmed::sweep_figures {0 3.0 1 3.3 2 0.0 3 0.0}]
    list [format %.0f [dict get $figures trim_step_min_pct]] [dict get $figures trim_span]
} -result {-100 0.0}

test truncated-waveform {fewer whole bits than the bench asks for are refused} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    bit_waveform [file join $folder bits.dat] $pattern [good_launches $pattern]
    trimmed::analyse $folder bits=100
} -returnCodes error -match glob -result {*truncated*}

test missing-file {a missing waveform fails} -body {
    burst::read_table [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-row {a garbled row fails} -body {
    burst::read_table [file join $root tests cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test short-row {a row with a field missing fails} -body {
    burst::read_table [file join $root tests cases short_row.dat]
} -returnCodes error -match glob -result {*fields, not 5}

test no-header {a table without vector names fails} -body {
    burst::read_table [file join $root tests cases no_header.dat]
} -returnCodes error -match glob -result {*no header*}

test swapped-columns {columns out of order are refused} -body {
    burst::judge_bits [burst::read_table [file join $root tests cases swapped_columns.dat]]
} -returnCodes error -match glob -result {*stands where*}

cleanupTests
