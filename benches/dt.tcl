#!/usr/bin/env tclsh
# Early/late decision against input delay, after the production trim search.

set root [pwd]
source [file join $root tcl frames.tcl]
source [file join $root tcl sweep.tcl]

set dir [frames::env SIGNOFF_DIR]
set base [dict create header [frames::env SIGNOFF_HEADER] netlist [frames::env SIGNOFF_NETLIST] \
    vdd [frames::env SIGNOFF_VDD] gain 3 amplitude 0.01]

if {[catch {
    set code [sweep::trim $dir $base]
    set result [sweep::decision $dir [dict merge $base [dict create trim [sweep::bits $code]]] dt]
} message]} {
    puts stderr "dt: $message"
    exit 1
}

puts "code = $code"
puts "lock_ps = [format %.1f [dict get $result lock_ps]]"
puts "crossing_one_ps = [format %.1f [dict get $result crossing_one_ps]]"
puts "crossing_zero_ps = [format %.1f [dict get $result crossing_zero_ps]]"
puts "crossing_ps = [format %.1f [dict get $result crossing_ps]]"
puts "slope_mv_per_ps = [format %.4f [dict get $result slope_mv_per_ps]]"
