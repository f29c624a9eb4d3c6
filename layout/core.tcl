# Magic script (make layout): the correlator core from its floorplan.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Writes build/layout/core.mag with its device cells and build/layout/core.gds.
#
# Bottom to top, the bottom edge facing the patch's logic:
#   channel 0   phases, phir, vdd and vss for both correlators
#   row 1       cross-correlator (with Cc at its right end) and auto-correlator,
#               abutting at cin
#   channel 1   buses, references, share2 and rst2, trim bits
#   row 2       trim DAC over the cross-correlator, data comparator over the
#               auto-correlator
#   channel 2   Vcor2 buses between the trim DAC and comparator_trim
#   row 3       comparator_trim's StrongARM
# A strap column at the left edge carries vdd, vss, phirc and trim_en between
# the channels. Every block draws its own devices and wiring; this script
# places the blocks and draws the wiring between them, net by net.

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
foreach f [glob -nocomplain $outdir/*.mag] { file delete $f }

proc fail {msg} { puts stderr "core.tcl: error: $msg"; quit -noprompt; exit 1 }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
set HOME core
set PORT_LABELS 0
source [file join $root layout devices.tcl]
source [file join $root layout correlator.tcl]
source [file join $root layout strongarm.tcl]
source [file join $root layout trimdac.tcl]

# ---------------------------------------------------------------- WIRING
set W 0.3       ;# Metal2 stubs and Metal3 tracks
set TP 0.8      ;# track pitch
set PAD [dict create]

# a Metal2 run from a pad to a track, with the via onto the track; the run
# goes 0.2 um past the via for its end cap
proc stub {x y1 y2} {
    set end [expr {$y2 > $y1 ? $y2 + 0.2 : $y2 - 0.2}]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $end
    via via2 $x $y2
}
# a Metal3 track at y between x1 and x2, 0.6 um long at least (M3.d)
proc track {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {max($x2, $x1 + 0.1) + 0.25}] [expr {$y + 0.15}]
}
# a Metal4 strap at x from y1 to y2; join_net drops the vias onto it
proc strap {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
proc label_at {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
}
# the pads of one block for one net
proc pads {block net} {
    global PAD
    if {![dict exists $PAD $block $net]} { fail "$block has no pad for $net" }
    return [dict get $PAD $block $net]
}
# Joins the pads of NET on the listed blocks to one track at Y, and on to
# the strap at SX when given. A port's track runs on to the left edge.
proc join_net {net y blocks {sx ""}} {
    set xs {}
    foreach b $blocks {
        foreach p [pads $b $net] {
            lassign $p px py
            stub $px $py $y
            lappend xs $px
        }
    }
    if {$sx eq "edge"} {
        lappend xs 0.5
    } elseif {$sx ne ""} {
        lappend xs $sx
        via via3 $sx $y
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ---------------------------------------------------------------- PLAN
set XL 6.0                      ;# left strap column
set C0 [expr {11 * $TP + 1.2}]  ;# channel 0 height
set C1 [expr {19 * $TP + 1.2}]
set C2 [expr {7 * $TP + 1.2}]
set GAP 2.0                     ;# between the correlators, for the cin jog

# ROW 1: CORRELATORS
proc correlators {} {
    global PAD XL C0 GAP Y1 Y1T XA
    set Y1 $C0
    set cross [correlator::draw cross xcross_ $XL $Y1 {vdd vdd vss vss vga_out vga_out cin cin vb vb vref vrefx
        phi1 phi1 phi2 phi2 phi3 phi3 phi4 phi4 phi5 phi5 phi6 phi6 phi7 phi7 phir phir trim_en trim_en
        vcor vcor2 vcorn vcor2n rst rst2 share share2}]
    set XA [expr {$XL + [dict get $cross width] + $GAP}]
    set auto [correlator::draw auto xauto_ $XA $Y1 {vdd vdd vss vss cin cin vb vb vref vref
        phi1 phi1 phi2 phi2 phi3 phi3 phi5 phi5 phi6 phi6 phi7 phi7 phir phir vcor vcor1 vcorn vcor1n}]
    dict set PAD cross [dict get $cross pins]
    dict set PAD auto [dict get $auto pins]
    set Y1T [expr {$Y1 + max([dict get $cross height], [dict get $auto height])}]
    return [expr {$XA + [dict get $auto width]}]
}

# ROW 2: TRIM DAC AND DATA COMPARATOR
# The trim DAC stands clear of the cross-correlator's pads at its left end,
# so that the Vcor2 pair rises past it to channel 2.
proc row2 {} {
    global PAD XL C1 Y1T Y2 XT XA TOP2 XD
    set Y2 [expr {$Y1T + $C1}]
    set XT [expr {$XL + 14.0}]
    set dac [trimdac::draw xlate_ $XT $Y2 {vdd vdd vss vss vcor vcor2 vcorn vcor2n vref vrefx share share2
        busrst rst2 trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0 trim_en trim_en}]
    dict set PAD dac [dict get $dac pins]
    set XD [expr {$XA + 14.0}]
    set data [strongarm::draw xdata_ $XD $Y2 {vdd vdd vss vss inp vcor1 inm vcor1n phir phirc out data}]
    dict set PAD data [dict get $data pins]
    set TOP2 [expr {$Y2 + [dict get $dac height]}]
    return [list [expr {$XD + [dict get $data width]}] [expr {$Y2 + [dict get $data height]}]]
}

# ROW 3: COMPARATOR_TRIM'S STRONGARM
# Its inputs stand over the trim DAC's bus pads: a first drawing in a
# scratch cell gives the input pad's place in the block.
proc row3 {} {
    global PAD C2 TOP2 Y3 HOME
    set ports {vdd vdd vss vss inp vcor2n inm vcor2 phir phirc out late}
    set HOME scratch_block
    load scratch_block -force
    set probe [strongarm::draw xlate_ 0 0 $ports]
    set HOME core
    load core
    cellname delete scratch_block
    set offset [lindex [dict get $probe pins vcor2n] 0 0]
    set Y3 [expr {$TOP2 + $C2}]
    set x0 [expr {[lindex [pads dac vcor2n] 0 0] - $offset}]
    set late [strongarm::draw xlate_ $x0 $Y3 $ports]
    dict set PAD late [dict get $late pins]
    return [list [expr {$x0 + [dict get $late width]}] [expr {$Y3 + [dict get $late height]}]]
}

load core -force
box 0 0 0 0
set right [correlators]
lassign [row2] r2 t2
lassign [row3] r3 t3
set RIGHT [expr {max($right, $r2, $r3) + 1.0}]
set TOPY [expr {max($t2, $t3) + 1.0}]

# ---------------------------------------------------------------- CHANNEL 0
# Tracks from the bottom: vss, vdd, then the clocks; vga_out leaves at the
# bottom edge and trim_en runs to the strap column.
set k 0
foreach net {vss vdd phir phi1 phi2 phi3 phi4 phi5 phi6 phi7 trim_en} {
    set y($net) [expr {0.9 + $k * $TP}]
    incr k
}
set SX [dict create vdd 1.0 vss 2.0 phirc 3.0 trim_en 4.0]
foreach net {vss vdd} {
    join_net $net $y($net) {cross auto} [dict get $SX $net]
}
foreach net {phir phi1 phi2 phi3 phi5 phi6 phi7} {
    join_net $net $y($net) {cross auto}
    label_at $net metal3 [lindex [pads cross $net] 0 0] $y($net)
}
join_net phi4 $y(phi4) {cross}
label_at phi4 metal3 [lindex [pads cross phi4] 0 0] $y(phi4)
join_net trim_en $y(trim_en) {cross} [dict get $SX trim_en]
lassign [lindex [pads cross vga_out] 0] vx vy
rect metal2 [expr {$vx - 0.15}] 0 [expr {$vx + 0.15}] $vy
label_at vga_out metal2 $vx 0.15

# CIN
# The cross-correlator's cin leaves its right edge beside Cc and the
# auto-correlator's its left edge, higher up: one jog in the gap.
lassign [lindex [pads cross cin] 0] cx1 cy1
lassign [lindex [pads auto cin] 0] cx2 cy2
set jx [expr {($cx1 + $cx2) / 2.0}]
rect metal2 [expr {$cx1 - 0.15}] [expr {$cy1 - 0.15}] [expr {$jx + 0.15}] [expr {$cy1 + 0.15}]
rect metal2 [expr {$jx - 0.15}] [expr {$cy1 - 0.15}] [expr {$jx + 0.15}] [expr {$cy2 + 0.15}]
rect metal2 [expr {$jx - 0.15}] [expr {$cy2 - 0.15}] [expr {$cx2 + 0.15}] [expr {$cy2 + 0.15}]
label_at cin metal2 $jx [expr {($cy1 + $cy2) / 2.0}]

# ---------------------------------------------------------------- CHANNEL 1
# Tracks from the bottom of the channel. The Vcor2 pair does not stop here:
# it rises in Metal2 past the trim DAC to channel 2.
set k 0
foreach net {vss vdd vref vrefx vb share2 rst2 vcor1 vcor1n phirc data trim4 trim3 trim2 trim1 trim0 trim_en} {
    set y1($net) [expr {$Y1T + 0.9 + $k * $TP}]
    incr k
}
join_net vss $y1(vss) {dac data} [dict get $SX vss]
join_net vdd $y1(vdd) {dac data} [dict get $SX vdd]
join_net vref $y1(vref) {auto} edge
label_at vref metal3 [expr {$XL - 0.5}] $y1(vref)
join_net vrefx $y1(vrefx) {cross dac} edge
label_at vrefx metal3 [expr {$XL - 0.5}] $y1(vrefx)
join_net vb $y1(vb) {cross auto} edge
label_at vb metal3 [expr {$XL - 0.5}] $y1(vb)
join_net share2 $y1(share2) {cross dac}
join_net rst2 $y1(rst2) {cross dac}
foreach net {share2 rst2} { label_at $net metal3 [lindex [pads dac $net] 0 0] $y1($net) }
join_net vcor1 $y1(vcor1) {auto data}
join_net vcor1n $y1(vcor1n) {auto data}
label_at vcor1 metal3 [lindex [pads data vcor1] 0 0] $y1(vcor1)
label_at vcor1n metal3 [lindex [pads data vcor1n] 0 0] $y1(vcor1n)
join_net phirc $y1(phirc) {data} [dict get $SX phirc]
label_at phirc metal3 [expr {$XL - 0.5}] $y1(phirc)
join_net data $y1(data) {data} edge
label_at data metal3 [expr {$XL - 0.5}] $y1(data)
foreach net {trim4 trim3 trim2 trim1 trim0} {
    join_net $net $y1($net) {dac} edge
    label_at $net metal3 [expr {$XL - 0.5}] $y1($net)
}
join_net trim_en $y1(trim_en) {dac} [dict get $SX trim_en]
label_at trim_en metal3 [expr {$XL - 0.5}] $y1(trim_en)

# ---------------------------------------------------------------- CHANNEL 2
set k 0
foreach net {vss vdd phirc vcor2 vcor2n late} {
    set y2($net) [expr {$TOP2 + 0.9 + $k * $TP}]
    incr k
}
join_net vss $y2(vss) {late} [dict get $SX vss]
join_net vdd $y2(vdd) {late} [dict get $SX vdd]
join_net phirc $y2(phirc) {late} [dict get $SX phirc]
foreach net {vcor2 vcor2n} {
    lassign [lindex [pads cross $net] 0] bx by
    stub $bx $by $y2($net)
    set xs [list $bx]
    foreach b {dac late} {
        foreach p [pads $b $net] {
            lassign $p px py
            stub $px $py $y2($net)
            lappend xs $px
        }
    }
    track $y2($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    label_at $net metal3 $bx $y2($net)
}
join_net late $y2(late) {late} edge
label_at late metal3 [expr {$XL - 0.5}] $y2(late)

# STRAPS
# vdd, vss, phirc and trim_en between the channels' tracks
strap 1.0 $y(vdd) $y2(vdd)
strap 2.0 $y(vss) $y2(vss)
strap 3.0 $y1(phirc) $y2(phirc)
strap 4.0 $y(trim_en) $y1(trim_en)
label_at vdd metal4 1.0 [expr {$y(vdd) + 1.0}]
label_at vss metal4 2.0 [expr {$y(vss) + 1.0}]

# ---------------------------------------------------------------- WRITE
select top cell
save core
gds write core.gds
puts "core.tcl: [format %.1f $RIGHT] x [format %.1f $TOPY] um, wrote $outdir/core.mag and core.gds"
quit -noprompt
