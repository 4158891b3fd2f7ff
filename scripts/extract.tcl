# model parameters of each channel from the extraction deck (benches/model.sp) and the comparator
# noise deck (benches/noise.sp), run at the corner and mismatch sample that signoff gives, and the
# model's SNDR on them; with agree, the transistor sine run beside it and the two records compared

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] agree.tcl]

namespace eval extract {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable t0 40.5e-9
    variable ramp_slope 0.1e9
    variable units_measured 15.0
    variable units_array 32.0
    variable bits {3 2 1 0}
}

# the deck's text with the project's own includes written out and $ROOT replaced, because
# d_cosim takes its library path as it stands
proc extract::expand {path} {
    variable root
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name] && [string match $root/* $name]} {
            lappend lines "* $line" [expand $name]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# a deck of the project with signoff's models and cells, each given parameter in place of the
# deck's own default line
proc extract::deck {path header netlist parameters} {
    set body [split [expand $path] \n]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    set replaced {}
    foreach line [lrange $body 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name] && [dict exists $parameters $name]} {
            set line ".param $name=[dict get $parameters $name]"
            lappend replaced $name
        }
        lappend lines $line
    }
    foreach name [dict keys $parameters] {
        if {$name ni $replaced} {
            error "$path has no line .param $name=... to set"
        }
    }
    lappend lines .end
    return [join $lines \n]
}

# run in the folder, where the deck writes its tables; with wait 0 the run goes on beside the
# caller, and finish collects it
proc extract::simulate {text folder name {wait 1}} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -b [list $deck] > [list $log] 2>@1" w]
    cd $here
    set run [list $pipe $deck $log]
    if {!$wait} {
        return $run
    }
    return [finish $run]
}

proc extract::finish {run} {
    lassign $run pipe deck log
    if {[catch {close $pipe} message]} {
        error "ngspice stopped on $deck: [lindex [split $message \n] 0]; see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line]; see $log"
        }
    }
    return $output
}

# the lines that the decks echo, each a keyword and numbers
proc extract::records {text keyword count} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $keyword} continue
        set values [lrange $words 1 end]
        if {[llength $values] != $count} {
            error "'$line': $count values expected after $keyword"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "'$line': not a number: $value"
            }
        }
        lappend found $values
    }
    return $found
}

# ramp record: channel, 0 rising or 1 falling, five top-plate reads before the strobes, VREFP, and
# the common modes at the first and last reads; level record: channel and five reads of a
# fixed-level conversion. Each step after a read is one capacitor, on the side that the decision
# before it took down: a fall in y is the N array's, a rise the P array's. A step reads up to 4%
# apart with the plates' path (the preamplifier's input capacitance moves with the plates), so each
# weight is the mean of its steps over the ramps and the levels.
proc extract::channel_ramps {ramps {fixed {}}} {
    variable ramp_slope
    variable units_measured
    variable units_array
    variable bits
    set channels [dict create]
    foreach record $fixed {
        lassign $record channel y0 y1 y2 y3 y4
        add_steps channels [expr {int($channel)}] [list $y0 $y1 $y2 $y3 $y4]
    }
    foreach record $ramps {
        lassign $record channel direction y0 y1 y2 y3 y4 vref cm_first cm_last
        set channel [expr {int($channel)}]
        set direction [expr {int($direction)}]
        if {$direction ni {0 1}} {
            error "channel $channel: ramp $direction is neither rising (0) nor falling (1)"
        }
        if {[dict exists $channels $channel read$direction]} {
            error "channel $channel: two ramp records of direction $direction"
        }
        dict set channels $channel read$direction $y0
        add channels $channel vref $vref
        add channels $channel cm_first $cm_first
        add channels $channel cm_last $cm_last
        add_steps channels $channel [list $y0 $y1 $y2 $y3 $y4]
        if {$direction == 0} {
            dict set channels $channel residue [expr {$y4 - $y0}]
        }
    }

    set result [dict create]
    dict for {channel data} $channels {
        foreach direction {0 1} {
            if {![dict exists $data read$direction]} {
                error "channel $channel: no [lindex {rising falling} $direction] ramp record"
            }
        }
        set filled 0
        set total 0.0
        foreach bit $bits {
            foreach side {wp wn} other {wn wp} {
                if {[dict exists $data $side$bit]} {
                    set values [dict get $data $side$bit]
                } elseif {[dict exists $data $other$bit]} {
                    set values [dict get $data $other$bit]
                    incr filled
                } else {
                    error "channel $channel: no step of bit $bit"
                }
                set weight [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
                dict set result $channel $side$bit $weight
                set total [expr {$total + $weight / 2.0}]
            }
        }
        set vref [mean [dict get $data vref]]
        set gain [expr {$total * $units_array / $units_measured / $vref}]
        set rising [dict get $data read0]
        set falling [dict get $data read1]
        dict set result $channel gain $gain
        dict set result $channel offset [expr {($rising + $falling) / 2.0}]
        dict set result $channel tau [expr {($rising - $falling) / (2.0 * $gain * $ramp_slope)}]
        dict set result $channel weights_borrowed $filled
        dict set result $channel cm_first [mean [dict get $data cm_first]]
        dict set result $channel cm_last [mean [dict get $data cm_last]]
    }
    return $result
}

# the four steps of one conversion's five reads, each under its side and bit
proc extract::add_steps {name channel reads} {
    variable bits
    upvar 1 $name table
    foreach bit $bits before [lrange $reads 0 3] after [lrange $reads 1 4] {
        set step [expr {$after - $before}]
        if {$step < 0} {
            add table $channel wn$bit [expr {-$step}]
        } else {
            add table $channel wp$bit $step
        }
    }
}

# appends to the list under channel and key
proc extract::add {name channel key value} {
    upvar 1 $name table
    set values {}
    if {[dict exists $table $channel $key]} {
        set values [dict get $table $channel $key]
    }
    lappend values $value
    dict set table $channel $key $values
}

proc extract::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# search record: channel, 0 first or 1 last decision, input level, top-plate read, decision voltage.
# The threshold lies between the highest read that decided low and the lowest that decided high.
proc extract::thresholds {searches vdd {overlap 0.002}} {
    set half [expr {$vdd / 2.0}]
    set reads [dict create]
    foreach record $searches {
        lassign $record channel kind level y decision
        set key [expr {int($channel)}],[expr {int($kind)}]
        dict lappend reads $key [list $y [expr {$decision > $half}]]
    }
    set result [dict create]
    dict for {key points} $reads {
        lassign [split $key ,] channel kind
        set below {}
        set above {}
        foreach point $points {
            lassign $point y high
            if {$high} {
                lappend above $y
            } else {
                lappend below $y
            }
        }
        set name [lindex {cfirst clast} $kind]
        if {[llength $below] == 0 || [llength $above] == 0} {
            error "channel $channel: the $name search decided the same way [llength $points] times"
        }
        # The reads come 0.2 ns before the strobe, while the plates still settle by a few tenths of
        # a millivolt, so decisions that close may cross; the threshold is then the middle of the
        # overlap, and its width is given as the bracket.
        set low [tcl::mathfunc::max {*}$below]
        set high [tcl::mathfunc::min {*}$above]
        if {$low - $high > $overlap} {
            error "channel $channel: the $name search is not monotonic ([format %.4g $low] V low, [format %.4g $high] V high)"
        }
        dict set result $channel $name [expr {($low + $high) / 2.0}]
        dict set result $channel ${name}_bracket [expr {abs($high - $low)}]
    }
    return $result
}

# input-referred preamplifier noise, the larger of its two common modes
proc extract::noise {text} {
    set sigma 0.0
    foreach place {first last} {
        set gain [records $text noise_gain_$place 1]
        set output [records $text noise_output_$place 1]
        if {[llength $gain] != 1 || [llength $output] != 1} {
            error "no noise figures at the $place decision's common mode"
        }
        if {$gain <= 0} {
            error "preamplifier gain $gain at the $place decision's common mode"
        }
        set sigma [expr {max($sigma, $output / $gain)}]
    }
    return $sigma
}

# every parameter of the model, by the names of its parameter file
proc extract::parameters {text vdd} {
    set channels [channel_ramps [records $text ramp 10] [records $text level 6]]
    set levels [thresholds [records $text search 5] $vdd]
    if {[dict size $channels] == 0} {
        error "no ramp records"
    }
    set parameters [dict create]
    dict for {channel data} $channels {
        if {![dict exists $levels $channel cfirst] || ![dict exists $levels $channel clast]} {
            error "channel $channel: no threshold search"
        }
        foreach name {tau gain offset} {
            dict set parameters $name$channel [dict get $data $name]
        }
        foreach name {cfirst clast} {
            dict set parameters $name$channel [dict get $levels $channel $name]
        }
        foreach side {wp wn} {
            foreach bit {3 2 1 0} {
                dict set parameters ${side}${channel}_$bit [dict get $data $side$bit]
            }
        }
    }
    return [list $parameters $channels $levels]
}

proc extract::write_parameters {parameters path} {
    set channel [open $path w]
    puts $channel "# written by scripts/extract.tcl"
    dict for {name value} $parameters {
        puts $channel "$name [format %.9g $value]"
    }
    close $channel
}

# figures printed for the sign-off, in the units of their names
proc extract::figures {parameters channels levels sigma} {
    set figures [dict create sigma_n_estimate_mv [format %.4f [expr {$sigma * 1e3}]]]
    dict for {channel data} $channels {
        dict set figures tau${channel}_ps [format %.3f [expr {[dict get $data tau] * 1e12}]]
        dict set figures gain$channel [format %.5f [dict get $data gain]]
        dict set figures offset${channel}_mv [format %.3f [expr {[dict get $data offset] * 1e3}]]
        foreach name {cfirst clast} {
            dict set figures ${name}${channel}_mv [format %.3f [expr {[dict get $levels $channel $name] * 1e3}]]
            dict set figures ${name}${channel}_bracket_mv [format %.3f [expr {[dict get $levels $channel ${name}_bracket] * 1e3}]]
        }
        foreach side {wp wn} {
            foreach bit {3 2 1 0} {
                dict set figures ${side}${channel}_${bit}_mv [format %.3f [expr {[dict get $data $side$bit] * 1e3}]]
            }
        }
        dict set figures weights_borrowed$channel [dict get $data weights_borrowed]
    }
    return $figures
}

proc extract::environment {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

# the extraction at signoff's corner and sample, and with sine the 128-word sine beside it in a
# second process, which has the same devices in the same order and so the same draws
proc extract::run {folder {sine 0}} {
    variable root
    set spare [expr {[info exists ::env(SIGNOFF_SPARE)] ? $::env(SIGNOFF_SPARE) : 0}]
    set rounds [expr {[info exists ::env(SIGNOFF_ROUNDS)] ? $::env(SIGNOFF_ROUNDS) : 3}]
    set fixed [expr {[info exists ::env(SIGNOFF_FIXED)] ? $::env(SIGNOFF_FIXED) : 1}]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set deck [file join $root benches model.sp]
    if {$sine} {
        set transistor [simulate [deck $deck $header $netlist [dict create with_sine 1 spare $spare]] \
            $folder sine 0]
    }
    set output [simulate [deck $deck $header $netlist [dict create spare $spare rounds $rounds fixed $fixed]] $folder extract]
    if {$sine} {
        set sine_output [finish $transistor]
        set draws [list [records $sine_output draw 1] [records $output draw 1]]
        if {[llength [lindex $draws 0]] != 1 || [llength [lindex $draws 1]] != 1} {
            error "no bias draw from both runs"
        }
        # The node moves by millivolts from one sample to the next and by a few microvolts with
        # the other run's input.
        if {abs([lindex $draws 0 0] - [lindex $draws 1 0]) > 20e-6} {
            error "the bias node reads [lindex $draws 0 0] V in the sine run and [lindex $draws 1 0] V in the extraction: two mismatch samples"
        }
        append output "\ndraw_sine [lindex $draws 0 0]\n"
    }
    return $output
}

# parameters and figures from the extraction's output, with the noise deck run at the common
# modes that the channels reached
proc extract::evaluate {output folder} {
    variable root
    lassign [parameters $output [environment SIGNOFF_VDD]] parameters channels levels
    set cm_first 0.0
    set cm_last 1e9
    dict for {channel data} $channels {
        set cm_first [expr {max($cm_first, [dict get $data cm_first])}]
        set cm_last [expr {min($cm_last, [dict get $data cm_last])}]
    }
    set noise_text [deck [file join $root benches noise.sp] [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST] [dict create cm_first [format %.4f $cm_first] cm_last [format %.4f $cm_last]]]
    set sigma [noise [simulate $noise_text $folder noise]]
    dict set parameters sigma_n $sigma
    set figures [figures $parameters $channels $levels $sigma]
    dict set figures cm_first_v [format %.4f $cm_first]
    dict set figures cm_last_v [format %.4f $cm_last]
    return [list $parameters $figures]
}

# the sampling instants of the model, for the ideal codes
proc extract::mean_tau {parameters enable} {
    set taus {}
    foreach bit {0 1 2 3 4} {
        if {[string index $enable [expr {4 - $bit}]] eq "1"} {
            lappend taus [dict get $parameters tau$bit]
        }
    }
    return [mean $taus]
}

# transistor words of the sine run, which must start at the first slot
proc extract::sine_words {folder vdd} {
    variable t0
    set words [sndr::record [ramp::words [measure::read_table [file join $folder sine.txt]] $vdd]]
    set first [lindex $words 0 0]
    if {abs($first - $t0) > 2e-9} {
        error "the sine run's first word was sampled at [format %.4g $first] s, not in the slot of $t0 s"
    }
    return $words
}

proc extract::codes {words} {
    set codes {}
    foreach word $words {
        lappend codes [lindex $word 2]
    }
    return $codes
}

# the model on the extracted parameters; with agree, the transistor sine words of the same sample
# against it
proc extract::report {output folder agree} {
    set vdd [environment SIGNOFF_VDD]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    set enable 01111
    if {[info exists ::env(SIGNOFF_SPARE)] && $::env(SIGNOFF_SPARE) == 1} {
        set enable 11011
    }

    lassign [evaluate $output $folder] parameters figures
    set params [file join $folder model.params]
    write_parameters $parameters $params
    set model_words [model::run $params [dict create seed $seed enable $enable] [file join $folder model]]
    set model [sndr::figures $model_words]
    dict set figures sndr_db [dict get $model sndr_db]
    write_words $model_words [file join $folder model_words.txt]

    if {$agree} {
        dict set figures draw_v [lindex [records $output draw_sine 1] 0]
        set transistor_words [sine_words $folder $vdd]
        set transistor [sndr::figures $transistor_words]
        set ideal [agree::ideal_codes 128 [expr {0.5 * pow(10, -0.5 / 20)}] [expr {61 / 128.0 * 100e6}] \
            [expr {360 / 512.0 - 360 * 61 / 128.0 * 100e6 * 40.76e-9}] 40.5e-9 10e-9 [mean_tau $parameters $enable]]
        set counts [agree::counts [codes $model_words] [codes $transistor_words] $ideal]
        dict set figures transistor_sndr_db [dict get $transistor sndr_db]
        dict set figures sndr_delta_db [format %.3f [expr {abs([dict get $model sndr_db] - [dict get $transistor sndr_db])}]]
        dict for {name value} $counts {
            dict set figures $name $value
        }
    }
    return $figures
}

proc extract::write_words {words path} {
    set channel [open $path w]
    foreach word $words {
        puts $channel [join $word " "]
    }
    close $channel
}

proc extract::main {arguments} {
    if {$arguments ni {{} agree}} {
        error "usage: extract.tcl ?agree?"
    }
    set agree [expr {$arguments eq "agree"}]
    set folder [environment SIGNOFF_DIR]
    set figures [report [run $folder $agree] $folder $agree]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {extract::main $::argv} message]} {
        puts stderr "extract.tcl: $message"
        exit 1
    }
}
