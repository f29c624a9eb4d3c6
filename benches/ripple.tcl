#!/usr/bin/env tclsh
# Shift of the decision crossing under 20 mVpp, 100 MHz ripple on VDD.

set root [pwd]
source [file join $root tcl sweep.tcl]

# The ripple runs at the frame rate, so each ripple phase gives a fixed error
# and the shift goes as D cos(phase - phase0). Shifts at 0 and 90 degrees give
# D and phase0, and one run at the worse polarity's phase0 confirms it. Each
# search sweeps +-15 ps around the crossing without ripple (the shifts read
# 7.9 to 10.6 ps in the CI run of commit 7ff2ba9), widens to +-100 ps when the
# crossing lies outside, and fails when the decision never changes.
if {[catch {
    set dir [frames::env SIGNOFF_DIR]
    lassign [sweep::trimmed $dir] code options
    set quiet [sweep::decision $dir $options quiet]

    set shifts [dict create]
    foreach phase {0 90} {
        set found [sweep::near $dir [dict merge $options [dict create ripple_pp 0.02 ripple_phase $phase]] \
            ripple$phase [dict get $quiet one] [dict get $quiet zero] 15e-12 100e-12]
        foreach polarity {one zero} {
            dict set shifts $polarity $phase [expr {([dict get $found $polarity] - [dict get $quiet $polarity]) * 1e12}]
        }
    }

    # one confirming run at the worst phase of the worse polarity
    set worst 0
    set worst_phase 0
    foreach polarity {one zero} {
        lassign [measure::ripple_peak [dict get $shifts $polarity 0] [dict get $shifts $polarity 90]] peak phase
        dict set shifts $polarity peak $peak
        dict set shifts $polarity phase $phase
        if {$peak > $worst} {
            set worst $peak
            set worst_phase $phase
        }
    }
    set found [sweep::near $dir [dict merge $options [dict create ripple_pp 0.02 ripple_phase $worst_phase]] \
        confirm [dict get $quiet one] [dict get $quiet zero] 15e-12 100e-12]
    foreach polarity {one zero} {
        set confirmed [expr {([dict get $found $polarity] - [dict get $quiet $polarity]) * 1e12}]
        dict set shifts $polarity confirmed $confirmed
        set worst [expr {max($worst, abs($confirmed))}]
    }
} message]} {
    puts stderr "ripple: $message"
    exit 1
}

puts "code = $code"
foreach polarity {one zero} {
    puts "shift_${polarity}_0_ps = [format %.1f [dict get $shifts $polarity 0]]"
    puts "shift_${polarity}_90_ps = [format %.1f [dict get $shifts $polarity 90]]"
    puts "shift_${polarity}_peak_ps = [format %.1f [dict get $shifts $polarity peak]]"
    puts "worst_phase_${polarity}_deg = [format %.0f [dict get $shifts $polarity phase]]"
    puts "shift_${polarity}_confirmed_ps = [format %.1f [dict get $shifts $polarity confirmed]]"
}
puts "confirm_phase_deg = [format %.0f $worst_phase]"
puts "shift_ps = [format %.1f $worst]"
