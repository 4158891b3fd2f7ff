# real-number model of the converter: build, run, and the SNDR of its words

source [file join [file dirname [info script]] sndr.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable settings {words seed enable t0 period stimulus fin amplitude phase start stop}
    variable runs 0
}

proc model::default_folder {} {
    variable root
    return [file join $root build model]
}

# compiled once a folder, again only when the source is newer
proc model::build {{folder {}}} {
    variable root
    if {$folder eq ""} {
        set folder [default_folder]
    }
    set source [file join $root model nesta_model.sv]
    set program [file join [file normalize $folder] nesta_model.vvp]
    if {[file exists $program] && [file mtime $program] >= [file mtime $source]} {
        return $program
    }

    # written under another name first, so that a run in parallel never loads half a file
    file mkdir [file dirname $program]
    set partial $program.[pid]
    if {[catch {exec iverilog -g2012 -o $partial $source 2>@1} message]} {
        file delete $partial
        error "iverilog failed on $source: $message"
    }
    if {![file exists $partial]} {
        error "iverilog wrote no $partial"
    }
    file rename -force $partial $program
    return $program
}

proc model::read_words {path count} {
    if {![file readable $path]} {
        error "the model wrote no words file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set words {}
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "$path:$row: [llength $fields] fields, expected 5"
        }
        lassign $fields index sample differential code channel_number
        if {![string is integer -strict $index] || $index != $row - 1} {
            error "$path:$row: word index $index out of order"
        }
        if {![string is double -strict $sample] || ![string is double -strict $differential]} {
            error "$path:$row: not a number in $line"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "$path:$row: code $code is not 0 to 31"
        }
        if {![string is integer -strict $channel_number] || $channel_number < 0 || $channel_number > 4} {
            error "$path:$row: channel $channel_number is not 0 to 4"
        }
        lappend words [list $sample $differential $code $channel_number]
    }
    if {[llength $words] < $count} {
        error "the model wrote [llength $words] words, $count asked for"
    }
    return $words
}

# words {sample_time differential code channel}, one a slot; options maps plusargs to values
proc model::run {params {options {}} {folder {}}} {
    variable settings
    variable runs
    set program [build $folder]

    set count 128
    set arguments [list +params=[file normalize $params]]
    dict for {name value} $options {
        if {$name ni $settings} {
            error "unknown model setting $name, expected one of: $settings"
        }
        if {$name in {enable stimulus}} {
            if {![regexp {^\w+$} $value]} {
                error "model setting $name is $value"
            }
        } elseif {![string is double -strict $value]} {
            error "model setting $name is $value, not a number"
        }
        if {$name eq "words"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "model setting words is $value, not a positive integer"
            }
            set count $value
        }
        lappend arguments +$name=$value
    }
    set out [file join [file dirname $program] words_[pid]_[incr runs].txt]
    file delete $out
    lappend arguments +out=$out

    set status [catch {exec vvp -n $program {*}$arguments 2>@1} output]
    set failure ""
    if {$status} {
        set failure "vvp failed"
    } elseif {[regexp -line {^\s*(ERROR|FATAL|Error)\M.*$} $output line]} {
        set failure "vvp reported: $line"
    }
    if {$failure ne ""} {
        file delete $out
        error "$failure\n[string trim $output]"
    }

    set status [catch {read_words $out $count} words]
    file delete $out
    if {$status} {
        error $words
    }
    return $words
}

proc model::figures {params {options {}} {folder {}}} {
    return [sndr::figures [run $params $options $folder]]
}

proc model::main {arguments} {
    variable settings
    set usage "usage: model.tcl params ?-build folder? ?-setting value ...? (settings: $settings)"
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set params [lindex $arguments 0]
    set folder {}
    set options {}
    foreach {option value} [lrange $arguments 1 end] {
        if {$option eq "-build"} {
            set folder $value
        } elseif {[string index $option 0] eq "-" && [string range $option 1 end] in $settings} {
            dict set options [string range $option 1 end] $value
        } else {
            error "unknown option $option; $usage"
        }
    }
    dict for {name value} [figures $params $options $folder] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
