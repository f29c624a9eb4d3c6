#!/usr/bin/env tclsh
# make crossed: one table of the crossed-corner runs, a column a corner.

namespace eval crossed {}

# Reads signoff's values.csv (row,where,value,unit,netlist). Returns a dict
# of "row where-less-corner" to a dict of corner to the list of its values,
# and the corners in the order met. A figure printed many times a run (a
# step at every code) has all its values there.
proc crossed::read_values {path} {
    if {![file exists $path]} {
        error "crossed: no $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossed: $path does not start with the values header"
    }
    set grid [dict create]
    set corners {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "crossed: line '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "crossed: value '$value' of $row is not a number"
        }
        set corner [lindex $where 0]
        if {$corner eq ""} {
            error "crossed: line '$line' names no corner"
        }
        set key [join [concat [list $row] [lrange $where 1 end] [list ($unit)]]]
        set values {}
        if {[dict exists $grid $key $corner]} {
            set values [dict get $grid $key $corner]
        }
        dict set grid $key $corner [lappend values $value]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return [list $grid $corners]
}

# A cell is the value, or least..greatest where a corner has several
proc crossed::cell {values} {
    set values [lsort -real $values]
    set least [format %.4g [lindex $values 0]]
    set greatest [format %.4g [lindex $values end]]
    if {$least eq $greatest} {
        return $least
    }
    return "$least..$greatest"
}

proc crossed::table {grid corners} {
    set lines [list "| Row | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
    foreach key [lsort [dict keys $grid]] {
        set cells {}
        foreach corner $corners {
            if {[dict exists $grid $key $corner]} {
                lappend cells [cell [dict get $grid $key $corner]]
            } else {
                lappend cells "no value"
            }
        }
        lappend lines "| $key | [join $cells { | }] |"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: crossed.tcl FOLDER (the --out folder of signoff sim)"
        exit 2
    }
    set folder [lindex $argv 0]
    if {[catch {crossed::read_values [file join $folder spec values.csv]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result grid corners
    puts [crossed::table $grid $corners]
    puts ""
    set channel [open [file join $folder spec table.md]]
    puts [read $channel]
    close $channel
}
