# code-density linearity of a ramp through the model

source [file join [file dirname [info script]] model.tcl]

namespace eval linearity {
    variable words_per_channel 4096
    variable start -0.55
    variable stop 0.55
}

# DNL of codes 1 to 30 from their share of the ramp, end codes excluded. INL is end-point, taken
# at the lower threshold of each code, so it is 0 at code 1 and again above code 30.
proc linearity::figures {codes} {
    if {[llength $codes] == 0} {
        error "no codes"
    }
    set hits [lrepeat 32 0]
    set index 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "word $index: code $code is not 0 to 31"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
        incr index
    }
    foreach end {0 31} {
        if {[lindex $hits $end] == 0} {
            error "no code $end: the ramp must overdrive both ends"
        }
    }
    set inner [tcl::mathop::+ {*}[lrange $hits 1 30]]
    if {$inner == 0} {
        error "no code between 0 and 31"
    }

    set width [expr {$inner / 30.0}]
    set dnl {}
    set inl {}
    set sum 0.0
    set missing {}
    for {set code 1} {$code <= 30} {incr code} {
        set step [expr {[lindex $hits $code] / $width - 1}]
        lappend inl $sum
        lappend dnl $step
        set sum [expr {$sum + $step}]
        if {[lindex $hits $code] == 0} {
            lappend missing $code
        }
    }
    return [dict create dnl $dnl inl $inl \
        max_dnl [measure::max_abs $dnl] max_inl [measure::max_abs $inl] \
        missing $missing hits $hits]
}

proc linearity::write_table {path columns} {
    set channel [open $path w]
    puts $channel [join [concat code [dict keys $columns]] " "]
    for {set index 0} {$index < 30} {incr index} {
        set row [expr {$index + 1}]
        dict for {name values} $columns {
            lappend row [format %.4f [lindex $values $index]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc linearity::main {arguments} {
    variable words_per_channel
    variable start
    variable stop
    set usage "usage: linearity.tcl params table ?-words_per_channel N? ?-start V? ?-stop V? ?-enable MASK? ?-seed N? ?-build folder?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2 != 0} {
        error $usage
    }
    lassign $arguments params table
    set options [dict create enable 01111]
    set folder {}
    foreach {option value} [lrange $arguments 2 end] {
        switch -- $option {
            -words_per_channel { set words_per_channel $value }
            -start { set start $value }
            -stop { set stop $value }
            -enable - -seed { dict set options [string range $option 1 end] $value }
            -build { set folder $value }
            default { error "unknown option $option; $usage" }
        }
    }
    if {![string is integer -strict $words_per_channel] || $words_per_channel < 1} {
        error "words per channel must be a positive integer, not $words_per_channel"
    }

    set enabled [regexp -all 1 [dict get $options enable]]
    dict set options words [expr {$words_per_channel * $enabled}]
    dict set options stimulus ramp
    dict set options start $start
    dict set options stop $stop
    set words [model::run $params $options $folder]

    set all {}
    set by_channel [dict create]
    foreach word $words {
        lappend all [lindex $word 2]
        dict lappend by_channel [lindex $word 3] [lindex $word 2]
    }
    set results [dict create]
    foreach channel [lsort -integer [dict keys $by_channel]] {
        dict set results channel$channel [figures [dict get $by_channel $channel]]
    }
    dict set results interleaved [figures $all]

    set columns [dict create]
    dict for {name result} $results {
        puts "${name}_max_dnl_lsb = [format %.4f [dict get $result max_dnl]]"
        puts "${name}_max_inl_lsb = [format %.4f [dict get $result max_inl]]"
        puts "${name}_missing_codes = [llength [dict get $result missing]]"
        if {[llength [dict get $result missing]] > 0} {
            puts "missing codes of $name: [dict get $result missing]"
        }
        dict set columns ${name}_dnl [dict get $result dnl]
        dict set columns ${name}_inl [dict get $result inl]
    }
    write_table $table $columns
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $::argv} message]} {
        puts stderr "linearity.tcl: $message"
        exit 1
    }
}
