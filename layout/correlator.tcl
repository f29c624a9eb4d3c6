namespace eval correlator {
    variable W 0.3        ;# Metal2 stub and Metal3 track width
    variable TP 0.8       ;# track pitch
    variable PITCH 5.9    ;# array column pitch
    variable ROWS 7       ;# units in a full column
    variable XA 0.0       ;# left edge of the array, set by draw
    variable FMAX {n 3.0 p 3.0 s 4.0}   ;# widest finger of each row kind

    # Templates from the left with their units and sign. The order puts the
    # centroid of the positive templates' units within 0.03 column pitches of
    # the negative ones' (exactly on it in cross), so that a gradient across
    # the array moves both halves of the correlation alike.
    variable TEMPLATES {
        auto  {1 3 + 2 13 + 6 13 - 5 20 - 3 20 + 7 3 -}
        cross {3 3 - 1 4 + 2 9 + 4 20 - 6 9 + 7 4 + 5 3 -}
    }
    # W of each template device per unit (um)
    variable PERUNIT {MSA 1.6 MSB 1.6 MRB 0.75 MRR 0.75 MN1 0.21 MP1 0.42 MNb 0.6 MPb 0.7 MNa 0.1 MPa 0.8}

    # reset and share logic: name type W L gate gate-side-net far-side-net
    variable LOGIC {
        auto {
            MNr1 n 1 0.13 phir rb vss       MPr1 p 2 0.13 phir rb vdd
            MNr2 n 1.5 0.13 rb rp vss       MPr2 p 3 0.13 rb rp vdd
            MNr3 n 4 0.13 rp rpb vss        MPr3 p 8 0.13 rp rpb vdd
            MNr4 n 12 0.13 rpb sh vss       MPr4 p 24 0.13 rpb sh vdd
            MPCH p 1 0.13 rpb rd vdd
            MNd1 n 0.3 2 rd rdx vss         MPd1 p 2 0.13 rd rdx vdd
            MNd2 n 0.3 0.13 rdx rdy vss     MPd2 p 0.6 0.13 rdx rdy vdd
            MNd3 n 0.3 0.13 rdy rdb vss     MPd3 p 0.6 0.13 rdy rdb vdd
            MNOR1 n 1 0.13 rp rst vss       MNOR3 p 4 0.13 rp nor vdd
            MNOR2 n 1 0.13 rdb rst vss      MNOR4 p 4 0.13 rdb nor rst
            MRST s 6 0.13 rst vcor vref     MRSTN s 6 0.13 rst vcorn vref
        }
        cross {
            MNr1 n 1 0.13 phir rb vss       MPr1 p 2 0.13 phir rb vdd
            MNSH n 1.5 0.13 rb share vss    MPSH p 3 0.13 rb share vdd
            MNr2 n 1.08 0.13 rb rp vss      MPr2 p 2.17 0.13 rb rp vdd
            MNr3 n 2.89 0.13 rp rpb vss     MPr3 p 5.78 0.13 rp rpb vdd
            MNr4 n 8.67 0.13 rpb sh vss     MPr4 p 17.33 0.13 rpb sh vdd
            MPCH p 1 0.13 rpb rd vdd
            MNd1 n 0.3 2 rd rdx vss         MPd1 p 2 0.13 rd rdx vdd
            MNd2 n 0.3 0.13 rdx rdy vss     MPd2 p 0.6 0.13 rdx rdy vdd
            MNd3 n 0.3 0.13 rdy rdb vss     MPd3 p 0.6 0.13 rdy rdb vdd
            MNOR1 n 1 0.13 rp rst vss       MNOR3 p 4 0.13 rp nor vdd
            MNOR2 n 1 0.13 rdb rst vss      MNOR4 p 4 0.13 rdb nor rst
            MRST s 12 0.13 rst vcor vref    MRSTN s 12 0.13 rst vcorn vref
        }
    }
    # N and P partners of the logic rows, left to right ("-" for none)
    variable PAIRS {
        auto  {MNOR2 MNOR4 MNOR1 MNOR3 MNd3 MPd3 MNd2 MPd2 MNd1 MPd1 - MPCH MNr1 MPr1 MNr2 MPr2 MNr3 MPr3 MNr4 MPr4}
        cross {MNOR2 MNOR4 MNOR1 MNOR3 MNd3 MPd3 MNd2 MPd2 MNd1 MPd1 - MPCH MNr1 MPr1 MNSH MPSH MNr2 MPr2 MNr3 MPr3 MNr4 MPr4}
    }
    # lines up to the top edge, from the left
    variable RISERS {
        auto  {vss vref vss vb vss vcor vcorn vss}
        cross {share vss rst vss vref vss vb vss vcor vcorn vss}
    }
}

# ---------------------------------------------------------------- SHAPES
proc correlator::rect {layer x1 y1 x2 y2} {
    variable X0; variable Y0
    ::rect $layer [expr {$X0 + $x1}] [expr {$Y0 + $y1}] [expr {$X0 + $x2}] [expr {$Y0 + $y2}]
}
proc correlator::via {layer x y {s 0.2}} {
    rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}
