source [file join $root tcl trim.tcl]
source [file join $root tcl tester.tcl]

# COMPARATOR MODEL
#
# A Vcor2 comparator with its trim DAC. The offset falls by one LSB a code from
# OFFSET at code 16, and trim mode adds half an LSB. A decision uses the pins
# as they were two frames earlier (the bus and the latch remember the last
# input), and until 5 us after power-up the bus still reads 0 V, so late = 1.
# Every read records how long the pins had been still and how long the
# supply had been up.

namespace eval model {
    variable count 0
}

proc model::create {args} {
    variable count
    set name [namespace current]::part[incr count]
    upvar #0 $name part
    array set part {offset 0 lsb 3e-3 frame 10e-9 uptime 0 now 0 reads {}}
    foreach {option value} $args {
        set part([string range $option 1 end]) $value
    }
    set part(changed) -inf
    set part(pins) [dict create trim4 1 trim3 0 trim2 0 trim1 0 trim0 0 trim_en 0 vos 0]
    set part(history) {{-inf {}}}
    interp alias {} $name {} [namespace current]::call $name
    return $name
}

proc model::call {name call args} {
    upvar #0 $name part
    switch -- $call {
        set_pins {
            foreach {pin value} [lindex $args 0] {
                if {![dict exists $part(pins) $pin]} {
                    error "model: no pin $pin"
                }
                dict set part(pins) $pin $value
            }
            lappend part(history) [list $part(now) $part(pins)]
            set part(changed) $part(now)
        }
        wait_frames {
            set part(now) [expr {$part(now) + [lindex $args 0]*$part(frame)}]
        }
        uptime {
            if {$part(uptime) eq "inf"} {
                return inf
            }
            return [expr {$part(uptime) + $part(now)}]
        }
        restart {
            set part(uptime) 0
            set part(now) 0
            set part(changed) -inf
            set part(history) {{-inf {}}}
        }
        read_pin {
            set up [call $name uptime]
            lappend part(reads) [list [expr {($part(now) - $part(changed))/$part(frame)}] $up]
            if {$up ne "inf" && $up < 5e-6} {
                return 1
            }
            # an empty entry is the bus still at 0 V from power-up
            set seen {}
            foreach entry $part(history) {
                if {[lindex $entry 0] <= $part(now) - 2*$part(frame) + 1e-15} {
                    set seen [lindex $entry 1]
                }
            }
            if {$seen eq ""} {
                return 1
            }
            return [expr {[dict get $seen vos] < [offset $name $seen] ? 1 : 0}]
        }
        default {
            error "model: unknown call $call"
        }
    }
    return ""
}

proc model::offset {name pins} {
    upvar #0 $name part
    set code 0
    foreach pin {trim4 trim3 trim2 trim1 trim0} weight {16 8 4 2 1} {
        incr code [expr {[dict get $pins $pin]*$weight}]
    }
    set volts [expr {$part(offset) - ($code - 16)*$part(lsb)}]
    if {[dict get $pins trim_en]} {
        set volts [expr {$volts + $part(lsb)/2.0}]
    }
    return $volts
}

proc model::residual {name code} {
    return [offset $name [dict merge [trim::pins $code 0] {vos 0}]]
}

proc model::reads {name} {
    upvar #0 $name part
    return $part(reads)
}

# SEARCH

foreach {label offset} {
    plus_35 0.035 plus_20 0.020 plus_2_9 0.0029 plus_0_4 0.0004
    minus_1_2 -0.0012 minus_7_3 -0.0073 minus_30 -0.030
} {
    check search_within_half_lsb_$label {
        set part [model::create -offset $offset -uptime inf]
        set code [trim::search $part]
        expr {abs([model::residual $part $code]) <= 1.5e-3 + 1e-12}
    }
}

# offset(c) = 20 mV - (c - 16) x 3 mV is -1 mV at code 23, +2 mV at code 22
check search_code_for_plus_20mv {
    expr {[trim::search [model::create -offset 0.020 -uptime inf]] == 23}
}
check search_code_for_minus_20mv {
    expr {[trim::search [model::create -offset -0.020 -uptime inf]] == 9}
}
check search_saturates_high {
    expr {[trim::search [model::create -offset 0.2 -uptime inf]] == 31}
}
check search_saturates_low {
    expr {[trim::search [model::create -offset -0.2 -uptime inf]] == 0}
}

