namespace eval tester {
    variable count 0
}

# NGSPICE TESTER
#
# tester::ngspice NAME options creates the command NAME, which takes the calls
# of the trim procedure (set_pins, wait_frames, read_pin, uptime, restart)
# and also now, meas, reads and close. One ngspice process in pipe mode runs the
# bench as a single transient: it stops at each pin change or read, pins are
# changed with alter, and the run resumes, so nothing is simulated twice.
#
# Options:
#   -dir        folder for the deck and the log
#   -header     file included first (models, corner, seed)
#   -netlist    file with the cells
#   -body       deck lines: clocks, fixtures and the cells, with pins as nodes
#   -vdd        supply in volts
#   -pins       {name {plus minus digital|analog initial} ...}. A digital pin
#               follows VDD, an analog one is a voltage source in volts
#   -outputs    {name node ...}, read against VDD
#   -probes     more nodes to save for meas calls
#   -frame      frame length (10 ns)
#   -phase      time within a frame at which pins change and outputs are read
#   -powerup    dc: start from the operating point, supply up since -inf
#               ramp: VDD rises from 0 over -ramp seconds at time zero
#   -ramp       ramp length (1 us)
#   -ic         {node volts ...} held for the operating point only
#   -step       print step (20 ps)
#   -maxstep    largest time step, or empty for the print step
#   -horizon    transient stop time, past the last read (2 us). ngspice sizes
#               its vectors from it
#   -options    ngspice options line. rshunt gives the template plates, which
#               float while every switch is open, a path for the operating point
#   -ngspice    simulator command
proc tester::ngspice {name args} {
    variable count
    set state [dict create dir . header "" netlist "" body "" vdd 1.2 pins {} outputs {} \
        frame 10e-9 phase 0 powerup dc ramp 1e-6 ic {} step 20e-12 maxstep "" horizon 2e-6 probes {} \
        options "method=gear reltol=1e-4 rshunt=1e12" ngspice ngspice]
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $state $key]} {
            error "tester: unknown option $option"
        }
        dict set state $key $value
    }
    if {[dict get $state powerup] ni {dc ramp}} {
        error "tester: -powerup must be dc or ramp"
    }
    foreach key {header netlist} {
        if {![file readable [dict get $state $key]]} {
            error "tester: cannot read -$key '[dict get $state $key]'"
        }
    }
    dict for {pin spec} [dict get $state pins] {
        if {[llength $spec] != 4 || [lindex $spec 2] ni {digital analog}} {
            error "tester: pin $pin needs {plus minus digital|analog initial}"
        }
        dict set state values $pin [lindex $spec 3]
    }
    file mkdir [dict get $state dir]
    spiceinit [dict get $state dir]
    dict set state now 0.0
    dict set state simulated 0.0
    dict set state channel ""
    dict set state reads 0
    dict set state runs 0
    set variable [namespace current]::state[incr count]
    set $variable $state
    interp alias {} $name {} [namespace current]::dispatch $variable
    return $name
}

proc tester::dispatch {variable call args} {
    upvar #0 $variable state
    switch -- $call {
        set_pins {
            lassign $args pins
            set alters {}
            foreach {pin value} $pins {
                if {![dict exists $state pins $pin]} {
                    error "tester: no pin $pin"
                }
                set kind [lindex [dict get $state pins $pin] 2]
                if {$kind eq "digital" && $value ni {0 1}} {
                    error "tester: digital pin $pin set to '$value'"
                }
                if {![string is double -strict $value]} {
                    error "tester: pin $pin set to '$value'"
                }
                dict set state values $pin $value
                lappend alters "alter v_pin_$pin dc=$value"
            }

            # changes at time zero set the operating point, later ones stop the run
            if {[dict get $state channel] ne "" || [dict get $state now] > 0} {
                advance state [event_time $state]
                foreach line $alters {
                    command state $line
                }
            }
        }
        wait_frames {
            lassign $args frames
            if {![string is integer -strict $frames] || $frames < 0} {
                error "tester: wait_frames '$frames'"
            }
            dict set state now [expr {[dict get $state now] + $frames*[dict get $state frame]}]
        }
        read_pin {
            lassign $args pin
            if {![dict exists $state outputs $pin]} {
                error "tester: no output $pin"
            }
            set time [event_time $state]
            if {$time <= 0} {
                error "tester: read at time zero"
            }
            advance state $time
            dict incr state reads
            set node [dict get $state outputs $pin]
            set text [command state "let pin_level = v($node)\[length(v($node)) - 1\]" \
                {echo "pin_level = $&pin_level"}]
            return [level_bit $text [dict get $state vdd] 0 [log_name $state]]
        }
        uptime {
            if {[dict get $state powerup] eq "dc"} {
                return inf
            }
            return [expr {[event_time $state] - [dict get $state ramp]}]
        }
        now {
            return [event_time $state]
        }
        meas {
            # one ngspice measure over what has been simulated, for example
            # {find v(a)-v(b) at=1e-9}, run at the next event time
            lassign $args spec
            advance state [event_time $state]
            set text [command state "meas tran tester_result $spec"]
            return [meas_value $text [log_name $state]]
        }
        reads {
            return [dict get $state reads]
        }
        restart {
            stop state
            dict set state now 0.0
            dict set state simulated 0.0
        }
        close {
            stop state
        }
        default {
            error "tester: unknown call $call"
        }
    }
    return ""
}

proc tester::event_time {state} {
    return [expr {[dict get $state now] + [dict get $state phase]}]
}

