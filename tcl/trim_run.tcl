#!/usr/bin/env tclsh
# make trim: the production trim search on one corner and mismatch sample.

lassign $argv corner seed
if {$corner eq "" || ![string is integer -strict $seed] || $seed < 1} {
    puts stderr "usage: trim_run.tcl CORNER SEED"
    exit 2
}

# signoff numbers its mismatch samples from seed 1, so sample SEED is the last
# of SEED samples
if {[catch {exec signoff sim signoff/novcorr.toml trim --corner $corner --samples $seed >@ stdout 2>@ stderr} message]} {
    puts stderr "trim: signoff sim failed: $message"
    exit 1
}

set log [file join build signoff novcorr.sim.trim spec trim ${corner}_sample_$seed command.log]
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