proc correlator::pin {net side x y} {
    variable PINS; variable ROW
    lappend PINS [list $net $side $x $y $ROW]
}
# Metal4 outside the router, kept for clearance
proc correlator::m4 {net x1 y1 x2 y2} {
    variable M4
    rect metal4 $x1 $y1 $x2 $y2
    lappend M4 [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
# Metal2 up to Metal4
proc correlator::stack24 {net x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via3 $x $y
    m4 $net [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------- DEVICES
proc correlator::devices {kind} {
    variable TEMPLATES; variable PERUNIT; variable LOGIC
    set dev [dict create]
    foreach {k n sign} [dict get $TEMPLATES $kind] {
        set wd [dict create]
        dict for {d u} $PERUNIT { dict set wd $d [format %.2f [expr {$u * $n}]] }
        set pos [expr {$sign eq "+"}]
        dict set dev MN1_$k [list n [dict get $wd MN1] 0.13 phi$k n1_$k vss]
        dict set dev MP1_$k [list p [dict get $wd MP1] 0.13 phi$k n1_$k vdd]
        dict set dev MNb_$k [list n [dict get $wd MNb] 0.13 n1_$k gb$k vss]
        dict set dev MPb_$k [list p [dict get $wd MPb] 0.13 n1_$k gb$k vdd]
        dict set dev MNa_$k [list n [dict get $wd MNa] 0.13 n1_$k ga$k vss]
        dict set dev MPa_$k [list p [dict get $wd MPa] 0.13 n1_$k ga$k vdd]
        dict set dev MSA$k [list s [dict get $wd MSA] 0.13 ga$k cin a$k]
        dict set dev MSB$k [list s [dict get $wd MSB] 0.13 gb$k vb b$k]
        dict set dev MRB$k [list s [dict get $wd MRB] 0.13 sh vcor [expr {$pos ? "a$k" : "b$k"}]]
        dict set dev MRR$k [list s [dict get $wd MRR] 0.13 sh vcorn [expr {$pos ? "b$k" : "a$k"}]]
    }
    foreach {name type w l gate gnet fnet} [dict get $LOGIC $kind] {
        dict set dev $name [list $type $w $l $gate $gnet $fnet]
    }
    return $dev
}

# The phase drivers take fingers of 2 um at most, the logic 3 um and the
# switches 4 um, which keeps the driver rows low.
proc correlator::nf {name} {
    variable DEV; variable FMAX
    lassign [dict get $DEV $name] type w
    set keep $::FWMAX
    set ::FWMAX [expr {[regexp {^M[NP][1ab]_} $name] ? 2.0 : [dict get $FMAX $type]}]
    set n [fingers $w]
    set ::FWMAX $keep
    return $n
}
# diffusion width as the kit draws it
proc correlator::diffw {name} {
    variable DEV
    lassign [dict get $DEV $name] type w l
    return [expr {[nf $name] * ($l + 0.38) + 0.3}]
}
# gate pad to the next device's pad
proc correlator::span {name} {
    if {$name eq "-"} { return 0 }
    return [expr {0.65 + [diffw $name] + 0.25}]
}

# ---------------------------------------------------------------- MOS
# A device with its gate pad's left edge at xl and the diffusion edge away
# from the gate row at ys (orient up: gate row above the diffusion). The
# stripes on the gate side are joined beyond the gate row, the others beyond
# the diffusion. Returns the far edge on the gate side.
proc correlator::mos {name xl ys orient} {
    variable DEV; variable W; variable X0; variable Y0
    lassign [dict get $DEV $name] type w l gate gnet fnet
    set nf [nf $name]
    # the switches take Via1 over part of each stripe only: Metal2 down the
    # whole stripe would couple cin, vb and the Vcor pair to the plates
    set VIAS [expr {$type eq "s" ? 50 : 100}]
    if {$type eq "s"} { set type n }
    set fw [expr {round(double($w) / $nf / 0.01) * 0.01}]
    if {$fw < 0.3 || $fw > 4.0} { fail "$name: finger of $fw um" }
    set up [expr {$orient eq "up"}]
    set dev [mosdef $type $fw $l $nf $up $VIAS]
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
    set ox [g [expr {$xl + 0.65 - $dx1}]]
    set oy [g [expr {$up ? $ys - $dy1 : $ys - $dy2}]]
    box 0 0 0 0
    getcell $def child 0 0 parent [g [expr {$X0 + $ox}]]um [g [expr {$Y0 + $oy}]]um
    identify $::correlator::PREFIX$name

    set st {}
    foreach c $cols {
        lassign $c x1 x2 y1 y2
        lappend st [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
    }
    set gy [expr {$oy + ($gy1 + $gy2) / 2.0}]
    set gb1 [expr {$oy + $gy1}]; set gb2 [expr {$oy + $gy2}]
    set gx1 [expr {$ox + $gx1}]; set gx2 [expr {$ox + $gx2}]
    set dy1 [expr {$oy + $dy1}]; set dy2 [expr {$oy + $dy2}]

    # gate pad left of the first stripe
    set px [expr {[lindex $st 0 0] - 0.6}]
    rect metal1 [expr {min($px - 0.15, $gx1)}] $gb1 [expr {max($px + 0.15, $gx2)}] $gb2
    rect metal1 [expr {$px - 0.15}] [expr {$gy - 0.15}] [expr {$px + 0.15}] [expr {$gy + 0.15}]
    via via1 $px $gy
    rect metal2 [expr {$px - $W/2}] [expr {$gy - 0.25}] [expr {$px + $W/2}] [expr {$gy + 0.25}]
    pin $gate $orient $px $gy

    if {$up} {
        set gbar [expr {max($gb2, $dy2) + 0.3}]; set fbar [expr {$dy1 - 0.45}]
    } else {
        set gbar [expr {min($gb1, $dy1) - 0.3}]; set fbar [expr {$dy2 + 0.45}]
    }
    set kinds {}
    for {set i 0} {$i < [llength $st]} {incr i} { lappend kinds [expr {$i % 2 ? "f" : "g"}] }
    foreach s $st {
        lassign $s sx sy1 sy2
        if {$up} { set e1 [expr {$sy1 - 0.25}]; set e2 $sy2 } else { set e1 $sy1; set e2 [expr {$sy2 + 0.25}] }
        rect metal1 [expr {$sx - 0.1}] $e1 [expr {$sx + 0.1}] $e2
    }
    foreach k {g f} bar [list $gbar $fbar] net [list $gnet $fnet] {
        variable TAP
        set xs [stripe_bar [namespace current]::rect $st $kinds $k $bar $up]
        set side [expr {($k eq "g") == $up ? "up" : "dn"}]
        set mx [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        if {$k eq "f" && $net eq [lindex $TAP 0]} {
            # sources straight onto the tap strip and its Metal3 rail
            set ty [lindex $TAP 1]
            rect metal2 [expr {$mx - $W/2}] [expr {min($bar, $ty) - 0.15}] [expr {$mx + $W/2}] [expr {max($bar, $ty) + 0.15}]
            via via1 $mx $ty
            via via2 $mx $ty
        } else { pin $net $side $mx $bar }
    }
    return [expr {$up ? $gbar + 0.15 : $gbar - 0.15}]
}

# ---------------------------------------------------------------- ROWS
# kinds: n (NMOS, gate up, p-tap under), p (PMOS, gate down, n-tap over),
# s (NMOS, gate down, p-tap over); items are {name xl}
proc correlator::row {kind items} {
    variable DEV; variable ROW; variable Y; variable TX
    incr ROW
    set hmax 0
    foreach it $items {
        lassign [dict get $DEV [lindex $it 0]] t w
        set hmax [expr {max($hmax, double($w) / [nf [lindex $it 0]])}]
    }
    lassign $TX xa xb
    variable TAP
    if {$kind eq "n"} {
        set ys [expr {$Y + 1.4}]
        set far $ys
        set TAP [list vss [expr {$Y + 0.5}]]
        foreach it $items { set far [expr {max($far, [mos {*}$it $ys up])}] }
        rect psd $xa [expr {$Y + 0.3}] $xb [expr {$Y + 0.7}]
        rect psc [expr {$xa + 0.2}] [expr {$Y + 0.4}] [expr {$xb - 0.2}] [expr {$Y + 0.6}]
        rect metal1 $xa [expr {$Y + 0.35}] $xb [expr {$Y + 0.65}]
        rect metal3 $xa [expr {$Y + 0.35}] $xb [expr {$Y + 0.65}]
        tapstack vss [expr {$Y + 0.5}]
        set Y [expr {$far + 0.3}]
        return
    }
    set ys [expr {$Y + $hmax + 1.6}]
    set far $ys
    set TAP [list [expr {$kind eq "p" ? "vdd" : "vss"}] [expr {$ys + 0.9}]]
    foreach it $items { set far [expr {min($far, [mos {*}$it $ys dn])}] }
    if {$far < $Y + 0.3} { fail "$kind row reaches [expr {$Y + 0.3 - $far}] um into its channel" }
    set t1 [expr {$ys + 0.7}]
    if {$kind eq "p"} {
        rect nwell [expr {$xa - 0.3}] $Y [expr {$xb + 0.3}] [expr {$t1 + 0.65}]
        rect nsd $xa $t1 $xb [expr {$t1 + 0.4}]
        rect nsc [expr {$xa + 0.2}] [expr {$t1 + 0.1}] [expr {$xb - 0.2}] [expr {$t1 + 0.3}]
        set net vdd
    } else {
        rect psd $xa $t1 $xb [expr {$t1 + 0.4}]
        rect psc [expr {$xa + 0.2}] [expr {$t1 + 0.1}] [expr {$xb - 0.2}] [expr {$t1 + 0.3}]
        set net vss
    }
    rect metal1 $xa [expr {$t1 + 0.05}] $xb [expr {$t1 + 0.35}]
    rect metal3 $xa [expr {$t1 + 0.05}] $xb [expr {$t1 + 0.35}]
    tapstack $net [expr {$t1 + 0.2}]
    set Y [expr {$t1 + 0.65}]
}

# tap strip to both rails
proc correlator::tapstack {net y} {
    variable RAIL
    foreach x [dict get $RAIL $net] {
        via via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        via via2 $x $y
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
        via via3 $x $y
    }
}

# ---------------------------------------------------------------- CHANNELS
# tracks from the bottom: a list of nets sharing the track end to end, or *
# for one the router fills
proc correlator::channel {spec} {
    variable Y; variable CH; variable TP
    lappend CH [list $Y $spec]
    if {[llength $spec]} { set Y [expr {$Y + 1.2 + [llength $spec] * $TP + 0.3}] }
}
proc correlator::tracky {c k} {
    variable CH; variable TP
    return [expr {[lindex $CH $c 0] + 0.75 + $TP * $k}]
}
# a point the net's track must reach
proc correlator::reach {c net x} {
    variable SPAN
    set key "$c $net"
    if {[dict exists $SPAN $key]} { lassign [dict get $SPAN $key] a b } else { set a 1e9; set b -1e9 }
    dict set SPAN $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# ---------------------------------------------------------------- CAPACITORS
# Both plates of a column leave at its bottom, so that its switches can sit
# under it: the top plate through a Metal5 island under the plate, the
# bottom plate through a Via4 on the plate's lower margin. The dummy row
# under the array has its own Metal5 strip, and the two Metal4 lines pass
# beneath it.
proc correlator::array {cols} {
    variable PITCH; variable ROWS; variable XA; variable Y; variable ROW
    variable AY $Y
    incr ROW
    set u 3.5
    set ya $Y
    set n [llength $cols]
    set xr [expr {$XA + ($n + 2) * $PITCH}]
    set v0 0.6                    ;# dummy row's Metal5
    set vi 6.4                    ;# top plate's island
    set p0 7.2                    ;# active plate
    set m0 [expr {$p0 + 1.3}]     ;# first active unit
    set ty [expr {$m0 + $ROWS * 4.1 + 1.0}]   ;# top dummy row
    set top [expr {$ty + $u + 0.6}]

    # dummy rows, tied through TopVia1 between columns
    rect metal5 [expr {$XA + 0.6}] [vy $v0] [expr {$xr - 0.6}] [vy [expr {$v0 + $u + 1.2}]]
    rect metal5 [expr {$XA + 0.6}] [vy [expr {$ty - 0.6}]] [expr {$xr - 0.6}] [vy $top]
    rect metal6 [expr {$XA + 1.96}] [vy [expr {$v0 + 1.25}]] [expr {$xr - 1.96}] [vy [expr {$v0 + 3.45}]]
    rect metal6 [expr {$XA + 1.96}] [vy [expr {$ty + 0.6}]] [expr {$xr - 1.96}] [vy [expr {$ty + 2.9}]]
    for {set i 0} {$i < $n + 2} {incr i} {
        set cx [expr {$XA + $PITCH / 2 + $i * $PITCH}]
        unit $cx [vy [expr {$v0 + 0.6}]]
        unit $cx [vy $ty]
        if {$i < $n + 1} {
            set gx [expr {$cx + $PITCH / 2}]
            via via5 $gx [vy [expr {$v0 + 2.35}]] 0.62
            via via5 $gx [vy [expr {$ty + 1.75}]] 0.62
        }
    }
    # side columns, all dummy
    foreach i [list 0 [expr {$n + 1}]] {
        set cx [expr {$XA + $PITCH / 2 + $i * $PITCH}]
        rect metal5 [expr {$cx - 2.35}] [vy $v0] [expr {$cx + 2.35}] [vy $top]
        rect metal6 [expr {$cx - 0.99}] [vy [expr {$v0 + 1.25}]] [expr {$cx + 0.99}] [vy [expr {$ty + 2.9}]]
        for {set k 0} {$k < $ROWS} {incr k} { unit $cx [vy [expr {$m0 + $k * 4.1}]] }
        via via4 $cx [vy 6.0]
        line vss $cx {c 2} [list y [vy 6.0]]
    }
    # template columns
    set i 1
    foreach col $cols {
        lassign $col t nu
        set cx [expr {$XA + $PITCH / 2 + $i * $PITCH}]
        set ptop [expr {$m0 + $nu * 4.1}]
        rect metal5 [expr {$cx - 2.35}] [vy $p0] [expr {$cx + 2.35}] [vy $ptop]
        for {set k 0} {$k < $nu} {incr k} { unit $cx [vy [expr {$m0 + $k * 4.1}]] }
        set clast [expr {$m0 + ($nu - 1) * 4.1 + 1.75 + 0.99}]
        rect metal6 [expr {$cx - 0.99}] [vy [expr {$vi - 0.63}]] [expr {$cx + 0.99}] [vy $clast]
        rect metal5 [expr {$cx - 0.5}] [vy [expr {$vi - 0.41}]] [expr {$cx + 0.5}] [vy [expr {$vi + 0.41}]]
        via via5 $cx [vy $vi] 0.62
        via via4 $cx [vy $vi]
        via via4 [expr {$cx - 1.8}] [vy [expr {$p0 + 0.3}]]
        line a$t $cx [list c [expr {$ROW - 1}]] [list y [vy $vi]]
        line b$t [expr {$cx - 1.8}] [list c [expr {$ROW - 1}]] [list y [vy [expr {$p0 + 0.3}]]]
        # dummies over a short column
        if {$nu < $ROWS} {
            set d0 [expr {$ptop + 0.6}]
            rect metal5 [expr {$cx - 2.35}] [vy $d0] [expr {$cx + 2.35}] [vy $top]
            set k1 [expr {$nu + 1}]
            for {set k $k1} {$k < $ROWS} {incr k} { unit $cx [vy [expr {$m0 + $k * 4.1}]] }
            if {$k1 < $ROWS} {
                rect metal6 [expr {$cx - 0.99}] [vy [expr {$m0 + $k1 * 4.1 + 0.6}]] [expr {$cx + 0.99}] [vy [expr {$ty + 2.9}]]
            }
        }
        incr i
    }
    set Y [expr {$ya + $top + 0.3}]
    return $xr
}
proc correlator::vy {v} { variable AY; expr {$AY + $v} }
# unit by centre and lower edge
proc correlator::unit {cx y} {
    rect mimcap [expr {$cx - 1.75}] $y [expr {$cx + 1.75}] [expr {$y + 3.5}]
    rect mimcc [expr {$cx - 0.99}] [expr {$y + 0.76}] [expr {$cx + 0.99}] [expr {$y + 2.74}]
}

# A w x w um capacitor, its plate's lower left at (x, y). The top plate
# leaves through a TopMetal1 tail to an island under the plate at xi, the
# bottom plate (if bot is given) through a tab at xt.
proc correlator::bigcap {x y w top bot xi xt} {
    set pw [expr {$w + 1.2}]
    rect metal5 $x $y [expr {$x + $pw}] [expr {$y + $pw}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $w}] [expr {$y + 0.6 + $w}]
    rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $w}] [expr {$y + 0.4 + $w}]
    rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $w}] [expr {$y + 0.4 + $w}]
    set vy [expr {$y - 0.8}]
    rect metal6 [expr {$xi - 0.82}] [expr {$vy - 0.63}] [expr {$xi + 0.82}] [expr {$y + 0.8}]
    rect metal5 [expr {$xi - 0.5}] [expr {$vy - 0.41}] [expr {$xi + 0.5}] [expr {$vy + 0.41}]
    via via5 $xi $vy 0.62
    via via4 $xi $vy
    m4 $top [expr {$xi - 0.3}] [expr {$vy - 0.3}] [expr {$xi + 0.3}] [expr {$vy + 0.3}]
    if {$bot ne ""} {
        rect metal5 [expr {$xt - 0.5}] [expr {$vy - 0.41}] [expr {$xt + 0.5}] $y
        via via4 $xt $vy
        m4 $bot [expr {$xt - 0.3}] [expr {$vy - 0.3}] [expr {$xt + 0.3}] [expr {$vy + 0.3}]
    }
    return [list [expr {$x + $pw}] [expr {$y + $pw}]]
}

# rppd lying along x, centred at (cx, cy); returns the Metal2 points of R1,
# R2 and B (the middle of the ring's long side)
proc correlator::resh {name w l cx cy} {
    variable X0; variable Y0
    lassign [mkdef rppd w $w l $l bar 0] def rects labels
    box 0 0 0 0
    getcell $def 90 child 0 0 parent [g [expr {$X0 + $cx}]]um [g [expr {$Y0 + $cy}]]um
    identify $::correlator::PREFIX$name
    # turned clockwise: (u, v) -> (v, -u)
    set out [dict create]
    foreach lab $labels {
        lassign $lab n u v
        if {$n ne "B"} { dict set out $n [list [expr {$cx + $v}] [expr {$cy - $u}]] }
    }
    dict set out B [list $cx [expr {$cy - 0.81}]]
    ringtap {*}[dict get $out B]
    foreach n {R1 R2} {
        lassign [dict get $out $n] x y
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.18}] [expr {$x + 0.3}] [expr {$y + 0.18}]
    }
    return $out
}
# rppd standing along y
proc correlator::resv {name w l cx cy} {
    variable X0; variable Y0
    lassign [mkdef rppd w $w l $l bar 0] def rects labels
    box 0 0 0 0
    getcell $def child 0 0 parent [g [expr {$X0 + $cx}]]um [g [expr {$Y0 + $cy}]]um
    identify $::correlator::PREFIX$name
    set out [dict create]
    foreach lab $labels {
        lassign $lab n u v
        if {$n ne "B"} { dict set out $n [list [expr {$cx + $u}] [expr {$cy + $v}]] }
    }
    dict set out B [list [expr {$cx + 0.81}] $cy]
    ringtap {*}[dict get $out B]
    foreach n {R1 R2} {
        lassign [dict get $out $n] x y
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    }
    return $out
}
proc correlator::ringtap {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------- METAL4 LINES
# a line at x through its ends: {c C}, the net's track in channel C, or {y Y}
proc correlator::line {net x args} {
    variable LINES
    lappend LINES [list $net $x $args]
}
# y range of an end before the tracks are known
proc correlator::endrange {e} {
    variable CH; variable TP
    lassign $e k v
    if {$k eq "y"} { return [list $v $v] }
    set yb [lindex $CH $v 0]
    return [list [expr {$yb + 0.75}] [expr {$yb + 0.75 + $TP * ([llength [lindex $CH $v 1]] - 1)}]]
}
proc correlator::linerange {ends} {
    set lo 1e9; set hi -1e9
    foreach e $ends {
        lassign [endrange $e] a b
        set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
    }
    return [list [expr {$lo - 0.3}] [expr {$hi + 0.3}]]
}
# nearest clear x for a line
proc correlator::freex {net x0 ends} {
    variable M4; variable LINES
    lassign [linerange $ends] y1 y2
    set taken $M4
    foreach l $LINES {
        lassign $l n x e
        lassign [linerange $e] a b
        lappend taken [list $n [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b]
    }
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {$x0 + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.1}]
        set ok 1
        foreach t $taken {
            lassign $t n a b c d
            if {$n eq $net} continue
            if {$x + 0.15 + 0.25 > $a && $x - 0.15 - 0.25 < $c && $y2 > $b - 0.25 && $y1 < $d + 0.25} { set ok 0; break }
        }
        if {$ok} { return [g $x] }
    }
    fail "correlator: no room for a Metal4 line of $net near $x0"
}