# the half-LSB step decides between two codes 3.0 mV apart
check search_half_lsb_rounds_down {
    expr {[trim::search [model::create -offset 0.0014 -uptime inf]] == 16}
}
check search_half_lsb_rounds_up {
    expr {[trim::search [model::create -offset 0.0016 -uptime inf]] == 17}
}

check search_leaves_normal_mode {
    set part [model::create -offset 0.01 -uptime inf]
    set code [trim::search $part]
    upvar #0 $part state
    set pins $state(pins)
    expr {[dict get $pins trim_en] == 0 && [model::offset $part $pins] == [model::residual $part $code]}
}

# WAIT RULES

check search_waits_two_frames_each_read {
    set part [model::create -offset -0.011 -uptime inf]
    trim::search $part
    set shortest inf
    foreach read [model::reads $part] {
        set shortest [expr {min($shortest, [lindex $read 0])}]
    }
    expr {[llength [model::reads $part]] == 5 && $shortest >= 2 - 1e-9}
}
check search_waits_5us_after_powerup {
    set part [model::create -offset -0.011 -uptime 0]
    set code [trim::search $part]
    set first [lindex [model::reads $part] 0]
    expr {[lindex $first 1] >= 5e-6 - 1e-12 && [lindex $first 1] < 5.1e-6 && $code == 12}
}
check search_counts_time_already_up {
    set part [model::create -offset 0 -uptime 4.95e-6]
    trim::search $part
    set first [lindex [model::reads $part] 0]
    expr {abs([lindex $first 0] - 5) < 1e-6}
}

# A stale first read (bus still at 0 V) says late = 1 and would keep the MSB:
# without the waits a negative offset ends far too high.
check search_stale_read_fools_no_wait {
    set saved $trim::settle_frames
    set trim::settle_frames 0
    set part [model::create -offset -0.020 -uptime inf]
    set code [trim::search $part]
    set trim::settle_frames $saved
    expr {$code >= 16}
}
check search_stale_read_with_waits {
    expr {[trim::search [model::create -offset -0.020 -uptime 0]] == 9}
}

check_error search_garbled_late {
    trim::search [list apply {{call args} {
        if {$call eq "read_pin"} {return high}
        if {$call eq "uptime"} {return inf}
    }}]
}
check_error search_garbled_uptime {
    trim::search [list apply {{call args} {
        if {$call eq "read_pin"} {return 1}
        if {$call eq "uptime"} {return soon}
    }}]
}
check_error pins_code_out_of_range {
    trim::pins 32
}

# OFFSET BISECTION

check offset_known_positive {
    near [trim::offset [model::create -offset 0.00734 -uptime inf] 16 0] 0.00734 1e-4
}
check offset_known_negative {
    near [trim::offset [model::create -offset -0.0412 -uptime inf] 16 0] -0.0412 1e-4
}
check offset_follows_code {
    near [trim::offset [model::create -offset 0.005 -uptime inf] 0 0] 0.053 1e-4
}
check offset_trim_mode_adds_half_lsb {
    near [trim::offset [model::create -offset 0.005 -uptime inf] 16 1] 0.0065 1e-4
}
check offset_restart_each_step {
    near [trim::offset [model::create -offset -0.0033 -uptime inf] 16 0 -restart 1] -0.0033 1e-4
}
check_error offset_outside_bracket {
    trim::offset [model::create -offset 0.07 -uptime inf] 16 0 -low -0.05 -high 0.05
}
check_error offset_bad_bracket {
    trim::offset [model::create -uptime inf] 16 0 -low 0.05 -high -0.05
}
check_error offset_unknown_option {
    trim::offset [model::create -uptime inf] 16 0 -bracket 1
}

# SIMULATOR OUTPUT

check level_one {
    expr {[tester::level_bit "x\npin_level = 1.19\n" 1.2 0 log] == 1}
}
check level_zero {
    expr {[tester::level_bit "pin_level = 2.1e-3\n" 1.2 0 log] == 0}
}
check_error level_missing {
    tester::level_bit "ngspice 19 -> echo\n" 1.2 0 log
}
check_error level_garbled {
    tester::level_bit "pin_level = 1.2.0\n" 1.2 0 log
}
check_error level_twice {
    tester::level_bit "pin_level = 1.2\npin_level = 0\n" 1.2 0 log
}
check_error level_metastable {
    tester::level_bit "pin_level = 0.6\n" 1.2 0 log
}
check_error level_timestep_too_small {
    tester::level_bit "doAnalyses: TRAN:  Timestep too small\npin_level = 1.2\n" 1.2 0 log
}
check_error level_failed_run {
    tester::level_bit "pin_level = 1.2\n" 1.2 1 log
}

