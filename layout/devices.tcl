# Kit devices and shapes for the layout scripts, sourced by Magic. The
# script that sources it sets HOME (the cell it draws) and provides rect and
# fail.

# GRID AND SHAPES
# coordinates in um on a 5 nm grid
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc via {layer x y {s 0.2}} { rect $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

# Blocks label their port nets unless the drawing they go into labels its
# own nets (PORT_LABELS 0): two labels of one name would join two pieces that
# the wiring leaves open, and LVS would not see the open.
proc port_labels {} { expr {![info exists ::PORT_LABELS] || $::PORT_LABELS} }

proc si {v} {
    if {![regexp {^([-+0-9.eE]+)([a-z]*)$} $v -> num suf]} { fail "value $v" }
    set mult [dict create "" 1 u 1e-6 n 1e-9 p 1e-12 f 1e-15 m 1e-3 k 1e3]
    if {![dict exists $mult $suf]} { fail "suffix in $v" }
    return [expr {$num * [dict get $mult $suf] * 1e6}]
}

# Device cells: one cell per size, drawn by the kit's generators, read back
# from the .mag to find the stripes, gate contacts and labels.
set DEFS [dict create]
set NDEF 0
proc magread {def} {
    set fh [open $def.mag]; set text [read $fh]; close $fh
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set layer ""; set rects {}; set labels {}
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            lappend rects [list $layer [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $l -> ll x y name]} {
            lappend labels [list $name [expr {$x*$scale}] [expr {$y*$scale}]]
        }
    }
    return [list $rects $labels]
}
proc mkdef {gen args} {
    global DEFS
    set key "$gen $args"
    if {[dict exists $DEFS $key]} { return [dict get $DEFS $key] }
    load scratch
    box 0 0 0 0
    magic::gencell sg13g2::$gen tmpdev {*}$args
    set def [instance list celldef tmpdev]
    select cell tmpdev; delete
    # the kit's generator names its cells by a short hash, which can repeat
    # for other sizes: each size gets a name of its own
    set own ${gen}_[incr ::NDEF]
    cellname rename $def $own
    set def $own
    load $def; save $def; load $::HOME
    dict set DEFS $key [list $def {*}[magread $def]]
    return [dict get $DEFS $key]
}

# Layout finger count: fingers of FWMAX at most, and no narrower than 0.3 um
# (the kit's cells lose their contacts there), on the kit cell's 10 nm grid
# with W kept within 0.5%. Magic extracts each finger as a device, so fewer,
# wider fingers than the schematic's ng keep the extracted netlist quick to
# simulate; LVS compares total W.
set FWMAX 4.0
proc fingers {w} {
    for {set nf [expr {max(1, int(ceil($w / $::FWMAX - 1e-9)))}]} {$nf <= max(1, int($w / 0.3))} {incr nf} {
        set fw [expr {round($w / $nf / 0.01) * 0.01}]
        if {($fw >= 0.3 || $nf == 1) && abs($fw * $nf - $w) <= 0.005 * $w} { return $nf }
    }
    fail "no finger count draws W=$w"
}
