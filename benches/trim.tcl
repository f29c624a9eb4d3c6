#!/usr/bin/env tclsh
# Usage: tclsh benches/trim.tcl [ramp]
# With ramp, one more search starts from a VDD ramp at time zero and waits out
# the 5 us start-up of the references. It is slow, so it runs as its own bench
# (trim_ramp), which carries no row and stays out of the whole run.

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl tester.tcl]

proc env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# BENCH DECK

# Frames start at 1 ns. The off-lock pulses are 1 bits arriving 300 ps late
# at the VGA output, in the first OFFLOCK frames only.
proc body {vdd offlock} {
    set lines {}
    for {set k 1} {$k <= 7} {incr k} {
        set delay [expr {1e-9 + ($k - 1)*0.5e-9 - 25e-12}]
        lappend lines "vp$k p${k}s 0 PULSE(0 $vdd $delay 50p 50p 450p 10n)" "rp$k p${k}s phi$k 50"
    }
    lappend lines "vpr prs 0 PULSE(0 $vdd 5.475n 50p 50p 4.45n 10n)" "rpr prs phir 50"

    # references
    lappend lines "xref vdd 0 vref vb vbn vref_gen refgen"

    # correlator input through 100 ohm
    set centre 3.3e-9
    set stop [expr {$centre + ($offlock - 0.5)*10e-9}]
    lappend lines "bfold fold 0 v = (time - $centre) - 10n*floor((time - $centre + 5n)/10n)"
    lappend lines "bsignal signal 0 v = 0.5*v(vdd) + (time < $stop)*(abs(v(fold)) < 2n ?\
        -0.16*(v(fold)/0.56n)*exp((1 - (v(fold)/0.56n)**2)/2) : 0)"
    lappend lines "rsignal signal vga_out 100"

    # cross-correlator
    lappend lines "xcross vdd 0 vga_out cin vb vref_gen phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor vcorn busrst crosscorr"

    # comparator, with the tester's analog pin v_pin_vos in series with its vcorn input
    lappend lines "xtrim vdd 0 vcor vcorn_cmp vref_gen phir busrst trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim"
    lappend lines "clate late 0 20f"
    return [join $lines \n]
}

proc new_tester {name dir vdd args} {
    array set option {-offlock 0 -ic {} -powerup dc}
    array set option $args
    set pins [dict create vos {vcorn vcorn_cmp analog 0} trim_en {trim_en 0 digital 0}]
    foreach {pin value} [trim::pins $trim::centre] {
        dict set pins $pin [list $pin 0 digital $value]
    }
    return [tester::ngspice $name -dir [file join $dir $name] \
        -header [env SIGNOFF_HEADER] -netlist [env SIGNOFF_NETLIST] \
        -body [body $vdd $option(-offlock)] -vdd $vdd -pins $pins \
        -outputs {late late} -phase 9e-9 -ic $option(-ic) -powerup $option(-powerup) \
        -horizon [expr {$option(-powerup) eq "ramp" ? 8e-6 : 2e-6}]]
}

# Offset at CODE with trim_en low, bisected to RESOLUTION within WIDTH of GUESS.
# Pins change at phir + 3.5 ns, while the bus is held at Vref, so the next
# frame already sees them and one frame is waited a step. An offset outside
# the bracket is searched again over the whole range.
proc measure {tester code guess width resolution} {
    if {[catch {trim::offset $tester $code 0 -frames 1 -resolution $resolution \
            -low [expr {$guess - $width}] -high [expr {$guess + $width}]} volts]} {
        set volts [trim::offset $tester $code 0 -frames 1 -resolution $resolution \
            -low -0.15 -high 0.15]
    }
    return $volts
}

proc millivolts {volts} {
    return [format %.2f [expr {$volts*1e3}]]
}

# RUN

if {[catch {
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]

    set channel [open [env SIGNOFF_NETLIST]]
    set text [read $channel]
    close $channel
    foreach cell {crosscorr refgen comparator_trim} {
        if {![regexp -nocase -line "^\\.subckt $cell\\s" $text]} {
            error "no $cell in [env SIGNOFF_NETLIST]"
        }
    }

    # search from a bus at 0 V, from a supply ramp when asked, then after
    # off-lock pulses, one tester at a time
    new_tester zero_bus $dir $vdd -ic {vcor 0 vcorn 0}
    set codes(zero_bus) [trim::search zero_bus]
    zero_bus close
    if {"ramp" in $argv} {
        new_tester ramp $dir $vdd -powerup ramp
        set codes(ramp) [trim::search ramp]
        ramp close
    }
    new_tester pulses $dir $vdd -offlock 6
    pulses wait_frames 6
    set codes(pulses) [trim::search pulses]

    # OFFSETS
    # Bisection on the series source, in the tester that ran the off-lock
    # search. Each bracket starts from the code's nominal step: the residual
    # lies within half an LSB of zero, and the offset before trim lies
    # (code - 16) LSBs from it. The ends of the range need only 0.2 mV,
    # because the LSB is their difference over 31.
    set lsb [expr {3e-3*$vdd/1.2}]
    set code $codes(pulses)
    set residual($code) [measure pulses $code 0 $lsb 1e-4]
    set before [measure pulses $trim::centre \
        [expr {$residual($code) + ($code - $trim::centre)*$lsb}] $lsb 1e-4]
    set step $lsb
    if {abs($code - $trim::centre) >= 4} {
        set step [expr {($before - $residual($code))/($code - $trim::centre)}]
    }
    set low_end [measure pulses 0 [expr {$before + 16*$step}] [expr {1.5*$lsb}] 2e-4]
    set high_end [measure pulses 31 [expr {$before - 15*$step}] [expr {1.5*$lsb}] 2e-4]
    foreach run [lsort [array names codes]] {
        set code $codes($run)
        if {![info exists residual($code)]} {
            set residual($code) [measure pulses $code \
                [expr {$before - ($code - $trim::centre)*$step}] $lsb 1e-4]
        }
    }
    pulses close

    set after ""
    foreach run [lsort [array names codes]] {
        set code $codes($run)
        if {$after eq "" || abs($residual($code)) > abs($after)} {
            set after $residual($code)
            set worst $code
        }
    }
} message]} {
    puts stderr "trim: $message"
    exit 1
}

foreach run [lsort [array names codes]] {
    puts "code_$run = $codes($run)"
}
puts "code = $worst"
puts "offset_before_mv = [millivolts $before]"
puts "offset_after_mv = [millivolts $after]"
puts "span_mv = [millivolts [expr {($low_end - $high_end)/2.0}]]"
puts "lsb_mv = [format %.3f [expr {($low_end - $high_end)/31.0*1e3}]]"
puts "reads = [expr {[zero_bus reads] + [pulses reads]}]"
