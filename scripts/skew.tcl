# skew bench figures: sampling instants of five channels from rising, falling and flat inputs

source [file join [file dirname [info script]] measure.tcl]

namespace eval skew {
    variable channels {0 1 2 3 4}
    variable read_delay 4e-9
    variable low_window 4e-9
    variable runs {up down flat}
}

# one run: sampling edges by channel, with what the figures need
proc skew::edges {table vdd} {
    variable channels
    variable read_delay
    variable low_window
    set half [expr {$vdd / 2.0}]
    set times [measure::column $table time]
    set g [measure::column $table g]
    set falls [measure::crossings $times $g $half fall]
    set rises [measure::crossings $times $g $half rise]
    set end [lindex $times end]

    set differential {}
    set common {}
    foreach p [measure::column $table srcp] n [measure::column $table srcn] {
        lappend differential [expr {$p - $n}]
        lappend common [expr {($p + $n) / 2.0}]
    }

    set result [dict create]
    foreach edge $falls {
        if {$edge + $read_delay > $end} continue
        set released {}
        foreach channel $channels {
            set rel [measure::column $table rel$channel]
            foreach rise [measure::crossings $times $rel $half rise] {
                if {$rise > $edge - 1e-9 && $rise < $edge + 0.5e-9} {
                    lappend released [list $channel [measure::value_at $times $rel [expr {$edge - 0.05e-9}]]]
                }
            }
        }
        if {[llength $released] == 0} continue
        if {[llength $released] > 1} {
            error "edge at [format %.4g $edge] s released [llength $released] channels"
        }
        lassign [lindex $released 0] channel rel_before
        if {[dict exists $result $channel]} {
            error "channel $channel sampled twice in one run"
        }

        set st [measure::column $table st$channel]
        set st_falls {}
        foreach fall [measure::crossings $times $st $half fall] {
            if {$fall > $edge - 0.5e-9 && $fall < $edge + 1e-9} {
                lappend st_falls $fall
            }
        }
        if {[llength $st_falls] != 1} {
            error "channel $channel: [llength $st_falls] S_T gate falls at its edge"
        }
        set st_fall [lindex $st_falls 0]
        set reclose {}
        foreach rise $rises {
            if {$rise > $edge && $rise < $edge + 3e-9} {
                lappend reclose $rise
            }
        }
        if {[llength $reclose] != 1} {
            error "channel $channel: no single G rise after its edge"
        }

        set st_high 0.0
        set top_low 1e9
        set tp [measure::column $table tp$channel]
        set tn [measure::column $table tn$channel]
        foreach time $times st_value $st p $tp n $tn {
            if {$time > $st_fall + 0.3e-9 && $time < $edge + 2.5e-9} {
                set st_high [expr {max($st_high, $st_value)}]
            }
            if {$time >= $edge && $time <= $edge + $low_window} {
                set top_low [expr {min($top_low, $p, $n)}]
            }
        }

        set pre_falls {}
        foreach fall [measure::crossings $times [measure::column $table pre$channel] $half fall] {
            if {$fall < $edge && $fall > $edge - 10e-9} {
                lappend pre_falls $fall
            }
        }
        if {[llength $pre_falls] != 1} {
            error "channel $channel: no single S_TP release before its edge"
        }

        set read [expr {$edge + $read_delay}]
        dict set result $channel [dict create \
            edge $edge \
            top [expr {[measure::value_at $times $tn $read] - [measure::value_at $times $tp $read]}] \
            top_common [expr {([measure::value_at $times $tn $read] + [measure::value_at $times $tp $read]) / 2.0}] \
            input [measure::value_at $times $differential $edge] \
            input_common [measure::value_at $times $common $edge] \
            slope [expr {([measure::value_at $times $differential [expr {$edge + 0.5e-9}]] - [measure::value_at $times $differential [expr {$edge - 0.5e-9}]]) / 1e-9}] \
            vref [measure::value_at $times [measure::column $table vrefp] $read] \
            st_delay [expr {$st_fall - $edge}] \
            reclose_margin [expr {[lindex $reclose 0] - $st_fall}] \
            st_high $st_high \
            top_low $top_low \
            stp_lead [expr {$edge - [lindex $pre_falls 0]}] \
            rel_before $rel_before]
    }

    set most 0
    foreach edge $falls {
        set count 0
        foreach other $falls {
            if {$other >= $edge && $other < $edge + 9e-9} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    set star_low 1e9
    foreach p [measure::column $table vsgp] n [measure::column $table vsgn] {
        set star_low [expr {min($star_low, $p, $n)}]
    }
    return [dict create channels $result pulses_max $most star_low $star_low]
}

# tables: dict of run name (up, down, flat) to waveform table
proc skew::figures {tables vdd} {
    variable channels
    variable runs
    set per_run [dict create]
    foreach run $runs {
        if {![dict exists $tables $run]} {
            error "no $run run"
        }
        dict set per_run $run [edges [dict get $tables $run] $vdd]
    }

    set instants {}
    set pedestals {}
    set st_delays {}
    set margins {}
    set st_high 0.0
    set top_low 1e9
    set stp_leads {}
    set rel_before 0.0
    set pulses_max 0
    set star_low 1e9
    foreach run $runs {
        set data [dict get $per_run $run]
        set pulses_max [expr {max($pulses_max, [dict get $data pulses_max])}]
        set star_low [expr {min($star_low, [dict get $data star_low])}]
    }

    foreach channel $channels {
        foreach run $runs {
            if {![dict exists [dict get $per_run $run] channels $channel]} {
                error "channel $channel did not sample in the $run run"
            }
            set $run [dict get $per_run $run channels $channel]
        }
        set up_slope [dict get $up slope]
        set down_slope [dict get $down slope]
        if {!($up_slope > 0 && $down_slope < 0)} {
            error "channel $channel: the up run must rise and the down run fall at the edge"
        }

        # top = gain * input(edge + delay) + offset, with input linear near the edge
        set denominator [expr {[dict get $up input] + [dict get $down input] - 2 * [dict get $flat input]}]
        if {abs($denominator) < 1e-3} {
            error "channel $channel: the flat run does not differ from the ramps"
        }
        set gain [expr {([dict get $up top] + [dict get $down top] - 2 * [dict get $flat top]) / $denominator}]
        if {$gain <= 0} {
            error "channel $channel: top-plate gain $gain is not positive"
        }
        set delay [expr {(([dict get $up top] - [dict get $down top]) / $gain - ([dict get $up input] - [dict get $down input])) / ($up_slope - $down_slope)}]
        lappend instants $delay

        lappend pedestals [expr {$gain * ([dict get $flat vref] - [dict get $flat input_common]) - [dict get $flat top_common]}]

        foreach run $runs {
            set data [set $run]
            lappend st_delays [dict get $data st_delay]
            lappend margins [dict get $data reclose_margin]
            set st_high [expr {max($st_high, [dict get $data st_high])}]
            set top_low [expr {min($top_low, [dict get $data top_low])}]
            lappend stp_leads [dict get $data stp_lead]
            set rel_before [expr {max($rel_before, [dict get $data rel_before])}]
        }
    }

    set instants_ps {}
    foreach delay $instants {
        lappend instants_ps [expr {$delay * 1e12}]
    }
    return [dict create \
        spread_ps [expr {[tcl::mathfunc::max {*}$instants_ps] - [tcl::mathfunc::min {*}$instants_ps]}] \
        instants_ps $instants_ps \
        st_delay_min_ps [expr {[tcl::mathfunc::min {*}$st_delays] * 1e12}] \
        reclose_margin_min_ps [expr {[tcl::mathfunc::min {*}$margins] * 1e12}] \
        star_min_v $star_low \
        top_min_v $top_low \
        pedestal_mv [expr {[measure::max_abs $pedestals] * 1e3}] \
        g_pulses_max $pulses_max \
        st_reclose_v $st_high \
        stp_lead_min_ns [expr {[tcl::mathfunc::min {*}$stp_leads] * 1e9}] \
        rel_early_v $rel_before]
}

proc skew::main {arguments} {
    variable runs
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "usage: skew.tcl ?folder?"
    }
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set tables [dict create]
    foreach run $runs {
        dict set tables $run [measure::read_table [file join $folder skew_$run.txt]]
    }
    set figures [figures $tables $::env(SIGNOFF_VDD)]
    dict for {name value} $figures {
        if {$name eq "instants_ps"} {
            foreach channel {0 1 2 3 4} instant $value {
                puts "instant${channel}_ps = $instant"
            }
        } else {
            puts "$name = $value"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {skew::main $::argv} message]} {
        puts stderr "skew.tcl: $message"
        exit 1
    }
}
