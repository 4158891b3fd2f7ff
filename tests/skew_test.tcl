source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts skew.tcl]

# five channels sampling at 20, 30 .. 60 ns; each samples delay ps after the G edge and adds
# gain and offset on its top plates; direction is 1 (rising ramp), -1 (falling) or 0 (flat)
proc skew_table {direction delays {offsets {0 0 0 0 0}} {gains {0.77 0.77 0.77 0.77 0.77}}} {
    set vdd 1.2
    set slope 1e8
    set edges {20e-9 30e-9 40e-9 50e-9 60e-9}
    set names {time g vsgp vsgn srcp srcn vrefp}
    foreach channel {0 1 2 3 4} {
        lappend names st$channel rel$channel pre$channel tp$channel tn$channel
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    for {set step 0} {$step <= 3400} {incr step} {
        set t [expr {$step * 20e-12}]
        set slot [expr {int(floor(($t - 15e-9) / 10e-9))}]
        if {$direction == 0} {
            set input 0.25
        } else {
            set centre [expr {20e-9 + max(0, min(4, $slot)) * 10e-9}]
            set input [expr {$direction * $slope * ($t - $centre)}]
        }
        set g $vdd
        foreach edge $edges {
            if {$t >= $edge && $t < $edge + 0.8e-9} {
                set g 0.0
            }
        }
        dict lappend table time $t
        dict lappend table g $g
        dict lappend table vsgp [expr {$g == 0.0 ? -0.03 : 0.0}]
        dict lappend table vsgn 0.0
        dict lappend table srcp [expr {0.6 + $input / 2}]
        dict lappend table srcn [expr {0.6 - $input / 2}]
        dict lappend table vrefp 1.0

        foreach channel {0 1 2 3 4} edge $edges delay $delays offset $offsets gain $gains {
            set st [expr {($t >= $edge - 7.5e-9 && $t < $edge + 0.08e-9) ? $vdd : 0.0}]
            set rel [expr {($t >= $edge + 0.13e-9 && $t < $edge + 5e-9) ? $vdd : 0.0}]
            set pre [expr {($t < $edge - 10e-9 || $t >= $edge - 5e-9) ? 0.0 : $vdd}]
            if {$t < $edge - 10e-9} {
                set pre $vdd
            }
            set tp 0.0
            set tn 0.0
            if {$t >= $edge + 3e-9} {
                if {$direction == 0} {
                    set sampled 0.25
                } else {
                    set sampled [expr {$direction * $slope * $delay * 1e-12}]
                }
                set difference [expr {$gain * $sampled + $offset}]
                set common [expr {$gain * (1.0 - 0.6) - 0.01}]
                set tn [expr {$common + $difference / 2}]
                set tp [expr {$common - $difference / 2}]
            }
            dict lappend table st$channel $st
            dict lappend table rel$channel $rel
            dict lappend table pre$channel $pre
            dict lappend table tp$channel $tp
            dict lappend table tn$channel $tn
        }
    }
    return $table
}

proc skew_tables {delays args} {
    return [dict create \
        up [skew_table 1 $delays {*}$args] \
        down [skew_table -1 $delays {*}$args] \
        flat [skew_table 0 $delays {*}$args]]
}

test skew_known_spread {
    set figures [skew::figures [skew_tables {20 21 22 23 25}] 1.2]
    check_close [dict get $figures spread_ps] 5.0 0.05
    # the table steps G low in one 20 ps row, so its crossing sits 10 ps before the edge
    check_close [lindex [dict get $figures instants_ps] 4] 35.0 0.05
    check_close [dict get $figures st_delay_min_ps] 80.0 25.0
    check_close [dict get $figures star_min_v] -0.03 1e-9
    check_equal [dict get $figures g_pulses_max] 1
    check_close [dict get $figures stp_lead_min_ns] 5.0 0.05
}

test skew_latest_channel_either_end {
    set first [skew::figures [skew_tables {30 20 20 20 20}] 1.2]
    set last [skew::figures [skew_tables {20 20 20 20 30}] 1.2]
    check_close [dict get $first spread_ps] 10.0 0.05
    check_close [dict get $last spread_ps] 10.0 0.05
}

test skew_offset_cancels {
    set figures [skew::figures [skew_tables {20 21 22 23 25} {0.005 -0.003 0 0.002 -0.004}] 1.2]
    check_close [dict get $figures spread_ps] 5.0 0.05
}

test skew_gain_divides_out {
    set figures [skew::figures [skew_tables {20 21 22 23 25} {0 0 0 0 0} {0.70 0.75 0.80 0.85 0.77}] 1.2]
    check_close [dict get $figures spread_ps] 5.0 0.05
}

test skew_pedestal_from_flat_run {
    set figures [skew::figures [skew_tables {20 20 20 20 20}] 1.2]
    check_close [dict get $figures pedestal_mv] 10.0 0.5
}

test skew_swapped_runs_fail {
    set tables [skew_tables {20 21 22 23 25}]
    set swapped [dict create up [dict get $tables down] down [dict get $tables up] flat [dict get $tables flat]]
    check_error {skew::figures $swapped 1.2} "must rise"
}

test skew_missing_run_fails {
    set tables [skew_tables {20 21 22 23 25}]
    dict unset tables flat
    check_error {skew::figures $tables 1.2} "no flat run"
}

test skew_missing_channel_fails {
    set tables [skew_tables {20 21 22 23 25}]
    set up [dict get $tables up]
    dict set up rel3 [lrepeat [llength [dict get $up rel3]] 0.0]
    dict set tables up $up
    check_error {skew::figures $tables 1.2} "channel 3"
}
