namespace eval trim {
    variable frame 10e-9
    variable settle_frames 2        ;# after trim_en and after every code change
    variable powerup_wait 5e-6      ;# references settle before the first decision
    variable bits {trim4 trim3 trim2 trim1 trim0}
    variable centre 16
}

# CODE AND PINS

proc trim::pins {code {trim_en ""}} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code '$code' is not 0 to 31"
    }
    set pins {}
    foreach name $bits weight {16 8 4 2 1} {
        lappend pins $name [expr {($code & $weight) ? 1 : 0}]
    }
    if {$trim_en ne ""} {
        lappend pins trim_en $trim_en
    }
    return $pins
}

proc trim::read_late {tester} {
    set value [{*}$tester read_pin late]
    if {$value ne "0" && $value ne "1"} {
        error "tester returned '$value' for late"
    }
    return $value
}

# Waits the settling frames, and longer when the supply came up less than
# 5 us ago.
proc trim::settle {tester {frames ""}} {
    variable frame
    variable settle_frames
    variable powerup_wait
    if {$frames eq ""} {
        set frames $settle_frames
    }
    set uptime [{*}$tester uptime]
    if {$uptime ne "inf" && ![string is double -strict $uptime]} {
        error "tester returned '$uptime' for uptime"
    }
    if {$uptime ne "inf"} {
        set remaining [expr {$powerup_wait - $uptime}]
        set needed [expr {int(ceil($remaining/$frame - 1e-9))}]
        if {$needed > $frames} {
            set frames $needed
        }
    }
    {*}$tester wait_frames $frames
}

# SEARCH

# TESTER is a command prefix taking
#   set_pins {name value ...}   digital pins 0 or 1, analog pins in volts
#   wait_frames N
#   read_pin late               0 or 1
#   uptime                      seconds since VDD came up, or inf
#   restart                     power on again with the pins as they are
# so the same search runs against ngspice and against a model.
#
# Binary search, MSB first, on the sign of late with trim mode on. late = 1
# means Vcor2 still reads below Vref, so the bit stays set: the DAC raises
# Vcor2 with rising code. Trim mode adds half an LSB the other way, which
# puts the final code within half an LSB of zero offset. Leaves the part in
# normal mode with the chosen code, and returns the code.
proc trim::search {tester} {
    set code 0
    set first 1
    foreach weight {16 8 4 2 1} {
        set trial [expr {$code | $weight}]
        if {$first} {
            {*}$tester set_pins [pins $trial 1]
            set first 0
        } else {
            {*}$tester set_pins [pins $trial]
        }
        settle $tester
        if {[read_late $tester]} {
            set code $trial
        }
    }
    {*}$tester set_pins [pins $code 0]
    return $code
}

# OFFSET MEASUREMENT

# Vcor2 offset in volts at one code and trim_en, by bisection on the bench's
# series source at the comparator's Vref input (analog pin vos, which adds to
# Vcor2 as seen by the comparator). late = 1 while vos is below the offset.
# -frames sets the frames waited after each step, -restart 1 powers the part
# on again before every step.
proc trim::offset {tester code trim_en args} {
    variable settle_frames
    array set option [list -low -0.1 -high 0.1 -resolution 1e-4 -pin vos \
        -frames $settle_frames -restart 0]
    foreach {name value} $args {
        if {![info exists option($name)]} {
            error "offset: unknown option $name"
        }
        set option($name) $value
    }
    set low $option(-low)
    set high $option(-high)
    if {!($high > $low) || !($option(-resolution) > 0)} {
        error "offset: bad bracket $low to $high or resolution"
    }
    set seen_one 0
    set seen_zero 0
    while {$high - $low > $option(-resolution)} {
        set middle [expr {($low + $high)/2.0}]
        if {$option(-restart)} {
            {*}$tester restart
        }
        {*}$tester set_pins [concat [pins $code $trim_en] [list $option(-pin) $middle]]
        settle $tester $option(-frames)
        if {[read_late $tester]} {
            set low $middle
            set seen_one 1
        } else {
            set high $middle
            set seen_zero 1
        }
    }

    # an answer at the end of the bracket means the offset lies outside it
    if {!$seen_one || !$seen_zero} {
        error "offset: code $code lies outside $option(-low) to $option(-high) V"
    }
    return [expr {($low + $high)/2.0}]
}

# FIGURES FROM BUS READINGS

# Trim figures from one offset bisection and the bus difference Vcor2 -
# Vcor2n at the firing instant, read with the comparator held. CODE is the
# chosen code and RESIDUAL its offset in volts (the series source at which
# late turns). READINGS maps a code to its bus difference with trim_en low,
# and the key trim to the chosen code's with trim_en high. The offset at
# another code is the residual less the change of bus difference, because
# the source adds to what the comparator sees of Vcor2. Returns a dict of
# offset_before (code 16), span (half the range), steps (the local steps
# into and out of CODE that exist) and half_ratio (trim mode's step over the
# step out of CODE, or into it at code 31).
proc trim::figures {code residual readings} {
    variable centre
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "figures: trim code '$code' is not 0 to 31"
    }
    if {![string is double -strict $residual]} {
        error "figures: residual '$residual' is not a number"
    }
    set needed [list $code trim $centre 0 31]
    if {$code > 0} {
        lappend needed [expr {$code - 1}]
    }
    if {$code < 31} {
        lappend needed [expr {$code + 1}]
    }
    foreach key $needed {
        if {![dict exists $readings $key]} {
            error "figures: no bus reading for $key"
        }
        if {![string is double -strict [dict get $readings $key]]} {
            error "figures: bus reading '[dict get $readings $key]' for $key is not a number"
        }
    }
    set here [dict get $readings $code]
    set before [expr {$residual - ([dict get $readings $centre] - $here)}]
    set span [expr {([dict get $readings 31] - [dict get $readings 0])/2.0}]

    set steps {}
    if {$code > 0} {
        lappend steps [expr {$here - [dict get $readings [expr {$code - 1}]]}]
    }
    if {$code < 31} {
        set step [expr {[dict get $readings [expr {$code + 1}]] - $here}]
        lappend steps $step
    } else {
        set step [lindex $steps 0]
    }
    if {$step == 0} {
        error "figures: no step out of code $code"
    }
    set half [expr {($here - [dict get $readings trim])/$step}]
    return [dict create offset_before $before span $span steps $steps half_ratio $half]
}

# Offset at CODE from the residual at CHOSEN and both codes' bus readings
proc trim::offset_at {code chosen residual readings} {
    foreach key [list $code $chosen] {
        if {![dict exists $readings $key]} {
            error "offset_at: no bus reading for $key"
        }
    }
    return [expr {$residual - ([dict get $readings $code] - [dict get $readings $chosen])}]
}
