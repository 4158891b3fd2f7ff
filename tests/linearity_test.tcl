source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts linearity.tcl]

# codes of a uniform ramp from -0.55 to 0.55 V; thresholds maps a code to its own lower threshold in LSB
proc linearity_ramp {{thresholds {}} {count 20000}} {
    set levels {}
    for {set code 1} {$code <= 31} {incr code} {
        set level [expr {$code - 16.0}]
        if {[dict exists $thresholds $code]} {
            set level [dict get $thresholds $code]
        }
        lappend levels $level
    }
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {(-0.55 + 1.1 * $index / ($count - 1)) * 32}]
        set code 0
        foreach level $levels {
            if {$x > $level} {
                incr code
            }
        }
        lappend codes $code
    }
    return $codes
}

proc linearity_others_near_zero {values skip tolerance} {
    set code 1
    foreach value $values {
        if {$code ni $skip} {
            check_close $value 0 $tolerance
        }
        incr code
    }
}

test linearity_ideal {
    set figures [linearity::figures [linearity_ramp]]
    check_close [dict get $figures max_dnl] 0 0.05
    check_close [dict get $figures max_inl] 0 0.05
    check_equal [dict get $figures missing] {}
    check_equal [llength [dict get $figures dnl]] 30
    check_equal [llength [dict get $figures inl]] 30
}

# code 12 widens and code 13 narrows
test linearity_threshold_up {
    set figures [linearity::figures [linearity_ramp {13 -2.7}]]
    set dnl [dict get $figures dnl]
    check_close [lindex $dnl 11] 0.3 0.02
    check_close [lindex $dnl 12] -0.3 0.02
    linearity_others_near_zero $dnl {12 13} 0.02
    set inl [dict get $figures inl]
    check_close [lindex $inl 12] 0.3 0.02
    linearity_others_near_zero $inl {13} 0.02
    check_close [dict get $figures max_dnl] 0.3 0.02
    check_close [dict get $figures max_inl] 0.3 0.02
}

test linearity_threshold_down {
    set figures [linearity::figures [linearity_ramp {13 -3.3}]]
    set dnl [dict get $figures dnl]
    check_close [lindex $dnl 11] -0.3 0.02
    check_close [lindex $dnl 12] 0.3 0.02
    linearity_others_near_zero $dnl {12 13} 0.02
    set inl [dict get $figures inl]
    check_close [lindex $inl 12] -0.3 0.02
    linearity_others_near_zero $inl {13} 0.02
    check_close [dict get $figures max_dnl] 0.3 0.02
    check_close [dict get $figures max_inl] 0.3 0.02
}

# the largest of unequal steps, in both orders
test linearity_largest_either_order {
    set first [linearity::figures [linearity_ramp {5 -10.8 20 4.4}]]
    set second [linearity::figures [linearity_ramp {5 -10.6 20 4.2}]]
    check_close [dict get $first max_dnl] 0.4 0.02
    check_close [dict get $second max_dnl] 0.4 0.02
    check_close [lindex [dict get $first dnl] 18] 0.4 0.02
    check_close [lindex [dict get $second dnl] 3] 0.4 0.02
    check_close [dict get $first max_inl] 0.4 0.02
    check_close [dict get $second max_inl] 0.4 0.02
}

test linearity_missing_code {
    set figures [linearity::figures [linearity_ramp {13 -2.0}]]
    check_equal [dict get $figures missing] 13
    check_close [lindex [dict get $figures dnl] 12] -1 0.02
    check_close [lindex [dict get $figures dnl] 11] 1 0.02
}

test linearity_empty_fails {
    check_error {linearity::figures {}} "no codes"
}

test linearity_garbled_fails {
    check_error {linearity::figures {0 1 2 x 31}} "code x"
    check_error {linearity::figures {0 1 2 32 31}} "code 32"
}

test linearity_no_overdrive_fails {
    check_error {linearity::figures [lrange [linearity_ramp] 2000 end]} "no code 0"
    check_error {linearity::figures [lrange [linearity_ramp] 0 end-2000]} "no code 31"
}

set linearity_build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] linearity_test_[pid]]
set linearity_script [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]
set linearity_cases [file join [file dirname [file normalize [info script]]] cases]

proc linearity_run {params table args} {
    return [exec [info nameofexecutable] $::linearity_script [file join $::linearity_cases $params] \
        $table -build $::linearity_build -words_per_channel 2048 {*}$args 2>@1]
}

proc linearity_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# The comparator threshold of channel 2 moves from 0 at the first decision to 20 mV (0.64 LSB) at
# the last. Code 15 then narrows and code 16 widens by 0.64 LSB, and the middle threshold sits
# 0.64 LSB below the line through the end thresholds. Channel 3 scales its gain and weights alike.
test linearity_main_uneven_channels {
    set table [file join $::linearity_build uneven.txt]
    set output [linearity_run model_uneven.txt $table]
    check_close [linearity_figure $output channel2_max_dnl_lsb] 0.64 0.03
    check_close [linearity_figure $output channel2_max_inl_lsb] 0.64 0.03
    check_close [linearity_figure $output channel3_max_dnl_lsb] 0 0.05
    check_close [linearity_figure $output channel3_max_inl_lsb] 0 0.05
    foreach name {channel0 channel1 channel2 channel3 interleaved} {
        check_equal [linearity_figure $output ${name}_missing_codes] 0
    }

    set channel [open $table r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    check_equal [llength $lines] 31
    check_equal [lindex $lines 0 0] code
    set columns [lindex $lines 0]
    set column [lsearch $columns channel2_dnl]
    check_close [lindex $lines 15 $column] -0.64 0.03
    check_close [lindex $lines 16 $column] 0.64 0.03
    check_close [lindex $lines 16 [lsearch $columns channel2_inl]] -0.64 0.03
}

test linearity_main_missing_params_fails {
    check_error {linearity_run no_such_params.txt [file join $::linearity_build none.txt]} \
        "cannot open parameter file"
}

file delete -force $linearity_build
