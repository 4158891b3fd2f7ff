source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] .. scripts agree.tcl]

set model_cases [file join [file dirname [file normalize [info script]]] cases]
set model_build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $model_build

proc model_words {name {options {}}} {
    return [model::run [file join $::model_cases $name] $options $::model_build]
}

proc model_figures {name {options {}}} {
    return [sndr::figures [model_words $name $options]]
}

# the sine bench's input in LSB, its power, and the noise power behind a figure
set model_amplitude [expr {32 * 0.5 * pow(10, -0.5 / 20)}]
set model_signal [expr {$model_amplitude ** 2 / 2}]

proc model_noise_power {sndr_db} {
    return [expr {$::model_signal / pow(10, $sndr_db / 10.0)}]
}

proc model_db {noise_power} {
    return [expr {10 * log10($::model_signal / $noise_power)}]
}

proc model_codes {words} {
    set codes {}
    foreach word $words {
        lappend codes [lindex $word 2]
    }
    return $codes
}

proc model_temporary {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test model_builds {
    set program [model::build $::model_build]
    check_equal [file exists $program] 1
}

test model_sine_input {
    set words [model_words model_ideal.txt]
    check_equal [llength $words] 128
    set pi [expr {acos(-1)}]
    set fin [expr {61 / 128.0 * 100e6}]
    set phase [expr {360 / 512.0 - 360 * $fin * 40.76e-9}]
    set index 0
    foreach word $words {
        lassign $word sample differential code channel
        set t [expr {40.5e-9 + $index * 10e-9}]
        check_close $sample $t 1e-18
        check_close $differential [expr {$::model_amplitude / 32 * sin(2 * $pi * $fin * $t + $phase * $pi / 180)}] 1e-12
        check_equal $channel [expr {$index % 4}]
        incr index
    }
}

test model_ideal_codes {
    foreach options {
        {}
        {phase 17.5 seed 9}
        {stimulus ramp start -0.6 stop 0.6 words 3000}
    } {
        foreach word [model_words model_ideal.txt $options] {
            lassign $word sample differential code channel
            check_equal $code [agree::ideal_code $differential]
        }
    }
}

# every sample exactly on a threshold, which the comparator reads as below it
test model_ideal_on_thresholds {
    set words [model_words model_ideal.txt {stimulus ramp start -0.5 stop 0.5 words 32 t0 0 period 1}]
    set expected 0
    for {set code 0} {$code <= 30} {incr code} {
        lappend expected $code
    }
    for {set index 0} {$index < 32} {incr index} {
        check_close [lindex $words $index 1] [expr {($index - 16) / 32.0}] 0
    }
    check_equal [model_codes $words] $expected
}

proc model_read_params {name} {
    set channel [open [file join $::model_cases $name] r]
    set params [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> key value]} {
            dict set params $key $value
        }
    }
    close $channel
    return $params
}

# a plain SAR written out again, decision by decision
proc model_reference_code {params channel x} {
    set p [lmap key {gain offset cfirst clast} {dict get $params $key$channel}]
    lassign $p gain offset first last
    set y [expr {$gain * $x + $offset}]
    set code 0
    foreach drop {0 8 12 14 15} bit {3 2 1 0 {}} {
        set threshold [expr {$first + ($last - $first) * $drop / 15.0}]
        set decision [expr {$y > $threshold}]
        set code [expr {2 * $code + $decision}]
        if {$bit eq ""} break
        if {$decision} {
            set y [expr {$y - [dict get $params wn${channel}_$bit]}]
        } else {
            set y [expr {$y + [dict get $params wp${channel}_$bit]}]
        }
    }
    return $code
}

test model_uneven_channels {
    set params [model_read_params model_uneven.txt]
    set words [model_words model_uneven.txt {stimulus ramp start -0.6 stop 0.6 words 3000}]
    set away 0
    foreach word $words {
        lassign $word sample differential code channel
        check_equal $code [model_reference_code $params $channel $differential]
        if {$code != [agree::ideal_code $differential]} {
            incr away
        }
    }
    check_range $away 300 3000
}

test model_ideal_codes_of_agreement {
    set amplitude [expr {0.5 * pow(10, -0.5 / 20)}]
    set fin [expr {61 / 128.0 * 100e6}]
    set phase [expr {360 / 512.0 - 360 * $fin * 40.76e-9}]
    set codes [model_codes [model_words model_ideal.txt]]
    check_equal $codes [agree::ideal_codes 128 $amplitude $fin $phase 40.5e-9 10e-9 0]
}

test model_ideal_sndr {
    set figures [model_figures model_ideal.txt]
    check_close [dict get $figures sndr_db] 31.0 0.3
    check_equal [dict get $figures signal_bin] 61
}

# quantization noise of the ideal channels on the same 128 samples, plus the offsets' power about
# their mean (0, 0.5, 0 and -0.3 LSB: mean 0.05, 0.0825 LSB squared)
test model_channel_offsets {
    set ideal [model_figures model_ideal.txt]
    set figures [model_figures model_offsets.txt]
    set offsets {0 0.5 0 -0.3}
    set mean [expr {[tcl::mathop::+ {*}$offsets] / 4.0}]
    set power 0.0
    foreach offset $offsets {
        set power [expr {$power + ($offset - $mean) ** 2 / 4}]
    }
    check_close $power 0.0825 1e-12
    set predicted [model_db [expr {[model_noise_power [dict get $ideal sndr_db]] + $power}]]
    check_close [dict get $figures sndr_db] $predicted 0.5
    foreach channel {0 1 2 3} offset $offsets {
        check_close [dict get $figures channel${channel}_offset_lsb] [expr {$offset - $mean}] 0.1
    }
}

