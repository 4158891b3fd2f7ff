source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts extract.tcl]

# ramp records of one channel with known instant, offset and weights; the gain follows from the
# weights as in the array, 15 of 32 units measured against VREFP
proc extract_case {channel tau offset wp wn {vref 1.0}} {
    set total 0.0
    foreach p $wp n $wn {
        set total [expr {$total + ($p + $n) / 2.0}]
    }
    set gain [expr {$total * 32.0 / 15.0 / $vref}]
    set x [expr {0.1e9 * $tau}]

    # rising: sample above the MSB threshold, then 1 0 0 0
    set y0 [expr {$gain * $x + $offset}]
    set y1 [expr {$y0 - [lindex $wn 0]}]
    set y2 [expr {$y1 + [lindex $wp 1]}]
    set y3 [expr {$y2 + [lindex $wp 2]}]
    set y4 [expr {$y3 + [lindex $wp 3]}]
    set rising "ramp $channel 0 $y0 $y1 $y2 $y3 $y4 $vref 0.38 0.1"

    # falling: 0 1 1 1
    set y0 [expr {-$gain * $x + $offset}]
    set y1 [expr {$y0 + [lindex $wp 0]}]
    set y2 [expr {$y1 - [lindex $wn 1]}]
    set y3 [expr {$y2 - [lindex $wn 2]}]
    set y4 [expr {$y3 - [lindex $wn 3]}]
    set falling "ramp $channel 1 $y0 $y1 $y2 $y3 $y4 $vref 0.36 0.12"
    return [list $rising $falling $gain]
}

proc extract_ramps {lines} {
    return [extract::channel_ramps [extract::records [join $lines \n] ramp 10]]
}

set extract_wp {0.19 0.096 0.047 0.024}
set extract_wn {0.188 0.094 0.048 0.0235}

test extract_ramp_known_channel {
    lassign [extract_case 2 250e-12 0.003 $::extract_wp $::extract_wn] rising falling gain
    set channels [extract_ramps [list $rising $falling]]
    check_close [dict get $channels 2 tau] 250e-12 1e-16
    check_close [dict get $channels 2 offset] 0.003 1e-12
    check_close [dict get $channels 2 gain] $gain 1e-12
    foreach bit {3 2 1 0} p $::extract_wp n $::extract_wn {
        check_close [dict get $channels 2 wp$bit] $p 1e-12
        check_close [dict get $channels 2 wn$bit] $n 1e-12
    }
    check_equal [dict get $channels 2 weights_borrowed] 0
    check_close [dict get $channels 2 cm_first] 0.37 1e-12
}

# a VREFP of 0.98 V gives the same weights a 2% higher gain
test extract_ramp_gain_follows_vref {
    lassign [extract_case 0 200e-12 0.0 $::extract_wp $::extract_wn 0.98] rising falling gain
    set channels [extract_ramps [list $rising $falling]]
    check_close [dict get $channels 0 gain] $gain 1e-12
    lassign [extract_case 0 200e-12 0.0 $::extract_wp $::extract_wn 1.0] - - nominal
    check_close [expr {$gain / $nominal}] [expr {1 / 0.98}] 1e-9
}

test extract_ramp_channels_either_order {
    lassign [extract_case 0 310e-12 -0.004 $::extract_wp $::extract_wn] r0 f0
    lassign [extract_case 1 190e-12 0.006 $::extract_wn $::extract_wp] r1 f1
    foreach lines [list [list $r0 $f0 $r1 $f1] [list $f1 $r1 $f0 $r0]] {
        set channels [extract_ramps $lines]
        check_close [dict get $channels 0 tau] 310e-12 1e-16
        check_close [dict get $channels 1 tau] 190e-12 1e-16
        check_close [dict get $channels 0 offset] -0.004 1e-12
        check_close [dict get $channels 1 offset] 0.006 1e-12
        check_close [dict get $channels 1 wp3] 0.188 1e-12
    }
}

# a late instant reads high on the rising ramp and low on the falling one, never the reverse
test extract_ramp_sign_of_instant {
    lassign [extract_case 0 -40e-12 0.0 $::extract_wp $::extract_wn] rising falling
    set channels [extract_ramps [list $rising $falling]]
    check_close [dict get $channels 0 tau] -40e-12 1e-16
}

test extract_ramp_borrows_a_missing_side {
    lassign [extract_case 0 250e-12 0.0 $::extract_wp $::extract_wn] rising
    set falling [string map {"ramp 0 0" "ramp 0 1"} $rising]
    set channels [extract_ramps [list $rising $falling]]
    check_equal [dict get $channels 0 weights_borrowed] 4
    check_close [dict get $channels 0 wp3] [lindex $::extract_wn 0] 1e-12
}

