#!/usr/bin/env tclsh
# Usage: tclsh benches/trim.tcl [ramp]
# With ramp, one more search starts from a VDD ramp at time zero and waits out
# the 5 us start-up of the references. It is slow, so signoff does not run it.

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl tester.tcl]

proc env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# BENCH DECK

# Frames start at 1 ns. The off-lock pulses are 1 bits arriving 300 ps late
# at the VGA output, in the first OFFLOCK frames only.
proc body {vdd cells offlock} {
    set lines {}
    for {set k 1} {$k <= 7} {incr k} {
        set delay [expr {1e-9 + ($k - 1)*0.5e-9 - 25e-12}]
        lappend lines "vp$k p${k}s 0 PULSE(0 $vdd $delay 50p 50p 450p 10n)" "rp$k p${k}s phi$k 50"
    }
    lappend lines "vpr prs 0 PULSE(0 $vdd 5.475n 50p 50p 4.45n 10n)" "rpr prs phir 50"

    # references
    if {"refgen" in $cells} {
        lappend lines "xref vdd 0 vref_gen vb vbn refgen"
    } else {
        lappend lines "* refgen stand-in: VDD-proportional references behind their output resistance"
        lappend lines "bstand_vref vref_s 0 v = 0.3*v(vdd)" "rstand_vref vref_s vref_gen 100" "cstand_vref vref_gen 0 10p"
        lappend lines "bstand_vb vb_s 0 v = 0.1*v(vdd)" "rstand_vb vb_s vb 2k" "cstand_vb vb 0 10p"
    }

    # correlator input through 100 ohm
    set centre 3.3e-9
    set stop [expr {$centre + ($offlock - 0.5)*10e-9}]
    lappend lines "bfold fold 0 v = (time - $centre) - 10n*floor((time - $centre + 5n)/10n)"
    lappend lines "bsignal signal 0 v = 0.5*v(vdd) + (time < $stop)*(abs(v(fold)) < 2n ?\
        -0.16*(v(fold)/0.56n)*exp((1 - (v(fold)/0.56n)**2)/2) : 0)"
    lappend lines "rsignal signal vga_out 100"

    # cross-correlator
    if {"crosscorr" in $cells} {
        lappend lines "xcross vdd 0 vga_out cin vb vref_gen phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor crosscorr"
    } else {
        lappend lines {*}[crosscorr_standin $vdd]
    }

    # comparator, with the tester's analog pin v_pin_vos in series with its vref input
    lappend lines "xtrim vdd 0 vcor vref_cmp phir trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim"
    lappend lines "clate late 0 20f"
    return [join $lines \n]
}

# Template network of the cross-correlator's size: both plates sit at vb
# outside phir, and are joined between vcor and vref on phir. The bus returns
# to vref from phir + 3 ns until phir falls.
proc crosscorr_standin {vdd} {
    return [list \
        "* crosscorr stand-in: 1.04 pF template network" \
        "vstand_reset rsts 0 PULSE(0 $vdd 8.475n 50p 50p 1.45n 10n)" \
        "vstand_phir_n pns 0 PULSE($vdd 0 5.475n 50p 50p 4.45n 10n)" \
        "xstand_template top bottom cap_cmim w=26.3e-6 l=26.3e-6 m=1" \
        "xstand_s1 vcor phir top 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1" \
        "xstand_s2 vref_gen phir bottom 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1" \
        "xstand_s3 vb pns top 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1" \
        "xstand_s4 vb pns bottom 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1" \
        "xstand_s5 vcor rsts vref_gen 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1" \
        "rstand_cin cin vb 1k"]
}

proc new_tester {name dir vdd cells args} {
    array set option {-offlock 0 -ic {} -powerup dc}
    array set option $args
    set pins [dict create vos {vref_gen vref_cmp analog 0} trim_en {trim_en 0 digital 0}]
    foreach {pin value} [trim::pins $trim::centre] {
        dict set pins $pin [list $pin 0 digital $value]
    }
    return [tester::ngspice $name -dir [file join $dir $name] \
        -header [env SIGNOFF_HEADER] -netlist [env SIGNOFF_NETLIST] \
        -body [body $vdd $cells $option(-offlock)] -vdd $vdd -pins $pins \
        -outputs {late late} -phase 9e-9 -ic $option(-ic) -powerup $option(-powerup) \
        -horizon [expr {$option(-powerup) eq "ramp" ? 8e-6 : 2e-6}]]
}

