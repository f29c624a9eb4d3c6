# Whole-macro frame decks for the Tcl benches: clocks, pins, pulse train, ripple.

source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] tester.tcl]

namespace eval frames {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tau 0.56e-9
    variable tstart 2e-9
    # pulse delay from rf_in to cin less the correlators' clock buffer delay, tt schematic
    variable dvga 0.07e-9
    # instants within a frame, from its start
    variable phir_rise 4.5e-9
    variable capture 6.5e-9       ;# the patch's logic captures data and late
    variable hold 8.5e-9          ;# outputs still held, before the next decision
    # the other bus of each correlator, which each bus is read against
    variable references {vcor1 vcor1n vcor2 vcor2n}
    # Each bus pair is read as its comparator's sense2, the stage before
    # fire, falls through VDD/2: once decided, a comparator joins its inputs.
    variable firing {vcor1 xcore.xdata.sense2 vcor2 xcore.xlate.sense2}
}

# SIMULATOR SET-UP

proc frames::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# DECK

# Lines shared by the frame deck and the tester: the macro with its clocks
# through 50 ohm, its gain pins and the pulse source through 100 ohm. The
# pulse takes its sign and delay from nodes sign and delay, held over each
# frame by the caller.
proc frames::body {vdd gain amplitude dvga} {
    variable root
    variable tau
    variable tstart
    set lines [list ".include [file join $root spice novcorr.spice]"]

    lappend lines "vgain1 gain1 0 [expr {$gain >= 2 ? $vdd : 0}]"
    lappend lines "vgain0 gain0 0 [expr {$gain % 2 ? $vdd : 0}]"

    # clocks, 40 ps edges
    for {set k 1} {$k <= 7} {incr k} {
        set delay [expr {$tstart + ($k - 1) * 0.5e-9 - 25e-12}]
        lappend lines "vp$k p${k}s 0 PULSE(0 $vdd $delay 50p 50p 450p 10n)" "rp$k p${k}s phi$k 50"
    }
    lappend lines "vpr prs 0 PULSE(0 $vdd [expr {$tstart + 4.5e-9 - 25e-12}] 50p 50p 4.45n 10n)" "rpr prs phir 50"

    # pulse train
    set centre [expr {$tstart + 2e-9 - $dvga}]
    lappend lines "bfold fold 0 v = (time - $centre - v(delay)) - 10n*floor((time - $centre - v(delay) + 5n)/10n)"
    lappend lines "bsource emf 0 v = v(sign) * (abs(v(fold)) < 2n ? -$amplitude*(v(fold)/$tau)*exp((1 - (v(fold)/$tau)**2)/2) : 0)"
    lappend lines "rsource emf rf_in 100"

    lappend lines "xdut vdd 0 rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0 trim4 trim3 trim2 trim1 trim0 trim_en data late novcorr"
    lappend lines "cdata data 0 20f" "clate late 0 20f"
    return $lines
}

# Options (dict): header netlist vdd gain amplitude signs delays trim pins
# ripple_pp ripple_phase. signs and delays hold one value a frame (sign 0 for
# no pulse); trim is a static code as five bits, trim4 first; pins, when
# given, replaces it with a list of {frame {pin level ...}} changes of the
# trim and trim_en pins.
proc frames::deck {options} {
    variable tstart
    variable dvga
    variable capture
    variable hold
    variable references
    variable firing
    variable phir_rise
    set defaults [dict create gain 3 amplitude 0.01 trim {1 0 0 0 0} \
        ripple_pp 0 ripple_phase 0 dvga $dvga]
    set options [dict merge $defaults $options]
    foreach key {header netlist vdd signs delays} {
        if {![dict exists $options $key]} {
            error "deck: option $key missing"
        }
    }
    dict with options {}
    set count [llength $signs]
    if {[llength $delays] != $count} {
        error "deck: [llength $delays] delays for $count frames"
    }
    set centre [expr {$tstart + 2e-9 - $dvga}]
    set stop [expr {$tstart + $count * 10e-9}]

    set lines [list "novcorr frame bench" ".options method=gear maxord=2 rshunt=1e10"]
    lappend lines ".include $header" ".include $netlist"

    # supply, with ripple at the frame rate when asked
    set ripple_amplitude [expr {$ripple_pp / 2.0}]
    lappend lines "vsupply vdd 0 DC $vdd SIN($vdd $ripple_amplitude 100e6 0 0 $ripple_phase)"

    if {![dict exists $options pins]} {
        set pins [list [list 0 [dict create trim4 [lindex $trim 0] trim3 [lindex $trim 1] \
            trim2 [lindex $trim 2] trim1 [lindex $trim 3] trim0 [lindex $trim 4] trim_en 0]]]
    }
    lappend lines {*}[pin_sources $pins $vdd]
    lappend lines [stimulus::stepped_pwl vsign sign $signs $centre]
    lappend lines [stimulus::stepped_pwl vdelay delay $delays $centre]
    lappend lines {*}[body $vdd $gain $amplitude $dvga]

    # per frame: outputs at the capture and while still held, buses at their
    # comparators' firing instants
    set saved {v(data) v(late) i(vsupply)}
    foreach {bus reference} $references {
        lappend saved v(xdut.$bus) v(xdut.$reference) v(xdut.[dict get $firing $bus])
    }
    lappend lines ".control" "set num_threads=1"
    lappend lines "save [join [lsort -unique $saved]]"
    lappend lines "tran 10p $stop 0 100p"
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$tstart + $k * 10e-9}]
        set at_capture [format %.6g [expr {$start + $capture}]]
        set at_hold [format %.6g [expr {$start + $hold}]]
        set at_phir [format %.6g [expr {$start + $phir_rise}]]
        set at_latest [format %.6g [expr {$start + $phir_rise + 3e-9}]]
        set fields {}
        foreach pin {data late} {
            lappend lines "meas tran ${pin}c$k find v($pin) at=$at_capture" \
                "meas tran ${pin}h$k find v($pin) at=$at_hold"
            lappend fields "\$&${pin}c$k" "\$&${pin}h$k"
        }
        foreach {bus reference} $references {
            set edge [dict get $firing $bus]
            lappend lines "meas tran ${bus}_t$k when v(xdut.$edge)=[expr {$vdd/2.0}] fall=1 from=$at_phir to=$at_latest" \
                "meas tran ${bus}_$k find v(xdut.$bus) at=\$&${bus}_t$k" \
                "meas tran ${bus}_ref$k find v(xdut.$reference) at=\$&${bus}_t$k"
            lappend fields "\$&${bus}_$k" "\$&${bus}_ref$k"
        }
        lappend lines "echo \"frame $k [join $fields]\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Digital pin sources from {frame {pin level ...}} changes; a change takes
