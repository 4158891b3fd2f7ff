source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc write_case {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test crossings_rise_and_fall_apart {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    check_equal [measure::crossings $times $values 0.5 rise] 1.5
    check_equal [measure::crossings $times $values 0.5 fall] 3.5
}

test crossings_level_interpolated {
    check_close [measure::crossings {0 1} {0 2} 0.5 rise] 0.25 1e-12
    check_equal [measure::crossings {0 1} {0 2} 0.5 fall] {}
}

test crossings_bad_direction_fails {
    check_error {measure::crossings {0 1} {0 1} 0.5 up} "direction"
}

test value_at_interpolates {
    check_close [measure::value_at {0 1 3} {0 10 -10} 2.0] 0.0 1e-12
    check_close [measure::value_at {0 1 3} {0 10 -10} 0.5] 5.0 1e-12
}

test value_at_outside_fails {
    check_error {measure::value_at {0 1} {0 1} 2} "outside"
}

test fit_line_known_slope_and_sign {
    lassign [measure::fit_line {0 1 2 3} {1 -1 -3 -5}] slope intercept
    check_close $slope -2.0 1e-12
    check_close $intercept 1.0 1e-12
}

test max_abs_either_sign {
    check_close [measure::max_abs {1 -3 2}] 3.0 1e-12
    check_close [measure::max_abs {-1 3 -2}] 3.0 1e-12
}

test read_table_columns {
    set path [write_case " time v(a) v(B)\n 0 1 2\n 1e-9 3 4\n"]
    set table [measure::read_table $path]
    file delete $path
    check_equal [measure::column $table v(b)] {2 4}
    check_equal [measure::column $table time] {0 1e-9}
}

test read_table_missing_file_fails {
    check_error {measure::read_table /nonexistent/nesta/table.txt} "no waveform table"
}

test read_table_garbled_row_fails {
    set path [write_case " time v(a)\n 0 1\n 1e-9 x\n"]
    set failed [catch {measure::read_table $path} message]
    file delete $path
    check_equal $failed 1
    check_equal [string match *number* $message] 1
}

test read_table_short_row_fails {
    set path [write_case " time v(a)\n 0 1\n 1e-9\n"]
    set failed [catch {measure::read_table $path} message]
    file delete $path
    check_equal $failed 1
}

test read_table_without_header_fails {
    set path [write_case " 0 1\n 1e-9 2\n"]
    set failed [catch {measure::read_table $path} message]
    file delete $path
    check_equal $failed 1
}
