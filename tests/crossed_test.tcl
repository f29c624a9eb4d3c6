source [file join $root tcl crossed.tcl]

check crossed_grid_known {
    lassign [crossed::read_values [file join $root tests cases crossed_values.csv]] grid corners
    expr {$corners eq {ss_hot ff_cold} && [dict get $grid "startup (us)" ff_cold] eq {2.1}
        && [dict get $grid "startup (us)" ss_hot] eq {3.2}
        && [dict get $grid "vga_gain_error gain=3.0 (dB)" ss_hot] eq {0.5}}
}
check crossed_table_marks_missing {
    lassign [crossed::read_values [file join $root tests cases crossed_values.csv]] grid corners
    set text [crossed::table $grid $corners]
    expr {[string match "*| vga_gain_error gain=3.0 (dB) | 0.5 | no value |*" $text]
        && [string match "*| startup (us) | 3.2 | 2.1 |*" $text]}
}
check crossed_many_values_least_to_greatest {
    # the least step comes second in one corner and last in the other
    lassign [crossed::read_values [file join $root tests cases crossed_steps.csv]] grid corners
    set text [crossed::table $grid $corners]
    string match "*| trim_step (mV) | 2.599..2.8 | 3.27..3.36 |*" $text
}
check crossed_cell_single {
    expr {[crossed::cell {2.5}] eq "2.5" && [crossed::cell {2.5 2.5}] eq "2.5"}
}
check_error crossed_garbled_value {
    crossed::read_values [file join $root tests cases crossed_garbled.csv]
}
check_error crossed_missing_file {
    crossed::read_values [file join $root tests cases none.csv]
}
