# runs every *_test.tcl here; a failing case listed in signoff/pending as tests:NAME is a known miss

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

set known {}
set pending [file join $here .. signoff pending]
if {![file readable $pending]} {
    puts stderr "no signoff/pending"
    exit 1
}
set channel [open $pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^tests:(\S+)} $line -> name]} {
        lappend known $name
    }
}
close $channel

set files [lsort [glob -directory $here *_test.tcl]]
if {[llength $files] == 0} {
    puts stderr "no test files"
    exit 1
}
foreach file $files {
    source $file
}

set passed 0
set failed 0
set unexpected 0
foreach result $::harness_results {
    lassign $result name failure
    if {$failure eq ""} {
        incr passed
        if {$name in $known} {
            puts "FIXED  $name (remove tests:$name from signoff/pending)"
            incr unexpected
        } else {
            puts "ok     $name"
        }
    } else {
        incr failed
        if {$name in $known} {
            puts "MISS   $name: $failure (listed)"
        } else {
            puts "FAIL   $name: $failure"
            incr unexpected
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
