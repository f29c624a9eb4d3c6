# Decision crossing against pulse delay on the whole macro, and the trim search.

source [file join [file dirname [info script]] frames.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval sweep {
    variable coarse_step 40e-12
    variable coarse_span 120e-12
    variable wide_span 200e-12
    variable fine_step 5e-12
    # The fine sweep reaches one fine step beyond each end of the coarse
    # bracket: the same delay read after another frame can sit 0.3 mV away
    # (dt at ss_cold), so the crossing may lie just outside the bracket.
    variable fine_span 25e-12
    # an undecided step may lie within 1 mV of the threshold: 1 mV over the
    # least Vcor2 slope of 0.18 mV/ps
    variable undecided_band 5.6e-12
}

# Whole macro at 24 dB from a 10 mV source, after the production trim search.
# Returns the code and the bench options with that code set.
proc sweep::trimmed {dir} {
    set options [dict create header [frames::env SIGNOFF_HEADER] netlist [frames::env SIGNOFF_NETLIST] \
        vdd [frames::env SIGNOFF_VDD] gain 3 amplitude 0.01]
    set tester [frames::tester trim_search $dir $options]
    set failed [catch {::trim::search $tester} code]
    $tester close
    if {$failed} {
        error "trim search: $code"
    }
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

# Timing decision of the patch's logic: late XNOR data (1 = late), marked x
# where either output was not decided at the capture
proc sweep::decisions {samples polarity} {
    set decisions {}
    set index [expr {$polarity ? 2 : 3}]
    for {} {$index < [llength $samples]} {incr index 2} {
        set frame [lindex $samples $index]
        set late [dict get $frame late]
        set data [dict get $frame data]
        set decision [expr {[string index $late end] == [string index $data end]}]
        if {[string index $late 0] eq "x" || [string index $data 0] eq "x"} {
            set decision x$decision
        }
        lappend decisions $decision
    }
    return $decisions
}

proc sweep::crossing {delays decisions} {
    variable undecided_band
    return [measure::crossing $delays $decisions $undecided_band]
}

# Bus less its reference, settled, for each frame of one polarity
proc sweep::column {samples polarity name} {
    set values {}
    set index [expr {$polarity ? 2 : 3}]
    for {} {$index < [llength $samples]} {incr index 2} {
        lappend values [dict get [lindex $samples $index] $name]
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

# One sweep of both polarities over the given delays; returns the samples.
proc sweep::run {dir options name ones zeros} {
    set pairs {}
    foreach a $ones b $zeros {
        lappend pairs [list $a $b]
    }
    lassign [pairs $pairs] signs frame_delays
    return [frames::run $dir $name [frames::deck [dict merge $options \
        [dict create signs $signs delays $frame_delays]]] [dict get $options vdd]]
}

proc sweep::around {centre span step} {
    return [range [expr {$centre - $span}] [expr {$centre + $span}] $step]
}

# Fine delays around a coarse crossing, the midpoint of its bracket
proc sweep::fine_delays {coarse} {
    variable fine_step
    variable fine_span
    return [around $coarse $fine_span $fine_step]
}

# Crossing of each polarity: a coarse sweep of +-SPAN around its CENTRE, then
# a fine sweep around the coarse bracket. Delays in seconds. Returns the two
# crossings and the coarse sweep (delays and samples).
proc sweep::search {dir options name centre_one centre_zero span} {
    variable coarse_step

    set ones [around $centre_one $span $coarse_step]
    set zeros [around $centre_zero $span $coarse_step]
    set samples [run $dir $options ${name}_coarse $ones $zeros]
    set coarse_one [crossing $ones [decisions $samples 1]]
    set coarse_zero [crossing $zeros [decisions $samples 0]]

    set fine_one [fine_delays $coarse_one]
    set fine_zero [fine_delays $coarse_zero]
    set fine [run $dir $options ${name}_fine $fine_one $fine_zero]
    return [dict create one [crossing $fine_one [decisions $fine 1]] \
        zero [crossing $fine_zero [decisions $fine 0]] \
        delays_one $ones delays_zero $zeros samples $samples]
}

# A search that lies close to a known crossing (under ripple, say): one fine
# sweep of +-SPAN around each polarity's centre, and the coarse search over
# +-WIDE only when the crossing lies outside it.
proc sweep::near {dir options name centre_one centre_zero span wide} {
    variable fine_step
    set ones [around $centre_one $span $fine_step]
    set zeros [around $centre_zero $span $fine_step]
    set samples [run $dir $options ${name}_near $ones $zeros]
    if {[catch {
        set one [crossing $ones [decisions $samples 1]]
        set zero [crossing $zeros [decisions $samples 0]]
    } message]} {
        if {![string match "*over the whole sweep*" $message]} {
            error $message
        }
        return [search $dir $options $name $centre_one $centre_zero $wide]
    }
    return [dict create one $one zero $zero]
}

# Lock point, both crossings from it (ps) and the Vcor2 slope at lock (mV/ps).
# The coarse sweep spans +-120 ps, a little more than the decision window,
# and widens to +-200 ps when the crossing or the lock point lies outside it.
proc sweep::decision {dir options name} {
    variable coarse_step
    variable coarse_span
    variable wide_span
    if {[catch {
        set found [search $dir $options $name 0 0 $coarse_span]
        set delays [dict get $found delays_one]
        set samples [dict get $found samples]
        set lock [lock $delays $samples]
    } message]} {
        if {![string match "*whole sweep*" $message] && ![string match "*edge of the sweep*" $message]} {
            error $message
        }
        set found [search $dir $options ${name}_wide 0 0 $wide_span]
        set delays [dict get $found delays_one]
        set samples [dict get $found samples]
        set lock [lock $delays $samples]
    }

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

# Delay of the largest |Vcor1 - Vref|, both polarities averaged
proc sweep::lock {delays samples} {
    set magnitude {}
    foreach a [column $samples 1 vcor1] b [column $samples 0 vcor1] {
        lappend magnitude [expr {(abs($a) + abs($b)) / 2}]
    }
    return [measure::lock_point $delays $magnitude]
}
