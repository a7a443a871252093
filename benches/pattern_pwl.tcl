#!/usr/bin/env tclsh
# DATA source for the pattern bench

# Take the first bit period and the count, then PRBS7 (x^7 + x^6 + 1, seed all ones)
# changing 0.3 ns after each rising clock edge with 100 ps edges
lassign [concat $argv {4 100}] first count
set period 10e-9
set offset 0.3e-9
set edge 0.1e-9

# Shift the PRBS7 register
set register 0x7f
set bits {}
for {set i 0} {$i < $count} {incr i} {
    set bit [expr {(($register >> 6) ^ ($register >> 5)) & 1}]
    set register [expr {(($register << 1) | $bit) & 0x7f}]
    lappend bits $bit
}
puts "* PRBS7 bits [join $bits {}]"

# Write a point pair at every change
set points [list 0 0]
set level 0
set index $first
foreach bit [concat $bits 0] {
    if {$bit != $level} {
        set t [expr {$index * $period + $offset}]
        lappend points [format %.1fn [expr {$t * 1e9}]] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.1fn [expr {($t + $edge) * 1e9}]] [expr {$bit ? "{vdd}" : 0}]
        set level $bit
    }
    incr index
}
set line "vdata data_source 0 pwl("
foreach {t v} $points {
    if {[string length $line] > 80} {
        puts $line
        set line "+"
    }
    append line " $t $v"
}
puts "$line )"
