# prints the words of a ramp run: sampling time, input, code, ideal code, channel

source [file join [file dirname [info script]] ramp.tcl]

proc words_main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: words.tcl table"
    }
    set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.2}]
    set words [ramp::words [measure::read_table [lindex $arguments 0]] $vdd]
    puts [format "%10s %10s %5s %7s %8s" sample_ns input_v code ideal channel]
    foreach word $words {
        lassign $word sample differential code channel
        puts [format "%10.2f %+10.4f %5d %7.2f %8d" [expr {$sample * 1e9}] $differential $code [ramp::ideal_code $differential] $channel]
    }
    dict for {name value} [ramp::figures $words] {
        puts "$name = $value"
    }
}

if {[catch {words_main $::argv} message]} {
    puts stderr "words.tcl: $message"
    exit 1
}
