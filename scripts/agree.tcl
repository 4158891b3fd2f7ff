# word comparison of the model and a transistor run on the same sampling instants

namespace eval agree {
    variable lsb [expr {1.0 / 32}]
}

# The model's comparators decide on strictly greater, so an input exactly on a threshold takes the
# code below it. The code is counted from x / LSB alone, because adding 16 first would round an
# input within 1e-15 LSB of a threshold onto it.
proc agree::ideal_code {x} {
    variable lsb
    if {![string is double -strict $x]} {
        error "input $x is not a number"
    }
    set scaled [expr {$x / $lsb}]
    if {$scaled <= -16} {
        return 0
    }
    if {$scaled > 15} {
        return 31
    }
    return [expr {int(ceil($scaled)) + 15}]
}

# the sine of the model and of the transistor sine bench, phase in degrees
proc agree::ideal_codes {count amplitude fin phase t0 period tau} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$t0 + $n * $period + $tau}]
        lappend codes [ideal_code [expr {$amplitude * sin(2.0 * $pi * $fin * $t + $phase * $pi / 180.0)}]]
    }
    return $codes
}

proc agree::check_codes {name codes} {
    if {[llength $codes] == 0} {
        error "no $name codes"
    }
    set index 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "$name code $index is $code, not 0 to 31"
        }
        incr index
    }
}

proc agree::counts {model transistor ideal} {
    check_codes model $model
    check_codes transistor $transistor
    check_codes ideal $ideal
    if {[llength $model] != [llength $transistor] || [llength $model] != [llength $ideal]} {
        error "[llength $model] model, [llength $transistor] transistor and [llength $ideal] ideal codes"
    }

    set words_differ 0
    set transistor_errors 0
    set model_errors 0
    foreach model_code $model transistor_code $transistor ideal_code $ideal {
        if {$model_code != $transistor_code} {
            incr words_differ
        }
        if {$transistor_code != $ideal_code} {
            incr transistor_errors
        }
        if {$model_code != $ideal_code} {
            incr model_errors
        }
    }
    return [dict create words_differ $words_differ transistor_errors $transistor_errors \
        model_errors $model_errors]
}
