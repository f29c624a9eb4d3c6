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

# A kit MOS cell of one size: the cell, its shapes and labels, its
# diffusion {x1 y1 x2 y2} and its source/drain stripes {x1 x2 y1 y2}, one a
# Via1 column, left to right, all in the cell's frame. top 1 puts the gate
# contacts above the diffusion.
proc mosdef {type fw l nf top {vias 100}} {
    lassign [mkdef sg13_lv_${type}mos w $fw l $l nf $nf topc $top botc [expr {1 - $top}] \
                 viagate 0 conn_gates 1 viasrc $vias viadrn $vias] def rects labels
    set dx1 1e9; set dx2 -1e9; set dy1 1e9; set dy2 -1e9
    set vias {}
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer in {ndiff pdiff ndiffc pdiffc nmos pmos}} {
            set dx1 [expr {min($dx1,$a)}]; set dx2 [expr {max($dx2,$c)}]
            set dy1 [expr {min($dy1,$b)}]; set dy2 [expr {max($dy2,$d)}]
        }
        if {$layer eq "via1"} { lappend vias [list $a $b $c $d] }
    }
    set stripes {}
    foreach v [lsort -real -index 0 $vias] {
        lassign $v a b c d
        if {[llength $stripes] && $a <= [lindex $stripes end 1] + 1e-6} {
            lassign [lindex $stripes end] x1 x2 y1 y2
            lset stripes end [list $x1 [expr {max($x2,$c)}] [expr {min($y1,$b)}] [expr {max($y2,$d)}]]
        } else { lappend stripes [list $a $c $b $d] }
    }
    return [dict create cell $def rects $rects labels $labels diff [list $dx1 $dy1 $dx2 $dy2] stripes $stripes]
}

# Joins a device's stripes of kind k (g on the gate side, f on the far
# side; stripes {x y1 y2}) by a Metal2 bar at y bar, each from its end on
# the bar's side, drawn with the block's own rect. Returns the stripes' x,
# left to right.
proc stripe_bar {draw stripes kinds k bar up} {
    set xs {}
    foreach s $stripes kind $kinds {
        if {$kind ne $k} continue
        lassign $s sx sy1 sy2
        lappend xs $sx
        set end [expr {($k eq "g") == $up ? $sy2 : $sy1}]
        {*}$draw metal2 [expr {$sx - 0.1}] $end [expr {$sx + 0.1}] $bar
    }
    set xs [lsort -real $xs]
    {*}$draw metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$bar - 0.15}] [expr {[lindex $xs end] + 0.1}] [expr {$bar + 0.15}]
    return $xs
}

# An rppd lying along a row, the kit's cell turned a quarter, its lower left
# at (x, y) in a block's frame: the Metal2 pads of its ends and its guard
# ring are drawn with the block's rect and via, the cell is left to the
# caller. Returns the cell, its origin {x y}, its extent along the row and
# the pads {R1 {x y} R2 {x y} B {x y}}.
proc rppd_along {draw drawvia w l x y} {
    lassign [mkdef rppd w $w l $l bar 0] def rects labels
    set hy 0
    foreach r $rects { lassign $r layer a b c d; if {$layer ne "checkpaint"} { set hy [expr {max($hy, $d)}] } }
    set ox [g [expr {$x + $hy}]]; set oy [g [expr {$y + 2.0}]]
    set ur 0
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer in {metal1 psubdiffcont} && $a > 0 && $d - $b > $l / 2} { set ur [expr {($a + $c) / 2}] }
    }
    if {$ur == 0} { fail "no guard ring found in $def" }
    set pads {}
    foreach lab $labels {
        lassign $lab n u v
        set px [expr {$ox + $v}]; set py [expr {$oy - $u}]
        if {$n eq "B"} {
            set px $ox; set py [expr {$oy - $ur}]
            {*}$draw metal1 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
            {*}$drawvia via1 $px $py
        }
        {*}$draw metal2 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.3}]
        dict set pads $n [list $px $py]
    }
    return [dict create cell $def origin [list $ox $oy] extent $hy pads $pads]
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
