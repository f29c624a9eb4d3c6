#!/usr/bin/env tclsh
# Runs every tests/*_test.tcl in one interpreter.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

foreach file [lsort [glob -nocomplain -directory $here *_test.tcl]] {
    puts "# [file tail $file]"
    if {[catch {source $file} message]} {
        harness::fail [file tail $file] "script error: $message"
    }
}

puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0 || $harness::passed == 0}]
