# ---------------------------------------------------------------- MOS PLACEMENT
namespace eval mosplace {}

# Places a kit MOS (type n or p) with its diffusion centred on x and its
# diffusion edge away from the gate row at y. orient up puts the gate row
# above the diffusion, dn below it. Returns a dict in absolute um:
#   stripes  {x y1 y2} of every source/drain stripe, left to right
#   gate     {y y1 y2 x1 x2}, the gate row's centre, Metal1 extent and span
#   diff     {x1 y1 x2 y2}
#   cell     the device cell
proc mosplace::place {type w l nf x y orient} {
    set fw [expr {round(double($w) / $nf / 0.01) * 0.01}]
    if {$fw < 0.3 || $fw > 4.0} { fail "MOS finger of $fw um" }
    set top [expr {$orient eq "up"}]
    set dev [mosdef $type $fw $l $nf $top]
    set def [dict get $dev cell]
    set rects [dict get $dev rects]
    lassign [dict get $dev diff] dx1 dy1 dx2 dy2
    set cols [dict get $dev stripes]
    set gy1 1e9; set gy2 -1e9; set gx1 1e9; set gx2 -1e9
    foreach r $rects {
        lassign $r layer a b c d
        if {$layer eq "metal1" && ($b > $dy2 || $d < $dy1)} {
            set gy1 [expr {min($gy1,$b)}]; set gy2 [expr {max($gy2,$d)}]
            set gx1 [expr {min($gx1,$a)}]; set gx2 [expr {max($gx2,$c)}]
        }
    }
    set ox [g [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [g [expr {$top ? $y - $dy1 : $y - $dy2}]]
    box 0 0 0 0
    getcell $def child 0 0 parent ${ox}um ${oy}um
    set stripes {}
    foreach c $cols {
        lassign $c x1 x2 y1 y2
        lappend stripes [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
    }
    return [dict create stripes $stripes cell $def \
        gate [list [expr {$oy + ($gy1 + $gy2) / 2.0}] [expr {$oy + $gy1}] [expr {$oy + $gy2}] [expr {$ox + $gx1}] [expr {$ox + $gx2}]] \
        diff [list [expr {$ox + $dx1}] [expr {$oy + $dy1}] [expr {$ox + $dx2}] [expr {$oy + $dy2}]]]
}

# ---------------------------------------------------------------- DEVICES
namespace eval strongarm {
    variable W 0.3      ;# Metal2 stub and Metal3 track width
    variable TP 0.52    ;# track pitch
    variable CM 0.2     ;# channel edge to its first and last track
    # name model W L nf gate {gate-side net} {far-side net}; the gate-side
    # stripes are joined beyond the gate row, the far-side ones beyond the
    # diffusion, and the outermost stripe is a gate-side one unless the
    # device is listed in FAROUT
    variable DEV {
        MPPH1 p 3 0.13 2 phir phir_n vdd        MNPH1 n 1.5 0.13 1 phir phir_n vss
        MPPH2 p 5 0.13 2 phir_n phir_b vdd      MNPH2 n 2.5 0.13 2 phir_n phir_b vss
        MPRS1 p 3 0.13 2 phir_b rs_n vdd        MNRS1 n 1.5 0.13 1 phir_b rs_n vss
        MPRS2 p 4 0.13 2 rs_n rs vdd            MNRS2 n 2 0.13 2 rs_n rs vss
        MREP n 1.5 0.13 1 rs rep repm
        MPREP p 0.5 0.13 1 phir_b rep vdd       MNREP n 0.5 0.13 1 phir_n rep_low vss
        MPFI1 p 3 0.13 2 sense2 fire vdd        MNFI1 n 1.5 0.13 1 sense2 fire vss
        MPEVA p 1.2 0.13 1 fire eval_n vdd      MNEVA n 5 0.13 3 fire eval_n vss
        MPSN1 p 3 0.13 2 rep sense1 vdd         MNSN1 n 0.3 0.13 1 rep sense1 vss
        MPSN2 p 1 0.13 1 sense1 sense2 vdd      MNSN2 n 0.5 0.13 1 sense1 sense2 vss
        MPCL1 p 0.5 0.13 1 eval_n clamp_n vdd   MNCL1 n 0.5 0.13 1 eval_n clamp_n vss
        MPCL2 p 1 0.13 1 clamp_n clamp vdd      MNCL2 n 1 0.13 1 clamp_n clamp vss
        MT p 12 0.13 8 eval_n tail vdd
        M1A p 4 0.13 4 inp pa tail              M2A p 4 0.13 4 inm pb tail
        M1B p 4 0.13 4 inp pa tail              M2B p 4 0.13 4 inm pb tail
        M3 p 3 0.13 2 outb outa pa              M4 p 3 0.13 2 outa outb pb
        M5 n 1.5 0.13 1 outb outa vss           M6 n 1.5 0.13 1 outa outb vss
        MR1 n 0.3 0.13 1 eval_n pa vss          MR2 n 0.3 0.13 1 eval_n pb vss
        MR3 n 1 0.13 1 clamp outa vss           MR4 n 1 0.13 1 clamp outb vss
        MPSA p 2.4 0.13 2 outa sa_n vdd         MNSA n 0.8 0.13 1 outa sa_n vss
        MPSB p 2.4 0.13 2 outb sb_n vdd         MNSB n 0.8 0.13 1 outb sb_n vss
        MPLQA p 4 0.13 3 sb_n out vdd           MPLQB p 2 0.13 2 qn out vdd
        MNLQA n 4 0.13 2 sb_n out lq_x          MNLQB n 6 0.13 2 qn vss lq_x
        MPLNA p 3 0.13 3 sa_n qn vdd            MPLNB p 2 0.13 2 out qn vdd
        MNLNA n 2 0.13 2 sa_n qn ln_x           MNLNB n 2 0.13 1 out vss ln_x
        MPDC1 p 1 0.13 1 sa_n decided vdd       MPDC2 p 1 0.13 1 sb_n decided vdd
        MNDC1 n 1 0.13 1 sa_n decided dec_x     MNDC2 n 1 0.13 1 sb_n vss dec_x
        MEQA n 6 0.13 2 decided inm inp         MEQB n 6 0.13 2 decided inp inm
    }
    set table $DEV
    set DEV [dict create]
    foreach {name type w l nf gate gnet fnet} $table { dict set DEV $name [list $type $w $l $nf $gate $gnet $fnet] }
    unset table
    variable FAROUT {MNLQA MNLQB MNLNA MEQA MEQB MPSN1 MNDC1 MNDC2 MPPH1}
    variable PAIRS {inp inm pa pb outa outb sa_n sb_n qn out ln_x lq_x}
}

# ---------------------------------------------------------------- SHAPES
proc strongarm::rect {layer x1 y1 x2 y2} {
    variable X0; variable Y0
    ::rect $layer [expr {$X0 + $x1}] [expr {$Y0 + $y1}] [expr {$X0 + $x2}] [expr {$Y0 + $y2}]
}
proc strongarm::via {layer x y {s 0.2}} {
    rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}
proc strongarm::pin {net side x y} {
    variable PINS; variable ROW
    lappend PINS [list $net $side $x $y $ROW]
}

# ---------------------------------------------------------------- ROWS
# Footprint of a device: its diffusion width and the gate pad beside it.
proc strongarm::width {name} {
    variable DEV
    lassign [dict get $DEV $name] type w l nf
    return [expr {$nf * (0.13 + 0.38) + 0.29 + 0.05}]
}

# One device at centre x. pad is left, right or both: where the gate pad
# goes. gdir up or dn: the gate side. Pins go to the channel on each side.
proc strongarm::mos {name x ys gdir pad} {
    variable DEV; variable FAROUT; variable W; variable X0; variable Y0; variable HMAX; variable TAPY
    lassign [dict get $DEV $name] type w l nf ng gnet fnet

    # gate rows in line across the row
    set shift [expr {$HMAX - round(double($w) / $nf / 0.01) * 0.01}]
    if {$gdir eq "up"} { set ys [expr {$ys + $shift}] } else { set ys [expr {$ys - $shift}] }
    set d [mosplace::place $type $w $l $nf [expr {$X0 + $x}] [expr {$Y0 + $ys}] $gdir]
    set st [lmap s [dict get $d stripes] {list [expr {[lindex $s 0] - $X0}] [expr {[lindex $s 1] - $Y0}] [expr {[lindex $s 2] - $Y0}]}]
    lassign [dict get $d gate] gy gb1 gb2 gx1 gx2
    foreach v {gy gb1 gb2} { set $v [expr {[set $v] - $Y0}] }
    foreach v {gx1 gx2} { set $v [expr {[set $v] - $X0}] }
    lassign [dict get $d diff] dx1 dy1 dx2 dy2
    set dy1 [expr {$dy1 - $Y0}]; set dy2 [expr {$dy2 - $Y0}]
    set up [expr {$gdir eq "up"}]

    # stripe kinds: gate-side outermost, counted from the pad side
    set n [llength $st]
    set kinds {}
    set out [expr {$name ni $FAROUT}]
    for {set i 0} {$i < $n} {incr i} { lappend kinds [expr {($i % 2 == 0) == $out ? "g" : "f"}] }
    if {$pad eq "right"} { set kinds [lreverse $kinds] }

    # gate pads
    set pads {}
    if {$pad in {left both}} { lappend pads [expr {[lindex $st 0 0] - 0.6}] }
    if {$pad in {right both}} { lappend pads [expr {[lindex $st end 0] + 0.6}] }
    foreach px $pads {
        rect metal1 [expr {min($px - 0.15, $gx1)}] $gb1 [expr {max($px + 0.15, $gx2)}] $gb2
        rect metal1 [expr {$px - 0.15}] [expr {$gy - 0.15}] [expr {$px + 0.15}] [expr {$gy + 0.15}]
        via via1 $px $gy
        rect metal2 [expr {$px - $W/2}] [expr {$gy - 0.25}] [expr {$px + $W/2}] [expr {$gy + 0.25}]
        pin $ng [expr {$up ? "up" : "dn"}] $px $gy
    }

    # stripe bars: gate side beyond the gate row, far side beyond the diffusion
    if {$up} {
        set gbar [expr {max($gb2, $dy2) + 0.3}]; set fbar [expr {$dy1 - 0.45}]
    } else {
        set gbar [expr {min($gb1, $dy1) - 0.3}]; set fbar [expr {$dy2 + 0.45}]
    }
    # stripes on the row's supply run down in Metal1 to its tap strip
    set supply [expr {$type eq "n" ? "vss" : "vdd"}]
    foreach s $st k $kinds {
        lassign $s sx sy1 sy2
        set tied [expr {($k eq "g" ? $gnet : $fnet) eq $supply}]
        if {$up} {
            set e1 [expr {$tied ? $TAPY : $sy1 - 0.25}]; set e2 $sy2
        } else {
            set e1 $sy1; set e2 [expr {$tied ? $TAPY : $sy2 + 0.25}]
        }
        rect metal1 [expr {$sx - 0.1}] $e1 [expr {$sx + 0.1}] $e2
        # the kit's Metal2 over a short via column is under the minimum area
        if {$tied && $sy2 - $sy1 < 0.75} {
            if {$up} { set m1 [expr {$sy2 - 0.75}]; set m2 $sy2 } else { set m1 $sy1; set m2 [expr {$sy1 + 0.75}] }
            rect metal2 [expr {$sx - 0.1}] $m1 [expr {$sx + 0.1}] $m2
        }
    }
    foreach k {g f} bar [list $gbar $fbar] net [list $gnet $fnet] {
        if {$net eq $supply} continue
        set xs [stripe_bar [namespace current]::rect $st $kinds $k $bar $up]
        set side [expr {($k eq "g") == $up ? "up" : "dn"}]
        pin $net $side [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $bar
    }
    set far [expr {$up ? $gbar + 0.15 : $gbar - 0.15}]
    return $far
}

# A row of kind n (gate up, p-tap under it) or p (gate down, n-tap over
# it) at Y. items, from the centre outward:
#   c NAME        on the centre line, a gate pad on each side
#   p LEFT RIGHT  a mirror pair, the gate pads outside
#   pi LEFT RIGHT a mirror pair, the gate pads inside
#   l NAME / r NAME  one device on one side, the gate pad outside
#   gap D / lgap D / rgap D  space on both sides, the left or the right
#   well X        the n-well of a p row starts at X, leaving room on the left
#   space D       space between devices from here on
# Returns the row's top.
proc strongarm::row {kind Y items} {
    variable DEV; variable ROW; variable XE; variable EDGE; variable ROWY
    incr ROW
    set ROWY $Y
    set hmax 0
    foreach it $items {
        if {[lindex $it 0] in {gap lgap rgap well space}} continue
        foreach n [lrange $it 1 end] {
            lassign [dict get $DEV $n] t w l nf
            set hmax [expr {max($hmax, double($w) / $nf)}]
        }
    }
    set hmax [expr {ceil($hmax / 0.05 - 1e-6) * 0.05}]
    set gdir [expr {$kind eq "n" ? "up" : "dn"}]
    set ys [expr {$kind eq "n" ? $Y + 1.4 : $Y + $hmax + 1.6}]
    variable HMAX $hmax
    variable TAPY [expr {$kind eq "n" ? $Y + 0.5 : $ys + 0.9}]
    set cl 0.0; set cr 0.0
    set wl [expr {-$XE}]
    set space 0.4
    set far $ys
    foreach it $items {
        lassign $it k a b
        switch $k {
            gap {
                set cl [expr {max($cl, $cr) + $a}]; set cr $cl
                continue
            }
            well { set wl $a; continue }
            space { set space $a; continue }
            lgap { set cl [expr {$cl + $a}]; continue }
            rgap { set cr [expr {$cr + $a}]; continue }
            c {
                set h [expr {[width $a] / 2 + 0.75}]
                set f [mos $a 0 $ys $gdir both]
                set cl [expr {$h + $space}]; set cr $cl
            }
            p - pi {
                set wa [width $a]; set wb [width $b]
                set c [expr {max($cl, $cr)}]
                set ins [expr {$k eq "pi" ? 0.75 : 0}]
                set oth [expr {$k eq "pi" ? 0 : 0.75}]
                set f [mos $a [expr {-$c - $ins - $wa / 2}] $ys $gdir [expr {$k eq "pi" ? "right" : "left"}]]
                set far [expr {$kind eq "n" ? max($far, $f) : min($far, $f)}]
                set f [mos $b [expr {$c + $ins + $wb / 2}] $ys $gdir [expr {$k eq "pi" ? "left" : "right"}]]
                set cl [expr {$c + $ins + $wa + $oth + $space}]
                set cr [expr {$c + $ins + $wb + $oth + $space}]
            }
            l {
                set wa [width $a]
                set f [mos $a [expr {-$cl - $wa / 2}] $ys $gdir left]
                set cl [expr {$cl + $wa + 0.75 + $space}]
            }
            r {
                set wa [width $a]
                set f [mos $a [expr {$cr + $wa / 2}] $ys $gdir right]
                set cr [expr {$cr + $wa + 0.75 + $space}]
            }
        }
        set far [expr {$kind eq "n" ? max($far, $f) : min($far, $f)}]
    }
    set EDGE [expr {max($EDGE, $cl, $cr)}]
    if {$kind eq "n"} {
        rect psd [expr {-$XE + 0.3}] [expr {$Y + 0.3}] [expr {$XE - 0.3}] [expr {$Y + 0.7}]
        rect psc [expr {-$XE + 0.5}] [expr {$Y + 0.4}] [expr {$XE - 0.5}] [expr {$Y + 0.6}]
        rect metal1 [expr {-$XE + 0.1}] [expr {$Y + 0.35}] [expr {$XE - 0.1}] [expr {$Y + 0.65}]
        tapstack vss [expr {$Y + 0.5}]
        return [expr {$far + 0.3}]
    }
    if {$far < $Y + 0.3} { fail "p row reaches [expr {$Y + 0.3 - $far}] um into its channel" }
    set t1 [expr {$ys + 0.7}]
    rect nwell $wl $Y $XE [expr {$t1 + 0.65}]
    rect nsd [expr {$wl + 0.3}] $t1 [expr {$XE - 0.3}] [expr {$t1 + 0.4}]
    rect nsc [expr {$wl + 0.5}] [expr {$t1 + 0.1}] [expr {$XE - 0.5}] [expr {$t1 + 0.3}]
    rect metal1 [expr {-$XE + 0.1}] [expr {$t1 + 0.05}] [expr {$XE - 0.1}] [expr {$t1 + 0.35}]
    tapstack vdd [expr {$t1 + 0.2}]
    return [expr {$t1 + 0.65}]
}

# a tap strip reaches the Vdd or Vss trunks at both edges
proc strongarm::tapstack {net y} {
    variable RAIL
    foreach x [dict get $RAIL $net] {
        via via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        via via2 $x $y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        via via3 $x $y
        dict lappend ::strongarm::TRUNKY "$net $x" $y
    }
}

# ---------------------------------------------------------------- CAPACITORS
# The MIM units stand over the devices on one Metal5 plate (the bottom
# plate, on Vss, tied to the Vss trunks at both edges). CPA and CPB are the
# lower pair of columns: their TopMetal1 straps drop to Metal5 islands under
# the plate's edge and from there by Via4 onto the pa and pb trunks. The
# replica's units stand above in four columns, the two inner ones and the
# top units of the outer ones on rep_low, joined by a TopMetal1 bar, and the
# rest on rep. The outer columns reach islands beside the plate, over the
# rep_low and rep trunks. So the units beside each other mirror net for net.
namespace eval strongarm {
    variable CPX 3.3                      ;# CPA and CPB columns
    variable REPX {2.05 6.15}             ;# replica columns, inner and outer
    variable ISLX 10.5                    ;# islands of the outer replica columns
}
proc strongarm::unit {cx e1 w l} {
    set ccw [expr {min($w, 1.98)}]; set ccl [expr {min($l, 1.98)}]
    set mc [expr {$e1 + $l / 2}]
    rect mimcap [expr {$cx - $w/2}] $e1 [expr {$cx + $w/2}] [expr {$e1 + $l}]
    rect mimcc [expr {$cx - $ccw/2}] [expr {$mc - $ccl/2}] [expr {$cx + $ccw/2}] [expr {$mc + $ccl/2}]
}
proc strongarm::island {net x y tied} {
    variable TRUNKY
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.41}] [expr {$x + 0.5}] [expr {$y + 0.41}]
    via via5 $x $y 0.62
    if {$tied} {
        via via4 $x $y
        dict lappend TRUNKY "$net $x" $y
    }
}
proc strongarm::caps {yc} {
    variable XE; variable RAIL; variable TRUNKY; variable CPX; variable REPX; variable ISLX

    # CPA and CPB
    set e0 [expr {$yc + 2.06}]
    foreach cx [list [expr {-$CPX}] $CPX] net {pa pb} {
        for {set k 0} {$k < 3} {incr k} { unit $cx [expr {$e0 + 1.75 * $k}] 1.14 1.15 }
        island $net $cx [expr {$yc + 0.56}] 1
        rect metal6 [expr {$cx - 0.82}] [expr {$yc - 0.07}] [expr {$cx + 0.82}] [expr {$e0 + 4.65}]
    }

    # replica units, from 1.64 above the CPA and CPB straps
    set e1 [expr {$e0 + 4.65 + 1.64 - 0.76}]
    lassign $REPX xi xo
    foreach cx [list [expr {-$xo}] [expr {-$xi}] $xi $xo] n {3 2 2 3} {
        for {set k 0} {$k < $n} {incr k} { unit $cx [expr {$e1 + 4.1 * $k}] 3.5 3.5 }
    }
    set top [expr {$e1 + 12.3 + 0.6}]
    set b1 [expr {$e1 + 8.2 + 0.5}]; set b2 [expr {$b1 + 1.64}]
    rect metal6 [expr {-$xo - 0.99}] $b1 [expr {$xo + 0.99}] $b2
    foreach cx [list [expr {-$xi}] $xi] { rect metal6 [expr {$cx - 0.99}] [expr {$e1 + 0.76}] [expr {$cx + 0.99}] $b2 }
    set j1 [expr {$e1 + 0.76}]; set j2 [expr {$j1 + 1.64}]
    rect metal6 [expr {-$xo - 0.99}] $j1 [expr {-$xo + 0.99}] $b2
    rect metal6 [expr {$xo - 0.99}] $j1 [expr {$xo + 0.99}] [expr {$e1 + 4.1 + 2.74}]
    foreach sign {-1 1} net {rep_low rep} {
        set x1 [expr {$sign * $xo}]; set x2 [expr {$sign * $ISLX}]
        rect metal6 [expr {min($x1, $x2) - 0.99}] $j1 [expr {max($x1, $x2) + 0.99}] $j2
        island $net $x2 [expr {($j1 + $j2) / 2}] 1
    }

    # plate, beside the islands only above them, and its ties to the Vss trunks
    set p1 [expr {$yc + 1.27}]
    set side [expr {$xo + 1.75 + 0.6}]
    set s1 [expr {($j1 + $j2) / 2 + 0.41 + 0.3}]
    rect metal5 [expr {-$side}] $p1 $side $top
    rect metal5 [expr {-$XE + 0.1}] $s1 [expr {$XE - 0.1}] $top
    foreach x [dict get $RAIL vss] {
        for {set y [expr {$s1 + 0.5}]} {$y < $top - 0.3} {set y [expr {$y + 1.0}]} {
            via via4 $x $y
            dict lappend TRUNKY "vss $x" $y
        }
    }
    return $top
}

# rppd lying along the row (the kit's cell turned a quarter), its ends and
# body pin down into the channel under it
proc strongarm::res {name n1 n2 x y} {
    set r [rppd_along [namespace current]::rect [namespace current]::via 0.5 4.0 $x $y]
    lassign [dict get $r origin] ox oy
    box 0 0 0 0
    getcell [dict get $r cell] 90 child 0 0 parent [expr {$ox + $::strongarm::X0}]um [expr {$oy + $::strongarm::Y0}]um
    dict for {n pad} [dict get $r pads] {
        switch $n { R1 { pin $n1 dn {*}$pad } R2 { pin $n2 dn {*}$pad } B { pin vss dn {*}$pad } }
    }
    return [list [expr {$ox + [dict get $r extent] + 0.5}] [expr {$oy + 2.0}]]
}

# ---------------------------------------------------------------- CHANNELS
# A channel is a list of tracks from the bottom: NET, a split track
# LEFT|RIGHT (one net each side of the centre line), several of these
# along one track separated by commas (each net keeps to its own span), or a twist
# {twist GAP UPPER LOWER} of two split tracks, LOWER holding the pins and
# UPPER the trunks' ends, where each net crosses to the other side: the net
# of UPPER's left half over Metal4 and the other under it in Metal2.
proc strongarm::ntracks {spec} {
    set n 0
    foreach t $spec { incr n [expr {[lindex $t 0] eq "twist" ? 2 : 1}] }
    return $n
}
proc strongarm::channel {spec} {
    variable Y; variable CH; variable TP; variable CM
    lappend CH [list $Y $spec]
    if {[llength $spec]} { set Y [expr {$Y + 2 * $CM + ([ntracks $spec] - 1) * $TP}] }
}

# Track parts of channel c: {net side y gap} with side l, r or f (full).
proc strongarm::parts {c} {
    variable CH; variable TP; variable CM
    lassign [lindex $CH $c] yb spec
    set k 0; set out {}
    foreach t $spec {
        if {[lindex $t 0] eq "twist"} {
            lassign $t - gap up lo
            foreach s [list $lo $up] {
                set y [expr {$yb + $CM + $TP * $k}]
                lassign [split $s |] a b
                lappend out [list $a l $y $gap] [list $b r $y $gap]
                incr k
            }
            continue
        }
        set y [expr {$yb + $CM + $TP * $k}]
        foreach seg [split $t ,] {
            if {[string match *|* $seg]} {
                lassign [split $seg |] a b
                lappend out [list $a l $y 0.5] [list $b r $y 0.5]
            } else { lappend out [list $seg f $y 0] }
        }
        incr k
    }
    return $out
}
proc strongarm::side {x} { expr {$x < 0 ? "l" : "r"} }

# ---------------------------------------------------------------- PLAN
namespace eval strongarm {
    variable E 11.5       ;# half width of the devices
    # channels and rows from the bottom; res sets a resistor into the row
    # just drawn, on the left where its n-well stops. The twists under the
    # capacitor plate cross over short spans, because the Metal4 half of a
    # crossing sees the plate and the Metal2 half does not.
    variable ROWS {
        {ch {}}
        {n {{pi MR1 MR2} {l MNPH1} {l MNPH2} {l MNRS1} {l MNRS2} {r MNEVA} {r MNCL1} {r MNCL2} {r MNFI1}}}
        {ch {phir pa|pb eval_n phir_n|clamp_n phir_b|clamp rs_n|fire rs|sense2}}
        {p {{gap 1.45} {l MPPH1} {l MPPH2} {l MPRS1} {l MPRS2} {rgap 0.9} {r MPEVA} {r MPCL1} {r MPCL2} {r MPFI1}}}
        {ch {repm}}
        {n {{gap 1.2} {space 0.5} {p MR3 MR4} {p M5 M6} {p MNSA MNSB} {space 0.4} {l MNREP} {l MREP} {r MNSN2} {r MNSN1}}}
        {ch {rs,phir_n,clamp {twist 0.3 outa|outb outb|outa} rep_low,sa_n|sb_n,sense2 phir_b,sense1 rep}}
        {p {{gap 1.0} {space 0.6} {p M3 M4} {p MPSA MPSB} {space 0.4} {l MPREP} {r MPSN1} {r MPSN2}}}
        {ch {inp|inm pa|pb}}
        {p {{gap 1.5} {p M1A M2A}}}
        {ch {{twist 0.3 pa|pb pb|pa} {twist 0.5 inp|inm inm|inp} rep_low,repm,tail vss}}
        {p {{gap 1.5} {p M2B M1B} {well -5.0}}}
        {res RREP repm rep_low -12.3}
        {ch {eval_n tail}}
        {p {{c MT}}}
        {ch {inp|inm ln_x|lq_x dec_x}}
        {n {{gap 1.9} {p MEQA MEQB} {pi MNDC1 MNDC2} {pi MNLNA MNLQA} {pi MNLNB MNLQB}}}
        {ch {decided sa_n|sb_n {twist 0.5 qn|out out|qn} {twist 1.5 inp|inm inm|inp}}}
        {p {{gap 1.5} {pi MPDC1 MPDC2} {pi MPLNA MPLQA} {pi MPLNB MPLQB}}}
        {ch {}}
    }
    # Metal4 trunks: net and x. Pairs stand in mirror positions, and so do
    # the clamp trunks although only the right one is driven; the chain's
    # nets run over the outer devices.
    variable TRUNKS {
        phir 0  inp -2.5 inm 2.5  pa -1.15 pb 1.15  pa -3.3 pb 3.3  sa_n -4.1 sb_n 4.1
        eval_n -4.9 eval_n 4.9  tail -5.7 tail 5.7  clamp -6.4 clamp 6.4
        rs -11.3 rep_low -10.5 phir_b -9.7 phir_n -8.9 repm -8.1
        out 11.3 sense2 9.7 rep 10.5
    }
    # Trunks that take only these channels. pa and pb climb from MR1 and MR2
    # inside the chain's devices and step out at the input pair's channel.
    variable TRUNKCH {
        {pa -1.15} {1 4}  {pb 1.15} {1 4}  {pa -3.3} {4 5}  {pb 3.3} {4 5}
    }
    variable CAPCH 4      ;# the capacitors' islands stand over this channel
    # Tracks of these nets are drawn as far right as left, so that the
    # pairs' tracks beside them see the same length.
    variable SYMSPAN {phir eval_n rep decided}
    # A stub of these nets gets an open dummy in its mirror position if
    # that is free, for the pairs' stubs beside it.
    variable MIRRORSTUB {decided}
}

proc strongarm::draw {prefix x0 y0 ports} {
    variable ROWS; variable E; variable TRUNKS; variable CAPCH; variable W; variable TP
    variable X0; variable Y0; variable PINS {}; variable ROW 0; variable CH {}
    variable Y 1.0; variable XE; variable EDGE 0; variable RAIL; variable TRUNKY [dict create]
    variable ROWY
    set xs [expr {$E + 1.2}]
    set xd [expr {$E + 0.45}]
    set XE [expr {$E + 1.45}]
    set X0 [expr {$x0 + $XE}]; set Y0 $y0
    set RAIL [dict create vss [list [expr {-$xs}] $xs] vdd [list [expr {-$xd}] $xd]]
    set trunks [concat $TRUNKS [list vss [expr {-$xs}] vss $xs vdd [expr {-$xd}] vdd $xd]]
    set pads [list vss [expr {-$xs}] vss $xs vdd [expr {-$xd}] vdd $xd inp -2.5 inm 2.5 phir 0 out [dict get $TRUNKS out]]

    # ROWS
    foreach r $ROWS {
        set kind [lindex $r 0]
        switch $kind {
            ch { channel [lindex $r 1] }
            n - p { set Y [row $kind $Y [lindex $r 1]] }
            res { res {*}[lrange $r 1 end] [expr {$ROWY + 0.1}] }
        }
    }
    if {$EDGE > $E} { fail "strongarm: devices reach $EDGE um from the centre, past $E" }
    set top [caps [lindex $CH $CAPCH 0]]
    set height [expr {max($Y, $top) + 0.2}]
    variable ROUTE [dict create]
    route
    twists
    set pins [trunks $trunks $pads]
    labels $prefix $ports
    set out [dict create]
    dict for {net xs} $pins {
        set n [expr {[dict exists $ports $net] ? [dict get $ports $net] : $net}]
        dict set out $n [lmap x $xs {list [expr {$X0 + $x}] $Y0}]
    }
    return [dict create width [expr {2 * $XE}] height $height pins $out]
}

# ---------------------------------------------------------------- ROUTE
# Each pin's Metal2 stub runs to its track in the channel on its side.
proc strongarm::route {} {
    variable PINS; variable ROUTE; variable W; variable STUBS {}; variable CH; variable MIRRORSTUB
    for {set c 0} {$c < [llength $CH]} {incr c} { order $c }
    foreach p $PINS {
        lassign $p net side x y row
        set c [expr {$side eq "up" ? $row : $row - 1}]
        set k -1; set hit -1
        foreach pt [parts $c] {
            incr k
            lassign $pt n s ty
            if {$n eq $net && ($s eq "f" || $s eq [side $x])} { set hit $k; break }
        }
        if {$hit < 0} { fail "strongarm: pin of $net at ($x, $y) has no track in channel $c" }
        span $c $hit $x
        lappend STUBS [list $c $net $x $y $ty]
    }

    # dummy stubs where a mirrored net has none
    foreach st $STUBS {
        lassign $st c net x y ty
        if {$net ni $MIRRORSTUB} continue
        set free 1
        foreach other $STUBS {
            lassign $other c2 - x2
            if {$c2 == $c && abs($x2 + $x) < 0.51} { set free 0 }
        }
        if {$free} { lappend STUBS [list $c $net [expr {-$x}] $y $ty] }
    }

    # stubs closer than M2.b: the same net is joined, another net fails
    set n [llength $STUBS]
    set vias {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $STUBS $i] c net x y ty
        set a1 [expr {min($y, $ty - 0.15)}]; set a2 [expr {max($y, $ty + 0.15)}]
        rect metal2 [expr {$x - $W/2}] [expr {min($y, $ty)}] [expr {$x + $W/2}] [expr {max($y, $ty)}]
        # stubs of one net side by side share one Via2
        set near 0
        foreach v $vias { if {abs([lindex $v 0] - $ty) < 1e-6 && abs([lindex $v 1] - $x) < 0.41} { set near 1 } }
        if {!$near} { via via2 $x $ty; lappend vias [list $ty $x] }
        rect metal2 [expr {$x - $W/2}] [expr {$ty - 0.15}] [expr {$x + $W/2}] [expr {$ty + 0.15}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $STUBS $j] c2 net2 x2 y2 ty2
            if {$c2 != $c || abs($x2 - $x) >= 0.51} continue
            set b1 [expr {min($y2, $ty2 - 0.15)}]; set b2 [expr {max($y2, $ty2 + 0.15)}]
            if {$a2 + 0.21 <= $b1 || $b2 + 0.21 <= $a1} continue
            if {$net2 ne $net} { fail "strongarm: stubs of $net and $net2 meet at x $x in channel $c" }
            set o1 [expr {max($a1, $b1)}]; set o2 [expr {min($a2, $b2)}]
            if {$o2 < $o1 + 0.3 - 1e-6} { fail "strongarm: stubs of $net at x $x and $x2 in channel $c do not overlap" }
            rect metal2 [expr {min($x, $x2) - $W/2}] $o1 [expr {max($x, $x2) + $W/2}] $o2
        }
    }
}
# Track order within a channel: a stub coming up to a track must stop below
# any stub of another net coming down at the same place. The written order
# is kept where nothing forces another.
proc strongarm::item {spec net x} {
    set i 0
    foreach t $spec {
        if {[lindex $t 0] eq "twist"} { set names [concat [split [lindex $t 2] |] 1 [split [lindex $t 3] |] 1] } \
        else {
            set names {}
            foreach seg [split $t ,] {
                if {[string match *|* $seg]} { lappend names {*}[split $seg |] 1 } else { lappend names $seg $seg 0 }
            }
        }
        foreach {a b halves} $names {
            if {($a eq $net && ($x < 0 || !$halves)) || ($b eq $net && ($x >= 0 || !$halves))} { return $i }
        }
        incr i
    }
    return -1
}
proc strongarm::order {c} {
    variable CH; variable PINS
    lassign [lindex $CH $c] yb spec
    set ups {}; set dns {}
    foreach p $PINS {
        lassign $p net side x y row
        if {$side eq "up" && $row == $c} { lappend ups [list $net $x [item $spec $net $x]] }
        if {$side eq "dn" && $row == $c + 1} { lappend dns [list $net $x [item $spec $net $x]] }
    }
    set n [llength $spec]
    set pred [lrepeat $n {}]
    foreach u $ups {
        lassign $u na xa ia
        foreach d $dns {
            lassign $d nb xb ib
            if {$na ne $nb && abs($xa - $xb) < 0.51 && $ia != $ib && $ia >= 0 && $ib >= 0 && $ia ni [lindex $pred $ib]} {
                lset pred $ib [concat [lindex $pred $ib] $ia]
            }
        }
    }
    set done {}; set out {}
    while {[llength $done] < $n} {
        set pick -1
        for {set i 0} {$i < $n} {incr i} {
            if {$i in $done} continue
            set ok 1
            foreach q [lindex $pred $i] { if {$q ni $done} { set ok 0 } }
            if {$ok} { set pick $i; break }
        }
        if {$pick < 0} { fail "strongarm: channel $c has a cycle of stubs" }
        lappend done $pick; lappend out [lindex $spec $pick]
    }
    lset CH $c [list $yb $out]
}

