# small test harness: test NAME BODY, with check_* commands inside

if {![info exists ::harness_results]} {
    set ::harness_results {}
}

proc test {name body} {
    set failure ""
    if {[catch {uplevel #0 $body} message]} {
        set failure $message
    }
    lappend ::harness_results [list $name $failure]
}

proc check_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected $expected, got $actual"
    }
}

proc check_range {actual low high} {
    if {!($actual >= $low && $actual <= $high)} {
        error "expected $low to $high, got $actual"
    }
}

proc check_close {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance} {
        error "expected $expected within $tolerance, got $actual"
    }
}

proc check_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching $pattern, got none"
    }
    if {![string match *$pattern* $message]} {
        error "expected an error matching $pattern, got: $message"
    }
}
