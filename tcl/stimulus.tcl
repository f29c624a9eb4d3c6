# Pulse-train sources for the frame benches: bit signs and per-frame delays.

namespace eval stimulus {
    variable frame 10e-9
}

# PRBS7 (x^7 + x^6 + 1) from the all-ones state, COUNT bits
proc stimulus::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Stepped PWL that holds VALUES[k] over frame k. Steps fall midway between
# pulses (CENTRE + 5 ns + k frames) so no pulse is cut. Times in seconds.
proc stimulus::stepped_pwl {name node values centre} {
    variable frame
    if {[llength $values] == 0} {
        error "stepped_pwl: no values for $name"
    }
    set points [list 0 [lindex $values 0]]
    set k 0
    foreach value [lrange $values 1 end] {
        set edge [expr {$centre + 0.5 * $frame + $k * $frame}]
        lappend points [format %.6g $edge] [lindex $values $k]
        lappend points [format %.6g [expr {$edge + 10e-12}]] $value
        incr k
    }
    set lines "$name $node 0 PWL("
    foreach {time value} $points {
        append lines "\n+ $time $value"
    }
    append lines " )"
    return $lines
}

# +1 for a 1 bit, -1 for a 0 bit
proc stimulus::signs {bits} {
    set signs {}
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "signs: bit '$bit' is neither 0 nor 1"
        }
        lappend signs [expr {$bit ? 1 : -1}]
    }
    return $signs
}
