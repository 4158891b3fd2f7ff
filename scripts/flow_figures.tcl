# flow figures for the sign-off, from the final timing of the routed logic at each Liberty corner

namespace eval flow {
    variable corners {slow fast}
    variable counts {drc_violations antenna_violations unrouted_nets}

    # a slack this large in ns means that nothing was timed
    variable untimed 1e3

    # the path reports carry four decimals, so they agree with worst_slack to this
    variable agreement 2e-4
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {path key value} {
    variable untimed
    if {![string is double -strict $value] || [catch {expr {abs($value) < $untimed}} finite] || !$finite} {
        error "$path: $key is not a timed value: $value"
    }
    return [expr {double($value)}]
}

# one corner's summary: corner, the two worst slacks of OpenSTA and the counts
proc flow::read_summary {path} {
    variable counts
    set summary [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            error "$path: unreadable line: $line"
        }
        if {[dict exists $summary $key]} {
            error "$path: $key given twice"
        }
        dict set summary $key $value
    }
    foreach key [concat corner sta_setup_slack_ns sta_hold_slack_ns $counts] {
        if {![dict exists $summary $key]} {
            error "$path: no $key"
        }
    }
    foreach key {sta_setup_slack_ns sta_hold_slack_ns} {
        dict set summary $key [number $path $key [dict get $summary $key]]
    }
    foreach key $counts {
        if {![string is digit -strict [dict get $summary $key]]} {
            error "$path: $key is not a count: [dict get $summary $key]"
        }
    }
    return $summary
}

# Worst slack of a report_checks listing, one path per endpoint. A latch that borrows shows a
# slack of 0; its slack here is what it may still borrow, the margin to its closing edge.
# Returns {worst, worst as OpenSTA reports it, paths}.
proc flow::worst_path {path} {
    set worst ""
    set reported ""
    set paths 0
    set marked [string map [list "\nStartpoint:" \x01] "\n[read_text $path]"]
    foreach block [lrange [split $marked \x01] 1 end] {
        if {![regexp {\n\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $block -> slack]} {
            error "$path: a path without its slack"
        }
        set slack [number $path slack $slack]
        set own $slack
        set most [regexp -inline {max time borrow\s+(-?[0-9.]+)} $block]
        set actual [regexp -inline {actual time borrow\s+(-?[0-9.]+)} $block]
        if {[llength $most] != [llength $actual]} {
            error "$path: a latch path with half of its borrowing"
        }
        if {[llength $actual] && [lindex $actual 1] > 0} {
            set own [expr {[number $path borrow [lindex $most 1]] - [number $path borrow [lindex $actual 1]]}]
        }
        incr paths
        if {$worst eq "" || $own < $worst} {
            set worst $own
        }
        if {$reported eq "" || $slack < $reported} {
            set reported $slack
        }
    }
    if {$paths == 0} {
        error "$path: no timed path"
    }
    return [list $worst $reported $paths]
}

# one corner: its summary with setup_slack_ns and hold_slack_ns from the path reports
proc flow::read_corner {directory corner} {
    variable agreement
    set summary [read_summary [file join $directory $corner.txt]]
    if {[dict get $summary corner] ne $corner} {
        error "$directory/$corner.txt: times corner [dict get $summary corner]"
    }
    foreach side {setup hold} {
        set report [file join $directory ${corner}_$side.rpt]
        lassign [worst_path $report] worst reported
        set expected [dict get $summary sta_${side}_slack_ns]
        if {abs($reported - $expected) > $agreement} {
            error "$report: worst reported slack $reported, but worst_slack gave $expected"
        }
        dict set summary ${side}_slack_ns $worst
    }
    return $summary
}

# the row figures: the worse corner for each slack, and every kind of violation at its worst
proc flow::figures {summaries} {
    variable corners
    variable counts
    set found {}
    foreach summary $summaries {
        lappend found [dict get $summary corner]
    }
    if {[lsort $found] ne [lsort $corners]} {
        error "corners [join $found {, }], expected [join $corners {, }]"
    }

    set lines {}
    foreach side {setup hold} {
        set worst ""
        foreach summary $summaries {
            set slack [dict get $summary ${side}_slack_ns]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        lappend lines [format "%s_slack_ns = %.4f" $side $worst]
    }
    set total 0
    set kinds {}
    foreach key $counts {
        set most 0
        foreach summary $summaries {
            set most [expr {max($most, [dict get $summary $key])}]
        }
        incr total $most
        lappend kinds [format "%s = %d" $key $most]
    }
    lappend lines "violations = $total"
    foreach summary $summaries {
        foreach side {setup hold} {
            lappend lines [format "%s_slack_%s_ns = %.4f" $side [dict get $summary corner] \
                [dict get $summary ${side}_slack_ns]]
        }
    }
    return [concat $lines $kinds]
}

proc flow::main {arguments} {
    variable corners
    if {[llength $arguments] != 1} {
        error "usage: flow_figures.tcl DIRECTORY"
    }
    set summaries {}
    foreach corner $corners {
        lappend summaries [read_corner [lindex $arguments 0] $corner]
    }
    puts [join [figures $summaries] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow_figures.tcl: $message"
        exit 1
    }
}
