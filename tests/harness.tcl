# Small test harness: each check counts once, run.tcl prints the total.

namespace eval harness {
    variable passed 0
    variable failed 0
    variable failures {}
}

# check NAME SCRIPT: passes when SCRIPT returns true without error
proc check {name script} {
    if {[catch {uplevel 1 $script} result]} {
        harness::fail $name "error: $result"
    } elseif {[string is true -strict $result]} {
        incr harness::passed
        puts "ok   $name"
    } else {
        harness::fail $name "returned $result"
    }
}

# check_error NAME SCRIPT: passes when SCRIPT raises an error
proc check_error {name script} {
    if {[catch {uplevel 1 $script} result]} {
        incr harness::passed
        puts "ok   $name (error: [lindex [split $result \n] 0])"
    } else {
        harness::fail $name "no error, returned $result"
    }
}

# near A B TOL: |A - B| <= TOL
proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

proc harness::fail {name why} {
    variable failed
    variable failures
    incr failed
    lappend failures $name
    puts "FAIL $name: $why"
}