# ---------------------------------------------------------------- DRAW
proc correlator::draw {kind prefix x0 y0 ports} {
    variable DEV; variable PITCH; variable ROWS; variable XA; variable TEMPLATES
    variable PAIRS; variable RISERS; variable W
    variable X0 [g $x0]; variable Y0 [g $y0]; variable PREFIX $prefix
    variable PINS {}; variable ROW 0; variable CH {}; variable Y 1.0
    variable M4 {}; variable LINES {}; variable SPAN [dict create]
    variable TX; variable RAIL
    set DEV [devices $kind]

    # COLUMNS
    set cols {}
    set groups [dict create]
    foreach {k n sign} [dict get $TEMPLATES $kind] {
        set nc [expr {($n + $ROWS - 1) / $ROWS}]
        set left $n
        for {set i 0} {$i < $nc} {incr i} {
            set nu [expr {($left + $nc - $i - 1) / ($nc - $i)}]
            if {$nu < 3} { fail "correlator: a column of $nu units" }
            lappend cols [list $k $nu]
            set left [expr {$left - $nu}]
        }
    }
    set risers [dict get $RISERS $kind]
    set xlast [expr {2.6 + 0.8 * ([llength $risers] - 1)}]
    set xrp [expr {$xlast + 0.9}]
    set xrd [expr {$xrp + 0.8}]
    set xres [expr {$xrd + 0.85}]
    set XA [expr {max(12.0, $xres + 1.45)}]
    set ncol [llength $cols]
    set xr [expr {$XA + ($ncol + 2) * $PITCH}]
    set i 1
    foreach c $cols {
        lassign $c k nu
        dict lappend groups $k [expr {$XA + $PITCH / 2 + $i * $PITCH}]
        incr i
    }
    set centre [dict create]
    dict for {k xs} $groups { dict set centre $k [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] }
    set RX [expr {$xr + 2.6}]
    set WD [expr {$kind eq "cross" ? $RX + 67.2 : $RX}]
    set TX [list 0.3 [expr {$RX - 0.3}]]
    set RAIL [dict create vss [list 0.8 [expr {$RX - 0.8}]] vdd [list 1.8 [expr {$RX - 1.8}]]]

    # DRIVER ROWS
    # logic from the left, then each template's inverters under its columns,
    # each PMOS over its NMOS
    set pairs {}
    foreach {a b} [dict get $PAIRS $kind] { lappend pairs [list $a $b 0] }
    foreach {k n sign} [dict get $TEMPLATES $kind] {
        set gw 0
        foreach d {1 b a} { set gw [expr {$gw + max([span MN${d}_$k], [span MP${d}_$k])}] }
        set t [expr {[dict get $centre $k] - $gw / 2}]
        foreach d {1 b a} { lappend pairs [list MN${d}_$k MP${d}_$k $t]; set t 0 }
    }
    set x 2.4
    set nrow {}; set prow {}
    set XL [dict create]
    foreach p $pairs {
        lassign $p a b t
        set x [expr {max($x, $t)}]
        if {$a ne "-"} { lappend nrow [list $a $x] }
        if {$b ne "-"} { lappend prow [list $b $x] }
        dict set XL $a $x; dict set XL $b $x
        set x [expr {$x + max([span $a], [span $b])}]
    }
    if {$x > $RX - 2.4} { fail "correlator: driver rows reach $x, past [expr {$RX - 2.4}]" }
    set srow {}
    set x 2.4
    foreach d {MRST MRSTN} { lappend srow [list $d $x]; dict set XL $d $x; set x [expr {$x + [span $d]}] }
    # switch slices, packed and centred as a whole
    set sw 0
    foreach d [dict keys $DEV MS*] { set sw [expr {$sw + [span $d]}] }
    foreach d [dict keys $DEV MR?\[0-9\]] { set sw [expr {$sw + [span $d]}] }
    set x [expr {max($x, $XA + ($ncol + 2) * $PITCH / 2 - $sw / 2)}]
    foreach {k n sign} [dict get $TEMPLATES $kind] {
        set order [expr {$sign eq "+" ? "MSA MRB MRR MSB" : "MSA MRR MRB MSB"}]
        foreach d $order { lappend srow [list $d$k $x]; dict set XL $d$k $x; set x [expr {$x + [span $d$k]}] }
    }
    if {$x > $RX - 2.4} { fail "correlator: switch row reaches $x, past [expr {$RX - 2.4}]" }

    # ROWS
    channel {}
    row n $nrow
    channel [expr {$kind eq "cross" ? {rst * * * * * nor} : {rst * * * * nor}}]
    row p $prow
    channel {* * * sh {} vss {} cin {} vb vss vcor vcorn vss}
    row s $srow
    channel {* *}
    set ya $Y
    array $cols
    set H [expr {$Y + 0.2}]
    set yx 13.0
    if {$kind eq "cross"} { set H [expr {max($H, $yx + 65.2)}] }

    # RESET DELAY
    # CDEL's plate joins the dummy column's
    set yc [expr {$ya + 6.6}]
    set r [resv XRDEL 0.5 10 $xres $yc]
    lassign [dict get $r R2] x2 y2
    rect metal2 [expr {$xrp - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    stack24 rp $xrp $y2
    line rp $xrp [list y $y2] {c 1}
    lassign [dict get $r R1] x1 y1
    stack24 rd $x1 $y1
    rect metal3 [expr {$xrd - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    via via3 $xrd $y1
    line rd $xrd [list y $y1] {c 1}
    lassign [dict get $r B] bx by
    stack24 vss $bx $by
    line vss $bx [list y $by] {c 2}
    set yp [expr {$yc + 6.45 + 1.8}]
    set xp [expr {$XA + 0.2 - 9.7}]
    bigcap $xp $yp 8.5 rd "" $xres 0
    m4 rd [expr {$xres - 0.15}] $y1 [expr {$xres + 0.15}] [expr {$yp - 0.8}]
    rect metal5 [expr {$XA + 0.2}] $yp [expr {$XA + 0.6}] [expr {$yp + 9.7}]

    # COUPLING CAPACITOR AND BIAS RESISTOR
    # cin leaves along a Metal3 run between the resistor and the capacitor,
    # so that neither cin nor vb runs under the capacitor's vga_out plate
    if {$kind eq "cross"} {
        set xi [expr {$RX + 3.7}]
        set yrun 10.5
        bigcap [expr {$RX + 2.0}] $yx 63 cin vga_out $xi [expr {$RX + 50.0}]
        line cin $xi [list y $yrun] {c 2}
        via via3 $xi $yrun
        rect metal3 [expr {$xi - 0.15}] [expr {$yrun - 0.15}] $WD [expr {$yrun + 0.15}]
        line vga_out [expr {$RX + 50.0}] [list y [expr {$yx - 0.8}]] {y 0.45}
        set r [resh XRBIAS 0.5 60 [expr {$RX + 31.58}] 5.0]
        lassign [dict get $r R2] x2 y2
        stack24 vb $x2 $y2
        line vb $x2 [list y $y2] {c 2}
        lassign [dict get $r R1] x1 y1
        stack24 cin $x1 $y1
        m4 cin [expr {$x1 - 0.15}] $y1 [expr {$x1 + 0.15}] [expr {$yrun + 0.15}]
        via via3 $x1 $yrun
        lassign [dict get $r B] bx by
        stack24 vss $bx $by
        line vss $bx [list y $by] {c 2}
    }

    # RISERS AND PADS
    set pads [dict create]
    set i 0
    foreach n $risers {
        set x [expr {2.6 + 0.8 * $i}]
        set from [dict get {vss {c 2} vref {c 3} vb {c 2} vcor {c 2} vcorn {c 2} rst {c 2} share {c 1}} $n]
        line $n $x $from [list y [expr {$H - 0.45}]]
        if {$n ne "vss"} { dict lappend pads $n [list $x $H top] }
        incr i
    }
    foreach net {vss vdd} {
        foreach x [dict get $RAIL $net] {
            m4 $net [expr {$x - 0.25}] 0.15 [expr {$x + 0.25}] [lindex $CH 3 0]
            for {set c 0} {$c < [llength $CH]} {incr c} {
                if {$net in [concat {*}[lindex $CH $c 1]]} { reach $c $net $x }
            }
            stack24 $net $x 0.45
            dict lappend pads $net [list $x 0 bottom]
        }
    }
    foreach {k n sign} [dict get $TEMPLATES $kind] {
        set x [freex phi$k [expr {[dict get $XL MN1_$k] + 0.2}] [list {y 0.45} {c 1}]]
        line phi$k $x {y 0.45} {c 1}
        dict lappend pads phi$k [list $x 0 bottom]
        foreach d {a b} {
            set x [freex g$d$k [expr {[dict get $XL MN${d}_$k] + 1.0}] [list {c 1} {c 2}]]
            line g$d$k $x {c 1} {c 2}
        }
    }
    set x [freex phir [expr {[dict get $XL MNr1] + 0.2}] [list {y 0.45} {c 1}]]
    line phir $x {y 0.45} {c 1}
    dict lappend pads phir [list $x 0 bottom]
    line sh [freex sh [expr {[dict get $XL MNr4] + 1.0}] [list {c 1} {c 2}]] {c 1} {c 2}
    line rst [freex rst [expr {[dict get $XL MNOR2] + 0.2}] [list {c 1} {c 2}]] {c 1} {c 2}
    if {$kind eq "cross"} {
        set x [freex trim_en [expr {$RX + 10.0}] [list {y 0.45} {y 0.5}]]
        rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
        dict lappend pads trim_en [list $x 0 bottom]
        dict lappend pads vga_out [list [expr {$RX + 50.0}] 0 bottom]
        stack24 vga_out [expr {$RX + 50.0}] 0.45
    }
    foreach d [dict keys $pads] {
        foreach p [dict get $pads $d] {
            lassign $p x y side
            if {$side eq "bottom" && $d ne "trim_en"} {
                if {$d ni {vss vdd vga_out}} { stack24 $d $x 0.45 }
                rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.8
            }
            if {$side eq "top"} {
                stack24 $d $x [expr {$H - 0.45}]
                rect metal2 [expr {$x - 0.15}] [expr {$H - 0.8}] [expr {$x + 0.15}] $H
            }
        }
    }
    # cin leaves at the edge the other block abuts
    if {$kind eq "auto"} { reach 2 cin 0.45 }

    route
    if {$kind eq "cross"} {
        via via2 [expr {$WD - 0.45}] $yrun
        rect metal2 [expr {$WD - 0.6}] [expr {$yrun - 0.15}] $WD [expr {$yrun + 0.15}]
        dict lappend pads cin [list $WD $yrun right]
    } else {
        set cy [lindex [dict get $::correlator::TRACK "2 cin"] 0]
        via via2 0.45 $cy
        rect metal2 0 [expr {$cy - 0.15}] 0.6 [expr {$cy + 0.15}]
        dict lappend pads cin [list 0 $cy left]
    }
    labels $prefix $ports

    set out [dict create]
    dict for {net ps} $pads {
        set n [expr {[dict exists $ports $net] ? [dict get $ports $net] : "$prefix$net"}]
        dict set out $n [lmap p $ps {list [expr {$X0 + [lindex $p 0]}] [expr {$Y0 + [lindex $p 1]}]}]
    }
    return [dict create width $WD height $H pins $out]
}

# ---------------------------------------------------------------- ROUTE
proc correlator::route {} {
    variable PINS; variable CH; variable LINES; variable SPAN; variable W; variable M4
    variable TRACK [dict create]
    set extra {}   ;# further tracks of a net in a channel (the Vss shields)
    # spans from the pins and lines
    foreach p $PINS {
        lassign $p net side x y row
        reach [expr {$side eq "up" ? $row : $row - 1}] $net $x
    }
    foreach l $LINES {
        lassign $l net x ends
        foreach e $ends { if {[lindex $e 0] eq "c"} { reach [lindex $e 1] $net $x } }
    }
    # a track is 0.3 um long at least (M3.d)
    dict for {key v} $SPAN {
        lassign $v a b
        dict set SPAN $key [list $a [expr {max($b, $a + 0.3)}]]
    }
    # tracks: the named ones, then the pool packed first fit from the left
    for {set c 0} {$c < [llength $CH]} {incr c} {
        lassign [lindex $CH $c] yb spec
        set named [concat {*}[lmap t $spec {expr {$t eq "*" ? [continue] : $t}}]]
        set pool {}
        foreach key [dict keys $SPAN "$c *"] {
            set net [lindex $key 1]
            if {$net ni $named} { lappend pool [list $net {*}[dict get $SPAN $key]] }
        }
        set segs [lrepeat [llength $spec] {}]
        set k 0
        foreach t $spec {
            if {$t ne "*"} {
                foreach net $t {
                    if {[dict exists $SPAN "$c $net"]} { lset segs $k [concat [lindex $segs $k] [list [list $net {*}[dict get $SPAN "$c $net"]]]] }
                }
            }
            incr k
        }
        foreach p [lsort -real -index 1 $pool] {
            lassign $p net a b
            set done 0
            set k 0
            foreach t $spec {
                if {$t eq "*"} {
                    set ok 1
                    foreach s [lindex $segs $k] {
                        lassign $s n2 a2 b2
                        if {$a < $b2 + 0.6 && $a2 < $b + 0.6} { set ok 0 }
                    }
                    if {$ok} { lset segs $k [concat [lindex $segs $k] [list $p]]; set done 1; break }
                }
                incr k
            }
            if {!$done} { fail "correlator: channel $c has no pool track left for $net ($a to $b)" }
        }
        set k 0
        foreach sl $segs {
            set sl [lsort -real -index 1 $sl]
            for {set i 1} {$i < [llength $sl]} {incr i} {
                lassign [lindex $sl [expr {$i - 1}]] n1 a1 b1
                lassign [lindex $sl $i] n2 a2 b2
                if {$a2 < $b1 + 0.6} { fail "correlator: $n1 and $n2 overlap on track $k of channel $c" }
            }
            foreach s $sl {
                lassign $s net a b
                if {[dict exists $TRACK "$c $net"]} {
                    lappend extra [list "$c $net" [list [tracky $c $k] $a $b]]
                } else { dict set TRACK "$c $net" [list [tracky $c $k] $a $b] }
            }
            incr k
        }
    }
    # stubs
    set stubs {}
    foreach p $PINS {
        lassign $p net side x y row
        set c [expr {$side eq "up" ? $row : $row - 1}]
        lassign [dict get $TRACK "$c $net"] ty
        set e [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
        # a vcorn stub runs on past its track as far as a vcor stub, so that
        # both buses see the same stubs and crossings
        if {$net eq "vcorn" && [dict exists $TRACK "$c vcor"]} {
            set oy [lindex [dict get $TRACK "$c vcor"] 0]
            set e [expr {$ty > $y ? max($e, $oy + 0.15) : min($e, $oy - 0.15)}]
        }
        rect metal2 [expr {$x - $W/2}] [expr {min($y, $e)}] [expr {$x + $W/2}] [expr {max($y, $e)}]
        via via2 $x $ty
        lappend stubs [list $c $net $x [expr {min($y, $e)}] [expr {max($y, $e)}]]
    }
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] c net x a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] c2 net2 x2 b1 b2
            if {abs($x2 - $x) >= 0.51 || $a2 + 0.21 <= $b1 || $b2 + 0.21 <= $a1} continue
            if {$net2 ne $net} { fail "correlator: stubs of $net and $net2 meet at x $x in channel $c" }
            set o1 [expr {max($a1, $b1)}]; set o2 [expr {min($a2, $b2)}]
            if {$o2 < $o1 + 0.3} {
                # same net end to end: bridge at the nearer ends
                set o1 [expr {min($a2, $b2) - 0.3}]; set o2 [expr {min($a2, $b2)}]
                if {$a1 > $b2 || $b1 > $a2} { set o1 [expr {max($a1, $b1)}]; set o2 [expr {$o1 + 0.3}] }
            }
            rect metal2 [expr {min($x, $x2) - $W/2}] $o1 [expr {max($x, $x2) + $W/2}] $o2
        }
    }
    # Metal4 lines
    foreach l $LINES {
        lassign $l net x ends
        set ys {}
        foreach e $ends {
            lassign $e k v
            if {$k eq "c"} {
                lassign [dict get $TRACK "$v $net"] ty
                via via3 $x $ty
                lappend ys $ty
            } else { lappend ys $v }
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    }
    # rails reach their tracks
    foreach net {vss vdd} {
        foreach x [dict get $::correlator::RAIL $net] {
            for {set c 0} {$c < [llength $CH]} {incr c} {
                if {[dict exists $TRACK "$c $net"]} { via via3 $x [lindex [dict get $TRACK "$c $net"] 0] }
            }
            foreach e $extra {
                lassign $e key v
                if {[lindex $key 1] eq $net} { via via3 $x [lindex $v 0] }
            }
        }
    }
    # Metal3 tracks
    foreach {key v} [concat [dict get $TRACK] {*}$extra] {
        lassign $v ty a b
        set hw [expr {[lindex $key 1] in {vss vdd} ? 0.25 : $W/2}]
        rect metal3 [expr {$a - 0.15}] [expr {$ty - $hw}] [expr {$b + 0.15}] [expr {$ty + $hw}]
    }
}

# every net labelled once, on a track
proc correlator::labels {prefix ports} {
    variable TRACK; variable X0; variable Y0
    set done {}
    foreach key [lsort [dict keys $TRACK]] {
        lassign $key c n
        if {$n in $done} continue
        lappend done $n
        if {[dict exists $ports $n] && ![port_labels]} continue
        lassign [dict get $TRACK $key] ty a b
        set name [expr {[dict exists $ports $n] ? [dict get $ports $n] : "$prefix$n"}]
        box values [g [expr {$X0 + $a}]]um [g [expr {$Y0 + $ty}]]um [g [expr {$X0 + $a}]]um [g [expr {$Y0 + $ty}]]um
        label $name c metal3
    }
}
