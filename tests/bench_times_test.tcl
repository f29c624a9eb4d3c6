source [file join $root tcl bench_times.tcl]

# run folders with known start and end times
proc make_run {folder log start end} {
    file mkdir $folder
    foreach {name time} [list $log.cmd $start $log $end] {
        set channel [open [file join $folder $name] w]
        close $channel
        file mtime [file join $folder $name] $time
    }
}
set spec [file join [pwd] build tests bench_times spec]
file delete -force $spec
make_run [file join $spec dt tt] command.log 1000 1600
make_run [file join $spec dt ss_cold] command.log 1000 1900
make_run [file join $spec sim tt] run.log 2000 2420

check bench_times_known {
    expr {[bench_times::collect $spec] eq {{dt 2 1500 900} {sim 1 420 420}}}
}
check bench_times_shorter_run_added {
    make_run [file join $spec dt ff_hot] command.log 1000 1100
    expr {[lindex [bench_times::collect $spec] 0] eq {dt 3 1600 900}}
}
check_error bench_times_missing_folder {
    bench_times::collect [file join $spec no_such]
}
check_error bench_times_run_without_log {
    file mkdir [file join $spec ber tt_gain_0]
    bench_times::collect $spec
}
check_error bench_times_end_before_start {
    file delete -force [file join $spec ber]
    make_run [file join $spec trim tt_sample_1] command.log 3000 2000
    bench_times::collect $spec
}
file delete -force $spec
