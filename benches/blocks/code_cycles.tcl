#!/usr/bin/env tclsh
# Cycles of every trim code

# Runs the spectrum deck of the whole macro at each code, at 27 C and 1.8 V with mismatch
# off, and judges the burst with the cycle test of the signoff benches. The process and
# passives come from the header named on the command line, so the passives crossings that
# no signoff corner holds (ss with low resistors and capacitors, say) can be run too.
#   tclsh benches/blocks/code_cycles.tcl HEADER NETLIST FOLDER

source [file join [file dirname [file normalize [info script]]] .. trimmed.tcl]

lassign $argv header netlist folder
if {$folder eq ""} {
    puts stderr "usage: code_cycles.tcl HEADER NETLIST FOLDER"
    exit 2
}
set ::env(SIGNOFF_HEADER) [file normalize $header]
set ::env(SIGNOFF_NETLIST) [file normalize $netlist]
set folder [file normalize $folder]

# The spectrum deck launches its one burst at 40 ns, while CLK is high until 44.9 ns
set launch 40e-9
set turn 45e-9
set next 50e-9

set failed 0
set previous 0.0
foreach code {0 1 2 3 4 5 6 7} {
    puts "running code $code"
    set run [file join $folder code_$code]
    trimmed::simulate $run "code cycles, code $code" \
        [concat $trimmed::search_lines [list ".param trim=$code"]] \
        [trimmed::body $trimmed::search_deck]

    # Judge the burst and the quiet half after it
    set table [burst::read_table [file join $run window.dat]]
    set times [dict get $table time]
    set antenna [dict get $table [lindex [dict get $table names] 1]]
    lassign [burst::window $times $antenna $launch $turn] high_times high_values
    lassign [burst::window $times $antenna $turn $next] low_times low_values
    set burst [burst::judge_window $high_times $high_values 1]
    set quiet [burst::judge_window $low_times $low_values 0]
    set bad [expr {[dict get $burst bad] + [dict get $quiet bad]}]

    # Worst half period against the 125 ps of the carrier
    set worst 100.0
    if {[llength [dict get $burst halves]] > 0} {
        set worst 0.0
        foreach half [dict get $burst halves] {
            set worst [expr {max($worst, 100.0 * abs($half - 125e-12) / 125e-12)}]
        }
    }

    # Spectral peak, which must rise with the code
    set peak 0.0
    if {[burst::check_window $table]} {
        set peak [dict get [burst::spectrum [burst::read_table [file join $run spectrum.dat]]] peak_ghz]
    }
    if {$bad > 0 || $peak <= $previous} {
        incr failed
    }
    set previous $peak
    set halves {}
    foreach half [dict get $burst halves] {
        lappend halves [format %.0f [expr {$half * 1e12}]]
    }
    puts [format "code %d: cycles %d, bad %d, halves %s ps, worst half error %.1f%%, vpp %.0f mV, peak %.3f GHz" \
        $code [dict get $burst cycles] $bad [join $halves " "] $worst \
        [expr {1e3 * [dict get $burst vpp]}] $peak]
}
puts "failed_codes = $failed"
