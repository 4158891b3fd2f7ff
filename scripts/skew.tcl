# skew bench figures: sampling instant, gain and pedestal of each channel from one run of ten slots

source [file join [file dirname [info script]] measure.tcl]

namespace eval skew {
    variable channels {0 1 2 3 4}
    # reads after the G edge, before the DN step and before its end; with G under 0.5 ns behind CK
    # both fall at the same clock phase, ahead of the next CK rising edge
    variable read_delay 4.4e-9
    variable step_delay 8.2e-9
    variable step_units 8
    variable array_units 32
}

# every sampling edge of the run, with the channel it released and the readings of that channel
proc skew::samples {table vdd} {
    variable channels
    variable read_delay
    variable step_delay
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
    set vrefp [measure::column $table vrefp]
    foreach channel $channels {
        foreach name {st rel pre dn tp tn} {
            set column($name$channel) [measure::column $table $name$channel]
        }
    }

    set result {}
    foreach edge $falls {
        set released {}
        foreach channel $channels {
            set rel $column(rel$channel)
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
        set read [expr {$edge + $read_delay}]
        set step_read [expr {$edge + $step_delay}]
        if {$step_read > $end} {
            error "channel $channel: the run ends before the step read of its edge at [format %.4g $edge] s"
        }

        # reference drivers on at both reads, the step between them
        set rel $column(rel$channel)
        set dn $column(dn$channel)
        foreach time [list $read $step_read] {
            if {[measure::value_at $times $rel $time] < $half} {
                error "channel $channel: REL is clear at the read at [format %.4g $time] s"
            }
        }
        if {[measure::value_at $times $dn $edge] > $half || [measure::value_at $times $dn $read] > $half} {
            error "channel $channel: DN_N3 is high at its edge or first read"
        }
        if {[measure::value_at $times $dn $step_read] < $half} {
            error "channel $channel: DN_N3 is low at the step read"
        }

        set st $column(st$channel)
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
        set tp $column(tp$channel)
        set tn $column(tn$channel)
        foreach time $times st_value $st p $tp n $tn {
            if {$time > $st_fall + 0.3e-9 && $time < $edge + 2.5e-9} {
                set st_high [expr {max($st_high, $st_value)}]
            }
            if {$time >= $edge && $time <= $read} {
                set top_low [expr {min($top_low, $p, $n)}]
            }
        }

        set pre_falls {}
        foreach fall [measure::crossings $times $column(pre$channel) $half fall] {
            if {$fall < $edge && $fall > $edge - 10e-9} {
                lappend pre_falls $fall
            }
        }
        if {[llength $pre_falls] != 1} {
            error "channel $channel: no single S_TP release before its edge"
        }

        set p [measure::value_at $times $tp $read]
        set n [measure::value_at $times $tn $read]
        lappend result [dict create \
            channel $channel \
            edge $edge \
            top [expr {$n - $p}] \
            top_common [expr {($n + $p) / 2.0}] \
            stepped [expr {[measure::value_at $times $tn $step_read] - [measure::value_at $times $tp $step_read]}] \
            vref [measure::value_at $times $vrefp $read] \
            step_vref [measure::value_at $times $vrefp $step_read] \
            input [measure::value_at $times $differential $edge] \
            input_common [measure::value_at $times $common $edge] \
            slope [expr {([measure::value_at $times $differential [expr {$edge + 0.5e-9}]] - [measure::value_at $times $differential [expr {$edge - 0.5e-9}]]) / 1e-9}] \
            st_delay [expr {$st_fall - $edge}] \
            reclose_margin [expr {[lindex $reclose 0] - $st_fall}] \
            st_high $st_high \
            top_low $top_low \
            stp_lead [expr {$edge - [lindex $pre_falls 0]}] \
            rel_before $rel_before]
    }
    return $result
}

# top-plate gain of one sample: one LSB on the top plates is the step over 8 units, and full
# scale is 32 LSB of VREFP at the moment of the step read
proc skew::gain {sample} {
    variable step_units
    variable array_units
    set lsb [expr {([dict get $sample top] - [dict get $sample stepped]) / double($step_units)}]
    set gain [expr {$lsb * $array_units / [dict get $sample step_vref]}]
    if {!($gain > 0.25 && $gain <= 1.0)} {
        error "channel [dict get $sample channel]: top-plate gain [format %.4g $gain] from the DAC step is outside 0.25 to 1"
    }
    return $gain
}

proc skew::figures {table vdd} {
    variable channels
    set samples [samples $table $vdd]

    set instants_ps {}
    set pedestals {}
    foreach channel $channels {
        set own {}
        foreach sample $samples {
            if {[dict get $sample channel] == $channel} {
                lappend own $sample
            }
        }
        if {[llength $own] != 2} {
            error "channel $channel sampled [llength $own] times, not twice"
        }
        lassign $own up down
        if {!([dict get $up slope] > 0 && [dict get $down slope] < 0)} {
            error "channel $channel: the input must rise at its first edge and fall at its second"
        }

        # top / gain = input(edge + instant) + offset / gain, the input linear near each edge
        set read {}
        set ped {}
        foreach sample $own {
            set gain [gain $sample]
            lappend read [expr {[dict get $sample top] / $gain}]
            lappend ped [expr {$gain * ([dict get $sample vref] - [dict get $sample input_common]) - [dict get $sample top_common]}]
        }
        lassign $read up_read down_read
        set instant [expr {(($up_read - $down_read) - ([dict get $up input] - [dict get $down input])) / ([dict get $up slope] - [dict get $down slope])}]
        lappend instants_ps [expr {$instant * 1e12}]
        lappend pedestals [expr {([lindex $ped 0] + [lindex $ped 1]) / 2.0}]
    }

    set st_delays {}
    set margins {}
    set stp_leads {}
    set st_high 0.0
    set top_low 1e9
    set rel_before 0.0
    foreach sample $samples {
        lappend st_delays [dict get $sample st_delay]
        lappend margins [dict get $sample reclose_margin]
        lappend stp_leads [dict get $sample stp_lead]
        set st_high [expr {max($st_high, [dict get $sample st_high])}]
        set top_low [expr {min($top_low, [dict get $sample top_low])}]
        if {abs([dict get $sample rel_before]) > abs($rel_before)} {
            set rel_before [dict get $sample rel_before]
        }
    }

    set times [measure::column $table time]
    set falls [measure::crossings $times [measure::column $table g] [expr {$vdd / 2.0}] fall]
    set pulses_max 0
    foreach edge $falls {
        set count 0
        foreach other $falls {
            if {$other >= $edge && $other < $edge + 9e-9} {
                incr count
            }
        }
        set pulses_max [expr {max($pulses_max, $count)}]
    }
    set star_low 1e9
    foreach p [measure::column $table vsgp] n [measure::column $table vsgn] {
        set star_low [expr {min($star_low, $p, $n)}]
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
    variable channels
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
    set table [measure::read_table [file join $folder skew.txt]]
    dict for {name value} [figures $table $::env(SIGNOFF_VDD)] {
        if {$name eq "instants_ps"} {
            foreach channel $channels instant $value {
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
