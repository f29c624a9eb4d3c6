# ---------------------------------------------------------------- MOS PLACEMENT
# placemos draws a kit MOS of type n or p (W and L in um) with the left edge
# of its gate pad at x and the source-side edge of its diffusion at ys. With
# up 1 the gate row and drain bar lie above the diffusion, with up 0 below.
# Given an axis, the device is mirrored about x = axis. The fingers are
# joined by Metal2 bars, drains beyond the gate row and sources beyond the
# diffusion. Returns a dict with the Metal2 points D, S and G ({x y}), the
# x extent left right, far (outer edge of the drain bar) and the stripes
# ({kind x y1 y2}). With paint 0 nothing is drawn.
# Shapes and cells are painted PLACE_X0, PLACE_Y0 away from the coordinates
# given and returned, so that a block can place in its own frame.
set PLACE_X0 0
set PLACE_Y0 0
proc placemos {name type w l x ys up {axis ""} {paint 1}} {
    set nf [fingers $w]
    set fw [expr {round($w / $nf / 0.01) * 0.01}]
    if {abs($fw * $nf - $w) > 0.01 * $w} { fail "$name: $nf fingers of $fw um miss W=$w" }
    set dev [mosdef $type $fw $l $nf $up]
    set def [dict get $dev cell]
    set rects [dict get $dev rects]
    set labels [dict get $dev labels]
    lassign [dict get $dev diff] dx1 dy1 dx2 dy2

    # gate row in the cell's frame
    set gy ""; set gx2 -1e9
    foreach lab $labels {
        lassign $lab n lx ly
        if {![string match G* $n]} continue
        set gy $ly
        foreach r $rects {
            lassign $r lay a b c d
            if {$lay in {metal1 polycont} && $a <= $lx && $lx <= $c && $b <= $ly && $ly <= $d} {
                set gx2 [expr {max($gx2, $c)}]; set gb1 $b; set gb2 $d
            }
        }
    }
    # stripes are the Via1 columns, drain first from the left (the kit's
    # cell leaves the last stripe unlabelled when nf is even)
    set cols [dict get $dev stripes]
    if {$gy eq "" || [llength $cols] < 2} { fail "$name: cell $def not understood" }

    # placement in the unmirrored frame
    set xl [lindex $cols 0 0]
    set xl [expr {($xl + [lindex $cols 0 1]) / 2.0}]
    set gpx [expr {$xl - 0.6}]
    set ox [g [expr {$x - $gpx + 0.15}]]
    set oy [g [expr {$up ? $ys - $dy1 : $ys - $dy2}]]
    set shapes {}
    if {$paint} {
        box 0 0 0 0
        set px [g [expr {$::PLACE_X0 + ($axis eq "" ? $ox : 2 * $axis - $ox)}]]
        set py [g [expr {$::PLACE_Y0 + $oy}]]
        if {$axis eq ""} {
            getcell $def child 0 0 parent ${px}um ${py}um
        } else {
            getcell $def h child 0 0 parent ${px}um ${py}um
        }
        identify $name
    }

    # gate bar out to a Via1 pad left of every stripe
    set gyy [expr {$oy + $gy}]
    set gp [expr {$ox + $gpx}]
    lappend shapes [list metal1 [expr {$gp - 0.15}] [expr {$oy + $gb1}] [expr {$ox + $gx2}] [expr {$oy + $gb2}]]
    lappend shapes [list metal1 [expr {$gp - 0.15}] [expr {$gyy - 0.15}] [expr {$gp + 0.15}] [expr {$gyy + 0.15}]]
    lappend shapes [list via1 [expr {$gp - 0.1}] [expr {$gyy - 0.1}] [expr {$gp + 0.1}] [expr {$gyy + 0.1}]]
    lappend shapes [list metal2 [expr {$gp - 0.15}] [expr {$gyy - 0.25}] [expr {$gp + 0.15}] [expr {$gyy + 0.25}]]

    # stripe Metal1 runs 0.25 um on away from the gate (M1.d on narrow fingers)
    if {$up} {
        set dbar [expr {$oy + max($gb2, $dy2) + 0.3}]
        set sbar [expr {$oy + $dy1 - 0.45}]
    } else {
        set dbar [expr {$oy + min($gb1, $dy1) - 0.3}]
        set sbar [expr {$oy + $dy2 + 0.45}]
    }
    set stripes {}
    set i 0
    foreach c $cols {
        lassign $c x1 x2 y1 y2
        set sx [expr {$ox + ($x1 + $x2) / 2.0}]
        set kind [expr {$i % 2 ? "S" : "D"}]
        lappend stripes [list $kind $sx [expr {$oy + $y1}] [expr {$oy + $y2}]]
        if {$up} { set e1 [expr {$oy + $y1 - 0.25}]; set e2 [expr {$oy + $y2}] } \
        else { set e1 [expr {$oy + $y1}]; set e2 [expr {$oy + $y2 + 0.25}] }
        lappend shapes [list metal1 [expr {$sx - 0.1}] $e1 [expr {$sx + 0.1}] $e2]
        incr i
    }
    set out [dict create]
    foreach k {D S} bar [list $dbar $sbar] {
        set xs {}
        foreach s $stripes {
            lassign $s kind sx y1 y2
            if {$kind ne $k} continue
            lappend xs $sx
            set end [expr {($k eq "D") == $up ? $y2 : $y1}]
            lappend shapes [list metal2 [expr {$sx - 0.1}] $end [expr {$sx + 0.1}] $bar]
        }
        set xs [lsort -real $xs]
        lappend shapes [list metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$bar - 0.15}] [expr {[lindex $xs end] + 0.1}] [expr {$bar + 0.15}]]
        dict set out $k [list [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $bar]
    }
    dict set out G [list $gp $gyy]
    dict set out far [expr {$up ? $dbar + 0.15 : $dbar - 0.15}]
    dict set out left $x
    dict set out right [expr {$ox + $dx2 + 0.2}]

    # mirror everything about the axis
    if {$axis ne ""} {
        set shapes [lmap s $shapes {
            lassign $s lay a b c d
            list $lay [expr {2 * $axis - $c}] $b [expr {2 * $axis - $a}] $d
        }]
        foreach k {D S G} {
            lassign [dict get $out $k] px py
            dict set out $k [list [expr {2 * $axis - $px}] $py]
        }
        set stripes [lmap s $stripes { lset s 1 [expr {2 * $axis - [lindex $s 1]}] }]
        dict set out left [expr {2 * $axis - [dict get $out right]}]
        dict set out right [expr {2 * $axis - $x}]
    }
    dict set out stripes $stripes
    if {$paint} {
        foreach s $shapes {
            lassign $s lay a b c d
            rect $lay [expr {$::PLACE_X0 + $a}] [expr {$::PLACE_Y0 + $b}] [expr {$::PLACE_X0 + $c}] [expr {$::PLACE_Y0 + $d}]
        }
    }
    return $out
}

