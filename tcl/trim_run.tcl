#!/usr/bin/env tclsh
# make trim: the production trim search on one corner and mismatch sample.

lassign $argv corner seed
if {$corner eq "" || ![string is integer -strict $seed] || $seed < 1} {
    puts stderr "usage: trim_run.tcl CORNER SEED"
    exit 2
}

# signoff numbers its mismatch samples from seed 1 and runs two at least, so
# sample SEED is the last of max(SEED, 2)
set samples [expr {max($seed, 2)}]
set log [file join build signoff novcorr.sim.trim spec trim ${corner}_sample_$seed command.log]
file delete -force [file dirname $log]

# signoff sim also exits non-zero when a sample misses a row, so the sample's
# own record decides
catch {exec signoff sim signoff/novcorr.toml trim --corner $corner --samples $samples >@ stdout 2>@ stderr}

if {![file exists $log]} {
    puts stderr "trim: no record of sample $seed at $corner ($log)"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel

set wanted {code offset_before_mv offset_after_mv span_mv lsb_mv}
foreach name $wanted {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        puts stderr "trim: $name missing from $log"
        exit 1
    }
    puts "$corner seed $seed: $name = $value"
}