proc tester::log_name {state} {
    return [file join [dict get $state dir] run[dict get $state runs].log]
}

# ngspice reads .spiceinit from its working folder: load the kit's OSDI models
proc tester::spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# DECK

proc tester::deck {state} {
    set vdd [dict get $state vdd]
    set lines [list "trim tester run [dict get $state runs]"]
    lappend lines ".include [dict get $state header]" ".include [dict get $state netlist]"
    lappend lines ".options [dict get $state options]"
    if {[dict get $state powerup] eq "dc"} {
        lappend lines "v_supply vdd 0 $vdd"
    } else {
        lappend lines "v_supply vdd 0 PWL(0 0 [dict get $state ramp] $vdd)"
    }
    lappend lines [dict get $state body]

    # a digital pin is a 0 or 1 source scaled by VDD, so it follows the ramp
    dict for {pin spec} [dict get $state pins] {
        lassign $spec plus minus kind
        set value [dict get $state values $pin]
        if {$kind eq "digital"} {
            lappend lines "v_pin_$pin pin_$pin 0 dc $value" \
                "b_pin_$pin $plus $minus v = v(pin_$pin)*v(vdd)"
        } else {
            lappend lines "v_pin_$pin $plus $minus dc $value"
        }
    }
    foreach {node volts} [dict get $state ic] {
        lappend lines ".ic v($node)=$volts"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# RUNS

proc tester::start {stateName} {
    upvar 1 $stateName state
    dict incr state runs
    set dir [dict get $state dir]
    set deck [file join $dir run[dict get $state runs].sp]
    set channel [open $deck w]
    puts $channel [deck $state]
    close $channel

    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $dir
    set status [catch {open "|[dict get $state ngspice] -p 2>@1" r+} pipe]
    cd $here
    if {$status} {
        error "tester: cannot start ngspice: $pipe"
    }
    fconfigure $pipe -buffering line -blocking 1
    dict set state channel $pipe
    set log [open [log_name $state] w]
    close $log
    set nodes [concat [dict values [dict get $state outputs]] [dict get $state probes]]
    command state "source [file tail $deck]" "set num_threads=1" "save v([join $nodes {) v(}])"
}

proc tester::stop {stateName} {
    upvar 1 $stateName state
    set pipe [dict get $state channel]
    if {$pipe ne ""} {
        catch {puts $pipe quit}
        catch {close $pipe}
        dict set state channel ""
    }
}

# Runs the transient on to TIME: the first call starts it from the operating
# point, later calls resume it.
proc tester::advance {stateName time} {
    upvar 1 $stateName state
    if {$time >= [dict get $state horizon]} {
        error "tester: [format %.4g $time] s lies past the horizon"
    }
    if {$time < [dict get $state simulated]} {
        error "tester: cannot go back from [dict get $state simulated] to $time s"
    }
    if {$time == [dict get $state simulated] && [dict get $state channel] ne ""} {
        return
    }
    set first [expr {[dict get $state channel] eq ""}]
    if {$first} {
        start state
    }
    set stop "stop when time > [format %.6g $time]"
    if {$first} {
        set tran "tran [dict get $state step] [dict get $state horizon]"
        if {[dict get $state maxstep] ne ""} {
            append tran " 0 [dict get $state maxstep]"
        }
        set text [command state $stop $tran]
    } else {
        set text [command state "delete all" $stop "resume"]
    }
    if {![regexp {condition met} $text]} {
        error "tester: the run did not reach [format %.4g $time] s, see [log_name $state]"
    }
    dict set state simulated $time
}

# Sends LINES and returns what ngspice printed for them. Fails on a lost
# process or an error from the simulator.
proc tester::command {stateName args} {
    upvar 1 $stateName state
    set pipe [dict get $state channel]
    foreach line $args {
        puts $pipe $line
    }
    puts $pipe "echo @@ready"
    set text ""
    while {1} {
        if {[gets $pipe line] < 0} {
            stop state
            error "tester: ngspice ended, see [log_name $state]"
        }
        if {[string trim $line] eq "@@ready"} {
            break
        }
        append text $line\n
    }
    set log [open [log_name $state] a]
    puts -nonewline $log $text
    close $log
    check_output $text [log_name $state]
    return $text
}

proc tester::check_output {text where} {
    if {[regexp -line {^.*(Timestep too small|simulation\(s\) aborted|[Ee]rror).*$} $text line]} {
        error "tester: ngspice reported '[string trim $line]', see $where"
    }
}

# The value of one measure, or a failure: none, two, or one that is not a
# number. A measure that ngspice could not make has already failed in command.
proc tester::meas_value {text where} {
    check_output $text $where
    set found [regexp -all -line -inline {^tester_result\s+=\s+(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "tester: no single measure result in $where"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "tester: measure result '$value' is not a number in $where"
    }
    return $value
}

# Turns the simulator's output into 0 or 1, or fails: a run that stopped, a
# missing or garbled level, or a level between the thresholds (metastable).
proc tester::level_bit {text vdd status where} {
    if {$status} {
        error "tester: ngspice failed, see $where"
    }
    check_output $text $where
    set found [regexp -all -line -inline {^pin_level = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "tester: no single pin_level in $where"
    }
    set level [lindex $found 1]
    if {![string is double -strict $level]} {
        error "tester: pin_level '$level' is not a number in $where"
    }
    if {$level > 0.7*$vdd} {
        return 1
    }
    if {$level < 0.3*$vdd} {
        return 0
    }
    error "tester: output at [format %.3f $level] V is neither 0 nor 1, see $where"
}