# MEASURE RESULTS

check meas_known {
    near [tester::meas_value "tester_result       =  1.500000e-09\n" log] 1.5e-9 1e-15
}
check meas_negative {
    near [tester::meas_value "tester_result = -2.500000e-03\n" log] -2.5e-3 1e-9
}
check_error meas_missing {
    tester::meas_value "ngspice 12 -> meas tran\n" log
}
check_error meas_garbled {
    tester::meas_value "tester_result = 1.5.2e-3\n" log
}
check_error meas_twice {
    tester::meas_value "tester_result = 1e-3\ntester_result = 2e-3\n" log
}
check_error meas_failed {
    tester::meas_value "Error: measure  tester_result  when(WHEN) : out of interval\n meas tran tester_result when v(a)=5 rise=1 failed!\n" log
}

# NGSPICE DRIVER AGAINST A STAND-IN SIMULATOR
#
# The stand-in answers the driver's pipe protocol and prints the level that its
# first argument names, so the driver's own parsing and failure paths run.

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim_test_[pid]]
file mkdir $scratch
set fake [file join $scratch fake_ngspice.tcl]
set channel [open $fake w]
puts $channel {
    lassign $argv mode
    fconfigure stdout -buffering line
    while {[gets stdin line] >= 0} {
        switch -glob -- $line {
            "echo @@ready" {puts "@@ready"}
            "tran *" - "resume" {
                if {$mode eq "dies"} {exit 1}
                puts "1 : condition met: stop when time > 0"
            }
            "meas tran tester_result *" {
                switch -- $mode {
                    high {puts "tester_result       =  4.250000e-03"}
                    low {puts "Error: measure  tester_result  find(AT) : out of interval"}
                    garbled {puts "tester_result = #@!"}
                }
            }
            "echo \"pin_level*" {
                switch -- $mode {
                    high {puts "pin_level = 1.2"}
                    low {puts "pin_level = 1e-3"}
                    garbled {puts "pin_level = #@!"}
                    silent {}
                }
            }
            "quit" {exit 0}
        }
    }
}
close $channel
set header [file join $scratch header.sp]
set channel [open $header w]
puts $channel "* header"
close $channel
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) $scratch
}

proc fake_tester {name mode} {
    upvar #0 scratch scratch header header fake fake
    return [tester::ngspice $name -dir [file join $scratch $name] -header $header -netlist $header \
        -body "* body" -vdd 1.2 -pins {trim_en {trim_en 0 digital 0} vos {a b analog 0}} \
        -outputs {late late} -phase 9e-9 -ngspice [list [info nameofexecutable] $fake $mode]]
}

check driver_reads_high {
    fake_tester fake_high high
    fake_high set_pins {trim_en 1}
    fake_high wait_frames 2
    set bit [fake_high read_pin late]
    fake_high close
    expr {$bit == 1 && [fake_high reads] == 1}
}
check driver_reads_low {
    fake_tester fake_low low
    fake_low wait_frames 1
    set bit [fake_low read_pin late]
    fake_low close
    expr {$bit == 0}
}
check driver_writes_pins_into_deck {
    fake_tester fake_deck high
    fake_deck set_pins {trim_en 1 vos 0.0123}
    fake_deck wait_frames 1
    fake_deck read_pin late
    fake_deck close
    set channel [open [file join $scratch fake_deck run1.sp]]
    set text [read $channel]
    close $channel
    expr {[string match "*v_pin_vos a b dc 0.0123*" $text] && [string match "*v_pin_trim_en pin_trim_en 0 dc 1*" $text]}
}
check_error driver_garbled_output {
    fake_tester fake_garbled garbled
    fake_garbled wait_frames 1
    fake_garbled read_pin late
}
check_error driver_missing_output {
    fake_tester fake_silent silent
    fake_silent wait_frames 1
    fake_silent read_pin late
}
check_error driver_simulator_dies {
    fake_tester fake_dies dies
    fake_dies wait_frames 1
    fake_dies read_pin late
}
check driver_meas_value {
    fake_tester fake_meas high
    fake_meas wait_frames 1
    set value [fake_meas meas "find v(a) at=1e-9"]
    fake_meas close
    near $value 4.25e-3 1e-9
}
check_error driver_meas_failed {
    fake_tester fake_meas_low low
    fake_meas_low wait_frames 1
    fake_meas_low meas "find v(a) at=1e-9"
}
check_error driver_meas_garbled {
    fake_tester fake_meas_garbled garbled
    fake_meas_garbled wait_frames 1
    fake_meas_garbled meas "find v(a) at=1e-9"
}
check_error driver_digital_pin_value {
    fake_tester fake_pin high
    fake_pin set_pins {trim_en 0.5}
}
check_error driver_unknown_pin {
    fake_tester fake_unknown high
    fake_unknown set_pins {trim9 1}
}
check_error driver_unknown_option {
    tester::ngspice fake_option -header $header -netlist $header -colour blue
}
check_error driver_missing_header {
    tester::ngspice fake_header -header [file join $scratch none.sp] -netlist $header
}
file delete -force $scratch