# a level conversion's steps join the ramps' in each weight's mean: the path 1 1 0 1 steps the N
# array for bits 3, 2 and 0 and the P array for bit 1
test extract_level_steps_join_the_mean {
    lassign [extract_case 1 250e-12 0.0 $::extract_wp $::extract_wn] rising falling
    set steps {0.194 0.090 0.045 0.0245}
    set y0 0.21
    set y1 [expr {$y0 - [lindex $steps 0]}]
    set y2 [expr {$y1 - [lindex $steps 1]}]
    set y3 [expr {$y2 + [lindex $steps 2]}]
    set y4 [expr {$y3 - [lindex $steps 3]}]
    set channels [extract::channel_ramps [extract::records [join [list $rising $falling] \n] ramp 10] \
        [extract::records "level 1 $y0 $y1 $y2 $y3 $y4" level 6]]
    check_close [dict get $channels 1 wn3] [expr {([lindex $::extract_wn 0] + 0.194) / 2}] 1e-12
    check_close [dict get $channels 1 wn2] [expr {([lindex $::extract_wn 1] + 0.090) / 2}] 1e-12
    check_close [dict get $channels 1 wp1] [expr {([lindex $::extract_wp 2] + 0.045) / 2}] 1e-12
    check_close [dict get $channels 1 wn0] [expr {([lindex $::extract_wn 3] + 0.0245) / 2}] 1e-12
    check_close [dict get $channels 1 wp3] [lindex $::extract_wp 0] 1e-12
    check_equal [dict get $channels 1 weights_borrowed] 0
}

test extract_level_without_ramps_fails {
    check_error {extract::channel_ramps {} [extract::records "level 2 0.2 0.01 -0.08 -0.03 -0.01" level 6]} \
        "no rising ramp"
}

test extract_ramp_without_falling_fails {
    lassign [extract_case 0 250e-12 0.0 $::extract_wp $::extract_wn] rising
    check_error {extract_ramps [list $rising]} "no falling ramp"
}

test extract_garbled_record_fails {
    check_error {extract::records "ramp 0 0 0.1 0.2 x 0.3 0.4 1.0 0.3 0.1" ramp 10} "not a number"
    check_error {extract::records "ramp 0 0 0.1 0.2" ramp 10} "10 values"
}

proc extract_search {threshold levels {vdd 1.2}} {
    set lines {}
    foreach y $levels {
        lappend lines "search 1 0 [expr {$y / 0.75}] $y [expr {$y > $threshold ? $vdd : 0.0}]"
    }
    return [extract::records [join $lines \n] search 5]
}

test extract_threshold_between_reads {
    set found [extract::thresholds [extract_search 0.0031 {0.0 0.012 0.006 0.003 0.0045}] 1.2]
    check_close [dict get $found 1 cfirst] 0.00375 1e-12
    check_close [dict get $found 1 cfirst_bracket] 0.0015 1e-12
    set found [extract::thresholds [extract_search -0.0031 {0.0 -0.012 -0.006 -0.003 -0.0045}] 1.2]
    check_close [dict get $found 1 cfirst] -0.00375 1e-12
}

test extract_threshold_kinds_apart {
    set lines {
        "search 3 0 0 0.001 1.2" "search 3 0 0 -0.001 0"
        "search 3 1 0 0.005 0" "search 3 1 0 0.007 1.2"
    }
    set found [extract::thresholds [extract::records [join $lines \n] search 5] 1.2]
    check_close [dict get $found 3 cfirst] 0.0 1e-12
    check_close [dict get $found 3 clast] 0.006 1e-12
}

test extract_threshold_one_sided_fails {
    check_error {extract::thresholds [extract_search 0.1 {0.0 0.012 0.006}] 1.2} "same way"
}

test extract_threshold_not_monotonic_fails {
    set lines {"search 0 1 0 0.001 1.2" "search 0 1 0 0.0045 0" "search 0 1 0 0.0002 0"}
    check_error {extract::thresholds [extract::records [join $lines \n] search 5] 1.2} "not monotonic"
}

# a high decision 0.6 mV below a low one, as the settling plates can give, takes the middle
test extract_threshold_small_overlap {
    set lines {"search 2 1 0 -0.00024 1.2" "search 2 1 0 0.00039 0" "search 2 1 0 -0.003 0" "search 2 1 0 0.004 1.2"}
    set found [extract::thresholds [extract::records [join $lines \n] search 5] 1.2]
    check_close [dict get $found 2 clast] 0.000075 1e-12
    check_close [dict get $found 2 clast_bracket] 0.00063 1e-12
}

test extract_noise_larger_end {
    set text "noise_gain_first 4.0\nnoise_output_first 0.002\nnoise_gain_last 2.0\nnoise_output_last 0.0016\n"
    check_close [extract::noise $text] 0.0008 1e-12
    set text "noise_gain_first 2.0\nnoise_output_first 0.0016\nnoise_gain_last 4.0\nnoise_output_last 0.002\n"
    check_close [extract::noise $text] 0.0008 1e-12
}

test extract_noise_missing_fails {
    check_error {extract::noise "noise_gain_first 4.0\nnoise_output_first 0.002\n"} "last decision"
}

test extract_parameters_names {
    lassign [extract_case 0 250e-12 0.001 $::extract_wp $::extract_wn] rising falling
    set lines [list $rising $falling "search 0 0 0 0.001 1.2" "search 0 0 0 -0.001 0" \
        "search 0 1 0 0.003 1.2" "search 0 1 0 0.001 0"]
    lassign [extract::parameters [join $lines \n] 1.2] parameters
    check_equal [lsort [dict keys $parameters]] [lsort {tau0 gain0 offset0 cfirst0 clast0
        wp0_3 wp0_2 wp0_1 wp0_0 wn0_3 wn0_2 wn0_1 wn0_0}]
    check_close [dict get $parameters clast0] 0.002 1e-12
}

test extract_parameters_without_search_fails {
    lassign [extract_case 0 250e-12 0.001 $::extract_wp $::extract_wn] rising falling
    check_error {extract::parameters [join [list $rising $falling] \n] 1.2} "no threshold search"
}

test extract_missing_deck_fails {
    check_error {extract::expand /nonexistent/model.sp} "no deck"
}
