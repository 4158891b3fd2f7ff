# the model bench's figures at tt without mismatch against the design's symmetry. With matched
# devices every comparator threshold lies within 2 mV of zero. One search round after the ramps'
# brackets leaves the first decision's threshold within about 7 mV, so the bound is 10 mV, and the
# model reads within 1.5 dB of an ideal quantizer (31.0 dB).

namespace eval model_check {
    variable threshold_mv 10.0
    variable sndr_db 29.5
}

proc model_check::read_figures {path} {
    if {![file readable $path]} {
        error "no model bench output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# the figures that break the bounds, each with its value and bound
proc model_check::moved {figures} {
    variable threshold_mv
    variable sndr_db
    if {![dict exists $figures sndr_db]} {
        error "no sndr_db among the figures"
    }
    set found {}
    set thresholds 0
    dict for {name value} $figures {
        if {[regexp {^c(first|last)\d_mv$} $name]} {
            incr thresholds
            if {abs($value) > $threshold_mv} {
                lappend found "$name = $value, beyond +/-$threshold_mv"
            }
        }
    }
    if {$thresholds == 0} {
        error "no threshold figures"
    }
    set value [dict get $figures sndr_db]
    if {$value < $sndr_db} {
        lappend found "sndr_db = $value, under $sndr_db"
    }
    return $found
}

proc model_check::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: model_check.tcl command.log"
    }
    set figures [read_figures [lindex $arguments 0]]
    set found [moved $figures]
    foreach name [lsort [dict keys $figures]] {
        if {[regexp {^(c(first|last)\d_mv|sndr_db)$} $name]} {
            puts "$name = [dict get $figures $name]"
        }
    }
    if {[llength $found] > 0} {
        puts "model figure moved: [join $found {; }]"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_check::main $::argv} status]} {
        puts stderr "model_check.tcl: $status"
        exit 1
    }
    exit $status
}