# effect 0.5 ns before its frame starts, and a pin never named stays low.
proc frames::pin_sources {changes vdd} {
    variable tstart
    set lines {}
    foreach pin {trim4 trim3 trim2 trim1 trim0 trim_en} {
        set points [list 0 0]
        foreach change $changes {
            lassign $change frame levels
            if {![dict exists $levels $pin]} {
                continue
            }
            set level [dict get $levels $pin]
            if {$level ni {0 1}} {
                error "pin_sources: $pin level '$level' is not 0 or 1"
            }
            set level [expr {$level ? $vdd : 0}]
            if {$frame == 0} {
                set points [list 0 $level]
                continue
            }
            set time [expr {$tstart + $frame * 10e-9 - 0.5e-9}]
            lappend points [format %.6g $time] [lindex $points end]
            lappend points [format %.6g [expr {$time + 50e-12}]] $level
        }
        lappend lines "v$pin $pin 0 PWL([join $points])"
    }
    return $lines
}

# TESTER

# The trim procedure's tester on the whole macro: one ngspice in pipe mode
# (tester::ngspice), the input at rest, the supply up from the start. Pins
# change and late is read 0.5 ns after phir falls, while the bus reset holds
# the buses and every trim DAC plate is at rest; late still holds the frame's
# decision there.
proc frames::tester {name dir options} {
    variable tstart
    variable phir_rise
    set defaults [dict create gain 3 amplitude 0.01 dvga 0]
    set options [dict merge $defaults $options]
    dict with options {}
    set pins [dict create sign {sign 0 analog 0} delay {delay 0 analog 0} trim_en {trim_en 0 digital 0}]
    foreach pin {trim4 trim3 trim2 trim1 trim0} value {1 0 0 0 0} {
        dict set pins $pin [list $pin 0 digital $value]
    }
    return [tester::ngspice $name -dir [file join $dir $name] -header $header -netlist $netlist \
        -body [join [body $vdd $gain $amplitude $dvga] \n] -vdd $vdd -pins $pins -outputs {late late} \
        -phase [expr {$tstart + $phir_rise + 5e-9}] -step 10e-12 -maxstep 100e-12 -horizon 1e-6 \
        -options "method=gear maxord=2 rshunt=1e10"]
}

# RUNS

# Runs a deck in DIR and returns its frame samples as a list of dicts.
proc frames::run {dir name text vdd} {
    tester::spiceinit $dir
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $log 2>@1}]
    cd $here
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck, see $log"
    }
    if {[regexp -line {^.*(Error|error:|failed|Timestep too small).*$} $output line]} {
        error "ngspice reported '$line' on $deck"
    }
    return [samples $output $vdd]
}

# An output counts as decided when it is a valid logic level at the capture
# (beyond 30% or 70% of VDD, as the tester reads it) and stays on the same
# side of VDD/2 while held. Otherwise it is x0 or x1, after the side it is
# held on.
proc frames::decided {at_capture at_hold vdd} {
    set held [expr {$at_hold > 0.5 * $vdd}]
    if {$held && $at_capture > 0.7 * $vdd} {
        return 1
    }
    if {!$held && $at_capture < 0.3 * $vdd} {
        return 0
    }
    return x$held
}

proc frames::samples {output vdd} {
    variable references
    set width [expr {2 + 4 + [llength $references]}]
    set frames {}
    foreach line [split $output \n] {
        if {![string match "frame *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "samples: line '$line' has [llength $fields] fields"
        }
        set index [lindex $fields 1]
        set values [lrange $fields 2 end]
        measure::numbers "frame $index" $values
        if {$index != [llength $frames]} {
            error "samples: frame $index out of order"
        }
        lassign $values data_capture data_hold late_capture late_hold
        set frame [dict create data [decided $data_capture $data_hold $vdd] \
            late [decided $late_capture $late_hold $vdd] data_v $data_capture late_v $late_capture]
        foreach {bus reference} $references {bus_v reference_v} [lrange $values 4 end] {
            dict set frame $bus [expr {$bus_v - $reference_v}]
        }
        lappend frames $frame
    }
    if {[llength $frames] == 0} {
        error "samples: no frame lines"
    }
    return $frames
}
