# Figures taken from simulation records: crossing, lock point, ripple peak.

namespace eval measure {}

# NUMBER LISTS

proc measure::numbers {what values} {
    if {[llength $values] == 0} {
        error "$what: no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: not a number: '$value'"
        }
    }
    return $values
}

# Rising x values with as many y values; NUMERIC 0 leaves the y values unchecked
proc measure::pairs {what xs ys {numeric 1}} {
    numbers "$what x" $xs
    if {$numeric} {
        numbers "$what y" $ys
    }
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] x values against [llength $ys] y values"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "$what: x values must rise"
        }
    }
}

# DECISION CROSSING

# Delay at which the decision turns from early (0) to late (1), halfway
# between the last early and the first late step. A step that was still
# undecided at the capture is x0 or x1, after the value it settled to. Such a
# step may lie only within TOLERANCE (same unit as the delays) of those two
# steps. A decision that goes from late back to early with rising delay, or
# never changes, is an error.
proc measure::crossing {delays decisions {tolerance 0}} {
    pairs crossing $delays $decisions 0
    set values {}
    foreach decision $decisions {
        switch -- $decision {
            0 - 1 {lappend values $decision}
            x0 - x1 {lappend values [string index $decision 1]}
            default {
                error "crossing: decision '$decision' is neither 0, 1, x0 nor x1"
            }
        }
    }
    set first_late -1
    set last_early -1
    set i 0
    foreach value $values {
        if {$value == 0} {
            set last_early $i
            if {$first_late >= 0} {
                error "crossing: decision goes from late to early at [lindex $delays $i]"
            }
        } elseif {$first_late < 0} {
            set first_late $i
        }
        incr i
    }
    if {$first_late < 0} {
        error "crossing: decision is early over the whole sweep"
    }
    if {$last_early < 0} {
        error "crossing: decision is late over the whole sweep"
    }
    set before [lindex $delays $last_early]
    set after [lindex $delays $first_late]
    foreach delay $delays decision $decisions {
        if {[string index $decision 0] eq "x" && ($delay < $before - $tolerance || $delay > $after + $tolerance)} {
            error "crossing: undecided at $delay, away from the crossing"
        }
    }
    return [expr {($before + $after) / 2.0}]
}

# LOCK POINT

# Delay of the largest |value|, from a parabola through that sample and its
# two neighbours. A peak on the first or last sample is undecided.
proc measure::lock_point {delays values} {
    pairs lock_point $delays $values
    set best 0
    set i 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $i
        }
        incr i
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error "lock_point: largest value lies at the edge of the sweep"
    }
    set x0 [lindex $delays [expr {$best - 1}]]
    set x1 [lindex $delays $best]
    set x2 [lindex $delays [expr {$best + 1}]]
    set y0 [expr {abs([lindex $values [expr {$best - 1}]])}]
    set y1 [expr {abs([lindex $values $best])}]
    set y2 [expr {abs([lindex $values [expr {$best + 1}]])}]

    # vertex of the parabola through three points
    set numerator [expr {($x1 - $x0)**2 * ($y1 - $y2) - ($x1 - $x2)**2 * ($y1 - $y0)}]
    set denominator [expr {($x1 - $x0) * ($y1 - $y2) - ($x1 - $x2) * ($y1 - $y0)}]
    if {$denominator == 0} {
        return $x1
    }
    return [expr {$x1 - 0.5 * $numerator / $denominator}]
}

# WORST OF SEVERAL

proc measure::worst {values} {
    numbers worst $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# RIPPLE PHASE

# With ripple at the frame rate each ripple phase gives a constant error, so
# the shift follows D cos(theta - theta0). Two signed shifts at 0 and 90
# degrees give D and theta0 (degrees).
proc measure::ripple_peak {shift_0 shift_90} {
    numbers ripple_peak [list $shift_0 $shift_90]
    set peak [expr {hypot($shift_0, $shift_90)}]
    set phase [expr {atan2($shift_90, $shift_0) * 180.0 / acos(-1)}]
    if {$phase < 0} {
        set phase [expr {$phase + 360.0}]
    }
    return [list $peak $phase]
}

# SIMULATOR TABLES

# Reads an ngspice wrdata file: pairs of columns (x, y) for each vector.
# Returns a dict of column index to list of y values, plus key x.
proc measure::read_wrdata {path count} {
    if {![file exists $path]} {
        error "read_wrdata: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set xs {}
    set columns [dict create]
    set line_number 0
    foreach line [split [string trim $text] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            error "read_wrdata: $path line $line_number has [llength $fields] fields, not [expr {2 * $count}]"
        }
        numbers "read_wrdata line $line_number" $fields
        lappend xs [lindex $fields 0]
        for {set i 0} {$i < $count} {incr i} {
            dict lappend columns $i [lindex $fields [expr {2 * $i + 1}]]
        }
    }
    if {[llength $xs] == 0} {
        error "read_wrdata: $path holds no data"
    }
    dict set columns x $xs
    return $columns
}

# Value of "name = number" in a simulator log; the last one counts.
proc measure::read_figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "read_figure: no $name in the log"
    }
    if {![string is double -strict $found] || [regexp -nocase {nan|inf} $found]} {
        error "read_figure: $name is '$found'"
    }
    return $found
}

# SLOPE

# Least-squares slope of ys over xs; xs may repeat
proc measure::slope {xs ys} {
    numbers "slope x" $xs
    numbers "slope y" $ys
    if {[llength $xs] != [llength $ys]} {
        error "slope: [llength $xs] x values against [llength $ys] y values"
    }
    set count [llength $xs]
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "slope: needs two distinct x values"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + double($x) / $count}]
        set mean_y [expr {$mean_y + double($y) / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}