# Channel 1 samples 800 ps late, so that its error (1.23 LSB squared) dominates the quantization
# noise and the record's own quantization noise, which moves by 0.05 LSB squared from one set of
# instants to another, stays well inside the tolerance.
test model_skew {
    set ideal [model_figures model_ideal.txt]
    set words [model_words model_skew.txt]
    set figures [sndr::figures $words]
    set taus {0 800e-12 0 0}
    set mean [expr {[tcl::mathop::+ {*}$taus] / 4.0}]
    set variance 0.0
    foreach tau $taus {
        set variance [expr {$variance + ($tau - $mean) ** 2 / 4}]
    }
    set omega [expr {2 * acos(-1) * 61 / 128.0 * 100e6}]
    set skew_power [expr {$::model_signal * $omega ** 2 * $variance}]
    set predicted [model_db [expr {[model_noise_power [dict get $ideal sndr_db]] + $skew_power}]]
    check_close [dict get $figures sndr_db] $predicted 0.5

    set index 0
    foreach word $words tau [lrepeat 32 {*}$taus] {
        check_close [lindex $word 0] [expr {40.5e-9 + $index * 10e-9 + $tau}] 1e-18
        incr index
    }
}

# Noise of 0.3 LSB dithers the quantizer, so its error tends to LSB^2/12 rather than to the
# ideal record's own. The noise power is averaged over eight seeds, because one record of 128
# words moves it by 0.5 dB.
test model_comparator_noise {
    set sigma 0.3
    set total 0.0
    foreach seed {1 2 3 4 5 6 7 8} {
        set figures [model_figures model_noise.txt [list seed $seed]]
        set total [expr {$total + [model_noise_power [dict get $figures sndr_db]] / 8}]
    }
    check_close [model_db $total] [model_db [expr {1 / 12.0 + $sigma ** 2}]] 0.5
}

test model_seed_repeats {
    set first [model_codes [model_words model_noise.txt {seed 5}]]
    set again [model_codes [model_words model_noise.txt {seed 5}]]
    set other [model_codes [model_words model_noise.txt {seed 6}]]
    check_equal $again $first
    if {$other eq $first} {
        error "seeds 5 and 6 gave the same words"
    }
}

test model_spare_in_rotation {
    set words [model_words model_spare.txt {enable 11011}]
    set channels {}
    foreach word [lrange $words 0 7] {
        lappend channels [lindex $word 3]
    }
    check_equal $channels {0 1 3 4 0 1 3 4}
    set figures [sndr::figures $words]
    check_close [expr {[dict get $figures channel4_offset_lsb] - [dict get $figures channel0_offset_lsb]}] 0.5 0.1
}

test model_spare_file_without_channel_2_fails {
    check_error {model_words model_spare.txt} "no tau2 for enabled channel 2"
}

test model_three_channels_fail {
    check_error {model_words model_ideal.txt {enable 10011}} "sets 3 channels"
}

test model_missing_params_fails {
    check_error {model_words no_such_params.txt} "cannot open parameter file"
}

test model_missing_name_fails {
    check_error {model_words model_missing.txt} "no gain2 for enabled channel 2"
}

test model_garbled_line_fails {
    check_error {model_words model_garbled.txt} "model_garbled.txt:21: not a name and a number: offset1 0.0x"
}

test model_unknown_name_fails {
    check_error {model_words model_unknown.txt} "unknown parameter clast_3"
}

proc model_main {args} {
    set script [file join [file dirname $::model_cases] .. scripts model.tcl]
    return [exec [info nameofexecutable] $script {*}$args -build $::model_build 2>@1]
}

test model_main {
    set output [model_main [file join $::model_cases model_offsets.txt]]
    set figures [sndr::figures [model_words model_offsets.txt]]
    foreach name {sndr_db channel1_offset_lsb channel3_offset_lsb} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no $name in: $output"
        }
        check_equal $value [dict get $figures $name]
    }
}

test model_main_fails {
    check_error {model_main [file join $::model_cases model_garbled.txt]} "not a name and a number"
    check_error {model_main [file join $::model_cases model_ideal.txt] -words 100} "100 words, 128 needed"
    check_error {model_main [file join $::model_cases model_ideal.txt] -rate 3} "unknown option -rate"
}

test model_unknown_setting_fails {
    check_error {model_words model_ideal.txt {sample_rate 1e8}} "unknown model setting sample_rate"
    check_error {model_words model_ideal.txt {t0 40.5ns}} "t0 is 40.5ns, not a number"
    check_error {model_words model_ideal.txt {words 0}} "not a positive integer"
}

test model_short_words_file_fails {
    set path [model_temporary "0 4.05e-08 0.1 19 0\n1 5.05e-08 0.2 22 1\n"]
    set status [catch {model::read_words $path 3} message]
    file delete $path
    check_equal $status 1
    check_range [string first "2 words, 3 asked for" $message] 0 1000
}

test model_garbled_words_file_fails {
    set path [model_temporary "0 4.05e-08 0.1 19 0\n1 5.05e-08 0.2 x 1\n"]
    set status [catch {model::read_words $path 2} message]
    file delete $path
    check_equal $status 1
    check_range [string first "code x" $message] 0 1000
}

file delete -force $model_build
