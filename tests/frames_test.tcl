source [file join $root tcl frames.tcl]

# DECIDED OUTPUTS

check decided_high {
    expr {[frames::decided 1.15 1.19 1.2] eq "1"}
}
check decided_low {
    expr {[frames::decided 0.05 0.01 1.2] eq "0"}
}
check decided_moving_at_capture {
    expr {[frames::decided 0.6 1.2 1.2] eq "x1" && [frames::decided 0.6 0.0 1.2] eq "x0"}
}
check decided_flips_after_capture {
    expr {[frames::decided 1.15 0.1 1.2] eq "x0" && [frames::decided 0.05 1.2 1.2] eq "x1"}
}
check decided_scales_with_supply {
    expr {[frames::decided 0.8 1.08 1.08] eq "1" && [frames::decided 0.9 1.3 1.32] eq "x1"
        && [frames::decided 0.3 0.01 1.08] eq "0" && [frames::decided 0.42 0.01 1.32] eq "x0"}
}

# FRAME LINES

set line0 "frame 0 1.19 1.2 0.01 0.0 0.5 0.38 0.35 0.36"
set line1 "frame 1 0.02 0.0 0.7 1.2 0.25 0.36 0.37 0.36"
check samples_known {
    set frames [frames::samples "junk\n$line0\n$line1\n" 1.2]
    set first [lindex $frames 0]
    set second [lindex $frames 1]
    expr {[llength $frames] == 2 && [dict get $first data] eq "1" && [dict get $first late] eq "0"
        && [near [dict get $first vcor1] 0.12 1e-12] && [near [dict get $first vcor2] -0.01 1e-12]
        && [dict get $second data] eq "0" && [dict get $second late] eq "x1"
        && [near [dict get $second vcor1] -0.11 1e-12] && [near [dict get $second vcor2] 0.01 1e-12]}
}
check_error samples_short_line {
    frames::samples "frame 0 1.19 1.2 0.01 0.0 0.5 0.38 0.35\n" 1.2
}
check_error samples_garbled {
    frames::samples "frame 0 1.19 1.2 0.01 nan 0.5 0.38 0.35 0.36\n" 1.2
}
check_error samples_out_of_order {
    frames::samples "$line1\n$line0\n" 1.2
}
check_error samples_none {
    frames::samples "ngspice done\n" 1.2
}

# TIMING DECISION

source [file join $root tcl sweep.tcl]
proc frame {data late} {
    dict create data $data late $late vcor1 0 vcor2 0
}
check decisions_xnor_and_undecided {
    set samples [list [frame 1 1] [frame 0 0] [frame 1 1] [frame 0 1] [frame x1 0] [frame 0 x1]]
    expr {[sweep::decisions $samples 1] eq {1 x0} && [sweep::decisions $samples 0] eq {0 x0}}
}

# The fine sweep around a coarse bracket of 0 to 40 ps (midpoint 20 ps) runs
# from -5 to 45 ps in 5 ps steps: both bracket ends and one step beyond each.
check fine_delays_reach_beyond_bracket {
    set delays [sweep::fine_delays 20e-12]
    expr {[llength $delays] == 11 && [near [lindex $delays 0] -5e-12 1e-18]
        && [near [lindex $delays 1] 0 1e-18] && [near [lindex $delays end-1] 40e-12 1e-18]
        && [near [lindex $delays end] 45e-12 1e-18]}
}
check fine_delays_follow_centre {
    set delays [sweep::fine_delays -100e-12]
    expr {[near [lindex $delays 0] -125e-12 1e-18] && [near [lindex $delays end] -75e-12 1e-18]}
}

# TRIM PIN CHANGES
#
# A code change must land while phir is low, after the previous frame's phir
# falls (phir_rise + 4.5 ns) and before the frame's phi1, so that no DAC plate
# steps into buses joined to the templates.

proc pin_change_times {lines pin} {
    set times {}
    foreach line $lines {
        if {[regexp "^v$pin $pin 0 PWL\\((.*)\\)\$" $line -> points]} {
            foreach {time level} [lrange $points 2 end] {
                lappend times $time
            }
        }
    }
    return $times
}
check pin_change_while_phir_low {
    set frame 3
    set times [pin_change_times [frames::pin_sources [list {0 {trim4 1}} [list $frame {trim4 0}]] 1.2] trim4]
    set fall [expr {$frames::tstart + ($frame - 1)*10e-9 + $frames::phir_rise + 4.5e-9}]
    set phi1 [expr {$frames::tstart + $frame*10e-9}]
    expr {[llength $times] == 2 && [lindex $times 0] > $fall && [lindex $times end] < $phi1}
}
check_error pin_change_level_garbled {
    frames::pin_sources {{0 {trim4 2}}} 1.2
}
