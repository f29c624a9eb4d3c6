# Decision crossing against pulse delay on the whole macro, and the trim search.

source [file join [file dirname [info script]] frames.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval sweep {
    variable coarse_step 40e-12
    variable coarse_span 200e-12
    variable fine_step 5e-12
    variable fine_span 20e-12
}

# Whole macro at 24 dB from a 10 mV source, after the production trim search.
# Returns the code and the bench options with that code set.
proc sweep::trimmed {dir} {
    set options [dict create header [frames::env SIGNOFF_HEADER] netlist [frames::env SIGNOFF_NETLIST] \
        vdd [frames::env SIGNOFF_VDD] gain 3 amplitude 0.01]
    set code [::trim::search [frames::tester::create $dir $options]]
    return [list $code [dict merge $options [dict create trim [bits $code]]]]
}

proc sweep::bits {code} {
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Frames for a list of delay pairs: a 1 bit at the first delay, then a 0 bit
# at the second, after a warm-up pair, so every bit follows the opposite bit.
proc sweep::pairs {pairs} {
    set signs {1 -1}
    set delays {0 0}
    foreach pair $pairs {
        lassign $pair one zero
        lappend signs 1 -1
        lappend delays $one $zero
    }
    return [list $signs $delays]
}

# Timing decision of the patch's logic: late XNOR data (1 = late)
proc sweep::decisions {samples vdd polarity} {
    set decisions {}
    set index [expr {$polarity ? 2 : 3}]
    for {} {$index < [llength $samples]} {incr index 2} {
        set frame [lindex $samples $index]
        set late [expr {[dict get $frame late] > $vdd / 2}]
        set data [expr {[dict get $frame data] > $vdd / 2}]
        lappend decisions [expr {$late == $data}]
    }
    return $decisions
}

proc sweep::column {samples polarity name} {
    set values {}
    set index [expr {$polarity ? 2 : 3}]
    for {} {$index < [llength $samples]} {incr index 2} {
        set frame [lindex $samples $index]
        lappend values [expr {[dict get $frame $name] - [dict get $frame vref]}]
    }
    return $values
}

proc sweep::range {from to step} {
    set values {}
    set count [expr {round(($to - $from) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$from + $i * $step}]
    }
    return $values
}

# Crossing of each polarity: a coarse sweep of +-SPAN around its CENTRE, then
# a fine sweep around the coarse bracket. Delays in seconds. Returns the two
# crossings and the coarse sweep (delays and samples).
proc sweep::search {dir options name centre_one centre_zero span} {
    variable coarse_step
    variable fine_step
    variable fine_span
    set vdd [dict get $options vdd]

    # COARSE
    set offsets [range -$span $span $coarse_step]
    set ones {}
    set zeros {}
    set pairs {}
    foreach offset $offsets {
        lappend ones [expr {$centre_one + $offset}]
        lappend zeros [expr {$centre_zero + $offset}]
        lappend pairs [list [lindex $ones end] [lindex $zeros end]]
    }
    lassign [pairs $pairs] signs frame_delays
    set samples [frames::run $dir ${name}_coarse [frames::deck [dict merge $options \
        [dict create signs $signs delays $frame_delays]]]]
    set coarse_one [measure::crossing $ones [decisions $samples $vdd 1]]
    set coarse_zero [measure::crossing $zeros [decisions $samples $vdd 0]]

    # FINE
    set fine_one [range [expr {$coarse_one - $fine_span}] [expr {$coarse_one + $fine_span}] $fine_step]
    set fine_zero [range [expr {$coarse_zero - $fine_span}] [expr {$coarse_zero + $fine_span}] $fine_step]
    set pairs {}
    foreach a $fine_one b $fine_zero {
        lappend pairs [list $a $b]
    }
    lassign [pairs $pairs] signs frame_delays
    set fine [frames::run $dir ${name}_fine [frames::deck [dict merge $options \
        [dict create signs $signs delays $frame_delays]]]]

    return [dict create one [measure::crossing $fine_one [decisions $fine $vdd 1]] \
        zero [measure::crossing $fine_zero [decisions $fine $vdd 0]] \
        delays_one $ones delays_zero $zeros samples $samples]
}

# Lock point, both crossings from it (ps) and the Vcor2 slope at lock (mV/ps)
proc sweep::decision {dir options name} {
    variable coarse_step
    variable coarse_span
    set found [search $dir $options $name 0 0 $coarse_span]
    set delays [dict get $found delays_one]
    set samples [dict get $found samples]

    set magnitude {}
    foreach a [column $samples 1 vcor1] b [column $samples 0 vcor1] {
        lappend magnitude [expr {(abs($a) + abs($b)) / 2}]
    }
    set lock [measure::lock_point $delays $magnitude]

    # slope of Vcor2 near lock, both polarities folded to a 1 bit
    set xs {}
    set ys {}
    foreach delay $delays a [column $samples 1 vcor2] b [column $samples 0 vcor2] {
        if {abs($delay - $lock) <= 1.5 * $coarse_step} {
            lappend xs $delay $delay
            lappend ys $a [expr {-$b}]
        }
    }
    set slope [expr {abs([measure::slope $xs $ys]) * 1e-12 * 1e3}]

    set crossing_one [expr {([dict get $found one] - $lock) * 1e12}]
    set crossing_zero [expr {([dict get $found zero] - $lock) * 1e12}]
    return [dict create lock $lock one [dict get $found one] zero [dict get $found zero] \
        lock_ps [expr {$lock * 1e12}] crossing_one_ps $crossing_one crossing_zero_ps $crossing_zero \
        crossing_ps [measure::worst [list $crossing_one $crossing_zero]] slope_mv_per_ps $slope]
}