# FIGURES FROM BUS READINGS
#
# A DAC of 3 mV a code with 1 mV of its own offset: the bus difference is
# (code - 15.5)*3 mV + 1 mV, and trim mode takes 1.5 mV off.

proc linear_readings {codes {lsb 3e-3} {half 1.5e-3} {chosen 20}} {
    set readings {}
    foreach code $codes {
        dict set readings $code [expr {($code - 15.5)*$lsb + 1e-3}]
    }
    dict set readings trim [expr {($chosen - 15.5)*$lsb + 1e-3 - $half}]
    return $readings
}

check figures_known {
    set result [trim::figures 20 0.5e-3 [linear_readings {0 16 19 20 21 31}]]
    expr {[near [dict get $result offset_before] 12.5e-3 1e-9]
        && [near [dict get $result span] 46.5e-3 1e-9]
        && [llength [dict get $result steps]] == 2
        && [near [lindex [dict get $result steps] 0] 3e-3 1e-9]
        && [near [lindex [dict get $result steps] 1] 3e-3 1e-9]
        && [near [dict get $result half_ratio] 0.5 1e-9]}
}
check figures_offset_before_sign {
    # below the centre the offset before trim is negative
    set result [trim::figures 12 -0.3e-3 [linear_readings {0 11 12 13 16 31} 3e-3 1.5e-3 12]]
    near [dict get $result offset_before] -12.3e-3 1e-9
}
check figures_uneven_steps_in_order {
    set readings [linear_readings {0 16 19 20 21 31}]
    dict set readings 19 [expr {[dict get $readings 19] - 0.4e-3}]
    set steps [dict get [trim::figures 20 0 $readings] steps]
    expr {[near [lindex $steps 0] 3.4e-3 1e-9] && [near [lindex $steps 1] 3e-3 1e-9]}
}
check figures_half_ratio_follows_step {
    set readings [linear_readings {0 16 19 20 21 31} 3e-3 1.2e-3]
    near [dict get [trim::figures 20 0 $readings] half_ratio] 0.4 1e-9
}
check figures_code_31 {
    set result [trim::figures 31 0 [linear_readings {0 16 30 31} 3e-3 1.5e-3 31]]
    expr {[llength [dict get $result steps]] == 1 && [near [dict get $result half_ratio] 0.5 1e-9]}
}
check figures_code_0 {
    set result [trim::figures 0 0 [linear_readings {0 1 16 31} 3e-3 1.5e-3 0]]
    expr {[llength [dict get $result steps]] == 1 && [near [lindex [dict get $result steps] 0] 3e-3 1e-9]}
}
check_error figures_missing_neighbour {
    trim::figures 20 0 [linear_readings {0 16 20 21 31}]
}
check_error figures_missing_trim_mode {
    trim::figures 20 0 [dict remove [linear_readings {0 16 19 20 21 31}] trim]
}
check_error figures_garbled_reading {
    set readings [linear_readings {0 16 19 20 21 31}]
    dict set readings 16 1.2.3
    trim::figures 20 0 $readings
}
check_error figures_garbled_residual {
    trim::figures 20 abc [linear_readings {0 16 19 20 21 31}]
}
check_error figures_code_out_of_range {
    trim::figures 32 0 [linear_readings {0 16 31}]
}
check offset_at_known {
    near [trim::offset_at 16 20 0.5e-3 [linear_readings {16 20}]] 12.5e-3 1e-9
}
check_error offset_at_missing {
    trim::offset_at 16 20 0.5e-3 [linear_readings {20}]
}
