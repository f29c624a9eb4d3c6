#!/usr/bin/env tclsh
# Wall time of each bench of a signoff run, from its run folders.

namespace eval bench_times {}

# A run folder holds LOG.cmd, written as the run starts, and LOG, written
# until it ends. Returns {bench runs seconds longest} for each bench.
proc bench_times::collect {spec} {
    if {![file isdirectory $spec]} {
        error "bench_times: no folder $spec"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs 0
        set total 0
        set longest 0
        foreach run [glob -nocomplain -type d -directory $bench *] {
            set found 0
            foreach log {run.log command.log} {
                set start [file join $run $log.cmd]
                set end [file join $run $log]
                if {[file exists $start] && [file exists $end]} {
                    set seconds [expr {[file mtime $end] - [file mtime $start]}]
                    if {$seconds < 0} {
                        error "bench_times: $run ends before it starts"
                    }
                    incr runs
                    incr total $seconds
                    set longest [expr {max($longest, $seconds)}]
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "bench_times: $run has no log"
            }
        }
        lappend result [list [file tail $bench] $runs $total $longest]
    }
    if {[llength $result] == 0} {
        error "bench_times: no bench under $spec"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_times.tcl build/signoff/NAME/spec"
        exit 2
    }
    if {[catch {bench_times::collect [lindex $argv 0]} rows]} {
        puts stderr $rows
        exit 1
    }
    set slowest ""
    set slowest_seconds -1
    foreach row $rows {
        lassign $row bench runs total longest
        puts [format "bench %-12s %3d runs, %6d s in all, longest %5d s" $bench $runs $total $longest]
        if {$total > $slowest_seconds} {
            set slowest $bench
            set slowest_seconds $total
        }
    }
    puts "slowest bench: $slowest, $slowest_seconds s in all"
}
