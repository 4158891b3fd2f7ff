source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts model_check.tcl]

proc check_figures {args} {
    set figures [dict create sndr_db 30.5 cfirst0_mv 0.4 clast0_mv -0.6 cfirst1_mv 1.1 clast1_mv 0.2]
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

test model_check_symmetric_passes {
    check_equal [model_check::moved [check_figures]] {}
}

test model_check_threshold_either_sign {
    check_equal [llength [model_check::moved [check_figures clast1_mv 10.5]]] 1
    check_equal [llength [model_check::moved [check_figures clast1_mv -10.5]]] 1
    check_range [string first clast1_mv [lindex [model_check::moved [check_figures clast1_mv -10.5]] 0]] 0 0
}

test model_check_low_sndr {
    set found [model_check::moved [check_figures sndr_db 28.9]]
    check_equal [llength $found] 1
    check_range [string first sndr_db [lindex $found 0]] 0 0
}

test model_check_without_sndr_fails {
    check_error {model_check::moved [dict create cfirst0_mv 0.1]} "no sndr_db"
}

test model_check_without_thresholds_fails {
    check_error {model_check::moved [dict create sndr_db 30.0]} "no threshold"
}

test model_check_garbled_log_fails {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_check_[pid].log]
    set channel [open $path w]
    puts $channel "sndr_db = 30.1\ncfirst0_mv = abc"
    close $channel
    set status [catch {model_check::read_figures $path} message]
    file delete $path
    check_equal $status 1
    check_range [string first "not a number" $message] 0 1000
}

test model_check_missing_log_fails {
    check_error {model_check::read_figures /nonexistent/command.log} "no model bench output"
}
