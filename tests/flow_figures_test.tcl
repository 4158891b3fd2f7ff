source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts flow_figures.tcl]

# one register path and one latch that borrows 1.832 of its 2.482 ns, as report_checks prints them
set register_path {
Startpoint: slot_next$_DFF_PN0_ (rising edge-triggered flip-flop clocked by CK)
Endpoint: out.DVALID$_DFF_PN0_ (rising edge-triggered flip-flop clocked by CK)
Path Group: CK
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.0000   0.0000   clock CK (rise edge)
   0.4000   0.4000   clock network delay (propagated)
   0.3000   0.7000 v slot_next$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
            0.7000   data arrival time
-----------------------------------------------------------
            SLACK   slack (STATE)

}

set latch_path {
Startpoint: CMP[2] (input port clocked by CK)
Endpoint: channel[2].seq.DECISION[3]$_DLATCH_N_
          (negative level-sensitive latch clocked by CKS)
Path Group: CKS
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   1.8320   4.5810   time borrowed from endpoint
            4.5810   data required time
-----------------------------------------------------------
            0.0000   slack (MET)

Time Borrowing Information
-----------------------------------------------------------
max time borrow                         2.4820
actual time borrow                      1.8320
-----------------------------------------------------------

}

proc register_path {slack} {
    set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return [string map [list SLACK $slack STATE $state] $::register_path]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc report {text} {
    set channel [file tempfile path]
    puts -nonewline $channel "header line\n$text"
    close $channel
    return $path
}

proc summary_text {corner setup hold {drc 0} {antennas 0} {unrouted 0}} {
    return [join [list "corner = $corner" "sta_setup_slack_ns = $setup" "sta_hold_slack_ns = $hold" \
        "drc_violations = $drc" "antenna_violations = $antennas" "unrouted_nets = $unrouted"] \n]
}

# a run folder with both corners; each side's report holds the paths given
proc run_folder {slow_setup slow_hold fast_setup fast_hold {slow_counts {0 0 0}} {fast_counts {0 0 0}}} {
    close [file tempfile directory]
    file delete -force $directory
    file mkdir $directory
    foreach corner {slow fast} setup [list $slow_setup $fast_setup] hold [list $slow_hold $fast_hold] \
            counts [list $slow_counts $fast_counts] {
        set reported {}
        foreach side {setup hold} paths [list $setup $hold] {
            write_file [file join $directory ${corner}_$side.rpt] [join $paths ""]
            set worst ""
            foreach text $paths {
                regexp {\n\s*(-?[0-9.]+)\s+slack} $text -> slack
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
            lappend reported $worst
        }
        write_file [file join $directory $corner.txt] [summary_text $corner {*}$reported {*}$counts]
    }
    return $directory
}

test flow_register_slack {
    lassign [flow::worst_path [report [register_path 0.5000]]] worst reported paths
    check_close $worst 0.5 1e-9
    check_close $reported 0.5 1e-9
    check_equal $paths 1
}

test flow_violated_slack_keeps_sign {
    lassign [flow::worst_path [report [register_path -0.3000]]] worst
    check_close $worst -0.3 1e-9
}

test flow_latch_margin_to_closing_edge {
    lassign [flow::worst_path [report $latch_path]] worst reported
    check_close $worst 0.65 1e-9
    check_close $reported 0.0 1e-9
}

test flow_worst_path_either_order {
    foreach paths [list [list [register_path 0.9000] $latch_path] [list $latch_path [register_path 0.9000]]] {
        lassign [flow::worst_path [report [join $paths ""]]] worst reported paths
        check_close $worst 0.65 1e-9
        check_close $reported 0.0 1e-9
        check_equal $paths 2
    }
    foreach paths [list [list [register_path 0.2000] $latch_path] [list $latch_path [register_path 0.2000]]] {
        lassign [flow::worst_path [report [join $paths ""]]] worst
        check_close $worst 0.2 1e-9
    }
}

test flow_figures_worse_corner {
    set folder [run_folder [list [register_path 0.2000] $latch_path] [list [register_path 0.3000]] \
        [list [register_path -0.1000]] [list [register_path 0.0500]] {2 0 0} {0 1 0}]
    set lines [flow::figures [list [flow::read_corner $folder slow] [flow::read_corner $folder fast]]]
    check_equal [lrange $lines 0 2] {{setup_slack_ns = -0.1000} {hold_slack_ns = 0.0500} {violations = 3}}
    check_equal [lrange $lines 3 6] [list {setup_slack_slow_ns = 0.2000} {hold_slack_slow_ns = 0.3000} \
        {setup_slack_fast_ns = -0.1000} {hold_slack_fast_ns = 0.0500}]
    check_equal [lrange $lines 7 end] {{drc_violations = 2} {antenna_violations = 1} {unrouted_nets = 0}}
}

test flow_figures_either_order {
    set folder [run_folder [list [register_path -0.1000]] [list [register_path 0.0500]] \
        [list [register_path 0.2000] $latch_path] [list [register_path 0.3000]] {0 1 0} {2 0 1}]
    set summaries [list [flow::read_corner $folder slow] [flow::read_corner $folder fast]]
    foreach order [list $summaries [lreverse $summaries]] {
        check_equal [lrange [flow::figures $order] 0 2] \
            {{setup_slack_ns = -0.1000} {hold_slack_ns = 0.0500} {violations = 4}}
    }
}

test flow_missing_report_fails {
    set folder [run_folder [list [register_path 0.2000]] [list [register_path 0.3000]] \
        [list [register_path 0.2000]] [list [register_path 0.3000]]]
    file delete [file join $folder fast_hold.rpt]
    check_error {flow::read_corner $folder fast} "no file"
    check_error {flow::read_corner $folder typ} "no file"
}

test flow_untimed_or_garbled_fails {
    check_error {flow::worst_path [report ""]} "no timed path"
    check_error {flow::worst_path [report [register_path 1000000000000000019884624838656.0000]]} "not a timed value"
    check_error {flow::worst_path [report [string map {slack delay} [register_path 0.5000]]]} "without its slack"
    check_error {flow::worst_path [report [string map {{actual time borrow} {time}} $latch_path]]} "half of its borrowing"
    foreach {text message} [list \
            [summary_text slow INF 0.1] "not a timed value" \
            [summary_text slow 0.1 nan] "not a timed value" \
            [summary_text slow 0.1 0.1 -1] "not a count" \
            [summary_text slow 0.1 0.1 0 x] "not a count" \
            "[summary_text slow 0.1 0.1]\nslack" "unreadable line" \
            "[summary_text slow 0.1 0.1]\nunrouted_nets = 0" "given twice" \
            [string map {{unrouted_nets = 0} {}} [summary_text slow 0.1 0.1]] "no unrouted_nets"] {
        set path [report ""]
        write_file $path $text
        check_error {flow::read_summary $path} $message
    }
}

test flow_reports_must_agree {
    set folder [run_folder [list [register_path 0.2000]] [list [register_path 0.3000]] \
        [list [register_path 0.2000]] [list [register_path 0.3000]]]
    write_file [file join $folder slow.txt] [summary_text slow 0.1000 0.3000]
    check_error {flow::read_corner $folder slow} "worst_slack gave 0.1"
    write_file [file join $folder slow.txt] [summary_text fast 0.2000 0.3000]
    check_error {flow::read_corner $folder slow} "times corner fast"
}

test flow_figures_need_both_corners {
    set folder [run_folder [list [register_path 0.2000]] [list [register_path 0.3000]] \
        [list [register_path 0.2000]] [list [register_path 0.3000]]]
    set slow [flow::read_corner $folder slow]
    check_error {flow::figures [list $slow]} "expected slow, fast"
    check_error {flow::figures [list $slow $slow]} "expected slow, fast"
}