# ---------------------------------------------------------------- TRIM DAC
namespace eval trimdac {
    variable X0 0
    variable Y0 0
    variable PAINT 1
    variable TP 0.52      ;# track pitch
    variable TM 0.4       ;# channel edge to track
    variable PX 3.3       ;# unit pitch across (TM1.b)
    variable PY 3.6       ;# unit pitch up (Via4 0.81 um from the MIM)
    variable PORTS {vdd vss vcor vcorn vref share busrst trim4 trim3 trim2 trim1 trim0 trim_en}
}

# block coordinates to the caller's
proc trimdac::rect {layer x1 y1 x2 y2} {
    variable X0; variable Y0; variable PAINT
    if {!$PAINT} return
    ::rect $layer [expr {$X0 + $x1}] [expr {$Y0 + $y1}] [expr {$X0 + $x2}] [expr {$Y0 + $y2}]
}
proc trimdac::via {layer x y {s 0.2}} {
    rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

proc trimdac::mark {name layer x y} {
    variable X0; variable Y0
    box values [g [expr {$X0 + $x}]]um [g [expr {$Y0 + $y}]]um [g [expr {$X0 + $x}]]um [g [expr {$Y0 + $y}]]um
    label $name c $layer
}
proc trimdac::netname {prefix ports net} {
    if {[dict exists $ports $net]} { return [dict get $ports $net] }
    return $prefix$net
}

# DEVICES
# name -> {type w {drain gate source}}, A side and trim mode; the B side is
# found by mirror
proc trimdac::devices {} {
    set d [dict create]
    set sizes {4 {2.4 4.8 4 8} 3 {1.2 2.4 2 4} 2 {0.6 1.2 1 2} 1 {0.6 1.2 0.5 1} 0 {0.6 1.2 0.3 0.5}}
    foreach {k s} $sizes {
        lassign $s wg wi wp wn
        foreach side {a b} {
            set S [string toupper $side]
            set in [expr {$side eq "a" ? "trim$k" : "tn$k"}]
            set gx [expr {$side eq "a" ? "ga$k" : "gb$k"}]
            set gn [expr {$side eq "a" ? "gan$k" : "gbn$k"}]
            set dx [expr {$side eq "a" ? "da$k" : "db$k"}]
            dict set d MPG$S${k}A [list p $wg [list $gx share vdd]]
            dict set d MPG$S${k}B [list p $wg [list $gx $in vdd]]
            dict set d MNG$S${k}A [list n $wg [list $gx share_d ${gx}_x]]
            dict set d MNG$S${k}B [list n $wg [list ${gx}_x $in vss]]
            dict set d MPG${S}I$k [list p $wi [list $gn $gx vdd]]
            dict set d MNG${S}I$k [list n $wg [list $gn $gx vss]]
            dict set d MPD$S$k [list p $wp [list $dx $gn vdd]]
            dict set d MND$S$k [list n $wn [list $dx $gn vref]]
        }
        dict set d MPTN$k [list p 0.3 [list tn$k trim$k vdd]]
        dict set d MNTN$k [list n 0.3 [list tn$k trim$k vss]]
    }
    dict set d MPTE  {p 0.3 {trim_en_n trim_en vdd}}
    dict set d MNTE  {n 0.3 {trim_en_n trim_en vss}}
    dict set d MPTSA {p 0.6 {ts_x busrst vdd}}
    dict set d MPTSB {p 0.6 {ts trim_en_n ts_x}}
    dict set d MNTSA {n 0.3 {ts busrst vss}}
    dict set d MNTSB {n 0.3 {ts trim_en_n vss}}
    dict set d MPTS1 {p 0.6 {ts_n ts vdd}}
    dict set d MNTS1 {n 0.3 {ts_n ts vss}}
    dict set d MPTS2 {p 0.6 {ts_d ts_n vdd}}
    dict set d MNTS2 {n 0.3 {ts_d ts_n vss}}
    dict set d MPTS3 {p 0.6 {ts_dn ts_d vdd}}
    dict set d MNTS3 {n 0.3 {ts_dn ts_d vss}}
    dict set d MPTP  {p 0.6 {tp ts vdd}}
    dict set d MNTQ  {n 0.6 {tq ts_n vref}}
    dict set d MNTG  {n 0.6 {tp ts_d tq}}
    dict set d MPTG  {p 0.6 {tp ts_dn tq}}
    return $d
}

# the mirror image of a device or net name
proc trimdac::mirror {name} {
    set swap {A B B A a b b a}
    if {[regexp {^(M[NP][GD])([AB])(.*)$} $name -> p s rest]} { return $p[dict get $swap $s]$rest }
    if {[regexp {^([gd])([ab])(n?\d.*)$} $name -> p s rest]} { return $p[dict get $swap $s]$rest }
    if {[regexp {^trim(\d)$} $name -> k]} { return tn$k }
    if {[regexp {^tn(\d)$} $name -> k]} { return trim$k }
    set pairs {vcor vcorn vcorn vcor tp tq tq tp}
    if {[dict exists $pairs $name]} { return [dict get $pairs $name] }
    return $name
}
proc trimdac::getor {d k v} { expr {[dict exists $d $k] ? [dict get $d $k] : $v} }

# ROWS
# Bottom to top: the gate chains (N, P), then the inverters and plate
# drivers (N, P), with the unit arrays over the driver rows. The A side is
# placed left of the centre line and the B side is its mirror image; the
# trim inverters, RSHD and the trim mode sit in the centre. A P device
# stands over its N partner where the row allows.
proc trimdac::plan {} {
    set chainN {}; set chainP {}; set drvN {}; set drvP {}
    foreach k {4 3 2 1 0} {
        lappend chainN MNGA${k}B MNGA${k}A
        lappend chainP MPGA${k}B MPGA${k}A
        if {$k == 0} {
            lappend chainN MNGAI$k; lappend chainP MPGAI$k
            lappend drvN MNDA$k; lappend drvP MPDA$k
        } else {
            lappend drvN MNGAI$k MNDA$k
            lappend drvP MPGAI$k MPDA$k
        }
    }
    return [list \
        [list N $chainN {MNTN4 MNTN3 MNTN2 MNTN1 MNTN0 RSHD} 2.4] \
        [list P $chainP {MPTN4 MPTN3 MPTN2 MPTN1 MPTN0} 2.4] \
        [list N $drvN {MNTE MNTSA MNTSB MNTS1 MNTS2 MNTS3 MNTQ MNTG} 2.0] \
        [list P $drvP {MPTE MPTSA MPTSB MPTS1 MPTS2 MPTS3 MPTP MPTG} 2.0]]
}
# P devices over an N device of another name
proc trimdac::partner {n} {
    if {$n eq "MNTQ"} { return MPTP }
    string map {MN MP} $n
}

# Draws (or, with PAINT 0, only places) the rows from Y with the centre
# line at XC and the block WB wide; chans are the channel heights under the
# rows. Returns {pins tops}, a pin being {net side x y row}.
proc trimdac::rows {Y XC WB chans} {
    variable PAINT
    set DEV [devices]
    set pos [lindex [columns $XC] 0]
    set pins {}; set tops {}
    set r 0
    foreach spec [plan] {
        lassign $spec kind side centre fwmax
        set Y [expr {$Y + [lindex $chans $r]}]
        set ::FWMAX $fwmax
        set hmax 0
        foreach n [concat $side $centre] {
            if {$n eq "RSHD"} continue
            set w [lindex [dict get $DEV $n] 1]
            set hmax [expr {max($hmax, $w / [fingers $w])}]
        }
        if {$kind eq "N"} { set ys [expr {$Y + 1.4}]; set top $ys } \
        else { set ys [expr {$Y + $hmax + 1.6}] }
        foreach group [list $side $centre] where {side centre} {
            foreach n $group {
                set x [dict get $pos $n]
                if {$n eq "RSHD"} {
                    lassign [resistor [expr {$x + 0.3}] [expr {$Y + 0.5}]] - t rp
                    lappend pins {*}[lmap p $rp {linsert $p end $r}]
                    set top [expr {max($top, $t)}]
                    continue
                }
                lassign [dict get $DEV $n] type w nets
                lassign $nets nd ng ns
                set up [expr {$kind eq "N"}]
                set axes [list {}]
                if {$where eq "side"} { lappend axes $XC }
                foreach axis $axes {
                    set name [expr {$axis eq "" ? $n : [mirror $n]}]
                    set nets [expr {$axis eq "" ? [list $nd $ng $ns] : [lmap m [list $nd $ng $ns] {mirror $m}]}]
                    set o [placemos X$name $type $w 0.13 $x $ys $up $axis $PAINT]
                    lassign $nets d g s
                    set dside [expr {$up ? "up" : "dn"}]
                    set sside [expr {$up ? "dn" : "up"}]
                    lappend pins [list $d $dside {*}[dict get $o D] $r] [list $g $dside {*}[dict get $o G] $r] \
                        [list $s $sside {*}[dict get $o S] $r]
                    if {$axis eq ""} {
                        set xn [dict get $o right]
                        if {$kind eq "N"} { set top [expr {max($top, [dict get $o far])}] }
                    }
                }
            }
        }

        # taps across the row, taken to Metal2 at both ends
        if {$kind eq "N"} {
            set top [expr {$top + 0.3}]
            set ty [expr {$Y + 0.5}]
            rect psd 0.3 [expr {$ty - 0.2}] [expr {$WB - 0.3}] [expr {$ty + 0.2}]
            rect psc 0.5 [expr {$ty - 0.1}] [expr {$WB - 0.5}] [expr {$ty + 0.1}]
            rect metal1 0.45 [expr {$ty - 0.15}] [expr {$WB - 0.45}] [expr {$ty + 0.15}]
            set tapnet vss; set tapside dn
        } else {
            set ty [expr {$ys + 0.9}]
            set top [expr {$ty + 0.85}]
            rect nwell 0 $Y $WB $top
            rect nsd 0.3 [expr {$ty - 0.2}] [expr {$WB - 0.3}] [expr {$ty + 0.2}]
            rect nsc 0.5 [expr {$ty - 0.1}] [expr {$WB - 0.5}] [expr {$ty + 0.1}]
            rect metal1 0.45 [expr {$ty - 0.15}] [expr {$WB - 0.45}] [expr {$ty + 0.15}]
            set tapnet vdd; set tapside up
        }
        foreach tx [list 0.75 [expr {$WB - 0.75}]] {
            via via1 $tx $ty
            rect metal2 [expr {$tx - 0.15}] [expr {$ty - 0.3}] [expr {$tx + 0.15}] [expr {$ty + 0.3}]
            lappend pins [list $tapnet $tapside $tx $ty $r]
        }
        lappend tops $top
        set Y $top
        incr r
    }
    return [list $pins $tops]
}
# The x of every device: a P device stands exactly over its N partner, so
# that the stubs of the two rows meet only on the nets they share, and the
# pair takes the width of the wider. Returns {positions sidewidths centrewidths}.
proc trimdac::columns {XC} {
    set pos [dict create]; set sides {}; set centres {}
    foreach {nspec pspec} [plan] {
        lassign $nspec - nside ncentre nfw
        lassign $pspec - pside pcentre pfw
        foreach ngroup [list $nside $ncentre] pgroup [list $pside $pcentre] where {side centre} {
            set x 0
            set rel [dict create]
            foreach n $ngroup {
                set w [width $n n $nfw]
                dict set rel $n $x
                set p [partner $n]
                if {$p in $pgroup} { set w [expr {max($w, [width $p p $pfw])}]; dict set rel $p $x }
                set x [expr {$x + $w + 0.6}]
            }
            foreach p $pgroup {
                if {[dict exists $rel $p]} continue
                dict set rel $p $x
                set x [expr {$x + [width $p p $pfw] + 0.6}]
            }
            set start [expr {$where eq "side" ? 1.5 : $XC - $x / 2.0}]
            dict for {n v} $rel { dict set pos $n [expr {$start + $v}] }
            if {$where eq "side"} { lappend sides [expr {1.5 + $x}] } else { lappend centres $x }
        }
    }
    list $pos $sides $centres
}
proc trimdac::width {n type fw} {
    variable PAINT
    set save $PAINT; set PAINT 0
    if {$n eq "RSHD"} {
        set w [expr {[lindex [resistor 0.3 0] 0] - 0.0}]
    } else {
        set fwmax $::FWMAX
        set ::FWMAX $fw
        set o [placemos X$n $type [lindex [dict get [devices] $n] 1] 0.13 0 5 [expr {$type eq "n"}] {} 0]
        set ::FWMAX $fwmax
        set w [dict get $o right]
    }
    set PAINT $save
    return $w
}

# RSHD lying along the row (the kit's cell turned a quarter), ends to Metal2
proc trimdac::resistor {x y} {
    variable PAINT; variable X0; variable Y0
    set r [rppd_along [namespace current]::rect [namespace current]::via 0.5 3 $x $y]
    lassign [dict get $r origin] ox oy
    if {$PAINT} {
        box 0 0 0 0
        getcell [dict get $r cell] 90 child 0 0 parent [g [expr {$X0 + $ox}]]um [g [expr {$Y0 + $oy}]]um
        identify XRSHD
    }
    set pins {}
    dict for {n pad} [dict get $r pads] {
        switch $n {
            R1 { lappend pins [list share up {*}$pad] }
            R2 { lappend pins [list share_d dn {*}$pad] }
            B  { lappend pins [list vss dn {*}$pad] }
        }
    }
    return [list [expr {$ox + [dict get $r extent] + 0.5}] [expr {$oy + 2.0}] $pins]
}

# ARRAY
# Units of one side in 4 rows of 8, each on its own Metal5 plate. Bit 4
# takes one colour of the checkerboard and the other bits pairs of places
# that are point images about the array's centre; bit 0 and the trim mode
# unit share the centre pair.
proc trimdac::pattern {} {
    set p [dict create]
    for {set c 0} {$c < 8} {incr c} {
        for {set r 0} {$r < 4} {incr r} { if {($c + $r) % 2 == 0} { dict set p "$c $r" 4 } }
    }
    foreach {c r bit} {2 1 1 3 0 2 5 0 2 1 2 3 1 0 3 7 0 3 0 1 3} {
        dict set p "$c $r" $bit
        dict set p "[expr {7 - $c}] [expr {3 - $r}]" $bit
    }
    dict set p "4 1" 0
    dict set p "3 2" t
    return $p
}
# A side array with its inner edge at xi (the B side is its mirror): unit
# centres, and the Metal4 line of each bit in each column {net x ytop}
proc trimdac::units {xi yb} {
    variable PX; variable PY
    set units {}; set lines [dict create]
    dict for {cr bit} [pattern] {
        lassign $cr c r
        set net [expr {$bit eq "t" ? "tq" : "da$bit"}]
        set cx [expr {$xi - ($c + 0.5) * $PX}]
        set cy [expr {$yb + 1.1 + 0.8 + $r * $PY}]
        lappend units [list $net $cx $cy $c $r]
        dict lappend lines $c [list $net $cy]
    }
    # lines in a column: one slot per net, 0.52 um apart
    set out {}
    dict for {c list} $lines {
        set nets [lsort -unique [lmap u $list {lindex $u 0}]]
        set i 0
        foreach n $nets {
            set dx [expr {($i - ([llength $nets] - 1) / 2.0) * 0.52}]
            set ytop -1e9; set ybot 1e9
            foreach u $list {
                if {[lindex $u 0] ne $n} continue
                set ytop [expr {max($ytop, [lindex $u 1])}]
                set ybot [expr {min($ybot, [lindex $u 1])}]
            }
            lappend out [list $n [expr {$xi - ($c + 0.5) * $PX + $dx}] [expr {$ytop - 1.75}] [expr {$ybot - 1.75}]]
            incr i
        }
    }
    # each unit's Via4 sits on its net's line
    set placed {}
    foreach u $units {
        lassign $u net cx cy c r
        foreach l $out {
            lassign $l ln lx
            if {$ln eq $net && abs($lx - $cx) < 1.0} { lappend placed [list $net $cx $cy $lx] }
        }
    }
    return [list $placed $out]
}
# one unit: MIM centred at (cx, cy) on its plate, Via4 at (vx, cy - 1.75)
proc trimdac::unit {cx cy vx} {
    set hw 0.805; set hl 0.8
    rect metal5 [expr {$cx - $hw - 0.6}] [expr {$cy - $hl - 1.1}] [expr {$cx + $hw + 0.6}] [expr {$cy + $hl + 0.6}]
    rect mimcap [expr {$cx - $hw}] [expr {$cy - $hl}] [expr {$cx + $hw}] [expr {$cy + $hl}]
    rect mimcc [expr {$cx - $hw}] [expr {$cy - $hl}] [expr {$cx + $hw}] [expr {$cy + $hl}]
    via via4 $vx [expr {$cy - 1.75}]
}

# ROUTING
# Every channel holds Metal3 tracks: those reached only from the row below,
# those reached from both rows, those reached only from above. Mirror pairs
# of nets share a track, each on its own side. Nets on more than one channel
# are joined by Metal4 trunks.

# ---------------------------------------------------------------- DRAW
proc trimdac::draw {prefix x0 y0 ports} {
    variable X0 $x0; variable Y0 $y0; variable PAINT; variable TP; variable TM; variable PX; variable PY
    foreach p [set [namespace current]::PORTS] {
        if {![dict exists $ports $p]} { fail "trimdac: port $p not given" }
    }
    set saved $::FWMAX
    set ::PLACE_X0 $x0
    set ::PLACE_Y0 $y0

    # PLACEMENT
    # a first pass places the rows without drawing, so that the centre line,
    # the block width and the channels' tracks are known
    set PAINT 0
    set nrow [llength [plan]]
    lassign [columns 0] - sides centres
    set half [expr {max([tcl::mathfunc::max {*}$sides], 8 * $PX - 0.6)}]
    set cw [tcl::mathfunc::max {*}$centres]
    set XC [g [expr {$half + $cw / 2.0 + 1.5}]]
    set WB [g [expr {2 * $XC}]]
    set PAINT 0
    lassign [rows 0 $XC $WB [lrepeat $nrow 0]] pins
    # the arrays stand over the side rows only, so that the trim mode's
    # devices in the centre couple to neither of vcor and vcorn
    set xi [expr {$XC - $cw / 2.0}]
    lassign [units $xi 0] - lines
    foreach l $lines { lassign $l n x; lappend pins [list $n m4 $x 0 $nrow] }
    foreach l $lines { lassign $l n x; lappend pins [list [mirror $n] m4 [expr {2 * $XC - $x}] 0 $nrow] }

    # CHANNELS
    # channel c lies under row c; array lines come down to the drivers'
    # channel, the one under the last row
    set drv [expr {$nrow - 1}]
    set CP [dict create]    ;# "c net" -> {below above xs}
    foreach p $pins {
        lassign $p net side x y r
        switch $side { up { set c [expr {$r + 1}]; set k 0 } dn { set c $r; set k 1 } m4 { set c $drv; set k 1 } }
        set key "$c $net"
        set v [getor $CP $key {0 0 {}}]
        lset v $k 1
        lset v 2 [linsert [lindex $v 2] end $x]
        dict set CP $key $v
    }
    # port pads on the bottom channel
    set pads [dict create]
    set taken {}
    foreach p $pins { lassign $p net side x y r; if {$r == 0 && $side eq "dn"} { lappend taken [list $net $x] } }
    foreach port {vss vdd vref share busrst trim_en trim4 trim3 trim2 trim1 trim0} {
        set xs {}
        dict for {key v} $CP { if {[lindex $key 1] eq $port} { lappend xs {*}[lindex $v 2] } }
        set want [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 : $XC}]
        if {$port in {vss vdd}} { set want 2.5 }
        for {set i 0} {$i < 2000} {incr i} {
            set cand [g [expr {$want + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.1}]]
            if {$cand < 1.5 || $cand > $WB - 1.5} continue
            set ok 1
            foreach t $taken { lassign $t tn tx; if {abs($tx - $cand) < 0.7} { set ok 0; break } }
            if {$ok} break
        }
        dict set pads $port $cand
        lappend taken [list $port $cand]
        set key "0 $port"
        set v [getor $CP $key {0 0 {}}]
        lset v 0 1
        lset v 2 [linsert [lindex $v 2] end $cand]
        dict set CP $key $v
    }

    # TRUNKS
    # Vdd and Vss at both edges; other nets on more than one channel get a
    # Metal4 trunk, mirror pairs at mirror places
    set chans [dict create]
    dict for {key v} $CP { lassign $key c net; dict lappend chans $net $c }
    set M4 {}
    foreach l $lines { lassign $l n x; lappend M4 [list [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$drv - 1}] 99] [list [expr {2 * $XC - $x - 0.15}] [expr {2 * $XC - $x + 0.15}] [expr {$drv - 1}] 99] }
    set KX [dict create]
    dict set KX vss [list 0.6 [expr {$WB - 0.6}]]
    dict set KX vdd [list 1.5 [expr {$WB - 1.5}]]
    foreach x [concat [dict get $KX vss] [dict get $KX vdd]] { lappend M4 [list [expr {$x - 0.25}] [expr {$x + 0.25}] 0 99] }
    set done {vss vdd}
    foreach net [lsort [dict keys $chans]] {
        if {$net in $done || [llength [dict get $chans $net]] < 2} continue
        set twin [mirror $net]
        set pair [expr {$twin ne $net && [dict exists $chans $twin] && [llength [dict get $chans $twin]] > 1}]
        lappend done $net $twin
        set cs [dict get $chans $net]
        set c1 [tcl::mathfunc::min {*}$cs]; set c2 [tcl::mathfunc::max {*}$cs]
        # a trunk stands among the net's devices, not under its array line,
        # where it would pass a plate line of one side only
        set xs {}
        foreach p $pins { lassign $p pn ps px; if {$pn eq $net && $ps ne "m4"} { lappend xs $px } }
        if {![llength $xs]} { dict for {key v} $CP { if {[lindex $key 1] eq $net} { lappend xs {*}[lindex $v 2] } } }
        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {$pair && $want > $XC} { set want [expr {2 * $XC - $want}] }
        set x ""
        for {set i 0} {$i < 2000} {incr i} {
            set cand [g [expr {$want + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.1}]]
            if {$cand < 2.2 || $cand > $WB - 2.2} continue
            set list [list $cand]
            if {$pair} {
                if {$cand > $XC - 0.5} continue
                lappend list [expr {2 * $XC - $cand}]
            }
            set ok 1
            foreach cx $list {
                foreach o $M4 {
                    lassign $o a b oc1 oc2
                    if {$cx + 0.15 + 0.25 > $a && $cx - 0.15 - 0.25 < $b && $c1 <= $oc2 && $c2 >= $oc1} { set ok 0 }
                }
            }
            if {$ok} { set x $cand; break }
        }
        if {$x eq ""} { fail "trimdac: no room for the trunk of $net" }
        dict set KX $net [list $x]
        lappend M4 [list [expr {$x - 0.15}] [expr {$x + 0.15}] $c1 $c2]
        if {$pair} {
            set cs [dict get $chans $twin]
            set t1 [tcl::mathfunc::min {*}$cs]; set t2 [tcl::mathfunc::max {*}$cs]
            set xm [expr {2 * $XC - $x}]
            dict set KX $twin [list $xm]
            lappend M4 [list [expr {$xm - 0.15}] [expr {$xm + 0.15}] $t1 $t2]
        }
    }

    # TRACKS
    # per channel: parts lo, sh, hi, each a list of slots, a slot a list of
    # {net x1 x2}. Nets whose spans are apart share a slot; a mirror pair
    # always takes one slot together, so that the two sides stay images.
    set nch [expr {$nrow + 1}]
    set SLOTS [dict create]
    set OFFS [dict create]
    set heights {}
    for {set c 0} {$c < $nch} {incr c} {
        set nets {}
        dict for {key v} $CP { if {[lindex $key 0] == $c} { lappend nets [lindex $key 1] } }
        set nets [lsort -dictionary $nets]
        set PART [dict create]; set SEG [dict create]
        foreach net $nets {
            lassign [dict get $CP "$c $net"] b a xs
            if {[dict exists $KX $net]} { lappend xs {*}[dict get $KX $net] }
            set part [expr {$b && $a ? "sh" : ($b ? "lo" : "hi")}]
            if {$net in {vss vdd}} { set part [expr {$b && !$a ? "lo" : ($a && !$b ? "hi" : "sh")}] }
            dict set PART $net $part
            dict set SEG $net [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }

        # tp and tq both run over the span of the two, made symmetric, so
        # that a plate track meets the same trim mode tracks on both sides
        if {"tp" in $nets && "tq" in $nets} {
            lassign [dict get $SEG tq] - a1 a2
            lassign [dict get $SEG tp] - b1 b2
            set x1 [expr {min($a1, $b1, 2 * $XC - $a2, 2 * $XC - $b2)}]
            dict set SEG tq [list tq $x1 [expr {2 * $XC - $x1}]]
            dict set SEG tp [list tp $x1 [expr {2 * $XC - $x1}]]
        }

        # groups: a mirror pair whose spans are apart, or a single net
        set groups {}; set seen {}
        foreach net $nets {
            if {$net in $seen} continue
            set twin [mirror $net]
            set group [list $net]
            if {$twin ne $net && $twin in $nets && [dict get $PART $twin] eq [dict get $PART $net]} {
                lassign [dict get $SEG $net] - a1 a2
                lassign [dict get $SEG $twin] - b1 b2
                if {$a1 > $b2 + 1.0 || $b1 > $a2 + 1.0} { lappend group $twin }
            }
            lappend seen {*}$group
            lappend groups $group
        }

        # a shared net coming up from below must lie under every shared net
        # whose stub comes down near it
        set below [dict create]
        foreach p $pins {
            lassign $p pn ps px py pr
            if {$ps ne "up" || $pr != $c - 1 || [getor $PART $pn ""] ne "sh"} continue
            foreach q $pins {
                lassign $q qn qs qx qy qr
                if {$qn ne $pn && $qs eq "dn" && $qr == $c && abs($px - $qx) < 0.52 && [getor $PART $qn ""] eq "sh"} {
                    dict lappend below $qn $pn
                }
            }
        }

        set parts [dict create]
        foreach part {lo sh hi} {
            set todo {}
            foreach group $groups {
                if {[dict get $PART [lindex $group 0]] ne $part} continue
                set x1 [tcl::mathfunc::min {*}[lmap n $group {lindex [dict get $SEG $n] 1}]]
                lappend todo [list $x1 $group]
            }
            set todo [lmap t [lsort -real -index 0 $todo] {lindex $t 1}]
            set slots {}
            set SLOT [dict create]
            while {[llength $todo]} {
                # the leftmost group whose lower neighbours are all placed
                set pick -1
                for {set i 0} {$i < [llength $todo]} {incr i} {
                    set ready 1
                    foreach n [lindex $todo $i] {
                        foreach m [getor $below $n {}] { if {![dict exists $SLOT $m]} { set ready 0 } }
                    }
                    if {$ready} { set pick $i; break }
                }
                if {$pick < 0} { fail "trimdac: channel $c has crossing stubs on [join $todo]" }
                set group [lindex $todo $pick]
                set todo [lreplace $todo $pick $pick]
                set s0 0
                foreach n $group {
                    foreach m [getor $below $n {}] { set s0 [expr {max($s0, [dict get $SLOT $m] + 1)}] }
                }
                for {set s $s0} {1} {incr s} {
                    if {$s >= [llength $slots]} { lappend slots {}; break }
                    set fits 1
                    foreach n $group {
                        lassign [dict get $SEG $n] - x1 x2
                        foreach o [lindex $slots $s] {
                            lassign $o - o1 o2
                            if {$x1 < $o2 + 0.8 && $x2 > $o1 - 0.8} { set fits 0 }
                        }
                    }
                    if {$fits} break
                }
                foreach n $group {
                    lset slots $s [linsert [lindex $slots $s] end [dict get $SEG $n]]
                    dict set SLOT $n $s
                }
            }
            dict set parts $part $slots
        }
        dict set SLOTS $c $parts

        # track heights; long runs of share and share_d keep their
        # neighbours a half pitch further off, as their load delays the
        # plates' step
        set offs {}; set y 0; set was 0
        foreach part {lo sh hi} {
            foreach slot [dict get $parts $part] {
                set wide 0
                foreach seg $slot {
                    lassign $seg net x1 x2
                    if {$net in {share share_d} && $x2 - $x1 > 10} { set wide 1 }
                }
                if {[llength $offs]} { set y [expr {$y + $TP + (($wide || $was) ? $TP / 2.0 : 0)}] }
                lappend offs $y
                set was $wide
            }
        }
        dict set OFFS $c $offs
        lappend heights [expr {2 * $TM + ([llength $offs] ? [lindex $offs end] : 0)}]
    }

    # DRAWING
    set PAINT 1
    lassign [rows 0 $XC $WB [lrange $heights 0 end-1]] pins tops
    # the arrays stand over the driver rows with their top plate bar at the
    # block's top; the vcor and vcorn via stacks in the bar must clear the
    # last channel's top track and the trunks' ends above it
    set yrows [expr {[lindex $tops end] + [lindex $heights end]}]
    set H [expr {$yrows - $TM + 0.3 + 0.21 + 0.3 + 1.12}]
    set yarr [expr {max([lindex $tops 1], $H - 4 * $PY - 0.6 - 1.94)}]
    set ych [concat [list 0] $tops]
    # track y of each "c net"
    set TY [dict create]
    dict for {c parts} $SLOTS {
        set k 0
        foreach part {lo sh hi} {
            foreach slot [dict get $parts $part] {
                set ty [expr {[lindex $ych $c] + $TM + [lindex [dict get $OFFS $c] $k]}]
                foreach s $slot {
                    lassign $s net x1 x2
                    dict set TY "$c $net" $ty
                    dict set TX "$c $net" $x1
                    if {$x2 - $x1 < 0.3} { set x2 [expr {$x1 + 0.3}] }
                    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
                }
                incr k
            }
        }
    }

    # net labels, one a net
    set labelled {}
    dict for {key ty} $TY {
        set net [lindex $key 1]
        if {$net in $labelled} continue
        lappend labelled $net
        if {[dict exists $ports $net] && ![port_labels]} continue
        mark [netname $prefix $ports $net] metal3 [dict get $TX $key] $ty
    }

    # stubs from each pin to its track, the close ones of a net merged
    set STUB [dict create]
    foreach p $pins {
        lassign $p net side x y r
        set c [expr {$side eq "up" ? $r + 1 : $r}]
        set ty [dict get $TY "$c $net"]
        set ye [expr {$ty + ($ty > $y ? 0.15 : -0.15)}]
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ye
        set near ""
        foreach o [getor $STUB "$c $net" {}] { lassign $o ox oy; if {abs($ox - $x) < 0.6} { set near $o } }
        if {$near ne ""} {
            lassign $near ox oy
            set f1 [expr {($oy < $ty) == ($y < $ty) ? ($ty > $y ? max($y, $oy) : min($y, $oy)) : ($ty > $y ? $ty - 0.15 : $ty + 0.15)}]
            rect metal2 [expr {min($x, $ox) - 0.15}] $f1 [expr {max($x, $ox) + 0.15}] $ye
        }
        if {$near eq "" || abs([lindex $near 0] - $x) >= 0.45} { via via2 $x $ty }
        dict lappend STUB "$c $net" [list $x $y]
    }

    # port pads
    set PINS [dict create]
    dict for {port x} $pads {
        set ty [dict get $TY "0 $port"]
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$ty + 0.15}]
        via via2 $x $ty
        dict lappend PINS [dict get $ports $port] [list [g [expr {$x0 + $x}]] [g $y0]]
    }

    # trunks
    dict for {net xs} $KX {
        set ys {}
        dict for {key ty} $TY { if {[lindex $key 1] eq $net} { lappend ys $ty } }
        if {[llength $ys] < 2 && $net ni {vss vdd}} continue
        foreach x $xs {
            foreach ty $ys { via via3 $x $ty }
            set hw [expr {$net in {vss vdd} ? 0.25 : 0.15}]
            rect metal4 [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
    }

    # UNIT ARRAYS
    lassign [units $xi $yarr] placed lines
    foreach u $placed {
        lassign $u net cx cy vx
        unit $cx $cy $vx
        unit [expr {2 * $XC - $cx}] $cy [expr {2 * $XC - $vx}]
    }
    foreach l $lines {
        lassign $l net x ytop ybot
        set ty [dict get $TY "$drv $net"]
        set tyb [dict get $TY "$drv [mirror $net]"]
        foreach lx [list $x [expr {2 * $XC - $x}]] t [list $ty $tyb] {
            set l1 [expr {min($t, $ybot) - 0.15}]
            set l2 [expr {max(max($t, $ytop) + 0.15, $l1 + 0.6)}]
            rect metal4 [expr {$lx - 0.15}] $l1 [expr {$lx + 0.15}] $l2
            via via3 $lx $t
        }
    }
    # top plates: a TopMetal1 strap up each column to a bar over the array,
    # which comes down to Metal2 at the inner end of the array
    set ytop [expr {$yarr + 4 * $PY}]
    set bar [expr {$ytop + 0.6}]
    foreach s {1 -1} {
        for {set c 0} {$c < 8} {incr c} {
            set cx [expr {$XC + $s * ($xi - ($c + 0.5) * $PX - $XC)}]
            rect metal6 [expr {$cx - 0.82}] [expr {$yarr + 1.9 - 0.8}] [expr {$cx + 0.82}] [expr {$bar + 1.64}]
        }
        set xo [expr {$XC + $s * ($xi - 7.5 * $PX - $XC)}]
        set xp [expr {$XC + $s * ($xi - 0.5 * $PX - $XC)}]
        rect metal6 [expr {$xo - 0.82}] $bar [expr {$xp + 0.82}] [expr {$bar + 1.64}]
        set py [expr {$bar + 0.82}]
    }
    set H [expr {max($H, $bar + 1.64 + 0.3)}]
    foreach s {1 -1} net {vcorn vcor} {
        set px [expr {$XC + $s * ($xi - 0.5 * $PX - $XC)}]
        set py [expr {$bar + 0.82}]
        rect metal5 [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 0.5}] [expr {$py + 0.5}]
        via via5 $px $py 0.62
        foreach v {via4 via3 via2} { via $v $px $py }
        foreach m {metal4 metal3} { rect $m [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}] }
        rect metal2 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] $H
        dict lappend PINS [dict get $ports $net] [list [g [expr {$x0 + $px}]] [g [expr {$y0 + $H}]]]
        if {[port_labels]} { mark [dict get $ports $net] metal2 $px [expr {$H - 0.15}] }
    }
    set ::FWMAX $saved
    set ::PLACE_X0 0
    set ::PLACE_Y0 0
    return [dict create width $WB height [g $H] pins $PINS]
}