# Offset at CODE with trim_en low. Pins change at phir + 3.5 ns, while the bus
# is held at Vref, so the next frame already sees them and one frame is
# waited a step. The bracket around GUESS widens once if the offset lies
# outside it.
proc measure {tester code guess width} {
    if {[catch {trim::offset $tester $code 0 -frames 1 \
            -low [expr {$guess - $width}] -high [expr {$guess + $width}]} volts]} {
        set volts [trim::offset $tester $code 0 -frames 1 -low -0.15 -high 0.15]
    }
    return $volts
}

proc millivolts {volts} {
    return [format %.2f [expr {$volts*1e3}]]
}

# RUN

if {[catch {
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]

    # A command bench gets its own cell only, so the other cells come from the
    # project's netlists, and stand-ins serve until those exist.
    set netlist [file join $dir trim_cells.spice]
    set parts [list [env SIGNOFF_NETLIST]]
    foreach cell {crosscorr refgen} {
        lappend parts [file join $root build netlist $cell.spice]
    }
    set cells {}
    set text ""
    foreach part $parts {
        if {![file readable $part]} {
            continue
        }
        set channel [open $part]
        set content [read $channel]
        close $channel
        set found 0
        foreach cell {crosscorr refgen comparator_trim} {
            if {$cell ni $cells && [regexp -nocase -line "^\\.subckt $cell\\s" $content]} {
                lappend cells $cell
                set found 1
            }
        }
        if {$found} {
            append text $content \n
        }
    }
    if {"comparator_trim" ni $cells} {
        error "no comparator_trim in [env SIGNOFF_NETLIST]"
    }
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    set ::env(SIGNOFF_NETLIST) $netlist
    foreach cell {crosscorr refgen} {
        if {$cell ni $cells} {
            puts stderr "trim: stand-in for $cell"
        }
    }

    # search from a bus at 0 V, then after off-lock pulses
    new_tester zero_bus $dir $vdd $cells -ic {vcor 0}
    set codes(zero_bus) [trim::search zero_bus]
    zero_bus close
    new_tester pulses $dir $vdd $cells -offlock 6
    pulses wait_frames 6
    set codes(pulses) [trim::search pulses]
    pulses close
    if {"ramp" in $argv} {
        new_tester ramp $dir $vdd $cells -powerup ramp
        set codes(ramp) [trim::search ramp]
        ramp close
    }

    # offsets by bisection on the series source
    new_tester offsets $dir $vdd $cells
    set before [trim::offset offsets $trim::centre 0 -frames 1 -low -0.1 -high 0.1]
    set lsb [expr {3e-3*$vdd/1.2}]
    set low_end [measure offsets 0 [expr {$before + 16*$lsb}] [expr {4*$lsb}]]
    set high_end [measure offsets 31 [expr {$before - 15*$lsb}] [expr {4*$lsb}]]
    set after {}
    foreach run [lsort [array names codes]] {
        set code $codes($run)
        if {![info exists residual($code)]} {
            set residual($code) [measure offsets $code 0 $lsb]
        }
        if {$after eq "" || abs($residual($code)) > abs($after)} {
            set after $residual($code)
            set worst $code
        }
    }
    offsets close
} message]} {
    puts stderr "trim: $message"
    exit 1
}

foreach run [lsort [array names codes]] {
    puts "code_$run = $codes($run)"
}
puts "code = $worst"
puts "offset_before_mv = [millivolts $before]"
puts "offset_after_mv = [millivolts $after]"
puts "span_mv = [millivolts [expr {($low_end - $high_end)/2.0}]]"
puts "lsb_mv = [format %.3f [expr {($low_end - $high_end)/31.0*1e3}]]"
puts "reads = [expr {[zero_bus reads] + [pulses reads] + [offsets reads]}]"
