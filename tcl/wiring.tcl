#!/usr/bin/env tclsh

# CRITICAL NETS
# A new floorplan's names are added here. Every net named here, and every
# comparator net under its prefix, must be in the netlist.
namespace eval wiring {
    variable nets {cin xauto_sh xcross_sh vcor1 vcor1n vcor2 vcor2n}
    variable fire_nets {eval_n fire sense1 sense2 rep}
    variable mirror_pairs {outa outb pa pb sa_n sb_n}
    variable comparators {
        xdata_ {vcor1 vcor1n}
        xlate_ {vcor2n vcor2}
    }
}

# SPICE number, to farads
# A bare number is in farads. A scale suffix (f, p, meg) reads as SPICE
# reads it, with or without a trailing F, so that Magic's "1.2fF" also works.
proc wiring::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    scan $mantissa %g value
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Cards of a netlist with the line each starts on
proc wiring::cards {path} {
    if {![file isfile $path]} {
        error "wiring: no netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "wiring: $path:$number continues no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Reads the netlist. Returns a dict with nets (every net named, to 1) and
# coupling (net to a dict of the other net to farads, both ways).
proc wiring::load {path} {
    set nets [dict create]
    set coupling [dict create]
    foreach card [cards $path] {
        lassign $card number text
        set fields [regexp -all -inline {\S+} $text]
        set kind [string tolower [string index $text 0]]
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] < 0} {
                lappend nodes $field
            }
        }

        if {$kind eq "."} {
            if {[string tolower [lindex $fields 0]] eq ".subckt"} {
                foreach net [lrange $nodes 1 end] {
                    dict set nets $net 1
                }
            }
            continue
        }
        if {![string is alpha $kind] || [llength $nodes] < 2} {
            error "wiring: $path:$number cannot be parsed: $text"
        }

        if {$kind eq "c"} {
            if {[llength $fields] != 4} {
                error "wiring: $path:$number is not 'Cname net net value': $text"
            }
            lassign $fields name first second value
            if {[catch {farads $value} farads]} {
                error "wiring: $path:$number: $farads"
            }
            dict set nets $first 1
            dict set nets $second 1
            if {$first ne $second} {
                set farads [expr {$farads + [between $coupling $first $second]}]
                dict set coupling $first $second $farads
                dict set coupling $second $first $farads
            }
        } elseif {$kind eq "x"} {
            foreach net [lrange $nodes 0 end-1] {
                dict set nets $net 1
            }
        } else {
            foreach net [lrange $nodes 0 1] {
                dict set nets $net 1
            }
        }
    }
    return [dict create nets $nets coupling $coupling]
}

proc wiring::between {coupling first second} {
    if {[dict exists $coupling $first $second]} {
        return [dict get $coupling $first $second]
    }
    return 0.0
}

proc wiring::total {netlist net} {
    if {![dict exists $netlist nets $net]} {
        error "wiring: net $net is not in the netlist"
    }
    set sum 0.0
    if {[dict exists $netlist coupling $net]} {
        foreach value [dict values [dict get $netlist coupling $net]] {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Mirror couplings of one comparator
# Returns {difference heavier lighter} for every coupling of a paired net
# against its mirror, largest first, with each coupling as a sorted net pair.
# A coupling between two paired nets is met from both pairs and kept once.
proc wiring::mismatch {netlist prefix inputs} {
    variable mirror_pairs
    set pairs {}
    foreach {first second} $mirror_pairs {
        lappend pairs $prefix$first $prefix$second
    }
    lappend pairs {*}$inputs

    set mirror [dict create]
    foreach {first second} $pairs {
        foreach net [list $first $second] {
            if {![dict exists $netlist nets $net]} {
                error "wiring: net $net is not in the netlist"
            }
        }
        dict set mirror $first $second
        dict set mirror $second $first
    }

    set coupling [dict get $netlist coupling]
    set seen [dict create]
    set items {}
    foreach {first second} $pairs {
        set others {}
        if {[dict exists $coupling $first]} {
            lappend others {*}[dict keys [dict get $coupling $first]]
        }
        if {[dict exists $coupling $second]} {
            foreach net [dict keys [dict get $coupling $second]] {
                lappend others [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
            }
        }
        foreach net [lsort -unique $others] {
            set image [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
            set left [lsort [list $first $net]]
            set right [lsort [list $second $image]]
            set key [lsort [list $left $right]]
            if {$left eq $right || [dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            set a [between $coupling $first $net]
            set b [between $coupling $second $image]
            if {$a > $b || ($a == $b && [string compare $left $right] < 0)} {
                lappend items [list [expr {$a - $b}] $left $right]
            } else {
                lappend items [list [expr {$b - $a}] $right $left]
            }
        }
    }
    return [lsort -real -decreasing -index 0 $items]
}

proc wiring::femto {farads} {
    format %.3f [expr {$farads * 1e15}]
}

# Report lines, "name = value" in fF
proc wiring::report {path} {
    variable nets
    variable fire_nets
    variable comparators
    set netlist [load $path]
    set lines {}

    foreach net $nets {
        lappend lines "$net = [femto [total $netlist $net]]"
    }
    dict for {prefix inputs} $comparators {
        foreach net $fire_nets {
            lappend lines "$prefix$net = [femto [total $netlist $prefix$net]]"
        }
    }

    dict for {prefix inputs} $comparators {
        set items [mismatch $netlist $prefix $inputs]
        lassign [lindex $items 0] largest heavier lighter
        lassign [lindex $items 1] second
        if {$largest eq ""} {
            error "wiring: no coupling on the mirror pairs of $prefix"
        }
        if {$second eq ""} {
            set second 0.0
        }
        lappend lines "${prefix}mismatch = [femto $largest]"
        lappend lines "${prefix}mismatch_nets = [join $heavier /] [join $lighter /]"
        lappend lines "${prefix}mismatch_second = [femto $second]"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: wiring.tcl NETLIST (the extracted core, build/signoff/core/netlists/core.spice)"
        exit 2
    }
    if {[catch {wiring::report [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}
