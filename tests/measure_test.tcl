source [file join $root tcl measure.tcl]

# CROSSING

set delays {-100 -80 -60 -40 -20 0 20 40 60 80 100}
check crossing_known {
    near [measure::crossing $delays {0 0 0 0 0 0 0 1 1 1 1}] 30 1e-9
}
check crossing_negative_side {
    near [measure::crossing $delays {0 0 1 1 1 1 1 1 1 1 1}] -70 1e-9
}
check_error crossing_late_to_early {
    measure::crossing $delays {1 1 1 1 1 0 0 0 0 0 0}
}
check_error crossing_turns_back {
    measure::crossing $delays {0 0 0 1 1 0 1 1 1 1 1}
}
check_error crossing_never_changes {
    measure::crossing $delays {0 0 0 0 0 0 0 0 0 0 0}
}
check_error crossing_always_late {
    measure::crossing $delays {1 1 1 1 1 1 1 1 1 1 1}
}
check_error crossing_length_mismatch {
    measure::crossing $delays {0 0 1}
}
check_error crossing_garbled_decision {
    measure::crossing {0 10 20} {0 y 1}
}
check crossing_undecided_resolved {
    near [measure::crossing $delays {0 0 0 0 0 0 x0 x1 1 1 1} 20] 30 1e-9
}
check crossing_undecided_within_band {
    near [measure::crossing $delays {0 0 0 x0 0 x1 1 1 1 1 1} 20] -10 1e-9
}
check_error crossing_undecided_outside_band_before {
    measure::crossing $delays {0 x0 0 0 0 0 0 1 1 1 1} 20
}
check_error crossing_undecided_outside_band_after {
    measure::crossing $delays {0 0 0 0 0 0 0 1 1 x1 1} 20
}
check_error crossing_undecided_without_band {
    measure::crossing $delays {0 0 0 x0 0 1 1 1 1 1 1}
}
check_error crossing_undecided_turns_back {
    measure::crossing $delays {0 0 0 0 x1 x0 1 1 1 1 1} 20
}
check_error crossing_unresolved_x {
    measure::crossing $delays {0 0 0 0 0 x 1 1 1 1 1} 20
}

# LOCK POINT

proc parabola {delays centre height} {
    set values {}
    foreach x $delays {
        lappend values [expr {$height - 1e-3 * ($x - $centre)**2}]
    }
    return $values
}
check lock_point_positive_peak {
    near [measure::lock_point $delays [parabola $delays 13 50.0]] 13 1e-6
}
check lock_point_negative_peak {
    set values {}
    foreach value [parabola $delays -7 50.0] {
        lappend values [expr {-$value}]
    }
    near [measure::lock_point $delays $values] -7 1e-6
}
check lock_point_scaled_delays {
    set wide {}
    foreach x $delays {
        lappend wide [expr {2 * $x}]
    }
    near [measure::lock_point $wide [parabola $wide 26 200.0]] 26 1e-6
}
check_error lock_point_peak_at_edge {
    measure::lock_point $delays [parabola $delays 150 50.0]
}
check_error lock_point_empty {
    measure::lock_point {} {}
}
check_error lock_point_garbled {
    measure::lock_point {0 1 2} {1.0 abc 1.0}
}

# WORST

check worst_negative_last {
    expr {[measure::worst {3.0 -5.0}] == -5.0}
}
check worst_negative_first {
    expr {[measure::worst {-5.0 3.0}] == -5.0}
}
check worst_positive_last {
    expr {[measure::worst {-2.0 4.0}] == 4.0}
}
check_error worst_garbled {
    measure::worst {1.0 nan?}
}

# RIPPLE PEAK

check ripple_peak_45 {
    set d 85.0
    set theta [expr {45.0 * acos(-1) / 180.0}]
    lassign [measure::ripple_peak [expr {$d * cos($theta)}] [expr {$d * sin($theta)}]] peak phase
    expr {[near $peak 85.0 1e-9] && [near $phase 45.0 1e-9]}
}
check ripple_peak_200 {
    set d 40.0
    set theta [expr {200.0 * acos(-1) / 180.0}]
    lassign [measure::ripple_peak [expr {$d * cos($theta)}] [expr {$d * sin($theta)}]] peak phase
    expr {[near $peak 40.0 1e-9] && [near $phase 200.0 1e-9]}
}
check ripple_peak_quadrature_only {
    lassign [measure::ripple_peak 0.0 -30.0] peak phase
    expr {[near $peak 30.0 1e-9] && [near $phase 270.0 1e-9]}
}
check_error ripple_peak_garbled {
    measure::ripple_peak 1.0 {}
}

# SIMULATOR RECORDS

set cases [file join $root tests cases]
check read_wrdata_two_vectors {
    set table [measure::read_wrdata [file join $cases wrdata_two_vectors.txt] 2]
    expr {[dict get $table 0] eq {1.000000e+00 1.100000e+00 1.200000e+00}
          && [lindex [dict get $table 1] 2] == 0.3
          && [lindex [dict get $table x] 1] == 1e-9}
}
check_error read_wrdata_missing {
    measure::read_wrdata [file join $cases no_such_file.txt] 1
}
check_error read_wrdata_garbled {
    measure::read_wrdata [file join $cases wrdata_garbled.txt] 2
}
check_error read_wrdata_short_line {
    measure::read_wrdata [file join $cases wrdata_short_line.txt] 2
}
check read_figure_last_wins {
    expr {[measure::read_figure "a = 1\nslope = 0.21\nslope = 0.25\n" slope] == 0.25}
}
check_error read_figure_missing {
    measure::read_figure "a = 1\n" slope
}
check_error read_figure_garbled {
    measure::read_figure "slope = 0.2x\n" slope
}

# STIMULUS

source [file join $root tcl stimulus.tcl]
check prbs7_balance {
    # one full period of PRBS7 holds 64 ones and 63 zeros
    set ones 0
    foreach bit [stimulus::prbs7 127] { incr ones $bit }
    expr {$ones == 64}
}
check prbs7_period {
    set bits [stimulus::prbs7 254]
    expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}
}
check stepped_pwl_edges {
    set text [stimulus::stepped_pwl vs s {1 -1 1} 3e-9]
    expr {[string match "*+ 8e-09 1\n+ 8.01e-09 -1*" $text]
          && [string match "*+ 1.8e-08 -1\n+ 1.801e-08 1 )" $text]}
}
check_error signs_garbled {
    stimulus::signs {1 0 2}
}

# SLOPE

check slope_known {
    near [measure::slope {-40 -20 0 20 40} {8.8 4.4 0.0 -4.4 -8.8}] -0.22 1e-12
}
check slope_with_offset {
    near [measure::slope {0 10 30} {1.0 3.0 7.0}] 0.2 1e-9
}
check slope_repeated_x {
    near [measure::slope {-20 -20 0 0 20 20} {4.0 4.8 0.0 0.2 -4.0 -4.8}] -0.22 1e-9
}
check_error slope_one_point {
    measure::slope {0} {1.0}
}
check_error slope_one_x {
    measure::slope {5 5} {1.0 2.0}
}
check_error slope_length_mismatch {
    measure::slope {0 1 2} {1.0 2.0}
}
