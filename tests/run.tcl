#!/usr/bin/env tclsh
# Project tests

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *_test.tcl -singleproc 1 -verbose {start pass error}

# Keep the totals of the last summary, which covers every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
