#!/usr/bin/env tclsh
# Early/late decision against input delay, after the production trim search.

set root [pwd]
source [file join $root tcl sweep.tcl]

if {[catch {
    set dir [frames::env SIGNOFF_DIR]
    lassign [sweep::trimmed $dir] code options
    set result [sweep::decision $dir $options dt]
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