proc strongarm::span {c k x} {
    variable ROUTE
    set key "$c $k"
    if {[dict exists $ROUTE $key]} { lassign [dict get $ROUTE $key] a b } else { set a 1e9; set b -1e9 }
    dict set ROUTE $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# the crossings of the twisted pairs
proc strongarm::twists {} {
    variable CH; variable TP; variable CM; variable W
    for {set c 0} {$c < [llength $CH]} {incr c} {
        lassign [lindex $CH $c] yb spec
        set k 0
        foreach t $spec {
            if {[lindex $t 0] ne "twist"} { incr k; continue }
            set g [lindex $t 1]
            set yd [expr {$yb + $CM + $TP * $k}]
            set yu [expr {$yd + $TP}]
            # part indices: lower left, lower right, upper left, upper right
            set base 0
            foreach pt [lrange $spec 0 [expr {[lsearch -exact $spec $t] - 1}]] {
                if {[lindex $pt 0] eq "twist"} { incr base 4; continue }
                foreach seg [split $pt ,] { incr base [expr {[string match *|* $seg] ? 2 : 1}] }
            }
            span $c $base [expr {-$g}]; span $c [expr {$base + 1}] $g
            span $c [expr {$base + 2}] [expr {-$g}]; span $c [expr {$base + 3}] $g
            # upper left over Metal4 to lower right
            via via3 [expr {-$g}] $yu
            rect metal4 [expr {-$g - 0.15}] [expr {$yd - 0.15}] [expr {-$g + 0.15}] [expr {$yu + 0.15}]
            rect metal4 [expr {-$g - 0.15}] [expr {$yd - 0.15}] [expr {$g + 0.15}] [expr {$yd + 0.15}]
            via via3 $g $yd
            # upper right under Metal2 to lower left
            via via2 $g $yu
            rect metal2 [expr {$g - 0.15}] [expr {$yd - 0.15}] [expr {$g + 0.15}] [expr {$yu + 0.15}]
            rect metal2 [expr {-$g - 0.15}] [expr {$yd - 0.15}] [expr {$g + 0.15}] [expr {$yd + 0.15}]
            via via2 [expr {-$g}] $yd
            incr k 2
        }
    }
}

# Trunks take every track part of their net on their side; the tracks
# reach them. Returns the pads {net {x ...}}.
proc strongarm::trunks {trunks pads} {
    variable CH; variable ROUTE; variable TRUNKY; variable W; variable SYMSPAN; variable TRUNKCH
    foreach {net x} $trunks {
        set ys [expr {[dict exists $TRUNKY "$net $x"] ? [dict get $TRUNKY "$net $x"] : {}}]
        for {set c 0} {$c < [llength $CH]} {incr c} {
            if {[dict exists $TRUNKCH "$net $x"] && $c ni [dict get $TRUNKCH "$net $x"]} continue
            set k -1
            foreach pt [parts $c] {
                incr k
                lassign $pt n s ty
                if {$n ne $net} continue
                if {$s ne "f" && ($x == 0 || $s ne [side $x])} continue
                span $c $k $x
                via via3 $x $ty
                lappend ys $ty
            }
        }
        set padded 0
        foreach {pn px} $pads { if {$pn eq $net && $px == $x} { set padded 1 } }
        if {$padded} {
            rect metal2 [expr {$x - $W/2}] 0 [expr {$x + $W/2}] 0.8
            via via2 $x 0.45
            rect metal3 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 0.75
            via via3 $x 0.45
            lappend ys 0.45
            dict lappend out $net $x
        }
        set ys [lsort -real $ys]
        set hw [expr {$net in {vss vdd} ? 0.2 : 0.15}]
        rect metal4 [expr {$x - $hw}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $hw}] [expr {[lindex $ys end] + 0.3}]
    }
    # Metal3 tracks
    set drawn [dict create]
    dict for {key v} $ROUTE {
        lassign $key c k
        lassign [lindex [parts $c] $k] n s ty gap
        lassign $v a b
        if {$s eq "f" && $n in $SYMSPAN} { set b [expr {max(-$a, $b)}]; set a [expr {-$b}] }
        if {$s eq "l" && $b > -$gap + 1e-6} { fail "strongarm: $n on the left of channel $c reaches $b" }
        if {$s eq "r" && $a < $gap - 1e-6} { fail "strongarm: $n on the right of channel $c reaches $a" }
        if {$b - $a < 0.3} { if {$s eq "l"} { set a [expr {$b - 0.3}] } else { set b [expr {$a + 0.3}] } }
        rect metal3 [expr {$a - 0.15}] [expr {$ty - $W/2}] [expr {$b + 0.15}] [expr {$ty + $W/2}]
        dict lappend drawn "$c $ty" [list [expr {$a - 0.15}] [expr {$b + 0.15}] $n]
    }

    # nets sharing a track keep Metal3 spacing
    dict for {key segs} $drawn {
        set segs [lsort -real -index 0 $segs]
        foreach one [lrange $segs 0 end-1] two [lrange $segs 1 end] {
            if {[lindex $two 0] - [lindex $one 1] < 0.21} {
                fail "strongarm: [lindex $one 2] and [lindex $two 2] meet on track $key"
            }
        }
    }
    return $out
}

# every net labelled once, on a track
proc strongarm::labels {prefix ports} {
    variable ROUTE; variable X0; variable Y0
    set done {}
    foreach key [lsort [dict keys $ROUTE]] {
        lassign $key c k
        lassign [lindex [parts $c] $k] n s ty
        if {$n in $done} continue
        lappend done $n
        if {[dict exists $ports $n] && ![port_labels]} continue
        set name [expr {[dict exists $ports $n] ? [dict get $ports $n] : "$prefix$n"}]
        set x [lindex [dict get $ROUTE $key] 0]
        box values [g [expr {$X0 + $x}]]um [g [expr {$Y0 + $ty}]]um [g [expr {$X0 + $x}]]um [g [expr {$Y0 + $ty}]]um
        label $name c metal3
    }
}
