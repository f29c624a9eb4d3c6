# Whole-macro frame decks for the Tcl benches: clocks, pins, pulse train, ripple.

source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval frames {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tau 0.56e-9
    variable tstart 2e-9
    # pulse delay from rf_in to cin less the correlators' clock buffer delay, tt schematic
    variable dvga 0.07e-9
}

# SIMULATOR SET-UP

# ngspice reads .spiceinit from its working folder: load the kit's OSDI models
proc frames::spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "spiceinit: no $path"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

proc frames::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# DECK

# Options (dict): header netlist vdd gain amplitude signs delays trim pins
# ripple_pp ripple_phase. signs and delays hold one value a frame (sign 0 for
# no pulse); trim is a static code as five bits, trim4 first; pins, when
# given, replaces it with a list of {frame {pin level ...}} changes of the
# trim and trim_en pins.
proc frames::deck {options} {
    variable root
    variable tau
    variable tstart
    variable dvga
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

    set lines [list "novcorr frame bench" ".options method=gear maxord=2 rshunt=1e12"]
    lappend lines ".include $header" ".include $netlist" ".include [file join $root spice novcorr.spice]"

    # supply, with ripple at the frame rate when asked
    set ripple_amplitude [expr {$ripple_pp / 2.0}]
    lappend lines "vsupply vdd 0 DC $vdd SIN($vdd $ripple_amplitude 100e6 0 0 $ripple_phase)"

    # gain and trim pins
    lappend lines "vgain1 gain1 0 [expr {$gain >= 2 ? $vdd : 0}]"
    lappend lines "vgain0 gain0 0 [expr {$gain % 2 ? $vdd : 0}]"
    if {![dict exists $options pins]} {
        set pins [list [list 0 [dict create trim4 [lindex $trim 0] trim3 [lindex $trim 1] \
            trim2 [lindex $trim 2] trim1 [lindex $trim 3] trim0 [lindex $trim 4] trim_en 0]]]
    }
    lappend lines {*}[pin_sources $pins $vdd]

    # clocks through 50 ohm, 40 ps edges
    for {set k 1} {$k <= 7} {incr k} {
        set delay [expr {$tstart + ($k - 1) * 0.5e-9 - 25e-12}]
        lappend lines "vp$k p${k}s 0 PULSE(0 $vdd $delay 50p 50p 450p 10n)" "rp$k p${k}s phi$k 50"
    }
    lappend lines "vpr prs 0 PULSE(0 $vdd [expr {$tstart + 4.5e-9 - 25e-12}] 50p 50p 4.45n 10n)" "rpr prs phir 50"

    # pulse train through 100 ohm
    lappend lines [stimulus::stepped_pwl vsign sign $signs $centre]
    lappend lines [stimulus::stepped_pwl vdelay delay $delays $centre]
    lappend lines "bfold fold 0 v = (time - $centre - v(delay)) - 10n*floor((time - $centre - v(delay) + 5n)/10n)"
    lappend lines "bsource emf 0 v = v(sign) * (abs(v(fold)) < 2n ? -$amplitude*(v(fold)/$tau)*exp((1 - (v(fold)/$tau)**2)/2) : 0)"
    lappend lines "rsource emf rf_in 100"

    lappend lines "xdut vdd 0 rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0 trim4 trim3 trim2 trim1 trim0 trim_en data late novcorr"
    lappend lines "cdata data 0 20f" "clate late 0 20f"

    # one sample line a frame: decisions late in the frame, buses before the comparators fire
    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(data) v(late) v(xdut.vcor1) v(xdut.vcor2) v(xdut.vref) i(vsupply)"
    lappend lines "tran 10p $stop 0 100p"
    for {set k 0} {$k < $count} {incr k} {
        set share [expr {$tstart + $k * 10e-9 + 5.4e-9}]
        set read [expr {$tstart + $k * 10e-9 + 8.5e-9}]
        lappend lines "meas tran d$k find v(data) at=$read" "meas tran l$k find v(late) at=$read"
        lappend lines "meas tran a$k find v(xdut.vcor1) at=$share" "meas tran c$k find v(xdut.vcor2) at=$share"
        lappend lines "meas tran r$k find v(xdut.vref) at=$share"
        lappend lines "echo \"frame $k \$&d$k \$&l$k \$&a$k \$&c$k \$&r$k\""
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

# The trim procedure's tester on the whole macro: each read simulates from
# the operating point, with the pin history so far and the input at rest.
# The supply is up from the start, so uptime is infinite.
namespace eval frames::tester {
    variable state
}

proc frames::tester::create {dir options} {
    variable state
    set handle tester[array size state]
    set state($handle) [dict create dir $dir options $options changes {} frame 0 reads 0]
    return [list frames::tester::call $handle]
}

proc frames::tester::call {handle command args} {
    variable state
    set tester $state($handle)
    switch -- $command {
        set_pins {
            set levels [lindex $args 0]
            dict for {pin level} $levels {
                if {$pin ni {trim4 trim3 trim2 trim1 trim0 trim_en}} {
                    error "tester: no pin $pin on the macro"
                }
            }
            dict lappend tester changes [list [dict get $tester frame] $levels]
        }
        wait_frames {
            set count [lindex $args 0]
            if {![string is integer -strict $count] || $count < 1} {
                error "tester: wait of '$count' frames"
            }
            dict incr tester frame $count
        }
        read_pin {
            if {[lindex $args 0] ne "late"} {
                error "tester: cannot read [lindex $args 0]"
            }
            set count [dict get $tester frame]
            if {$count < 1} {
                error "tester: read before any frame"
            }
            set zeros [lrepeat $count 0]
            set options [dict merge [dict get $tester options] \
                [dict create signs $zeros delays $zeros pins [dict get $tester changes]]]
            dict incr tester reads
            set name trim_read[dict get $tester reads]
            set samples [frames::run [dict get $tester dir] $name [frames::deck $options]]
            set state($handle) $tester
            set vdd [dict get $options vdd]
            return [expr {[dict get [lindex $samples end] late] > $vdd / 2}]
        }
        uptime {
            return inf
        }
        restart {
            dict set tester changes {}
            dict set tester frame 0
        }
        default {
            error "tester: unknown call $command"
        }
    }
    set state($handle) $tester
    return
}

# RUNS

# Runs a deck in DIR and returns its frame samples as a list of dicts.
proc frames::run {dir name text} {
    spiceinit $dir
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
    return [samples $output]
}

proc frames::samples {output} {
    set frames {}
    foreach line [split $output \n] {
        if {![string match "frame *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "samples: line '$line' has [llength $fields] fields"
        }
        lassign $fields - index data late vcor1 vcor2 vref
        measure::numbers "frame $index" [list $data $late $vcor1 $vcor2 $vref]
        if {$index != [llength $frames]} {
            error "samples: frame $index out of order"
        }
        lappend frames [dict create data $data late $late vcor1 $vcor1 vcor2 $vcor2 vref $vref]
    }
    if {[llength $frames] == 0} {
        error "samples: no frame lines"
    }
    return $frames
}
