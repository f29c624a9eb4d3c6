source [file join $root tcl wiring.tcl]

proc wiring_figures {name} {
    set figures [dict create]
    foreach line [wiring::report [file join $::root tests cases $name]] {
        regexp {^(\S+) = (.*)$} $line -> key value
        dict set figures $key $value
    }
    return $figures
}

# fails on the first figure away from its hand value
proc wiring_agrees {figures expected} {
    dict for {key value} $expected {
        if {![near [dict get $figures $key] $value 1e-6]} {
            return "$key = [dict get $figures $key], not $value"
        }
    }
    return 1
}

# NET TOTALS
# Lines to other critical nets, lines in either order and two lines on one
# pair all count once each.

check wiring_totals_known {
    wiring_agrees [wiring_figures wiring_core.spice] {
        cin 14.0 xauto_sh 5.0 xcross_sh 0.3
        vcor1 21.8 vcor1n 21.7 vcor2 29.2 vcor2n 30.2
        xdata_eval_n 6.0 xdata_fire 4.0 xdata_sense1 2.5 xdata_sense2 2.0 xdata_rep 1.5
        xlate_eval_n 4.5 xlate_fire 2.5 xlate_sense1 2.9 xlate_sense2 2.0 xlate_rep 1.1
    }
}
check wiring_every_line_printed_once {
    set lines [wiring::report [file join $root tests cases wiring_core.spice]]
    set keys {}
    foreach line $lines {
        lappend keys [lindex $line 0]
    }
    expr {[llength $lines] == 23 && [llength [lsort -unique $keys]] == 23}
}

# MIRROR MISMATCH
# Data: the heavier side is sb_n and the largest comes first in the file.
# Late: the heavier side is pa and the largest comes last. Without the mirror
# of the other net (outa/pa against outb/pa) or of the inputs, a larger false
# figure would win. A coupling between two paired nets is met twice and must
# not come back as the second largest.

check wiring_data_mismatch {
    set figures [wiring_figures wiring_core.spice]
    expr {[near [dict get $figures xdata_mismatch] 1.6 1e-6]
        && [near [dict get $figures xdata_mismatch_second] 1.0 1e-6]
        && [dict get $figures xdata_mismatch_nets] eq "xdata_outb/xdata_sb_n xdata_outa/xdata_sa_n"}
}
check wiring_late_mismatch {
    set figures [wiring_figures wiring_core.spice]
    expr {[near [dict get $figures xlate_mismatch] 1.2 1e-6]
        && [near [dict get $figures xlate_mismatch_second] 0.7 1e-6]
        && [dict get $figures xlate_mismatch_nets] eq "xlate_pa/xlate_tail xlate_pb/xlate_tail"}
}
check wiring_mismatch_pair_coupling_kept_once {
    set netlist [wiring::load [file join $root tests cases wiring_core.spice]]
    set found 0
    foreach item [wiring::mismatch $netlist xdata_ {vcor1 vcor1n}] {
        if {[lindex $item 1] eq {xdata_outb xdata_sb_n}} {
            incr found
        }
    }
    expr {$found == 1}
}
check wiring_mismatch_input_order_free {
    set netlist [wiring::load [file join $root tests cases wiring_core.spice]]
    expr {[lsort [wiring::mismatch $netlist xlate_ {vcor2n vcor2}]] eq [lsort [wiring::mismatch $netlist xlate_ {vcor2 vcor2n}]]}
}

# NUMBERS

check wiring_farads_forms {
    expr {[near [wiring::farads 4.0676e-16] 4.0676e-16 1e-25]
        && [near [wiring::farads 2.5f] 2.5e-15 1e-25]
        && [near [wiring::farads 2.5fF] 2.5e-15 1e-25]
        && [near [wiring::farads 400A] 0.4e-15 1e-25]
        && [near [wiring::farads .3p] 0.3e-12 1e-22]
        && [near [wiring::farads 08] 8.0 1e-12]}
}
check_error wiring_farads_word {
    wiring::farads cap
}
check_error wiring_farads_trailing_letters {
    wiring::farads 1.2e-15x
}

# FAULTS

check wiring_missing_net {
    set failed [catch {wiring_figures wiring_no_rep.spice} message]
    expr {$failed && [string match "*net xlate_rep is not in the netlist*" $message]}
}
check wiring_garbled_value {
    set failed [catch {wiring_figures wiring_garbled.spice} message]
    expr {$failed && [string match "*:3: '1.2e-1x5' is not a number*" $message]}
}
check wiring_short_line {
    set failed [catch {wiring_figures wiring_short_line.spice} message]
    expr {$failed && [string match "*:4 is not 'Cname net net value'*" $message]}
}
check wiring_lone_continuation {
    set failed [catch {wiring_figures wiring_lone_continuation.spice} message]
    expr {$failed && [string match "*:2 continues no card*" $message]}
}
check_error wiring_missing_file {
    wiring_figures none.spice
}

# COMMAND

check wiring_command_prints {
    set text [exec [info nameofexecutable] [file join $root tcl wiring.tcl] \
        [file join $root tests cases wiring_core.spice]]
    expr {[lindex [split $text \n] 0] eq "cin = 14.000"}
}
check_error wiring_command_missing_file {
    exec [info nameofexecutable] [file join $root tcl wiring.tcl] [file join $root tests cases none.spice]
}
check_error wiring_command_garbled_value {
    exec [info nameofexecutable] [file join $root tcl wiring.tcl] [file join $root tests cases wiring_garbled.spice]
}
