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

# Frames start at 0 with phi1 at 1 ns and phir from 5.5 ns to 10 ns. The
# off-lock pulses are 1 bits arriving 300 ps late at the VGA output, in the
# first OFFLOCK frames only.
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
    lappend lines "xcross vdd 0 vga_out cin vb vref_gen phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor vcorn busrst share crosscorr"

    # comparator, with the tester's analog pin v_pin_vos in series with its vcorn input
    lappend lines "xtrim vdd 0 vcor vcorn_cmp vref_gen phir busrst share trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim"
    lappend lines "clate late 0 20f"

    # bus difference for the tester's reads, drawing nothing from the buses
    lappend lines "bbus bus 0 v = v(vcor) - v(vcorn)"
    return [join $lines \n]
}

# Pins change and late is read 0.5 ns after phir falls: the bus reset holds
# the buses, every DAC plate is at rest, and late still holds the last frame.
# -reltol sets the tester's tolerance. At 1e-4 one code read up to 0.15 mV
# apart in successive frames (0.03 mV at 3e-5, for 1.3 times the run time),
# which the half step's window leaves room for, so the buses are read at
# 1e-4 and the DAC's own steps are held by the dac bench at 3e-5.
proc new_tester {name dir vdd args} {
    array set option {-offlock 0 -ic {} -powerup dc -reltol 1e-4}
    array set option $args
    set pins [dict create vos {vcorn vcorn_cmp analog 0} trim_en {trim_en 0 digital 0}]
    foreach {pin value} [trim::pins $trim::centre] {
        dict set pins $pin [list $pin 0 digital $value]
    }
    return [tester::ngspice $name -dir [file join $dir $name] \
        -header [env SIGNOFF_HEADER] -netlist [env SIGNOFF_NETLIST] \
        -body [body $vdd $option(-offlock)] -vdd $vdd -pins $pins \
        -outputs {late late} -probes {bus xtrim.sense2} -phase 0.5e-9 \
        -ic $option(-ic) -powerup $option(-powerup) -maxstep 50e-12 \
        -options "method=gear reltol=$option(-reltol) rshunt=1e12" \
        -horizon [expr {$option(-powerup) eq "ramp" ? 8e-6 : 2e-6}]]
}

# Offset at CODE with trim_en low, bisected to RESOLUTION within WIDTH of
# GUESS. The source sits at the comparator's input and touches no bus, so a
# step waits one frame. An offset outside the bracket is searched again over
# the whole range.
proc measure {tester code guess width resolution} {
    if {[catch {trim::offset $tester $code 0 -frames 1 -resolution $resolution \
            -low [expr {$guess - $width}] -high [expr {$guess + $width}]} volts]} {
        set volts [trim::offset $tester $code 0 -frames 1 -resolution $resolution \
            -low -0.15 -high 0.15]
    }
    return $volts
}

# The last frame's phir rise, from the tester's event time
proc last_phir {tester} {
    return [expr {[$tester now] - 5e-9}]
}

# Vcor2 - Vcor2n at the firing instant of the last of FRAMES frames after
# the pins change, as sense2 (the stage before fire) falls through VDD/2,
# before the comparator's kickback. The plates take the new code in the
# first of them, and the comparator, having decided, joined the buses in the
# frame before, which leaves little charge of the old code in the templates
# (about 0.45% of the last frame's bus difference reached the next one in
# the trim runs). The series source holds 0.1 V, beyond any offset in the
# span, so that the comparator decides alike in every reading: the frame
# after a turned decision read 0.25 mV apart.
proc bus_difference {tester code trim_en vdd frames} {
    $tester set_pins [concat [trim::pins $code $trim_en] {vos 0.1}]
    $tester wait_frames $frames
    set phir [last_phir $tester]
    set fire [$tester meas "when v(xtrim.sense2)=[expr {$vdd/2}] fall=1 from=$phir to=[expr {$phir + 3e-9}]"]
    return [$tester meas "find v(bus) at=$fire"]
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

    # SEARCHES
    # Every sample searches after six frames of off-lock pulses, and the
    # tester that searched measures the offset at its code, bisected on the
    # series source within an LSB of zero (the search ends within half an
    # LSB), and reads the buses. Searched from the operating point without
    # them, tt sample 4 ended at -2.02 mV: its first decisions came while the
    # references still moved from the clocks' start. The other start of
    # design review R6, buses at 0 V, is a hazard of the procedure and not
    # of mismatch: it runs in the first sample only (and in a run without
    # mismatch).
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set reads 0
    if {$seed eq "" || $seed eq "0" || $seed eq "1"} {
        new_tester zero_bus $dir $vdd -ic {vcor 0 vcorn 0}
        set codes(zero_bus) [trim::search zero_bus]
        incr reads [zero_bus reads]
        zero_bus close
    }
    new_tester pulses $dir $vdd -offlock 6
    pulses wait_frames 6
    set codes(pulses) [trim::search pulses]
    set code $codes(pulses)
    set lsb [expr {3e-3*$vdd/1.2}]
    set residual [measure pulses $code 0 $lsb 1e-4]
    if {"ramp" in $argv} {
        new_tester ramp $dir $vdd -powerup ramp
        set codes(ramp) [trim::search ramp]
        incr reads [ramp reads]
        ramp close
    }

    # BUS READINGS
    # A local step or the half step is a difference of bus charge, read from
    # Vcor2 - Vcor2n at the firing instant. The offset at any other code is
    # the residual less the change of that difference. Each code is read in
    # the frame after its pins change. The comparator joins its inputs with
    # the series source between them, so every frame ends with vos across
    # the templates and 3 to 5% of it in the next frame: the same in every
    # reading once vos has held a frame. About 0.45% of a frame's bus
    # difference reaches the next frame, 0.2 mV at most on the jumps to the
    # ends of the range, under 0.5% of the span.
    pulses set_pins {vos 0.1}
    pulses wait_frames 1
    set readings [dict create]
    set order [list [list $code 0]]
    if {$code < 31} {
        lappend order [list [expr {$code + 1}] 0]
    }
    lappend order [list $code 1]
    if {$code > 0} {
        lappend order [list [expr {$code - 1}] 0]
    }
    foreach run [array names codes] {
        lappend order [list $codes($run) 0]
    }
    lappend order [list $trim::centre 0] {0 0} {31 0}
    foreach step $order {
        lassign $step reading trim_en
        set key [expr {$trim_en ? "trim" : $reading}]
        if {![dict exists $readings $key]} {
            dict set readings $key [bus_difference pulses $reading $trim_en $vdd 1]
        }
    }
    incr reads [pulses reads]
    pulses close

    set figures [trim::figures $code $residual $readings]
    set after ""
    foreach run [lsort [array names codes]] {
        set offset [trim::offset_at $codes($run) $code $residual $readings]
        if {$after eq "" || abs($offset) > abs($after)} {
            set after $offset
            set worst $codes($run)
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
puts "offset_before_mv = [millivolts [dict get $figures offset_before]]"
puts "offset_after_mv = [millivolts $after]"
puts "span_mv = [millivolts [dict get $figures span]]"
foreach step [dict get $figures steps] {
    puts "lsb_mv = [format %.3f [expr {$step*1e3}]]"
}
puts "half_step_ratio = [format %.3f [dict get $figures half_ratio]]"
puts "reads = $reads"
