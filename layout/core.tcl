# Draws cell core (both correlators and both comparators) on IHP SG13G2.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
#
# Run by make layout from the project root; writes build/layout/core.mag with
# its device cells and build/layout/core.gds. The devices and their nets are
# read from build/netlist/core.spice, so the drawing cannot disagree with the
# schematic on what connects to what; this file decides where each device
# sits and how each terminal reaches its net.
#
# Floorplan, bottom to top: the bottom edge faces the patch's logic (phase
# lines, trim bits). Rows of devices alternate with routing channels:
#   N row   NMOS, sources down to the channel below, drains and gates up
#   P row   PMOS mirrored, sources up, drains and gates down, so an N row and
#           the P row above it share one channel for their drains and gates;
#           each PMOS stands over its NMOS partner
#   A row   a unit array: columns of MIM units on one Metal5 plate and one
#           TopMetal1 strap, the top plate leaving at one end and the bottom
#           plate at the other, a dummy column at each side
#   M row   the capacitors and resistors of one delay, side by side
# A channel holds Metal3 tracks: those of the row below, those that both rows
# reach, those of the row above. Metal2 stubs run from each terminal to its
# track. A net with more than one track gets a Metal4 trunk within its
# tracks' spans; Vdd and Vss run in a field along the left edge, where every
# row starts. The references and cin have Vss tracks beside them, the Vcor
# buses and the template plates empty tracks.
# The switches beside an array are split, one part at the end of each of
# their template's columns, W in proportion to its units.

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
foreach f [glob -nocomplain $outdir/*.mag] { file delete $f }

proc fail {msg} { puts stderr "core.tcl: error: $msg"; quit -noprompt; exit 1 }
set HOME core
source [file join $root layout devices.tcl]

# ---------------------------------------------------------------- NETLIST
# Reads .subckt blocks: name -> {ports {instance lines}}
proc read_spice {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set lines {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subs [dict create]
    foreach l $lines {
        set w [regexp -all -inline {\S+} [string tolower $l]]
        switch -glob -- [lindex $w 0] {
            .subckt { set cur [lindex $w 1]; dict set subs $cur ports [lrange $w 2 end]; dict set subs $cur insts {} }
            .ends   { set cur "" }
            x* { dict set subs $cur insts [linsert [dict get $subs $cur insts] end $w] }
        }
    }
    return $subs
}

# Flattens core: each device becomes {name model nets params}
proc flatten {subs cell prefix portmap} {
    set devs {}
    foreach w [dict get $subs $cell insts] {
        set name [lindex $w 0]
        set nets {}; set params [dict create]; set model ""
        foreach tok [lrange $w 1 end] {
            if {[string match *=* $tok]} {
                lassign [split $tok =] k v; dict set params $k $v
            } elseif {$model eq ""} { lappend nets $tok }
        }
        set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach n $nets {
            if {[dict exists $portmap $n]} { lappend mapped [dict get $portmap $n] } \
            elseif {$n in {0 gnd}} { lappend mapped vss } \
            else { lappend mapped ${prefix}$n }
        }
        if {[dict exists $subs $model]} {
            set pm [dict create]
            foreach p [dict get $subs $model ports] n $mapped { dict set pm $p $n }
            lappend devs {*}[flatten $subs $model ${prefix}${name}_ $pm]
        } else {
            lappend devs [list ${prefix}$name $model $mapped $params]
        }
    }
    return $devs
}

set subs [read_spice $root/build/netlist/core.spice]
if {![dict exists $subs core]} { fail "build/netlist/core.spice has no .subckt core (run make netlist)" }
set ports [dict get $subs core ports]
set pm [dict create]; foreach p $ports { dict set pm $p $p }
set DEV [dict create]
foreach d [flatten $subs core "" $pm] {
    lassign $d name model nets params
    # x1_xm3 style names, as the extracted netlist gives them
    set name [string map {/ _} $name]
    dict set DEV $name [list $model $nets $params]
}
puts "core.tcl: [dict size $DEV] devices"

# ---------------------------------------------------------------- GEOMETRY
set M4 {}   ;# Metal4 drawn so far, which the trunks keep clear of
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$layer in {metal4 via3 via4}} { lappend ::M4 [list $x1 $y1 $x2 $y2] }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

set W 0.3     ;# Metal2 stub and Metal3 track width
set TP 0.8    ;# track pitch: 0.5 um space, for less coupling than M3.b allows
set KP 0.8    ;# trunk pitch

# TERMINALS: each device records its pins as {net side x y row}, where side
# is up or dn (the channel the stub goes to) and (x, y) a point on Metal2.
set PINS {}
set CURROW 0
proc pin {net side x y} { global PINS CURROW; lappend PINS [list $net $side [g $x] [g $y] $CURROW] }

# MOS in an N row (flip 0: gate up) or a P row (flip 1: gate down), placed
# with its diffusion's source-side edge at ys and its left at x. Returns
# the right edge and the far (gate-side) extent.
proc mos {name x ys flip} {
    global DEV W
    global FACE
    lassign [dict get $DEV $name] model nets params
    lassign [mosnets $name $FACE] nd ng_ ns nb
    set type [expr {[string match *pmos $model] ? "p" : "n"}]
    if {$type eq "n" && $nb ne "vss"} { fail "$name: NMOS body on $nb" }
    if {$type eq "p" && $nb ne "vdd"} { fail "$name: PMOS body on $nb" }
    set w [si [dict get $params w]]; set l [si [dict get $params l]]
    set nf [fingers $w]
    set fw [expr {round($w / $nf / 0.01) * 0.01}]
    if {abs($fw * $nf - $w) > 0.01 * $w} { fail "$name: $nf fingers of $fw um miss W=$w" }
    set topc [expr {$flip ? 0 : 1}]
    lassign [mkdef sg13_lv_${type}mos w $fw l $l nf $nf topc $topc botc [expr {1-$topc}] \
                 viagate 0 conn_gates 1 viasrc 100 viadrn 100] def rects labels
    # stripes, gate row, diffusion extent in the cell's frame
    set dx1 1e9; set dx2 -1e9; set dy1 1e9; set dy2 -1e9
    foreach r $rects {
        lassign $r lay a b c d
        if {$lay in {ndiff pdiff ndiffc pdiffc nmos pmos}} {
            set dx1 [expr {min($dx1,$a)}]; set dx2 [expr {max($dx2,$c)}]
            set dy1 [expr {min($dy1,$b)}]; set dy2 [expr {max($dy2,$d)}]
        }
    }
    set sd {}; set gy ""; set gx2 -1e9
    foreach lab $labels {
        lassign $lab n lx ly
        if {[string match G* $n]} {
            set gy $ly
            foreach r $rects {
                lassign $r lay a b c d
                if {$lay in {metal1 polycont} && $a <= $lx && $lx <= $c && $b <= $ly && $ly <= $d} {
                    set gx2 [expr {max($gx2,$c)}]
                    set gb1 $b; set gb2 $d
                }
            }
        }
    }
    # stripes: the Via1 columns, drain first from the left (the kit's cell
    # does not label the last stripe when nf is even)
    set vr {}
    foreach r $rects { if {[lindex $r 0] eq "via1"} { lappend vr [lrange $r 1 4] } }
    set cl {}
    foreach r [lsort -real -index 0 $vr] {
        lassign $r a b c d
        if {[llength $cl] && $a <= [lindex $cl end 1] + 1e-6} {
            lassign [lindex $cl end] x1 x2 y1 y2
            lset cl end [list $x1 [expr {max($x2,$c)}] [expr {min($y1,$b)}] [expr {max($y2,$d)}]]
        } else { lappend cl [list $a $c $b $d] }
    }
    set i 0
    foreach c $cl {
        lassign $c x1 x2 y1 y2
        lappend sd [list [expr {$i % 2 ? "S" : "D"}] [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        incr i
    }
    if {$gy eq "" || [llength $sd] < 2} { fail "$name: cell $def not understood" }
    # place: the cell origin at (ox, oy); flip 0 puts the diffusion bottom on ys
    set xl [lindex [lsort -real -index 1 $sd] 0 1]
    set gpx [expr {$xl - 0.6}]          ;# gate pad, left of every stripe
    set ox [expr {$x - $gpx + 0.3}]
    if {$flip} { set oy [expr {$ys - $dy2}] } else { set oy [expr {$ys - $dy1}] }
    set ox [g $ox]; set oy [g $oy]
    box 0 0 0 0
    getcell $def child 0 0 parent ${ox}um ${oy}um
    identify $name
    dict set ::PLACEDX $name $x
    # gate: extend the gate bar left to a Via1 pad
    set gyy [expr {$oy + $gy}]
    rect metal1 [expr {$ox + $gpx - 0.15}] [expr {$oy + $gb1}] [expr {$ox + $gx2}] [expr {$oy + $gb2}]
    rect metal1 [expr {$ox + $gpx - 0.15}] [expr {$gyy - 0.15}] [expr {$ox + $gpx + 0.15}] [expr {$gyy + 0.15}]
    via via1 [expr {$ox + $gpx}] $gyy
    rect metal2 [expr {$ox + $gpx - $W/2}] [expr {$gyy - 0.25}] [expr {$ox + $gpx + $W/2}] [expr {$gyy + 0.25}]
    # drains toward the gate side, joined by a Metal2 bar beyond the gate row;
    # sources away from it, joined by a bar beyond the diffusion
    if {$flip} {
        set dbar [expr {$oy + min($gb1, $dy1) - 0.3}]
        set sbar [expr {$oy + $dy2 + 0.45}]
    } else {
        set dbar [expr {$oy + max($gb2, $dy2) + 0.3}]
        set sbar [expr {$oy + $dy1 - 0.45}]
    }
    # each stripe's Metal1 runs 0.25 um on away from the gate (M1.d on
    # narrow fingers)
    foreach s $sd {
        lassign $s kind lx sy1 sy2
        set sx [expr {$ox + $lx}]
        if {$flip} { set e1 [expr {$oy + $sy1}]; set e2 [expr {$oy + $sy2 + 0.25}] } \
        else { set e1 [expr {$oy + $sy1 - 0.25}]; set e2 [expr {$oy + $sy2}] }
        rect metal1 [expr {$sx - 0.1}] $e1 [expr {$sx + 0.1}] $e2
    }
    foreach k {D S} bar [list $dbar $sbar] net [list $nd $ns] {
        set xs {}
        foreach s $sd {
            lassign $s kind lx sy1 sy2
            if {$kind ne $k} continue
            set sx [expr {$ox + $lx}]; lappend xs $sx
            set end [expr {($k eq "D") == !$flip ? $oy + $sy2 : $oy + $sy1}]
            rect metal2 [expr {$sx - 0.1}] $end [expr {$sx + 0.1}] $bar
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$bar - 0.15}] [expr {[lindex $xs end] + 0.1}] [expr {$bar + 0.15}]
        set side [expr {($k eq "D") == !$flip ? "up" : "dn"}]
        set mx [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        if {[llength $xs] == 1} { set mx [lindex $xs 0] }
        pin $net $side $mx $bar
    }
    pin $ng_ [expr {$flip ? "dn" : "up"}] [expr {$ox + $gpx}] $gyy
    set right [expr {$ox + $dx2 + 0.2}]
    set far [expr {$flip ? $dbar - 0.15 : $dbar + 0.15}]
    return [list $right $far $sbar]
}

# rppd lying along the row (the kit's cell turned a quarter), bar 0
proc res {name x y} {
    global DEV W
    lassign [dict get $DEV $name] model nets params
    lassign $nets n1 n2 nb
    if {$nb ne "vss"} { fail "$name: resistor body on $nb" }
    set w [si [dict get $params w]]; set l [si [dict get $params l]]
    lassign [mkdef rppd w $w l $l bar 0] def rects labels
    set hy 0
    foreach r $rects { lassign $r lay a b c d; set hy [expr {max($hy, $d)}]; set hx [expr {max(0,$c)}] }
    # turned 90 degrees clockwise: (u, v) -> (v, -u)
    set ox [g [expr {$x + $hy}]]; set oy [g [expr {$y + 2.0}]]
    box 0 0 0 0
    getcell $def 90 child 0 0 parent ${ox}um ${oy}um
    identify $name
    # the guard ring's long side at +u turns to the bottom: Vss is taken there
    set ur 0
    foreach r $rects {
        lassign $r lay a b c d
        if {$lay in {metal1 psubdiffcont} && $a > 0 && $d - $b > $l / 2} { set ur [expr {($a + $c) / 2}] }
    }
    if {$ur == 0} { fail "$name: no guard ring found in $def" }
    foreach lab $labels {
        lassign $lab n u v
        set px [expr {$ox + $v}]; set py [expr {$oy - $u}]
        if {$n eq "B"} { set px $ox; set py [expr {$oy - $ur}] }
        # the ends have their Via1; the ring gets one here
        if {$n eq "B"} {
            rect metal1 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
            via via1 $px $py
        }
        rect metal2 [expr {$px - $W/2}] [expr {$py - 0.3}] [expr {$px + $W/2}] [expr {$py + 0.3}]
        switch $n { R1 { pin $n1 up $px $py } R2 { pin $n2 dn $px $py } B { pin vss dn $px $py } }
    }
    return [list [expr {$ox + $hy + 0.5}] [expr {$oy + 2.0}] [expr {$oy - 2.0}]]
}

# ---------------------------------------------------------------- ROWS
# Row kinds: N and P (MOS), A (a unit array), M (the capacitors and
# resistors of one delay). take picks a row's devices by name.
set PLACED [dict create]
proc take {kind patterns} {
    global DEV PLACED
    set out {}
    foreach p $patterns {
        set hit 0
        foreach n [lsort -dictionary [dict keys $DEV $p]] {
            if {[dict exists $PLACED $n]} continue
            set model [lindex [dict get $DEV $n] 0]
            if {$kind eq "N" && $model ne "sg13_lv_nmos"} continue
            if {$kind eq "P" && $model ne "sg13_lv_pmos"} continue
            if {$kind eq "C" && $model ne "cap_cmim"} continue
            if {$kind eq "M" && $model ni {cap_cmim rppd}} continue
            lappend out $n; dict set PLACED $n 1; set hit 1
        }
        if {!$hit} { fail "pattern $p ($kind) matches no unplaced device" }
    }
    return [list [list $kind $out]]
}

# Devices of kind N among patterns that touch one of nets: the switches of
# a correlator that meet its array on one side.
proc touching {patterns nets} {
    global DEV PLACED
    set out {}
    foreach p $patterns {
        foreach n [lsort -dictionary [dict keys $DEV $p]] {
            if {[dict exists $PLACED $n]} continue
            lassign [dict get $DEV $n] model dn
            if {$model ne "sg13_lv_nmos"} continue
            if {[lindex $dn 0] in $nets || [lindex $dn 2] in $nets} { lappend out $n; dict set PLACED $n 1 }
        }
    }
    if {![llength $out]} { fail "no switch of $patterns touches $nets" }
    return $out
}

# A unit array: one column of rows units for each share of a template,
# the columns of every template spread over the array in mirror pairs about
# its centre, and a dummy column (both plates on Vss, dropped by LVS) at each
# side. In a column the units share one Metal5 plate and one TopMetal1 strap,
# so a template's plates reach its switches without crossing the array. The
# top plates leave at the top (flip 0) or the bottom (flip 1).
proc unitarray {patterns rows flip} {
    global DEV
    set names [lindex [take C $patterns] 0 1]
    set up [lindex [dict get $DEV [lindex $names 0]] 2]
    set groups [dict create]
    foreach u $names {
        set par [lindex [dict get $DEV $u] 2]
        set m [expr {[dict exists $par m] ? [dict get $par m] : 1}]
        for {set i 0} {$i < $m} {incr i} { dict lappend groups [lindex [dict get $DEV $u] 1] $u }
    }
    # columns of each template, and the pairs and single columns to place
    set pairs [dict create]; set singles {}
    dict for {nets units} $groups {
        set cols {}
        for {set i 0} {$i < [llength $units]} {incr i $rows} {
            lappend cols [list {*}$nets [lrange $units $i [expr {$i + $rows - 1}]]]
        }
        set np [expr {[llength $cols] / 2}]
        dict set pairs $nets [lrange $cols 0 [expr {2 * $np - 1}]]
        if {[llength $cols] % 2} { lappend singles [lindex $cols end] }
    }
    set n 0
    dict for {k v} $pairs { incr n [llength $v] }
    incr n [llength $singles]
    # places from the centre outward; singles take the centre, then the
    # templates with pairs take turns
    set slot [dict create]
    set c [expr {($n - 1) / 2.0}]
    set order {}
    for {set i 0} {$i < $n} {incr i} { lappend order [list $i [expr {abs($i - $c)}]] }
    set order [lmap o [lsort -real -index 1 [lsort -integer -decreasing -index 0 $order]] {lindex $o 0}]
    foreach col $singles {
        dict set slot [lindex $order 0] $col
        set order [lrange $order 1 end]
    }
    set keys [lsort [dict keys $pairs]]
    while {[llength $order]} {
        set moved 0
        foreach k $keys {
            set v [dict get $pairs $k]
            if {![llength $v]} continue
            set p [lindex $order 0]
            set q [expr {$n - 1 - $p}]
            set i [lsearch -exact $order $q]
            if {$i < 0 || $q == $p} { fail "array places do not pair ($p)" }
            dict set slot $p [lindex $v 0]; dict set slot $q [lindex $v 1]
            dict set pairs $k [lrange $v 2 end]
            set order [lreplace [lreplace $order $i $i] 0 0]
            set moved 1
            if {![llength $order]} break
        }
        if {!$moved} { fail "array places left over" }
    }
    set line [list [list vss vss [lrepeat $rows dummy]]]
    for {set i 0} {$i < $n} {incr i} { lappend line [dict get $slot $i] }
    lappend line [list vss vss [lrepeat $rows dummy]]
    # where each template's columns will stand, for the switches beside them
    set x 1.5
    set ::COLS {}
    foreach col $line {
        lassign [colgeom $x [si [dict get $up w]] [si [dict get $up l]]] cx x
        lappend ::COLS [list [lrange $col 0 1] [llength [lindex $col 2]] $cx]
    }
    return [list [list A $line [list $rows $flip [dict get $up w] [dict get $up l]]]]
}

# A column's centre from its left edge, and the next column's left edge.
proc colgeom {x w l} {
    set m5 0.6
    if {min($w,$l) >= 8} { set ccw [expr {$w - 0.4}] } else { set ccw [expr {min($w, 1.98)}] }
    set hw [expr {max(0.82, $ccw / 2)}]
    set cx [expr {$x + max($w/2 + $m5, $hw)}]
    # the next column: Metal5 1.2 um away, for little coupling between the
    # bottom plates of two templates, and TopMetal1 at least 1.7 um (TM1.b)
    set xn [expr {$cx + max($w/2 + $m5 + 1.2, $hw + 1.7 - ($w/2 + $m5 - $hw))}]
    return [list $cx $xn]
}
# a column's coordinate v from its bottom-plate end, as y
proc cv {Y sg v} { return [expr {$Y + $sg * $v}] }
# One column of an array at x, y: units stacked 0.6 um apart (MIM.b) on a
# shared Metal5 plate, a TopMetal1 strap over their contacts, the top plate
# out at one end and the bottom plate at the other.
proc column {x y rows flip w l top bot units} {
    global W
    set m5 0.6
    set w [si $w]; set l [si $l]
    set pv [expr {$l + 0.6}]
    if {min($w,$l) >= 8} { set ccw [expr {$w - 0.4}]; set ccl [expr {$l - 0.4}] } \
    else { set ccw [expr {min($w, 1.98)}]; set ccl [expr {min($l, 1.98)}] }
    set hw [expr {max(0.82, $ccw / 2)}]
    lassign [colgeom $x $w $l] cx xn
    set n [llength $units]
    # in the column's own frame v runs from the bottom-plate end: the
    # bottom plate's via stack at v = 0.45, the plate from 0.9
    set v0 0.9
    set pb [expr {$v0 + $m5}]                       ;# first MIM's lower edge
    set ptop [expr {$pb + $n * $pv - 0.6 + $m5}]    ;# plate's far edge
    set full [expr {$pb + $rows * $pv - 0.6 + $m5}] ;# a full column's plate edge
    set iv1 [expr {$full + 0.3}]                     ;# Metal5 island
    set vv [expr {$iv1 + 0.41}]                      ;# TopVia1
    set sv [expr {$vv + 0.11}]                       ;# via stack under it
    set vend [expr {$vv + 0.75}]
    set Y [expr {$flip ? $y + $vend : $y}]
    set sg [expr {$flip ? -1 : 1}]
    rect metal5 [expr {$cx - $w/2 - $m5}] [cv $Y $sg $v0] [expr {$cx + $w/2 + $m5}] [cv $Y $sg $ptop]
    for {set k 0} {$k < $n} {incr k} {
        set e1 [expr {$pb + $k * $pv}]; set e2 [expr {$e1 + $l}]
        set mc [expr {($e1 + $e2) / 2}]
        rect mimcap [expr {$cx - $w/2}] [cv $Y $sg $e1] [expr {$cx + $w/2}] [cv $Y $sg $e2]
        rect mimcc [expr {$cx - $ccw/2}] [cv $Y $sg [expr {$mc - $ccl/2}]] [expr {$cx + $ccw/2}] [cv $Y $sg [expr {$mc + $ccl/2}]]
    }
    # TopMetal1 from the first contact to past the island's TopVia1
    set c1 [expr {$pb + ($l - $ccl) / 2}]
    rect metal6 [expr {$cx - $hw}] [cv $Y $sg $c1] [expr {$cx + $hw}] [cv $Y $sg [expr {$vv + 0.63}]]
    rect metal5 [expr {$cx - 0.5}] [cv $Y $sg $iv1] [expr {$cx + 0.5}] [cv $Y $sg [expr {$vv + 0.41}]]
    via via5 $cx [cv $Y $sg $vv] 0.62
    foreach v {via4 via3 via2} { via $v $cx [cv $Y $sg $sv] }
    foreach m {metal4 metal3} { rect $m [expr {$cx - 0.3}] [cv $Y $sg [expr {$sv - 0.3}]] [expr {$cx + 0.3}] [cv $Y $sg [expr {$sv + 0.3}]] }
    rect metal2 [expr {$cx - $W/2}] [cv $Y $sg [expr {$sv - 0.3}]] [expr {$cx + $W/2}] [cv $Y $sg [expr {$sv + 0.3}]]
    pin $top [expr {$flip ? "dn" : "up"}] $cx [cv $Y $sg $sv]
    # bottom plate: its tab and via stack at the other end
    rect metal5 [expr {$cx - 0.5}] [cv $Y $sg 0.15] [expr {$cx + 0.5}] [cv $Y $sg $v0]
    foreach v {via4 via3 via2} { via $v $cx [cv $Y $sg 0.45] }
    foreach m {metal4 metal3} { rect $m [expr {$cx - 0.3}] [cv $Y $sg 0.15] [expr {$cx + 0.3}] [cv $Y $sg 0.75] }
    rect metal2 [expr {$cx - $W/2}] [cv $Y $sg 0.15] [expr {$cx + $W/2}] [cv $Y $sg 0.75]
    pin $bot [expr {$flip ? "up" : "dn"}] $cx [cv $Y $sg 0.45]
    return [list $xn [expr {$y + $vend}]]
}

# A MOS's drain, gate and source as drawn: a switch row next to an array
# turns each switch so that its template plate faces the array (drains go
# up and sources down in an N row; LVS takes either end as the drain).
proc mosnets {name face} {
    global DEV
    lassign [dict get $DEV $name] model nets
    lassign $nets nd ng ns nb
    lassign $face dir fnets
    if {($dir eq "dn" && $nd in $fnets) || ($dir eq "up" && $ns in $fnets)} {
        return [list $ns $ng $nd $nb]
    }
    return [list $nd $ng $ns $nb]
}

# nets a row sends down (to the channel under it), before it is drawn
proc dnnets {spec} {
    global DEV
    lassign $spec kind names opt
    if {$kind eq "A"} {
        set flip [lindex $opt 1]
        return [lsort -unique [lmap col $names {lindex $col [expr {$flip ? 0 : 1}]}]]
    }
    set nets {}
    foreach n $names {
        lassign [dict get $DEV $n] model dn
        switch $kind {
            N { lappend nets [lindex [mosnets $n $opt] 2] vss }
            P { lappend nets [lindex $dn 0] [lindex $dn 1] }
            M { lappend nets [lindex $dn [expr {$model eq "rppd" ? 1 : 0}]]; if {$model eq "rppd"} { lappend nets vss } }
        }
    }
    return [lsort -unique $nets]
}

# Draws one row at Y and returns its top.
set FACE {}
set PLACEDX [dict create]
# the NMOS under a PMOS: the same name with n for p, or the comparator's
# pairs that share a drain (input pair over its reset switches, cross-coupled
# PMOS over the cross-coupled NMOS)
proc partner {name} {
    set map {_xm1 _xmr1 _xm2 _xmr2 _xm3 _xm5 _xm4 _xm6}
    foreach {a b} $map { if {[string match *$a $name]} { return [string range $name 0 end-[string length $a]]$b } }
    return [string map {_xmp _xmn} $name]
}
proc row {spec} {
    global Y FACE
    lassign $spec kind names opt
    set FACE [expr {$kind eq "N" ? $opt : {}}]
    set x 1.5
    switch $kind {
        N {
            # p-tap strip along the bottom; sources cross it in Metal2
            set ys [expr {$Y + 1.4}]
            set top $ys
            foreach n $names {
                if {[dict exists $::TARGETX $n]} { set x [expr {max($x, [dict get $::TARGETX $n] - 1.2)}] }
                lassign [mos $n $x $ys 0] x far
                set top [expr {max($top, $far)}]
                set x [expr {$x + 0.6}]
            }
            rect psd 0.3 [expr {$Y + 0.3}] $x [expr {$Y + 0.7}]
            rect psc 0.5 [expr {$Y + 0.4}] [expr {$x - 0.2}] [expr {$Y + 0.6}]
            rect metal1 0.45 [expr {$Y + 0.35}] [expr {$x - 0.15}] [expr {$Y + 0.65}]
            via via1 0.75 [expr {$Y + 0.5}]
            rect metal2 0.6 [expr {$Y + 0.2}] 0.9 [expr {$Y + 0.8}]
            pin vss dn 0.75 [expr {$Y + 0.5}]
            set top [expr {$top + 0.3}]
        }
        P {
            # devices hang from the n-tap strip at the top; the row's height
            # comes from its widest finger
            set hmax 0
            foreach n $names {
                lassign [dict get $::DEV $n] model nets params
                set w [si [dict get $params w]]
                set hmax [expr {max($hmax, $w / [fingers $w])}]
            }
            set ys [expr {$Y + $hmax + 1.6}]
            set bot $ys
            foreach n $names {
                # over its partner in the N row below, where there is one
                set pn [partner $n]
                if {[dict exists $::PLACEDX $pn]} { set x [expr {max($x, [dict get $::PLACEDX $pn])}] }
                lassign [mos $n $x $ys 1] x far
                set bot [expr {min($bot, $far)}]
                set x [expr {$x + 0.6}]
            }
            if {$bot < $Y + 0.3} { fail "P row reaches [expr {$Y + 0.3 - $bot}] um into its channel" }
            set t1 [expr {$ys + 0.7}]
            rect nwell 0 $Y [expr {$x + 0.4}] [expr {$t1 + 0.65}]
            rect nsd 0.3 $t1 $x [expr {$t1 + 0.4}]
            rect nsc 0.5 [expr {$t1 + 0.1}] [expr {$x - 0.2}] [expr {$t1 + 0.3}]
            rect metal1 0.45 [expr {$t1 + 0.05}] [expr {$x - 0.15}] [expr {$t1 + 0.35}]
            via via1 0.75 [expr {$t1 + 0.2}]
            rect metal2 0.6 [expr {$t1 - 0.1}] 0.9 [expr {$t1 + 0.5}]
            pin vdd up 0.75 [expr {$t1 + 0.2}]
            set top [expr {$t1 + 0.65}]
        }
        M {
            # capacitors and resistors of one delay side by side
            set top $Y
            foreach n $names {
                if {[lindex [dict get $::DEV $n] 0] eq "rppd"} {
                    lassign [res $n $x [expr {$Y + 0.5}]] x t
                    set t [expr {$t + 0.5}]; set x [expr {$x + 1.0}]
                } else {
                    # a one-unit column, top plate down to the logic under it
                    lassign [dict get $::DEV $n] model nets par
                    set m [expr {[dict exists $par m] ? [dict get $par m] : 1}]
                    lassign [column $x $Y $m 1 [dict get $par w] [dict get $par l] {*}$nets [lrepeat $m $n]] x t
                }
                set top [expr {max($top, $t)}]
            }
        }
        A {
            lassign $opt rows flip w l
            set top $Y
            foreach col $names {
                lassign $col t b units
                lassign [column $x $Y $rows $flip $w $l $t $b $units] x tp
                set top [expr {max($top, $tp)}]
            }
        }
    }
    return [list $top $x]
}

# ---------------------------------------------------------------- PLAN
# Bottom to top, the bottom edge facing the patch's logic. Each correlator's
# array has the switches that meet its top plates on one side and those that
# meet its bottom plates on the other, so a template net stays in the
# channel beside its array; the data comparator sits over the
# auto-correlator, and comparator_trim, the Vcor2 bus and the trim DAC take
# the top, furthest from the logic edge.
set A xauto_; set X xcross_; set D xdata_; set L xlate_
proc plates {prefix side n} { lmap i $n {set _ ${prefix}${side}$i} }
set Aa [plates $A a {1 2 3 5 6 7}]; set Ab [plates $A b {1 2 3 5 6 7}]
set Xa [plates $X a {1 2 3 4 5 6 7}]; set Xb [plates $X b {1 2 3 4 5 6 7}]
# The switches that meet one side of the array just drawn (or about to be),
# each split into one device for every column of its template, with W in
# proportion to the column's units (the schematic's switches are a fixed
# width a unit), so that every column's plate meets its switches at its own
# end; LVS merges the parallel parts.
set TARGETX [dict create]
# part: device n's part i, of width ws (um) and one finger, as a DEV entry
proc part {n i ws} {
    global DEV
    lassign [dict get $DEV $n] model dn par
    dict set DEV ${n}__$i [list $model $dn [dict create w [format %.2fu $ws] l [dict get $par l] ng 1]]
    return ${n}__$i
}
proc swrow {patterns nets dir {more {}}} {
    global DEV COLS TARGETX
    set names {}
    foreach n [touching $patterns $nets] {
        lassign [dict get $DEV $n] model dn par
        set plate [expr {[lindex $dn 0] in $nets ? [lindex $dn 0] : [lindex $dn 2]}]
        set cols {}
        foreach c $COLS { lassign $c key units cx; if {$plate in $key} { lappend cols [list $units $cx] } }
        if {![llength $cols]} { fail "$n: no column of $plate" }
        set total 0; foreach c $cols { incr total [lindex $c 0] }
        set w [si [dict get $par w]]
        # shares on the 10 nm grid that add up to W
        set done 0.0; set i 0
        foreach c $cols {
            lassign $c units cx
            incr i
            if {$i == [llength $cols]} { set ws [expr {$w - $done}] } \
            else { set ws [expr {round($w * $units / $total / 0.01) * 0.01}] }
            set done [expr {$done + $ws}]
            set part [part $n $i $ws]
            dict set TARGETX $part $cx
            dict set ::PLACED $part 1
            lappend names $part
        }
        dict unset DEV $n
    }
    # left to right by column
    set names [lmap x [lsort -real -index 1 [lmap n [lsort -dictionary $names] {list $n [dict get $TARGETX $n]}]] {lindex $x 0}]
    if {[llength $more]} { lappend names {*}[lindex [take N $more] 0 1] }
    return [list [list N $names [list $dir $nets]]]
}
# a correlator's phase drivers, the reset and delay logic first so that it
# sits under its delay resistor and capacitor, then any inverters named in
# more (the cross-correlator's share)
proc drivers {p phases {more {}}} {
    set n {}; set q {}
    foreach k $phases { lappend n ${p}xmn1_$k ${p}xmnb_$k ${p}xmna_$k; lappend q ${p}xmp1_$k ${p}xmpb_$k ${p}xmpa_$k }
    foreach m $more { lappend n ${p}xmn$m; lappend q ${p}xmp$m }
    concat [take N [list ${p}xmnd* ${p}xmnr* ${p}xmnor* {*}$n]] \
           [take P [list ${p}xmpd* ${p}xmpch ${p}xmpr* ${p}xmnor* {*}$q]]
}
# halves: device n as two parts of half its W (LVS merges them), so that a
# net can sit on both sides of a row's centre
proc halves {n} {
    global DEV
    set w [expr {round([si [dict get [lindex [dict get $DEV $n] 2] w]] / 2 / 0.01) * 0.01}]
    set parts [list [part $n 1 $w] [part $n 2 $w]]
    dict unset DEV $n
    return $parts
}
# a comparator in three pairs of rows, so that each channel carries few
# nets: its clock, fire and clamp logic and the switch that joins its inputs
# after the decision; the StrongARM core, its input pair in
# halves (b a tail a b) and the integration capacitors mirrored about the
# tail device, with the inverters that read its outputs at either end, so
# that outa and outb stay short; the output latch
proc comparator {p} {
    lassign [halves ${p}xm1] a1 a2
    lassign [halves ${p}xm2] b1 b2
    concat [take N [list ${p}xmnph* ${p}xmnrs* ${p}xmrep ${p}xmnrep ${p}xmnsn* ${p}xmnfi1 ${p}xmnev* ${p}xmncl* ${p}xmndc* ${p}xmeq]] \
           [take P [list ${p}xmpph* ${p}xmprs* ${p}xmprep ${p}xmpsn* ${p}xmpfi1 ${p}xmpev* ${p}xmpcl* ${p}xmpdc*]] \
           [take M [list ${p}xcrep* ${p}xrrep]] \
           [take N [list ${p}xmnsb ${p}xmr4 ${p}xm6 ${p}xmr1 ${p}xmr2 ${p}xm5 ${p}xmr3 ${p}xmnsa]] \
           [take P [list ${p}xmpsa ${p}xm3 $b1 $a1 ${p}xmt $a2 $b2 ${p}xm4 ${p}xmpsb]] \
           [unitarray [list ${p}xcpa ${p}xcpb] 3 1] \
           [take N [list ${p}xmnl*]] \
           [take P [list ${p}xmpl*]]
}
# the trim DAC's plate drivers and trim mode's plate switches, their
# outputs facing the array under them
proc dacrows {p} {
    set nets {}
    foreach k {0 1 2 3 4} { lappend nets ${p}da$k ${p}db$k }
    lappend nets ${p}tp ${p}tq
    set n [lindex [take N [list ${p}xmnd?? ${p}xmntq ${p}xmntg]] 0 1]
    list [list N $n [list dn $nets]] {*}[take P [list ${p}xmpd?? ${p}xmptp ${p}xmptg]]
}
set arrA [unitarray [list ${A}xc?_*] 5 0]
set colsA $COLS
set arrX [unitarray [list ${X}xc?_*] 5 1]
set colsX $COLS
set PLAN [concat \
    [drivers $A {1 2 3 5 6 7}] \
    [take M [list ${A}xrdel ${A}xcdel]] \
    [set COLS $colsA; swrow [list ${A}xmsa* ${A}xmsb* ${A}xmrb* ${A}xmrr*] $Ab up] \
    $arrA \
    [swrow [list ${A}xmsa* ${A}xmrb* ${A}xmrr*] $Aa dn [list ${A}xmrst*]] \
    [comparator $D] \
    [take M [list ${X}xcc ${X}xrbias]] \
    [set COLS $colsX; swrow [list ${X}xmsa* ${X}xmsb* ${X}xmrb* ${X}xmrr*] $Xa up [list ${X}xmrst*]] \
    $arrX \
    [swrow [list ${X}xmsb* ${X}xmrb* ${X}xmrr*] $Xb dn] \
    [drivers $X {1 2 3 4 5 6 7} {sh}] \
    [take M [list ${X}xrdel ${X}xcdel]] \
    [comparator $L] \
    [unitarray [list ${L}xca* ${L}xcb* ${L}xct?] 4 1] \
    [dacrows $L] \
    [take N [list ${L}xmntn? ${L}xmnte ${L}xmnts? ${L}xmng???]] \
    [take P [list ${L}xmptn? ${L}xmpte ${L}xmpts? ${L}xmpg???]] \
    [take M [list ${L}xrshd]] \
    ]
set left {}
dict for {n v} $DEV { if {![dict exists $PLACED $n]} { lappend left $n } }
if {[llength $left]} { fail "not placed: $left" }

# ---------------------------------------------------------------- DRAW
load core -force
box 0 0 0 0
# Nets kept apart from the others: the references, cin and the reset delay
# node between Vss tracks (SHIELD); the four Vcor buses and the template
# plates, whose capacitance to ground costs signal, with an empty track on
# each side instead (SPACED).
set SHIELD [list vref vrefx vb cin xauto_rd xcross_rd]
set SPACED [list vcor1 vcor1n vcor2 vcor2n {*}$Aa {*}$Ab {*}$Xa {*}$Xb]
set SENS [concat $SHIELD $SPACED]
set Y 0.0
set CHAN {}      ;# {ybottom lo sh hi lx hx spares}, the parts of reserve
set RIGHT 0
# tracks of one side of a channel, with a Vss track beside each sensitive one
proc order {nets} {
    global SHIELD
    set out {}
    foreach n [lsort $nets] {
        if {$n in $SHIELD} {
            if {[lindex $out end] ne "vss"} { lappend out vss }
            lappend out $n vss
        } elseif {$n in $::SPACED} {
            if {[lindex $out end] ne ""} { lappend out "" }
            lappend out $n ""
        } elseif {$n ne "vss"} { lappend out $n }
    }
    if {"vss" in $nets && "vss" ni $out} { lappend out vss }
    return $out
}
# A channel: tracks for the row below (lo), spare slots (lx), tracks that
# both rows reach (sh: a net on both sides that is neither Vss nor
# sensitive), spare slots (hx), tracks for the row above (hi). The order of
# the shared tracks is fixed once both rows are drawn: a stub coming up to a
# shared track must stop below any stub coming down at the same place.
set SPARE 3
proc reserve {below above} {
    global Y CHAN TP SENS SPARE
    set sh {}
    foreach n $below { if {$n in $above && $n ne "vss" && $n ni $SENS} { lappend sh $n } }
    set lo [order [lmap n $below {expr {$n in $sh ? [continue] : $n}}]]
    set hi [order [lmap n $above {expr {$n in $sh ? [continue] : $n}}]]
    set c [llength $CHAN]
    if {$::PASS == 1} { set sp [expr {[llength $sh] ? $SPARE + [llength $sh] / 4 : 0}] } \
    else { set sp [expr {[dict exists $::NEED $c] ? [dict get $::NEED $c] : 0}] }
    lappend CHAN [list $Y $lo $sh $hi {} {} $sp]
    set nt [expr {[llength $lo] + [llength $sh] + [llength $hi] + 2 * $sp}]
    set Y [expr {$Y + 1.2 + $nt * $TP + 0.3}]
}
# Two passes: the first finds how many nets of each channel's shared part
# fall into cycles, the second draws with that many spare tracks.
set NEED [dict create]
foreach PASS {1 2} {
if {$PASS == 2} {
    box values -10000um -10000um 10000um 10000um
    select area
    delete
    set PINS {}; set M4 {}; set PLACEDX [dict create]
    set CHAN {}; set Y 0.0; set RIGHT 0
}
set CURROW 0
reserve {} [dnnets [lindex $PLAN 0]]
for {set i 0} {$i < [llength $PLAN]} {incr i} {
    set CURROW [llength $CHAN]
    lassign [row [lindex $PLAN $i]] top x
    set RIGHT [expr {max($RIGHT, $x)}]
    set Y $top
    set up {}
    foreach p $PINS { if {[lindex $p 4] == $CURROW && [lindex $p 1] eq "up"} { lappend up [lindex $p 0] } }
    set nxt [lindex $PLAN [expr {$i + 1}]]
    reserve [lsort -unique $up] [expr {$nxt eq "" ? {} : [dnnets $nxt]}]
}
puts "core.tcl: [llength $PLAN] rows, [llength $PINS] pins, height $Y"

# ---------------------------------------------------------------- ROUTE
# track centre of a part (lo lx sh hx hi) index k in channel c
proc tracky {c part k} {
    global CHAN TP SPARE
    lassign [lindex $CHAN $c] yb lo sh hi lx hx s
    set base [dict create lo 0 lx [llength $lo] sh [expr {[llength $lo] + $s}] \
        hx [expr {[llength $lo] + $s + [llength $sh]}] hi [expr {[llength $lo] + 2 * $s + [llength $sh]}]]
    return [expr {$yb + 0.75 + $TP * ([dict get $base $part] + $k)}]
}
# order the shared tracks of each channel; a net caught in a cycle of
# constraints gets a spare track on each side instead
for {set c 0} {$c < [llength $CHAN]} {incr c} {
    lassign [lindex $CHAN $c] yb lo sh hi - - sp
    if {![llength $sh]} continue
    set ups {}; set dns {}
    foreach p $PINS {
        lassign $p net side x y r
        if {$net ni $sh} continue
        if {$side eq "up" && $r == $c} { lappend ups [list $net $x] }
        if {$side eq "dn" && $r == $c + 1} { lappend dns [list $net $x] }
    }
    # edges a -> b: a's track must lie below b's
    set succ [dict create]; set npred [dict create]
    foreach n $sh { dict set succ $n {}; dict set npred $n 0 }
    foreach u $ups {
        lassign $u a xa
        foreach d $dns {
            lassign $d b xb
            if {$a ne $b && abs($xa - $xb) < 0.6 && $b ni [dict get $succ $a]} {
                dict lappend succ $a $b; dict incr npred $b
            }
        }
    }
    set order {}; set lx {}; set hx {}
    set left $sh
    while {[llength $left]} {
        set ready [lmap n $left {expr {[dict get $npred $n] == 0 ? $n : [continue]}}]
        if {![llength $ready]} {
            # break the cycle: the net with most constraints leaves the shared part
            set worst [lindex $left 0]; set wd -1
            foreach n $left {
                set d [expr {[llength [dict get $succ $n]] + [dict get $npred $n]}]
                if {$d > $wd} { set wd $d; set worst $n }
            }
            lappend lx $worst; lappend hx $worst
            set ready [list $worst]
            if {[llength $lx] > $sp} { fail "channel $c: more than $sp shared nets in cycles" }
        } else {
            set ready [list [lindex $ready 0]]
            lappend order [lindex $ready 0]
        }
        set n [lindex $ready 0]
        set left [lsearch -all -inline -not -exact $left $n]
        foreach b [dict get $succ $n] { dict incr npred $b -1 }
    }
    lset CHAN $c [list $yb $lo $order $hi $lx $hx $sp]
    if {[llength $lx]} { dict set NEED $c [llength $lx] }
}
}
set TRK [dict create]   ;# "c part k" -> {net xmin xmax}
for {set c 0} {$c < [llength $CHAN]} {incr c} {
    lassign [lindex $CHAN $c] yb lo sh hi lx hx
    foreach part {lo lx sh hx hi} {
        set k 0
        foreach n [set $part] { if {$n ne ""} { dict set TRK "$c $part $k" [list $n 1e9 -1e9] }; incr k }
    }
}
set STUBS [dict create]
proc findtrack {c side net} {
    lassign [lindex $::CHAN $c] yb lo sh hi lx hx
    set parts [expr {$side eq "up" ? {lo lx sh} : {hi hx sh}}]
    foreach part $parts {
        set k [lsearch -exact [set $part] $net]
        if {$k >= 0} { return [list $part $k] }
    }
    return {}
}
foreach p $PINS {
    lassign $p net side x y r
    set c [expr {$side eq "up" ? $r : $r - 1}]
    set t [findtrack $c $side $net]
    if {![llength $t]} { fail "pin of $net at ($x, $y) has no track in channel $c" }
    lassign $t hs k
    set ty [tracky $c $hs $k]
    set ye [expr {$ty + ($ty > $y ? $W/2 : -$W/2)}]
    rect metal2 [expr {$x - $W/2}] $y [expr {$x + $W/2}] $ye
    # a stub of the same track closer than M2.b allows is merged with this
    # one over their common length, and their Via2s become one
    set near ""
    foreach o [expr {[dict exists $STUBS "$c $hs $k"] ? [dict get $STUBS "$c $hs $k"] : {}}] {
        lassign $o ox oy
        if {abs($ox - $x) < 0.51} { set near $o }
    }
    if {$near ne ""} {
        lassign $near ox oy
        if {($oy < $ty) == ($y < $ty)} {
            set f1 [expr {$ty > $y ? max($y, $oy) : min($y, $oy)}]
        } else { set f1 [expr {$ty > $y ? $ty - $W/2 : $ty + $W/2}] }
        rect metal2 [expr {min($x,$ox) - $W/2}] $f1 [expr {max($x,$ox) + $W/2}] $ye
    }
    if {$near eq "" || abs([lindex $near 0] - $x) >= 0.45} { via via2 $x $ty }
    dict lappend STUBS "$c $hs $k" [list $x $y]
    lassign [dict get $TRK "$c $hs $k"] n x1 x2
    dict set TRK "$c $hs $k" [list $n [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}
# Trunks: Vdd and Vss run in the field along the left edge, where every row
# starts, with a Vss column between them. Every other net with more than one
# track gets its own Metal4 trunk within its tracks' spans, at the first
# place clear of the Metal4 already drawn (the capacitors' via stacks and the
# trunks placed before it), so that its tracks stay short.
set bynet [dict create]
dict for {key v} $TRK { dict lappend bynet [lindex $v 0] $key }
set KX [dict create]
set x -1.5
foreach n {vss vdd vss} {
    if {![dict exists $bynet $n]} continue
    dict lappend KX $n $x
    set x [expr {$x - $KP}]
}
set XMIN $x
set JX [dict create]   ;# the Metal4 trunk of every other net
# A sensitive net's trunk keeps 2 um from other trunks, the rest 0.21 um.
proc clear {x y1 y2 sens} {
    foreach o $::M4 {
        lassign $o a b c d os
        set m [expr {($sens || $os eq "s") ? 2.15 : 0.36}]
        if {$x - $m < $c && $x + $m > $a && $y1 - 0.21 < $d && $y2 + 0.21 > $b} { return 0 }
    }
    return 1
}
set todo {}
dict for {n keys} $bynet {
    if {$n in {vss vdd} || [llength $keys] < 2} continue
    set ys [lmap k $keys {tracky {*}$k}]
    lappend todo [list $n [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $keys]
}
foreach t [lsort -real -decreasing -index 2 [lsort -real -index 1 $todo]] {
    lassign $t n y1 y2 keys
    set lo 1e9; set hi -1e9
    foreach k $keys { lassign [dict get $TRK $k] - a b; set lo [expr {min($lo,$a)}]; set hi [expr {max($hi,$b)}] }
    set c0 [expr {($lo + $hi) / 2.0}]
    set x ""
    for {set i 0} {$i < 600} {incr i} {
        set cand [expr {$c0 + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.4}]
        if {$cand < 0.5} continue
        if {[clear $cand $y1 $y2 [expr {$n in $SENS}]]} { set x [g $cand]; break }
    }
    if {$x eq ""} { fail "no room for the trunk of $n" }
    lappend M4 [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 [expr {$n in $SENS ? "s" : ""}]]
    dict set JX $n $x
    foreach k $keys {
        lassign [dict get $TRK $k] - a b
        dict set TRK $k [list $n [expr {min($a,$x)}] [expr {max($b,$x)}]]
    }
}
# tracks: from their first pin to their last, or on to their trunks
set KY [dict create]
dict for {key v} $TRK {
    lassign $key c hs k
    lassign $v n x1 x2
    set ty [tracky $c $hs $k]
    if {$x1 > $x2} {
        # a shield: as long as the pins of its side
        set x1 1e9; set x2 -1e9
        dict for {k2 v2} $TRK {
            if {[lrange $k2 0 1] eq [list $c $hs] && [lindex $v2 1] < 1e8} {
                set x1 [expr {min($x1, [lindex $v2 1])}]; set x2 [expr {max($x2, [lindex $v2 2])}]
            }
        }
        if {$x1 > $x2} continue
    }
    if {[dict exists $KX $n]} {
        foreach kx [dict get $KX $n] {
            via via3 $kx $ty
            set x1 [expr {min($x1, $kx)}]
            dict lappend KY "$n $kx" $ty
        }
    }
    if {[dict exists $JX $n]} {
        set jx [dict get $JX $n]
        via via3 $jx $ty
        dict lappend KY "$n $jx" $ty
    }
    if {$x2 - $x1 < 0.3} { set x2 [expr {$x1 + 0.3}] }   ;# M3.d
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $W/2}] [expr {$x2 + 0.15}] [expr {$ty + $W/2}]
    if {$n in $ports && ![dict exists $KX $n]} {
        box values [g $x1]um [g $ty]um [g $x1]um [g $ty]um
        label $n c metal3
        port make
    }
}
dict for {n jx} $JX {
    set ys [lsort -real [dict get $KY "$n $jx"]]
    rect metal4 [expr {$jx - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$jx + 0.15}] [expr {[lindex $ys end] + 0.3}]
}
dict for {n xs} $KX {
    foreach kx $xs {
        if {![dict exists $KY "$n $kx"]} continue
        set ys [lsort -real [dict get $KY "$n $kx"]]
        set hw [expr {$n in {vss vdd} ? 0.25 : 0.15}]
        rect metal4 [expr {$kx - $hw}] [expr {[lindex $ys 0] - 0.3}] [expr {$kx + $hw}] [expr {[lindex $ys end] + 0.3}]
        if {$n in $ports && $kx == [lindex $xs 0]} {
            box values [g $kx]um [g [lindex $ys 0]]um [g $kx]um [g [lindex $ys 0]]um
            label $n c metal4
            port make
        }
    }
}
foreach n $ports {
    if {![dict exists $KX $n]} {
        set found 0
        dict for {key v} $TRK { if {[lindex $v 0] eq $n} { set found 1 } }
        if {!$found} { fail "port $n reaches no track" }
    }
}
puts "core.tcl: [dict size $TRK] tracks, [dict size $JX] trunks, [format %.1f [expr {$RIGHT - $XMIN}]] x [format %.1f $Y] um"

# ---------------------------------------------------------------- WRITE
select top cell
save core
writeall force
gds write core.gds
puts "core.tcl: wrote $outdir/core.mag and core.gds"
quit -noprompt
