source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts agree.tcl]

test agree_counts {
    set ideal      {10 11 12 13 14 15 16 17}
    set model      {10 11 12 14 14 15 16 18}
    set transistor {10 12 12 13 14 16 16 18}
    set counts [agree::counts $model $transistor $ideal]
    check_equal [dict get $counts words_differ] 3
    check_equal [dict get $counts model_errors] 2
    check_equal [dict get $counts transistor_errors] 3
}

test agree_counts_either_order {
    set ideal {3 4 5 6 7}
    set first {3 4 6 6 8}
    set second {3 5 5 6 7}
    set forward [agree::counts $first $second $ideal]
    set backward [agree::counts $second $first $ideal]
    check_equal [dict get $forward words_differ] 3
    check_equal [dict get $backward words_differ] 3
    check_equal [dict get $forward model_errors] 2
    check_equal [dict get $forward transistor_errors] 1
    check_equal [dict get $backward model_errors] 1
    check_equal [dict get $backward transistor_errors] 2
}

test agree_equal_words {
    set codes {0 31 15 16}
    set counts [agree::counts $codes $codes $codes]
    check_equal $counts {words_differ 0 transistor_errors 0 model_errors 0}
}

test agree_unequal_lengths_fail {
    check_error {agree::counts {1 2 3} {1 2} {1 2 3}} "3 model, 2 transistor and 3 ideal codes"
    check_error {agree::counts {1 2 3} {1 2 3} {1 2 3 4}} "4 ideal codes"
}

test agree_garbled_code_fails {
    check_error {agree::counts {1 2 x} {1 2 3} {1 2 3}} "model code 2 is x"
    check_error {agree::counts {1 2 3} {1 -1 3} {1 2 3}} "transistor code 1 is -1"
    check_error {agree::counts {1 2 3} {1 2 3} {1 2 32}} "ideal code 2 is 32"
    check_error {agree::counts {} {} {}} "no model codes"
}

# inputs exactly on a threshold take the code below it
test agree_ideal_code {
    foreach {x code} {
        0 15
        1e-300 16
        -1e-300 15
        0.03125 16
        0.031250001 17
        -0.46875 0
        -0.4687 1
        0.46875 30
        0.46876 31
        -0.6 0
        0.6 31
    } {
        check_equal [agree::ideal_code $x] $code
    }
    check_error {agree::ideal_code abc} "not a number"
}

# a 25 MHz sine sampled every 10 ns steps a quarter period a word: 0.3 V times sin(30, 120, 210, 300 deg)
test agree_ideal_codes {
    check_equal [agree::ideal_codes 8 0.3 25e6 30 0 10e-9 0] {20 24 11 7 20 24 11 7}
    check_equal [agree::ideal_codes 4 0.3 25e6 30 0 10e-9 10e-9] {24 11 7 20}
    check_equal [agree::ideal_codes 4 0.3 25e6 30 10e-9 10e-9 0] {24 11 7 20}
    check_equal [agree::ideal_codes 4 0.3 25e6 120 0 10e-9 0] {24 11 7 20}
}
